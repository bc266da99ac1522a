import math
import re
import subprocess

import pytest

from decks import ROOT, write_deck

DECK = ROOT / "doc" / "preamp_noise_check.sp"
SPICE = ROOT / "build" / "spice"
REPLACED = {"xncp0": "rncp0", "xncn0": "rncn0"}

# preamp_noise at tt, 27 C, 3.3 V on the schematic of trial 343, from
# `signoff sim -j 1 signoff/azcomp.toml preamp_noise --schematic --corner tt --at temp=27 --at vdd=3.3`
BENCH_COMPARE_UVRMS = 71.74
BENCH_REPLACED_UVRMS = 11.85


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if found is None:
        pytest.fail(f"no .subckt {name} in the text given")
    lines = [" ".join(line.lower().split()) for line in found.group(2).splitlines()]
    return found.group(1).lower().split(), {line.split()[0]: line for line in lines if line and line[0] != "*"}


def figures(text, names):
    found = dict(re.findall(r"(?m)^([a-z_0-9]+) = (\S+)$", text))
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"{', '.join(missing)} not printed by the deck")
    values = {name: float(found[name]) for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            pytest.fail(f"{name} = {value} is not finite")
    return values


# COPIES AGAINST THE BUILT NETLISTS

def test_input_gates_copy_matches_the_built_cell():
    ports, copied = subcircuit(DECK.read_text(), "inputs_resistive")
    built_ports, built = subcircuit((SPICE / "azcomp_inputs.spice").read_text(), "azcomp_inputs")
    assert ports == built_ports
    for device, resistor in REPLACED.items():
        drain, _, source, _ = built.pop(device).split()[1:5]
        assert copied.pop(resistor).split()[1:3] == [drain, source]
    assert copied == built


def test_chain_copy_matches_the_built_cell():
    ports, copied = subcircuit(DECK.read_text(), "preamp_resistive")
    built_ports, built = subcircuit((SPICE / "azcomp_preamp.spice").read_text(), "azcomp_preamp")
    assert ports == built_ports
    assert {name: line.replace("inputs_resistive", "azcomp_inputs") for name, line in copied.items()} == built


def test_replica_has_the_sizes_of_the_replaced_device():
    _, built = subcircuit((SPICE / "azcomp_inputs.spice").read_text(), "azcomp_inputs")
    replica = re.search(r"(?im)^xreplica\s.*$", DECK.read_text())
    assert replica is not None
    assert replica.group(0).lower().split()[5:] == built["xncp0"].split()[5:]


# ONE RUN AGAINST THE BENCH

def test_noise_agrees_with_the_bench(tmp_path):
    changes = [(f"../spice/azcomp_{cell}.spice", str(SPICE / f"azcomp_{cell}.spice")) for cell in ("stage2", "stage3")]
    write_deck(DECK, tmp_path, "run.sp", changes)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    values = figures(done.stdout, ["r_device", "r_channel", "r_placed_p", "r_placed_n",
                                   "vn_compare_uvrms", "vn_resistors_uvrms"])
    assert values["r_placed_p"] == pytest.approx(values["r_device"], rel=1e-5)
    assert values["r_placed_n"] == pytest.approx(values["r_device"], rel=1e-5)
    assert 0 < values["r_device"] - values["r_channel"] < 0.05 * values["r_channel"]

    # The bench puts 4kT gds across the terminals, 1% rms over the whole device's 4kT/r_device.
    assert values["vn_compare_uvrms"] == pytest.approx(BENCH_COMPARE_UVRMS, rel=0.005)
    assert values["vn_resistors_uvrms"] == pytest.approx(BENCH_REPLACED_UVRMS, rel=0.02)


def test_missing_subcircuit_fails():
    with pytest.raises(pytest.fail.Exception, match="no .subckt azcomp_inputs"):
        subcircuit("* empty\n", "azcomp_inputs")


def test_missing_figure_fails():
    with pytest.raises(pytest.fail.Exception, match="vn_compare_uvrms not printed"):
        figures("vn_resistors_uvrms = 1.2e+01\n", ["vn_compare_uvrms", "vn_resistors_uvrms"])
