import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from decks import BIAS, NETLIST, run_bench

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "keepcheck.py"
DECK = ROOT / "benches" / "stage1_keep.sp"
CHAIN_DECKS = {2: ROOT / "benches" / "stage2_keep.sp", 3: ROOT / "benches" / "stage3_keep.sp"}
KEEP_TOLERANCE = 0.05           # absolute, on e(40 ns) / e(0+)
WINDOWS_S = {2: 42e-9, 3: 44e-9}

_spec = importlib.util.spec_from_file_location("keepcheck", SCRIPT)
keepcheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(keepcheck)

LOG = ("Circuit: * run at tt, 3.3 v, 27 c\n"
       "gate_ohm = 2.1744000000e+03\n"
       "plate_ff = 8.0360000000e+00\n"
       "keep_40ns = 1.4201980000e-01\n"
       "tau_ns = 2.0673336355e+01\n")
TITLE = "* run at tt, 3.3 V, 27 C"
LOAD_FF = keepcheck.preamp.stage_from_sizes(keepcheck.DESIGN, "stage3").load_ff


def chain_log(stage=2, keep="4.7321580000e-04", load=f"{LOAD_FF:.10e}", early="3.6000000000e-01"):
    return ("Circuit: * run at tt, 3.3 v, 27 c\n"
            f"stage = {stage}.0000000000e+00\n"
            "gate_ohm = 2.1744000000e+03\n"
            "plate_ff = 8.0360000000e+00\n"
            f"load_ff = {load}\n"
            "held_before         =  -9.392487e-13\n"
            "step_mv = 8.8344500000e-01\n"
            f"keep_window = {keep}\n"
            f"keep_5ns = {early}\n")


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


@pytest.mark.parametrize("stage", [2, 3])
def test_chain_log_figures_are_read(stage):
    text = chain_log(stage)
    assert keepcheck.parse_stage(text) == stage
    assert keepcheck.parse_figures(text) == {"keep_window": 4.732158e-04, "keep_5ns": 0.36, "gate_ohm": 2174.4,
                                             "plate_ff": 8.036, "load_ff": pytest.approx(LOAD_FF, rel=1e-12)}


def test_stage1_log_has_no_stage():
    assert keepcheck.parse_stage(LOG) == 1


@pytest.mark.parametrize("word", ["1", "4", "0", "-2", "2.5", "1.9999999", "3.0000001"])
def test_stage_other_than_2_or_3_fails(word):
    text = re.sub(r"(?m)^stage = .*$", f"stage = {word}", chain_log())
    with pytest.raises(keepcheck.KeepCheckError, match=f"stage = {re.escape(word)} is not a stage stepped"):
        keepcheck.parse_figures(text)


@pytest.mark.parametrize("word", ["two", "", "nan", "2,3", "2 3"])
def test_garbled_stage_fails(word):
    text = re.sub(r"(?m)^stage = .*$", f"stage = {word}", chain_log())
    with pytest.raises(keepcheck.KeepCheckError, match="stage = .* is not a number"):
        keepcheck.parse_stage(text)


def test_repeated_stage_fails():
    with pytest.raises(keepcheck.KeepCheckError, match="stage is printed 2 times"):
        keepcheck.parse_stage(chain_log() + "stage = 2.0000000000e+00\n")


@pytest.mark.parametrize("name", keepcheck.CHAIN_NAMES)
def test_missing_chain_figure_fails(name):
    text = re.sub(rf"(?m)^{name} = .*\n", "", chain_log())
    with pytest.raises(keepcheck.KeepCheckError, match=f"{name} is printed 0 times"):
        keepcheck.parse_figures(text)


@pytest.mark.parametrize("name", keepcheck.CHAIN_NAMES)
@pytest.mark.parametrize("word", ["4.73e-O4", "nan", "inf", "", "4.7e-04 1.0"])
def test_garbled_chain_figure_fails(name, word):
    text = re.sub(rf"(?m)^{name} = .*$", f"{name} = {word}", chain_log())
    with pytest.raises(keepcheck.KeepCheckError, match=f"{name} = .* is not (a number|finite)"):
        keepcheck.parse_figures(text)


@pytest.mark.parametrize("word", ["0", "-30"])
def test_chain_load_must_be_positive(word):
    with pytest.raises(keepcheck.KeepCheckError, match=f"load_ff = {word} must be positive"):
        keepcheck.parse_figures(chain_log(load=word))


def test_chain_log_without_stage_is_read_as_stage1():
    text = re.sub(r"(?m)^stage = .*\n", "", chain_log())
    with pytest.raises(keepcheck.KeepCheckError, match="keep_40ns is printed 0 times"):
        keepcheck.parse_figures(text)


def test_stage1_log_with_a_stage_wants_the_chain_figures():
    with pytest.raises(keepcheck.KeepCheckError, match="keep_window is printed 0 times"):
        keepcheck.parse_figures(LOG + "stage = 2\n")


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


# CHAIN MODEL

