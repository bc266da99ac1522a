import shutil
from pathlib import Path

from cavaz import netlist, sizes
from cavaz.layout import magic
from cavaz.layout.devices import Device, probe
from cavaz.layout.magic import LayoutError
from cavaz.layout.tcl import Script, snap

CELL = "azcomp_stage1"
PORTS = ["inp", "inn", "outp", "outn", "azb", "eqb", "wob", "wvb", "vbn", "vbp", "vdd", "vss"]
RAILS = ["azb", "wob", "wvb", "eqb", "vbp", "vdd"]     # metal2 above the PMOS row, bottom up
ROW = [("switch", "switch", "well"), ("well_switch", "well_out", "well"),
       ("well_switch", "well_vdd", "vdd")]         # kind, role and body, from the centre out
CORNER = ["diode", "bleeder"]                      # beside the pair in one well on vdd, from the pair out

LINE_PITCH = 0.8                # met2 lines in the pair's channels
M2 = 0.3                        # met2 line width
M3 = 0.4                        # met3 line width
RAIL = 0.5                      # met2 rail width, a via2 pad
M4 = 0.5
RING = 0.6                      # P+ tap width of the pair's guard ring
WELL_GAP = 2.6                  # n-well to n-well, any potential


def device_set(stage):
    pair = stage["input"]
    common = {"full_metal": 1}
    nfet = {"w": pair["finger_w_um"], "l": pair["l_um"], "nf": pair["fingers_per_unit"], "guard": 0}
    tail = stage["tail"]
    coupling = stage["coupling"]
    return {
        "pair_up": Device("nfet", {**nfet, **common, "topc": 1, "botc": 0}),
        "pair_down": Device("nfet", {**nfet, **common, "topc": 0, "botc": 1}),
        "tail": Device("nfet", {"w": tail["finger_w_um"], "l": tail["l_um"], "nf": tail["fingers"],
                                "guard": 1, **common, "topc": 0, "botc": 1}),
        "switch": Device("pfet", {"w": stage["switch"]["w_um"], "l": stage["switch"]["l_um"], "nf": 1,
                                  "guard": 1, **common, "topc": 1, "botc": 0}),
        "diode": Device("pfet", {"w": stage["diode"]["w_um"], "l": stage["diode"]["l_um"], "nf": 1,
                                 "guard": 1, **common, "topc": 0, "botc": 1}),
        "bleeder": Device("pfet", {"w": stage["bleeder"]["w_um"], "l": stage["bleeder"]["l_um"],
                                   "nf": stage["bleeder"]["fingers"],
                                   "guard": 1, **common, "topc": 0, "botc": 1}),
        "well_switch": Device("pfet", {"w": stage["well_switch"]["w_um"], "l": stage["well_switch"]["l_um"],
                                       "nf": 1, "guard": 1, **common, "topc": 1, "botc": 0}),
        "equaliser": Device("pfet", {"w": stage["equaliser"]["w_um"], "l": stage["equaliser"]["l_um"],
                                     "nf": 1, "guard": 1, **common, "topc": 1, "botc": 0}),
        "cap": Device("mim", {"w": coupling["unit_w_um"], "l": coupling["unit_l_um"],
                              "nx": coupling["units_x"], "ny": coupling["units_y"],
                              "bconnect": 0, "tconnect": 1}),
    }


