import re
from pathlib import Path

from cavaz import netlist, sizes
from cavaz.layout import magic
from cavaz.layout.bias import BiasLayout
from cavaz.layout.inputs import InputsLayout
from cavaz.layout.magic import LayoutError, Rect
from cavaz.layout.stage import M2, M3, RAIL, RING, Stage1Layout, device_set, run
from cavaz.layout.tcl import Script, snap

PORTS = list(netlist.PREAMP_PORTS)
SHARED = ["wob", "wvb", "eqb", "vbp", "vdd"]     # stage rails that run through the whole row
CHANNEL = 4.0                   # between the cap arrays of neighbouring stages
TRUNK_OUT = 1.0                 # a trunk beyond the end of its rail or cell
BUS_PITCH = 1.5
M4 = 0.4
LINE_PITCH = 1.0                # metal 4 output lines
INPUT_GAP = 3.0                 # input cell to the first stage, room for the vdd link
INPUT_PITCH = 2.0               # metal 4 plate lines into the first stage


class Built:
    """A cell that `cavaz build` drew, read back from its generator and placed at (x, y)."""

    def __init__(self, layout, out, instance):
        self.layout = layout
        self.cell = layout.cell
        self.instance = instance
        self.folder = (Path(out) / "mag" / self.cell).resolve()
        self.x = self.y = 0.0
        self.mirrored = False
        mag = self.folder / f"{self.cell}.mag"
        if not mag.is_file():
            raise LayoutError(f"{mag} not found: build {self.cell} before {netlist.PREAMP_CELL}")
        # The generator is run again on the probed devices, and its script must be the one
        # that drew the cell, so that every coordinate read from it holds for the cell.
        stale = LayoutError(f"{self.cell} in {self.folder} was drawn from other sizes: build it again")
        drawn = (self.folder / f"{self.cell}.tcl").read_text()
        for name, device in layout.devices.items():
            probe = self.folder / "probe" / f"probe_{name}.mag"
            if not probe.is_file():
                raise LayoutError(f"{probe} not found: build {self.cell} before {netlist.PREAMP_CELL}")
            drawn_with = f"load dev_{name} -silent\nbox 0 0 0 0\nset params [dict merge " \
                         f"[sky130::{device.procedure}_defaults] {{{device.tcl_params()}}}]"
            if f"load dev_{name} -silent" in drawn and drawn_with not in drawn:
                raise stale
            device.shapes = magic.read_mag(probe)
        gds = (Path(out) / "gds" / f"{self.cell}.gds").resolve()
        if layout.script(gds) != drawn:
            raise stale
        self.labels = labels(layout.tcl.lines)
        self.shapes = magic.read_mag(mag)
        self.bbox = self.shapes.bbox(*self.shapes.layers)

    def at(self, x, y):
        return self.x + (-x if self.mirrored else x), self.y + y

    def placed(self, rect):
        (x1, y1), (x2, y2) = self.at(rect.x1, rect.y1), self.at(rect.x2, rect.y2)
        return Rect(min(x1, x2), y1, max(x1, x2), y2)

    def left_of(self, rect, x_left):
        """Origin that puts the placed left edge of a rect of the cell's own at x_left."""
        return x_left + rect.x2 if self.mirrored else x_left - rect.x1

    def label(self, name):
        _, x, y = self.labels[name]
        return self.at(x, y)

    def placement(self):
        turn = "0h " if self.mirrored else ""
        return [f"getcell {self.cell} {turn}child 0 0 parent {snap(self.x)}um {snap(self.y)}um",
                f"identify {self.instance}"]


def labels(lines):
    """{name: (layer, x, y)} of every label in a generator's Tcl lines."""
    found = {}
    for before, line in zip(lines, lines[1:]):
        match = re.fullmatch(r"label (\S+) c (\S+)", line)
        point = re.fullmatch(r"box (\S+)um (\S+)um \S+ \S+", before)
        if match and point:
            found[match.group(1)] = (match.group(2), float(point.group(1)), float(point.group(2)))
    return found


