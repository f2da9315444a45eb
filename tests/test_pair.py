import re

import klayout.db as db
import pytest

from gaulay.draw import write
from gaulay.errors import InputError
from gaulay.prims.mirror import mirror, mirror_circuit
from gaulay.prims.pair import pair, pair_circuit
from gaulay.tech import LAYERS, rule, source_drain_length

from test_pins import check, read_pins

PAIR_PORTS = ["drain_a", "drain_b", "gate_a", "gate_b", "source"]
MIRROR_PORTS = ["reference", "output", "source"]


def lines_of(text):
    """Each device line as its instance, its nets, its model and its parameters."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        name, *fields = line.split()
        model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
        nets = fields[:fields.index(model)]
        values = {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
        found[name] = (nets, model, values)
    return found


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def gate_centres(stem, pin):
    """Area-weighted mean x of the gates whose poly reaches the pin through li and licon, read back by KLayout."""
    layout = db.Layout()
    layout.read(stem + ".gds")
    unit = layout.dbu
    corners = next(corners for name, _, corners in read_pins(stem) if name == pin)
    x, y = (corners[0] + corners[2]) / 2, (corners[1] + corners[3]) / 2
    spot = db.Region(db.Box(round(x / unit) - 1, round(y / unit) - 1, round(x / unit) + 1, round(y / unit) + 1))
    li = region(layout, "li").interacting(spot)
    poly = region(layout, "poly").interacting(region(layout, "licon").interacting(li))
    gates = poly & region(layout, "diff")
    area = sum(polygon.area() for polygon in gates.each())
    moment = sum(polygon.area() * polygon.bbox().center().x for polygon in gates.each())
    return gates.count(), moment / area * unit


@pytest.mark.parametrize("device, body", [("nfet_03v3_nvt", "vss"), ("pfet_01v8_lvt", "well"),
                                          ("nfet_01v8_lvt", "vss")])
def test_pair_ports(tmp_path, device, body):
    drawn = pair(device, 20, 0.5, 8, "cc")
    assert [pin.name for pin in drawn.pins] == PAIR_PORTS + [body]
    assert drawn.circuit.ports == PAIR_PORTS + [body]
    stem = str(tmp_path / "pair")
    write(drawn, stem)
    check(stem, PAIR_PORTS + [body])


def test_pair_name():
    assert pair("nfet_03v3_nvt", 20, 0.5, 8).name == "pair_nfet_03v3_nvt_w20_l0p5_f8_cc_d1"
    assert pair("nfet_03v3_nvt", 20, 0.5, 8, name="pair").name == "pair"


def test_pair_device_lines():
    found = lines_of(pair_circuit("nfet_03v3_nvt", 20, 0.5, 8, "cc", dummies=2).text())
    assert found["Xa"][0] == ["drain_a", "gate_a", "source", "vss"]
    assert found["Xb"][0] == ["drain_b", "gate_b", "source", "vss"]
    assert found["Xdummy"][0] == ["source", "source", "source", "vss"]
    for name, fingers in (("Xa", 8), ("Xb", 8), ("Xdummy", 4)):
        nets, model, values = found[name]
        assert model == "sky130_fd_pr__nfet_03v3_nvt"
        assert (values["w"], values["l"], values["m"], values["mult"]) == (2.5, 0.5, fingers, fingers)


def test_pair_without_dummies():
    found = lines_of(pair_circuit("pfet_01v8", 8, 0.15, 4, "id", dummies=0).text())
    assert sorted(found) == ["Xa", "Xb"]
    assert found["Xa"][0][3] == "well"
    # without dummies each end finger owns a whole outer source strip, one to each device in style id
    strip = source_drain_length()
    assert found["Xa"][2]["as"] == pytest.approx((3 * strip * 2 / 2 + strip * 2) / 4)
    assert found["Xa"][2]["as"] == found["Xb"][2]["as"]
    cc = lines_of(pair_circuit("pfet_01v8", 8, 0.15, 4, "cc", dummies=0).text())
    assert cc["Xa"][2]["as"] > cc["Xb"][2]["as"]


def pair_centres(tmp_path, device, w, l, fingers, style, dummies):
    """The gate count and centroid of each device of a written pair."""
    stem = str(tmp_path / "pair")
    write(pair(device, w, l, fingers, style, dummies), stem)
    return gate_centres(stem, "gate_a"), gate_centres(stem, "gate_b")


@pytest.mark.parametrize("device, w, l, fingers, dummies", [
    ("nfet_03v3_nvt", 20, 0.5, 8, 1),
    ("pfet_01v8", 8, 0.5, 4, 2),
    ("nfet_03v3_nvt", 40, 0.5, 16, 0),
    ("nfet_01v8", 1.68, 0.15, 4, 3),
])
def test_common_centroid_gates_coincide(tmp_path, device, w, l, fingers, dummies):
    (count_a, centre_a), (count_b, centre_b) = pair_centres(tmp_path, device, w, l, fingers, "cc", dummies)
    assert count_a == count_b == fingers
    assert centre_a == pytest.approx(centre_b, abs=0.01)


@pytest.mark.parametrize("device, w, l, fingers, dummies", [
    ("nfet_01v8", 4, 0.15, 2, 1),
    ("pfet_01v8_lvt", 6, 0.35, 6, 1),
    ("nfet_03v3_nvt", 8, 0.5, 4, 0),
])
def test_interdigitated_gates_one_unit_apart(tmp_path, device, w, l, fingers, dummies):
    (count_a, centre_a), (count_b, centre_b) = pair_centres(tmp_path, device, w, l, fingers, "id", dummies)
    assert count_a == count_b == fingers
    assert centre_b - centre_a == pytest.approx(2 * (source_drain_length() + l), abs=0.001)


@pytest.mark.parametrize("device, body", [("pfet_01v8_lvt", "well"), ("nfet_01v8", "vss"),
                                          ("nfet_01v8_lvt", "vss")])
def test_mirror_ports(tmp_path, device, body):
    drawn = mirror(device, l=0.5, ratio="1:4")
    assert [pin.name for pin in drawn.pins] == MIRROR_PORTS + [body]
    assert drawn.circuit.ports == MIRROR_PORTS + [body]
    stem = str(tmp_path / "mirror")
    write(drawn, stem)
    check(stem, MIRROR_PORTS + [body])


@pytest.mark.parametrize("ratio, k", [("1:4", 4), (4, 4), ("4", 4), ("1:1", 1), (" 1 : 8 ", 8)])
def test_mirror_device_lines(ratio, k):
    found = lines_of(mirror_circuit("pfet_01v8_lvt", 4, 0.35, 2, ratio).text())
    assert found["Xreference"][0] == ["reference", "reference", "source", "well"]
    assert found["Xoutput"][0] == ["output", "reference", "source", "well"]
    assert found["Xdummy"][0] == ["source", "source", "source", "well"]
    for name, fingers in (("Xreference", 2), ("Xoutput", 2 * k), ("Xdummy", 2)):
        _, model, values = found[name]
        assert model == "sky130_fd_pr__pfet_01v8_lvt"
        assert (values["w"], values["l"], values["m"]) == (2, 0.35, fingers)
    assert mirror("pfet_01v8_lvt", l=0.35, ratio=ratio).name == f"mirror_pfet_01v8_lvt_w4_l0p35_f2_r{k}_d1"


def test_mirror_output_junction_alike():
    # with dummies every finger of both devices sits between shared strips
    found = lines_of(mirror_circuit("nfet_01v8", 4, 0.5, 2, "1:3").text())
    geometry = ("ad", "as", "pd", "ps")
    assert [found["Xreference"][2][key] for key in geometry] == [found["Xoutput"][2][key] for key in geometry]


@pytest.mark.parametrize("build, gates", [
    (lambda: pair("nfet_01v8_lvt", 8, 0.15, 8), 18),
    (lambda: mirror("nfet_01v8_lvt", l=0.15, ratio="1:4"), 12),
])
def test_low_threshold_nmos_row(tmp_path, build, gates):
    drawn = build()
    models = {model for _, model, _ in lines_of(drawn.spice).values()}
    assert models == {"sky130_fd_pr__nfet_01v8_lvt"}
    stem = str(tmp_path / "row")
    write(drawn, stem)
    layout = db.Layout()
    layout.read(stem + ".gds")
    unit = layout.dbu
    # every gate, the dummies' too, under one lvtn shape, in a ptap ring outside it
    found = region(layout, "poly") & region(layout, "diff")
    lvtn = region(layout, "lvtn")
    assert found.count() == gates
    assert lvtn.count() == 1
    assert (found.sized(round(rule("lvtn.4b") / unit)) - lvtn).is_empty()
    assert (lvtn & region(layout, "tap")).is_empty()
    assert region(layout, "nwell").is_empty()
    ptap = region(layout, "tap") & region(layout, "psdm")
    assert [ring.holes() for ring in ptap.each()] == [1]


BAD = [
    (lambda: pair("nokit", 20, 0.5, 8), "device"),
    (lambda: pair("nfet_03v3_nvt", 20, 0.5, 7, "id"), "fingers"),
    (lambda: pair("nfet_03v3_nvt", 21, 0.5, 6, "cc"), "fingers"),
    (lambda: pair("nfet_03v3_nvt", 20, 0.5, 0), "fingers"),
    (lambda: pair("nfet_03v3_nvt", 20, 0.5, 8, "xx"), "style"),
    (lambda: pair("nfet_03v3_nvt", 20, 0.5, 8, None), "style"),
    (lambda: pair("nfet_01v8", 1.66, 0.15, 4), "w"),
    (lambda: pair("nfet_01v8", 1.68, 0.145, 4), "l"),
    (lambda: pair("nfet_01v8_lvt", 8, 0.145, 8), "l"),
    (lambda: pair("nfet_01v8_lvt", 8, 20.205, 8), "l"),
    (lambda: mirror("nfet_01v8_lvt", l=0.145), "l"),
    (lambda: mirror("nfet_01v8_lvt", l=20.205), "l"),
    (lambda: pair("nfet_03v3_nvt", 20, 0.5, 8, dummies=-1), "dummies"),
    (lambda: pair("nfet_03v3_nvt", 20, 0.5, 8, dummies=1.5), "dummies"),
    (lambda: mirror("nokit", l=0.5), "device"),
    (lambda: mirror("pfet_01v8_lvt", l=0.35, ratio="1:x"), "ratio"),
    (lambda: mirror("pfet_01v8_lvt", l=0.35, ratio="2:4"), "ratio"),
    (lambda: mirror("pfet_01v8_lvt", l=0.35, ratio="0"), "ratio"),
    (lambda: mirror("pfet_01v8_lvt", l=0.35, ratio="1:0"), "ratio"),
    (lambda: mirror("pfet_01v8_lvt", l=0.35, ratio=0), "ratio"),
    (lambda: mirror("pfet_01v8_lvt", l=0.35, ratio=2.5), "ratio"),
    (lambda: mirror("pfet_01v8_lvt", l=0.35, ratio=True), "ratio"),
    (lambda: mirror("pfet_01v8_lvt", l=0.35, fingers=3), "fingers"),
    (lambda: mirror("pfet_01v8_lvt", w=0.8, l=0.35), "w"),
    (lambda: mirror("pfet_01v8_lvt"), "l"),
    (lambda: mirror("pfet_01v8_lvt", l=0.35, dummies=-1), "dummies"),
]


@pytest.mark.parametrize("build, argument", BAD)
def test_bad_input_names_argument(build, argument):
    with pytest.raises(InputError) as error:
        build()
    assert error.value.argument == argument


@pytest.mark.parametrize("build", [
    lambda: pair("nfet_01v8", 1.68, 0.15, 4),
    lambda: pair("nfet_03v3_nvt", 24, 0.5, 12, "id"),
    lambda: pair("nfet_03v3_nvt", 20, 0.5, 8, dummies=0),
    lambda: mirror("pfet_01v8_lvt", w=0.84, l=0.35, ratio=1),
    lambda: mirror("nfet_01v8_lvt", w=0.84, l=20.2, ratio=1),
])
def test_limits_are_drawn(build):
    assert build().pins
