import klayout.db as db
import pytest

from gaulay.cli import main
from gaulay.draw import write
from gaulay.errors import InputError
from gaulay.prims.tgate import PORTS, tgate, tgate_circuit
from gaulay.tech import LAYERS, rule

from test_pins import check

THIN = dict(device_n="nfet_01v8", device_p="pfet_01v8_lvt", wn=4, wp=8, ln=0.15, lp=0.35, fingers_n=2, fingers_p=4)
LOW_THRESHOLD = dict(device_n="nfet_01v8_lvt", device_p="pfet_01v8_lvt", wn=6, wp=12, ln=0.15, lp=0.35, fingers_n=3,
                     fingers_p=4)

DEVICE_LINES = {
    "pump": [
        "X0 d g s b sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=0.725 as=1.45 pd=5.29 ps=10.58 mult=2 m=2",
        "X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=0.725 as=1.45 pd=5.29 ps=10.58 mult=2 m=2",
        "Xmn a gate_n b vss nfet_03v3_nvt_w10_l0p5_f2",
        "Xmp a gate_p b well pfet_g5v0d10v5_w10_l0p5_f2",
    ],
    "thin": [
        "X0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 mult=2 m=2",
        "X0 d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.435 pd=2.29 ps=3.435 mult=4 m=4",
        "Xmn a gate_n b vss nfet_01v8_w4_l0p15_f2",
        "Xmp a gate_p b well pfet_01v8_lvt_w8_l0p35_f4",
    ],
    "low_threshold": [
        "X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.386667 as=0.386667 pd=3.05333 ps=3.05333 mult=3 m=3",
        "X0 d g s b sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.6525 pd=3.29 ps=4.935 mult=4 m=4",
        "Xmn a gate_n b vss nfet_01v8_lvt_w6_l0p15_f3",
        "Xmp a gate_p b well pfet_01v8_lvt_w12_l0p35_f4",
    ],
}
SIZES = {"pump": {}, "thin": THIN, "low_threshold": LOW_THRESHOLD}


@pytest.mark.parametrize("size", SIZES)
def test_ports_labelled_on_metal(tmp_path, size):
    drawn = tgate(**SIZES[size])
    assert [pin.name for pin in drawn.pins] == PORTS
    assert drawn.circuit.ports == PORTS
    stem = str(tmp_path / size)
    write(drawn, stem)
    check(stem, PORTS)


@pytest.mark.parametrize("size", SIZES)
def test_device_lines(size):
    lines = [line for line in tgate(**SIZES[size]).spice.splitlines() if line.startswith("X")]
    assert lines == DEVICE_LINES[size]


def test_circuit_matches_drawn_netlist():
    assert tgate_circuit(**THIN).text() == tgate(**THIN).spice


def test_name_from_sizes_or_given():
    assert tgate().name == "tgate_nfet_03v3_nvt_w10_l0p5_f2_pfet_g5v0d10v5_w10_l0p5_f2"
    drawn = tgate(name="tap_gate")
    assert drawn.name == drawn.cell.name == drawn.circuit.name == "tap_gate"


def test_thick_ntap_ring_well(tmp_path):
    # a thin NMOS, so that no hvi is drawn across both rings and the ntap ring's own hvi must cover its nwell
    stem = str(tmp_path / "mixed")
    write(tgate(device_n="nfet_01v8", ln=0.15), stem)
    layout = db.Layout()
    layout.read(stem + ".gds")

    def region(layer):
        return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()

    ntap = region("tap") & region("nsdm")
    assert not ntap.is_empty()
    assert (ntap.sized(round(rule("hvdifftap.19") / layout.dbu)) - region("nwell")).is_empty()
    assert (region("nwell") - region("hvi")).is_empty()


@pytest.mark.parametrize("device_p", ["pfet_01v8_lvt", "pfet_01v8", "pfet_g5v0d10v5"])
def test_low_threshold_nmos_as_dev_n(tmp_path, device_p):
    stem = str(tmp_path / "tgate")
    assert main(["prim", "tgate", "--dev-n", "nfet_01v8_lvt", "--dev-p", device_p, "--ln", "0.15", "-o", stem]) == 0
    with open(stem + ".spice") as stream:
        text = stream.read()
    assert "Xmn a gate_n b vss nfet_01v8_lvt_w10_l0p15_f2" in text
    assert "sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 " in text
    check(stem, PORTS)
    # the NMOS's marker stays inside its ptap ring, off the tap and lvtn.10 clear of the PMOS's wells
    layout = db.Layout()
    layout.read(stem + ".gds")

    def region(layer):
        return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()

    unit = layout.dbu
    ring, = list((region("tap") & region("psdm")).each())
    lvtn = region("lvtn") & db.Region(ring.bbox())
    assert lvtn.count() == 1
    assert (lvtn & region("tap")).is_empty()
    for layer in ("nwell", "hvi"):
        assert (lvtn & region(layer)).is_empty()
        assert lvtn.separation_check(region(layer), round(rule("lvtn.10") / unit)).is_empty()


def test_dev_n_refusal_names_the_low_threshold_nmos():
    with pytest.raises(InputError, match="nfet_01v8_lvt"):
        tgate(device_n="pfet_01v8_lvt")


def test_sizes_at_the_limits_are_drawn():
    drawn = tgate(wn=0.42, wp=0.84, ln=0.5, lp=0.5, fingers_n=1, fingers_p=2)
    assert [pin.name for pin in drawn.pins] == PORTS


BAD = [
    (dict(device_n="pfet_01v8"), "device_n"),
    (dict(device_p="nfet_01v8"), "device_p"),
    (dict(device_n="pfet_g5v0d10v5", device_p="nfet_03v3_nvt"), "device_n"),
    (dict(device_n="nokit"), "device_n"),
    (dict(device_p="nokit"), "device_p"),
    (dict(device_n=None), "device_n"),
    (dict(wn=0.415, fingers_n=1), "wn"),
    (dict(wp=0.83, fingers_p=2), "wp"),
    (dict(wn="ten"), "wn"),
    (dict(wp=float("nan")), "wp"),
    (dict(ln=0.495), "ln"),
    (dict(lp=0.495), "lp"),
    (dict(ln=0.91), "ln"),
    (dict(device_p="nfet_01v8_lvt"), "device_p"),
    (dict(device_n="nfet_01v8_lvt", ln=0.145), "ln"),
    (dict(device_n="nfet_01v8_lvt", ln=20.205), "ln"),
    (dict(device_n="nfet_01v8_lvt", wn=0.83), "wn"),
    (dict(fingers_n=0), "fingers_n"),
    (dict(fingers_p=0), "fingers_p"),
    (dict(fingers_n=2.5), "fingers_n"),
    (dict(fingers_p="2"), "fingers_p"),
]


@pytest.mark.parametrize("build", [tgate, tgate_circuit])
@pytest.mark.parametrize("values, argument", BAD)
def test_bad_input_names_argument(build, values, argument):
    with pytest.raises(InputError) as error:
        build(**values)
    assert error.value.argument == argument
    assert str(error.value).startswith(f"argument {argument}:")
