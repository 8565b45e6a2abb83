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


def test_pump_duty_of_a_shaped_pulse():
    on = [(1e4, 1e-18), (1e8, 1e-22), (1e9, 1e-22)]
    off = [(1e4, 0.0), (1e9, 0.0)]
    density, _ = noise.pump_density(on, off, 0.1, 0.02)
    assert density(1e4) == pytest.approx(0.01 * 1e-18 + 0.01 * 1e-22)
    with pytest.raises(MeasureError, match="mean square"):
        noise.pump_density(on, off, 0.1, 0.005)


def test_pump_spectrum_without_wideband_fails():
    with pytest.raises(MeasureError, match="wideband"):
        noise.pump_density([(1e4, 1e-18), (1e6, 1e-20)], [(1e4, 0.0), (1e6, 0.0)], 0.03)


def test_garbled_pump_spectrum_fails():
    with pytest.raises(MeasureError, match="not a frequency"):
        noise.spectrum("tests/cases/noise_pump_garbled.txt")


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


# PUMP PULSES

def write_pulses(path, shape, width=300e-12, up_a=400e-6, down_a=420e-6, cycles=3, step=5e-12):
    """Aligned reference edges every 10 ns from 2 ns, PFD pulses of 370 ps from 280 ps after each edge, and
    switch currents of the given shape and width from 400 ps after it."""
    lines = ["time ref_v up_v dn_v vctrl_v i_up i_dn supply_v"]
    for index in range(int((2e-9 + cycles * 10e-9) / step) + 1):
        at = index * step
        since = (at - 2e-9) % 10e-9 if at >= 2e-9 else -1.0
        ref = 1.8 if 0 <= since < 5e-9 else 0.0
        gate = 1.8 if 280e-12 <= since < 650e-12 else 0.0
        share = shape((since - 400e-12) / width) if 400e-12 <= since < 400e-12 + width else 0.0
        lines.append(f"{at:.6e} {ref} {gate} {gate} 0.9 {up_a * share:.6e} {-down_a * share:.6e} 1.8")
    path.write_text("\n".join(lines) + "\n")


def test_duty_of_a_rectangular_pulse(tmp_path):
    write_pulses(tmp_path / "duty.txt", lambda share: 1.0)
    (up, up_square), (down, down_square), overlap = noise.pulse_duty(tmp_path / "duty.txt", 400e-6, 420e-6)
    assert up == pytest.approx(0.03, rel=0.02) and down == pytest.approx(0.03, rel=0.02)
    assert up_square == pytest.approx(0.03, rel=0.02)
    assert overlap == pytest.approx(370e-12, abs=10e-12)


def test_duty_of_a_triangular_pulse(tmp_path):
    # w rises from 0 to 1 over the pulse: mean w is half the width's share, mean w^2 a third
    write_pulses(tmp_path / "duty.txt", lambda share: share, width=600e-12)
    (up, square), _, _ = noise.pulse_duty(tmp_path / "duty.txt", 400e-6, 420e-6)
    assert up == pytest.approx(0.03, rel=0.02)
    assert square == pytest.approx(0.02, rel=0.03)


def test_duty_without_pulses_or_file_fails(tmp_path):
    write_pulses(tmp_path / "duty.txt", lambda share: 0.0)
    with pytest.raises(MeasureError, match="duty"):
        noise.pulse_duty(tmp_path / "duty.txt", 400e-6, 420e-6)
    with pytest.raises(MeasureError, match="cannot read"):
        noise.pulse_duty(tmp_path / "missing.txt", 400e-6, 420e-6)


def test_pump_currents_take_off_the_idle_current(tmp_path):
    (tmp_path / "pump_dc.txt").write_text("both_a = -1e-5\nup_a = 4.1e-4\ndn_a = -3.9e-4\noff_a = 1e-5\n")
    assert noise.pump_currents(tmp_path / "pump_dc.txt") == (pytest.approx(4e-4), pytest.approx(4e-4))
    # a failed operating point leaves the value empty
    (tmp_path / "pump_dc.txt").write_text("both_a = -1e-5\nup_a = \ndn_a = -3.9e-4\noff_a = 1e-5\n")
    with pytest.raises(MeasureError, match="not a number"):
        noise.pump_currents(tmp_path / "pump_dc.txt")


# CHARGE SHARING

