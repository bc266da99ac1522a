import math
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from cavaz import netlist

# PORTS IN SUBCKT ORDER
PORTS = (
    ("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("azb", "in"),
    ("eqb", "in"), ("wob", "in"), ("wvb", "in"), ("vbn", "in"), ("vbp", "in"), ("vdd", "inout"), ("vss", "inout"),
)
PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# Parameters either netlist may leave out, with the value the kit's device takes then.
DEFAULTS = {"nf": 1.0, "mult": 1.0, "m": 1.0, "mf": 1.0,
            "nrd": 0.0, "nrs": 0.0, "sa": 0.0, "sb": 0.0, "sd": 0.0}

XSCHEM_TIMEOUT = 60


class SchematicError(Exception):
    pass


class NetlistError(Exception):
    pass


# WRITERS

def symbol_pins(ports=PORTS):
    inputs = [name for name, direction in ports if direction == "in"]
    outputs = [name for name, direction in ports if direction == "out"]
    supplies = [name for name, direction in ports if direction == "inout"]
    pins = []
    for name, direction in ports:
        if direction == "in":
            y = 40 * inputs.index(name) - 20 * (len(inputs) - 1)
            pins.append({"x": -100, "y": y, "end": (-80, y), "text": (-75, y - 6, 0)})
        elif direction == "out":
            y = 40 * outputs.index(name) - 20 * (len(outputs) - 1)
            pins.append({"x": 100, "y": y, "end": (80, y), "text": (75, y - 6, 1)})
        else:
            # first supply on top, the rest along the bottom edge
            index = supplies.index(name)
            x = 0 if index == 0 else 40 * (index - 1) - 20 * (len(supplies) - 2)
            y = -140 if index == 0 else 140
            end = -120 if index == 0 else 120
            pins.append({"x": x, "y": y, "end": (x, end), "text": (x + 4, end + (4 if index == 0 else -16), 0)})
        pins[-1].update(name=name, direction=direction)
    return pins


def render_stage(sizes_path, name, cell=None):
    cell = cell or netlist.cell_name(name)
    data = netlist.stage_data(sizes_path, name)
    environment = netlist.environment()
    ports = [(port, PIN_SYMBOLS[direction]) for port, direction in PORTS]
    schematic = environment.get_template("azcomp_stage.sch.j2").render(cell=cell, ports=ports, **data)
    symbol = environment.get_template("azcomp_stage.sym.j2").render(
        cell=cell, source=data["source"], pins=symbol_pins())
    return schematic, symbol


def write_stage(sizes_path, name, out_dir="xschem", cell=None):
    cell = cell or netlist.cell_name(name)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    schematic, symbol = render_stage(sizes_path, name, cell)
    paths = (out_dir / f"{cell}.sch", out_dir / f"{cell}.sym")
    for path, text in zip(paths, (schematic, symbol)):
        path.write_text(text)
    return list(paths)


# NETLISTING BY XSCHEM

def kit_rcfile(pdk_root=None, pdk="sky130A"):
    root = pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(root) / pdk / "libs.tech" / "xschem" / "xschemrc"


# Without top_is_subckt xschem comments out the top .subckt line, and the ports would go unchecked.
def xschem_command(schematic_path, out_dir, rcfile):
    return ["xschem", "-n", "-s", "-q", "-x",
            "--tcl", "set undo_type memory; set top_is_subckt 1",
            "--rcfile", str(rcfile), "-o", str(out_dir), str(schematic_path)]


def netlist_schematic(schematic_path, out_dir, rcfile=None):
    schematic_path = Path(schematic_path).resolve()
    out_dir = Path(out_dir).resolve()
    rcfile = Path(rcfile) if rcfile else kit_rcfile()
    if shutil.which("xschem") is None:
        raise SchematicError("xschem is not on PATH")
    if not rcfile.is_file():
        raise SchematicError(f"kit xschemrc {rcfile} not found")
    if not schematic_path.is_file():
        raise SchematicError(f"schematic {schematic_path} not found")
    out_dir.mkdir(parents=True, exist_ok=True)
    result = out_dir / f"{schematic_path.stem}.spice"
    result.unlink(missing_ok=True)

    # xschem keeps its settings and recent files in HOME/.xschem, so give it a throwaway one.
    with tempfile.TemporaryDirectory(prefix="cavaz_xschem_") as home:
        (Path(home) / ".xschem").mkdir()
        environment = dict(os.environ, HOME=home)
        environment.setdefault("PDK_ROOT", str(rcfile.parents[3]))
        try:
            run = subprocess.run(xschem_command(schematic_path, out_dir, rcfile), env=environment,
                                 cwd=schematic_path.parent, capture_output=True, text=True,
                                 timeout=XSCHEM_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SchematicError(f"xschem took over {XSCHEM_TIMEOUT} s on {schematic_path}") from None
    if run.returncode != 0:
        raise SchematicError(f"xschem failed on {schematic_path} ({run.returncode}): {run.stderr.strip()}")
    if not result.is_file():
        raise SchematicError(f"xschem wrote no netlist {result}: {run.stderr.strip()}")
    return result


# NETLIST PARSER

@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    parameters: dict


@dataclass
class Netlist:
    path: str
    cell: str = ""
    ports: tuple = ()
    devices: dict = field(default_factory=dict)


def logical_lines(text):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line))
    return lines


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: value '{text}' is not a number") from None
    if not math.isfinite(value):
        raise NetlistError(f"{where}: value '{text}' is not finite")
    return value


