import math
import os
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats
from spicelib import RawRead

from cavaz import netlist, sizes
from cavaz.kits import UnknownKit


class PelgromError(Exception):
    pass


@dataclass(frozen=True)
class MismatchKit:
    library: str                # model library under PDK_ROOT
    section: str                # section with per-instance mismatch


KITS = {"sky130": MismatchKit("sky130A/libs.tech/combined/sky130.lib.spice", "tt_mm")}

# BIAS OF THE TWO POINTS
SUPPLY_V = 3.3
GATE_V = (0.8, 1.8)             # |VGS| near threshold and in strong inversion
STEP_V = 0.01                   # sweep step, also the central difference for gm/ID
DRAIN_V = 1.8                   # |VDS|, saturated at both points
TEMPERATURE_C = 27
METHOD = ("ln(IA/IB) at two gate biases in saturation, each equal to dbeta/beta - (gm/ID) dVth, "
          "solved for both with gm/ID of the pair from a central difference")

# RUN LIMITS
SEED = 1
MIN_SAMPLES = 10
MAX_JOBS = 4
MIN_SIZES = 3
CONFIDENCE = 0.95
KINDS = ("nfet", "pfet")
DRAWN_CELL = "azcomp_pair"
DRAWN_PORTS = ["da", "db", "ga", "gb", "s", "vss"]

# The kit's own spinit settings. Without ngbehavior=hsa a run of 200 pairs takes about four
# times longer, and the mismatch draws of a seed depend on the compatibility mode.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
SAMPLES_HEADER = "sample,dvth_mv,dbeta_pct"


@dataclass(frozen=True)
class Run:
    name: str                   # run folder under the work folder
    kind: str
    cell: str
    pair_text: str
    wl_um2: float               # gate area of one side
    seed: int


@dataclass(frozen=True)
class Result:
    run: Run
    sigma_dvth_mv: float
    sigma_dbeta_pct: float
    mean_dvth_mv: float
    mean_dbeta_pct: float
    correlation: float
    seconds: float


@dataclass(frozen=True)
class Fit:
    coefficient: float
    low: float
    high: float
    law_p: float                # Bartlett's test of WL * sigma^2 being equal at every size


def mismatch_kit(name):
    try:
        return KITS[name]
    except KeyError:
        raise UnknownKit(f"unknown kit '{name}' (known: {', '.join(sorted(KITS))})") from None


def check_limits(samples, jobs):
    if not isinstance(samples, int) or samples < MIN_SAMPLES:
        raise PelgromError(f"--samples must be at least {MIN_SAMPLES}, not {samples}")
    if not isinstance(jobs, int) or not 1 <= jobs <= MAX_JOBS:
        raise PelgromError(f"--jobs must lie within 1 to {MAX_JOBS}, not {jobs}")


