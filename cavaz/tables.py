import logging
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2
import numpy as np

from cavaz import gmid, kits

TEMPLATES = Path(__file__).parent / "templates"
CORNERS = gmid.CORNERS
LIBRARIES = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
MODELS = gmid.DEVICES
PARAMETERS = ("gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "l", "w")

# The kit's own ngspice settings, plus one thread a run.
SPICEINIT = "* written by cavaz tables\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

COMPLETE = "cavaz-sweep-complete"
SATURATION_MARGIN = 0.05       # V of VDS above vdsat before noise is kept


class TablesError(Exception):
    pass


def grid_steps(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + index * step, 6) for index in range(count + 1))


# The kit bins in W as well as in L, so every finger width the generator may draw is swept as
# its own instance and a lookup names one of them.
@dataclass(frozen=True)
class Grid:
    widths: tuple = gmid.WIDTHS
    lengths: tuple = (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0)      # the kit's L bin edges
    temps: tuple = (-40, 27, 125)
    vds: tuple = (0.05, 0.15, 0.3, 0.6, 0.8, 1.0, 1.25, 1.5, 1.8, 2.2, 3.3)
    vsb: tuple = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0)
    vgs_start: float = 0.0
    vgs_stop: float = 3.3
    vgs_step: float = 0.05
    noise_vds: tuple = (0.6, 1.0, 1.5, 3.3)
    noise_vsb: tuple = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5)
    noise_vgs: tuple = grid_steps(0.1, 2.5, 0.1)

    @property
    def vgs(self):
        return grid_steps(self.vgs_start, self.vgs_stop, self.vgs_step)

    @property
    def devices(self):
        return tuple((width, length) for width in self.widths for length in self.lengths)

    def check(self):
        for name in ("widths", "lengths", "temps", "vds", "vsb", "noise_vds", "noise_vsb", "noise_vgs"):
            values = getattr(self, name)
            if not values or list(values) != sorted(set(values)):
                raise TablesError(f"grid {name} must be a non-empty rising list, not {values}")
        for name, main in (("noise_vds", self.vds), ("noise_vsb", self.vsb), ("noise_vgs", self.vgs)):
            missing = [value for value in getattr(self, name) if not any(abs(value - m) < 1e-9 for m in main)]
            if missing:
                raise TablesError(f"grid {name} values {missing} are not on the main grid")


@dataclass
class Run:
    corner: str
    folder: Path
    deck: Path
    dc_raw: Path
    noise_raw: Path
    task: object = None
    seconds: float = 0.0
    errors: list = field(default_factory=list)


# KIT

def kit_library(kit_name, pdk_root=None):
    kits.kit(kit_name)
    if kit_name not in LIBRARIES:
        raise TablesError(f"kit '{kit_name}' has no model library for the device tables")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / LIBRARIES[kit_name]
    if not path.is_file():
        raise TablesError(f"model library {path} of kit '{kit_name}' not found (PDK_ROOT={root})")
    return path


def simulator():
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    # spicelib passes -D ngbehavior=kiltpsa by default, which is not the kit's mode.
    class Ngspice(NGspiceSimulator):
        _compatibility_mode = "hsa"

    if not Ngspice.is_available():
        raise TablesError("ngspice not found on PATH")
    return Ngspice


