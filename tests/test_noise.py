import json
import math

import pytest

from meas import noise
from meas.table import MeasureError
from model import loop

CARRIER = 2.4e9


def flat(level):
    return lambda freq: level


def type_two():
    # the model's tt loop in round numbers: 400 uA, 150 MHz/V, 5.3 kOhm, 62 pF and 3.7 pF, N = 24
    return loop.Loop(400e-6, 150e6, 5.3e3, 62e-12, 3.7e-12, 24, 1e8)


# INTEGRATION

def test_white_floor_integrates_to_its_closed_form():
    level = 1e-15
    freqs = loop.log_grid(1e4, 20e6, 50)
    expected = math.sqrt(2 * level * (20e6 - 1e4)) / (2 * math.pi * CARRIER)
    assert loop.jitter_s(freqs, [level] * len(freqs), CARRIER) == pytest.approx(expected, rel=1e-9)


def test_twenty_db_per_decade_integrates_to_its_closed_form():
    # L(f) = 1e-10 (1 MHz / f)^2: integral 1e-10 * 1e12 * (1/f1 - 1/f2)
    freqs = loop.log_grid(1e4, 20e6, 20)
    values = [1e-10 * (1e6 / freq) ** 2 for freq in freqs]
    expected = 1e-10 * 1e12 * (1 / 1e4 - 1 / 20e6)
    assert loop.integrate(freqs, values) == pytest.approx(expected, rel=1e-9)
    # and -10 dB/dec, the one slope whose power law has no power form
    values = [1e-12 * 1e6 / freq for freq in freqs]
    assert loop.integrate(freqs, values) == pytest.approx(1e-12 * 1e6 * math.log(2000), rel=1e-9)


def test_integration_refuses_garbled_spectra():
    with pytest.raises(MeasureError):
        loop.integrate([1e4, 1e5], [1e-12, float("nan")])
    with pytest.raises(MeasureError):
        loop.integrate([1e5, 1e4], [1e-12, 1e-12])
    with pytest.raises(MeasureError):
        loop.integrate([1e4, 1e5], [1e-12])


# LOOP SHAPING

def test_shaping_high_and_low_pass():
    shaped = type_two()
    high_in, low_in = loop.shaping(shaped, 1e4)
    high_out, low_out = loop.shaping(shaped, 40e6)
    assert high_in < 1e-4 and low_in == pytest.approx(24 ** 2, rel=0.01)
    assert high_out == pytest.approx(1, rel=0.1) and low_out < 24 ** 2 * 0.01


def test_oscillator_outside_the_loop_passes_whole():
    # an oscillator source far above the bandwidth passes unchanged, one far below is cut
    shaped = type_two()
    total, parts, _, _ = loop.jitter_budget(shaped, {"osc": ("oscillator", flat(1e-15))}, CARRIER, 27, band=(200e6, 400e6))
    assert parts["osc"] == pytest.approx(math.sqrt(2 * 1e-15 * 200e6) / (2 * math.pi * CARRIER), rel=0.02)
    _, parts, _, _ = loop.jitter_budget(shaped, {"osc": ("oscillator", flat(1e-15))}, CARRIER, 27, band=(1e3, 1e4))
    assert parts["osc"] < 1e-3 * math.sqrt(2 * 1e-15 * 9e3) / (2 * math.pi * CARRIER)


def test_reference_is_multiplied_by_n_in_band():
    shaped = type_two()
    _, parts, _, _ = loop.jitter_budget(shaped, {"ref": ("input", flat(1e-15))}, CARRIER, 27, band=(1e3, 1e4))
    assert parts["ref"] == pytest.approx(24 * math.sqrt(2 * 1e-15 * 9e3) / (2 * math.pi * CARRIER), rel=0.01)


def test_pump_current_refers_through_its_gain():
    shaped = type_two()
    assert loop.pump_to_input(shaped, 1e-22) == pytest.approx(1e-22 * (2 * math.pi / 400e-6) ** 2 / 2)


def test_resistor_noise_at_low_frequency_divides_by_the_capacitors():
    shaped = type_two()
    freq = 10.0
    expected = 4 * loop.BOLTZMANN * 300.15 * 5.3e3 * (62 / 65.7) ** 2 * (150e6 / freq) ** 2 / 2
    assert loop.resistor_to_oscillator(shaped, freq, 27) == pytest.approx(expected, rel=1e-3)


def test_unknown_kind_fails():
    with pytest.raises(MeasureError, match="unknown kind"):
        loop.jitter_budget(type_two(), {"x": ("sideways", flat(1))}, CARRIER, 27)


def test_edge_jitter_white_level():
    # 1 ps rms at 100 MHz: (2 pi 1e8 1e-12)^2 / 1e8
    assert loop.white_from_jitter(1e-12, 1e8) == pytest.approx((2 * math.pi * 1e-4) ** 2 / 1e8)


def test_locked_loop_of_the_model_cases():
    blocks = loop.Blocks(loop.load("tests/cases/loop_tt_blocks.json"))
    _, trims = loop.read_trims(loop.load("tests/cases/loop_tt_choices.json"))
    shaped, code, icp, vctrl = loop.locked_loop(blocks, trims)
    assert (code, icp) == trims[27]
    assert blocks.curve(27, code).frequency(vctrl) == pytest.approx(2.4e9, rel=1e-6)


# OSCILLATOR FROM ISF AND DEVICE NOISE

