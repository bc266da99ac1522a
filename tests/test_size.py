import re
import tomllib
from pathlib import Path

import pytest

from cavaz import cli, preamp, size, sizes

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "azcomp.toml"
TABLES = ROOT / "design" / "gmid"
PELGROM = ROOT / "design" / "pelgrom.toml"
DELAYS = ROOT / "design" / "delays.toml"
LIMITS = ROOT / "signoff" / "azcomp.limits.toml"
FEASIBLE = ROOT / "tests" / "cases" / "size" / "start.toml"

# Short runs: the slowest crossings in the search and one hot crossing more in the whole check.
SLOW = (("ss", -40.0, 3.0), ("sf", -40.0, 3.0))
CHECK = SLOW + (("ff", 125.0, 3.3),)
HOT_MISS_GAIN_DB = 53.0


def run(tmp_path, name="out.toml", sizes=FEASIBLE, limits=LIMITS, tables=TABLES, pelgrom=PELGROM, trials=2,
        jobs=1, search=SLOW, final=CHECK, stretches=DELAYS, refine=4):
    out = tmp_path / name
    size.size(sizes, out, tables, pelgrom, limits, stretches, seed=3, trials=trials, jobs=jobs,
              search_crossings=search, final_crossings=final, report=lambda text: None, refine_evaluations=refine)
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
    assert text.startswith("# Written by `cavaz size` (optuna TPE, seed 3, 2 trials) from")
    data = tomllib.loads(text)
    assert (data["generator"], data["seed"], data["trials"]) == ("cavaz size", 3, 2)
    for name in size.STAGES:
        preamp.stage_from_sizes(first, name)
    assert sizes.load_inputs(first) == sizes.load_inputs(FEASIBLE)
    assert data["mismatch"] == tomllib.loads(DESIGN.read_text())["mismatch"]
    assert size.mismatch_block(text) == size.mismatch_block(DESIGN.read_text())
    assert not list(tmp_path.glob("*.partial"))


def test_mismatch_block_keeps_comments_and_stops_at_next_table():
    text = "[stage1]\na = 1\n\n# pairs\n[mismatch]\nb = [1, 2]\n\n[other]\nc = 3\n"
    assert size.mismatch_block(text) == "# pairs\n[mismatch]\nb = [1, 2]\n"


# CONSTRAINTS

def worst_at(targets, stage_db=(), **changes):
    values = {"gain_db": targets.gain_db, "settled": targets.settled, "vn_uvrms": targets.vn_uvrms,
              "offset_sigma_mv": targets.offset_3sigma_mv / 3, "current_ua": targets.current_ua,
              "tail_headroom_v": targets.headroom_v, "tail_error": targets.tail_error,
              "history_error_mv": targets.stored_mv,
              "powerup_error_mv": targets.stored_mv, "switch_overdrive_v": targets.overdrive_v,
              "input_switch_overdrive_v": targets.overdrive_v, "equaliser_overdrive_v": targets.overdrive_v,
              "well_switch_overdrive_v": targets.overdrive_v, **changes}
    worst = {name: preamp.Worst(value, "tt", 27.0, 3.3, 0.0) for name, value in values.items()}
    worst["stage_db"] = [preamp.Worst(value, "tt", 27.0, 3.3, 0.0) for value in stage_db or targets.stage_gain_db]
    return worst


def test_targets_carry_the_margins(targets):
    assert targets.gain_db == 55.0
    assert targets.vn_uvrms == pytest.approx(160.0)
    assert targets.current_ua == pytest.approx(90.0)
    assert targets.area_um2 == pytest.approx(16000.0)
    assert 3 * targets.offset_3sigma_mv / 3 == pytest.approx(1.5)
    assert targets.overdrive_v == pytest.approx(0.32)
    assert targets.stored_mv == pytest.approx(0.05)


def test_design_at_every_target_is_accepted(targets):
    found = size.violations(worst_at(targets), targets.area_um2, targets)
    assert all(value <= 0 for value in found.values())


