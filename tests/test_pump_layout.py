import ast
import os

import gdstk
import pytest

from gaulay.blocks import xcp
from gaulay.blocks.pump import PORTS, schematic
from gaulay.draw import read
from gaulay.errors import InputError
from gaulay.model.design import boost_input

CASES = os.path.join(os.path.dirname(__file__), "cases", "xcp_bad_input.txt")
# the bounding box limit of the specification's area row
AREA_LIMIT = 60000.0


def bad_cases():
    cases = []
    with open(CASES) as stream:
        for line in stream:
            if line.startswith("#") or not line.strip():
                continue
            assignment, argument = line.rstrip("\n").split("\t")
            keyword, value = assignment.split("=", 1)
            cases.append(pytest.param({keyword: ast.literal_eval(value)}, argument, id=assignment))
    return cases


@pytest.fixture(scope="module")
def typed(tmp_path_factory):
    stem = str(tmp_path_factory.mktemp("pump") / "xcp5")
    xcp(stages=(3, 4, 5), cfly=5e-12).write(stem)
    return stem


@pytest.mark.parametrize("keywords, argument", bad_cases())
def test_bad_input_names_argument_and_writes_nothing(tmp_path, monkeypatch, keywords, argument):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(InputError) as error:
        xcp(**keywords).write("build/xcp5")
    assert error.value.argument == argument
    assert os.listdir(tmp_path) == []


def test_case_file_covers_each_kind_of_bad_input():
    ids = {case.id.split("=")[0] for case in bad_cases()}
    assert ids == {"stages", "cfly"}


def test_typed_call_writes_layout_schematic_and_pins(typed):
    for suffix in (".gds", ".spice", ".pins"):
        assert os.path.getsize(typed + suffix) > 0
    drawn = read(typed)
    assert drawn.name == "xcp5"
    assert drawn.circuit.ports == PORTS


def test_schematic_is_the_chosen_design(typed):
    with open(typed + ".spice") as stream:
        assert stream.read() == schematic(boost_input()).text()


def test_ports_nodes_plates_and_boost_nodes_are_labelled(typed):
    labels = {label.text for label in gdstk.read_gds(typed + ".gds").top_level()[0].labels}
    nodes = {f"v{index}" for index in range(1, 5)}
    plates = {f"{branch}{index}" for branch in "ab" for index in range(1, 6)}
    boosts = {f"g{branch}{index}" for branch in "ab" for index in range(1, 6)}
    assert labels == set(PORTS) | nodes | plates | boosts


def test_bounding_box_is_within_the_area_row(typed):
    drawn = read(typed)
    assert drawn.extent.width * drawn.extent.height <= AREA_LIMIT


def test_one_array_holds_every_flying_capacitor(typed):
    cell = gdstk.read_gds(typed + ".gds").top_level()[0]
    capm = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (89, 44)]
    # ten flying plates, a ring of (2 + 2) * (5 + 2) - 10 dummies and two boost plates a stage
    assert len(capm) == 10 + 18 + 10


def test_other_lists_give_their_taps_and_length():
    drawn = xcp(stages=(2, 3))
    assert drawn.name == "xcp3"
    assert drawn.circuit.ports == ["vin", "clk1", "clk2", "s2", "s3", "s2_b", "s3_b", "vout", "v3", "vss"]
    assert xcp(stages=(4,), cfly="2p").circuit.ports == ["vin", "clk1", "clk2", "s4", "s4_b", "vout", "v4", "vss"]
