import math
import re
import subprocess
from pathlib import Path

import pytest

from cavaz import preamp, sizes
from decks import ROOT, write_deck

DESIGN = ROOT / "design" / "azcomp.toml"
SPICE = ROOT / "build" / "spice"
CELLS = ("inputs", "stage2", "stage3", "preamp")


def run(deck, folder):
    changes = [(f"../spice/azcomp_{cell}.spice", str(SPICE / f"azcomp_{cell}.spice")) for cell in CELLS]
    path = write_deck(ROOT / "doc" / deck, folder, "run.sp", changes)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    return read_figures(done.stdout)


def read_figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^([a-z_0-9]+) += (\S+)$", text):
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} = {value} is not finite")
        found[name] = number
    return found


def chain_by_hand(op, stages):
    total = 0.0
    for number, table in enumerate(stages, start=1):
        fingers = table["input"]["fingers_per_unit"] * table["input"]["units_per_side"]
        units = table["bleeder"]["fingers"]
        gain = fingers * op[f"gm_in_{number}"] / (op[f"gm_diode_{number}"] + fingers * op[f"gds_in_{number}"]
                                                  + op[f"gds_diode_{number}"] + units * op[f"gds_bleed_{number}"])
        capacitor = preamp.stage_from_sizes(DESIGN, f"stage{number}").mim_f("tt")
        gate = fingers * (op[f"cgg_in_{number}"] + op[f"cgso_in_{number}"]) + fingers * op[f"cgdo_in_{number}"] * (1 + gain)
        total += 20 * math.log10(gain * capacitor / (capacitor + gate))
    return total


def loop_by_hand(op, stage, gates):
    fingers = stage["input"]["fingers_per_unit"] * stage["input"]["units_per_side"]
    gate_ohm = 1 / (gates["n_fingers"] * op["g_gate_n"] + gates["p_fingers"] * op["g_gate_p"])
    output = fingers * op["gds_in"] + op["gm_diode"] + stage["bleeder"]["fingers"] * op["gds_bleed"]
    through = (1 + output / op["g_switch"]) / (fingers * op["gm_in"] + output)
    return preamp.stage_from_sizes(DESIGN).mim_f("tt") * (gate_ohm + through) * 1e9


def test_chain_gain_by_hand(tmp_path):
    op = run("preamp_handcalc.sp", tmp_path)
    stages = [sizes.load(DESIGN, name).values for name in ("stage1", "stage2", "stage3")]
    assert chain_by_hand(op, stages) == pytest.approx(op["gain_db"], abs=0.5)


def test_stage1_loop_by_hand(tmp_path):
    op = run("preamp_autozero_step.sp", tmp_path)
    hand = loop_by_hand(op, sizes.load(DESIGN, "stage1").values, sizes.load_inputs(DESIGN))
    assert hand == pytest.approx(op["tau_ns"], rel=0.05)


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not finite"):
        read_figures("tau_ns = nan\n")
