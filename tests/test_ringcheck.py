import argparse
import subprocess
import sys
from pathlib import Path

import pytest

from cavaz import cli
from cavaz.ringcheck import CONTACT_GAP_UM, main as check_main

ROOT = Path(__file__).resolve().parents[1]
BUILT_STAGE = "build/gds/azcomp_stage1.gds"

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import ringcases  # noqa: E402


def ringcheck(capsys, gds, cell=ringcases.CELL, *options):
    code = cli.main(["ringcheck", str(gds), cell, *options])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    return code, lines[0]


def assert_fails(result, reason):
    code, line = result
    assert code == 1
    assert line.startswith("ringcheck: FAIL: ")
    assert reason in line


@pytest.fixture
def good(tmp_path):
    return ringcases.write_case(tmp_path / "good.gds")


# PASSING CELLS

def test_good_ring_passes(capsys, good):
    code, line = ringcheck(capsys, good)
    assert code == 0
    assert line.startswith("ringcheck: PASS ringcase: P+ ring 20.60 x 13.60 um")
    assert "4 pair gates (gp 2, gn 2)" in line


def test_module_entry_point(good):
    result = subprocess.run([sys.executable, "-m", "cavaz", "ringcheck", str(good), ringcases.CELL],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("ringcheck: PASS ")


def test_built_stage_cell_passes(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    if not Path(BUILT_STAGE).is_file():
        pytest.fail(f"{BUILT_STAGE} is missing: run `make build` first")
    code, line = ringcheck(capsys, BUILT_STAGE, "azcomp_stage1")
    assert code == 0, line


# BROKEN RINGS

@pytest.mark.parametrize("gaps", [
    {"tap_gap": True},
    {"met1_gap": True},
    {"tap_gap": True, "met1_gap": True},
])
def test_open_ring_fails(capsys, tmp_path, gaps):
    gds = ringcases.write_case(tmp_path / "open.gds", **gaps)
    assert_fails(ringcheck(capsys, gds), "no closed")


def test_missing_ring_fails(capsys, tmp_path):
    gds = ringcases.write_case(tmp_path / "bare.gds", ring=False)
    assert_fails(ringcheck(capsys, gds), "no P+ tap")


def test_ring_off_ground_fails(capsys, tmp_path):
    gds = ringcases.write_case(tmp_path / "floating.gds", ground_on_ring=False)
    assert_fails(ringcheck(capsys, gds), "not connected to 'vss'")


@pytest.mark.parametrize("gap_um, code", [
    (CONTACT_GAP_UM - 0.01, 0),
    (CONTACT_GAP_UM, 0),
    (CONTACT_GAP_UM + 0.01, 1),
])
def test_licon_gap_limit(capsys, tmp_path, gap_um, code):
    gds = ringcases.write_case(tmp_path / "sparse.gds", licon_gap_um=gap_um)
    result = ringcheck(capsys, gds)
    assert result[0] == code, result[1]
    if code:
        assert_fails(result, "licon1 on the P+ ring leaves a gap")


# The limit is written out here, not read from the module, so that a changed limit
# fails a test instead of moving with it.
def test_licon_gap_of_1_5_um_passes(capsys, tmp_path):
    gds = ringcases.write_case(tmp_path / "sparse.gds", licon_gap_um=1.5)
    code, line = ringcheck(capsys, gds)
    assert code == 0, line


# CHECKS THAT CANNOT RUN

def test_missing_gds_fails(capsys, tmp_path):
    assert_fails(ringcheck(capsys, tmp_path / "absent.gds"), "not found")


@pytest.mark.parametrize("keep", [0, 200])
def test_garbled_gds_fails(capsys, good, keep):
    junk = bytes((index * 37 + 11) % 256 for index in range(4096))
    good.write_bytes(good.read_bytes()[:keep] + junk)
    assert_fails(ringcheck(capsys, good), "cannot read GDS")


def test_missing_cell_fails(capsys, good):
    assert_fails(ringcheck(capsys, good, "nocell"), "cell 'nocell' not in")


def test_unknown_kit_fails(capsys, good):
    assert_fails(ringcheck(capsys, good, ringcases.CELL, "--kit", "nokit"), "unknown kit 'nokit'")


def test_missing_pair_labels_fail(capsys, tmp_path):
    gds = ringcases.write_case(tmp_path / "unlabelled.gds", pair_labels=False)
    assert_fails(ringcheck(capsys, gds), "no label 'gp'")


def test_pair_label_off_every_shape_fails(capsys, tmp_path):
    gds = ringcases.write_case(tmp_path / "stray.gds", gp_on_met2=False)
    assert_fails(ringcheck(capsys, gds), "label 'gp' sits on no shape of its layer")


def test_missing_ground_label_fails(capsys, good):
    assert_fails(ringcheck(capsys, good, ringcases.CELL, "--ground", "gnd"), "no label 'gnd'")


def test_net_without_gates_fails(capsys, good):
    assert_fails(ringcheck(capsys, good, ringcases.CELL, "--pair-nets", "gp,vss"),
                 "pair not found: no NMOS gate on net 'vss'")


# Call the check's own main, not the cli, since the cli also turns any stray exception
# into exit status 1.
@pytest.mark.parametrize("error", [RuntimeError, OSError])
def test_unexpected_error_fails(capsys, good, monkeypatch, error):
    def broken(*args):
        raise error("extraction stopped")

    monkeypatch.setattr("cavaz.ringcheck.Connectivity", broken)
    args = argparse.Namespace(gds=str(good), cell=ringcases.CELL, kit="sky130", pair_nets="gp,gn",
                              ground="vss")
    code = check_main(args)
    output = capsys.readouterr()
    assert code == 1
    assert output.out == f"ringcheck: FAIL: {error.__name__}: extraction stopped\n"
    assert output.err == ""
