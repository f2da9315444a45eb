import subprocess
import sys

import gdstk
import pytest

from gaulay.checks.centroid import TOLERANCE, main

from layouts import box, label, write

TIMEOUT = 60
PITCH = 1.5
LENGTH = 0.5
STACK = ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")


def stack(cell, x, y, bottom, top):
    """Pads and cuts at (x, y) from one routing layer up to another."""
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for layer in layers:
        half = 0.1 if layer in ("mcon", "via", "via2", "via3") else 0.25
        box(cell, layer, x - half, y - half, x + half, y + half)


def gate_row(gates, shift=None, net_a="gate_a", net_b="gate_b"):
    """Gates on one diffusion 2 um wide, each given by its net ("a" or "b"), left edge and length.

    The a gates reach up to an li bar with a stack to met2, the b gates down to an li bar.
    """
    cell = gdstk.Cell("row")
    left = min(x for _, x, _ in gates) - 0.5
    right = max(x + length for _, x, length in gates) + 0.5
    box(cell, "diff", left, 0.0, right, 2.0)
    bars = {"a": [], "b": []}
    for net, x, length in gates:
        if net == "a":
            box(cell, "poly", x, -0.13, x + length, 2.6)
            box(cell, "licon", x + length / 2 - 0.085, 2.3, x + length / 2 + 0.085, 2.47)
        else:
            box(cell, "poly", x, -0.6, x + length, 2.13)
            box(cell, "licon", x + length / 2 - 0.085, -0.47, x + length / 2 + 0.085, -0.3)
        bars[net].append((x, x + length))
    ordered = sorted((x, x + length) for _, x, length in gates)
    for (_, end), (start, _) in zip(ordered, ordered[1:]):
        middle = (end + start) / 2
        box(cell, "licon", middle - 0.085, 0.9, middle + 0.085, 1.07)
        box(cell, "li", middle - 0.085, 0.82, middle + 0.085, 1.15)
    a0, a1 = min(x0 for x0, _ in bars["a"]), max(x1 for _, x1 in bars["a"])
    box(cell, "li", a0, 2.22, a1, 2.55)
    stack(cell, a0 + 0.25, 2.8, "li", "met2")
    box(cell, "li", a0, 2.22, a0 + 0.5, 3.05)
    if net_a:
        label(cell, "met2", net_a, a0 + 0.25, 2.8)
    b0, b1 = min(x0 for x0, _ in bars["b"]), max(x1 for _, x1 in bars["b"])
    box(cell, "li", b0, -0.55, b1, -0.22)
    if net_b:
        label(cell, "li", net_b, b0 + 0.1, -0.4)
    return cell


def abba(moved=0.0):
    return gate_row([("a", moved, LENGTH), ("b", PITCH, LENGTH), ("b", 2 * PITCH, LENGTH), ("a", 3 * PITCH, LENGTH)])


def abab():
    return gate_row([("a", 0.0, LENGTH), ("b", PITCH, LENGTH), ("a", 2 * PITCH, LENGTH), ("b", 3 * PITCH, LENGTH)])


def judged(tmp_path, capsys, cell, nets="gate_a,gate_b", *options):
    status = main([write(tmp_path, cell), "--nets", nets, *options])
    output = capsys.readouterr()
    lines = output.out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    return status, lines, figures, output.err


def test_default_tolerance_is_that_of_the_plan():
    assert TOLERANCE == 0.01


def test_abba_passes(tmp_path, capsys):
    status, lines, figures, _ = judged(tmp_path, capsys, abba())
    assert status == 0
    assert lines == [
        "net gate_a: 2 gates of 2 um2 in all, centroid (2.5000, 1.0000)",
        "net gate_b: 2 gates of 2 um2 in all, centroid (2.5000, 1.0000)",
        "centroid_distance = 0.0000",
        "centroid_tolerance = 0.01",
        "centroid_check = pass",
    ]


# moving one of the two a gates moves their centroid by half as much
@pytest.mark.parametrize("moved, distance, status", [
    (0.005, 0.0025, 0),
    (0.015, 0.0075, 0),
    (0.019, 0.0095, 0),
    (0.021, 0.0105, 1),
    (-0.021, 0.0105, 1),
])
def test_abba_with_one_gate_moved(tmp_path, capsys, moved, distance, status):
    code, _, figures, _ = judged(tmp_path, capsys, abba(moved))
    assert code == status
    assert float(figures["centroid_distance"]) == pytest.approx(distance, abs=1e-4)
    assert figures["centroid_check"] == ("pass" if status == 0 else "fail")


def test_abab_fails_by_the_pitch(tmp_path, capsys):
    status, _, figures, _ = judged(tmp_path, capsys, abab())
    assert status == 1
    assert float(figures["centroid_distance"]) == pytest.approx(PITCH)


@pytest.mark.parametrize("tolerance, status", [("1.5", 0), ("1.49", 1)])
def test_tolerance_option(tmp_path, capsys, tolerance, status):
    assert judged(tmp_path, capsys, abab(), "gate_a,gate_b", "--tolerance", tolerance)[0] == status