def ngspice_version():
    done = subprocess.run([*simulator().spice_exe, "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise TablesError(f"cannot read the ngspice version: {done.stdout.strip()} {done.stderr.strip()}")
    return f"ngspice-{found[1]}"


# DECKS

def render_deck(corner, grid, kit_file, dc_raw, noise_raw):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("gmid_sweep.sp.j2").render(
        corner=corner, grid=grid, kit_file=kit_file, models=MODELS,
        parameters=PARAMETERS, dc_raw=dc_raw, noise_raw=noise_raw)


def prepare(corner, grid, kit_file, work, name=None):
    folder = Path(work) / (name or corner)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"gmid_{corner}.sp"
    deck.write_text(render_deck(corner, grid, kit_file, "dc.raw", "noise.raw"))
    return Run(corner, folder, deck, folder / "dc.raw", folder / "noise.raw")


# RUNS

def run_all(runs, jobs, finished=None):
    from spicelib.sim.run_task import RunTask

    if jobs < 1:
        raise TablesError(f"--jobs must be at least 1, not {jobs}")
    engine = simulator()

    # RunTask looks for the -r raw file, which ngspice removes after a .control run. The raw
    # files come from the deck's own write commands and are checked in run_errors instead.
    logging.getLogger("spicelib.RunTask").setLevel(logging.CRITICAL)

    pending = list(enumerate(runs))
    running = []
    done = []
    while pending or running or done:
        while pending and len(running) < jobs:
            number, run = pending.pop(0)
            run.task = RunTask(engine, number, run.deck, cwd=run.folder, exe_log=True)
            run.task.start()
            running.append(run)

        # Results of a finished run are read while the next runs go on.
        if done:
            run = done.pop(0)
            run.errors = run_errors(run)
            if not run.errors and finished:
                try:
                    finished(run)
                except (TablesError, gmid.TableError) as error:
                    run.errors.append(str(error))
            continue
        time.sleep(0.05)
        for run in [run for run in running if not run.task.is_alive()]:
            run.task.join()
            if run.task.stop_time is not None:
                run.seconds = run.task.stop_time - run.task.start_time
            running.remove(run)
            done.append(run)

    failed = [run for run in runs if run.errors]
    if failed:
        lines = [f"{run.corner} ({run.folder}): {'; '.join(run.errors)}" for run in failed]
        raise TablesError("table build failed, no table written\n  " + "\n  ".join(lines))
    return runs


def run_errors(run):
    errors = []
    if run.task.stop_time is None:
        errors.append("the spicelib run task stopped before ngspice ended")
    elif run.task.retcode != 0:
        errors.append(f"ngspice returned {run.task.retcode}")
    text = ""
    for log in (run.deck.with_suffix(".log"), run.deck.with_suffix(".fail"), run.deck.with_suffix(".exe.log")):
        if log.is_file():
            text += log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "aborted" in line.lower()]
    errors.extend(bad[:5])
    if COMPLETE not in text:
        errors.append("the control block did not reach its end")
    for raw in (run.dc_raw, run.noise_raw):
        if not raw.is_file():
            errors.append(f"{raw.name} missing")
    return errors


# RAW FILES TO ARRAYS

def instance(device, index):
    return f"m.x{device[0]}{index}.m{MODELS[device]}"


@dataclass
class Plot:
    name: str
    index: dict                 # vector name, lower case and without v() or i(), to its column
    values: np.ndarray          # one row a point

    def wave(self, name):
        key = name.lower().removeprefix("v(").removeprefix("i(").removesuffix(")")
        if key not in self.index:
            raise TablesError(f"no vector {name} in plot {self.name}")
        return self.values[:, self.index[key]]


def parameter(plot, device, index, name):
    wanted = f"@{instance(device, index)}[{name}]" if name != "drain" else f"vsense{device[0]}{index}"
    return plot.wave(wanted)


# ngspice's binary raw format: an ASCII header a plot, then its points as float64, point by
# point. spicelib's RawRead parses headers a byte at a time, which took 100 s on one corner's
# noise file (1,800 plots of about 1,000 vectors), so the sweeps are read here.
def read_plots(path, expected):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise TablesError(f"cannot read {path}: {error}") from None
    plots, position = [], 0
    while position < len(data):
        where = f"{path}, plot {len(plots) + 1}"
        end = data.find(b"Binary:\n", position)
        if end < 0:
            raise TablesError(f"{where}: no binary section, the file is truncated or not binary")
        header = data[position:end].decode("ascii", errors="replace").splitlines()
        fields = {}
        for number, line in enumerate(header):
            key, _, value = line.partition(":")
            if key == "Variables":
                names = header[number + 1:]
                break
            fields[key] = value.strip()
        else:
            raise TablesError(f"{where}: header has no variable list")
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise TablesError(f"{where}: header lacks its variable or point count") from None
        if fields.get("Flags") != "real":
            raise TablesError(f"{where}: flags {fields.get('Flags')!r}, only real plots are read")
        if len(names) != count:
            raise TablesError(f"{where}: {len(names)} variables listed, {count} announced")
        index = {}
        for column, line in enumerate(names):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(column):
                raise TablesError(f"{where}: cannot read variable line {line.strip()!r}")
            index[parts[1].lower().removeprefix("v(").removeprefix("i(").removesuffix(")")] = column
        start = end + len(b"Binary:\n")
        size = 8 * count * points
        if start + size > len(data):
            raise TablesError(f"{where}: {points} points announced, the file is truncated")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start).reshape(points, count)
        plots.append(Plot(fields.get("Plotname", "?"), index, values))
        position = start + size
    if len(plots) != expected:
        raise TablesError(f"{path} holds {len(plots)} plots, {expected} expected")
    return plots


