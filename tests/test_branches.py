import os
import subprocess
import sys

import pytest

from gaulay.checks import CheckError
from gaulay.checks.branches import COUPLING_FLOOR, TOLERANCE, main, measure, measure_file, parse, resistance

from conftest import CASES

sys.path.insert(0, CASES)
from branches_cases import BRANCH, netlist  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE = os.path.join(CASES, "branches_stage.spice")


def test_case_is_that_of_its_generator():
    with open(STAGE) as stream:
        assert stream.read() == netlist()


def stage(a=None, b=None):
    return measure(parse(netlist(a, b)))[0]


def misses(a=None, b=None):
    return stage(a, b).misses()


def test_bridge_against_the_hand_calculation():
    # the delta s, x, y of 1, 2 and 5 ohm is a star of 0.25, 0.625 and 1.25 ohm, which
    # leaves 0.25 + (0.625 + 3) || (1.25 + 4)
    resistors = [("s", "x", 1.0), ("s", "y", 2.0), ("x", "t", 3.0), ("y", "t", 4.0), ("x", "y", 5.0)]
    assert resistance(resistors, ["s"], ["t"]) == pytest.approx(0.25 + 3.625 * 5.25 / 8.875, rel=1e-12)
    assert resistance(resistors, ["t"], ["s"]) == pytest.approx(0.25 + 3.625 * 5.25 / 8.875, rel=1e-12)


def test_pieces_of_one_end_are_joined():
    resistors = [("s1", "m", 2.0), ("s2", "m", 2.0), ("m", "t", 1.0)]
    assert resistance(resistors, ["s1", "s2"], ["t"]) == pytest.approx(2.0)


def test_case_figures_against_the_hand_calculation():
    a, b = stage().a, stage().b
    for side in (a, b):
        assert side.charge == pytest.approx(2 + 4 / 2)
        assert side.charge_fingers == pytest.approx((6.0, 6.0))
        assert side.transfer == pytest.approx(2 + 6 / 2)
        assert side.transfer_fingers == pytest.approx((8.0, 8.0))
        assert side.own_clock == pytest.approx(10e-15)
        assert side.other_clock == pytest.approx(2e-15)
        assert side.boost == pytest.approx(30e-15)
        assert side.clock_feed == pytest.approx(1.5)
        assert side.boost_feed == pytest.approx(0.5)
    assert stage().misses() == []


@pytest.mark.parametrize("side", ["a", "b"])
@pytest.mark.parametrize("figure, label", [("trunk", "feed to the charge switch"),
                                           ("boost", "boost-node capacitance")])
def test_a_difference_just_past_the_tolerance_is_a_miss_in_either_branch(side, figure, label):
    base = BRANCH[figure]
    # the trunk adds to the charge feed of 4 ohm, so 5 % of the larger is reached at 4.2105
    past = {"trunk": 2 + 4 / (1 - TOLERANCE) - 4 + 0.01, "boost": base / (1 - TOLERANCE) * 1.001}[figure]
    inside = {"trunk": 2 + 4 / (1 - TOLERANCE) - 4 - 0.01, "boost": base / (1 - TOLERANCE) * 0.999}[figure]
    assert any(label in miss for miss in misses(**{side: {figure: past}}))
    assert not any(label in miss for miss in misses(**{side: {figure: inside}}))


@pytest.mark.parametrize("side", ["a", "b"])
def test_transfer_feed_just_past_the_tolerance(side):
    # two fingers of 6 ohm behind 2 ohm make 5 ohm; 5 / 0.95 is 5.263
    past = 2 * (5 / (1 - TOLERANCE) - 2) + 0.05
    inside = 2 * (5 / (1 - TOLERANCE) - 2) - 0.05
    assert any("transfer switch of a and b" in miss for miss in misses(**{side: {"transfer": (past, past)}}))
    assert not any("transfer switch of a and b" in miss for miss in misses(**{side: {"transfer": (inside, inside)}}))


