import subprocess
import sys

import gdstk
import pytest

from gaulay.checks import CheckError
from gaulay.checks.rings import CONTACT_GAP, DUMMY_WIDTH, RING_GAP, check, main
from gaulay.devices.mos import mos
from gaulay.blocks.xcp_stage import RING_CLEARANCE
from gaulay.devices.tap import strip_width, tap
from gaulay.draw import place

from layouts import SIDES, box, gate, guard_ring, mim_array, write

TIMEOUT = 60


def judged(tmp_path, cell):
    return check(write(tmp_path, cell))


def violations(report):
    return [finding for finding in report.findings if finding.startswith("violation")]


def ringed_gate(kind="ptap", gate_well=False, **options):
    cell = gdstk.Cell("ringed")
    guard_ring(cell, kind, 0.0, 0.0, 6.0, 5.0, **options)
    gate(cell, 2.0, 2.0, gate_well)
    return cell


def ringed_device(device, kind, width=4.0, fingers=2):
    """A generator's device inside a generator's tap ring, placed as the stage places its rows."""
    drawn = mos(device, width, 0.5, fingers)
    cell = gdstk.Cell("ringed_" + drawn.name)
    _, extent = place(cell, drawn, 0.0, 0.0)
    outer = extent.grow(RING_CLEARANCE + strip_width())
    ring = tap(kind, outer.width, outer.height)
    place(cell, ring, outer.x0, outer.y0)
    return cell


def test_limits_are_those_of_the_plan():
    assert (CONTACT_GAP, RING_GAP, DUMMY_WIDTH) == (1.0, 2.0, 1.0)


def test_closed_ring_round_nmos_passes(tmp_path):
    report = judged(tmp_path, ringed_device("nfet_03v3_nvt", "ptap"))
    assert violations(report) == []
    assert report.figures["tap_rings"] == 1
    assert report.figures["gates"] == report.figures["gates_enclosed"] == 2


def test_pmos_in_its_own_ntap_ring_passes(tmp_path):
    report = judged(tmp_path, ringed_device("pfet_01v8_lvt", "ntap"))
    assert violations(report) == []
    assert report.figures["gates_enclosed"] == 2


def test_hand_drawn_ring_passes(tmp_path):
    report = judged(tmp_path, ringed_gate())
    assert violations(report) == []
    assert report.findings == ["ptap ring over (0.000, 0.000) to (6.000, 5.000) encloses 1 gate"]


def test_cell_without_tap_or_gate_passes(tmp_path):
    cell = gdstk.Cell("bare")
    box(cell, "met1", 0, 0, 1, 1)
    report = judged(tmp_path, cell)
    assert report.violations == 0
    assert report.figures["tap_rings"] == report.figures["gates"] == report.figures["mim_units"] == 0


@pytest.mark.parametrize("side", SIDES)
def test_ring_with_a_side_left_out_fails(tmp_path, side):
    report = judged(tmp_path, ringed_gate(sides=[name for name in SIDES if name != side]))
    assert report.figures["tap_rings"] == 0
    assert "open ring" in violations(report)[0]
    assert "lies in no closed ptap ring" in violations(report)[1]
    assert report.violations == 2


def test_tap_with_two_holes_fails(tmp_path):
    cell = ringed_gate()
    box(cell, "tap", 2.8, 0.0, 3.2, 5.0)
    report = judged(tmp_path, cell)
    assert "with 2 holes" in violations(report)[0]


@pytest.mark.parametrize("layer", ["licon", "mcon"])
@pytest.mark.parametrize("gap, passed", [(1.01, False), (1.0, True), (0.99, True)])
def test_bare_stretch_of_a_side(tmp_path, layer, gap, passed):
    report = judged(tmp_path, ringed_gate(**{f"{layer}_gaps": {"bottom": gap}}))
    assert (report.violations == 0) is passed
    if not passed:
        assert violations(report) == [f"violation: the ptap ring over (0.000, 0.000) to (6.000, 5.000) has no "
                                      f"{'licon' if layer == 'licon' else 'mcon over li'} for over 1 um "
                                      f"near (3.000, 0.205)"]


def test_bare_corner_fails(tmp_path):
    # the nearest licons start 1.14 and 1.16 um from the outer corner, 1.89 um apart on the centre line
    report = judged(tmp_path, ringed_gate(bare_corner=1.0))
    assert violations(report) == ["violation: the ptap ring over (0.000, 0.000) to (6.000, 5.000) has no licon "
                                  "for over 1 um near (0.320, 0.330)"]


