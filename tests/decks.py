import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "azcomp_stage1.spice"
BIAS = ROOT / "build" / "spice" / "azcomp_bias.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def write_deck(source, folder, name, changes=(), netlist=NETLIST, bias=BIAS):
    """A doc/ deck with the kit and the built stage 1 and bias netlists filled in, in its own run folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for path in (netlist, bias):
        if not Path(path).is_file():
            pytest.fail(f"{path} not found, run `make build`")
    deck = Path(source).read_text()
    for old, new in (("@PDK_ROOT@", PDK_ROOT), ("../spice/azcomp_stage1.spice", str(netlist)),
                     ("../spice/azcomp_bias.spice", str(bias)), *changes):
        if deck.count(old) != 1:
            pytest.fail(f"{Path(source).name} holds {old.strip()!r} {deck.count(old)} times, expected once")
        deck = deck.replace(old, new)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    return folder / name


def run_bench(deck, folder, netlists, title):
    """A bench deck at tt, 27 C, 3.3 V with the given netlists, as signoff would feed it; returns its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for path in netlists:
        if not Path(path).is_file():
            pytest.fail(f"{path} not found, run `make build`")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = Path(deck).read_text().split("\n", 1)[1]
    head = (f"{title}\n.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=3.3\n"
            + "".join(f".include {path}\n" for path in netlists))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(head + body)
    with open(folder / "run.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=120)
        except subprocess.TimeoutExpired:
            pytest.fail("ngspice ran past 120 s")
    if done.returncode != 0:
        pytest.fail(f"ngspice stopped with code {done.returncode}: {(folder / 'run.log').read_text()[-2000:]}")
    return (folder / "run.log").read_text()


def read_printed(text, names):
    """Each name printed exactly once as a finite number, in a dict."""
    found = {}
    for name in names:
        printed = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(printed) != 1:
            raise ValueError(f"ngspice printed {name} {len(printed)} times, expected once")
        try:
            value = float(printed[0])
        except ValueError:
            raise ValueError(f"cannot read {name} = {printed[0]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {printed[0]} is not a finite number")
        found[name] = value
    return found
