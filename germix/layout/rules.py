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
    "TopMetal1.text": (126, 25),
    "Metal5.text": (67, 25),
}

# Deck rules in um and um2, under the deck's names
DECK = {
    "NW.e": 0.24,      # NWell enclosure of an NWell tie
    "NW.f": 0.24,      # NWell space to a substrate tie
    "Act.b": 0.21,
    "Gat.c": 0.18,     # GatPoly end cap over Activ
    "pSD.c1": 0.03,    # pSD enclosure of P+Activ in PWell
    "pSD.j": 0.30,     # pSD space to an NFET gate
    "Sal.b": 0.42,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.b1": 0.29,    # space along one side of an array over 3 by 3
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.b": 0.21,
    "M2.d": 0.144,
    "M2.e": 0.24,      # space next to a line wider than 0.39
    "V2.a": 0.19,
    "V2.b": 0.22,
    "V2.b1": 0.29,    # space along one side of an array over 3 by 3
    "V2.c1": 0.05,
    "M3.b": 0.21,
    "M3.d": 0.144,
    "M3.e": 0.24,
    "V3.a": 0.19,
    "V3.b": 0.22,
    "V3.b1": 0.29,    # space along one side of an array over 3 by 3
    "V3.c1": 0.05,
    "M4.d": 0.144,
    "V4.a": 0.19,
    "V4.b": 0.22,
    "V4.b1": 0.29,    # space along one side of an array over 3 by 3
    "V4.c1": 0.05,
    "M5.d": 0.144,
    "M5.e": 0.24,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "MIM.c": 0.60,
}

# Project choices, built on the deck
PROJECT = {
    "database.unit": 0.001,
    "grid": 0.005,
    "finger.grid": 0.01,         # kit PCells drop contacts on finer finger widths
    "device.gap": DECK["Act.b"],
    "row.units": 8,              # most units of one device in a matched row
    "resistor.gap": DECK["Sal.b"],
    "cap.gap": 2.0,
    "strip.cuts": 3,             # Via1 cuts along a switch strip on XP or XN, 20 ohm each in the extraction
    "track.width": 0.30,
    "track.width.wide": 0.70,    # supplies and branch currents, two Via2 across
    "track.width.source": 1.20,  # the folding sources' whole current, 1 mA per um
    "track.space": DECK["M3.e"],
    "track.space.signal": 1.0,   # beside an RF track, to cut the sidewall coupling
    "joint.height": 2.10,        # track to trunk joint of XP, XN, G1 and G2, into the space beside the track
    "jog.width": 1.40,           # strap from a row's track to its bridge, three Via2 across
    "track.space.pair": 2.0,     # between the levels of XP and XN, whose coupling counts twice
    "track.clearance": 0.40,     # first track to the row's outline
    "trunk.width": 0.30,
    "trunk.width.wide": 1.40,    # the pair side's 1.35 mA, 1 mA per um
    "trunk.space": 0.30,
    "trunk.space.signal": 1.50,  # beside an RF trunk, to cut the sidewall coupling
    "axis.gap": 0.30,            # lets the XP and XN tracks of the switch row share a level
    "channel.clearance": 0.50,   # widest row to the first trunk
    "tap.width": 0.50,
    "tap.clearance": 2 * DECK["pSD.j"],
    "row.space": 0.60,           # crossover band to the first row
    "ring.margin": 2 * DECK["pSD.j"],
    "nwell.margin": DECK["NW.e"] + DECK["NW.f"],
    "cap.tab": 2.0,              # plate exit length below the Metal5 plate
    "cap.exit": 2.0,             # width of a capacitor's plate exit
    "cap.exit.top": 6.0,         # width of a pinned capacitor's top plate exit, the gate feed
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


def snap_down(value, grid_name="grid"):
    """Round a length in database units down to the manufacturing grid."""
    grid = nm(grid_name)
    return (int(value) // grid) * grid


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def via_layers(lower):
    """Cut and upper metal above a metal layer name."""
    stack = {"Metal1": ("Via1", "Metal2"), "Metal2": ("Via2", "Metal3"),
             "Metal3": ("Via3", "Metal4"), "Metal4": ("Via4", "Metal5")}
    return stack[lower]