# DECK
def deck(run, samples, library, section):
    sign = 1 if run.kind == "nfet" else -1
    source = 0.0 if run.kind == "nfet" else SUPPLY_V
    first = source + sign * (GATE_V[0] - STEP_V)
    last = source + sign * (GATE_V[1] + STEP_V)
    lines = [
        f"cavaz pelgrom: {samples} mismatch samples of {run.cell} ({run.kind}), seed {run.seed}",
        f".lib {library} {section}",
        ".include pair.spice",
        f".options seed={run.seed}",
        f".temp {TEMPERATURE_C}",
        f"Vs s 0 {source:.6g}",
        f"Vg g 0 {first:.6g}",
        f"Vd d 0 {source + sign * DRAIN_V:.6g}",
    ]
    for k in range(samples):
        lines += [f"X{k} da{k} db{k} g g s s {run.cell}", f"VA{k} d da{k} 0", f"VB{k} d db{k} 0"]
    lines += [f".dc Vg {first:.6g} {last:.6g} {sign * STEP_V:.6g}",
              ".control", "run", "write mc.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# SIMULATION
def simulate(folder, deck_text, pair_text):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise PelgromError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("mc.raw", "mc.log", "samples.csv"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "pair.spice").write_text(pair_text)
    (folder / "mc.sp").write_text(deck_text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "mc.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "mc.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    errors = [line for line in (folder / "mc.log").read_text(errors="replace").splitlines()
              if "error" in line.lower()]
    if result.returncode != 0 or errors or not (folder / "mc.raw").is_file():
        reason = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise PelgromError(f"ngspice failed in {folder} ({reason}), see mc.log")
    return folder / "mc.raw"


def read_currents(raw_path, samples, kind):
    """|VGS| of the sweep and the drain current magnitudes of both sides, one row a sample."""
    try:
        raw = RawRead(str(raw_path), verbose=False)
        sweep = np.asarray(raw.get_trace("v(v-sweep)").get_wave(), dtype=float)
        side_a = np.array([raw.get_trace(f"i(va{k})").get_wave() for k in range(samples)], dtype=float)
        side_b = np.array([raw.get_trace(f"i(vb{k})").get_wave() for k in range(samples)], dtype=float)
    except Exception as error:
        raise PelgromError(f"{raw_path} cannot be read: {error}") from None
    source = 0.0 if kind == "nfet" else SUPPLY_V
    sign = 1 if kind == "nfet" else -1
    return np.abs(sweep - source), sign * side_a, sign * side_b


# EXTRACTION
def point(gates, gate):
    """Index of a gate bias in the sweep, with a sweep step either side of it."""
    found = np.flatnonzero(np.isclose(gates, gate, rtol=0, atol=STEP_V / 100))
    if len(found) != 1 or found[0] == 0 or found[0] == len(gates) - 1:
        raise PelgromError(f"the sweep does not hold {gate} V with a step either side")
    return found[0]


def samples_from_currents(gates, side_a, side_b):
    """dVth in mV and dbeta/beta in % of every sample, side A against side B."""
    gates = np.asarray(gates, dtype=float)
    side_a = np.asarray(side_a, dtype=float)
    side_b = np.asarray(side_b, dtype=float)
    for name, side in (("A", side_a), ("B", side_b)):
        if side.ndim != 2 or side.shape[1] != len(gates):
            raise PelgromError(f"side {name} currents must have one point for every gate bias")
        if not np.all(np.isfinite(side)) or np.any(side <= 0):
            raise PelgromError(f"side {name} has a non-positive or non-finite drain current")
        if np.any(np.diff(side, axis=1) <= 0):
            raise PelgromError(f"side {name} current does not rise with the gate bias")

    ratio, efficiency = [], []
    log_a, log_b = np.log(side_a), np.log(side_b)
    log_mean = (log_a + log_b) / 2
    for gate in GATE_V:
        i = point(gates, gate)
        ratio.append(log_a[:, i] - log_b[:, i])
        efficiency.append((log_mean[:, i + 1] - log_mean[:, i - 1]) / (gates[i + 1] - gates[i - 1]))
    spread = efficiency[0] - efficiency[1]
    if np.any(spread <= 0):
        raise PelgromError("gm/ID at the lower gate bias is not above gm/ID at the upper one")
    dvth_mv = 1e3 * (ratio[1] - ratio[0]) / spread
    dbeta_pct = 100 * (efficiency[0] * ratio[1] - efficiency[1] * ratio[0]) / spread
    return dvth_mv, dbeta_pct


# SAMPLE FILES
def write_samples(path, dvth_mv, dbeta_pct, source):
    lines = [f"# written by cavaz pelgrom from {source}", SAMPLES_HEADER]
    lines += [f"{k},{dvth:.9g},{dbeta:.9g}" for k, (dvth, dbeta) in enumerate(zip(dvth_mv, dbeta_pct))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_samples(path, samples=None):
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"sample file {path} not found")
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not rows or rows[0] != SAMPLES_HEADER:
        raise PelgromError(f"sample file {path} does not start with '{SAMPLES_HEADER}'")
    dvth, dbeta = [], []
    for number, line in enumerate(rows[1:]):
        fields = line.split(",")
        try:
            index, first, second = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise PelgromError(f"sample file {path}: cannot parse '{line}'") from None
        if len(fields) != 3 or index != number or not (math.isfinite(first) and math.isfinite(second)):
            raise PelgromError(f"sample file {path}: bad sample line '{line}'")
        dvth.append(first)
        dbeta.append(second)
    expected = samples if samples is not None else max(len(dvth), 2)
    if len(dvth) != expected:
        raise PelgromError(f"sample file {path} holds {len(dvth)} samples, not {expected}")
    return np.array(dvth), np.array(dbeta)


# FIT
def fit(areas, sigmas, samples, confidence=CONFIDENCE):
    """sigma = A / sqrt(WL) by least squares on the variances, weighted by their own variance
    under the law, which gives A^2 = mean(WL sigma^2) and an exact chi-square interval."""
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.shape != sigmas.shape or areas.ndim != 1:
        raise PelgromError("a fit needs one sigma for every size")
    if len(areas) < MIN_SIZES:
        raise PelgromError(f"a fit needs at least {MIN_SIZES} sizes, not {len(areas)}")
    if samples < 2:
        raise PelgromError(f"a sigma needs at least 2 samples, not {samples}")
    if not np.all(np.isfinite(areas)) or np.any(areas <= 0):
        raise PelgromError("every W*L must be positive")
    if not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise PelgromError("every sigma must be positive and finite")

    normalised = areas * sigmas**2
    variance = normalised.mean()
    freedom = len(areas) * (samples - 1)
    low = math.sqrt(freedom * variance / stats.chi2.ppf((1 + confidence) / 2, freedom))
    high = math.sqrt(freedom * variance / stats.chi2.ppf((1 - confidence) / 2, freedom))
    return Fit(math.sqrt(variance), low, high, bartlett_p(normalised, samples))


def bartlett_p(variances, samples):
    groups = len(variances)
    total = groups * samples
    pooled = np.mean(variances)
    statistic = ((total - groups) * math.log(pooled) - (samples - 1) * np.sum(np.log(variances)))
    statistic /= 1 + (groups / (samples - 1) - 1 / (total - groups)) / (3 * (groups - 1))
    return float(stats.chi2.sf(statistic, groups - 1))


def worst(values):
    """Name and value of the largest of named values."""
    if not values:
        raise PelgromError("no values to pick the worst from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PelgromError(f"{name} is not a finite number: {value!r}")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# DRAWN PAIR NETLISTS
def check_drawn(path, table, device=netlist.PAIR_KINDS["nfet"][0]):
    """Check that a schematic or extracted netlist holds the drawn pair at the given size."""
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"pair netlist {path} not found")
    fingers = table["fingers_per_unit"] * table["units_per_side"]
    counts = {"ga": 0, "gb": 0}
    ports = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends" or words[0][0] in "CcRr":
            continue
        if words[0].lower() == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != DRAWN_CELL:
                raise PelgromError(f"{path}:{number}: expected one subcircuit {DRAWN_CELL}")
            ports = words[2:]
            continue
        if words[0][0] not in "Xx" or len(words) < 6 or ports is None:
            raise PelgromError(f"{path}:{number}: cannot parse '{line}'")
        drain, gate, source, body, model = words[1:6]
        try:
            parameters = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words[6:])}
        except ValueError:
            raise PelgromError(f"{path}:{number}: cannot parse '{line}'") from None
        if {drain, gate, source, body} == {"vss"} and model == device:
            continue
        side = {"ga": "da", "gb": "db"}.get(gate)
        if (model != device or side is None or {drain, source} != {side, "s"} or body != "vss"
                or not math.isclose(parameters.get("w", 0), table["finger_w_um"], rel_tol=1e-6)
                or not math.isclose(parameters.get("l", 0), table["l_um"], rel_tol=1e-6)):
            raise PelgromError(f"{path}:{number}: '{line}' is neither a finger of the "
                               f"{table['finger_w_um']} x {table['l_um']} um pair nor a dummy")
        counts[gate] += 1
    if ports != DRAWN_PORTS:
        raise PelgromError(f"{path} has ports {ports}, not {' '.join(DRAWN_PORTS)}")
    if counts != {"ga": fingers, "gb": fingers}:
        raise PelgromError(f"{path} has {counts['ga']} and {counts['gb']} fingers a side, not {fingers}")
    return path.read_text()


