import os
import re
import shlex
import subprocess
import sys

import pytest

from gaulay.cli import main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "prim_bad_input.txt")
COMMAND_CASES = os.path.join(ROOT, "tests", "cases", "command_bad_input.txt")
TYPED = [
    "gaulay prim pair --dev nfet_03v3_nvt --w 20 --l 0.5 --fingers 8 --style cc -o build/pair.gds",
    "gaulay prim capmim --dev cap_mim_m3_1 --c 5p --dummies 1",
    "gaulay prim ring --kind ptap --around pair",
    "gaulay prim mirror --dev pfet_01v8_lvt --l 0.35 --ratio 1:4",
    "gaulay prim tgate",
]


def bad_cases(path=CASES):
    cases = []
    with open(path) as stream:
        for line in stream:
            if line.strip() and not line.startswith("#"):
                flag, arguments = line.split(None, 1)
                cases.append(pytest.param(flag, shlex.split(arguments), id=arguments.strip()))
    return cases


def snapshot(folder):
    found = {}
    for base, _, names in os.walk(folder):
        for name in names:
            path = os.path.join(base, name)
            with open(path, "rb") as stream:
                found[os.path.relpath(path, folder)] = stream.read()
    return found


@pytest.fixture
def drawn_before(tmp_path, monkeypatch):
    """A folder in which a pair, a mirror and their ring were written first."""
    monkeypatch.chdir(tmp_path)
    assert main(["prim", "pair", "--dev", "nfet_01v8", "--w", "4", "--l", "0.15", "--fingers", "4", "-o",
                 "build/pair.gds"]) == 0
    assert main(["prim", "ring", "--kind", "ptap", "--around", "pair", "-o", "build/cell"]) == 0
    return tmp_path


@pytest.mark.parametrize("flag, arguments", bad_cases() + bad_cases(COMMAND_CASES))
def test_bad_input_names_argument_and_leaves_files(drawn_before, capsys, flag, arguments):
    before = snapshot(drawn_before)
    capsys.readouterr()
    outputs = [[]] if "-o" in arguments else [[], ["-o", "build/cell"]]
    for output in outputs:
        try:
            status = main(arguments + output)
        except SystemExit as stop:
            status = stop.code
        assert status == 2
        assert f"argument {flag}:" in capsys.readouterr().err
        assert snapshot(drawn_before) == before


def test_case_file_has_every_command():
    commands = {arguments[1] for _, arguments in (case.values for case in bad_cases())}
    assert commands == {"pair", "mirror", "capmim", "ring", "tgate"}


def test_typed_commands_run_as_typed(tmp_path):
    gaulay = os.path.join(os.path.dirname(sys.executable), "gaulay")
    for command in TYPED:
        words = shlex.split(command)
        result = subprocess.run([gaulay] + words[1:], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stderr
    written = sorted(os.listdir(tmp_path / "build"))
    assert "pair.gds" in written and "pair_ptap_ring.gds" in written
    assert len([name for name in written if name.endswith(".gds")]) == 5
    for name in written:
        if name.endswith(".gds"):
            stem = tmp_path / "build" / name[:-4]
            assert os.path.getsize(f"{stem}.spice") > 0 and os.path.getsize(f"{stem}.pins") > 0


def inner_of(stem):
    with open(f"{stem}.spice") as stream:
        return re.search(r"^Xinner .* (\w+)$", stream.read(), re.MULTILINE).group(1)


def test_around_takes_the_cell_under_build_whatever_was_written_since(drawn_before, capsys):
    assert main(["prim", "pair", "--dev", "nfet_01v8", "--w", "8", "--l", "0.15", "--fingers", "4", "-o",
                 "build/other"]) == 0
    capsys.readouterr()
    assert main(["prim", "ring", "--kind", "ntap", "--around", "pair", "-o", "build/wrapped"]) == 0
    assert "wraps pair from build/pair.gds" in capsys.readouterr().out
    assert inner_of("build/wrapped") == "pair"
    assert not os.path.exists("build/last")


@pytest.mark.parametrize("target", ["build/other", "build/other.gds", "other"])
def test_around_takes_a_path_or_a_name_under_build(drawn_before, capsys, target):
    assert main(["prim", "pair", "--dev", "nfet_01v8", "--w", "8", "--l", "0.15", "--fingers", "4", "-o",
                 "build/other"]) == 0
    assert main(["prim", "ring", "--kind", "ptap", "--around", target, "-o", "build/wrapped"]) == 0
    assert "wraps other from build/other.gds" in capsys.readouterr().out
    assert inner_of("build/wrapped") == "other"


def test_around_a_file_that_is_no_cell_names_only_that_file(drawn_before, capsys):
    (drawn_before / "README.md").write_text("gaulay\n")
    assert main(["prim", "ring", "--kind", "ptap", "--around", "README.md"]) == 2
    error = capsys.readouterr().err
    assert "argument --around: 'README.md' is a file but not the GDS of a cell" in error
    assert "build/README.md" not in error


@pytest.mark.parametrize("mask", [0o022, 0o027])
def test_written_files_take_the_mode_of_other_output(tmp_path, monkeypatch, mask):
    monkeypatch.chdir(tmp_path)
    old = os.umask(mask)
    try:
        assert main(["device", "mim", "--c", "1p", "-o", "build/unit"]) == 0
        assert main(["schematic", "xcp5", "-o", "build/xcp5.spice"]) == 0
    finally:
        os.umask(old)
    for name in ("unit.gds", "unit.spice", "unit.pins", "xcp5.spice"):
        assert os.stat(tmp_path / "build" / name).st_mode & 0o777 == 0o666 & ~mask


@pytest.mark.parametrize("arguments", [
    ["device", "mos", "--dev", "nfet_01v8", "--w", "20", "--l", "20.2"],
    ["device", "mos", "--dev", "nfet_01v8", "--w", "240", "--l", "0.15", "--fingers", "24"],
    ["device", "mim", "--c", "20p"],
    ["device", "tap", "--kind", "ptap", "--width", "100", "--height", "1", "--strip"],
    ["device", "contact", "--base", "ndiff", "--width", "100", "--height", "1"],
    ["prim", "capmim", "--c", "0.25p", "--rows", "10", "--columns", "10", "--dummies", "3"],
    ["prim", "pair", "--dev", "nfet_01v8", "--w", "4", "--l", "0.15", "--fingers", "4", "--dummies", "4"],
])
def test_sizes_at_their_bounds_are_drawn(tmp_path, arguments):
    assert main(arguments + ["-o", str(tmp_path / "cell")]) == 0
    assert os.path.getsize(tmp_path / "cell.gds") > 0


def test_fixed_list_is_drawn_and_signed_off():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "prims.toml"), "rb") as stream:
        cells = tomllib.load(stream)["library"]["cells"]
    with open(os.path.join(ROOT, "Makefile")) as stream:
        makefile = stream.read()
    drawn = re.findall(r"-o build/prims/(\w+)$", makefile, re.MULTILINE)
    assert len(cells) >= 12
    assert sorted(drawn) == sorted(cells)