STEPS = {"gain_db": -1e-3, "settled": -1e-4, "vn_uvrms": 1e-3, "offset_sigma_mv": 1e-5, "current_ua": 1e-3,
         "tail_headroom_v": -1e-4, "tail_error": 1e-5, "history_error_mv": 1e-6, "powerup_error_mv": 1e-6, "switch_overdrive_v": -1e-4,
         "input_switch_overdrive_v": -1e-4, "equaliser_overdrive_v": -1e-4, "well_switch_overdrive_v": -1e-4}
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
            "tail_headroom_v": 0.2, "tail_error": 0.01, "autozero_tau_s": 15e-9, "switch_overdrive_v": 0.4,
            "input_switch_overdrive_v": 0.4, "equaliser_overdrive_v": 0.4, "well_switch_overdrive_v": 0.4,
            "history_error_mv": 1e-4, "powerup_error_mv": 1e-3,
            "keep": [0.1, 0.05, 0.05], "stage_db": [22.0, 19.0, 19.0], **changes}


@pytest.mark.parametrize("name, low, high, pick", [("gain_db", 56.0, 58.0, "least"), ("vn_uvrms", 120.0, 150.0, "greatest"),
                                                   ("switch_overdrive_v", 0.33, 0.36, "least"),
                                                   ("input_switch_overdrive_v", 0.33, 0.36, "least"),
                                                   ("equaliser_overdrive_v", 0.33, 0.36, "least"),
                                                   ("well_switch_overdrive_v", 0.33, 0.36, "least"),
                                                   ("history_error_mv", 1e-4, 2e-4, "greatest"),
                                                   ("tail_error", 0.01, 0.02, "greatest"),
                                                   ("powerup_error_mv", 1e-3, 2e-3, "greatest")])
def test_worst_pick_both_orders(name, low, high, pick):
    first, second = ("sf", -40.0, 3.0, -0.05), ("ss", -40.0, 3.0, 0.05)
    expected = (first, low) if pick == "least" else (second, high)
    for results in ({first: figures(**{name: low}), second: figures(**{name: high})},
                    {second: figures(**{name: high}), first: figures(**{name: low})}):
        found = size.worst_of(results)[name]
        assert ((found.corner, found.temp, found.vdd, found.bleed_error), found.value) == expected


def test_overdrive_is_judged_at_every_crossing():
    for order in ((0.35, 0.1), (0.1, 0.35)):
        results = {("sf", -40.0, 3.0, 0.0): figures(switch_overdrive_v=order[0]),
                   ("ff", 125.0, 3.6, 0.0): figures(switch_overdrive_v=order[1])}
        assert size.worst_of(results)["switch_overdrive_v"].value == 0.1


def test_keep_is_the_greatest_of_each_loop_in_size():
    for first, second in (([0.1, -0.3, 0.0], [0.2, 0.1, 0.01]), ([0.2, 0.1, 0.01], [0.1, -0.3, 0.0])):
        results = {("ss", 125.0, 3.0, 0.0): figures(keep=first), ("tt", 27.0, 3.3, 0.0): figures(keep=second)}
        assert [found.value for found in size.worst_of(results)["keep"]] == [0.2, 0.3, 0.01]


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


def test_missing_and_garbled_delays_fail(tmp_path):
    with pytest.raises(size.SizeError, match="cannot read delays.*not found"):
        run(tmp_path, stretches=tmp_path / "none.toml")
    path = tmp_path / "delays.toml"
    path.write_text(DELAYS.read_text()[:300])
    with pytest.raises(size.SizeError, match="cannot read delays"):
        run(tmp_path, stretches=path)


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
    # 5 uA ibias, 5 uA turn, 3 uA latch, and four tail units in stage 1 and two in each later stage
    with pytest.raises(size.SizeError, match="current target 18 uA is below the 33 uA"):
        run(tmp_path, limits=limits)
    assert not (tmp_path / "out.toml").exists()


def test_current_too_low_for_the_gain_fails(tmp_path):
    limits = limits_with(tmp_path, "max = 100\n", "max = 45\n")
    with pytest.raises(size.SizeError, match="no design met every constraint in 3 trials.*current_ua"):
        run(tmp_path, limits=limits, trials=3)
    assert not (tmp_path / "out.toml").exists()


