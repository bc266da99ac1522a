import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from cavaz import gmid, sizes
from cavaz import pelgrom as mismatch

BOLTZMANN = 1.380649e-23

# CROSSINGS
CORNERS = gmid.CORNERS
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (3.0, 3.3, 3.6)

# TIMING AND BAND
# Edges after clk rises (equaliser, switches closing) and the gaps between releases come from
# inverter chains and stretch with the crossing's gate delay. az1 follows clk falling at 50 ns.
COMPARE_WINDOW_S = 40e-9
EQUALISE_S = (3e-9, 10e-9)      # equalising switches closed, plates settling on inn
CLOSE_S = 10e-9                 # auto-zero switches close
RELEASE_S = 50e-9               # az1 opens
RELEASE_GAP_S = 2e-9
CLOCK_HZ = 10e6
BAND_HZ = (1e3, 10e6)
INPUT_RANGE_V = (1.2, 2.1)
MIN_OVERDRIVE_V = 0.3

# AUTO-ZERO RULE
# The error a loop stores, referred to the input, after the largest disturbance it starts from
# (three same-sign full-scale phases), and after a 10 mV start in five periods.
STORED_ERROR_V = 0.1e-3
HISTORY_PHASES = 3
POWERUP_START_V = 10e-3
POWERUP_PERIODS = 5

# MIM, sky130_fd_pr__cap_mim_m3_1
# Area and perimeter capacitance of the kit's rescap corners, picked per process corner as
# the corner list of signoff/azcomp.limits.toml does (ss with cap high, ff with cap low).
MIM = {"typical": (2.00e-15, 0.19e-15), "high": (2.231e-15, 0.35e-15), "low": (1.778e-15, 0.03e-15)}
MIM_CORNER = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}
MIM_PITCH_EXTRA_UM = 2.46       # the kit's 2 x 2 array of 15.6 um units spans 36.12 um (build/mag/dev_cap.mag)

# WIRING OF A COUPLED GATE
# Per side, fitted to two extracted stages of the generator (8 fingers a side with four 15.6 um
# MIM units, and 2 fingers with one 11 um unit), mean of the two gates.
WIRE_FIXED_F = (3.45e-15, 1.94e-15)     # base and per finger: vss, tail, supplies, bias, the other gate twice
WIRE_DRAIN_F = (1.90e-15, 0.303e-15)    # base and per finger: own drain, so seen times (1 + A)
WIRE_PLATE_F_UM2 = 0.0956e-15           # own driven plate per um2 of MIM, parallel to the coupling cap
OUTPUT_WIRING_FF = 15.0                 # drain junctions, MIM bottom plate and wiring at each inner output

# SUPPLY AND AREA
IBIAS_UA = 5.0
# Cell area less its MIM arrays, as a multiple of the gate area and a part each stage carries
# whatever its size (rails, rings, the PMOS row). Fitted to the stage 1 and stage 2 cells with
# tails and bleeders of bias units, 4,596.5 and 2,579.5 um2, drawn from the first sizing with the
# bias cell (trial 371 as refined, before the mirrors were modelled).
DEVICE_AREA_FACTOR = 14.70
STAGE_AREA_UM2 = 1539.5
GATE_AREA_FACTOR = 24.0         # input gates, not drawn yet, one-point fit to the first stage 1 cell

# MIRRORS
MIRROR_PASSES = 4               # fixed-point passes over the mirrored currents, about 1e-5 apart after 3

# SWITCH BIAS IN TABLE TERMS
SWITCH_VDS = 0.05               # lowest VDS of the tables, stands for a closed switch
NOISE_VSB_TOP = 1.0             # top of the tables' noise grid


class PreampError(Exception):
    pass


# SIZES

@dataclass(frozen=True)
class Stage:
    tail_current_ua: float
    bleed_fraction: float
    load_ff: float
    input_finger_w_um: float
    input_w_um: float           # per side, all fingers
    input_l_um: float
    diode_w_um: float
    diode_l_um: float
    bleeder_finger_w_um: float
    bleeder_w_um: float         # all fingers
    bleeder_l_um: float
    tail_finger_w_um: float
    tail_w_um: float            # all fingers
    tail_l_um: float
    switch_w_um: float
    switch_l_um: float
    well_switch_w_um: float
    well_switch_l_um: float
    equaliser_w_um: float
    equaliser_l_um: float
    cap_unit_w_um: float
    cap_unit_l_um: float
    cap_units: int              # per side

    def __post_init__(self):
        for name, value in self.__dict__.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise PreampError(f"stage size {name} must be a positive number, not {value!r}")
        if not self.bleed_fraction < 1:
            raise PreampError(f"bleed_fraction {self.bleed_fraction} must lie below 1")

    def mim_f(self, corner):
        area, perimeter = MIM[MIM_CORNER[corner]]
        w, l = self.cap_unit_w_um, self.cap_unit_l_um
        return self.cap_units * (area * w * l + perimeter * 2 * (w + l))

    def coupling_f(self, corner):
        return self.mim_f(corner) + WIRE_PLATE_F_UM2 * self.cap_units * self.cap_unit_w_um * self.cap_unit_l_um

    @property
    def input_fingers(self):
        return round(self.input_w_um / self.input_finger_w_um)

    def gate_wiring_f(self):
        fingers = self.input_fingers
        return WIRE_FIXED_F[0] + WIRE_FIXED_F[1] * fingers, WIRE_DRAIN_F[0] + WIRE_DRAIN_F[1] * fingers


