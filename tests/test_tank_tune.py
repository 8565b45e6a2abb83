import pytest

from meas import tank_tune
from meas.table import MeasureError

VOLTS = [round(0.3 + 0.1 * step, 3) for step in range(13)]


def table(path, frequency, codes=1, volts=VOLTS):
    lines = ["code vctrl_v freq_hz"]
    for code in range(codes):
        for point in volts:
            lines.append(f"{code} {point} {frequency(code, point):.9e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_answer_rising_and_falling(tmp_path):
    # extracted rises 100 MHz/V to 2.65 GHz at 1.5 V, schematic falls from 2.80 GHz at 0.3 V
    extracted = table(tmp_path / "e.tsv", lambda code, volts: 2.5e9 + 1e8 * volts)
    schematic = table(tmp_path / "s.tsv", lambda code, volts: 2.83e9 - 1e8 * volts)
    got = values(tank_tune.measure(extracted, schematic))
    assert got["f_high_ghz"] == pytest.approx(2.65, abs=1e-6)
    assert got["f_high_vctrl_v"] == pytest.approx(1.5)
    assert got["f_high_schematic_ghz"] == pytest.approx(2.8, abs=1e-6)
    assert got["extraction_shift_pct"] == pytest.approx(100 * (2.65 / 2.8 - 1), abs=1e-3)


@pytest.mark.parametrize("top_code", [0, 1])
def test_highest_code_wins_in_either_order(tmp_path, top_code):
    frequency = lambda code, volts: 2.6e9 + (3e8 if code == top_code else 0) + 1e7 * volts
    path = table(tmp_path / "e.tsv", frequency, codes=2)
    got = values(tank_tune.measure(path, path))
    assert got["f_high_code"] == top_code
    assert got["f_high_ghz"] == pytest.approx(2.915, abs=1e-6)
    assert got["extraction_shift_pct"] == 0


def test_points_outside_the_range_are_ignored(tmp_path):
    volts = [0.2] + VOLTS + [1.6]
    frequency = lambda code, point: 3.5e9 if point in (0.2, 1.6) else 2.7e9
    path = table(tmp_path / "e.tsv", frequency, volts=volts)
    assert values(tank_tune.measure(path, path))["f_high_ghz"] == pytest.approx(2.7)


def test_failed_point_fails(tmp_path):
    path = table(tmp_path / "e.tsv", lambda code, volts: 0.0 if volts == 0.9 else 2.7e9)
    good = table(tmp_path / "s.tsv", lambda code, volts: 2.7e9)
    with pytest.raises(MeasureError):
        tank_tune.measure(path, good)


def test_short_sweep_fails(tmp_path):
    path = table(tmp_path / "e.tsv", lambda code, volts: 2.7e9, volts=VOLTS[:-1])
    good = table(tmp_path / "s.tsv", lambda code, volts: 2.7e9)
    with pytest.raises(MeasureError):
        tank_tune.measure(good, path)


def test_missing_or_garbled_table_fails(tmp_path):
    good = table(tmp_path / "s.tsv", lambda code, volts: 2.7e9)
    garbled = tmp_path / "g.tsv"
    garbled.write_text("code vctrl_v freq_hz\n0 0.3 nan?\n")
    with pytest.raises(MeasureError):
        tank_tune.measure(str(garbled), good)
    with pytest.raises(MeasureError):
        tank_tune.measure(str(tmp_path / "none.tsv"), good)
    assert tank_tune.main(["tank_tune", str(tmp_path / "none.tsv"), good]) == 1
