from dataclasses import dataclass


@dataclass(frozen=True)
class Kit:
    name: str
    layers: dict                # name to (layer, datatype)
    text_datatypes: tuple       # datatypes whose texts name the net under them
    conductors: tuple           # layers that carry nets and labels
    stack: tuple                # (lower, cut, upper) from poly up
    plates: dict                # cut to the MIM top plate it can land on
    diffusion_contact: str


KITS = {
    "sky130": Kit(
        name="sky130",
        layers={
            "nwell": (64, 20),
            "diff": (65, 20),
            "tap": (65, 44),
            "psdm": (94, 20),
            "nsdm": (93, 44),
            "poly": (66, 20),
            "licon1": (66, 44),
            "li1": (67, 20),
            "mcon": (67, 44),
            "met1": (68, 20),
            "via": (68, 44),
            "met2": (69, 20),
            "via2": (69, 44),
            "met3": (70, 20),
            "via3": (70, 44),
            "met4": (71, 20),
            "via4": (71, 44),
            "met5": (72, 20),
            "capm": (89, 44),       # MIM top plate on met3
            "capm2": (97, 44),      # MIM top plate on met4
            "hvi": (75, 20),
        },
        text_datatypes=(5, 16),
        conductors=("poly", "li1", "met1", "met2", "met3", "met4", "met5"),
        stack=(
            ("poly", "licon1", "li1"),
            ("li1", "mcon", "met1"),
            ("met1", "via", "met2"),
            ("met2", "via2", "met3"),
            ("met3", "via3", "met4"),
            ("met4", "via4", "met5"),
        ),
        plates={"via3": "capm", "via4": "capm2"},
        diffusion_contact="licon1",
    ),
}


class UnknownKit(ValueError):
    pass


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise UnknownKit(f"unknown kit '{name}' (known: {known})") from None
