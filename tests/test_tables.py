import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from cavaz import gmid, tables
from cavaz.cli import main

CASES = Path(__file__).resolve().parent / "cases" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
WIDTH = 10.0
POINTS = ((1.0, 0.9, 1.5, 0.0), (1.0, 1.2, 1.5, 0.0))     # L, VGS, VDS, VSB on the fixture's grid
TINY = tables.Grid(lengths=(1.0,), temps=(27,), vds=(0.05, 1.5), vsb=(0.0,),
                   vgs_start=0.8, vgs_stop=1.2, vgs_step=0.005,
                   noise_vds=(0.05, 1.5), noise_vsb=(0.0,), noise_vgs=(1.0,))


# DIRECT OPERATING POINTS

def direct_deck(corner):
    lines = [f"direct operating points of the 5 V devices at {corner}",
             f".lib {KIT} {corner}", ".temp 27"]
    prints = []
    for index, (length, vgs, vds, vsb) in enumerate(POINTS):
        for device, sign in (("nfet", 1), ("pfet", -1)):
            tag = f"{device[0]}{index}"
            lines += [f"Vg{tag} g{tag} 0 {sign * vgs} ac 1",
                      f"Vd{tag} d{tag} 0 {sign * vds}",
                      f"Vb{tag} b{tag} 0 {-sign * vsb}",
                      f"X{tag} d{tag} g{tag} 0 b{tag} {MODELS[device]} W={WIDTH} L={length} nf=1 "
                      f"AD={WIDTH * 0.29:g} AS={WIDTH * 0.29:g} PD={2 * (WIDTH + 0.29):g} PS={2 * (WIDTH + 0.29):g}"]
            instance = f"@m.x{tag}.m{MODELS[device]}"
            prints += [f"let {tag}_id = {-sign}*i(vd{tag})", f"let {tag}_gm = {instance}[gm]",
                       f"let {tag}_gds = {instance}[gds]", f"print {tag}_id {tag}_gm {tag}_gds"]
    ac = [line for tag in ("n0", "p0", "n1", "p1")
          for line in (f"let {tag}_cgg = -imag(i(vg{tag}))/(2*pi*1e5)", f"print {tag}_cgg")]
    return "\n".join(lines + [".control", "op", *prints, "ac lin 1 1e5 1e5", *ac, ".endc", ".end", ""])


def run_direct(corner, folder):
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "direct.sp").write_text(direct_deck(corner))
    done = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert len(values) == 16, done.stdout
    return values


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    base = tmp_path_factory.mktemp("direct")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = pool.map(lambda corner: run_direct(corner, base / corner), tables.CORNERS)
        return dict(zip(tables.CORNERS, results))


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    base = tmp_path_factory.mktemp("tiny")
    paths, _ = tables.build(("tt",), base / "out", base / "work", 1, "sky130", TINY)
    return {device: gmid.load(base / "out" / gmid.file_name(device, "tt")) for device in MODELS} | {"base": base}


def expected(values, device, index):
    tag = f"{device[0]}{index}"
    drain = values[f"{tag}_id"]
    return {"id_w": drain / WIDTH, "gm_id": values[f"{tag}_gm"] / drain, "gds_id": values[f"{tag}_gds"] / drain}


@pytest.mark.parametrize("corner", tables.CORNERS)
@pytest.mark.parametrize("device", MODELS)
def test_fixture_matches_direct_op(direct, corner, device):
    table = gmid.load(CASES / gmid.file_name(device, corner))
    for index, (length, vgs, vds, vsb) in enumerate(POINTS):
        for name, value in expected(direct[corner], device, index).items():
            assert table.value(name, length, vgs, vds, vsb, 27) == pytest.approx(value, rel=0.01), (name, vgs)


@pytest.mark.parametrize("device", MODELS)
def test_fixture_gate_capacitance_matches_ac(direct, device):
    table = gmid.load(CASES / gmid.file_name(device, "tt"))
    for index, (length, vgs, vds, vsb) in enumerate(POINTS):
        measured = direct["tt"][f"{device[0]}{index}_cgg"]
        assert table.value("cgg_w", length, vgs, vds, vsb, 27) * WIDTH == pytest.approx(measured, rel=0.01)


@pytest.mark.parametrize("device", MODELS)
def test_tiny_build_matches_direct_op(direct, tiny, device):
    for index, (length, vgs, vds, vsb) in enumerate(POINTS):
        for name, value in expected(direct["tt"], device, index).items():
            assert tiny[device].value(name, length, vgs, vds, vsb, 27) == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("device", MODELS)
def test_gm_matches_finite_difference(tiny, device):
    table, step = tiny[device], 0.005
    current = {vgs: table.value("id_w", 1.0, vgs, 1.5, 0.0, 27) for vgs in (1.0 - step, 1.0, 1.0 + step)}
    difference = (current[1.0 + step] - current[1.0 - step]) / (2 * step)
    gm = table.value("gm_id", 1.0, 1.0, 1.5, 0.0, 27) * current[1.0]
    assert difference == pytest.approx(gm, rel=0.01)


