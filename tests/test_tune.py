import pytest

from meas import tune
from meas.table import MeasureError, read, read_values

VOLTS = [round(0.2 + 0.1 * step, 3) for step in range(15)]
ENDS = [0.2, 0.3, 0.9, 1.5, 1.6]
TANK = {"push_step_v": 0.05, "push_hold_fast_hz": 2.40e9, "push_step_fast_hz": 2.40e9 - 1.5e6,
        "push_hold_slow_hz": 2.41e9, "push_step_slow_hz": 2.41e9 + 2e6, "push_static_hz": 2.41e9 - 1e6, "tank_code": 16, "tank_vctrl_v": 0.87,
        "tank_g_s": 1e-3, "tank_b_s": 3e-2, "bused_g_s": 1.5e-3, "bused_b_s": 3e-2, "coil_g_s": 2e-3,
        "coil_b_s": -3.1e-2}


def table(path, frequency, codes=2, cap=lambda code, volts: 1e-12, amp=lambda code, volts: 0.8, ends=()):
    """Every code swept in full, except the codes in ends, which hold the ends sweep alone."""
    lines = ["code vctrl_v freq_hz amp_v cvctrl_f full_sweep"]
    for code in range(codes):
        full = code not in ends
        for volts in VOLTS if full else ENDS:
            lines.append(f"{code} {volts} {frequency(code, volts):.9e} {amp(code, volts)} {cap(code, volts)} {int(full)}")
    path.write_text("\n".join(lines) + "\n")
    return read(path, tune.TUNE_COLUMNS)


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_linear_codes_known_answer(tmp_path):
    # two codes 100 MHz apart, 150 MHz/V: each spans 180 MHz over 0.3..1.5 V
    rows = table(tmp_path / "t.tsv", lambda code, volts: 2.3e9 + 1e8 * code + 1.5e8 * volts)
    got = values(tune.figures(rows))
    assert got["f_low_ghz"] == pytest.approx(2.345, abs=1e-6)
    assert got["f_high_ghz"] == pytest.approx(2.625, abs=1e-6)
    assert got["overlap_min_pct"] == pytest.approx(100 * 80 / 180, rel=1e-3)
    assert got["chord_min_mhz_per_v"] == pytest.approx(150, rel=1e-6)
    assert got["gain_ratio_min"] == pytest.approx(1, abs=1e-6)
    assert got["gain_ratio_max"] == pytest.approx(1, abs=1e-6)
    assert got["slope_min_mhz_per_v"] == pytest.approx(150, rel=1e-6)
    assert got["codes"] == 2


def test_gap_between_codes_is_negative_overlap(tmp_path):
    rows = table(tmp_path / "t.tsv", lambda code, volts: 2.3e9 + 4e8 * code + 1e8 * volts)
    assert values(tune.figures(rows))["overlap_min_pct"] == pytest.approx(-100 * 280 / 120, rel=1e-3)


def test_falling_slope_is_negative(tmp_path):
    rows = table(tmp_path / "t.tsv", lambda code, volts: 2.4e9 + 1e8 * code + 1.5e8 * volts - (3e8 * (volts - 1.5) if volts > 1.5 else 0))
    assert values(tune.figures(rows))["slope_min_mhz_per_v"] == pytest.approx(-150, rel=1e-6)


@pytest.mark.parametrize("bent", [0, 1])
def test_worst_ratio_and_amplitude_found_in_either_code(tmp_path, bent):
    # the code that bends (gain 1.3x above 1.0 V) and the weak amplitude are placed first, then last
    def frequency(code, volts):
        extra = 0.3 * 1.5e8 * (volts - 1.0) if code == bent and volts > 1.0 else 0
        return 2.3e9 + 1e8 * code + 1.5e8 * volts + extra
    rows = table(tmp_path / "t.tsv", frequency, amp=lambda code, volts: 0.2 if code == bent else 0.9,
                 cap=lambda code, volts: 2e-12 if code == bent else 1e-12)
    got = values(tune.figures(rows))
    assert got["gain_ratio_max"] > 1.1
    assert got["gain_ratio_min"] < 1.0
    assert got["amp_min_v"] == pytest.approx(0.2)
    assert got["cvctrl_max_pf"] == pytest.approx(2.0)


