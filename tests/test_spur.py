import math

import pytest

from meas import spur
from meas.table import MeasureError, read

STEP = 10e-12
START = 20.5e-9
END = 70.5e-9
GAIN_A = 400e-6


def sweep_rows(tmp_path, frequency, levels=(0.6, 0.8, 0.9, 1.0, 1.2), cap=lambda volts: 2.5e-12 - 1e-12 * (volts - 0.9)):
    lines = ["vctrl_v freq_hz amp_v cvctrl_f"]
    for index, volts in enumerate(levels):
        lines.append(f"{volts} {frequency(volts):.9e} 0.97 {cap(volts) if index else -1}")
    path = tmp_path / "gain.tsv"
    path.write_text("\n".join(lines) + "\n")
    return read(path, spur.GAIN_COLUMNS)


def linear(volts):
    return 2.4e9 + 150e6 * (volts - 0.87)


def ripple(time, first=300e-6, second=80e-6, drift=2e3):
    """vctrl with a known component at 100 and 200 MHz, a drift in V/s and a 0.9 V offset."""
    return (0.9 + drift * (time - START) + first * math.sin(2 * math.pi * 100e6 * time + 0.4)
            + second * math.cos(2 * math.pi * 200e6 * time))


def write_run(tmp_path, wave=ripple, current=lambda time: 0.0, start=START, end=END, offset=20e-12,
              pulse="up_a = 3.9e-04\ndn_a = 4.1e-04\noverlap_s = 2.1e-10\n"):
    times = [index * STEP for index in range(int(round((end + 1e-9) / STEP)) + 1)]
    lines = [" time v(vctrl) i(vmeter)"] + [f" {time:.9e} {wave(time):.9e} {current(time):.9e}" for time in times]
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "lock.txt").write_text(f"q0_c = {-offset * GAIN_A:.6e}\ngain_a = {GAIN_A:.6e}\noffset_s = {offset:.6e}\n"
                                       f"window_start_s = {start:.6e}\nwindow_end_s = {end:.6e}\n" + pulse)


def all_files(tmp_path):
    sweep_rows(tmp_path, linear)
    return [str(tmp_path / name) for name in ("gain.tsv", "lock.txt", "wave.txt")]


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_spur_formula_known_answer():
    # 1 mV at 150 MHz/V swings the carrier by 150 kHz peak, beta = 1.5e-3, sideband beta/2
    assert spur.spur_dbc(150e6, 1e-3) == pytest.approx(20 * math.log10(0.75e-3), abs=1e-9)
    assert spur.spur_dbc(150e6, 2e-3) - spur.spur_dbc(150e6, 1e-3) == pytest.approx(6.0206, abs=1e-3)


def test_fourier_reads_both_harmonics_through_drift():
    times = [START + index * STEP for index in range(5001)]
    offset, slope, amplitudes = spur.fourier(times, [ripple(time) for time in times], 100e6)
    assert abs(amplitudes[0]) == pytest.approx(300e-6, rel=1e-4)
    assert abs(amplitudes[1]) == pytest.approx(80e-6, rel=1e-4)
    assert slope == pytest.approx(2e3, rel=1e-4)


def test_fourier_needs_whole_periods():
    times = [START + index * STEP for index in range(4751)]
    with pytest.raises(MeasureError, match="whole number"):
        spur.fourier(times, [ripple(time) for time in times], 100e6)


def test_lock_point_and_gain(tmp_path):
    points = spur.sweep(sweep_rows(tmp_path, linear))
    v_lock, kvco = spur.lock(points)
    assert v_lock == pytest.approx(0.87, abs=1e-9)
    assert kvco == pytest.approx(150e6, rel=1e-9)
    assert spur.tank_capacitance(points, v_lock) == pytest.approx(2.53e-12, rel=1e-6)


def test_gain_of_the_crossing_segment(tmp_path):
    # 200 MHz/V below 0.9 V and 100 MHz/V above it; the crossing lies above
    def bent(volts):
        return 2.39e9 + (200e6 * (volts - 0.9) if volts < 0.9 else 100e6 * (volts - 0.9))
    v_lock, kvco = spur.lock(spur.sweep(sweep_rows(tmp_path, bent)))
    assert v_lock == pytest.approx(1.0, abs=1e-9)
    assert kvco == pytest.approx(100e6, rel=1e-9)


