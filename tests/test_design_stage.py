import pytest

from gaulay.blocks.pump import schematic
from gaulay.blocks.xcp_stage import PORTS
from gaulay.cli import main
from gaulay.model.design import DESIGNS

from test_pins import check


def subcircuit(text, name):
    block = text.split(f".subckt {name} ")[1]
    return block.split(f".ends {name}")[0]


@pytest.fixture(scope="module")
def design():
    return DESIGNS["boost_input"]()


@pytest.mark.parametrize("index", [1, 2, 5])
def test_stage_cell_is_the_pump_schematics_stage(tmp_path, design, index):
    # stage 1 has the wider clamps, stages 2 to 5 share their sizes
    stem = tmp_path / "out" / f"xcp5_stage{index}"
    assert main(["cell", "xcp5_stage", "--stage", str(index), "-o", str(stem)]) == 0
    check(str(stem), PORTS)
    name = f"xcp5_stage{index}"
    drawn = (tmp_path / "out" / f"{name}.spice").read_text()
    pump = schematic(design).text()
    assert subcircuit(drawn, name) == subcircuit(pump, name)


def test_stage_cell_takes_its_name_by_default(tmp_path, monkeypatch, design):
    monkeypatch.chdir(tmp_path)
    assert main(["cell", "xcp5_stage", "--stage", "3"]) == 0
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == [
        "xcp5_stage3.gds", "xcp5_stage3.pins", "xcp5_stage3.spice"]
