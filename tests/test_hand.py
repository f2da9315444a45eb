import json
import os
import shutil
import subprocess
import sys
from dataclasses import asdict, replace

import pytest

from gaulay import spice
from gaulay.model import hand, study
from gaulay.model.design import DESIGNS

from conftest import case

IDEAL = spice.Corner("ideal", "tt", 0.2, 27)
IDEAL_PUMP = hand.Pump(stages=5, cfly=5e-12, parasitic=0.5e-12, source_resistance=0.0)
TOLERANCE = 0.10
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SINGLE_BRANCH_GAIN = os.path.join(ROOT, "tests", "faults", "single_branch_gain.patch")


def relative(model, simulated):
    return abs(model - simulated) / abs(simulated)


@pytest.fixture(scope="module")
def ideal_runs():
    body = case("ideal_pump.sp")
    return {load: spice.run(body, "", IDEAL, {"load": load}, models=False, timeout=300)
            for load in (20e-6, 100e-6)}


@pytest.fixture(scope="module")
def transistor_run():
    design = DESIGNS["boost_input"]()
    return study.load_point(design, spice.corner("tt"), 5e-6)


def resistance(levels):
    """Output resistance from the output voltage at two loads, given as {load: vout}."""
    (low, first), (high, second) = sorted(levels.items())
    return (first - second) / (high - low)


def simulated_resistance(runs):
    return resistance({load: figures["vout"] for load, figures in runs.items()})


def model_resistance(pump, loads):
    return resistance({load: hand.output(pump, load) for load in loads})


def test_resistance_takes_the_loads_in_either_order():
    assert resistance({20e-6: 1.0, 100e-6: 0.6}) == pytest.approx(5000.0)
    assert resistance({100e-6: 0.6, 20e-6: 1.0}) == pytest.approx(5000.0)


def test_output_resistance_by_hand():
    # 5 / (2 x 100 MHz x 5 pF)
    pump = hand.Pump(stages=5, cfly=5e-12, source_resistance=0.0)
    assert model_resistance(pump, (1e-6, 2e-6)) == pytest.approx(5000.0)


def test_lossless_stages_add_alpha_swing():
    pump = hand.Pump(stages=3, cfly=4e-12, parasitic=1e-12, source_resistance=100.0)
    voltages = hand.stage_voltages(pump, 1e-6)
    assert voltages[0] == pytest.approx(0.2 - 1e-4)
    step = 0.8 * 0.4 - 1e-6 / (2 * 100e6 * 5e-12)
    assert voltages[-1] - voltages[0] == pytest.approx(3 * step)


def test_output_resistance_matches_ideal_switches(ideal_runs):
    model = model_resistance(IDEAL_PUMP, ideal_runs)
    assert relative(model, simulated_resistance(ideal_runs)) < TOLERANCE


@pytest.mark.parametrize("stages", [4, 6])
def test_output_resistance_catches_wrong_stage_count(ideal_runs, stages):
    model = model_resistance(replace(IDEAL_PUMP, stages=stages), ideal_runs)
    assert relative(model, simulated_resistance(ideal_runs)) > TOLERANCE


