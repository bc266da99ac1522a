import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from decks import NETLIST, PDK_ROOT, SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "keepcheck.py"
DECK = ROOT / "benches" / "stage1_keep.sp"
KEEP_TOLERANCE = 0.05           # absolute, on e(40 ns) / e(0+)

_spec = importlib.util.spec_from_file_location("keepcheck", SCRIPT)
keepcheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(keepcheck)

LOG = ("Circuit: * run at tt, 3.3 v, 27 c\n"
       "gate_ohm = 2.1744000000e+03\n"
       "plate_ff = 8.0360000000e+00\n"
       "keep_40ns = 1.4201980000e-01\n"
       "tau_ns = 2.0673336355e+01\n")
TITLE = "* run at tt, 3.3 V, 27 C"


def write_run(folder, log=LOG, title=TITLE):
    (folder / "run.log").write_text(log)
    if title is not None:
        (folder / "run.sp").write_text(f"{title}\n.param vdd=3.3\n")
    return folder / "run.log"


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# LOG

def test_log_figures_are_read():
    assert keepcheck.parse_figures(LOG) == {"keep_40ns": 0.1420198, "gate_ohm": 2174.4, "plate_ff": 8.036}


@pytest.mark.parametrize("name", keepcheck.NAMES)
def test_missing_figure_fails(name):
    text = re.sub(rf"(?m)^{name} = .*\n", "", LOG)
    with pytest.raises(keepcheck.KeepCheckError, match=f"{name} is printed 0 times"):
        keepcheck.parse_figures(text)


def test_repeated_figure_fails():
    with pytest.raises(keepcheck.KeepCheckError, match="keep_40ns is printed 2 times"):
        keepcheck.parse_figures(LOG + "keep_40ns = 1.4201980000e-01\n")


@pytest.mark.parametrize("word", ["1.42O198e-01", "nan", "-nan", "1e999", "", "1.420198e-01,0.000000e+00"])
def test_garbled_figure_fails(word):
    with pytest.raises(keepcheck.KeepCheckError, match="keep_40ns"):
        keepcheck.parse_figures(LOG.replace("1.4201980000e-01", word))


@pytest.mark.parametrize("name, word, passes", [
    ("plate_ff", "1e-3", True),
    ("plate_ff", "0", False),
    ("gate_ohm", "1e-3", True),
    ("gate_ohm", "-1e-3", False),
])
def test_plate_network_must_be_positive(name, word, passes):
    text = re.sub(rf"(?m)^{name} = .*$", f"{name} = {word}", LOG)
    if passes:
        assert keepcheck.parse_figures(text)[name] == float(word)
    else:
        with pytest.raises(keepcheck.KeepCheckError, match=f"{name} = {word} must be positive"):
            keepcheck.parse_figures(text)


# CROSSING

@pytest.mark.parametrize("title, crossing", [
    ("* run at tt, 3.3 V, 27 C", ("tt", 27.0, 3.3)),
    ("* run at ss, 3 V, 125 C, res high, cap high", ("ss", 125.0, 3.0)),
    ("* run at ff, 3.6 V, -40 C, res low, cap low", ("ff", -40.0, 3.6)),
    ("* run at sf, 3.0 V, -40 C", ("sf", -40.0, 3.0)),
    ("* run at fs, 3.6 V, 125 C\n.param vdd=3.6", ("fs", 125.0, 3.6)),
])
def test_crossing_is_read(title, crossing):
    assert keepcheck.parse_crossing(title) == crossing


@pytest.mark.parametrize("title, passes", [
    ("* run at tt, 3.6000009 V, 27 C", True),
    ("* run at tt, 3.600002 V, 27 C", False),
    ("* run at tt, 2.9999991 V, 27 C", True),
    ("* run at tt, 2.999998 V, 27 C", False),
    ("* run at tt, 3.3 V, 125.0000009 C", True),
    ("* run at tt, 3.3 V, 125.000002 C", False),
    ("* run at tt, 3.3 V, -40.0000009 C", True),
    ("* run at tt, 3.3 V, -40.000002 C", False),
])
def test_crossing_just_inside_and_past(title, passes):
    if passes:
        keepcheck.parse_crossing(title)
    else:
        with pytest.raises(keepcheck.KeepCheckError, match="is not one of the model's"):
            keepcheck.parse_crossing(title)


@pytest.mark.parametrize("title, message", [
    ("* run at hh, 3.3 V, 27 C", "process 'hh'"),
    ("* run at tt, 5 V, 27 C", "supply '5'"),
    ("* run at tt, 3.3 V, 85 C", "temperature '85'"),
    ("* run at tt, 3.3x V, 27 C", "supply '3.3x'"),
])
def test_unknown_crossing_fails(title, message):
    with pytest.raises(keepcheck.KeepCheckError, match=re.escape(message)):
        keepcheck.parse_crossing(title)


