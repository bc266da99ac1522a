import math
import re
import time
import tomllib
import warnings
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import optuna
from scipy.optimize import minimize

from cavaz import delays, gmid, preamp, sizes

# RUN DEFAULTS
SEED = 1
TRIALS = 400
JOBS = 4
BLEED_ERROR = 0.05              # bleeder mirror against the tail mirror, taken both ways at every crossing

# MARGINS OVER THE LOCKED ROWS
# Gain is held 5 dB over its row before extraction. The model carries the gate wiring of the
# extracted stage 1 but not the wiring and junctions at the outputs.
GAIN_MARGIN_DB = 5.0

# The study accepts the model within 25% of ngspice, so noise is held at 200 / 1.25 uVrms.
NOISE_FRACTION = 0.8

# A 40-sample sigma reads up to 22% high (chi-square, 39 degrees of freedom, 97.5%), which
# leaves 1.64 mV. The rest is kept for the mean offset, which the model does not compute.
OFFSET_FRACTION = 0.75

# Mirror errors other than the bleed and the latch's crowbar current are not in the model.
CURRENT_FRACTION = 0.9

# The model's area is a one-point fit to the stage 1 cell and leaves out routing between stages.
AREA_FRACTION = 0.8

# The chain must reach 80% of its step in the 40 ns window. At 55 dB a 1 mV overdrive then
# gives 0.45 V at the latch, and the junction and wiring capacitance left out of the model
# have room to slow it.
SETTLED_MIN = 0.8

# A 10% tail mirror error, left out of the model, moves each output by about 12 mV.
OVERDRIVE_MARGIN_V = 0.02

# The loop model is linear and leaves out switch injection, the well steps and slewing, which
# the overload bench measures. Half of the 0.1 mV is kept for them.
STORED_FRACTION = 0.5

HEADROOM_MIN_V = 0.05           # tail device in saturation

# Each stage's tail as mirrored at its own drain voltage, against its units times the unit current.
# The stage benches hold it within 10%. The model read a tail of 1/1 um units 6.3% short at ss,
# -40 C, 3.0 V where the extracted stage read 5.7%, so 2% is kept.
TAIL_ERROR_MAX = 0.08

# Each stage's gain with its coupling factor is held over its project row (signoff/azcomp.toml)
# by the 0.43 dB that the extracted stage 1 read below the model at its worst crossing.
STAGE_GAIN_MARGIN_DB = 0.5

# PARTS NOT SIZED HERE
# Budgets of the latch, phase generator and bias until they are drawn.
LATCH_UA = 3.0
LOGIC_FF = 212.0                # about 7 uA of CV f at 3.3 V and 10 MHz
OTHER_AREA_UM2 = 3000.0
LATCH_LOAD_FF = 30.0            # load of stage 3
WIRING_FF = preamp.OUTPUT_WIRING_FF

# CROSSINGS
ALL_CROSSINGS = tuple((corner, temp, vdd) for corner in preamp.CORNERS for temp in preamp.TEMPS
                      for vdd in preamp.SUPPLIES)

# Worst crossings of the model over the full 45 for an earlier hand-set start. The feasible
# trials are checked at all 45 afterwards, best first.
SEARCH_CROSSINGS = (("ff", 125.0, 3.0), ("ff", 125.0, 3.6), ("ss", 125.0, 3.0), ("ss", 125.0, 3.6),
                    ("ss", -40.0, 3.0), ("sf", -40.0, 3.0), ("ff", -40.0, 3.6))
FINAL_TRIES = 10                # feasible trials checked at all crossings, best first

# SEARCH SPACE
# Each device is drawn by its gm/ID and L, and its width follows from the table's current density
# at tt, 27 C and the bias below. It is then rounded to the tables' finger widths and the
# generator's finger counts, and the rounded design is what the model evaluates.
WIDTHS = gmid.WIDTHS
INPUT_LENGTHS = (0.5, 0.6, 0.8, 1.0, 2.0)
LOAD_LENGTHS = (0.5, 0.8, 1.0, 2.0, 4.0, 8.0)
STAGES = ("stage1", "stage2", "stage3")

# Stages 2 and 3 are drawn alike and differ only in their load, which halves the search.
SEARCHED = {"stage1": "stage1", "stage2": "later", "stage3": "later"}
REFERENCE = ("tt", 27.0)
GM_ID = {"input": (8.0, 24.0), "diode": (3.0, 14.0)}
DENSITY_BIAS = {"input": ("nfet", 5.0, 1.0, 0.75), "diode": ("pfet", 2.0, 1.0, 0.0)}      # device, W, VDS, VSB
CAP_RANGE_FF = {"stage1": (300.0, 3000.0), "later": (100.0, 1500.0)}
BLEED_RANGE = (0.5, 0.9)
PAIR_LAYOUTS = tuple((per_unit, units) for units in (2, 4) for per_unit in (1, 2, 3, 4))
CAP_ARRAYS = ((1, 1), (2, 1), (2, 2), (3, 2), (3, 3), (4, 3), (4, 4))

