import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cavaz import delays
from cavaz.kits import UnknownKit

COMMITTED = Path("design/delays.toml")
SEPARATOR = "\n\n[[crossing]]\n"


@pytest.fixture(scope="module")
def table():
    return delays.load(COMMITTED)


def blocks():
    header, *rows = COMMITTED.read_text().split(SEPARATOR)
    assert len(rows) == len(delays.CROSSINGS)
    return header, rows


def write(folder, header, rows):
    path = folder / "delays.toml"
    path.write_text(header + "".join(SEPARATOR + row for row in rows))
    return path


def changed(folder, old, new, count=1):
    text = COMMITTED.read_text()
    assert text.count(old) >= count, old
    path = folder / "delays.toml"
    path.write_text(text.replace(old, new, count))
    return path


# COMMITTED TABLE

def test_committed_table_holds_every_crossing(table):
    assert sorted(table) == sorted(delays.CROSSINGS)
    assert delays.stretch(table, "tt", 27, 3.3) == 1.0


def test_slowest_is_hot_and_fastest_is_cold(table):
    slowest = max(table, key=table.get)
    fastest = min(table, key=table.get)
    assert slowest[1] == 125.0
    assert fastest[1] == -40.0
    assert table[slowest] > 1 > table[fastest]


def test_unknown_crossing_fails(table):
    with pytest.raises(delays.DelayError, match="no stretch for tt, 85 C, 3.3 V"):
        delays.stretch(table, "tt", 85, 3.3)
    with pytest.raises(delays.DelayError, match="no stretch for xx"):
        delays.stretch(table, "xx", 27, 3.3)


# DAMAGED TABLES

def test_missing_file_fails(tmp_path):
    with pytest.raises(delays.DelayError, match="not found"):
        delays.load(tmp_path / "delays.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "delays.toml"
    path.write_text('reference = {corner = "tt", temp\n')
    with pytest.raises(delays.DelayError, match="not valid TOML"):
        delays.load(path)


def test_missing_crossing_fails(tmp_path):
    header, rows = blocks()
    with pytest.raises(delays.DelayError, match="1 crossings missing, the first \\('fs', 125.0, 3.6\\)"):
        delays.load(write(tmp_path, header, rows[:-1]))


def test_duplicated_crossing_fails(tmp_path):
    header, rows = blocks()
    with pytest.raises(delays.DelayError, match="crossing 46: \\('tt', -40.0, 3.0\\) appears twice"):
        delays.load(write(tmp_path, header, rows + rows[:1]))


def test_negative_delay_fails(tmp_path):
    with pytest.raises(delays.DelayError, match="crossing 1: delay_ps must be positive"):
        delays.load(changed(tmp_path, "delay_ps = ", "delay_ps = -"))


def test_zero_stretch_fails(tmp_path):
    with pytest.raises(delays.DelayError, match="crossing 1: stretch must be positive"):
        delays.load(changed(tmp_path, "stretch = 0.9705", "stretch = 0.0"))


def test_text_delay_fails(tmp_path):
    header, rows = blocks()
    rows[0] = rows[0].replace("delay_ps = ", 'delay_ps = "fast" # ')
    with pytest.raises(delays.DelayError, match="crossing 1: delay_ps is not a number"):
        delays.load(write(tmp_path, header, rows))


def test_wrong_reference_stretch_fails(tmp_path):
    with pytest.raises(delays.DelayError, match="reference crossing has a stretch of 1.01, not 1"):
        delays.load(changed(tmp_path, "stretch = 1.0000", "stretch = 1.0100"))


def test_wrong_reference_crossing_fails(tmp_path):
    old = 'reference = {corner = "tt", temp = 27.0, vdd = 3.3}'
    with pytest.raises(delays.DelayError, match="reference must be"):
        delays.load(changed(tmp_path, old, old.replace("3.3", "3.0")))


def test_stretch_off_its_delay_fails(tmp_path):
    with pytest.raises(delays.DelayError, match="its delay gives 0.9705"):
        delays.load(changed(tmp_path, "stretch = 0.9705", "stretch = 0.9800"))


# RUN LIMITS

def test_no_jobs_fails(tmp_path):
    with pytest.raises(delays.DelayError, match="at least 1, not 0"):
        delays.run(tmp_path / "delays.toml", tmp_path, jobs=0)


def test_crossing_off_the_grid_fails(tmp_path):
    with pytest.raises(delays.DelayError, match="not one of the 45 crossings"):
        delays.measure("tt", 85, 3.3, tmp_path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(UnknownKit, match="unknown kit 'nokit'"):
        delays.measure("tt", 27, 3.3, tmp_path, kit="nokit")


# NGSPICE RERUN

def test_slow_corner_rerun_matches_table(table, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    crossings = (("ss", 125.0, 3.0), delays.REFERENCE)
    with ThreadPoolExecutor(max_workers=2) as pool:
        slow, reference = pool.map(lambda crossing: delays.measure(*crossing, tmp_path), crossings)
    assert slow / reference == pytest.approx(delays.stretch(table, "ss", 125, 3.0), rel=0.02)
