import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

from gaulay import spice
from gaulay.checks import CheckError

LIMIT_VOLTS = 2e-3


def difference(coarse, fine, figure="vout"):
    """Volts between a figure at the bench's step and at half of it."""
    values = []
    for name, figures in (("coarse", coarse), ("fine", fine)):
        if figure not in figures:
            raise CheckError(f"the {name} run printed no {figure}")
        value = figures[figure]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"the {name} run printed {figure} = {value!r}")
        values.append(value)
    return abs(values[0] - values[1])


def confirmed(coarse, fine, figure="vout", limit=LIMIT_VOLTS):
    return difference(coarse, fine, figure) <= limit


def rerun(body, cells, corner, parameters, step):
    """The bench at its maximum step and at half of it, side by side on two cores."""
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(spice.run, body, cells, corner, dict(parameters, step=size)) for size in (step, step / 2)]
        coarse, fine = (run.result() for run in runs)
    return coarse, fine


def main(argv=None):
    from gaulay.blocks.pump import schematic
    from gaulay.model.design import DESIGNS
    parser = argparse.ArgumentParser(prog="python -m gaulay.checks.timestep")
    parser.add_argument("bench")
    parser.add_argument("--design", default="boost_input")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--step", type=float, required=True, help="the bench's maximum step, s")
    parser.add_argument("--stages", type=int, default=5)
    parser.add_argument("--vteg", type=float, help="the TEG voltage in place of the corner's, V")
    parser.add_argument("--figure", action="append", help="a voltage that the bench prints; vout unless given")
    options = parser.parse_args(argv)
    names = options.figure or ["vout"]
    try:
        with open(options.bench) as stream:
            body = stream.read()
        cells = schematic(DESIGNS[options.design]()).text()
        corner = spice.corner(options.corner)
        if options.vteg is not None:
            corner = replace(corner, vdd=options.vteg)
        coarse, fine = rerun(body, cells, corner, {"stages": options.stages}, options.step)
        gaps = {name: difference(coarse, fine, name) for name in names}
    except (OSError, KeyError, CheckError, spice.SimulationError) as error:
        print(f"timestep: {error}", file=sys.stderr)
        return 2
    for name in names:
        print(f"{name}_step = {coarse[name]:.6f}")
        print(f"{name}_half_step = {fine[name]:.6f}")
        print(f"{name}_step_error_mv = {gaps[name] * 1e3:.3f}")
    return 0 if max(gaps.values()) <= LIMIT_VOLTS else 1


if __name__ == "__main__":
    sys.exit(main())
