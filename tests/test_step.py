import math

import pytest

from meas import step
from meas.table import MeasureError, read_values
from tests.test_ramp import clock, vcd

PERIOD = 10e-9


def edges(path, offset, cycles=200):
    lines = []
    for k in range(cycles):
        ref = 25e-9 + k * PERIOD
        lines += [f"ref_edge = {ref:.12e}", f"fb_offset = {offset(k):.9e}", f"fb_edge = {ref + offset(k):.12e}"]
    path.write_text("\n".join(lines) + "\n")
    return read_values(path, ["ref_edge", "fb_offset", "fb_edge"])


def samples(path, levels):
    path.write_text("".join(f"vctrl_v = {level:.7e}\n" for level in levels))
    return read_values(path, ["vctrl_v"])


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_settling_known_answer(tmp_path):
    # -500 ps start decaying with 80 ns to a 30 ps offset: within 5 ps after ceil(8 ln 106) cycles
    rows = edges(tmp_path / "e.txt", lambda k: 30e-12 - 530e-12 * math.exp(-k * PERIOD / 80e-9))
    settle_ns, offset_ps, period = step.settling(rows)
    assert settle_ns == pytest.approx(math.ceil(8 * math.log(530 / 5)) * 10, abs=0.01)
    assert offset_ps == pytest.approx(30, abs=0.01)
    assert period == pytest.approx(PERIOD)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_known_answer_both_directions(tmp_path, sign):
    # from 0.9 - 0.1 sign to 0.9, passing 30 mV beyond it once
    levels = [0.9 - sign * 0.1, 0.9 - sign * 0.05, 0.9 + sign * 0.03, 0.9 + sign * 0.01] + [0.9] * 40
    overshoot_pct, final, start = step.overshoot(samples(tmp_path / "v.txt", levels))
    assert overshoot_pct == pytest.approx(30, abs=1e-6)
    assert final == pytest.approx(0.9)
    assert start == pytest.approx(0.9 - sign * 0.1)


def test_overshoot_picks_largest_excursion_in_either_order(tmp_path):
    first = [1.0, 0.86, 0.92, 0.88] + [0.9] * 30
    second = [1.0, 0.88, 0.92, 0.86] + [0.9] * 30
    for levels in (first, second):
        assert step.overshoot(samples(tmp_path / "v.txt", levels))[0] == pytest.approx(40, abs=1e-6)


def test_monotonic_step_has_no_overshoot(tmp_path):
    levels = [0.9 + 0.1 * math.exp(-k / 5) for k in range(60)]
    assert step.overshoot(samples(tmp_path / "v.txt", levels))[0] == pytest.approx(0, abs=0.01)


def test_figures_and_run_length(tmp_path):
    rows = edges(tmp_path / "e.txt", lambda k: 30e-12 - 530e-12 * math.exp(-k * PERIOD / 80e-9))
    got = values(step.figures(rows, samples(tmp_path / "v.txt", [1.0, 0.85] + [0.9] * 40)))
    assert got["overshoot_pct"] == pytest.approx(50, abs=1e-3)
    assert got["run_ns"] == pytest.approx(1.5 * got["settle_ns"] + 200, abs=0.1)


# Settling of the model and of a transistor loop with a 330 ns tail (near R C1), the transistor run as long as
# the model's settling gives it (design review, U1).
MODEL_NS = 1110


def tail(settle_ns):
    """Offset of a loop that settles to within 5 ps of 20 ps at settle_ns (a multiple of the period)."""
    return lambda k: 20e-12 + 5e-12 * math.exp((settle_ns - k * PERIOD * 1e9) / 330)


def run_cycles(settle_ns):
    return int(step.run_length(settle_ns, PERIOD) // 10) + 1


def test_run_length_shows_one_and_a_half_times_the_model():
    assert step.run_length(MODEL_NS, PERIOD) == pytest.approx(1865)
    assert run_cycles(MODEL_NS) == 187


def test_slow_tail_fails_the_settling_row(tmp_path):
    # truly settled at 1610 ns, 31 % later than the model; the run of 1.25 times the model's settling read
    # 1370 ns (19 %), the longer run reads it beyond the row's 20 %
    rows = edges(tmp_path / "e.txt", tail(1610), cycles=run_cycles(MODEL_NS))
    settle_ns = step.settling(rows)[0]
    assert settle_ns == pytest.approx(1490, abs=0.01)
    assert step.mismatch(MODEL_NS, settle_ns) > 20
    assert step.mismatch(MODEL_NS, 1610) == pytest.approx(31.06, abs=0.01)


def test_slow_tail_on_a_long_run_reads_its_true_settling(tmp_path):
    rows = edges(tmp_path / "e.txt", tail(1610), cycles=400)
    assert step.settling(rows)[0] == pytest.approx(1610, abs=10)


@pytest.mark.parametrize("transistor_ns, read_ns, mismatch_pct", [
    (1250, 1210, 8.26), (1610, 1490, 25.50), (1000, 980, 13.27), (850, 840, 32.14)])
def test_mismatch_with_the_transistor_slower_or_faster(tmp_path, transistor_ns, read_ns, mismatch_pct):
    # the model's own long run and a transistor run as long as the model's settling gives, both read the same
    # way; each against its own last offset, so the transistor loop reads a little early, and the row's verdict
    # on 20 % is that of the true settling
    model = edges(tmp_path / "m.txt", tail(MODEL_NS), cycles=400)
    model_ns = step.settling(model)[0]
    assert model_ns == pytest.approx(MODEL_NS, abs=0.01)
    transistor = edges(tmp_path / "t.txt", tail(transistor_ns), cycles=run_cycles(model_ns))
    got = step.settling(transistor)[0]
    assert got == pytest.approx(read_ns, abs=0.01)
    assert step.mismatch(model_ns, got) == pytest.approx(mismatch_pct, abs=0.01)
    assert (step.mismatch(model_ns, got) > 20) == (step.mismatch(MODEL_NS, transistor_ns) > 20)


def test_mismatch_figures(capsys):
    assert step.main(["step", "mismatch", "1110", "1300", "12", "10"]) == 0
    got = values(capsys.readouterr().out.split("\n")[:-1])
    assert got["settle_mismatch_pct"] == pytest.approx(14.62, abs=0.01)
    assert got["overshoot_mismatch_pct"] == pytest.approx(20, abs=0.01)
    assert step.main(["step", "mismatch", "1110", "0", "12", "10"]) == 1
    assert step.main(["step", "mismatch", "1110", "slow", "12", "10"]) == 1


def test_unsettled_run_fails(tmp_path):
    rows = edges(tmp_path / "e.txt", lambda k: k * 1e-12)
    with pytest.raises(MeasureError, match="too short"):
        step.settling(rows)


def test_too_small_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="too little"):
        step.overshoot(samples(tmp_path / "v.txt", [0.9] * 40))


