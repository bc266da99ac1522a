import math
import re
import time
import tomllib
import warnings
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import optuna

from cavaz import gmid, preamp, sizes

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

# The model's auto-zero time constant read up to 15% away from ngspice on stage 1 before the gate
# wiring was carried, and reads above the schematic now.
AUTOZERO_FRACTION = 1 / 1.15

HEADROOM_MIN_V = 0.05           # tail device in saturation

# PARTS NOT SIZED HERE
# Budgets of the latch, phase generator, bias and input gates until they are drawn.
LATCH_UA = 3.0
LOGIC_FF = 212.0                # about 7 uA of CV f at 3.3 V and 10 MHz
OTHER_AREA_UM2 = 3000.0
LATCH_LOAD_FF = 30.0            # load of stage 3
WIRING_FF = 15.0                # drain junctions, MIM bottom plate and wiring at each output
OPTIONS = preamp.Options(latch_ua=LATCH_UA, logic_ff=LOGIC_FF)

# CROSSINGS
ALL_CROSSINGS = tuple((corner, temp, vdd) for corner in preamp.CORNERS for temp in preamp.TEMPS
                      for vdd in preamp.SUPPLIES)

# Worst crossings of the model over the full 45 for the hand-set start of tests/cases/size/start.toml.
# The chosen design is checked at all 45 afterwards.
SEARCH_CROSSINGS = (("ff", 125.0, 3.3), ("ff", 125.0, 3.6), ("ss", 125.0, 3.0), ("ss", 125.0, 3.6),
                    ("ss", -40.0, 3.0), ("sf", -40.0, 3.0))

# SEARCH SPACE
# Widths and lengths are taken on the tables' grid. The auto-zero switch stays at the kit's
# 0.5 um, because a longer one only adds resistance and channel charge.
WIDTHS = gmid.WIDTHS
INPUT_LENGTHS = (0.5, 0.6, 0.8, 1.0, 2.0)
LOAD_LENGTHS = (0.5, 0.8, 1.0, 2.0, 4.0, 8.0)
SWITCH_L_UM = 0.5
TAIL_RANGE_UA = {"stage1": (5.0, 60.0), "stage2": (2.0, 30.0), "stage3": (2.0, 30.0)}
STAGES = ("stage1", "stage2", "stage3")

# Stages 2 and 3 of the first trial when the sizes file has none, from the budget at tt.
LATER_START = {"tail_current_ua": 10.0, "bleed_fraction": 0.8,
               "input": {"finger_w_um": 3.0, "l_um": 1.0, "fingers_per_unit": 1, "units_per_side": 2},
               "diode": {"w_um": 1.0, "l_um": 2.0}, "bleeder": {"w_um": 1.5, "l_um": 4.0},
               "tail": {"finger_w_um": 2.0, "l_um": 2.0, "fingers": 2},
               "switch": {"w_um": 1.0, "l_um": SWITCH_L_UM},
               "coupling": {"unit_w_um": 15.6, "unit_l_um": 15.6, "units_x": 1, "units_y": 1}}

PENALTY = 1e3                   # violation of a trial whose model has no operating point


class SizeError(Exception):
    pass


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
    autozero_tau_s: float = preamp.AUTOZERO_WINDOW_S / preamp.SETTLE_PARTS * AUTOZERO_FRACTION
    headroom_v: float = HEADROOM_MIN_V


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


# SIZES TABLES AND STAGES

