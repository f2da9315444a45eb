import math

import klayout.db as db
import pytest

from gaulay.arguments import MOST_FINGERS as MOST_DEVICE_FINGERS
from gaulay.draw import write
from gaulay.errors import InputError
from gaulay.prims.mirror import MOST_FINGERS, mirror, mirror_circuit, ratio_of, units_of
from gaulay.tech import LAYERS, source_drain_length

from test_pair import lines_of
from test_pins import read_pins

LETTERS = {"reference": "R", "output": "O"}


def ratios():
    """Every ratio in lowest terms whose least row fits the row's bound and whose reference fits a device's."""
    half = MOST_FINGERS // 2
    return [(reference, output) for reference in range(1, MOST_DEVICE_FINGERS // 2 + 1)
            for output in range(1, half - reference + 1) if math.gcd(reference, output) == 1]


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def drawn_sequence(tmp_path, *arguments, **options):
    """The owner of each drain strip from left to right, read from the vias that join its strap to a drain bus."""
    stem = str(tmp_path / "mirror")
    write(mirror(*arguments, **options), stem)
    layout = db.Layout()
    layout.read(stem + ".gds")
    unit = layout.dbu
    row = region(layout, "diff").bbox()
    vias = region(layout, "via")
    found = []
    for name, _, corners in read_pins(stem):
        if name not in LETTERS:
            continue
        bus = db.Region(db.Box(*(round(value / unit) for value in corners)))
        for via in (vias & bus).each():
            centre = via.bbox().center().x
            if row.left < centre < row.right:
                found.append((centre, LETTERS[name]))
    return "".join(letter for _, letter in sorted(found))


def fingers_of(text):
    found = lines_of(text)
    return found["Xreference"][2]["m"], found["Xoutput"][2]["m"]


@pytest.mark.parametrize("value, parts", [
    ("2:5", (2, 5)), (" 3 : 4 ", (3, 4)), ("5:2", (5, 2)), ("1:4", (1, 4)), ("4", (1, 4)), (4, (1, 4)),
    ("1:1", (1, 1))])
def test_ratio_parts(value, parts):
    assert ratio_of(value) == parts


@pytest.mark.parametrize("ratio, fingers, reference, output", [
    ("2:5", None, 4, 10), ("5:2", None, 10, 4), ("3:4", None, 6, 8), ("4:3", None, 8, 6), ("1:4", None, 2, 8),
    ("2:5", 8, 8, 20), ("3:4", 12, 12, 16), ("1:3", 4, 4, 12)])
def test_each_device_gets_its_fingers(ratio, fingers, reference, output):
    text = mirror_circuit("nfet_01v8", 0.5 * reference, 0.5, fingers, ratio).text()
    assert fingers_of(text) == (reference, output)
    found = lines_of(text)
    assert found["Xreference"][2]["w"] == found["Xoutput"][2]["w"] == 0.5


def test_names():
    assert mirror("nfet_01v8", l=0.5, ratio="2:5").name == "mirror_nfet_01v8_w4_l0p5_f4_r2to5_d1"
    assert mirror("pfet_01v8_lvt", 6, 0.35, ratio="3:4", dummies=0).name == "mirror_pfet_01v8_lvt_w6_l0p35_f6_r3to4_d0"
    assert mirror("pfet_01v8_lvt", l=0.35, ratio="1:4").name == "mirror_pfet_01v8_lvt_w4_l0p35_f2_r4_d1"


@pytest.mark.parametrize("device, w, l, ratio, fingers, dummies, sequence", [
    ("nfet_01v8", 4, 0.5, "2:5", None, 1, "OROOORO"),
    ("nfet_01v8", 4, 0.5, "2:5", None, 0, "OROOORO"),
    ("pfet_01v8_lvt", 6, 0.35, "3:4", None, 1, "ORORORO"),
    ("pfet_01v8_lvt", 6, 0.35, "3:4", None, 2, "ORORORO"),
    ("nfet_01v8", 8, 0.5, "2:5", 8, 1, "OROOOROOROOORO"),
    ("pfet_01v8", 5, 0.15, "5:3", 10, 0, "RORROROR"),
])
def test_documented_placement(tmp_path, device, w, l, ratio, fingers, dummies, sequence):
    assert drawn_sequence(tmp_path, device, w, l, fingers, ratio, dummies) == sequence


@pytest.mark.parametrize("ratio, fingers, sequence", [
    ("1:4", None, "OOROO"), ("1:1", None, "RO"), ("1:3", None, "OROO"), ("1:8", None, "OOOOROOOO"),
    ("1:3", 4, "OOORROOO")])
def test_one_to_k_keeps_its_placement(tmp_path, ratio, fingers, sequence):
    assert drawn_sequence(tmp_path, "pfet_01v8_lvt", 4, 0.35, fingers, ratio) == sequence


def test_typed_one_to_four_lines():
    found = lines_of(mirror_circuit("pfet_01v8_lvt", l=0.35).text())
    assert sorted(found) == ["Xdummy", "Xoutput", "Xreference"]
    strip = source_drain_length()
    for name, fingers in (("Xreference", 2), ("Xoutput", 8)):
        values = found[name][2]
        assert (values["w"], values["l"], values["m"]) == (2, 0.35, fingers)
        assert values["ad"] == values["as"] == pytest.approx(strip * 2 / 2)


def centre(sequence, letter):
    places = [index for index, owner in enumerate(sequence) if owner == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("reference, output", [ratio for ratio in ratios() if ratio[0] > 1])
def test_spread_shares_a_centroid_where_it_can(reference, output):
    for share in range(1, MOST_FINGERS // 2 // (reference + output) + 1):
        units, outputs = reference * share, output * share
        sequence = units_of((reference, output), units, outputs)
        assert (sequence.count("reference"), sequence.count("output")) == (units, outputs)
        apart = abs(centre(sequence, "reference") - centre(sequence, "output"))
        if units % 2 and outputs % 2:
            # with both counts odd no two centroids meet, and half a unit is the least offset
            assert apart == pytest.approx((units + outputs) / (2 * units * outputs))
        else:
            assert apart == pytest.approx(0)
            assert sequence == sequence[::-1]


@pytest.mark.parametrize("reference, output", ratios())
def test_outer_strips_follow_the_placement(reference, output):
    found = lines_of(mirror_circuit("nfet_01v8", 0.5 * 2 * reference, 0.5, None, f"{reference}:{output}", 0).text())
    sequence = units_of((reference, output), reference, output)
    area = source_drain_length() * 0.5
    for name, owner, fingers in (("Xreference", "reference", 2 * reference), ("Xoutput", "output", 2 * output)):
        outer = [sequence[0], sequence[-1]].count(owner)
        assert found[name][2]["as"] == pytest.approx(((fingers - outer) * area / 2 + outer * area) / fingers, rel=1e-5)


@pytest.mark.parametrize("device, w, l, fingers, ratio", [
    ("nfet_01v8", 5, 0.5, None, "5:19"),
    ("nfet_01v8", 11, 0.5, None, "11:13"),
    ("nfet_01v8", 1, 0.5, None, "1:23"),
    ("nfet_01v8", 12, 0.5, 24, "1:1"),
    ("nfet_01v8", 4, 0.5, 8, "1:5"),
])
def test_row_at_the_bound_is_drawn(tmp_path, device, w, l, fingers, ratio):
    sequence = drawn_sequence(tmp_path, device, w, l, fingers, ratio)
    assert 2 * len(sequence) == MOST_FINGERS


@pytest.mark.parametrize("fingers, ratio, argument, bound", [
    (None, "6:19", "ratio", MOST_FINGERS),
    (None, "19:6", "ratio", MOST_FINGERS),
    (None, "1:24", "ratio", MOST_FINGERS),
    (None, "19:5", "ratio", MOST_DEVICE_FINGERS),
    (None, "13:11", "ratio", MOST_DEVICE_FINGERS),
    (26, "1:1", "fingers", MOST_DEVICE_FINGERS),
    (16, "2:5", "fingers", MOST_FINGERS),
    (10, "1:4", "fingers", MOST_FINGERS),
])
def test_row_past_the_bound_is_refused(fingers, ratio, argument, bound):
    with pytest.raises(InputError) as error:
        mirror_circuit("nfet_01v8", 26, 0.5, fingers, ratio)
    assert error.value.argument == argument
    assert f"{bound}" in error.value.detail


@pytest.mark.parametrize("ratio, fingers, argument, says", [
    ("0:3", None, "ratio", "from 1 up"),
    ("2:0", None, "ratio", "from 1 up"),
    ("2-5", None, "ratio", "not a ratio"),
    ("2:5:1", None, "ratio", "not a ratio"),
    ("", None, "ratio", "not a ratio"),
    (None, None, "ratio", "not a ratio"),
    ("2:4", None, "ratio", "give 1:2"),
    ("6:9", None, "ratio", "give 2:3"),
    ("2:5", 6, "fingers", "multiple of 4"),
    ("2:5", 3, "fingers", "multiple of 4"),
    ("3:4", 4, "fingers", "multiple of 6"),
    ("5:2", 4, "fingers", "multiple of 10"),
    ("1:4", 3, "fingers", "odd"),
    ("2:5", "four", "fingers", "whole number"),
])
def test_bad_ratio_or_fingers(ratio, fingers, argument, says):
    with pytest.raises(InputError) as error:
        mirror("nfet_01v8", 6, 0.5, fingers, ratio)
    assert error.value.argument == argument
    assert says in error.value.detail
