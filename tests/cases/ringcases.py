import klayout.db as db

from cavaz import kits

LAYERS = kits.kit("sky130").layers
CELL = "ringcase"

CUT_UM = 0.17
LICON_PITCH_UM = 0.34
MCON_PITCH_UM = 0.36
RING_HALF_WIDTH_UM = 0.3
RING_CENTRE = (-3.0, -4.0, 17.0, 9.0)   # centre line of the ring, x0 y0 x1 y1
GAP_CENTRE_X_UM = 3.0                   # where a licon gap opens on the top side


def um(value):
    return round(value * 1000)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def box(self, name, x0, y0, x1, y1, cell=None, datatype=None):
        cell = cell or self.top
        cell.shapes(self.layer(name, datatype)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    def region(self, name, region):
        self.top.shapes(self.layer(name)).insert(region)

    def label(self, name, text, x, y, datatype=5):
        self.top.shapes(self.layer(name, datatype)).insert(db.Text(text, db.Trans(db.Point(um(x), um(y)))))

    def stack(self, x, y, bottom, top, cell=None):
        levels = ["poly", "li1", "met1", "met2", "met3", "met4"]
        cuts = {"poly": "licon1", "li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
        for name in levels[levels.index(bottom):levels.index(top) + 1]:
            self.box(name, x - 0.25, y - 0.25, x + 0.25, y + 0.25, cell)
            if name != top:
                self.box(cuts[name], x - 0.085, y - 0.085, x + 0.085, y + 0.085, cell)

    def write(self, path):
        self.layout.write(str(path))
        return path


# PAIR

def draw_pair(drawing):
    pair = drawing.layout.create_cell("pair")
    drawing.top.insert(db.CellInstArray(pair.cell_index(), db.Trans()))
    for x0 in (0.0, 8.0):
        drawing.box("diff", x0, 0.0, x0 + 6.0, 5.0, pair)
    for x in (1.0, 11.0):
        drawing.box("poly", x, -0.5, x + 1.0, 6.5, pair)
    for x in (3.0, 9.0):
        drawing.box("poly", x, -1.5, x + 1.0, 5.5, pair)
    drawing.box("poly", 1.0, 6.0, 12.0, 6.5, pair)
    drawing.box("poly", 3.0, -1.5, 10.0, -1.0, pair)
    drawing.stack(6.9, 6.25, "poly", "met2", pair)
    drawing.stack(6.9, -1.25, "poly", "li1", pair)


# OUTSIDE THE RING

# The gate net leaves the ring for a PMOS switch and the top plate of a MIM capacitor,
# whose bottom plate drives an NMOS gate on another net.
def draw_outside(drawing):
    drawing.box("met2", 6.65, 6.0, 7.15, 14.0)
    drawing.box("met2", 6.65, 13.5, 33.5, 14.0)

    drawing.box("nwell", 20.0, 9.5, 26.0, 15.0)
    drawing.box("diff", 21.0, 10.5, 25.0, 12.5)
    drawing.box("poly", 22.5, 10.0, 23.5, 14.0)
    drawing.stack(23.0, 13.75, "poly", "met2")

    drawing.stack(33.0, 13.75, "met2", "met4")
    drawing.box("met4", 32.0, 2.0, 34.0, 14.0)
    drawing.box("met3", 30.0, 0.0, 36.0, 6.0)
    drawing.box("capm", 31.0, 1.0, 35.0, 5.0)
    drawing.box("via3", 32.9, 2.9, 33.1, 3.1)
    drawing.label("met3", "inp", 35.5, 5.5)

    drawing.box("via2", 30.4, 0.4, 30.6, 0.6)
    drawing.box("met2", 30.3, 0.3, 41.2, 0.7)
    drawing.box("met2", 40.8, 0.3, 41.2, 4.0)
    drawing.box("diff", 39.0, 0.0, 43.0, 3.0)
    drawing.box("poly", 40.5, -0.5, 41.5, 4.0)
    drawing.stack(41.0, 3.75, "poly", "met2")


# RING

def ring_band(half_width):
    x0, y0, x1, y1 = (um(value) for value in RING_CENTRE)
    half = um(half_width)
    outer = db.Region(db.Box(x0 - half, y0 - half, x1 + half, y1 + half))
    return outer - db.Region(db.Box(x0 + half, y0 + half, x1 - half, y1 - half))


def along(start, end, pitch):
    positions = []
    position = start
    while position + CUT_UM <= end + 1e-9:
        positions.append(position)
        position += pitch
    return positions


def backward(start, end, pitch):
    positions = []
    position = end - CUT_UM
    while position >= start - 1e-9:
        positions.append(position)
        position -= pitch
    return positions


def ring_cuts(pitch, gap_um=None):
    x0, y0, x1, y1 = RING_CENTRE
    half = RING_HALF_WIDTH_UM
    first, last = x0 - half + 0.1, x1 + half - 0.1
    bottom = along(first, last, pitch)
    if gap_um is None:
        top = bottom
    else:
        top = (backward(first, GAP_CENTRE_X_UM - gap_um / 2, pitch)
               + along(GAP_CENTRE_X_UM + gap_um / 2, last, pitch))
    side = along(y0 + half + 0.2, y1 - half - 0.2, pitch)
    cuts = [(x, y0 - CUT_UM / 2) for x in bottom] + [(x, y1 - CUT_UM / 2) for x in top]
    cuts += [(x - CUT_UM / 2, y) for x in (x0, x1) for y in side]
    region = db.Region()
    for x, y in cuts:
        region.insert(db.Box(um(x), um(y), um(x + CUT_UM), um(y + CUT_UM)))
    return region


def draw_ring(drawing, tap_gap=False, met1_gap=False, licon_gap_um=None):
    band = ring_band(RING_HALF_WIDTH_UM)
    opening = db.Region(db.Box(um(16.0), um(2.0), um(18.0), um(3.0)))
    drawing.region("tap", band - opening if tap_gap else band)
    drawing.region("psdm", ring_band(RING_HALF_WIDTH_UM + 0.125))
    drawing.region("li1", band)
    drawing.region("met1", band - opening if met1_gap else band)
    drawing.region("licon1", ring_cuts(LICON_PITCH_UM, licon_gap_um))
    drawing.region("mcon", ring_cuts(MCON_PITCH_UM) - opening if met1_gap else ring_cuts(MCON_PITCH_UM))

    # vss strap across the ring between the two halves of the pair
    drawing.box("met1", 7.4, -3.8, 7.7, 8.8)


# CASES

def write_case(path, ring=True, tap_gap=False, met1_gap=False, licon_gap_um=None,
               ground_on_ring=True, pair_labels=True, gp_on_met2=True):
    drawing = Drawing()
    draw_pair(drawing)
    draw_outside(drawing)
    if ring:
        draw_ring(drawing, tap_gap, met1_gap, licon_gap_um)

    stub = (17.0, 0.0, 19.0, 0.6) if ground_on_ring else (18.0, 0.0, 20.0, 0.6)
    drawing.box("met1", *stub)
    drawing.box("met1", *stub, datatype=16)
    drawing.label("met1", "vss", stub[2] - 0.3, 0.3, datatype=16)

    if pair_labels:
        gp = (6.9, 10.0) if gp_on_met2 else (-6.0, 10.0)
        drawing.label("met2", "gp", *gp)
        drawing.label("li1", "gn", 6.9, -1.25)
    return drawing.write(path)
