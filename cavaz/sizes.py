import tomllib
from dataclasses import dataclass
from pathlib import Path

from cavaz.gmid import WIDTHS


class SizesError(Exception):
    pass


# KEYS EACH STAGE MUST CARRY
REQUIRED = {
    "": ("tail_current_ua", "bleed_fraction", "load_ff"),
    "input": ("finger_w_um", "l_um", "fingers_per_unit", "units_per_side"),
    "diode": ("w_um", "l_um"),
    "bleeder": ("w_um", "l_um", "fingers"),           # w_um of one finger
    "tail": ("finger_w_um", "l_um", "fingers"),
    "switch": ("w_um", "l_um"),
    "well_switch": ("w_um", "l_um"),
    "equaliser": ("w_um", "l_um"),
    "coupling": ("unit_w_um", "unit_l_um", "units_x", "units_y"),
}

# 5 V device and MIM limits of the kit
MIN_L = {"input": 0.5, "diode": 0.5, "bleeder": 0.5, "tail": 0.5, "switch": 0.5, "well_switch": 0.5, "equaliser": 0.5}
MIN_W = 0.42
MIM_MIN, MIM_MAX = 2.0, 30.0


@dataclass
class Stage:
    name: str
    values: dict

    def __getitem__(self, key):
        return self.values[key]


def read(path):
    if not path.is_file():
        raise SizesError(f"sizes file {path} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"sizes file {path} is not valid TOML: {error}") from None


def load(path, stage="stage1"):
    path = Path(path)
    data = read(path)
    if stage not in data:
        raise SizesError(f"sizes file {path} has no [{stage}] table")
    table = data[stage]
    for group, keys in REQUIRED.items():
        part = table if group == "" else table.get(group)
        where = f"[{stage}{'.' + group if group else ''}]"
        if not isinstance(part, dict):
            raise SizesError(f"sizes file {path} has no {where} table")
        for key in keys:
            value = part.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise SizesError(f"{where} {key} must be a positive number, not {value!r}")
    for group, minimum in MIN_L.items():
        if table[group]["l_um"] < minimum:
            raise SizesError(f"[{stage}.{group}] l_um {table[group]['l_um']} is below the kit's {minimum} um")
    # The model reads each device at its own finger width, and the tables hold only these.
    for group, key in (("input", "finger_w_um"), ("diode", "w_um"), ("bleeder", "w_um"),
                       ("tail", "finger_w_um"), ("switch", "w_um"), ("well_switch", "w_um"), ("equaliser", "w_um")):
        if not any(abs(table[group][key] - width) < 1e-6 for width in WIDTHS):
            raise SizesError(f"[{stage}.{group}] {key} {table[group][key]:g} is not one of the device tables' "
                             f"widths ({', '.join(f'{width:g}' for width in WIDTHS)} um)")
    for group in ("tail", "bleeder"):
        fingers = table[group]["fingers"]
        if not isinstance(fingers, int) or isinstance(fingers, bool):
            raise SizesError(f"[{stage}.{group}] fingers must be a whole number, not {fingers!r}")
    for key in ("unit_w_um", "unit_l_um"):
        if not MIM_MIN <= table["coupling"][key] <= MIM_MAX:
            raise SizesError(f"[{stage}.coupling] {key} must lie within {MIM_MIN} to {MIM_MAX} um")
    if table["input"]["units_per_side"] % 2:
        raise SizesError(f"[{stage}.input] units_per_side must be even for an ABBA/BAAB array")
    if not 0 < table["bleed_fraction"] < 1:
        raise SizesError(f"[{stage}] bleed_fraction must lie between 0 and 1")
    return Stage(stage, table)


INPUT_KEYS = ("finger_w_um", "l_um", "n_fingers", "p_fingers")


def load_inputs(path):
    """The [inputs] table of the input transmission gates, or None when the file has none."""
    path = Path(path)
    data = read(path)
    if "inputs" not in data:
        return None
    table = data["inputs"]
    if not isinstance(table, dict):
        raise SizesError(f"sizes file {path}: inputs must be a table")
    for key in INPUT_KEYS:
        value = table.get(key)
        integer = key.endswith("fingers")
        if (not isinstance(value, int if integer else (int, float)) or isinstance(value, bool) or value <= 0):
            kind = "a positive integer" if integer else "a positive number"
            raise SizesError(f"[inputs] {key} must be {kind}, not {value!r}")
    extra = set(table) - set(INPUT_KEYS)
    if extra:
        raise SizesError(f"[inputs] has unknown keys {', '.join(sorted(extra))}")
    if not any(abs(table["finger_w_um"] - width) < 1e-6 for width in WIDTHS):
        raise SizesError(f"[inputs] finger_w_um {table['finger_w_um']:g} is not one of the device tables' widths")
    if table["l_um"] < MIN_L["switch"]:
        raise SizesError(f"[inputs] l_um {table['l_um']} is below the kit's {MIN_L['switch']} um")
    return {key: table[key] for key in INPUT_KEYS}


def load_pairs(path):
    """Pair sizes of the mismatch fit, as stage-1-like input tables, and the index of the drawn one."""
    path = Path(path)
    data = read(path)
    table = data.get("mismatch")
    if not isinstance(table, dict):
        raise SizesError(f"sizes file {path} has no [mismatch] table")
    widths, lengths = table.get("finger_w_um"), table.get("l_um")
    if not isinstance(widths, list) or not isinstance(lengths, list) or len(widths) != len(lengths):
        raise SizesError("[mismatch] finger_w_um and l_um must be lists of equal length")
    if len(widths) < 5:
        raise SizesError(f"[mismatch] needs at least 5 sizes, not {len(widths)}")
    pairs = []
    for width, length in zip(widths, lengths):
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (width, length)):
            raise SizesError(f"[mismatch] size {width!r} x {length!r} is not numeric")
        if width < MIN_W or length < MIN_L["input"]:
            raise SizesError(f"[mismatch] size {width} x {length} um is below the kit's minimum")
        pairs.append({"finger_w_um": width, "l_um": length,
                      "fingers_per_unit": table.get("fingers_per_unit"),
                      "units_per_side": table.get("units_per_side")})
    for key in ("fingers_per_unit", "units_per_side"):
        value = table.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
            raise SizesError(f"[mismatch] {key} must be a positive integer")
    if table["units_per_side"] % 2:
        raise SizesError("[mismatch] units_per_side must be even for a common-centroid array")
    drawn = table.get("drawn")
    if not isinstance(drawn, int) or isinstance(drawn, bool) or not 0 <= drawn < len(pairs):
        raise SizesError(f"[mismatch] drawn must index one of the {len(pairs)} sizes")
    return pairs, drawn