def stage_from_table(table):
    pair, tail, coupling = table["input"], table["tail"], table["coupling"]
    return Stage(
        tail_current_ua=table["tail_current_ua"], bleed_fraction=table["bleed_fraction"], load_ff=table["load_ff"],
        input_finger_w_um=pair["finger_w_um"],
        input_w_um=pair["finger_w_um"] * pair["fingers_per_unit"] * pair["units_per_side"], input_l_um=pair["l_um"],
        diode_w_um=table["diode"]["w_um"], diode_l_um=table["diode"]["l_um"],
        bleeder_finger_w_um=table["bleeder"]["w_um"],
        bleeder_w_um=table["bleeder"]["w_um"] * table["bleeder"]["fingers"], bleeder_l_um=table["bleeder"]["l_um"],
        tail_finger_w_um=tail["finger_w_um"], tail_w_um=tail["finger_w_um"] * tail["fingers"], tail_l_um=tail["l_um"],
        switch_w_um=table["switch"]["w_um"], switch_l_um=table["switch"]["l_um"],
        well_switch_w_um=table["well_switch"]["w_um"], well_switch_l_um=table["well_switch"]["l_um"],
        equaliser_w_um=table["equaliser"]["w_um"], equaliser_l_um=table["equaliser"]["l_um"],
        cap_unit_w_um=coupling["unit_w_um"], cap_unit_l_um=coupling["unit_l_um"],
        cap_units=coupling["units_x"] * coupling["units_y"])


def stage_from_sizes(path, name="stage1"):
    try:
        table = sizes.load(path, name)
    except sizes.SizesError as error:
        raise PreampError(f"cannot read stage sizes: {error}") from None
    return stage_from_table(table)


# TABLES AND MISMATCH

@dataclass
class Tables:
    nfet: dict
    pfet: dict


def load_tables(folder="design/gmid", corners=CORNERS):
    folder = Path(folder)
    if not folder.is_dir():
        raise PreampError(f"device tables {folder} not found, run `make tables`")
    try:
        return Tables(gmid.load_corners(folder, "nfet", corners), gmid.load_corners(folder, "pfet", corners))
    except gmid.TableError as error:
        raise PreampError(f"{error}, run `make tables` to rebuild the device tables") from None


def load_pelgrom(path="design/pelgrom.toml"):
    """Pair A_VT of each device from the file `cavaz pelgrom` writes, in mV um."""
    try:
        data = mismatch.load(path)
    except mismatch.PelgromError as error:
        raise PreampError(f"{error}, run `make pelgrom`") from None
    return {device: float(data[device]["a_vt_mv_um"]) for device in ("nfet", "pfet")}


def sigma_vt(a_vt_mv_um, w_um, l_um):
    return a_vt_mv_um * 1e-3 / math.sqrt(w_um * l_um)


# WORST CASE

@dataclass(frozen=True)
class Worst:
    value: float
    corner: str
    temp: float
    vdd: float
    bleed_error: float


def pick_worst(values, pick):
    try:
        key, value = gmid.worst(values, pick)
    except gmid.TableError as error:
        raise PreampError(str(error)) from None
    return Worst(value, *key)


# OPERATING POINT

@dataclass(frozen=True)
class Bias:
    output_v: float
    tail_v: float
    input_vgs: float
    diode_vsg: float
    bleeder_vsg: float
    tail_headroom_v: float
    gm_in: float
    gds_in: float
    gm_diode: float
    gds_diode: float
    gm_bleeder: float
    gds_bleeder: float
    gain: float
    cgg_in: float               # input gate to every net, wiring included
    cgd_in: float               # input gate to its drain, wiring included
    coupling_f: float           # MIM and the wiring to its driven plate
    coupling: float
    output_f: float
    output_tau: float
    node_f: float               # output node less the pair's Cgd and the load
    load_f: float
    switch_g: float
    switch_cgg: float
    switch_overdrive: float
    phase_cgg: float            # gates of the equaliser and the well switches of one side
    equaliser_overdrive: float
    well_switch_overdrive: float
    white: float                # drain current noise of one side, A^2/Hz
    flicker: float              # the same, integrated over the band, A^2
    noise_moved: bool
    tail_a: float = 0.0         # as mirrored at the tail's own drain voltage

    @property
    def gate_f(self):           # gate capacitance behind the coupling cap with the switch open
        return self.cgg_in - self.cgd_in + self.cgd_in * (1 + self.gain)

    @property
    def autozero_gate_f(self):  # the closed switch shorts Cgd
        return self.cgg_in - self.cgd_in

    @property
    def output_g(self):
        return self.gm_diode + self.gds_in + self.gds_diode + self.gds_bleeder


def solve(function, low, high, what):
    try:
        a, b = function(low), function(high)
    except gmid.TableError as error:
        raise PreampError(f"{what}: {error}") from None
    if a * b > 0:
        raise PreampError(f"{what}: no solution between {low:.3g} and {high:.3g} V")
    try:
        return brentq(function, low, high, xtol=1e-6)
    except gmid.TableError as error:
        raise PreampError(f"{what}: {error}") from None


