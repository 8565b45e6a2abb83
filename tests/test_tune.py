import pytest

from meas import tune
from meas.table import MeasureError, read

VOLTS = [round(0.2 + 0.1 * step, 3) for step in range(15)]


def table(path, frequency, codes=2, cap=lambda code, volts: 1e-12, amp=lambda code, volts: 0.8):
    lines = ["code vctrl_v freq_hz amp_v cvctrl_f"]
    for code in range(codes):
        for volts in VOLTS:
            lines.append(f"{code} {volts} {frequency(code, volts):.9e} {amp(code, volts)} {cap(code, volts)}")
    path.write_text("\n".join(lines) + "\n")
    return read(path, ["code", "vctrl_v", "freq_hz", "amp_v", "cvctrl_f"])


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
        tune.figures(read(path, ["code", "vctrl_v", "freq_hz", "amp_v", "cvctrl_f"]))


@pytest.mark.parametrize("case", ["tune_garbled.tsv", "tune_no_cap_column.tsv", "absent.tsv"])
def test_bad_input_fails(case, capsys):
    assert tune.main(["tune", f"tests/cases/{case}"]) == 1
    assert "tune:" in capsys.readouterr().err
