import math
import os
import re
import shutil

import pytest

from gaulay import spice
from gaulay.model import start

from conftest import BENCHES, CASES, bench, case

TT = spice.Corner("tt", "tt", 0.2, 27)
TT_COLD = spice.Corner("tt_cold", "tt", 0.2, -20)
SS = spice.Corner("ss_room", "ss", 0.2, 27)
RUNS = os.path.join(CASES, "start_runs")
THICKNESS = {"ss": 4.3e-9, "tt": 4.148e-9, "ff": 4.0e-9}
VALUES = tuple(0.1 * index for index in range(1, 27))


def line(tap=5, load="1E-05", vteg=0.2, converged=1, estimate=0.0005, level=1.6, values=VALUES):
    return " ".join([str(tap), load, str(vteg), str(converged), str(estimate), str(level)]
                    + [f"{value:g}" for value in values])


@pytest.mark.parametrize("corners", [[TT, TT_COLD], [TT_COLD, TT]])
@pytest.mark.parametrize("folder, name", [("tt_cold_stages_5", "tt_cold"), ("tt_stages_5", "tt"),
                                          ("tt_stages_5.0", "tt"), ("tt", "tt"), ("tt_cold", "tt_cold")])
def test_folder_names_its_longest_corner_in_either_order(corners, folder, name):
    assert start.corner_of(folder, corners).name == name


@pytest.mark.parametrize("folder", ["nokit_stages_5", "ttx_stages_5", ""])
def test_folder_without_a_corner_fails(folder):
    with pytest.raises(start.TableError):
        start.corner_of(folder, [TT, TT_COLD])


def test_line_gives_its_row():
    row, = start.parse(line(tap=4, load="1e-06", converged=-1, estimate=0.0021, level=1.4), TT_COLD, "case")
    assert row.key == ("tt", -20, 0.2, 4, 1e-6)
    assert row.values == pytest.approx(VALUES)
    assert (row.level, row.estimate, row.converged) == (1.4, 0.0021, False)


@pytest.mark.parametrize("text", [
    "", "\n\n", line()[:-4], line() + " 1.0", line().replace("0.2", "two", 1), line(values=VALUES[:-1] + (math.nan,)),
    line(tap=6), line(tap=4.5), line(converged=0), line(converged=2), line(estimate=-0.001)])
def test_garbled_record_fails(text):
    with pytest.raises(start.TableError):
        start.parse(text, TT, "case")


def test_process_the_benches_cannot_tell_fails():
    with pytest.raises(start.TableError):
        start.parse(line(), spice.Corner("sf_room", "sf", 0.2, 27), "case")


def test_runs_give_one_row_a_key():
    rows = start.collect(RUNS, [TT, TT_COLD])
    assert [row.key for row in rows] == [("tt", -20, 0.2, 5, 1e-5), ("tt", 27, 0.2, 5, 1e-6), ("tt", 27, 0.2, 5, 1e-5)]


