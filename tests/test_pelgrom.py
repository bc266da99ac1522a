import math
import os
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from cavaz import cli, netlist, pelgrom, sizes

CASES = Path("tests/cases/pelgrom")
DESIGN = Path("design/azcomp.toml")
COMMITTED = Path("design/pelgrom.toml")
AREAS = [2.0, 8.0, 16.0, 40.0, 80.0, 160.0]
DRAWN = {"finger_w_um": 5.0, "l_um": 2.0, "fingers_per_unit": 2, "units_per_side": 2}


def synthetic_sigmas(coefficient, areas, samples, seed):
    generator = np.random.default_rng(seed)
    return [np.std(generator.normal(0, coefficient / math.sqrt(area), samples), ddof=1) for area in areas]


def ekv(gates, threshold, beta, slope=1.4, thermal=0.02585):
    return beta * np.log1p(np.exp((gates - threshold) / (2 * slope * thermal))) ** 2


def sweep():
    low, high = pelgrom.GATE_V
    count = round((high - low) / pelgrom.STEP_V) + 3
    return np.round(low - pelgrom.STEP_V + pelgrom.STEP_V * np.arange(count), 9)


# FIT
def test_fit_recovers_known_coefficients():
    for coefficient, seed in ((11.6, 1), (0.8, 2)):
        result = pelgrom.fit(AREAS, synthetic_sigmas(coefficient, AREAS, 200, seed), 200)
        assert result.low < coefficient < result.high
        assert result.coefficient == pytest.approx(coefficient, rel=0.05)
        assert result.law_p > 0.01


def test_law_p_matches_bartlett():
    generator = np.random.default_rng(3)
    groups = [generator.normal(0, 11.6 / math.sqrt(area), 200) * math.sqrt(area) for area in AREAS]
    variances = [np.var(group, ddof=1) for group in groups]
    assert pelgrom.bartlett_p(variances, 200) == pytest.approx(stats.bartlett(*groups).pvalue, rel=1e-9)


def test_law_p_flags_a_wrong_law():
    sigmas = [11.6 / area for area in AREAS]
    assert pelgrom.fit(AREAS, sigmas, 200).law_p < 1e-6


def test_fit_with_three_sizes_passes():
    pelgrom.fit(AREAS[:3], synthetic_sigmas(11.6, AREAS[:3], 200, 4), 200)


def test_fit_with_two_sizes_fails():
    with pytest.raises(pelgrom.PelgromError, match="at least 3 sizes"):
        pelgrom.fit(AREAS[:2], synthetic_sigmas(11.6, AREAS[:2], 200, 4), 200)


def test_fit_with_a_zero_sigma_fails():
    with pytest.raises(pelgrom.PelgromError, match="positive"):
        pelgrom.fit(AREAS[:3], [1.0, 0.0, 1.0], 200)


# WORST PICK
def test_worst_picks_the_larger_in_both_orders():
    assert pelgrom.worst({"schematic": 1.79, "extracted": 1.87}) == ("extracted", 1.87)
    assert pelgrom.worst({"schematic": 1.87, "extracted": 1.79}) == ("schematic", 1.87)
    assert pelgrom.worst({"extracted": 1.79, "schematic": 1.87}) == ("schematic", 1.87)
    assert pelgrom.worst({"extracted": 1.87, "schematic": 1.79}) == ("extracted", 1.87)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.worst({})
    with pytest.raises(pelgrom.PelgromError, match="finite"):
        pelgrom.worst({"schematic": 1.0, "extracted": float("nan")})


# EXTRACTION FROM CURRENTS
@pytest.mark.parametrize("dvth_mv, dbeta_pct", [(2.0, 0.1), (-2.0, -0.1), (10.0, 0.0), (0.0, 0.5)])
def test_extraction_recovers_known_offsets(dvth_mv, dbeta_pct):
    gates = sweep()
    side_a = ekv(gates, 0.75 + dvth_mv / 2e3, 1e-4 * (1 + dbeta_pct / 200))[None, :]
    side_b = ekv(gates, 0.75 - dvth_mv / 2e3, 1e-4 * (1 - dbeta_pct / 200))[None, :]
    dvth, dbeta = pelgrom.samples_from_currents(gates, side_a, side_b)
    assert dvth[0] == pytest.approx(dvth_mv, abs=0.002 * abs(dvth_mv) + 1e-6)
    assert dbeta[0] == pytest.approx(dbeta_pct, abs=0.001)


def test_negative_current_fails():
    gates = sweep()
    side = ekv(gates, 0.75, 1e-4)[None, :]
    bad = side.copy()
    bad[0, 5] = -1e-9
    with pytest.raises(pelgrom.PelgromError, match="non-positive"):
        pelgrom.samples_from_currents(gates, bad, side)


def test_falling_current_fails():
    gates = sweep()
    side = ekv(gates, 0.75, 1e-4)[None, :]
    bad = side.copy()
    bad[0, 5] = bad[0, 4]
    with pytest.raises(pelgrom.PelgromError, match="does not rise"):
        pelgrom.samples_from_currents(gates, side, bad)


def test_sweep_without_the_gate_point_fails():
    gates = sweep()[2:]
    side = ekv(gates, 0.75, 1e-4)[None, :]
    with pytest.raises(pelgrom.PelgromError, match="step either side"):
        pelgrom.samples_from_currents(gates, side, side)