def noise_at(table, quantity, l, vgs, vds, vsb, temp):
    try:
        if vsb <= NOISE_VSB_TOP:
            return table.value(quantity, l, vgs, vds, vsb, temp), False
    except gmid.TableError:
        pass

    # The noise grid is coarse (VDS 0.6, 1.5, 3.3 V, VSB up to 1 V), and a cell with one corner
    # out of saturation reads nothing. We then read the noise per gm (per gm squared for flicker)
    # at the nearest grid VDS above and VSB at most 1 V, and scale it with gm at the true bias.
    power = gmid.GM_POWER[quantity]
    vsb_read = min(vsb, NOISE_VSB_TOP)
    for vds_read in [vds] + [float(v) for v in table.axes["noise_vds"] if v > vds]:
        try:
            value = table.value(quantity, l, vgs, vds_read, vsb_read, temp)
        except gmid.TableError:
            continue
        if power:
            gm_true = table.value("gm_id", l, vgs, vds, vsb, temp) * table.value("id_w", l, vgs, vds, vsb, temp)
            gm_read = (table.value("gm_id", l, vgs, vds_read, vsb_read, temp)
                       * table.value("id_w", l, vgs, vds_read, vsb_read, temp))
            value *= (gm_true / gm_read) ** power
        return value, True
    raise PreampError(f"{table.label()}: no {quantity} in saturation at L {l} um, VGS {vgs:.3f} V, "
                      f"VDS {vds:.3f} V or above, VSB {vsb:.3f} V, {temp:g} C")


