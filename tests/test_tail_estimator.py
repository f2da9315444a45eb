import pytest

from gaulay import spice

from conftest import case

CORNER = spice.Corner("synthetic", "tt", 0.2, 27)


def estimated(samples):
    body = case("tail_samples.sp").replace("SAMPLES", " ".join(f"{value:.9f}" for value in samples))
    return spice.run(body, "", CORNER, models=False, timeout=60)


def geometric(first, change, ratio=0.5, count=4):
    values = [first]
    for _ in range(count - 1):
        values.append(values[-1] + change)
        change *= ratio
    return values


@pytest.mark.parametrize("last, converged", [(0.99e-3, True), (1.01e-3, False)])
def test_tail_either_side_of_the_limit(last, converged):
    # with r = 0.5 the remaining error equals the last change
    figures = estimated(geometric(1.2, 4 * last))
    assert figures["estimate"] == pytest.approx(last, rel=1e-4)
    assert (figures["converged"] == 1) is converged


def test_falling_tail_extrapolates_downwards():
    figures = estimated(geometric(1.2, -4e-3))
    assert figures["remaining"] == pytest.approx(-1e-3, rel=1e-4)
    assert figures["converged"] == 1


def test_ratios_that_disagree_do_not_converge():
    # the last ratio is 0.5 and the one before 0.56, so four samples see two modes
    figures = estimated([1.2, 1.2 + 3.2e-3, 1.2 + 3.2e-3 + 1.8e-3, 1.2 + 3.2e-3 + 1.8e-3 + 0.9e-3])
    assert figures["estimate"] < 1e-3
    assert figures["converged"] == 0


@pytest.mark.parametrize("changes", [(40e-6, 10e-6), (10e-6, 40e-6)])
def test_noise_floor_takes_the_larger_change_in_either_order(changes):
    values = [1.0, 1.0 + 1e-3]
    for change in changes:
        values.append(values[-1] + change)
    figures = estimated(values)
    assert figures["converged"] == 1
    assert figures["estimate"] == pytest.approx(19 * 40e-6, rel=1e-4)


@pytest.mark.parametrize("changes", [(49e-6, 49e-6), (51e-6, 49e-6), (49e-6, 51e-6)])
def test_noise_floor_needs_both_changes_under_it(changes):
    values = [1.0, 1.0 + 1e-3]
    for change in changes:
        values.append(values[-1] + change)
    figures = estimated(values)
    assert (figures["converged"] == 1) is (max(changes) < 50e-6)


def test_three_samples_never_converge():
    figures = estimated([1.0, 1.0, 1.0])
    assert figures["converged"] == 0
    assert figures["unsettled"] > 1e-3


def test_garbled_sample_fails():
    body = case("tail_samples.sp").replace("SAMPLES", "1.0 1.004 abc 1.007")
    with pytest.raises(spice.SimulationError):
        spice.run(body, "", CORNER, models=False, timeout=60)


def test_sample_not_a_number_fails():
    with pytest.raises(spice.SimulationError, match="(?i)nan"):
        spice.run(case("tail_not_a_number.sp"), "", CORNER, models=False, timeout=60)


def test_missing_estimator_fails():
    body = case("tail_samples.sp").replace(".include tail.inc", ".include no_such_estimator.inc")
    with pytest.raises(spice.SimulationError, match="no_such_estimator"):
        spice.run(body, "", CORNER, models=False, timeout=60)


@pytest.mark.parametrize("printed", ["nan", "NAN", "-NAN", "inf", "-INF"])
def test_figure_not_a_number_fails_in_any_case(printed):
    with pytest.raises(spice.SimulationError, match="drift"):
        spice.figures(f"vout = 1.2\ndrift = {printed}\n")
