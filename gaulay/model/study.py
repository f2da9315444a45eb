import argparse
import csv
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

from gaulay import spice
from gaulay.blocks.pump import node, schematic
from gaulay.checks import stress as check
from gaulay.model import design as designs
from gaulay.model import hand

# stage gains at which the branch currents are read: 0.16 V puts v5 at 1.0 V for the
# vout5 row, and 0.2 V leaves twice the step rows' 0.1 V at 1 uA
CONDITIONS = {"vout5": (0.16, 10e-6), "steps": (0.2, 1e-6)}
SETTLE = 1e-6
WINDOW = 200e-9
HERE = os.path.dirname(os.path.abspath(__file__))
FIT = os.path.join(HERE, "fit_tt.json")
LOAD_BENCH = os.path.join(os.path.dirname(os.path.dirname(HERE)), "benches", "load.sp")
FIT_LOADS = (1e-6, 10e-6)


def forced_bench(design, levels):
    """A deck that holds the pump input and every stage node at levels and reads what each stage delivers."""
    stages = len(design.stages)
    if len(levels) != stages + 1:
        raise ValueError(f"{design.name} needs {stages + 1} levels, the input and each stage node")
    lines = [f"branch currents of {design.name}",
             f"xdut vin clk1 clk2 0 0 0 v5 v5 v5 vout v5 0 {' '.join(node(k) for k in range(1, stages))} "
             f"{' '.join(f'o{k}' for k in range(1, stages + 1))} xcp5_forced",
             f"vin vin 0 {levels[0]:.6g}",
             "vclk1 clk1 0 sin({vdd} {vdd} 100meg 0 0 0)",
             "vclk2 clk2 0 sin({vdd} {vdd} 100meg 0 0 180)",
             "rout vout 0 1g"]
    starts = []
    for index, stage in enumerate(design.stages, start=1):
        lines.append(f"vforce{index} {node(index)} 0 {levels[index]:.6g}")
        lines.append(f"vsense{index} o{index} {node(index)} 0")
        top = levels[index - 1] if stage.clamp == "vin" else levels[index]
        for net in (f"xdut.ga{index}", f"xdut.gb{index}"):
            starts.append(f"v({net})={{{top:.6g} - vdd}}")
    lines.append(".ic " + " ".join(starts))
    lines += [".control", "set num_threads=1", "save " + " ".join(f"i(vsense{k})" for k in range(1, stages + 1)),
              f"tran 0.2n {SETTLE:g} 0 0.2n"]
    for index in range(1, stages + 1):
        lines.append(f"meas tran stage{index} avg i(vsense{index}) from={SETTLE - WINDOW:g} to={SETTLE:g}")
        lines.append(f"meas tran early{index} avg i(vsense{index}) from={SETTLE / 2 - WINDOW:g} to={SETTLE / 2:g}")
        lines.append(f'echo "stage{index} = $&stage{index}"')
        lines.append(f'echo "early{index} = $&early{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def uniform(corner, stages, gain):
    return [corner.vdd + index * gain for index in range(stages + 1)]


def stage_currents(design, corner, levels):
    """What each stage delivers into its held node, late and early in the run."""
    cells = schematic(design, "xcp5_forced", forced=True).text()
    figures = spice.run(forced_bench(design, levels), cells, corner, timeout=900)
    count = len(design.stages)
    try:
        return [figures[f"stage{k}"] for k in range(1, count + 1)], [figures[f"early{k}"] for k in range(1, count + 1)]
    except KeyError as missing:
        raise spice.SimulationError(f"the branch bench printed no {missing} at {corner.name}") from None


def branch_currents(design, corners, gain, workers=2):
    """Stage by stage and corner by corner, the current each branch passes averaged over its half period.

    Each branch moves its charge in its own half period, so that average equals the
    stage's output current when both branches work.
    """
    def one(corner):
        return corner.name, stage_currents(design, corner, uniform(corner, len(design.stages), gain))

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, corners))


def write_table(path, currents, gain, need, design):
    names = list(currents)
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by python -m gaulay.model.study table: {design.name}, {gain:g} V a stage, "
                     f"branch current in uA against {need * 1e6:g} uA\n")
        writer = csv.writer(stream)
        writer.writerow(["stage"] + names)
        for index in range(len(next(iter(currents.values()))[0])):
            writer.writerow([index + 1] + [f"{currents[name][0][index] * 1e6:.3f}" for name in names])


def load_point(design, corner, load, stages=5):
    """One run of the load bench on a design's schematic, without signoff."""
    with open(LOAD_BENCH) as stream:
        body = stream.read()
    return spice.run(body, schematic(design).text(), corner, {"stages": stages, "load": load})


def pump_of(design, corner, stages=5):
    return hand.Pump(stages=stages, cfly=design.cfly, vteg=corner.vdd)


def fit(design, corner, loads=FIT_LOADS, workers=2):
    """Switch loss against vsb, and the clock power the switches add per stage, from load runs at one corner."""
    with ThreadPoolExecutor(workers) as pool:
        runs = list(pool.map(lambda load: (load, load_point(design, corner, load)), loads))
    pump = pump_of(design, corner)
    points, powers = [], []
    for load, figures in runs:
        voltages = [figures[f"v{index}"] for index in range(len(design.stages) + 1)]
        points += hand.measured_losses(pump, load, voltages)
        powers.append((load, (figures["pclk_uw"] * 1e-6 - hand.clock_power(pump, load)) / pump.stages))
    loss = hand.fit_loss(points)
    (low, low_power), (high, high_power) = powers[0], powers[-1]
    slope = (high_power - low_power) / (high - low)
    return {"written_by": "python -m gaulay.model.study fit", "design": design.name, "corner": corner.name,
            "loads": list(loads), "loss": loss.__dict__,
            "stage_power": {"offset": low_power - slope * low, "slope": slope}}


