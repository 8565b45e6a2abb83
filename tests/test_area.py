import pytest

from meas import area

CASES = "tests/cases/"


def test_hierarchy_multiplies_the_leaf_count():
    areas = area.blocks([CASES + "area_block.spice"], ["leaf", "block"])
    finger = 2 * (1 + area.DIFFUSION_UM)
    assert areas["leaf"] == pytest.approx(finger)
    expected = 3 * finger + (8 + 2.0) ** 2 + 1 * (10 + area.POLY_HEADS_UM)
    assert areas["block"] == pytest.approx(expected)


def test_continuation_line_carries_the_length():
    subckts = area.read_subckts([CASES + "area_block.spice"])
    resistor = [words for words in subckts["block"]["lines"] if words[0] == "xr"][0]
    assert "l=10" in resistor


def test_mim_over_mim_adds_nothing():
    assert area.FOOTPRINTS["sky130_fd_pr__cap_mim_m3_2"](100, 100) == 0.0


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        area.blocks([CASES + "area_garbled.spice"], ["block"])


def test_missing_block_fails():
    with pytest.raises(ValueError):
        area.blocks([CASES + "area_block.spice"], ["nothing"])


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        area.blocks([CASES + "no_such_netlist.spice"], ["block"])
