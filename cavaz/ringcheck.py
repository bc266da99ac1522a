from pathlib import Path

import klayout.db as db

from cavaz import kits

CONTACT_GAP_UM = 2.0            # edge to edge, neighbouring licon1 or mcon on the ring


class RingFailure(Exception):
    pass


def main(args):
    try:
        summary = check(args.gds, args.cell, kit_name=args.kit, pair_nets=args.pair_nets,
                        ground=args.ground)
    except RingFailure as failure:
        print(f"ringcheck: FAIL: {failure}")
        return 1
    except Exception as error:
        print(f"ringcheck: FAIL: {type(error).__name__}: {error}")
        return 1
    print(f"ringcheck: PASS {summary}")
    return 0


def check(gds, cell_name, kit_name="sky130", pair_nets="gp,gn", ground="vss"):
    try:
        kit = kits.kit(kit_name)
    except kits.UnknownKit as error:
        raise RingFailure(str(error)) from None
    names = pair_names(pair_nets)
    layout, cell = load(gds, cell_name)
    netlist = Connectivity(layout, cell, kit)

    # PAIR
    labelled = {name: netlist.nets_labelled(name) for name in names}
    gates = netlist.nmos_gates()
    pair_gates = {name: gates.overlapping(netlist.shapes_of(nets, "poly"))
                  for name, nets in labelled.items()}
    for name, found in pair_gates.items():
        if found.is_empty():
            raise RingFailure(f"pair not found: no NMOS gate on net '{name}' in {cell_name}")
    pair = db.Region()
    for found in pair_gates.values():
        pair += found
    pair.merge()

    # RINGS
    ptap = netlist.regions["ptap"]
    if ptap.is_empty():
        raise RingFailure(f"no P+ tap (tap and psdm) in {cell_name}")
    tap_rings = rings_around(ptap, pair)
    if not tap_rings:
        raise RingFailure(f"no closed P+ tap ring around the {pair.count()} pair gates")
    met1_rings = rings_around(netlist.regions["met1"], pair)
    if not met1_rings:
        raise RingFailure(f"no closed met1 ring around the {pair.count()} pair gates")

    # GROUND
    ground_nets = netlist.nets_labelled(ground)
    tap_rings = [ring for ring in tap_rings if netlist.on_nets(ring, "ptap", ground_nets)]
    if not tap_rings:
        raise RingFailure(f"P+ tap ring is not connected to '{ground}'")

    met1_rings = [ring for ring in met1_rings if netlist.on_nets(ring, "met1", ground_nets)]
    if not met1_rings:
        raise RingFailure(f"met1 ring is not connected to '{ground}'")

    # CONTACTS ALONG THE RING
    reach = round(CONTACT_GAP_UM / 2 / layout.dbu)
    li1 = netlist.regions["li1"]
    licon = netlist.regions["licon1"]
    mcon = netlist.regions["mcon"]

    # licon1 from tap to li1
    licon_ring = None
    for ring in tap_rings:
        ring_licon = licon.overlapping(ring).overlapping(li1)
        if chained(ring_licon, ring, pair, reach):
            licon_ring = ring, ring_licon
            break
    if licon_ring is None:
        raise RingFailure(f"licon1 on the P+ ring leaves a gap over {CONTACT_GAP_UM} um "
                          f"or a side without contacts")
    tap_ring, ring_licon = licon_ring

    # mcon from that li1 to met1
    ring_li1 = li1.interacting(ring_licon)
    ring_mcon = None
    for ring in met1_rings:
        cuts = mcon.overlapping(ring_li1).overlapping(ring)
        if chained(cuts, ring, pair, reach):
            ring_mcon = cuts
            break
    if ring_mcon is None:
        raise RingFailure(f"mcon between the ring's li1 and met1 leaves a gap over "
                          f"{CONTACT_GAP_UM} um or a side without contacts")

    # SUMMARY
    box = tap_ring.bbox()
    counts = ", ".join(f"{name} {found.count()}" for name, found in pair_gates.items())
    return (f"{cell_name}: P+ ring {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um "
            f"around {pair.count()} pair gates ({counts}), {ring_licon.count()} licon1, "
            f"{ring_mcon.count()} mcon, tap and met1 on '{ground}'")


