import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "gatecheck.py"
CASES = Path(__file__).resolve().parent / "cases" / "gatecheck"
REAL_LOG = CASES / "tt_27c_3v3_schematic_run.txt"


def run_check(*arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figure(done):
    found = re.findall(r"(?m)^gate_error_mv = (\S+)$", done.stdout)
    assert len(found) == 1, done.stdout
    return float(found[0])


def write_log(folder, gate_gp=1.9, drain_gp=1.9, gate_gn=1.9, drain_gn=1.9, extra=""):
    path = folder / "run.log"
    path.write_text(f"gate_gp_v = {gate_gp}\n"
                    f"drain_gp_v = {drain_gp}\n"
                    f"gate_gn_v = {gate_gn}\n"
                    f"drain_gn_v = {drain_gn}\n"
                    f"tail_v = 8.73e-01\n"
                    f"{extra}"
                    f"gain_db = 2.31e+01\n")
    return path


# REAL RUN LOG

def test_real_log_passes():
    done = run_check(REAL_LOG)
    assert done.returncode == 0, done.stderr
    assert figure(done) == pytest.approx(9.09e-5, abs=2e-6)


def test_real_log_through_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text(REAL_LOG.read_text())
    done = run_check(signoff_dir=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done) == pytest.approx(9.09e-5, abs=2e-6)


# LIMIT

def test_gate_15_mv_off_fails(tmp_path):
    done = run_check(write_log(tmp_path, gate_gp="1.915000e+00", drain_gp="1.900000e+00"))
    assert done.returncode != 0
    assert figure(done) == pytest.approx(15.0, abs=1e-6)
    assert "gp" in done.stderr


@pytest.mark.parametrize("gate, error_mv, passes", [
    ("1.909900e+00", 9.9, True),
    ("1.910100e+00", 10.1, False),
])
def test_just_inside_and_past_limit(tmp_path, gate, error_mv, passes):
    done = run_check(write_log(tmp_path, gate_gn=gate, drain_gn="1.900000e+00"))
    assert (done.returncode == 0) is passes, done.stderr
    assert figure(done) == pytest.approx(error_mv, abs=1e-6)


@pytest.mark.parametrize("gate_gp, gate_gn, worst", [
    ("1.904000e+00", "1.902000e+00", 4.0),
    ("1.902000e+00", "1.907000e+00", 7.0),
])
def test_worst_pair_is_reported(tmp_path, gate_gp, gate_gn, worst):
    done = run_check(write_log(tmp_path, gate_gp=gate_gp, gate_gn=gate_gn))
    assert done.returncode == 0, done.stderr
    assert figure(done) == pytest.approx(worst, abs=1e-6)


def test_gate_below_drain_counts(tmp_path):
    done = run_check(write_log(tmp_path, gate_gn="1.888000e+00"))
    assert done.returncode != 0
    assert figure(done) == pytest.approx(12.0, abs=1e-6)


# BAD INPUT

def test_missing_value_fails(tmp_path):
    path = write_log(tmp_path)
    path.write_text(path.read_text().replace("drain_gn_v = 1.9\n", ""))
    done = run_check(path)
    assert done.returncode != 0
    assert "drain_gn_v" in done.stderr
    assert "gate_error_mv" not in done.stdout


@pytest.mark.parametrize("word", ["1.9O0000e+00", "nan", "-nan", "1e999", "", "1.900000e+00,0.000000e+00"])
def test_garbled_number_fails(tmp_path, word):
    done = run_check(write_log(tmp_path, drain_gp=word))
    assert done.returncode != 0
    assert "drain_gp_v" in done.stderr
    assert "gate_error_mv" not in done.stdout


def test_duplicate_with_other_value_fails(tmp_path):
    done = run_check(write_log(tmp_path, extra="gate_gp_v = 1.950000e+00\n"))
    assert done.returncode != 0
    assert "gate_gp_v" in done.stderr


def test_duplicate_with_same_value_passes(tmp_path):
    done = run_check(write_log(tmp_path, extra="gate_gp_v = 1.9\n"))
    assert done.returncode == 0, done.stderr


def test_missing_log_fails(tmp_path):
    done = run_check(tmp_path / "run.log")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_empty_signoff_dir_fails(tmp_path):
    done = run_check(signoff_dir=tmp_path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_no_signoff_dir_and_no_argument_fails():
    done = run_check()
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