def test_nets_in_either_order_give_one_distance(tmp_path, capsys):
    forward = judged(tmp_path, capsys, abba(0.021))[2]["centroid_distance"]
    backward = judged(tmp_path, capsys, abba(0.021), "gate_b,gate_a")[2]["centroid_distance"]
    assert forward == backward == "0.0105"


def test_gate_areas_weigh_the_centroid(tmp_path, capsys):
    # a: 2 um2 at x 0.5 and 1 um2 at x 4.75, (2 * 0.5 + 1 * 4.75) / 3 = 1.916667
    # b: 1 um2 each at x 1.75 and 3.25, 2.5
    cell = gate_row([("a", 0.0, 1.0), ("b", PITCH, LENGTH), ("b", 2 * PITCH, LENGTH), ("a", 3 * PITCH, LENGTH)])
    status, lines, figures, _ = judged(tmp_path, capsys, cell)
    assert status == 1
    assert lines[0] == "net gate_a: 2 gates of 3 um2 in all, centroid (1.9167, 1.0000)"
    assert float(figures["centroid_distance"]) == pytest.approx(2.5 - 5.75 / 3, abs=1e-4)


def test_via3_over_capm_joins_no_nets(tmp_path, capsys):
    # the b label sits on met4 over a capm whose met3 plate carries gate_a; only
    # via3 off the capm takes gate_b down to its gates
    cell = abba()
    box(cell, "met2", 0.0, 2.55, 9.0, 3.05)
    stack(cell, 8.75, 2.8, "met2", "met3")
    box(cell, "met3", 8.5, 2.5, 12.0, 6.0)
    box(cell, "capm", 9.0, 3.0, 11.5, 5.5)
    box(cell, "via3", 10.0, 4.0, 10.2, 4.2)
    box(cell, "met4", 9.8, 3.8, 14.25, 4.4)
    label(cell, "met4", "gate_b_top", 10.1, 4.1)
    stack(cell, 14.0, 4.1, "li", "met4")
    box(cell, "li", 1.5, -0.55, 14.25, -0.22)
    box(cell, "li", 13.75, -0.55, 14.25, 4.35)
    status, _, figures, error = judged(tmp_path, capsys, cell, "gate_a,gate_b_top")
    assert error == ""
    assert status == 0
    assert figures["centroid_distance"] == "0.0000"


def unjudged(tmp_path, capsys, path, nets="gate_a,gate_b", *options):
    assert main([str(path), "--nets", nets, *options]) == 2
    output = capsys.readouterr()
    assert "centroid_check" not in output.out
    return output.err


def test_missing_label_exits_2(tmp_path, capsys):
    assert "has no label gate_b" in unjudged(tmp_path, capsys, write(tmp_path, gate_row(
        [("a", 0.0, LENGTH), ("b", PITCH, LENGTH)], net_b=None)))


def test_net_without_gate_exits_2(tmp_path, capsys):
    cell = abba()
    box(cell, "met1", 20.0, 0.0, 21.0, 1.0)
    label(cell, "met1", "spare", 20.5, 0.5)
    assert "the net spare reaches no gate" in unjudged(tmp_path, capsys, write(tmp_path, cell), "gate_a,spare")


def test_label_off_its_metal_exits_2(tmp_path, capsys):
    cell = abba()
    label(cell, "met3", "gate_b", 30.0, 30.0)
    assert "lies on no met3" in unjudged(tmp_path, capsys, write(tmp_path, cell))


def test_labels_of_one_net_exit_2(tmp_path, capsys):
    cell = abba()
    label(cell, "li", "gate_c", 0.1, 2.4)
    assert "lie on one net" in unjudged(tmp_path, capsys, write(tmp_path, cell), "gate_a,gate_c")


def test_missing_file_exits_2(tmp_path, capsys):
    assert "no layout" in unjudged(tmp_path, capsys, tmp_path / "absent.gds")


def test_garbled_file_exits_2(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("no stream at all\n")
    assert "cannot read" in unjudged(tmp_path, capsys, path)


@pytest.mark.parametrize("nets", ["gate_a", "gate_a,gate_a", "gate_a,gate_b,gate_c", "gate_a,"])
def test_bad_net_list_exits_2(tmp_path, capsys, nets):
    assert "--nets" in unjudged(tmp_path, capsys, write(tmp_path, abba()), nets)


@pytest.mark.parametrize("tolerance", ["-0.01", "nan"])
def test_bad_tolerance_exits_2(tmp_path, capsys, tolerance):
    assert "tolerance" in unjudged(tmp_path, capsys, write(tmp_path, abba()), "gate_a,gate_b",
                                   "--tolerance", tolerance)


def test_command_line(tmp_path):
    path = write(tmp_path, abab())
    run = subprocess.run([sys.executable, "-m", "gaulay.checks.centroid", path, "--nets", "gate_a,gate_b"],
                         capture_output=True, text=True, timeout=TIMEOUT)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "centroid_check = fail"