def test_missing_record_fails(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    os.remove(tmp_path / "runs" / "steps" / "spec" / "steps" / "tt" / start.RECORD)
    with pytest.raises(start.TableError, match="missing"):
        start.collect(str(tmp_path / "runs"), [TT, TT_COLD])


def test_missing_bench_fails(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs" / "steps")
    with pytest.raises(start.TableError, match="steps"):
        start.collect(str(tmp_path / "runs"), [TT, TT_COLD])


def test_second_row_for_a_key_fails(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    record = tmp_path / "runs" / "load" / "spec" / "load" / "tt_stages_5" / start.RECORD
    record.write_text(record.read_text() * 2)
    with pytest.raises(start.TableError, match="second"):
        start.collect(str(tmp_path / "runs"), [TT, TT_COLD])


def row(level, estimate=0.0005, converged=True, tap=5):
    return start.Row("tt", 27, 0.2, tap, 1e-5, VALUES, level, estimate, converged)


@pytest.mark.parametrize("rows", [[row(1.6), row(1.6, converged=False, tap=4)],
                                  [row(1.6, converged=False, tap=4), row(1.6)]])
def test_unconverged_run_gives_no_row_in_either_order(rows):
    kept, left = start.settled(rows)
    assert [entry.tap for entry in kept] == [5] and [entry.tap for entry in left] == [4]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("gap, refused", [(0.00103, True), (0.00101, False)])
def test_level_that_moved_past_both_estimates_is_refused(sign, gap, refused):
    # finding S2: a run that started from a row of an unconverged run stops short of its
    # level with a small estimate of its own; 0.5 mV and 0.5 mV allow 1.02 mV with print
    earlier = [row(1.6), row(1.3, tap=4)]
    later = [row(1.6 + sign * gap), row(1.3, tap=4)]
    assert bool(start.moved(later, earlier)) is refused
    assert not start.moved(earlier, [])


def test_committed_table_was_written_for_the_present_layout():
    # finding S7: a table of another layout can cost more than time where a slow mode hides
    with open(os.path.join(BENCHES, "start_table.inc")) as stream:
        assert f"the digest {start.fingerprint()};" in stream.read()


def test_digest_follows_the_layout_sources(tmp_path):
    for entry in start.LAYOUT:
        source = os.path.join(spice.ROOT, entry)
        if os.path.isdir(source):
            shutil.copytree(source, tmp_path / entry, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            os.makedirs(os.path.dirname(tmp_path / entry), exist_ok=True)
            shutil.copy(source, tmp_path / entry)
    assert start.fingerprint(str(tmp_path)) == start.fingerprint()
    with open(tmp_path / "gaulay" / "tech.py", "a") as stream:
        stream.write("\n")
    assert start.fingerprint(str(tmp_path)) != start.fingerprint()
    os.remove(tmp_path / "gaulay" / "tech.py")
    with pytest.raises(start.TableError):
        start.fingerprint(str(tmp_path))


def lookup(table, corner, thickness=None, tap=5, load=1e-5, vteg=0.2, folder=None):
    """What benches/start.inc finds in a table for a run at the given values."""
    path = os.path.join(folder, "table.inc")
    with open(path, "w") as stream:
        stream.write(table)
    with open(os.path.join(BENCHES, "start.inc")) as stream:
        included = stream.read().replace(".include start_table.inc", f".include {path}")
    body = case("start_lookup.sp").replace("LOOKUP", included)
    body = body.replace("THICKNESS", f"{thickness or THICKNESS[corner.process]:g}")
    body = body.replace("TAP", str(tap)).replace("LOAD", f"{load:g}").replace("VTEG", f"{vteg:g}")
    return spice.run(body, "", corner, models=False, timeout=60)


@pytest.fixture
def table():
    rows = [start.Row("ss", 27, 0.2, 5, 1e-5, VALUES), start.Row("tt", 27, 0.2, 5, 1e-5, tuple(reversed(VALUES))),
            start.Row("tt", 27, 0.2, 5, 1e-6, tuple(2 * value for value in VALUES)),
            start.Row("ff", -20, 0.2, 3, 1e-5, tuple(3 * value for value in VALUES))]
    return start.text(rows, "0000000", "0123456789abcdef")


def test_generated_table_names_its_layout(table):
    assert "commit 0000000," in table and "digest 0123456789abcdef;" in table


@pytest.mark.parametrize("corner, tap, load, first, last", [
    (SS, 5, 1e-5, 0.1, 2.6), (TT, 5, 1e-5, 2.6, 0.1), (TT, 5, 1e-6, 0.2, 5.2),
    (spice.Corner("ff_cold", "ff", 0.2, -20), 3, 1e-5, 0.3, 7.8)])
def test_run_takes_its_own_row(table, tmp_path, corner, tap, load, first, last):
    figures = lookup(table, corner, tap=tap, load=load, folder=str(tmp_path))
    assert figures["found"] == 1
    assert figures["first"] == pytest.approx(first)
    assert figures["last"] == pytest.approx(last)


@pytest.mark.parametrize("change", [{"tap": 4}, {"load": 2e-5}, {"vteg": 0.2 + 2e-6}, {"vteg": 0.2 - 2e-6},
                                    {"corner": spice.Corner("tt_warm", "tt", 0.2, 28)},
                                    {"corner": spice.Corner("ff_room", "ff", 0.2, 27)}])
def test_run_without_a_row_keeps_its_start(table, tmp_path, change):
    values = dict({"corner": TT, "tap": 5, "load": 1e-5, "vteg": 0.2}, **change)
    figures = lookup(table, folder=str(tmp_path), **values)
    assert figures["found"] == 0
    assert figures["first"] == 0 and figures["last"] == 0


@pytest.mark.parametrize("thickness, process", [(4.3e-9, 1), (4.21e-9, 1), (4.19e-9, 0), (4.148e-9, 0), (4.11e-9, 0),
                                                (4.09e-9, -1), (4.0e-9, -1)])
def test_oxide_thickness_tells_the_process(table, tmp_path, thickness, process):
    assert lookup(table, TT, thickness=thickness, folder=str(tmp_path))["process"] == process


def test_table_without_its_file_fails(tmp_path):
    with open(os.path.join(BENCHES, "start.inc")) as stream:
        included = stream.read().replace(".include start_table.inc", f".include {tmp_path / 'absent.inc'}")
    body = case("start_lookup.sp").replace("LOOKUP", included).replace("THICKNESS", "4.148e-9")
    body = body.replace("TAP", "5").replace("LOAD", "1e-5").replace("VTEG", "0.2")
    with pytest.raises(spice.SimulationError):
        spice.run(body, "", TT, models=False, timeout=60)


def test_run_from_a_wrong_table_reaches_the_same_level(cells, tmp_path):
    # every node of the tt row 0.3 V high, against the committed row
    right = bench("load")
    with open(os.path.join(BENCHES, "start_table.inc")) as stream:
        rows = stream.read()
    assert "if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12" in rows
    wrong_rows = []
    for text in rows.splitlines():
        if text.strip().startswith("compose start values"):
            values = [float(value) + 0.3 for value in text.split()[3:]]
            text = "  compose start values " + " ".join(f"{value:.6g}" for value in values)
        wrong_rows.append(text)
    path = tmp_path / "wrong.inc"
    path.write_text("\n".join(wrong_rows) + "\n")
    with open(os.path.join(BENCHES, "start.inc")) as stream:
        included = stream.read().replace(".include start_table.inc", f".include {path}")
    wrong = right.replace(".include start.inc", included)
    folders = [tmp_path / "right", tmp_path / "wrong"]
    figures = [spice.run(body, cells, spice.corner("tt"), {"stages": 5}, keep=str(folder))
               for body, folder in zip((right, wrong), folders)]
    # the first sample, the output's first 100 ns, shows where each run started
    first = [float(re.search(r"^offset\s*=\s*(\S+)", (folder / "run.log").read_text(), re.MULTILINE)[1])
             for folder in folders]
    assert first[1] - figures[1]["vout"] > 0.2
    assert abs(first[0] - figures[0]["vout"]) < 0.05
    assert figures[0]["drift"] <= 1.0 and figures[1]["drift"] <= 1.0
    gap = abs(figures[0]["vout"] - figures[1]["vout"]) * 1e3
    assert gap <= figures[0]["drift"] + figures[1]["drift"]
