import pytest

from gaulay import spice
from gaulay.model import study
from gaulay.model.design import DESIGNS


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("stress"))
    return study.stress(DESIGNS["boost_input"](), spice.corner("ss_cold"), folder)


def test_no_device_over_its_rating_at_0_3_v(report):
    assert report.worst_stress.margin > 0


def test_no_native_junction_forward_biased(report):
    assert report.worst_junction("n").forward < 0.3


@pytest.mark.xfail(strict=True, reason="listed miss: the trim from tap 3 to tap 5 pulls v5 down to vout, and the "
                                        "stage-5 transfer switches forward-bias their source junctions into the "
                                        "well at v5 by about 0.66 V at ss_cold")
def test_no_pmos_junction_forward_biased_over_both_trims(report):
    assert report.worst_junction("p").forward <= 0.1
