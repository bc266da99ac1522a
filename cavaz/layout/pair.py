from cavaz.layout.devices import Device
from cavaz.layout.stage import M3, Stage1Layout, run

PORTS = ["da", "db", "ga", "gb", "s", "vss"]


def pair_devices(pair):
    nfet = {"w": pair["finger_w_um"], "l": pair["l_um"], "nf": pair["fingers_per_unit"], "guard": 0,
            "full_metal": 1}
    return {
        "pair_up": Device("nfet", {**nfet, "topc": 1, "botc": 0}),
        "pair_down": Device("nfet", {**nfet, "topc": 0, "botc": 1}),
    }


class PairLayout(Stage1Layout):
    """The stage's common-centroid pair and guard ring alone, for mismatch runs."""
    ports = PORTS

    def __init__(self, cell, pair):
        super().__init__({"input": pair}, pair_devices(pair))
        self.cell = cell

    def draw(self):
        self.pair()
        tcl = self.tcl

        # top and bottom lines of each net joined on metal 3
        for x, low, high in ((self.x_ga, self.ga_bottom, self.ga_top), (self.x_on, self.on_bottom, self.on_top),
                             (self.x_gb, self.gb_bottom, self.gb_top), (self.x_op, self.op_bottom, self.op_top)):
            tcl.wire("metal3", x, low, x, high, M3)

        for name, x, y in (("da", self.x_on, self.on_top), ("db", self.x_op, self.op_top),
                           ("ga", self.x_ga, self.ga_top), ("gb", self.x_gb, self.gb_top),
                           ("s", self.x_t, self.t_line)):
            tcl.label(name, "metal2", x, y, port=PORTS.index(name) + 1)


def build(cell, pair, out):
    return run(PairLayout(cell, pair), out)
