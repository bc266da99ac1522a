import re
from pathlib import Path

import jinja2

from cavaz import sizes

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


# STAGES
STAGES = ("stage1", "stage2", "stage3")


def stage_names(sizes_path):
    sizes_path = Path(sizes_path)
    data = sizes.read(sizes_path)
    present = [name for name in STAGES if name in data]
    unknown = sorted(key for key in data if re.fullmatch(r"stage\d+", key) and key not in STAGES)
    if unknown:
        raise sizes.SizesError(f"sizes file {sizes_path} has stage tables {', '.join(unknown)} "
                               f"beyond the {len(STAGES)} of the preamplifier")
    if not present:
        raise sizes.SizesError(f"sizes file {sizes_path} has no [stage1] table")
    if present != list(STAGES[:len(present)]):
        missing = next(name for name in STAGES if name not in present)
        after = next(name for name in present if STAGES.index(name) > STAGES.index(missing))
        raise sizes.SizesError(f"sizes file {sizes_path} has [{after}] but no [{missing}] table")
    for name in present:
        if not isinstance(data[name], dict):
            raise sizes.SizesError(f"sizes file {sizes_path} has {name} = {data[name]!r} in place of a [{name}] table")
        sizes.load(sizes_path, name)
    return present


def cell_name(name):
    return f"azcomp_{name}"


def stage_number(name):
    if name not in STAGES:
        raise ValueError(f"unknown stage '{name}' (known: {', '.join(STAGES)})")
    return STAGES.index(name) + 1


def stage_data(sizes_path, name):
    table = sizes.load(sizes_path, name).values
    return {
        "s": table,
        "number": stage_number(name),
        "source": Path(sizes_path).as_posix(),
        "fingers": table["input"]["fingers_per_unit"] * table["input"]["units_per_side"],
        "cap_units": table["coupling"]["units_x"] * table["coupling"]["units_y"],
    }


def stage(sizes_path, name, cell=None):
    template = environment().get_template("azcomp_stage.spice.j2")
    return template.render(cell=cell or cell_name(name), **stage_data(sizes_path, name))


def write_stage(sizes_path, name, out_path, cell=None):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(stage(sizes_path, name, cell))
    return out_path


# BIAS
BIAS_CELL = "azcomp_bias"
BIAS_PORTS = ("ibias", "vbp", "vdd", "vss")


def bias(sizes_path):
    table = sizes.load_bias(sizes_path)
    if table is None:
        raise sizes.SizesError(f"sizes file {sizes_path} has no [bias] table")
    return environment().get_template("azcomp_bias.spice.j2").render(b=table, source=Path(sizes_path).as_posix())


def write_bias(sizes_path, out_path):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(bias(sizes_path))
    return out_path


# INPUT GATES AND PREAMPLIFIER
INPUTS_CELL = "azcomp_inputs"
INPUTS_PORTS = ("inp", "inn", "platep", "platen", "pa", "pab", "pc", "pcb", "wab", "wcb", "vdd", "vss")
INPUT_WELL_SWITCH = {"w_um": 2.0, "l_um": 0.5}      # as the stages' well switches
PREAMP_CELL = "azcomp_preamp"
PREAMP_PORTS = ("inp", "inn", "outp", "outn", "pa", "pab", "pc", "pcb", "wab", "wcb", "az1b", "az2b", "az3b",
                "eqb", "wob", "wvb", "ibias", "vdd", "vss")


def inputs(sizes_path):
    table = sizes.load_inputs(sizes_path)
    if table is None:
        raise sizes.SizesError(f"sizes file {sizes_path} has no [inputs] table")
    return environment().get_template("azcomp_inputs.spice.j2").render(
        g=table, w=INPUT_WELL_SWITCH, source=Path(sizes_path).as_posix())


def write_inputs(sizes_path, out_path):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(inputs(sizes_path))
    return out_path


def preamp(sizes_path):
    if stage_names(sizes_path) != list(STAGES):
        raise sizes.SizesError(f"sizes file {sizes_path}: the preamplifier needs all {len(STAGES)} stages")
    for loader, name in ((sizes.load_inputs, "inputs"), (sizes.load_bias, "bias")):
        if loader(sizes_path) is None:
            raise sizes.SizesError(f"sizes file {sizes_path} has no [{name}] table")
    return environment().get_template("azcomp_preamp.spice.j2").render(source=Path(sizes_path).as_posix())


def write_preamp(sizes_path, out_path):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(preamp(sizes_path))
    return out_path


# PAIR DEVICE KINDS
PAIR_KINDS = {
    "nfet": ("sky130_fd_pr__nfet_g5v0d10v5", "vss",
             "common-centroid input pair as the stage generator draws it"),
    "pfet": ("sky130_fd_pr__pfet_g5v0d10v5", "vdd",
             "PMOS pair with the input pair's fingers, for the mismatch fit and not drawn"),
}


def pair(cell, sizes_table, kind="nfet", generator="cavaz build"):
    if kind not in PAIR_KINDS:
        raise ValueError(f"unknown pair device kind '{kind}' (known: {', '.join(PAIR_KINDS)})")
    device, body, about = PAIR_KINDS[kind]
    fingers = sizes_table["fingers_per_unit"] * sizes_table["units_per_side"]
    return environment().get_template("azcomp_pair.spice.j2").render(
        cell=cell, pair=sizes_table, fingers=fingers, device=device, body=body, about=about, generator=generator)


def pair_name(index):
    return f"azcomp_pair{index}"