def test_flat_replica_noise_folds_from_every_harmonic():
    # 1 pF at 100 MHz, 10 nV/rtHz flat to 10 GHz: at 1 MHz the baseband and 99 harmonics on either side
    replica = [(1e4, 1e-16), (1e10, 1e-16)]
    density = noise.shared_density(replica, 1e-12, 27)
    sampled = 2 * loop.BOLTZMANN * 300.15 * 1e-12 * 1e8
    assert density(1e6) == pytest.approx((1e-12 * 1e8) ** 2 * 1e-16 * 199 + sampled, rel=1e-9)


def test_a_silent_replica_leaves_the_switch_kt_over_c():
    # kT/C on 1 pF sampled at 100 MHz: 2 kT C f_ref, about 1 pA/rtHz
    density = noise.shared_density([(1e4, 0.0), (1e10, 0.0)], 1e-12, 27)
    assert math.sqrt(density(1e5)) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 * 1e-12 * 1e8), rel=1e-9)


def test_slow_replica_noise_enters_as_c_f_times_v():
    # noise at baseband alone: the current is C f_ref times the replica's voltage
    replica = [(1e4, 1e-12), (1e6, 1e-12), (2e6, 1e-40), (1e10, 1e-40)]
    density = noise.shared_density(replica, 2e-12, -273.15)
    assert math.sqrt(density(1e5)) == pytest.approx(2e-12 * 1e8 * 1e-6, rel=1e-6)


def test_steering_needs_its_spectrum_and_capacitance(tmp_path):
    with pytest.raises(MeasureError, match="harmonics"):
        noise.shared_density([(1e4, 1e-16), (5e8, 1e-16)], 1e-12, 27)
    (tmp_path / "steer.txt").write_text("src_p_f = 4.8e-13\n")
    with pytest.raises(MeasureError, match="src_n_f"):
        noise.steering_capacitance(tmp_path / "steer.txt")
    (tmp_path / "steer.txt").write_text("src_p_f = 4.8e-13\nsrc_n_f = garbled\n")
    with pytest.raises(MeasureError, match="not a number"):
        noise.steering_capacitance(tmp_path / "steer.txt")


# REFERENCE

def test_reference_profile():
    assert 10 * math.log10(noise.reference(1e4)) == pytest.approx(-130, abs=1e-9)
    # 20 dB a decade above the floor, then the floor
    assert noise.reference(1e5) == pytest.approx(1e-15 + (1e-13 - 1e-15) / 100)
    assert 10 * math.log10(noise.reference(20e6)) == pytest.approx(-150, abs=0.01)


# BAND SEARCH

def append_code(path, code, freq):
    lines = ["time vd vctrl_v code_n"]
    lines += [f"{30e-9 + index * 10e-9 / 1200:.9e} {math.sin(2 * math.pi * freq * index * 10e-9 / 1200 + 0.1):.6f} 0.9 {code}"
              for index in range(1201)]
    with open(path, "a") as stream:
        stream.write("\n".join(lines) + "\n")


def test_search_asks_for_the_sequencer_codes(tmp_path):
    # 2.905 GHz less 25 MHz a code: codes 20 and below are above 2.4 GHz, and 20 is 5 MHz from it
    table, include = tmp_path / "noise_codes.txt", tmp_path / "noise_code.spice"
    table.write_text("")
    asked = []
    for _ in range(8):
        lines = noise.search(table, include)
        if not lines[0].startswith("search_next"):
            break
        code = int(lines[0].split(" = ")[1])
        asked.append(code)
        assert f".param code={code} " in include.read_text()
        append_code(table, code, 2.905e9 - 25e6 * code)
    assert asked == [16, 24, 20, 22, 21]
    assert lines[0] == "code = 20"
    assert include.read_text() == ".param code=20 b0=0 b1=0 b2=1 b3=0 b4=1\n"


def test_search_on_a_short_run_fails(tmp_path):
    table = tmp_path / "noise_codes.txt"
    append_code(table, 16, 2.5e9)
    table.write_text("\n".join(table.read_text().splitlines()[:900]) + "\n")
    with pytest.raises(MeasureError, match="ends at"):
        noise.search(table, tmp_path / "noise_code.spice")
    with pytest.raises(MeasureError, match="cannot read"):
        noise.search(tmp_path / "missing.txt", tmp_path / "noise_code.spice")
