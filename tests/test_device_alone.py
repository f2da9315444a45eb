import gdstk
import klayout.db as db
import pytest

from gaulay.checks.rings import check as rings
from gaulay.cli import main
from gaulay.devices.contact import contact
from gaulay.devices.mos import mos_cell
from gaulay.devices.tap import tap
from gaulay.draw import write
from gaulay.tech import LAYERS, MOS, rule

from test_pins import check, read_pins

LENGTHS = {name: device.min_length for name, device in MOS.items()}


def region(layout, layer):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def read(stem):
    layout = db.Layout()
    layout.read(stem + ".gds")
    return layout


@pytest.mark.parametrize("device", sorted(MOS))
def test_device_alone_has_its_body_on_a_ring(tmp_path, device):
    stem = str(tmp_path / device)
    write(mos_cell(device, 4, LENGTHS[device], 2), stem)
    check(stem, ["d", "g", "s", "b"])
    assert dict((name, layer) for name, layer, _ in read_pins(stem))["b"] == "met1"
    report = rings(stem + ".gds")
    assert report.violations == 0
    assert report.figures["tap_rings"] == 1
    assert report.figures["gates"] == report.figures["gates_enclosed"] == 2
    with open(stem + ".spice") as stream:
        assert stream.readline().split()[2:] == ["d", "g", "s", "b"]


@pytest.mark.parametrize("device", ["pfet_01v8", "pfet_g5v0d10v5"])
def test_pmos_alone_taps_its_n_well(tmp_path, device):
    stem = str(tmp_path / device)
    write(mos_cell(device, 4, LENGTHS[device], 2), stem)
    layout = read(stem)
    wells = list(region(layout, "nwell").each())
    assert len(wells) == 1
    taps = region(layout, "tap") & region(layout, "nsdm")
    assert not taps.is_empty() and (taps - db.Region(wells[0])).is_empty()


def test_output_names_the_device_cell(tmp_path):
    stem = tmp_path / "alone"
    assert main(["device", "mos", "--dev", "nfet_01v8", "--w", "2", "--l", "0.15", "-o", str(stem)]) == 0
    top, = gdstk.read_gds(str(stem) + ".gds").top_level()
    assert top.name == "alone"
    with open(str(stem) + ".spice") as stream:
        assert stream.readline().split()[:2] == [".subckt", "alone"]


def test_output_names_the_stage_cell(tmp_path):
    stem = tmp_path / "stage_small"
    assert main(["cell", "xcp_stage", "--wn", "5", "--wp", "10", "--fingers-n", "1", "--fingers-p", "2",
                 "-o", str(stem)]) == 0
    top, = gdstk.read_gds(str(stem) + ".gds").top_level()
    assert top.name == "stage_small"
    with open(str(stem) + ".spice") as stream:
        assert ".subckt stage_small vin vout" in stream.read()


def test_output_named_as_a_subcircuit_inside_is_refused(tmp_path, capsys):
    folder = tmp_path / "out"
    assert main(["cell", "xcp_stage", "-o", str(folder / "nfet_03v3_nvt_w20_l0p5_f4")]) == 2
    assert "argument --output:" in capsys.readouterr().err
    assert not folder.exists()


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("width, height", [(2.0, 2.0), (10.0, 3.0), (3.0, 17.5)])
def test_tap_strip_metal_covers_every_contact(tmp_path, kind, width, height):
    # the strip's met1 once ran as a band along its middle and left contacts of a wide strip bare
    stem = str(tmp_path / "strip")
    write(tap(kind, width, height, ring=False), stem)
    layout = read(stem)
    unit = layout.dbu
    mcon = region(layout, "mcon")
    assert mcon.count() > 1
    covered = region(layout, "met1").sized(-round(rule("m1.4") / unit))
    assert (mcon - covered).is_empty()


def test_ntap_contact_sits_in_its_n_well(tmp_path):
    stem = str(tmp_path / "contact")
    write(contact("ntap", 2.0, 0.5), stem)
    layout = read(stem)
    unit = layout.dbu
    inside = region(layout, "nwell").sized(-round(rule("difftap.10") / unit))
    assert (region(layout, "tap") - inside).is_empty()


def test_low_threshold_nmos_alone(tmp_path):
    stem = str(tmp_path / "lvt")
    write(mos_cell("nfet_01v8_lvt", 4, 0.15, 2), stem)
    with open(stem + ".spice") as stream:
        models = {line.split()[5] for line in stream if line.startswith("X")}
    assert models == {"sky130_fd_pr__nfet_01v8_lvt"}
    layout = read(stem)
    unit = layout.dbu
    gates = region(layout, "poly") & region(layout, "diff")
    lvtn = region(layout, "lvtn")
    assert gates.count() == 2
    assert (gates.sized(round(rule("lvtn.4b") / unit)) - lvtn).is_empty()
    assert lvtn.count() == 1
    assert region(layout, "nwell").is_empty() and region(layout, "hvi").is_empty()

    # body on a closed ptap ring clear of the marker
    ptap = region(layout, "tap") & region(layout, "psdm")
    ring, = list(ptap.each())
    assert ring.holes() == 1
    assert (lvtn & region(layout, "tap")).is_empty()
    (x0, y0, x1, y1), = [corners for name, _, corners in read_pins(stem) if name == "b"]
    pin = db.Region(db.Box(round(x0 / unit), round(y0 / unit), round(x1 / unit), round(y1 / unit)))
    assert (pin - ptap).is_empty() and (pin - region(layout, "met1")).is_empty()


def test_nmos_without_low_threshold_draws_no_marker(tmp_path):
    stem = str(tmp_path / "nfet")
    write(mos_cell("nfet_01v8", 4, 0.15, 2), stem)
    assert region(read(stem), "lvtn").is_empty()


@pytest.mark.parametrize("l", [0.15, 20.2])
def test_low_threshold_nmos_at_its_length_bounds(tmp_path, l):
    stem = str(tmp_path / "bound")
    assert main(["device", "mos", "--dev", "nfet_01v8_lvt", "--w", "0.42", "--l", str(l), "-o", stem]) == 0
    with open(stem + ".spice") as stream:
        assert f"sky130_fd_pr__nfet_01v8_lvt w=0.42 l={l:g} " in stream.read()


@pytest.mark.parametrize("w, fingers", [(25, 4), (25, 5), (12.5, 2), (14, 2), (16, 2), (30, 3), (0.42, 1)])
def test_every_strip_holds_an_odd_count_of_contacts(tmp_path, w, fingers):
    # an even count on a strip of one finger made Magic feed it through about 200 ohm of
    # its diffusion; 6.25 um and 7 um fingers hold even counts before shortening
    stem = str(tmp_path / "strips")
    write(mos_cell("pfet_01v8_lvt", w, 0.35, fingers), stem)
    layout = read(stem)
    diffusion = region(layout, "diff") - region(layout, "poly")
    strips = [db.Region(polygon) for polygon in diffusion.each()]
    assert len(strips) == fingers + 1
    contacts = region(layout, "licon") & region(layout, "diff")
    counts = [(contacts & strip).count() for strip in strips]
    assert all(count % 2 == 1 for count in counts), counts
