import pytest

from meas import start
from meas.table import MeasureError, read

VDD = 1.8
TEMPS = (-40, 125)
LEVELS = (0.2, 0.9, 1.6)


def row(temp, code, volts, amp=0.8, before=None, high=1.78, low=0.02, start_s=6e-9):
    before = amp if before is None else before
    return f"{temp} {code} {volts} {VDD} 1.6e-08 {amp} {before} {high} {low} {start_s}"


def table(path, special=None, temps=TEMPS):
    special = special or {}
    lines = [" ".join(start.COLUMNS)]
    for temp in temps:
        for volts in LEVELS:
            for code in range(32):
                lines.append(special.get((temp, code, volts), row(temp, code, volts)))
    path.write_text("\n".join(lines) + "\n")
    return read(path, start.COLUMNS)


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_answer(tmp_path):
    # amplitude 0.8 - code/100 at 0.9 V and 125 C, 0.8 - code/200 at 0.9 V and -40 C, slowest start at code 31, 1.6 V
    special = {(125, code, 0.9): row(125, code, 0.9, amp=0.8 - code / 100) for code in range(32)}
    special |= {(-40, code, 0.9): row(-40, code, 0.9, amp=0.8 - code / 200) for code in range(32)}
    special[(-40, 31, 1.6)] = row(-40, 31, 1.6, start_s=14.5e-9)
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert got["amp_min_v"] == pytest.approx(0.49)
    assert got["amp_min_hot_v"] == pytest.approx(0.49)
    assert got["amp_min_cold_v"] == pytest.approx(0.645)
    assert (got["amp_min_code"], got["amp_min_vctrl_v"], got["amp_min_temp_c"]) == (31, 0.9, 125)
    assert got["start_max_ns"] == pytest.approx(14.5)
    assert (got["start_max_code"], got["start_max_vctrl_v"], got["start_max_temp_c"]) == (31, 1.6, -40)
    assert got["not_started"] == 0
    assert got["points"] == 192


@pytest.mark.parametrize("weak, slow", [((-40, 0, 0.2), (125, 31, 1.6)), ((125, 31, 1.6), (-40, 0, 0.2))])
def test_worst_found_in_either_order(tmp_path, weak, slow):
    special = {weak: row(*weak, amp=0.35), slow: row(*slow, start_s=20e-9)}
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert (got["amp_min_temp_c"], got["amp_min_code"], got["amp_min_vctrl_v"], got["amp_min_v"]) == (*weak, 0.35)
    assert (got["start_max_temp_c"], got["start_max_code"], got["start_max_vctrl_v"], got["start_max_ns"]) == \
        (*slow, 20)


@pytest.mark.parametrize("cold, hot", [(0.36, 0.41), (0.41, 0.36)])
def test_each_extreme_has_its_own_minimum(tmp_path, cold, hot):
    special = {(-40, 31, 0.2): row(-40, 31, 0.2, amp=cold), (125, 31, 1.6): row(125, 31, 1.6, amp=hot)}
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert (got["amp_min_cold_v"], got["amp_min_hot_v"]) == (cold, hot)
    assert got["amp_min_v"] == min(cold, hot)
    assert got["amp_min_temp_c"] == (-40 if cold < hot else 125)


@pytest.mark.parametrize("high, low", [(1.5, 0.02), (1.78, 0.3)])
def test_buffer_short_of_a_rail_counts_as_zero(tmp_path, high, low):
    # the tank swings 0.6 V but clk_adc misses 90 % or 10 % of vdd
    special = {(125, 7, 1.6): row(125, 7, 1.6, amp=0.6, high=high, low=low)}
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert got["amp_min_v"] == 0
    assert got["amp_min_hot_v"] == 0
    assert got["amp_min_cold_v"] == pytest.approx(0.8)
    assert (got["amp_min_code"], got["amp_min_vctrl_v"]) == (7, 1.6)
    assert got["not_started"] == 1


def test_point_that_never_starts_gives_zero(tmp_path):
    special = {(-40, 3, 0.2): row(-40, 3, 0.2, amp=2e-6, before=5e-6, high=0.9, low=0.9, start_s=-1)}
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert got["amp_min_v"] == 0
    assert got["amp_min_cold_v"] == 0
    assert got["not_started"] == 1


def test_nothing_starts_still_gives_zero(tmp_path):
    special = {(temp, code, volts): row(temp, code, volts, amp=1e-6, high=0.9, low=0.9, start_s=-1)
               for temp in TEMPS for code in range(32) for volts in LEVELS}
    got = values(start.figures(table(tmp_path / "s.tsv", special)))
    assert got["amp_min_v"] == 0
    assert got["not_started"] == 192
    assert "start_max_ns" not in got


