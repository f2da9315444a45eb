import pytest

from gaulay import spice

from standins import following, hidden
from test_bench import load_bench

CORNER = spice.Corner("synthetic", "tt", 0.2, 27)
# vout is printed to six digits
PRINTED = 1e-5


def run(output, chunks=50):
    return spice.run(load_bench(), following(output), CORNER, {"stages": 5, "chunks": chunks}, models=False, timeout=300)


def test_slow_tail_runs_on_past_one_millivolt_a_step():
    # the 14 us tail of finding R16: raw drift reaches 1 mV per 2 us with 6.5 mV still to go
    figures = run("1.5 - 0.3 * exp(-time / 14u)")
    assert figures["drift"] <= 1.0
    assert 1.5 - figures["vout"] <= figures["drift"] * 1e-3 + PRINTED


def test_slow_tail_cut_short_fails():
    # cut at 54 us, where the raw change has just fallen to 1 mV per 2 us
    figures = run("1.5 - 0.3 * exp(-time / 14u)", chunks=27)
    assert figures["drift"] > 1.0


def test_two_mode_tail_is_not_taken_early():
    # finding R17: 0.6 V at 2 us and 8 mV at 14 us; the plan stops it at 30 us with 0.94 mV to go
    figures = run("1.2 - 0.6 * exp(-time / 2u) - 8m * exp(-time / 14u)")
    assert figures["drift"] <= 1.0
    assert 1.2 - figures["vout"] <= 1e-3 + PRINTED


def test_stale_start_is_not_taken_early():
    # finding R17: 0.1 V high at 2 us and 10 mV low at 14 us; the plan stops it at 34 us with 0.88 mV to go
    figures = run("1.2 + 0.1 * exp(-time / 2u) - 10m * exp(-time / 14u)")
    assert figures["drift"] <= 1.0
    assert abs(1.2 - figures["vout"]) <= 1e-3 + PRINTED


def test_wobble_under_the_noise_floor_passes():
    # finding R18: period averages that alternate by 20 uV every 2 us
    figures = run("1.04613 + 10u * sgn(sin(2 * pi * (time - 1u) / 4u))")
    assert figures["drift"] <= 1.0


@pytest.mark.parametrize("slope, passed", [(49e-6 / 2e-6, True), (51e-6 / 2e-6, False)])
def test_steady_ramp_either_side_of_the_noise_floor(slope, passed):
    figures = run(f"1.3 + {slope:.6g} * time")
    assert (figures["drift"] <= 1.0) is passed


@pytest.mark.xfail(strict=True, reason="listed miss (finding S3): a node that the clocks pump with a 1 ms time "
                                       "constant keeps vout 20 mV under its level, and its changes of a few "
                                       "microvolts every 2 us fall under the 50 uV noise floor, so the run stops at "
                                       "6.1 us with a drift of 0.68 mV")
def test_mode_slower_than_the_estimator_bound_fails():
    figures = spice.run(load_bench(), hidden({3: 1.0, 4: 1.2, 5: 1.5}, size=0.02, slow=1e-3), CORNER, {"stages": 5},
                        models=False, timeout=300)
    assert figures["drift"] > 1.0 or 1.5 - figures["vout"] <= figures["drift"] * 1e-3 + PRINTED