def planted_copy(folder):
    """A copy of the package with the single-branch gain applied, beside the tree's benches and corners."""
    shutil.copytree(os.path.join(ROOT, "gaulay"), folder / "gaulay", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("benches", "signoff"):
        os.symlink(os.path.join(ROOT, name), folder / name)
    return subprocess.run(["git", "apply", SINGLE_BRANCH_GAIN], cwd=folder, capture_output=True, text=True)


def run_copy(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    return subprocess.run([sys.executable, *arguments], cwd=folder, env=environment, capture_output=True, text=True)


# levels of the copy's output() at the loads of the ideal runs, and the file it was imported from
COPY_LEVELS = """
import json, sys
from gaulay.model import hand
pump = hand.Pump(**json.loads(sys.argv[1]))
loads = json.loads(sys.argv[2])
print(json.dumps({"module": hand.__file__, "levels": [hand.output(pump, load) for load in loads]}))
"""


@pytest.fixture(scope="module")
def single_branch_gain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("single_branch_gain")
    applied = planted_copy(folder)
    assert applied.returncode == 0, applied.stderr
    return folder


def test_single_branch_gain_applies_cleanly(tmp_path):
    applied = planted_copy(tmp_path)
    assert applied.returncode == 0, applied.stderr
    assert applied.stderr == ""
    # The change is read back, because inside another git work tree git apply skips paths
    # outside its folder without an error.
    with open(os.path.join(ROOT, "gaulay", "model", "hand.py")) as stream:
        tree = stream.read().splitlines()
    with open(tmp_path / "gaulay" / "model" / "hand.py") as stream:
        copy = stream.read().splitlines()
    changed = [(old, new) for old, new in zip(tree, copy) if old != new]
    assert len(changed) == 1 and "2 * pump.frequency" in changed[0][0] and "2 *" not in changed[0][1]


def test_output_resistance_catches_single_branch_gain(ideal_runs, single_branch_gain):
    loads = sorted(ideal_runs)
    result = run_copy(single_branch_gain, "-c", COPY_LEVELS, json.dumps(asdict(IDEAL_PUMP)), json.dumps(loads))
    assert result.returncode == 0, result.stderr
    printed = json.loads(result.stdout)
    assert printed["module"].startswith(str(single_branch_gain))
    model = resistance(dict(zip(loads, printed["levels"])))
    assert relative(model, simulated_resistance(ideal_runs)) > TOLERANCE


def test_refit_with_single_branch_gain_is_refused(single_branch_gain, tmp_path):
    # two load runs at tt on two workers
    target = tmp_path / "fit.json"
    result = run_copy(single_branch_gain, "-m", "gaulay.model.study", "fit", "-o", str(target))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "a switch resistance must be above zero" in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("load", [20e-6, 100e-6])
def test_clock_power_matches_ideal_switches(ideal_runs, load):
    assert relative(hand.clock_power(IDEAL_PUMP, load), ideal_runs[load]["pclk"]) < TOLERANCE


@pytest.mark.parametrize("stages", [4, 6])
@pytest.mark.parametrize("load", [20e-6, 100e-6])
def test_clock_power_catches_wrong_stage_count(ideal_runs, load, stages):
    pump = hand.Pump(stages, IDEAL_PUMP.cfly, IDEAL_PUMP.parasitic, source_resistance=0.0)
    assert relative(hand.clock_power(pump, load), ideal_runs[load]["pclk"]) > TOLERANCE


def transistor_model(stages):
    loss, stage_power = study.read_fit()
    pump = hand.Pump(stages=stages, cfly=5e-12)
    return pump, loss, stage_power


@pytest.mark.parametrize("stages, matches", [(5, True), (4, False), (6, False)])
def test_fitted_model_places_vout_within_20_mv(transistor_run, stages, matches):
    # 5 uA lies between the fit's 1 and 10 uA; one stage more or less moves vout by about 0.3 V
    pump, loss, _ = transistor_model(stages)
    error = abs(hand.output(pump, 5e-6, loss) - transistor_run["vout"])
    assert (error < 0.020) == matches


@pytest.mark.parametrize("stages, matches", [(5, True), (4, False), (6, False)])
def test_fitted_clock_power_within_tolerance(transistor_run, stages, matches):
    pump, _, stage_power = transistor_model(stages)
    model = hand.clock_power(pump, 5e-6, pump.stages * stage_power(5e-6))
    assert (relative(model, transistor_run["pclk_uw"] * 1e-6) < TOLERANCE) == matches


def test_branch_bench_reads_the_load_at_the_load_run_levels(transistor_run):
    # Held at the period-averaged node levels of a free-running pump, the stages must deliver that
    # pump's 5 uA; reading one branch or a half period alone would give half or twice that. A
    # stage's current moves about 1 uA for each millivolt of its levels, and a held node has none
    # of the running node's ripple, so single stages scatter by a few uA and their mean is compared.
    design = DESIGNS["boost_input"]()
    levels = [transistor_run[f"v{index}"] for index in range(len(design.stages) + 1)]
    late, _ = study.stage_currents(design, spice.corner("tt"), levels)
    assert sum(late) / len(late) == pytest.approx(5e-6, rel=0.15)


def test_fit_recovers_known_loss():
    truth = hand.SwitchLoss(500.0, 1000.0, 0.1, -0.02)
    points = [(current, vsb, truth(current, vsb)) for current in (1e-6, 10e-6) for vsb in (0.2, 0.6, 1.0)]
    found = hand.fit_loss(points)
    for name in ("resistance", "resistance_slope", "offset", "offset_slope"):
        assert getattr(found, name) == pytest.approx(getattr(truth, name), rel=1e-6, abs=1e-9)


SPAN = (0.2, 0.6, 1.0)


def switch_loss(low_end, high_end):
    """A SwitchLoss whose resistance is low_end at the least vsb of SPAN and high_end at the greatest."""
    slope = (high_end - low_end) / (SPAN[-1] - SPAN[0])
    return hand.SwitchLoss(low_end - slope * SPAN[0], slope, 0.1, -0.02)


def points_of(truth):
    return [(current, vsb, truth(current, vsb)) for current in (1e-6, 10e-6) for vsb in SPAN]


@pytest.mark.parametrize("low_end, high_end, where", [
    (-0.01, 800.0, "0.200"),
    (800.0, -0.01, "1.000"),
])
def test_fit_refuses_resistance_just_under_zero_at_an_end(low_end, high_end, where):
    message = rf"which is -0.01 ohm at vsb {where} V within the points' span of 0.200 to 1.000 V"
    with pytest.raises(ValueError, match=message):
        hand.fit_loss(points_of(switch_loss(low_end, high_end)))


@pytest.mark.parametrize("low_end, high_end", [(0.01, 800.0), (800.0, 0.01)])
def test_fit_takes_resistance_just_over_zero_at_an_end(low_end, high_end):
    found = hand.fit_loss(points_of(switch_loss(low_end, high_end)))
    assert min(found.resistance_at(SPAN[0]), found.resistance_at(SPAN[-1])) == pytest.approx(0.01, abs=1e-4)


@pytest.mark.parametrize("low_end, high_end, where", [(-200.0, 600.0, "0.200"), (600.0, -200.0, "1.000")])
def test_fit_refuses_resistance_that_changes_sign_over_the_span(low_end, high_end, where):
    with pytest.raises(ValueError, match=rf"which is -200 ohm at vsb {where} V"):
        hand.fit_loss(points_of(switch_loss(low_end, high_end)))


def test_refusal_names_the_fitted_resistance():
    with pytest.raises(ValueError, match=r"a switch resistance of -400 ohm plus 1000 ohm/V times vsb"):
        hand.fit_loss(points_of(hand.SwitchLoss(-400.0, 1000.0, 0.1, -0.02)))


@pytest.mark.parametrize("index", [0, 1, 2])
def test_fit_with_a_point_not_a_number_fails(index):
    points = points_of(switch_loss(400.0, 1200.0))
    point = list(points[2])
    point[index] = float("nan")
    points[2] = tuple(point)
    with pytest.raises(ValueError, match="not a finite number"):
        hand.fit_loss(points)


@pytest.fixture
def fake_load_runs(monkeypatch):
    """Replaces the load runs of the fit by node voltages that a given SwitchLoss would give."""
    def use(truth):
        def load_point(design, corner, load, stages=5):
            voltages = hand.stage_voltages(study.pump_of(design, corner, stages), load, truth)
            return {**{f"v{index}": value for index, value in enumerate(voltages)}, "pclk_uw": 20.0}
        monkeypatch.setattr(study, "load_point", load_point)
    return use


def test_fit_command_refuses_negative_resistance_and_writes_nothing(fake_load_runs, tmp_path, capsys):
    fake_load_runs(hand.SwitchLoss(-600.0, 1400.0, 0.1, -0.02))
    target = tmp_path / "fit.json"
    assert study.main(["fit", "-o", str(target)]) == 1
    assert "fit of boost_input at tt: the switch-loss fit gives" in capsys.readouterr().err
    assert not target.exists()


def test_fit_command_writes_a_positive_resistance(fake_load_runs, tmp_path):
    truth = hand.SwitchLoss(400.0, 1400.0, 0.1, -0.02)
    fake_load_runs(truth)
    target = tmp_path / "fit.json"
    assert study.main(["fit", "-o", str(target)]) == 0
    loss, _ = study.read_fit(str(target))
    assert loss.resistance == pytest.approx(truth.resistance, rel=1e-6)
    assert loss.resistance_slope == pytest.approx(truth.resistance_slope, rel=1e-6)


@pytest.mark.parametrize("points", [
    [(1e-6, 0.2, 0.1)] * 3,
    [(1e-6, 0.2, 0.1), (1e-6, 0.2, 0.11), (10e-6, 0.2, 0.2), (10e-6, 0.2, 0.21)],
])
def test_fit_without_enough_points_fails(points):
    with pytest.raises(ValueError):
        hand.fit_loss(points)


def test_garbled_fit_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps({"loss": {"resistance": 1.0}}))
    with pytest.raises(KeyError):
        study.read_fit(str(path))
