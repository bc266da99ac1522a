import re
from pathlib import Path

import pytest

from cavaz import netlist, schematic

DESIGN = Path("design/azcomp.toml")
CELL = "azcomp_stage1"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    work = tmp_path_factory.mktemp("stage1")
    spice = netlist.write_stage1(DESIGN, work / f"{CELL}.spice")
    sch, _ = schematic.write_stage1(DESIGN, work / "xschem")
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


# SCHEMATIC AGAINST NETLIST
def test_schematic_netlists_back_to_the_written_netlist(written):
    spice, back = written
    expected, actual = schematic.parse(spice), schematic.parse(back)
    assert schematic.compare(expected, actual) == []
    assert len(actual.devices) == 32
    assert actual.ports == tuple(name for name, _ in schematic.PORTS)


def test_other_sizes_reach_the_schematic(tmp_path):
    text = DESIGN.read_text().replace("finger_w_um = 5.0", "finger_w_um = 4.0", 1).replace("units_x = 2", "units_x = 3", 1)
    sizes_path = tmp_path / "sizes.toml"
    sizes_path.write_text(text)
    assert schematic.check_stage1(sizes_path, tmp_path / "work") == []
    back = schematic.parse(tmp_path / "work" / "netlisted" / f"{CELL}.spice")
    assert back.devices["XMA0"].parameters["w"] == 4.0
    assert "XC1N5" in back.devices and "XC1N6" not in back.devices


def test_symbol_pins_follow_the_subckt(tmp_path):
    schematic.write_stage1(DESIGN, tmp_path)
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
    first = schematic.render_stage1(DESIGN)
    assert first == schematic.render_stage1(DESIGN)
    for text, path in zip(first, (Path("xschem/azcomp_stage1.sch"), Path("xschem/azcomp_stage1.sym"))):
        assert text.splitlines()[1].startswith("* azcomp_stage1: written by `cavaz build`")
        assert str(Path.cwd()) not in text
        assert path.read_text() == text, f"{path} is stale, run `cavaz build`"

