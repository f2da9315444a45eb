import os
import shutil
import subprocess

import pytest

from gaulay import spice
from gaulay.checks import CheckError
from gaulay.model import study

from conftest import CASES

EXTRACT_TIMEOUT = 600
STRESS_TIMEOUT = 1200


@pytest.fixture(scope="module")
def extracted():
    """The pump's rc extraction, as the sign-off simulates it."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    try:
        run = subprocess.run(["signoff", "extract", "signoff/xcp5.toml", "xcp5"], cwd=spice.ROOT, capture_output=True,
                             text=True, timeout=EXTRACT_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"signoff extract did not finish in {EXTRACT_TIMEOUT} s")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return os.path.join(spice.ROOT, "build", "extracted", "xcp5.spice")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("stress")


@pytest.fixture(scope="module")
def report(extracted, folder):
    return study.stress_extracted(extracted, spice.corner("ss_cold"), str(folder), timeout=STRESS_TIMEOUT)


def test_extraction_holds_wire_resistance(extracted):
    with open(extracted) as stream:
        elements = [line[0].lower() for line in stream if line[:1].isalpha()]
    assert elements.count("r") > 0 and elements.count("c") > 0


def test_extraction_runs_with_klu(report, folder):
    assert "Using KLU as Direct Linear Solver" in (folder / "run.log").read_text()


def test_no_device_over_its_rating_at_0_3_v(report):
    assert report.worst_stress.margin > 0


def test_no_native_junction_forward_biased(report):
    assert report.worst_junction("n").forward < 0.3


@pytest.mark.xfail(strict=True, reason="listed miss: the trim from tap 3 to tap 5 pulls v5 down to vout, and the "
                                        "stage-5 transfer switches of the extracted pump forward-bias their "
                                        "junctions into the well at v5 by 0.655 V at ss_cold in a run at a 0.8 ns "
                                        "step, limit 0.1 V")
def test_no_pmos_junction_forward_biased_over_both_trims(report):
    assert report.worst_junction("p").forward <= 0.1


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        study.stress_extracted(str(tmp_path / "none.spice"), spice.corner("ss_cold"), str(tmp_path))


def test_garbled_extraction_fails_before_the_run(tmp_path):
    garbled = tmp_path / "xcp5.spice"
    with open(os.path.join(CASES, "stress_extracted_resistor_garbled.spice")) as stream:
        garbled.write_text(stream.read().replace("stress_extracted", "xcp5"))
    with pytest.raises(CheckError, match="cannot read"):
        study.stress_extracted(str(garbled), spice.corner("ss_cold"), str(tmp_path))
    assert not (tmp_path / "run.sp").exists()


def test_study_command_fails_on_missing_extraction(tmp_path, capsys):
    assert study.main(["stress", "--corners", "ss_cold", "--extracted", str(tmp_path / "none.spice")]) == 2
    assert "cannot read" in capsys.readouterr().err
