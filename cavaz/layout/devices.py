from dataclasses import dataclass
from pathlib import Path

from cavaz.layout import magic
from cavaz.layout.magic import LayoutError, Rect

PROCEDURES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}


@dataclass
class Device:
    """Geometry of one device as the kit's procedure draws it, centred on the origin."""
    kind: str
    params: dict
    shapes: magic.Shapes = None

    @property
    def procedure(self):
        return PROCEDURES[self.kind]

    def tcl_params(self):
        return " ".join(f"{key} {value}" for key, value in self.params.items())

    def _touching(self, seed, layer):
        rects = [seed]
        for rect in self.shapes.get(layer):
            if rect.x1 <= seed.x2 and rect.x2 >= seed.x1 and rect.y1 <= seed.y2 and rect.y2 >= seed.y1:
                rects.append(rect)
        return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                    max(r.x2 for r in rects), max(r.y2 for r in rects))

    @property
    def columns(self):
        """Metal 1 over each source or drain contact, left to right."""
        cuts = [r for r in self.shapes.get("viali") if r.height > r.width]
        return sorted((self._touching(cut, "metal1") for cut in cuts), key=lambda r: r.x1)

    @property
    def gate_pads(self):
        cuts = [r for r in self.shapes.get("viali") if r.width >= r.height]
        return sorted((self._touching(cut, "metal1") for cut in cuts), key=lambda r: (r.y1, r.x1))

    @property
    def ring_strips(self):
        """Contact strips of the device's own guard ring: left, right, bottom, top."""
        layer = "mvnsubdiffcont" if self.kind == "pfet" else "mvpsubdiffcont"
        pieces = self.shapes.get(layer)
        if not pieces:
            raise LayoutError(f"{self.procedure}: no guard ring contacts drawn")
        # Magic may store one strip as several tiles, so each side is the bounding box of
        # the tiles that touch that side of the ring.
        outline = self.shapes.bbox(layer)
        sides = (
            [r for r in pieces if abs(r.x1 - outline.x1) < 1e-6],
            [r for r in pieces if abs(r.x2 - outline.x2) < 1e-6],
            [r for r in pieces if abs(r.y1 - outline.y1) < 1e-6],
            [r for r in pieces if abs(r.y2 - outline.y2) < 1e-6],
        )
        strips = []
        for side in sides:
            if not side:
                raise LayoutError(f"{self.procedure}: guard ring contacts missing on one side")
            strips.append(Rect(min(r.x1 for r in side), min(r.y1 for r in side),
                               max(r.x2 for r in side), max(r.y2 for r in side)))
        return tuple(strips)

    @property
    def bbox(self):
        return self.shapes.bbox(*[layer for layer in self.shapes.layers])


def probe(devices, workdir):
    """Draw every device once in its own cell and read back its shapes."""
    workdir = Path(workdir)
    lines = []
    for name, device in devices.items():
        lines += [
            f"load probe_{name} -silent",
            "box 0 0 0 0",
            f"set params [dict merge [sky130::{device.procedure}_defaults] {{{device.tcl_params()}}}]",
            f"sky130::{device.procedure}_draw $params",
            f"save probe_{name}",
        ]
    magic.run("\n".join(lines), workdir, "probe.log")
    for name, device in devices.items():
        device.shapes = magic.read_mag(workdir / f"probe_{name}.mag")
    return devices
