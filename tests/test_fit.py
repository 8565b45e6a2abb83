import bisect
import json
import math
from pathlib import Path

import pytest

from model import fit
from meas.table import MeasureError

CASES = Path(__file__).parent / "cases"
STEP = 8.333e-12


def write_runs(path, columns, runs):
    """An appended wrdata table: a header before each run."""
    text = ""
    for rows in runs:
        text += " " + " ".join(columns) + "\n"
        text += "".join(" " + " ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def carrier(frequency, stop, start=0.0):
    """Time and vd of a sine whose frequency follows frequency(t), by phase integration."""
    times, values, phase, moment = [], [], 0.25, start
    while moment <= stop + STEP / 2:
        times.append(moment)
        values.append(math.sin(2 * math.pi * phase))
        phase += frequency(moment + STEP / 2) * STEP
        moment += STEP
    return times, values


# CODES AND BANK WEIGHTS

def code_table(path, inverse_square, skip=None):
    runs = []
    for code in range(32):
        if code == skip:
            continue
        times, values = carrier(lambda t: 1 / math.sqrt(inverse_square(code)), 8e-9, 4e-9)
        runs.append([(t, v, 0.9, code) for t, v in zip(times, values)])
    return write_runs(path, ["time", "vd", "vctrl_v", "code_n"], runs)


WEIGHTS = [2.4e-21, 4.9e-21, 9.9e-21, 2.0e-20, 4.0e-20]


def binary(code):
    return 1.55e-19 + sum(weight * ((code >> bit) & 1) for bit, weight in enumerate(WEIGHTS))


def test_bank_weights_known_answer(tmp_path):
    codes = fit.code_frequencies(code_table(tmp_path / "codes.txt", binary))
    for code in (0, 17, 31):
        assert codes[code][1] == pytest.approx(1 / math.sqrt(binary(code)), rel=2e-5)
    weights, residual, near = fit.bank_weights(codes, 16)
    for got, want in zip(weights, WEIGHTS):
        assert got == pytest.approx(want, rel=5e-3)
    assert residual < 0.2e6 and near < 0.2e6


def test_code_nearest_target_in_both_orders():
    assert fit.nearest_code({0: (0.9, 2.41e9), 1: (0.9, 2.30e9), 2: (0.9, 2.5e9)}) == 0
    assert fit.nearest_code({0: (0.9, 2.30e9), 1: (0.9, 2.5e9), 2: (0.9, 2.395e9)}) == 2


def test_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run for code 7"):
        fit.code_frequencies(code_table(tmp_path / "codes.txt", binary, skip=7))


def test_choose_writes_bank_bits(tmp_path):
    table = code_table(tmp_path / "codes.txt", lambda code: 1 / (2.2e9 + 2e7 * code) ** 2)
    lines = fit.choose(str(table), str(tmp_path / "code.spice"))
    assert lines == ["osc_code_ref = 10"]
    assert (tmp_path / "code.spice").read_text() == ".param code=10 b0=0 b1=1 b2=0 b3=1 b4=0\n"


# STAIRCASE

LEVELS = [round(0.2 + 0.1 * step, 1) for step in range(15)]
TAU = 6e-9
RATIO = 0.85


def static(volts):
    return 2.33e9 + 1.5e8 * (volts - 0.4) - 2e7 * (volts - 0.9) ** 2


def capacitance(volts):
    return 3e-12 - 1.2e-12 * (volts - 0.9)


def staircase_run(temp):
    """vctrl staircase at 16 + 20 k ns, frequency through a lead-lag, charge drawn through the same one."""
    starts = [16.2e-9 + 20e-9 * step for step in range(15)]

    def level(moment):
        volts = 0.1
        for start, value in zip(starts, LEVELS):
            if moment >= start - 0.2e-9:
                volts = value if moment >= start else volts + (value - volts) * (moment - start + 0.2e-9) / 0.2e-9
        return volts

    def frequency(moment):
        value = static(0.1)
        previous = 0.1
        for start, volts in zip(starts, LEVELS):
            if moment >= start:
                value += (static(volts) - static(previous)) * (1 - (1 - RATIO) * math.exp(-(moment - start) / TAU))
            previous = volts
        return value

    def current(moment):
        # charge C*dV: a share RATIO at the step, the rest through its lead-lag
        value, previous = 0.0, 0.1
        for start, volts in zip(starts, LEVELS):
            charge = capacitance((volts + previous) / 2) * (volts - previous)
            if start - 0.2e-9 <= moment < start:
                value -= RATIO * charge / 0.2e-9
            if moment >= start:
                value -= (1 - RATIO) * charge / TAU * math.exp(-(moment - start) / TAU)
            previous = volts
        return value

    times, values = carrier(frequency, 316e-9 + STEP, 12e-9)
    rows = []
    for moment, vd in zip(times, values):
        rows.append((moment, vd, level(moment), current(moment), temp, 16, 1.8))
    return rows


CURVE_COLUMNS = ["time", "vd", "vctrl_v", "ivctrl", "temp_c", "code_n", "supply_v"]


@pytest.fixture(scope="module")
def staircase_steps(tmp_path_factory):
    path = write_runs(tmp_path_factory.mktemp("curve") / "osc_curve.txt", CURVE_COLUMNS, [staircase_run(27)])
    run = fit.read_runs(str(path), CURVE_COLUMNS)[0]
    return fit.curve(run, str(path))


def test_staircase_recovers_static_curve(staircase_steps):
    assert [round(step["vctrl"], 3) for step in staircase_steps] == LEVELS
    for step in staircase_steps:
        assert step["f"] == pytest.approx(static(step["vctrl"]), abs=0.3e6)


def test_staircase_recovers_lead_lag(staircase_steps):
    tau_pole, tau_zero, low, high = fit.bias_pole(staircase_steps)
    assert tau_pole == pytest.approx(TAU, rel=0.05)
    assert tau_zero == pytest.approx(RATIO * TAU, rel=0.05)
    assert fit.lag_deg(tau_pole, tau_zero) == pytest.approx(fit.lag_deg(TAU, RATIO * TAU), rel=0.1)


def test_staircase_recovers_capacitance(staircase_steps):
    for step in staircase_steps[1:]:
        assert step["cap"] == pytest.approx(capacitance(step["cap_mid"]), rel=0.03)
    coefficients, worst = fit.fit_capacitance(staircase_steps)
    assert fit.polyval(coefficients, 0.0) == pytest.approx(3e-12, rel=0.03)
    assert fit.polyval(coefficients, 0.5) == pytest.approx(2.4e-12, rel=0.03)


def test_curve_fit_known_polynomial():
    coefficients = [1.72e-19, -2.1e-20, 4e-21, -5e-21]
    steps = [{"vctrl": volts, "f": fit.model_frequency(coefficients, volts - 0.9)} for volts in LEVELS]
    got, degree = fit.fit_curve(steps)
    points = [(step["vctrl"] - 0.9, step["f"]) for step in steps]
    assert fit.worst_residual(got, points) < 1e3
    assert degree <= 3
    # slope at u = 0 is -c1 f^3 / 2, about 145 MHz/V here, positive
    assert fit.model_slope(got, 0.0) == pytest.approx(-0.5 * -2.1e-20 * fit.model_frequency(coefficients, 0) ** 3,
                                                      rel=1e-4)
    assert fit.model_slope(got, 0.0) > 0


def test_worst_residual_in_both_orders():
    coefficients = [1 / 2.4e9 ** 2]
    first = [(0.0, 2.4e9 + 5e6), (0.1, 2.4e9 + 1e6)]
    assert fit.worst_residual(coefficients, first) == pytest.approx(5e6, rel=1e-3)
    assert fit.worst_residual(coefficients, list(reversed(first))) == pytest.approx(5e6, rel=1e-3)


def test_staircase_short_run_fails(tmp_path):
    rows = staircase_run(27)
    path = write_runs(tmp_path / "osc_curve.txt", CURVE_COLUMNS, [rows[: len(rows) // 2]])
    with pytest.raises(MeasureError, match="short of"):
        fit.read_runs(str(path), CURVE_COLUMNS)


# DIVIDER DELAY

DIVIDER_COLUMNS = ["time", "vd", "ck1", "ck2", "ck4", "ck8", "ck24", "temp_c", "code_n", "supply_v"]
STAGE_DELAYS = {-40: (90e-12, 60e-12, 70e-12, 80e-12, 130e-12), 27: (95e-12, 62e-12, 72e-12, 83e-12, 140e-12),
                125: (100e-12, 65e-12, 75e-12, 86e-12, 150e-12)}


def clock_level(moment, rises, half_period, edge=40e-12):
    """A 1.8 V clock with linear 40 ps edges that crosses mid-rail going up at each of rises."""
    index = bisect.bisect_right(rises, moment + edge / 2) - 1
    if index < 0:
        return 0.0
    since = moment - rises[index]
    if since < half_period - edge / 2:
        share = 0.5 + since / edge
    else:
        share = 0.5 - (since - half_period) / edge
    return 1.8 * min(1.0, max(0.0, share))


def divider_run(celsius, code=11, start=4e-9, stop=32e-9):
    """Carrier at 2.4 GHz and each stage rising a fixed delay after the rising edge of its input that it divides."""
    frequency = 2.4e9
    delays = STAGE_DELAYS[celsius]
    carrier_rises = [(index + 0.75) / frequency for index in range(int(stop * frequency) + 1)]
    stages, rises, period = [], carrier_rises, 1 / frequency
    for ratio, delay in zip((1, 2, 2, 2, 3), delays):
        rises = [moment + delay for moment in rises[::ratio]]
        period *= ratio
        stages.append((rises, period / 2))
    rows, count = [], round((stop - start) / STEP)
    for index in range(count + 1):
        moment = start + (stop - start) * index / count
        vd = math.sin(2 * math.pi * (0.25 + frequency * moment))
        levels = [clock_level(moment, rises, half) for rises, half in stages]
        rows.append((moment, vd, *levels, celsius, code, 1.8))
    return rows


def test_divider_delay_known_answer(tmp_path):
    path = write_runs(tmp_path / "divider_edges.txt", DIVIDER_COLUMNS,
                      [divider_run(celsius) for celsius in fit.TEMPS])
    delays = fit.divider_delays(str(path), 11)
    for celsius in fit.TEMPS:
        assert delays[celsius] == pytest.approx(sum(STAGE_DELAYS[celsius]), abs=1e-12)


def test_divider_other_code_fails(tmp_path):
    path = write_runs(tmp_path / "divider_edges.txt", DIVIDER_COLUMNS, [divider_run(27, code=12)])
    with pytest.raises(MeasureError, match="the divider ran code 12"):
        fit.divider_delays(str(path), 11, (27,))


def test_divider_without_feedback_fails():
    with pytest.raises(MeasureError, match="no column ck24"):
        fit.divider_delays(str(CASES / "fit_divider_no_feedback.txt"), 11, (27,))


def test_divider_too_few_edges_fails(tmp_path, monkeypatch):
    path = write_runs(tmp_path / "divider_edges.txt", DIVIDER_COLUMNS, [divider_run(27)])
    monkeypatch.setattr(fit, "DIVIDER_READ_S", 25e-9)
    with pytest.raises(MeasureError, match="1 feedback edges after 25 ns at 27 C"):
        fit.divider_delays(str(path), 11, (27,))


def test_divider_short_run_fails(tmp_path):
    path = write_runs(tmp_path / "divider_edges.txt", DIVIDER_COLUMNS, [divider_run(27, stop=16e-9)])
    with pytest.raises(MeasureError, match="short of"):
        fit.divider_delays(str(path), 11, (27,))


# PUMP, PHASE DETECTOR, FILTER, COMPARATORS

def test_pump_legs_take_off_idle_and_sign(tmp_path):
    rows = []
    for celsius in fit.TEMPS:
        for volts in (0.4, 0.9, 1.4):
            for selector in range(18):
                leg, mode = divmod(selector, 3)
                unit = 10e-6 * 2 ** leg
                current = {0: 1.02 * unit + 1e-9, 1: -0.98 * unit + 1e-9, 2: 1e-9}[mode]
                rows.append((selector, selector, volts, current, celsius))
    path = write_runs(tmp_path / "legs.txt", ["v-sweep", "selector", "vctrl_v", "current_a", "temp_c"], [rows])
    up, dn = fit.pump_legs(str(path))[27][0.9]
    assert up[5] == pytest.approx(1.02 * 320e-6, rel=1e-9)
    assert dn[0] == pytest.approx(0.98 * 10e-6, rel=1e-9)


def test_pump_legs_missing_idle_fails(tmp_path):
    rows = [(0, 0, 0.9, 1e-5, celsius) for celsius in fit.TEMPS]
    path = write_runs(tmp_path / "legs.txt", ["v-sweep", "selector", "vctrl_v", "current_a", "temp_c"], [rows])
    with pytest.raises(MeasureError, match="no row"):
        fit.pump_legs(str(path))


def test_preset_thevenin(tmp_path):
    rows = []
    for celsius in fit.TEMPS:
        for tap, hold in ((1, 0.6), (2, 0.9), (3, 1.2)):
            for volts in (hold - 0.03, hold + 0.01):
                rows.append((volts, volts, (hold + 0.002 - volts) / 500.0, celsius, tap))
    path = write_runs(tmp_path / "preset.txt", ["v-sweep", "vctrl_v", "current_a", "temp_c", "tap_n"], [rows])
    volts, ohms = fit.preset_drive(str(path))[125]
    assert volts == pytest.approx([0.602, 0.902, 1.202], abs=1e-9)
    assert ohms == pytest.approx(500.0, rel=1e-9)


def charge_run(celsius, charge, overlap):
    """Aligned edges every 10 ns from 2 ns; a current pulse of the given charge after each edge."""
    rows, moment = [], 0.0
    while moment <= 32e-9 + 1e-15:
        phase = (moment - 2e-9) % 10e-9 if moment >= 2e-9 else 9e-9
        ref = 1.8 if phase < 5e-9 else 0.0
        up = 1.8 if 0.05e-9 <= phase < 0.05e-9 + overlap + 0.1e-9 else 0.0
        dn = 1.8 if 0.15e-9 <= phase < 0.15e-9 + overlap else 0.0
        current = charge / 0.2e-9 if 0.3e-9 <= phase < 0.5e-9 else 0.0
        rows.append((moment, current, ref, up, dn, celsius, 1.8))
        moment += 5e-12
    return rows


def test_zero_error_charge_and_overlap(tmp_path):
    runs = [charge_run(celsius, -45e-15, 0.2e-9) for celsius in fit.TEMPS]
    path = write_runs(tmp_path / "pump_charge.txt", ["time", "iq", "ref_v", "up_v", "dn_v", "temp_c", "supply_v"],
                      runs)
    charge, change, overlap = fit.zero_error(str(path))[-40]
    assert charge == pytest.approx(-45e-15, rel=0.03)
    assert abs(change) < 1e-16
    assert overlap == pytest.approx(0.2e-9, abs=10e-12)


def test_zero_error_missing_temperature_fails(tmp_path):
    runs = [charge_run(celsius, -45e-15, 0.2e-9) for celsius in (-40, 27)]
    path = write_runs(tmp_path / "pump_charge.txt", ["time", "iq", "ref_v", "up_v", "dn_v", "temp_c", "supply_v"],
                      runs)
    with pytest.raises(MeasureError, match="no run at 125 C"):
        fit.zero_error(str(path))


def test_filter_values_known_answer(tmp_path):
    runs = []
    for celsius, ohms in ((-40, 5.2e3), (27, 5.33e3), (125, 5.65e3)):
        rows = []
        for index in range(21):
            hertz = 1e3 * 10 ** (index / 4)
            omega = 2 * math.pi * hertz
            admittance = 1j * omega * 2.3e-12 + 1 / (ohms + 1 / (1j * omega * 56.7e-12))
            rows.append((hertz, admittance.real, admittance.imag, celsius))
        runs.append(rows)
    path = write_runs(tmp_path / "lpf_ac.txt", ["frequency", "yr", "yi", "temp_c"], runs)
    ohms, c1, c2 = fit.filter_values(str(path))[125]
    assert ohms == pytest.approx(5.65e3, rel=1e-3)
    assert c1 == pytest.approx(56.7e-12, rel=1e-3)
    assert c2 == pytest.approx(2.3e-12, rel=1e-3)


def ramp_run(celsius, low_trip, high_trip, hysteresis):
    rows = []
    for index in range(3701):
        moment = index * 100e-9
        share = min(moment, 370e-6 - moment) / 185e-6
        ramp_lo, ramp_hi = 0.18 + 0.36 * share, 1.35 + 0.36 * share
        rising = moment < 185e-6
        lo = 0.0 if ramp_lo > (low_trip if rising else low_trip - hysteresis) else 1.8
        hi = 1.8 if ramp_hi > (high_trip if rising else high_trip - hysteresis) else 0.0
        rows.append((moment, ramp_lo, lo, ramp_hi, hi, celsius, 1.8))
    return rows


def test_comparator_trips_known_answer(tmp_path):
    runs = [ramp_run(celsius, 0.35, 1.53, 0.02) for celsius in fit.TEMPS]
    path = write_runs(tmp_path / "wincmp_ramp.txt",
                      ["time", "ramp_lo", "lo_v", "ramp_hi", "hi_v", "temp_c", "supply_v"], runs)
    lo, hi, hyst_lo, hyst_hi = fit.comparator_trips(str(path))[27]
    assert lo == pytest.approx(0.35, abs=0.3e-3)
    assert hi == pytest.approx(1.53, abs=0.3e-3)
    assert hyst_lo == pytest.approx(0.02, abs=0.5e-3)
    assert hyst_hi == pytest.approx(0.02, abs=0.5e-3)


def test_comparator_that_never_switches_fails(tmp_path):
    runs = [ramp_run(celsius, 0.35, 1.9, 0.02) for celsius in fit.TEMPS]
    path = write_runs(tmp_path / "wincmp_ramp.txt",
                      ["time", "ramp_lo", "lo_v", "ramp_hi", "hi_v", "temp_c", "supply_v"], runs)
    with pytest.raises(MeasureError, match="hi switches 0 times"):
        fit.comparator_trips(str(path))


# GARBLED AND MISSING INPUT

def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="not a number"):
        fit.read_runs(str(CASES / "fit_codes_garbled.txt"), ["time", "vd", "vctrl_v", "code_n"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column vctrl_v"):
        fit.code_frequencies(str(CASES / "fit_codes_no_vctrl.txt"))


def test_extra_field_fails():
    with pytest.raises(MeasureError, match="5 fields"):
        fit.filter_values(str(CASES / "fit_lpf_extra_field.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        fit.read_runs(str(tmp_path / "absent.txt"), ["time"])


def test_command_fails_on_missing_folder(tmp_path, capsys):
    assert fit.main(["fit", "fit", str(tmp_path), "--corner", "tt", "--temp", "27"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_params_text_format():
    assert fit.params_text([("lpf_r", 5330.0), ("osc_code_ref", 16)]) == ".param lpf_r=5330\n.param osc_code_ref=16\n"


def test_own_temperature_alone(tmp_path):
    # the loop bench measures at its corner's temperature only, which the full fit refuses
    path = write_runs(tmp_path / "pump_charge.txt", ["time", "iq", "ref_v", "up_v", "dn_v", "temp_c", "supply_v"],
                      [charge_run(125, -45e-15, 0.2e-9)])
    charges = fit.zero_error(str(path), (125,))
    assert list(charges) == [125]
    assert charges[125][0] == pytest.approx(-45e-15, rel=0.03)
    with pytest.raises(MeasureError, match="no run at -40 C, 27 C"):
        fit.zero_error(str(path))
    with pytest.raises(MeasureError, match="no run at 27 C"):
        fit.zero_error(str(path), (27,))
