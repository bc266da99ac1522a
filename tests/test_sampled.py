import math
import re
import subprocess
from pathlib import Path

import pytest

from cavaz import preamp
from decks import write_deck

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "azcomp.toml"
TABLES = ROOT / "design" / "gmid"
PELGROM = ROOT / "design" / "pelgrom.toml"
DECK = ROOT / "doc" / "stage1_sampled_noise.sp"
KT = preamp.BOLTZMANN * 300.15

TOLERANCE = 0.25                # prediction tolerance of the specification
FIGURES = ("gate_v", "out_v", "gate_vrms", "diff_vrms", "gate_resistor_vrms", "diff_resistor_vrms")


class SampledNoiseError(Exception):
    pass


def parse_figures(text, names=FIGURES):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        if name not in names:
            continue
        try:
            number = float(value)
        except ValueError:
            raise SampledNoiseError(f"ngspice printed {name} = {value!r}, which is not a number") from None
        if not math.isfinite(number):
            raise SampledNoiseError(f"ngspice printed {name} = {value!r}, which is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SampledNoiseError(f"ngspice output has no line for {', '.join(missing)}")
    return found


def check_prediction(name, model, measured, tolerance=TOLERANCE):
    if not (math.isfinite(measured) and measured > 0):
        raise SampledNoiseError(f"{name}: the ngspice figure {measured!r} is not a positive number")
    error = model / measured - 1
    if not abs(error) <= tolerance:
        raise SampledNoiseError(f"{name}: model {model * 1e6:.2f} uV lies {error:+.1%} from ngspice "
                                f"{measured * 1e6:.2f} uV, beyond {tolerance:.0%}")
    return error


def run_deck(folder):
    write_deck(DECK, folder, "sampled.sp")
    done = subprocess.run(["ngspice", "-b", "sampled.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    try:
        return parse_figures(done.stdout)
    except SampledNoiseError as error:
        pytest.fail(f"{error}\n{done.stdout[-2000:]}")


@pytest.fixture(scope="module")
def nominal():
    stage = preamp.stage_from_sizes(DESIGN)
    tables = preamp.load_tables(TABLES)
    return preamp.chain([stage], tables, preamp.load_pelgrom(PELGROM), "tt", 27.0, 3.3)


@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("sampled"))


# MODEL BY HAND

def test_side_figure_by_hand(nominal):
    bias = nominal["biases"][0]
    excess = bias.white / (4 * KT * bias.gm_in)
    side = math.sqrt(excess * KT / (bias.coupling_f + bias.autozero_gate_f))
    assert nominal["excess"][0] == pytest.approx(excess, rel=1e-9)
    assert nominal["sample_side_v"][0] == pytest.approx(side, rel=1e-9)
    assert bias.autozero_gate_f == pytest.approx(bias.cgg_in - bias.cgd_in, rel=1e-12)


# AGAINST NGSPICE

def test_switches_close_gates_onto_outputs(noise):
    assert noise["gate_v"] == pytest.approx(noise["out_v"], abs=1e-3)


@pytest.mark.xfail(strict=True, reason="single gate: model 44.5 uV against ngspice 864.2 uV (-95%); the tail and "
                                       "its bias mirror put common-mode noise, mostly flicker, on both gates, and "
                                       "the model leaves it out")
def test_single_gate_against_ngspice(nominal, noise):
    check_prediction("single gate", nominal["sample_side_v"][0], noise["gate_vrms"])


@pytest.mark.xfail(strict=True, reason="difference: model 62.9 uV against ngspice 86.2 uV (-27%) on the stage 1 of "
                                       "trial 343, past the study's 25%")
def test_difference_against_ngspice(nominal, noise):
    check_prediction("difference", math.sqrt(2) * nominal["sample_side_v"][0], noise["diff_vrms"])


# Information only, the model does not count the input gate's sampled noise.
def test_input_resistors_raise_gate_noise(noise):
    assert noise["gate_resistor_vrms"] > noise["gate_vrms"]
    assert noise["diff_resistor_vrms"] > noise["diff_vrms"]


# COMPARISON

@pytest.mark.parametrize("ratio", [1.249, 0.751, 1.0])
def test_prediction_just_inside_passes(ratio):
    assert check_prediction("difference", 70e-6 * ratio, 70e-6) == pytest.approx(ratio - 1)


@pytest.mark.parametrize("ratio, sign", [(1.251, r"\+"), (0.749, "-")])
def test_prediction_just_past_fails(ratio, sign):
    with pytest.raises(SampledNoiseError, match=rf"difference: model .* lies {sign}25\.1% from ngspice 70\.00 uV"):
        check_prediction("difference", 70e-6 * ratio, 70e-6)


@pytest.mark.parametrize("measured", [0.0, -70e-6, float("nan")])
def test_prediction_rejects_bad_ngspice_figure(measured):
    with pytest.raises(SampledNoiseError, match="not a positive number"):
        check_prediction("difference", 70e-6, measured)


def test_prediction_rejects_nan_model():
    with pytest.raises(SampledNoiseError, match="beyond 25%"):
        check_prediction("difference", float("nan"), 70e-6)


# NGSPICE OUTPUT

PRINTED = "\n".join(f"{name} = 1.000000e-04" for name in FIGURES) + "\n"


def test_parse_reads_every_figure():
    assert parse_figures("Note: noise analysis\n" + PRINTED) == {name: 1e-4 for name in FIGURES}


def test_parse_missing_figure_fails():
    text = PRINTED.replace("diff_vrms = 1.000000e-04\n", "")
    with pytest.raises(SampledNoiseError, match="no line for diff_vrms"):
        parse_figures(text)


@pytest.mark.parametrize("value, message", [("6.9450x7e-05", "not a number"), ("nan", "not finite")])
def test_parse_garbled_figure_fails(value, message):
    text = PRINTED.replace("gate_vrms = 1.000000e-04", f"gate_vrms = {value}")
    with pytest.raises(SampledNoiseError, match=f"gate_vrms = '{value}', which is {message}"):
        parse_figures(text)


def test_parse_garbled_output_fails():
    with pytest.raises(SampledNoiseError, match="no line for gate_v, out_v, gate_vrms"):
        parse_figures("Error: no such vector onoise_total\ngate_vrms: 2.84e-04\n\x00\x17")