def close(a, b):
    return abs(a - b) < 1e-6


def read_dc(run, grid):
    vgs = np.array(grid.vgs)
    shape = (len(grid.widths), len(grid.lengths), len(grid.temps), len(grid.vds), len(grid.vsb), len(vgs))
    plots = iter(read_plots(run.dc_raw, math.prod(shape[2:5])))
    columns = {device: {name: np.empty(shape) for name in PARAMETERS + ("drain",)} for device in MODELS}
    for j, temp in enumerate(grid.temps):
        for m, vsb in enumerate(grid.vsb):
            for k, vds in enumerate(grid.vds):
                plot = next(plots)
                where = f"{run.dc_raw} at {temp} C, VDS {vds} V, VSB {vsb} V"
                sweep = plot.wave("v(v-sweep)")
                if len(sweep) != len(vgs) or not np.allclose(sweep, vgs, atol=1e-9):
                    raise TablesError(f"{where}: VGS sweep does not match the grid")
                marks = (plot.wave("temp_point")[0], plot.wave("v(dn)")[0], -plot.wave("v(bn)")[0])
                if not all(close(a, b) for a, b in zip(marks, (temp, vds, vsb))):
                    raise TablesError(f"{where}: plot is out of order ({marks})")
                for index, (w, i) in enumerate(instances(grid)):
                    for device in MODELS:
                        for name in PARAMETERS + ("drain",):
                            columns[device][name][w, i, j, k, m] = parameter(plot, device, index, name)
    return columns


def instances(grid):
    return [(w, i) for w in range(len(grid.widths)) for i in range(len(grid.lengths))]


def read_noise(run, grid):
    shape = (len(grid.widths), len(grid.lengths), len(grid.temps), len(grid.noise_vds), len(grid.noise_vsb),
             len(grid.noise_vgs))
    plots = iter(read_plots(run.noise_raw, math.prod(shape[2:])))
    result = {device: {name: np.empty(shape) for name in ("white", "flicker", "exponent")} for device in MODELS}
    for j, temp in enumerate(grid.temps):
        for m, vsb in enumerate(grid.noise_vsb):
            for k, vds in enumerate(grid.noise_vds):
                for n, vgs in enumerate(grid.noise_vgs):
                    plot = next(plots)
                    where = f"{run.noise_raw} at {temp} C, VDS {vds} V, VSB {vsb} V, VGS {vgs} V"
                    marks = [plot.wave(name)[0] for name in ("temp_point", "vds_point", "vsb_point", "vgs_point")]
                    if not all(close(a, b) for a, b in zip(marks, (temp, vds, vsb, vgs))):
                        raise TablesError(f"{where}: plot is out of order ({marks})")
                    frequency = plot.wave("frequency")
                    if len(frequency) != 2 or not (close(frequency[0], 1) and close(frequency[1], 1e6)):
                        raise TablesError(f"{where}: noise frequencies {frequency} are not 1 Hz and 1 MHz")
                    for index, (w, i) in enumerate(instances(grid)):
                        for device in MODELS:
                            white, flicker = noise_parts(plot, instance(device, index))
                            at = (w, i, j, k, m, n)
                            result[device]["white"][at] = white
                            result[device]["flicker"][at] = flicker[0]
                            result[device]["exponent"][at] = math.log10(flicker[0] / flicker[1]) / 6 \
                                if flicker[0] > 0 and flicker[1] > 0 else math.nan
    return result


def noise_parts(plot, name):
    total = plot.wave(f"onoise.{name}") ** 2
    flicker = plot.wave(f"onoise.{name}.1overf") ** 2

    # White noise is what is left of the device's total at 1 MHz. Where flicker still holds
    # nearly all of it there, the difference is not resolved and the point reads NaN.
    if not total[1] > 0 or flicker[1] > 0.999 * total[1]:
        return math.nan, flicker
    return total[1] - flicker[1], flicker


# TABLES

