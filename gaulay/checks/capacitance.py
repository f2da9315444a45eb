import math
import os
import re
import shutil
import subprocess
import tempfile

import gdstk

from gaulay import spice
from gaulay.checks import CheckError
from gaulay.tech import LAYERS

FREQUENCY = 1e6
TIMEOUT = 120


def drawn_plates(gds, cell_name):
    """Width and length in um of every capm rectangle in the flattened cell."""
    if not os.path.isfile(gds):
        raise CheckError(f"no layout at {gds}")
    library = gdstk.read_gds(gds)
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise CheckError(f"{gds} has no cell {cell_name}")
    cell = cells[cell_name].copy(cell_name + "_flat", deep_copy=True).flatten()
    layer, datatype = LAYERS["capm"]
    plates = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != (layer, datatype):
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4 or not math.isclose(polygon.area(), (x1 - x0) * (y1 - y0), rel_tol=1e-9):
            raise CheckError(f"a capm shape of {cell_name} is not a rectangle")
        plates.append((round(x1 - x0, 4), round(y1 - y0, 4)))
    if not plates:
        raise CheckError(f"{cell_name} has no capm")
    return plates


def deck(model, w, l, corner):
    try:
        library = spice.library()
    except spice.SimulationError as error:
        raise CheckError(str(error)) from None
    return "\n".join([
        "mim unit against the kit model",
        f".lib {library} {corner}",
        f"xunit top 0 {model} w={w} l={l}",
        "vtest top 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set numdgt=8",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let capacitance = imag(-i(vtest)) / (2 * pi * {FREQUENCY:g})",
        "print capacitance",
        ".endc",
        ".end",
        "",
    ])


def parse_capacitance(text):
    found = re.findall(r"^capacitance\s*=\s*([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise CheckError("ngspice printed no single capacitance")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"ngspice printed a capacitance of {found[0]}")
    return value


def kit_capacitance(model, w, l, corner="tt", ngspice="ngspice"):
    """Capacitance in farads of one MIM unit by the kit's model, from an AC run of ngspice."""
    if shutil.which(ngspice) is None:
        raise CheckError(f"{ngspice} is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "unit.sp")
        with open(path, "w") as stream:
            stream.write(deck(model, w, l, corner))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            run = subprocess.run([ngspice, "-b", path], cwd=folder, capture_output=True, text=True,
                                 timeout=TIMEOUT, env=environment)
        except subprocess.TimeoutExpired:
            raise CheckError(f"ngspice did not finish in {TIMEOUT} s") from None
    if run.returncode != 0:
        raise CheckError(f"ngspice exited with {run.returncode}")
    return parse_capacitance(run.stdout)


def relative_error(measured, target):
    for name, value in (("measured", measured), ("target", target)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CheckError(f"the {name} capacitance {value!r} is not a positive number")
    return abs(measured - target) / target


def within(measured, target, tolerance):
    return relative_error(measured, target) <= tolerance
