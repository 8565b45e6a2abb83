from pathlib import Path

import pytest

from meas.table import MeasureError
from model import loop, trim_study

CASES = Path(__file__).parent / "cases"


def pair(corner):
    return CASES / f"loop_{corner}_blocks.json", CASES / f"loop_{corner}_choices.json"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_design_case_matches_the_loop_run(tmp_path, corner):
    blocks, choices = pair(corner)
    figures = dict(line.split(" = ") for line in loop.run(blocks, choices, tmp_path / "table.tsv"))
    result = trim_study.case(blocks, choices, 1.0, 1.0, 1.0, 1.0)
    assert result["bw_min_mhz"] == pytest.approx(float(figures["bw_min_mhz"]), rel=2e-3)
    assert result["bw_max_mhz"] == pytest.approx(float(figures["bw_max_mhz"]), rel=2e-3)
    assert result["pm_min_deg"] == pytest.approx(float(figures["pm_min_deg"]), abs=0.05)


def test_higher_trim_constant_raises_pump_code_and_bandwidth():
    blocks, choices = pair("tt")
    base = trim_study.case(blocks, choices, 1.0, 1.0, 1.0, 1.0)
    higher = trim_study.case(blocks, choices, 1.3, 1.0, 1.0, 1.0)
    assert higher["icp_max"] > base["icp_max"]
    assert higher["bw_min_mhz"] > base["bw_min_mhz"]


def test_scale_multiplies_filter_and_vctrl_capacitance():
    blocks_path, _ = pair("tt")
    before = loop.Blocks(loop.load(blocks_path))
    after = trim_study.scale(loop.Blocks(loop.load(blocks_path)), 2.0, 3.0, 0.5)
    for temp, block in after.temps.items():
        assert block["r"] == pytest.approx(2.0 * before.temps[temp]["r"])
        assert block["c1"] == pytest.approx(3.0 * before.temps[temp]["c1"])
        assert block["curve"].caps == pytest.approx([0.5 * cap for cap in before.temps[temp]["curve"].caps])


def test_odd_argument_count_is_a_usage_error(capsys):
    assert trim_study.main(["trim_study", "only_blocks.json"]) == 2


def test_missing_file_fails():
    assert trim_study.main(["trim_study", "missing_blocks.json", "missing_choices.json"]) == 1