def make_tables(run, grid, generator):
    dc = read_dc(run, grid)
    noise = read_noise(run, grid)
    made = {}
    for device in MODELS:
        column = dc[device]
        drain = column["drain"]
        where = f"{device} at {run.corner}"
        bad = [name for name, values in column.items() if not np.all(np.isfinite(values))]
        if bad:
            raise TablesError(f"{where}: non-finite values in {', '.join(bad)}")
        if np.any(drain <= 0):
            raise TablesError(f"{where}: drain current not positive at {np.count_nonzero(drain <= 0)} points")
        for name, axis in (("l", grid.lengths), ("w", grid.widths)):
            drawn = column[name][..., 0] * 1e6
            wanted = np.array(axis).reshape((-1, 1, 1, 1, 1) if name == "w" else (1, -1, 1, 1, 1))
            if not np.allclose(drawn, np.broadcast_to(wanted, drawn.shape), rtol=1e-6):
                raise TablesError(f"{where}: device {name.upper()} values do not follow the grid")
        width = np.array(grid.widths)[:, None, None, None, None, None]
        arrays = {
            "id_w": drain / width,
            "gm_id": column["gm"] / drain,
            "gds_id": column["gds"] / drain,
            "gmb_id": column["gmbs"] / drain,
            "cgg_w": (column["cgg"] + column["cgso"] + column["cgdo"]) / width,
            "cgd_w": (column["cgdo"] - column["cgd"]) / width,
            "cgs_w": (column["cgso"] - column["cgs"]) / width,
            "vth": column["vth"],
            "vdsat": column["vdsat"],
        }
        arrays.update(noise_tables(noise[device], column["vdsat"], grid, where))
        axes = {"w_um": grid.widths, "l_um": grid.lengths, "temp_c": grid.temps, "vds": grid.vds, "vsb": grid.vsb,
                "vgs": grid.vgs, "noise_vds": grid.noise_vds, "noise_vsb": grid.noise_vsb,
                "noise_vgs": grid.noise_vgs}
        info = {"device": MODELS[device], "corner": run.corner, "generator": generator,
                "saturation_margin_v": SATURATION_MARGIN}
        made[device] = gmid.make(axes, arrays, info)
    return made


def positions(values, subset):
    return [min(range(len(values)), key=lambda n: abs(values[n] - value)) for value in subset]


def noise_tables(noise, vdsat, grid, where):
    k = positions(grid.vds, grid.noise_vds)
    m = positions(grid.vsb, grid.noise_vsb)
    n = positions(grid.vgs, grid.noise_vgs)
    limit = vdsat[:, :, :, k][:, :, :, :, m][:, :, :, :, :, n]
    vds = np.array(grid.noise_vds)[None, None, None, :, None, None]
    saturated = vds >= limit + SATURATION_MARGIN
    width = np.array(grid.widths)[:, None, None, None, None, None]
    white = noise["white"] / width
    flicker = noise["flicker"] / width
    exponent = noise["exponent"]
    for name, values in (("white", white), ("flicker", flicker), ("flicker exponent", exponent)):
        bad = saturated & ~(np.isfinite(values) & (values > 0))
        if np.any(bad):
            raise TablesError(f"{where}: {name} noise not positive in saturation at {np.count_nonzero(bad)} points")
    if not np.any(saturated):
        raise TablesError(f"{where}: no noise point is in saturation")
    return {"sid_white_w": np.where(saturated, white, np.nan),
            "sid_flicker_w": np.where(saturated, flicker, np.nan),
            "flicker_exponent": np.where(saturated, exponent, np.nan)}


def build(corners=CORNERS, out="design/gmid", work="build/gmid", jobs=2, kit="sky130", grid=None,
          pdk_root=None):
    grid = grid or Grid()
    grid.check()
    corners = tuple(corners)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise TablesError(f"unknown corners {unknown or corners} (known: {', '.join(CORNERS)})")
    kit_file = kit_library(kit, pdk_root)
    generator = f"cavaz tables, kit {kit_file}, {ngspice_version()}"
    runs = [prepare(corner, grid, kit_file, work) for corner in corners]
    made = {}

    # A corner's raw files take about half a gigabyte and are removed once its tables are made.
    def finished(run):
        for device, table in make_tables(run, grid, generator).items():
            made[gmid.file_name(device, run.corner)] = table
        run.dc_raw.unlink()
        run.noise_raw.unlink()

    run_all(runs, jobs, finished)
    ordered = {gmid.file_name(device, corner): made[gmid.file_name(device, corner)]
               for corner in corners for device in MODELS}
    return write_all(ordered, out), runs