# BIAS MIRRORS
# Every tail is drawn from the NMOS unit of the ibias diode and every bleeder from the PMOS unit
# of the bleeder diode, so a stage's currents are whole numbers of unit currents.
BIAS_KEYS = {"nmos": ("finger_w_um", "l_um", "diode_fingers", "turn_fingers"),
             "pmos": ("finger_w_um", "l_um", "diode_fingers")}
RATIO_TOLERANCE = 1e-6


def unit_currents_ua(bias):
    nmos, pmos = bias["nmos"], bias["pmos"]
    turn = bias["ibias_ua"] * nmos["turn_fingers"] / nmos["diode_fingers"]
    return bias["ibias_ua"] / nmos["diode_fingers"], turn / pmos["diode_fingers"], turn


def load_bias(path):
    """The [bias] table of the mirror cell, checked against every stage, or None when absent."""
    path = Path(path)
    data = read(path)
    if "bias" not in data:
        return None
    table = data["bias"]
    if not isinstance(table, dict):
        raise SizesError(f"sizes file {path}: bias must be a table")
    current = table.get("ibias_ua")
    if not isinstance(current, (int, float)) or isinstance(current, bool) or current <= 0:
        raise SizesError(f"[bias] ibias_ua must be a positive number, not {current!r}")
    extra = set(table) - {"ibias_ua", *BIAS_KEYS}
    if extra:
        raise SizesError(f"[bias] has unknown keys {', '.join(sorted(extra))}")
    for device, keys in BIAS_KEYS.items():
        part = table.get(device)
        if not isinstance(part, dict):
            raise SizesError(f"sizes file {path} has no [bias.{device}] table")
        for key in keys:
            value = part.get(key)
            integer = key.endswith("fingers")
            if not isinstance(value, int if integer else (int, float)) or isinstance(value, bool) or value <= 0:
                kind = "a positive integer" if integer else "a positive number"
                raise SizesError(f"[bias.{device}] {key} must be {kind}, not {value!r}")
        extra = set(part) - set(keys)
        if extra:
            raise SizesError(f"[bias.{device}] has unknown keys {', '.join(sorted(extra))}")
        if part["l_um"] < MIN_L["tail"]:
            raise SizesError(f"[bias.{device}] l_um {part['l_um']} is below the kit's {MIN_L['tail']} um")
        if not any(abs(part["finger_w_um"] - width) < 1e-6 for width in WIDTHS):
            raise SizesError(f"[bias.{device}] finger_w_um {part['finger_w_um']:g} is not one of the device "
                             f"tables' widths")
    bias = {"ibias_ua": current, "nmos": dict(table["nmos"]), "pmos": dict(table["pmos"])}
    nmos_ua, pmos_ua, _ = unit_currents_ua(bias)

    for name in [key for key in data if key.startswith("stage")]:
        stage = load(path, name)
        for group, device in (("tail", "nmos"), ("bleeder", "pmos")):
            part, unit = stage[group], bias[device]
            width = part["finger_w_um" if group == "tail" else "w_um"]
            if abs(width - unit["finger_w_um"]) > 1e-6 or abs(part["l_um"] - unit["l_um"]) > 1e-6:
                raise SizesError(f"[{name}.{group}] {width:g}/{part['l_um']:g} um is not the [bias.{device}] unit "
                                 f"{unit['finger_w_um']:g}/{unit['l_um']:g} um")
        tail = stage["tail"]["fingers"] * nmos_ua
        if abs(stage["tail_current_ua"] - tail) > RATIO_TOLERANCE * tail:
            raise SizesError(f"[{name}] tail_current_ua {stage['tail_current_ua']:g} is not its "
                             f"{stage['tail']['fingers']} tail fingers of {nmos_ua:g} uA")
        fraction = stage["bleeder"]["fingers"] * pmos_ua / (tail / 2)
        if abs(stage["bleed_fraction"] - fraction) > RATIO_TOLERANCE:
            raise SizesError(f"[{name}] bleed_fraction {stage['bleed_fraction']:g} is not its "
                             f"{stage['bleeder']['fingers']} bleeder fingers of {pmos_ua:g} uA over half the tail "
                             f"({fraction:.6g})")
    return bias