@pytest.mark.parametrize("frequency", [lambda volts: 2.2e9 + 1e8 * volts, lambda volts: 2.6e9 - 1e8 * volts])
def test_no_rising_crossing_fails(tmp_path, frequency):
    with pytest.raises(MeasureError, match="does not rise through"):
        spur.lock(spur.sweep(sweep_rows(tmp_path, frequency)))


def test_trim_code_as_the_controller():
    # 90 MHz between vdd/3 and 2vdd/3 is a count difference of 153.6, and 6144 / 153.6 = 40
    points = [(0.6, 2.355e9, -1), (0.9, 2.4e9, 2e-12), (1.2, 2.445e9, 2e-12)]
    assert spur.trim_code(points, 1.8) == 40
    flat = [(0.6, 2.4e9, -1), (0.9, 2.4e9 + 1e6, 2e-12), (1.2, 2.4e9 + 2e6, 2e-12)]
    assert spur.trim_code(flat, 1.8) == 63
    falling = [(0.6, 2.45e9, -1), (0.9, 2.4e9, 2e-12), (1.2, 2.35e9, 2e-12)]
    with pytest.raises(MeasureError, match="calibration would fail"):
        spur.trim_code(falling, 1.8)


POINT_CASES = ["tests/cases/spur_gain_tt.tsv", "tests/cases/spur_search_tt.tsv", "tests/cases/spur_code_tt.txt"]


def search_rows(tmp_path, lines):
    path = tmp_path / "search.tsv"
    path.write_text("code freq_hz estimate_hz run_ns\n" + "\n".join(lines) + "\n")
    return read(path, spur.SEARCH_COLUMNS)


def test_search_reads_each_code_from_its_longest_run(tmp_path):
    # code 12 is 1 MHz from the target on its short run and 7 MHz on its long one, against 4 MHz for 11
    rows = search_rows(tmp_path, ["16 2.323e9 2.328e9 12", "8 2.459e9 2.464e9 12", "12 2.394e9 2.399e9 12",
                                  "10 2.425e9 2.430e9 12", "11 2.399e9 2.404e9 12", "12 2.393e9 2.393e9 48"])
    assert spur.searched_code(rows, 11) == (11, 2.404e9, 6)
    with pytest.raises(MeasureError, match="ran code 12, the sequencer's rule gives 11"):
        spur.searched_code(rows, 12)


@pytest.mark.parametrize("line, message", [("12 2.394e9 2.399e9 0", "no frequency"), ("12 0 2.399e9 12", "no frequency"),
                                           ("33 2.394e9 2.399e9 12", "not a bank code"),
                                           ("11 2.399e9 2.404e9 12", "ran twice")])
def test_bad_search_row_fails(tmp_path, line, message):
    rows = search_rows(tmp_path, ["16 2.323e9 2.328e9 12", "8 2.459e9 2.464e9 12", "11 2.399e9 2.404e9 12", line])
    with pytest.raises(MeasureError, match=message):
        spur.searched_code(rows, 11)


def test_point_from_a_bench_table():
    got = values(spur.point_figures(*POINT_CASES, "1.8"))
    assert got["code"] == 12
    assert got["code_freq_ghz"] == pytest.approx(2.3945, abs=1e-5)
    assert got["search_runs"] == 5
    assert got["v_lock_v"] == pytest.approx(0.8 + 0.1 * (2.4e9 - 2.38584e9) / (2.40375e9 - 2.38584e9), abs=1e-4)
    assert got["icp"] == 37
    assert 2.3 < got["c_tank_pf"] < 2.5


