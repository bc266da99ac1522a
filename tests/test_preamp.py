import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from cavaz import delays, preamp
from decks import write_deck

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "azcomp.toml"
FIRST = ROOT / "tests" / "cases" / "preamp" / "stage1_first.toml"
TABLES = ROOT / "design" / "gmid"
PELGROM = ROOT / "design" / "pelgrom.toml"
DELAYS = ROOT / "design" / "delays.toml"
HANDCALC = ROOT / "doc" / "stage1_handcalc.sp"
KT = preamp.BOLTZMANN * 300.15

EXTRACTED = ROOT / "tests" / "cases" / "preamp" / "stage1_extracted_gain.toml"
GATE_WIRING = ROOT / "tests" / "cases" / "preamp" / "gate_wiring.toml"
WIRING_STAGE = ROOT / "tests" / "cases" / "preamp" / "wiring_stage.toml"

# Hand calculation of stage 1 as first drawn, tt, 27 C, 3.3 V (make handcalc on that cell)
HAND = {"gm_in": 217.8e-6, "gm_diode": 12.49e-6, "gds": (0.449e-6, 0.098e-6, 0.189e-6),
        "c1": 1.994e-12, "cgs_cgb_cgso": 74e-15 + 12.8e-15, "cgd": 12.6e-15, "db": 23.09}
EXTRACTED_DB = 22.79

# The same for stage 1 as sized by `cavaz size` (design/azcomp.toml), from `make handcalc`. The
# input pair runs at a gm/ID of 18, where ngspice reports Cgs and Cgb as the negative
# transcapacitances, so the gate's own capacitance is taken as Cgg, plus the source overlap.
SIZED_HAND = {"gm_in": 270.42e-6, "gm_diode": 14.087e-6, "gds": (5.5954e-6, 0.2316e-6, 0.9732e-6),
              "c1": 2.2637e-12, "cgg_cgso": 24.169e-15 + 7.688e-15, "cgd": 7.554e-15,
              "db": 21.73, "spice_db": 21.68}


@pytest.fixture(scope="module")
def tables():
    return preamp.load_tables(TABLES)


@pytest.fixture(scope="module")
def stage1():
    # the cell that the stored hand, extracted and wiring figures were measured on
    return preamp.stage_from_sizes(FIRST)


@pytest.fixture(scope="module")
def sized():
    return preamp.stage_from_sizes(DESIGN)


@pytest.fixture(scope="module")
def pelgrom():
    return preamp.load_pelgrom(PELGROM)


@pytest.fixture(scope="module")
def nominal(stage1, tables, pelgrom):
    return preamp.chain([stage1], tables, pelgrom, "tt", 27.0, 3.3)


@pytest.fixture(scope="module")
def sized_nominal(sized, tables, pelgrom):
    return preamp.chain([sized], tables, pelgrom, "tt", 27.0, 3.3)


@pytest.fixture(scope="module")
def stretches():
    return delays.load(DELAYS)


@pytest.fixture(scope="module")
def worst(stage1, tables, pelgrom, stretches):
    return preamp.worst_figures([stage1], tables, pelgrom, stretches)


def later_stage(load_ff):
    return preamp.Stage(tail_current_ua=10, bleed_fraction=0.8, load_ff=load_ff, input_finger_w_um=3, input_w_um=6,
                        input_l_um=1, diode_w_um=1, diode_l_um=2, bleeder_finger_w_um=2, bleeder_w_um=2, bleeder_l_um=4,
                        tail_finger_w_um=2, tail_w_um=4, tail_l_um=2,
                        switch_w_um=1, switch_l_um=0.5, well_switch_w_um=1, well_switch_l_um=0.5, equaliser_w_um=1,
                        equaliser_l_um=0.5, cap_unit_w_um=15.6, cap_unit_l_um=15.6, cap_units=1)


# GAIN AND COUPLING

def test_hand_calculation_reproduces_readme():
    gain = HAND["gm_in"] / (HAND["gm_diode"] + sum(HAND["gds"]))
    gate = HAND["cgs_cgb_cgso"] + HAND["cgd"] * (1 + gain)
    coupling = HAND["c1"] / (HAND["c1"] + gate)
    assert 20 * math.log10(gain * coupling) == pytest.approx(HAND["db"], abs=0.01)