# BIAS UNITS
# Every tail is a number of NMOS units of the ibias diode and every bleeder a number of PMOS
# units of the bleeder diode, so the mirror ratios are whole numbers of equal devices. The ibias
# diode and the turn are two NMOS units each, so a unit carries 2.5 uA and the turn 5 uA.
IBIAS_UA = preamp.IBIAS_UA
NMOS_DIODE_FINGERS = 2
NMOS_TURN_FINGERS = 2
BIAS_WIDTHS = (1.0, 2.0)
BIAS_LENGTHS = {"nmos": (1.0, 2.0, 4.0), "pmos": (0.8, 1.0, 2.0, 4.0)}
PMOS_DIODE_FINGERS = (2, 3, 4, 5, 6)
TAIL_FINGERS = {"stage1": (4, 24), "later": (2, 12)}
SWITCH_L_UM = 0.5               # a longer switch only adds resistance and channel charge
# Not searched. A 1 um well switch let the azb edge pull its well 0.43 V below the gate for
# 0.3 ns at sf, -40 C, 3.0 V, and a 1 um equaliser left 17 mV between the outputs at ss, 125 C,
# 3.0 V, which stored -0.09 mV after three full-scale phases (schematic runs).
WELL_SWITCH = {"w_um": 2.0, "l_um": 0.5}
EQUALISER = {"w_um": 4.0, "l_um": 0.5}
INPUT_GATE = {"finger_w_um": 5.0, "l_um": 0.5}
INPUT_GATE_FINGERS = (1, 8)

PENALTY = 1e3                   # violation of a trial whose model has no operating point


class SizeError(Exception):
    pass


def options_for(inputs):
    return preamp.Options(inputs=preamp.input_gate_from_table(inputs), wiring_ff=WIRING_FF, latch_ua=LATCH_UA,
                          logic_ff=LOGIC_FF)


# LIMITS

@dataclass(frozen=True)
class Targets:
    gain_db: float
    vn_uvrms: float
    offset_3sigma_mv: float
    current_ua: float
    area_um2: float
    settled: float = SETTLED_MIN
    overdrive_v: float = preamp.MIN_OVERDRIVE_V + OVERDRIVE_MARGIN_V
    stored_mv: float = preamp.STORED_ERROR_V * 1e3 * STORED_FRACTION
    headroom_v: float = HEADROOM_MIN_V
    tail_error: float = TAIL_ERROR_MAX
    stage_gain_db: tuple = ()


ROWS = {"dc_gain": "min", "noise": "max", "offset": "max", "supply_current": "max", "area": "max"}


def load_targets(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"limits file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"limits file {path} is not valid TOML: {error}") from None
    specs = data.get("spec")
    if not isinstance(specs, list):
        raise SizeError(f"limits file {path} has no [[spec]] rows")
    rows = {}
    for name, bound in ROWS.items():
        found = [row for row in specs if isinstance(row, dict) and row.get("name") == name]
        if len(found) != 1:
            raise SizeError(f"limits file {path} must hold exactly one [[spec]] row named {name}")
        value = found[0].get(bound)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise SizeError(f"limits file {path}: row {name} has no numeric {bound}")
        rows[name] = float(value)
    return Targets(gain_db=rows["dc_gain"] + GAIN_MARGIN_DB, vn_uvrms=rows["noise"] * NOISE_FRACTION,
                   offset_3sigma_mv=rows["offset"] * OFFSET_FRACTION,
                   current_ua=rows["supply_current"] * CURRENT_FRACTION, area_um2=rows["area"] * AREA_FRACTION)


def load_stage_gains(targets, path):
    # the stages' own gain rows, stage1_gain to stage3_gain, from the project's configuration
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"project rows {path} not found")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"project rows {path} are not valid TOML: {error}") from None
    gains = []
    for name in STAGES:
        found = [row for row in specs if isinstance(row, dict) and row.get("name") == f"{name}_gain"]
        value = found[0].get("min") if len(found) == 1 else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise SizeError(f"{path} must hold exactly one [[spec]] row named {name}_gain with a numeric min")
        gains.append(float(value) + STAGE_GAIN_MARGIN_DB)
    return replace(targets, stage_gain_db=tuple(gains))


# FROM GM/ID TO DRAWN SIZES

class Unreachable(Exception):
    pass


def density(tables, kind, gm_id, l_um):
    device, width, vds, vsb = DENSITY_BIAS[kind]
    corner, temp = REFERENCE
    table_set = (tables.nfet if device == "nfet" else tables.pfet)[corner]
    try:
        return table_set.width(width).at_gm_id("id_w", gm_id, l_um, vds, vsb, temp)
    except gmid.TableError as error:
        raise Unreachable(f"{kind} gm/ID {gm_id:g} at L {l_um:g} um: {error}") from None


def log_distance(value, target):
    return abs(math.log(value / target))


def round_pair(target_um):
    # total width per side from finger width, fingers per unit and units per side; on a tie the
    # fewest fingers, then the widest, then the most units
    choices = [(width, per_unit, units) for width in WIDTHS for per_unit, units in PAIR_LAYOUTS]
    return min(choices, key=lambda c: (round(log_distance(c[0] * c[1] * c[2], target_um), 9), c[1] * c[2], -c[0],
                                       -c[2]))


def round_single(target_um):
    return min(WIDTHS, key=lambda width: (round(log_distance(width, target_um), 9), width))


def cap_array(capacitance_ff):
    # the fewest typical-corner units of at most 30 um a side, side on a 0.2 um grid
    area, perimeter = (value * 1e15 for value in preamp.MIM["typical"])
    for units_x, units_y in CAP_ARRAYS:
        share = capacitance_ff / (units_x * units_y)
        side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * share)) / (2 * area)
        if side <= sizes.MIM_MAX:
            side = min(max(round(side * 5) / 5, 4.0), sizes.MIM_MAX)
            return {"unit_w_um": side, "unit_l_um": side, "units_x": units_x, "units_y": units_y}
    raise Unreachable(f"coupling capacitor {capacitance_ff:g} fF needs more than {CAP_ARRAYS[-1]} units")


def bias_table(choice):
    return {"ibias_ua": IBIAS_UA,
            "nmos": {"finger_w_um": choice["bias.nmos.finger_w_um"], "l_um": choice["bias.nmos.l_um"],
                     "diode_fingers": NMOS_DIODE_FINGERS, "turn_fingers": NMOS_TURN_FINGERS},
            "pmos": {"finger_w_um": choice["bias.pmos.finger_w_um"], "l_um": choice["bias.pmos.l_um"],
                     "diode_fingers": choice["bias.pmos.diode_fingers"]}}


