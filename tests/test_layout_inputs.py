import re
from collections import Counter
from pathlib import Path

import pytest

from cavaz import netlist, sizes
from cavaz.layout import inputs
from test_layout_bias import drawn
from test_layout_stage import labels

DESIGN = Path("design/azcomp.toml")
OTHER = """\
[inputs]
finger_w_um = 2.0
l_um = 1.0
n_fingers = 2
p_fingers = 3
"""


@pytest.fixture(scope="module", params=["design", "other"])
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(f"inputs_{request.param}")
    path = DESIGN
    if request.param == "other":
        path = out / "other.toml"
        path.write_text(OTHER)
    return path, out, inputs.build(path, out)


def expected_devices(path):
    """Finger count of each W/L and kind in the netlist the cell must match."""
    count = Counter()
    for line in netlist.inputs(path).splitlines():
        if line.startswith("X"):
            model = line.split()[5]
            width = float(re.search(r" W=(\S+)", line).group(1))
            length = float(re.search(r" L=(\S+)", line).group(1))
            count[(model.split("__")[1][:4], width, length)] += 1
    return count


def test_devices_follow_the_netlist(built):
    path, out, paths = built
    cell = netlist.INPUTS_CELL
    gds = out / "gds" / f"{cell}.gds"
    tcl = out / "mag" / cell / f"{cell}.tcl"
    assert paths == [tcl.resolve(), gds.resolve()]
    assert gds.stat().st_size > 0

    placed, params = drawn(tcl)
    kinds = {name: device.kind for name, device in inputs.device_set(sizes.load_inputs(path)).items()}
    found = Counter()
    for name in placed:
        found[(kinds[name], params[name]["w"], params[name]["l"])] += int(params[name]["nf"])
    assert found == expected_devices(path)
    assert Counter(placed) == {"nmos": 4, "pmos": 4, "well_switch": 8}


def test_every_port_labelled_once_in_order(built):
    _, out, _ = built
    cell = netlist.INPUTS_CELL
    found = labels(out / "mag" / cell / f"{cell}.tcl")
    ports = {name: port for name, (_, port) in found.items() if port is not None}
    assert ports == {name: index + 1 for index, name in enumerate(netlist.INPUTS_PORTS)}
    assert all(found[name][0].startswith("metal") for name in netlist.INPUTS_PORTS)
    assert all(found[name][1] is None for name in ("wap", "wan", "wcp", "wcn"))


def test_ports_follow_the_netlist():
    line = next(line for line in netlist.inputs(DESIGN).splitlines() if line.startswith(".subckt"))
    assert line.split()[2:] == inputs.PORTS


def test_no_inputs_table_fails(tmp_path):
    path = tmp_path / "stages.toml"
    path.write_text(re.sub(r"\[inputs\][^\[]*", "", DESIGN.read_text()))
    assert sizes.load_inputs(path) is None
    with pytest.raises(sizes.SizesError, match=r"has no \[inputs\] table, so azcomp_inputs can't be drawn"):
        inputs.build(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_garbled_inputs_table_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(OTHER.replace("p_fingers = 3", "p_fingers = 0"))
    with pytest.raises(sizes.SizesError, match="p_fingers must be a positive integer"):
        inputs.build(path, tmp_path / "out")
