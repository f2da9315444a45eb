import os
import tomllib

import pytest

from gaulay import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "mirror_pfet_01v8_lvt_w4_l0p35_f2_r4_d1"
CORNER = spice.Corner("synthetic", "tt", 1.8, 27)


def bench():
    with open(os.path.join(ROOT, "benches", "mirror.sp")) as stream:
        return stream.read()


def limit():
    with open(os.path.join(ROOT, "signoff", "prims.limits.toml"), "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return next(row["max"] for row in rows if row["figure"] == "mirror.ratio_error")


def stand_in(gain, output_conductance=1e-3):
    """A mirror whose output gives gain times the reference current, and more with a lower output voltage."""
    return "\n".join([
        f".subckt {CELL} reference output source well",
        "rreference source reference 10k",
        f"bout source output i={gain} * v(source, reference) / 10k + {output_conductance} * v(reference, output)",
        ".ends",
    ]) + "\n"


def run(cells):
    return spice.run(bench(), cells, CORNER, models=False, timeout=120)


def test_exact_mirror_reads_no_error():
    figures = run(stand_in(4))
    assert figures["ratio"] == pytest.approx(4, rel=1e-9)
    assert figures["ratio_error"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("gain, passed", [
    (4.0396, True), (4.0404, False), (3.9604, True), (3.9596, False)])
def test_ratio_either_side_of_the_limit(gain, passed):
    figures = run(stand_in(gain))
    assert figures["ratio_error"] == pytest.approx(100 * abs(gain / 4 - 1), rel=1e-6)
    assert (figures["ratio_error"] <= limit()) is passed


def test_output_is_held_at_the_reference_voltage():
    # a mirror with a steep output conductance reads exact only where both drains are equal
    figures = run(stand_in(4, output_conductance=1.0))
    assert figures["ratio_error"] == pytest.approx(0, abs=1e-6)


def test_missing_mirror_fails():
    with pytest.raises(spice.SimulationError):
        run("")


def test_schematic_mirror_at_tt():
    from gaulay.prims.mirror import mirror_circuit
    cells = mirror_circuit("pfet_01v8_lvt", 4, 0.35, 2, "1:4", 1).text()
    figures = run_models(cells)
    assert figures["ratio"] == pytest.approx(4, rel=1e-6)


def run_models(cells):
    return spice.run(bench(), cells, spice.corner("tt"), timeout=300)
