import os
import re
import shlex
import subprocess
import sys

import pytest

from gaulay.cli import main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "prim_bad_input.txt")
TYPED = [
    "gaulay prim pair --dev nfet_03v3_nvt --w 20 --l 0.5 --fingers 8 --style cc -o build/pair.gds",
    "gaulay prim capmim --dev cap_mim_m3_1 --c 5p --dummies 1",
    "gaulay prim ring --kind ptap --around pair",
    "gaulay prim mirror --dev pfet_01v8_lvt --l 0.35 --ratio 1:4",
    "gaulay prim tgate",
]


def bad_cases():
    cases = []
    with open(CASES) as stream:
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


@pytest.mark.parametrize("flag, arguments", bad_cases())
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


def test_around_takes_the_last_pair_written(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for stem in ("build/first", "build/second"):
        assert main(["prim", "pair", "--dev", "nfet_01v8", "--w", "4", "--l", "0.15", "--fingers", "4", "-o", stem]) == 0
    assert main(["prim", "ring", "--kind", "ntap", "--around", "pair"]) == 0
    with open("build/second_ntap_ring.spice") as stream:
        assert "Xinner" in stream.read()
    assert not os.path.exists("build/first_ntap_ring.gds")


def test_fixed_list_is_drawn_and_signed_off():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "prims.toml"), "rb") as stream:
        cells = tomllib.load(stream)["library"]["cells"]
    with open(os.path.join(ROOT, "Makefile")) as stream:
        makefile = stream.read()
    drawn = re.findall(r"-o build/prims/(\w+)$", makefile, re.MULTILINE)
    assert len(cells) >= 12
    assert sorted(drawn) == sorted(cells)