def suggest_stage(trial, name):
    def number(key, low, high, step):
        return round(trial.suggest_float(f"{name}.{key}", low, high, step=step), 3)

    low, high = TAIL_RANGE_UA[name]
    side = number("coupling.unit_um", 4.0, 30.0, 0.2)
    return {
        "tail_current_ua": number("tail_current_ua", low, high, 0.5),
        "bleed_fraction": number("bleed_fraction", 0.5, 0.9, 0.01),
        "input": {"finger_w_um": trial.suggest_categorical(f"{name}.input.finger_w_um", WIDTHS),
                  "l_um": trial.suggest_categorical(f"{name}.input.l_um", INPUT_LENGTHS),
                  "fingers_per_unit": trial.suggest_int(f"{name}.input.fingers_per_unit", 1, 4),
                  "units_per_side": 2 * trial.suggest_int(f"{name}.input.unit_pairs", 1, 2)},
        "diode": {"w_um": trial.suggest_categorical(f"{name}.diode.w_um", WIDTHS),
                  "l_um": trial.suggest_categorical(f"{name}.diode.l_um", LOAD_LENGTHS)},
        "bleeder": {"w_um": trial.suggest_categorical(f"{name}.bleeder.w_um", WIDTHS),
                    "l_um": trial.suggest_categorical(f"{name}.bleeder.l_um", LOAD_LENGTHS)},
        "tail": {"finger_w_um": trial.suggest_categorical(f"{name}.tail.finger_w_um", WIDTHS),
                 "l_um": trial.suggest_categorical(f"{name}.tail.l_um", LOAD_LENGTHS),
                 "fingers": trial.suggest_int(f"{name}.tail.fingers", 1, 4)},
        "switch": {"w_um": trial.suggest_categorical(f"{name}.switch.w_um", WIDTHS), "l_um": SWITCH_L_UM},
        "coupling": {"unit_w_um": side, "unit_l_um": side,
                     "units_x": trial.suggest_int(f"{name}.coupling.units_x", 1, 4),
                     "units_y": trial.suggest_int(f"{name}.coupling.units_y", 1, 4)},
    }


def start_params(table, name):
    # Parameters of a sizes table as the search space names them, for the first trial. A value
    # off the search grid is left for the sampler to draw.
    flat = {"tail_current_ua": table["tail_current_ua"], "bleed_fraction": table["bleed_fraction"]}
    for group in ("input", "diode", "bleeder", "tail", "switch"):
        for key, value in table[group].items():
            flat[f"{group}.{key}"] = value
    flat["input.unit_pairs"] = table["input"]["units_per_side"] // 2
    del flat["input.units_per_side"], flat["switch.l_um"]
    coupling = table["coupling"]
    if coupling["unit_w_um"] == coupling["unit_l_um"]:
        flat["coupling.unit_um"] = coupling["unit_w_um"]
    flat["coupling.units_x"], flat["coupling.units_y"] = coupling["units_x"], coupling["units_y"]
    space = {"tail_current_ua": (*TAIL_RANGE_UA[name], 0.5), "bleed_fraction": (0.5, 0.9, 0.01),
             "input.fingers_per_unit": (1, 4, 1), "input.unit_pairs": (1, 2, 1),
             "tail.fingers": (1, 4, 1), "coupling.unit_um": (4.0, 30.0, 0.2),
             "coupling.units_x": (1, 4, 1), "coupling.units_y": (1, 4, 1)}
    lists = {"input.l_um": INPUT_LENGTHS, "diode.l_um": LOAD_LENGTHS, "bleeder.l_um": LOAD_LENGTHS,
             "tail.l_um": LOAD_LENGTHS, "input.finger_w_um": WIDTHS, "diode.w_um": WIDTHS, "bleeder.w_um": WIDTHS,
             "tail.finger_w_um": WIDTHS, "switch.w_um": WIDTHS}
    params = {}
    for key, value in flat.items():
        if key in lists:
            keep = value in lists[key]
        else:
            low, high, step = space[key]
            steps = (value - low) / step
            keep = low <= value <= high and abs(steps - round(steps)) < 1e-6
        if keep:
            params[f"{name}.{key}"] = value
    return params


def series_ff(first, second):
    return first * second / (first + second) * 1e15


# EVALUATION
# A stage's load is the next stage's coupled gate in series with its coupling capacitor, plus
# wiring. The gate depends on the next stage's gain, so the loads are found at every crossing
# first and the largest is used at all of them.

WORKER = {}


def start_worker(tables, pelgrom):
    WORKER["tables"], WORKER["pelgrom"] = tables, pelgrom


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


def crossing_figures(task):
    stages, key = task
    corner, temp, vdd, error = key
    try:
        figures = preamp.chain(stages, WORKER["tables"], WORKER["pelgrom"], corner, temp, vdd, error, OPTIONS)
    except preamp.PreampError as failure:
        return key, str(failure)
    return key, {name: figures[name] for name in ("gain_db", "settled", "vn_uvrms", "offset_sigma_mv", "current_ua",
                                                  "tail_headroom_v", "autozero_tau_s", "switch_overdrive_v")}