def test_tiny_table_names_its_generator(tiny):
    generator = tiny["nfet"].generator
    assert generator.startswith("cavaz tables, kit ") and str(KIT) in generator and "ngspice-45" in generator
    assert not re.search(r"\d{4}-\d\d-\d\d", generator)


# LOOKUPS

@pytest.fixture
def fixture_table():
    return gmid.load(CASES / gmid.file_name("nfet", "tt"))


def test_lookup_at_table_edges_passes(fixture_table):
    fixture_table.value("gm_id", 1.0, 3.3, 1.5, 0.0, 125)
    fixture_table.value("gm_id", 1.0, 0.0, 1.5, 0.0, -40)


@pytest.mark.parametrize("bias, message", [
    ((1.001, 1.0, 1.5, 0.0, 27), "L 1.001 um is outside"),
    ((1.0, 3.301, 1.5, 0.0, 27), "VGS 3.301 V is outside"),
    ((1.0, -0.001, 1.5, 0.0, 27), "VGS -0.001 V is outside"),
    ((1.0, 1.0, 1.6, 0.0, 27), "VDS 1.6 V is outside"),
    ((1.0, 1.0, 1.5, 0.1, 27), "VSB 0.1 V is outside"),
    ((1.0, 1.0, 1.5, 0.0, 30), "temperature 30 C is not in the table"),
])
def test_lookup_outside_table_fails(fixture_table, bias, message):
    with pytest.raises(gmid.TableError, match=message):
        fixture_table.value("gm_id", *bias)


def test_gm_id_lookup_inverts_the_table(fixture_table):
    gate = fixture_table.at_gm_id("vgs", 10.0, 1.0, 1.5, 0.0, 27)
    assert fixture_table.value("gm_id", 1.0, gate, 1.5, 0.0, 27) == pytest.approx(10.0, rel=1e-9)
    density = fixture_table.at_gm_id("id_w", 10.0, 1.0, 1.5, 0.0, 27)
    assert density == pytest.approx(fixture_table.value("id_w", 1.0, gate, 1.5, 0.0, 27))


def test_gm_id_lookup_outside_branch_fails(fixture_table):
    falling = fixture_table.falling_branch(1.0, 1.5, 0.0, 27)
    ratio = fixture_table.curve("gm_id", 1.0, 1.5, 0.0, 27)[falling]
    fixture_table.at_gm_id("vgs", ratio[0], 1.0, 1.5, 0.0, 27)
    fixture_table.at_gm_id("vgs", ratio[-1], 1.0, 1.5, 0.0, 27)
    with pytest.raises(gmid.TableError, match="outside the table"):
        fixture_table.at_gm_id("vgs", ratio[0] * 1.001, 1.0, 1.5, 0.0, 27)
    with pytest.raises(gmid.TableError, match="outside the table"):
        fixture_table.at_gm_id("vgs", ratio[-1] * 0.999, 1.0, 1.5, 0.0, 27)


def test_noise_outside_saturation_fails(tiny):
    assert tiny["nfet"].value("sid_white_w", 1.0, 1.0, 1.5, 0.0, 27) > 0
    with pytest.raises(gmid.TableError, match="saturation only"):
        tiny["nfet"].value("sid_white_w", 1.0, 1.0, 0.05, 0.0, 27)


def test_unknown_quantity_fails(fixture_table):
    with pytest.raises(gmid.TableError, match="unknown quantity"):
        fixture_table.value("gain", 1.0, 1.0, 1.5, 0.0, 27)


# TABLE FILES

def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="not found"):
        gmid.load(tmp_path / "none.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04" + bytes(range(256)) * 8)
    with pytest.raises(gmid.TableError, match="garbled or truncated"):
        gmid.load(path)


def test_truncated_table_fails(tmp_path):
    data = (CASES / gmid.file_name("pfet", "ss")).read_bytes()
    path = tmp_path / "truncated.npz"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(gmid.TableError, match="garbled or truncated"):
        gmid.load(path)


def test_wrong_shape_fails(tmp_path):
    with np.load(CASES / gmid.file_name("nfet", "ff")) as archive:
        content = {name: archive[name] for name in archive.files}
    content["gm_id"] = content["gm_id"][..., :-1]
    path = tmp_path / "shape.npz"
    np.savez(path, **content)
    with pytest.raises(gmid.TableError, match="gm_id has shape"):
        gmid.load(path)


def test_missing_array_fails(tmp_path):
    with np.load(CASES / gmid.file_name("nfet", "ff")) as archive:
        content = {name: archive[name] for name in archive.files if name != "cgd_w"}
    path = tmp_path / "missing.npz"
    np.savez(path, **content)
    with pytest.raises(gmid.TableError, match="lacks cgd_w"):
        gmid.load(path)


def test_non_numeric_array_fails(tmp_path):
    with np.load(CASES / gmid.file_name("pfet", "fs")) as archive:
        content = {name: archive[name] for name in archive.files}
    content["vth"] = np.full(content["vth"].shape, "high")
    path = tmp_path / "text.npz"
    np.savez(path, **content)
    with pytest.raises(gmid.TableError, match="not a number"):
        gmid.load(path)


