import re
from pathlib import Path

import pytest

from cavaz import cli, netlist, schematic, sizes

DESIGN = Path("design/azcomp.toml")
FIRST = Path("tests/cases/preamp/stage1_first.toml")      # one stage, 37 devices
START = Path("tests/cases/preamp/three_stage.toml")
CELL = "azcomp_stage1"
NFET, PFET, MIM = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    work = tmp_path_factory.mktemp("stage1")
    spice = netlist.write_stage(FIRST, "stage1", work / f"{CELL}.spice")
    sch, _ = schematic.write_stage(FIRST, "stage1", work / "xschem")
    back = schematic.netlist_schematic(sch, work / "netlisted")
    return spice, back


def edited(tmp_path, path, old, new):
    text = path.read_text()
    assert re.search(old, text, flags=re.M), old
    copy = tmp_path / f"edited_{path.name}"
    copy.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return copy


def both_ways(first, second):
    return schematic.compare(schematic.parse(first), schematic.parse(second)), \
        schematic.compare(schematic.parse(second), schematic.parse(first))


def without(text, stage):
    """The sizes text with the [stage] table and its groups cut out."""
    kept, skipping = [], False
    for line in text.splitlines(keepends=True):
        if line.startswith("["):
            skipping = re.match(rf"\[{stage}[.\]]", line) is not None
        if not skipping:
            kept.append(line)
    return "".join(kept)


def expected_devices(table):
    """Model, nets, W and L of every device, from the sizes alone."""
    devices = {}
    for index in range(table["input"]["fingers_per_unit"] * table["input"]["units_per_side"]):
        for side, drain, gate in (("A", "outn", "gp"), ("B", "outp", "gn")):
            devices[f"XM{side}{index}"] = (NFET, (drain, gate, "tail", "vss"), table["input"]["finger_w_um"],
                                           table["input"]["l_um"])
    for index in range(table["tail"]["fingers"]):
        devices[f"XMT{index}"] = (NFET, ("tail", "vbn", "vss", "vss"), table["tail"]["finger_w_um"], table["tail"]["l_um"])
    for name, nets in (("XMDN", ("outn", "outn")), ("XMDP", ("outp", "outp"))):
        devices[name] = (PFET, nets + ("vdd", "vdd"), table["diode"]["w_um"], table["diode"]["l_um"])
    for index in range(table["bleeder"]["fingers"]):
        for name, drain in (("XMBN", "outn"), ("XMBP", "outp")):
            devices[f"{name}{index}"] = (PFET, (drain, "vbp", "vdd", "vdd"), table["bleeder"]["w_um"],
                                         table["bleeder"]["l_um"])
    devices["XSA"] = (PFET, ("gp", "azb", "outn", "wa"), table["switch"]["w_um"], table["switch"]["l_um"])
    devices["XSB"] = (PFET, ("gn", "azb", "outp", "wb"), table["switch"]["w_um"], table["switch"]["l_um"])
    for name, nets in (("XWOA", ("wa", "wob", "outn", "wa")), ("XWOB", ("wb", "wob", "outp", "wb")),
                       ("XWVA", ("wa", "wvb", "vdd", "vdd")), ("XWVB", ("wb", "wvb", "vdd", "vdd"))):
        devices[name] = (PFET, nets, table["well_switch"]["w_um"], table["well_switch"]["l_um"])
    devices["XEQ"] = (PFET, ("outp", "eqb", "outn", "wa"), table["equaliser"]["w_um"], table["equaliser"]["l_um"])
    for index in range(table["coupling"]["units_x"] * table["coupling"]["units_y"]):
        for side, gate, source in (("P", "gp", "inp"), ("N", "gn", "inn")):
            devices[f"XC1{side}{index}"] = (MIM, (gate, source), table["coupling"]["unit_w_um"],
                                            table["coupling"]["unit_l_um"])
    return devices


# SCHEMATIC AGAINST NETLIST
def test_schematic_netlists_back_to_the_written_netlist(written):
    spice, back = written
    expected, actual = schematic.parse(spice), schematic.parse(back)
    assert schematic.compare(expected, actual) == []
    assert len(actual.devices) == 37
    assert actual.ports == tuple(name for name, _ in schematic.PORTS)


