import json
import math

import pytest

from meas import isf, noise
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

def osc_rows(points, groups):
    """Bias points over one cycle as the deck gives them.

    groups maps a group to (sensitivity(phase) in rad/C, white A^2/Hz, slow(phase, freq) A^2/Hz). Each density
    is weighed by the square of the sensitivity, and the group's probe reads the sensitivity's sign.
    """
    freqs = [1e4 * 10 ** (index / 2) for index in range(9)]
    weight = lambda phase, name: (groups[name][0](phase) * isf.WEIGHT_UNIT) ** 2
    rows = []
    for point in range(points):
        phase = 2 * math.pi * point / points
        rows.append({"phase_rad": phase,
                     "signs": {name: math.copysign(1.0, sense(phase)) for name, (sense, _, _) in groups.items()},
                     "groups": {name: (weight(phase, name) * white,
                                       [(freq, weight(phase, name) * slow(phase, freq)) for freq in freqs])
                                for name, (_, white, slow) in groups.items()}})
    return rows


def slow_ssb(mean, level, freq):
    return mean ** 2 * level / freq / (2 * (2 * math.pi * freq) ** 2)


def pink(phase, freq):
    return 1e-12 / freq


def test_one_group_keeps_the_closed_form():
    # h = cos(x) + 0.5 rad/C with flat sources: white sees the mean of h^2 (0.75), slow noise the mean of h (0.5)
    rows = osc_rows(32, {"nmos_p": (lambda phase: math.cos(phase) + 0.5, 1e-22, pink)})
    ssb, white_ssb, groups = noise.oscillator(rows)
    white = 0.75 * 1e-22 / (2 * (2 * math.pi * 1e5) ** 2)
    assert white_ssb(1e5) == pytest.approx(white, rel=0.01)
    assert ssb(1e5) == pytest.approx(white + slow_ssb(0.5, 1e-12, 1e5), rel=0.01)
    assert groups["nmos_p"](1e5) == pytest.approx(ssb(1e5))
    # between the bins the slow part follows its power law
    assert ssb(2e5) - white_ssb(2e5) == pytest.approx(slow_ssb(0.5, 1e-12, 2e5), rel=0.01)


def test_one_device_gives_the_summed_answer():
    # a single source noisy in the first half-cycle of h = sin(x): mean(h sqrt(S)) over the cycle, as before
    first = lambda phase, freq: pink(phase, freq) if phase < math.pi else 0.0
    ssb, _, _ = noise.oscillator(osc_rows(64, {"nmos_p": (math.sin, 0.0, first)}))
    assert ssb(1e5) == pytest.approx(slow_ssb(1 / math.pi, 1e-12, 1e5), rel=0.01)


def test_opposite_sensitivities_add_in_squares():
    # Two devices of opposite sensitivity, each noisy in its own half-cycle, see +1/pi and -1/pi. Summed
    # before the square root they cancel, each squared on its own they add.
    first = lambda phase, freq: pink(phase, freq) if phase < math.pi else 0.0
    second = lambda phase, freq: pink(phase, freq) if phase > math.pi else 0.0
    rows = osc_rows(64, {"nmos_p": (math.sin, 0.0, first), "nmos_n": (math.sin, 0.0, second)})
    ssb, _, groups = noise.oscillator(rows)
    each = slow_ssb(1 / math.pi, 1e-12, 1e5)
    assert groups["nmos_p"](1e5) == pytest.approx(each, rel=0.01)
    assert groups["nmos_n"](1e5) == pytest.approx(each, rel=0.01)
    assert ssb(1e5) == pytest.approx(2 * each, rel=0.01)
    both = lambda phase, freq: first(phase, freq) + second(phase, freq)
    summed, _, _ = noise.oscillator(osc_rows(64, {"nmos_p": (math.sin, 0.0, both)}))
    assert summed(1e5) < 1e-6 * ssb(1e5)


def test_a_group_without_a_probe_is_bounded_from_above():
    # with no sign the slow part is taken at the mean of its magnitude, 2/pi of a flat source through sin(x)
    rows = osc_rows(64, {"bank": (math.sin, 0.0, pink)})
    for row in rows:
        del row["signs"]["bank"]
    _, _, groups = noise.oscillator(rows)
    assert groups["bank"](1e5) == pytest.approx(slow_ssb(2 / math.pi, 1e-12, 1e5), rel=0.01)


