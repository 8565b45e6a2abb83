from bisect import bisect_right
import math
from pathlib import Path

import pytest

from meas import check
from meas.table import MeasureError, read

VDD = 1.8
PERIOD = 10e-9
FIRST_REF = 5e-9
EDGE = 20e-12
STEP = 5e-12


def square(moment, rises, width):
    index = bisect_right(rises, moment + EDGE / 2) - 1
    if index < 0:
        return 0.0
    up = min(max((moment - rises[index]) / EDGE + 0.5, 0.0), 1.0)
    down = min(max((moment - rises[index] - width) / EDGE + 0.5, 0.0), 1.0)
    return VDD * (up - down)


def wave(path, errors, lock_offset=0.0, gain=1e8, carrier_hz=2.4e9, drop=(), extra=()):
    """A run of the ten-cycle check: reference edges every 10 ns, each feedback edge at the locked offset plus
    that cycle's error, vctrl stepping by gain times the error (V/s) once both edges have passed, with a
    carrier-rate ripple on top."""
    cycles = len(errors)
    ref = [FIRST_REF + k * PERIOD for k in range(cycles + 1)]
    offsets = [lock_offset + error for error in [errors[0]] + list(errors)]
    feedback = sorted([edge + offset for k, (edge, offset) in enumerate(zip(ref, offsets)) if k not in drop]
                      + list(extra))
    start = ref[0] + offsets[0] - 0.2e-9
    carrier = [start + m / carrier_hz for m in range(-30, int((cycles + 2) * PERIOD * carrier_hz))]
    steps = [(max(edge, edge + offset) + 0.3e-9, gain * error)
             for edge, offset, error in zip(ref[1:], offsets[1:], errors)]
    end = ref[-1] + 4e-9
    lines = ["time v(ref) v(fb) v(xpll.clk_div) v(vctrl)"]
    for index in range(int(end / STEP) + 1):
        moment = index * STEP
        vctrl = 0.9 + 0.5e-3 * math.sin(2 * math.pi * 2.4e9 * moment)
        vctrl += sum(jump * min(max((moment - at) / 100e-12, 0.0), 1.0) for at, jump in steps)
        lines.append(f"{moment:.6e} {square(moment, ref, PERIOD / 2):.6f} {square(moment, feedback, PERIOD / 2):.6f} "
                     f"{square(moment, carrier, 0.5 / carrier_hz):.6f} {vctrl:.7f}")
    path.write_text("\n".join(lines) + "\n")
    return read(path, check.COLUMNS)


def pair(tmp_path, late, early, **options):
    late_options = {name: value for name, value in options.items() if not name.startswith("early_")}
    early_options = {name[6:]: value for name, value in options.items() if name.startswith("early_")}
    early_options = dict({name: value for name, value in late_options.items() if name not in ("drop", "extra")},
                         **early_options)
    return wave(tmp_path / "late.txt", late, **late_options), wave(tmp_path / "early.txt", early, **early_options)


def figures(rows, lock_offset=0.0, cycles=10):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in check.figures(*rows, VDD, lock_offset, cycles))}


def shrinking(first, ratio=0.8, drift=0.0):
    return [first * ratio ** k + drift * k for k in range(10)]


def test_known_pair(tmp_path):
    # 50 ps either side of lock, shrinking by a fifth a cycle, 5 mV a cycle for 50 ps
    late, early = shrinking(-50e-12), shrinking(50e-12)
    got = figures(pair(tmp_path, late, early))
    assert got["check_count_ok"] == 1
    assert got["check_sign_ok"] == 1
    assert got["check_count"] == 240
    assert got["check_count_early"] == 240
    assert got["check_split_first_ps"] == pytest.approx(-100, abs=0.5)
    assert got["check_split_last_ps"] == pytest.approx(-100 * 0.8 ** 9, abs=0.5)
    assert got["check_vctrl_change_mv"] == pytest.approx(sum(late) * 1e8 * 1e3, abs=0.3)
    assert got["check_vctrl_split_mv"] == pytest.approx(-10, abs=0.1)
    assert got["check_error_first_ps"] == pytest.approx(-50, abs=0.5)


