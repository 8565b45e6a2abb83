import cmath
import copy
import json
import math

import pytest

from meas.table import MeasureError
from model import loop

REF = 1e8
PERIOD = 1 / REF
VOLTS = [round(0.2 + 0.1 * step, 3) for step in range(15)]


def type_two(ratio=16.0, crossover=2e6, c1=56.7e-12, kvco=150e6, divide=24):
    """Pump current and R chosen so that the crossover sits at the geometric mean of zero and pole."""
    omega = 2 * math.pi * crossover
    c2 = c1 / (ratio - 1)
    r = math.sqrt(ratio) / (omega * c1)
    icp = omega ** 2 / math.sqrt(ratio) * divide * (c1 + c2) / kvco
    return loop.Loop(icp, kvco, r, c1, c2, divide, REF)


def at(freq):
    return 2j * math.pi * freq


# LOOP GAIN

def test_type_two_crossover_and_margin_known():
    # pole 16 times the zero, crossover between them: PM = atan(4) - atan(1/4) = 61.93 deg
    closed = math.degrees(math.atan(4) - math.atan(0.25))
    result = loop.analyse(type_two())
    assert result["bw_hz"] == pytest.approx(2e6, rel=1e-6)
    assert loop.margin_deg(type_two().averaged(at(2e6), delay=False)) == pytest.approx(closed, abs=1e-6)
    assert result["pm_deg"] == pytest.approx(closed - 360 * 2e6 * PERIOD / 2, abs=1e-6)
    assert type_two().pole_zero_factor() == pytest.approx(16)


def test_per_cycle_of_a_capacitor_is_closed_form():
    # G = K/s^2 sums over its aliases to -K (T/2)^2 / sin^2(wT/2)
    single = loop.Loop(400e-6, 150e6, 0.0, 50e-12, 10e-12, 24, REF)
    gain = 400e-6 * 150e6 / (24 * 60e-12)
    for freq in (1e6, 2.5e7, 5e7):
        expected = -gain * (PERIOD / 2) ** 2 / math.sin(math.pi * freq * PERIOD) ** 2
        assert single.per_cycle(at(freq)) == pytest.approx(expected, rel=1e-9)


def test_per_cycle_with_a_pole_near_the_reference_is_closed_form():
    # G = K / (s^2 (1 + s tau)) = K (1/s^2 - tau/s + tau/(s + 1/tau)), each part summed in closed form
    tau = PERIOD
    lagged = loop.Loop(400e-6, 150e6, 0.0, 50e-12, 10e-12, 24, REF, tau_pole_s=tau)
    gain = 400e-6 * 150e6 / (24 * 60e-12)
    half = PERIOD / 2
    for freq in (1e6, 2e7):
        s = at(freq)
        expected = gain * (half ** 2 / cmath.sinh(s * half) ** 2 - tau * half / cmath.tanh(s * half)
                           + tau * half / cmath.tanh((s + 1 / tau) * half))
        assert lagged.per_cycle(s) == pytest.approx(expected, rel=1e-6)


def test_slow_loop_matches_the_reference_manual():
    # fracpll (package manual, version 0.5.0 text), Examples, 1 and 8: 40014 Hz and 54.2 deg averaged,
    # 40015 Hz and 54.2 deg per cycle, for 100 uA, 20 MHz/V, N 40, 50 MHz, 100 pF shunt, 4.7 kOhm and 1.5 nF
    slow = loop.Loop(100e-6, 20e6, 4.7e3, 1.5e-9, 100e-12, 40, 50e6)
    result = loop.analyse(slow)
    assert result["bw_hz"] == pytest.approx(40014, abs=1.5)
    assert loop.margin_deg(slow.averaged(at(result["bw_hz"]), delay=False)) == pytest.approx(54.2, abs=0.05)
    assert result["pm_cycle_deg"] == pytest.approx(54.2, abs=0.05)
    assert result["pm_deg"] == pytest.approx(54.2 - 360 * 40014 / 50e6 / 2, abs=0.05)


def test_bias_network_lags():
    plain = loop.analyse(type_two())
    lagged = type_two()
    lagged.tau_pole, lagged.tau_zero = 4e-9, 3.4e-9
    assert loop.analyse(lagged)["pm_deg"] == pytest.approx(plain["pm_deg"] - math.degrees(2 * math.pi * 2e6 * 0.6e-9), abs=0.05)


def test_unstable_per_cycle_loop_fails():
    fast = type_two(crossover=40e6)
    with pytest.raises(MeasureError, match="still 1 or more"):
        loop.analyse(fast)


def test_bias_zero_without_pole_fails():
    with pytest.raises(MeasureError, match="bias network"):
        loop.Loop(400e-6, 150e6, 5330, 56.7e-12, 3.78e-12, 24, REF, tau_pole_s=0.0, tau_zero_s=1e-9)


def test_margin_reads_phase_around_minus_180():
    assert loop.margin_deg(cmath.rect(1, math.radians(-125))) == pytest.approx(55)
    assert loop.margin_deg(cmath.rect(1, math.radians(-190))) == pytest.approx(-10)