def write_all(tables, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, table in tables.items():
            temporary = out / f".{name}.partial"
            staged.append((temporary, out / name))
            gmid.save(table, temporary)
    except BaseException:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, final in staged:
        os.replace(temporary, final)
    return [final for _, final in staged]


# FIXTURE SUBSET

FIXTURE = {"w_um": (1.0, 5.0), "l_um": (1.0,), "vds": (1.5,), "vsb": (0.0,), "noise_vds": (1.5,),
           "noise_vsb": (0.0,)}


def write_fixture(paths, folder):
    tables = {}
    for path in paths:
        table = gmid.load(path)
        tables[Path(path).name] = gmid.subset(table, **FIXTURE)
    return write_all(tables, folder)


# MODEL LOADS

def time_model_loads(corner, work, kit="sky130", grid=None, pdk_root=None):
    grid = grid or Grid()
    grid.check()
    if corner not in CORNERS:
        raise TablesError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    kit_file = kit_library(kit, pdk_root)
    whole = prepare(corner, grid, kit_file, work, f"loads_{corner}_once")
    started = time.perf_counter()
    run_all([whole], 1)
    once = time.perf_counter() - started

    singles = []
    for length in grid.lengths:
        single = replace(grid, lengths=(length,))
        singles.append(prepare(corner, single, kit_file, work, f"loads_{corner}_l{length}"))
    started = time.perf_counter()
    for run in singles:
        run_all([run], 1)
    apart = time.perf_counter() - started
    return once, apart, len(singles)


# PLOTS

def plot(folder, doc, corner="tt", temp=27, vds=1.5, vsb=0.0, lengths=(0.5, 1.0, 2.0, 4.0, 8.0), width=5.0):
    try:
        import matplotlib
    except ImportError:
        raise TablesError("--plots needs matplotlib (pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    tables = {device: gmid.load(Path(folder) / gmid.file_name(device, corner)).width(width) for device in MODELS}
    caption = f"cavaz tables --plots: {corner}, {temp} C, VDS {vds} V, VSB {vsb} V, W {width:g} um"

    def curves(table, length):
        bias = (length, vds, vsb, temp)
        ratio = table.curve("gm_id", *bias)
        density = table.curve("id_w", *bias)
        falling = table.falling_branch(*bias)
        return {"ratio": ratio, "density": density, "falling": falling,
                "gain": ratio / table.curve("gds_id", *bias),
                "transit": ratio * density / (2 * math.pi * table.curve("cgg_w", *bias))}

    # Below about 1e-10 A/um the drain current is mostly junction leakage and gmin.
    def against_density(curve):
        shown = curve["density"] > 1e-10
        return curve["density"][shown], curve["ratio"][shown]

    def falling(name):
        return lambda curve: (curve["ratio"][curve["falling"]], curve[name][curve["falling"]])

    figures = (
        ("gmid_idw.png", "ID/W (A/um)", "gm/ID (1/V)", against_density, "log", "linear"),
        ("gmid_gain.png", "gm/ID (1/V)", "intrinsic gain gm/gds", falling("gain"), "linear", "log"),
        ("gmid_ft.png", "gm/ID (1/V)", "fT = gm/(2 pi Cgg) (Hz)", falling("transit"), "linear", "log"),
    )
    written = []
    for name, xlabel, ylabel, select, xscale, yscale in figures:
        figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
        for axis, table in zip(axes, tables.values()):
            for length in lengths:
                x, y = select(curves(table, length))
                axis.plot(x, y, label=f"L {length:g} um")
            axis.set_title(table.device, fontsize=8)
            axis.set_xlabel(xlabel, fontsize=8)
            axis.set_xscale(xscale)
            axis.set_yscale(yscale)
            axis.grid(True, which="both", linewidth=0.3)
            axis.tick_params(labelsize=7)
        axes[0].set_ylabel(ylabel, fontsize=8)
        axes[1].legend(fontsize=6)
        figure.suptitle(caption, fontsize=7)
        figure.tight_layout()
        path = doc / name
        figure.savefig(path, dpi=100, metadata={"Software": caption})
        pyplot.close(figure)
        written.append(path)
    return written


# COMMAND

def main(args):
    corners = tuple(corner.strip() for corner in args.corners.split(",") if corner.strip())
    if not corners:
        raise TablesError("--corners names no corner")
    if args.time_loads:
        once, apart, count = time_model_loads(corners[0], args.work, args.kit)
        print(f"{corners[0]}: one model load for all L {once:.1f} s, "
              f"{count} loads, one for each L {apart:.1f} s, ratio {apart / once:.2f}")
        return 0
    paths, runs = build(corners, args.out, args.work, args.jobs, args.kit)
    for run in runs:
        print(f"ngspice {run.corner}: {run.seconds:.1f} s in {run.folder}")
    for path in paths:
        print(f"wrote {path}")
    if args.fixture:
        for path in write_fixture(paths, args.fixture):
            print(f"wrote {path}")
    if args.plots:
        for path in plot(args.out, args.plot_dir):
            print(f"wrote {path}")
    return 0
