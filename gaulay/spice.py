import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "xcp5.limits.toml")
BENCHES = os.path.join(ROOT, "benches")
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
# ngspice prints a value that is not a number as nan, NAN or -NAN, depending on where it came from
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|(?i:[-+]?nan|[-+]?inf))\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that gave no usable figures."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The corners of the specification, in its order."""
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in table["corner"]]


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SimulationError(f"no corner {name} in the specification")


def library():
    root = os.environ.get("PDK_ROOT")
    path = os.path.join(root or "", "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not root or not os.path.isfile(path):
        raise SimulationError("PDK_ROOT does not hold sky130A's combined model library")
    return path


def included(line):
    """An include of the benches' folder, by a path that holds in any run folder."""
    match = INCLUDE.match(line)
    if not match or os.path.isabs(match[2]):
        return line
    path = os.path.join(BENCHES, match[2])
    if not os.path.isfile(path):
        raise SimulationError(f"the bench includes {match[2]}, which the benches folder does not hold")
    return match[1] + path


def deck(body, corner, parameters, models=True):
    """A runnable deck: the bench body under the kit's models, the corner and the parameters."""
    lines = [included(line) for line in body.splitlines()]
    values = [f".param vdd={corner.vdd:g}"] + [f".param {name}={value:g}" for name, value in parameters.items()]
    header = [f"* {lines[0].strip()} at {corner.name}", f".temp {corner.temp:g}"]
    if models:
        header.insert(1, f".lib {library()} {corner.process}")
    header += values + [".include cells.spice"]
    # the bench's own defaults come later in the deck, so the values are given again at its end
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise SimulationError("the bench has no .end line")
    return "\n".join(header + lines[1:ends[-1]] + values + lines[ends[-1]:]) + "\n"


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        number = float(value)
        if not math.isfinite(number):
            raise SimulationError(f"ngspice printed {name} = {value}")
        found[name] = number
    return found


def run(body, cells, corner, parameters=None, timeout=1800, keep=None, ngspice="ngspice", models=True):
    """Run one bench at one corner and return the figures it printed as name = number."""
    if shutil.which(ngspice) is None:
        raise SimulationError(f"{ngspice} is not on PATH")
    folder = keep or tempfile.mkdtemp(prefix="gaulay-")
    os.makedirs(folder, exist_ok=True)
    try:
        with open(os.path.join(folder, "cells.spice"), "w") as stream:
            stream.write(cells)
        with open(os.path.join(folder, "run.sp"), "w") as stream:
            stream.write(deck(body, corner, parameters or {}, models))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=timeout, env=environment)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice did not finish in {timeout} s at {corner.name}") from None
        with open(os.path.join(folder, "run.log"), "w") as stream:
            stream.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode} at {corner.name}")
        errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
        if errors:
            raise SimulationError(f"ngspice reported {errors[0]!r} at {corner.name}")
        return figures(result.stdout)
    finally:
        if keep is None:
            shutil.rmtree(folder, ignore_errors=True)