# CURVES AND TRIM

def linear(slope, centre=0.9):
    return [2.4e9 + slope * (volts - centre) for volts in VOLTS]


def test_local_slope_and_crossing():
    freqs = [2.3e9 + 1e8 * volts + 5e7 * volts ** 2 for volts in VOLTS]
    curve = loop.Curve(3, VOLTS, freqs, [1e-12] * len(VOLTS))
    assert curve.slope(0.8) == pytest.approx(1e8 + 1e8 * 0.8, rel=1e-9)
    assert curve.slope(0.85) == pytest.approx(1e8 + 1e8 * 0.85, rel=1e-9)
    assert curve.crossing(2.4e9 + 1e8) == pytest.approx(math.sqrt(5) - 1, abs=0.002)


def test_bank_shift_moves_inverse_square():
    curve = loop.Curve(16, VOLTS, linear(150e6), [1e-12] * len(VOLTS))
    kb = [1e-21 * 2 ** index for index in range(5)]
    moved = curve.shifted(19, kb)
    assert moved.frequency(0.9) == pytest.approx((2.4e9 ** -2 + 3e-21) ** -0.5, rel=1e-12)
    assert moved.slope(0.9) == pytest.approx(150e6 * (moved.frequency(0.9) / 2.4e9) ** 3, rel=1e-3)


def test_curve_short_of_target_fails():
    curve = loop.Curve(16, VOLTS, linear(150e6, centre=2.0), [1e-12] * len(VOLTS))
    with pytest.raises(MeasureError, match="does not reach 2.4 GHz"):
        curve.crossing(2.4e9)


def test_falling_curve_fails():
    curve = loop.Curve(16, VOLTS, linear(-150e6), [1e-12] * len(VOLTS))
    with pytest.raises(MeasureError, match="does not rise"):
        curve.crossing(2.4e9)
    with pytest.raises(MeasureError, match="not positive"):
        loop.ideal_icp(curve, 1.8, REF, 24)


@pytest.mark.parametrize("slope, icp", [(150e6, 40), (300e6, 20), (75e6, 63), (1.5e9, 4)])
def test_ideal_icp(slope, icp):
    curve = loop.Curve(16, VOLTS, linear(slope), [1e-12] * len(VOLTS))
    assert loop.ideal_icp(curve, 1.8, REF, 24) == icp


def test_trim_counts_and_rounding():
    curve = loop.Curve(16, VOLTS, linear(150e6), [1e-12] * len(VOLTS))
    assert loop.trim_counts(curve, 1.8, REF, 24) == [4019, 4172]
    assert loop.icp_from_difference(100, 250) == 3
    assert loop.icp_from_difference(100, 249) == 2
    assert loop.icp_from_difference(10000, 6144) == 1


# WORST CASE OVER TRIMS AND TEMPERATURES

def block(unit=10e-6, caps=None, slope=150e6):
    return {
        "curve": {"code": 16, "vctrl_v": VOLTS, "f_hz": linear(slope), "cvctrl_f": caps or [2.8e-12] * len(VOLTS)},
        "codes_f_hz": None,
        "bank_kb_s2": [2.5e-21 * 2 ** index for index in range(5)],
        "pump": {"up_bit_a": [unit * 2 ** index for index in range(6)],
                 "dn_bit_a": [unit * 2 ** index for index in range(6)], "q0_c": 0.0},
        "filter": {"r_ohm": 5330.0, "c1_f": 56.7e-12, "c2_f": 0.98e-12},
        "bias_pole": {"tau_pole_s": 4e-9, "tau_zero_s": 3.4e-9},
        "pfd_reset_s": 2e-10, "div_delay_s": 3e-10,
    }


def corner(temps, name="tt"):
    return {"corner": name, "vdd": 1.8, "ref_hz": REF, "n": 24, "temps": {str(temp): data for temp, data in temps.items()}}


CHOICES = {"trim_k": 6144, "trims": [{"temp": -40, "code": 16, "icp": 40}, {"temp": 125, "code": 16, "icp": 40},
                                     {"temp": 27, "code": 16, "icp": 40}]}


def figures_of(tmp_path, blocks, choices=CHOICES):
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    (tmp_path / "choices.json").write_text(json.dumps(choices))
    lines = loop.run(tmp_path / "blocks.json", tmp_path / "choices.json", tmp_path / "loop_table.tsv")
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("strong", [-40, 125])
def test_worst_temperature_found_in_either_order(tmp_path, strong):
    # the pump 30 % stronger at one extreme pushes the crossover towards the pole there
    weak = 125 if strong == -40 else -40
    got = figures_of(tmp_path, corner({strong: block(unit=13e-6), weak: block(), 27: block()}))
    assert got["pm_min_op_temp_c"] == strong
    assert got["pm_min_trim_temp_c"] == weak
    ordered = figures_of(tmp_path, corner({strong: block(unit=10e-6), weak: block(), 27: block()}))
    assert got["pm_min_deg"] < ordered["pm_min_deg"] - 1
    assert got["bw_max_mhz"] == pytest.approx(ordered["bw_max_mhz"] * 1.3, rel=0.1)


