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


def fingers_written(lines):
    return sum(int(parameters(line).get("m", 1)) for line in lines)


@pytest.mark.parametrize("device, fingers", [("nfet_03v3_nvt", 1), ("nfet_03v3_nvt", 8), ("pfet_01v8_lvt", 3),
                                            ("nfet_01v8_lvt", 2)])
def test_every_mos_line_has_junction_geometry(device, fingers):
    text = netlist.mos_fingers("m", MOS[device], 4.2 * fingers, 0.5, fingers).text()
    lines = device_lines(text)
    assert fingers_written(lines) == fingers
    for line in lines:
        values = parameters(line)
        for name in GEOMETRY:
            assert float(values[name]) > 0, f"{name} missing or zero in {line}"


@pytest.mark.parametrize("fingers", [2, 3, 8])
def test_shared_lines_scale_mismatch_with_fingers(fingers):
    text = netlist.mos_fingers("m", MOS["nfet_03v3_nvt"], 5 * fingers, 0.5, fingers).text()
    for line in device_lines(text):
        values = parameters(line)
        assert values.get("mult") == values.get("m")


@pytest.mark.parametrize("device, model", [("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt"),
                                           ("nfet_01v8", "sky130_fd_pr__nfet_01v8")])
def test_line_names_the_kit_model(device, model):
    line, = device_lines(netlist.mos_fingers("m", MOS[device], 4, 0.15, 2).text())
    assert line.split()[5] == model
    values = parameters(line)
    assert (values["w"], values["l"], values["m"]) == ("2", "0.15", "2")


def test_stage_netlist_has_junction_geometry(stage):
    drawn, _ = stage
    # the default stage: four native fingers, five transfer fingers and one clamp finger
    text = drawn.spice
    definitions = {block.split()[0]: device_lines(block) for block in text.split(".subckt")[1:]}
    written = {name: fingers_written(lines) for name, lines in definitions.items() if lines}
    assert written == {"nfet_03v3_nvt_w20_l0p5_f4": 4, "pfet_01v8_lvt_w25_l0p35_f5": 5, "pfet_01v8_lvt_w1_l0p35_f1": 1}
    for lines in definitions.values():
        for line in lines:
            assert set(GEOMETRY) <= set(parameters(line))


def test_two_fingers_by_hand():
    # two 5 um fingers, strips of 0.29 um: source, shared drain, source
    strip = source_drain_length()
    assert strip == pytest.approx(0.29)
    # the two fingers own the same junctions, mirrored, so they share one line
    text = netlist.mos_fingers("m", MOS["nfet_03v3_nvt"], 10, 0.5, 2).text()
    line, = device_lines(text)
    values = parameters(line)
    assert float(values["as"]) == pytest.approx(1.45)
    assert float(values["ps"]) == pytest.approx(10.58)
    assert float(values["ad"]) == pytest.approx(0.725)
    assert float(values["pd"]) == pytest.approx(5.29)
    assert values["m"] == "2"


def test_three_fingers_by_hand():
    # source, drain, source, drain strips of 1.45 um2 and 10.58 um around 5 um fingers
    text = netlist.mos_fingers("m", MOS["nfet_03v3_nvt"], 15, 0.5, 3).text()
    line, = device_lines(text)
    values = parameters(line)
    assert values["m"] == "3"
    assert 3 * float(values["as"]) == pytest.approx(2.9, abs=1e-5)
    assert 3 * float(values["ad"]) == pytest.approx(2.9, abs=1e-5)
    assert 3 * float(values["ps"]) == pytest.approx(21.16, abs=1e-4)


def test_eight_fingers_by_hand():
    # five source strips, two of them outer, and four inner drain strips
    text = netlist.mos_fingers("m", MOS["pfet_01v8_lvt"], 40, 0.35, 8).text()
    line, = device_lines(text)
    values = parameters(line)
    assert 8 * float(values["as"]) == pytest.approx(7.25, abs=1e-4)
    assert 8 * float(values["ad"]) == pytest.approx(5.8, abs=1e-4)
