import math
import zipfile
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

FORMAT = "cavaz-gmid-2"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}

# Finger widths the tables hold, and so the only widths the generator may draw
WIDTHS = (1.0, 2.0, 3.0, 4.0, 5.0)

# TABLE CONTENTS
AXES = ("l_um", "temp_c", "vds", "vsb", "vgs")
NOISE_AXES = ("l_um", "temp_c", "noise_vds", "noise_vsb", "noise_vgs")
QUANTITIES = {
    "id_w": "A/um",
    "gm_id": "1/V",
    "gds_id": "1/V",
    "gmb_id": "1/V",
    "cgg_w": "F/um",
    "cgd_w": "F/um",
    "cgs_w": "F/um",
    "vth": "V",
    "vdsat": "V",
}
NOISE = {
    "sid_white_w": "A^2/Hz/um",
    "sid_flicker_w": "A^2/Hz/um at 1 Hz",
    "flicker_exponent": "",
}
LOGARITHMIC = {"id_w", "gds_id", "sid_white_w", "sid_flicker_w"}     # interpolated as logarithms

# Noise is interpolated as white/gm and flicker/gm^2, which vary slowly with bias, and scaled
# back with gm at the query. Sid itself moves with the drain current between grid points.
GM_POWER = {"sid_white_w": 1, "sid_flicker_w": 2, "flicker_exponent": 0}
TEXT = ("format", "device", "corner", "generator")
NUMBERS = ("saturation_margin_v",)
UNITS = {"w_um": "um", "l_um": "um", "temp_c": "C", "vds": "V", "vsb": "V", "vgs": "V",
         "noise_vds": "V", "noise_vsb": "V", "noise_vgs": "V"}
NAMES = {"w_um": "W", "l_um": "L", "temp_c": "temperature", "vds": "VDS", "vsb": "VSB", "vgs": "VGS",
         "noise_vds": "VDS", "noise_vsb": "VSB", "noise_vgs": "VGS"}


class TableError(Exception):
    pass


def file_name(device, corner):
    return f"{device}_g5v0d10v5_{corner}.npz"


class Described:
    @property
    def device(self):
        return self.info["device"]

    @property
    def corner(self):
        return self.info["corner"]

    @property
    def generator(self):
        return self.info["generator"]


