import shutil

import pytest

from gaulay.devices.mos import mos
from gaulay.draw import read, write
from gaulay.errors import InputError
from gaulay.prims.ring import CLEARANCE, ring
from gaulay.tech import LAYERS


def polygons(drawn, layer):
    flat = drawn.cell.copy(drawn.name + "_flat", deep_copy=True)
    flat.flatten()
    number, datatype = LAYERS[layer]
    return [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    from gaulay.blocks.xcp_stage import xcp_stage
    stem = str(tmp_path_factory.mktemp("stage") / "xcp_stage")
    write(xcp_stage(), stem)
    return stem


def test_ptap_ring_joins_the_substrate_port(stage):
    inner = read(stage)
    drawn = ring("ptap", stage)
    assert drawn.circuit.ports == inner.circuit.ports
    assert [pin.name for pin in drawn.pins].count("vss") == 1
    assert "Xinner " + " ".join(inner.circuit.ports) + " xcp_stage" in drawn.spice


def test_ntap_ring_adds_a_guard_port_on_a_well_band(stage):
    drawn = ring("ntap", stage)
    assert drawn.circuit.ports[-1] == "guard"
    inner = read(stage).extent
    # the band leaves the inside to the cell's own wells
    for polygon in polygons(drawn, "nwell"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        covered = min(x1, inner.x1) - max(x0, inner.x0) > 0 and min(y1, inner.y1) - max(y0, inner.y0) > 0
        from_stage = x0 >= inner.x0 and x1 <= inner.x1 and y0 >= inner.y0 and y1 <= inner.y1
        assert from_stage or not covered


def test_second_ntap_ring_takes_a_new_name(stage, tmp_path):
    stem = str(tmp_path / "once")
    write(ring("ntap", stage, name="once"), stem)
    assert ring("ntap", stem).circuit.ports[-2:] == ["guard", "guard2"]


def test_ring_keeps_its_clearance(stage):
    inner = read(stage).extent
    drawn = ring("ptap", stage)
    taps = polygons(drawn, "tap")
    outside = [polygon for polygon in taps if polygon.bounding_box()[1][0] <= inner.x0]
    assert outside
    nearest = max(polygon.bounding_box()[1][0] for polygon in outside)
    assert nearest == pytest.approx(inner.x0 - CLEARANCE["ptap"], abs=1e-6)


def test_ring_around_a_drawn_cell():
    drawn = ring("ptap", mos("nfet_01v8", 2, 0.15, 2))
    assert drawn.circuit.ports == ["d", "g", "s", "b", "vss"]


@pytest.mark.parametrize("kind, around, argument", [
    ("xtap", None, "kind"),
    ("ptap", "missing", "around"),
])
def test_bad_ring_names_argument(stage, tmp_path, kind, around, argument):
    target = stage if around is None else str(tmp_path / around)
    with pytest.raises(InputError) as error:
        ring(kind, target)
    assert error.value.argument == argument


@pytest.mark.parametrize("damage", ["pins", "spice"])
def test_garbled_cell_files_are_refused(stage, tmp_path, damage):
    stem = str(tmp_path / "copy")
    for suffix in (".gds", ".spice", ".pins"):
        shutil.copy(stage + suffix, stem + suffix)
    with open(f"{stem}.{damage}", "a") as stream:
        stream.write("garbage here\n")
    with pytest.raises(InputError) as error:
        ring("ptap", stem)
    assert error.value.argument == "around"


def test_ring_named_as_its_cell_is_refused(stage):
    with pytest.raises(InputError) as error:
        ring("ptap", stage, name="xcp_stage")
    assert error.value.argument == "output"