def test_a_pushed_group_keeps_its_white_term_and_takes_its_slow_term_from_the_pushing():
    # the tail's held slow noise would give 0.5 rad/C times its source, the pushing gives 100 Hz^2/Hz at 100 kHz
    rows = osc_rows(32, {"tail": (lambda phase: math.cos(phase) + 0.5, 1e-22, pink),
                         "nmos_p": (lambda phase: math.cos(phase) + 0.5, 1e-22, pink)})
    pushed = {"tail": lambda freq: 100.0 * 1e5 / freq}
    _, white_ssb, groups = noise.oscillator(rows, pushed)
    white = 0.75 * 1e-22 / (2 * (2 * math.pi * 1e5) ** 2)
    assert groups["tail"](1e5) == pytest.approx(white + 100.0 / (2 * 1e5 ** 2), rel=0.01)
    assert groups["tail"](2e5) == pytest.approx(white / 4 + 50.0 / (2 * 2e5 ** 2), rel=0.01)
    assert groups["nmos_p"](1e5) == pytest.approx(white + slow_ssb(0.5, 1e-12, 1e5), rel=0.01)
    assert white_ssb(1e5) == pytest.approx(2 * white, rel=0.01)
    with pytest.raises(MeasureError, match="no oscillator group"):
        noise.oscillator(rows, {"bias": pushed["tail"]})


def test_figure_of_merit():
    # -120 dBc/Hz at 1 MHz from 2.4 GHz on 5 mW: 120 + 67.60 - 6.99
    assert noise.figure_of_merit(1e-12, 1e6, 5e-3) == pytest.approx(180.614, abs=1e-3)


# OSCILLATOR GROUPS FROM .NOISE

NFET = "msky130_fd_pr__nfet_01v8"
TANK = """* tank, extracted
.subckt tank vdd vss outp outn vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b
X0 xbit3_sw_n bank3 xbit3_sw_p vss sky130_fd_pr__nfet_01v8 ad=2.61 as=2.61 l=0.15
+ w=9 m=8 mult=8
X1 tap_d xsec_c_gate_p tap_d vctrl sky130_fd_pr__pfet_01v8 l=0.5 w=5
X11 net_1 net_2 vss sky130_fd_pr__res_high_po_0p35 l=50
X12 net_2 xbit3_bias vss sky130_fd_pr__res_high_po_0p35 l=50
X22 xsec_a_gate_n tap_a vss sky130_fd_pr__res_high_po_0p69 l=3
X51 tap_d vss vss sky130_fd_pr__res_high_po_5p73 l=2.45
.ends
.subckt lc_core vdd vss outp outn i_vco
xmt tail gate_tail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=200
.ends lc_core
"""


