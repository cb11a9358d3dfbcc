# ============================================================================
# test_corners.py  Corner table of the block benches
# ============================================================================

import pytest

from fesduplex import corners


def test_locked_and_study_corners_are_read():
    table = corners.corners()
    assert table["ss_cold"]["temp"] == -20
    assert table["ss_cold_w2"]["params"]["wire"] == 2
    assert table["xf_hot_lv"]["process"] == "ff" and table["xf_hot_lv"]["vdd"] == 0.665
    assert table["xs_hot_klo"]["params"]["kr"] == 0.85


def test_header_carries_the_study_corner():
    text = corners.header("xf_cold_khi")
    assert "7nm_FF.pm" in text and ".param kr=1.15" in text and ".temp -20" in text


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="unknown corner 'nokit'"):
        corners.corner("nokit")


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="no corner table"):
        corners.corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(corners.CornerError, match="not TOML"):
        corners.corners(garbled)


def test_study_corner_may_not_repeat_a_locked_one(tmp_path):
    studies = tmp_path / "studies.toml"
    studies.write_text('[[corner]]\nname = "tt"\nprocess = "ff"\nvdd = 0.7\ntemp = 25\n')
    with pytest.raises(corners.CornerError, match="repeats a corner"):
        corners.corners(studies=studies)