@pytest.mark.parametrize("title, cap", [
    ("* run at ss, 3 V, 125 C", "typ"),
    ("* run at ss, 3 V, 125 C, res high, cap low", "low"),
    ("* run at ff, 3.6 V, -40 C, res low, cap high", "high"),
    ("* run at tt, 3.3 V, 27 C, res high, cap high", "high"),
])
def test_cap_corner_other_than_the_model_fails(title, cap):
    with pytest.raises(keepcheck.KeepCheckError, match=f"with cap {cap}, the model pairs"):
        keepcheck.parse_crossing(title)


@pytest.mark.parametrize("title", ["", "stage 1 of azcomp: auto-zero retention", "* run at tt 3.3 V 27 C",
                                   "* run at tt, 3.3 V", "* run at tt, 3.3 V, 27 C, res"])
def test_garbled_title_fails(title):
    with pytest.raises(keepcheck.KeepCheckError, match="does not read"):
        keepcheck.parse_crossing(title + "\n.param vdd=3.3\n")


# WHOLE SCRIPT

def run_main(capsys, arguments, environment=None):
    code = keepcheck.main([str(argument) for argument in arguments], environment or {})
    out, err = capsys.readouterr()
    return code, figures_of(out), err


@pytest.fixture(scope="module")
def model_tt():
    return keepcheck.model_keep("tt", 27.0, 3.3, 2174.4, 8.036e-15)


def test_model_keeps_a_fraction(model_tt):
    assert 0 < model_tt < 1


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_gap_is_ngspice_less_model(tmp_path, capsys, model_tt, offset):
    kept = model_tt + offset
    log = write_run(tmp_path, LOG.replace("1.4201980000e-01", f"{kept:.10e}"))
    code, figures, err = run_main(capsys, [log])
    assert code == 0, err
    assert figures["keep_model_40ns"] == pytest.approx(model_tt, abs=2e-6)
    assert figures["keep_gap"] == pytest.approx(offset, abs=2e-6)


def test_model_takes_the_printed_resistor(tmp_path, capsys, model_tt):
    code, figures, err = run_main(capsys, [write_run(tmp_path, LOG.replace("2.1744000000e+03", "4.0e+03"))])
    assert code == 0, err
    assert figures["keep_model_40ns"] > model_tt + 0.01


def test_signoff_dir_is_read(tmp_path, capsys):
    write_run(tmp_path)
    code, figures, err = run_main(capsys, [], {"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, err
    assert set(figures) == {"keep_model_40ns", "keep_gap"}


def test_missing_log_fails(tmp_path, capsys):
    code, figures, err = run_main(capsys, [tmp_path / "run.log"])
    assert code != 0 and not figures
    assert "cannot read" in err


def test_empty_signoff_dir_fails(tmp_path, capsys):
    code, figures, err = run_main(capsys, [], {"SIGNOFF_DIR": str(tmp_path)})
    assert code != 0 and not figures
    assert "cannot read" in err


def test_no_signoff_dir_and_no_argument_fails(capsys):
    code, figures, err = run_main(capsys, [])
    assert code != 0 and not figures
    assert "SIGNOFF_DIR" in err


def test_two_arguments_fail(tmp_path, capsys):
    log = write_run(tmp_path)
    code, figures, err = run_main(capsys, [log, log])
    assert code != 0 and not figures
    assert "usage" in err


def test_missing_run_deck_fails(tmp_path, capsys):
    code, figures, err = run_main(capsys, [write_run(tmp_path, title=None)])
    assert code != 0 and not figures
    assert "run.sp" in err


def test_missing_figure_in_log_fails(tmp_path, capsys):
    code, figures, err = run_main(capsys, [write_run(tmp_path, LOG.replace("plate_ff", "plate"))])
    assert code != 0 and not figures
    assert "plate_ff is printed 0 times" in err


def test_unknown_crossing_in_run_fails(tmp_path, capsys):
    code, figures, err = run_main(capsys, [write_run(tmp_path, title="* run at ss, 3.3 V, 27 C")])
    assert code != 0 and not figures
    assert "cap typ" in err


def test_missing_tables_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(keepcheck, "TABLES", tmp_path / "gmid")
    code, figures, err = run_main(capsys, [write_run(tmp_path)])
    assert code != 0 and not figures
    assert "device tables" in err and "make tables" in err


def test_design_without_input_gates_fails(tmp_path, capsys, monkeypatch):
    design = tmp_path / "azcomp.toml"
    text = keepcheck.DESIGN.read_text()
    design.write_text(re.sub(r"(?ms)^\[inputs\].*?(?=^\[stage1\])", "", text))
    monkeypatch.setattr(keepcheck, "DESIGN", design)
    code, figures, err = run_main(capsys, [write_run(tmp_path)])
    assert code != 0 and not figures
    assert "no [inputs] table" in err


# DECK AND SCRIPT ON THE SCHEMATIC NETLIST

def run_deck(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} not found, run `make build`")
    body = DECK.read_text().split("\n", 1)[1]
    head = (f"{TITLE}\n.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".temp 27\n.param vdd=3.3\n.include {NETLIST}\n")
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


def test_deck_and_script_at_tt(tmp_path):
    run_deck(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert set(figures) == {"keep_model_40ns", "keep_gap"}
    assert abs(figures["keep_gap"]) <= KEEP_TOLERANCE
