import math

import pytest

from gaulay import spice
from gaulay.checks.timestep import confirmed, rerun
from gaulay.model import hand, study
from gaulay.model.design import DESIGNS

from conftest import bench
from standins import trimmed

CORNER = spice.Corner("synthetic", "tt", 0.2, 27)
LOW, HIGH = 1.2, 1.5
LIMIT_US = 50
STEP = 0.9e-9
LOAD = 1e-6
OUTPUT_CAPACITANCE = 20e-12
FAST = 20e-9


def settled(pump):
    return spice.run(bench("settle"), pump, CORNER, models=False, timeout=600)


def ramp_for(settling):
    """The ramp over the whole step that enters the 2 % band a given time after the switch."""
    return settling / 0.98


@pytest.mark.parametrize("settling, passed", [(45e-6, True), (49e-6, True), (51e-6, False)])
def test_ramp_settles_where_the_band_is_entered(settling, passed):
    figures = settled(trimmed(LOW, HIGH, ramp_for(settling), ramp_for(settling)))
    assert figures["t_down"] == pytest.approx(settling * 1e6, abs=0.2)
    assert figures["t_up"] == pytest.approx(settling * 1e6, abs=0.2)
    assert (figures["t_settle"] <= LIMIT_US) is passed
    assert figures["drift"] <= 1.0


@pytest.mark.parametrize("down, up", [(30e-6, 40e-6), (40e-6, 30e-6)])
def test_worse_direction_is_reported_in_either_order(down, up):
    figures = settled(trimmed(LOW, HIGH, ramp_for(down), ramp_for(up)))
    assert figures["t_down"] == pytest.approx(down * 1e6, abs=0.2)
    assert figures["t_up"] == pytest.approx(up * 1e6, abs=0.2)
    assert figures["t_settle"] == pytest.approx(max(down, up) * 1e6, abs=0.2)


def test_fourteen_microsecond_tail_fails():
    # finding R16: a 0.3 V step with a 14 us time constant settles to 2 % in 54.8 us
    figures = settled(trimmed(LOW, HIGH, FAST, FAST, lag=14e-6))
    assert figures["t_settle"] > LIMIT_US
    assert figures["t_down"] > LIMIT_US


def test_slow_mode_hidden_in_the_tail_fails():
    # finding R19: the rise ramps for 41 us and then lags by 6 us, which enters the band
    # 53 us after the switch; a final value read at 1 mV per 2 us sits 3.5 mV low
    figures = settled(trimmed(LOW, HIGH, FAST, 41e-6, lag=6e-6))
    assert figures["t_up"] == pytest.approx(53, abs=0.5)
    assert figures["t_settle"] > LIMIT_US
    assert figures["drift"] <= 1.0


def test_step_that_never_settles_fails():
    figures = settled(trimmed(LOW, HIGH, FAST, 200e-6))
    assert figures["t_up"] > LIMIT_US
    assert figures["drift"] > 1.0


@pytest.fixture(scope="module")
def pump_runs(cells):
    return rerun(bench("settle"), cells, spice.corner("tt"), {}, STEP)


def test_half_step_rerun_agrees(pump_runs):
    coarse, fine = pump_runs
    for figure in ("vout5", "vout3", "vout5_again"):
        assert confirmed(coarse, fine, figure)
    assert confirmed(coarse, fine, "t_settle", limit=0.1)


def output_resistance(stages):
    loss, _ = study.read_fit()
    pump = study.pump_of(DESIGNS["boost_input"](), spice.corner("tt"), stages)
    return (hand.output(pump, LOAD, loss) - hand.output(pump, 2 * LOAD, loss)) / LOAD


def within_factor(measured, model, factor=1.5):
    return 1 / factor <= measured / model <= factor


@pytest.mark.xfail(strict=True, reason="listed miss: the pump does pull its output down; at the trim to tap 3 the "
                                       "output shares its charge with the pump's capacitance at v3 and settles "
                                       "in about 1.2 us at tt, ten times faster than 1 uA could slew 20 pF")
def test_fall_against_the_slew_of_the_load(pump_runs):
    coarse, _ = pump_runs
    slew = abs(coarse["vout5"] - coarse["vout3"]) * OUTPUT_CAPACITANCE / LOAD
    assert within_factor(coarse["t_down"] * 1e-6, slew)


@pytest.mark.xfail(strict=True, reason="listed miss: the hand model's output resistance times 20 pF, settled to "
                                       "2 %, gives 1.04 us at tt against 1.74 us simulated, because the pump's own "
                                       "capacitance takes part in the transient and the model has none")
def test_rise_against_the_output_resistance(pump_runs):
    coarse, _ = pump_runs
    model = output_resistance(5) * OUTPUT_CAPACITANCE * math.log(1 / 0.02)
    assert within_factor(coarse["t_up"] * 1e-6, model)