@pytest.mark.parametrize("side", ["a", "b"])
@pytest.mark.parametrize("figure", ["own", "other"])
def test_a_small_coupling_may_differ_by_one_femtofarad(side, figure):
    base = BRANCH[figure]
    assert any("coupling" in miss for miss in misses(**{side: {figure: base + 1.01e-15}}))
    assert not any("coupling" in miss for miss in misses(**{side: {figure: base + 0.99e-15}}))


@pytest.mark.parametrize("side", ["a", "b"])
def test_a_large_coupling_may_differ_by_the_tolerance(side):
    base = 40e-15
    other = "b" if side == "a" else "a"
    assert base > COUPLING_FLOOR
    past = base / (1 - TOLERANCE) * 1.001
    inside = base / (1 - TOLERANCE) * 0.999
    assert any("own clock" in miss for miss in misses(**{side: {"own": past}, other: {"own": base}}))
    assert not any("own clock" in miss for miss in misses(**{side: {"own": inside}, other: {"own": base}}))


@pytest.mark.parametrize("finger", [0, 1])
def test_one_finger_fed_through_more_is_a_miss(finger):
    # both branches alike, so only the spread of the fingers can miss
    fingers = [4.0, 4.0]
    fingers[finger] = (2 + 4) / (1 - TOLERANCE) - 2 + 0.01
    found = misses(a={"charge": tuple(fingers)}, b={"charge": tuple(fingers)})
    assert sum("fingers of the charge switch" in miss for miss in found) == 2
    fingers[finger] = (2 + 4) / (1 - TOLERANCE) - 2 - 0.01
    found = misses(a={"charge": tuple(fingers)}, b={"charge": tuple(fingers)})
    assert not any("fingers" in miss for miss in found)


def test_command_prints_the_table_and_passes(tmp_path):
    run = subprocess.run([sys.executable, "-m", "gaulay.checks.branches", STAGE], capture_output=True, text=True,
                         cwd=ROOT, timeout=60)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[2].startswith("| 1 | a | 4.00 | 6.00 to 6.00 | 5.00 | 8.00 to 8.00 |")
    assert lines[-1] == "branches_check = pass"


def test_command_fails_on_a_miss(tmp_path, capsys):
    path = tmp_path / "uneven.spice"
    path.write_text(netlist(b={"trunk": 3.0}))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1] == "branches_check = fail"
    assert "stage 1: feed to the charge switch of a and b differ by" in captured.err


GARBLED = [
    ("a resistor of no value", lambda text: text.replace("Rtrunka a1__plate a1__middle 2.0", "Rtrunka a1__plate a1__middle")),
    ("a value that is not a number", lambda text: text.replace("a1__middle 2.0", "a1__middle two")),
    ("a negative resistor", lambda text: text.replace("a1__middle 2.0", "a1__middle -2.0")),
    ("an element it does not read", lambda text: text.replace("Rtrunka", "Ltrunka")),
    ("no subcircuit", lambda text: text.replace(".subckt pump", "* .subckt pump")),
    ("no flying capacitor on b", lambda text: "\n".join(line for line in text.splitlines() if "Xplateb" not in line)),
    ("no path from the plate", lambda text: text.replace("Rtrunkb b1__plate", "Rtrunkb b1__apart")),
    ("no clock port piece", lambda text: text.replace("Rclocka clk1 ", "Rclocka clk1__port ")),
]


@pytest.mark.parametrize("label, damage", GARBLED, ids=[label for label, _ in GARBLED])
def test_garbled_netlist_reaches_no_figure(label, damage, tmp_path, capsys):
    path = tmp_path / "garbled.spice"
    path.write_text(damage(netlist()))
    with pytest.raises(CheckError):
        measure_file(str(path))
    assert main([str(path)]) == 2
    assert capsys.readouterr().err.startswith("branches: ")


def test_missing_netlist_reaches_no_figure(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice")]) == 2
    assert "no netlist at" in capsys.readouterr().err


def test_empty_netlist_reaches_no_figure(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(CheckError):
        measure_file(str(path))
