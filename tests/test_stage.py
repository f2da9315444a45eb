import klayout.db as db
import pytest

from gaulay.blocks.xcp_stage import PORTS, xcp_stage
from gaulay.draw import write
from gaulay.tech import LAYERS, rule

from test_mim import netlist_plates
from test_pins import check, read_pins


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def bottom_plates(stem):
    """Each merged met3 shape that holds capm, with the sides of the capm on it, in um."""
    layout = db.Layout()
    layout.read(stem + ".gds")
    unit = layout.dbu
    capm = region(layout, "capm")
    plates = []
    for polygon in region(layout, "met3").each():
        held = capm.interacting(db.Region(polygon))
        if held.is_empty():
            continue
        sides = sorted(round(box.bbox().width() * unit, 3) for box in held.each())
        plates.append((polygon, sides))
    return plates, unit


def on(polygon, box, unit):
    point = db.Point(round((box[0] + box[2]) / 2 / unit), round((box[1] + box[3]) / 2 / unit))
    return polygon.inside(point)


def test_each_clock_has_one_bottom_plate(stage):
    # ca and ckb on clk1, cb and cka on clk2: the flying and the boost unit of a clock share one met3 plate
    _, stem = stage
    plates, unit = bottom_plates(stem)
    assert [sides for _, sides in plates] == [[15.65, 49.835], [15.65, 49.835]]
    pins = {name: corners for name, _, corners in read_pins(stem)}
    for clock in ("clk1", "clk2"):
        assert sum(on(polygon, pins[clock], unit) for polygon, _ in plates) == 1


# the corners of the sizes that the stage is signed off at, and both clamp sources
SIZES = [
    dict(wn=10, fingers_n=2, wp=20, fingers_p=4, cboost="0.5p", cfly="2p"),
    dict(wn=40, fingers_n=8, wp=60, fingers_p=12, cboost="2p", cfly="5p", clamp="vout"),
    dict(wn=40, fingers_n=2, wp=60, fingers_p=4, cboost="0.5p", cfly="2p", clamp="vout"),
    dict(wn=10, fingers_n=8, wp=24, fingers_p=12, cboost="0.5p", cfly="5p"),
    dict(cboost="2p", cfly="2p", wclamp=4, lclamp=1, clamp_body="well"),
    dict(wn=40, fingers_n=8, wp=60, fingers_p=12, wclamp=0.42, clamp="vout", clamp_body="well"),
    # under the range: one to three fingers leave from the far ends of their buses
    dict(wn=5, fingers_n=1, wp=8, fingers_p=1),
    dict(wp=21, fingers_p=3, clamp="vout"),
    # the smallest units that mim() draws, whose plates on one clock do not overlap, and
    # a boost plate small enough to hang above the pump node stacks
    dict(cfly="6.75f", cboost="6.75f"),
    dict(cboost="50f"),
]


@pytest.mark.parametrize("sizes", SIZES)
def test_stage_draws_every_size(tmp_path, sizes):
    stem = str(tmp_path / "xcp_stage")
    drawn = xcp_stage(**sizes)
    write(drawn, stem)
    check(stem, PORTS)
    plates, _ = bottom_plates(stem)
    assert len(plates) == 2
    drawn_sides = sorted(side for _, sides in plates for side in sides)
    assert drawn_sides == sorted(w for w, l in netlist_plates(drawn.spice))


def gates_by_well(stem):
    """The number of MOS gates inside each merged n-well, and the n-wells, read back by KLayout."""
    layout = db.Layout()
    layout.read(stem + ".gds")
    nwell = region(layout, "nwell")
    gates = region(layout, "poly") & region(layout, "diff")
    counts = sorted(gates.inside(db.Region(polygon)).count() for polygon in nwell.each())
    return counts, nwell, layout.dbu


@pytest.mark.parametrize("clamp_body, counts", [("well", [2 * 5 + 2]), ("source", [2, 2 * 5])])
def test_clamp_body_sets_the_wells(tmp_path, clamp_body, counts):
    # five transfer fingers on each side and one finger for each clamp
    stem = str(tmp_path / "xcp_stage")
    write(xcp_stage(clamp_body=clamp_body), stem)
    check(stem, PORTS)
    found, nwell, unit = gates_by_well(stem)
    assert found == counts
    assert nwell.space_check(round(rule("nwell.2a") / unit)).is_empty()
