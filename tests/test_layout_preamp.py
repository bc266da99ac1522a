import re
from pathlib import Path

import pytest

from cavaz import netlist, sizes
from cavaz.layout import bias, inputs, magic, preamp, stage
from test_layout_stage import labels

DESIGN = Path("design/azcomp.toml")
SUBCELLS = {"Xinputs": "azcomp_inputs", "Xstage1": "azcomp_stage1", "Xstage2": "azcomp_stage2",
            "Xstage3": "azcomp_stage3", "Xbias": "azcomp_bias"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("preamp")
    stage.build(DESIGN, out)
    bias.build(DESIGN, out)
    inputs.build(DESIGN, out)
    return out, preamp.build(DESIGN, out)


def without(table, tmp_path):
    """The design's sizes file less one table and its subtables."""
    kept = []
    dropped = False
    for line in DESIGN.read_text().splitlines():
        header = re.match(r"\[([\w.]+)\]", line)
        if header:
            dropped = header.group(1).split(".")[0] == table
        if not dropped:
            kept.append(line)
    path = tmp_path / f"no_{table}.toml"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_every_port_labelled_once_in_order(built):
    out, paths = built
    cell = netlist.PREAMP_CELL
    tcl = out / "mag" / cell / f"{cell}.tcl"
    assert paths == [tcl.resolve(), (out / "gds" / f"{cell}.gds").resolve()]
    found = labels(tcl)
    ports = {name: port for name, (_, port) in found.items() if port is not None}
    assert ports == {name: index + 1 for index, name in enumerate(netlist.PREAMP_PORTS)}
    assert all(found[name][0].startswith("metal") for name in netlist.PREAMP_PORTS)


def test_places_exactly_the_five_cells(built):
    out, _ = built
    mag = (out / "mag" / netlist.PREAMP_CELL / f"{netlist.PREAMP_CELL}.mag").read_text()
    uses = re.findall(r"^use (\S+) +(\S+)", mag, flags=re.MULTILINE)
    assert {instance: cell for cell, instance in uses} == SUBCELLS
    assert len(uses) == len(SUBCELLS)


def test_instances_follow_the_netlist():
    text = netlist.preamp(DESIGN)
    instances = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("X")}
    assert instances == SUBCELLS


@pytest.mark.parametrize("table", ["inputs", "bias"])
def test_sizes_without_a_table_fail(tmp_path, table):
    with pytest.raises(sizes.SizesError, match=rf"no \[{table}\] table"):
        preamp.build(without(table, tmp_path), tmp_path)


def test_cells_from_other_sizes_are_refused(built, tmp_path):
    out, _ = built
    other = tmp_path / "other.toml"
    other.write_text(DESIGN.read_text().replace("p_fingers = 2", "p_fingers = 3", 1))
    assert sizes.load_inputs(other)["p_fingers"] == 3
    with pytest.raises(magic.LayoutError, match="azcomp_inputs .* drawn from other sizes"):
        preamp.build(other, out)


def test_missing_cell_is_named(tmp_path):
    stage.build(DESIGN, tmp_path)
    bias.build(DESIGN, tmp_path)
    with pytest.raises(magic.LayoutError, match="build azcomp_inputs before azcomp_preamp"):
        preamp.build(DESIGN, tmp_path)
