import math
from pathlib import Path

import pytest

from model.split import group_of, read_shares, split
from trim.tone import CaptureError

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "noise_shares_good.txt"


def test_groups_add_in_power():
    total, whole, flicker = read_shares(GOOD)
    figures = split(whole, flicker)
    assert total == pytest.approx(71.95137e-6)
    assert figures["a1_fixed_loads"] == pytest.approx(50e-6, rel=1e-6)
    assert figures["a1_fixed_loads_flicker"] == pytest.approx(18e-6, rel=1e-6)
    assert figures["a2_pair"] == pytest.approx(10e-6, rel=1e-6)
    assert figures["a2_pair_flicker"] == pytest.approx(6e-6, rel=1e-6)
    assert figures["r2"] == pytest.approx(50e-6, rel=1e-6)
    assert figures["switches"] == pytest.approx(2e-6, rel=1e-6)
    assert figures["source"] == pytest.approx(math.sqrt(72) * 1e-6, rel=1e-6)
    assert figures["bias_tree"] == pytest.approx(1e-6, rel=1e-6)
    assert figures["network"] == pytest.approx(math.sqrt(2504) * 1e-6, rel=1e-6)
    assert figures["a1"] == pytest.approx(50e-6, rel=1e-6)
    assert figures["total"] == pytest.approx(total, rel=1e-5)


def test_group_names():
    assert group_of("xdut.xa1.xm31") == "a1_fixed_loads"
    assert group_of("xdut.xa2.xm41") == "a2_steered_loads"
    assert group_of("xdut.xa1.xrs3_12") == "a1_local_bias"
    assert group_of("xdut.xa2.x17") == "a2_other"
    assert group_of("xdut.xnet.xres.xrqn_3") == "rq"
    assert group_of("xdut.xnet.xres.xr2p_0") == "r2"
    assert group_of("xdut.xnet.xres.xdummy2") == "dummies"
    assert group_of("xdut.xnet.xc2n.xswp3") == "switches"
    assert group_of("xdut.xbias.xm5") == "bias_tree"
    assert group_of("rsn") == "source"
    assert group_of("rd3") == "pins"
    assert group_of("xdut.xnet.xr9p") is None
    assert group_of("xdut.xnet.xres.xr9p_0") is None
    assert group_of("xdut.xnet.xrqn") is None
    assert group_of("rstray") is None


def test_unknown_element_fails():
    _, whole, flicker = read_shares(GOOD)
    whole["xdut.xnet.xres.xr9p_0"] = 1e-6
    flicker["xdut.xnet.xres.xr9p_0"] = 0.0
    with pytest.raises(CaptureError, match="xr9p"):
        split(whole, flicker)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CaptureError, match="does not exist"):
        read_shares(tmp_path / "none.txt")


def test_empty_file_fails():
    with pytest.raises(CaptureError, match="no onoise_total"):
        read_shares(CASES / "model_empty.txt")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "shares.txt"
    path.write_text(GOOD.read_text().replace("onoise_total_rsp = 6.000000e-06", "onoise_total_rsp 6.0e-06"))
    with pytest.raises(CaptureError, match="cannot read"):
        read_shares(path)


def test_shares_short_of_the_total_fail(tmp_path):
    path = tmp_path / "shares.txt"
    path.write_text(GOOD.read_text().replace("onoise_total = 7.195137e-05", "onoise_total = 1.439027e-04"))
    with pytest.raises(CaptureError, match="add up"):
        read_shares(path)


def test_total_alone_fails(tmp_path):
    path = tmp_path / "shares.txt"
    path.write_text("onoise_total = 1.2e-04\n")
    with pytest.raises(CaptureError, match="no device shares"):
        read_shares(path)