def read_fit(path=FIT):
    with open(path) as stream:
        data = json.load(stream)
    loss = hand.SwitchLoss(**data["loss"])
    power = data["stage_power"]
    return loss, lambda current: power["offset"] + power["slope"] * current


STRESS_BENCH = os.path.join(os.path.dirname(LOAD_BENCH), "stress.sp")
STRESS_VTEG = 0.3
# the bench's first 5 us settle from set start values, which are no operating condition
STRESS_SINCE = 5e-6
BENCH_NETS = "vin,clk1,clk2,s3,s4,s5,s3_b,s4_b,s5_b,vout,v5,0"
STRESS_TIMEOUT = 1800
# the extraction at 0.8 ns read every worst figure within 7.1 mV of the bench's 0.4 ns at
# ss_cold, in half the time
STRESS_EXTRACTED_STEP = 0.8e-9


def stress(design, corner, folder, step=None):
    """The stress check over tap 3, tap 5 and tap 3 again at the absolute maximum TEG voltage."""
    return _stress(schematic(design).text(), "", corner, folder, step)


def stress_extracted(path, corner, folder, step=STRESS_EXTRACTED_STEP, timeout=STRESS_TIMEOUT):
    """The same check on the pump's extracted netlist at path, simulated with KLU.

    Every node gets a shunt of 1e12 ohm, as in the sign-off: without it KLU stalls on
    the extraction's gigaohm resistors.
    """
    try:
        with open(path) as stream:
            netlist = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise check.CheckError(f"cannot read {path}: {error}") from None
    return _stress(netlist, ".option klu rshunt=1e12\n", corner, folder, step, timeout)


def _stress(netlist, options, corner, folder, step=None, timeout=1800):
    with open(STRESS_BENCH) as stream:
        body = stream.read()
    devices = check.flatten(netlist, "xcp5", "xdut", BENCH_NETS.split(","))
    parameters = {} if step is None else {"step": step}
    spice.run(body, options + netlist, replace(corner, vdd=STRESS_VTEG), parameters, timeout=timeout, keep=folder)
    return check.check(devices, check.read_raw(os.path.join(folder, "stress.raw")), STRESS_SINCE)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gaulay.model.study")
    parser.add_argument("what", choices=["table", "currents", "fit", "stress"])
    parser.add_argument("--corners", help="corners with commas between them; default all")
    parser.add_argument("--design", default="boost_input")
    parser.add_argument("--condition", choices=list(CONDITIONS), default="vout5")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("-o", "--output", default=designs.TABLE)
    parser.add_argument("--extracted", help="stress: the pump's extracted netlist, run in place of the schematic")
    parser.add_argument("--step", type=float, help="stress: the bench's maximum time step, s; 0.8e-9 with --extracted")
    options = parser.parse_args(argv)
    gain, need = CONDITIONS[options.condition]
    corners = spice.corners()
    if options.what == "stress":
        names = options.corners.split(",") if options.corners else [corner.name for corner in corners]
        design = designs.DESIGNS[options.design]()
        folder = os.path.join("build", "stress")

        def one(name):
            if options.extracted:
                return name, stress_extracted(options.extracted, spice.corner(name),
                                              os.path.join(folder, "extracted", name),
                                              options.step or STRESS_EXTRACTED_STEP)
            return name, stress(design, spice.corner(name), os.path.join(folder, name), options.step)

        failed = False
        try:
            with ThreadPoolExecutor(options.workers) as pool:
                for name, report in pool.map(one, names):
                    print(f"corner {name}")
                    for line in report.lines():
                        print(f"  {line}")
                    failed = failed or not report.passed
        except (check.CheckError, spice.SimulationError) as error:
            print(f"{parser.prog} stress: {error}", file=sys.stderr)
            return 2
        return 1 if failed else 0
    if options.what == "fit":
        design = designs.DESIGNS[options.design]()
        try:
            result = fit(design, spice.corner("tt"), workers=options.workers)
        except ValueError as error:
            print(f"{parser.prog} fit of {design.name} at tt: {error}", file=sys.stderr)
            return 1
        path = options.output if options.output != designs.TABLE else FIT
        with open(path, "w") as stream:
            json.dump(result, stream, indent=2)
            stream.write("\n")
        print(f"wrote {path}")
        return 0
    if options.what == "table":
        design = designs.BOOST_INPUT_REFERENCE
        currents = branch_currents(design, corners, gain, options.workers)
        write_table(options.output, currents, gain, need, design)
        print(f"wrote {options.output}")
        return 0
    design = designs.DESIGNS[options.design]()
    currents = branch_currents(design, corners, gain, options.workers)
    print(f"{design.name}, {gain:g} V a stage, branch current in uA against {need * 1e6:g} uA")
    print("corner " + " ".join(f"stage{k}" for k in range(1, len(design.stages) + 1)) + " settled")
    for name, (late, early) in currents.items():
        settled = max(abs(a - b) for a, b in zip(late, early)) * 1e6
        print(f"{name} " + " ".join(f"{value * 1e6:.2f}" for value in late) + f" {settled:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