def test_no_operating_point_at_a_final_crossing_fails(tmp_path):
    # At 1.0 V the input pair finds no tail node, and the search never sees that crossing.
    with pytest.raises(size.SizeError, match=r"(trial \d+|the start design) has no operating point at "
                                             r"\('tt', 27.0, 1.0, "):
        run(tmp_path, final=CHECK + (("tt", 27.0, 1.0),))
    assert not (tmp_path / "out.toml").exists()


def test_miss_outside_the_search_crossings_fails(tmp_path):
    # The start design holds its gain at the cold crossings searched and loses it hot.
    limits = limits_with(tmp_path, "min = 50\n", f"min = {HOT_MISS_GAIN_DB}\n")
    with pytest.raises(size.SizeError, match="misses at the full 3 crossings .*gain_db"):
        run(tmp_path, limits=limits, trials=1)
    assert not (tmp_path / "out.toml").exists()


# FROM GM/ID TO DRAWN SIZES

@pytest.fixture(scope="module")
def tables():
    return preamp.load_tables(TABLES)


def test_pair_rounds_to_the_nearest_width_and_fewest_fingers():
    assert size.round_pair(40.0) == (5.0, 2, 4)
    assert size.round_pair(10.0) == (5.0, 1, 2)
    assert size.round_pair(1.0) == (1.0, 1, 2)


@pytest.mark.parametrize("target, expected", [(1.41, 1.0), (1.42, 2.0), (4.47, 4.0), (4.48, 5.0), (0.3, 1.0),
                                              (9.0, 5.0)])
def test_single_device_takes_the_nearest_width_either_side(target, expected):
    # 1.414 and 4.472 um are the geometric means of their neighbours
    assert size.round_single(target) == expected


@pytest.mark.parametrize("capacitance, units, side", [(2000.0, (2, 1), 22.2), (300.0, (1, 1), 12.0),
                                                      (4000.0, (2, 2), 22.2), (9000.0, (3, 2), 27.2)])
def test_cap_array_against_hand_calculation(capacitance, units, side):
    found = size.cap_array(capacitance)
    assert (found["units_x"], found["units_y"]) == units
    assert found["unit_w_um"] == pytest.approx(side, abs=0.2)
    area, perimeter = preamp.MIM["typical"]
    built = found["units_x"] * found["units_y"] * (area * side ** 2 + perimeter * 4 * side) * 1e15
    assert built == pytest.approx(capacitance, rel=0.03)


def test_cap_array_past_the_largest_fails():
    with pytest.raises(size.Unreachable, match="more than"):
        size.cap_array(40000.0)


def test_unreachable_gm_id_fails(tables):
    with pytest.raises(size.Unreachable, match="input gm/ID 40"):
        size.density(tables, "input", 40.0, 1.0)


CHOICE = {"tail.fingers": 10, "bleed_fraction": 0.8, "switch.w_um": 1.0, "coupling.c_ff": 2000.0,
          "input.gm_id": 18.0, "input.l_um": 1.0, "diode.gm_id": 8.0, "diode.l_um": 2.0}
UNITS = {"bias.nmos.finger_w_um": 1.0, "bias.nmos.l_um": 2.0, "bias.pmos.finger_w_um": 2.0, "bias.pmos.l_um": 4.0,
         "bias.pmos.diode_fingers": 3}