def test_contacts_do_not_reach_across_a_narrow_hole(tmp_path):
    # The hole is 0.3 um high, so the top side's licons lie within 0.5 um of the
    # bottom side's upper edge. The bare stretch on the bottom side still counts.
    cell = gdstk.Cell("narrow")
    guard_ring(cell, "ptap", 0.0, 0.0, 6.0, 1.12, licon_gaps={"bottom": 1.2})
    report = judged(tmp_path, cell)
    assert violations(report) == ["violation: the ptap ring over (0.000, 0.000) to (6.000, 1.120) has no licon "
                                  "for over 1 um near (3.000, 0.205)"]


def test_mcon_off_li_does_not_count(tmp_path):
    report = judged(tmp_path, ringed_gate(li_sides=["bottom", "top", "right"]))
    found = violations(report)
    assert any("has no mcon over li" in finding for finding in found)
    assert any("has a licon without li" in finding for finding in found)


@pytest.mark.parametrize("side", SIDES)
def test_met1_with_a_side_left_out_fails(tmp_path, side):
    report = judged(tmp_path, ringed_gate(metal_sides=[name for name in SIDES if name != side]))
    assert violations(report) == ["violation: the met1 over the ptap ring over (0.000, 0.000) to (6.000, 5.000) "
                                  "is no closed loop round its hole"]


def test_ring_under_no_implant_fails(tmp_path):
    report = judged(tmp_path, ringed_gate(implant=False))
    assert "lies under neither psdm nor nsdm" in violations(report)[0]
    assert report.figures["gates_enclosed"] == 0


def test_pmos_in_ptap_ring_fails(tmp_path):
    report = judged(tmp_path, ringed_device("pfet_01v8_lvt", "ptap"))
    assert report.figures["gates_enclosed"] == 0
    assert report.violations == 2
    assert all("in n-well lies in no closed ntap ring of its well" in finding for finding in violations(report))


def test_pmos_outside_any_ring_fails(tmp_path):
    cell = gdstk.Cell("lone")
    place(cell, mos("pfet_01v8_lvt", 4.0, 0.5, 2), 0.0, 0.0)
    report = judged(tmp_path, cell)
    assert report.figures["tap_rings"] == 0
    assert report.violations == 2


def test_nmos_outside_its_ring_fails(tmp_path):
    cell = ringed_gate()
    gate(cell, 8.0, 2.0)
    report = judged(tmp_path, cell)
    assert violations(report) == ["violation: the gate at (9.000, 2.500) outside n-well lies in no closed ptap ring"]


@pytest.mark.parametrize("well, passed", [("whole", True), ("loop", False)])
def test_pmos_in_ntap_ring_needs_the_ring_well(tmp_path, well, passed):
    report = judged(tmp_path, ringed_gate("ntap", gate_well=True, well=well))
    assert (report.violations == 0) is passed
    if not passed:
        assert violations(report) == ["violation: the gate at (3.000, 2.500) in n-well lies in no closed ntap "
                                      "ring of its well"]


def two_rings(bad_first):
    cell = gdstk.Cell("two_rings")
    bad, good = {"licon_gaps": {"bottom": 1.2}}, {}
    for x, options in ((0.0, bad), (10.0, good)) if bad_first else ((0.0, good), (10.0, bad)):
        guard_ring(cell, "ptap", x, 0.0, x + 6.0, 5.0, **options)
        gate(cell, x + 2.0, 2.0)
    return cell


@pytest.mark.parametrize("bad_first", [True, False])
def test_one_bad_ring_of_two_fails_in_either_order(tmp_path, bad_first):
    report = judged(tmp_path, two_rings(bad_first))
    assert report.figures["tap_rings"] == 2
    assert report.figures["gates_enclosed"] == 2
    found = violations(report)
    assert len(found) == 1
    assert f"ring over ({0.0 if bad_first else 10.0:.3f}, 0.000)" in found[0]


def mim_case(**options):
    cell = gdstk.Cell("mim_case")
    mim_array(cell, **options)
    return cell


def test_complete_dummy_ring_passes(tmp_path):
    report = judged(tmp_path, mim_case())
    assert report.violations == 0
    assert (report.figures["mim_units"], report.figures["mim_dummies"]) == (16, 12)
    assert (report.figures["mim_arrays"], report.figures["mim_arrays_with_ring"]) == (1, 1)


@pytest.mark.parametrize("missing, found", [
    ((3, 1), ["(8.000, 4.000) to (10.000, 6.000) has no unit at its bottom right, right, top right",
              "(8.000, 8.000) to (10.000, 10.000) has no unit at its bottom right"]),
    ((3, 3), ["(8.000, 8.000) to (10.000, 10.000) has no unit at its top right"]),
    ((0, 2), ["(4.000, 4.000) to (6.000, 6.000) has no unit at its top left",
              "(4.000, 8.000) to (6.000, 10.000) has no unit at its bottom left, left, top left"]),
])
def test_deleted_dummy_fails(tmp_path, missing, found):
    report = judged(tmp_path, mim_case(missing=[missing]))
    assert violations(report) == [f"violation: the active mim unit over {text}" for text in found]


