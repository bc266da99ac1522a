import re
from pathlib import Path

import pytest

from cavaz import netlist
from cavaz.layout import magic, stage

DESIGN = Path("design/azcomp.toml")
FIRST = Path("tests/cases/preamp/stage1_first.toml")      # one stage
INNER = ["gp", "gn", "tail", "wa", "wb"]                  # probed on the extracted netlist


def labels(tcl):
    """Each label of a generator script with its layer and port number (None for an inner net)."""
    found = {}
    lines = tcl.read_text().splitlines()
    for index, line in enumerate(lines):
        match = re.fullmatch(r"label (\S+) c (\S+)", line)
        if not match:
            continue
        after = lines[index + 1] if index + 1 < len(lines) else ""
        port = re.fullmatch(r"port make (\d+)", after)
        assert match.group(1) not in found, f"{match.group(1)} labelled twice in {tcl}"
        found[match.group(1)] = (match.group(2), int(port.group(1)) if port else None)
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    return out, stage.build(DESIGN, out)


def test_every_stage_is_drawn(built):
    out, paths = built
    cells = [netlist.cell_name(name) for name in netlist.stage_names(DESIGN)]
    assert cells == ["azcomp_stage1", "azcomp_stage2", "azcomp_stage3"]
    for cell in cells:
        gds = out / "gds" / f"{cell}.gds"
        tcl = out / "mag" / cell / f"{cell}.tcl"
        assert gds.resolve() in paths and tcl.resolve() in paths
        assert gds.stat().st_size > 0
        assert (out / "mag" / cell / f"{cell}.mag").is_file()


def test_one_stage_file_draws_one_cell(tmp_path):
    paths = stage.build(FIRST, tmp_path)
    assert sorted(path.name for path in paths) == ["azcomp_stage1.gds", "azcomp_stage1.tcl"]


@pytest.mark.parametrize("cell", ["azcomp_stage1", "azcomp_stage2", "azcomp_stage3"])
def test_script_labels_every_port_in_order(built, cell):
    out, _ = built
    found = labels(out / "mag" / cell / f"{cell}.tcl")
    ports = {name: port for name, (_, port) in found.items() if port is not None}
    assert ports == {name: index + 1 for index, name in enumerate(stage.PORTS)}
    assert all(found[name][0].startswith("metal") for name in stage.PORTS)
    assert all(found[name][1] is None for name in INNER)


@pytest.mark.parametrize("cell", ["azcomp_stage1", "azcomp_stage2", "azcomp_stage3"])
def test_one_equaliser_in_the_switched_well(built, cell):
    out, _ = built
    script = (out / "mag" / cell / f"{cell}.tcl").read_text()
    placed = re.findall(r"^getcell dev_(\S+) ", script, flags=re.MULTILINE)
    counts = {name: placed.count(name) for name in ("equaliser", "well_switch", "switch", "diode", "bleeder")}
    assert counts == {"equaliser": 1, "well_switch": 4, "switch": 2, "diode": 2, "bleeder": 2}
    assert "eqm" not in labels(out / "mag" / cell / f"{cell}.tcl")


def test_ports_follow_the_netlist(tmp_path):
    for name in netlist.stage_names(DESIGN):
        spice = netlist.write_stage(DESIGN, name, tmp_path / f"{name}.spice")
        line = next(line for line in spice.read_text().splitlines() if line.startswith(".subckt"))
        assert line.split()[2:] == stage.PORTS


# LONG TAIL UNITS
LONG_TAIL = Path("tests/cases/layout/long_tail.toml")


def test_long_tail_units_reach_their_nets(tmp_path):
    # Magic names a net without a label after its position, so an unwired column shows up as one.
    stage.build(LONG_TAIL, tmp_path)
    workdir = tmp_path / "mag" / "azcomp_stage1"
    magic.run("load azcomp_stage1\nextract all\next2spice lvs\next2spice hierarchy off\n"
              "ext2spice -o flat.spice", workdir, "extract.log")
    tails = [line.split() for line in (workdir / "flat.spice").read_text().splitlines()
             if "nfet_g5v0d10v5" in line and " l=4 " in line + " "]
    assert len(tails) == 11
    for _, drain, gate, source, body, *_ in tails:
        assert (gate, body) == ("vbn", "vss")
        assert {drain, source} == {"tail", "vss"}
