import math

import pytest

from flux_octet import ROOT
from flux_octet.blocks import sa
from flux_octet.blocks.sizes import Size
from flux_octet.hand import mismatch
from flux_octet.hand import sa as hand
from flux_octet.kit import MIN_W_UM

DEVELOPMENT = sa.sizes(ROOT / "tests" / "cases" / "drwb_sa_sizes.toml")


def test_sizing_gives_the_development_sizes():
    sizes = hand.size()
    assert sizes == DEVELOPMENT
    assert set(sizes) == set(sa.ROLES)
    assert sizes["latch_n0"] == sizes["latch_n1"] == Size(1.0, 0.5, 2)


def test_sizing_takes_the_fewest_fingers_that_meet_the_target():
    one = hand.offset(hand.slice_sizes(1)).sigma_mv
    two = hand.offset(hand.slice_sizes(2)).sigma_mv
    assert two <= hand.TARGET_MV < one
    assert hand.size(target_mv=one + 0.01)["latch_n0"].nf == 1
    assert hand.size(target_mv=two - 0.01)["latch_n0"].nf == 3


def test_hand_sigma_by_hand():
    # pair: 2 fingers of 1.0/0.5 um each side; switches 1.0/0.15 um over 2.052 um2 of gates on IN
    factor = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 1.0 + 0.965) * (0.001 * 56 / 0.5 + 0.999)
    nfet = 3.356 / math.sqrt(0.5) * factor / math.sqrt(2)
    switch = 5.856 / math.sqrt(0.15) * 0.15 / 2.052
    expected = math.sqrt(2 * nfet ** 2 + 2 * switch ** 2)
    assert hand.gate_area_um2(DEVELOPMENT) == pytest.approx(2.052)
    assert hand.offset(DEVELOPMENT).sigma_mv == pytest.approx(expected, rel=1e-9)
    assert hand.offset(DEVELOPMENT).sigma_mv == pytest.approx(7.31, abs=0.01)


def test_terms_and_sensitivities():
    found = {term.device: term for term in hand.offset(DEVELOPMENT).terms}
    assert set(found) == {"N0", "N1", "P0", "P1", "PG0", "PG1"}
    assert found["N0"].sensitivity == found["N1"].sensitivity == 1.0
    assert found["P0"].sigma_mv == 0.0
    assert found["N0"].sigma_vth_mv == pytest.approx(mismatch.sigma_vth_mv("nfet", 1.0, 0.5, 2))
    assert 0 < found["PG0"].sensitivity < 0.2
    # a wider switch leaves more charge on IN
    wide = dict(DEVELOPMENT, rs=Size(2.0, 0.15, 1))
    assert hand.sensitivities(wide)["rs"] > hand.sensitivities(DEVELOPMENT)["rs"]


def test_narrow_device_barely_moves_the_sigma():
    narrow = hand.narrowed(DEVELOPMENT)
    assert narrow["latch_n0"] == Size(0.8, 0.5, 2) and narrow["latch_n1"] == DEVELOPMENT["latch_n1"]
    ratio = hand.offset(narrow).sigma_mv / hand.offset(DEVELOPMENT).sigma_mv
    assert 1.0 < ratio < 1.15


def test_every_sa_finger_keeps_a_model_when_narrowed():
    assert hand.MIN_SA_FINGER_UM == 0.525
    for role in hand.SA_ROLES:
        assert hand.narrowed(DEVELOPMENT, role)[role].w >= MIN_W_UM
    with pytest.raises(hand.SizingError, match="0.525"):
        hand.size(finger_w=0.52)
    assert hand.size(finger_w=0.525, target_mv=14.0)["rs"].w == 0.525


@pytest.mark.parametrize("target", [0.0, -1.0, 15.0, 20.0])
def test_target_outside_the_row_fails(target):
    with pytest.raises(hand.SizingError, match="target"):
        hand.size(target_mv=target)


def test_unreachable_target_fails():
    with pytest.raises(hand.SizingError, match="do not reach"):
        hand.size(target_mv=1.0, max_fingers=4)


def test_missing_role_fails():
    sizes = dict(DEVELOPMENT)
    del sizes["rs"]
    with pytest.raises(hand.SizingError, match="no rs"):
        hand.offset(sizes)


def test_table_reads_back(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(hand.toml_table(hand.size()))
    assert sa.sizes(path) == hand.size()
