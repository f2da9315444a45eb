import ast
import os
import re
import subprocess
import sys
import tomllib

import gdstk
import pytest

from gaulay.blocks import xcp
from gaulay.blocks.pump import CFLY_LEAST, PORTS, channel, narrowest, plate_drop, row_pitch, schematic
from gaulay.devices.mim import unit
from gaulay.draw import read
from gaulay.errors import InputError
from gaulay.model.design import boost_input
from gaulay.prims.capmim import UNIT_SPACE
from gaulay.tech import rule

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "xcp_bad_input.txt")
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


def side_of(cfly):
    return unit("cap_mim_m3_1", cfly, "cfly")[2]


def test_ends_of_the_range_are_drawn():
    for cfly in (CFLY_LEAST, 20e-12):
        assert xcp(cfly=cfly).circuit.ports == PORTS


@pytest.mark.parametrize("length, width", [(49.835, 2.5), (50.0, 2.5), (50.001, 2.6), (70.545, 3.6), (15.0, 1.0)])
def test_dummies_are_the_narrowest_that_capm6_allows(length, width):
    assert narrowest(length) == width
    assert length <= rule("capm.6") * width


# the gb run's top edge at 46 um above a row's base, m5.2, and the next row's pgate
# stacks reaching 1.8 um under its own base
LEAST_PITCH = 46.0 + 1.6 + 1.8


def test_rows_keep_the_unit_pitch_where_the_channel_fits():
    rise = channel(24.23)
    assert row_pitch(side_of(5e-12), rise) == 51.315
    assert row_pitch(side_of(4.625e-12), rise) == 49.405
    assert 49.405 >= LEAST_PITCH > side_of(4.62e-12) + UNIT_SPACE


def test_rows_under_the_channels_pitch_spread_with_a_filler():
    rise = channel(24.23)
    side = side_of(4.62e-12)
    pitch = row_pitch(side, rise)
    assert pitch > LEAST_PITCH
    assert pitch - side - 2 * UNIT_SPACE == pytest.approx(narrowest(side))
    assert row_pitch(side_of(1e-12), rise) == pytest.approx(LEAST_PITCH)


@pytest.mark.parametrize("cfly", [1e-12, 2.5e-12, 4e-12, 5e-12, 10e-12, 20e-12])
def test_runs_of_a_and_b_land_inside_their_plates(cfly):
    rise = channel(24.23)
    side = side_of(cfly)
    drop = plate_drop(side, rise)
    # both runs are 2 um wide and land 1 um inside their plates
    assert rise["b"] + 1.0 + 1.0 <= drop + side + 1e-9
    assert rise["a"] - 1.0 - 1.0 >= drop - 1e-9
    assert drop == 0 or rise["b"] + 1.0 + 1.0 == pytest.approx(drop + side)


def test_a_plate_too_small_for_both_landings_is_refused():
    with pytest.raises(ValueError):
        plate_drop(10.0, channel(24.23))


def test_larger_flying_capacitors_widen_the_rows():
    small, large = xcp(cfly=1e-12).extent, xcp(cfly=10e-12).extent
    assert small.height < large.height and small.width < large.width


def test_sizing_does_not_import_the_study():
    code = "import sys, gaulay.blocks.pump; print('gaulay.model.study' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT, check=True)
    assert result.stdout.strip() == "False"


def drawn_pumps():
    with open(os.path.join(ROOT, "Makefile")) as stream:
        text = stream.read()
    calls = re.findall(r"xcp\(stages=(\([^)]*\)), cfly=([0-9.e-]+), name='(\w+)'\)\.write\('build/prims/(\w+)'\)", text)
    listed = re.search(r"^PUMP_SIZES := ((?:.*\\\n)*.*)$", text, re.MULTILINE).group(1).replace("\\\n", " ").split()
    assert calls
    assert sorted(name for _, _, name, _ in calls) == sorted(listed)
    return {name: (ast.literal_eval(stages), float(cfly), stem) for stages, cfly, name, stem in calls}


def test_fixed_list_holds_the_pumps_that_the_range_and_the_review_name():
    pumps = drawn_pumps()
    drawn = {(stages, cfly) for stages, cfly, _ in pumps.values()}
    assert {((3, 4, 5), 1e-12), ((3, 4, 5), 2.5e-12), ((3, 4, 5), 10e-12), ((2, 3), 5e-12), ((4, 5), 5e-12),
            ((3, 4, 5), CFLY_LEAST), ((3, 4, 5), 20e-12)} <= drawn
    with open(os.path.join(ROOT, "signoff", "prims.toml"), "rb") as stream:
        cells = {cell["name"]: cell for cell in tomllib.load(stream)["cell"]}
    for name, (_, _, stem) in pumps.items():
        assert stem == name
        assert cells[name]["layout"] == f"build/prims/{name}.gds"
        assert cells[name]["schematic"] == f"build/prims/{name}.spice"
        assert cells[name]["parasitics"] == "rc"


def test_spread_array_has_the_size_of_a_hand_calculation():
    # five rows of 1 pF units at the channel's 49.4 um pitch, two columns, a ring of
    # 1.3 um dummies one unit space out and the met3 enclosure of capm.3 around it
    side, pitch, dummy, space, enclosure = 22.195, 49.4, 1.3, 1.48, 0.14
    height = 4 * pitch + side + 2 * (space + dummy) + 2 * enclosure
    width = 2 * side + space + 2 * (space + dummy) + 2 * enclosure
    array = xcp(cfly=1e-12).parts["array"]
    assert (array.height, array.width) == (pytest.approx(height), pytest.approx(width))
    assert array.height * array.width == pytest.approx(11668, abs=1)