def test_stage1_gain_against_hand_calculation(stage1, nominal):
    bias = nominal["biases"][0]
    assert 22.8 <= nominal["gain_db"] <= 23.1
    assert nominal["gain_db"] == pytest.approx(HAND["db"], abs=0.5)
    assert nominal["gain_db"] == pytest.approx(EXTRACTED_DB, abs=0.5)
    assert bias.gm_in == pytest.approx(HAND["gm_in"], rel=0.05)
    assert bias.gm_diode == pytest.approx(HAND["gm_diode"], rel=0.05)
    assert stage1.mim_f("tt") == pytest.approx(HAND["c1"], rel=0.002)

    # the hand coupling factor with the extracted gate wiring added
    wiring = tomllib.loads(GATE_WIRING.read_text())["stage1"]
    gain = HAND["gm_in"] / (HAND["gm_diode"] + sum(HAND["gds"]))
    c1 = HAND["c1"] + wiring["plate"][0] * 1e-15
    gate = (HAND["cgs_cgb_cgso"] + sum(wiring["fixed"]) / 2 * 1e-15
            + (HAND["cgd"] + sum(wiring["drain"]) / 2 * 1e-15) * (1 + gain))
    assert bias.coupling_f == pytest.approx(c1, rel=0.002)
    assert bias.coupling == pytest.approx(c1 / (c1 + gate), abs=0.005)


def test_sized_stage1_against_hand_calculation(sized, sized_nominal):
    hand = SIZED_HAND
    gain = hand["gm_in"] / (hand["gm_diode"] + sum(hand["gds"]))
    coupling = hand["c1"] / (hand["c1"] + hand["cgg_cgso"] + hand["cgd"] * (1 + gain))
    assert 20 * math.log10(gain * coupling) == pytest.approx(hand["db"], abs=0.01)
    bias = sized_nominal["biases"][0]
    assert bias.gm_in == pytest.approx(hand["gm_in"], rel=0.05)
    assert bias.gm_diode == pytest.approx(hand["gm_diode"], rel=0.05)
    assert sized.mim_f("tt") == pytest.approx(hand["c1"], rel=0.002)

    # the model carries the gate wiring, which the schematic deck has not
    assert sized_nominal["stage_gain_db"][0] == pytest.approx(20 * math.log10(gain), abs=0.3)
    assert sized_nominal["gain_db"] == pytest.approx(hand["spice_db"], abs=0.5)


@pytest.mark.parametrize("name, sizes", [("stage1", FIRST), ("later", WIRING_STAGE)])
def test_wiring_terms_match_extraction(name, sizes):
    stage = preamp.stage_from_sizes(sizes)
    extracted = tomllib.loads(GATE_WIRING.read_text())[name]
    assert stage.input_fingers == extracted["fingers_per_side"]
    assert stage.cap_units * stage.cap_unit_w_um * stage.cap_unit_l_um == pytest.approx(extracted["mim_um2"])
    fixed, drain = stage.gate_wiring_f()
    assert fixed * 1e15 == pytest.approx(sum(extracted["fixed"]) / 2, rel=0.01)
    assert drain * 1e15 == pytest.approx(sum(extracted["drain"]) / 2, rel=0.01)
    plate = stage.coupling_f("tt") - stage.mim_f("tt")
    assert plate * 1e15 == pytest.approx(sum(extracted["plate"]) / 2, rel=0.02)


def extracted_points():
    return tomllib.loads(EXTRACTED.read_text())["point"]


@pytest.mark.parametrize("point", extracted_points(), ids=lambda point: point["corner"])
def test_stage1_gain_against_extracted(stage1, tables, pelgrom, point):
    figures = preamp.chain([stage1], tables, pelgrom, point["corner"], point["temp"], point["vdd"])
    assert figures["gain_db"] == pytest.approx(point["gain_db"], abs=0.5)


SIZED_EXTRACTED = ROOT / "tests" / "cases" / "preamp" / "stage1_sized_gain.toml"


@pytest.mark.parametrize("point", tomllib.loads(SIZED_EXTRACTED.read_text())["point"], ids=lambda point: point["corner"])
def test_sized_stage1_gain_against_extracted(sized, tables, pelgrom, point):
    figures = preamp.chain([sized], tables, pelgrom, point["corner"], point["temp"], point["vdd"])
    assert figures["gain_db"] == pytest.approx(point["gain_db"], abs=0.5)


