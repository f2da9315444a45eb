import os
import subprocess
import sys

import pytest

from gaulay.blocks.xcp_stage import stage_circuit
from gaulay.checks import CheckError
from gaulay.checks.stress import (NMOS_JUNCTION_FORWARD_LIMIT, PMOS_JUNCTION_FORWARD_LIMIT, check, check_files,
                                  flatten, main, read_raw)

from conftest import CASES, case

TIMEOUT = 120
PAIR_NETS = ["ngate", "nsource", "0", "gnd", "psource", "well"]


def path(name):
    return os.path.join(CASES, name)


def bounds(raw):
    return check_files(path("stress_bounds.spice"), "stress_bounds", "xdut", path(raw))


def test_limits_are_those_of_the_plan():
    assert (PMOS_JUNCTION_FORWARD_LIMIT, NMOS_JUNCTION_FORWARD_LIMIT) == (0.1, 0.3)


def test_rating_just_past_fails():
    report = bounds("stress_rating_over.txt")
    assert not report.passed
    worst = report.worst_stress
    assert worst.device.name == "xdut.x0"
    assert worst.volts == pytest.approx(3.31)
    assert worst.margin == pytest.approx(-0.01)
    assert worst.volts_time == pytest.approx(1e-6)
    assert worst.across == ("g", "d")


def test_rating_just_inside_passes():
    report = bounds("stress_rating_inside.txt")
    assert report.passed
    assert report.worst_stress.margin == pytest.approx(0.01)


@pytest.mark.parametrize("raw, polarity, forward, passed", [
    ("stress_pmos_forward_over.txt", "p", 0.101, False),
    ("stress_pmos_forward_inside.txt", "p", 0.099, True),
    ("stress_nmos_forward_over.txt", "n", 0.301, False),
    ("stress_nmos_forward_inside.txt", "n", 0.299, True),
])
def test_junction_bounds(raw, polarity, forward, passed):
    report = bounds(raw)
    worst = report.worst_junction(polarity)
    assert worst.forward == pytest.approx(forward)
    assert worst.forward_time == pytest.approx(1e-6)
    assert worst.junction == "s"
    assert report.passed is passed


@pytest.mark.parametrize("netlist", ["stress_order_forward.spice", "stress_order_reverse.spice"])
def test_worst_named_in_either_order(netlist):
    report = check_files(path(netlist), "stress_order", "xdut", path("stress_order.txt"))
    # xn1 sees the most volts, but xp1 is closer to its lower rating
    assert report.worst_stress.device.name == "xdut.xp1"
    assert report.worst_stress.margin == pytest.approx(0.1)
    assert report.worst_junction("n").device.name == "xdut.xn2"
    assert report.worst_junction("n").forward == pytest.approx(0.25)
    assert report.worst_junction("p").device.name == "xdut.xp2"
    assert report.worst_junction("p").forward == pytest.approx(0.08)
    assert report.passed


def test_nested_nets_take_ngspice_names():
    devices = flatten(case("stress_pair.spice"), "STRESS_PAIR", "XDUT", PAIR_NETS)
    assert [(device.name, device.model, device.terminals) for device in devices] == [
        ("xdut.xcore.xmn.x0", "sky130_fd_pr__nfet_03v3_nvt",
         {"d": "xdut.xcore.mid", "g": "ngate", "s": "nsource", "b": "0"}),
        ("xdut.xcore.xmp.x0", "sky130_fd_pr__pfet_01v8_lvt",
         {"d": "0", "g": "xdut.xcore.mid", "s": "psource", "b": "well"}),
    ]


def test_stage_netlist_flattens():
    devices = flatten(stage_circuit().text(), "xcp_stage", "xdut")
    assert len(devices) == 6
    first = devices[0]
    assert first.name == "xdut.xmna.x0"
    assert first.terminals == {"d": "a", "g": "ngate_a", "s": "vin", "b": "vss"}
    assert {device.rated_volts for device in devices} == {3.3, 1.8}


