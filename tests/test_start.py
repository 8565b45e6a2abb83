import pytest

from meas import start
from meas.table import MeasureError, read

VDD = 1.8
LEVELS = (0.2, 0.9, 1.6)


def row(code, volts, amp=0.8, before=None, high=1.78, low=0.02, start_s=6e-9):
    before = amp if before is None else before
    return f"{code} {volts} {VDD} 1.6e-08 {amp} {before} {high} {low} {start_s}"


def table(path, special=None):
    special = special or {}
    lines = [" ".join(start.COLUMNS)]
    for volts in LEVELS:
        for code in range(32):
            lines.append(special.get((code, volts), row(code, volts)))
    path.write_text("\n".join(lines) + "\n")
    return read(path, start.COLUMNS)


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_answer(tmp_path):
    # amplitude 0.8 - code/100 at 0.9 V, slowest start at code 31, 1.6 V
    special = {(code, 0.9): row(code, 0.9, amp=0.8 - code / 100) for code in range(32)}
    special[(31, 1.6)] = row(31, 1.6, start_s=14.5e-9)
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert got["amp_min_v"] == pytest.approx(0.49)
    assert got["amp_min_code"] == 31
    assert got["amp_min_vctrl_v"] == pytest.approx(0.9)
    assert got["start_max_ns"] == pytest.approx(14.5)
    assert (got["start_max_code"], got["start_max_vctrl_v"]) == (31, 1.6)
    assert got["not_started"] == 0
    assert got["points"] == 96


@pytest.mark.parametrize("weak, slow", [((0, 0.2), (31, 1.6)), ((31, 1.6), (0, 0.2))])
def test_worst_found_in_either_order(tmp_path, weak, slow):
    special = {weak: row(*weak, amp=0.35), slow: row(*slow, start_s=20e-9)}
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert (got["amp_min_code"], got["amp_min_vctrl_v"], got["amp_min_v"]) == (weak[0], weak[1], 0.35)
    assert (got["start_max_code"], got["start_max_vctrl_v"], got["start_max_ns"]) == (slow[0], slow[1], 20)


@pytest.mark.parametrize("high, low", [(1.5, 0.02), (1.78, 0.3)])
def test_buffer_short_of_a_rail_counts_as_zero(tmp_path, high, low):
    # the tank swings 0.6 V but clk_adc misses 90 % or 10 % of vdd
    special = {(7, 1.6): row(7, 1.6, amp=0.6, high=high, low=low)}
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert got["amp_min_v"] == 0
    assert (got["amp_min_code"], got["amp_min_vctrl_v"]) == (7, 1.6)
    assert got["not_started"] == 1


def test_point_that_never_starts_gives_zero(tmp_path):
    special = {(3, 0.2): row(3, 0.2, amp=2e-6, before=5e-6, high=0.9, low=0.9, start_s=-1)}
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert got["amp_min_v"] == 0
    assert got["not_started"] == 1


def test_nothing_starts_still_gives_zero(tmp_path):
    special = {(code, volts): row(code, volts, amp=1e-6, high=0.9, low=0.9, start_s=-1)
               for code in range(32) for volts in LEVELS}
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert got["amp_min_v"] == 0
    assert got["not_started"] == 96
    assert "start_max_ns" not in got


def test_amplitude_still_growing_fails(tmp_path):
    special = {(31, 0.2): row(31, 0.2, amp=0.5, before=0.4)}
    with pytest.raises(MeasureError, match="still moves"):
        start.figures(table(tmp_path / "s.tsv", special))


def test_started_point_without_start_time_fails(tmp_path):
    special = {(31, 0.2): row(31, 0.2, start_s=-1)}
    with pytest.raises(MeasureError, match="no start time"):
        start.figures(table(tmp_path / "s.tsv", special))


def test_missing_point_fails(tmp_path):
    path = tmp_path / "s.tsv"
    table(path)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("12 0.9 ")))
    with pytest.raises(MeasureError, match="12 at 0.9 V"):
        start.figures(read(path, start.COLUMNS))


def test_missing_end_of_range_fails(tmp_path):
    path = tmp_path / "s.tsv"
    table(path)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if " 1.6 " not in line))
    with pytest.raises(MeasureError, match="no point at vctrl 1.6"):
        start.figures(read(path, start.COLUMNS))


def test_duplicate_point_fails(tmp_path):
    path = tmp_path / "s.tsv"
    table(path)
    path.write_text(path.read_text() + row(5, 0.9) + "\n")
    with pytest.raises(MeasureError, match="twice"):
        start.figures(read(path, start.COLUMNS))


def test_garbled_case_fails():
    with pytest.raises(MeasureError, match="not a number"):
        start.measure("tests/cases/start_garbled.tsv")


def test_nan_fails(tmp_path):
    special = {(9, 0.9): row(9, 0.9, high="nan")}
    with pytest.raises(MeasureError, match="not finite"):
        start.figures(table(tmp_path / "s.tsv", special))


def test_missing_file_fails(tmp_path):
    assert start.main(["start", str(tmp_path / "none.tsv")]) == 1


def test_bench_table_with_two_dead_points():
    # tt table from the bench with codes 0 and 1 at 0.9 V taken from a run with the bias powered down
    got = values(start.measure("tests/cases/start_tt_two_dead.tsv"))
    assert got["amp_min_v"] == 0
    assert (got["amp_min_code"], got["amp_min_vctrl_v"]) == (0, 0.9)
    assert got["not_started"] == 2
    assert got["start_max_ns"] == pytest.approx(9.218, abs=1e-3)
    assert (got["start_max_code"], got["start_max_vctrl_v"]) == (31, 0.2)
