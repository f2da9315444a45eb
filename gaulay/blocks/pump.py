from gaulay import netlist
from gaulay.blocks.xcp_stage import stage_circuit, xcp_stage
from gaulay.devices.mos import mos_circuit
from gaulay.errors import InputError

PORTS = ["vin", "clk1", "clk2", "s3", "s4", "s5", "s3_b", "s4_b", "s5_b", "vout", "v5", "vss"]
TAPS = (3, 4, 5)
TAP_PORTS = ["node", "out", "select", "select_b", "well", "vss"]


def node(index):
    return "vin" if index == 0 else f"v{index}"


def gates(stages, index):
    """The nets on the charge switch gates of stage index (from 1)."""
    gate = stages[index - 1].gate
    if gate == "boost":
        return f"ga{index}", f"gb{index}"
    if gate == "previous":
        if index == 1:
            raise ValueError("stage 1 has no previous stage to gate it")
        return f"b{index - 1}", f"a{index - 1}"
    if gate == "same":
        return f"b{index}", f"a{index}"
    raise ValueError(f"{gate!r} is not a gate drive")


def clamp_gates(stages, index):
    """The nets on the clamp gates of stage index: the partner boost nodes, or the previous stage's in the same phase."""
    gate = stages[index - 1].clamp_gate
    if gate == "partner" or (gate == "previous" and index == 1):
        return f"gb{index}", f"ga{index}"
    if gate == "previous":
        return f"gb{index - 1}", f"ga{index - 1}"
    raise ValueError(f"{gate!r} is not a clamp gate drive")


def stage_sizes(design, stage):
    """The arguments of the stage generators for one stage of a design."""
    return dict(wn=stage.wn, wp=stage.wp, fingers_n=stage.fingers_n, fingers_p=stage.fingers_p, ln=stage.ln,
                lp=stage.lp, cfly=design.cfly, cboost=stage.cboost, wclamp=stage.wclamp, lclamp=stage.lclamp,
                clamp=stage.clamp, clamp_body=stage.clamp_body)


def stage_layout(design, index, name="xcp5"):
    """Stage index (from 1) of a design, drawn under the name its pump schematic gives it."""
    count = len(design.stages)
    if isinstance(index, bool) or not isinstance(index, int) or not 1 <= index <= count:
        raise InputError("stage", f"{index!r} is not a stage of {design.name}; its stages are 1 to {count}")
    return xcp_stage(name=f"{name}_stage{index}", **stage_sizes(design, design.stages[index - 1]))


def tap_circuit(design):
    nmos = mos_circuit("nfet_03v3_nvt", design.tap_wn, design.tap_l, design.tap_fingers_n)
    pmos = mos_circuit("pfet_g5v0d10v5", design.tap_wp, design.tap_l, design.tap_fingers_p)
    circuit = netlist.Subcircuit("xcp5_tap", TAP_PORTS)
    circuit.instance("mn", nmos, ["node", "select", "out", "vss"])
    circuit.instance("mp", pmos, ["node", "select_b", "out", "well"])
    return circuit


def schematic(design, name="xcp5", forced=False):
    """The pump's subcircuit.

    With forced, v1 to v4 are ports too, and each stage drives its node through a
    port of its own, o1 to o5, so that a study bench can hold the nodes and read
    what each stage delivers.
    """
    stages = design.stages
    ports = list(PORTS)
    if forced:
        ports += [node(index) for index in range(1, len(stages))] + [f"o{index}" for index in range(1, len(stages) + 1)]
    circuit = netlist.Subcircuit(name, ports)
    for index, stage in enumerate(stages, start=1):
        output = f"o{index}" if forced else node(index)
        child = stage_circuit(f"{name}_stage{index}", **stage_sizes(design, stage))
        circuit.instance(f"{index}", child, [
            node(index - 1), output, "clk1", "clk2", f"a{index}", f"b{index}", *gates(stages, index),
            f"ga{index}", f"gb{index}", *clamp_gates(stages, index), output, "vss"])
    tap = tap_circuit(design)
    for index in TAPS:
        circuit.instance(f"tap{index}", tap, [node(index), "vout", f"s{index}", f"s{index}_b", node(len(stages)), "vss"])
    return circuit