class Evaluator:
    def __init__(self, tables, pelgrom, jobs=JOBS):
        self.tables = tables
        start_worker(tables, pelgrom)
        self.pool = ProcessPoolExecutor(jobs, initializer=start_worker, initargs=(tables, pelgrom)) if jobs > 1 else None

    def map(self, function, tasks):
        return dict(self.pool.map(function, tasks) if self.pool else map(function, tasks))

    def run(self, stage_tables, crossings, bleed_error=BLEED_ERROR):
        errors = (-abs(bleed_error), abs(bleed_error)) if bleed_error else (0.0,)
        keys = [(*crossing, error) for crossing in crossings for error in errors]
        found = self.map(crossing_loads, [(stage_tables, key) for key in keys])
        failed = {key: value for key, value in found.items() if isinstance(value, str)}
        if failed:
            return None, failed
        loads = [float(math.ceil(max(value[index] for value in found.values()))) for index in range(2)]
        stage_tables = [{**table, "load_ff": load} for table, load in zip(stage_tables, loads + [LATCH_LOAD_FF])]
        stages = [preamp.stage_from_table(table) for table in stage_tables]
        return stage_tables, self.map(crossing_figures, [(stages, key) for key in keys])

    def close(self):
        if self.pool:
            self.pool.shutdown()


# WORST OVER THE CROSSINGS
PICKS = {"gain_db": "least", "settled": "least", "vn_uvrms": "greatest", "offset_sigma_mv": "greatest",
         "current_ua": "greatest", "tail_headroom_v": "least", "autozero_tau_s": "greatest"}


def is_slowest(key):
    return key[0] in preamp.SLOWEST["corners"] and key[1] == preamp.SLOWEST["temp"] and key[2] == preamp.SLOWEST["vdd"]


def worst_of(results):
    failed = {key: value for key, value in results.items() if isinstance(value, str)}
    if failed:
        key = min(failed)
        raise SizeError(f"no operating point at {len(failed)} crossings, first {key}: {failed[key]}")
    worst = {name: preamp.pick_worst({key: figures[name] for key, figures in results.items()}, pick)
             for name, pick in PICKS.items()}
    slow = {key: figures["switch_overdrive_v"] for key, figures in results.items() if is_slowest(key)}
    if not slow:
        raise SizeError("the slowest crossing (ss and sf, -40 C, 3.0 V) is not among the crossings evaluated")
    worst["switch_overdrive_v"] = preamp.pick_worst(slow, "least")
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
        "autozero_tau_s": above(worst["autozero_tau_s"].value, targets.autozero_tau_s),
        "tail_headroom_v": above(targets.headroom_v, worst["tail_headroom_v"].value),
    }


CONSTRAINTS = ("operating_point", "gain_db", "settled", "vn_uvrms", "offset_3sigma_mv", "current_ua", "area_um2",
               "switch_overdrive_v", "autozero_tau_s", "tail_headroom_v")


def objective(current_ua, area_um2, targets):
    # current and area, each as a fraction of its target
    return current_ua / targets.current_ua + area_um2 / targets.area_um2


def static_current_ua(stages):
    return preamp.IBIAS_UA + OPTIONS.reference_ua + LATCH_UA + sum(stage.tail_current_ua for stage in stages)


# SEARCH

@dataclass
class Found:
    number: int
    tables: list
    value: float

    @property
    def stages(self):
        return [preamp.stage_from_table(table) for table in self.tables]


