import functools
import re

import pytest

from gaulay.blocks.xcp_stage import xcp_stage
from gaulay.checks.capacitance import (CheckError, drawn_plates, kit_capacitance, parse_capacitance,
                                       relative_error, within)
from gaulay.devices.mim import mim, model_capacitance
from gaulay.draw import write
from gaulay.tech import MIM

from conftest import case

TOLERANCE = 0.01
UNIT = MIM["cap_mim_m3_1"]


@functools.lru_cache(maxsize=None)
def kit(w, l):
    """The kit model's capacitance of one drawn plate; equal plates share one ngspice run."""
    return kit_capacitance(UNIT.model, w, l)


def test_drawn_unit_matches_kit_model(tmp_path):
    stem = str(tmp_path / "unit")
    drawn = mim("cap_mim_m3_1", "5p")
    write(drawn, stem)
    (w, l), = drawn_plates(stem + ".gds", drawn.name)
    assert within(kit(w, l), 5e-12, TOLERANCE)


def netlist_plates(text, top="xcp_stage"):
    """Width and length of every MIM unit that the top subcircuit instantiates."""
    units, lines = {}, {}
    for block in text.split(".subckt ")[1:]:
        name = block.split()[0]
        lines[name] = block.splitlines()[1:]
        units[name] = [(float(w), float(l)) for w, l in
                       re.findall(r"sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", block)]
    plates = []
    for line in lines[top]:
        if line.startswith("X"):
            plates += units.get(line.split()[-1], [])
    return plates


def test_stage_units_match_kit_model(stage):
    _, stem = stage
    plates = sorted(drawn_plates(stem + ".gds", "xcp_stage"))
    # the boost units ckb and cka, then the flying units ca and cb
    assert len(plates) == 4
    for (w, l), target in zip(plates, [0.5e-12, 0.5e-12, 5e-12, 5e-12]):
        assert within(kit(w, l), target, TOLERANCE)


def test_stage_plates_follow_cboost(tmp_path):
    stem = str(tmp_path / "xcp_stage")
    write(xcp_stage(cboost="1.5p"), stem)
    plates = sorted(drawn_plates(stem + ".gds", "xcp_stage"))
    with open(stem + ".spice") as stream:
        assert plates == sorted(netlist_plates(stream.read()))
    for (w, l), target in zip(plates, [1.5e-12, 1.5e-12, 5e-12, 5e-12]):
        assert within(kit(w, l), target, TOLERANCE)


def test_hand_formula_agrees_with_kit_model():
    # halving the perimeter term alone moves the figure by 0.4 %, the area term by 50 %
    w = l = 49.835
    simulated = kit(w, l)
    assert relative_error(model_capacitance(UNIT, w, l), simulated) < 0.002


@pytest.mark.parametrize("measured", [5e-12 * 1.0101, 5e-12 * 0.9899])
def test_just_past_tolerance_fails(measured):
    assert not within(measured, 5e-12, TOLERANCE)


@pytest.mark.parametrize("measured", [5e-12 * 1.0099, 5e-12 * 0.9901])
def test_just_inside_tolerance_passes(measured):
    assert within(measured, 5e-12, TOLERANCE)


def test_error_is_relative_to_target():
    assert relative_error(2.0, 1.0) == pytest.approx(1.0)
    assert relative_error(1.0, 2.0) == pytest.approx(0.5)


@pytest.mark.parametrize("measured, target", [(0.0, 5e-12), (-5e-12, 5e-12), (5e-12, 0.0), (None, 5e-12),
                                              (float("nan"), 5e-12), (5e-12, "5p")])
def test_bad_figures_fail(measured, target):
    with pytest.raises(CheckError):
        within(measured, target, TOLERANCE)


def test_ngspice_output_parsed():
    assert parse_capacitance(case("ngspice_capacitance.txt")) == pytest.approx(4.9972145e-12)


@pytest.mark.parametrize("name", ["ngspice_garbled.txt", "ngspice_twice.txt"])
def test_garbled_ngspice_output_fails(name):
    with pytest.raises(CheckError):
        parse_capacitance(case(name))


def test_missing_simulator_fails():
    with pytest.raises(CheckError):
        kit_capacitance(UNIT.model, 10, 10, ngspice="ngspice-nokit")


def test_missing_model_library_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(CheckError):
        kit_capacitance(UNIT.model, 10, 10)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError):
        drawn_plates(str(tmp_path / "none.gds"), "xcp_stage")


def test_cell_without_plate_fails(tmp_path):
    from gaulay.devices.mos import mos
    stem = str(tmp_path / "device")
    drawn = mos("nfet_03v3_nvt", 5, 0.5)
    write(drawn, stem)
    with pytest.raises(CheckError):
        drawn_plates(stem + ".gds", drawn.name)


def test_smallest_unit_holds_its_frame():
    from gaulay.devices.mim import mim, smallest_side
    drawn = mim("cap_mim_m3_1", "6.75f")
    assert drawn.extent.width >= smallest_side()