def test_drawn_stage_holds_its_gm_id(tables, tmp_path):
    bias = size.bias_table(UNITS)
    table = size.drawn_stage(tables, CHOICE, bias)
    path = tmp_path / "stage.toml"
    path.write_text(size.bias_text(bias) + "\n" + size.stage_text("stage1", {**table, "load_ff": 70.0}))
    assert sizes.load(path, "stage1").values["input"] == table["input"]
    assert sizes.load_bias(path) == bias

    # 10 units of 2.5 uA; 0.8 of 12.5 uA is 6 units of 5/3 uA, rounded from 6.0
    assert table["tail_current_ua"] == 25.0
    assert table["tail"] == {"finger_w_um": 1.0, "l_um": 2.0, "fingers": 10}
    assert table["bleeder"] == {"w_um": 2.0, "l_um": 4.0, "fingers": 6}
    assert table["bleed_fraction"] == pytest.approx(0.8, abs=1e-6)

    # read back at the drawn width: the pair's current density gives gm/ID near the choice
    width = table["input"]["finger_w_um"]
    total = width * table["input"]["fingers_per_unit"] * table["input"]["units_per_side"]
    density = 12e-6 / total
    curve = tables.nfet["tt"].width(width)
    vgs = size.preamp.solve(lambda v: curve.value("id_w", 1.0, v, 1.0, 0.75, 27.0) - density, 0.1, 3.0, "pair")
    assert curve.value("gm_id", 1.0, vgs, 1.0, 0.75, 27.0) == pytest.approx(18.0, rel=0.1)


# THE COMMITTED DESIGN

@pytest.fixture(scope="module")
def committed(tables):
    pelgrom = preamp.load_pelgrom(PELGROM)
    stretches = size.delays.load(DELAYS)
    start = size.read_start(DESIGN)
    evaluator = size.Evaluator(tables, pelgrom, stretches, jobs=2)
    try:
        loaded, results = evaluator.run(*start[:2], size.ALL_CROSSINGS)
    finally:
        evaluator.close()
    return start, loaded, results


def test_bleed_fraction_rounds_to_whole_units_either_side(tables):
    # a 12.5 uA half tail over 5/3 uA units: 0.72 rounds to 5.4 units, 0.74 to 5.55
    bias = size.bias_table(UNITS)
    assert size.drawn_stage(tables, {**CHOICE, "bleed_fraction": 0.72}, bias)["bleeder"]["fingers"] == 5
    assert size.drawn_stage(tables, {**CHOICE, "bleed_fraction": 0.74}, bias)["bleeder"]["fingers"] == 6


def test_bleed_outside_the_range_after_rounding_is_unreachable(tables):
    # 0.9 of 12.5 uA is 6.75 units, which rounds to 7 and bleeds 0.933
    with pytest.raises(size.Unreachable, match="bleed 0.933"):
        size.drawn_stage(tables, {**CHOICE, "bleed_fraction": 0.9}, size.bias_table(UNITS))


def test_committed_design_comes_from_the_optimiser():
    data = tomllib.loads(DESIGN.read_text())
    assert (data["generator"], data["seed"], data["trials"]) == ("cavaz size", size.SEED, size.TRIALS)
    assert DESIGN.read_text().startswith("# Written by `cavaz size` (optuna TPE, seed 1, 400 trials) from\n")


def test_committed_design_holds_every_target(committed, targets):
    start, loaded, results = committed
    assert [table["load_ff"] for table in loaded] == [sizes.load(DESIGN, name)["load_ff"] for name in size.STAGES]
    worst = size.worst_of(results)
    area = size.design_area(loaded, start[1])
    assert all(value <= 0 for value in size.violations(worst, area, targets).values())
    preamp.check_limits(worst)

    # the header states the model's worst figures
    text = DESIGN.read_text()
    for label, value, *_ in size.figure_rows(worst, targets):
        assert re.search(rf"^#   {re.escape(label)} +{re.escape(value)} ", text, re.M), label


# REFINEMENT

@pytest.fixture(scope="module")
def best_trial(tables, targets):
    pelgrom = preamp.load_pelgrom(PELGROM)
    evaluator = size.Evaluator(tables, pelgrom, size.delays.load(DELAYS), jobs=1)
    start = size.read_start(FEASIBLE)
    params = size.start_trial(tables, *start)
    drawn, inputs, bias = size.drawn_design(tables, params)
    assert bias == start[2]
    loaded, constraints, value = size.judge(evaluator, targets, drawn, inputs, SLOW)
    assert all(number <= 0 for number in constraints.values())
    yield evaluator, size.Found(0, loaded, inputs, bias, value, params)
    evaluator.close()


