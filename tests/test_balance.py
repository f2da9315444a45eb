import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy
import pytest

from gaulay import spice
from gaulay.checks import CheckError
from gaulay.checks.balance import LIMIT, RAW, check, check_file, component, main
from gaulay.checks.stress import Waveforms, read_raw

from conftest import CASES, bench, case
from standins import INNER, PORTS, THIN_OXIDE

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMEOUT = 120
FREQUENCY = 100e6
PERIOD = 1 / FREQUENCY
TWO_PERIODS = os.path.join(CASES, "balance_two_periods.txt")


def path(name):
    return os.path.join(CASES, name)


def uneven_time(periods, shortest=0.02e-9, longest=0.06e-9, seed=7):
    """A rising time axis of uneven steps, as ngspice's, over whole periods."""
    steps = numpy.random.default_rng(seed).uniform(shortest, longest, int(periods * PERIOD / shortest))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    time = time[time < periods * PERIOD]
    return numpy.append(time, periods * PERIOD)


def ripple(time, level, first, second):
    """A node at level with ripples of the given amplitudes at f and 2f, out of phase with each other."""
    omega = 2 * math.pi * FREQUENCY
    return level + first * numpy.cos(omega * time + 0.3) + second * numpy.sin(2 * omega * time + 1.1)


def waveforms(nodes, periods=12):
    time = uneven_time(periods)
    return Waveforms(time, {name: ripple(time, *values) for name, values in nodes.items()})