def test_untied_dummy_counts_as_active(tmp_path):
    report = judged(tmp_path, mim_case(untied=[(3, 1)]))
    assert report.figures["mim_dummies"] == 11
    assert violations(report) == ["violation: the active mim unit over (12.000, 4.000) to (14.000, 6.000) has no "
                                  "unit at its bottom right, right, top right"]


@pytest.mark.parametrize("gap, passed", [(2.0, True), (2.05, False)])
def test_ring_gap(tmp_path, gap, passed):
    report = judged(tmp_path, mim_case(gaps_x=(2.0, 2.0, gap)))
    assert (report.violations == 0) is passed
    assert report.figures["mim_arrays"] == (1 if passed else 2)


@pytest.mark.parametrize("width, passed", [(0.75, False), (0.85, True)])
def test_dummy_reach_past_the_unit(tmp_path, width, passed):
    # the dummy column's far edge lies 0.2 + width from the active units
    report = judged(tmp_path, mim_case(widths=(2.0, 2.0, 2.0, width), gaps_x=(2.0, 2.0, 0.2)))
    assert (report.violations == 0) is passed


@pytest.mark.parametrize("bad_first", [True, False])
def test_one_bad_array_of_two_fails_in_either_order(tmp_path, bad_first):
    cell = gdstk.Cell("two_arrays")
    mim_array(cell, missing=[(3, 3)] if bad_first else [])
    mim_array(cell, missing=[] if bad_first else [(3, 3)], x=30.0)
    report = judged(tmp_path, cell)
    assert report.figures["mim_arrays_with_ring"] == 2
    found = violations(report)
    assert len(found) == 1
    assert f"over ({8.0 if bad_first else 38.0:.3f}, 8.000)" in found[0]


def test_array_without_dummy_claims_no_ring(tmp_path):
    report = judged(tmp_path, mim_case(widths=(2.0,), heights=(2.0, 2.0), gaps_x=(), gaps_y=(2.0,),
                                       active=((0, 0), (0, 1))))
    assert report.violations == 0
    assert report.figures["mim_arrays_with_ring"] == 0
    assert "claims no ring" in report.findings[0]


def test_stage_passes(stage):
    _, stem = stage
    report = check(stem + ".gds")
    assert report.violations == 0
    assert report.figures["tap_rings"] == 3
    assert report.figures["gates"] == report.figures["gates_enclosed"]
    assert (report.figures["mim_units"], report.figures["mim_dummies"]) == (4, 0)


def run(*paths):
    return subprocess.run([sys.executable, "-m", "gaulay.checks.rings", *paths], capture_output=True, text=True,
                          timeout=TIMEOUT)


def test_command_line_pass_and_fail(tmp_path):
    good = write(tmp_path, ringed_gate(), name="good")
    bad = write(tmp_path, ringed_gate(metal_sides=["top"]), name="bad")
    passed = run(good)
    assert passed.returncode == 0
    assert passed.stdout.splitlines()[-1] == "rings_check = pass"
    failed = run(good, bad)
    assert failed.returncode == 1
    assert failed.stdout.splitlines()[-1] == "rings_check = fail"


def unreadable(tmp_path, capsys, path):
    assert main([path]) == 2
    output = capsys.readouterr()
    assert "rings_check" not in output.out
    return output.err


def test_missing_file_exits_2(tmp_path, capsys):
    assert "no layout" in unreadable(tmp_path, capsys, str(tmp_path / "absent.gds"))


def test_garbled_file_exits_2(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert "cannot read" in unreadable(tmp_path, capsys, str(path))


def test_two_top_cells_exit_2(tmp_path, capsys):
    path = write(tmp_path, ringed_gate(), mim_case())
    assert "2 top cells" in unreadable(tmp_path, capsys, path)


def test_file_without_cells_exits_2(tmp_path, capsys):
    path = str(tmp_path / "empty.gds")
    gdstk.Library().write_gds(path)
    assert "no top cell" in unreadable(tmp_path, capsys, path)


def test_non_rectangular_capm_exits_2(tmp_path, capsys):
    cell = mim_case()
    box(cell, "capm", 2.0, 0.0, 3.0, 1.0)
    path = write(tmp_path, cell)
    with pytest.raises(CheckError, match="not a rectangle"):
        check(path)
    assert "not a rectangle" in unreadable(tmp_path, capsys, path)


def test_bad_file_among_good_exits_2(tmp_path, capsys):
    good = write(tmp_path, ringed_gate(), name="good")
    assert main([good, str(tmp_path / "absent.gds")]) == 2
    assert "rings_check" not in capsys.readouterr().out