@dataclass
class Table(Described):
    axes: dict
    arrays: dict
    info: dict
    source: str = "memory"
    cache: dict = field(default_factory=dict, repr=False)

    @property
    def width_um(self):
        return float(self.info["width_um"])

    @property
    def temps(self):
        return tuple(float(t) for t in self.axes["temp_c"])

    def label(self):
        return f"{self.device} {self.corner} W {self.width_um:g} um ({self.source})"

    # LOOKUP BY BIAS

    def value(self, quantity, l, vgs, vds, vsb, temp):
        return float(self.values(quantity, l, [vgs], vds, vsb, temp)[0])

    def curve(self, quantity, l, vds, vsb, temp):
        gate = self.axes["noise_vgs" if quantity in NOISE else "vgs"]
        return self.values(quantity, l, gate, vds, vsb, temp)

    def values(self, quantity, l, vgs, vds, vsb, temp):
        axes = NOISE_AXES if quantity in NOISE else AXES
        if quantity not in QUANTITIES and quantity not in NOISE:
            known = ", ".join(list(QUANTITIES) + list(NOISE))
            raise TableError(f"unknown quantity '{quantity}' (known: {known})")
        column = self.temp_index(temp)
        gate = np.atleast_1d(np.asarray(vgs, dtype=float))
        query = {axes[0]: l, axes[2]: vds, axes[3]: vsb}
        for name, value in query.items():
            self.check_range(name, value)
        for value in gate:
            self.check_range(axes[4], value)
        data, kept = self.grid_slice(quantity, column)
        spans = {name: np.log(self.axes[name]) if name == "l_um" else self.axes[name] for name in kept}
        point = {name: math.log(value) if name == "l_um" else value for name, value in query.items()}
        if quantity in NOISE:
            result = []
            for value in gate:
                where = {**point, axes[4]: value}
                result.append(multilinear([spans[name] for name in kept], data, [where[name] for name in kept]))
            result = np.array(result)
        else:
            for name in kept[:-1] if axes[4] in kept else kept:
                data = pchip_reduce(spans[name], data, point[name])
            result = pchip_reduce(spans[axes[4]], data, gate) if axes[4] in kept else np.full(len(gate), data)
        if quantity in LOGARITHMIC:
            result = np.exp(result)
        if GM_POWER.get(quantity):
            gm_w = self.values("gm_id", l, gate, vds, vsb, temp) * self.values("id_w", l, gate, vds, vsb, temp)
            result = result * gm_w ** GM_POWER[quantity]
        if not np.all(np.isfinite(result)):
            where = f"L {l} um, VDS {vds} V, VSB {vsb} V, {temp:g} C"
            if quantity in NOISE:
                raise TableError(f"{self.label()}: {quantity} is tabulated in saturation only "
                                 f"(VDS at least vdsat + {self.info['saturation_margin_v']} V), "
                                 f"not at VGS {gate[~np.isfinite(result)].tolist()} V with {where}")
            raise TableError(f"{self.label()}: {quantity} is not finite at {where}")
        return result

    def temp_index(self, temp):
        for index, value in enumerate(self.axes["temp_c"]):
            if abs(value - temp) < 1e-9:
                return index
        raise TableError(f"{self.label()}: temperature {temp} C is not in the table "
                         f"({', '.join(f'{t:g}' for t in self.temps)} C), the tables are not interpolated in temperature")

    def check_range(self, name, value):
        axis = self.axes[name]
        low, high = float(axis[0]), float(axis[-1])
        tolerance = 1e-9 * max(1.0, abs(high))
        if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value)):
            raise TableError(f"{self.label()}: {NAMES[name]} {value!r} is not a number")
        if value < low - tolerance or value > high + tolerance:
            span = f"{low:g} {UNITS[name]}" if low == high else f"{low:g} to {high:g} {UNITS[name]}"
            raise TableError(f"{self.label()}: {NAMES[name]} {value:g} {UNITS[name]} is outside the table's "
                             f"{span}, no extrapolation")

    def grid_slice(self, quantity, column):
        key = (quantity, column)
        if key not in self.cache:
            axes = NOISE_AXES if quantity in NOISE else AXES
            data = np.take(self.arrays[quantity], column, axis=1)
            if GM_POWER.get(quantity):
                data = data / np.take(self.noise_grid_gm_w(), column, axis=1) ** GM_POWER[quantity]
            if quantity in LOGARITHMIC:
                with np.errstate(invalid="ignore", divide="ignore"):
                    data = np.log(data)
            kept = [name for name in axes if name != "temp_c" and len(self.axes[name]) > 1]
            self.cache[key] = (data.reshape([len(self.axes[name]) for name in kept]), kept)
        return self.cache[key]

    def noise_grid_gm_w(self):
        gm_w = self.arrays["gm_id"] * self.arrays["id_w"]
        for position, name in enumerate(NOISE_AXES[2:], start=2):
            gm_w = np.take(gm_w, noise_positions(self.axes[AXES[position]], self.axes[name]), axis=position)
        return gm_w

    # LOOKUP BY GM/ID

    def falling_branch(self, l, vds, vsb, temp):
        ratio = self.curve("gm_id", l, vds, vsb, temp)

        # The weak-inversion part of the curve is flat and has a hump in this kit, so only the
        # falling branch above its last peak (the strong-inversion side) is inverted.
        rising = np.flatnonzero(np.diff(ratio) >= 0)
        top = int(rising[-1]) + 1 if len(rising) else 0
        if len(ratio) - top < 2:
            raise TableError(f"{self.label()}: gm/ID has no falling branch at L {l} um, VDS {vds} V, "
                             f"VSB {vsb} V, {temp:g} C")
        return slice(top, len(ratio))

    def vgs_at_gm_id(self, gm_id, l, vds, vsb, temp):
        falling = self.falling_branch(l, vds, vsb, temp)
        gates = np.asarray(self.axes["vgs"], dtype=float)
        ratio = self.curve("gm_id", l, vds, vsb, temp)
        branch = ratio[falling]
        if not branch[-1] <= gm_id <= branch[0]:
            raise TableError(f"{self.label()}: gm/ID {gm_id:g} /V is outside the table's {branch[-1]:.3g} to "
                             f"{branch[0]:.3g} /V above VGS {gates[falling][0]:g} V at L {l} um, VDS {vds} V, "
                             f"VSB {vsb} V, {temp:g} C, no extrapolation")

        # Solve on the same cubic that value() reads, so the two agree exactly.
        k = falling.start + int(np.flatnonzero(branch >= gm_id)[-1])
        if k == len(gates) - 1 or ratio[k] == gm_id:
            return float(gates[k])
        curve = PchipInterpolator(gates, ratio)
        return float(brentq(lambda gate: curve(gate) - gm_id, gates[k], gates[k + 1], xtol=1e-12))

    def at_gm_id(self, quantity, gm_id, l, vds, vsb, temp):
        gate = self.vgs_at_gm_id(gm_id, l, vds, vsb, temp)
        if quantity == "vgs":
            return gate
        return self.value(quantity, l, gate, vds, vsb, temp)