class Stage1Layout:
    ports = PORTS

    def __init__(self, stage, devices, cell=CELL):
        self.stage = stage
        self.devices = devices
        self.cell = cell
        self.tcl = Script()

    @property
    def used(self):
        return {line.split()[1][len("dev_"):] for line in self.placements}

    def place(self, name, x, y):
        self.placements.append(f"getcell dev_{name} child 0 0 parent {snap(x)}um {snap(y)}um")

    # INPUT PAIR
    def pair(self):
        tcl = self.tcl
        up, down = self.devices["pair_up"], self.devices["pair_down"]
        half = self.stage["input"]["units_per_side"] // 2
        row_top = self._abba(half)
        units = len(row_top)
        row_bottom = [{"A": "B", "B": "A", "D": "D"}[role] for role in row_top]
        pitch = up.bbox.width + 0.8
        xs = [(index - (units - 1) / 2) * pitch for index in range(units)]
        self.pair_x = xs

        # rows and channels
        gate_top = max(pad.y2 for pad in up.gate_pads)
        self.ga_top = gate_top + 0.6
        self.gb_top = self.ga_top + LINE_PITCH
        # Each row's drains have lines of their own, so that the two rows' drain columns,
        # which share x, never run past each other. Sources meet on the shared tail line.
        column_bottom = min(col.y1 for col in up.columns)
        self.on_top = column_bottom - 0.6
        self.op_top = self.on_top - LINE_PITCH
        self.t_line = self.op_top - LINE_PITCH
        self.on_bottom = self.t_line - LINE_PITCH
        self.op_bottom = self.on_bottom - LINE_PITCH
        down_column_top = max(col.y2 for col in down.columns)
        y_down = self.op_bottom - 0.6 - down_column_top
        gate_bottom = min(pad.y1 for pad in down.gate_pads) + y_down
        self.ga_bottom = gate_bottom - 0.6
        self.gb_bottom = self.ga_bottom - LINE_PITCH

        gate_lines_top = {"A": self.ga_top, "B": self.gb_top}
        gate_lines_bottom = {"A": self.ga_bottom, "B": self.gb_bottom}
        drain = {"A": "ON", "B": "OP"}
        spans = {key: [] for key in ("GA_top", "GB_top", "GA_bottom", "GB_bottom", "T",
                                     "ON_top", "OP_top", "ON_bottom", "OP_bottom")}
        line_y = {"T": self.t_line, "ON_top": self.on_top, "OP_top": self.op_top,
                  "ON_bottom": self.on_bottom, "OP_bottom": self.op_bottom,
                  "GA_top": self.ga_top, "GB_top": self.gb_top,
                  "GA_bottom": self.ga_bottom, "GB_bottom": self.gb_bottom}

        for row, device, y0, gate_lines, side in (
                (row_top, up, 0.0, gate_lines_top, "top"),
                (row_bottom, down, y_down, gate_lines_bottom, "bottom")):
            for index, (role, x0) in enumerate(zip(row, xs)):
                self.place("pair_up" if side == "top" else "pair_down", x0, y0)
                columns = [col.moved(x0, y0) for col in device.columns]
                pads = [pad.moved(x0, y0) for pad in device.gate_pads]
                if role == "D":
                    self._dummy(columns, pads, side, left=index == 0)
                    continue
                for pad in pads:
                    target = gate_lines[role]
                    edge = pad.y2 if side == "top" else pad.y1
                    tcl.wire("metal1", pad.cx, edge - 0.1 if side == "top" else edge + 0.1, pad.cx, target, 0.3)
                    tcl.via1(pad.cx, target)
                    spans[f"G{role}_{side}"].append(pad.cx)
                for number, col in enumerate(columns):
                    net = f"{drain[role]}_{side}" if number % 2 else "T"
                    target = line_y[net]
                    start = col.y1 if side == "top" else col.y2
                    tcl.rect("metal1", col.x1, target, col.x2, start)
                    tcl.via1(col.cx, target)
                    spans[net].append(col.cx)

        # ring and exits
        inner_left = xs[0] - up.bbox.width / 2 - 1.0
        inner_right = xs[-1] + up.bbox.width / 2 + 1.0
        inner_top = self.gb_top + 0.8
        inner_bottom = self.gb_bottom - 0.8
        self.ring_box = (inner_left, inner_bottom, inner_right, inner_top)
        self.ring(inner_left, inner_bottom, inner_right, inner_top)
        outer_left = inner_left - RING
        outer_right = inner_right + RING
        self.x_ga = outer_left - 1.0
        self.x_on = self.x_ga - 1.0
        self.x_t = self.x_on - 1.0
        self.x_gb = outer_right + 1.0
        self.x_op = self.x_gb + 1.0

        for key, x_end in (("GA_top", self.x_ga), ("GA_bottom", self.x_ga), ("ON_top", self.x_on),
                           ("ON_bottom", self.x_on), ("T", self.x_t)):
            y = line_y[key]
            tcl.wire("metal2", x_end, y, max(spans[key]), y, M2)
            tcl.via2(x_end, y)
        for key, x_end in (("GB_top", self.x_gb), ("GB_bottom", self.x_gb), ("OP_top", self.x_op),
                           ("OP_bottom", self.x_op)):
            y = line_y[key]
            tcl.wire("metal2", min(spans[key]), y, x_end, y, M2)
            tcl.via2(x_end, y)

    @staticmethod
    def _abba(half):
        """One row of the common-centroid array with a dummy at each end: ABBA for an even half,
        AB with the second half swapped for an odd one, so that each side has half the units."""
        pattern = ["A" if index % 2 == 0 else "B" for index in range(half)]
        mirror = list(reversed(pattern))
        if half % 2:
            mirror = [{"A": "B", "B": "A"}[role] for role in mirror]
        return ["D"] + pattern + mirror + ["D"]

    def _dummy(self, columns, pads, side, left):
        tcl = self.tcl
        ring_x = self.pair_x[0] - self.devices["pair_up"].bbox.width / 2 - 1.0 - RING / 2 if left else \
            self.pair_x[-1] + self.devices["pair_up"].bbox.width / 2 + 1.0 + RING / 2
        pad_low = min(pad.y1 for pad in pads)
        pad_high = max(pad.y2 for pad in pads)
        x_far = max(pad.x2 for pad in pads) if left else min(pad.x1 for pad in pads)
        tcl.rect("metal1", ring_x, pad_low, x_far, pad_high)
        if side == "top":
            end = min(col.y1 for col in columns)
            tcl.rect("metal1", ring_x, end - 0.3, columns[-1].x2 if left else columns[0].x1, end + 0.05)
        else:
            end = max(col.y2 for col in columns)
            tcl.rect("metal1", ring_x, end - 0.05, columns[-1].x2 if left else columns[0].x1, end + 0.3)

    def ring(self, left, bottom, right, top):
        """P+ tap ring with licon, li, mcon and metal 1 all the way round."""
        tcl = self.tcl
        mid = RING / 2
        frame = [(left - RING, bottom - RING, right + RING, bottom), (left - RING, top, right + RING, top + RING),
                 (left - RING, bottom - RING, left, top + RING), (right, bottom - RING, right + RING, top + RING)]
        for x1, y1, x2, y2 in frame:
            tcl.rect("mvpsd", x1, y1, x2, y2)
        centre = [(left - mid, bottom - mid, right + mid, bottom - mid), (left - mid, top + mid, right + mid, top + mid),
                  (left - mid, bottom - mid, left - mid, top + mid), (right + mid, bottom - mid, right + mid, top + mid)]
        for x1, y1, x2, y2 in centre:
            tcl.wire("locali", x1, y1, x2, y2, 0.33)
            tcl.wire("metal1", x1, y1, x2, y2, 0.5)
        for x1, y1, x2, y2 in centre:
            tcl.wire("mvpsc", x1, y1, x2, y2, 0.17)
            tcl.wire("mcon", x1, y1, x2, y2, 0.17)
        tcl.label("vss", "metal1", left - mid, (bottom + top) / 2, port=self.ports.index("vss") + 1)

    # TAIL
    def tail(self):
        tcl = self.tcl
        device = self.devices["tail"]
        left, bottom, right, top = self.ring_box
        x0 = 0.0
        y0 = bottom - RING - 1.6 - device.bbox.y2
        self.place("tail", x0, y0)
        columns = [col.moved(x0, y0) for col in device.columns]
        pads = [pad.moved(x0, y0) for pad in device.gate_pads]
        ring_left, ring_right, ring_bottom, ring_top = [r.moved(x0, y0) for r in device.ring_strips]

        # drain up to the tail rail
        y_rail = y0 + device.bbox.y2 + 0.8
        for number, col in enumerate(columns):
            if number % 2:
                tcl.rect("metal1", col.x1, col.y2 - 0.1, col.x2, y_rail)
                tcl.via1(col.cx, y_rail)
        drains = [col.cx for number, col in enumerate(columns) if number % 2]
        # A long unit puts drains on both sides of the tail net's column, so the rail spans both.
        tcl.wire("metal2", min(drains + [self.x_t]), y_rail, max(drains + [self.x_t]), y_rail, RAIL)
        tcl.via2(self.x_t, y_rail)
        tcl.wire("metal3", self.x_t, y_rail, self.x_t, self.t_line, M3)

        # sources to the ring
        # An inner source would cross a drain column on metal1, so it runs on metal2.
        for number, col in enumerate(columns):
            if number % 2 == 0:
                strip = ring_left if col.cx < x0 else ring_right
                y = col.cy
                outer = number == 0 if strip is ring_left else number == len(columns) - 1
                if outer:
                    tcl.rect("metal1", min(strip.x1, col.x1), y - 0.25, max(strip.x2, col.x2), y + 0.25)
                else:
                    tcl.via1(col.cx, y)
                    tcl.wire("metal2", col.cx, y, strip.cx, y, M2)
                    tcl.via1(strip.cx, y)
                tcl.mcon(strip.cx, y)
        # ring up to the pair's ring. A tail of long units is wider than the pair's ring, and then
        # the rise leaves from the outermost source column under that ring (sources end below
        # the tail's top strip, drains rise past it).
        inside = [col.cx for number, col in enumerate(columns)
                  if number % 2 == 0 and left + 0.2 <= col.cx <= right - 0.2]
        for strip, pick in ((ring_left, min), (ring_right, max)):
            x = strip.cx if left + 0.2 <= strip.cx <= right - 0.2 else pick(inside)
            tcl.mcon(x, ring_top.cy)
            tcl.wire("metal1", x, ring_top.cy, x, bottom - RING / 2, 0.4)

        # gates down to vbn
        tcl.rect("metal1", pads[0].x1, pads[0].y1, pads[-1].x2, pads[0].y2)
        y_vbn = ring_bottom.y1 - 1.0
        tcl.wire("metal1", pads[0].cx, pads[0].cy, pads[0].cx, y_vbn, 0.3)
        tcl.via1(pads[0].cx, y_vbn)
        self.x_left_edge = self.x_t - 1.0
        tcl.wire("metal2", self.x_left_edge, y_vbn, pads[0].cx, y_vbn, M2)
        tcl.label("vbn", "metal2", self.x_left_edge, y_vbn, port=self.ports.index("vbn") + 1)

    # LOADS AND SWITCHES
    def pmos_row(self):
        tcl = self.tcl
        top = self.ring_box[3]
        base = top + RING + 2.6                        # bottom of the n-wells
        self.y_gate_rail = base - 0.8
        self.y_out_rail = base - 1.6
        self.y_well_rail = base - 2.4
        kinds = {kind for kind, _, _ in ROW} | {"equaliser"}
        wells = {kind: self.devices[kind].shapes.bbox("nwell") for kind in kinds}
        y_top = base + max(well.height for well in wells.values())
        self.rail_y = {name: y_top + 0.8 * (index + 1) for index, name in enumerate(RAILS)}
        self.rail_xs = {name: [] for name in RAILS}

        # equaliser at the centre, in a well of its own on wa
        well = wells["equaliser"]
        x_eq = -(well.x1 + well.x2) / 2
        y_eq = base - well.y1
        nets = {side: {"out": [], "gate": [], "well": []} for side in ("left", "right")}
        self.place("equaliser", x_eq, y_eq)
        eq_ring = self._equaliser(x_eq, y_eq, nets)

        sides = {
            "left": {"out": "outn", "well": "wa", "x_out": self.x_on, "x_gate": self.x_ga,
                     "sense": -1, "start": min(self.x_on - 1.0, x_eq + well.x1 - WELL_GAP)},
            "right": {"out": "outp", "well": "wb", "x_out": self.x_op, "x_gate": self.x_gb,
                      "sense": +1, "start": max(self.x_op + 1.0, x_eq + well.x2 + WELL_GAP)},
        }
        for side, info in sides.items():
            sense = info["sense"]
            cursor = info["start"]
            body = None
            for kind, role, net in ROW:
                # Neighbours with the same body share one n-well.
                if body is not None and net != body:
                    cursor += sense * WELL_GAP
                body = net
                well = wells[kind]
                x0 = cursor - well.x2 if sense < 0 else cursor - well.x1
                self.place(kind, x0, base - well.y1)
                self._connect(kind, role, x0, base - well.y1, sense, nets[side])
                cursor = x0 + well.x1 if sense < 0 else x0 + well.x2
            if sense < 0:
                self.pmos_left = cursor
            self.corner(base - WELL_GAP, sense, nets[side])

            # output, gate and well rails of the side
            # Rails are as tall as a via2 pad, so that a via1 beside the via2 leaves no notch.
            x_out, x_gate = info["x_out"], info["x_gate"]
            xs = nets[side]["out"] + [x_out]
            tcl.wire("metal2", min(xs), self.y_out_rail, max(xs), self.y_out_rail, RAIL)
            tcl.via2(x_out, self.y_out_rail)
            tcl.wire("metal3", x_out, self.y_out_rail, x_out, self.on_bottom if sense < 0 else self.op_bottom, M3)
            xs = nets[side]["gate"] + [x_gate]
            tcl.wire("metal2", min(xs), self.y_gate_rail, max(xs), self.y_gate_rail, RAIL)
            tcl.via2(x_gate, self.y_gate_rail)
            xs = nets[side]["well"]
            tcl.wire("metal2", min(xs), self.y_well_rail, max(xs), self.y_well_rail, RAIL)
            tcl.label(info["out"], "metal2", x_out, self.y_out_rail, port=self.ports.index(info["out"]) + 1)
            tcl.label(info["well"], "metal2", (min(xs) + max(xs)) / 2, self.y_well_rail)

        # equaliser well to the inner ring of XSA
        # A drop to the wa rail would land on the pair's ring, so the link runs across on metal2.
        switch_ring = nets["left"]["ring"]
        low, high = max(eq_ring.y1, switch_ring.y1), min(eq_ring.y2, switch_ring.y2)
        if high - low < 0.4:
            raise LayoutError(f"{self.cell}: equaliser and XSA well rings do not face each other")
        y = (low + high) / 2
        tcl.mcon(eq_ring.cx, y)
        tcl.via1(eq_ring.cx, y)
        tcl.wire("metal2", switch_ring.cx, y, eq_ring.cx, y, M2)
        tcl.via1(switch_ring.cx, y)
        tcl.mcon(switch_ring.cx, y)

    def _riser(self, x, y_from, rail):
        """Metal 1 from a device up to one of the rails above the row."""
        y = self.rail_y[rail]
        self.tcl.wire("metal1", x, y_from, x, y, 0.3)
        self.tcl.via1(x, y)
        self.rail_xs[rail].append(x)

    def _drop(self, column, y_rail, xs):
        """Metal 1 from a column down to one of the side's rails below the row."""
        self.tcl.rect("metal1", column.x1, y_rail, column.x2, column.y1 + 0.1)
        self.tcl.via1(column.cx, y_rail)
        xs.append(column.cx)

    def _tie(self, column, strip):
        """Column to the device's own n-well ring."""
        y = column.cy
        self.tcl.rect("metal1", min(strip.x1, column.x1), y - 0.2, max(strip.x2, column.x2), y + 0.2)
        self.tcl.mcon(strip.cx, y)

    def _connect(self, kind, role, x0, y0, sense, nets):
        tcl = self.tcl
        device = self.devices[kind]
        first, second = [col.moved(x0, y0) for col in device.columns]
        pad = device.gate_pads[0].moved(x0, y0)
        ring_left, ring_right, ring_bottom, _ = [r.moved(x0, y0) for r in device.ring_strips]
        if role == "switch":
            self._drop(first, self.y_gate_rail, nets["gate"])
            self._drop(second, self.y_out_rail, nets["out"])
            # The well ring drops to the well rail from its outer bottom corner.
            strip = ring_left if sense < 0 else ring_right
            tcl.mcon(strip.cx, ring_bottom.cy)
            tcl.wire("metal1", strip.cx, ring_bottom.cy, strip.cx, self.y_well_rail, 0.3)
            tcl.via1(strip.cx, self.y_well_rail)
            nets["well"].append(strip.cx)
            nets["ring"] = ring_right if sense < 0 else ring_left
            self._riser(pad.cx, pad.cy, "azb")
        elif role == "well_out":
            self._tie(first, ring_left)
            self._drop(first, self.y_well_rail, nets["well"])
            self._drop(second, self.y_out_rail, nets["out"])
            self._riser(pad.cx, pad.cy, "wob")
        else:
            self._tie(first, ring_left)
            self._riser(ring_left.cx, first.cy, "vdd")
            self._drop(second, self.y_well_rail, nets["well"])
            self._riser(pad.cx, pad.cy, "wvb")

    # LOADS BESIDE THE PAIR
    def corner(self, well_top, sense, nets):
        """Diode and bleeder below the rails of the side, their wells level with the top of the
        pair's ring. They sit under the row, so every net leaves them on metal 3."""
        tcl = self.tcl
        cursor = sense * (abs(self.x_left_edge) + 0.5)
        for kind in CORNER:
            device = self.devices[kind]
            well = device.shapes.bbox("nwell")
            x0 = cursor - well.x2 if sense < 0 else cursor - well.x1
            y0 = well_top - well.y2
            cursor = x0 + well.x1 if sense < 0 else x0 + well.x2
            self.place(kind, x0, y0)
            columns = [col.moved(x0, y0) for col in device.columns]
            pads = [pad.moved(x0, y0) for pad in device.gate_pads]
            self._tie(columns[0], device.ring_strips[0].moved(x0, y0))
            for source in columns[0::2]:
                self._lift(source.cx, source.y2 - 0.3, self.rail_y["vdd"])
                self.rail_xs["vdd"].append(source.cx)
            # The drain's via stack sits above its column, so that the two stacks of a short
            # device stay a metal 3 space apart.
            for drain in columns[1::2]:
                tcl.rect("metal1", drain.x1, drain.y2 - 0.1, drain.x2, drain.y2 + 0.5)
                self._lift(drain.cx, drain.y2 + 0.4, self.y_out_rail)
                nets["out"].append(drain.cx)
            if kind == "diode":
                pad, drain = pads[0], columns[1]
                tcl.rect("metal1", pad.x2 - 0.3, pad.y1, drain.x2, drain.y1 + 0.2)
            else:
                # gates joined, then out under the ring to the outer side
                tcl.rect("metal1", pads[0].x1, pads[0].y1, pads[-1].x2, pads[0].y2)
                pad = pads[0] if sense < 0 else pads[-1]
                y = pad.y1 - 0.4
                x = cursor + sense * 0.6
                tcl.wire("metal1", pad.cx, pad.cy, pad.cx, y, 0.3)
                tcl.wire("metal1", pad.cx, y, x, y, 0.3)
                self._lift(x, y, self.rail_y["vbp"])
                self.rail_xs["vbp"].append(x)

    def _lift(self, x, y, y_rail):
        """Metal 1 at (x, y) up on metal 3 to a metal 2 rail."""
        self.tcl.via1(x, y)
        self.tcl.via2(x, y)
        self.tcl.wire("metal3", x, y, x, y_rail, M3)
        self.tcl.via2(x, y_rail)

    def _equaliser(self, x0, y0, nets):
        """Left column on outn, right column on outp; returns the left strip of the well ring."""
        device = self.devices["equaliser"]
        first, second = [col.moved(x0, y0) for col in device.columns]
        pad = device.gate_pads[0].moved(x0, y0)
        self._drop(first, self.y_out_rail, nets["left"]["out"])
        self._drop(second, self.y_out_rail, nets["right"]["out"])
        self._riser(pad.cx, pad.cy, "eqb")
        return device.ring_strips[0].moved(x0, y0)

    def rails(self):
        tcl = self.tcl
        x_left = min([self.pmos_left, self.x_left_edge] + [min(xs) for xs in self.rail_xs.values()])
        for name in RAILS:
            y, xs = self.rail_y[name], self.rail_xs[name]
            tcl.wire("metal2", x_left, y, max(xs), y, RAIL)
            tcl.label(name, "metal2", x_left, y, port=self.ports.index(name) + 1)

    # COUPLING CAPACITORS
    def caps(self):
        tcl = self.tcl
        device = self.devices["cap"]
        plates = device.shapes.bbox("metal3")
        # lowest unit of each column, whose top plate is tied down to the gate bar
        lowest = {}
        for contact in device.shapes.get("mimcapcontact"):
            column = round(contact.cx, 2)
            if column not in lowest or contact.y1 < lowest[column].y1:
                lowest[column] = contact
        y0 = self.rail_y[RAILS[-1]] + 3.1 - plates.y1
        gap = 2.0
        for net, x_gate, sense in (("inp", self.x_ga, -1), ("inn", self.x_gb, +1)):
            x0 = sense * (gap / 2 + plates.x2)
            self.place("cap", x0, y0)
            self._join_bottoms(device, x0, y0)
            # the via down to metal 3 must stay 1.34 um from the MIM plate
            y_bar = y0 + plates.y1 - 1.8
            xs = [contact.cx + x0 for contact in lowest.values()] + [x_gate]
            for contact in lowest.values():
                tcl.wire("metal4", x0 + contact.cx, y_bar, x0 + contact.cx, y0 + contact.y1 + 0.3, M4)
            tcl.wire("metal4", min(xs), y_bar, max(xs), y_bar, M4)
            tcl.via3(x_gate, y_bar)
            low = self.ga_bottom if sense < 0 else self.gb_bottom
            tcl.wire("metal3", x_gate, low, x_gate, y_bar, M3)
            tcl.label(net, "metal3", x0, y0 + plates.y2 - 1.0, port=self.ports.index(net) + 1)

    def _join_bottoms(self, device, x0, y0):
        """Fill metal 3 between the unit plates, which the procedure leaves apart."""
        plates = [r for r in device.shapes.get("metal3")]
        box = device.shapes.bbox("metal3")
        xs = sorted({round(r.x1, 3) for r in plates} | {round(r.x2, 3) for r in plates})
        ys = sorted({round(r.y1, 3) for r in plates} | {round(r.y2, 3) for r in plates})
        gaps_x = [(a, b) for a, b in zip(xs, xs[1:]) if not any(r.x1 < b and r.x2 > a for r in plates)]
        gaps_y = [(a, b) for a, b in zip(ys, ys[1:]) if not any(r.y1 < b and r.y2 > a for r in plates)]
        for a, b in gaps_x:
            self.tcl.rect("metal3", x0 + a, y0 + box.y1, x0 + b, y0 + box.y2)
        for a, b in gaps_y:
            self.tcl.rect("metal3", x0 + box.x1, y0 + a, x0 + box.x2, y0 + b)

    def draw(self):
        self.pair()
        xs = self.pair_x
        self.tcl.label("gp", "metal2", (xs[0] + xs[1]) / 2, self.ga_top)
        self.tcl.label("gn", "metal2", (xs[-1] + xs[-2]) / 2, self.gb_top)
        self.tcl.label("tail", "metal2", xs[0], self.t_line)
        self.tail()
        self.pmos_row()
        self.rails()
        self.caps()

    def script(self, gds_path):
        self.placements = []
        self.draw()

        # Devices are drawn once each in their own cell, placed, and the whole flattened,
        # because the kit's procedures always draw at the origin of the edit cell.
        head = []
        for name, device in self.devices.items():
            if name not in self.used:
                continue
            head += [f"load dev_{name} -silent", "box 0 0 0 0",
                     f"set params [dict merge [sky130::{device.procedure}_defaults] {{{device.tcl_params()}}}]",
                     f"sky130::{device.procedure}_draw $params", f"save dev_{name}"]
        head += [f"load {self.cell}_parts -silent"] + self.placements
        head += [f"flatten {self.cell}", f"load {self.cell}", "drc off"]
        tail = ["select top cell", f"save {self.cell}", f"gds write {gds_path}"]
        return "\n".join(head) + "\n" + self.tcl.text() + "\n".join(tail) + "\n"


def run(layout, out, devices=True):
    """Probe the devices, write the cell's Tcl and run it; returns the Tcl and GDS paths.

    A cell of placed subcells has no devices of its own to probe (devices=False)."""
    out = Path(out)
    workdir = (out / "mag" / layout.cell).resolve()
    # Magic's load reads a cell already on disk, and the device procedures draw over it,
    # so every build starts from an empty folder.
    if workdir.exists():
        shutil.rmtree(workdir)
    if devices:
        probe(layout.devices, workdir / "probe")
    workdir.mkdir(parents=True, exist_ok=True)
    gds = (out / "gds" / f"{layout.cell}.gds").resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    script = layout.script(gds)
    (workdir / f"{layout.cell}.tcl").write_text(script)
    magic.run(script, workdir, f"{layout.cell}.log")
    return [workdir / f"{layout.cell}.tcl", gds]


def build(sizes_path, out):
    paths = []
    for name in netlist.stage_names(sizes_path):
        stage = sizes.load(sizes_path, name).values
        paths += run(Stage1Layout(stage, device_set(stage), netlist.cell_name(name)), out)
    return paths
