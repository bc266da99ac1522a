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
    from cavaz import gmid, preamp, sizes
except ImportError as error:
    sys.exit(f"keepcheck: cannot load the model ({error}), run with the project's venv first on PATH")

DESIGN = ROOT / "design" / "azcomp.toml"
TABLES = ROOT / "design" / "gmid"
PELGROM = ROOT / "design" / "pelgrom.toml"
WINDOW_S = 40e-9
NAMES = ("keep_40ns", "gate_ohm", "plate_ff")
POSITIVE = ("gate_ohm", "plate_ff")
TITLE = re.compile(r"\* run at (\w+), (\S+) V, (\S+) C((?:, \w+ \w+)*)")
MIM_SPELLING = {"typical": "typ", "high": "high", "low": "low"}


class KeepCheckError(RunLogError):
    pass


# PARSING

def parse_figures(text):
    found = printed(text, NAMES)

    figures = {}
    for name in NAMES:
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

def model_keep(corner, temp, vdd, gate_ohm, plate_f):
    try:
        tables = preamp.load_tables(TABLES, corners=(corner,))
        table = sizes.load_inputs(DESIGN)
        if table is None:
            raise KeepCheckError(f"{DESIGN} has no [inputs] table for the input gates")
        inputs = preamp.input_gate_from_table(table)
        stage = preamp.stage_from_sizes(DESIGN)
        pelgrom = preamp.load_pelgrom(PELGROM)
        options = preamp.Options(inputs=inputs)
        figures = preamp.chain([stage], tables, pelgrom, corner, temp, vdd, 0.0, options, 1.0)
        gate = dataclasses.replace(preamp.input_gate(tables, inputs, corner, temp, vdd),
                                   conductance=1 / gate_ohm, plate_f=plate_f)
        state = preamp.loop_states(figures["biases"], gate, 0.0, [1.0, 0.0, 0.0], [WINDOW_S])[0]
    except (preamp.PreampError, sizes.SizesError, gmid.TableError) as error:
        raise KeepCheckError(f"model at {corner}, {temp:g} C, {vdd:g} V: {error}") from None

    # e(0+) is gate minus plate at the start, -1
    return float(state[1] - state[0]) / -1.0


def main(arguments, environment):
    try:
        log = Path(log_path(arguments, environment, "keepcheck.py"))
        figures = parse_figures(read_log(log))
        corner, temp, vdd = parse_crossing(read_log(log.parent / "run.sp"))
        model = model_keep(corner, temp, vdd, figures["gate_ohm"], figures["plate_ff"] * 1e-15)
    except RunLogError as error:
        print(f"keepcheck: {error}", file=sys.stderr)
        return 2

    print(f"keep_model_40ns = {model:.6f}")
    print(f"keep_gap = {figures['keep_40ns'] - model:.6f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
