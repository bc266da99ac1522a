import dataclasses
import math
import os
import re
import sys
from pathlib import Path

# The project's root goes first on the path, so that the model read is the cavaz beside this
# script and not another installed copy.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from runlog import NUMBER, RunLogError, log_path, printed, read_log  # noqa: E402

try:
    import numpy as np
    from cavaz import gmid, preamp, sizes
except ImportError as error:
    sys.exit(f"keepcheck: cannot load the model ({error}), run with the project's venv first on PATH")

DESIGN = ROOT / "design" / "azcomp.toml"
TABLES = ROOT / "design" / "gmid"
PELGROM = ROOT / "design" / "pelgrom.toml"
WINDOW_S = 40e-9
NAMES = ("keep_40ns", "gate_ohm", "plate_ff")
CHAIN_NAMES = ("keep_window", "keep_5ns", "gate_ohm", "plate_ff", "load_ff")
EARLY_S = 5e-9                  # a second reading of the chain benches, well before the window ends
CHAIN_STAGES = (2, 3)
POSITIVE = ("gate_ohm", "plate_ff", "load_ff")
LOAD_TOLERANCE = 1e-6           # relative, deck against design
TITLE = re.compile(r"\* run at (\w+), (\S+) V, (\S+) C((?:, \w+ \w+)*)")
MIM_SPELLING = {"typical": "typ", "high": "high", "low": "low"}


class KeepCheckError(RunLogError):
    pass


# PARSING
# A stage 1 log prints no stage. Stages 2 and 3 are run in the chain and say which stage they step.

def parse_stage(text):
    words = printed(text, ("stage",))["stage"]
    if not words:
        return 1
    if len(words) != 1:
        raise KeepCheckError(f"stage is printed {len(words)} times in the run log, expected once")
    word = words[0]
    if not NUMBER.fullmatch(word):
        raise KeepCheckError(f"stage = {word!r} is not a number")
    if float(word) not in CHAIN_STAGES:
        raise KeepCheckError(f"stage = {word} is not a stage stepped in the chain (2 or 3), and a stage 1 log "
                             f"prints no stage")
    return int(float(word))


def parse_figures(text, stage=None):
    if stage is None:
        stage = parse_stage(text)
    names = NAMES if stage == 1 else CHAIN_NAMES
    found = printed(text, names)

    figures = {}
    for name in names:
        words = found[name]
        if len(words) != 1:
            raise KeepCheckError(f"{name} is printed {len(words)} times in the run log, expected once")
        word = words[0]
        if not NUMBER.fullmatch(word):
            raise KeepCheckError(f"{name} = {word!r} is not a number")
        value = float(word)
        if not math.isfinite(value):
            raise KeepCheckError(f"{name} = {word!r} is not finite")
        if name in POSITIVE and not value > 0:
            raise KeepCheckError(f"{name} = {word} must be positive")
        figures[name] = value
    return figures


def number_in(word, known, what, title):
    if NUMBER.fullmatch(word):
        value = float(word)
        for level in known:
            if abs(value - level) < 1e-6:
                return level
    listed = ", ".join(f"{level:g}" for level in known)
    raise KeepCheckError(f"{what} {word!r} in {title!r} is not one of the model's ({listed})")


def parse_crossing(text):
    """Process, temperature and supply from the first line signoff writes into run.sp."""
    title = text.split("\n", 1)[0].strip()
    match = TITLE.fullmatch(title)
    if not match:
        raise KeepCheckError(f"first line of run.sp {title!r} does not read '* run at PROCESS, VDD V, TEMP C, ...'")
    corner = match.group(1)
    if corner not in preamp.CORNERS:
        raise KeepCheckError(f"process {corner!r} in {title!r} is not one of the model's ({', '.join(preamp.CORNERS)})")
    vdd = number_in(match.group(2), preamp.SUPPLIES, "supply", title)
    temp = number_in(match.group(3), preamp.TEMPS, "temperature", title)

    # The model takes the MIM corner from the process, so the run must have done the same.
    others = dict(part.split(" ") for part in match.group(4).split(", ")[1:])
    cap = others.get("cap", "typ")
    expected = MIM_SPELLING[preamp.MIM_CORNER[corner]]
    if cap != expected:
        raise KeepCheckError(f"{title!r} runs {corner} with cap {cap}, the model pairs {corner} with cap {expected}")
    return corner, temp, vdd


# MODEL

def model_parts(corner):
    tables = preamp.load_tables(TABLES, corners=(corner,))
    table = sizes.load_inputs(DESIGN)
    if table is None:
        raise KeepCheckError(f"{DESIGN} has no [inputs] table for the input gates")
    return tables, preamp.input_gate_from_table(table), preamp.load_pelgrom(PELGROM)


