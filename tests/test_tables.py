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
FULL = Path(__file__).resolve().parent.parent / "design" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
WIDTH = 5.0
POINTS = ((5.0, 1.0, 0.9, 1.5, 0.0), (5.0, 1.0, 1.2, 1.5, 0.0),     # W, L, VGS, VDS, VSB on the fixture's grid
          (1.0, 1.0, 0.9, 1.5, 0.0), (1.0, 1.0, 1.2, 1.5, 0.0))
TAGS = [f"{device[0]}{index}" for index in range(len(POINTS)) for device in ("nfet", "pfet")]
TINY = tables.Grid(widths=(1.0, 5.0), lengths=(1.0,), temps=(27,), vds=(0.05, 1.5), vsb=(0.0,),
                   vgs_start=0.8, vgs_stop=1.2, vgs_step=0.005,
                   noise_vds=(0.05, 1.5), noise_vsb=(0.0,), noise_vgs=(1.0,))


# DIRECT OPERATING POINTS

def direct_deck(corner):
    lines = [f"direct operating points of the 5 V devices at {corner}",
             f".lib {KIT} {corner}", ".temp 27"]
    prints = []
    for index, (width, length, vgs, vds, vsb) in enumerate(POINTS):
        for device, sign in (("nfet", 1), ("pfet", -1)):
            tag = f"{device[0]}{index}"
            lines += [f"Vg{tag} g{tag} 0 {sign * vgs} ac 1",
                      f"Vd{tag} d{tag} 0 {sign * vds}",
                      f"Vb{tag} b{tag} 0 {-sign * vsb}",
                      f"X{tag} d{tag} g{tag} 0 b{tag} {MODELS[device]} W={width} L={length} nf=1 "
                      f"AD={width * 0.29:g} AS={width * 0.29:g} PD={2 * (width + 0.29):g} PS={2 * (width + 0.29):g}"]
            instance = f"@m.x{tag}.m{MODELS[device]}"
            prints += [f"let {tag}_id = {-sign}*i(vd{tag})", f"let {tag}_gm = {instance}[gm]",
                       f"let {tag}_gds = {instance}[gds]", f"print {tag}_id {tag}_gm {tag}_gds"]
    ac = [line for tag in TAGS
          for line in (f"let {tag}_cgg = -imag(i(vg{tag}))/(2*pi*1e5)", f"print {tag}_cgg")]
    return "\n".join(lines + [".control", "op", *prints, "ac lin 1 1e5 1e5", *ac, ".endc", ".end", ""])


def run_direct(corner, folder):
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "direct.sp").write_text(direct_deck(corner))
    done = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert len(values) == 4 * len(TAGS), done.stdout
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
    width = POINTS[index][0]
    return {"id_w": drain / width, "gm_id": values[f"{tag}_gm"] / drain, "gds_id": values[f"{tag}_gds"] / drain}


@pytest.mark.parametrize("corner", tables.CORNERS)
@pytest.mark.parametrize("device", MODELS)
def test_fixture_matches_direct_op(direct, corner, device):
    table = gmid.load(CASES / gmid.file_name(device, corner))
    for index, (width, length, vgs, vds, vsb) in enumerate(POINTS):
        for name, value in expected(direct[corner], device, index).items():
            found = table.width(width).value(name, length, vgs, vds, vsb, 27)
            assert found == pytest.approx(value, rel=0.01), (name, width, vgs)


@pytest.mark.parametrize("device", MODELS)
def test_fixture_gate_capacitance_matches_ac(direct, device):
    table = gmid.load(CASES / gmid.file_name(device, "tt"))
    for index, (width, length, vgs, vds, vsb) in enumerate(POINTS):
        measured = direct["tt"][f"{device[0]}{index}_cgg"]
        found = table.width(width).value("cgg_w", length, vgs, vds, vsb, 27) * width
        assert found == pytest.approx(measured, rel=0.01)