def test_failed_point_fails(tmp_path):
    rows = table(tmp_path / "t.tsv", lambda code, volts: 0.0 if (code, volts) == (1, 0.9) else 2.4e9 + 1.5e8 * volts)
    with pytest.raises(MeasureError, match="no frequency"):
        tune.figures(rows)


def test_missing_grid_point_fails(tmp_path):
    path = tmp_path / "t.tsv"
    table(path, lambda code, volts: 2.4e9 + 1e8 * code + 1.5e8 * volts)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("0 0.6 ")))
    with pytest.raises(MeasureError, match="no point at 0.6"):
        tune.figures(read(path, tune.TUNE_COLUMNS))


def test_capacitance_at_three_points(tmp_path):
    # the larger code's capacitance is reported at each point
    rows = table(tmp_path / "t.tsv", lambda code, volts: 2.3e9 + 1e8 * code + 1.5e8 * volts,
                 cap=lambda code, volts: (1 + code + volts) * 1e-12)
    got = values(tune.figures(rows))
    assert got["cvctrl_pf_0p4v"] == pytest.approx(2.4)
    assert got["cvctrl_pf_0p9v"] == pytest.approx(2.9)
    assert got["cvctrl_pf_1p4v"] == pytest.approx(3.4)


def test_ends_codes_give_the_range_and_full_codes_the_shape(tmp_path):
    # code 1 holds its ends alone, falls 2 MHz from 1.5 to 1.6 V and has the weakest amplitude; its
    # capacitance is not that of a small step and is left out
    def frequency(code, volts):
        top = -2e6 - 1.5e7 if code == 1 and volts == 1.6 else 0
        return 2.3e9 + 1e8 * code + 1.5e8 * volts + top
    rows = table(tmp_path / "t.tsv", frequency, codes=3, ends=(1,), amp=lambda code, volts: 0.3 if code == 1 else 0.8,
                 cap=lambda code, volts: 9e-12 if code == 1 else 1e-12)
    got = values(tune.figures(rows))
    assert got["codes"] == 3
    assert got["codes_full"] == 2
    assert got["f_low_ghz"] == pytest.approx(2.345, abs=1e-6)
    assert got["f_high_ghz"] == pytest.approx(2.725, abs=1e-6)
    assert got["overlap_min_pct"] == pytest.approx(100 * 80 / 180, rel=1e-3)
    assert got["gain_ratio_min"] == pytest.approx(1, abs=1e-6)
    assert got["slope_min_mhz_per_v"] == pytest.approx(-20, rel=1e-6)
    assert got["amp_min_v"] == pytest.approx(0.3)
    assert got["cvctrl_max_pf"] == pytest.approx(1.0)


def test_full_sweep_replaces_the_ends_of_the_same_code(tmp_path):
    # code 0 first swept at its ends 10 MHz low, then in full
    path = tmp_path / "t.tsv"
    table(path, lambda code, volts: 2.3e9 + 1e8 * code + 1.5e8 * volts)
    early = "".join(f"0 {volts} {2.3e9 + 1.5e8 * volts - 1e7:.9e} 0.8 1e-12 0\n" for volts in ENDS)
    lines = path.read_text().splitlines(True)
    path.write_text(lines[0] + early + "".join(lines[1:]))
    got = values(tune.figures(read(path, tune.TUNE_COLUMNS)))
    assert got["f_low_ghz"] == pytest.approx(2.345, abs=1e-6)
    assert got["codes_full"] == 2


@pytest.mark.parametrize("drop, message", [("1 1.5 ", "code 1 has no point at 1.5"), ("0 0.7 ", "code 0 has no point at 0.7")])
def test_sweep_short_of_its_points_fails(tmp_path, drop, message):
    path = tmp_path / "t.tsv"
    table(path, lambda code, volts: 2.3e9 + 1e8 * code + 1.5e8 * volts, codes=3, ends=(1,))
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(drop)))
    with pytest.raises(MeasureError, match=message):
        tune.figures(read(path, tune.TUNE_COLUMNS))


def test_no_full_sweep_fails(tmp_path):
    rows = table(tmp_path / "t.tsv", lambda code, volts: 2.3e9 + 1e8 * code + 1.5e8 * volts, ends=(0, 1))
    with pytest.raises(MeasureError, match="no code has a full sweep"):
        tune.figures(rows)