def test_common_drift_cancels(tmp_path):
    # the oscillator runs fast enough to turn the late run's error round; the difference still judges the sign
    got = figures(pair(tmp_path, shrinking(-50e-12, drift=12e-12), shrinking(50e-12, drift=12e-12)))
    assert got["check_sign_ok"] == 1
    assert got["check_vctrl_change_mv"] > 0


def test_ringing_loop_passes(tmp_path):
    # each run swings through zero error, so the late run does not end lowest
    late, early = shrinking(-50e-12, ratio=-0.7), shrinking(50e-12, ratio=-0.7)
    got = figures(pair(tmp_path, late, early))
    assert got["check_sign_ok"] == 1
    assert got["check_split_last_ps"] == pytest.approx(-100 * (-0.7) ** 9, abs=0.5)


def test_wrong_sign_fails(tmp_path):
    got = figures(pair(tmp_path, shrinking(-50e-12), shrinking(50e-12), gain=-1e8))
    assert got["check_sign_ok"] == 0
    assert got["check_count_ok"] == 1


def test_growing_error_fails(tmp_path):
    got = figures(pair(tmp_path, shrinking(-50e-12, ratio=1.05), shrinking(50e-12, ratio=1.05)))
    assert got["check_sign_ok"] == 0


def test_runs_in_the_wrong_order_fail(tmp_path):
    late, early = pair(tmp_path, shrinking(-50e-12), shrinking(50e-12))
    assert figures((late, early))["check_sign_ok"] == 1
    assert figures((early, late))["check_sign_ok"] == 0


def test_errors_are_taken_from_the_locked_offset(tmp_path):
    # feedback 40 ps after the reference in lock, 10 ps before it in the late run: 50 ps early
    rows = pair(tmp_path, shrinking(-50e-12), shrinking(50e-12), lock_offset=40e-12)
    got = figures(rows, lock_offset=40e-12)
    assert got["check_error_first_ps"] == pytest.approx(-50, abs=0.5)
    assert got["check_split_first_ps"] == pytest.approx(-100, abs=0.5)


@pytest.mark.parametrize("hertz, count", [(2.5e9, 250), (2.3e9, 230)])
@pytest.mark.parametrize("side", ["late", "early"])
def test_wrong_division_fails(tmp_path, hertz, count, side):
    options = {"carrier_hz": hertz} if side == "late" else {"early_carrier_hz": hertz}
    got = figures(pair(tmp_path, shrinking(-50e-12), shrinking(50e-12), **options))
    assert got["check_count" if side == "late" else "check_count_early"] == count
    assert got["check_count_ok"] == 0


@pytest.mark.parametrize("side", ["late", "early"])
def test_missing_feedback_edge_fails(tmp_path, side):
    options = {"drop": (5,)} if side == "late" else {"early_drop": (5,)}
    got = figures(pair(tmp_path, shrinking(-50e-12), shrinking(50e-12), **options))
    assert got["check_count_ok"] == 0
    assert got["check_sign_ok"] == 0


def test_extra_feedback_edge_fails(tmp_path):
    got = figures(pair(tmp_path, shrinking(-50e-12), shrinking(50e-12), extra=(FIRST_REF + 3 * PERIOD + 3e-9,)))
    assert got["check_count_ok"] == 0


def test_short_run_fails(tmp_path):
    rows = (wave(tmp_path / "a.txt", [-50e-12] * 6), wave(tmp_path / "b.txt", [50e-12] * 6))
    with pytest.raises(MeasureError):
        check.figures(*rows, VDD, 0.0, 10)


@pytest.mark.parametrize("name", ["check_garbled.txt", "check_no_vctrl.txt", "no_such_file.txt"])
def test_bad_wave_file_fails(name):
    with pytest.raises(MeasureError):
        read(f"tests/cases/{name}", check.COLUMNS)


