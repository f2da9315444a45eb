import os
from collections import defaultdict

import pytest

from gaulay.blocks.pump import schematic
from gaulay.blocks.xcp_stage import xcp_stage
from gaulay.draw import write
from gaulay.model.design import DESIGNS

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


@pytest.fixture(scope="session")
def stage(tmp_path_factory):
    drawn = xcp_stage()
    stem = str(tmp_path_factory.mktemp("stage") / "xcp_stage")
    write(drawn, stem)
    return drawn, stem


@pytest.fixture(scope="session")
def cells():
    """The schematic of xcp5 in the design that the sign-off simulates."""
    return schematic(DESIGNS["boost_input"]()).text()


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def bench(name):
    with open(os.path.join(BENCHES, f"{name}.sp")) as stream:
        return stream.read()


def pytest_terminal_summary(terminalreporter):
    """Each module's minutes, set-up and tear-down included, slowest first."""
    seconds = defaultdict(float)
    for reports in terminalreporter.stats.values():
        for report in reports:
            if isinstance(report, pytest.TestReport):
                seconds[report.nodeid.split("::")[0]] += report.duration
    terminalreporter.section("minutes by module")
    for module, total in sorted(seconds.items(), key=lambda item: (-item[1], item[0])):
        terminalreporter.write_line(f"{total / 60:6.2f}  {module}")
