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
    ("benches/stage1_ac.sp", "stage1"), ("benches/stage1_overload.sp", "stage1"), ("benches/stage1_keep.sp", "stage1"),
    ("doc/stage1_handcalc.sp", "stage1"), ("doc/stage1_sampled_noise.sp", "stage1"),
    ("doc/stage1_autozero_step.sp", "stage1"), ("benches/stage2_ac.sp", "stage2"), ("benches/stage3_ac.sp", "stage3"),
])
def test_bench_is_biased_by_the_bias_cell(deck, name):
    data = tomllib.loads(SIZED.read_text())
    stage = data[name]
    bench = Path(deck).read_text()
    assert re.findall(r"^Xdut .* (\S+)$", bench, re.M) == [f"azcomp_{name}"]
    assert re.findall(r"^Xdut \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ (vbn vbp) ", bench, re.M) == ["vbn vbp"]
    assert re.findall(r"^Xbias (.*)$", bench, re.M) == ["vbn vbp vdd vss azcomp_bias"]
    assert [float(value) for value in re.findall(r"^Ibias vdd vbn ([\d.]+)u$", bench, re.M)] == [data["bias"]["ibias_ua"]]
    assert not re.findall(r"^X\S* .*sky130_fd_pr__[np]fet", bench, re.M), "a kit device outside the cells"
    loads = re.findall(r"^Cld[pn] out[pn] vss ([\d.]+)f", bench, re.M)
    assert [float(load) for load in loads] == [stage["load_ff"]] * 2
    fingers = stage["input"]["fingers_per_unit"] * stage["input"]["units_per_side"]
    assert all(int(count) == fingers for count in re.findall(r"^let \w+ = (\d+) \* @m\.xdut\.xma0", bench, re.M))
    bleeders = re.findall(r"^let \w+ = (\d+) \* @m\.xdut\.xmbn0", bench, re.M)
    assert all(int(count) == stage["bleeder"]["fingers"] for count in bleeders)
    assert "@m.xdut.xmbn." not in bench
    nominal = re.findall(r"^let tail_nominal_ua = ([\d.]+)$", bench, re.M)
    assert all(float(value) == stage["tail_current_ua"] for value in nominal)
    if deck.endswith("_ac.sp"):
        assert len(nominal) == 1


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


# BIAS UNITS
UNITS = Path("tests/cases/preamp/bias_units.toml")


def units_with(tmp_path, old, new):
    text = UNITS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "units.toml"
    path.write_text(text.replace(old, new))
    return path


def test_bias_units_load():
    bias = sizes.load_bias(UNITS)
    assert bias["nmos"]["diode_fingers"] == 2 and bias["pmos"]["diode_fingers"] == 4
    assert sizes.unit_currents_ua(bias) == (2.5, 1.25, 5.0)
    assert sizes.load_bias(DESIGN) is None


def test_bias_netlist_repeats_the_units():
    text = netlist.bias(UNITS)
    assert text.splitlines()[1] == ".subckt azcomp_bias ibias vbp vdd vss"
    assert len(re.findall(r"^XDN\d+ ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=1.0 ", text, re.M)) == 2
    assert len(re.findall(r"^XTN\d+ vbp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=1.0 ", text, re.M)) == 2
    assert len(re.findall(r"^XDP\d+ vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=0.8 ", text, re.M)) == 4
    assert "m=" not in text.lower()


def test_file_without_bias_has_no_bias_netlist():
    with pytest.raises(sizes.SizesError, match=r"no \[bias\] table"):
        netlist.bias(DESIGN)


@pytest.mark.parametrize("old, new, message", [
    ("diode_fingers = 4\n", "", r"\[bias.pmos\] diode_fingers must be a positive integer"),
    ("diode_fingers = 4\n", "diode_fingers = 4.0\n", r"\[bias.pmos\] diode_fingers must be a positive integer"),
    ("turn_fingers = 2\n", "turn_fingers = 2\nratio = 1\n", r"\[bias.nmos\] has unknown keys ratio"),
    ("ibias_ua = 5.0\n", "ibias_ua = \"5u\"\n", r"\[bias\] ibias_ua must be a positive number"),
    ("[bias.nmos]                     # unit of the ibias diode, the turn and every tail\nfinger_w_um = 1.0\n",
     "[bias.nmos]\nfinger_w_um = 1.5\n", r"not one of the device tables' widths"),
])
def test_garbled_bias_table_fails(tmp_path, old, new, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load_bias(units_with(tmp_path, old, new))


def test_tail_of_another_length_fails(tmp_path):
    path = units_with(tmp_path, "[stage2.tail]\nfinger_w_um = 1.0\nl_um = 1.0", "[stage2.tail]\nfinger_w_um = 1.0\nl_um = 2.0")
    with pytest.raises(sizes.SizesError, match=r"\[stage2.tail\] 1/2 um is not the \[bias.nmos\] unit 1/1 um"):
        sizes.load_bias(path)


def test_tail_current_just_off_its_units_fails(tmp_path):
    # 11 units of 2.5 uA are 27.5 uA; the check holds to a millionth
    assert sizes.load_bias(units_with(tmp_path, "tail_current_ua = 27.5", "tail_current_ua = 27.50002"))
    with pytest.raises(sizes.SizesError, match=r"\[stage1\] tail_current_ua 27.5001 is not its 11 tail fingers"):
        sizes.load_bias(units_with(tmp_path, "tail_current_ua = 27.5", "tail_current_ua = 27.5001"))


def test_bleed_fraction_just_off_its_units_fails(tmp_path):
    # 9 bleeder units of 1.25 uA over 13.75 uA bleed 0.8181818
    assert sizes.load_bias(units_with(tmp_path, "bleed_fraction = 0.818182\n", "bleed_fraction = 0.8181825\n"))
    with pytest.raises(sizes.SizesError, match=r"\[stage1\] bleed_fraction 0.818183 is not its 9 bleeder fingers"):
        sizes.load_bias(units_with(tmp_path, "bleed_fraction = 0.818182\n", "bleed_fraction = 0.818183\n"))


def test_bleeder_fingers_must_be_whole(tmp_path):
    path = units_with(tmp_path, "[stage1.bleeder]\nw_um = 1.0\nl_um = 0.8\nfingers = 9",
                      "[stage1.bleeder]\nw_um = 1.0\nl_um = 0.8\nfingers = 9.0")
    with pytest.raises(sizes.SizesError, match=r"\[stage1.bleeder\] fingers must be a whole number"):
        sizes.load(path, "stage1")