def test_point_given_twice_in_one_sweep_fails(tmp_path):
    path = tmp_path / "t.tsv"
    table(path, lambda code, volts: 2.3e9 + 1e8 * code + 1.5e8 * volts)
    path.write_text(path.read_text() + "1 0.9 2.535e9 0.8 1e-12 1\n")
    with pytest.raises(MeasureError, match="two points at 0.9"):
        tune.figures(read(path, tune.TUNE_COLUMNS))


def oxide_table(path, peak, codes=2, columns=("core_n_gd", "sec_c_p_gd")):
    lines = ["code vctrl_v " + " ".join(columns)]
    for code in range(codes):
        for volts in VOLTS:
            lines.append(f"{code} {volts} " + " ".join(f"{peak(code, volts, name):.6g}" for name in columns))
    path.write_text("\n".join(lines) + "\n")
    return read(path, ["code", "vctrl_v"])


@pytest.mark.parametrize("code", [0, 1])
def test_oxide_worst_found_in_either_order(tmp_path, code):
    # one point at 1.93 V on the second column, everything else lower
    rows = oxide_table(tmp_path / "o.tsv",
                       lambda c, volts, name: 1.93 if (c, volts, name) == (code, 1.6, "sec_c_p_gd") else 1.2 + 0.1 * c)
    lines = tune.oxide_figures(rows)
    got = values(line for line in lines if " = " in line)
    assert got["oxide_max_v"] == pytest.approx(1.93)
    assert got["oxide_max_code"] == code
    assert got["oxide_max_vctrl_v"] == pytest.approx(1.6)
    assert "oxide_max_at: sec_c_p_gd" in lines


def test_oxide_failed_measure_fails(tmp_path):
    rows = oxide_table(tmp_path / "o.tsv", lambda c, volts, name: -1 if (c, volts) == (1, 0.9) else 1.5)
    with pytest.raises(MeasureError, match="not measured"):
        tune.oxide_figures(rows)


def test_oxide_row_missing_for_a_sweep_point(tmp_path):
    tune_rows = table(tmp_path / "t.tsv", lambda code, volts: 2.4e9 + 1.5e8 * volts, codes=3)
    rows = oxide_table(tmp_path / "o.tsv", lambda c, volts, name: 1.5, codes=2)
    with pytest.raises(MeasureError, match="no oxide row for code 2"):
        tune.oxide_figures(rows, tune_rows)


def tank_file(path, **changes):
    entries = dict(TANK, **changes)
    path.write_text("".join(f"{name} = {value}\n" for name, value in entries.items() if value is not None))
    return read_values(path, tune.TANK_NAMES)


def test_pushing_and_q_known_answer(tmp_path):
    got = values(tune.tank_figures(tank_file(tmp_path / "tank.txt")))
    assert got["pushing_fast_mhz_per_v"] == pytest.approx(-30)
    assert got["pushing_slow_mhz_per_v"] == pytest.approx(40)
    assert got["pushing_static_mhz_per_v"] == pytest.approx(-20)
    assert got["q_tank"] == pytest.approx(30)
    assert got["q_coil"] == pytest.approx(15.5)
    assert got["q_total"] == pytest.approx(1 / (1 / 30 + 1 / 15.5), rel=1e-3)
    assert got["q_code"] == 16
    assert got["q_tank_buses"] == pytest.approx(20)
    q_total_buses = 1 / (1 / 20 + 1 / 15.5)
    assert got["q_total_buses"] == pytest.approx(q_total_buses, rel=1e-3)
    assert got["q_bus_cost_pct"] == pytest.approx(100 * (1 - q_total_buses * (1 / 30 + 1 / 15.5)), abs=0.05)


def test_buses_that_lower_loss_fail(tmp_path):
    with pytest.raises(MeasureError, match="less loss"):
        tune.tank_figures(tank_file(tmp_path / "tank.txt", bused_g_s=0.5e-3))