@pytest.mark.parametrize("name", ["model_vctrl_garbled.txt", "no_such_file.txt"])
def test_bad_vctrl_file_fails(name):
    with pytest.raises(MeasureError):
        read_values(f"tests/cases/{name}", ["vctrl_v"])


def test_edge_file_from_vcd(tmp_path):
    ref = [5e-9 + k * PERIOD for k in range(30)]
    feedback = [edge - 500e-12 + 20e-12 * k for k, edge in enumerate(ref)]
    path = vcd(tmp_path / "s.vcd", {"ref_d": clock(ref), "fb_d": clock(feedback)})
    lines = step.edge_lines(step.read_vcd(path, ["ref_d", "fb_d"]), start=ref[2] - 1e-9)
    offsets = [float(line.split("=")[1]) for line in lines if line.startswith("fb_offset")]
    assert len(offsets) == 28
    assert offsets[0] == pytest.approx(-460e-12, abs=1e-15)
    assert offsets[-1] == pytest.approx(80e-12, abs=1e-15)


def test_resolution_known_answer(tmp_path):
    # both chains at exactly 100 MHz of feedback, against 2.4 GHz and then 1 % above it
    fb = [3e-9 + k * PERIOD for k in range(100)]
    path = vcd(tmp_path / "r.vcd", {"fb_d": clock(fb, 3e-9), "fb_full_d": clock([edge + 1e-12 for edge in fb])})
    changes = step.read_vcd(path, ["fb_d", "fb_full_d"])
    assert values(step.resolution(changes, 2.4e9))["model_f_error_ppm"] == pytest.approx(0, abs=0.01)
    got = values(step.resolution(changes, 2.424e9))
    assert got["model_f_error_ppm"] == pytest.approx(-9901, abs=1)
    assert got["prescale_edge_spread_ps"] == pytest.approx(0, abs=1e-3)


def test_first_edge(tmp_path):
    path = vcd(tmp_path / "f.vcd", {"fb_d": clock([3.6e-9, 13.6e-9, 23.6e-9])})
    assert step.first_edge(step.read_vcd(path, ["fb_d"]), 20e-9) == pytest.approx(23.6e-9)
    with pytest.raises(MeasureError):
        step.first_edge(step.read_vcd(path, ["fb_d"]), 30e-9)


def test_fitted_frequency_and_start_voltage():
    # the project's own parameters: code 16 is 2.4 GHz at 0.9 V and 27 C, about 150 MHz/V, 17 MHz a code
    values = step.parameters("tests/cases/model_params_room.spice")
    assert step.frequency(values, 16, 0.9) == pytest.approx(2.4e9, rel=1e-6)
    assert step.frequency(values, 17, 0.9) == pytest.approx(2.4e9 - 17e6, rel=2e-4)
    assert step.frequency(values, 16, 0.95) - step.frequency(values, 16, 0.85) == pytest.approx(15e6, rel=0.01)
    high = step.start_vctrl(values, 16, 0.005)
    low = step.start_vctrl(values, 16, -0.005)
    assert 0.975 < high < 0.985 and 0.815 < low < 0.825
    assert step.frequency(values, 16, high) == pytest.approx(2.412e9, rel=1e-9)
    with pytest.raises(MeasureError, match="does not reach"):
        step.start_vctrl(values, 0, 0.005)


def test_fitted_slope_and_start_figures(capsys):
    values = step.parameters("tests/cases/model_params_room.spice")
    assert step.slope(values, 16, 0.9) == pytest.approx(150e6, rel=0.02)
    assert step.slope(values, 16, 0.9) > 0
    assert step.main(["step", "start", "tests/cases/model_params_room.spice", "16", "0.005"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(figures["f_start_hz"]) == pytest.approx(2.412e9, rel=1e-6)
    assert float(figures["kvco_start_hz_per_v"]) == pytest.approx(step.slope(values, 16, float(figures["vctrl_start_v"])),
                                                                 rel=1e-4)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "p.spice"
    path.write_text(".param model_temp=27\n.param osc_room_0=fast\n")
    with pytest.raises(MeasureError, match="not a number"):
        step.parameters(path)
    with pytest.raises(MeasureError):
        step.parameters(tmp_path / "missing.spice")
