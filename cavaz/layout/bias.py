from cavaz import netlist, sizes
from cavaz.layout.devices import Device
from cavaz.layout.magic import LayoutError
from cavaz.layout.stage import M2, Stage1Layout, run

PORTS = list(netlist.BIAS_PORTS)
ROW = ["nmos_diode", "turn", "pmos_diode"]      # left to right

GAP = 0.4                       # device outline to device outline, n-well included
RAIL_RISE = 0.8                 # vbp rail above the highest outline


def device_set(bias):
    common = {"guard": 1, "full_metal": 1, "topc": 0, "botc": 1}
    nmos, pmos = bias["nmos"], bias["pmos"]
    unit_n = {"w": nmos["finger_w_um"], "l": nmos["l_um"]}
    return {
        "nmos_diode": Device("nfet", {**unit_n, "nf": nmos["diode_fingers"], **common}),
        "turn": Device("nfet", {**unit_n, "nf": nmos["turn_fingers"], **common}),
        "pmos_diode": Device("pfet", {"w": pmos["finger_w_um"], "l": pmos["l_um"],
                                      "nf": pmos["diode_fingers"], **common}),
    }


class BiasLayout(Stage1Layout):
    """Ibias diode, turn and bleeder diode in one row, each in its own guard ring."""
    ports = PORTS

    def __init__(self, bias, devices=None, cell=netlist.BIAS_CELL):
        super().__init__(bias, devices or device_set(bias), cell)

    def _geometry(self, name, x0, y0):
        device = self.devices[name]
        columns = [col.moved(x0, y0) for col in device.columns]
        pads = [pad.moved(x0, y0) for pad in device.gate_pads]
        strips = [strip.moved(x0, y0) for strip in device.ring_strips]
        fingers = device.params["nf"]
        if len(columns) != fingers + 1 or len(pads) != fingers:
            raise LayoutError(f"{self.cell}: {name} drawn with {len(columns)} contact columns and {len(pads)} "
                              f"gate pads for {fingers} fingers")
        return columns, pads, strips

    def _sources(self, columns, strips):
        """Every source column and both side strips of the ring on one metal 2 line."""
        tcl = self.tcl
        left, right = strips[0], strips[1]
        y = columns[0].cy
        tcl.wire("metal2", left.cx, y, right.cx, y, M2)
        for column in columns[::2]:
            tcl.via1(column.cx, y)
        for strip in (left, right):
            tcl.mcon(strip.cx, y)
            tcl.via1(strip.cx, y)
        return y

    def _gate_bar(self, pads, columns, diode):
        """Metal 1 bar under the gate pads; a diode's drain columns come down onto it."""
        tcl = self.tcl
        drains = columns[1::2]
        low, high = pads[0].y1, pads[0].y2
        x1 = min([pads[0].x1] + [col.x1 for col in drains]) if diode else pads[0].x1
        x2 = max([pads[-1].x2] + [col.x2 for col in drains]) if diode else pads[-1].x2
        tcl.rect("metal1", x1, low, x2, high)
        if diode:
            for column in drains:
                tcl.rect("metal1", column.x1, low, column.x2, column.y1 + 0.1)
        return x1, x2

    def _risers(self, columns, y_rail):
        xs = []
        for column in columns[1::2]:
            self.tcl.rect("metal1", column.x1, column.y2 - 0.1, column.x2, y_rail)
            self.tcl.via1(column.cx, y_rail)
            xs.append(column.cx)
        return xs

    def draw(self):
        tcl = self.tcl

        # placement, one row centred on y = 0
        origins = {}
        cursor = 0.0
        for name in ROW:
            box = self.devices[name].bbox
            origins[name] = (cursor - box.x1, 0.0)
            cursor += box.width + GAP
            self.place(name, *origins[name])
        parts = {name: self._geometry(name, *origins[name]) for name in ROW}
        y_rail = max(self.devices[name].bbox.y2 for name in ROW) + RAIL_RISE

        # ibias: diode and turn gates on one bar
        diode_columns, diode_pads, diode_strips = parts["nmos_diode"]
        turn_columns, turn_pads, turn_strips = parts["turn"]
        if abs(diode_pads[0].y1 - turn_pads[0].y1) > 1e-6 or abs(diode_pads[0].y2 - turn_pads[0].y2) > 1e-6:
            raise LayoutError(f"{self.cell}: the NMOS diode's and turn's gate pads are not level")
        left, _ = self._gate_bar(diode_pads, diode_columns, diode=True)
        _, right = self._gate_bar(turn_pads, turn_columns, diode=False)
        tcl.rect("metal1", left, diode_pads[0].y1, right, diode_pads[0].y2)
        x_between = (diode_strips[1].x2 + turn_strips[0].x1) / 2
        tcl.label("ibias", "metal1", x_between, diode_pads[0].cy, port=PORTS.index("ibias") + 1)

        # vss: both NMOS rings and their sources on one metal 2 line
        y_vss = self._sources(diode_columns, diode_strips)
        if abs(self._sources(turn_columns, turn_strips) - y_vss) > 1e-6:
            raise LayoutError(f"{self.cell}: the NMOS diode's and turn's source columns are not level")
        tcl.wire("metal2", diode_strips[1].cx, y_vss, turn_strips[0].cx, y_vss, M2)
        tcl.label("vss", "metal2", x_between, y_vss, port=PORTS.index("vss") + 1)

        # vdd: PMOS sources to its n-well ring
        pmos_columns, pmos_pads, pmos_strips = parts["pmos_diode"]
        y_vdd = self._sources(pmos_columns, pmos_strips)
        tcl.label("vdd", "metal2", pmos_strips[0].cx, y_vdd, port=PORTS.index("vdd") + 1)

        # vbp: turn drains and bleeder diode on the rail above the row
        self._gate_bar(pmos_pads, pmos_columns, diode=True)
        xs = self._risers(turn_columns, y_rail) + self._risers(pmos_columns, y_rail)
        tcl.wire("metal2", min(xs), y_rail, max(xs), y_rail, M2)
        tcl.label("vbp", "metal2", min(xs), y_rail, port=PORTS.index("vbp") + 1)


def build(sizes_path, out):
    bias = sizes.load_bias(sizes_path)
    if bias is None:
        raise sizes.SizesError(f"sizes file {sizes_path} has no [bias] table, so {netlist.BIAS_CELL} "
                               f"can't be drawn")
    return run(BiasLayout(bias), out)