def band_flicker(table, l, vgs, vds, vsb, temp, width):
    density, clamped = noise_at(table, "sid_flicker_w", l, vgs, vds, vsb, temp)
    exponent, _ = noise_at(table, "flicker_exponent", l, vgs, vds, vsb, temp)
    low, high = BAND_HZ
    if abs(exponent - 1) < 1e-6:
        integral = math.log(high / low)
    else:
        integral = (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return density * width * integral, clamped


def at_width(table_set, w, what, where):
    try:
        return table_set.width(w)
    except gmid.TableError as error:
        raise PreampError(f"{what} at {where}: {error}") from None


def bias(stage, tables, corner, temp, vdd, bleed_error=0.0):
    where = f"{corner}, {temp:g} C, {vdd:g} V, bleed error {bleed_error:+g}"
    nfet, pfet = tables.nfet[corner], tables.pfet[corner]
    pair = at_width(nfet, stage.input_finger_w_um, "input pair", where)
    tail_device = at_width(nfet, stage.tail_finger_w_um, "tail", where)
    diode_device = at_width(pfet, stage.diode_w_um, "diode", where)
    bleeder = at_width(pfet, stage.bleeder_finger_w_um, "bleeder", where)
    switch = at_width(pfet, stage.switch_w_um, "auto-zero switch", where)
    top = min(vdd, 3.3)

    # mirror references
    # Every tail and bleeder finger copies a diode of its own geometry carrying the unit current
    # (the bias cell's ibias diode and bleeder diode), so each takes the diode's gate voltage at
    # its own drain voltage. The turn into the bleeder diode sits at vdd less that diode's VSG.
    tail_fingers = round(stage.tail_w_um / stage.tail_finger_w_um)
    bleeder_fingers = round(stage.bleeder_w_um / stage.bleeder_finger_w_um)
    nominal_half = stage.tail_current_ua * 1e-6 / 2
    tail_l, bleeder_l = stage.tail_l_um, stage.bleeder_l_um

    def unit_n(vgs, vds):
        return tail_device.value("id_w", tail_l, vgs, vds, 0.0, temp) * stage.tail_finger_w_um

    def unit_p(vsg, vsd):
        return bleeder.value("id_w", bleeder_l, vsg, vsd, 0.0, temp) * stage.bleeder_finger_w_um

    unit = 2 * nominal_half / tail_fingers
    reference_vgs = solve(lambda v: unit_n(v, v) - unit, 0.05, top, f"tail reference VGS at {where}")
    unit = stage.bleed_fraction * nominal_half / bleeder_fingers
    reference_vsg = solve(lambda v: unit_p(v, v) - unit, 0.05, top, f"bleeder reference VSG at {where}")
    turn = unit_n(reference_vgs, vdd - reference_vsg) / unit_n(reference_vgs, reference_vgs)

    # loads, pair and mirrors, each pass from the voltages of the one before
    def load(half, bleed):
        bleed *= 1 + bleed_error
        diode = half - bleed
        if diode <= 0:
            raise PreampError(f"{where}: the bleeder takes the whole half-tail current, the diode is off")
        vsg = solve(lambda v: diode_device.value("id_w", stage.diode_l_um, v, v, 0.0, temp) * stage.diode_w_um
                    - diode, 0.05, top, f"diode VSG at {where}")
        return bleed, diode, vsg

    half, bleed = nominal_half, stage.bleed_fraction * nominal_half
    length, width = stage.input_l_um, stage.input_w_um
    for _ in range(MIRROR_PASSES):
        _, _, vsg = load(half, bleed)
        output = vdd - vsg
        tail = solve(lambda t: pair.value("id_w", length, output - t, output - t, t, temp) * width - half,
                     0.0, min(output - 0.05, 2.0), f"tail node at {where}")
        half = tail_fingers * unit_n(reference_vgs, tail) / 2
        bleed = bleeder_fingers * unit_p(reference_vsg, vsg) * turn
    bleed, diode, vsg = load(half, bleed)
    output = vdd - vsg
    bleed_vsg = solve(lambda v: bleeder.value("id_w", stage.bleeder_l_um, v, vsg, 0.0, temp) * stage.bleeder_w_um
                      - bleed, 0.05, top, f"bleeder VSG at {where}")

    # input pair, gate on its drain through the auto-zero switch
    tail = solve(lambda t: pair.value("id_w", length, output - t, output - t, t, temp) * width - half,
                 0.0, min(output - 0.05, 2.0), f"tail node at {where}")
    vgs = output - tail

    # tail device
    current = 2 * half
    tail_vgs = solve(lambda v: tail_device.value("id_w", stage.tail_l_um, v, tail, 0.0, temp) * stage.tail_w_um
                     - current, 0.05, 3.3, f"tail VGS at {where}")
    headroom = tail - tail_device.value("vdsat", stage.tail_l_um, tail_vgs, tail, 0.0, temp)

    # small signal
    gm_in = pair.value("gm_id", length, vgs, vgs, tail, temp) * half
    gds_in = pair.value("gds_id", length, vgs, vgs, tail, temp) * half
    gm_diode = diode_device.value("gm_id", stage.diode_l_um, vsg, vsg, 0.0, temp) * diode
    gds_diode = diode_device.value("gds_id", stage.diode_l_um, vsg, vsg, 0.0, temp) * diode
    gm_bleeder = bleeder.value("gm_id", stage.bleeder_l_um, bleed_vsg, vsg, 0.0, temp) * bleed
    gds_bleeder = bleeder.value("gds_id", stage.bleeder_l_um, bleed_vsg, vsg, 0.0, temp) * bleed
    gain = gm_in / (gm_diode + gds_in + gds_diode + gds_bleeder)

    # capacitances, overlap included by the tables and the gate's wiring added
    wire_fixed, wire_drain = stage.gate_wiring_f()
    cgd_in = pair.value("cgd_w", length, vgs, vgs, tail, temp) * width + wire_drain
    cgg_in = pair.value("cgg_w", length, vgs, vgs, tail, temp) * width + wire_drain + wire_fixed
    coupling_f = stage.coupling_f(corner)
    coupling = coupling_f / (coupling_f + cgg_in - cgd_in + cgd_in * (1 + gain))
    diode_cgg = diode_device.value("cgg_w", stage.diode_l_um, vsg, vsg, 0.0, temp) * stage.diode_w_um
    diode_cgd = diode_device.value("cgd_w", stage.diode_l_um, vsg, vsg, 0.0, temp) * stage.diode_w_um
    bleeder_cgd = bleeder.value("cgd_w", stage.bleeder_l_um, bleed_vsg, vsg, 0.0, temp) * stage.bleeder_w_um

    # Junction capacitances are not in the tables and are left out of the output node.
    node_f = diode_cgg - diode_cgd + bleeder_cgd
    output_f = stage.load_ff * 1e-15 + node_f + cgd_in * (1 + 1 / gain)
    output_g = gm_diode + gds_in + gds_diode + gds_bleeder

    # auto-zero switch, gate at vss, well on the output
    switch_l, switch_w = stage.switch_l_um, stage.switch_w_um
    switch_g = (switch.value("gds_id", switch_l, output, SWITCH_VDS, 0.0, temp)
                * switch.value("id_w", switch_l, output, SWITCH_VDS, 0.0, temp) * switch_w)
    switch_cgg = switch.value("cgg_w", switch_l, output, SWITCH_VDS, 0.0, temp) * switch_w
    switch_overdrive = output - switch.value("vth", switch_l, output, SWITCH_VDS, 0.0, temp)

    # Equaliser and switch to the output, each with its body on the switched well, which sits on
    # the output while they are closed, gate at vss. The switch to vdd has the whole supply on its
    # gate and is counted for its capacitance only. The one equaliser is shared by both sides.
    equaliser = at_width(pfet, stage.equaliser_w_um, "equaliser", where)
    well = at_width(pfet, stage.well_switch_w_um, "well switch", where)
    equaliser_overdrive = output - equaliser.value("vth", stage.equaliser_l_um, output, SWITCH_VDS, 0.0, temp)
    well_overdrive = output - well.value("vth", stage.well_switch_l_um, output, SWITCH_VDS, 0.0, temp)
    equaliser_cgg = equaliser.value("cgg_w", stage.equaliser_l_um, output, SWITCH_VDS, 0.0, temp) * stage.equaliser_w_um
    phase_cgg = (equaliser_cgg / 2
                 + 2 * well.value("cgg_w", stage.well_switch_l_um, output, SWITCH_VDS, 0.0, temp)
                 * stage.well_switch_w_um)

    # drain current noise of one side
    devices = ((pair, length, vgs, vgs, tail, width),
               (diode_device, stage.diode_l_um, vsg, vsg, 0.0, stage.diode_w_um),
               (bleeder, stage.bleeder_l_um, bleed_vsg, vsg, 0.0, stage.bleeder_w_um))
    white = flicker = 0.0
    moved = False
    for table, l, gate, drain, body, w in devices:
        density, shifted = noise_at(table, "sid_white_w", l, gate, drain, body, temp)
        part, shifted_flicker = band_flicker(table, l, gate, drain, body, temp, w)
        white += density * w
        flicker += part
        moved = moved or shifted or shifted_flicker

    return Bias(output, tail, vgs, vsg, bleed_vsg, headroom, gm_in, gds_in, gm_diode, gds_diode,
                gm_bleeder, gds_bleeder, gain, cgg_in, cgd_in, coupling_f, coupling, output_f,
                output_f / output_g, node_f, stage.load_ff * 1e-15, switch_g, switch_cgg, switch_overdrive,
                phase_cgg, equaliser_overdrive, well_overdrive, white, flicker, moved, 2 * half)


# INPUT GATES
# Each plate of C1 reaches its input through a transmission gate. The PMOS well sits on the input
# side while the gate is on (VSB 0), and the NMOS body on vss (VSB is the input level).

@dataclass(frozen=True)
class InputGate:
    finger_w_um: float
    l_um: float
    n_fingers: int
    p_fingers: int

    def __post_init__(self):
        for name in ("finger_w_um", "l_um"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise PreampError(f"input gate {name} must be a positive number, not {value!r}")
        for name in ("n_fingers", "p_fingers"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise PreampError(f"input gate {name} must be a positive integer, not {value!r}")

    @property
    def gate_area_um2(self):
        return self.finger_w_um * self.l_um * (self.n_fingers + self.p_fingers)


def input_gate_from_table(table):
    try:
        return InputGate(table["finger_w_um"], table["l_um"], table["n_fingers"], table["p_fingers"])
    except (KeyError, TypeError) as error:
        raise PreampError(f"input gate table lacks {error}") from None


@dataclass(frozen=True)
class GateBias:
    conductance: float          # least over the input range
    overdrive: float            # least over the input range, of the better device at each level
    plate_f: float              # half the channel capacitance of both devices, on the plate
    switched_f: float           # gate capacitance of both devices, charged once a period


def input_gate(tables, gate, corner, temp, vdd, levels=INPUT_RANGE_V, steps=19):
    where = f"{corner}, {temp:g} C, {vdd:g} V"
    nfet = at_width(tables.nfet[corner], gate.finger_w_um, "input gate", where)
    pfet = at_width(tables.pfet[corner], gate.finger_w_um, "input gate", where)
    length = gate.l_um
    n_width, p_width = gate.finger_w_um * gate.n_fingers, gate.finger_w_um * gate.p_fingers

    def device(table, vgs, vsb):
        try:
            return (table.value("gds_id", length, vgs, SWITCH_VDS, vsb, temp)
                    * table.value("id_w", length, vgs, SWITCH_VDS, vsb, temp),
                    table.value("vth", length, vgs, SWITCH_VDS, vsb, temp),
                    table.value("cgg_w", length, vgs, SWITCH_VDS, vsb, temp))
        except gmid.TableError as error:
            raise PreampError(f"input gate at {where}: {error}") from None

    # The tables stop at VSB 2 V, so the NMOS at a 2.1 V input is read with 2 V of body bias.
    conductance = overdrive = math.inf
    capacitance = []
    for level in np.linspace(levels[0], levels[1], steps):
        p_g, p_vth, p_c = device(pfet, level, 0.0)
        n_g, n_vth, n_c = device(nfet, vdd - level, min(level, 2.0))
        conductance = min(conductance, p_g * p_width + n_g * n_width)
        overdrive = min(overdrive, max(level - p_vth, vdd - level - n_vth))
        capacitance.append(p_c * p_width + n_c * n_width)
    middle = capacitance[len(capacitance) // 2]
    return GateBias(float(conductance), float(overdrive), 0.5 * middle, float(max(capacitance)))


# SETTLING

def settled_fraction(taus, window=COMPARE_WINDOW_S):
    # Step response of cascaded real poles, as a chain of first-order states, so that equal
    # time constants need no special case.
    count = len(taus)
    system = np.zeros((count + 1, count + 1))
    for index, tau in enumerate(taus):
        if not tau > 0:
            raise PreampError(f"time constant {tau!r} must be positive")
        system[index, index] = -1 / tau
        if index:
            system[index, index - 1] = 1 / tau
    system[0, count] = 1 / taus[0]
    state = expm(system * window) @ np.concatenate([np.zeros(count), [1.0]])
    return float(state[count - 1])


# AUTO-ZERO LOOPS
# One side of the chain with every switch closed: the C1 plate on inn through its input gate,
# then for each stage its coupled gate and its output, the output being the next stage's plate.
# The loops share nodes, so stage 2 settles onto stage 1's output as that settles itself.

def node_index(stage):
    return 1 + 2 * stage, 2 + 2 * stage          # gate, output


def plate_index(stage):
    return 0 if stage == 0 else 2 * stage


def autozero_network(biases, gate_bias, wiring_f):
    size = 1 + 2 * len(biases)
    capacitance, conductance = np.zeros((size, size)), np.zeros((size, size))

    def between(matrix, a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    capacitance[0, 0] += gate_bias.plate_f
    conductance[0, 0] += gate_bias.conductance
    for stage, b in enumerate(biases):
        gate, output = node_index(stage)
        last = stage == len(biases) - 1
        between(capacitance, plate_index(stage), gate, b.coupling_f)
        capacitance[gate, gate] += b.autozero_gate_f
        between(capacitance, gate, output, b.cgd_in)
        capacitance[output, output] += b.node_f + (b.load_f if last else wiring_f)
        between(conductance, gate, output, b.switch_g)
        conductance[output, output] += b.output_g
        conductance[output, gate] += b.gm_in
    return capacitance, conductance


def loop_system(biases, gate_bias, wiring_f):
    capacitance, conductance = autozero_network(biases, gate_bias, wiring_f)
    system = -np.linalg.solve(capacitance, conductance)
    rates = np.linalg.eigvals(system)
    if np.any(rates.real >= 0):
        raise PreampError("auto-zero loop is not stable")
    return system, float(1 / np.min(-rates.real))


def loop_states(biases, gate_bias, wiring_f, start, times):
    """States of the loop network at the given times from a start, one row a time."""
    system, _ = loop_system(biases, gate_bias, wiring_f)
    return np.array([expm(system * time) @ np.asarray(start, dtype=float) for time in times])


def release_times(count, stretch, options):
    close = options.close_s * stretch
    spans = [options.release_s + stage * options.release_gap_s * stretch - close for stage in range(count)]
    if not all(span > 0 for span in spans):
        raise PreampError(f"the switches close at {close * 1e9:.3g} ns, after a release")
    return spans


def autozero_loops(biases, gate_bias, stretch, options):
    count = len(biases)
    system, tau = loop_system(biases, gate_bias, options.wiring_ff * 1e-15)
    propagators = [expm(system * span) for span in release_times(count, stretch, options)]

    def stored(start):
        # charge error on each coupling cap at its own release
        errors = []
        for stage, propagator in enumerate(propagators):
            state = propagator @ start
            errors.append(state[node_index(stage)[0]] - state[plate_index(stage)])
        return np.array(errors)

    def unit(stage):
        start = np.zeros(1 + 2 * count)
        start[node_index(stage)[0]] = 1.0
        return start

    keep = np.column_stack([stored(unit(stage)) for stage in range(count)])

    # gain from the input to each plate
    front, gain = [], 1.0
    for b in biases:
        front.append(gain)
        gain *= b.coupling * b.gain
    front = np.array(front)

    def referred(errors):
        return float(abs(np.sum(errors / front)))

    # Plate left off inn by the input gate when the equalisers open, after a full-scale input. The
    # gate floats with its output held, so it sees its whole Cgg and follows the plate.
    first = biases[0]
    series = first.coupling_f * first.cgg_in / (first.coupling_f + first.cgg_in)
    plate_tau = (gate_bias.plate_f + series) / gate_bias.conductance
    equalise = (options.equalise_s[1] - options.equalise_s[0]) * stretch
    plate = (INPUT_RANGE_V[1] - INPUT_RANGE_V[0]) * math.exp(-equalise / plate_tau)
    start = np.zeros(1 + 2 * count)
    start[0] = plate
    start[1] = plate * first.coupling_f / (first.coupling_f + first.cgg_in)
    step = stored(start)
    errors, phases = np.zeros(count), []
    for _ in range(HISTORY_PHASES):
        errors = keep @ errors + step
        phases.append(referred(errors))

    powerup = 0.0
    for stage in range(count):
        errors = np.zeros(count)
        errors[stage] = POWERUP_START_V
        for _ in range(POWERUP_PERIODS):
            errors = keep @ errors
        powerup = max(powerup, referred(errors))

    # The equalisers pull every output from its auto-zero point, which is the stage's own offset,
    # once a period. What the loops leave of that is stored in steady state, an offset per volt of
    # each stage's own offset.
    per_volt = []
    for stage, b in enumerate(biases):
        level = b.gm_in / (b.gm_in + b.output_g)
        start = np.zeros(1 + 2 * count)
        start[node_index(stage)[1]] = -level
        if stage + 1 < count:
            after = biases[stage + 1]
            start[node_index(stage + 1)[0]] = -level * after.coupling_f / (after.coupling_f + after.cgg_in)
        steady = np.linalg.solve(np.eye(count) - keep, stored(start))
        per_volt.append(referred(steady))

    return {"tau_s": tau, "keep": [float(keep[stage, stage]) for stage in range(count)],
            "plate_v": plate, "history_phases_v": phases, "history_v": max(phases), "powerup_v": powerup,
            "equaliser_per_v": per_volt}


def check_overdrive(value, where=""):
    if not value >= MIN_OVERDRIVE_V:
        raise PreampError(f"switch overdrive {value:.3f} V is below {MIN_OVERDRIVE_V} V{where}")
    return value


def check_stored(value, what, where=""):
    if not value <= STORED_ERROR_V:
        raise PreampError(f"{what} {value * 1e3:.4g} mV at the input exceeds {STORED_ERROR_V * 1e3:g} mV{where}")
    return value


# WHOLE CHAIN

@dataclass(frozen=True)
class Options:
    # Stands for the input gates while a sizes file has no [inputs] table.
    inputs: InputGate = InputGate(finger_w_um=5.0, l_um=0.5, n_fingers=1, p_fingers=1)
    equalise_s: tuple = EQUALISE_S
    close_s: float = CLOSE_S
    release_s: float = RELEASE_S
    release_gap_s: float = RELEASE_GAP_S
    wiring_ff: float = 0.0              # at each inner output, beside the next plate
    clock_hz: float = CLOCK_HZ
    reference_ua: float = 5.0           # bleeder reference branch
    latch_ua: float = 0.0               # latch, SR latch and output, static
    logic_ff: float = 0.0               # switched capacitance of the phase generator and latch


INPUT_GATES = 4                         # two a plate, so both sides inject alike


def chain(stages, tables, pelgrom, corner, temp, vdd, bleed_error=0.0, options=Options(), stretch=1.0):
    if not stretch > 0:
        raise PreampError(f"delay stretch {stretch!r} must be positive")
    kt = BOLTZMANN * (temp + 273.15)
    biases = [bias(stage, tables, corner, temp, vdd, bleed_error) for stage in stages]
    gate = input_gate(tables, options.inputs, corner, temp, vdd)
    gate_ohm = 1 / gate.conductance

    # gain in front of each stage's gate, coupling included
    front, total = [], 1.0
    for b in biases:
        total *= b.coupling
        front.append(total)
        total *= b.gain
    gain_db = 20 * math.log10(total)

    # settling, input gate pole first
    first = biases[0]
    series = first.coupling_f * first.gate_f / (first.coupling_f + first.gate_f)
    taus = [gate_ohm * series] + [b.output_tau for b in biases]
    settled = settled_fraction(taus)

    # noise at the input
    low, high = BAND_HZ
    noise = {"switches": 2 * 4 * kt * gate_ohm * (high - low)}
    noise_stages, sample_stages = [], []
    for b, weight in zip(biases, front):
        excess = b.white / (4 * kt * b.gm_in)
        sample = 2 * excess * kt / (b.coupling_f + b.autozero_gate_f)
        thermal = 2 * b.white / b.gm_in ** 2 * (high - low)
        flicker = 2 * b.flicker / b.gm_in ** 2
        noise_stages.append((thermal / weight ** 2, flicker / weight ** 2, sample / weight ** 2, excess))
        sample_stages.append(sample)
    noise["white1"], noise["flicker1"], noise["sample1"], _ = noise_stages[0]
    noise["later"] = sum(sum(parts[:3]) for parts in noise_stages[1:])
    vn = math.sqrt(sum(noise.values()))

    # auto-zero loops
    loops = autozero_loops(biases, gate, stretch, options)

    # residual offset at the input, sigma
    offset_parts = {"finite_gain": 0.0, "injection": 0.0, "equaliser": 0.0, "sample": 0.0}
    for stage, b, weight, per_volt in zip(stages, biases, front, loops["equaliser_per_v"]):
        own = math.sqrt(sigma_vt(pelgrom["nfet"], stage.input_w_um, stage.input_l_um) ** 2
                        + (b.gm_diode / b.gm_in * sigma_vt(pelgrom["pfet"], stage.diode_w_um, stage.diode_l_um)) ** 2
                        + (b.gm_bleeder / b.gm_in * sigma_vt(pelgrom["pfet"], stage.bleeder_w_um, stage.bleeder_l_um)) ** 2)
        node = b.coupling_f + b.autozero_gate_f

        # Channel charge moves with the switch threshold by Cgg, half of it to each side. The
        # mismatch of the two switches alone is counted, the common part cancels.
        injection = b.switch_cgg * sigma_vt(pelgrom["pfet"], stage.switch_w_um, stage.switch_l_um) / 2 / node
        offset_parts["finite_gain"] += (own / (1 + b.gain) / weight) ** 2
        offset_parts["injection"] += (injection / weight) ** 2
        offset_parts["equaliser"] += (own * per_volt) ** 2
    offset_parts["sample"] = sum(sample / weight ** 2 for sample, weight in zip(sample_stages, front))
    offset_mismatch = math.sqrt(offset_parts["finite_gain"] + offset_parts["injection"] + offset_parts["equaliser"])
    offset = math.sqrt(sum(offset_parts.values()))

    # Capture of each release by the next stage, still closed for one gap. It is reported and
    # not credited, so every release error counts at full weight.
    captures = []
    for b, after in zip(biases, biases[1:]):
        tau = after.coupling_f * (1 / b.output_g + 1 / (after.gm_in + after.gm_diode))
        captures.append(1 - math.exp(-options.release_gap_s * stretch / tau))

    # supply
    static = IBIAS_UA + options.reference_ua + options.latch_ua + sum(b.tail_a for b in biases) * 1e6
    switched = (options.logic_ff * 1e-15 + 2 * sum(b.switch_cgg + b.phase_cgg for b in biases)
                + INPUT_GATES * gate.switched_f)
    current_ua = static + switched * vdd * options.clock_hz * 1e6

    return {
        "gain_db": gain_db,
        "stage_gain_db": [20 * math.log10(b.gain) for b in biases],
        "coupling": [b.coupling for b in biases],
        "output_tau_s": [b.output_tau for b in biases],
        "settled": settled,
        "vn_uvrms": vn * 1e6,
        "noise_uvrms": {name: math.sqrt(value) * 1e6 for name, value in noise.items()},
        "excess": [parts[3] for parts in noise_stages],
        "sample_side_v": [math.sqrt(sample / 2) for sample in sample_stages],   # trnoise size of one auto-zero cap
        "offset_sigma_mv": offset * 1e3,
        "offset_mismatch_sigma_mv": offset_mismatch * 1e3,
        "offset_mv": {name: math.sqrt(value) * 1e3 for name, value in offset_parts.items()},
        "capture": captures,
        "current_ua": current_ua,
        "switch_overdrive_v": min(b.switch_overdrive for b in biases),
        "equaliser_overdrive_v": min(b.equaliser_overdrive for b in biases),
        "well_switch_overdrive_v": min(b.well_switch_overdrive for b in biases),
        "input_switch_overdrive_v": gate.overdrive,
        "input_gate_ohm": gate_ohm,
        "autozero_tau_s": loops["tau_s"],
        "keep": loops["keep"],
        "history_error_mv": loops["history_v"] * 1e3,
        "powerup_error_mv": loops["powerup_v"] * 1e3,
        "tail_headroom_v": min(b.tail_headroom_v for b in biases),
        "tail_error": max((abs(b.tail_a / (s.tail_current_ua * 1e-6) - 1) for s, b in zip(stages, biases)),
                          default=0.0),
        "noise_moved": any(b.noise_moved for b in biases),
        "stretch": stretch,
        "biases": biases,
    }


# WORST OVER THE CROSSINGS
# Each figure with the direction in which it gets worse, all taken over every crossing.
PICKS = {"gain_db": "least", "settled": "least", "vn_uvrms": "greatest", "offset_sigma_mv": "greatest",
         "offset_mismatch_sigma_mv": "greatest", "current_ua": "greatest", "tail_headroom_v": "least",
         "tail_error": "greatest", "switch_overdrive_v": "least", "input_switch_overdrive_v": "least", "equaliser_overdrive_v": "least",
         "well_switch_overdrive_v": "least", "autozero_tau_s": "greatest",
         "history_error_mv": "greatest", "powerup_error_mv": "greatest"}


def keep_worst(results):
    # per loop, the greatest kept fraction over the crossings, of either sign
    count = len(next(iter(results.values()))["keep"])
    return [pick_worst({key: abs(figures["keep"][stage]) for key, figures in results.items()}, "greatest")
            for stage in range(count)]


def worst_figures(stages, tables, pelgrom, stretches, bleed_error=0.0, options=Options(),
                  corners=CORNERS, temps=TEMPS, supplies=SUPPLIES):
    errors = [-abs(bleed_error), abs(bleed_error)] if bleed_error else [0.0]
    results = {}
    for corner in corners:
        for temp in temps:
            for vdd in supplies:
                if (corner, temp, vdd) not in stretches:
                    raise PreampError(f"no delay stretch for {corner}, {temp:g} C, {vdd:g} V")
                for error in errors:
                    results[(corner, temp, vdd, error)] = chain(stages, tables, pelgrom, corner, temp, vdd, error,
                                                                options, stretches[(corner, temp, vdd)])
    worst = {name: pick_worst({key: figures[name] for key, figures in results.items()}, pick)
             for name, pick in PICKS.items()}
    worst["keep"] = keep_worst(results)
    return worst, results


def check_limits(worst):
    for name in ("switch_overdrive_v", "input_switch_overdrive_v", "equaliser_overdrive_v", "well_switch_overdrive_v"):
        found = worst[name]
        check_overdrive(found.value, f" ({name} at {found.corner}, {found.temp:g} C, {found.vdd:g} V)")
    for name, what in (("history_error_mv", f"error stored after {HISTORY_PHASES} full-scale phases"),
                       ("powerup_error_mv", f"error left {POWERUP_PERIODS} periods after a 10 mV start")):
        found = worst[name]
        check_stored(found.value * 1e-3, what, f" (at {found.corner}, {found.temp:g} C, {found.vdd:g} V)")


# AREA

def area_um2(stages, other_um2=0.0, inputs=None):
    total = other_um2
    if inputs is not None:
        total += GATE_AREA_FACTOR * INPUT_GATES * inputs.gate_area_um2
    for stage in stages:
        pitch = (stage.cap_unit_w_um + MIM_PITCH_EXTRA_UM) * (stage.cap_unit_l_um + MIM_PITCH_EXTRA_UM)
        gates = (2 * stage.input_w_um * stage.input_l_um + 2 * stage.diode_w_um * stage.diode_l_um
                 + 2 * stage.bleeder_w_um * stage.bleeder_l_um + stage.tail_w_um * stage.tail_l_um
                 + 2 * stage.switch_w_um * stage.switch_l_um
                 + 4 * stage.well_switch_w_um * stage.well_switch_l_um + stage.equaliser_w_um * stage.equaliser_l_um)
        total += 2 * stage.cap_units * pitch + DEVICE_AREA_FACTOR * gates + STAGE_AREA_UM2
    return total
