import pytest

from meas import ramp
from meas.table import MeasureError, read_values

PERIOD = 10e-9


def vcd(path, signals, scale="1 fs", unit=1e-15):
    """A value change dump of one-bit signals given as {name: [(time_s, value), ...]}."""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$date today $end", f"$timescale {scale} $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{codes[name]}" for name in signals] + ["$end"]
    events = sorted((time, name, value) for name, changes in signals.items() for time, value in changes)
    for time, name, value in events:
        lines += [f"#{round(time / unit)}", f"{value}{codes[name]}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def clock(edges, width=5e-9):
    return [change for edge in edges for change in ((edge, 1), (edge + width, 0))]


def window(path, vmin=0.6, vmax=1.2, start=0.0, stop=1e-6):
    path.write_text(f"ramp_start_s = {start}\nramp_stop_s = {stop}\nvctrl_min_v = {vmin}\nvctrl_max_v = {vmax}\n")
    return read_values(path, ramp.WINDOW_NAMES)


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_vcd_edges_known_times(tmp_path):
    ref = [5e-9 + k * PERIOD for k in range(4)]
    path = vcd(tmp_path / "a.vcd", {"ref_d": clock(ref), "fb_d": clock([edge + 23e-12 for edge in ref])})
    changes = ramp.read_vcd(path, ["ref_d", "fb_d"])
    assert ramp.rising(changes["ref_d"]) == pytest.approx(ref, abs=1e-18)
    assert ramp.rising(changes["fb_d"])[2] - ref[2] == pytest.approx(23e-12, abs=1e-18)


def test_vcd_timescale_is_applied(tmp_path):
    path = vcd(tmp_path / "a.vcd", {"ref_d": [(2e-9, 1)], "fb_d": []}, scale="1 ps", unit=1e-12)
    assert ramp.rising(ramp.read_vcd(path, ["ref_d"])["ref_d"]) == pytest.approx([2e-9])


@pytest.mark.parametrize("name", ["model_dump_garbled.txt", "model_dump_no_timescale.txt", "no_such_file.vcd"])
def test_bad_vcd_fails(name):
    with pytest.raises(MeasureError):
        ramp.read_vcd(f"tests/cases/{name}", ["ref_d", "fb_d"])


def test_missing_signal_fails(tmp_path):
    path = vcd(tmp_path / "a.vcd", {"ref_d": clock([5e-9])})
    with pytest.raises(MeasureError, match="fb_d"):
        ramp.read_vcd(path, ["ref_d", "fb_d"])


def test_locked_run_has_no_slip():
    ref = [k * PERIOD for k in range(100)]
    assert ramp.slips(ref, [edge + 40e-12 for edge in ref], 0, 1e-6) == (0, 100)


@pytest.mark.parametrize("change, count", [("extra", 1), ("missing", 1), ("both", 2)])
def test_slips_counted(change, count):
    # one feedback edge too many (fast slip), one too few (slow slip), or one of each
    ref = [k * PERIOD for k in range(100)]
    feedback = [edge - 30e-12 for edge in ref]
    if change in ("extra", "both"):
        feedback.append(30 * PERIOD + 3e-9)
    if change in ("missing", "both"):
        feedback.remove(feedback[70])
    assert ramp.slips(ref, sorted(feedback), 0, 1e-6)[0] == count


def test_slips_outside_window_ignored():
    ref = [k * PERIOD for k in range(100)]
    feedback = sorted([edge for edge in ref] + [5 * PERIOD + 3e-9])
    assert ramp.slips(ref, feedback, 20 * PERIOD, 1e-6)[0] == 0


def test_two_runs_add_slips_and_take_extremes_in_both_orders(tmp_path):
    ref = [k * PERIOD for k in range(100)]
    slipped = vcd(tmp_path / "s.vcd", {"ref_d": clock(ref), "fb_d": clock(sorted(ref[:50] + ref[51:]))})
    clean = vcd(tmp_path / "c.vcd", {"ref_d": clock(ref), "fb_d": clock(ref)})
    runs = [(ramp.read_vcd(slipped, ["ref_d", "fb_d"]), window(tmp_path / "a.txt", 0.55, 1.10)),
            (ramp.read_vcd(clean, ["ref_d", "fb_d"]), window(tmp_path / "b.txt", 0.70, 1.30))]
    for order in (runs, runs[::-1]):
        got = values(ramp.figures(order))
        assert got["ramp_slips"] == 1
        assert got["ramp_vctrl_min_v"] == pytest.approx(0.55)
        assert got["ramp_vctrl_max_v"] == pytest.approx(1.30)


def test_failed_vctrl_measure_fails(tmp_path):
    ref = [k * PERIOD for k in range(100)]
    path = vcd(tmp_path / "c.vcd", {"ref_d": clock(ref), "fb_d": clock(ref)})
    runs = [(ramp.read_vcd(path, ["ref_d", "fb_d"]), read_values("tests/cases/model_window_failed.txt", ramp.WINDOW_NAMES))]
    with pytest.raises(MeasureError, match="vctrl"):
        ramp.figures(runs)
