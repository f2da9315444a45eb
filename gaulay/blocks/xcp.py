from gaulay import netlist
from gaulay.blocks.xcp_stage import stage_circuit
from gaulay.devices.mos import mos_circuit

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


def tap_circuit(design):
    nmos = mos_circuit("nfet_03v3_nvt", design.tap_wn, design.tap_l, design.tap_fingers_n)
    pmos = mos_circuit("pfet_g5v0d10v5", design.tap_wp, design.tap_l, design.tap_fingers_p)
    circuit = netlist.Subcircuit("xcp5_tap", TAP_PORTS)
    circuit.instance("mn", nmos, ["node", "select", "out", "vss"])
    circuit.instance("mp", pmos, ["node", "select_b", "out", "well"])
    return circuit


def schematic(design, name="xcp5", forced=False):
    """The pump's subcircuit. With forced, v1 to v4 are ports too, so that a bench can hold them."""
    stages = design.stages
    ports = PORTS + [node(index) for index in range(1, len(stages))] if forced else PORTS
    circuit = netlist.Subcircuit(name, ports)
    for index, stage in enumerate(stages, start=1):
        child = stage_circuit(f"{name}_stage{index}", stage.wn, stage.wp, stage.fingers_n, stage.fingers_p,
                              stage.ln, stage.lp, design.cfly, stage.cboost, stage.wclamp, stage.lclamp,
                              stage.clamp)
        ngate_a, ngate_b = gates(stages, index)
        circuit.instance(f"{index}", child, [
            node(index - 1), node(index), "clk1", "clk2", f"a{index}", f"b{index}", ngate_a, ngate_b,
            f"ga{index}", f"gb{index}", node(index), "vss"])
    tap = tap_circuit(design)
    for index in TAPS:
        circuit.instance(f"tap{index}", tap, [node(index), "vout", f"s{index}", f"s{index}_b", node(len(stages)), "vss"])
    return circuit