def test_whole_measurement(tmp_path):
    files = all_files(tmp_path)
    write_run(tmp_path)
    got = values(spur.spur_figures(*files))
    assert got["ripple_uv"] == pytest.approx(300, rel=1e-3)
    assert got["spur_dbc"] == pytest.approx(20 * math.log10(150e6 * 300e-6 / 2e8), abs=0.01)
    assert got["spur_2fref_dbc"] == pytest.approx(20 * math.log10(150e6 * 80e-6 / 4e8), abs=0.01)
    assert got["kvco_mhz_per_v"] == pytest.approx(150, rel=1e-4)
    assert got["drift_uv_per_cycle"] == pytest.approx(20, rel=1e-3)
    assert got["static_offset_ps"] == pytest.approx(20, rel=1e-3)
    assert got["q0_fc"] == pytest.approx(-8, rel=1e-3)
    assert got["pump_gain_ua"] == pytest.approx(400, rel=1e-3)
    assert got["pump_icp_ua"] == pytest.approx(400, rel=1e-3)
    assert got["pump_gain_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert got["reset_overlap_ps"] == pytest.approx(210, rel=1e-3)


def test_gain_ratio_divides_by_the_mean_held_current(tmp_path):
    files = all_files(tmp_path)
    write_run(tmp_path, pulse="up_a = 3.0e-04\ndn_a = 3.4e-04\noverlap_s = 2.0e-10\n")
    got = values(spur.spur_figures(*files))
    assert got["pump_gain_ratio"] == pytest.approx(400 / 320, rel=1e-3)


@pytest.mark.parametrize("pulse, message", [("up_a = 3.9e-04\ndn_a = 4.1e-04\n", "no overlap_s"),
                                            ("up_a = 3.9e-04\ndn_a = 0\noverlap_s = 2e-10\n", "dn_a is not positive"),
                                            ("up_a = 3.9e-04\ndn_a = 4.1e-04\noverlap_s = 2e-10\nup_a = 1e-4\n",
                                             "given twice")])
def test_missing_or_bad_pulse_values_fail(tmp_path, pulse, message):
    files = all_files(tmp_path)
    write_run(tmp_path, pulse=pulse)
    with pytest.raises(MeasureError, match=message):
        spur.spur_figures(*files)


def test_supply_lock_file_needs_no_pulse_values(tmp_path):
    write_run(tmp_path, pulse="")
    assert spur.lock_values(str(tmp_path / "lock.txt"))["gain_a"] == pytest.approx(GAIN_A)


def test_drifting_lock_fails(tmp_path):
    # 8 fC a cycle left over is 20 ps of phase error at 400 uA
    files = all_files(tmp_path)
    write_run(tmp_path, current=lambda time: 8e-15 * 100e6)
    with pytest.raises(MeasureError, match="drifts"):
        spur.spur_figures(*files)


def test_window_outside_the_run_fails(tmp_path):
    files = all_files(tmp_path)
    write_run(tmp_path, end=END)
    (tmp_path / "lock.txt").write_text((tmp_path / "lock.txt").read_text().replace(f"{END:.6e}", f"{END + 10e-9:.6e}"))
    with pytest.raises(MeasureError, match="does not cover"):
        spur.spur_figures(*files)


@pytest.mark.parametrize("gain, lock", [("spur_gain_garbled.tsv", None), ("spur_gain_failed_point.tsv", None),
                                        (None, "spur_lock_garbled.txt"), (None, "spur_lock_no_window_end.txt"),
                                        ("absent.tsv", None)])
def test_bad_input_fails(tmp_path, capsys, gain, lock):
    files = all_files(tmp_path)
    write_run(tmp_path)
    if gain:
        files[0] = f"tests/cases/{gain}"
    if lock:
        files[1] = f"tests/cases/{lock}"
    assert spur.main(["spur", "spur", *files]) == 1
    assert "spur:" in capsys.readouterr().err


@pytest.mark.parametrize("vdd", ["1.8x", "0"])
def test_bad_supply_fails(capsys, vdd):
    assert spur.main(["spur", "point", *POINT_CASES, vdd]) == 1
    assert "spur:" in capsys.readouterr().err


@pytest.mark.parametrize("index, case", [(1, "spur_search_garbled.tsv"), (2, "spur_code_garbled.txt"),
                                         (2, "absent.txt")])
def test_bad_search_input_fails(capsys, index, case):
    files = list(POINT_CASES)
    files[index] = f"tests/cases/{case}"
    assert spur.main(["spur", "point", *files, "1.8"]) == 1
    assert "spur:" in capsys.readouterr().err