def test_low_threshold_nmos_is_rated_as_thin_oxide():
    device, = flatten(case("stress_low_threshold.spice"), "stress_low_threshold", "xdut")
    assert (device.model, device.polarity, device.rated_volts) == ("sky130_fd_pr__nfet_01v8_lvt", "n", 1.8)


@pytest.mark.parametrize("netlist", ["stress_bad_line.spice", "stress_unknown_model.spice", "stress_undefined.spice",
                                     "stress_net_count.spice", "stress_unclosed.spice"])
def test_unreadable_netlist_fails(netlist):
    with pytest.raises(CheckError):
        flatten(case(netlist), netlist.removesuffix(".spice"), "xdut")


EXTRACTED_NETS = ["vin", "vout", "0", "well"]


def extracted(raw):
    return check_files(path("stress_extracted.spice"), "stress_extracted", "xdut", path(raw), EXTRACTED_NETS)


def test_pieces_are_judged_at_their_nets():
    devices = flatten(case("stress_extracted.spice"), "stress_extracted", "xdut", EXTRACTED_NETS)
    assert [(device.name, device.terminals) for device in devices] == [
        ("xdut.x0", {"d": "xdut.mid", "g": "vin", "s": "vin", "b": "0"}),
        ("xdut.x1", {"d": "vout", "g": "xdut.mid", "s": "xdut.mid", "b": "well"}),
    ]


def test_extracted_forward_bias_just_past_fails():
    report = extracted("stress_extracted.txt")
    worst = report.worst_junction("p")
    assert (worst.device.name, worst.junction) == ("xdut.x1", "s")
    assert worst.forward == pytest.approx(0.101)
    assert not report.passed


def test_raw_with_pieces_but_not_their_net_fails():
    with pytest.raises(CheckError, match="xdut.mid, which xdut.x0 needs"):
        extracted("stress_extracted_pieces_only.txt")


@pytest.mark.parametrize("netlist, message", [
    ("stress_extracted_resistor_garbled.spice", "line 7: cannot read"),
    ("stress_extracted_resistor_short.spice", "line 12: cannot read"),
    ("stress_extracted_resistor_negative.spice", "line 11: cannot read"),
    ("stress_extracted_resistor_outside.spice", "outside any subcircuit"),
    ("stress_extracted_capacitor_garbled.spice", "line 15: cannot read"),
    ("stress_extracted_piece_apart.spice", "mid__a_120_40t1, which no chain of resistors joins to mid"),
    ("stress_extracted_piece_elsewhere.spice", "mid__label1xt3, which no chain of resistors joins to mid"),
    ("stress_extracted_piece_unnamed.spice", "a piece of no named net"),
])
def test_unreadable_extraction_fails(netlist, message):
    with pytest.raises(CheckError, match=message):
        flatten(case(netlist), "stress_extracted", "xdut", EXTRACTED_NETS)


def test_command_cannot_read_a_garbled_resistor(capsys):
    arguments = [path("stress_extracted_resistor_garbled.spice"), "stress_extracted", "xdut",
                 path("stress_extracted.txt"), "--nets", ",".join(EXTRACTED_NETS)]
    assert main(arguments) == 2
    assert "3.0.5" in capsys.readouterr().err


def test_undefined_top_fails():
    with pytest.raises(CheckError):
        flatten(case("stress_bounds.spice"), "stress_pair", "xdut")


def test_wrong_bench_net_count_fails():
    with pytest.raises(CheckError):
        flatten(case("stress_pair.spice"), "stress_pair", "xdut", PAIR_NETS[:-1])


@pytest.mark.parametrize("raw", ["stress_raw_garbled.txt", "stress_raw_truncated.txt", "stress_raw_nan.txt",
                                 "stress_bounds.spice", "ngspice_capacitance.txt"])
def test_garbled_raw_fails(raw):
    with pytest.raises(CheckError):
        read_raw(path(raw))


def test_raw_lacking_node_fails():
    with pytest.raises(CheckError, match="well, which xdut.x1 needs"):
        bounds("stress_lacks_node.txt")


