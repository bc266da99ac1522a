import math
import os
import re
import sys

LIMIT_MV = 10.0
PAIRS = ("gp", "gn")
NAMES = [f"{node}_{pair}_v" for pair in PAIRS for node in ("gate", "drain")]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class GateCheckError(Exception):
    pass


# INPUT

def log_path(arguments, environment):
    if len(arguments) > 1:
        raise GateCheckError("usage: gatecheck.py [RUN_LOG]")
    if arguments:
        return arguments[0]
    folder = environment.get("SIGNOFF_DIR", "")
    if not folder:
        raise GateCheckError("no run log given and SIGNOFF_DIR is not set")
    return os.path.join(folder, "run.log")


def read_log(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise GateCheckError(f"cannot read {path}: {error.strerror}") from None


# PARSING

def parse_voltages(text):
    found = {name: [] for name in NAMES}
    pattern = re.compile(r"^\s*(" + "|".join(NAMES) + r")\s*=(.*)$", re.IGNORECASE | re.MULTILINE)
    for match in pattern.finditer(text):
        found[match.group(1).lower()].append(match.group(2).strip())

    voltages = {}
    for name in NAMES:
        printed = found[name]
        if not printed:
            raise GateCheckError(f"{name} is missing from the run log")

        # A complex value is refused, because after the ac analysis these names give phasors, not the operating point.
        values = set()
        for word in printed:
            if not NUMBER.fullmatch(word):
                raise GateCheckError(f"{name} = {word!r} is not a number")
            value = float(word)
            if not math.isfinite(value):
                raise GateCheckError(f"{name} = {word!r} is not finite")
            values.add(value)

        if len(values) > 1:
            listed = ", ".join(printed)
            raise GateCheckError(f"{name} is printed {len(printed)} times with different values ({listed})")
        voltages[name] = values.pop()
    return voltages


# CHECK

def gate_errors_mv(voltages):
    return {pair: 1e3 * abs(voltages[f"gate_{pair}_v"] - voltages[f"drain_{pair}_v"]) for pair in PAIRS}


def main(arguments, environment):
    try:
        voltages = parse_voltages(read_log(log_path(arguments, environment)))
    except GateCheckError as error:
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
