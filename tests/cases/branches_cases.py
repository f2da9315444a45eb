import os

FOLDER = os.path.dirname(os.path.abspath(__file__))
TITLE = "* branch figures case, written by tests/cases/branches_cases.py"

# Each branch: the plate reaches a middle piece through trunk ohms, and from there each
# finger of the charge switch and of the transfer switch through its own resistor.
BRANCH = dict(trunk=2.0, charge=(4.0, 4.0), transfer=(6.0, 6.0), own=10e-15, other=2e-15, boost=30e-15,
              clock=1.5, boost_clock=0.5)
BASE = {"a": BRANCH, "b": BRANCH}


def netlist(a=None, b=None):
    """One stage of a pump as an rc extraction writes it, with the given figures for a and b."""
    sides = {"a": dict(BRANCH, **(a or {})), "b": dict(BRANCH, **(b or {}))}
    own = {"a": "clk1", "b": "clk2"}
    other = {"a": "clk2", "b": "clk1"}
    lines = [TITLE, ".subckt pump vin clk1 clk2 vout vss"]
    for name, side in sides.items():
        node = f"{name}1"
        boost = f"g{name}1"
        lines += [
            f"Xplate{name} {node}__plate {own[name]}__{name} sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
            f"Xboost{name} {boost}__plate {other[name]}__g{name} sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
            f"Rtrunk{name} {node}__plate {node}__middle {side['trunk']}",
            f"Rclock{name} {own[name]} {own[name]}__{name} {side['clock']}",
            f"Rboostclock{name} {other[name]} {other[name]}__g{name} {side['boost_clock']}",
            f"Rboost{name} {boost} {boost}__plate 1",
            f"Cown{name} {node}__plate {own[name]}__{name} {side['own']:.6e}",
            f"Cother{name} {node}__middle {other[name]} {side['other']:.6e}",
            f"Cboost{name} {boost}__plate vss {side['boost']:.6e}",
        ]
        for index, value in enumerate(side["charge"]):
            piece = f"{node}__charge{index}"
            lines += [f"Rcharge{name}{index} {node}__middle {piece} {value}",
                      f"Xcharge{name}{index} {piece} {boost} vin vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5"]
        for index, value in enumerate(side["transfer"]):
            piece = f"{node}__transfer{index}"
            lines += [f"Rtransfer{name}{index} {node}__middle {piece} {value}",
                      f"Xtransfer{name}{index} vout {boost} {piece} vout sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35"]
    lines += [".ends pump", ""]
    return "\n".join(lines)


def write(name, text):
    with open(os.path.join(FOLDER, name), "w") as stream:
        stream.write(text)


if __name__ == "__main__":
    write("branches_stage.spice", netlist())