def drawn_stage(tables, choice, bias):
    nmos_ua, pmos_ua, _ = sizes.unit_currents_ua(bias)
    tail_ua = choice["tail.fingers"] * nmos_ua
    bleeders = max(round(choice["bleed_fraction"] * tail_ua / 2 / pmos_ua), 1)
    fraction = bleeders * pmos_ua / (tail_ua / 2)
    if not BLEED_RANGE[0] <= fraction <= BLEED_RANGE[1]:
        raise Unreachable(f"{bleeders} bleeder units of {pmos_ua:.4g} uA over {tail_ua:g} uA bleed {fraction:.3f}")
    half = tail_ua * 1e-6 / 2
    currents = {"input": half, "diode": half * (1 - fraction)}
    target = {kind: currents[kind] / density(tables, kind, choice[f"{kind}.gm_id"], choice[f"{kind}.l_um"])
              for kind in GM_ID}
    width, per_unit, units = round_pair(target["input"])
    nmos, pmos = bias["nmos"], bias["pmos"]
    return {
        "tail_current_ua": round(tail_ua, 6), "bleed_fraction": round(fraction, 6),
        "input": {"finger_w_um": width, "l_um": choice["input.l_um"], "fingers_per_unit": per_unit,
                  "units_per_side": units},
        "diode": {"w_um": round_single(target["diode"]), "l_um": choice["diode.l_um"]},
        "bleeder": {"w_um": pmos["finger_w_um"], "l_um": pmos["l_um"], "fingers": bleeders},
        "tail": {"finger_w_um": nmos["finger_w_um"], "l_um": nmos["l_um"], "fingers": choice["tail.fingers"]},
        "switch": {"w_um": choice["switch.w_um"], "l_um": SWITCH_L_UM},
        "well_switch": dict(WELL_SWITCH),
        "equaliser": dict(EQUALISER),
        "coupling": cap_array(choice["coupling.c_ff"]),
    }


STEPS = {"bleed_fraction": 0.01, "coupling.c_ff": 10.0, "gm_id": 0.5}
BIAS_LISTS = {"bias.nmos.finger_w_um": BIAS_WIDTHS, "bias.nmos.l_um": BIAS_LENGTHS["nmos"],
              "bias.pmos.finger_w_um": BIAS_WIDTHS, "bias.pmos.l_um": BIAS_LENGTHS["pmos"],
              "bias.pmos.diode_fingers": PMOS_DIODE_FINGERS}


def space(name):
    # (low, high, step) of each number, (low, high) of each count and the list of each choice
    # The bleed fraction is searched and rounded to whole bleeder units, which keeps the space
    # smooth where a count would leave most values outside the bleed range.
    numbers = {"bleed_fraction": (*BLEED_RANGE, STEPS["bleed_fraction"]),
               "coupling.c_ff": (*CAP_RANGE_FF[name], STEPS["coupling.c_ff"])}
    counts = {"tail.fingers": TAIL_FINGERS[name]}
    lists = {"switch.w_um": WIDTHS}
    for kind, (low, high) in GM_ID.items():
        numbers[f"{kind}.gm_id"] = (low, high, STEPS["gm_id"])
        lists[f"{kind}.l_um"] = INPUT_LENGTHS if kind == "input" else LOAD_LENGTHS
    return numbers, counts, lists


def choices_of(params):
    # the stages' choices, the input gates and the bias units from one flat set of parameters
    searched = {}
    for name in dict.fromkeys(SEARCHED.values()):
        numbers, counts, lists = space(name)
        searched[name] = {key: params[f"{name}.{key}"] for key in [*numbers, *counts, *lists]}
    inputs = {**INPUT_GATE, "n_fingers": params["inputs.n_fingers"], "p_fingers": params["inputs.p_fingers"]}
    bias = bias_table(params)
    return [searched[SEARCHED[name]] for name in STAGES], inputs, bias


def suggest(trial):
    params = {}
    for name in dict.fromkeys(SEARCHED.values()):
        numbers, counts, lists = space(name)
        params |= {f"{name}.{key}": round(trial.suggest_float(f"{name}.{key}", low, high, step=step), 3)
                   for key, (low, high, step) in numbers.items()}
        params |= {f"{name}.{key}": trial.suggest_int(f"{name}.{key}", low, high)
                   for key, (low, high) in counts.items()}
        params |= {f"{name}.{key}": trial.suggest_categorical(f"{name}.{key}", values)
                   for key, values in lists.items()}
    params |= {key: trial.suggest_categorical(key, values) for key, values in BIAS_LISTS.items()}
    params |= {f"inputs.{key}": trial.suggest_int(f"inputs.{key}", *INPUT_GATE_FINGERS)
               for key in ("n_fingers", "p_fingers")}
    return params


def drawn_design(tables, params):
    """Stage tables, input gates and bias units of one set of parameters."""
    choices, inputs, bias = choices_of(params)
    return [drawn_stage(tables, choice, bias) for choice in choices], inputs, bias


# FROM DRAWN SIZES BACK TO GM/ID
# The start design is handed to the sampler as its first trial, on the search grid.

def gm_id_of(tables, kind, l_um, current, width_um):
    device, width, vds, vsb = DENSITY_BIAS[kind]
    corner, temp = REFERENCE
    curve = (tables.nfet if device == "nfet" else tables.pfet)[corner].width(width)
    target = current / width_um
    gate = preamp.solve(lambda v: math.log(curve.value("id_w", l_um, v, vds, vsb, temp) / target), 0.05, 3.3,
                        f"start {kind} gm/ID")
    return curve.value("gm_id", l_um, gate, vds, vsb, temp)


