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


def stage1(sizes_path, cell="azcomp_stage1"):
    stage = sizes.load(sizes_path, "stage1")
    table = stage.values
    fingers = table["input"]["fingers_per_unit"] * table["input"]["units_per_side"]
    cap_units = table["coupling"]["units_x"] * table["coupling"]["units_y"]
    template = environment().get_template("azcomp_stage1.spice.j2")
    return template.render(cell=cell, source=Path(sizes_path).as_posix(), s=table,
                           fingers=fingers, cap_units=cap_units)


def write_stage1(sizes_path, out_path, cell="azcomp_stage1"):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(stage1(sizes_path, cell))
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
