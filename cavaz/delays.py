import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cavaz import netlist, tables

TEMPLATE = "inverter_chain.sp.j2"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (3.0, 3.3, 3.6)
CROSSINGS = tuple((corner, temp, vdd) for corner in CORNERS for temp in TEMPS for vdd in SUPPLIES)
REFERENCE = ("tt", 27.0, 3.3)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
COMPLETE = "cavaz-delays-complete"
TIMEOUT_S = 300                 # guard only, a run takes about 5 s


class DelayError(Exception):
    pass


def folder_name(corner, temp, vdd):
    return f"{corner}_{temp:g}C_{vdd:g}V"


# ONE CROSSING

def measure(corner, temp, vdd, work, kit="sky130"):
    if (corner, float(temp), float(vdd)) not in CROSSINGS:
        raise DelayError(f"{corner}, {temp} C, {vdd} V is not one of the {len(CROSSINGS)} crossings")
    try:
        kit_file = tables.kit_library(kit)
    except tables.TablesError as error:
        raise DelayError(str(error)) from None
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise DelayError("ngspice is not on PATH")

    folder = Path(work) / folder_name(corner, temp, vdd)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = netlist.environment().get_template(TEMPLATE).render(
        corner=corner, temp=float(temp), vdd=float(vdd), kit_file=kit_file)
    (folder / "chain.sp").write_text(deck)

    try:
        done = subprocess.run([ngspice, "-b", "chain.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise DelayError(f"ngspice in {folder} did not finish within {TIMEOUT_S} s") from None
    (folder / "chain.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"(?m)^stage_delay = (\S+)$", done.stdout)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "failed" in line.lower()]
    if done.returncode != 0 or errors or COMPLETE not in done.stdout or len(found) != 1:
        reason = errors[0] if errors else f"exit code {done.returncode}, {len(found)} delays printed"
        raise DelayError(f"ngspice failed in {folder} ({reason}), see chain.log")
    delay = float(found[0])
    if not (math.isfinite(delay) and delay > 0):
        raise DelayError(f"ngspice in {folder} measured a stage delay of {delay} s")
    return delay


# ALL CROSSINGS

def run(out="design/delays.toml", work="build/delays", jobs=2, kit="sky130"):
    if not isinstance(jobs, int) or jobs < 1:
        raise DelayError(f"--jobs must be at least 1, not {jobs}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        delays = list(pool.map(lambda crossing: measure(*crossing, work, kit), CROSSINGS))
    reference = delays[CROSSINGS.index(REFERENCE)]
    lines = [f"# Written by `cavaz delays` from cavaz/templates/{TEMPLATE}. Rerun it rather than edit this file.",
             'reference = {corner = "%s", temp = %.1f, vdd = %.1f}' % REFERENCE]
    for (corner, temp, vdd), delay in zip(CROSSINGS, delays):
        lines += ["", "[[crossing]]", f'corner = "{corner}"', f"temp = {temp:.1f}", f"vdd = {vdd:.1f}",
                  f"delay_ps = {delay * 1e12:.3f}", f"stretch = {delay / reference:.4f}"]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out, dict(zip(CROSSINGS, delays))


# TABLE

def number(row, name, where):
    value = row.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DelayError(f"{where}: {name} is not a number ({value!r})")
    return float(value)


def load(path):
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise DelayError(f"delay table {path} not found, run `cavaz delays`") from None
    except tomllib.TOMLDecodeError as error:
        raise DelayError(f"delay table {path} is not valid TOML: {error}") from None

    rows = data.get("crossing")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise DelayError(f"{path}: no [[crossing]] tables")
    stretches, delays = {}, {}
    for number_in_file, row in enumerate(rows, 1):
        where = f"{path}, crossing {number_in_file}"
        key = (row.get("corner"), number(row, "temp", where), number(row, "vdd", where))
        if key not in CROSSINGS:
            raise DelayError(f"{where}: {key} is not one of the {len(CROSSINGS)} crossings")
        if key in stretches:
            raise DelayError(f"{where}: {key} appears twice")
        for name in ("delay_ps", "stretch"):
            if number(row, name, where) <= 0:
                raise DelayError(f"{where}: {name} must be positive, not {row[name]}")
        delays[key], stretches[key] = row["delay_ps"], row["stretch"]
    missing = [key for key in CROSSINGS if key not in stretches]
    if missing:
        raise DelayError(f"{path}: {len(missing)} crossings missing, the first {missing[0]}")

    reference = data.get("reference")
    if not isinstance(reference, dict) or (reference.get("corner"), reference.get("temp"), reference.get("vdd")) \
            != REFERENCE:
        raise DelayError(f"{path}: reference must be {REFERENCE}, not {reference!r}")
    if abs(stretches[REFERENCE] - 1) > 1e-6:
        raise DelayError(f"{path}: the reference crossing has a stretch of {stretches[REFERENCE]}, not 1")
    for key, value in stretches.items():
        if abs(value - delays[key] / delays[REFERENCE]) > 1e-3:
            raise DelayError(f"{path}: {key} has a stretch of {value}, its delay gives "
                             f"{delays[key] / delays[REFERENCE]:.4f}")
    return stretches


def stretch(table, corner, temp, vdd):
    try:
        return table[(corner, float(temp), float(vdd))]
    except (KeyError, TypeError, ValueError):
        raise DelayError(f"no stretch for {corner}, {temp} C, {vdd} V in the delay table") from None


# COMMAND

def main(args):
    out, delays = run(args.out, args.work, args.jobs, args.kit)
    reference = delays[REFERENCE]
    for (corner, temp, vdd), delay in delays.items():
        print(f"{corner} {temp:g} C {vdd:g} V: {delay * 1e12:.1f} ps a stage, stretch {delay / reference:.3f}")
    print(f"wrote {out}")
    return 0
