import os
import re

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RunLogError(Exception):
    pass


def log_path(arguments, environment, script):
    if len(arguments) > 1:
        raise RunLogError(f"usage: {script} [RUN_LOG]")
    if arguments:
        return arguments[0]
    folder = environment.get("SIGNOFF_DIR", "")
    if not folder:
        raise RunLogError("no run log given and SIGNOFF_DIR is not set")
    return os.path.join(folder, "run.log")


def read_log(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise RunLogError(f"cannot read {path}: {error.strerror}") from None


def printed(text, names):
    # every printed word of each `name = value` line, by lower-case name
    found = {name: [] for name in names}
    pattern = re.compile(r"^\s*(" + "|".join(names) + r")\s*=(.*)$", re.IGNORECASE | re.MULTILINE)
    for match in pattern.finditer(text):
        found[match.group(1).lower()].append(match.group(2).strip())
    return found