def search(evaluator, targets, seed, trials, start_tables, crossings=SEARCH_CROSSINGS):
    kept = {}

    def run_trial(trial):
        drawn = [suggest_stage(trial, name) for name in STAGES]
        stages = [preamp.stage_from_table({**table, "load_ff": LATCH_LOAD_FF}) for table in drawn]
        area = preamp.area_um2(stages, OTHER_AREA_UM2)
        current = static_current_ua(stages)
        constraints = dict.fromkeys(CONSTRAINTS, 0.0) | {"operating_point": PENALTY}
        stage_tables, results = evaluator.run(drawn, crossings)
        if stage_tables:
            try:
                worst = worst_of(results)
            except SizeError:
                worst = None
            if worst:
                constraints = {"operating_point": 0.0, **violations(worst, area, targets)}
                current = worst["current_ua"].value
        for name, value in constraints.items():
            trial.set_constraint(name, value)
        if all(value <= 0 for value in constraints.values()):
            kept[trial.number] = stage_tables
        return objective(current, area, targets)

    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    if start_tables:
        study.enqueue_trial({key: value for name, table in zip(STAGES, start_tables)
                             for key, value in start_params(table, name).items()})
    study.optimize(run_trial, n_trials=trials)

    if not kept:
        counts = {}
        for trial in study.trials:
            for name in CONSTRAINTS:
                counts[name] = counts.get(name, 0) + (trial.system_attrs.get(f"constraints:{name}", 0.0) > 0)
        text = ", ".join(f"{name} in {count}" for name, count in sorted(counts.items(), key=lambda item: -item[1])
                         if count)
        raise SizeError(f"no design met every constraint in {trials} trials (seed {seed}), missed: {text}; "
                        "nothing written")
    values = {trial.number: trial.value for trial in study.trials if trial.number in kept}
    best = min(values, key=lambda number: (values[number], number))
    return Found(best, kept[best], values[best]), len(kept)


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


def number_text(value):
    return str(int(value)) if isinstance(value, int) else repr(round(float(value), 4))


def stage_text(name, table):
    out = [f"[{name}]"]
    out += [f"{key} = {number_text(table[key])}" for key in ("tail_current_ua", "bleed_fraction", "load_ff")]
    for group in ("input", "diode", "bleeder", "tail", "switch", "coupling"):
        out += ["", f"[{name}.{group}]"]
        out += [f"{key} = {number_text(value)}" for key, value in table[group].items()]
    return "\n".join(out) + "\n"


FIGURES = (("gain_db", "gain", "dB", ">="), ("settled", "settled at 40 ns", "", ">="),
           ("vn_uvrms", "noise", "uVrms", "<="), ("offset_3sigma_mv", "offset, 3 sigma", "mV", "<="),
           ("current_ua", "supply current", "uA", "<="), ("switch_overdrive_v", "switch overdrive, slowest", "V", ">="),
           ("autozero_tau_s", "auto-zero time constant", "ns", "<="), ("tail_headroom_v", "tail headroom", "V", ">="))


def figure_rows(worst, targets):
    rows = []
    for name, label, unit, sense in FIGURES:
        source = {"offset_3sigma_mv": "offset_sigma_mv"}.get(name, name)
        found = worst[source]
        scale = {"offset_3sigma_mv": 3.0, "autozero_tau_s": 1e9}.get(name, 1.0)
        limit = getattr(targets, {"switch_overdrive_v": "overdrive_v", "tail_headroom_v": "headroom_v"}.get(name, name))
        where = f"{found.corner}, {found.temp:g} C, {found.vdd:g} V, bleed {found.bleed_error * 100:+g}%"
        limit_scale = 1e9 if name == "autozero_tau_s" else 1.0
        rows.append((label, f"{found.value * scale:.4g}", f"{sense} {limit * limit_scale:.4g}", unit, where))
    return rows


def render(found, worst, area, targets, arguments, mismatch):
    head = [f"# Written by `cavaz size` (optuna TPE, seed {arguments['seed']}, {arguments['trials']} trials, "
            f"trial {found.number} chosen) from",
            f"# {arguments['sizes']}, {arguments['tables']}, {arguments['pelgrom']} and {arguments['limits']}.",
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
             f"bleed_error = {BLEED_ERROR}\n"]
    parts += [stage_text(name, table) for name, table in zip(STAGES, found.tables)]
    parts.append(mismatch)
    return "\n".join(parts)


# COMMAND