def bench_gate(tables, inputs, corner, temp, vdd, gate_ohm, plate_f):
    return dataclasses.replace(preamp.input_gate(tables, inputs, corner, temp, vdd),
                               conductance=1 / gate_ohm, plate_f=plate_f)


def model_keep(corner, temp, vdd, gate_ohm, plate_f):
    try:
        tables, inputs, pelgrom = model_parts(corner)
        stage = preamp.stage_from_sizes(DESIGN)
        options = preamp.Options(inputs=inputs)
        figures = preamp.chain([stage], tables, pelgrom, corner, temp, vdd, 0.0, options, 1.0)
        gate = bench_gate(tables, inputs, corner, temp, vdd, gate_ohm, plate_f)
        state = preamp.loop_states(figures["biases"], gate, 0.0, [1.0, 0.0, 0.0], [WINDOW_S])[0]
    except (preamp.PreampError, sizes.SizesError, gmid.TableError) as error:
        raise KeepCheckError(f"model at {corner}, {temp:g} C, {vdd:g} V: {error}") from None

    # e(0+) is gate minus plate at the start, -1
    return float(state[1] - state[0]) / -1.0


def charge_start(capacitance, stage):
    """Node voltages just after a unit charge lands on the coupled gate of stage 1, 2 or 3."""
    charge = np.zeros(capacitance.shape[0])
    charge[preamp.node_index(stage - 1)[0]] = 1.0
    return np.linalg.solve(capacitance, charge)


def stored(state, stage):
    return float(state[preamp.node_index(stage - 1)[0]] - state[preamp.plate_index(stage - 1)])


def chain_keep(biases, gate, stage, window, *more):
    """e(t) / e(0+) of stage's coupling capacitor after a charge on its gate, at the window's end
    and at each further time; one number for the window alone."""
    wiring_f = preamp.OUTPUT_WIRING_FF * 1e-15
    capacitance, _ = preamp.autozero_network(biases, gate, wiring_f)
    start = charge_start(capacitance, stage)
    states = preamp.loop_states(biases, gate, wiring_f, start, [window, *more])
    kept = [stored(state, stage) / stored(start, stage) for state in states]
    return kept if more else kept[0]


def model_chain_keep(stage, corner, temp, vdd, gate_ohm, plate_f, load_f):
    try:
        tables, inputs, pelgrom = model_parts(corner)
        stages = [preamp.stage_from_sizes(DESIGN, f"stage{index}") for index in (1, 2, 3)]
        design_f = stages[-1].load_ff * 1e-15
        if abs(load_f - design_f) > LOAD_TOLERANCE * design_f:
            raise KeepCheckError(f"the deck loads stage 3 with {load_f * 1e15:g} fF, {DESIGN} [stage3] load_ff is "
                                 f"{design_f * 1e15:g} fF")

        # The sizing's term at each inner output stands for the junctions, bottom plates and wiring
        # inside the cells, which the chain of extracted cells carries.
        options = preamp.Options(inputs=inputs, wiring_ff=preamp.OUTPUT_WIRING_FF)
        figures = preamp.chain(stages, tables, pelgrom, corner, temp, vdd, 0.0, options, 1.0)
        gate = bench_gate(tables, inputs, corner, temp, vdd, gate_ohm, plate_f)
        window = preamp.release_times(len(stages), 1.0, options)[stage - 1]
        return chain_keep(figures["biases"], gate, stage, window, EARLY_S)
    except (preamp.PreampError, sizes.SizesError, gmid.TableError) as error:
        raise KeepCheckError(f"model at {corner}, {temp:g} C, {vdd:g} V: {error}") from None


def main(arguments, environment):
    try:
        log = Path(log_path(arguments, environment, "keepcheck.py"))
        text = read_log(log)
        stage = parse_stage(text)
        figures = parse_figures(text, stage)
        corner, temp, vdd = parse_crossing(read_log(log.parent / "run.sp"))
        if stage == 1:
            model = model_keep(corner, temp, vdd, figures["gate_ohm"], figures["plate_ff"] * 1e-15)
        else:
            model = model_chain_keep(stage, corner, temp, vdd, figures["gate_ohm"], figures["plate_ff"] * 1e-15,
                                     figures["load_ff"] * 1e-15)
    except RunLogError as error:
        print(f"keepcheck: {error}", file=sys.stderr)
        return 2

    if stage == 1:
        print(f"keep_model_40ns = {model:.6f}")
        print(f"keep_gap = {figures['keep_40ns'] - model:.6f}", flush=True)
    else:
        window, early = model
        print(f"keep_model_window = {window:.6f}")
        print(f"keep_gap = {figures['keep_window'] - window:.6f}")
        print(f"keep_model_5ns = {early:.6f}")
        print(f"keep_gap_5ns = {figures['keep_5ns'] - early:.6f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