def on_grid(value, low, high, step):
    return round(min(max(round((value - low) / step) * step + low, low), high), 3)


def start_trial(tables, stage_tables, inputs, bias):
    params = {}
    for name, table in zip(STAGES, stage_tables):
        group = SEARCHED[name]
        if any(key.startswith(f"{group}.") for key in params):
            continue
        numbers, counts, lists = space(group)
        half = table["tail_current_ua"] * 1e-6 / 2
        pair = table["input"]
        widths = {"input": pair["finger_w_um"] * pair["fingers_per_unit"] * pair["units_per_side"],
                  "diode": table["diode"]["w_um"]}
        currents = {"input": half, "diode": half * (1 - table["bleed_fraction"])}
        values = {"bleed_fraction": table["bleed_fraction"],
                  "coupling.c_ff": preamp.stage_from_table({**table, "load_ff": 1.0}).mim_f("tt") * 1e15}
        for kind in GM_ID:
            try:
                values[f"{kind}.gm_id"] = gm_id_of(tables, kind, table[kind]["l_um"], currents[kind], widths[kind])
            except preamp.PreampError:
                continue
        for key, value in values.items():
            params[f"{group}.{key}"] = on_grid(value, *numbers[key])
        for key, (low, high) in counts.items():
            group_name, field = key.split(".")
            params[f"{group}.{key}"] = min(max(table[group_name][field], low), high)
        chosen = {"switch.w_um": table["switch"]["w_um"]} | {f"{kind}.l_um": table[kind]["l_um"] for kind in GM_ID}
        for key, value in chosen.items():
            if value in lists[key]:
                params[f"{group}.{key}"] = value
    units = {"bias.nmos.finger_w_um": bias["nmos"]["finger_w_um"], "bias.nmos.l_um": bias["nmos"]["l_um"],
             "bias.pmos.finger_w_um": bias["pmos"]["finger_w_um"], "bias.pmos.l_um": bias["pmos"]["l_um"],
             "bias.pmos.diode_fingers": bias["pmos"]["diode_fingers"]}
    for key, value in units.items():
        if value in BIAS_LISTS[key]:
            params[key] = value
    for key in ("n_fingers", "p_fingers"):
        params[f"inputs.{key}"] = min(max(inputs[key], INPUT_GATE_FINGERS[0]), INPUT_GATE_FINGERS[1])
    return params


def series_ff(first, second):
    return first * second / (first + second) * 1e15


# EVALUATION
# A stage's load is the next stage's coupled gate in series with its coupling capacitor, plus
# wiring. The gate depends on the next stage's gain, so the loads are found at every crossing
# first and the largest is used at all of them.

WORKER = {}


def start_worker(tables, pelgrom, stretches):
    WORKER["tables"], WORKER["pelgrom"], WORKER["stretches"] = tables, pelgrom, stretches


def crossing_loads(task):
    stage_tables, key = task
    corner, temp, vdd, error = key
    loads = [LATCH_LOAD_FF]
    try:
        for table in stage_tables[:0:-1]:
            later = preamp.stage_from_table({**table, "load_ff": loads[0]})
            bias = preamp.bias(later, WORKER["tables"], corner, temp, vdd, error)
            loads.insert(0, series_ff(later.coupling_f(corner), bias.gate_f) + WIRING_FF)
    except preamp.PreampError as failure:
        return key, str(failure)
    return key, loads


FIGURE_NAMES = ("gain_db", "settled", "vn_uvrms", "offset_sigma_mv", "current_ua", "tail_headroom_v", "tail_error",
                "autozero_tau_s", "switch_overdrive_v", "input_switch_overdrive_v", "equaliser_overdrive_v",
                "well_switch_overdrive_v", "history_error_mv", "powerup_error_mv", "keep", "stage_db")


def crossing_figures(task):
    stages, options, key = task
    corner, temp, vdd, error = key
    try:
        stretch = delays.stretch(WORKER["stretches"], corner, temp, vdd)
        figures = preamp.chain(stages, WORKER["tables"], WORKER["pelgrom"], corner, temp, vdd, error, options,
                               stretch)
    except (preamp.PreampError, delays.DelayError) as failure:
        return key, str(failure)
    figures["stage_db"] = [gain + 20 * math.log10(coupling)
                           for gain, coupling in zip(figures["stage_gain_db"], figures["coupling"])]
    return key, {name: figures[name] for name in FIGURE_NAMES}


class Evaluator:
    def __init__(self, tables, pelgrom, stretches, jobs=JOBS):
        self.tables = tables
        start_worker(tables, pelgrom, stretches)
        self.pool = (ProcessPoolExecutor(jobs, initializer=start_worker, initargs=(tables, pelgrom, stretches))
                     if jobs > 1 else None)

    def map(self, function, tasks):
        return dict(self.pool.map(function, tasks) if self.pool else map(function, tasks))

    def run(self, stage_tables, inputs, crossings, bleed_error=BLEED_ERROR):
        errors = (-abs(bleed_error), abs(bleed_error)) if bleed_error else (0.0,)
        keys = [(*crossing, error) for crossing in crossings for error in errors]
        found = self.map(crossing_loads, [(stage_tables, key) for key in keys])
        failed = {key: value for key, value in found.items() if isinstance(value, str)}
        if failed:
            return None, failed
        loads = [float(math.ceil(max(value[index] for value in found.values()))) for index in range(2)]
        stage_tables = [{**table, "load_ff": load} for table, load in zip(stage_tables, loads + [LATCH_LOAD_FF])]
        stages = [preamp.stage_from_table(table) for table in stage_tables]
        options = options_for(inputs)
        return stage_tables, self.map(crossing_figures, [(stages, options, key) for key in keys])

    def close(self):
        if self.pool:
            self.pool.shutdown()


