import re
import tomllib
from pathlib import Path

import pytest

from cavaz import netlist, sizes

DESIGN = Path("tests/cases/preamp/stage1_first.toml")     # edited copies stay valid as the design moves
SIZED = Path("design/azcomp.toml")


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def design_with(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new, 1))


# LOADER
def test_design_file_loads():
    stage = sizes.load(DESIGN)
    assert stage["input"]["units_per_side"] == 4


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="not found"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="not valid TOML"):
        sizes.load(write(tmp_path, "[stage1\ntail_current_ua = "))


def test_missing_key_fails(tmp_path):
    path = design_with(tmp_path, "bleed_fraction = 0.8\n", "")
    with pytest.raises(sizes.SizesError, match="bleed_fraction"):
        sizes.load(path)


def test_length_at_kit_minimum_passes(tmp_path):
    sizes.load(design_with(tmp_path, "l_um = 0.5", "l_um = 0.5"))


def test_length_just_below_kit_minimum_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="below the kit"):
        sizes.load(design_with(tmp_path, "l_um = 0.5", "l_um = 0.495"))


@pytest.mark.parametrize("width", [1.0, 2.0, 3.0, 4.0, 5.0])
def test_table_width_passes(tmp_path, width):
    assert sizes.load(design_with(tmp_path, "finger_w_um = 5.0", f"finger_w_um = {width}"))["input"]["finger_w_um"] == width


@pytest.mark.parametrize("group, old, width", [("input", "finger_w_um = 5.0", 5.5), ("switch", "w_um = 1.0", 0.42),
                                               ("diode", "w_um = 2.0", 2.01), ("tail", "finger_w_um = 4.0", 10.0)])
def test_width_off_the_tables_fails(tmp_path, group, old, width):
    with pytest.raises(sizes.SizesError, match=rf"\[stage1.{group}\] .*{width:g} is not one of the device tables' widths"):
        sizes.load(design_with(tmp_path, old, old.replace(old.split(" = ")[1], str(width))))


def test_mim_side_just_past_limit_fails(tmp_path):
    sizes.load(design_with(tmp_path, "unit_w_um = 15.6", "unit_w_um = 30.0"))
    with pytest.raises(sizes.SizesError, match="unit_w_um"):
        sizes.load(design_with(tmp_path, "unit_w_um = 15.6", "unit_w_um = 30.005"))


def test_odd_unit_count_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="even"):
        sizes.load(design_with(tmp_path, "units_per_side = 4", "units_per_side = 3"))


# NETLIST
def test_netlist_devices_follow_sizes():
    text = netlist.stage(DESIGN, "stage1")
    assert len(re.findall(r"^XMA\d+ outn gp tail vss ", text, re.M)) == 8
    assert len(re.findall(r"^XMB\d+ outp gn tail vss ", text, re.M)) == 8
    assert len(re.findall(r"^XC1P\d+ gp inp sky130_fd_pr__cap_mim_m3_1", text, re.M)) == 4
    assert "m=" not in text.lower()


def test_sized_design_loads():
    assert [sizes.load(SIZED, name)["input"]["l_um"] > 0 for name in ("stage1", "stage2", "stage3")] == [True] * 3
    assert sizes.load_inputs(SIZED)["n_fingers"] >= 1


@pytest.mark.parametrize("deck, name", [
    ("benches/stage1_ac.sp", "stage1"), ("benches/stage1_overload.sp", "stage1"), ("doc/stage1_handcalc.sp", "stage1"),
    ("doc/stage1_sampled_noise.sp", "stage1"), ("doc/stage1_autozero_step.sp", "stage1"),
    ("benches/stage2_ac.sp", "stage2"), ("benches/stage3_ac.sp", "stage3"),
])
def test_bench_bias_copies_stage_devices(deck, name):
    stage = tomllib.loads(SIZED.read_text())[name]
    bench = Path(deck).read_text()
    assert re.findall(r"^Xdut .* (\S+)$", bench, re.M) == [f"azcomp_{name}"]
    tail = re.findall(r"^XNB\d+ vbn vbn vss vss \S+ W=([\d.]+) L=([\d.]+)", bench, re.M)
    assert len(tail) == stage["tail"]["fingers"]
    assert all(float(w) == stage["tail"]["finger_w_um"] and float(l) == stage["tail"]["l_um"] for w, l in tail)
    bleeder = re.search(r"^XPB vbp vbp vdd vdd \S+ W=([\d.]+) L=([\d.]+)", bench, re.M)
    assert (float(bleeder[1]), float(bleeder[2])) == (stage["bleeder"]["w_um"], stage["bleeder"]["l_um"])
    current = re.search(r"^Ibp vbp vss ([\d.]+)u", bench, re.M)
    half_tail = stage["tail_current_ua"] / 2
    assert float(current[1]) == pytest.approx(stage["bleed_fraction"] * half_tail)
    assert float(re.search(r"^Ibn vdd vbn ([\d.]+)u", bench, re.M)[1]) == stage["tail_current_ua"]
    loads = re.findall(r"^Cld[pn] out[pn] vss ([\d.]+)f", bench, re.M)
    assert [float(load) for load in loads] == [stage["load_ff"]] * 2
    fingers = stage["input"]["fingers_per_unit"] * stage["input"]["units_per_side"]
    assert all(int(count) == fingers for count in re.findall(r"^let \w+ = (\d+) \* @m\.xdut\.xma0", bench, re.M))


