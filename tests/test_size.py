import tomllib
from pathlib import Path

import pytest

from cavaz import cli, preamp, size

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "azcomp.toml"
TABLES = ROOT / "design" / "gmid"
PELGROM = ROOT / "design" / "pelgrom.toml"
LIMITS = ROOT / "signoff" / "azcomp.limits.toml"
FEASIBLE = ROOT / "tests" / "cases" / "size" / "start.toml"

# Short runs: the slowest crossings in the search and one hot crossing more in the whole check.
SLOW = (("ss", -40.0, 3.0), ("sf", -40.0, 3.0))
CHECK = SLOW + (("ff", 125.0, 3.3),)
HOT_MISS_GAIN_DB = 53.0


def run(tmp_path, name="out.toml", sizes=FEASIBLE, limits=LIMITS, tables=TABLES, pelgrom=PELGROM, trials=2,
        jobs=1, search=SLOW, final=CHECK):
    out = tmp_path / name
    size.size(sizes, out, tables, pelgrom, limits, seed=3, trials=trials, jobs=jobs, search_crossings=search,
              final_crossings=final, report=lambda text: None)
    return out


def limits_with(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def targets():
    return size.load_targets(LIMITS)


# DETERMINISM AND OUTPUT

def test_same_seed_gives_the_same_file(tmp_path):
    first = run(tmp_path, "first.toml")
    second = run(tmp_path, "second.toml", jobs=2)
    assert first.read_bytes() == second.read_bytes()
    text = first.read_text()
    assert text.startswith("# Written by `cavaz size` (optuna TPE, seed 3, 2 trials")
    data = tomllib.loads(text)
    assert (data["generator"], data["seed"], data["trials"]) == ("cavaz size", 3, 2)
    for name in size.STAGES:
        preamp.stage_from_sizes(first, name)
    assert data["mismatch"] == tomllib.loads(DESIGN.read_text())["mismatch"]
    assert size.mismatch_block(text) == size.mismatch_block(DESIGN.read_text())
    assert not list(tmp_path.glob("*.partial"))


def test_mismatch_block_keeps_comments_and_stops_at_next_table():
    text = "[stage1]\na = 1\n\n# pairs\n[mismatch]\nb = [1, 2]\n\n[other]\nc = 3\n"
    assert size.mismatch_block(text) == "# pairs\n[mismatch]\nb = [1, 2]\n"


# CONSTRAINTS

def worst_at(targets, **changes):
    values = {"gain_db": targets.gain_db, "settled": targets.settled, "vn_uvrms": targets.vn_uvrms,
              "offset_sigma_mv": targets.offset_3sigma_mv / 3, "current_ua": targets.current_ua,
              "tail_headroom_v": targets.headroom_v, "autozero_tau_s": targets.autozero_tau_s,
              "switch_overdrive_v": targets.overdrive_v, **changes}
    return {name: preamp.Worst(value, "tt", 27.0, 3.3, 0.0) for name, value in values.items()}


def test_targets_carry_the_margins(targets):
    assert targets.gain_db == 55.0
    assert targets.vn_uvrms == pytest.approx(160.0)
    assert targets.current_ua == pytest.approx(90.0)
    assert targets.area_um2 == pytest.approx(16000.0)
    assert 3 * targets.offset_3sigma_mv / 3 == pytest.approx(1.5)
    assert targets.overdrive_v == pytest.approx(0.32)
    assert targets.autozero_tau_s == pytest.approx(47e-9 / 5 / 1.15)


def test_design_at_every_target_is_accepted(targets):
    found = size.violations(worst_at(targets), targets.area_um2, targets)
    assert all(value <= 0 for value in found.values())


STEPS = {"gain_db": -1e-3, "settled": -1e-4, "vn_uvrms": 1e-3, "offset_sigma_mv": 1e-5, "current_ua": 1e-3,
         "tail_headroom_v": -1e-4, "autozero_tau_s": 1e-13, "switch_overdrive_v": -1e-4}
NAMES = {"offset_sigma_mv": "offset_3sigma_mv"}


@pytest.mark.parametrize("name", STEPS)
def test_just_inside_passes_and_just_past_fails(targets, name):
    base = worst_at(targets)[name].value
    inside = size.violations(worst_at(targets, **{name: base - STEPS[name]}), targets.area_um2, targets)
    past = size.violations(worst_at(targets, **{name: base + STEPS[name]}), targets.area_um2, targets)
    assert all(value <= 0 for value in inside.values())
    assert past[NAMES.get(name, name)] > 0
    assert [key for key, value in past.items() if value > 0] == [NAMES.get(name, name)]


def test_area_just_past_fails(targets):
    assert size.violations(worst_at(targets), targets.area_um2 - 1, targets)["area_um2"] < 0
    assert size.violations(worst_at(targets), targets.area_um2 + 1, targets)["area_um2"] > 0


# WORST PICK

def figures(**changes):
    return {"gain_db": 60.0, "settled": 0.9, "vn_uvrms": 100.0, "offset_sigma_mv": 0.2, "current_ua": 60.0,
            "tail_headroom_v": 0.2, "autozero_tau_s": 5e-9, "switch_overdrive_v": 0.4, **changes}


@pytest.mark.parametrize("name, low, high, pick", [("gain_db", 56.0, 58.0, "least"), ("vn_uvrms", 120.0, 150.0, "greatest"),
                                                   ("switch_overdrive_v", 0.33, 0.36, "least")])
def test_worst_pick_both_orders(name, low, high, pick):
    first, second = ("sf", -40.0, 3.0, -0.05), ("ss", -40.0, 3.0, 0.05)
    expected = (first, low) if pick == "least" else (second, high)
    for results in ({first: figures(**{name: low}), second: figures(**{name: high})},
                    {second: figures(**{name: high}), first: figures(**{name: low})}):
        found = size.worst_of(results)[name]
        assert ((found.corner, found.temp, found.vdd, found.bleed_error), found.value) == expected


def test_overdrive_is_judged_at_the_slowest_crossing_only():
    results = {("sf", -40.0, 3.0, 0.0): figures(switch_overdrive_v=0.35),
               ("ff", 125.0, 3.6, 0.0): figures(switch_overdrive_v=0.1)}
    assert size.worst_of(results)["switch_overdrive_v"].value == 0.35


def test_missing_slowest_crossing_fails():
    with pytest.raises(size.SizeError, match="slowest crossing"):
        size.worst_of({("tt", 27.0, 3.3, 0.0): figures()})


def test_crossing_without_operating_point_fails():
    with pytest.raises(size.SizeError, match="no operating point"):
        size.worst_of({("sf", -40.0, 3.0, 0.0): figures(), ("ss", 125.0, 3.0, 0.0): "diode is off"})


# INPUTS

def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(size.SizeError, match="not found"):
        run(tmp_path, sizes=tmp_path / "none.toml")
    assert not (tmp_path / "out.toml").exists()


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(FEASIBLE.read_text()[:400])
    with pytest.raises(size.SizeError, match="not valid TOML|must be a positive number|has no"):
        run(tmp_path, sizes=path)
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("table, message", [("[mismatch", r"no \[mismatch\] table"),
                                            ("[stage1", r"no \[stage1\] table")])
def test_missing_table_fails(tmp_path, table, message):
    path = tmp_path / "sizes.toml"
    path.write_text(DESIGN.read_text().replace(table, "[renamed"))
    with pytest.raises(size.SizeError, match=message):
        run(tmp_path, sizes=path)


def test_garbled_later_stage_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    text = FEASIBLE.read_text()
    start = text.index("[stage2]\ntail_current_ua = ")
    path.write_text(text[:start] + text[start:].replace("tail_current_ua = ", "tail_current_ua = -", 1))
    with pytest.raises(size.SizeError, match=r"\[stage2\] tail_current_ua"):
        run(tmp_path, sizes=path)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(preamp.PreampError, match="make tables"):
        run(tmp_path, tables=tmp_path / "none")


def test_missing_and_garbled_pelgrom_fail(tmp_path):
    with pytest.raises(preamp.PreampError, match="not found"):
        run(tmp_path, pelgrom=tmp_path / "none.toml")
    path = tmp_path / "pelgrom.toml"
    path.write_text("[nfet\na_vt_mv_um = 11.44")
    with pytest.raises(preamp.PreampError, match="not valid TOML"):
        run(tmp_path, pelgrom=path)


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(size.SizeError, match="not found"):
        size.load_targets(tmp_path / "none.toml")
    with pytest.raises(size.SizeError, match="not valid TOML"):
        size.load_targets(limits_with(tmp_path, 'name = "noise"', 'name = "noise'))
    with pytest.raises(size.SizeError, match="one .* row named noise"):
        size.load_targets(limits_with(tmp_path, 'name = "noise"', 'name = "noises"'))
    with pytest.raises(size.SizeError, match="row dc_gain has no numeric min"):
        size.load_targets(limits_with(tmp_path, "min = 50\n", 'min = "50"\n'))


def test_command_line_reports_the_error(tmp_path, capsys):
    assert cli.main(["size", "--sizes", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out.toml")]) == 1
    assert "cavaz size: error: cannot read sizes" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


# INFEASIBLE SETTINGS

def test_current_below_the_fixed_parts_fails(tmp_path):
    limits = limits_with(tmp_path, "max = 100\n", "max = 20\n")
    with pytest.raises(size.SizeError, match="current target 18 uA is below the 22 uA"):
        run(tmp_path, limits=limits)
    assert not (tmp_path / "out.toml").exists()


def test_current_too_low_for_the_gain_fails(tmp_path):
    limits = limits_with(tmp_path, "max = 100\n", "max = 45\n")
    with pytest.raises(size.SizeError, match="no design met every constraint in 3 trials.*current_ua"):
        run(tmp_path, limits=limits, trials=3)
    assert not (tmp_path / "out.toml").exists()


def test_no_operating_point_at_a_final_crossing_fails(tmp_path):
    # At 1.0 V the input pair finds no tail node, and the search never sees that crossing.
    with pytest.raises(size.SizeError, match=r"trial \d+ has no operating point at \('tt', 27.0, 1.0, "):
        run(tmp_path, final=CHECK + (("tt", 27.0, 1.0),))
    assert not (tmp_path / "out.toml").exists()


def test_miss_outside_the_search_crossings_fails(tmp_path):
    # The start design holds its gain at the cold crossings searched and loses it hot.
    limits = limits_with(tmp_path, "min = 50\n", f"min = {HOT_MISS_GAIN_DB}\n")
    with pytest.raises(size.SizeError, match="misses at the full 3 crossings .*gain_db"):
        run(tmp_path, limits=limits, trials=1)
    assert not (tmp_path / "out.toml").exists()