def noise_positions(main, noise):
    positions = []
    for value in noise:
        found = np.flatnonzero(np.abs(main - value) < 1e-9)
        if len(found) != 1:
            raise TableError(f"noise grid value {value} is not on the main grid")
        positions.append(int(found[0]))
    return positions


def pchip_reduce(axis, data, value):
    # Piecewise cubic Hermite along the first axis of data, from the four nodes around the
    # value, which gives the same result as a spline through the whole axis.
    values = np.atleast_1d(value)
    result = []
    for one in values:
        nodes = np.flatnonzero(np.abs(axis - one) <= 1e-12 * max(1.0, abs(one)))
        if len(nodes):
            result.append(data[nodes[0]])
            continue
        k = min(max(int(np.searchsorted(axis, one, side="right")) - 1, 0), len(axis) - 2)
        if len(axis) < 4:
            fraction = (one - axis[k]) / (axis[k + 1] - axis[k])
            result.append((1 - fraction) * data[k] + fraction * data[k + 1])
            continue
        low = min(max(k - 1, 0), len(axis) - 4)
        result.append(pchip4(axis[low:low + 4], data[low:low + 4], one))
    return np.array(result) if np.ndim(value) else result[0]


def pchip_edge(h0, h1, m0, m1):
    slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    flat = np.sign(slope) != np.sign(m0)
    steep = (np.sign(m0) != np.sign(m1)) & (np.abs(slope) > 3 * np.abs(m0))
    return np.where(flat, 0.0, np.where(steep, 3 * m0, slope))


def pchip4(axis, data, one):
    # scipy's PchipInterpolator on four nodes, written out, because building one for every read
    # took most of the sizing model's time. tests/test_tables.py compares the two.
    h = np.diff(axis).reshape((3,) + (1,) * (data.ndim - 1))
    with np.errstate(divide="ignore", invalid="ignore"):
        m = np.diff(data, axis=0) / h
        slopes = [pchip_edge(h[0], h[1], m[0], m[1])]
        for k in (1, 2):
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            mean = (w1 / m[k - 1] + w2 / m[k]) / (w1 + w2)
            zero = (np.sign(m[k]) != np.sign(m[k - 1])) | (m[k] == 0) | (m[k - 1] == 0)
            slopes.append(np.where(zero, 0.0, 1.0 / mean))
        slopes.append(pchip_edge(h[2], h[1], m[2], m[1]))
    j = min(max(int(np.searchsorted(axis, one, side="right")) - 1, 0), 2)
    step = axis[j + 1] - axis[j]
    s = (one - axis[j]) / step
    return ((2 * s ** 3 - 3 * s ** 2 + 1) * data[j] + (s ** 3 - 2 * s ** 2 + s) * step * slopes[j]
            + (-2 * s ** 3 + 3 * s ** 2) * data[j + 1] + (s ** 3 - s ** 2) * step * slopes[j + 1])


