import argparse
import hashlib
import math
import os
import subprocess
import sys
from dataclasses import dataclass

from gaulay import spice

NODES = ("v1", "v2", "v3", "v4", "v5", "vout") + tuple(f"{prefix}{branch}{index}" for prefix in ("", "g")
                                                       for index in range(1, 6) for branch in "ab")
RECORD = "start.txt"
TABLE = os.path.join(spice.BENCHES, "start_table.inc")
OUT = os.path.join(spice.ROOT, "build", "start-table")
CONFIG = "signoff/xcp5.toml"
# the key that benches/start.inc computes from the kit's thin-oxide thickness
PROCESSES = {"ss": 1, "tt": 0, "ff": -1}
# the steady-state runs that record their nodes, with what each is simulated at
BENCHES = {"load": ["--at", "stages=3,4,5"], "steps": []}
# what the drawn pump and its extraction come from
LAYOUT = ["gaulay/blocks", "gaulay/devices", "gaulay/prims", "gaulay/draw.py", "gaulay/tech.py", "gaulay/model/design.py",
          "gaulay/model/branch_reference.csv"]


class TableError(RuntimeError):
    """A run whose record cannot give a row of the start table."""


@dataclass(frozen=True)
class Row:
    process: str
    temp: float
    vteg: float
    tap: int
    load: float
    values: tuple
    level: float = 0.0
    estimate: float = 0.0
    converged: bool = True

    @property
    def key(self):
        return self.process, self.temp, self.vteg, self.tap, self.load


def corner_of(folder, corners):
    """The corner whose name a run folder's name starts with, the longest where several do."""
    matches = [corner for corner in corners if folder == corner.name or folder.startswith(corner.name + "_")]
    if not matches:
        raise TableError(f"the run folder {folder} names no corner of the specification")
    return max(matches, key=lambda corner: len(corner.name))


FIELDS = 6 + len(NODES)