def pair_names(pair_nets):
    if isinstance(pair_nets, str):
        pair_nets = pair_nets.split(",")
    names = [name.strip() for name in pair_nets if name.strip()]
    if not names:
        raise RingFailure("no pair net names given")
    return names


def load(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise RingFailure(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingFailure(f"cannot read GDS {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingFailure(f"cell '{cell_name}' not in {path}")
    return layout, cell


# RING GEOMETRY

# A gate counts as enclosed when it lies inside the polygon's outline and reaches one
# of its holes. The area test alone would reject a gate crossed by a vss strap that is
# merged into the met1 ring.
def encloses(ring, gates):
    inside = gates.inside(ring.hulls()).overlapping(ring.holes())
    return inside.count() == gates.count()


def rings_around(region, gates):
    rings = (db.Region(polygon) for polygon in region.each_merged())
    return [ring for ring in rings if encloses(ring, gates)]


# Grow every contact by half the gap limit and clip to the ring. Neighbours no further
# apart than the limit then touch, and the pieces must still close around the pair.
def chained(cuts, ring, gates, reach):
    if cuts.is_empty():
        return False
    return bool(rings_around(cuts.sized(reach) & ring, gates))


# CONNECTIVITY

class Connectivity:
    def __init__(self, layout, cell, kit):
        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        self.regions = {name: self.drawn(layout, cell, spec) for name, spec in kit.layers.items()}
        regions = self.regions

        # diffusion terminals
        regions["sd"] = regions["diff"] - regions["poly"]
        regions["ptap"] = regions["tap"] & regions["psdm"]
        regions["ntap"] = regions["tap"] - regions["psdm"]

        # A cut over a MIM top plate lands on the plate, not on the metal under it, so
        # the metal below connects to that cut only outside the plate.
        landings = {}
        for cut, plate in kit.plates.items():
            lower = next(below for below, via, _ in kit.stack if via == cut)
            landing = f"{lower}_outside_{plate}"
            regions[landing] = regions[lower] - regions[plate]
            landings[cut] = landing

        for name, region in regions.items():
            self.extractor.register(region, name)

        # layer stack
        carriers = {"sd", "ptap", "ntap", *kit.plates.values(), *landings.values()}
        for lower, cut, upper in kit.stack:
            carriers.update((lower, cut, upper))
        for name in carriers:
            self.extractor.connect(regions[name])

        for terminal in ("sd", "ptap", "ntap"):
            self.extractor.connect(regions[terminal], regions[kit.diffusion_contact])
        for lower, cut, upper in kit.stack:
            below = landings.get(cut, lower)
            self.extractor.connect(regions[below], regions[cut])
            self.extractor.connect(regions[cut], regions[upper])
            if below != lower:
                self.extractor.connect(regions[below], regions[lower])
        for cut, plate in kit.plates.items():
            self.extractor.connect(regions[plate], regions[cut])

        # labels
        self.labels = {}
        for name in kit.conductors:
            layer = kit.layers[name][0]
            texts = db.Texts()
            for datatype in kit.text_datatypes:
                index = layout.find_layer(layer, datatype)
                if index is not None:
                    texts += db.Texts(cell.begin_shapes_rec(index))
            self.labels[name] = texts

        self.extractor.extract_netlist()

    @staticmethod
    def drawn(layout, cell, spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    def nets_labelled(self, label):
        texts = 0
        nets = {}
        for conductor, labels in self.labels.items():
            for text in labels.with_text(label, False).each():
                texts += 1
                net = self.extractor.probe_net(self.regions[conductor], text.position())
                if net is not None:
                    nets[net.cluster_id] = net
        if texts == 0:
            raise RingFailure(f"no label '{label}' on a conducting layer")
        if not nets:
            raise RingFailure(f"label '{label}' sits on no shape of its layer")
        return list(nets.values())

    def shapes_of(self, nets, name):
        shapes = db.Region()
        for net in nets:
            shapes += self.extractor.shapes_of_net(net, self.regions[name], True)
        return shapes

    def nmos_gates(self):
        regions = self.regions
        gates = (regions["poly"] & regions["diff"]).merged()
        return gates.not_overlapping(regions["nwell"])

    def on_nets(self, ring, name, nets):
        return not ring.overlapping(self.shapes_of(nets, name)).is_empty()