def multilinear(axes, data, point):
    # Corners of zero weight are left out, so a point on a grid line never reads a NaN
    # (noise outside saturation) from the cell next to it.
    corners = [((), 1.0)]
    for axis, value in zip(axes, point):
        k = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
        fraction = (value - axis[k]) / (axis[k + 1] - axis[k])
        steps = [(k, 1.0 - fraction), (k + 1, fraction)]
        steps = [(index, weight) for index, weight in steps if abs(weight) > 1e-12]
        corners = [(index + (step,), weight * part) for index, weight in corners for step, part in steps]
    return sum(weight * data[index] for index, weight in corners)


# FILES
# A file holds one device at one corner at every width of the grid, as arrays with a leading W
# axis. Lookups go through one width at a time, so a width that was not swept is refused.

@dataclass
class TableSet(Described):
    widths: tuple
    tables: dict
    info: dict
    source: str = "memory"

    @property
    def temps(self):
        return next(iter(self.tables.values())).temps

    def label(self):
        return f"{self.device} {self.corner} ({self.source})"

    def width(self, w):
        if not (isinstance(w, (int, float, np.floating, np.integer)) and math.isfinite(w)):
            raise TableError(f"{self.label()}: W {w!r} is not a number")
        for value in self.widths:
            if abs(value - w) < 1e-6:
                return self.tables[value]
        raise TableError(f"{self.label()}: W {w:g} um is not one of the table's widths "
                         f"({', '.join(f'{value:g}' for value in self.widths)} um); the kit bins in W, "
                         f"so the tables are neither interpolated nor extrapolated in W")


def split(axes, arrays, info, source):
    widths = tuple(float(value) for value in axes["w_um"])
    kept = {name: values for name, values in axes.items() if name != "w_um"}
    tables = {w: Table(kept, {name: values[index] for name, values in arrays.items()},
                       {**info, "width_um": w}, source)
              for index, w in enumerate(widths)}
    return TableSet(widths, tables, dict(info), source)


def joined(table_set):
    first = next(iter(table_set.tables.values()))
    axes = {"w_um": np.array(table_set.widths), **first.axes}
    arrays = {name: np.stack([table_set.tables[w].arrays[name] for w in table_set.widths])
              for name in first.arrays}
    return axes, arrays


def make(axes, arrays, info):
    axes = {name: np.asarray(values, dtype=float) for name, values in axes.items()}
    arrays = {name: np.asarray(values, dtype=float) for name, values in arrays.items()}
    info = {"format": FORMAT, **info}
    check(axes, arrays, info)
    return split(axes, arrays, info, "memory")


def save(table_set, path):
    axes, arrays = joined(table_set)
    content = {**axes, **arrays,
               **{name: np.str_(table_set.info[name]) for name in TEXT},
               **{name: np.float64(table_set.info[name]) for name in NUMBERS}}
    with open(path, "wb") as handle:
        np.savez_compressed(handle, **content)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} not found")
    try:
        with np.load(path, allow_pickle=False) as archive:
            content = {name: archive[name] for name in archive.files}
    except (zipfile.BadZipFile, zlib.error, OSError, ValueError, EOFError, KeyError) as error:
        raise TableError(f"table {path} is garbled or truncated ({error.__class__.__name__}: {error})") from None
    missing = [name for name in ("w_um", *AXES, *NOISE_AXES[2:], *QUANTITIES, *NOISE, *TEXT, *NUMBERS)
               if name not in content]
    if missing:
        raise TableError(f"table {path} lacks {', '.join(missing)}")
    if str(content["format"]) != FORMAT:
        raise TableError(f"table {path} has format {content['format']}, {FORMAT} expected; run `make tables`")
    try:
        axes = {name: content[name].astype(float) for name in ("w_um", *AXES, *NOISE_AXES[2:])}
        arrays = {name: content[name].astype(float) for name in {*QUANTITIES, *NOISE}}
        info = {**{name: str(content[name]) for name in TEXT}, **{name: float(content[name]) for name in NUMBERS}}
    except (TypeError, ValueError) as error:
        raise TableError(f"table {path} holds a value that is not a number ({error})") from None
    check(axes, arrays, info, str(path))
    return split(axes, arrays, info, str(path))