def test_amplitude_still_growing_fails(tmp_path):
    special = {(-40, 31, 0.2): row(-40, 31, 0.2, amp=0.5, before=0.4)}
    with pytest.raises(MeasureError, match="still moves"):
        start.figures(table(tmp_path / "s.tsv", special))


def test_started_point_without_start_time_fails(tmp_path):
    special = {(125, 31, 0.2): row(125, 31, 0.2, start_s=-1)}
    with pytest.raises(MeasureError, match="no start time"):
        start.figures(table(tmp_path / "s.tsv", special))


def test_missing_point_fails(tmp_path):
    path = tmp_path / "s.tsv"
    table(path)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("125 12 0.9 ")))
    with pytest.raises(MeasureError, match="12 at 0.9 V and 125 C"):
        start.figures(read(path, start.COLUMNS))


def test_missing_end_of_range_fails(tmp_path):
    path = tmp_path / "s.tsv"
    table(path)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if " 1.6 " not in line))
    with pytest.raises(MeasureError, match="no point at vctrl 1.6"):
        start.figures(read(path, start.COLUMNS))


def test_end_of_range_missing_at_one_temperature_fails(tmp_path):
    path = tmp_path / "s.tsv"
    table(path)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("-40 5 1.6 ")))
    with pytest.raises(MeasureError, match="5 at 1.6 V and -40 C"):
        start.figures(read(path, start.COLUMNS))


def test_duplicate_point_fails(tmp_path):
    path = tmp_path / "s.tsv"
    table(path)
    path.write_text(path.read_text() + row(-40, 5, 0.9) + "\n")
    with pytest.raises(MeasureError, match="twice"):
        start.figures(read(path, start.COLUMNS))


@pytest.mark.parametrize("temps, message", [((-40,), "no point at 125 C"), ((125,), "no point at -40 C")])
def test_missing_temperature_fails(tmp_path, temps, message):
    with pytest.raises(MeasureError, match=message):
        start.figures(table(tmp_path / "s.tsv", temps=temps))


def test_other_temperature_fails(tmp_path):
    # the corner's own 27 C in place of an extreme
    with pytest.raises(MeasureError, match="27 C is not one of"):
        start.figures(table(tmp_path / "s.tsv", temps=(-40, 27)))


def test_garbled_temperature_fails(tmp_path):
    special = {(125, 4, 0.2): row("hot", 4, 0.2)}
    with pytest.raises(MeasureError, match="not a number"):
        start.figures(table(tmp_path / "s.tsv", special))


def test_one_temperature_table_fails():
    # a table of the one-temperature bench has no temperature column
    with pytest.raises(MeasureError, match="no column temp_c"):
        start.measure("tests/cases/start_tt_two_dead.tsv")


def test_garbled_case_fails():
    with pytest.raises(MeasureError, match="not a number"):
        start.measure("tests/cases/start_garbled.tsv")


def test_nan_fails(tmp_path):
    special = {(-40, 9, 0.9): row(-40, 9, 0.9, high="nan")}
    with pytest.raises(MeasureError, match="not finite"):
        start.figures(table(tmp_path / "s.tsv", special))


def test_missing_file_fails(tmp_path):
    assert start.main(["start", str(tmp_path / "none.tsv")]) == 1


def test_bench_table_with_two_dead_points(tmp_path):
    # the one-temperature bench's tt table, codes 0 and 1 at 0.9 V from a run with the bias powered down, given
    # here as the cold half with the hot half all started
    lines = open("tests/cases/start_tt_two_dead.tsv").read().splitlines()
    cold = ["-40 " + line for line in lines[1:]]
    hot = [row(125, code, volts) for volts in LEVELS for code in range(32)]
    path = tmp_path / "s.tsv"
    path.write_text("\n".join(["temp_c " + lines[0], *cold, *hot]) + "\n")
    got = values(start.measure(str(path)))
    assert got["amp_min_v"] == 0
    assert (got["amp_min_code"], got["amp_min_vctrl_v"], got["amp_min_temp_c"]) == (0, 0.9, -40)
    assert got["amp_min_hot_v"] == pytest.approx(0.8)
    assert got["not_started"] == 2
    assert got["start_max_ns"] == pytest.approx(9.218, abs=1e-3)
    assert (got["start_max_code"], got["start_max_vctrl_v"]) == (31, 0.2)


def test_bench_table_at_both_extremes():
    # tt table of the two-temperature bench, schematic core with the extracted tank
    got = values(start.measure("tests/cases/start_tt_both.tsv"))
    assert got["amp_min_v"] == pytest.approx(0.5761, abs=1e-4)
    assert (got["amp_min_code"], got["amp_min_vctrl_v"], got["amp_min_temp_c"]) == (31, 0.2, 125)
    assert got["amp_min_cold_v"] == pytest.approx(0.7579, abs=1e-4)
    assert got["amp_min_hot_v"] == got["amp_min_v"]
    assert got["not_started"] == 0
    assert got["points"] == 128