# WORST OVER THE CROSSINGS
PICKS = {"gain_db": "least", "settled": "least", "vn_uvrms": "greatest", "offset_sigma_mv": "greatest",
         "current_ua": "greatest", "tail_headroom_v": "least", "tail_error": "greatest",
         "autozero_tau_s": "greatest",
         "switch_overdrive_v": "least", "input_switch_overdrive_v": "least", "equaliser_overdrive_v": "least",
         "well_switch_overdrive_v": "least", "history_error_mv": "greatest", "powerup_error_mv": "greatest"}


def worst_of(results):
    failed = {key: value for key, value in results.items() if isinstance(value, str)}
    if failed:
        key = min(failed)
        raise SizeError(f"no operating point at {len(failed)} crossings, first {key}: {failed[key]}")
    worst = {name: preamp.pick_worst({key: figures[name] for key, figures in results.items()}, pick)
             for name, pick in PICKS.items()}
    worst["keep"] = preamp.keep_worst(results)
    count = len(next(iter(results.values()))["stage_db"])
    worst["stage_db"] = [preamp.pick_worst({key: figures["stage_db"][index] for key, figures in results.items()},
                                           "least") for index in range(count)]
    return worst


# CONSTRAINTS
# Each is a violation scaled by its target, at most zero when the design holds it.

def violations(worst, area_um2, targets):
    def above(value, limit):
        return (value - limit) / abs(limit)

    return {
        "gain_db": above(targets.gain_db, worst["gain_db"].value),
        "settled": above(targets.settled, worst["settled"].value),
        "vn_uvrms": above(worst["vn_uvrms"].value, targets.vn_uvrms),
        "offset_3sigma_mv": above(3 * worst["offset_sigma_mv"].value, targets.offset_3sigma_mv),
        "current_ua": above(worst["current_ua"].value, targets.current_ua),
        "area_um2": above(area_um2, targets.area_um2),
        "switch_overdrive_v": above(targets.overdrive_v, worst["switch_overdrive_v"].value),
        "input_switch_overdrive_v": above(targets.overdrive_v, worst["input_switch_overdrive_v"].value),
        "equaliser_overdrive_v": above(targets.overdrive_v, worst["equaliser_overdrive_v"].value),
        "well_switch_overdrive_v": above(targets.overdrive_v, worst["well_switch_overdrive_v"].value),
        "history_error_mv": above(worst["history_error_mv"].value, targets.stored_mv),
        "powerup_error_mv": above(worst["powerup_error_mv"].value, targets.stored_mv),
        "tail_headroom_v": above(targets.headroom_v, worst["tail_headroom_v"].value),
        "tail_error": above(worst["tail_error"].value, targets.tail_error),
        "stage_gain_db": max([above(target, found.value) for target, found in zip(targets.stage_gain_db,
                                                                                    worst["stage_db"])] or [-1.0]),
    }


CONSTRAINTS = ("operating_point", "gain_db", "settled", "vn_uvrms", "offset_3sigma_mv", "current_ua", "area_um2",
               "switch_overdrive_v", "input_switch_overdrive_v", "equaliser_overdrive_v", "well_switch_overdrive_v",
               "history_error_mv", "powerup_error_mv", "tail_headroom_v", "tail_error", "stage_gain_db")


def objective(current_ua, area_um2, targets):
    # current and area, each as a fraction of its target
    return current_ua / targets.current_ua + area_um2 / targets.area_um2


def static_current_ua(stages):
    return preamp.IBIAS_UA + preamp.Options().reference_ua + LATCH_UA + sum(stage.tail_current_ua
                                                                           for stage in stages)


def design_area(stage_tables, inputs):
    stages = [preamp.stage_from_table({**table, "load_ff": LATCH_LOAD_FF}) for table in stage_tables]
    return preamp.area_um2(stages, OTHER_AREA_UM2, preamp.input_gate_from_table(inputs))


# SEARCH

@dataclass
class Found:
    number: int                 # -1 for the start design
    tables: list
    inputs: dict
    bias: dict
    value: float
    params: dict = None         # the search's parameters, none for the start design as it stands
    refined: int = 0            # evaluations of the refinement that produced it

    @property
    def stages(self):
        return [preamp.stage_from_table(table) for table in self.tables]

    @property
    def label(self):
        text = "the start design" if self.number < 0 else f"trial {self.number}"
        return f"{text} as refined" if self.refined else text


def judge(evaluator, targets, stage_tables, inputs, crossings):
    area = design_area(stage_tables, inputs)
    current = static_current_ua([preamp.stage_from_table({**table, "load_ff": LATCH_LOAD_FF})
                                 for table in stage_tables])
    constraints = dict.fromkeys(CONSTRAINTS, 0.0) | {"operating_point": PENALTY}
    loaded, results = evaluator.run(stage_tables, inputs, crossings)
    if loaded:
        try:
            worst = worst_of(results)
        except SizeError:
            worst = None
        if worst:
            constraints = {"operating_point": 0.0, **violations(worst, area, targets)}
            current = worst["current_ua"].value
    return loaded, constraints, objective(current, area, targets)


def missed_by(constraints):
    return sum(max(number, 0.0) for number in constraints.values())