@pytest.mark.parametrize("heavy_low", [True, False])
def test_worst_vctrl_found_at_either_end(tmp_path, heavy_low):
    # the tank's capacitance rises to one end of the window, which lowers pole over zero there
    caps = [(4e-12 - 2e-12 * (volts - 0.2) / 1.4) for volts in VOLTS]
    caps = caps if heavy_low else caps[::-1]
    got = figures_of(tmp_path, corner({temp: block(caps=caps) for temp in (-40, 27, 125)}))
    assert got["pm_min_vctrl_v"] == pytest.approx(0.4 if heavy_low else 1.4)
    assert got["pole_zero_factor_min"] == pytest.approx(1 + 56.7 / (0.98 + 4 - 2 * 0.2 / 1.4), rel=1e-3)


def test_table_and_locked_point(tmp_path):
    got = figures_of(tmp_path, corner({temp: block() for temp in (-40, 27, 125)}))
    assert got["locked_vctrl_v"] == pytest.approx(0.9)
    assert got["pole_zero_factor"] == pytest.approx(1 + 56.7 / 3.78, rel=1e-6)
    assert got["icp_ideal_room"] == 40
    rows = (tmp_path / "loop_table.tsv").read_text().splitlines()
    assert rows[0].split("\t") == loop.COLUMNS
    assert len(rows) == 1 + 3 * 21


def test_ss_corner_takes_its_own_temperature(tmp_path):
    choices = copy.deepcopy(CHOICES)
    choices["trims"] = choices["trims"][:2]
    got = figures_of(tmp_path, corner({temp: block() for temp in (-40, 125)}, name="ss"), choices)
    assert got["bw_min_mhz"] > 1


def test_curve_short_of_lock_fails_the_run(tmp_path):
    data = corner({temp: block() for temp in (-40, 27, 125)})
    data["temps"]["27"]["curve"]["f_hz"] = linear(150e6, centre=2.0)
    with pytest.raises(MeasureError, match="does not reach 2.4 GHz"):
        figures_of(tmp_path, data)


def test_vctrl_outside_the_sweep_fails(tmp_path):
    data = corner({temp: block() for temp in (-40, 27, 125)})
    short = data["temps"]["125"]["curve"]
    for key in ("vctrl_v", "f_hz", "cvctrl_f"):
        short[key] = short[key][3:]
    with pytest.raises(MeasureError, match="outside its sweep"):
        figures_of(tmp_path, data)


# BAD INPUT

@pytest.mark.parametrize("blocks, choices, message", [
    ("loop_garbled.json", "loop_tt_choices.json", "not JSON"),
    ("loop_no_pump.json", "loop_tt_choices.json", "no 'pump'"),
    ("loop_text_in_filter.json", "loop_tt_choices.json", "not a finite number"),
    ("absent.json", "loop_tt_choices.json", "cannot read"),
    ("loop_tt_blocks.json", "loop_choices_no_cold.json", "no trim at -40 C"),
    ("loop_tt_blocks.json", "loop_choices_icp_zero.json", "icp"),
])
def test_bad_input_fails(tmp_path, capsys, blocks, choices, message):
    status = loop.main(["loop", f"tests/cases/{blocks}", f"tests/cases/{choices}", str(tmp_path / "loop_table.tsv")])
    assert status == 1
    error = capsys.readouterr().err
    assert error.startswith("loop:") and message in error


def test_usage(capsys):
    assert loop.main(["loop", "tests/cases/loop_tt_blocks.json"]) == 2


# FILTER SIZES

@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_filter_hand_check(tmp_path, name):
    lines = loop.run(f"tests/cases/loop_{name}_blocks.json", f"tests/cases/loop_{name}_choices.json", tmp_path / "t.tsv")
    got = {key: float(value) for key, value in (line.split(" = ") for line in lines)}
    if name == "tt":
        assert got["pole_zero_factor"] == pytest.approx(16, abs=0.2)
    assert got["pm_min_deg"] >= 50
    assert 1 <= got["bw_min_mhz"] <= got["bw_max_mhz"] <= 4


def test_closed_loop_bandwidth_of_a_second_order_loop():
    # C2 a thousandth of C1 and the delay far below the natural frequency leave K (1 + s tau) / s^2, whose
    # closed loop with zeta = 1 falls 3 dB at fn * sqrt(3 + sqrt(10))
    c1, r = 1e-9, 3.2e3
    tau = r * c1
    omega = 2 / tau
    kvco = omega ** 2 * 24 * c1 / 1e-4
    shaped = loop.Loop(1e-4, kvco, r, c1, c1 / 1000, 24, 1e8)
    expected = omega / (2 * math.pi) * math.sqrt(3 + math.sqrt(10))
    assert loop.closed_loop_bandwidth(shaped) == pytest.approx(expected, rel=0.01)