def test_missing_files_fail(tmp_path):
    with pytest.raises(CheckError):
        bounds(str(tmp_path / "none.raw"))
    with pytest.raises(CheckError):
        check_files(str(tmp_path / "none.spice"), "stress_bounds", "xdut", path("stress_rating_inside.txt"))


def test_no_device_fails():
    with pytest.raises(CheckError):
        check([], read_raw(path("stress_rating_inside.txt")))


def command(raw):
    return [path("stress_bounds.spice"), "stress_bounds", "xdut", raw]


def test_command_passes(capsys):
    assert main(command(path("stress_rating_inside.txt"))) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["stress_volts_margin = 0.01", "stress_volts_margin_device = xdut.x0",
                         "stress_volts_margin_time = 1e-06"]
    assert "junction_forward_pmos_device = xdut.x1" in lines
    assert "junction_forward_nmos_device = xdut.x0" in lines
    assert lines[-1] == "stress_check = pass"


def test_command_fails_on_violation(capsys):
    assert main(command(path("stress_nmos_forward_over.txt"))) == 1
    captured = capsys.readouterr()
    assert "junction_forward_nmos = 0.301" in captured.out.splitlines()
    assert captured.out.splitlines()[-1] == "stress_check = fail"
    assert "xdut.x0" in captured.err


def test_command_cannot_read(tmp_path, capsys):
    assert main(command(str(tmp_path / "none.raw"))) == 2
    assert capsys.readouterr().out == ""


def test_module_runs():
    run = subprocess.run([sys.executable, "-m", "gaulay.checks.stress", *command(path("stress_rating_over.txt"))],
                         capture_output=True, text=True, timeout=TIMEOUT)
    assert run.returncode == 1
    assert "stress_volts_margin = -0.01" in run.stdout.splitlines()


def test_known_forward_bias_in_ngspice(tmp_path):
    library = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert os.path.isfile(library), "PDK_ROOT does not hold sky130A's combined model library"
    dut = case("stress_pair.spice")
    raw = tmp_path / "bench.raw"
    deck = tmp_path / "bench.sp"
    deck.write_text(case("stress_bench.sp").format(library=library, dut=dut, raw=raw))
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                             timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish in {TIMEOUT} s")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    waveforms = read_raw(str(raw))
    report = check(flatten(dut, "stress_pair", "xdut", PAIR_NETS), waveforms)
    nmos, pmos = report.devices
    # the native switch is on and carries no current, so the internal net follows nsource to -0.2 V
    assert waveforms.voltage("xdut.xcore.mid")[-1] == pytest.approx(-0.2, abs=0.01)
    assert nmos.forward == pytest.approx(0.2, abs=0.01)
    assert nmos.volts == pytest.approx(1.2, abs=0.01)
    assert pmos.forward == pytest.approx(0.15, abs=0.01)
    assert pmos.junction == "s"
    assert pmos.forward_time >= 19.5e-9
    assert pmos.volts == pytest.approx(0.45, abs=0.01)
    assert report.worst_stress is pmos
    assert report.violations() == [
        f"xdut.xcore.xmp.x0 (sky130_fd_pr__pfet_01v8_lvt) forward-biases its s junction by {pmos.forward:.6g} V "
        f"at {pmos.forward_time:.6g} s, limit 0.1 V"]


@pytest.mark.parametrize("since, passed", [(0.0, False), (0.999e-6, False), (1.001e-6, True)])
def test_start_window_leaves_out_only_what_lies_before_it(since, passed):
    # the case's only violation is the 3.31 V at 1 us
    report = check_files(path("stress_bounds.spice"), "stress_bounds", "xdut", path("stress_rating_over.txt"),
                         since=since)
    assert report.passed is passed


def test_start_window_past_the_run_fails():
    with pytest.raises(CheckError):
        check_files(path("stress_bounds.spice"), "stress_bounds", "xdut", path("stress_rating_over.txt"), since=1.0)
