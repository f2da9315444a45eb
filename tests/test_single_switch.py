import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SINGLE_SWITCH = os.path.join(ROOT, "tests", "faults", "single_switch.patch")
TIMEOUT = 120

# the charge switches of each stage in the copy's schematic, and the devices that its stage 4 and 5 layouts draw
SWITCHES = """
import json
from gaulay.blocks.pump import schematic, stage_layout
from gaulay.model.design import DESIGNS
design = DESIGNS["boost_input"]()
models, stage = {}, None
for line in schematic(design).text().splitlines():
    words = line.lower().split()
    if words[:1] == [".subckt"]:
        stage = words[1]
    elif words[:1] in (["xmna"], ["xmnb"]):
        models[f"{stage} {words[0]}"] = words[-1]
drawn = {index: sorted(cell.name for cell in stage_layout(design, index).cell.dependencies(True))
         for index in (4, 5)}
print(json.dumps({"models": models, "drawn": drawn}))
"""


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("single_switch")
    shutil.copytree(os.path.join(ROOT, "gaulay"), folder / "gaulay", ignore=shutil.ignore_patterns("__pycache__"))
    with open(SINGLE_SWITCH) as stream:
        applied = subprocess.run(["patch", "-p1"], stdin=stream, cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = subprocess.run([sys.executable, "-c", SWITCHES], cwd=folder, env=dict(os.environ, PYTHONPATH=str(folder)),
                         capture_output=True, text=True, timeout=TIMEOUT)
    assert run.returncode == 0, run.stderr
    return json.loads(run.stdout)


def test_fault_opens_as_a_deliberate_bug():
    with open(SINGLE_SWITCH) as stream:
        assert stream.readline().startswith("A deliberate test bug")


def test_only_the_stage_5_switch_of_branch_b_changes(planted):
    weak = {switch for switch, model in planted["models"].items() if not model.startswith("nfet_03v3_nvt")}
    assert weak == {"xcp5_stage5 xmnb"}
    assert planted["models"]["xcp5_stage5 xmnb"].startswith("nfet_01v8_")
    assert len(planted["models"]) == 10


def test_stage_5_layout_draws_the_swapped_switch(planted):
    assert any(name.startswith("nfet_01v8_") for name in planted["drawn"]["5"])
    assert not any(name.startswith("nfet_01v8_") for name in planted["drawn"]["4"])
