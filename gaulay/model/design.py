import csv
import math
import os
from dataclasses import dataclass, replace

from gaulay.tech import GRID

# the study's branch currents at the reference sizes, written by make study-table
TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "branch_reference.csv")
FINGER = 5.0
# the widest finger of the chosen design; fewer fingers mean fewer devices in the
# pump's extraction, whose simulation time grows with them
WIDEST_FINGER = 10.0


@dataclass(frozen=True)
class Stage:
    wn: float
    fingers_n: int
    wp: float
    fingers_p: int
    cboost: float
    gate: str
    clamp: str
    clamp_gate: str = "partner"
    clamp_body: str = "well"
    ln: float = 0.5
    lp: float = 0.35
    wclamp: float = 1.0
    lclamp: float = 0.35


@dataclass(frozen=True)
class Design:
    name: str
    stages: tuple
    cfly: float = 5e-12
    tap_wn: float = 10.0
    tap_fingers_n: int = 1
    tap_wp: float = 10.0
    tap_fingers_p: int = 1
    tap_l: float = 0.5


# gate capacitance per area (F/um2) from each model's oxide, and overlap per edge (F/um)
OXIDE = {"pfet_01v8_lvt": 8.4e-15, "nfet_03v3_nvt": 3.0e-15}
OVERLAP = 0.25e-15


def gate_capacitance(device, w, l):
    return OXIDE[device] * w * l + 2 * OVERLAP * w


def boost_load(stage, native_on_node):
    """Capacitance that a boost node drives besides its boost capacitor."""
    load = gate_capacitance("pfet_01v8_lvt", stage.wp, stage.lp)
    load += gate_capacitance("pfet_01v8_lvt", stage.wclamp, stage.lclamp)
    if native_on_node:
        load += gate_capacitance("nfet_03v3_nvt", stage.wn, stage.ln)
    return load


def fingers_for(width):
    return max(1, math.ceil(round(width / FINGER, 6)))


def widest_fingers(width, widest=WIDEST_FINGER):
    """The fewest fingers of at most widest that split width on the 5 nm grid."""
    count = max(1, math.ceil(round(width / widest, 6)))
    while abs(round(width / count / GRID) * GRID - width / count) > 1e-9:
        count += 1
    return count


def boost_for(load, ratio, step=0.25e-12):
    """The boost capacitor, a whole number of steps, at least ratio times the load it drives."""
    return max(step, math.ceil(round(ratio * load / step, 6)) * step)


def scaled(reference, scale):
    wn = fingers_for(reference.wn * scale) * FINGER
    wp = fingers_for(reference.wp * scale) * FINGER
    return replace(reference, wn=wn, fingers_n=widest_fingers(wn), wp=wp, fingers_p=widest_fingers(wp))


def size(reference, table, need, margin, boost_ratio, name):
    """Stage sizes from the study's branch currents at the reference sizes.

    Each stage scales both switches of the reference by the factor that brings its
    worst-corner branch current to margin times need. A stage whose branch current
    at the reference is not positive at some corner cannot be sized this way.
    """
    stages = []
    for index, currents in enumerate(table):
        worst = min(currents.values())
        if not worst > 0:
            corner = min(currents, key=currents.get)
            raise ValueError(f"stage {index + 1} passes {worst * 1e6:.2f} uA at {corner}; no width helps")
        stage = scaled(reference[index], margin * need / worst)
        load = boost_load(stage, stage.gate == "boost")
        stages.append(replace(stage, cboost=boost_for(load, boost_ratio)))
    return Design(name, tuple(stages))


# the attempts of the topology study; each later one keeps what the earlier ones showed
BOOST_OUTPUT = Design("boost_output", tuple(
    Stage(wn=40, fingers_n=8, wp=80, fingers_p=8, cboost=0.5e-12, gate="same" if index == 0 else "previous",
          clamp="vout") for index in range(5)))
PER_STAGE_OUTPUT = Design("per_stage_output", tuple(
    Stage(wn=wn, fingers_n=wn // 5, wp=80, fingers_p=8, cboost=2e-12, gate="boost" if index == 0 else "previous",
          clamp="vout") for index, wn in enumerate((20, 10, 10, 15, 20))))
BOOST_INPUT_PARTNER = Design("boost_input_partner", tuple(
    Stage(wn=wn, fingers_n=wn // 5, wp=wp, fingers_p=wp // 5, cboost=cboost, gate="boost" if index == 0 else "previous",
          clamp="vin") for index, (wn, wp, cboost) in enumerate(((25, 35, 0.75e-12),) + ((15, 25, 0.5e-12),) * 4)))
# the reference that the branch table is taken on; stage 1 has no previous stage to drive
# its clamps, so it gets wider ones
BOOST_INPUT_REFERENCE = Design("boost_input_reference", tuple(
    Stage(wn=20, fingers_n=4, wp=30, fingers_p=6, cboost=1e-12, gate="boost" if index == 0 else "previous",
          clamp="vin", clamp_gate="previous", clamp_body="source", wclamp=4.0 if index == 0 else 1.0)
    for index in range(5)))

NEED = 10e-6
MARGIN = 3.0
BOOST_RATIO = 4.0


def read_table(path=TABLE):
    """Per stage, the branch current in amperes at each corner."""
    with open(path) as stream:
        rows = [row for row in csv.reader(line for line in stream if not line.startswith("#"))]
    if len(rows) < 2 or rows[0][0] != "stage":
        raise ValueError(f"{path} is not a branch table")
    names = rows[0][1:]
    table = []
    for number, row in enumerate(rows[1:], start=1):
        if len(row) != len(names) + 1 or int(row[0]) != number:
            raise ValueError(f"{path}: row {number} is malformed")
        table.append({name: float(value) * 1e-6 for name, value in zip(names, row[1:])})
    return table


def boost_input():
    """The chosen design: the reference's topology, sized from its branch table."""
    return size(BOOST_INPUT_REFERENCE.stages, read_table(), NEED, MARGIN, BOOST_RATIO, "boost_input")


DESIGNS = {
    "boost_output": lambda: BOOST_OUTPUT,
    "per_stage_output": lambda: PER_STAGE_OUTPUT,
    "boost_input_partner": lambda: BOOST_INPUT_PARTNER,
    "boost_input_reference": lambda: BOOST_INPUT_REFERENCE,
    "boost_input": boost_input,
}
