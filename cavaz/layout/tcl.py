GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Script:
    """Magic Tcl for one flat cell, coordinates in um."""

    def __init__(self):
        self.lines = []

    def emit(self, line):
        self.lines.append(line)

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.emit(f"box {x1}um {y1}um {x2}um {y2}um")

    def rect(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.emit(f"paint {layer}")

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        if abs(y1 - y2) < 1e-9:
            self.rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif abs(x1 - x2) < 1e-9:
            self.rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError("wires are horizontal or vertical")

    # VIA STACKS
    def mcon(self, x, y):
        self.square("locali", x, y, 0.29)
        self.square("mcon", x, y, 0.17)
        self.square("metal1", x, y, 0.35)

    def via1(self, x, y):
        self.square("metal1", x, y, 0.38)
        self.square("metal2", x, y, 0.38)
        self.square("via1", x, y, 0.26)

    def via2(self, x, y):
        self.square("metal2", x, y, 0.5)
        self.square("metal3", x, y, 0.5)
        self.square("via2", x, y, 0.28)

    def via3(self, x, y):
        self.square("metal3", x, y, 0.6)
        self.square("metal4", x, y, 0.6)
        self.square("via3", x, y, 0.32)

    def label(self, name, layer, x, y, port=None):
        self.box(x, y, x, y)
        self.emit(f"label {name} c {layer}")
        if port is not None:
            self.emit(f"port make {port}")

    def text(self):
        return "\n".join(self.lines) + "\n"