def test_fixture_names_its_generator():
    for path in sorted(CASES.glob("*.npz")):
        generator = gmid.load(path).generator
        assert generator.startswith("cavaz tables --fixture, subset") and "ngspice-45" in generator


# WORST CASE

@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_pick_in_both_orders(first, second):
    for values in ({("tt", 27): first, ("ss", -40): second}, {("ss", -40): second, ("tt", 27): first}):
        low = ("tt", 27) if first < second else ("ss", -40)
        high = ("ss", -40) if first < second else ("tt", 27)
        assert gmid.worst(values, "least") == (low, min(first, second))
        assert gmid.worst(values, "greatest") == (high, max(first, second))


def test_worst_pick_refuses_bad_input():
    with pytest.raises(gmid.TableError, match="least"):
        gmid.worst({("tt", 27): 1.0}, "worst")
    with pytest.raises(gmid.TableError, match="no values"):
        gmid.worst({}, "least")
    with pytest.raises(gmid.TableError, match="non-finite"):
        gmid.worst({("tt", 27): 1.0, ("ss", 27): math.nan}, "least")


def test_worst_over_corners_and_temperatures():
    corners = gmid.load_corners(CASES, "nfet")
    found = gmid.worst_over(corners, "vth", "greatest", l=1.0, vds=1.5, vsb=0.0, vgs=1.0)
    every = {(corner, temp): table.value("vth", 1.0, 1.0, 1.5, 0.0, temp)
             for corner, table in corners.items() for temp in table.temps}
    assert found.value == max(every.values())
    assert every[(found.corner, found.temp)] == found.value
    lowest = gmid.worst_over(corners, "id_w", "least", l=1.0, vds=1.5, vsb=0.0, gm_id=10.0)
    assert lowest.value == min(table.at_gm_id("id_w", 10.0, 1.0, 1.5, 0.0, temp)
                               for table in corners.values() for temp in table.temps)


# BUILD FAILURES

def test_unknown_kit_fails(tmp_path, capsys):
    assert main(["tables", "--kit", "nokit", "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_kit_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert main(["tables", "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")]) == 1
    assert "sky130.lib.spice of kit 'sky130' not found" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="unknown corners"):
        tables.build(("tt", "xx"), tmp_path / "out", tmp_path / "work", 1, "sky130", TINY)


def test_jobs_below_one_fails():
    with pytest.raises(tables.TablesError, match="at least 1"):
        tables.run_all([], 0)


def test_grid_off_the_main_grid_fails():
    with pytest.raises(tables.TablesError, match="not on the main grid"):
        tables.Grid(noise_vds=(0.7,)).check()
    with pytest.raises(tables.TablesError, match="rising"):
        tables.Grid(lengths=(2.0, 1.0)).check()


def test_corrupt_deck_fails_and_writes_no_table(tmp_path, monkeypatch):
    render = tables.render_deck

    def corrupt(corner, *args):
        text = render(corner, *args)
        return text[: len(text) // 2] if corner == "ss" else text

    monkeypatch.setattr(tables, "render_deck", corrupt)
    with pytest.raises(tables.TablesError, match=r"no table written\n  ss "):
        tables.build(("tt", "ss"), tmp_path / "out", tmp_path / "work", 2, "sky130", TINY)
    assert list((tmp_path / "out").glob("*")) == []


def test_raw_file_with_wrong_plot_count_fails(tiny):
    raw = tiny["base"] / "work" / "tt" / "dc.raw"
    count = len(TINY.lengths) * len(TINY.temps) * len(TINY.vds) * len(TINY.vsb)
    assert len(tables.read_plots(raw, count)) == count
    with pytest.raises(tables.TablesError, match=f"holds {count} plots, {count + 1} expected"):
        tables.read_plots(raw, count + 1)


# NOISE MASK

def noise_case(white, vdsat):
    grid = tables.Grid(lengths=(1.0,), temps=(27,), vds=(1.0,), vsb=(0.0,), vgs_start=1.0, vgs_stop=1.0,
                       vgs_step=0.05, noise_vds=(1.0,), noise_vsb=(0.0,), noise_vgs=(1.0,))
    noise = {"white": np.full((1, 1, 1, 1, 1), white), "flicker": np.full((1, 1, 1, 1, 1), 1e-18),
             "exponent": np.full((1, 1, 1, 1, 1), 0.89)}
    return tables.noise_tables(noise, np.full((1, 1, 1, 1, 1), vdsat), grid, "case")


def test_noise_kept_at_saturation_margin():
    kept = noise_case(1e-24, 1.0 - tables.SATURATION_MARGIN)
    assert kept["sid_white_w"][0, 0, 0, 0, 0] == pytest.approx(1e-25)


def test_noise_just_past_saturation_margin_fails_to_keep():
    with pytest.raises(tables.TablesError, match="no noise point is in saturation"):
        noise_case(1e-24, 1.0 - tables.SATURATION_MARGIN + 0.001)


def test_negative_noise_in_saturation_fails():
    with pytest.raises(tables.TablesError, match="white noise not positive in saturation"):
        noise_case(-1e-24, 0.2)