def search(evaluator, targets, seed, trials, start, crossings=SEARCH_CROSSINGS):
    """Feasible trials best first, and the trial that missed least, for a refinement when none is."""
    kept = {}
    closest = {}
    if start:
        loaded, constraints, value = judge(evaluator, targets, *start[:2], crossings)
        if all(number <= 0 for number in constraints.values()):
            kept[-1] = (loaded, start[1], start[2], value, None)

    def run_trial(trial):
        params = suggest(trial)
        try:
            drawn, inputs, bias = drawn_design(evaluator.tables, params)
        except Unreachable:
            drawn = None
        if drawn is None:
            for name in CONSTRAINTS:
                trial.set_constraint(name, PENALTY if name == "operating_point" else 0.0)
            return 2 * PENALTY
        loaded, constraints, value = judge(evaluator, targets, drawn, inputs, crossings)
        for name, number in constraints.items():
            trial.set_constraint(name, number)
        if all(number <= 0 for number in constraints.values()):
            kept[trial.number] = (loaded, inputs, bias, value, params)
        elif not constraints["operating_point"]:
            missed = (missed_by(constraints), value, trial.number)
            if not closest or missed < closest["missed"]:
                closest.update(missed=missed, found=Found(trial.number, loaded, inputs, bias, value, params))
        return value

    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    if start:
        study.enqueue_trial(start_trial(evaluator.tables, *start))
    study.optimize(run_trial, n_trials=trials)

    if not kept:
        counts = {}
        for trial in study.trials:
            for name in CONSTRAINTS:
                counts[name] = counts.get(name, 0) + (trial.system_attrs.get(f"constraints:{name}", 0.0) > 0)
        text = ", ".join(f"{name} in {count}" for name, count in sorted(counts.items(), key=lambda item: -item[1])
                         if count)
        message = f"no design met every constraint in {trials} trials (seed {seed}), missed: {text}"
        if not closest:
            raise SizeError(f"{message}; nothing written")
        return [], closest["found"], message
    order = sorted(kept, key=lambda number: (kept[number][3], number))
    return [Found(number, *kept[number]) for number in order], None, ""


# REFINEMENT
# Nelder-Mead from the best trial over its bleed fractions, capacitors and gm/IDs, with the unit
# counts, lengths, switch and input gates held. Each point is rounded and drawn as a trial is, and
# a missed constraint costs ten times its violation. The best feasible point replaces the trial
# only when it is cheaper. When no trial is feasible, it starts from the one that missed least and
# any feasible point replaces it.

REFINED_KEYS = ("bleed_fraction", "coupling.c_ff", "input.gm_id", "diode.gm_id")
REFINE_ROUNDING = {"bleed_fraction": 0.001, "coupling.c_ff": 1.0, "gm_id": 0.01}
REFINE_WEIGHT = 10.0
REFINE_EVALUATIONS = 80


def refine(evaluator, targets, found, crossings=SEARCH_CROSSINGS, evaluations=REFINE_EVALUATIONS,
           feasible=True):
    if not found.params or evaluations < 1:
        return found
    ranges = {}
    for name in dict.fromkeys(SEARCHED.values()):
        numbers = space(name)[0]
        ranges |= {f"{name}.{key}": numbers[key][:2] for key in REFINED_KEYS}
    keys = list(ranges)
    start = [(found.params[key] - ranges[key][0]) / (ranges[key][1] - ranges[key][0]) for key in keys]
    best = {"found": found, "feasible": feasible}
    count = [0]

    def point(x):
        params = dict(found.params)
        for key, value in zip(keys, x):
            low, high = ranges[key]
            step = REFINE_ROUNDING.get(key.split(".", 1)[1], REFINE_ROUNDING["gm_id"])
            params[key] = round(round((low + min(max(value, 0.0), 1.0) * (high - low)) / step) * step, 3)
        return params

    def cost(x):
        count[0] += 1
        params = point(x)
        try:
            drawn, inputs, bias = drawn_design(evaluator.tables, params)
        except Unreachable:
            return 2 * PENALTY
        loaded, constraints, value = judge(evaluator, targets, drawn, inputs, crossings)
        missed = missed_by(constraints)
        if not missed and (value < best["found"].value or not best["feasible"]):
            best["feasible"] = True
            best["found"] = Found(found.number, loaded, inputs, bias, value, params, count[0])
        return value + REFINE_WEIGHT * missed

    minimize(cost, start, method="Nelder-Mead", options={"maxfev": evaluations, "xatol": 1e-3, "fatol": 1e-4})
    return best["found"]


# OUTPUT

def mismatch_block(text):
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(r"\s*\[mismatch\]\s*(#.*)?$", line)]
    if len(heads) != 1:
        raise SizeError("the sizes file must hold exactly one [mismatch] table")
    first = heads[0]
    while first > 0 and lines[first - 1].startswith("#"):
        first -= 1
    last = heads[0] + 1
    while last < len(lines) and not re.match(r"\s*\[(?!mismatch[\].])", lines[last]):
        last += 1
    while last > first and not lines[last - 1].strip():
        last -= 1
    return "\n".join(lines[first:last]) + "\n"


def number_text(value, digits=4):
    return str(int(value)) if isinstance(value, int) else repr(round(float(value), digits))


def stage_text(name, table):
    # the bleed fraction is a ratio of unit counts, written in full so that it reads back exactly
    out = [f"[{name}]"]
    out += [f"tail_current_ua = {number_text(table['tail_current_ua'], 6)}",
            f"bleed_fraction = {number_text(table['bleed_fraction'], 6)}",
            f"load_ff = {number_text(table['load_ff'])}"]
    for group in ("input", "diode", "bleeder", "tail", "switch", "well_switch", "equaliser", "coupling"):
        out += ["", f"[{name}.{group}]"]
        out += [f"{key} = {number_text(value)}" for key, value in table[group].items()]
    return "\n".join(out) + "\n"


def inputs_text(inputs):
    return "[inputs]                        # transmission gate of each C1 plate\n" + "".join(
        f"{key} = {number_text(inputs[key])}\n" for key in sizes.INPUT_KEYS)