@pytest.mark.parametrize("device", MODELS)
def test_tiny_build_matches_direct_op(direct, tiny, device):
    for index, (width, length, vgs, vds, vsb) in enumerate(POINTS):
        for name, value in expected(direct["tt"], device, index).items():
            assert tiny[device].width(width).value(name, length, vgs, vds, vsb, 27) == pytest.approx(value, rel=0.01)


# The kit bins in W, so a 1 um finger is not a fifth of a 5 um one.
@pytest.mark.parametrize("device", MODELS)
def test_width_changes_the_device(tiny, device):
    narrow, wide = (tiny[device].width(width).value("gm_id", 1.0, 1.0, 1.5, 0.0, 27) for width in (1.0, 5.0))
    assert abs(narrow / wide - 1) > 0.02


@pytest.mark.parametrize("device", MODELS)
def test_gm_matches_finite_difference(tiny, device):
    table, step = tiny[device].width(WIDTH), 0.005
    current = {vgs: table.value("id_w", 1.0, vgs, 1.5, 0.0, 27) for vgs in (1.0 - step, 1.0, 1.0 + step)}
    difference = (current[1.0 + step] - current[1.0 - step]) / (2 * step)
    gm = table.value("gm_id", 1.0, 1.0, 1.5, 0.0, 27) * current[1.0]
    assert difference == pytest.approx(gm, rel=0.01)


def test_tiny_table_names_its_generator(tiny):
    generator = tiny["nfet"].generator
    assert generator.startswith("cavaz tables, kit ") and str(KIT) in generator and "ngspice-45" in generator
    assert not re.search(r"\d{4}-\d\d-\d\d", generator)


# BETWEEN GRID POINTS
# Drawn widths at the biases where stage 1 sits: the pair at VSB 0.5 to 1 V, the bleeder at
# VDS 1 to 1.5 V hot, the diode, the tail and the closed switch.
BETWEEN = (("nfet", 5.0, 1.0, 1.00, 1.10, 0.85, 27), ("nfet", 5.0, 1.0, 1.05, 1.05, 0.62, 125),
           ("nfet", 5.0, 1.0, 0.95, 0.95, 0.95, -40), ("pfet", 3.0, 4.0, 1.20, 1.35, 0.0, 125),
           ("pfet", 3.0, 4.0, 1.15, 1.12, 0.0, 125), ("pfet", 2.0, 2.0, 1.30, 1.30, 0.0, 27),
           ("nfet", 4.0, 2.0, 1.00, 0.70, 0.0, 27), ("pfet", 1.0, 0.5, 1.60, 0.05, 0.0, -40))


def between_deck():
    lines = ["operating points between the table's grid points", f".lib {KIT} tt"]
    steps = []
    for temp in sorted({point[-1] for point in BETWEEN}):
        steps += [f"option temp={temp}", "op"]
        for index, (device, width, length, vgs, vds, vsb, celsius) in enumerate(BETWEEN):
            if celsius == temp:
                instance = f"@m.x{index}.m{MODELS[device]}"
                sign = 1 if device == "nfet" else -1
                steps += [f"let p{index}_id = {-sign}*i(vd{index})", f"let p{index}_gm = {instance}[gm]",
                          f"let p{index}_gds = {instance}[gds]", f"print p{index}_id p{index}_gm p{index}_gds"]
    for index, (device, width, length, vgs, vds, vsb, _) in enumerate(BETWEEN):
        sign = 1 if device == "nfet" else -1
        lines += [f"Vg{index} g{index} 0 {sign * vgs}", f"Vd{index} d{index} 0 {sign * vds}",
                  f"Vb{index} b{index} 0 {-sign * vsb}",
                  f"X{index} d{index} g{index} 0 b{index} {MODELS[device]} W={width} L={length} nf=1 "
                  f"AD={width * 0.29:.4g} AS={width * 0.29:.4g} PD={2 * (width + 0.29):.4g} PS={2 * (width + 0.29):.4g}"]
    return "\n".join(lines + [".control", *steps, ".endc", ".end", ""])