# RUNS
def plan(pairs, drawn, schematic_text, extracted_text):
    runs = []
    for kind in KINDS:
        for index, table in enumerate(pairs):
            cell = netlist.pair_name(index) + ("" if kind == "nfet" else "_pfet")
            text = netlist.pair(cell, table, kind=kind, generator="cavaz pelgrom")
            runs.append(Run(f"{kind}{index}", kind, cell, text, area(table), SEED + len(runs)))
    seed = runs[drawn].seed
    runs.append(Run("drawn_schematic", "nfet", DRAWN_CELL, schematic_text, area(pairs[drawn]), seed))
    runs.append(Run("drawn_extracted", "nfet", DRAWN_CELL, extracted_text, area(pairs[drawn]), seed))
    return runs


def area(table):
    return table["finger_w_um"] * table["l_um"] * table["fingers_per_unit"] * table["units_per_side"]


def execute(run, work, samples, library, section):
    started = time.monotonic()
    folder = Path(work) / run.name
    raw_path = simulate(folder, deck(run, samples, library, section), run.pair_text)
    gates, side_a, side_b = read_currents(raw_path, samples, run.kind)
    dvth, dbeta = samples_from_currents(gates, side_a, side_b)
    write_samples(folder / "samples.csv", dvth, dbeta, f"{raw_path.name}, seed {run.seed}")

    dvth, dbeta = read_samples(folder / "samples.csv", samples)
    return Result(run, float(np.std(dvth, ddof=1)), float(np.std(dbeta, ddof=1)),
                  float(np.mean(dvth)), float(np.mean(dbeta)), float(np.corrcoef(dvth, dbeta)[0, 1]),
                  time.monotonic() - started)