def bias_text(bias):
    out = ["[bias]                          # azcomp_bias: ibias diode, turn and bleeder diode",
           f"ibias_ua = {number_text(bias['ibias_ua'])}", "",
           "[bias.nmos]                     # unit of the ibias diode, the turn and every tail"]
    out += [f"{key} = {number_text(bias['nmos'][key])}" for key in sizes.BIAS_KEYS["nmos"]]
    out += ["", "[bias.pmos]                     # unit of the bleeder diode and every bleeder"]
    out += [f"{key} = {number_text(bias['pmos'][key])}" for key in sizes.BIAS_KEYS["pmos"]]
    return "\n".join(out) + "\n"


FIGURES = (("gain_db", "gain", "dB", ">=", "gain_db"), ("settled", "settled at 40 ns", "", ">=", "settled"),
           ("vn_uvrms", "noise", "uVrms", "<=", "vn_uvrms"),
           ("offset_sigma_mv", "offset, 3 sigma", "mV", "<=", "offset_3sigma_mv"),
           ("current_ua", "supply current", "uA", "<=", "current_ua"),
           ("switch_overdrive_v", "auto-zero switch overdrive", "V", ">=", "overdrive_v"),
           ("input_switch_overdrive_v", "input gate overdrive", "V", ">=", "overdrive_v"),
           ("equaliser_overdrive_v", "equaliser overdrive", "V", ">=", "overdrive_v"),
           ("well_switch_overdrive_v", "well switch overdrive", "V", ">=", "overdrive_v"),
           ("history_error_mv", "stored after 3 full-scale phases", "mV", "<=", "stored_mv"),
           ("powerup_error_mv", "left 5 periods after a 10 mV start", "mV", "<=", "stored_mv"),
           ("tail_headroom_v", "tail headroom", "V", ">=", "headroom_v"),
           ("tail_error", "tail against its units", "", "<=", "tail_error"))


def where_text(found):
    return f"{found.corner}, {found.temp:g} C, {found.vdd:g} V, bleed {found.bleed_error * 100:+g}%"


def figure_rows(worst, targets):
    rows = []
    for name, label, unit, sense, limit in FIGURES:
        found = worst[name]
        scale = 3.0 if name == "offset_sigma_mv" else 1.0
        rows.append((label, f"{found.value * scale:.4g}", f"{sense} {getattr(targets, limit):.4g}", unit,
                     where_text(found)))
    for index, (found, limit) in enumerate(zip(worst["stage_db"], targets.stage_gain_db)):
        rows.append((f"stage {index + 1} gain with coupling", f"{found.value:.4g}", f">= {limit:.4g}", "dB",
                     where_text(found)))
    found = worst["autozero_tau_s"]
    rows.append(("slowest loop time constant", f"{found.value * 1e9:.4g}", "", "ns", where_text(found)))
    for index, found in enumerate(worst["keep"]):
        rows.append((f"stage {index + 1} kept a period", f"{found.value:.3g}", "", "", where_text(found)))
    return rows


def keep_rows(results):
    # per crossing, the larger kept fraction of the two bleed errors for each loop
    rows = {}
    for (corner, temp, vdd, _), figures in sorted(results.items()):
        kept = rows.setdefault((corner, temp, vdd), [0.0] * len(figures["keep"]))
        for index, value in enumerate(figures["keep"]):
            kept[index] = max(kept[index], abs(value))
    return [f"{corner} {temp:g} C {vdd:g} V: " + " ".join(f"{value:.3f}" for value in kept)
            for (corner, temp, vdd), kept in rows.items()]


def render(found, worst, area, targets, arguments, mismatch):
    base = "the start design" if found.number < 0 else f"trial {found.number}"
    chosen = f"{base[0].upper()}{base[1:]} chosen"
    if found.refined:
        chosen += f", then refined by Nelder-Mead in {arguments['refine']} evaluations"
    head = [f"# Written by `cavaz size` (optuna TPE, seed {arguments['seed']}, {arguments['trials']} trials) from",
            f"# {arguments['sizes']}, {arguments['tables']}, {arguments['pelgrom']}, {arguments['delays']},",
            f"# {arguments['limits']} and {arguments['rows']}. {chosen}.",
            "# Rerun `cavaz size` rather than edit the stage tables.",
            f"# Worst of the model over {len(ALL_CROSSINGS)} crossings with a bleed error of "
            f"+-{BLEED_ERROR * 100:g}%, before extraction:",
            "#"]
    rows = figure_rows(worst, targets) + [("area", f"{area:.5g}", f"<= {targets.area_um2:.5g}", "um2", "")]
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    for row in rows:
        text = "   ".join(value.ljust(width) for value, width in zip(row, widths))
        head.append(f"#   {text}   {row[4]}".rstrip())
    parts = ["\n".join(head) + "\n",
             f'generator = "cavaz size"\nseed = {arguments["seed"]}\ntrials = {arguments["trials"]}\n'
             f"bleed_error = {BLEED_ERROR}\n", inputs_text(found.inputs), bias_text(found.bias)]
    parts += [stage_text(name, table) for name, table in zip(STAGES, found.tables)]
    parts.append(mismatch)
    return "\n".join(parts)


# COMMAND

def read_start(sizes_path):
    try:
        sizes.load_pairs(sizes_path)
        data = sizes.read(sizes_path)
        if not all(name in data for name in STAGES):
            sizes.load(sizes_path, "stage1")
            return None
        stages = [sizes.load(sizes_path, name).values for name in STAGES]
        inputs = sizes.load_inputs(sizes_path)
        bias = sizes.load_bias(sizes_path)
    except sizes.SizesError as error:
        raise SizeError(f"cannot read sizes: {error}") from None
    if inputs is None or bias is None:
        return None
    return [{key: value for key, value in table.items() if key != "load_ff"} for table in stages], inputs, bias