def check(axes, arrays, info, where="table"):
    for name in {"w_um", *AXES, *NOISE_AXES}:
        axis = axes[name]
        if axis.ndim != 1 or len(axis) == 0 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise TableError(f"{where}: axis {name} must be a rising, finite list")
    for name in ("w_um", "l_um"):
        if np.any(axes[name] <= 0):
            raise TableError(f"{where}: {NAMES[name]} values must be positive")
    for main, noise in zip(AXES[2:], NOISE_AXES[2:]):
        try:
            noise_positions(axes[main], axes[noise])
        except TableError as error:
            raise TableError(f"{where}: {noise} {error}") from None
    for names, order in ((QUANTITIES, AXES), (NOISE, NOISE_AXES)):
        shape = tuple(len(axes[name]) for name in ("w_um", *order))
        for name in names:
            values = arrays[name]
            if values.shape != shape:
                raise TableError(f"{where}: {name} has shape {values.shape}, {shape} expected from its axes")
            if names is QUANTITIES and not np.all(np.isfinite(values)):
                raise TableError(f"{where}: {name} holds non-finite values")
            if names is NOISE and np.any(np.isinf(values)):
                raise TableError(f"{where}: {name} holds infinite values")
    for name in sorted(LOGARITHMIC):
        values = arrays[name]
        if np.any(values[np.isfinite(values)] <= 0):
            raise TableError(f"{where}: {name} must be positive")
    if not np.any(np.isfinite(arrays["sid_white_w"])):
        raise TableError(f"{where}: no noise point in saturation")
    if info["device"] not in DEVICES.values():
        raise TableError(f"{where}: unknown device {info['device']}")
    if info["corner"] not in CORNERS:
        raise TableError(f"{where}: unknown corner {info['corner']}")
    if not info["generator"]:
        raise TableError(f"{where}: no generator named")


def subset(table_set, **keep):
    axes, arrays = joined(table_set)
    index = {}
    for name, values in keep.items():
        chosen = []
        for value in values:
            found = np.flatnonzero(np.abs(axes[name] - value) < 1e-9)
            if len(found) != 1:
                raise TableError(f"{table_set.label()}: {NAMES[name]} {value} is not on the table's grid")
            chosen.append(int(found[0]))
        index[name] = chosen
        axes[name] = axes[name][chosen]
    for names, order in ((QUANTITIES, AXES), (NOISE, NOISE_AXES)):
        for quantity in names:
            values = arrays[quantity]
            for position, name in enumerate(("w_um", *order)):
                if name in index:
                    values = np.take(values, index[name], axis=position)
            arrays[quantity] = values
    picked = ", ".join(f"{name} {list(values)}" for name, values in keep.items())
    info = {**table_set.info, "generator": f"cavaz tables --fixture, subset ({picked}) of: {table_set.generator}"}
    return make(axes, arrays, {key: value for key, value in info.items() if key != "format"})


def load_corners(folder, device, corners=CORNERS):
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}' (known: {', '.join(DEVICES)})")
    return {corner: load(Path(folder) / file_name(device, corner)) for corner in corners}


# WORST CASE

@dataclass(frozen=True)
class Worst:
    value: float
    corner: str
    temp: float


def worst(values, pick):
    if pick not in ("least", "greatest"):
        raise TableError(f"pick must be 'least' or 'greatest', not {pick!r}")
    if not values:
        raise TableError("no values to pick the worst from")
    bad = [key for key, value in values.items() if not math.isfinite(value)]
    if bad:
        raise TableError(f"non-finite values at {bad}")
    choose = min if pick == "least" else max
    key = choose(values, key=lambda name: values[name])
    return key, values[key]


def worst_over(tables, quantity, pick, w, l, vds, vsb, vgs=None, gm_id=None, temps=None):
    if (vgs is None) == (gm_id is None):
        raise TableError("give exactly one of vgs and gm_id")
    values = {}
    for corner, table_set in tables.items():
        table = table_set.width(w)
        for temp in temps if temps is not None else table.temps:
            if gm_id is None:
                values[(corner, temp)] = table.value(quantity, l, vgs, vds, vsb, temp)
            else:
                values[(corner, temp)] = table.at_gm_id(quantity, gm_id, l, vds, vsb, temp)
    (corner, temp), value = worst(values, pick)
    return Worst(value, corner, temp)
