# SG13G2 layout rules

# Drawing layers, GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "PolyRes": (128, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# Deck rules in um and um2, under the deck's names
DECK = {
    "NW.b": 0.62,      # NWell space, same net
    "NW.c": 0.31,      # NWell enclosure of P+Activ
    "NW.d": 0.31,      # NWell space to N+Activ
    "NW.e": 0.24,      # NWell enclosure of an NWell tie
    "NW.f": 0.24,      # NWell space to a substrate tie
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Gat.b": 0.18,
    "Gat.c": 0.18,     # GatPoly end cap over Activ
    "Gat.d": 0.07,     # GatPoly space to Activ
    "pSD.c": 0.18,     # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,    # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,     # pSD space to N+Activ in PWell
    "pSD.j": 0.30,     # pSD space to an NFET gate
    "Sal.b": 0.42,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.g1": 0.09,    # pSD space to Cont on N+Activ
    "Cnt.g2": 0.09,    # pSD overlap of Cont on P+Activ
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,      # minimum areas, um2
    "M2.d": 0.144,
    "M3.d": 0.144,
    "M4.d": 0.144,
    "M5.d": 0.144,
    "M1.e": 0.22,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.c1": 0.05,
    "M2.e": 0.24,
    "V2.a": 0.19,
    "V2.b": 0.22,
    "V2.c": 0.005,
    "V2.c1": 0.05,
    "M3.a": 0.20,
    "M3.b": 0.21,
    "M3.c": 0.005,
    "M3.c1": 0.05,
    "M3.e": 0.24,
    "V3.a": 0.19,
    "V3.b": 0.22,
    "V3.c": 0.005,
    "V3.c1": 0.05,
    "M4.a": 0.20,
    "M4.b": 0.21,
    "M4.c1": 0.05,
    "M4.e": 0.24,
    "V4.a": 0.19,
    "V4.b": 0.22,
    "V4.c": 0.005,
    "V4.c1": 0.05,
    "M5.b": 0.21,
    "M5.c1": 0.05,
    "M5.e": 0.24,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    "MIM.c": 0.60,
    "MIM.e": 0.60,
    "LU.a": 20.0,      # P+Activ in NWell to an NWell tie
    "LU.b": 20.0,      # N+Activ in PWell to a substrate tie
}

# Project choices, built on the deck
PROJECT = {
    "database.unit": 0.001,
    "grid": 0.005,
    "device.gap": 0.21,          # Activ to Activ between unit fingers, Act.b
    "resistor.gap": 0.42,        # outline to outline between resistors, Sal.b
    "cap.gap": 2.0,              # between capacitor outlines
    "track.width": 0.30,
    "track.space": 0.26,
    "track.clearance": 0.40,     # first track to the row's device outlines
    "trunk.width": 0.30,
    "trunk.space": 0.30,
    "channel.clearance": 1.0,    # row outline to the first trunk
    "tap.width": 0.50,           # tap Activ width of rings and bars
    "tap.clearance": 0.60,       # tap Activ to any row outline
    "row.space": 0.60,           # between stacked rows with no tap between
    "ring.margin": 0.60,         # core outline to the guard ring
    "nwell.margin": 0.40,        # NWell beyond the ntap ring Activ
    "cap.tab": 2.0,              # plate tab length beyond the Metal5 outline
    "label.size": 0.2,
}

ALL = {**DECK, **PROJECT}


def um(name):
    """Value of a rule in micrometres."""
    try:
        return ALL[name]
    except KeyError:
        raise KeyError(f"no layout rule named {name!r}") from None


def nm(name):
    """Value of a rule in database units (1 nm)."""
    return int(round(um(name) * 1000))


def to_nm(value_um):
    return int(round(value_um * 1000))


def snap(value, grid_name="grid"):
    """Round a length in database units up to the manufacturing grid."""
    grid = nm(grid_name)
    return -(-int(value) // grid) * grid


def nm2(name):
    """An area rule in square database units."""
    return int(round(um(name) * 1000 * 1000))


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def via_layers(lower):
    """Cut and upper metal above a metal layer name."""
    stack = {"Metal1": ("Via1", "Metal2"), "Metal2": ("Via2", "Metal3"),
             "Metal3": ("Via3", "Metal4"), "Metal4": ("Via4", "Metal5")}
    return stack[lower]