def parse(text, corner, source):
    if corner.process not in PROCESSES:
        raise TableError(f"{source} is at process {corner.process}, which the benches cannot tell apart")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != FIELDS:
            raise TableError(f"{source} line {number} holds {len(fields)} fields, not {FIELDS}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{source} line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise TableError(f"{source} line {number} holds a value that is not finite")
        tap, load, vteg, converged, estimate, level = numbers[:6]
        if tap not in (3, 4, 5):
            raise TableError(f"{source} line {number} gives tap {fields[0]}, not 3, 4 or 5")
        if converged not in (1, -1):
            raise TableError(f"{source} line {number} gives {fields[3]} for whether the run converged, not 1 or -1")
        if estimate < 0:
            raise TableError(f"{source} line {number} gives a negative remaining error")
        rows.append(Row(corner.process, corner.temp, vteg, int(tap), load, tuple(numbers[6:]), level, estimate,
                        converged == 1))
    if not rows:
        raise TableError(f"{source} holds no line")
    return rows


def collect(out, corners):
    """Every row recorded under a sign-off simulation's output folder, one for each key."""
    rows = {}
    for bench in BENCHES:
        folder = os.path.join(out, bench, "spec", bench)
        if not os.path.isdir(folder):
            raise TableError(f"{folder} holds no runs of the {bench} bench")
        runs = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
        if not runs:
            raise TableError(f"{folder} holds no runs of the {bench} bench")
        for name in runs:
            path = os.path.join(folder, name, RECORD)
            if not os.path.isfile(path):
                raise TableError(f"{path} is missing")
            with open(path) as stream:
                for row in parse(stream.read(), corner_of(name, corners), path):
                    if row.key in rows:
                        raise TableError(f"{path} gives a second row for {row.key}")
                    rows[row.key] = row
    return [rows[key] for key in sorted(rows)]


def settled(rows):
    """The rows of converged runs, and the runs that did not converge, which the table leaves out."""
    return [row for row in rows if row.converged], [row for row in rows if not row.converged]


def moved(rows, earlier):
    """Rows whose level moved, since the pass that the run started from, by more than both runs' remaining errors.

    Such a run stopped short of its level, however small its own estimate, so the table refuses it.
    """
    before = {row.key: row for row in earlier}
    # six printed digits of a level near 1.5 V
    printed = 2e-5
    return [row for row in rows if row.key in before
            and abs(row.level - before[row.key].level) > row.estimate + before[row.key].estimate + printed]


def text(rows, layout, sources):
    lines = [
        "* Converged node voltages of the extracted pump, from which every steady-state run starts.",
        f"* Written by make start-table from the sign-off runs of the layout of commit {layout},",
        f"* whose sources have the digest {sources}; rewrite it with the command, not by hand.",
        "* A row gives the process (1 ss, 0 tt, -1 ff), the temperature, the TEG voltage, the tap",
        "* and the load, then v1 to v5, vout, a1, b1 to a5, b5 and ga1, gb1 to ga5, gb5 in volts,",
        "* at the clocks' starting phase.",
    ]
    for row in rows:
        lines += [f"if process = {PROCESSES[row.process]} & celsius = {row.temp:g} & abs(vteg - {row.vteg:g}) < 1e-6 "
                  f"& tap = {row.tap} & abs(iout - {row.load:g}) < 1e-12",
                  "  compose start values " + " ".join(f"{value:.6g}" for value in row.values),
                  "  let found = 1",
                  "end"]
    return "\n".join(lines) + "\n"


def fingerprint(root=spice.ROOT):
    """A digest of the layout's sources, by which a test tells a table written for other sources."""
    digest = hashlib.sha256()
    paths = []
    for entry in LAYOUT:
        path = os.path.join(root, entry)
        if os.path.isdir(path):
            paths += [os.path.join(folder, name) for folder, _, names in os.walk(path) for name in names
                      if name.endswith((".py", ".csv"))]
        elif os.path.isfile(path):
            paths.append(path)
        else:
            raise TableError(f"the layout source {entry} is missing")
    for path in sorted(paths):
        digest.update(os.path.relpath(path, root).encode() + b"\0")
        with open(path, "rb") as stream:
            digest.update(stream.read() + b"\0")
    return digest.hexdigest()[:16]


def layout():
    """The commit whose layout the runs simulate; the layout's sources must not differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=spice.ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--"] + LAYOUT, cwd=spice.ROOT, capture_output=True,
                             text=True)
    if head.returncode != 0 or changed.returncode != 0 or not head.stdout.strip():
        raise TableError("git cannot name the commit of the layout")
    if changed.stdout.strip():
        raise TableError(f"the layout's sources differ from commit {head.stdout.strip()}; commit them first")
    return head.stdout.strip()


def simulate(out, cores):
    for bench, conditions in BENCHES.items():
        command = ["signoff", "sim", CONFIG, bench, "--samples", "0", "--out", os.path.join(out, bench),
                   "-j", str(cores)] + conditions
        print(" ".join(command), flush=True)
        # a row that misses exits 1 and still leaves every run's record
        if subprocess.run(command, cwd=spice.ROOT).returncode not in (0, 1):
            raise TableError(f"signoff sim of the {bench} bench failed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gaulay.model.start",
                                     description="Simulate the extracted pump's load and steps benches at every "
                                                 "corner and write their converged state into the start table.")
    parser.add_argument("--out", default=OUT, help="folder for the simulations, emptied first by signoff")
    parser.add_argument("-j", "--cores", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--passes", type=int, default=2,
                        help="rounds of simulation, each started from the table that the one before wrote")
    parser.add_argument("--collect", action="store_true", help="read the runs already in --out, simulating nothing")
    parser.add_argument("--table", default=TABLE)
    options = parser.parse_args(argv)
    if options.passes < 1:
        parser.error("--passes must be 1 or more")
    try:
        commit = layout()
        earlier = []
        for _ in range(1 if options.collect else options.passes):
            if not options.collect:
                simulate(options.out, options.cores)
            rows, unconverged = settled(collect(options.out, spice.corners()))
            for row in unconverged:
                print(f"start table: the run at {row.key} did not converge, so the table has no row for it",
                      file=sys.stderr)
            shifted = moved(rows, earlier)
            if shifted:
                raise TableError(f"{len(shifted)} runs moved by more than their remaining errors since the pass "
                                 f"before, first {shifted[0].key}: {shifted[0].level:.6g} V")
            with open(options.table, "w") as stream:
                stream.write(text(rows, commit, fingerprint()))
            print(f"start table: {len(rows)} rows written to {os.path.relpath(options.table, spice.ROOT)}", flush=True)
            earlier = rows
    except (OSError, TableError, spice.SimulationError) as error:
        print(f"start table: {error}", file=sys.stderr)
        return 2
    return 1 if unconverged else 0


if __name__ == "__main__":
    sys.exit(main())
