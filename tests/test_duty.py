import pytest

from meas import duty, duty_spread
from meas.table import MeasureError

VDD = 1.8
PERIOD = 1 / 2.4e9
SETTLE = 4e-9
STEP = PERIOD / 50
EDGE = 30e-12


def square(high_share, periods=22, delay=0.3 * PERIOD, low=0.0, high=VDD, skip=None):
    """(times, values) of a trapezoid clock with 30 ps edges whose time above vdd/2 is high_share of a period."""
    times, values = [], []
    count = int((SETTLE + periods * PERIOD) / STEP) + 1
    for index in range(count):
        time = index * STEP
        phase = (time - delay + PERIOD / 4) % PERIOD - PERIOD / 4
        cycle = int((time - delay + PERIOD / 4) // PERIOD)
        up = min(max((phase + EDGE / 2) / EDGE, 0.0), 1.0)
        down = min(max((phase - high_share * PERIOD + EDGE / 2) / EDGE, 0.0), 1.0)
        level = up - down
        if skip is not None and cycle == skip:
            level = 0.0
        times.append(time)
        values.append(low + (high - low) * level)
    return times, values


def write(path, times, values):
    lines = [" time             v(clk_adc)      "]
    lines += [f" {time:.9e}  {value:.9e} " for time, value in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def write_setup(path, small=0.398, large=0.6285):
    path.write_text(f"vdd_v = {VDD}\nperiod_s = {PERIOD:.6e}\nsettle_s = {SETTLE:.3e}\n"
                    f"amp_small_v = {small}\namp_large_v = {large}\n")
    return str(path)


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("share", [0.42, 0.5, 0.57])
def test_known_duty(share):
    assert duty.duty_pct(*square(share), VDD, PERIOD, SETTLE) == pytest.approx(100 * share, abs=0.05)


@pytest.mark.parametrize("small, large, worst", [(47.0, 54.0, 54.0), (54.0, 47.0, 54.0), (45.5, 53.0, 45.5),
                                                  (53.0, 45.5, 45.5)])
def test_worst_is_further_from_half(small, large, worst):
    assert duty.worst([small, large]) == worst


@pytest.mark.parametrize("first, second", [(0.44, 0.52), (0.52, 0.44)])
def test_figures_in_either_order(tmp_path, first, second):
    got = values(duty.measure(write_setup(tmp_path / "setup.txt"), write(tmp_path / "small.txt", *square(first)),
                              write(tmp_path / "large.txt", *square(second))))
    assert got["duty_small_pct"] == pytest.approx(100 * first, abs=0.05)
    assert got["duty_large_pct"] == pytest.approx(100 * second, abs=0.05)
    assert got["duty_pct"] == pytest.approx(44, abs=0.05)


def test_lost_period_fails():
    with pytest.raises(MeasureError, match="period"):
        duty.duty_pct(*square(0.5, skip=16), VDD, PERIOD, SETTLE)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="rising edges"):
        duty.duty_pct(*square(0.5, periods=15), VDD, PERIOD, SETTLE)


def test_output_short_of_the_rails_fails():
    with pytest.raises(MeasureError, match="rails"):
        duty.duty_pct(*square(0.5, low=0.5, high=1.3), VDD, PERIOD, SETTLE)


@pytest.mark.parametrize("setup, wave", [("duty_setup_no_large.txt", None), ("duty_setup_garbled.txt", None),
                                         (None, "duty_wave_garbled.txt"), ("absent.txt", None),
                                         (None, "absent.txt")])
def test_bad_input_fails(tmp_path, capsys, setup, wave):
    setup_path = f"tests/cases/{setup}" if setup else write_setup(tmp_path / "setup.txt")
    good = write(tmp_path / "good.txt", *square(0.5))
    wave_path = f"tests/cases/{wave}" if wave else good
    assert duty.main(["duty", setup_path, good, wave_path]) == 1
    assert "duty:" in capsys.readouterr().err


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return str(path)


def test_spread_by_corner(tmp_path):
    rows = [f"duty,ss sample {index + 1},{value},%,schematic" for index, value in enumerate([50, 51, 52])]
    rows += [f"duty,tt sample {index + 1},{value},%,schematic" for index, value in enumerate([49, 49])]
    rows.append('duty_yield,"ss, 3sigma of 3 samples",48.0,%,schematic')
    rows.append("duty,ss temp=-40.0 sample 1,47.5,%,schematic")
    got = duty_spread.samples(write_values(tmp_path / "values.csv", rows))
    assert got == {"ss": [50, 51, 52], "tt": [49, 49], "ss temp=-40.0": [47.5]}
    del got["ss temp=-40.0"]
    lines = duty_spread.spread(got)
    assert lines[0].startswith("ss: mean 51.00 %, sigma 1.000 %, mean less and plus three sigma 48.00 to 54.00 %")
    assert lines[1].startswith("tt: mean 49.00 %, sigma 0.000 %")


@pytest.mark.parametrize("rows, message", [
    (["duty,ss sample 1,50,%,schematic"], "a sigma needs two"),
    (["duty,ss sample 1,50,%,schematic", "duty,ss sample 2,fifty,%,schematic"], "not a number"),
    (["duty,ss,50,%,schematic"], "not a sample"),
    (["duty,ss sample one,50,%,schematic"], "not a sample"),
    (["power,tt,14.5,mW,schematic"], "no sample"),
])
def test_spread_bad_input_fails(tmp_path, capsys, rows, message):
    assert duty_spread.main(["duty_spread", write_values(tmp_path / "values.csv", rows)]) == 1
    assert message in capsys.readouterr().err


def test_spread_missing_file_fails(tmp_path, capsys):
    assert duty_spread.main(["duty_spread", str(tmp_path / "absent.csv")]) == 1
    assert "cannot read" in capsys.readouterr().err