class PreampLayout:
    """Input gates, three stages and the bias cell placed as subcells and wired in one row."""
    cell = netlist.PREAMP_CELL
    ports = PORTS

    def __init__(self, stages, bias, inputs):
        self.stages = stages
        self.bias = bias
        self.inputs = inputs
        self.tcl = Script()

    @property
    def subcells(self):
        return [self.inputs] + self.stages + [self.bias]

    def port(self, name, layer, x, y):
        self.tcl.label(name, layer, x, y, port=self.ports.index(name) + 1)

    # PLACEMENT
    def place(self):
        # Every other stage is mirrored, so that the two lines between a pair of stages, which
        # cross on their way, are of one length where both stages have their outputs equally far out.
        first = self.stages[0]
        for index, (before, stage) in enumerate(zip(self.stages, self.stages[1:])):
            stage.mirrored = index % 2 == 0
            stage.y = first.layout.rail_y["vdd"] - stage.layout.rail_y["vdd"]
            gap = 0.8 + (self.bias.bbox.width + 2 * (TRUNK_OUT + 1.0) if before is first else 0.0)
            stage.x = snap(max(stage.left_of(stage.bbox, before.placed(before.bbox).x2 + CHANNEL),
                               stage.left_of(self.reach(stage), before.placed(self.reach(before)).x2 + gap)))

        left = first.placed(self.reach(first)).x2 + TRUNK_OUT + 1.0
        right = self.stages[1].placed(self.reach(self.stages[1])).x1 - TRUNK_OUT - 1.0
        self.bias.x = snap((left + right) / 2 - (self.bias.bbox.x1 + self.bias.bbox.x2) / 2)
        self.bias.y = snap(-(self.bias.bbox.y1 + self.bias.bbox.y2) / 2)

        # input cell left of the first stage, its plate lines midway between the two levels
        # The cell may sit below the first stage's cap array, as long as it stays under the cap bars.
        inputs = self.inputs
        y_p, y_n = self.input_levels()
        inputs.y = snap((y_p + y_n) / 2 - inputs.labels["platep"][2])
        under = inputs.y + inputs.bbox.y2 < first.y + first.layout.rail_y["vdd"] + 0.5
        edge = first.placed(self.reach(first) if under else first.bbox).x1
        inputs.x = snap(inputs.left_of(inputs.bbox, edge - INPUT_GAP - inputs.bbox.width))

    @staticmethod
    def reach(stage):
        """Outline of a stage below its cap array, with the trunk of its azb rail."""
        top = stage.layout.rail_y["vdd"] + 1.0
        rects = [rect for layer, found in stage.shapes.layers.items() for rect in found if rect.y1 < top]
        trunk = stage.labels["azb"][1] - TRUNK_OUT - M3 / 2
        return Rect(min([r.x1 for r in rects] + [trunk]), min(r.y1 for r in rects),
                    max(r.x2 for r in rects), max(r.y2 for r in rects))

    # RAILS AND BUSES
    def rails(self):
        tcl = self.tcl
        first, last = self.stages[0], self.stages[-1]
        x_left = min(stage.label("vdd")[0] for stage in self.stages)
        self.x_right = last.placed(last.bbox).x2 + 2.0
        for name in SHARED:
            y = first.label(name)[1]
            tcl.wire("metal2", x_left, y, self.x_right, y, RAIL)
            if name in self.ports:
                self.port(name, "metal2", self.x_right, y)

        # each stage's own azb rail out past its end and down to a pin at the bottom
        self.y_ibias = min(cell.placed(cell.bbox).y1 for cell in self.stages + [self.inputs]) - BUS_PITCH
        self.y_vss = self.y_ibias - BUS_PITCH
        self.y_pins = self.y_vss - BUS_PITCH
        for number, stage in enumerate(self.stages, start=1):
            x, y = stage.label("azb")
            x_out = x + (TRUNK_OUT if x > stage.x else -TRUNK_OUT)
            tcl.wire("metal2", x_out, y, x, y, RAIL)
            self.drop(x_out, y, self.y_pins)
            self.port(f"az{number}b", "metal3", x_out, self.y_pins)

        # vbn and the pair's ring of every stage to the buses
        ibias, vss = [], []
        for stage in self.stages:
            x, y = stage.label("vbn")
            self.drop(x, y, self.y_ibias)
            self.tcl.via2(x, self.y_ibias)
            ibias.append(x)
            x, y = stage.at(0.0, stage.layout.ring_box[1] - RING / 2)
            tcl.via1(x, y)
            self.drop(x, y, self.y_vss)
            tcl.via2(x, self.y_vss)
            vss.append(x)
        self.buses = {"ibias": ibias, "vss": vss}

    def drop(self, x, y_from, y_to):
        """Metal 3 from a via 2 at (x, y_from) to y_to."""
        self.tcl.via2(x, y_from)
        self.tcl.wire("metal3", x, y_from, x, y_to, M3)

    # BIAS CELL
    def bias_wiring(self):
        tcl, cell, first = self.tcl, self.bias, self.stages[0]
        box = cell.placed(cell.bbox)

        # ibias gate bar down to its bus
        x, y = cell.label("ibias")
        y_low = box.y1 - 0.8
        tcl.wire("metal1", x, y, x, y_low, 0.3)
        tcl.via1(x, y_low)
        self.drop(x, y_low, self.y_ibias)
        tcl.via2(x, self.y_ibias)
        self.buses["ibias"].append(x)

        # sources out to the left, down to vss
        x, y = cell.label("vss")
        x_out = box.x1 - TRUNK_OUT
        tcl.wire("metal2", x_out, y, x, y, M2)
        self.drop(x_out, y, self.y_vss)
        tcl.via2(x_out, self.y_vss)
        self.buses["vss"].append(x_out)

        # vdd out to the right and vbp straight up, each to its rail
        x, y = cell.label("vdd")
        x_out = box.x2 + TRUNK_OUT
        tcl.wire("metal2", x, y, x_out, y, M2)
        self.drop(x_out, y, first.label("vdd")[1])
        tcl.via2(x_out, first.label("vdd")[1])
        x, y = cell.label("vbp")
        self.drop(x, y, first.label("vbp")[1])
        tcl.via2(x, first.label("vbp")[1])

        for name, xs in self.buses.items():
            y = self.y_ibias if name == "ibias" else self.y_vss
            tcl.wire("metal2", min(xs), y, max(xs), y, RAIL)
            xs = sorted(xs)
            self.port(name, "metal2", (xs[0] + xs[1]) / 2, y)

    # COUPLING NETS
    def levels(self, index):
        """Metal 4 heights of a stage's p and n output lines. Each stage's pair lies below the one
        before, so that its risers stop under the lines that come in over it."""
        floor = min(stage.y + stage.layout.rail_y["vdd"] for stage in self.stages) + 1.0
        upper = floor - 0.3 - 0.3 - 0.05 - 2 * LINE_PITCH * index
        return upper - LINE_PITCH, upper

    def plates(self, stage):
        """Driven plates of a stage's coupling caps, {port: rect}."""
        plate = stage.layout.devices["cap"].shapes.bbox("metal3")
        found = {}
        for line in stage.layout.placements:
            match = re.fullmatch(r"getcell dev_cap child 0 0 parent (\S+)um (\S+)um", line)
            if match:
                rect = stage.placed(plate.moved(float(match.group(1)), float(match.group(2))))
                for name in ("inp", "inn"):
                    x, y = stage.label(name)
                    if rect.x1 < x < rect.x2 and rect.y1 < y < rect.y2:
                        found[name] = rect
        if sorted(found) != ["inn", "inp"]:
            raise LayoutError(f"{stage.cell}: the labels inp and inn do not lie on two coupling caps")
        return found

    @staticmethod
    def riser_foot(stage):
        """Via 3 on the stage's output line, clear of the via 2 on its output rail."""
        return stage.layout.y_out_rail - 1.0

    def stub(self, x, plate, y_line):
        """Via 3 at the net's metal 4 level, then metal 3 up into the plate."""
        if not plate.x1 + 0.5 < x < plate.x2 - 0.5:
            raise LayoutError(f"coupling net stub at x = {x:.3f} misses its plate ({plate.x1:.3f} to {plate.x2:.3f})")
        self.tcl.via3(x, y_line)
        self.tcl.wire("metal3", x, y_line, x, plate.y1 + 0.5, M3)

    def coupling(self):
        tcl = self.tcl
        for index, stage in enumerate(self.stages):
            layout = stage.layout
            risers = {"p": stage.at(layout.x_op, self.riser_foot(stage))[0],
                      "n": stage.at(layout.x_on, self.riser_foot(stage))[0]}
            # Both lines run right, so the right-hand riser takes the lower level and ends
            # under the line of the other net that passes over it.
            low, high = self.levels(index)
            right = max(risers, key=risers.get)
            levels = {right: low, ({"p", "n"} - {right}).pop(): high}
            for net, x in risers.items():
                tcl.via3(x, stage.y + self.riser_foot(stage))
                tcl.wire("metal4", x, stage.y + self.riser_foot(stage), x, levels[net], M4)
            if index + 1 < len(self.stages):
                after = self.stages[index + 1]
                plates = self.plates(after)
                # Each stub rises over the next stage's own output line, where its metal 3 is
                # clear up to the plate.
                for net, port in (("p", "inp"), ("n", "inn")):
                    plate = plates[port]
                    side = 1 if plate.cx > after.x else -1
                    x = after.x + side * after.layout.x_op
                    self.stub(x, plate, levels[net])
                    tcl.wire("metal4", risers[net], levels[net], x, levels[net], M4)
            else:
                for net in ("p", "n"):
                    tcl.wire("metal4", risers[net], levels[net], self.x_right, levels[net], M4)
                    self.port(f"out{net}", "metal4", self.x_right, levels[net])

    # INPUT GATES
    def input_levels(self):
        """Metal 4 heights of platep and platen, below the first stage's output risers, which
        any higher level would cross."""
        first = self.stages[0]
        y_n = first.y + self.riser_foot(first) - 1.0
        return y_n - INPUT_PITCH, y_n

    def input_wiring(self):
        tcl, cell, first = self.tcl, self.inputs, self.stages[0]
        plates = self.plates(first)
        y_p, y_n = self.input_levels()
        # The stubs rise just inside the first stage's gate lines, as far out as metal 3 is clear.
        reach = first.layout.x_gb - 1.7
        for name, port, y_line in (("platep", "inp", y_p), ("platen", "inn", y_n)):
            plate = plates[port]
            x_stub = first.x + (reach if plate.cx > first.x else -reach)
            self.stub(x_stub, plate, y_line)
            x, y = cell.label(name)
            tcl.via2(x, y)
            tcl.via3(x, y)
            tcl.wire("metal4", x, y, x, y_line, M4)
            tcl.wire("metal4", x, y_line, x_stub, y_line, M4)

        # pins of the input cell, labelled where the cell labels them
        # Magic puts a label on the top cell's own paint only, so each gets a pad the width of its line.
        for name in ("inp", "inn", "pa", "pab", "pc", "pcb", "wab", "wcb"):
            layer, *_ = cell.labels[name]
            tcl.square(layer, *cell.label(name), RAIL)
            self.port(name, layer, *cell.label(name))

        # vdd rail over to the stages' one, vss ring down to its bus
        x, y = cell.label("vdd")
        x_link = cell.placed(cell.bbox).x2 + TRUNK_OUT
        y_rail = first.label("vdd")[1]
        tcl.wire("metal2", x, y, x_link, y, RAIL)
        self.drop(x_link, y, y_rail)
        tcl.via2(x_link, y_rail)
        tcl.wire("metal2", x_link, y_rail, first.label("vdd")[0], y_rail, RAIL)
        x, y = cell.label("vss")
        tcl.via1(x, y)
        self.drop(x, y, self.y_vss)
        tcl.via2(x, self.y_vss)
        self.buses["vss"].append(x)

    def draw(self):
        self.place()
        self.rails()
        self.input_wiring()
        self.bias_wiring()
        self.coupling()

    def script(self, gds_path):
        self.draw()
        head = ["drc off"] + [f"addpath {cell.folder}" for cell in self.subcells]
        head += [f"load {self.cell} -silent", "box 0 0 0 0"]
        for cell in self.subcells:
            head += cell.placement()
        tail = ["select top cell", f"save {self.cell}", f"gds write {gds_path}"]
        return "\n".join(head) + "\n" + self.tcl.text() + "\n".join(tail) + "\n"


def build(sizes_path, out):
    if netlist.stage_names(sizes_path) != list(netlist.STAGES):
        raise sizes.SizesError(f"sizes file {sizes_path}: {netlist.PREAMP_CELL} needs all "
                               f"{len(netlist.STAGES)} stages")
    table = sizes.load_bias(sizes_path)
    if table is None:
        raise sizes.SizesError(f"sizes file {sizes_path} has no [bias] table, so {netlist.PREAMP_CELL} "
                               f"can't be drawn")
    gates = sizes.load_inputs(sizes_path)
    if gates is None:
        raise sizes.SizesError(f"sizes file {sizes_path} has no [inputs] table, so {netlist.PREAMP_CELL} "
                               f"can't be drawn")
    stages = []
    for name in netlist.STAGES:
        values = sizes.load(sizes_path, name).values
        cell = netlist.cell_name(name)
        stages.append(Built(Stage1Layout(values, device_set(values), cell), out, f"X{name}"))
    bias = Built(BiasLayout(table), out, "Xbias")
    return run(PreampLayout(stages, bias, Built(InputsLayout(gates), out, "Xinputs")), out, devices=False)
