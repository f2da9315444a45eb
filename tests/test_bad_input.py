import pytest

from gaulay.blocks.xcp_stage import xcp_stage
from gaulay.cli import main
from gaulay.devices.mim import mim
from gaulay.devices.mos import mos, mos_cell
from gaulay.errors import InputError

CASES = [
    (lambda: mos("nokit", 40, 0.5, 8), "device"),
    (lambda: mim("nokit", "5p"), "device"),
    (lambda: mos("nfet_03v3_nvt", 40, 0.495, 8), "l"),
    (lambda: mos("pfet_01v8_lvt", 80, 0.345, 8), "l"),
    (lambda: mos("nfet_01v8_lvt", 4, 0.145, 2), "l"),
    (lambda: mos_cell("nfet_01v8_lvt", 4, 20.205, 2), "l"),
    (lambda: mos_cell("nfet_01v8_lvt", 0.83, 0.15, 2), "w"),
    (lambda: mos("nfet_03v3_nvt", 3.32, 0.5, 8), "w"),
    (lambda: mos_cell("nfet_01v8", 0.4, 0.15, 1), "w"),
    (lambda: mos_cell("pfet_g5v0d10v5", 4, 0.5, 0), "fingers"),
    (lambda: mim("cap_mim_m3_1", "-5p"), "c"),
    (lambda: mim("cap_mim_m3_1", 0), "c"),
    (lambda: mim("cap_mim_m3_1", "five"), "c"),
    (lambda: mim("cap_mim_m3_1", float("nan")), "c"),
    (lambda: mim("cap_mim_m3_1", None), "c"),
    (lambda: mim("cap_mim_m3_1", "1f"), "c"),
    (lambda: mim("cap_mim_m3_1", "6.7f"), "c"),
    (lambda: xcp_stage(wn=1.6), "wn"),
    (lambda: xcp_stage(cboost="0"), "cboost"),
    (lambda: xcp_stage(wclamp=0.3), "wclamp"),
    (lambda: xcp_stage(clamp="well"), "clamp"),
    (lambda: xcp_stage(clamp_body="vin"), "clamp_body"),
    (lambda: xcp_stage(lp=0.3), "lp"),
    (lambda: xcp_stage(cfly="-5p"), "cfly"),
]


@pytest.mark.parametrize("build, argument", CASES)
def test_generator_names_argument(build, argument):
    with pytest.raises(InputError) as error:
        build()
    assert error.value.argument == argument
    assert str(error.value).startswith(f"argument {argument}:")


COMMANDS = [
    (["device", "mos", "--dev", "nokit", "--w", "40", "--l", "0.5", "--fingers", "8"], "--dev"),
    (["device", "mim", "--dev", "nokit", "--c", "5p"], "--dev"),
    (["device", "mos", "--dev", "nfet_03v3_nvt", "--w", "40", "--l", "0.45", "--fingers", "8"], "--l"),
    (["device", "mos", "--dev", "pfet_01v8_lvt", "--w", "2", "--l", "0.35", "--fingers", "8"], "--w"),
    (["device", "mos", "--dev", "nfet_01v8_lvt", "--w", "4", "--l", "0.145", "--fingers", "2"], "--l"),
    (["device", "mos", "--dev", "nfet_01v8_lvt", "--w", "4", "--l", "20.205", "--fingers", "2"], "--l"),
    # the kit's longest native device, 0.908 um, lies off the grid; 0.905 um is the longest drawn
    (["device", "mos", "--dev", "nfet_03v3_nvt", "--w", "2", "--l", "0.908", "--fingers", "2"], "--l"),
    (["device", "mim", "--c=-5p"], "--c"),
    (["device", "mim", "--c", "0"], "--c"),
    (["device", "mim", "--c", "5 picofarads"], "--c"),
    (["device", "mim", "--c", "6.7f"], "--c"),
    (["cell", "xcp_stage", "--wn", "1"], "--wn"),
    (["cell", "xcp_stage", "--cfly", "nan"], "--cfly"),
    (["cell", "xcp_stage", "--clamp-body", "bulk"], "--clamp-body"),
    (["cell", "xcp5_stage", "--stage", "0"], "--stage"),
    (["cell", "xcp5_stage", "--stage", "6"], "--stage"),
]


@pytest.mark.parametrize("arguments, flag", COMMANDS)
def test_command_names_argument_and_writes_nothing(tmp_path, capsys, arguments, flag):
    folder = tmp_path / "out"
    assert main(arguments + ["-o", str(folder / "cell")]) == 2
    assert f"argument {flag}:" in capsys.readouterr().err
    assert not folder.exists() or not any(folder.iterdir())


def test_good_command_writes_all_three(tmp_path):
    stem = tmp_path / "out" / "unit"
    assert main(["device", "mim", "--c", "5p", "-o", str(stem)]) == 0
    assert sorted(path.name for path in stem.parent.iterdir()) == ["unit.gds", "unit.pins", "unit.spice"]


def test_garbled_stage_stops_the_command(tmp_path, capsys):
    folder = tmp_path / "out"
    with pytest.raises(SystemExit) as stop:
        main(["cell", "xcp5_stage", "--stage", "two", "-o", str(folder / "cell")])
    assert stop.value.code == 2
    assert "argument --stage:" in capsys.readouterr().err
    assert not folder.exists()