def size(sizes_path, out, tables_path, pelgrom_path, limits_path, seed=SEED, trials=TRIALS, jobs=JOBS,
         search_crossings=SEARCH_CROSSINGS, final_crossings=ALL_CROSSINGS, report=print):
    if trials < 1:
        raise SizeError(f"trials must be at least 1, not {trials}")
    started = time.monotonic()
    targets = load_targets(limits_path)
    sizes_path = Path(sizes_path)
    try:
        sizes.load_pairs(sizes_path)
        start = [sizes.load(sizes_path, "stage1")]
    except sizes.SizesError as error:
        raise SizeError(f"cannot read sizes: {error}") from None
    mismatch = mismatch_block(sizes_path.read_text())
    data = sizes.read(sizes_path)
    for name in STAGES[1:]:
        try:
            start.append(sizes.load(sizes_path, name) if name in data else LATER_START)
        except sizes.SizesError as error:
            raise SizeError(f"cannot read sizes: {error}") from None
    start = [table.values if isinstance(table, sizes.Stage) else table for table in start]

    least = preamp.IBIAS_UA + OPTIONS.reference_ua + LATCH_UA + sum(TAIL_RANGE_UA[name][0] for name in STAGES)
    if least > targets.current_ua:
        raise SizeError(f"current target {targets.current_ua:g} uA is below the {least:g} uA that the fixed "
                        "parts and the smallest tails draw; nothing written")

    model_tables = preamp.load_tables(tables_path)
    pelgrom = preamp.load_pelgrom(pelgrom_path)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    evaluator = Evaluator(model_tables, pelgrom, jobs)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            found, feasible = search(evaluator, targets, seed, trials, start, search_crossings)
        report(f"trial {found.number} chosen of {feasible} feasible in {trials} trials, "
               f"{time.monotonic() - started:.1f} s")

        # whole check
        stage_tables, results = evaluator.run(found.tables, final_crossings)
    finally:
        evaluator.close()
    if not stage_tables:
        key = min(results)
        raise SizeError(f"trial {found.number} has no operating point at {key}: {results[key]}; nothing written")
    found = Found(found.number, stage_tables, found.value)
    worst = worst_of(results)
    area = preamp.area_um2(found.stages, OTHER_AREA_UM2)
    missed = {name: value for name, value in violations(worst, area, targets).items() if value > 0}
    if missed:
        text = ", ".join(f"{name} by {value:.3g}" for name, value in missed.items())
        raise SizeError(f"trial {found.number} misses at the full {len(final_crossings)} crossings ({text}); "
                        "add the crossing to the search set; nothing written")
    slow_keys = [key for key in results if is_slowest(key)]
    gates = {key: preamp.input_switch_overdrive(model_tables, *key[:3], OPTIONS.input_switch_l_um,
                                                OPTIONS.input_switch_w_um) for key in slow_keys}
    slow = {key: results[key] for key in slow_keys}
    try:
        preamp.check_limits({
            "slowest_switch_overdrive_v": worst["switch_overdrive_v"],
            "slowest_input_switch_overdrive_v": preamp.pick_worst(gates, "least"),
            "slowest_autozero_tau_s": preamp.pick_worst({key: value["autozero_tau_s"] for key, value in slow.items()},
                                                        "greatest"),
            "autozero_tau_s": worst["autozero_tau_s"]})
    except preamp.PreampError as error:
        raise SizeError(f"trial {found.number}: {error}; nothing written") from None

    arguments = {"seed": seed, "trials": trials, "sizes": sizes_path, "tables": tables_path,
                 "pelgrom": pelgrom_path, "limits": limits_path}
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
        if sizes.load_pairs(scratch) != sizes.load_pairs(sizes_path):
            raise SizeError("[mismatch] does not read back as the input's")
    except (preamp.PreampError, sizes.SizesError, SizeError) as error:
        scratch.unlink()
        raise SizeError(f"written sizes fail to read back: {error}") from None
    scratch.replace(out)
    report(f"wrote {out} in {time.monotonic() - started:.1f} s")
    for label, value, limit, unit, where in figure_rows(worst, targets):
        report(f"  {label}: {value} {unit} ({limit}) at {where}")
    report(f"  area: {area:.5g} um2 (<= {targets.area_um2:.5g})")
    return found, worst, area


def main(args):
    try:
        size(args.sizes, args.out, args.tables, args.pelgrom, args.limits,
             SEED if args.seed is None else args.seed, TRIALS if args.trials is None else args.trials,
             JOBS if args.jobs is None else args.jobs)
    except (SizeError, preamp.PreampError) as error:
        raise SizeError(str(error)) from None
    return 0