def test_other_sizes_reach_the_schematic(tmp_path):
    text = FIRST.read_text().replace("finger_w_um = 5.0", "finger_w_um = 4.0", 1).replace("units_x = 2", "units_x = 3", 1)
    sizes_path = tmp_path / "sizes.toml"
    sizes_path.write_text(text)
    assert schematic.check_stage(sizes_path, "stage1", tmp_path / "work") == []
    back = schematic.parse(tmp_path / "work" / "netlisted" / f"{CELL}.spice")
    assert back.devices["XMA0"].parameters["w"] == 4.0
    assert "XC1N5" in back.devices and "XC1N6" not in back.devices


def test_symbol_pins_follow_the_subckt(tmp_path):
    schematic.write_stage(FIRST, "stage1", tmp_path)
    top = tmp_path / "top.sch"
    # With lab_pin labels on the pins xschem exits with status 10 though the netlist is complete,
    # so each pin gets a port instead.
    labels = "".join(f"C {{devices/iopin.sym}} {pin['x']} {pin['y']} 0 0 {{name=l{pin['name']} lab=n{pin['name']}}}\n"
                     for pin in schematic.symbol_pins())
    top.write_text("v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                   "C {azcomp_stage1.sym} 0 0 0 0 {name=x1}\n" + labels)
    text = schematic.netlist_schematic(top, tmp_path / "netlisted").read_text()
    ports = " ".join(name for name, _ in schematic.PORTS)
    assert f".subckt {CELL} {ports}\n" in text
    assert f"x1 {' '.join('n' + name for name, _ in schematic.PORTS)} {CELL}\n" in text


# EVERY STAGE OF A THREE-STAGE FILE
def test_three_stage_file_has_three_stages():
    assert netlist.stage_names(START) == ["stage1", "stage2", "stage3"]
    assert netlist.stage_names(FIRST) == ["stage1"]
    assert netlist.stage_names(DESIGN) == ["stage1", "stage2", "stage3"]


@pytest.mark.parametrize("name", ["stage1", "stage2", "stage3"])
def test_every_stage_netlists_back_device_by_device(tmp_path, name):
    cell = f"azcomp_{name}"
    assert schematic.check_stage(START, name, tmp_path) == []
    back = schematic.parse(tmp_path / "netlisted" / f"{cell}.spice")
    assert back.cell == cell
    assert back.ports == tuple(port for port, _ in schematic.PORTS)
    expected = expected_devices(sizes.load(START, name).values)
    assert sorted(back.devices) == sorted(expected)
    for device_name, (model, nets, width, length) in expected.items():
        device = back.devices[device_name]
        assert (device.model, device.nets) == (model, nets), device_name
        assert (device.parameters["w"], device.parameters["l"]) == (width, length), device_name
        assert device.parameters.get("m", 1.0) == 1.0, device_name


def test_stages_differ_in_sizes_only(tmp_path):
    texts = {name: netlist.stage(START, name) for name in ("stage1", "stage2", "stage3")}
    assert texts["stage2"].splitlines()[0] == (
        "* azcomp_stage2: stage 2 of the azcomp preamplifier, written by `cavaz build` from tests/cases/preamp/three_stage.toml")
    for name, text in texts.items():
        assert f".subckt azcomp_{name} inp inn outp outn azb eqb wob wvb vbn vbp vdd vss\n" in text
        assert text.endswith(f".ends azcomp_{name}\n")
    assert len(re.findall(r"^XMA\d+ ", texts["stage2"], re.M)) == 2
    assert len(re.findall(r"^XMT\d+ ", texts["stage2"], re.M)) == 3
    assert len(re.findall(r"^XC1N\d+ ", texts["stage3"], re.M)) == 1


def test_build_writes_every_stage(tmp_path, capsys):
    assert cli.main(["build", "--no-layout", "--sizes", str(START), "--out", str(tmp_path / "three")]) == 0
    assert cli.main(["build", "--no-layout", "--sizes", str(FIRST), "--out", str(tmp_path / "one")]) == 0
    for name in ("stage1", "stage2", "stage3"):
        for suffix in ("spice/{}.spice", "xschem/{}.sch", "xschem/{}.sym"):
            assert (tmp_path / "three" / suffix.format(f"azcomp_{name}")).is_file()
    assert sorted(path.name for path in (tmp_path / "one" / "xschem").iterdir()) == ["azcomp_stage1.sch",
                                                                                   "azcomp_stage1.sym"]
    assert not (tmp_path / "one" / "spice" / "azcomp_stage2.spice").exists()


def test_two_stage_file_passes(tmp_path):
    path = tmp_path / "two.toml"
    path.write_text(without(START.read_text(), "stage3"))
    assert netlist.stage_names(path) == ["stage1", "stage2"]


def refused(path, message, tmp_path, capsys):
    # the stage list and the whole build both refuse the file, and the build writes nothing
    with pytest.raises(sizes.SizesError, match=message):
        netlist.stage_names(path)
    out = tmp_path / "build"
    assert cli.main(["build", "--no-layout", "--sizes", str(path), "--out", str(out)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


@pytest.mark.parametrize("cut, added, message", [
    ("stage2", "", r"has \[stage3\] but no \[stage2\] table"),
    ("stage1", "", r"has \[stage2\] but no \[stage1\] table"),
    ("stage0", "[stage4]\ntail_current_ua = 1.0\n", "stage tables stage4 beyond the 3"),
])
def test_gap_or_extra_stage_fails(tmp_path, capsys, cut, added, message):
    path = tmp_path / "sizes.toml"
    path.write_text(without(START.read_text(), cut) + added)
    refused(path, message, tmp_path, capsys)


def test_file_without_stages_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(without(without(without(START.read_text(), "stage1"), "stage2"), "stage3"))
    with pytest.raises(sizes.SizesError, match=r"no \[stage1\] table"):
        netlist.stage_names(path)


@pytest.mark.parametrize("old, new, message", [
    ("[stage2]\ntail_current_ua = 12.0", "[stage2]\ntail_current_ua = \"12\"",
     r"\[stage2\] tail_current_ua must be a positive number"),
    ("[stage2.coupling]\nunit_w_um = 11.8", "[stage2.coupling]\nunit_w = 11.8", r"\[stage2.coupling\] unit_w_um"),
    ("[stage2.input]\nfinger_w_um = 3.0", "[stage2.input]\nfinger_w_um = 3.o", "not valid TOML"),
    ("[stage2.tail]\nfinger_w_um = 2.0\nl_um = 4.0", "[stage2.tail]\nfinger_w_um = 2.0\nl_um = 0.495",
     r"\[stage2.tail\] l_um 0.495 is below"),
])
def test_garbled_stage2_fails(tmp_path, capsys, old, new, message):
    text = START.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    refused(path, message, tmp_path, capsys)


def test_stage2_that_is_no_table_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("stage2 = 5\n" + without(START.read_text(), "stage2"))
    with pytest.raises(sizes.SizesError, match=r"stage2 = 5 in place of a \[stage2\] table"):
        netlist.stage_names(path)


# COMPARISON CATCHES EDITS
def test_changed_size_is_caught(written, tmp_path):
    spice, back = written
    copy = edited(tmp_path, back, r"^(XMA3 .*) W=5\.0", r"\1 W=5.5")
    forward, backward = both_ways(spice, copy)
    assert forward == ["XMA3 w 5.0 against 5.5"]
    assert backward == ["XMA3 w 5.5 against 5.0"]


def test_changed_junction_and_multiplier_are_caught(written, tmp_path):
    spice, back = written
    copy = edited(tmp_path, back, r"^(XMT1 .*) pd=8\.58", r"\1 pd=8.6")
    copy = edited(tmp_path, copy, r"^(XC1P2 .*) m=1", r"\1 m=2")
    assert schematic.compare(schematic.parse(spice), schematic.parse(copy)) == [
        "XC1P2 m 1.0 against 2.0", "XMT1 pd 8.58 against 8.6"]


def test_swapped_nets_are_caught(written, tmp_path):
    spice, back = written
    copy = edited(tmp_path, back, r"^XMDN outn outn", "XMDN outp outn")
    copy = edited(tmp_path, copy, r"^XMT0 tail vbn vss", "XMT0 vss vbn tail")
    forward, backward = both_ways(spice, copy)
    assert forward == ["XMDN nets outn outn vdd vdd against outp outn vdd vdd",
                       "XMT0 nets tail vbn vss vss against vss vbn tail vss"]
    assert len(backward) == 2


def test_missing_device_is_caught_both_ways(written, tmp_path):
    spice, back = written
    copy = edited(tmp_path, back, r"^XC1N3 .*\n", "")
    forward, backward = both_ways(spice, copy)
    assert forward == [f"XC1N3 missing from {copy}"]
    assert backward == [f"XC1N3 missing from {copy}"]


def test_edited_schematic_is_caught(written, tmp_path):
    spice, back = written
    sch = back.parent.parent / "xschem" / f"{CELL}.sch"
    copy = tmp_path / f"{CELL}.sch"
    copy.write_text(sch.read_text().replace("{name=lMT0d lab=tail}", "{name=lMT0d lab=tial}", 1))
    assert "lab=tial" in copy.read_text()
    netlisted = schematic.netlist_schematic(copy, tmp_path / "netlisted")
    assert schematic.compare(schematic.parse(spice), schematic.parse(netlisted)) == [
        "XMT0 nets tail vbn vss vss against tial vbn vss vss"]


def test_changed_model_ports_and_extra_parameter_are_caught(written, tmp_path):
    spice, back = written
    copy = edited(tmp_path, back, r"^(XSA .*)pfet", r"\1nfet")
    copy = edited(tmp_path, copy, r"inp inn outp outn", "inn inp outp outn")
    copy = edited(tmp_path, copy, r"^(XSB .*)$", r"\1 nrd_extra=1")
    differences = schematic.compare(schematic.parse(spice), schematic.parse(copy))
    assert len(differences) == 3
    assert any(line.startswith("ports ") for line in differences)
    assert "XSA model sky130_fd_pr__pfet_g5v0d10v5 against sky130_fd_pr__nfet_g5v0d10v5" in differences
    assert "XSB nrd_extra None against 1.0" in differences


# MISSING OR GARBLED NETLISTS
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(schematic.NetlistError, match="not found"):
        schematic.parse(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (".subckt a x y\n.ends\n", "no devices"),
    (".subckt a x y\nX1 x y m W=1\n", "ends inside"),
    (".subckt a x y\nR1 x y 1k\n.ends\n", "unparsed line"),
    (".subckt a x y\nX1 x y m W=1.o\n.ends\n", "not a number"),
    (".subckt a x y\nX1 x y m W=\n.ends\n", "garbled parameter"),
    (".subckt a x y\nX1 x W=1 y m\n.ends\n", "must follow"),
    (".subckt a x y\nX1 x y m W=1\nX1 x y m W=1\n.ends\n", "appears twice"),
    ("+ W=1\n.subckt a x y\n.ends\n", "continuation"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(schematic.NetlistError, match=message):
        schematic.parse(path)


def test_truncated_xschem_netlist_fails(written, tmp_path):
    _, back = written
    copy = tmp_path / "truncated.spice"
    copy.write_text(back.read_text().split("XMT0")[0])
    with pytest.raises(schematic.NetlistError, match="ends inside"):
        schematic.parse(copy)


# MISSING TOOLS
def test_missing_xschem_fails(written, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(schematic.SchematicError, match="xschem is not on PATH"):
        schematic.netlist_schematic(written[1], tmp_path)


def test_missing_kit_xschemrc_fails(written, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(schematic.SchematicError, match="xschemrc .* not found"):
        schematic.netlist_schematic(written[1], tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="not found"):
        schematic.netlist_schematic(tmp_path / "none.sch", tmp_path)


# COMMITTED VIEWS
def test_views_are_deterministic_and_current():
    for name in netlist.stage_names(DESIGN):
        cell = f"azcomp_{name}"
        first = schematic.render_stage(DESIGN, name)
        assert first == schematic.render_stage(DESIGN, name)
        for text, path in zip(first, (Path(f"xschem/{cell}.sch"), Path(f"xschem/{cell}.sym"))):
            assert text.splitlines()[1].startswith(f"* {cell}: written by `cavaz build`")
            assert str(Path.cwd()) not in text
            assert path.read_text() == text, f"{path} is stale, run `make views`"