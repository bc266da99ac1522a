import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from decks import PDK_ROOT

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "preamp_noise.py"
CASES = Path(__file__).resolve().parent / "cases" / "noise"
CELLS = ("azcomp_preamp", "azcomp_inputs", "azcomp_stage1", "azcomp_stage2", "azcomp_stage3", "azcomp_bias")

_spec = importlib.util.spec_from_file_location("preamp_noise", SCRIPT)
preamp_noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(preamp_noise)
NoiseBenchError = preamp_noise.NoiseBenchError

RESTING = {"vgs": 1.65, "vth": 1.14, "vds": -8e-13, "gds": 7.76e-4}


def found(case, net):
    cells = preamp_noise.parse_netlist((CASES / case).read_text())
    devices, _ = preamp_noise.devices_of(cells)
    return preamp_noise.gated_by(devices, net)


def names(devices):
    return sorted(device.simulated for device in devices)


def raw_text(vectors, plot="Noise Spectral Density Curves"):
    rows = list(zip(*vectors.values()))
    complex_values = any(isinstance(value, complex) for row in rows for value in row)
    lines = ["Title: test", f"Plotname: {plot}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(vectors)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        words = [f"{value.real:.12e},{value.imag:.12e}" if complex_values else f"{value:.12e}" for value in row]
        lines.append(f" {index}\t{words[0]}")
        lines += [f"\t{word}" for word in words[1:]]
    return "\n".join(lines) + "\n"


# DEVICE FINDER, HIERARCHICAL

def test_hierarchical_finds_every_nmos_on_the_net():
    assert names(found("hierarchical.spice", "pc")) == [
        "m.xdut.xgates.xside_n.xn0.msky130_fd_pr__nfet_g5v0d10v5",
        "m.xdut.xgates.xside_p.xn0.msky130_fd_pr__nfet_g5v0d10v5",
        "m.xdut.xload.xt0.msky130_fd_pr__nfet_g5v0d10v5",
    ]


def test_hierarchical_resolves_nets_through_two_levels():
    device = next(device for device in found("hierarchical.spice", "pc") if device.path[1] == "xside_p")
    assert device.nodes == ("platep", "pc", "inp", "vss")


def test_hierarchical_other_phase():
    assert names(found("hierarchical.spice", "pa")) == [
        "m.xdut.xgates.xside_n.xr0.msky130_fd_pr__nfet_g5v0d10v5",
        "m.xdut.xgates.xside_p.xr0.msky130_fd_pr__nfet_g5v0d10v5",
    ]


def test_hierarchical_keeps_only_the_resting_devices():
    devices = found("hierarchical.spice", "pc")
    point = {device.simulated: dict(RESTING) for device in devices}
    point["m.xdut.xload.xt0.msky130_fd_pr__nfet_g5v0d10v5"] = {"vgs": 1.0, "vth": 0.8, "vds": 0.9, "gds": 1e-7}
    chosen = preamp_noise.fully_on(devices, point, "pc", 27)
    assert names(chosen) == ["m.xdut.xgates.xside_n.xn0.msky130_fd_pr__nfet_g5v0d10v5",
                             "m.xdut.xgates.xside_p.xn0.msky130_fd_pr__nfet_g5v0d10v5"]


# DEVICE FINDER, FLAT

def test_flat_finds_the_renumbered_devices():
    devices = found("flat.spice", "pc")
    assert names(devices) == ["m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5", "m.xdut.x5.msky130_fd_pr__nfet_g5v0d10v5"]
    assert {device.nodes for device in devices} == {("inp", "pc", "platep", "vss"), ("platen", "pc", "inn", "vss")}


def test_flat_inner_net_is_found_under_its_extracted_name():
    cells = preamp_noise.parse_netlist((CASES / "flat.spice").read_text())
    _, nets = preamp_noise.devices_of(cells)
    assert preamp_noise.net_name(nets, "xstage1.gp") == "xstage1_gp"
    with pytest.raises(NoiseBenchError, match="xstage2.gp"):
        preamp_noise.net_name(nets, "xstage2.gp")


# DEVICE FINDER, NOTHING TO FIND

def test_no_nmos_on_the_net_fails():
    with pytest.raises(NoiseBenchError, match="no NMOS of azcomp_preamp has its gate on pc"):
        found("none.spice", "pc")


@pytest.mark.parametrize("values", [
    {"vgs": 1.65, "vth": 1.70, "vds": 0.0, "gds": 1e-9},          # below threshold
    {"vgs": 1.65, "vth": 1.14, "vds": 3e-3, "gds": 7e-4},         # just past kT/q / 10 at 27 C
])
def test_no_fully_on_nmos_fails(values):
    devices = found("flat.spice", "pc")
    point = {device.simulated: dict(values) for device in devices}
    with pytest.raises(NoiseBenchError, match="no NMOS with its gate on pc is fully on"):
        preamp_noise.fully_on(devices, point, "pc", 27)


def test_missing_operating_point_fails():
    devices = found("flat.spice", "pc")
    with pytest.raises(NoiseBenchError, match="no operating point"):
        preamp_noise.fully_on(devices, {devices[0].simulated: dict(RESTING)}, "pc", 27)


def test_missing_top_cell_fails():
    with pytest.raises(NoiseBenchError, match="no .subckt azcomp_preamp"):
        preamp_noise.devices_of(preamp_noise.parse_netlist(".subckt other a b\nR1 a b 1k\n.ends other\n"))


def test_unclosed_subcircuit_fails():
    with pytest.raises(NoiseBenchError, match="no .ends"):
        preamp_noise.parse_netlist(".subckt azcomp_preamp a b\nR1 a b 1k\n")


def test_command_fails_on_a_netlist_without_switches(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(CASES / "none.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert "no NMOS of azcomp_preamp has its gate on pc" in done.stderr
    assert " = " not in done.stdout


def test_command_without_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "is not set" in done.stderr


# 4kT g REPLACEMENT

def test_thermal_density_against_hand_figure():
    # 4 x 1.380649e-23 x 300.15 K x 1 mS x (1 kOhm)^2
    assert preamp_noise.thermal_density(27, 1e-3, 1000) == pytest.approx(1.6576e-17, rel=1e-4)
    assert preamp_noise.thermal_density(27, 1e-3, complex(600, 800)) == pytest.approx(1.6576e-17, rel=1e-4)


def test_thermal_density_rejects_a_conductance_that_is_not_positive():
    for conductance in (0.0, -1e-3, math.nan):
        with pytest.raises(NoiseBenchError, match="not positive"):
            preamp_noise.thermal_density(27, conductance, 1000)


def test_negative_kit_term_is_replaced():
    assert preamp_noise.replaced_spectrum([4e-16, 3e-16], [[-1e-16, -2e-16]], [[2e-16, 2e-16]]) == pytest.approx(
        [7e-16, 7e-16])


def test_spectrum_still_negative_after_replacement_fails():
    with pytest.raises(NoiseBenchError, match="negative noise is left"):
        preamp_noise.replaced_spectrum([1e-16, -3e-16], [[-1e-16, -1e-16]], [[2e-16, 2e-16]])


def test_flat_density_integrates_to_its_band():
    frequencies = [1e3 * 10 ** (index / 20) for index in range(81)]
    total = preamp_noise.integrate(frequencies, [1e-16] * 81)
    assert total == pytest.approx(1e-16 * (10e6 - 1e3), rel=2e-3)


def test_replacement_through_the_run_files(tmp_path):
    # Two devices: the kit reads -2e-16 and +1e-16 V^2/Hz at the output for them. Each has 0.5 mS and
    # 2 kOhm to the output, so 4kT g |Z|^2 is 4 x 1.380649e-23 x 300.15 x 0.5e-3 x 4e6 = 3.3152e-17 each.
    frequencies = [1e3, 1e4, 1e5]
    device = "m.xdut.x{}.msky130_fd_pr__nfet_g5v0d10v5"
    density = {"frequency": frequencies, "onoise_spectrum": [5e-16] * 3,
               f"onoise.{device.format(1)}": [-2e-16] * 3, f"onoise.{device.format(5)}": [1e-16] * 3}
    (tmp_path / "run_density.raw").write_text(raw_text(density))
    reference = preamp_noise.integrate(frequencies, [5e-16] * 3)
    (tmp_path / "run_total.raw").write_text(raw_text({"onoise_total": [reference]}, "Integrated Noise"))
    for index in range(2):
        transfer = {"frequency": [complex(value) for value in frequencies], "v(a)": [complex(1500, 0)] * 3,
                    "v(b)": [complex(-500, 0)] * 3}
        (tmp_path / f"state_fet{index}.raw").write_text(raw_text(transfer, "AC Analysis"))
    cells = preamp_noise.parse_netlist((CASES / "flat.spice").read_text())
    devices = preamp_noise.gated_by(preamp_noise.devices_of(cells)[0], "pc")
    point = {item.simulated: dict(RESTING, gds=0.5e-3) for item in devices}
    total, added, removed = preamp_noise.replaced_noise(tmp_path, "run", "state", devices, devices, point, 27,
                                                        ("v(a)", "v(b)"))
    hand = 5e-16 + 2e-16 - 1e-16 + 2 * 3.3152e-17
    assert total == pytest.approx(preamp_noise.integrate(frequencies, [hand] * 3), rel=1e-4)
    assert added == pytest.approx(preamp_noise.integrate(frequencies, [2 * 3.3152e-17] * 3), rel=1e-4)
    assert removed == pytest.approx(preamp_noise.integrate(frequencies, [-1e-16] * 3), rel=1e-9)


def test_integral_far_from_ngspice_fails(tmp_path):
    frequencies = [1e3, 1e4]
    device = "m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5"
    (tmp_path / "run_density.raw").write_text(raw_text({"frequency": frequencies, "onoise_spectrum": [5e-16] * 2,
                                                        f"onoise.{device}": [1e-16] * 2}))
    reference = 1.05 * preamp_noise.integrate(frequencies, [5e-16] * 2)
    (tmp_path / "run_total.raw").write_text(raw_text({"onoise_total": [reference]}, "Integrated Noise"))
    (tmp_path / "state_fet0.raw").write_text(raw_text({"frequency": [complex(f) for f in frequencies],
                                                       "v(a)": [complex(1)] * 2, "v(b)": [complex(0)] * 2}))
    devices = [preamp_noise.Device(("x1",), "sky130_fd_pr__nfet_g5v0d10v5", ("inp", "pc", "platep", "vss"))]
    with pytest.raises(NoiseBenchError, match="not within 2%"):
        preamp_noise.replaced_noise(tmp_path, "run", "state", devices, devices, {device: dict(RESTING)}, 27,
                                    ("v(a)", "v(b)"))


# FIGURE READER

LOG = ("fet0_vgs = 1.650000e+00\n"
       "fet0_vth = 1.139988e+00\n"
       "fet0_vds = -8.14016e-13\n"
       "fet0_gds = 7.760927e-04\n")
OP_NAMES = ["fet0_vgs", "fet0_vth", "fet0_vds", "fet0_gds"]


def test_figures_are_read():
    assert preamp_noise.read_figures(LOG, OP_NAMES) == {"fet0_vgs": 1.65, "fet0_vth": 1.139988,
                                                        "fet0_vds": -8.14016e-13, "fet0_gds": 7.760927e-4}


def test_missing_figure_fails():
    with pytest.raises(NoiseBenchError, match="fet0_gds is missing"):
        preamp_noise.read_figures(LOG.replace("fet0_gds = 7.760927e-04\n", ""), OP_NAMES)


@pytest.mark.parametrize("word", ["nan", "7.76e-04x", "1.2.3", ""])
def test_garbled_figure_fails(word):
    with pytest.raises(NoiseBenchError, match="fet0_gds"):
        preamp_noise.read_figures(LOG.replace("7.760927e-04", word), OP_NAMES)


def test_figure_printed_twice_with_different_values_fails():
    with pytest.raises(NoiseBenchError, match="different values"):
        preamp_noise.read_figures(LOG + "fet0_gds = 7.9e-04\n", OP_NAMES)


def test_truncated_raw_file_fails(tmp_path):
    text = raw_text({"frequency": [1e3, 1e4], "onoise_spectrum": [1e-16, 2e-16]})
    (tmp_path / "cut.raw").write_text(text[:text.rindex("\t")])
    with pytest.raises(NoiseBenchError, match="words for 2 points"):
        preamp_noise.read_raw(tmp_path / "cut.raw")


def test_missing_vector_fails(tmp_path):
    (tmp_path / "one.raw").write_text(raw_text({"frequency": [1e3, 1e4], "onoise_spectrum": [1e-16, 2e-16]}))
    with pytest.raises(NoiseBenchError, match="onoise.m.xdut.x1"):
        preamp_noise.vector(preamp_noise.read_raw(tmp_path / "one.raw"), "onoise.m.xdut.x1", "one")


# GAIN FLATNESS

@pytest.mark.parametrize("low, high, passes", [
    (63.8, 63.7001, True),
    (63.8, 63.6999, False),
    (63.6999, 63.8, False),
    (63.7001, 63.8, True),
])
def test_flatness_just_inside_and_past_limit(low, high, passes):
    if passes:
        assert preamp_noise.flatness_db(low, high) == pytest.approx(abs(low - high))
    else:
        with pytest.raises(NoiseBenchError, match="over 0.1 dB"):
            preamp_noise.flatness_db(low, high)


# SCHEMATIC RUN AT TT

def test_schematic_run_at_tt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    sources = [ROOT / "build" / "spice" / f"{cell}.spice" for cell in CELLS]
    for path in sources:
        if not path.is_file():
            pytest.fail(f"{path} not found, run `make netlist`")
    (tmp_path / "cells.spice").write_text("\n".join(path.read_text() for path in sources))
    (tmp_path / "header.spice").write_text(f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                                           ".temp 27\n.param vdd=3.3\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert figures["fully_on_compare"] == 2 and figures["fully_on_autozero"] == 2
    assert 0 < figures["vn_replaced_uvrms"] < figures["vn_compare_uvrms"]
    assert figures["vn_uvrms"] == pytest.approx(math.hypot(figures["vn_compare_uvrms"], figures["vn_sampled_uvrms"]),
                                                rel=1e-5)
    assert figures["vn_uvrms"] <= 200
