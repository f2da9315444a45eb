from dataclasses import dataclass

GRID = 0.005

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "lvtn": (125, 44),
    "lvid": (81, 60),
    "li": (67, 20),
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
    "capm": (89, 44),
}

# label and pin datatypes of the routing layers
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

ROUTING = ("li", "met1", "met2", "met3", "met4", "met5")

# cut between each routing layer and the next one up
CUTS = {
    "li": "mcon",
    "met1": "via",
    "met2": "via2",
    "met3": "via3",
    "met4": "via4",
}

# design rules in um and um2, named as in the kit's rule deck
RULES = {
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.9": 0.34,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    "hvdifftap.14": 0.29,
    "hvdifftap.15a": 0.30,
    "hvdifftap.15b": 0.37,
    "hvdifftap.19": 0.33,
    "hvdifftap.20": 0.43,
    "hvdifftap.22": 0.18,
    "hvi.1": 0.60,
    "hvi.2a": 0.70,
    "hvi.5": 0.70,
    "hvntm.1": 0.70,
    "hvntm.3": 0.185,
    "hvntm.6a": 0.185,
    "lvtn.1a": 0.38,
    "lvtn.4b": 0.18,
    "lvtn.10": 0.38,
    "nsd/psd.1": 0.38,
    "nsd/psd.5a": 0.125,
    "nsd/psd.5b": 0.125,
    "poly.1a": 0.15,
    "poly.1b": 0.35,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "hvpoly.13": 0.50,
    "npc.1": 0.27,
    "npc.4": 0.09,
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.13": 0.09,
    "licon.14": 0.19,
    "licon.15": 0.10,
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    "ct.1": 0.17,
    "ct.2": 0.19,
    "ct.4": 0.0,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.3ab": 0.28,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.3ab": 0.28,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    "via2.1a": 0.20,
    "via2.2": 0.20,
    "via2.4": 0.04,
    "via2.5": 0.085,
    "m3.1": 0.30,
    "m3.2": 0.30,
    "m3.3cd": 0.40,
    "m3.4": 0.065,
    "m3.6": 0.240,
    "via3.1": 0.20,
    "via3.2": 0.20,
    "via3.4": 0.06,
    "via3.5": 0.09,
    "m4.1": 0.30,
    "m4.2": 0.30,
    "m4.3": 0.065,
    "m4.4a": 0.240,
    "m4.5ab": 0.40,
    "via4.1": 0.80,
    "via4.2": 0.80,
    "via4.4": 0.19,
    "m5.1": 1.60,
    "m5.2": 1.60,
    "m5.3": 0.31,
    "m5.4": 4.0,
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.2b": 1.2,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.5": 0.14,
    "capm.6": 20.0,
    "capm.8": 0.14,
    # Magic checks capm.11 as capm.3 plus capm.2b, wider than the deck's 0.5
    "capm.11": 1.34,
}


def rule(name):
    return RULES[name]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) > 1e-6:
        whole = int(steps) + 1
    return round(whole * GRID, 3)


@dataclass(frozen=True)
class MosDevice:
    name: str
    model: str
    polarity: str
    thick_oxide: bool
    low_threshold: bool
    native: bool
    min_length: float
    max_length: float
    min_width: float
    rated_volts: float


@dataclass(frozen=True)
class MimDevice:
    name: str
    model: str
    area_cap: float
    perimeter_cap: float
    width_offset: float
    min_side: float


# The least length is the kit's, and the least width 0.42 um, which its rules and model bins
# both allow. The bins of the thin-oxide devices and of pfet_g5v0d10v5 run on to 100 um, and
# the table stops them at 20.2 um.
MOS = {
    "nfet_03v3_nvt": MosDevice(
        name="nfet_03v3_nvt",
        model="sky130_fd_pr__nfet_03v3_nvt",
        polarity="n",
        thick_oxide=True,
        low_threshold=True,
        native=True,
        min_length=0.5,
        max_length=0.908,
        min_width=0.42,
        rated_volts=3.3,
    ),
    "pfet_01v8_lvt": MosDevice(
        name="pfet_01v8_lvt",
        model="sky130_fd_pr__pfet_01v8_lvt",
        polarity="p",
        thick_oxide=False,
        low_threshold=True,
        native=False,
        min_length=0.35,
        max_length=20.2,
        min_width=0.42,
        rated_volts=1.8,
    ),
    "pfet_g5v0d10v5": MosDevice(
        name="pfet_g5v0d10v5",
        model="sky130_fd_pr__pfet_g5v0d10v5",
        polarity="p",
        thick_oxide=True,
        low_threshold=False,
        native=False,
        min_length=0.5,
        max_length=20.2,
        min_width=0.42,
        rated_volts=5.0,
    ),
    "nfet_01v8": MosDevice(
        name="nfet_01v8",
        model="sky130_fd_pr__nfet_01v8",
        polarity="n",
        thick_oxide=False,
        low_threshold=False,
        native=False,
        min_length=0.15,
        max_length=20.2,
        min_width=0.42,
        rated_volts=1.8,
    ),
    "nfet_01v8_lvt": MosDevice(
        name="nfet_01v8_lvt",
        model="sky130_fd_pr__nfet_01v8_lvt",
        polarity="n",
        thick_oxide=False,
        low_threshold=True,
        native=False,
        min_length=0.15,
        max_length=20.2,
        min_width=0.42,
        rated_volts=1.8,
    ),
    "pfet_01v8": MosDevice(
        name="pfet_01v8",
        model="sky130_fd_pr__pfet_01v8",
        polarity="p",
        thick_oxide=False,
        low_threshold=False,
        native=False,
        min_length=0.15,
        max_length=20.2,
        min_width=0.42,
        rated_volts=1.8,
    ),
}

# typical capacitance per area (F/um2) and per perimeter (F/um), and the
# width offset (um) that the kit's model adds to each drawn side
MIM = {
    "cap_mim_m3_1": MimDevice(
        name="cap_mim_m3_1",
        model="sky130_fd_pr__cap_mim_m3_1",
        area_cap=2.0e-15,
        perimeter_cap=0.19e-15,
        width_offset=-0.025,
        min_side=1.0,
    ),
}


def source_drain_length():
    """Diffusion length of each source or drain strip between gates."""
    return snap_up(rule("licon.1") + 2 * max(rule("licon.11"), rule("licon.5c")))