def parse_device(tokens, where):
    positional = [token for token in tokens if "=" not in token]
    assignments = [token for token in tokens if "=" in token]
    if tokens[len(positional):] != assignments:
        raise NetlistError(f"{where}: parameters must follow the nets and model")
    if len(positional) < 3:
        raise NetlistError(f"{where}: device needs a name, nets and a model")
    parameters = {}
    for token in assignments:
        key, _, value = token.partition("=")
        key = key.lower()
        if not key or not value:
            raise NetlistError(f"{where}: garbled parameter '{token}'")
        if key in parameters:
            raise NetlistError(f"{where}: parameter {key} given twice")
        parameters[key] = parse_number(value, where)
    return Device(positional[0], positional[-1], tuple(positional[1:-1]), parameters)


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    result = Netlist(str(path))
    state = "before"
    for line_number, line in logical_lines(path.read_text()):
        where = f"{path}:{line_number}"
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if state != "before" or len(tokens) < 2:
                raise NetlistError(f"{where}: unexpected or empty .subckt")
            result.cell, result.ports, state = tokens[1], tuple(tokens[2:]), "inside"
        elif keyword == ".ends":
            if state != "inside":
                raise NetlistError(f"{where}: .ends without .subckt")
            state = "after"
        elif keyword == ".end" and state != "inside":
            state = "done"
        elif keyword[0] == "x" and state == "inside":
            device = parse_device(tokens, where)
            if device.name in result.devices:
                raise NetlistError(f"{where}: device {device.name} appears twice")
            result.devices[device.name] = device
        else:
            raise NetlistError(f"{where}: unparsed line '{line}'")
    if state == "before":
        raise NetlistError(f"netlist {path} has no .subckt")
    if state == "inside":
        raise NetlistError(f"netlist {path} ends inside .subckt {result.cell}")
    if not result.devices:
        raise NetlistError(f"netlist {path} has no devices")
    return result


# COMPARISON

def same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-15)


def compare(expected, actual):
    differences = []
    if expected.cell != actual.cell:
        differences.append(f"cell {expected.cell} against {actual.cell}")
    if expected.ports != actual.ports:
        differences.append(f"ports {' '.join(expected.ports)} against {' '.join(actual.ports)}")
    for name in expected.devices.keys() - actual.devices.keys():
        differences.append(f"{name} missing from {actual.path}")
    for name in actual.devices.keys() - expected.devices.keys():
        differences.append(f"{name} missing from {expected.path}")

    for name in expected.devices.keys() & actual.devices.keys():
        first, second = expected.devices[name], actual.devices[name]
        if first.model != second.model:
            differences.append(f"{name} model {first.model} against {second.model}")
        if first.nets != second.nets:
            differences.append(f"{name} nets {' '.join(first.nets)} against {' '.join(second.nets)}")
        for key in sorted(first.parameters.keys() | second.parameters.keys()):
            left = first.parameters.get(key, DEFAULTS.get(key))
            right = second.parameters.get(key, DEFAULTS.get(key))
            if left is None or right is None or not same(left, right):
                differences.append(f"{name} {key} {left} against {right}")
    return sorted(differences)


def check_stage(sizes_path, name, work, cell=None, rcfile=None):
    cell = cell or netlist.cell_name(name)
    work = Path(work)
    spice = netlist.write_stage(sizes_path, name, work / f"{cell}.spice", cell)
    schematic, _ = write_stage(sizes_path, name, work / "xschem", cell)
    back = netlist_schematic(schematic, work / "netlisted", rcfile)
    return compare(parse(spice), parse(back))
