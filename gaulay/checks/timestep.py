import argparse
import math
import sys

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
    """The bench at its maximum step and at half of it."""
    coarse = spice.run(body, cells, corner, dict(parameters, step=step))
    fine = spice.run(body, cells, corner, dict(parameters, step=step / 2))
    return coarse, fine


def main(argv=None):
    from gaulay.blocks.xcp import schematic
    from gaulay.model.design import DESIGNS
    parser = argparse.ArgumentParser(prog="python -m gaulay.checks.timestep")
    parser.add_argument("bench")
    parser.add_argument("--design", default="boost_input")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--step", type=float, required=True, help="the bench's maximum step, s")
    parser.add_argument("--stages", type=int, default=5)
    options = parser.parse_args(argv)
    try:
        with open(options.bench) as stream:
            body = stream.read()
        cells = schematic(DESIGNS[options.design]()).text()
        coarse, fine = rerun(body, cells, spice.corner(options.corner), {"stages": options.stages}, options.step)
        gap = difference(coarse, fine)
    except (OSError, KeyError, CheckError, spice.SimulationError) as error:
        print(f"timestep: {error}", file=sys.stderr)
        return 2
    print(f"vout_step = {coarse['vout']:.6f}")
    print(f"vout_half_step = {fine['vout']:.6f}")
    print(f"step_error_mv = {gap * 1e3:.3f}")
    return 0 if gap <= LIMIT_VOLTS else 1


if __name__ == "__main__":
    sys.exit(main())
