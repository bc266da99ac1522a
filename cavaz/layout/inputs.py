from cavaz import netlist, sizes
from cavaz.layout.devices import Device
from cavaz.layout.magic import LayoutError
from cavaz.layout.stage import RAIL, RING, WELL_GAP, Stage1Layout, run

PORTS = list(netlist.INPUTS_PORTS)
RAILS = ["wab", "wcb", "pab", "pcb", "vdd"]         # metal2 above the PMOS row, bottom up
UPPER = ["well_A", "well_C", "inn", "outer", "plate"]   # metal2 between the rows, top down
LOWER = ["inn", "outer", "plate"]                   # metal2 over the NMOS inside the ring, top down
GATE_LINES = {"A": "pa", "C": "pc"}                 # metal2 under the NMOS, top down
ROW = [("well_switch", "vdd", "C"), ("well_switch", "vdd", "A"), ("well_switch", "inside", "A"),
       ("pmos", "gate", "A"), ("pmos", "gate", "C"), ("well_switch", "inside", "C")]   # from the centre out

# PMOS gate nets of the auto-zero (A) and compare (C) gates, sides -1 for platep and +1 for platen
GATES = {"A": {"onb": "pab", "inside": "wab", "outside": "wcb"},
         "C": {"onb": "pcb", "inside": "wcb", "outside": "wab"}}
SOURCE_LINE = {"A": "inn", "C": "outer"}            # the outer line is inp on the left and inn on the right
LABELS = {("plate", -1): "platep", ("plate", +1): "platen", ("outer", -1): "inp", ("inn", 0): "inn",
          ("pa", 0): "pa", ("pc", 0): "pc", ("well_A", -1): "wap", ("well_A", +1): "wan",
          ("well_C", -1): "wcp", ("well_C", +1): "wcn"}

PITCH = 0.8                     # metal2 line pitch
CLEAR = 0.6                     # device metal to the nearest line
NMOS_GAP = 1.2                  # NMOS outline to outline, a join between them
JOIN_SIDE = 0.6                 # NMOS outline to the join beside it
RING_MARGIN = 1.0               # inner edge of the NMOS ring to anything inside
CENTRE_GAP = 1.0                # centre line to the inner join of either side


def device_set(gates):
    common = {"full_metal": 1}
    unit = {"w": gates["finger_w_um"], "l": gates["l_um"]}
    switch = netlist.INPUT_WELL_SWITCH
    return {
        "nmos": Device("nfet", {**unit, "nf": gates["n_fingers"], "guard": 0, **common, "topc": 0, "botc": 1}),
        "pmos": Device("pfet", {**unit, "nf": gates["p_fingers"], "guard": 1, **common, "topc": 1, "botc": 0}),
        "well_switch": Device("pfet", {"w": switch["w_um"], "l": switch["l_um"], "nf": 1, "guard": 1, **common,
                                       "topc": 1, "botc": 0}),
    }


def roles(columns, sense):
    """Input and plate columns of a device, mirrored on the right so that both sides match."""
    ordered = columns if sense < 0 else list(reversed(columns))
    inputs = ordered[0::2]
    plates = ordered[1::2]
    return inputs, plates


