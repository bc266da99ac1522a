import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from runlog import NUMBER, RunLogError, log_path, printed, read_log  # noqa: E402

LIMIT_MV = 10.0
PAIRS = ("gp", "gn")
NAMES = [f"{node}_{pair}_v" for pair in PAIRS for node in ("gate", "drain")]


class GateCheckError(RunLogError):
    pass


# PARSING

def parse_voltages(text):
    found = printed(text, NAMES)
    voltages = {}
    for name in NAMES:
        words = found[name]
        if not words:
            raise GateCheckError(f"{name} is missing from the run log")

        # A complex value is refused, because after the ac analysis these names give phasors, not the operating point.
        values = set()
        for word in words:
            if not NUMBER.fullmatch(word):
                raise GateCheckError(f"{name} = {word!r} is not a number")
            value = float(word)
            if not math.isfinite(value):
                raise GateCheckError(f"{name} = {word!r} is not finite")
            values.add(value)

        if len(values) > 1:
            listed = ", ".join(words)
            raise GateCheckError(f"{name} is printed {len(words)} times with different values ({listed})")
        voltages[name] = values.pop()
    return voltages


# CHECK

def gate_errors_mv(voltages):
    return {pair: 1e3 * abs(voltages[f"gate_{pair}_v"] - voltages[f"drain_{pair}_v"]) for pair in PAIRS}


def main(arguments, environment):
    try:
        voltages = parse_voltages(read_log(log_path(arguments, environment, "gatecheck.py")))
    except RunLogError as error:
        print(f"gatecheck: {error}", file=sys.stderr)
        return 2

    errors = gate_errors_mv(voltages)
    worst = max(PAIRS, key=errors.get)
    print(f"gate_error_mv = {errors[worst]:.6f}", flush=True)

    if errors[worst] > LIMIT_MV:
        print(f"gatecheck: gate {worst} is {errors[worst]:.3f} mV from its drain"
              f" (gate {voltages[f'gate_{worst}_v']:.6f} V, drain {voltages[f'drain_{worst}_v']:.6f} V),"
              f" over the {LIMIT_MV:g} mV limit, so the input pair is not at its auto-zero point", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
