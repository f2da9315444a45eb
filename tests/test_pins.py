import gdstk
import klayout.db as db
import pytest

from gaulay.blocks.xcp_stage import PORTS
from gaulay.devices.mim import mim
from gaulay.devices.mos import mos
from gaulay.draw import write
from gaulay.tech import LABELS, LAYERS, PINS


def read_pins(stem):
    pins = []
    with open(stem + ".pins") as stream:
        for line in stream:
            name, layer, *corners = line.split()
            pins.append((name, layer, tuple(float(value) for value in corners)))
    return pins


def labels_on_metal(stem):
    """Each label name with the metal layers it sits on, read back by KLayout rather than gdstk."""
    layout = db.Layout()
    layout.read(stem + ".gds")
    top = layout.top_cell()
    found = {}
    for layer, (number, datatype) in LABELS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        for shape in top.shapes(layout.layer(number, datatype)).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (spot - metal).is_empty():
                continue
            found.setdefault(shape.text.string, set()).add(layer)
    pin_shapes = {(info.layer, info.datatype) for info in layout.layer_infos()
                  if not top.shapes(layout.layer(info)).is_empty()}
    return found, pin_shapes


def check(stem, expected):
    pins = read_pins(stem)
    assert sorted(name for name, _, _ in pins) == sorted(expected)
    found, pin_shapes = labels_on_metal(stem)
    for name, layer, _ in pins:
        assert layer in found.get(name, set()), f"{name} has no label on {layer}"
        assert PINS[layer] in pin_shapes


def test_stage_ports_labelled_on_metal(stage):
    _, stem = stage
    check(stem, PORTS)


@pytest.mark.parametrize("device, w, l", [("nfet_03v3_nvt", 40, 0.5), ("pfet_01v8_lvt", 80, 0.35)])
def test_mos_pins_labelled_on_metal(tmp_path, device, w, l):
    stem = str(tmp_path / device)
    write(mos(device, w, l, 8), stem)
    check(stem, ["d", "g", "s"])


def test_mim_pins_labelled_on_metal(tmp_path):
    stem = str(tmp_path / "unit")
    write(mim("cap_mim_m3_1", "5p"), stem)
    check(stem, ["top", "bottom"])


def test_label_off_metal_is_found(tmp_path):
    stem = str(tmp_path / "unit")
    drawn = mim("cap_mim_m3_1", "5p")
    write(drawn, stem)
    library = gdstk.read_gds(stem + ".gds")
    top, = library.top_level()
    number, texttype = LABELS["met4"]
    top.add(gdstk.Label("stray", (-50, -50), layer=number, texttype=texttype))
    library.write_gds(stem + ".gds")
    found, _ = labels_on_metal(stem)
    assert "stray" not in found
    assert "top" in found


def test_missing_label_fails(tmp_path):
    stem = str(tmp_path / "unit")
    write(mim("cap_mim_m3_1", "5p"), stem)
    library = gdstk.read_gds(stem + ".gds")
    top, = library.top_level()
    top.remove(*[label for label in top.labels if label.text == "bottom"])
    library.write_gds(stem + ".gds")
    with pytest.raises(AssertionError):
        check(stem, ["top", "bottom"])


@pytest.mark.parametrize("device, l", [("nfet_03v3_nvt", 0.5), ("pfet_01v8_lvt", 0.35), ("nfet_01v8", 0.15),
                                       ("pfet_01v8", 0.15)])
def test_narrowest_finger_is_drawn(tmp_path, device, l):
    stem = str(tmp_path / device)
    write(mos(device, 0.42, l, 1), stem)
    check(stem, ["d", "g", "s"])
