import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "preamp_overload.sp"
PERIOD = 100.0
VDD = 3.3
PARAMS = {"vdd": VDD, "inn_v": 1.2, "over_v": 2.1}


def number(text):
    text = text.strip()
    for name, value in PARAMS.items():
        text = text.replace("{" + name + "}", repr(value))
    match = re.fullmatch(r"([-+0-9.eE]+)(n?)", text)
    if match is None:
        raise ValueError(f"unreadable pwl value {text!r}")
    return float(match.group(1))


def sources(text):
    """Each pwl voltage source of a deck as (points in ns and V, repeat time in ns)."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        if not line.startswith("V") or "pwl(" not in line:
            continue
        match = re.fullmatch(r"V\S+ (\S+) 0 .*pwl\(([^)]*)\)(?: r=(\S+))?", line.strip())
        if match is None:
            raise ValueError(f"unparsed source line: {line}")
        values = [number(item) for item in match.group(2).split()]
        if len(values) % 2 or len(values) < 4:
            raise ValueError(f"pwl of {match.group(1)} has an odd or short list")
        points = list(zip(values[0::2], values[1::2]))
        if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
            raise ValueError(f"pwl of {match.group(1)} goes back in time")
        repeat = number(match.group(3)) if match.group(3) else None
        found[match.group(1)] = (points, repeat)
    return found


def edges(points, repeat):
    """The rising and falling edges of one steady period, times folded into 0 to 100 ns."""
    start = repeat or 0.0
    folded = []
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if time0 < start or value0 == value1:
            continue
        shift = PERIOD * (time0 // PERIOD)
        folded.append((time0 - shift, time1 - shift, "rise" if value1 > value0 else "fall"))
    return folded


def edge(table, net, direction):
    found = [(begin, end) for begin, end, kind in edges(*table[net]) if kind == direction]
    if len(found) != 1:
        raise ValueError(f"{net} has {len(found)} {direction} edges in a period, expected one")
    return found[0]


def check_order(text):
    table = sources(text)
    for net in ("pc", "pcb", "wab", "wcb", "pa", "pab", "eqb", "az1b", "az2b", "az3b", "wob", "wvb", "inp"):
        if net not in table:
            raise ValueError(f"no pwl source drives {net}")
    for net in ("pc", "pcb", "wab", "wcb", "pa", "pab", "eqb", "az1b", "az2b", "az3b", "wob", "wvb"):
        points, repeat = table[net]
        start = repeat or 0.0
        at_start = [value for time, value in points if time == start][-1]
        if points[-1][0] != start + PERIOD or points[-1][1] != at_start:
            raise ValueError(f"{net} does not repeat every {PERIOD} ns")

    def before(first, second, what):
        if not first[1] <= second[0]:
            raise ValueError(f"out of order: {what} ({first} then {second})")

    # start of auto-zero
    compare_open = edge(table, "pc", "fall")
    if edge(table, "pcb", "rise") != compare_open or compare_open[0] < 3.0:
        raise ValueError("the compare gate halves do not open together from 3 ns")
    equaliser_close = edge(table, "eqb", "fall")
    if equaliser_close[0] < 3.0:
        raise ValueError("the equalisers close before 3 ns")
    before(compare_open, edge(table, "wcb", "rise"), "compare gates open before their wells leave inp")
    before(edge(table, "wcb", "rise"), edge(table, "wab", "fall"), "input wells break before make")
    before(edge(table, "wab", "fall"), edge(table, "pa", "rise"), "auto-zero gate wells on inn before the gates close")
    if edge(table, "pab", "fall") != edge(table, "pa", "rise"):
        raise ValueError("the auto-zero gate halves do not close together")
    before(edge(table, "pa", "rise"), edge(table, "wob", "fall"), "plates on inn before the stage wells reach the outputs")
    before(edge(table, "wvb", "rise"), edge(table, "wob", "fall"), "stage wells break before make")
    before(edge(table, "eqb", "rise"), edge(table, "az1b", "fall"), "equalisers open before the switches close")

    # release
    releases = [edge(table, f"az{stage}b", "rise") for stage in (1, 2, 3)]
    before(releases[0], releases[1], "az1 before az2")
    before(releases[1], releases[2], "az2 before az3")
    before(releases[2], edge(table, "wob", "rise"), "switches open before the stage wells leave the outputs")
    before(edge(table, "wob", "rise"), edge(table, "wvb", "fall"), "stage wells break before make")
    reads = [float(time) % PERIOD for time in re.findall(r"find d\d at=([0-9.]+)n", text)]
    if not reads:
        raise ValueError("no stored difference is read")
    for read in reads:
        if not edge(table, "wvb", "fall")[1] <= read <= edge(table, "pa", "fall")[0]:
            raise ValueError(f"a read at {read} ns is not between the wells reaching vdd and the plates moving")
    before(edge(table, "pa", "fall"), edge(table, "wab", "rise"), "auto-zero gates open before their wells leave inn")
    before(edge(table, "wab", "rise"), edge(table, "wcb", "fall"), "input wells break before make")
    before(edge(table, "wcb", "fall"), edge(table, "pc", "rise"), "compare gate wells on inp before the gates close")

    # full-scale input, which moves only while the compare gate well is on inp or on vdd
    wells_on_vdd = edge(table, "wab", "fall")[1]
    for begin, end, kind in edges(*table["inp"]):
        if kind == "rise" and begin < edge(table, "pc", "rise")[0]:
            raise ValueError("inp rises before its compare gate closes")
        if kind == "fall" and begin < wells_on_vdd:
            raise ValueError("inp falls while the compare gate well is still on it")


def test_deck_keeps_the_order_of_the_plan():
    check_order(DECK.read_text())


def test_swapped_input_wells_are_caught():
    text = DECK.read_text()
    swapped = text.replace("3.2n 0 3.3n {vdd} 55.85n", "3.6n 0 3.7n {vdd} 55.85n")
    assert swapped != text, "the wcb line changed; update this test"
    with pytest.raises(ValueError, match="break before make"):
        check_order(swapped)


def test_late_auto_zero_gates_are_caught():
    text = DECK.read_text()
    late = text.replace("3.5n 0 4n {vdd}", "4.4n 0 5.4n {vdd}").replace("3.5n {vdd} 4n 0", "4.4n {vdd} 5.4n 0")
    assert late.count("5.4n") == 2, "the pa and pab lines changed; update this test"
    with pytest.raises(ValueError, match="plates on inn before the stage wells"):
        check_order(late)


def test_missing_source_fails():
    text = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith("Vwab "))
    with pytest.raises(ValueError, match="no pwl source drives wab"):
        check_order(text)


def test_garbled_pwl_fails():
    text = DECK.read_text().replace("3.5n 0 4n {vdd}", "3.5n 0 4x {vdd}", 1)
    with pytest.raises(ValueError, match="unreadable pwl value"):
        check_order(text)