@pytest.mark.parametrize("change, message", [
    ({"tank_b_s": -3e-2}, "not capacitive"),
    ({"coil_b_s": 3.1e-2}, "not inductive"),
    ({"push_step_fast_hz": 0}, "no frequency"),
    ({"coil_g_s": None}, "no coil_g_s"),
    ({"bused_g_s": None}, "no bused_g_s"),
    ({"bused_b_s": -3e-2}, "not capacitive"),
])
def test_bad_tank_values_fail(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        tune.tank_figures(tank_file(tmp_path / "tank.txt", **change))


def test_value_given_twice_fails(tmp_path):
    path = tmp_path / "tank.txt"
    tank_file(path)
    path.write_text(path.read_text() + "tank_g_s = 2e-3\n")
    with pytest.raises(MeasureError, match="twice"):
        tune.tank_figures(read_values(path, tune.TANK_NAMES))


GOOD = ["tune_good.tsv", "oxide_good.tsv", "tank_good.txt", "taps_good.tsv", "tune_temps_good.tsv", "bank_good.tsv"]


def tap_rows(tmp_path, lines):
    path = tmp_path / "taps.tsv"
    path.write_text("code vctrl_v vtap_v tap_b_v tap_a_v tap_d_v\n" + "\n".join(lines) + "\n")
    return read(path, tune.TAP_COLUMNS)


def test_tap_departure_known_answer(tmp_path):
    rows = tap_rows(tmp_path, ["3 -1 1.45 0.9 0.45 0.15", "3 0.2 1.452 0.897 0.45 0.15", "3 0.3 1.449 0.9 0.46 0.15",
                               "4 -1 1.44 0.9 0.45 0.15", "4 0.2 1.44 0.9 0.45 0.141"])
    got = values(tune.tap_figures(rows))
    assert got["vtap_departure_mv"] == pytest.approx(2)
    assert got["tap_b_departure_mv"] == pytest.approx(3)
    assert got["tap_a_departure_mv"] == pytest.approx(10)
    assert got["tap_d_departure_mv"] == pytest.approx(9)
    assert got["tap_departure_max_mv"] == pytest.approx(10)


def test_tap_reading_before_its_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="before its operating point"):
        tune.tap_figures(tap_rows(tmp_path, ["3 -1 1.45 0.9 0.45 0.15", "4 0.2 1.45 0.9 0.45 0.15"]))


def temp_rows(tmp_path, frequency, temps=(27, -40, 125), codes=(14,)):
    lines = ["temp_c code vctrl_v freq_hz"]
    for temp in temps:
        for code in codes:
            lines += [f"{temp} {code} {volts} {frequency(temp, volts):.9e}" for volts in VOLTS]
    path = tmp_path / "temps.tsv"
    path.write_text("\n".join(lines) + "\n")
    return read(path, tune.TEMP_COLUMNS)


def test_locked_gain_ratio_at_each_temperature(tmp_path):
    # linear at 27 and -40 C; at 125 C the gain halves above 1.0 V, so the chord (0.6 to 1.2 V) is 5/6 of
    # the low gain and the ratios are 1.2 below and 0.6 above the bend
    def frequency(temp, volts):
        if temp != 125 or volts <= 1.0:
            return 2.3e9 + 150e6 * volts
        return 2.3e9 + 150e6 * 1.0 + 75e6 * (volts - 1.0)
    got = values(tune.temperature_figures(temp_rows(tmp_path, frequency)))
    assert got["locked_code"] == 14
    assert got["locked_gain_ratio_min_room"] == pytest.approx(1.0)
    assert got["locked_gain_ratio_max_cold"] == pytest.approx(1.0)
    assert got["locked_gain_ratio_max_hot"] == pytest.approx(1.2)
    assert got["locked_gain_ratio_min_hot"] == pytest.approx(0.6)
    assert got["locked_gain_ratio_min"] == pytest.approx(0.6)
    assert got["locked_gain_ratio_max"] == pytest.approx(1.2)


def test_locked_code_without_a_temperature_extreme_fails(tmp_path):
    with pytest.raises(MeasureError, match="-40 and 125"):
        tune.temperature_figures(temp_rows(tmp_path, lambda temp, volts: 2.3e9 + 150e6 * volts, temps=(27, 125)))


def test_temperature_sweeps_of_two_codes_fail(tmp_path):
    with pytest.raises(MeasureError, match="more than one code"):
        tune.temperature_figures(temp_rows(tmp_path, lambda temp, volts: 2.3e9 + 150e6 * volts, codes=(14, 15)))