def write_device_noise(path, white, slow, floor=6e-21, points=16, spoil=None):
    """A .noise table whose baseband spectrum is slow(f) above a floor, the same at every bias point."""
    header = "phase_rad vp_v vn_v white_a2hz " + " ".join(f"base_{index}" for index in range(noise.BASE_BINS))
    lines = [header]
    for point in range(points):
        bins = [slow(noise.BASE_LOW * 10 ** (index / 2)) + floor for index in range(noise.BASE_BINS - 1)] + [floor]
        lines.append(f"{2 * math.pi * point / points} 0.9 0.9 {white} " + " ".join(f"{value:.9e}" for value in bins))
    if spoil:
        lines[2] = lines[2].replace(*spoil)
    path.write_text("\n".join(lines) + "\n")


def test_oscillator_white_and_slow_closed_form(tmp_path):
    # h = cos(x) + 0.5 rad/C with flat sources: white sees the mean of h^2 (0.75), slow noise the mean of h (0.5)
    kicks = [(2 * math.pi * index / 32, math.cos(2 * math.pi * index / 32) + 0.5) for index in range(32)]
    write_device_noise(tmp_path / "noise_osc.tsv", 1e-22, lambda freq: 1e-12 / freq)
    ssb, white_ssb = noise.oscillator(kicks, noise.device_noise(tmp_path / "noise_osc.tsv"))
    white = 4 * 0.75 * 1e-22 / (2 * (2 * math.pi * 1e5) ** 2)
    slow = 4 * 0.25 * 1e-12 / 1e5 / (2 * (2 * math.pi * 1e5) ** 2)
    assert white_ssb(1e5) == pytest.approx(white, rel=0.01)
    assert ssb(1e5) == pytest.approx(white + slow, rel=0.01)
    # between the bins the slow part follows its power law
    assert ssb(2e5) - white_ssb(2e5) == pytest.approx(4 * 0.25 * 1e-12 / 2e5 / (2 * (2 * math.pi * 2e5) ** 2), rel=0.01)


def test_baseband_floor_is_removed(tmp_path):
    write_device_noise(tmp_path / "noise_osc.tsv", 1e-22, lambda freq: 1e-12 / freq, floor=1e-19)
    rows = noise.device_noise(tmp_path / "noise_osc.tsv")
    assert rows[0]["baseband"][0] == (1e4, pytest.approx(1e-16, rel=1e-6))
    assert rows[0]["baseband"][-1][1] == 0


def test_garbled_device_noise_fails(tmp_path):
    write_device_noise(tmp_path / "noise_osc.tsv", 1e-22, lambda freq: 1e-12 / freq, spoil=(" 0.9 0.9 ", " 0.9 0.9 -"))
    with pytest.raises(MeasureError, match="negative"):
        noise.device_noise(tmp_path / "noise_osc.tsv")
    write_device_noise(tmp_path / "noise_osc.tsv", 1e-22, lambda freq: 1e-12 / freq, spoil=(" 0.9 0.9 ", " 0.9 0.9 failed "))
    with pytest.raises(MeasureError):
        noise.device_noise(tmp_path / "noise_osc.tsv")
    with pytest.raises(MeasureError, match="cannot read"):
        noise.device_noise(tmp_path / "missing.tsv")


def test_garbled_kick_table_fails():
    with pytest.raises(MeasureError, match="not a kick"):
        noise.sensitivity("tests/cases/noise_isf_garbled.tsv")


# PUMP

def test_pump_duty_scaling():
    on = [(1e4, 1e-18), (1e8, 1e-22), (1e9, 1e-22)]
    off = [(1e4, 0.0), (1e9, 0.0)]
    density, wideband = noise.pump_density(on, off, 0.1)
    assert wideband == pytest.approx(1e-22)
    assert density(1e4) == pytest.approx(0.01 * 1e-18 + 0.09 * 1e-22)
    assert density(1e9) == pytest.approx(0.1 * 1e-22)


def test_pump_spectrum_without_wideband_fails():
    with pytest.raises(MeasureError, match="wideband"):
        noise.pump_density([(1e4, 1e-18), (1e6, 1e-20)], [(1e4, 0.0), (1e6, 0.0)], 0.03)


def test_garbled_pump_spectrum_fails():
    with pytest.raises(MeasureError, match="not a frequency"):
        noise.spectrum("tests/cases/noise_pump_garbled.txt")


def test_setup_writes_the_locked_point(tmp_path):
    lines = noise.setup("tests/cases/loop_tt_blocks.json", "tests/cases/loop_tt_choices.json",
                        tmp_path / "lock.spice", tmp_path / "pump_code.spice")
    _, trims = loop.read_trims(loop.load("tests/cases/loop_tt_choices.json"))
    code, icp = trims[27]
    assert f"loop_code = {code}" in lines and f"loop_icp = {icp}" in lines
    lock = (tmp_path / "lock.spice").read_text()
    assert all(f"bit{index}={(code >> index) & 1}" in lock for index in range(5))
    pump = (tmp_path / "pump_code.spice").read_text()
    assert all(f"icp{index}={(icp >> index) & 1}" in pump for index in range(6))


def test_slew_rate_of_a_ramp(tmp_path):
    # a 1.8 V square wave with 50 ps linear edges at 1 GHz: 36 V/ns
    lines = ["time v(clk_adc)"]
    for index in range(40000):
        at = index * 1e-12
        cycle = at % 1e-9
        level = min(1.8, cycle / 50e-12 * 1.8) if cycle < 0.5e-9 else max(0.0, 1.8 - (cycle - 0.5e-9) / 50e-12 * 1.8)
        lines.append(f"{at:.6e} {level:.6f}")
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    assert noise.slew_rate(tmp_path / "wave.txt", 1.8) == pytest.approx(36e9, rel=1e-6)