def execute_all(runs, work, samples, library, section, jobs, report=print):
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(execute, run, work, samples, library, section): run for run in runs}
        for future, run in futures.items():
            try:
                result = future.result()
            except Exception:
                pool.shutdown(cancel_futures=True)
                raise
            results[run.name] = result
            report(f"pelgrom: {run.name} ({run.wl_um2:g} um2, seed {run.seed}): "
                   f"sigma(dVth) {result.sigma_dvth_mv:.3f} mV, sigma(dbeta/beta) "
                   f"{result.sigma_dbeta_pct:.4f} %, {result.seconds:.1f} s")
    return results


# OUTPUT
def number(value, digits=4):
    text = f"{value:.{digits}g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def render(results, pairs, drawn, sizes_path, kit_name, kit, samples, paths):
    lines = [f"# Written by `cavaz pelgrom` from {sizes_path}. Rerun `make pelgrom` rather than edit it.",
             'generator = "cavaz pelgrom"',
             f'sizes = "{sizes_path}"',
             f'kit = "{kit_name}"',
             f'models = "{kit.library} {kit.section}"',
             f"temperature_c = {TEMPERATURE_C}",
             f"samples = {samples}",
             f"confidence = {CONFIDENCE}",
             f'method = "{METHOD}"',
             f"gate_v = [{', '.join(number(v) for v in GATE_V)}]",
             f"step_v = {number(STEP_V)}",
             f"drain_v = {number(DRAIN_V)}",
             'fit = "A^2 = mean(WL sigma^2), chi-square interval, law_p from Bartlett\'s test across sizes"']
    for kind in KINDS:
        rows = [results[f"{kind}{index}"] for index in range(len(pairs))]
        areas = [row.run.wl_um2 for row in rows]
        threshold = fit(areas, [row.sigma_dvth_mv for row in rows], samples)
        current = fit(areas, [row.sigma_dbeta_pct for row in rows], samples)
        lines += ["", f"[{kind}]",
                  f'device = "{netlist.PAIR_KINDS[kind][0]}"',
                  f"a_vt_mv_um = {number(threshold.coefficient)}",
                  f"a_vt_low_mv_um = {number(threshold.low)}",
                  f"a_vt_high_mv_um = {number(threshold.high)}",
                  f"a_vt_law_p = {number(threshold.law_p, 3)}",
                  f"a_beta_pct_um = {number(current.coefficient)}",
                  f"a_beta_low_pct_um = {number(current.low)}",
                  f"a_beta_high_pct_um = {number(current.high)}",
                  f"a_beta_law_p = {number(current.law_p, 3)}"]
        for table, row in zip(pairs, rows):
            lines += ["", f"[[{kind}.size]]",
                      f"finger_w_um = {number(table['finger_w_um'])}",
                      f"l_um = {number(table['l_um'])}",
                      f"fingers = {table['fingers_per_unit'] * table['units_per_side']}",
                      f"wl_um2 = {number(row.run.wl_um2)}",
                      f"seed = {row.run.seed}",
                      f"sigma_dvth_mv = {number(row.sigma_dvth_mv)}",
                      f"sigma_dbeta_pct = {number(row.sigma_dbeta_pct)}",
                      f"mean_dvth_mv = {number(row.mean_dvth_mv, 3)}",
                      f"mean_dbeta_pct = {number(row.mean_dbeta_pct, 3)}",
                      f"correlation = {number(row.correlation, 3)}"]

    schematic, extracted = results["drawn_schematic"], results["drawn_extracted"]
    worst_vt, sigma_vt = worst({"schematic": schematic.sigma_dvth_mv, "extracted": extracted.sigma_dvth_mv})
    worst_beta, sigma_beta = worst({"schematic": schematic.sigma_dbeta_pct, "extracted": extracted.sigma_dbeta_pct})
    lines += ["", "[drawn]",
              f"size = {drawn}",
              f"wl_um2 = {number(schematic.run.wl_um2)}",
              f"seed = {schematic.run.seed}",
              f'schematic = "{paths[0]}"',
              f'extracted = "{paths[1]}"',
              f"schematic_sigma_dvth_mv = {number(schematic.sigma_dvth_mv)}",
              f"extracted_sigma_dvth_mv = {number(extracted.sigma_dvth_mv)}",
              f"schematic_sigma_dbeta_pct = {number(schematic.sigma_dbeta_pct)}",
              f"extracted_sigma_dbeta_pct = {number(extracted.sigma_dbeta_pct)}",
              f"schematic_mean_dvth_mv = {number(schematic.mean_dvth_mv, 3)}",
              f"extracted_mean_dvth_mv = {number(extracted.mean_dvth_mv, 3)}",
              f'worst_dvth = "{worst_vt}"',
              f"sigma_dvth_mv = {number(sigma_vt)}",
              f'worst_dbeta = "{worst_beta}"',
              f"sigma_dbeta_pct = {number(sigma_beta)}"]
    return "\n".join(lines) + "\n"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"mismatch file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PelgromError(f"mismatch file {path} is not valid TOML: {error}") from None
    if data.get("generator") != "cavaz pelgrom":
        raise PelgromError(f"mismatch file {path} does not name cavaz pelgrom as its generator")
    for kind in KINDS:
        table = data.get(kind)
        if not isinstance(table, dict) or len(table.get("size", [])) < MIN_SIZES:
            raise PelgromError(f"mismatch file {path} has no [{kind}] table with {MIN_SIZES} or more sizes")
        keys = ["a_vt_mv_um", "a_vt_low_mv_um", "a_vt_high_mv_um", "a_beta_pct_um"]
        for where, key in [(table, key) for key in keys] + [(row, "sigma_dvth_mv") for row in table["size"]]:
            value = where.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise PelgromError(f"mismatch file {path}: [{kind}] {key} must be a positive number, not {value!r}")
    return data


# COMMAND
def main(args):
    started = time.monotonic()
    kit = mismatch_kit(args.kit)
    check_limits(args.samples, args.jobs)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit.library
    if not library.is_file():
        raise PelgromError(f"model library {library} not found")
    pairs, drawn = sizes.load_pairs(args.sizes)
    schematic_text = check_drawn(args.schematic, pairs[drawn])
    extracted_text = check_drawn(args.extracted, pairs[drawn])

    runs = plan(pairs, drawn, schematic_text, extracted_text)
    results = execute_all(runs, args.work, args.samples, library, kit.section, args.jobs)
    text = render(results, pairs, drawn, Path(args.sizes).as_posix(), args.kit, kit, args.samples,
                  (Path(args.schematic).as_posix(), Path(args.extracted).as_posix()))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out} from {len(runs)} runs in {time.monotonic() - started:.0f} s with {args.jobs} jobs")
    return 0