def test_area_of_sized_stage1(sized):
    # The area model was fitted to the drawing of the sizing before, with the same bias units.
    drawn = tomllib.loads(SIZED_EXTRACTED.read_text())
    assert preamp.area_um2([sized]) == pytest.approx(drawn["area_um2"], rel=0.25)
    later = preamp.stage_from_sizes(DESIGN, "stage2")
    assert preamp.area_um2([later]) == pytest.approx(drawn["stage2_area_um2"], rel=0.25)


def test_bias_comes_from_the_tables(nominal):
    bias = nominal["biases"][0]
    assert bias.output_v == pytest.approx(3.3 - bias.diode_vsg)
    assert bias.input_vgs == pytest.approx(bias.output_v - bias.tail_v)
    assert 0.5 < bias.tail_v < 1.2
    assert bias.tail_headroom_v > 0


def run_handcalc(folder, corner="tt", temp=27, vdd=3.3, switches_on=False):
    changes = {"sky130.lib.spice tt\n": f"sky130.lib.spice {corner}\n", ".temp 27\n": f".temp {temp}\n",
               "Vsup vdd 0 3.3\n": f"Vsup vdd 0 {vdd}\n"}
    if switches_on:
        changes["Vaz azb 0 3.3\n"] = "Vaz azb 0 0\n"
        changes["print v_out v_tail\n"] = ("let vth_switch = @m.xdut.xsa.msky130_fd_pr__pfet_g5v0d10v5[vth]\n"
                                           "print v_out v_tail vth_switch\n")
    write_deck(HANDCALC, folder, "handcalc.sp", changes.items())
    done = subprocess.run(["ngspice", "-b", "handcalc.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    return run_handcalc(tmp_path_factory.mktemp("handcalc"))


def test_stage1_gain_against_ngspice(sized_nominal, operating_point):
    values = operating_point
    assert "gain_db" in values

    # within the study's 25% prediction tolerance, and in fact within 0.5 dB
    ratio = 10 ** ((sized_nominal["gain_db"] - values["gain_db"]) / 20)
    assert abs(ratio - 1) < 0.25
    assert sized_nominal["gain_db"] == pytest.approx(values["gain_db"], abs=0.5)


# Each device is read at its own finger width; the 10 um tables read the input gds 1.5 times high.
@pytest.mark.parametrize("model, printed", [
    ("gm_in", "gm_in"), ("gds_in", "gds_in"), ("gm_diode", "gm_diode"), ("gds_diode", "gds_diode"),
    ("gm_bleeder", "gm_bleed"), ("gds_bleeder", "gds_bleed"), ("output_v", "v_out"), ("tail_v", "v_tail"),
])
def test_stage1_operating_point_against_ngspice(sized_nominal, operating_point, model, printed):
    assert printed in operating_point
    assert getattr(sized_nominal["biases"][0], model) == pytest.approx(operating_point[printed], rel=0.05)


def test_mirrored_tail_against_ngspice(sized_nominal, operating_point):
    # the bias cell's ibias diode copied to the tail at the tail node's voltage
    assert sized_nominal["biases"][0].tail_a / 2 == pytest.approx(operating_point["id_in"], rel=0.01)


def test_mirror_follows_the_drain_voltage(stage1, tables):
    # a higher supply lifts the tail node, and the tail takes more than at a lower one
    low, high = (preamp.bias(stage1, tables, "tt", 27.0, vdd) for vdd in (3.0, 3.6))
    assert high.tail_v > low.tail_v
    assert high.tail_a > low.tail_a
    assert high.tail_a / low.tail_a < 1.05


def test_bleed_error_moves_gain_both_ways(stage1, tables, pelgrom):
    gains = {error: preamp.chain([stage1], tables, pelgrom, "tt", 27.0, 3.3, error)["stage_gain_db"][0]
             for error in (-0.05, 0.0, 0.05)}
    assert gains[-0.05] < gains[0.0] < gains[0.05]
    assert 0.5 < gains[0.0] - gains[-0.05] < 2.0


def test_whole_bleed_fails(stage1, tables):
    with pytest.raises(preamp.PreampError, match="diode is off"):
        preamp.bias(stage1, tables, "tt", 27.0, 3.3, bleed_error=0.25)


def test_later_stages_raise_gain(stage1, tables, pelgrom, nominal):
    whole = preamp.chain([stage1, later_stage(70), later_stage(30)], tables, pelgrom, "tt", 27.0, 3.3)
    stages = whole["stage_gain_db"]
    couplings = [20 * math.log10(value) for value in whole["coupling"]]
    assert whole["gain_db"] == pytest.approx(sum(stages) + sum(couplings))
    assert whole["gain_db"] > nominal["gain_db"] + 30
    assert whole["noise_uvrms"]["later"] < 0.2 * whole["vn_uvrms"]


# SETTLING

def test_settled_fraction_single_and_equal_poles():
    tau = 10e-9
    assert preamp.settled_fraction([tau], 40e-9) == pytest.approx(1 - math.exp(-4), rel=1e-9)
    assert preamp.settled_fraction([tau, tau], 40e-9) == pytest.approx(1 - math.exp(-4) * 5, rel=1e-9)


def test_settled_fraction_rejects_zero_tau():
    with pytest.raises(preamp.PreampError, match="positive"):
        preamp.settled_fraction([1e-9, 0.0])


def test_output_tau_from_node(nominal):
    bias = nominal["biases"][0]
    assert bias.output_tau == pytest.approx(bias.output_f / bias.output_g)
    assert 70e-15 < bias.output_f < 120e-15


# NOISE

def test_stage1_noise_against_hand_calculation(nominal):
    coupling = nominal["coupling"][0]
    band = preamp.BAND_HZ[1] - preamp.BAND_HZ[0]

    # plan: gamma 1 and load factor 1.36, README operating point
    white = math.sqrt(2 * 4 * KT * 1.36 / HAND["gm_in"] * band) / coupling
    sample = math.sqrt(2 * 1.36 * KT / (HAND["c1"] + HAND["cgs_cgb_cgso"])) / coupling
    switches = math.sqrt(2 * 4 * KT * nominal["input_gate_ohm"] * band)
    parts = nominal["noise_uvrms"]
    assert parts["switches"] == pytest.approx(switches * 1e6, rel=1e-6)
    assert parts["white1"] == pytest.approx(white * 1e6, rel=0.25)
    assert parts["sample1"] == pytest.approx(sample * 1e6, rel=0.25)
    assert 0.8 < nominal["excess"][0] < 1.6
    assert 10 < parts["flicker1"] < 80
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    assert nominal["vn_uvrms"] == pytest.approx(total)


def test_noise_rises_with_temperature(stage1, tables, pelgrom, nominal):
    hot = preamp.chain([stage1], tables, pelgrom, "tt", 125.0, 3.3)
    assert hot["vn_uvrms"] > nominal["vn_uvrms"]


# OFFSET

def test_stage1_offset_against_hand_calculation(nominal, pelgrom):
    coupling = nominal["coupling"][0]
    gain = 10 ** (nominal["stage_gain_db"][0] / 20)
    pair = pelgrom["nfet"] * 1e-3 / math.sqrt(40.0)
    finite_gain = pair / (1 + gain) / coupling

    # pair alone, the loads add up to about a fifth
    ratio = nominal["offset_mv"]["finite_gain"] * 1e-3 / finite_gain
    assert 1.0 <= ratio <= 1.2

    # switch Cgg near Cox W L, 2.98 fF/um2, half the charge to each side
    switch = 2.98e-15 * 0.5
    injection = switch * pelgrom["pfet"] * 1e-3 / math.sqrt(0.5) / 2 / (HAND["c1"] + HAND["cgs_cgb_cgso"]) / coupling
    assert nominal["offset_mv"]["injection"] * 1e-3 == pytest.approx(injection, rel=0.5)
    assert nominal["offset_mv"]["sample"] * 1e3 == pytest.approx(nominal["noise_uvrms"]["sample1"], rel=1e-9)
    assert nominal["offset_mismatch_sigma_mv"] < nominal["offset_sigma_mv"]


def test_capture_fraction_is_small(stage1, tables, pelgrom):
    whole = preamp.chain([stage1, later_stage(70), later_stage(30)], tables, pelgrom, "tt", 27.0, 3.3)
    assert len(whole["capture"]) == 2
    assert all(0 < value < 0.15 for value in whole["capture"])


# SUPPLY CURRENT AND AREA

def test_current_is_sum_of_bias_currents(stage1, tables, pelgrom):
    options = preamp.Options(latch_ua=3.0, clock_hz=0.0)
    stages = [stage1, later_stage(70), later_stage(30)]
    figures = preamp.chain(stages, tables, pelgrom, "tt", 27.0, 3.3, options=options)
    tails = [b.tail_a * 1e6 for b in figures["biases"]]
    assert figures["current_ua"] == pytest.approx(5.0 + 5.0 + 3.0 + sum(tails))
    assert tails == pytest.approx([24.0, 10.0, 10.0], rel=0.05)


def test_switched_current_is_cvf(stage1, tables, pelgrom):
    quiet = preamp.chain([stage1], tables, pelgrom, "tt", 27.0, 3.3, options=preamp.Options(clock_hz=0.0))
    busy = preamp.chain([stage1], tables, pelgrom, "tt", 27.0, 3.3, options=preamp.Options(logic_ff=212.0))
    switches = 2 * (busy["biases"][0].switch_cgg + busy["biases"][0].phase_cgg)
    gates = preamp.INPUT_GATES * preamp.input_gate(tables, preamp.Options().inputs, "tt", 27.0, 3.3).switched_f
    expected = (212e-15 + switches + gates) * 3.3 * 10e6 * 1e6
    assert busy["current_ua"] - quiet["current_ua"] == pytest.approx(expected, rel=1e-9)

    # each input gate device near Cox W L, 2.98 fF/um2 over 5 by 0.5 um
    assert gates == pytest.approx(preamp.INPUT_GATES * 2 * 2.98e-15 * 5.0 * 0.5, rel=0.3)


@pytest.mark.xfail(strict=True, reason="the area model is fitted to stages with switched wells and equaliser and "
                                       "reads 6,133 um2 for stage 1 as first drawn, which had neither and covered "
                                       "5,747 um2")
def test_area_of_stage1(stage1):
    assert preamp.area_um2([stage1]) == pytest.approx(5747, rel=0.05)


# WORST OVER THE CROSSINGS

@pytest.mark.parametrize("pick, expected", [("least", 1.0), ("greatest", 2.0)])
def test_worst_pick_both_orders(pick, expected):
    low, high = ("ss", -40.0, 3.0, 0.0), ("ff", 125.0, 3.6, 0.05)
    for values in ({low: 1.0, high: 2.0}, {high: 2.0, low: 1.0}):
        found = preamp.pick_worst(values, pick)
        assert found.value == expected
        assert (found.corner, found.temp, found.vdd, found.bleed_error) == (low if expected == 1.0 else high)


def test_worst_pick_rejects_nan():
    with pytest.raises(preamp.PreampError, match="non-finite"):
        preamp.pick_worst({("tt", 27.0, 3.3, 0.0): float("nan")}, "least")


def test_worst_figures_match_results(worst):
    found, results = worst
    assert len(results) == 45
    gains = {key: figures["gain_db"] for key, figures in results.items()}
    assert found["gain_db"].value == min(gains.values())
    assert gains[(found["gain_db"].corner, found["gain_db"].temp, found["gain_db"].vdd, 0.0)] == found["gain_db"].value
    assert found["vn_uvrms"].value == max(figures["vn_uvrms"] for figures in results.values())
    assert found["gain_db"].value < results[("tt", 27.0, 3.3, 0.0)]["gain_db"]
    assert found["switch_overdrive_v"].value == min(figures["switch_overdrive_v"] for figures in results.values())
    assert found["switch_overdrive_v"].temp == -40.0 and found["switch_overdrive_v"].vdd == 3.0
    assert found["autozero_tau_s"].temp == 125.0
    assert found["keep"][0].value == max(abs(figures["keep"][0]) for figures in results.values())


def test_worst_gain_near_signed_off_worst(worst):
    found, _ = worst
    assert found["gain_db"].corner == "ff" and found["gain_db"].temp == 125.0
    assert found["gain_db"].value == pytest.approx(21.34, abs=1.0)


def test_bleed_error_is_taken_both_ways(stage1, tables, pelgrom, stretches):
    found, results = preamp.worst_figures([stage1], tables, pelgrom, stretches, bleed_error=0.05,
                                          corners=("tt", "ss", "sf"), temps=(-40.0, 27.0), supplies=(3.0,))
    assert {key[3] for key in results} == {-0.05, 0.05}
    assert found["gain_db"].bleed_error == -0.05


def test_missing_stretch_fails(stage1, tables, pelgrom, stretches):
    partial = {key: value for key, value in stretches.items() if key != ("ss", 125.0, 3.0)}
    with pytest.raises(preamp.PreampError, match="no delay stretch for ss, 125 C, 3 V"):
        preamp.worst_figures([stage1], tables, pelgrom, partial, corners=("ss",), temps=(125.0,), supplies=(3.0,))


def test_bad_stretch_fails(stage1, tables, pelgrom):
    with pytest.raises(preamp.PreampError, match="stretch"):
        preamp.chain([stage1], tables, pelgrom, "tt", 27.0, 3.3, stretch=0.0)


# LIMITS

def test_overdrive_just_inside_passes():
    assert preamp.check_overdrive(0.3) == 0.3
    assert preamp.check_overdrive(0.301) == 0.301


def test_overdrive_just_past_fails():
    with pytest.raises(preamp.PreampError, match="below 0.3 V"):
        preamp.check_overdrive(0.299)


def test_stored_just_inside_passes():
    assert preamp.check_stored(0.1e-3, "error") == 0.1e-3
    assert preamp.check_stored(0.0999e-3, "error") == 0.0999e-3


def test_stored_just_past_fails():
    with pytest.raises(preamp.PreampError, match="error 0.1001 mV at the input exceeds 0.1 mV"):
        preamp.check_stored(0.1001e-3, "error")


def limits(overdrive=0.31, gate=0.31, history=0.01, powerup=0.01, equaliser=0.31, well=0.31):
    return {"switch_overdrive_v": preamp.Worst(overdrive, "sf", -40.0, 3.0, 0.0),
            "input_switch_overdrive_v": preamp.Worst(gate, "ss", -40.0, 3.0, 0.0),
            "equaliser_overdrive_v": preamp.Worst(equaliser, "ss", -40.0, 3.0, 0.05),
            "well_switch_overdrive_v": preamp.Worst(well, "sf", -40.0, 3.0, -0.05),
            "history_error_mv": preamp.Worst(history, "ss", 125.0, 3.0, 0.0),
            "powerup_error_mv": preamp.Worst(powerup, "ff", 125.0, 3.0, 0.0)}


def test_check_limits_inside_passes():
    preamp.check_limits(limits())
    preamp.check_limits(limits(overdrive=0.3, gate=0.3, history=0.1, powerup=0.1))


def test_check_limits_names_the_crossing():
    with pytest.raises(preamp.PreampError, match="switch_overdrive_v at sf, -40 C, 3 V"):
        preamp.check_limits(limits(overdrive=0.299))
    with pytest.raises(preamp.PreampError, match="input_switch_overdrive_v at ss, -40 C, 3 V"):
        preamp.check_limits(limits(gate=0.299))
    with pytest.raises(preamp.PreampError, match="equaliser_overdrive_v at ss, -40 C, 3 V"):
        preamp.check_limits(limits(equaliser=0.299))
    with pytest.raises(preamp.PreampError, match="well_switch_overdrive_v at sf, -40 C, 3 V"):
        preamp.check_limits(limits(well=0.299))
    with pytest.raises(preamp.PreampError, match="3 full-scale phases 0.1001 mV.*ss, 125 C"):
        preamp.check_limits(limits(history=0.1001))
    with pytest.raises(preamp.PreampError, match="10 mV start 0.1001 mV.*ff, 125 C"):
        preamp.check_limits(limits(powerup=0.1001))


def test_stage1_holds_the_autozero_rule(worst):
    found, _ = worst
    preamp.check_limits(found)
    assert found["autozero_tau_s"].corner == "ss" and found["autozero_tau_s"].vdd == 3.0
    assert 0 < found["keep"][0].value < 0.5


# AUTO-ZERO LOOP NETWORK

def test_loop_with_an_ideal_plate_is_the_gate_node(nominal, tables):
    bias = nominal["biases"][0]
    ideal = preamp.GateBias(conductance=1e3, overdrive=1.0, plate_f=1e-15, switched_f=0.0)
    _, tau = preamp.loop_system([bias], ideal, 0.0)
    node = bias.coupling_f + bias.autozero_gate_f

    # gate node through the switch in series with the diode-connected pair
    series = 1 / (1 / bias.switch_g + 1 / (bias.gm_in + bias.output_g))
    assert node / (bias.gm_in + bias.switch_g) < tau < node / series


def test_loop_time_constant_against_hand_calculation(nominal):
    # C1 through the input gate and 1/gm of the pair. The switch is seen divided by the stage
    # gain, because the output swings against the gate, so it adds little.
    bias = nominal["biases"][0]
    gain = bias.gm_in / bias.output_g
    hand = bias.coupling_f * (nominal["input_gate_ohm"] + 1 / bias.gm_in + 1 / bias.switch_g / (1 + gain))
    assert nominal["autozero_tau_s"] == pytest.approx(hand, rel=0.2)


def test_loop_keeps_what_its_slow_mode_leaves(nominal, tables):
    # one period of a loop of one slow mode keeps about exp(-window / tau)
    bias = nominal["biases"][0]
    window = preamp.RELEASE_S - preamp.CLOSE_S
    assert nominal["keep"][0] == pytest.approx(math.exp(-window / nominal["autozero_tau_s"]), rel=0.35)


def test_history_piles_up_over_phases(stage1, tables, pelgrom):
    # An input gate of a fifth the size and a 1 ns equaliser leave the plate off inn. The plate
    # and the gate then fall together and the loop is left with the charge the gate's own
    # capacitance took, about the plate step times Cgg / (C1 + Cgg).
    small = preamp.Options(inputs=preamp.InputGate(1.0, 0.5, 1, 1), equalise_s=(3e-9, 4e-9))
    figures = preamp.chain([stage1], tables, pelgrom, "ss", 125.0, 3.0, options=small, stretch=1.4)
    gate = preamp.input_gate(tables, small.inputs, "ss", 125.0, 3.0)
    loops = preamp.autozero_loops(figures["biases"], gate, 1.4, small)
    bias = figures["biases"][0]
    keep = loops["keep"][0]
    first, second, third = loops["history_phases_v"]
    assert loops["plate_v"] > 1e-3
    shared = loops["plate_v"] * bias.cgg_in / (bias.coupling_f + bias.cgg_in)
    assert shared * abs(keep) / 2 < first < shared
    assert second == pytest.approx(first * (1 + keep), rel=1e-9)
    assert third == pytest.approx(first * (1 + keep + keep ** 2), rel=1e-9)
    assert loops["history_v"] == third


def test_releases_before_the_switches_close_fail(stage1, tables, pelgrom):
    late = preamp.Options(close_s=49e-9)
    with pytest.raises(preamp.PreampError, match="after a release"):
        preamp.chain([stage1], tables, pelgrom, "ss", 125.0, 3.0, options=late, stretch=1.4)


# INPUT GATES

def test_input_gate_fingers_in_parallel(tables):
    one = preamp.input_gate(tables, preamp.InputGate(5.0, 0.5, 1, 1), "tt", 27.0, 3.3)
    two = preamp.input_gate(tables, preamp.InputGate(5.0, 0.5, 2, 2), "tt", 27.0, 3.3)
    assert two.conductance == pytest.approx(2 * one.conductance, rel=1e-9)
    assert two.overdrive == pytest.approx(one.overdrive)


@pytest.mark.parametrize("fields", [(5.0, 0.5, 0, 1), (5.0, 0.5, 1, 1.5), (0.0, 0.5, 1, 1), (5.0, -1, 1, 1)])
def test_bad_input_gate_fails(fields):
    with pytest.raises(preamp.PreampError, match="input gate"):
        preamp.InputGate(*fields)


def test_switch_overdrive_against_threshold(stage1, tables):
    bias = preamp.bias(stage1, tables, "ss", -40.0, 3.0)
    threshold = tables.pfet["ss"].width(stage1.switch_w_um).value("vth", 0.5, bias.output_v, 0.05, 0.0, -40.0)
    assert bias.switch_overdrive == pytest.approx(bias.output_v - threshold)


# The worst overdrive crossing, against the switch's own threshold in ngspice with the switch closed.
def test_switch_overdrive_against_ngspice(sized, tables, tmp_path):
    values = run_handcalc(tmp_path / "sf", "sf", -40, 3.0, switches_on=True)
    measured = values["v_out"] - abs(values["vth_switch"])
    bias = preamp.bias(sized, tables, "sf", -40.0, 3.0)
    assert bias.switch_overdrive == pytest.approx(measured, abs=0.03)
    assert measured > preamp.MIN_OVERDRIVE_V


def test_unswept_width_fails(stage1, tables):
    narrow = preamp.Stage(**{**stage1.__dict__, "switch_w_um": 1.5})
    with pytest.raises(preamp.PreampError, match="auto-zero switch at tt.*W 1.5 um is not one of the table's widths"):
        preamp.bias(narrow, tables, "tt", 27.0, 3.3)


# INPUTS

def test_missing_sizes_fails(tmp_path):
    with pytest.raises(preamp.PreampError, match="not found"):
        preamp.stage_from_sizes(tmp_path / "none.toml")


def test_garbled_sizes_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[stage1\ntail_current_ua = ")
    with pytest.raises(preamp.PreampError, match="not valid TOML"):
        preamp.stage_from_sizes(path)


def test_bad_stage_size_fails():
    with pytest.raises(preamp.PreampError, match="input_w_um"):
        preamp.Stage(**{**later_stage(70).__dict__, "input_w_um": 0.0})


def test_missing_tables_fail(tmp_path):
    with pytest.raises(preamp.PreampError, match="make tables"):
        preamp.load_tables(tmp_path / "none")
    with pytest.raises(preamp.PreampError, match="not found.*make tables"):
        preamp.load_tables(tmp_path, corners=("tt",))


def test_garbled_table_fails(tmp_path):
    (tmp_path / "nfet_g5v0d10v5_tt.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(preamp.PreampError, match="garbled.*make tables"):
        preamp.load_tables(tmp_path, corners=("tt",))


def test_missing_pelgrom_fails(tmp_path):
    with pytest.raises(preamp.PreampError, match="not found"):
        preamp.load_pelgrom(tmp_path / "none.toml")


def test_garbled_pelgrom_fails(tmp_path):
    path = tmp_path / "pelgrom.toml"
    path.write_text("[nfet\na_vt_mv_um = 11.44")
    with pytest.raises(preamp.PreampError, match="not valid TOML"):
        preamp.load_pelgrom(path)


def test_pelgrom_without_coefficient_fails(tmp_path):
    path = tmp_path / "pelgrom.toml"
    path.write_text(PELGROM.read_text().replace("a_vt_mv_um = 16.72", "a_vt_mv_um = \"16.72\""))
    with pytest.raises(preamp.PreampError, match=r"\[pfet\] a_vt_mv_um"):
        preamp.load_pelgrom(path)


def test_pelgrom_reads_pair_coefficients(pelgrom):
    assert pelgrom == {"nfet": 11.44, "pfet": 16.72}


# EQUALISER AND WELL SWITCHES

def test_equaliser_and_well_switch_overdrive_against_threshold(stage1, tables):
    # body on the output, gate at vss, both read at the output level
    bias = preamp.bias(stage1, tables, "sf", -40.0, 3.0)
    for overdrive, w, l in ((bias.equaliser_overdrive, stage1.equaliser_w_um, stage1.equaliser_l_um),
                            (bias.well_switch_overdrive, stage1.well_switch_w_um, stage1.well_switch_l_um)):
        threshold = tables.pfet["sf"].width(w).value("vth", l, bias.output_v, 0.05, 0.0, -40.0)
        assert overdrive == pytest.approx(bias.output_v - threshold)
        assert overdrive > preamp.MIN_OVERDRIVE_V


def test_phase_gates_near_cox_w_l(nominal):
    # half the 4 by 0.5 um equaliser and two 2 by 0.5 um well switches a side, 2.98 fF/um2
    assert nominal["biases"][0].phase_cgg == pytest.approx((2.0 + 2 * 1.0) * 2.98e-15, rel=0.5)


# STORED ERROR AGAINST THE OVERLOAD BENCH
# stage1_overload of `signoff run signoff/azcomp.toml` on the extracted stage 1 of trial 343,
# ss, 125 C, 3.0 V, the worse sign
OVERLOAD_EXTRACTED_MV = 0.0252


@pytest.mark.xfail(strict=True, reason="the model counts only the plate that the input gate leaves off inn and "
                                       "no charge left on the coupled gates, so it reads nil against 0.025 mV")
def test_stored_error_against_the_overload_bench(sized, tables, pelgrom, stretches):
    figures = preamp.chain([sized], tables, pelgrom, "ss", 125.0, 3.0, stretch=stretches[("ss", 125.0, 3.0)])
    assert figures["history_error_mv"] == pytest.approx(OVERLOAD_EXTRACTED_MV, rel=0.5)
