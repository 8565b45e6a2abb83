import math

import pytest

from meas import fm
from meas.table import MeasureError, read_values

CARRIER = 2.41e9
AMPLITUDE = 0.02
SETTLE = 60e-9
TAU = 0.3e-6


def edges(fm_hz, gain, lag_deg, phase_deg=0.0, periods=3, drift=0.0, settling=0.0):
    """Rising edges of a carrier at CARRIER + drift*t - settling*exp(-t/TAU) + gain*AMPLITUDE*sin(2*pi*fm*t + phase - lag)."""
    omega = 2 * math.pi * fm_hz
    angle = math.radians(phase_deg - lag_deg)
    deviation = gain * AMPLITUDE

    def cycles(t):
        start = settling * TAU * (math.exp(-t / TAU) - 1)
        return CARRIER * t + drift * t * t / 2 + start - deviation / omega * (math.cos(omega * t + angle) - math.cos(angle))

    def rate(t):
        return CARRIER + drift * t - settling * math.exp(-t / TAU) + deviation * math.sin(omega * t + angle)

    found = []
    count = math.ceil(cycles(SETTLE))
    t = count / CARRIER
    while t < SETTLE + periods / fm_hz:
        for _ in range(4):
            t -= (cycles(t) - count) / rate(t)
        found.append(t)
        count += 1
        t += 1 / CARRIER
    return found


def write(path, runs, static=()):
    lines = []
    for volts, freq in static:
        lines += [f"static_vctrl_v = {volts:.10e}", f"static_freq_hz = {freq:.10e}"]
    for fm_hz, phase_deg, times, *amplitude in runs:
        amplitude = amplitude[0] if amplitude else AMPLITUDE
        lines += [f"fm_hz = {fm_hz:.10e}", f"vctrl_amp_v = {amplitude:.10e}", f"vctrl_phase_deg = {phase_deg:.10e}"]
        lines += [f"edge = {time:.10e}" for time in times]
    path.write_text("\n".join(lines) + "\n")
    return read_values(path, fm.NAMES)


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("lag", [3.0, -3.0])
def test_known_gain_and_lag(tmp_path, lag):
    runs = [(rate, 0.0, edges(rate, 150e6, lag)) for rate in (1e6, 2.5e6, 4e6)]
    got = values(fm.figures(write(tmp_path / "fm.txt", runs)))
    for name in ("1mhz", "2p5mhz", "4mhz"):
        assert got[f"gain_mhz_per_v_{name}"] == pytest.approx(150, rel=2e-3)
        assert got[f"lag_deg_{name}"] == pytest.approx(lag, abs=0.05)


def test_no_lag_reads_zero(tmp_path):
    pairs = write(tmp_path / "fm.txt", [(2.5e6, 0.0, edges(2.5e6, 150e6, 0.0))])
    assert abs(values(fm.figures(pairs))["lag_deg_2p5mhz"]) < 0.1


def test_phase_reference_and_drift(tmp_path):
    # vctrl starts 70 deg into its sine and the carrier drifts 2 MHz/us under the modulation
    times = edges(4e6, 120e6, 1.0, phase_deg=70.0, drift=2e12)
    got = values(fm.figures(write(tmp_path / "fm.txt", [(4e6, 70.0, times)])))
    assert got["gain_mhz_per_v_4mhz"] == pytest.approx(120, rel=2e-3)
    assert got["lag_deg_4mhz"] == pytest.approx(1.0, abs=0.05)


def test_reference_removes_start_up(tmp_path):
    # a 2 MHz start-up with a 0.3 us time constant, shared by the reference and the modulated run
    times = edges(1e6, 150e6, 1.0, periods=2, settling=2e6)
    reference = edges(1e6, 0.0, 0.0, periods=1.2, settling=2e6)
    got = values(fm.figures(write(tmp_path / "fm.txt", [(0.0, 0.0, reference, 0.0), (1e6, 0.0, times)])))
    assert got["gain_mhz_per_v_1mhz"] == pytest.approx(150, rel=2e-3)
    assert got["lag_deg_1mhz"] == pytest.approx(1.0, abs=0.05)


def test_static_gain(tmp_path):
    pairs = write(tmp_path / "fm.txt", [(4e6, 0.0, edges(4e6, 150e6, 0.0))],
                  static=[(0.95, 2.4086e9), (0.99, 2.4146e9)])
    assert values(fm.figures(pairs))["gain_static_mhz_per_v"] == pytest.approx(150, rel=1e-6)


def test_lost_edge_fails(tmp_path):
    times = edges(2.5e6, 150e6, 0.0)
    del times[500]
    with pytest.raises(MeasureError, match="missing"):
        fm.figures(write(tmp_path / "fm.txt", [(2.5e6, 0.0, times)]))


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="less than one modulation period"):
        fm.figures(write(tmp_path / "fm.txt", [(1e6, 0.0, edges(1e6, 150e6, 0.0, periods=0.8))]))


@pytest.mark.parametrize("case", ["fm_garbled.txt", "fm_no_amplitude.txt", "fm_edge_first.txt", "absent.txt"])
def test_bad_input_fails(case, capsys):
    assert fm.main(["fm", f"tests/cases/{case}"]) == 1
    assert "fm:" in capsys.readouterr().err


@pytest.mark.parametrize("lag", [1.5, -1.5])
def test_single_period_with_start_up(tmp_path, lag):
    # the bench's shortest form: one 1 MHz period and a little more, over a settling carrier
    times = edges(1e6, 150e6, lag, periods=1.02, settling=2e6)
    reference = edges(1e6, 0.0, 0.0, periods=1.02, settling=2e6)
    got = values(fm.figures(write(tmp_path / "fm.txt", [(0.0, 0.0, reference, 0.0), (1e6, 0.0, times)])))
    assert got["gain_mhz_per_v_1mhz"] == pytest.approx(150, rel=5e-3)
    assert got["lag_deg_1mhz"] == pytest.approx(lag, abs=0.05)
