import pytest

from gaulay import spice
from gaulay.checks import CheckError
from gaulay.checks.timestep import LIMIT_VOLTS, confirmed, difference, rerun

from conftest import bench

STEP = 0.9e-9


def load_bench():
    return bench("load")


def test_bench_step_is_the_one_confirmed():
    assert f"step={STEP * 1e9:g}n" in load_bench()


def test_half_step_rerun_agrees_within_2_mv(cells):
    coarse, fine = rerun(load_bench(), cells, spice.corner("tt"), {"stages": 5}, STEP)
    assert confirmed(coarse, fine)


def test_slow_pump_started_high_fails_drift(cells):
    # 1 nF in place of 20 pF makes the pump fifty times slower, so a start 0.5 V above
    # the converged level is still falling when the run's twelve microseconds end; at
    # 28 C the start table has no row, so the run starts where start puts it
    start = (1.6 + 0.5 - 0.2) / (5 * 0.2)
    corner = spice.Corner("tt_28", "tt", 0.2, 28)
    figures = spice.run(load_bench(), cells, corner, {"stages": 5, "cout": 1e-9, "start": start, "chunks": 6})
    assert figures["vout"] > 1.6
    assert figures["drift"] > 1.0


@pytest.mark.parametrize("coarse, fine", [(1.0, 1.0 + LIMIT_VOLTS * 1.0005), (1.0 + LIMIT_VOLTS * 1.0005, 1.0)])
def test_just_past_the_limit_fails_either_way(coarse, fine):
    assert not confirmed({"vout": coarse}, {"vout": fine})


@pytest.mark.parametrize("coarse, fine", [(1.0, 1.0 + LIMIT_VOLTS * 0.9995), (1.0 + LIMIT_VOLTS * 0.9995, 1.0)])
def test_just_inside_the_limit_passes_either_way(coarse, fine):
    assert confirmed({"vout": coarse}, {"vout": fine})


@pytest.mark.parametrize("coarse, fine", [({}, {"vout": 1.0}), ({"vout": 1.0}, {}), ({"vout": float("nan")}, {"vout": 1.0}),
                                          ({"vout": "1.0"}, {"vout": 1.0})])
def test_missing_or_garbled_figure_fails(coarse, fine):
    with pytest.raises(CheckError):
        difference(coarse, fine)


def test_rerun_command_without_its_bench_fails(tmp_path):
    from gaulay.checks.timestep import main
    assert main([str(tmp_path / "absent.sp"), "--step", "0.9e-9"]) == 2
