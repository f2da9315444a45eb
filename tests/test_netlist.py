import re
import subprocess
import sys

import pytest

from gaulay import netlist
from gaulay.tech import MIM, MOS, source_drain_length

GEOMETRY = ("ad", "as", "pd", "ps")


def device_lines(text):
    return [line for line in text.splitlines() if re.match(r"^X\S+ .* sky130_fd_pr__[np]fet", line)]


def parameters(line):
    return dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))


def test_writer_imports_no_drawing_code():
    script = "import sys, gaulay.netlist; print(sorted(m for m in sys.modules if m in ('gdstk', 'klayout', 'gaulay.draw') or m.startswith('gaulay.devices')))"
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
    assert run.stdout.strip() == "[]"


@pytest.mark.parametrize("device, fingers", [("nfet_03v3_nvt", 1), ("nfet_03v3_nvt", 8), ("pfet_01v8_lvt", 3)])
def test_every_mos_line_has_junction_geometry(device, fingers):
    text = netlist.mos_fingers("m", MOS[device], 4.2 * fingers, 0.5, fingers).text()
    lines = device_lines(text)
    assert len(lines) == fingers
    for line in lines:
        values = parameters(line)
        for name in GEOMETRY:
            assert float(values[name]) > 0, f"{name} missing or zero in {line}"


def test_stage_netlist_has_junction_geometry(stage):
    drawn, _ = stage
    # one definition of eight fingers for each of the two switch types
    lines = device_lines(drawn.spice)
    assert len(lines) == 16
    for line in lines:
        assert set(GEOMETRY) <= set(parameters(line))


def test_two_fingers_by_hand():
    # two 5 um fingers, strips of 0.29 um: source, shared drain, source
    strip = source_drain_length()
    assert strip == pytest.approx(0.29)
    text = netlist.mos_fingers("m", MOS["nfet_03v3_nvt"], 10, 0.5, 2).text()
    first, second = (parameters(line) for line in device_lines(text))
    assert float(first["as"]) == pytest.approx(1.45)
    assert float(first["ps"]) == pytest.approx(10.58)
    assert float(first["ad"]) == pytest.approx(0.725)
    assert float(first["pd"]) == pytest.approx(5.29)
    assert float(second["ad"]) == pytest.approx(0.725)
    assert float(second["as"]) == pytest.approx(1.45)


def test_mim_line_puts_top_plate_first():
    text = netlist.mim_unit("c", MIM["cap_mim_m3_1"], 10, 10).text()
    assert "X0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in text