def test_refinement_never_worsens_and_repeats(best_trial, targets):
    evaluator, found = best_trial
    first = size.refine(evaluator, targets, found, SLOW, evaluations=6)
    second = size.refine(evaluator, targets, found, SLOW, evaluations=6)
    assert first.value <= found.value
    assert (first.value, first.refined, first.params) == (second.value, second.refined, second.params)
    if first is not found:
        assert first.refined > 0 and first.label == "trial 0 as refined"
        assert first.inputs == found.inputs


def test_refinement_from_an_infeasible_trial_takes_any_feasible_point(best_trial, targets):
    # a trial made to look cheaper than any point keeps itself, unless it is taken as infeasible
    evaluator, found = best_trial
    cheap = size.replace(found, value=-1.0)
    assert size.refine(evaluator, targets, cheap, SLOW, evaluations=3) is cheap
    taken = size.refine(evaluator, targets, cheap, SLOW, evaluations=3, feasible=False)
    assert taken is not cheap and taken.refined == 1


def test_refinement_without_evaluations_or_parameters_keeps_the_trial(best_trial, targets):
    evaluator, found = best_trial
    assert size.refine(evaluator, targets, found, SLOW, evaluations=0) is found
    start = size.Found(-1, found.tables, found.inputs, found.bias, found.value)
    assert size.refine(evaluator, targets, start, SLOW) is start


def test_keep_rows_take_the_larger_of_both_bleed_errors():
    for low, high in ((-0.05, 0.05), (0.05, -0.05)):
        results = {("ss", 125.0, 3.0, low): figures(keep=[0.1, -0.3, 0.02]),
                   ("ss", 125.0, 3.0, high): figures(keep=[0.2, 0.1, 0.01]),
                   ("tt", 27.0, 3.3, 0.05): figures(keep=[0.05, 0.04, 0.03])}
        assert size.keep_rows(results) == ["ss 125 C 3 V: 0.200 0.300 0.020", "tt 27 C 3.3 V: 0.050 0.040 0.030"]


# STAGE GAIN ROWS

@pytest.fixture(scope="module")
def staged(targets):
    return size.load_stage_gains(targets, ROOT / "signoff" / "azcomp.toml")


def test_stage_rows_carry_the_margin(staged):
    assert staged.stage_gain_db == pytest.approx((19.6, 18.45, 18.45))


@pytest.mark.parametrize("index", [0, 1, 2])
def test_stage_gain_just_inside_passes_and_just_past_fails(staged, index):
    gains = list(staged.stage_gain_db)
    inside = size.violations(worst_at(staged, gains), staged.area_um2, staged)
    assert all(value <= 0 for value in inside.values())
    gains[index] -= 1e-3
    past = size.violations(worst_at(staged, gains), staged.area_um2, staged)
    assert [key for key, value in past.items() if value > 0] == ["stage_gain_db"]


def test_stage_gain_worst_is_the_least_of_each_stage_in_both_orders():
    for first, second in (([22.0, 18.0, 19.0], [21.0, 19.0, 18.5]), ([21.0, 19.0, 18.5], [22.0, 18.0, 19.0])):
        results = {("ff", 125.0, 3.0, -0.05): figures(stage_db=first), ("tt", 27.0, 3.3, 0.0): figures(stage_db=second)}
        assert [found.value for found in size.worst_of(results)["stage_db"]] == [21.0, 18.0, 18.5]


def test_missing_or_garbled_stage_row_fails(tmp_path, targets):
    with pytest.raises(size.SizeError, match="not found"):
        size.load_stage_gains(targets, tmp_path / "none.toml")
    path = tmp_path / "rows.toml"
    path.write_text((ROOT / "signoff" / "azcomp.toml").read_text().replace('name = "stage2_gain"', 'name = "stage2"'))
    with pytest.raises(size.SizeError, match="stage2_gain"):
        size.load_stage_gains(targets, path)
    path.write_text("[[spec]\nname = 1")
    with pytest.raises(size.SizeError, match="not valid TOML"):
        size.load_stage_gains(targets, path)