def test_tank_instances_from_their_nets(tmp_path):
    (tmp_path / "cells.spice").write_text(TANK)
    groups = noise.tank_instances(tmp_path / "cells.spice")
    assert groups == {"x0": "bank", "x1": "varactor_c_p", "x11": "bank", "x12": "bank", "x22": "varactor_a_n",
                      "x51": "taps"}
    (tmp_path / "cells.spice").write_text(TANK.replace("X51 tap_d vss", "X51 xsec_b_gate_p bank2"))
    with pytest.raises(MeasureError, match="touches"):
        noise.tank_instances(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text(TANK.replace(".subckt tank ", ".subckt other "))
    with pytest.raises(MeasureError, match="no tank"):
        noise.tank_instances(tmp_path / "cells.spice")


def test_group_names():
    extracted = {"x1": "varactor_c_p"}
    cases = {f"onoise.m.xvco.xcore.xmn_p.{NFET}": "nmos_p", f"onoise.m.xvco.xcore.xmt.{NFET}": "tail",
             f"onoise.m.xvco.xcore.xmn_diode.{NFET}": "tail_bias", "onoise_r.xvco.xcore.xr_filter.rbody": "tail_bias",
             f"onoise.m.xbias.xmn1.{NFET}": "bias", f"onoise.m.xl_cp.{NFET}": "bias",
             f"onoise.m.xvco.xtank.x1.{NFET}": "varactor_c_p", f"onoise.m.xvco.xtank.xsec_b.xmv_n.{NFET}": "varactor_b_n",
             f"onoise.m.xvco.xtank.xbit2.xms.{NFET}": "bank", "onoise_r.xvco.xtank.xr_ladder_1.rbody": "taps",
             f"onoise.m.xvco.xtaps.xmn_in_p.{NFET}": "taps", "onoise_r.xvco.xcoil.rs_p": "coil",
             "onoise_r.xvco.xbuses.r_p1_strap_metal4": "buses", f"onoise.m.xbuf.xa1.xg.xn.{NFET}": "buffer",
             f"onoise.m.xvco.xtank.x99.{NFET}": None, f"onoise.m.xpump.xmn.{NFET}": None}
    for name, group in cases.items():
        assert noise.osc_group(name, extracted) == group, name


FREQS = [noise.OSC_LOW * 10 ** (index / 2) for index in range(noise.OSC_BINS)]


def osc_columns(extra=(), scale=1.0):
    """Devices of three groups at every bin: flicker on the pair's device, white on the tail, a falling coil."""
    flicker = [math.sqrt(1e-20 + 1e-12 / freq) for freq in FREQS]
    devices = [(f"onoise.m.xvco.xcore.xmn_p.{NFET}", flicker, ".id"),
               (f"onoise.m.xvco.xcore.xmt.{NFET}", [1e-10] * len(FREQS), ".id"),
               ("onoise_r.xvco.xcoil.rs_p", [1e-10 / (1 + freq / 1e8) for freq in FREQS], "_thermal")] + list(extra)
    columns = [("frequency", FREQS), ("inoise_spectrum", [float("inf")] * len(FREQS))]
    for name, values, generator in devices:
        columns += [(name, values), (name + generator, values)]
    total = [scale * math.sqrt(sum(values[index] ** 2 for _, values, _ in devices)) for index in range(len(FREQS))]
    return columns + [("onoise_spectrum", total)]


def test_osc_point_by_group(tmp_path):
    write_raw(tmp_path / "point.raw", osc_columns())
    point = noise.osc_point(noise.read_raw(tmp_path / "point.raw"), {}, "point.raw")
    white, slow = point["nmos_p"]
    assert white == pytest.approx(1e-20 + 1e-12 / FREQS[-1])
    top = 1e-12 / FREQS[8]
    assert slow[0] == (pytest.approx(FREQS[0]), pytest.approx(1e-12 / FREQS[0] - top))
    assert slow[-1][1] == 0 and len(slow) == 9
    assert point["tail"][0] == pytest.approx(1e-20) and not any(value for _, value in point["tail"][1])
    assert not any(value for _, value in point["coil"][1])
    assert point["varactor_a_p"][0] == 0 and not any(value for _, value in point["varactor_a_p"][1])


def test_osc_point_fails_on_a_gap(tmp_path):
    write_raw(tmp_path / "point.raw", osc_columns(scale=1.1))
    with pytest.raises(MeasureError, match="adds up"):
        noise.osc_point(noise.read_raw(tmp_path / "point.raw"), {}, "point.raw")
    write_raw(tmp_path / "point.raw", osc_columns(extra=[(f"onoise.m.xpump.xmn.{NFET}", [1e-12] * len(FREQS), ".id")]))
    with pytest.raises(MeasureError, match="no group"):
        noise.osc_point(noise.read_raw(tmp_path / "point.raw"), {}, "point.raw")
    columns = [(name, values[:-1]) for name, values in osc_columns()]
    write_raw(tmp_path / "point.raw", columns)
    with pytest.raises(MeasureError, match="to the carrier"):
        noise.osc_point(noise.read_raw(tmp_path / "point.raw"), {}, "point.raw")


def write_osc_folder(folder, points=8, pair=-0.3, spoil=None):
    (folder / "cells.spice").write_text(TANK)
    lines = ["point phase_rad vp_v vn_v " + " ".join(noise.PROBES)]
    for point in range(points):
        lines.append(f"{point} {2 * math.pi * point / points} 1.3 1.0 {pair} 0.3 -0.2 0.2")
        write_raw(folder / f"noise_osc_{point}.raw", osc_columns())
    if spoil:
        lines[2] = lines[2].replace(*spoil)
    (folder / "noise_osc.tsv").write_text("\n".join(lines) + "\n")


def test_device_noise_reads_every_point(tmp_path):
    write_osc_folder(tmp_path)
    rows = noise.device_noise(tmp_path)
    assert len(rows) == 8 and set(rows[7]["groups"]) == set(noise.OSC_GROUPS)
    assert rows[3]["signs"] == {"nmos_p": -1, "nmos_n": 1, "pmos_p": -1, "pmos_n": 1}


def test_device_noise_fails_on_a_missing_or_silent_point(tmp_path):
    write_osc_folder(tmp_path, pair=1e-6)
    with pytest.raises(MeasureError, match="nmos_p probe"):
        noise.device_noise(tmp_path)
    write_osc_folder(tmp_path, spoil=(" -0.3", " $&transfer"))
    with pytest.raises(MeasureError, match="not a number"):
        noise.device_noise(tmp_path)
    write_osc_folder(tmp_path)
    (tmp_path / "noise_osc_5.raw").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        noise.device_noise(tmp_path)
    with pytest.raises(MeasureError, match="cannot read"):
        noise.device_noise(tmp_path / "missing")


def write_core_wave(path, tail=3e-3, pair=3e-3, mirror=40e-6, periods=30, period=1e-9):
    lines = ["time v(outp) v(outn) v(clk_adc) i_tail i_pair i_mirror"]
    steps = 200
    for index in range(periods * steps + 1):
        at = index * period / steps
        swing = 0.4 * math.sin(2 * math.pi * at / period)
        ripple = 1 + 0.3 * math.cos(4 * math.pi * at / period)
        lines.append(f"{at:.6e} {0.9 + swing:.6f} {0.9 - swing:.6f} 0.9 {tail * ripple:.6e} {pair * ripple:.6e} {mirror:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_core_current_over_whole_cycles(tmp_path):
    write_core_wave(tmp_path / "wave.txt")
    assert noise.core_current(tmp_path / "wave.txt", 25e-9) == pytest.approx(3.04e-3, rel=1e-4)
    write_core_wave(tmp_path / "wave.txt", pair=2.5e-3)
    with pytest.raises(MeasureError, match="PMOS pair"):
        noise.core_current(tmp_path / "wave.txt", 25e-9)
    with pytest.raises(MeasureError, match="whole cycles"):
        noise.core_current(tmp_path / "wave.txt", 5e-9)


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


# VARACTOR TAPS

def white_carrier(level, low=1e3, high=1e9):
    freqs = loop.log_grid(low, high, 10)
    return {"carrier": (freqs, [level] * len(freqs), {})}


def test_white_frequency_noise_above_the_loop_gives_its_closed_form():
    # S_f = 100 Hz^2/Hz: L(f) = S_f / (2 f^2), and the phase variance over f1 to f2 is S_f (1/f1 - 1/f2)
    ssb = noise.taps_source(white_carrier(100.0))
    assert ssb(1e6) == pytest.approx(100.0 / 2e12, rel=1e-9)
    _, parts, _, _ = loop.jitter_budget(type_two(), {"taps": ("oscillator", ssb)}, CARRIER, 27, band=(200e6, 400e6))
    expected = math.sqrt(100.0 * (1 / 200e6 - 1 / 400e6)) / (2 * math.pi * CARRIER)
    assert parts["taps"] == pytest.approx(expected, rel=0.01)


def test_white_frequency_noise_through_a_known_loop():
    # the type-two loop written out from its parts, integrated on its own grid
    icp, kvco, r_ohm, c1, c2, divide, ref = 400e-6, 150e6, 5.3e3, 62e-12, 3.7e-12, 24, 1e8

    def high_pass(freq):
        s = 2j * math.pi * freq
        impedance = (1 + s * r_ohm * c1) / (s * (c1 + c2) * (1 + s * r_ohm * c1 * c2 / (c1 + c2)))
        gain = icp * kvco * impedance / (divide * s) * math.e ** (-s / (2 * ref))
        return abs(1 / (1 + gain)) ** 2

    level = 100.0
    grid = [1e4 * 2000 ** (index / 40000) for index in range(40001)]
    values = [high_pass(freq) * level / freq ** 2 for freq in grid]
    variance = sum((f1 - f0) * (v0 + v1) / 2 for f0, f1, v0, v1 in zip(grid, grid[1:], values, values[1:]))
    expected = math.sqrt(variance) / (2 * math.pi * CARRIER)

    ssb = noise.taps_source(white_carrier(level))
    _, parts, _, _ = loop.jitter_budget(type_two(), {"taps": ("oscillator", ssb)}, CARRIER, 27)
    assert parts["taps"] == pytest.approx(expected, rel=2e-3)
    # the loop takes out most of the open-loop variance
    assert parts["taps"] < 0.5 * math.sqrt(level * (1 / 1e4 - 1 / 20e6)) / (2 * math.pi * CARRIER)


GAINS = [-27e6, -69e6, -40e6, -1e6]    # Hz/V on vtap, tap_b, tap_a and tap_d
MOVES = [[-16e-3, -9.5e-3, -4.6e-3, -1.5e-3], [-21e-3, 2.5e-3, 1.8e-3, 0.6e-3],
         [-6e-3, 1.9e-3, 7.6e-3, 2.6e-3], [-2e-3, 0.8e-3, 2.6e-3, 3.7e-3]]


def write_gain_run(path, gains=GAINS, moves=MOVES, windows=None, step=8e-12):
    """The gain deck's table: taps and excitations held in each window, the carrier following the taps
    plus a drift of 1 MHz/us."""
    windows = windows or [None, 0, None, 1, None, 2, None, 3, None]
    levels = [1.45, 0.9, 0.45, 0.15]
    lines = ["time vd vtap_v tap_b_v tap_a_v tap_d_v step_v sel_b_v sel_a_v sel_d_v"]
    phase = 0.0
    for index in range(int(round(590e-9 / step)) + 1):
        at = 100e-9 + index * step
        # each window holds up to and including its end, as the deck's edges start there
        window = min(8, math.ceil((at - 60e-9) / 70e-9 - 1e-6) - 1)
        active = windows[window]
        taps = [level + (moves[active][index] if active is not None else 0.0) for index, level in enumerate(levels)]
        excitation = [0.0] * 4
        if active is not None:
            excitation[active] = 10e-3 if active == 0 else 1.0
        freq = 2.4e9 + 1e12 * at + sum(gain * (tap - level) for gain, tap, level in zip(gains, taps, levels))
        lines.append(f"{at:.9e} {math.sin(2 * math.pi * phase + 0.3):.9f} " +
                     " ".join(f"{value:.9e}" for value in taps + excitation))
        phase += freq * step
    path.write_text("\n".join(lines) + "\n")


def write_lock(path, kvco=137e6):
    point = {"code": 23, "icp": 45, "vctrl_v": 0.86, "kvco_hz_per_v": kvco, "cvco_f": 2.4e-12,
             "tau_pole_s": 7.6e-9, "tau_zero_s": 6.7e-9, "vdd": 1.8}
    path.write_text(json.dumps(point))


def test_tap_gains_from_known_moves(tmp_path):
    write_gain_run(tmp_path / "gain.txt")
    write_lock(tmp_path / "lock.json")
    lines = noise.tap_gain(tmp_path / "gain.txt", tmp_path / "lock.json", tmp_path / "gains.spice")
    found = dict(line.split(" = ") for line in lines)
    for tap, gain in zip(noise.TAPS, GAINS):
        assert float(found[f"taps_gain_{tap}_mhz_per_v"]) == pytest.approx(gain / 1e6, rel=0.01, abs=0.05)
    assert float(found["taps_gain_sum_over_kvco"]) == pytest.approx(-1, rel=0.01)
    words = (tmp_path / "gains.spice").read_text().split()
    assert words[0] == ".param"
    params = dict(word.split("=") for word in words[1:])
    assert float(params["k_vtap"]) == pytest.approx(-27, rel=0.01)
    assert float(params["k_tap_b"]) == pytest.approx(-69, rel=0.01)


def test_tap_gain_solve_takes_the_moves_as_rows():
    # unequal moves in both orders give the same gains
    shifts = [sum(gain * move for gain, move in zip(GAINS, row)) for row in MOVES]
    assert noise.solve(MOVES, shifts) == pytest.approx(GAINS, rel=1e-9)
    assert noise.solve(MOVES[::-1], shifts[::-1]) == pytest.approx(GAINS, rel=1e-9)
    with pytest.raises(MeasureError, match="independent"):
        noise.solve([MOVES[0], MOVES[0], MOVES[2], MOVES[3]], shifts)


def test_tap_gain_fails_on_a_wrong_run(tmp_path):
    write_lock(tmp_path / "lock.json")
    # an excitation in the wrong window
    write_gain_run(tmp_path / "gain.txt", windows=[None, 0, None, 2, None, 1, None, 3, None])
    with pytest.raises(MeasureError, match="sel_b_v is not"):
        noise.tap_gain(tmp_path / "gain.txt", tmp_path / "lock.json", tmp_path / "gains.spice")
    # gains whose sum has the sign of Kvco
    write_gain_run(tmp_path / "gain.txt", gains=[-gain for gain in GAINS])
    with pytest.raises(MeasureError, match="add up"):
        noise.tap_gain(tmp_path / "gain.txt", tmp_path / "lock.json", tmp_path / "gains.spice")
    # a run cut short
    write_gain_run(tmp_path / "gain.txt")
    text = (tmp_path / "gain.txt").read_text().splitlines()
    (tmp_path / "gain.txt").write_text("\n".join(text[:60000]) + "\n")
    with pytest.raises(MeasureError, match="covers"):
        noise.tap_gain(tmp_path / "gain.txt", tmp_path / "lock.json", tmp_path / "gains.spice")
    with pytest.raises(MeasureError, match="cannot read"):
        noise.tap_gain(tmp_path / "missing.txt", tmp_path / "lock.json", tmp_path / "gains.spice")


def write_raw(path, columns, spoil=None):
    """An ngspice ASCII raw file of real vectors, given as (name, values) pairs."""
    points = len(columns[0][1])
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(columns)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[0][1][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in columns[1:]]
    text = "\n".join(lines) + "\n"
    if spoil:
        text = text.replace(*spoil)
    path.write_text(text)


MOS = "msky130_fd_pr__nfet_01v8"
HEAD = 3e-9     # each of the filter resistor's heads at the output, V/rtHz
WHOLE, HEADS = 2.58e6, 2 * 112.0


def device_columns(onoise_scale=1.0, extra=()):
    """Devices of every part, each with its generators, at 100 kHz and 1 MHz."""
    devices = [(f"onoise.m.xbias.xmn1.{MOS}", [4e-8, 3e-9], ".id"),
               ("onoise_r.xtaps.xr_ref.rbody", [1e-8, 1e-9], "_thermal"),
               (f"onoise.m.xtaps.xmn_in_p.{MOS}", [3e-8, 2e-8], ".id"),
               ("onoise_r.xtaps.xr_filter.rend1", [HEAD, HEAD], "_thermal"),
               ("onoise_r.xtaps.xr_filter.rend2", [HEAD, HEAD], "_thermal"),
               ("onoise_r.xtank.xr_ladder_0.rbody", [2e-9, 2e-9], "_thermal"),
               (f"onoise.m.xtaps.xmp_pre.{MOS}", [1e-12, 1e-12], ".id")] + list(extra)
    columns = [("frequency", [1e5, 1e6]), ("inoise_spectrum", [float("inf"), 1.0])]
    for name, values, generator in devices:
        columns += [(name, values), (name + generator, values), (name + generator.replace("id", "1overf").replace("thermal", "1overf"), [0.0, 0.0])]
    total = [onoise_scale * math.sqrt(sum(values[index] ** 2 for _, values, _ in devices)) for index in range(2)]
    return columns + [("onoise_spectrum", total)]


def test_raw_file_reads_back(tmp_path):
    write_raw(tmp_path / "taps.raw", device_columns())
    table = noise.read_raw(tmp_path / "taps.raw")
    assert table["frequency"] == [1e5, 1e6]
    assert table[f"onoise.m.xtaps.xmn_in_p.{MOS}"] == pytest.approx([3e-8, 2e-8])


def test_garbled_or_missing_raw_file_fails(tmp_path):
    write_raw(tmp_path / "taps.raw", device_columns(), spoil=("No. Points: 2", "No. Points: 3"))
    with pytest.raises(MeasureError, match="expected"):
        noise.read_raw(tmp_path / "taps.raw")
    write_raw(tmp_path / "taps.raw", device_columns(), spoil=("3.000000000000000e-08", "3.0000000x0000000e-08"))
    with pytest.raises(MeasureError, match="not a number"):
        noise.read_raw(tmp_path / "taps.raw")
    (tmp_path / "taps.raw").write_text("Error: no such vector\n")
    with pytest.raises(MeasureError, match="not an ngspice"):
        noise.read_raw(tmp_path / "taps.raw")
    with pytest.raises(MeasureError, match="cannot read"):
        noise.read_raw(tmp_path / "missing.raw")


def test_parts_with_the_filter_body_added(tmp_path):
    write_raw(tmp_path / "taps.raw", device_columns())
    freqs, total, parts = noise.tap_parts(noise.read_raw(tmp_path / "taps.raw"), (WHOLE, HEADS), "taps.raw")
    body = (WHOLE - HEADS) / HEADS * 2 * HEAD ** 2
    assert freqs == [1e5, 1e6]
    assert parts["reference"][0] == pytest.approx(4e-8 ** 2 + 1e-8 ** 2)
    assert parts["follower"] == pytest.approx([3e-8 ** 2, 2e-8 ** 2])
    assert parts["filter"][1] == pytest.approx(2 * HEAD ** 2 + body)
    assert parts["ladder"][1] == pytest.approx(2e-9 ** 2)
    assert parts["other"][0] == pytest.approx(1e-24)
    assert total[1] == pytest.approx(sum(values[1] for values in parts.values()), rel=1e-9)


def test_parts_that_do_not_add_up_or_a_silent_body_fail(tmp_path):
    write_raw(tmp_path / "taps.raw", device_columns(onoise_scale=1.1))
    with pytest.raises(MeasureError, match="adds up"):
        noise.tap_parts(noise.read_raw(tmp_path / "taps.raw"), (WHOLE, HEADS), "taps.raw")
    write_raw(tmp_path / "taps.raw", device_columns(extra=[("onoise_r.xbias.xr9.rend1", [1e-9, 1e-9], "_thermal")]))
    with pytest.raises(MeasureError, match="silent"):
        noise.tap_parts(noise.read_raw(tmp_path / "taps.raw"), (WHOLE, HEADS), "taps.raw")


def write_taps_op(path, drop=None):
    lines = ["vtap_v = 1.4492", "tap_b_v = 0.900172", "tap_a_v = 0.450781", "tap_d_v = 0.150445",
             "filter_idle_v = 1.5E-09", "filter_head_ohm = 112", "filter_head_ohm = 112",
             "filter_forced_v = 0.0258", "filter_forced_a = 1e-8"]
    path.write_text("\n".join(line for line in lines if line != drop) + "\n")


def test_filter_resistance_from_the_forced_current(tmp_path):
    write_taps_op(tmp_path / "taps_op.txt")
    whole, heads = noise.filter_resistance(tmp_path / "taps_op.txt")
    assert whole == pytest.approx(2.58e6, rel=1e-6) and heads == pytest.approx(224)
    write_taps_op(tmp_path / "taps_op.txt", drop="filter_head_ohm = 112")
    with pytest.raises(MeasureError, match="two filter_head_ohm"):
        noise.filter_resistance(tmp_path / "taps_op.txt")


def test_tap_spectra_read_the_carrier_in_mhz(tmp_path):
    # 1e-6 MHz/rtHz on the carrier is 1 Hz^2/Hz, so L(1 MHz) is -123 dBc/Hz
    write_taps_op(tmp_path / "taps_op.txt")
    for output in noise.TAP_OUTPUTS:
        write_raw(tmp_path / f"taps_{output}.raw", device_columns())
    columns = [("frequency", [1e5, 1e6]), (f"onoise.m.xtaps.xmn_in_p.{MOS}", [1e-6, 1e-6]),
               (f"onoise.m.xtaps.xmn_in_p.{MOS}.id", [1e-6, 1e-6]), ("onoise_r.xtaps.xr_filter.rend1", [0.0, 0.0]),
               ("onoise_r.xtaps.xr_filter.rend1_thermal", [0.0, 1e-30]), ("onoise_spectrum", [1e-6, 1e-6])]
    write_raw(tmp_path / "taps_carrier.raw", columns)
    with pytest.raises(MeasureError, match="heads"):
        noise.tap_spectra(tmp_path)
    columns[3] = ("onoise_r.xtaps.xr_filter.rend1", [1e-12, 1e-12])
    write_raw(tmp_path / "taps_carrier.raw", columns)
    spectra, _ = noise.tap_spectra(tmp_path)
    assert spectra["carrier"][1][1] == pytest.approx(1.0, rel=1e-3)
    assert 10 * math.log10(noise.taps_source(spectra)(1e6)) == pytest.approx(-123.01, abs=0.01)
    (tmp_path / "taps_tap_a.raw").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        noise.tap_spectra(tmp_path)


# TAIL PATH

TAIL_GATE, TAIL_CURRENT = -1.3e9, -36e9     # Hz/V on the gate, Hz/A drawn from the tail node


def write_tail_run(path, gate=TAIL_GATE, current=TAIL_CURRENT, lift=1e-3, windows=(None, 0, None, 1, None),
                   step=8e-12):
    """The tail gain deck's table: the gate lifted in one window and current drawn in another, which also
    moves the gate by -0.05 mV through its own gate-drain capacitance, the carrier following both plus a
    drift of 1 MHz/us."""
    lines = ["time vd mid_v gate_v lift_v draw_a"]
    phase = 0.0
    for index in range(int(round(450e-9 / step)) + 1):
        at = 200e-9 + index * step
        # each window holds up to and including its end, as the deck's edges start there
        window = min(4, max(0, math.ceil((at - 300e-9) / 70e-9 - 1e-6) - 1))
        active = windows[window]
        lifted = lift if active == 0 else 0.0
        draw = 30e-6 if active == 1 else 0.0
        moved = 0.75 + lifted - (0.05e-3 if active == 1 else 0.0)
        freq = 2.4e9 + 1e12 * at + gate * (moved - 0.75) + current * draw
        lines.append(f"{at:.9e} {math.sin(2 * math.pi * phase + 0.3):.9f} 1.25 {moved:.9e} {lifted:.9e} {draw:.9e}")
        phase += freq * step
    path.write_text("\n".join(lines) + "\n")


def test_tail_gains_from_known_moves(tmp_path):
    write_tail_run(tmp_path / "gain.txt")
    lines = noise.tail_gain(tmp_path / "gain.txt", tmp_path / "gain.spice", tmp_path / "gain.json")
    found = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert found["tail_gate_mhz_per_mv"] == pytest.approx(-1.3, rel=0.01)
    assert found["tail_current_mhz_per_ma"] == pytest.approx(-36, rel=0.01)
    assert found["tail_gm_ms"] == pytest.approx(1.3 / 36 * 1e3, rel=0.02)
    assert found["tail_mid_v"] == pytest.approx(1.25)
    gains = json.loads((tmp_path / "gain.json").read_text())
    assert gains["gate_hz_per_v"] == pytest.approx(TAIL_GATE, rel=0.01)
    words = (tmp_path / "gain.spice").read_text().split()
    params = dict(word.split("=") for word in words[1:])
    assert words[0] == ".param" and float(params["k_tail"]) == pytest.approx(-3.6e4, rel=0.01)
    # unequal pushings swapped between gate and current come back swapped
    write_tail_run(tmp_path / "gain.txt", gate=-36e6, current=-1.3e12)
    lines = noise.tail_gain(tmp_path / "gain.txt", tmp_path / "gain.spice", tmp_path / "gain.json")
    found = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert found["tail_gate_mhz_per_mv"] == pytest.approx(-0.036, rel=0.01)
    assert found["tail_current_mhz_per_ma"] == pytest.approx(-1300, rel=0.01)


def test_tail_gain_fails_on_a_wrong_run(tmp_path):
    files = (tmp_path / "gain.txt", tmp_path / "gain.spice", tmp_path / "gain.json")
    # pushings of opposite signs
    write_tail_run(files[0], current=-TAIL_CURRENT)
    with pytest.raises(MeasureError, match="opposite"):
        noise.tail_gain(*files)
    # the steps in each other's windows
    write_tail_run(files[0], windows=(None, 1, None, 0, None))
    with pytest.raises(MeasureError, match="is not"):
        noise.tail_gain(*files)
    # a gate that does not follow its step
    write_tail_run(files[0])
    text = files[0].read_text().replace(" 7.510000000e-01 ", " 7.500000000e-01 ")
    files[0].write_text(text)
    with pytest.raises(MeasureError, match="moves the gate"):
        noise.tail_gain(*files)
    # a run cut short, and none at all
    write_tail_run(files[0])
    files[0].write_text("\n".join(files[0].read_text().splitlines()[:40000]) + "\n")
    with pytest.raises(MeasureError, match="covers"):
        noise.tail_gain(*files)
    with pytest.raises(MeasureError, match="cannot read"):
        noise.tail_gain(tmp_path / "missing.txt", *files[1:])


TAIL_FREQS = [1e3 * 10 ** (index / 10) for index in range(51)]


def tail_columns(levels):
    """A tail deck's output in MHz: each device (name, flicker at 1 MHz, white), as flicker over f plus white."""
    columns = [("frequency", TAIL_FREQS)]
    totals = [0.0] * len(TAIL_FREQS)
    for name, flicker, white in levels:
        values = [math.sqrt(flicker ** 2 * 1e6 / freq + white ** 2) for freq in TAIL_FREQS]
        columns += [(name, values), (name + ".id", values)]
        totals = [total + value ** 2 for total, value in zip(totals, values)]
    return columns + [("onoise_spectrum", [math.sqrt(total) for total in totals])]


def write_tail_folder(folder, current, gate, pushing=TAIL_GATE):
    (folder / "cells.spice").write_text(TANK)
    mirror, bias, tail = (f"onoise.m.xvco.xcore.xmn_diode.{NFET}", f"onoise.m.xbias.xmn1.{NFET}",
                          f"onoise.m.xvco.xcore.xmt.{NFET}")
    pair = f"onoise.m.xvco.xcore.xmp_p.{NFET}"
    write_raw(folder / "tail_current.raw", tail_columns([(mirror, current[0], 0.0), (bias, current[1], 0.0),
                                                         (tail, 2e-6, 1e-6), (pair, 5e-7, 1e-7)]))
    write_raw(folder / "tail_gate.raw", tail_columns([(mirror, gate[0], 0.0), (bias, gate[1], 0.0),
                                                      (tail, 1e-9, 0.0)]))
    (folder / "tail_gain.json").write_text(json.dumps({"gate_hz_per_v": pushing, "current_hz_per_a": -36e9,
                                                       "mid_v": 1.25}))


def test_tail_spectra_in_hz_with_their_white_level_taken_off(tmp_path):
    write_tail_folder(tmp_path, (18e-6, 16e-6), (18e-6, 16e-6))
    spectra = noise.tail_spectra(tmp_path)
    freqs, power = spectra["current"]
    assert set(power) == set(noise.TAIL_GROUPS)
    assert power["tail_bias"][30] == pytest.approx(18.0 ** 2, rel=1e-6)
    slow = noise.slow_sources(spectra["current"])
    # the tail's own 1 Hz white level goes, its flicker of 2 Hz at 1 MHz stays
    assert slow["tail"](1e6) == pytest.approx(4.0 - 4.0 * 1e6 / 1e8, rel=1e-6)
    assert slow["bias"](3e5) == pytest.approx(16.0 ** 2 / 0.3 * (1 - 3e5 / 1e8), rel=1e-3)


def test_tail_check_against_the_gate_in_both_orders(tmp_path):
    # the estimate applies two thirds of the gate's pushing, then one and a half times it
    for estimate, gap, applied in (((12e-6, 16e-6), 100 / 3, 0.8667), ((27e-6, 36e-6), 50, 1.95)):
        write_tail_folder(tmp_path, estimate, (18e-6, 24e-6))
        spectra = noise.tail_spectra(tmp_path)
        lines = noise.tail_check(noise.slow_sources(spectra["current"]), noise.slow_sources(spectra["gate"]),
                                 tmp_path / "tail_gain.json")
        found = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
        assert found["tail_push_gap_pct"] == pytest.approx(gap, rel=1e-3)
        assert found["tail_applied_mhz_per_mv"] == pytest.approx(applied, rel=1e-3)
        assert found["tail_pushing_mhz_per_mv"] == pytest.approx(1.3)
        # 30 Hz/rtHz of the gate's pushing at 1.3 MHz/mV is 23.1 nV/rtHz on the gate, less the flicker's
        # level at 100 MHz, a hundredth of its power at 1 MHz
        assert found["tail_gate_1mhz_nv_rthz"] == pytest.approx(30 * math.sqrt(0.99) / 1.3, rel=1e-3)


def test_tail_spectra_fail_on_a_missing_or_wrong_output(tmp_path):
    write_tail_folder(tmp_path, (18e-6, 16e-6), (18e-6, 16e-6))
    columns = [(name, values[:-1]) for name, values in tail_columns([(f"onoise.m.xbias.xmn1.{NFET}", 1e-6, 0.0)])]
    write_raw(tmp_path / "tail_gate.raw", columns)
    with pytest.raises(MeasureError, match="expected"):
        noise.tail_spectra(tmp_path)
    write_raw(tmp_path / "tail_gate.raw", tail_columns([(f"onoise.m.xpump.xmn.{NFET}", 1e-6, 0.0)]))
    with pytest.raises(MeasureError, match="no group"):
        noise.tail_spectra(tmp_path)
    (tmp_path / "tail_gate.raw").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        noise.tail_spectra(tmp_path)
    write_tail_folder(tmp_path, (18e-6, 16e-6), (18e-6, 16e-6))
    (tmp_path / "tail_gain.json").write_text("{}")
    spectra = noise.tail_spectra(tmp_path)
    with pytest.raises(MeasureError):
        noise.tail_check(noise.slow_sources(spectra["current"]), noise.slow_sources(spectra["gate"]),
                         tmp_path / "tail_gain.json")
