import math
import shutil
import subprocess
from pathlib import Path

import pytest

from cavaz import preamp
from decks import NETLIST, PDK_ROOT, read_printed, write_deck

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "azcomp.toml"
TABLES = ROOT / "design" / "gmid"
PELGROM = ROOT / "design" / "pelgrom.toml"
DECK = ROOT / "doc" / "stage1_autozero_step.sp"

TIMES_NS = (10, 20, 30, 40)
NAMES = tuple(f"keep_{time}ns" for time in TIMES_NS) + ("tau_ns",)
KEEP_TOLERANCE = 0.05           # absolute, on e(t) / e(0+)
TAU_TOLERANCE = 0.20            # relative to the model

CROSSINGS = [pytest.param("tt", 27.0, 3.3, id="tt-27C-3.3V"), pytest.param("ss", 125.0, 3.0, id="ss-125C-3.0V")]

# The kit's .lib ss section carries the typical MIM. signoff pairs ss with the high resistor and
# capacitor corners and ff with the low ones, as the model does, so the deck does the same.
RESCAP = {"ss": "high", "ff": "low"}


def kit_lines(corner):
    combined = f"{PDK_ROOT}/sky130A/libs.tech/combined"
    if corner not in RESCAP:
        return f".lib {combined}/sky130.lib.spice {corner}\n"
    rescap = RESCAP[corner]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {combined}/continuous/parameters_fet_{corner}.spice",
             f".include {combined}/continuous/parameters_res_{rescap}.spice",
             f".include {combined}/continuous/parameters_cap_{rescap}.spice"]
    lines += [f".include {combined}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {combined}/corners/{corner}.spice", f".include {combined}/corners/{corner}/specialized_cells.spice",
              f".include {combined}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {combined}/rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    return "\n".join(lines) + "\n"


# OUTPUT AND COMPARISON

def read_figures(text):
    return read_printed(text, NAMES)


def misses(model, spice):
    found = []
    for time in TIMES_NS:
        name = f"keep_{time}ns"
        if not abs(spice[name] - model[name]) <= KEEP_TOLERANCE:
            found.append(f"{name} {spice[name]:.3f} in ngspice against {model[name]:.3f} in the model")
    if not abs(spice["tau_ns"] / model["tau_ns"] - 1) <= TAU_TOLERANCE:
        found.append(f"tau {spice['tau_ns']:.2f} ns in ngspice against {model['tau_ns']:.2f} ns in the model")
    return found


# MODEL

def model_step(tables, corner, temp, vdd):
    stage = preamp.stage_from_sizes(DESIGN)
    pelgrom = preamp.load_pelgrom(PELGROM)
    options = preamp.Options()
    gate = preamp.input_gate(tables, options.inputs, corner, temp, vdd)
    figures = preamp.chain([stage], tables, pelgrom, corner, temp, vdd, 0.0, options, 1.0)
    plate = 1.0                 # start of the plate, so e(0+) is -plate
    states = preamp.loop_states(figures["biases"], gate, 0.0, [plate, 0.0, 0.0], [time * 1e-9 for time in TIMES_NS])
    step = {f"keep_{time}ns": (state[1] - state[0]) / -plate for time, state in zip(TIMES_NS, states)}
    step["tau_ns"] = figures["autozero_tau_s"] * 1e9
    return step, figures["input_gate_ohm"], gate.plate_f


# NGSPICE

def start_step(folder, corner, temp, vdd, gate_ohm, plate_f, netlist=NETLIST):
    library = f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    changes = {library: kit_lines(corner), ".temp 27\n": f".temp {temp:g}\n",
               "Vsup vdd 0 3.3\n": f"Vsup vdd 0 {vdd:g}\n",
               ".param gate_ohm=2.2k plate_f=8f\n": f".param gate_ohm={gate_ohm:.6g} plate_f={plate_f:.6g}\n"}
    write_deck(DECK, folder, "step.sp", changes.items(), netlist)
    with open(folder / "step.out", "w") as out, open(folder / "step.err", "w") as err:
        return subprocess.Popen(["ngspice", "-b", "step.sp"], cwd=folder, stdout=out, stderr=err, text=True)


def finish_step(process, folder, where):
    try:
        code = process.wait(timeout=120)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        pytest.fail(f"ngspice at {where} ran past 120 s")
    if code != 0:
        pytest.fail(f"ngspice at {where} stopped with code {code}: {(folder / 'step.err').read_text()[-2000:]}")
    try:
        return read_figures((folder / "step.out").read_text())
    except ValueError as error:
        pytest.fail(f"{DECK.name} at {where}: {error}")


# The tables stay inside this fixture, because a failure report that lists them as an argument
# takes some 13 s to print them.
@pytest.fixture(scope="module")
def models():
    tables = preamp.load_tables(TABLES)
    return {tuple(crossing.values): model_step(tables, *crossing.values) for crossing in CROSSINGS}


# both crossings at once, one core each
@pytest.fixture(scope="module")
def runs(models, tmp_path_factory):
    started = {}
    try:
        for key, (_, gate_ohm, plate_f) in models.items():
            folder = tmp_path_factory.mktemp(key[0])
            started[key] = start_step(folder, *key, gate_ohm, plate_f), folder
        yield started
    finally:
        for process, _ in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()


@pytest.mark.parametrize("corner, temp, vdd", CROSSINGS)
def test_autozero_step_against_ngspice(models, runs, corner, temp, vdd):
    model = models[(corner, temp, vdd)][0]
    spice = finish_step(*runs[(corner, temp, vdd)], f"{corner}, {temp:g} C, {vdd:g} V")
    assert not misses(model, spice)


# CHECKS OF THE COMPARISON

MODEL = {"keep_10ns": 0.5, "keep_20ns": 0.25, "keep_30ns": 0.125, "keep_40ns": 0.0625, "tau_ns": 15.0}


def printed(figures):
    return "".join(f"{name} = {value:e}\n" for name, value in figures.items())


def test_identical_figures_pass():
    assert misses(MODEL, read_figures(printed(MODEL))) == []


@pytest.mark.parametrize("name", NAMES[:-1])
@pytest.mark.parametrize("offset", [0.049, -0.049])
def test_keep_just_inside_passes(name, offset):
    assert misses(MODEL, {**MODEL, name: MODEL[name] + offset}) == []


@pytest.mark.parametrize("name", NAMES[:-1])
@pytest.mark.parametrize("offset", [0.051, -0.051])
def test_keep_just_past_fails(name, offset):
    found = misses(MODEL, {**MODEL, name: MODEL[name] + offset})
    assert len(found) == 1 and found[0].startswith(name)


@pytest.mark.parametrize("ratio", [1.199, 0.801])
def test_tau_just_inside_passes(ratio):
    assert misses(MODEL, {**MODEL, "tau_ns": MODEL["tau_ns"] * ratio}) == []


@pytest.mark.parametrize("ratio", [1.201, 0.799])
def test_tau_just_past_fails(ratio):
    found = misses(MODEL, {**MODEL, "tau_ns": MODEL["tau_ns"] * ratio})
    assert len(found) == 1 and found[0].startswith("tau")


def test_not_a_number_fails():
    assert len(misses(MODEL, {**MODEL, "keep_20ns": math.nan, "tau_ns": math.nan})) == 2


def test_garbled_output_fails():
    text = printed(MODEL).replace("keep_30ns = 1.250000e-01", "keep_30ns = 1.25e-0l")
    with pytest.raises(ValueError, match="cannot read keep_30ns"):
        read_figures(text)


def test_missing_figure_fails():
    text = printed({name: value for name, value in MODEL.items() if name != "tau_ns"})
    with pytest.raises(ValueError, match="tau_ns 0 times"):
        read_figures(text)


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="keep_10ns 2 times"):
        read_figures(printed(MODEL) + "keep_10ns = 0.4\n")


def test_non_finite_figure_fails():
    with pytest.raises(ValueError, match="not a finite number"):
        read_figures(printed(MODEL).replace("1.500000e+01", "nan"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        start_step(tmp_path, "tt", 27.0, 3.3, 2.2e3, 8e-15)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make build"):
        start_step(tmp_path, "tt", 27.0, 3.3, 2.2e3, 8e-15, netlist=tmp_path / "none.spice")
