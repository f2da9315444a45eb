import math
from dataclasses import replace

import pytest

from gaulay import spice
from gaulay.checks.timestep import confirmed, rerun

from conftest import bench
from standins import following

CORNER = spice.Corner("synthetic", "tt", 0.17, 27)
STEP = 0.9e-9
VTEG = 0.17
TARGET = 0.75


def started(output, span=80e-6):
    return spice.run(bench("startup"), following(output), CORNER, {"span": span}, models=False, timeout=300)


def test_quick_start_stops_where_it_passes_0_75_v():
    # 1.5 V (1 - exp(-t / 1 us)) passes 0.75 V at ln 2 us
    figures = started("1.5 * (1 - exp(-time / 1u))")
    assert figures["t_start"] == pytest.approx(math.log(2), abs=1e-3)
    assert TARGET <= figures["vout"] <= 1.5 * (1 - math.exp(-(math.log(2) + 0.1)))


@pytest.mark.parametrize("final, passed", [(0.7495, False), (0.7505, True)])
def test_level_either_side_of_the_row(final, passed):
    figures = started(f"{final} * (1 - exp(-time / 1u))", span=20e-6)
    assert ("t_start" in figures) is passed
    assert (figures["vout"] >= TARGET) is passed


RIPPLE = " + 0.5m * sin(2 * pi * 100meg * time)"


@pytest.mark.parametrize("final, passed", [(0.7497, False), (0.7505, True), (0.7520, True)])
def test_ripple_over_0_75_v_is_no_start(final, passed):
    # finding S5: the output first passes 0.75 V on a ripple peak while its mean is below
    figures = started(f"{final} * (1 - exp(-time / 1u))" + RIPPLE, span=20e-6)
    assert ("t_start" in figures) is passed
    assert (figures["vout"] >= TARGET) is passed


def test_spike_shorter_than_a_window_is_no_start():
    figures = started("0.6 * (1 - exp(-time / 0.2u)) + 0.16 * (time > 1u) * (time < 1.03u)", span=20e-6)
    assert "t_start" not in figures
    assert figures["vout"] == pytest.approx(0.6, abs=1e-4)


@pytest.mark.xfail(strict=True, reason="listed miss (finding S4): the run stops once vout passes 0.75 V, as the "
                                       "startup row asks, so a start that passes and then falls back to 0.55 V "
                                       "prints 0.763 V and passes")
def test_start_that_falls_back_fails():
    figures = started("1.0 * (1 - exp(-time / 0.5u)) - 0.45 * (1 - exp(-time / 5u))")
    assert figures["vout"] < TARGET


def test_start_that_never_passes_prints_its_level_at_the_end_of_its_span():
    figures = started("1.5 * (1 - exp(-time / 30u))", span=20e-6)
    assert "t_start" not in figures
    assert figures["vout"] == pytest.approx(1.5 * (1 - math.exp(-(20 - 0.05) / 30)), abs=1e-4)


def test_start_that_passes_late_in_its_span_is_timed():
    figures = started("1.5 * (1 - exp(-time / 30u))")
    assert figures["t_start"] == pytest.approx(30 * math.log(2), abs=1e-3)


@pytest.fixture(scope="module")
def pump_runs(cells):
    return rerun(bench("startup"), cells, replace(spice.corner("tt"), vdd=VTEG), {}, STEP)


def test_half_step_rerun_agrees(pump_runs):
    coarse, fine = pump_runs
    assert confirmed(coarse, fine, "t_start", limit=0.01)


def test_cold_start_passes_0_75_v_at_tt(pump_runs):
    coarse, _ = pump_runs
    assert coarse["vout"] >= TARGET