@pytest.fixture(scope="module")
def chain_tt():
    tables, inputs, pelgrom = keepcheck.model_parts("tt")
    stages = [keepcheck.preamp.stage_from_sizes(keepcheck.DESIGN, f"stage{index}") for index in (1, 2, 3)]
    options = keepcheck.preamp.Options(inputs=inputs)
    figures = keepcheck.preamp.chain(stages, tables, pelgrom, "tt", 27.0, 3.3, 0.0, options, 1.0)
    gate = keepcheck.bench_gate(tables, inputs, "tt", 27.0, 3.3, 2174.4, 8.036e-15)
    return figures["biases"], gate


WIRING_F = keepcheck.preamp.OUTPUT_WIRING_FF * 1e-15      # at each inner output, as the sizing takes it


def hand_keep(biases, gate, stage, times):
    """The half circuit written out node by node, run by its eigenvectors instead of expm."""
    count = 1 + 2 * len(biases)
    capacitance, conductance = np.zeros((count, count)), np.zeros((count, count))

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    branch(capacitance, 0, None, gate.plate_f)
    branch(conductance, 0, None, gate.conductance)
    for index, b in enumerate(biases):
        plate, node, output = (0 if index == 0 else 2 * index), 2 * index + 1, 2 * index + 2
        branch(capacitance, plate, node, b.coupling_f)
        branch(capacitance, node, None, b.cgg_in - b.cgd_in)
        branch(capacitance, node, output, b.cgd_in)
        branch(capacitance, output, None, b.node_f + (b.load_f if index == len(biases) - 1 else WIRING_F))
        branch(conductance, node, output, b.switch_g)
        branch(conductance, output, None, b.output_g)
        conductance[output, node] += b.gm_in

    charge = np.zeros(count)
    node, plate = 2 * stage - 1, (0 if stage == 1 else 2 * stage - 2)
    charge[node] = 1.0
    start = np.linalg.solve(capacitance, charge)
    rates, vectors = np.linalg.eig(-np.linalg.solve(capacitance, conductance))
    weights = np.linalg.solve(vectors, start)
    kept = []
    for time in times:
        state = (vectors @ (weights * np.exp(rates * time))).real
        kept.append((state[node] - state[plate]) / (start[node] - start[plate]))
    return kept


@pytest.mark.parametrize("stage", [2, 3])
def test_chain_model_against_hand_network(chain_tt, stage):
    biases, gate = chain_tt
    times = [5e-9, 10e-9, WINDOWS_S[stage]]
    hand = hand_keep(biases, gate, stage, times)
    model = [keepcheck.chain_keep(biases, gate, stage, time) for time in times]
    assert model[:2] == pytest.approx(hand[:2], rel=1e-6)
    assert abs(hand[0]) > 0.05 and abs(hand[1]) > 0.01
    assert model[2] == pytest.approx(hand[2], rel=1e-4, abs=1e-9)


@pytest.mark.parametrize("stage", [2, 3])
def test_chain_model_takes_its_own_window(chain_tt, stage):
    biases, gate = chain_tt
    hand = hand_keep(biases, gate, stage, [WINDOWS_S[stage]])[0]
    model, early = keepcheck.model_chain_keep(stage, "tt", 27.0, 3.3, 2174.4, 8.036e-15, LOAD_FF * 1e-15)
    assert model == pytest.approx(hand, rel=1e-4, abs=1e-9)
    assert early == pytest.approx(hand_keep(biases, gate, stage, [keepcheck.EARLY_S])[0], rel=1e-4, abs=1e-9)


@pytest.mark.parametrize("stage", [2, 3])
def test_charge_starts_on_the_stepped_gate(chain_tt, stage):
    biases, gate = chain_tt
    capacitance, _ = keepcheck.preamp.autozero_network(biases, gate, WIRING_F)
    start = keepcheck.charge_start(capacitance, stage)
    node = keepcheck.preamp.node_index(stage - 1)[0]
    assert np.argmax(start) == node
    assert keepcheck.stored(start, stage) > 0


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-6, True), (1 - 0.9e-6, True), (1 + 1.1e-6, False),
                                           (1 - 1.1e-6, False)])
def test_load_just_inside_and_past_the_design(scale, passes):
    arguments = (2, "tt", 27.0, 3.3, 2174.4, 8.036e-15, LOAD_FF * scale * 1e-15)
    if passes:
        keepcheck.model_chain_keep(*arguments)
    else:
        with pytest.raises(keepcheck.KeepCheckError, match=r"loads stage 3 with .* \[stage3\] load_ff"):
            keepcheck.model_chain_keep(*arguments)


@pytest.mark.parametrize("stage", [2, 3])
@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_chain_gap_is_ngspice_less_model(tmp_path, capsys, stage, offset):
    model, early = keepcheck.model_chain_keep(stage, "tt", 27.0, 3.3, 2174.4, 8.036e-15, LOAD_FF * 1e-15)
    log = write_run(tmp_path, chain_log(stage, keep=f"{model + offset:.10e}", early=f"{early - 2 * offset:.10e}"))
    code, figures, err = run_main(capsys, [log])
    assert code == 0, err
    assert set(figures) == {"keep_model_window", "keep_gap", "keep_model_5ns", "keep_gap_5ns"}
    assert figures["keep_model_window"] == pytest.approx(model, abs=2e-6)
    assert figures["keep_gap"] == pytest.approx(offset, abs=2e-6)
    assert figures["keep_model_5ns"] == pytest.approx(early, abs=2e-6)
    assert figures["keep_gap_5ns"] == pytest.approx(-2 * offset, abs=2e-6)