@pytest.fixture(scope="module")
def between(tmp_path_factory):
    if not (FULL / ".complete").is_file():
        pytest.fail(f"{FULL} is not complete, run `make tables`")
    folder = tmp_path_factory.mktemp("between")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "between.sp").write_text(between_deck())
    done = subprocess.run(["ngspice", "-b", "between.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert len(values) == 3 * len(BETWEEN)
    return values, {device: gmid.load(FULL / gmid.file_name(device, "tt")) for device in MODELS}


@pytest.mark.parametrize("index", range(len(BETWEEN)))
def test_full_table_between_grid_points(between, index):
    device, width, length, vgs, vds, vsb, temp = BETWEEN[index]
    values, full = between
    table = full[device].width(width)
    drain = values[f"p{index}_id"]
    expected = {"id_w": (drain / width, 0.01), "gm_id": (values[f"p{index}_gm"] / drain, 0.01),
                "gds_id": (values[f"p{index}_gds"] / drain, 0.02)}
    for name, (value, tolerance) in expected.items():
        assert table.value(name, length, vgs, vds, vsb, temp) == pytest.approx(value, rel=tolerance), name


# LOOKUPS

@pytest.fixture
def fixture_table():
    return gmid.load(CASES / gmid.file_name("nfet", "tt")).width(WIDTH)


def test_width_not_in_the_table_fails():
    table_set = gmid.load(CASES / gmid.file_name("pfet", "tt"))
    assert table_set.width(1.0).width_um == 1.0
    assert table_set.width(5.0).width_um == 5.0
    for width in (2.0, 4.99, 5.01, 10.0):
        with pytest.raises(gmid.TableError, match=f"W {width:g} um is not one of the table's widths"):
            table_set.width(width)
    with pytest.raises(gmid.TableError, match="is not a number"):
        table_set.width(math.nan)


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
    table = tiny["nfet"].width(WIDTH)
    assert table.value("sid_white_w", 1.0, 1.0, 1.5, 0.0, 27) > 0
    with pytest.raises(gmid.TableError, match="saturation only"):
        table.value("sid_white_w", 1.0, 1.0, 0.05, 0.0, 27)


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


def test_noise_axis_off_the_main_grid_fails(tmp_path):
    with np.load(CASES / gmid.file_name("nfet", "tt")) as archive:
        content = {name: archive[name] for name in archive.files}
    content["noise_vds"] = np.array([1.4])
    path = tmp_path / "noise_axis.npz"
    np.savez(path, **content)
    with pytest.raises(gmid.TableError, match=r"noise_vds noise grid value 1.4 is not on the main grid"):
        gmid.load(path)


def test_old_format_asks_for_a_rebuild(tmp_path):
    with np.load(CASES / gmid.file_name("nfet", "tt")) as archive:
        content = {name: archive[name] for name in archive.files}
    content["format"] = np.str_("cavaz-gmid-1")
    path = tmp_path / "old.npz"
    np.savez(path, **content)
    with pytest.raises(gmid.TableError, match="cavaz-gmid-2 expected; run `make tables`"):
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
    found = gmid.worst_over(corners, "vth", "greatest", w=WIDTH, l=1.0, vds=1.5, vsb=0.0, vgs=1.0)
    every = {(corner, temp): table.width(WIDTH).value("vth", 1.0, 1.0, 1.5, 0.0, temp)
             for corner, table in corners.items() for temp in table.temps}
    assert found.value == max(every.values())
    assert every[(found.corner, found.temp)] == found.value
    lowest = gmid.worst_over(corners, "id_w", "least", w=WIDTH, l=1.0, vds=1.5, vsb=0.0, gm_id=10.0)
    assert lowest.value == min(table.width(WIDTH).at_gm_id("id_w", 10.0, 1.0, 1.5, 0.0, temp)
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


def test_build_removes_raw_files(tiny):
    assert not list((tiny["base"] / "work").rglob("*.raw"))


# RAW FILES

@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    run = tables.prepare("tt", TINY, KIT, tmp_path_factory.mktemp("raw"))
    tables.run_all([run], 1)
    return run


def test_raw_file_with_wrong_plot_count_fails(raw):
    count = len(TINY.temps) * len(TINY.vds) * len(TINY.vsb)
    assert len(tables.read_plots(raw.dc_raw, count)) == count
    with pytest.raises(tables.TablesError, match=f"holds {count} plots, {count + 1} expected"):
        tables.read_plots(raw.dc_raw, count + 1)


def test_raw_reader_against_spicelib(raw):
    from spicelib import RawRead

    ours = tables.read_plots(raw.dc_raw, len(TINY.vds))
    theirs = RawRead(str(raw.dc_raw), traces_to_read="*", verbose=False).plots
    name = f"@{tables.instance('pfet', 1)}[gm]"
    for plot, other in zip(ours, theirs):
        assert np.array_equal(plot.wave(name), other.get_wave(name))
        assert np.array_equal(plot.wave("v(v-sweep)"), other.get_wave("v(v-sweep)"))


@pytest.mark.parametrize("cut, message", [
    (lambda data: data[:-8], "the file is truncated"),
    (lambda data: data[:data.index(b"Binary:")], "no binary section"),
    (lambda data: data.replace(b"Flags: real", b"Flags: cplx", 1), "only real plots"),
    (lambda data: data.replace(b"No. Points:", b"No. Pts:", 1), "lacks its variable or point count"),
    (lambda data: data.replace(b"\t0\tv(v-sweep)", b"\tx\tv(v-sweep)", 1), "cannot read variable line"),
])
def test_garbled_raw_file_fails(raw, tmp_path, cut, message):
    path = tmp_path / "garbled.raw"
    path.write_bytes(cut(raw.dc_raw.read_bytes()))
    with pytest.raises(tables.TablesError, match=message):
        tables.read_plots(path, len(TINY.vds))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="cannot read"):
        tables.read_plots(tmp_path / "none.raw", 1)


def test_unknown_vector_fails(raw):
    plot = tables.read_plots(raw.dc_raw, len(TINY.vds))[0]
    with pytest.raises(tables.TablesError, match="no vector @m.xn9"):
        tables.parameter(plot, "nfet", 9, "gm")


# NOISE MASK

def noise_case(white, vdsat):
    grid = tables.Grid(widths=(1.0,), lengths=(1.0,), temps=(27,), vds=(1.0,), vsb=(0.0,), vgs_start=1.0,
                       vgs_stop=1.0, vgs_step=0.05, noise_vds=(1.0,), noise_vsb=(0.0,), noise_vgs=(1.0,))
    one = (1, 1, 1, 1, 1, 1)
    noise = {"white": np.full(one, white), "flicker": np.full(one, 1e-18), "exponent": np.full(one, 0.89)}
    return tables.noise_tables(noise, np.full(one, vdsat), grid, "case")


def test_noise_kept_at_saturation_margin():
    kept = noise_case(1e-24, 1.0 - tables.SATURATION_MARGIN)
    assert kept["sid_white_w"][0, 0, 0, 0, 0, 0] == pytest.approx(1e-24)


def test_noise_just_past_saturation_margin_fails_to_keep():
    with pytest.raises(tables.TablesError, match="no noise point is in saturation"):
        noise_case(1e-24, 1.0 - tables.SATURATION_MARGIN + 0.001)


def test_negative_noise_in_saturation_fails():
    with pytest.raises(tables.TablesError, match="white noise not positive in saturation"):
        noise_case(-1e-24, 0.2)


# INTERPOLATION

def test_four_node_pchip_matches_scipy():
    from scipy.interpolate import PchipInterpolator

    rng = np.random.default_rng(7)
    for case in range(400):
        axis = np.sort(rng.uniform(0.0, 5.0, 4)) + np.arange(4) * 0.01
        data = rng.normal(size=(4, 3))
        if case % 3 == 0:
            data = np.cumsum(np.abs(data), axis=0)
        if case % 5 == 0:
            data[2] = data[1]
        point = rng.uniform(axis[0], axis[3])
        assert np.allclose(gmid.pchip4(axis, data, point), PchipInterpolator(axis, data, axis=0)(point),
                           rtol=1e-12, atol=1e-12)