def simulate(folder, deck):
    raw = folder / "bench.raw"
    bench = folder / "bench.sp"
    bench.write_text(case(deck).format(raw=raw))
    try:
        run = subprocess.run(["ngspice", "-b", str(bench)], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish in {TIMEOUT} s")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return str(raw)


def write_raw(target, waveforms):
    names = list(waveforms.nodes)
    lines = ["Title: balance check case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(waveforms.time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, 1)]
    lines.append("Values:")
    for point, time in enumerate(waveforms.time):
        lines.append(f" {point}\t{time:.15e}")
        lines += [f"\t{waveforms.nodes[name][point]:.15e}" for name in names]
    target.write_text("\n".join(lines) + "\n")


def rippling_pump(first):
    """A stand-in for xcp5 whose stage nodes ripple 1 mV at 2f and first at f."""
    lines = [THIN_OXIDE, f".subckt xcp5 {PORTS}", "rin vin vss 1k"]
    lines += [f"r{net} {net} vss 1k" for net in INNER if not net.startswith("v")]
    for index, net in enumerate(("v1", "v2", "v3", "v4", "v5", "vout"), 1):
        lines.append(f"b{net} {net} vss v={0.3 * index:g} + {first:g} * sin(2 * pi * 100meg * time) "
                     f"+ 1m * sin(2 * pi * 200meg * time)")
    return "\n".join(lines + [".ends xcp5"]) + "\n"


def test_constant_leaks_nothing_on_a_coarse_uneven_grid():
    time = uneven_time(10, 0.2e-9, 0.4e-9)
    assert component(time, numpy.full_like(time, 1.6), FREQUENCY) == pytest.approx(0, abs=1e-12)


def test_sine_amplitude_on_a_coarse_uneven_grid():
    # straight lines between points up to 0.4 ns apart flatten a 200 MHz sine by up to 2 %,
    # and one of 100 MHz by a quarter of that
    time = uneven_time(10, 0.2e-9, 0.4e-9)
    assert component(time, ripple(time, 1.6, 3e-3, 0), FREQUENCY) == pytest.approx(3e-3, rel=0.005)
    assert component(time, ripple(time, 1.6, 0, 3e-3), 2 * FREQUENCY) == pytest.approx(3e-3, rel=0.02)


@pytest.mark.parametrize("ratio, passed", [(LIMIT * 1.01, False), (LIMIT * 0.99, True)])
def test_limit(ratio, passed):
    report = check(waveforms({"xdut.v1": (0.5, 0, 2e-3), "v5": (1.6, ratio * 5e-3, 5e-3)}), ("v1", "v5"))
    worst = report.worst
    assert worst.net == "v5"
    assert worst.ratio == pytest.approx(ratio, rel=1e-3)
    assert report.passed is passed


@pytest.mark.parametrize("nets", [("v3", "v4"), ("v4", "v3")])
def test_weak_branch_named_in_either_order(nets):
    report = check(waveforms({"xdut.v3": (1.0, 4e-3, 8e-3), "xdut.v4": (1.3, 1e-3, 5e-3)}), nets)
    assert [node.net for node in report.nodes] == list(nets)
    assert report.worst.net == "v3"
    assert report.worst.ratio == pytest.approx(0.5, rel=1e-3)
    assert not report.passed


def test_one_branch_pump_against_hand(tmp_path):
    # one branch delivers I*T into C once a period, a sawtooth of I/(f*C) from peak to peak
    # whose fundamental is (I/(f*C))/pi; the bench's 0.6 ns packet lowers it by 0.4 %
    current, capacitance = 10e-6, 20e-12
    report = check(read_raw(simulate(tmp_path, "balance_one_branch.sp")), ("out",))
    node, = report.nodes
    assert node.fundamental == pytest.approx(current / (FREQUENCY * capacitance) / math.pi, rel=0.02)
    assert node.ratio == pytest.approx(2, rel=0.05)
    assert not report.passed


def test_case_file_against_hand():
    # straight lines through four points a period make triangles, whose fundamental is 8/pi^2 of their peak
    report = check_file(TWO_PERIODS, ("v1", "vout"), periods=2)
    v1, vout = report.nodes
    assert (v1.node, vout.node) == ("xdut.v1", "vout")
    assert v1.second == pytest.approx(0.01 * 8 / math.pi ** 2)
    assert v1.fundamental == pytest.approx(0, abs=1e-12)
    assert vout.ratio == pytest.approx(0.05)
    assert report.worst is vout
    assert report.passed


def test_cases_are_those_of_their_generator():
    sys.path.insert(0, CASES)
    try:
        from balance_cases import cases
    finally:
        sys.path.remove(CASES)
    for name, text in cases().items():
        assert case(name) == text, name


@pytest.mark.parametrize("first, passed", [(0, True), (1, False)])
def test_run_just_short_fails(first, passed):
    # the run's first step is at least 0.02 ns, a five-hundredth of a period
    time = uneven_time(10)[first:]
    nodes = {"vout": ripple(time, 1.6, 0, 1e-3)}
    if passed:
        assert check(Waveforms(time, nodes), ("vout",), periods=10).passed
    else:
        with pytest.raises(CheckError, match="fewer than 10"):
            check(Waveforms(time, nodes), ("vout",), periods=10)


def test_run_too_short_fails():
    with pytest.raises(CheckError, match="fewer than 3"):
        check_file(TWO_PERIODS, ("v1", "vout"), periods=3)


def test_missing_node_fails():
    with pytest.raises(CheckError, match="no voltage of v2 or xdut.v2"):
        check_file(TWO_PERIODS, ("v1", "v2"), periods=2)


def test_node_under_both_names_fails():
    with pytest.raises(CheckError, match="both"):
        check_file(path("balance_both_names.txt"), ("v1",), periods=2)


@pytest.mark.parametrize("second", [0, 0.99e-6])
def test_node_without_ripple_fails(second):
    with pytest.raises(CheckError, match="under the 1e-06 V"):
        check(waveforms({"vout": (1.6, 0, second)}), ("vout",))


def test_least_ripple_passes():
    assert check(waveforms({"vout": (1.6, 0, 1.01e-6)}), ("vout",)).passed


def test_falling_time_fails():
    time = numpy.array([0, 2e-9, 1e-9, 30e-9])
    with pytest.raises(CheckError, match="does not rise"):
        check(Waveforms(time, {"vout": numpy.array([1.0, 1.1, 1.0, 1.1])}), ("vout",), periods=1)


def command(raw, *options):
    return [raw, "--nets", "v1,vout", "--periods", "2", *options]


def test_command_passes(capsys):
    assert main(command(TWO_PERIODS)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "balance_v1", "balance_vout", "balance_worst", "balance_worst_node", "balance_check"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0, abs=1e-12)
    assert lines[1:] == ["balance_vout = 0.05", "balance_worst = 0.05", "balance_worst_node = vout",
                         "balance_check = pass"]


def test_command_fails_past_limit(tmp_path, capsys):
    raw = tmp_path / "weak.raw"
    write_raw(raw, waveforms({"xdut.v1": (0.5, 0, 2e-3), "vout": (1.6, 1e-3, 4e-3)}))
    assert main(command(str(raw))) == 1
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(figures["balance_worst"]) == pytest.approx(0.25, rel=1e-3)
    assert figures["balance_worst_node"] == "vout"
    assert captured.out.splitlines()[-1] == "balance_check = fail"
    assert "vout (vout) ripples" in captured.err


@pytest.mark.parametrize("raw", ["balance_truncated.txt", "balance_garbled.txt", "balance_nan.txt",
                                 "balance_one_branch.sp", None])
def test_command_cannot_read(raw, tmp_path, capsys):
    assert main(command(path(raw) if raw else str(tmp_path / "none.raw"))) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("balance: ")


@pytest.mark.parametrize("options", [("--periods", "3"), ("--nets", "v1,v2")])
def test_command_short_run_or_missing_node(options, capsys):
    assert main(command(TWO_PERIODS, *options)) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("options", [("--frequency", "0"), ("--frequency", "nan"), ("--periods", "0")])
def test_command_refuses_bad_options(options):
    with pytest.raises(SystemExit) as stop:
        main(command(TWO_PERIODS, *options))
    assert stop.value.code == 2


def test_command_without_nets_fails(capsys):
    assert main([TWO_PERIODS, "--nets", ","]) == 2
    assert "no net" in capsys.readouterr().err


def test_module_runs():
    run = subprocess.run([sys.executable, "-m", "gaulay.checks.balance", *command(TWO_PERIODS)], capture_output=True,
                         text=True, timeout=TIMEOUT)
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == "balance_check = pass"


def run_folder(tmp_path, name):
    """A sign-off run's folder holding the case as the bench's raw file."""
    shutil.copyfile(path(name), tmp_path / RAW)
    return str(tmp_path)


def post(monkeypatch, capsys, folder, stages):
    monkeypatch.setenv("SIGNOFF_DIR", folder)
    monkeypatch.setenv("SIGNOFF_STAGES", stages)
    status = main(["--post"])
    captured = capsys.readouterr()
    return status, dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


@pytest.mark.parametrize("stages, nets, worst", [
    ("3", ["v1", "v2", "v3", "vout"], 0.04),
    ("5", ["v1", "v2", "v3", "v4", "v5", "vout"], 0.09),
    ("5.0", ["v1", "v2", "v3", "v4", "v5", "vout"], 0.09)])
def test_post_reads_the_nets_up_to_the_tap(stages, nets, worst, tmp_path, monkeypatch, capsys):
    status, figures, error = post(monkeypatch, capsys, run_folder(tmp_path, "balance_stages.txt"), stages)
    assert status == 0
    assert list(figures) == ["balance"] + [f"balance_{net}" for net in nets]
    assert all(math.isfinite(float(value)) for value in figures.values())
    assert float(figures["balance"]) == pytest.approx(worst, rel=1e-6)
    assert error == ""


def test_post_past_limit_prints_its_figure(tmp_path, monkeypatch, capsys):
    status, figures, error = post(monkeypatch, capsys, run_folder(tmp_path, "balance_past_limit.txt"), "5")
    assert status == 0
    assert float(figures["balance"]) == pytest.approx(LIMIT * 1.01, rel=1e-6)
    assert float(figures["balance_v4"]) == float(figures["balance"])
    assert "v4 (xdut.v4) ripples" in error


def test_post_at_three_stages_leaves_out_the_weak_branch(tmp_path, monkeypatch, capsys):
    status, figures, error = post(monkeypatch, capsys, run_folder(tmp_path, "balance_past_limit.txt"), "3")
    assert status == 0
    assert float(figures["balance"]) == pytest.approx(0.04, rel=1e-6)
    assert "balance_v4" not in figures
    assert error == ""


@pytest.mark.parametrize("stages, says", [(None, "SIGNOFF_STAGES is not set"), ("", "SIGNOFF_STAGES is not set"),
                                          ("0", "'0', not a whole number"), ("6", "'6', not a whole number"),
                                          ("x", "'x', not a whole number"), ("4.5", "'4.5', not a whole number"),
                                          ("nan", "'nan', not a whole number")])
def test_post_refuses_a_bad_stage_count(stages, says, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", run_folder(tmp_path, "balance_stages.txt"))
    if stages is None:
        monkeypatch.delenv("SIGNOFF_STAGES", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_STAGES", stages)
    assert main(["--post"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("balance: ") and says in captured.err


def test_post_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_STAGES", "5")
    assert main(["--post"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is not set" in captured.err


@pytest.mark.parametrize("name, says", [(None, "cannot read"), ("balance_stages_garbled.txt", "not a number"),
                                        ("balance_truncated.txt", "numbers where"),
                                        ("balance_two_periods.txt", "fewer than 10")])
def test_post_cannot_read_the_raw_file(name, says, tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, name) if name else str(tmp_path)
    status, figures, error = post(monkeypatch, capsys, folder, "5")
    assert status == 2
    assert figures == {}
    assert error.startswith("balance: ") and says in error


@pytest.mark.parametrize("options", [("--post", TWO_PERIODS), ("--post", "--nets", "v1"), ()])
def test_post_takes_no_raw_file_or_nets(options):
    with pytest.raises(SystemExit) as stop:
        main(list(options))
    assert stop.value.code == 2


def test_post_module_prints_only_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=run_folder(tmp_path, "balance_past_limit.txt"), SIGNOFF_STAGES="5")
    run = subprocess.run([sys.executable, "-m", "gaulay.checks.balance", "--post"], capture_output=True, text=True,
                         env=environment, timeout=TIMEOUT)
    assert run.returncode == 0
    lines = run.stdout.splitlines()
    assert lines[0] == "balance = 0.101"
    for line in lines:
        name, value = line.split(" = ")
        assert name.isidentifier() and math.isfinite(float(value))


def test_sign_off_prints_the_post_figure():
    with open(os.path.join(ROOT, "signoff", "xcp5.toml"), "rb") as stream:
        configuration = tomllib.load(stream)
    load, = [entry for entry in configuration["bench"] if entry["name"] == "load"]
    assert load["post"] == ".venv/bin/python -m gaulay.checks.balance --post"
    rows = {row["name"]: row for row in configuration["spec"]}
    assert rows["balance"]["at"] == {"stages": [3, 4, 5]}
    assert rows["balance_mc"]["at"] == {"stages": 5} and rows["balance_mc"]["samples"] == 40
    for row in rows.values():
        assert (row["figure"], row["max"], row["stretch"]) == ("load.balance", LIMIT, True)
    fault, = [entry for entry in configuration["fault"] if entry["name"] == "nfet_01v8_switch"]
    assert (fault["command"], fault["says"]) == ("make balance", "balance_check = fail")
    assert "fails" not in fault


@pytest.mark.parametrize("stages", [3, 5])
def test_load_bench_writes_the_stage_nodes_on_every_run(stages, tmp_path, monkeypatch, capsys):
    corner = spice.Corner("synthetic", "tt", 0.2, 27)
    figures = spice.run(bench("load"), rippling_pump(0.2e-3), corner, {"stages": stages}, keep=str(tmp_path),
                        models=False, timeout=TIMEOUT)
    assert figures["vout"] == pytest.approx(1.8, abs=1e-4)
    waveforms = read_raw(str(tmp_path / RAW))
    assert sorted(waveforms.nodes) == ["v5", "vout", "xdut.v1", "xdut.v2", "xdut.v3", "xdut.v4"]
    assert waveforms.time[-1] - waveforms.time[0] > 11 * PERIOD
    report = check(waveforms)
    # straight lines between the bench's steps of 0.9 ns scale a sine's amplitude by
    # sinc squared of pi f h, more at 2f than at f, which reads the ratio 8.5 % high
    step = float(re.search(r"\bstep=([0-9.]+)n\b", bench("load"))[1]) * 1e-9

    def flattened(frequency):
        return (math.sin(math.pi * frequency * step) / (math.pi * frequency * step)) ** 2

    high = flattened(1 / PERIOD) / flattened(2 / PERIOD)
    assert [node.ratio for node in report.nodes] == pytest.approx([0.2 * high] * 6, rel=0.01)
    assert not report.passed
    status, printed, _ = post(monkeypatch, capsys, str(tmp_path), str(stages))
    assert status == 0
    assert list(printed) == ["balance"] + [f"balance_v{index}" for index in range(1, stages + 1)] + ["balance_vout"]
    assert float(printed["balance"]) == pytest.approx(0.2 * high, rel=0.01)