@pytest.mark.parametrize("files", [
    ["tune_garbled.tsv"] + GOOD[1:],
    ["tune_no_cap_column.tsv"] + GOOD[1:],
    ["absent.tsv"] + GOOD[1:],
    GOOD[:1] + ["oxide_garbled.tsv"] + GOOD[2:],
    GOOD[:2] + ["tank_garbled.txt"] + GOOD[3:],
    GOOD[:2] + ["absent.txt"] + GOOD[3:],
    GOOD[:3] + ["taps_garbled.tsv"] + GOOD[4:],
    GOOD[:3] + ["absent.tsv"] + GOOD[4:],
    GOOD[:4] + ["tune_temps_no_hot.tsv", GOOD[5]],
    GOOD[:4] + ["absent.tsv", GOOD[5]],
    GOOD[:5] + ["bank_garbled.tsv"],
    GOOD[:5] + ["absent.tsv"],
])
def test_bad_input_fails(files, capsys):
    assert tune.main(["tune"] + [f"tests/cases/{name}" for name in files]) == 1
    assert "tune:" in capsys.readouterr().err


def test_good_case_files_pass(capsys):
    assert tune.main(["tune"] + [f"tests/cases/{name}" for name in GOOD]) == 0
    got = values(line for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert got["oxide_max_v"] == pytest.approx(1.71)
    assert got["q_total"] == pytest.approx(1 / (1 / 30 + 1 / 15.5), rel=1e-3)
    assert got["vtap_departure_mv"] == pytest.approx(6)
    assert got["locked_gain_ratio_min_room"] == pytest.approx(1.0)
    assert got["bank_departure_max_mv"] == pytest.approx(4)


def bank_rows(tmp_path, lines):
    path = tmp_path / "bank.tsv"
    path.write_text(" ".join(tune.BANK_COLUMNS) + "\n" + "\n".join(lines) + "\n")
    return read(path, tune.BANK_COLUMNS)


def test_bank_departure_known_answer(tmp_path):
    # bit 4's n node of code 3 sits 7 mV under its operating point at 1.5 V; code 28's bits read 0 to 2 mV off
    rows = bank_rows(tmp_path, ["3 -1 0 0 0 0 0.9 0.9 0.9 0.9 0.9 0.9",
                                "3 0.2 0.001 0.001 0 0 0.902 0.902 0.9 0.9 0.9 0.9",
                                "3 1.5 0 0 0 0 0.9 0.9 0.9 0.9 0.9 0.893",
                                "28 -1 0.9 0.9 0.9 0.9 0 0 0 0 0 0",
                                "28 0.2 0.9 0.9 0.9 0.9 0.002 0.002 -0.002 0 0 0"])
    lines = tune.bank_figures(rows)
    got = values(line for line in lines if " = " in line)
    assert got["bank_departure_max_mv"] == pytest.approx(7)
    assert got["bank_departure_code"] == 3
    assert got["bank_departure_vctrl_v"] == pytest.approx(1.5)
    assert "bank_departure_at: bit4_sw_n" in lines


def test_bank_reading_before_its_operating_point_fails(tmp_path):
    rows = bank_rows(tmp_path, ["3 -1 0 0 0 0 0.9 0.9 0.9 0.9 0.9 0.9", "4 0.2 0.9 0.9 0 0 0.9 0.9 0.9 0.9 0.9 0.9"])
    with pytest.raises(MeasureError, match="before its operating point"):
        tune.bank_figures(rows)


def test_bank_failed_window_fails(tmp_path):
    rows = bank_rows(tmp_path, ["3 -1 0 0 0 0 0.9 0.9 0.9 0.9 0.9 0.9", "3 0.2 0 0 0 0 0.9 -1 0.9 0.9 0.9 0.9"])
    with pytest.raises(MeasureError, match="bit2_sw_n at code 3, vctrl 0.2 V was not measured"):
        tune.bank_figures(rows)


def test_bank_reading_missing_for_a_sweep_point(tmp_path):
    tune_rows = table(tmp_path / "t.tsv", lambda code, volts: 2.4e9 + 1.5e8 * volts, codes=1)
    lines = ["0 -1 " + " ".join(["0.9"] * 10)] + [f"0 {volts} " + " ".join(["0.9"] * 10) for volts in VOLTS[:-1]]
    with pytest.raises(MeasureError, match="no bank reading for code 0 at vctrl 1.6"):
        tune.bank_figures(bank_rows(tmp_path, lines), tune_rows)


def test_bank_with_no_readings_fails(tmp_path):
    with pytest.raises(MeasureError, match="no bank readings"):
        tune.bank_figures(bank_rows(tmp_path, ["3 -1 0 0 0 0 0.9 0.9 0.9 0.9 0.9 0.9"]))
