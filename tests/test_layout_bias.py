import re
from pathlib import Path

import pytest

from cavaz import netlist, sizes
from cavaz.layout import bias
from test_layout_stage import labels

START = Path("design/size_start.toml")
OTHER = """\
[bias]
ibias_ua = 5.0

[bias.nmos]
finger_w_um = 2.0
l_um = 1.0
diode_fingers = 3
turn_fingers = 1

[bias.pmos]
finger_w_um = 1.0
l_um = 4.0
diode_fingers = 4
"""


def drawn(tcl):
    """Placements of each device and the procedure parameters it was drawn with."""
    script = tcl.read_text()
    placed = re.findall(r"^getcell dev_(\S+) ", script, flags=re.MULTILINE)
    params = {}
    for name, text in re.findall(r"^load dev_(\S+) -silent\nbox 0 0 0 0\nset params \[dict merge \[\S+\] \{(.*)\}\]$",
                                 script, flags=re.MULTILINE):
        values = text.split()
        params[name] = {key: float(value) for key, value in zip(values[::2], values[1::2])}
    return placed, params


@pytest.fixture(scope="module", params=["start", "other"])
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(f"bias_{request.param}")
    path = START
    if request.param == "other":
        path = out / "other.toml"
        path.write_text(OTHER)
    return path, out, bias.build(path, out)


def test_cell_is_drawn_from_the_sizes(built):
    path, out, paths = built
    cell = netlist.BIAS_CELL
    gds = out / "gds" / f"{cell}.gds"
    tcl = out / "mag" / cell / f"{cell}.tcl"
    assert paths == [tcl.resolve(), gds.resolve()]
    assert gds.stat().st_size > 0
    assert (out / "mag" / cell / f"{cell}.mag").is_file()

    table = sizes.load_bias(path)
    placed, params = drawn(tcl)
    assert sorted(placed) == sorted(bias.ROW)
    expected = {"nmos_diode": (table["nmos"], "diode_fingers"), "turn": (table["nmos"], "turn_fingers"),
                "pmos_diode": (table["pmos"], "diode_fingers")}
    for name, (unit, count) in expected.items():
        assert params[name]["w"] == unit["finger_w_um"]
        assert params[name]["l"] == unit["l_um"]
        assert params[name]["nf"] == unit[count]
        assert params[name]["guard"] == 1


def test_every_port_labelled_once_in_order(built):
    _, out, _ = built
    cell = netlist.BIAS_CELL
    found = labels(out / "mag" / cell / f"{cell}.tcl")
    assert set(found) == set(bias.PORTS)
    assert {name: port for name, (_, port) in found.items()} == {"ibias": 1, "vbp": 2, "vdd": 3, "vss": 4}
    assert all(layer.startswith("metal") for layer, _ in found.values())


def test_ports_follow_the_netlist():
    line = next(line for line in netlist.bias(START).splitlines() if line.startswith(".subckt"))
    assert line.split()[2:] == bias.PORTS


def test_no_bias_table_fails(tmp_path):
    path = tmp_path / "stages.toml"
    path.write_text(re.sub(r"\[bias(\.\w+)?\][^\[]*", "", START.read_text()))
    assert sizes.load_bias(path) is None
    with pytest.raises(sizes.SizesError, match=r"has no \[bias\] table"):
        bias.build(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_garbled_bias_table_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(OTHER.replace("turn_fingers = 1", "turn_fingers = 0"))
    with pytest.raises(sizes.SizesError, match="turn_fingers must be a positive integer"):
        bias.build(path, tmp_path / "out")