# SAMPLE FILES
def test_sample_file_round_trip(tmp_path):
    path = tmp_path / "samples.csv"
    pelgrom.write_samples(path, [1.5, -2.25], [0.01, -0.02], "a test")
    dvth, dbeta = pelgrom.read_samples(path, 2)
    assert dvth.tolist() == [1.5, -2.25] and dbeta.tolist() == [0.01, -0.02]


def test_garbled_sample_file_fails():
    with pytest.raises(pelgrom.PelgromError, match="cannot parse"):
        pelgrom.read_samples(CASES / "samples_garbled.csv")


def test_short_sample_file_fails():
    with pytest.raises(pelgrom.PelgromError, match="holds 10 samples, not 11"):
        pelgrom.read_samples(CASES / "nfet0_first10.csv", 11)


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="not found"):
        pelgrom.read_samples(tmp_path / "samples.csv")


# PAIR NETLISTS
def test_nmos_pair_netlist_is_unchanged():
    assert netlist.pair("azcomp_pair", DRAWN) == (CASES / "nfet_pair_drawn.spice").read_text()


def test_pmos_pair_netlist():
    text = netlist.pair("p", DRAWN, kind="pfet", generator="cavaz pelgrom")
    assert ".subckt p da db ga gb s vdd\n" in text
    assert text.count("sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=2.0") == 8
    assert "nfet" not in text and "`cavaz pelgrom`" in text


def test_extracted_drawn_pair_passes():
    pelgrom.check_drawn(CASES / "extracted_drawn.spice", DRAWN)
    pelgrom.check_drawn(CASES / "nfet_pair_drawn.spice", DRAWN)


def test_extracted_pair_of_another_size_fails():
    with pytest.raises(pelgrom.PelgromError, match="neither a finger"):
        pelgrom.check_drawn(CASES / "extracted_stale.spice", DRAWN)


def test_extracted_pair_with_unparsed_line_fails():
    with pytest.raises(pelgrom.PelgromError, match="cannot parse"):
        pelgrom.check_drawn(CASES / "extracted_unparsed.spice", DRAWN)


def test_missing_extracted_pair_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="not found"):
        pelgrom.check_drawn(tmp_path / "azcomp_pair.spice", DRAWN)


# COMMAND LIMITS
def test_limits_at_and_just_past_the_edges():
    pelgrom.check_limits(pelgrom.MIN_SAMPLES, 1)
    pelgrom.check_limits(200, pelgrom.MAX_JOBS)
    for samples, jobs in ((pelgrom.MIN_SAMPLES - 1, 2), (200, pelgrom.MAX_JOBS + 1), (200, 0)):
        with pytest.raises(pelgrom.PelgromError):
            pelgrom.check_limits(samples, jobs)


def test_unknown_kit_fails(capsys):
    assert cli.main(["pelgrom", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# COMMITTED RESULT
def test_committed_file_loads():
    data = pelgrom.load(COMMITTED)
    assert data["generator"] == "cavaz pelgrom" and data["samples"] == 200
    for kind in pelgrom.KINDS:
        assert len(data[kind]["size"]) == len(sizes.load_pairs(DESIGN)[0])
        assert data[kind]["a_vt_low_mv_um"] < data[kind]["a_vt_mv_um"] < data[kind]["a_vt_high_mv_um"]


def test_missing_or_garbled_committed_file_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="not found"):
        pelgrom.load(tmp_path / "pelgrom.toml")
    path = tmp_path / "pelgrom.toml"
    path.write_text(COMMITTED.read_text().replace("a_vt_mv_um = ", "a_vt_mv_um = -", 1))
    with pytest.raises(pelgrom.PelgromError, match="a_vt_mv_um"):
        pelgrom.load(path)


# NGSPICE
def test_failed_ngspice_run_fails(tmp_path):
    deck = "broken deck\nX1 a b no_such_cell\n.dc V1 0 1 1\n.end\n"
    with pytest.raises(pelgrom.PelgromError, match="ngspice failed"):
        pelgrom.simulate(tmp_path / "run", deck, "")


def test_unreadable_raw_file_fails(tmp_path):
    path = tmp_path / "mc.raw"
    path.write_text("Title: nothing\n")
    with pytest.raises(pelgrom.PelgromError, match="cannot be read"):
        pelgrom.read_currents(path, 10, "nfet")


def test_ten_samples_of_the_smallest_nmos_pair(tmp_path):
    pairs, _ = sizes.load_pairs(DESIGN)
    table = pairs[0]
    run = pelgrom.Run("nfet0", "nfet", "azcomp_pair0", netlist.pair("azcomp_pair0", table), pelgrom.area(table),
                      pelgrom.SEED)
    kit = pelgrom.mismatch_kit("sky130")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit.library
    result = pelgrom.execute(run, tmp_path, 10, library, kit.section)

    committed = pelgrom.load(COMMITTED)["nfet"]["size"][0]["sigma_dvth_mv"]
    assert math.isfinite(result.sigma_dvth_mv)
    assert committed / 2 < result.sigma_dvth_mv < committed * 2

    # The first ten pairs draw the same numbers as the first ten of the committed run.
    dvth, _ = pelgrom.read_samples(tmp_path / "nfet0" / "samples.csv", 10)
    expected, _ = pelgrom.read_samples(CASES / "nfet0_first10.csv", 10)
    assert dvth == pytest.approx(expected, abs=1e-3)
