import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

UNITS_PER_UM = 200              # magscale 1 2 on the kit's 5 nm grid


class LayoutError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    return Path(root)


def magicrc():
    path = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"kit Magic start-up file {path} not found")
    return path


def run(script, workdir, log_name="magic.log"):
    """Run a Tcl script in batch Magic inside workdir and fail on any Tcl error."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script_path = workdir / "script.tcl"
    # A Tcl error in batch Magic does not end the process, so the script reports its own end.
    script_path.write_text("if {[catch {\n" + script + "\n} message]} {\n"
                           "  puts \"CAVAZ-ERROR: $message\"\n} else {\n  puts \"CAVAZ-DONE\"\n}\n"
                           "quit -noprompt\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script_path.name)],
        cwd=workdir, capture_output=True, text=True, timeout=900, stdin=subprocess.DEVNULL)
    (workdir / log_name).write_text(result.stdout + result.stderr)
    if "CAVAZ-ERROR" in result.stdout or "CAVAZ-DONE" not in result.stdout:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise LayoutError(f"magic failed in {workdir}:\n{tail}")
    return result.stdout


@dataclass
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


@dataclass
class Shapes:
    layers: dict = field(default_factory=dict)

    def get(self, layer):
        return self.layers.get(layer, [])

    def bbox(self, *layers):
        rects = [rect for layer in layers for rect in self.get(layer)]
        if not rects:
            raise LayoutError(f"no shapes on {layers}")
        return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                    max(r.x2 for r in rects), max(r.y2 for r in rects))


def read_mag(path):
    shapes = Shapes()
    layer = None
    for line in Path(path).read_text().splitlines():
        header = re.match(r"<< (\S+) >>", line)
        if header:
            layer = header.group(1)
            continue
        if line.startswith("rect ") and layer and layer != "checkpaint":
            values = [int(v) / UNITS_PER_UM for v in line.split()[1:5]]
            shapes.layers.setdefault(layer, []).append(Rect(*values))
    return shapes