def model_wave(path, rows, shift=0.0):
    """The model's record of a run: vctrl alone, its reference edges moved by shift."""
    lines = ["time v(vctrl)"] + [f"{row['time'] + shift:.6e} {row['v(vctrl)']:.7f}" for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return read(path, check.MODEL_COLUMNS)


def sizes(tmp_path, model_gain=1e8, shift=2e-9, late_by=0.0):
    """Transistor pair at 1e8 V/s of phase error, the model's pair at model_gain with its edges shift later;
    late_by moves the model's reference edges as given to the measurement."""
    rows = pair(tmp_path, shrinking(-50e-12), shrinking(50e-12))
    model = pair(tmp_path / "model", shrinking(-50e-12), shrinking(50e-12), gain=model_gain)
    model = [model_wave(tmp_path / f"model_{name}.txt", one, shift) for name, one in zip(("late", "early"), model)]
    lines = check.size_figures(*rows, *model, VDD, 10, [FIRST_REF + shift + late_by] * 2)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_correction_known_size(tmp_path):
    (tmp_path / "model").mkdir()
    got = sizes(tmp_path)
    # every cycle steps vctrl by 1e8 V/s times its error; the late and early runs differ by twice the sum
    expected = 2 * sum(shrinking(-50e-12)) * 1e8 * 1e3
    assert got["check_correction_mv"] == pytest.approx(expected, rel=0.01)
    assert got["check_correction_late_mv"] == pytest.approx(expected / 2, rel=0.01)
    assert got["check_model_correction_mv"] == pytest.approx(expected, rel=0.01)
    assert got["check_correction_mismatch_pct"] < 1
    assert got["check_size_ok"] == 1


@pytest.mark.parametrize("model_gain, mismatch, ok", [(1.2e8, 20, 1), (1.3e8, 30, 0), (0.7e8, 30, 0)])
def test_correction_size_against_the_model(tmp_path, model_gain, mismatch, ok):
    (tmp_path / "model").mkdir()
    got = sizes(tmp_path, model_gain)
    assert got["check_correction_mismatch_pct"] == pytest.approx(mismatch, abs=0.5)
    assert got["check_size_ok"] == ok


def test_model_run_too_short_fails(tmp_path):
    (tmp_path / "model").mkdir()
    with pytest.raises(MeasureError, match="outside the run"):
        sizes(tmp_path, late_by=PERIOD)


def test_command_line_rejects_bad_input(tmp_path):
    pair(tmp_path, shrinking(-50e-12), shrinking(50e-12))
    late, early = str(tmp_path / "late.txt"), str(tmp_path / "early.txt")
    model = [str(tmp_path / "model_late.txt"), str(tmp_path / "model_early.txt")]
    for path, source in zip(model, (late, early)):
        model_wave(Path(path), read(source, check.COLUMNS))
    refs = [f"{FIRST_REF:g}"] * 2
    assert check.main(["check", late, early, "1.8", "0", "10", *model, *refs]) == 0
    assert check.main(["check", late, early, "1.8", "0", "10"]) != 0
    assert check.main(["check", late, early, "1.8", "0", "ten", *model, *refs]) != 0
    assert check.main(["check", late, early, "vdd", "0", "10", *model, *refs]) != 0
    assert check.main(["check", late, "tests/cases/check_garbled.txt", "1.8", "0", "10", *model, *refs]) != 0
    assert check.main(["check", late, early, "1.8", "0", "10", model[0], "tests/cases/check_garbled.txt", *refs]) != 0
    assert check.main(["check", late, early, "1.8", "0", "10", model[0], str(tmp_path / "none.txt"), *refs]) != 0
    assert check.main(["check", late, early, "1.8", "0", "10", *model, "5e-9", "soon"]) != 0


def test_final_vctrl_is_the_last_cycle_of_both_runs(tmp_path):
    # one correction each, 2 mV in the late run and 4 mV in the early one, then no error: 0.903 V over the last cycle
    got = figures(pair(tmp_path, [20e-12] + [0.0] * 9, [40e-12] + [0.0] * 9))
    assert got["check_vctrl_final_v"] == pytest.approx(0.903, abs=2e-5)