# MISMATCH PAIRS
def test_pairs_load():
    pairs, drawn = sizes.load_pairs(DESIGN)
    assert len(pairs) >= 5 and 0 <= drawn < len(pairs)


def test_four_pair_sizes_fail(tmp_path):
    path = design_with(tmp_path, "finger_w_um = [1.0, 2.0, 4.0, 5.0, 10.0, 10.0]\nl_um = [0.5, 1.0, 1.0, 2.0, 2.0, 4.0]",
                       "finger_w_um = [1.0, 2.0, 4.0, 5.0]\nl_um = [0.5, 1.0, 1.0, 2.0]")
    with pytest.raises(sizes.SizesError, match="at least 5"):
        sizes.load_pairs(path)


def test_drawn_index_just_past_the_list_fails(tmp_path):
    sizes.load_pairs(design_with(tmp_path, "drawn = 3", "drawn = 5"))
    with pytest.raises(sizes.SizesError, match="drawn"):
        sizes.load_pairs(design_with(tmp_path, "drawn = 3", "drawn = 6"))


def test_pair_netlist_follows_sizes():
    pairs, _ = sizes.load_pairs(DESIGN)
    text = netlist.pair("azcomp_pair0", pairs[0])
    fingers = pairs[0]["fingers_per_unit"] * pairs[0]["units_per_side"]
    assert len(re.findall(r"^XMA\d+ da ga s vss ", text, re.M)) == fingers
    assert len(re.findall(r"^XMB\d+ db gb s vss ", text, re.M)) == fingers


# INPUT GATES
INPUTS = "[inputs]\nfinger_w_um = 5.0\nl_um = 0.5\nn_fingers = 2\np_fingers = 3\n"


def test_inputs_load(tmp_path):
    path = write(tmp_path, DESIGN.read_text() + "\n" + INPUTS)
    assert sizes.load_inputs(path) == {"finger_w_um": 5.0, "l_um": 0.5, "n_fingers": 2, "p_fingers": 3}


def test_file_without_inputs_gives_none():
    assert sizes.load_inputs(DESIGN) is None


@pytest.mark.parametrize("old, new, message", [
    ("n_fingers = 2", "n_fingers = 0", "n_fingers must be a positive integer"),
    ("p_fingers = 3", "p_fingers = 1.5", "p_fingers must be a positive integer"),
    ("finger_w_um = 5.0", "finger_w_um = 4.5", "not one of the device tables' widths"),
    ("l_um = 0.5", "l_um = 0.49", "below the kit's 0.5 um"),
    ("l_um = 0.5", 'l_um = "0.5"', "l_um must be a positive number"),
    ("p_fingers = 3", "p_fingers = 3\nfingers = 2", "unknown keys fingers"),
])
def test_garbled_inputs_fail(tmp_path, old, new, message):
    path = write(tmp_path, DESIGN.read_text() + "\n" + INPUTS.replace(old, new))
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load_inputs(path)


# EQUALISER AND WELL SWITCHES

@pytest.mark.parametrize("group", ["well_switch", "equaliser"])
def test_missing_phase_switch_table_fails(tmp_path, group):
    path = design_with(tmp_path, f"[stage1.{group}]\n", "[stage1.renamed]\n")
    with pytest.raises(sizes.SizesError, match=rf"no \[stage1.{group}\] table"):
        sizes.load(path)


@pytest.mark.parametrize("group", ["well_switch", "equaliser"])
def test_phase_switch_off_the_tables_or_too_short_fails(tmp_path, group):
    text = DESIGN.read_text()
    width = {"well_switch": "2.0", "equaliser": "4.0"}[group]
    head = f"[stage1.{group}]\nw_um = {width}\nl_um = 0.5\n"
    assert head in text
    with pytest.raises(sizes.SizesError, match=rf"\[stage1.{group}\] w_um 1.5 is not one of"):
        sizes.load(write(tmp_path, text.replace(head, head.replace(f"w_um = {width}", "w_um = 1.5"))))
    with pytest.raises(sizes.SizesError, match=rf"\[stage1.{group}\] l_um 0.45 is below"):
        sizes.load(write(tmp_path, text.replace(head, head.replace("l_um = 0.5", "l_um = 0.45"))))
