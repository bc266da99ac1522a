import math
import shutil
import subprocess
from pathlib import Path

import pytest

from cavaz import netlist
from decks import read_printed, run_bench

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "azcomp.toml"
DECK = ROOT / "benches" / "inputs_leak.sp"
FAULT = ROOT / "tests" / "faults" / "inputs_wells_tied.patch"

LIMIT_NA = 10
POINTS = ("az_pos", "az_neg", "compare_pos", "compare_neg")
CURRENTS = tuple(f"{point}_{side}_na" for point in POINTS for side in ("inp", "inn"))


# FIGURES

def read_leak(text):
    found = read_printed(text, CURRENTS + ("leak_na",))

    # ngspice prints six or seven digits, so the deck's own maximum is compared loosely.
    worst = max(CURRENTS, key=lambda name: abs(found[name]))
    if not math.isclose(found["leak_na"], abs(found[worst]), rel_tol=1e-5):
        raise ValueError(f"leak_na = {found['leak_na']:g} is not the largest current, {worst} = {found[worst]:g}")
    return found, worst


def holds(found):
    return found["leak_na"] <= LIMIT_NA


def printout(currents, leak=None):
    values = dict.fromkeys(CURRENTS, 1e-3) | currents
    if leak is None:
        leak = max(abs(value) for value in values.values())
    return "".join(f"{name} = {value:e}\n" for name, value in values.items()) + f"leak_na = {leak:e}\n"


@pytest.mark.parametrize("current, expected", [(10.0, True), (10.01, False), (-10.01, False)])
def test_limit_is_on_the_magnitude(current, expected):
    found, worst = read_leak(printout({"compare_pos_inp_na": current}))
    assert worst == "compare_pos_inp_na"
    assert holds(found) == expected


@pytest.mark.parametrize("inp, inn, worst", [(-12.5, 3.0, "az_neg_inp_na"), (3.0, -12.5, "az_neg_inn_na")])
def test_reader_picks_the_greatest_either_way(inp, inn, worst):
    found, picked = read_leak(printout({"az_neg_inp_na": inp, "az_neg_inn_na": inn}))
    assert picked == worst
    assert found["leak_na"] == 12.5


def test_deck_maximum_must_agree():
    with pytest.raises(ValueError, match="not the largest current, compare_neg_inn_na"):
        read_leak(printout({"compare_neg_inp_na": 3.0, "compare_neg_inn_na": 12.5}, leak=3.0))


@pytest.mark.parametrize("line, replacement, message", [
    ("az_pos_inn_na = 1.000000e-03\n", "", "az_pos_inn_na 0 times"),
    ("leak_na = 1.000000e-03\n", "", "leak_na 0 times"),
    ("compare_pos_inp_na = 1.000000e-03\n", "compare_pos_inp_na = 1.2.3e-3\n", "cannot read compare_pos_inp_na"),
    ("compare_neg_inn_na = 1.000000e-03\n", "compare_neg_inn_na = nan\n", "not a finite number"),
    ("az_neg_inp_na = 1.000000e-03\n", "az_neg_inp_na = 1.000000e-03\n" * 2, "az_neg_inp_na 2 times"),
])
def test_missing_or_garbled_figure_fails(line, replacement, message):
    text = printout({})
    assert text.count(line) == 1
    with pytest.raises(ValueError, match=message):
        read_leak(text.replace(line, replacement))


# BENCH ON THE SCHEMATIC NETLIST

def run_leak(folder, cell):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "azcomp_inputs.spice").write_text(cell)
    text = run_bench(DECK, folder, [folder / "azcomp_inputs.spice"], "* inputs_leak at tt, 27 C, 3.3 V")
    try:
        return read_leak(text)[0]
    except ValueError as error:
        pytest.fail(f"{DECK.name}: {error}")


def test_cell_holds_the_inputs_apart(tmp_path):
    found = run_leak(tmp_path, netlist.inputs(DESIGN))
    assert holds(found), f"leak_na = {found['leak_na']:g} nA, limit {LIMIT_NA} nA"


# In compare with inp at 2.1 V, AP is off and its well is held on inn at 1.2 V while its plate-side
# P+ follows inp, so the current flows into inp and out of inn. The off CP does the same in
# auto-zero with the inputs swapped, into inn.
def test_tied_wells_fault_joins_the_inputs(tmp_path, monkeypatch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(netlist.TEMPLATES, copy / "cavaz" / "templates")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(FAULT)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    original = netlist.inputs(DESIGN)
    monkeypatch.setattr(netlist, "TEMPLATES", copy / "cavaz" / "templates")
    faulty = netlist.inputs(DESIGN)
    assert faulty != original

    found = run_leak(tmp_path / "run", faulty)
    assert not holds(found)
    assert found["compare_pos_inp_na"] > LIMIT_NA and found["az_neg_inn_na"] > LIMIT_NA