def test_chain_log_with_a_bad_stage_fails_the_script(tmp_path, capsys):
    code, figures, err = run_main(capsys, [write_run(tmp_path, chain_log(4))])
    assert code != 0 and not figures
    assert "stage = 4.0000000000e+00 is not a stage stepped" in err


def test_chain_log_with_another_load_fails_the_script(tmp_path, capsys):
    code, figures, err = run_main(capsys, [write_run(tmp_path, chain_log(load=f"{LOAD_FF + 1:.10e}"))])
    assert code != 0 and not figures
    assert "loads stage 3" in err


# CHAIN DECKS

def deck_value(text, pattern):
    found = re.findall(pattern, text, re.MULTILINE)
    assert len(found) == 1, pattern
    return found[0]


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "": 1.0}


def spice_number(word):
    number, unit = re.fullmatch(r"([-+.\de]+?)([fpnuk]?)", word).groups()
    return float(number) * SPICE_SCALE[unit]


@pytest.mark.parametrize("stage", [2, 3])
def test_chain_deck_holds_the_stage1_plate_network_and_the_design_load(stage):
    text, first = CHAIN_DECKS[stage].read_text(), DECK.read_text()
    for name in ("Rgatep", "Rgaten", "Cplatep", "Cplaten"):
        pattern = rf"^{name} \S+ \S+ (\S+)$"
        assert spice_number(deck_value(text, pattern)) == spice_number(deck_value(first, pattern))
    for name in ("Cldp", "Cldn"):
        assert spice_number(deck_value(text, rf"^{name} \S+ \S+ (\S+)$")) == pytest.approx(LOAD_FF * 1e-15, rel=1e-9)


@pytest.mark.parametrize("stage", [2, 3])
def test_chain_deck_plate_network_is_the_model_input_gate_at_tt(stage):
    text = CHAIN_DECKS[stage].read_text()
    tables, inputs, _ = keepcheck.model_parts("tt")
    gate = keepcheck.preamp.input_gate(tables, inputs, "tt", 27.0, 3.3)
    assert spice_number(deck_value(text, r"^Rgatep \S+ \S+ (\S+)$")) == pytest.approx(1 / gate.conductance, rel=1e-4)
    assert spice_number(deck_value(text, r"^Cplatep \S+ \S+ (\S+)$")) == pytest.approx(gate.plate_f, rel=1e-4)


@pytest.mark.parametrize("stage", [2, 3])
def test_chain_deck_measures_the_model_window(stage):
    text = CHAIN_DECKS[stage].read_text()
    options = keepcheck.preamp.Options()
    window = keepcheck.preamp.release_times(3, 1.0, options)[stage - 1]
    after = spice_number(deck_value(text, r"^meas tran held_after find held at=(\S+)$"))
    end = spice_number(deck_value(text, r"^meas tran held_end find held at=(\S+)$"))
    stop = spice_number(deck_value(text, r"^tran 20p (\S+) 0 20p$"))
    assert end - after == pytest.approx(window, abs=1e-15)
    assert after > 1e-9 and stop > end
    assert deck_value(text, r"^let stage = (\d+)$") == str(stage)
    assert f"v(xs{stage}.gp)" in text and f"xs{stage}.gn vss" in text


# DECK AND SCRIPT ON THE SCHEMATIC NETLIST

def run_deck(folder, deck=DECK, netlists=(NETLIST, BIAS)):
    run_bench(deck, folder, netlists, TITLE)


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


# CHAIN DECKS AND SCRIPT ON THE SCHEMATIC NETLISTS
CHAIN_NETLISTS = tuple(NETLIST.parent / f"azcomp_stage{index}.spice" for index in (1, 2, 3)) + (BIAS,)


@pytest.mark.parametrize("stage", [2, 3])
def test_chain_deck_and_script_at_tt(tmp_path, stage):
    run_deck(tmp_path, CHAIN_DECKS[stage], CHAIN_NETLISTS)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.log")], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert set(figures) == {"keep_model_window", "keep_gap", "keep_model_5ns", "keep_gap_5ns"}
    assert abs(figures["keep_gap"]) <= KEEP_TOLERANCE


# The model's output nodes carry no junction capacitance, so its stored error starts about half the
# bench's and rises fast, and 5 ns into the window it keeps about twice what the cells keep. Listed
# in signoff/pending as cavaz:case:chain_keep_5ns.
@pytest.mark.xfail(strict=True, reason="the loop model keeps about twice the schematic's error 5 ns in")
@pytest.mark.parametrize("stage", [2, 3])
def test_chain_model_at_5ns_against_the_schematic(tmp_path, stage):
    run_deck(tmp_path, CHAIN_DECKS[stage], CHAIN_NETLISTS)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.log")], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert abs(figures_of(done.stdout)["keep_gap_5ns"]) <= KEEP_TOLERANCE
