from dataclasses import replace

import pytest

from gaulay import spice
from gaulay.checks.timestep import confirmed, rerun

from conftest import bench
from standins import following
from test_bench import load_bench

CORNER = spice.Corner("synthetic", "tt", 0.17, 27)
STEP = 0.8e-9
VTEG = 0.17
LOAD = 1e-6


def started(output, chunks=40):
    return spice.run(bench("startup"), following(output), CORNER, {"chunks": chunks}, models=False, timeout=300)


def test_quick_start_converges():
    figures = started("1.5 * (1 - exp(-time / 1u))")
    assert figures["vout"] == pytest.approx(1.5, abs=1e-4)
    assert figures["drift"] <= 1.0


def test_start_still_rising_at_the_end_prints_a_failing_drift():
    figures = started("1.5 * (1 - exp(-time / 30u))", chunks=10)
    assert figures["vout"] < 1.5 * (1 - 0.4)
    assert figures["drift"] > 1.0


@pytest.fixture(scope="module")
def pump_runs(cells):
    return rerun(bench("startup"), cells, replace(spice.corner("tt"), vdd=VTEG), {}, STEP)


def test_half_step_rerun_agrees(pump_runs):
    assert confirmed(*pump_runs, "vout")


def test_cold_start_reaches_the_load_bench_level(pump_runs, cells):
    # the load bench starts below the converged state with every boost node set, the start-up bench from 0 V
    loaded = spice.run(load_bench(), cells, replace(spice.corner("tt"), vdd=VTEG), {"stages": 5, "load": LOAD})
    coarse, _ = pump_runs
    assert coarse["drift"] <= 1.0
    assert coarse["vout"] == pytest.approx(loaded["vout"], abs=2e-3)
