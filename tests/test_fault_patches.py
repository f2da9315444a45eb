import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_fault_says_what_it_is_and_applies_to_a_copy(tmp_path, path):
    with open(path) as stream:
        assert stream.readline().startswith("A deliberate test bug")
    shutil.copytree(os.path.join(ROOT, "gaulay"), tmp_path / "gaulay", ignore=shutil.ignore_patterns("__pycache__"))
    with open(path) as stream:
        applied = subprocess.run(["patch", "-p1", "--forward"], stdin=stream, cwd=tmp_path, capture_output=True,
                                 text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr


def test_every_fault_of_the_pump_is_an_entry_of_its_sign_off():
    with open(os.path.join(ROOT, "signoff", "xcp5.toml")) as stream:
        configuration = stream.read()
    for name in ("nfet_01v8_stage", "single_switch", "open_tap_gate", "shorted_cap"):
        assert f'patch = "tests/faults/{name}.patch"' in configuration
