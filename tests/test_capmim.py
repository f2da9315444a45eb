import re

import pytest

from gaulay.devices.mim import model_capacitance
from gaulay.draw import Box, flat_cell
from gaulay.errors import InputError
from gaulay.prims.capmim import UNIT_SPACE, capmim, capmim_circuit
from gaulay.tech import LAYERS, MIM

UNIT = MIM["cap_mim_m3_1"]


def shapes(drawn, layer):
    cell = flat_cell(drawn)
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYERS[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(Box(round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return boxes


def inside(inner, outer):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def overlaps(one, other):
    return one.x0 < other.x1 and other.x0 < one.x1 and one.y0 < other.y1 and other.y0 < one.y1


def tops(count):
    return [f"top{index + 1}" for index in range(count)]


@pytest.mark.parametrize("arguments, expected", [
    (dict(c="5p"), tops(1) + ["bottom", "dummy"]),
    (dict(c="1p", rows=2, columns=2, dummies=0), tops(4) + ["bottom"]),
    (dict(c="5p", rows=2, columns=5, dummy_width=2.5, bottom="rows"), tops(10) + ["bottom1", "bottom2", "dummy"]),
    (dict(c="0.3p", rows=3, columns=1, dummy_width=1, bottom="rows"), tops(3) + ["bottom1", "bottom2", "bottom3", "dummy"]),
])
def test_ports(arguments, expected):
    drawn = capmim(**arguments)
    assert [pin.name for pin in drawn.pins] == expected
    assert drawn.circuit.ports == expected


@pytest.mark.parametrize("arguments, count", [
    (dict(c="5p"), 9),
    (dict(c="1p", rows=2, columns=2, dummies=0), 4),
    (dict(c="2p", rows=1, columns=3, dummies=2), 35),
    (dict(c="5p", rows=2, columns=5, dummy_width=2.5, bottom="rows"), 28),
])
def test_capm_count(arguments, count):
    assert len(shapes(capmim(**arguments), "capm")) == count


def test_dummy_sizes():
    plates = shapes(capmim(c="1p", rows=2, columns=3, dummy_width=1.5), "capm")
    sizes = sorted((plate.width, plate.height) for plate in plates)
    side = 22.195
    assert sizes.count((side, side)) == 6
    assert sizes.count((1.5, 1.5)) == 4
    assert sizes.count((1.5, side)) + sizes.count((side, 1.5)) == 10


def test_top_pins_lie_on_their_own_units():
    drawn = capmim(c="1p", rows=2, columns=3, dummy_width=2)
    plates = sorted(shapes(drawn, "capm"), key=lambda plate: (plate.y0, plate.x0))
    actives = [plate for plate in plates if plate.width == plate.height == 22.195]
    assert len(actives) == 6
    pins = {pin.name: pin for pin in drawn.pins}
    for index, plate in enumerate(actives):
        assert inside(pins[f"top{index + 1}"].box, plate)


def test_neighbours_keep_unit_space():
    plates = shapes(capmim(c="0.5p", rows=2, columns=2, dummies=2, dummy_width=1), "capm")
    gaps = []
    for one in plates:
        for other in plates:
            if one.y0 < other.y1 and other.y0 < one.y1 and other.x0 >= one.x1:
                gaps.append(round(other.x0 - one.x1, 3))
            if one.x0 < other.x1 and other.x0 < one.x1 and other.y0 >= one.y1:
                gaps.append(round(other.y0 - one.y1, 3))
    assert min(gaps) == UNIT_SPACE
    assert UNIT_SPACE <= 2.0


def test_every_dummy_is_tied():
    drawn = capmim(c="0.5p", rows=2, columns=3, dummies=2, dummy_width=1.2)
    plates = shapes(drawn, "capm")
    dummies = [plate for plate in plates if plate.width != plate.height or plate.width == 1.2]
    cuts = shapes(drawn, "via3")
    outside = [cut for cut in cuts if not any(inside(cut, plate) for plate in plates)]
    metal = shapes(drawn, "met4")
    assert len(dummies) == len(plates) - 6
    for dummy in dummies:
        ties = [box for box in metal if overlaps(box, dummy)
                and any(inside(cut, box) and inside(cut, dummy) for cut in cuts)
                and any(inside(cut, box) for cut in outside)]
        assert ties, dummy


def test_pitch_spreads_columns_with_fillers_between():
    drawn = capmim(c="1p", rows=2, columns=3, dummy_width=1.2, bottom="rows", pitch=30)
    plates = shapes(drawn, "capm")
    side = 22.195
    actives = sorted((plate for plate in plates if plate.width == plate.height == side), key=lambda plate: (plate.y0, plate.x0))
    fillers = [plate for plate in plates if plate.width == 4.845 and plate.height == side]
    assert len(plates) == 6 + 4 + 18
    assert len(actives) == 6 and len(fillers) == 4
    assert [round(actives[index + 1].x0 - actives[index].x0, 3) for index in (0, 1, 3, 4)] == [30.0] * 4
    for unit in actives:
        beside = [other for other in plates if other is not unit and overlaps(other, unit.grow(UNIT_SPACE + 0.01))]
        for gap in (unit.x0 - max((other.x1 for other in beside if other.x1 <= unit.x0), default=-1e9),
                    min((other.x0 for other in beside if other.x0 >= unit.x1), default=1e9) - unit.x1,
                    unit.y0 - max((other.y1 for other in beside if other.y1 <= unit.y0), default=-1e9),
                    min((other.y0 for other in beside if other.y0 >= unit.y1), default=1e9) - unit.y1):
            assert round(gap, 3) == UNIT_SPACE


def test_fillers_are_tied_to_their_rows_bottom_plate():
    drawn = capmim(c="1p", rows=2, columns=3, dummy_width=1.2, bottom="rows", pitch=30)
    fillers = [plate for plate in shapes(drawn, "capm") if plate.width == 4.845 and plate.height == 22.195]
    assert len(fillers) == 4
    cuts = shapes(drawn, "via3")
    plates = shapes(drawn, "capm")
    outside = [cut for cut in cuts if not any(inside(cut, plate) for plate in plates)]
    pins = {pin.name: pin.box for pin in drawn.pins}
    rows = [max((box for box in shapes(drawn, "met3") if inside(pins[name], box)), key=lambda box: box.width)
            for name in ("bottom1", "bottom2")]
    for filler in fillers:
        row = next(box for box in rows if inside(filler, box))
        ties = [box for box in shapes(drawn, "met4") if overlaps(box, filler)
                and any(inside(cut, box) and inside(cut, filler) for cut in cuts)
                and any(inside(cut, box) and inside(cut, row) for cut in outside)]
        assert ties, filler


def test_pitch_of_a_unit_and_its_space_draws_as_without():
    close = capmim(c="1p", rows=2, columns=3, dummy_width=1.2, pitch=23.675)
    default = capmim(c="1p", rows=2, columns=3, dummy_width=1.2)
    assert close.name == default.name
    assert close.spice == default.spice
    assert sorted(shapes(close, "capm"), key=str) == sorted(shapes(default, "capm"), key=str)


def test_spread_names_its_pitch():
    assert capmim(c="1p", columns=2, pitch=30).name == "capmim_cap_mim_m3_1_1000f_1x2_d1_w22p195_shared_p30"


def netlist_capacitance(text):
    total = 0.0
    for w, l in re.findall(r"sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", text):
        total += model_capacitance(UNIT, float(w), float(l))
    return total


@pytest.mark.parametrize("c, rows, columns, dummies, value", [
    ("5p", 1, 1, 1, 5e-12),
    ("1p", 2, 2, 0, 1e-12),
    ("0.25p", 3, 3, 1, 0.25e-12),
    (5e-12, 2, 5, 1, 5e-12),
])
def test_total_active_capacitance(c, rows, columns, dummies, value):
    circuit = capmim_circuit(c=c, rows=rows, columns=columns, dummies=dummies)
    assert netlist_capacitance(circuit.text()) == pytest.approx(rows * columns * value, rel=0.002)


def test_drawing_and_netlist_agree():
    drawn = capmim(c="5p", rows=2, columns=5, dummy_width=2.5, bottom="rows")
    assert drawn.spice == capmim_circuit(c="5p", rows=2, columns=5, dummy_width=2.5, bottom="rows",
                                         name=drawn.name).text()


def test_names():
    assert capmim(c="5p").name == "capmim_cap_mim_m3_1_5000f_1x1_d1_w49p835_shared"
    assert capmim(c="5p", name="capmim").name == "capmim"


def test_limits_accepted():
    capmim(c="1p", columns=2, pitch=26.265)
    capmim(c="1p", columns=2, dummy_width=1.2, pitch=49.155)
    capmim(c="1p", dummies=0)
    capmim(c="1p", dummy_width=1.11)
    capmim(c="1p", dummy_width=22.195)
    capmim(c="6.75f", dummy_width=1)


@pytest.mark.parametrize("arguments, argument", [
    (dict(device="cap_mim_m3_9"), "device"),
    (dict(device="nfet_01v8"), "device"),
    (dict(c="5q"), "c"),
    (dict(c="five"), "c"),
    (dict(c=0), "c"),
    (dict(c="-1p"), "c"),
    (dict(c=float("nan")), "c"),
    (dict(c=None), "c"),
    (dict(c="2.6f"), "c"),
    (dict(c="6.7f"), "c"),
    (dict(rows=0), "rows"),
    (dict(rows=-1), "rows"),
    (dict(rows=1.5), "rows"),
    (dict(rows="2"), "rows"),
    (dict(rows=True), "rows"),
    (dict(columns=0), "columns"),
    (dict(columns=2.0), "columns"),
    (dict(dummies=-1), "dummies"),
    (dict(dummies=0.5), "dummies"),
    (dict(dummies=None), "dummies"),
    (dict(c="1p", dummy_width=0.995), "dummy_width"),
    (dict(c="1p", dummy_width=1.105), "dummy_width"),
    (dict(c="5p", dummy_width=2), "dummy_width"),
    (dict(c="1p", dummy_width=22.2), "dummy_width"),
    (dict(c="1p", dummy_width=1.003), "dummy_width"),
    (dict(c="1p", dummy_width=-1), "dummy_width"),
    (dict(c="1p", dummy_width="wide"), "dummy_width"),
    (dict(c="1p", dummy_width=float("nan")), "dummy_width"),
    (dict(c="1p", columns=2, pitch=23.67), "pitch"),
    (dict(c="1p", columns=2, pitch=24), "pitch"),
    (dict(c="1p", columns=2, pitch=26.26), "pitch"),
    (dict(c="1p", columns=2, dummy_width=1.2, pitch=49.16), "pitch"),
    (dict(c="1p", columns=2, dummies=0, pitch=500), "pitch"),
    (dict(c="1p", columns=2, pitch=30.001), "pitch"),
    (dict(c="1p", columns=2, pitch="wide"), "pitch"),
    (dict(c="1p", columns=2, pitch=float("nan")), "pitch"),
    (dict(bottom="columns"), "bottom"),
    (dict(bottom="Shared"), "bottom"),
    (dict(bottom=None), "bottom"),
])
def test_bad_input_refused(arguments, argument):
    with pytest.raises(InputError) as error:
        capmim(**arguments)
    assert error.value.argument == argument
    with pytest.raises(InputError) as error:
        capmim_circuit(**arguments)
    assert error.value.argument == argument