def size(sizes_path, out, tables_path, pelgrom_path, limits_path, delays_path="design/delays.toml", seed=SEED,
         trials=TRIALS, jobs=JOBS, search_crossings=SEARCH_CROSSINGS, final_crossings=ALL_CROSSINGS,
         report=print, refine_evaluations=REFINE_EVALUATIONS, rows_path="signoff/azcomp.toml"):
    if trials < 1:
        raise SizeError(f"trials must be at least 1, not {trials}")
    started = time.monotonic()
    targets = load_stage_gains(load_targets(limits_path), rows_path)
    sizes_path = Path(sizes_path)
    start = read_start(sizes_path)
    mismatch = mismatch_block(sizes_path.read_text())

    unit_ua = IBIAS_UA / NMOS_DIODE_FINGERS
    least = preamp.IBIAS_UA + preamp.Options().reference_ua + LATCH_UA + sum(TAIL_FINGERS[SEARCHED[name]][0] * unit_ua
                                                                             for name in STAGES)
    if least > targets.current_ua:
        raise SizeError(f"current target {targets.current_ua:g} uA is below the {least:g} uA that the fixed "
                        "parts and the smallest tails draw; nothing written")

    model_tables = preamp.load_tables(tables_path)
    pelgrom = preamp.load_pelgrom(pelgrom_path)
    try:
        stretches = delays.load(delays_path)
    except delays.DelayError as error:
        raise SizeError(f"cannot read delays: {error}") from None
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    evaluator = Evaluator(model_tables, pelgrom, stretches, jobs)
    misses = []
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            candidates, closest, message = search(evaluator, targets, seed, trials, start, search_crossings)
        report(f"{len(candidates)} feasible of {trials} trials at the search crossings, "
               f"{time.monotonic() - started:.1f} s")
        if not candidates:
            refined = refine(evaluator, targets, closest, search_crossings, refine_evaluations, feasible=False)
            if refined is closest:
                raise SizeError(f"{message}; the refinement from {closest.label}, which missed least, found no "
                                f"feasible point in {refine_evaluations} evaluations; nothing written")
            report(f"refined {closest.label}, which missed least, to a feasible {refined.value:.4f} "
                   f"(at evaluation {refined.refined} of {refine_evaluations}), {time.monotonic() - started:.1f} s")
            candidates = [refined]
        refined = refine(evaluator, targets, candidates[0], search_crossings, refine_evaluations)
        if refined is not candidates[0]:
            candidates.insert(0, refined)
            report(f"refined {candidates[1].label} from {candidates[1].value:.4f} to {refined.value:.4f} "
                   f"(best at evaluation {refined.refined} of {refine_evaluations}), "
                   f"{time.monotonic() - started:.1f} s")

        # whole check, best first
        for found in candidates[:FINAL_TRIES]:
            stage_tables, results = evaluator.run(found.tables, found.inputs, final_crossings)
            if not stage_tables:
                key = min(results)
                misses.append(f"{found.label} has no operating point at {key}: {results[key]}")
                continue
            found = replace(found, tables=stage_tables)
            worst = worst_of(results)
            area = design_area(found.tables, found.inputs)
            missed = {name: value for name, value in violations(worst, area, targets).items() if value > 0}
            if missed:
                text = ", ".join(f"{name} by {value:.3g}" for name, value in missed.items())
                misses.append(f"{found.label} misses at the full {len(final_crossings)} crossings ({text})")
                continue
            break
        else:
            raise SizeError("; ".join(misses[:3]) + f"; {len(misses)} checked; add the crossing to the search "
                            "set; nothing written")
    finally:
        evaluator.close()
    try:
        preamp.check_limits(worst)
    except preamp.PreampError as error:
        raise SizeError(f"{found.label}: {error}; nothing written") from None

    arguments = {"seed": seed, "trials": trials, "refine": refine_evaluations, "sizes": sizes_path,
                 "tables": tables_path, "pelgrom": pelgrom_path, "limits": limits_path, "delays": delays_path,
                 "rows": rows_path}
    text = render(found, worst, area, targets, arguments, mismatch)

    # written beside the target and read back before it replaces it
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_name(out.name + ".partial")
    scratch.write_text(text)
    try:
        for name, stage in zip(STAGES, found.stages):
            if preamp.stage_from_sizes(scratch, name) != stage:
                raise SizeError(f"[{name}] does not read back as the chosen stage")
        if sizes.load_inputs(scratch) != found.inputs:
            raise SizeError("[inputs] does not read back as the chosen input gates")
        if sizes.load_bias(scratch) != found.bias:
            raise SizeError("[bias] does not read back as the chosen bias units")
        if sizes.load_pairs(scratch) != sizes.load_pairs(sizes_path):
            raise SizeError("[mismatch] does not read back as the input's")
    except (preamp.PreampError, sizes.SizesError, SizeError) as error:
        scratch.unlink()
        raise SizeError(f"written sizes fail to read back: {error}") from None
    scratch.replace(out)
    report(f"wrote {out} in {time.monotonic() - started:.1f} s")
    for line in misses:
        report(f"  passed over: {line}")
    for label, value, limit, unit, where in figure_rows(worst, targets):
        report(f"  {label}: {value} {unit} ({limit}) at {where}".replace(" ()", ""))
    report(f"  area: {area:.5g} um2 (<= {targets.area_um2:.5g})")
    report("kept a period by the stage 1, 2 and 3 loops:")
    for line in keep_rows(results):
        report(f"  {line}")
    return found, worst, area


def main(args):
    try:
        size(args.sizes, args.out, args.tables, args.pelgrom, args.limits, args.delays,
             SEED if args.seed is None else args.seed, TRIALS if args.trials is None else args.trials,
             JOBS if args.jobs is None else args.jobs,
             refine_evaluations=REFINE_EVALUATIONS if args.refine is None else args.refine)
    except (SizeError, preamp.PreampError) as error:
        raise SizeError(str(error)) from None
    return 0