class InputsLayout(Stage1Layout):
    """Four transmission gates: NMOS in one ring on vss, each gate's PMOS in its own switched well."""
    ports = PORTS

    def __init__(self, gates, devices=None, cell=netlist.INPUTS_CELL):
        super().__init__(gates, devices or device_set(gates), cell)

    def _parts(self, name, x0, y0):
        device = self.devices[name]
        columns = [col.moved(x0, y0) for col in device.columns]
        pads = [pad.moved(x0, y0) for pad in device.gate_pads]
        fingers = device.params["nf"]
        if len(columns) != fingers + 1 or len(pads) != fingers:
            raise LayoutError(f"{self.cell}: {name} drawn with {len(columns)} contact columns and {len(pads)} "
                              f"gate pads for {fingers} fingers")
        strips = [strip.moved(x0, y0) for strip in device.ring_strips] if device.kind == "pfet" else None
        return columns, pads, strips

    def _line(self, key, x):
        name, sense = key
        if name in ("inn", "low_inn"):          # one line across both sides
            sense = 0
        self.line_xs.setdefault((name, sense), []).append(x)

    def _down(self, column, key):
        """Metal 1 from a PMOS column down to a line between the rows."""
        y = self.line_y[key[0]]
        self.tcl.rect("metal1", column.x1, y, column.x2, column.y1 + 0.1)
        self.tcl.via1(column.cx, y)
        self._line(key, column.cx)

    def _up(self, column, key):
        """Metal 1 from an NMOS column up to a line inside the ring."""
        y = self.line_y[key[0]]
        self.tcl.rect("metal1", column.x1, column.y2 - 0.1, column.x2, y)
        self.tcl.via1(column.cx, y)
        self._line(key, column.cx)

    def _ring_drop(self, strip, bottom, key):
        """Well ring from its bottom corner down to a well line."""
        y = self.line_y[key[0]]
        self.tcl.mcon(strip.cx, bottom.cy)
        self.tcl.wire("metal1", strip.cx, bottom.cy, strip.cx, y, 0.3)
        self.tcl.via1(strip.cx, y)
        self._line(key, strip.cx)

    # PLACEMENT
    def _place_row(self, base):
        """x of every PMOS device by side and role, wells sitting on base."""
        wells = {kind: self.devices[kind].shapes.bbox("nwell") for kind in ("pmos", "well_switch")}
        spots = {}
        for sense in (-1, +1):
            cursor = 0.0
            body = None
            for kind, role, gate in ROW:
                net = "vdd" if role == "vdd" else gate
                # Neighbours with the same body share one n-well.
                if body is not None and net != body:
                    cursor += sense * WELL_GAP
                body = net
                well = wells[kind]
                x0 = cursor - well.x2 if sense < 0 else cursor - well.x1
                spots[(sense, kind, role, gate)] = (x0, base - well.y1)
                cursor = x0 + well.x1 if sense < 0 else x0 + well.x2
            self.row_edge[sense] = cursor
        return spots

    def _place_nmos(self, spots):
        """NMOS under the PMOS of the same gate, pushed out where the rows differ in width."""
        box = self.devices["nmos"].bbox
        half = (box.x2 - box.x1) / 2
        xs = {}
        for sense in (-1, +1):
            inner = abs(spots[(sense, "pmos", "gate", "A")][0])
            inner = max(inner, half + JOIN_SIDE + CENTRE_GAP)
            outer = max(abs(spots[(sense, "pmos", "gate", "C")][0]), inner + 2 * half + NMOS_GAP)
            xs[(sense, "A")] = sense * inner - (box.x1 + box.x2) / 2
            xs[(sense, "C")] = sense * outer - (box.x1 + box.x2) / 2
        return xs

    # DEVICES
    def _pmos(self, sense, gate, x0, y0, neighbour):
        columns, pads, strips = self._parts("pmos", x0, y0)
        inputs, plates = roles(columns, sense)
        for column in plates:
            self._down(column, ("plate", sense))
        for column in inputs:
            self._down(column, (SOURCE_LINE[gate], sense))
        for pad in pads:
            self._riser(pad.cx, pad.cy, GATES[gate]["onb"])
        left, right, bottom, _ = strips
        self._ring_drop(right if neighbour > x0 else left, bottom, (f"well_{gate}", sense))

    def _inside_switch(self, sense, gate, x0, y0, neighbour):
        """Well switch to the input: drain on the well ring at the far side from the gate's PMOS."""
        columns, pads, strips = self._parts("well_switch", x0, y0)
        left, right, _, _ = strips
        if neighbour < x0:
            drain, source, strip = columns[-1], columns[0], right
        else:
            drain, source, strip = columns[0], columns[-1], left
        self._tie(drain, strip)
        self._down(drain, (f"well_{gate}", sense))
        self._down(source, (SOURCE_LINE[gate], sense))
        self._riser(pads[0].cx, pads[0].cy, GATES[gate]["inside"])

    def _vdd_switch(self, sense, gate, x0, y0):
        columns, pads, strips = self._parts("well_switch", x0, y0)
        left, right, _, _ = strips
        source, drain, strip = (columns[0], columns[-1], left) if sense < 0 else (columns[-1], columns[0], right)
        self._tie(source, strip)
        self._riser(strip.cx, source.cy, "vdd")
        self._down(drain, (f"well_{gate}", sense))
        self._riser(pads[0].cx, pads[0].cy, GATES[gate]["outside"])

    def _nmos(self, sense, gate, x0):
        columns, pads, _ = self._parts("nmos", x0, 0.0)
        inputs, plates = roles(columns, sense)
        for column in plates:
            self._up(column, ("low_plate", sense))
        for column in inputs:
            self._up(column, (f"low_{SOURCE_LINE[gate]}", sense))
        y = self.line_y[GATE_LINES[gate]]
        for pad in pads:
            self.tcl.wire("metal1", pad.cx, pad.cy, pad.cx, y, 0.3)
            self.tcl.via1(pad.cx, y)
            self._line((GATE_LINES[gate], 0), pad.cx)

    def _join(self, x, keys, y_top, y_bottom):
        """Metal 3 at x from y_top to y_bottom, with a via2 on each line of keys."""
        tcl = self.tcl
        tcl.wire("metal3", x, y_top, x, y_bottom, RAIL)
        for key in keys:
            tcl.via2(x, self.line_y[key[0]])
            self._line(key, x)

    def draw(self):
        tcl = self.tcl
        self.line_xs = {}
        self.row_edge = {}
        nmos = self.devices["nmos"]

        # lines inside the ring, above and below the NMOS row at y = 0
        column_top = max(col.y2 for col in nmos.columns)
        pad_bottom = min(pad.y1 for pad in nmos.gate_pads)
        self.line_y = {}
        for index, name in enumerate(reversed(LOWER)):
            self.line_y[f"low_{name}"] = column_top + CLEAR + index * PITCH
        for index, name in enumerate(GATE_LINES.values()):
            self.line_y[name] = pad_bottom - CLEAR - index * PITCH
        inner_top = self.line_y[f"low_{LOWER[0]}"] + PITCH
        inner_bottom = self.line_y[GATE_LINES["C"]] - PITCH

        # lines between the rows, then the PMOS row and its rails
        for index, name in enumerate(reversed(UPPER)):
            self.line_y[name] = inner_top + RING + PITCH * (index + 1)
        base = self.line_y[UPPER[0]] + PITCH
        spots = self._place_row(base)
        y_top = max(y0 + self.devices[kind].shapes.bbox("nwell").y2 for (_, kind, _, _), (_, y0) in spots.items())
        self.rail_y = {name: y_top + PITCH * (index + 1) for index, name in enumerate(RAILS)}
        self.rail_xs = {name: [] for name in RAILS}

        # PMOS row
        for (sense, kind, role, gate), (x0, y0) in spots.items():
            self.place(kind, x0, y0)
            if kind == "pmos":
                self._pmos(sense, gate, x0, y0, spots[(sense, "well_switch", "inside", gate)][0])
            elif role == "inside":
                self._inside_switch(sense, gate, x0, y0, spots[(sense, "pmos", "gate", gate)][0])
            else:
                self._vdd_switch(sense, gate, x0, y0)

        # NMOS row
        nmos_x = self._place_nmos(spots)
        for (sense, gate), x0 in nmos_x.items():
            self.place("nmos", x0, 0.0)
            self._nmos(sense, gate, x0)

        # joins between the two sets of lines on metal 3
        # The right side's outer line is inn, so its join also lands on the inn line; the left
        # one crosses that line without a via, to keep both sides alike.
        box = nmos.bbox
        joins = []
        for sense in (-1, +1):
            x_inner = nmos_x[(sense, "A")] + (box.x2 if sense < 0 else box.x1) - sense * JOIN_SIDE
            x_outer = nmos_x[(sense, "C")] + (box.x1 if sense < 0 else box.x2) + sense * JOIN_SIDE
            x_plate = (nmos_x[(sense, "A")] + nmos_x[(sense, "C")]) / 2
            self._join(x_plate, [("plate", sense), ("low_plate", sense)],
                       self.line_y["plate"], self.line_y["low_plate"])
            self._join(x_inner, [("inn", 0), ("low_inn", 0)], self.line_y["inn"], self.line_y["low_inn"])
            outer = [("outer", sense), ("low_outer", sense)] + ([("inn", 0)] if sense > 0 else [])
            self._join(x_outer, outer, self.line_y["inn"], self.line_y["low_outer"])
            if sense < 0:
                self._line(("inn", 0), x_outer)
            joins += [x_inner, x_outer, x_plate]

        # NMOS ring on vss
        half = (box.x2 - box.x1) / 2
        reach = max(abs(x) for x in joins + [x + sense * half for (sense, _), x in nmos_x.items()])
        inner = reach + RING_MARGIN
        self.ring(-inner, inner_bottom, inner, inner_top)

        # gate lines run out past the ring both ways for the parent's wiring
        edge = inner + RING + RING_MARGIN
        for name in GATE_LINES.values():
            self._line((name, 0), -edge)
            self._line((name, 0), edge)

        # lines
        for key, xs in self.line_xs.items():
            name, sense = key
            y = self.line_y[name]
            tcl.wire("metal2", min(xs), y, max(xs), y, RAIL)
            if key in LABELS:
                net = LABELS[key]
                x = min(xs) if sense <= 0 else max(xs)
                tcl.label(net, "metal2", x, y, port=PORTS.index(net) + 1 if net in PORTS else None)

        # rails
        x_left = min([self.row_edge[-1]] + [x for xs in self.rail_xs.values() for x in xs])
        x_right = max([self.row_edge[+1]] + [x for xs in self.rail_xs.values() for x in xs])
        for name in RAILS:
            y = self.rail_y[name]
            tcl.wire("metal2", x_left, y, x_right, y, RAIL)
            tcl.label(name, "metal2", x_left, y, port=PORTS.index(name) + 1)


def build(sizes_path, out):
    gates = sizes.load_inputs(sizes_path)
    if gates is None:
        raise sizes.SizesError(f"sizes file {sizes_path} has no [inputs] table, so {netlist.INPUTS_CELL} "
                               f"can't be drawn")
    return run(InputsLayout(gates), out)
