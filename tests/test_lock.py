import math

import pytest

from meas import lock
from meas.table import MeasureError, read_values

PERIOD = 10e-9


def edges(path, offset, cycles=250, measured=False):
    """Reference edges every 10 ns from 5 ns; feedback edges at offset(k) after each, or the offsets themselves
    (1 s where the deck found no feedback edge), with edge times rounded to seven digits as ngspice keeps them."""
    lines = []
    for k in range(cycles):
        ref = 5e-9 + k * PERIOD
        lines.append(f"ref_edge = {ref:.6e}")
        if offset(k) is not None:
            lines.append(f"fb_edge = {ref + offset(k):.6e}")
        if measured:
            lines.append(f"fb_offset = {offset(k) if offset(k) is not None else 1:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return read_values(path, ["ref_edge", "fb_edge", "fb_offset"])


def levels(path, power_w=0.02):
    path.write_text(f"vctrl_v = 0.9\npower_w = {power_w}\n")
    return read_values(path, ["vctrl_v", "power_w"])


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_decaying_offset_known_answer(tmp_path):
    # 500 ps start, 30 ns time constant, 12 ps static offset: within 5 ps from cycle 12 on
    rows = edges(tmp_path / "e.tsv", lambda k: 12e-12 + 500e-12 * math.exp(-k * PERIOD / 30e-9))
    got = values(lock.figures(rows, levels(tmp_path / "l.tsv")))
    settle_cycle = math.ceil(30e-9 / PERIOD * math.log(500 / 5))
    assert got["settle_ns"] == pytest.approx(settle_cycle * 10, abs=0.01)
    assert got["offset_ps"] == pytest.approx(12, abs=0.01)
    assert got["lock_error_ps"] < 1e-3
    assert got["slips"] == 0
    assert got["ref_period_ns"] == pytest.approx(10)
    assert got["power_mw"] == pytest.approx(20)
    assert got["window_settled"] == 1
    assert got["drift_ps"] == pytest.approx(0, abs=1e-3)


# Tails with a 330 ns time constant (near R C1) against a model settling of 1110 ns (design review, U1): runs of
# 1.25 and 1.5 times the model's settling and the 20 judged cycles end at 1587 and 1865 ns.
def tail(settle_ns):
    return lambda k: 20e-12 + 5e-12 * math.exp((settle_ns - k * PERIOD * 1e9) / 330)


@pytest.mark.parametrize("cycles, moved_ps", [(159, -3.35), (187, -1.43)])
def test_slow_tail_drifts_and_gives_no_lock_figure(tmp_path, cycles, moved_ps):
    # settled to 5 ps at 1610 ns; the shorter run alone would read a lock figure of 4.3 ps
    rows = edges(tmp_path / "e.tsv", tail(1610), cycles=cycles, measured=True)
    got = values(lock.figures(rows, levels(tmp_path / "l.tsv")))
    assert got["window_settled"] == 0
    assert got["drift_ps"] == pytest.approx(moved_ps, abs=0.02)
    assert "lock_error_ps" not in got


def test_tail_within_the_settling_row_is_settled(tmp_path):
    # settled at 1330 ns, 1.2 times the model's, seen on the longer run
    rows = edges(tmp_path / "e.tsv", tail(1330), cycles=187, measured=True)
    got = values(lock.figures(rows, levels(tmp_path / "l.tsv")))
    assert got["window_settled"] == 1
    assert got["drift_ps"] == pytest.approx(-0.60, abs=0.02)
    assert got["lock_error_ps"] == pytest.approx(0.78, abs=0.02)


@pytest.mark.parametrize("moved, settled", [(0.9e-12, 1), (1.1e-12, 0), (-1.1e-12, 0)])
def test_drift_limit(tmp_path, moved, settled):
    # a straight ramp over the judged window whose two ends' means differ by moved
    slope = moved / 15
    rows = edges(tmp_path / "e.tsv", lambda k: 40e-12 + slope * max(k - 230, 0), measured=True)
    got = values(lock.figures(rows, levels(tmp_path / "l.tsv")))
    assert got["drift_ps"] == pytest.approx(moved * 1e12, abs=1e-3)
    assert got["window_settled"] == settled
    assert ("lock_error_ps" in got) == bool(settled)


def test_slips_counted_from_the_first_reference_edge(tmp_path):
    # feedback edges of the free-running oscillator ahead of the reference are not slips
    path = tmp_path / "e.tsv"
    edges(path, lambda k: 0.0)
    free = "".join(f"fb_edge = {-500e-9 + k * 10.2e-9:.6e}\n" for k in range(48))
    path.write_text(free + path.read_text())
    got = values(lock.figures(read_values(path, ["ref_edge", "fb_edge", "fb_offset"]), levels(tmp_path / "l.tsv")))
    assert got["slips"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_sign_and_late_deviation(tmp_path, sign):
    # feedback lagging (+) or leading (-); a 7 ps pulse in the middle of the last 20 cycles
    rows = edges(tmp_path / "e.tsv", lambda k: sign * (40e-12 + (7e-12 if 237 <= k < 242 else 0)))
    got = values(lock.figures(rows, levels(tmp_path / "l.tsv")))
    assert got["offset_ps"] == pytest.approx(sign * 40, abs=0.01)
    assert got["lock_error_ps"] == pytest.approx(7, abs=0.01)


def test_deviation_order_does_not_matter(tmp_path):
    # a deviation of 9 ps early and 3 ps late in the middle of the window, then the other way round
    first = values(lock.figures(edges(tmp_path / "a.tsv", lambda k: {236: 9e-12, 243: -3e-12}.get(k, 0)), levels(tmp_path / "l.tsv")))
    second = values(lock.figures(edges(tmp_path / "b.tsv", lambda k: {236: -3e-12, 243: 9e-12}.get(k, 0)), levels(tmp_path / "l.tsv")))
    assert first["lock_error_ps"] == pytest.approx(9, abs=0.01)
    assert second["lock_error_ps"] == pytest.approx(9, abs=0.01)


def test_missing_feedback_edge_counts_as_unlocked(tmp_path):
    rows = edges(tmp_path / "e.tsv", lambda k: None if k == 240 else 0.0)
    got = values(lock.figures(rows, levels(tmp_path / "l.tsv")))
    assert got["lock_error_ps"] == pytest.approx(5000)
    assert got["slips"] == 1


def test_unlocked_frequency_is_not_small(tmp_path):
    # feedback 0.5 % slow: its phase walks away and slips
    rows = edges(tmp_path / "e.tsv", lambda k: (k * 0.005 * PERIOD) % PERIOD)
    got = values(lock.figures(rows, levels(tmp_path / "l.tsv")))
    assert got["window_settled"] == 0
    assert "lock_error_ps" not in got or got["lock_error_ps"] > 500


def test_measured_offsets_keep_their_precision(tmp_path):
    # a 2.4 ps pulse late in the run is lost to 1 ps rounding of edge times near 2.5 us, not of offsets
    rows = edges(tmp_path / "e.tsv", lambda k: 30.0e-12 + (2.4e-12 if 237 <= k < 242 else 0), measured=True)
    assert values(lock.figures(rows, levels(tmp_path / "l.tsv")))["lock_error_ps"] == pytest.approx(2.4, abs=0.01)


def test_missing_measured_offset_counts_as_unlocked(tmp_path):
    rows = edges(tmp_path / "e.tsv", lambda k: None if k == 245 else 0.0, measured=True)
    got = values(lock.figures(rows, levels(tmp_path / "l.tsv")))
    assert got["lock_error_ps"] == pytest.approx(5000)
    assert got["slips"] == 1


def test_offset_count_must_match_edges(tmp_path):
    path = tmp_path / "e.txt"
    edges(path, lambda k: 0.0, measured=True)
    path.write_text(path.read_text() + "fb_offset = 0\n")
    with pytest.raises(MeasureError, match="251 feedback offsets"):
        lock.figures(read_values(path, ["ref_edge", "fb_edge", "fb_offset"]), levels(tmp_path / "l.tsv"))


def test_too_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="fewer than"):
        lock.figures(edges(tmp_path / "e.tsv", lambda k: 0.0, cycles=15), levels(tmp_path / "l.tsv"))


def test_two_power_values_fail(tmp_path):
    path = tmp_path / "l.txt"
    path.write_text("vctrl_v = 0.9\npower_w = 0.02\npower_w = 0.03\n")
    with pytest.raises(MeasureError, match="2 values of power_w"):
        lock.figures(edges(tmp_path / "e.tsv", lambda k: 0.0), read_values(path, ["vctrl_v", "power_w"]))


@pytest.mark.parametrize("case", ["edges_garbled.txt", "edges_unknown_name.txt", "absent.txt"])
def test_bad_input_fails(tmp_path, case, capsys):
    levels(tmp_path / "l.tsv")
    assert lock.main(["lock", f"tests/cases/{case}", str(tmp_path / "l.tsv")]) == 1
    assert "lock:" in capsys.readouterr().err


FEEDS = {"bias": 0.03e-3, "core": 3.30e-3, "buffer": 2.46e-3, "divider": 0.14e-3, "pfd": 0.06e-3, "pump": 1.32e-3,
         "comparator": 0.03e-3}


def supply_file(path, runs, total_scale=1.0, skip=None):
    """One group of feed currents and the total for each run, as the decks print them (A)."""
    text = ""
    for scale in runs:
        text += "".join(f"i_{block} = {current * scale:.10e}\n" for block, current in FEEDS.items() if block != skip)
        text += f"i_total = {sum(FEEDS.values()) * scale * total_scale:.10e}\n"
    path.write_text(text)
    return str(path)


def test_supply_by_block_known_answer(tmp_path, capsys):
    # two runs at 0.9 and 1.1 times the currents average to the currents themselves; 7.34 mA at 1.8 V is 13.21 mW
    assert lock.main(["lock", "supply", supply_file(tmp_path / "s.txt", [0.9, 1.1]), "1.8"]) == 0
    got = values(capsys.readouterr().out.split("\n")[:-1])
    assert got["i_vdd_core_ma"] == pytest.approx(3.30, rel=1e-3)
    assert got["p_core_mw"] == pytest.approx(5.94, rel=1e-3)
    assert got["p_pump_mw"] == pytest.approx(2.376, rel=1e-3)
    assert got["p_blocks_mw"] == pytest.approx(13.212, rel=1e-3)
    assert got["p_supply_mw"] == pytest.approx(13.212, rel=1e-3)


@pytest.mark.parametrize("options", [{"total_scale": 1.02}, {"total_scale": -1.0}, {"skip": "pump"}])
def test_supply_that_does_not_add_up_fails(tmp_path, capsys, options):
    assert lock.main(["lock", "supply", supply_file(tmp_path / "s.txt", [1.0], **options), "1.8"]) == 1
    assert "lock:" in capsys.readouterr().err


def test_supply_bad_input_fails(tmp_path, capsys):
    path = supply_file(tmp_path / "s.txt", [1.0])
    assert lock.main(["lock", "supply", path, "vdd"]) == 1
    assert lock.main(["lock", "supply", str(tmp_path / "none.txt"), "1.8"]) == 1
    (tmp_path / "g.txt").write_text("i_bias = 1e-3\ni_core = lots\n")
    assert lock.main(["lock", "supply", str(tmp_path / "g.txt"), "1.8"]) == 1
    with open(path, "a") as stream:
        stream.write("i_core = 3.3e-3\n")
    assert lock.main(["lock", "supply", path, "1.8"]) == 1
