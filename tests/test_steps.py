import pytest

from gaulay import spice
from gaulay.checks.timestep import confirmed, rerun
from gaulay.model import hand, study
from gaulay.model.design import DESIGNS

from conftest import bench
from standins import latched, tapped

CORNER = spice.Corner("synthetic", "tt", 0.2, 27)
LEVELS = {3: 1.0, 4: 1.2, 5: 1.5}
STEP = 0.9e-9
LOAD = 1e-6
# vout is printed to six digits
PRINTED = 1e-5


def stepped(pump, chunks=40):
    return spice.run(bench("steps"), pump, CORNER, {"chunks": chunks}, models=False, timeout=600)


def test_steps_are_read_downwards_in_their_order():
    figures = stepped(tapped(LEVELS))
    assert figures["d54"] == pytest.approx(0.3, abs=2 * PRINTED)
    assert figures["d43"] == pytest.approx(0.2, abs=2 * PRINTED)
    assert figures["drift"] <= 1.0


@pytest.mark.parametrize("slow", [4, 3])
def test_drift_is_the_worst_plateau_in_either_order(slow):
    # six chunks leave a 14 us rise about 8 mV short
    figures = stepped(tapped(LEVELS, rises={slow: 14e-6}), chunks=6)
    assert figures["drift"] > 1.0


def test_quick_plateaus_within_six_chunks_pass():
    assert stepped(tapped(LEVELS), chunks=6)["drift"] <= 1.0


def test_four_stage_level_is_the_one_a_trim_reaches():
    # finding S1: a pump whose 4-stage level is 1.45 V after a trim from tap 5 and 1.35 V
    # from a cold start; each plateau must be reached by a trim from the one before
    figures = stepped(latched({3: 1.2, 5: 1.5}, low=1.35, high=1.45, set_above=1.45, clear_below=1.3))
    assert figures["vout4"] == pytest.approx(1.45, abs=1e-4)
    assert figures["d54"] == pytest.approx(0.05, abs=1e-4)
    assert figures["d43"] == pytest.approx(0.25, abs=1e-4)


@pytest.fixture(scope="module")
def pump_runs(cells):
    return rerun(bench("steps"), cells, spice.corner("tt"), {}, STEP)


def test_half_step_rerun_agrees(pump_runs):
    coarse, fine = pump_runs
    for figure in ("vout5", "vout4", "vout3"):
        assert confirmed(coarse, fine, figure)


def hand_step(stages):
    """The hand model's gain of one more stage at the steps bench's load, with the switch loss fitted at tt."""
    loss, _ = study.read_fit()
    design, corner = DESIGNS["boost_input"](), spice.corner("tt")
    levels = [hand.output(study.pump_of(design, corner, count), LOAD, loss) for count in (stages - 1, stages)]
    return levels[1] - levels[0]


@pytest.mark.parametrize("figure, stages", [("d54", 5), ("d43", 4)])
def test_step_against_the_hand_model(pump_runs, figure, stages):
    coarse, _ = pump_runs
    assert coarse[figure] == pytest.approx(hand_step(stages), rel=0.1)
