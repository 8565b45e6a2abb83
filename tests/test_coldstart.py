import json

import pytest

from meas import coldstart
from meas.step import slope
from meas.table import MeasureError, read_values
from tests.test_ramp import vcd

RECORDS = {"end_s": 257e-6, "release_s": 241e-6, "cal_done_s": 241e-6, "cal_fail_s": -1, "locked_s": 255e-6,
           "release_vctrl_v": 0.93, "final_vctrl_v": 0.88}


def run(tmp_path, code=22, icp=41, locked=True, lol=False, fail=False, **changes):
    records = dict(RECORDS, **changes)
    if fail:
        records.update(cal_fail_s=150e-6, locked_s=-1)
    text = "".join(f"{name} = {value}\n" for name, value in records.items())
    (tmp_path / "r.txt").write_text(text)
    signals = {f"bank{bit}_d": [(100e-6, (code >> bit) & 1)] for bit in range(5)}
    signals.update({f"icp{bit}_d": [(230e-6, (icp >> bit) & 1)] for bit in range(6)})
    signals["locked_d"] = [(255e-6, 1)] if locked else []
    signals["lol_d"] = [(256e-6, 1)] if lol else []
    signals["cal_fail_d"] = [(150e-6, 1)] if fail else []
    path = vcd(tmp_path / "r.vcd", signals)
    return coldstart.load(tmp_path / "r.txt", path)


def rows(step=17e6, top=2.7e9, gain=90e6):
    """Every code: f at vdd/2 falls by step a code, with gain from vdd/3 to 2vdd/3."""
    return {code: (top - code * step - gain / 2, top - code * step, top - code * step + gain / 2) for code in range(32)}


def test_record_bits_in_order(tmp_path):
    # 22 and 41 read backwards would be 13 and 37
    result = run(tmp_path)
    assert (result["code"], result["icp"]) == (22, 41)
    assert result["locked_us"] == pytest.approx(255)
    assert result["release_vctrl_v"] == pytest.approx(0.93)


def test_locked_record_rejects_failures(tmp_path):
    with pytest.raises(MeasureError, match="never locked"):
        coldstart.locked_record(run(tmp_path, locked=False, locked_s=-1))
    with pytest.raises(MeasureError, match="failed"):
        coldstart.locked_record(run(tmp_path, fail=True))
    with pytest.raises(MeasureError, match="loss of lock"):
        coldstart.locked_record(run(tmp_path, lol=True))


def test_missing_record_fails():
    with pytest.raises(MeasureError):
        coldstart.record(read_values("tests/cases/model_coldstart_missing.txt", coldstart.RECORD_NAMES), {})


def test_expected_code_and_icp():
    # 2.7 GHz - 17.6 codes * 17 MHz: code 18 is nearest (2.394 GHz); 90 MHz is 153.6 counts, so icp 40
    nearest, icp, difference = coldstart.expected(rows())
    assert nearest == 18
    assert difference == pytest.approx(153.6)
    assert icp == 40
    assert coldstart.expected(rows(gain=45e6))[1] == 63     # 6144 / 76.8 is 80, clamped


@pytest.mark.parametrize("chosen, passes", [(18, True), (17, False), (19, False), (20, False)])
def test_code_check(tmp_path, chosen, passes):
    checks = dict((name, ok) for name, ok, _ in coldstart.judge_lock(rows(), run(tmp_path, code=chosen, icp=40)))
    assert checks["code"] is passes


@pytest.mark.parametrize("offset", [-1, 1])
def test_neighbour_within_one_count_passes_in_both_orders(tmp_path, offset):
    # code 18 sits 0.3 counts from the target and its neighbour 0.8 counts on the other side
    count = 2.4e9 / 4096
    table = rows()
    for code, error in ((18, 0.3 * offset), (18 + offset, -0.8 * offset)):
        table[code] = (2.4e9 + error * count - 45e6, 2.4e9 + error * count, 2.4e9 + error * count + 45e6)
    assert coldstart.expected(table)[0] == 18
    checks = dict((name, ok) for name, ok, _ in coldstart.judge_lock(table, run(tmp_path, code=18 + offset, icp=40)))
    assert checks["code"]
    table[18 + offset] = (2.4e9 - 1.5 * offset * count - 45e6, 2.4e9 - 1.5 * offset * count, 2.4e9 - 1.5 * offset * count + 45e6)
    checks = dict((name, ok) for name, ok, _ in coldstart.judge_lock(table, run(tmp_path, code=18 + offset, icp=40)))
    assert not checks["code"]


@pytest.mark.parametrize("icp, passes", [(40, True), (41, True), (39, True), (42, False), (20, False)])
def test_icp_check(tmp_path, icp, passes):
    checks = dict((name, ok) for name, ok, _ in coldstart.judge_lock(rows(), run(tmp_path, code=18, icp=icp)))
    assert checks["icp"] is passes


def test_fail_case(tmp_path):
    assert all(ok for _, ok, _ in coldstart.judge_fail(run(tmp_path, locked=False, fail=True)))
    checks = dict((name, ok) for name, ok, _ in coldstart.judge_fail(run(tmp_path, locked=True, fail=True)))
    assert not checks["never_locked"]
    checks = dict((name, ok) for name, ok, _ in coldstart.judge_fail(run(tmp_path)))
    assert not checks["cal_fail"]


def test_sweep_table(tmp_path):
    path = tmp_path / "s.txt"
    table = rows()
    path.write_text("".join(f"sweep_code = {code}\nsweep_f1_hz = {f[0]}\nsweep_f2_hz = {f[1]}\nsweep_f3_hz = {f[2]}\n"
                            for code, f in table.items()))
    assert coldstart.sweep(read_values(path, coldstart.SWEEP_NAMES)) == table
    path.write_text("".join(f"sweep_code = {code}\nsweep_f1_hz = 1\nsweep_f2_hz = 1\nsweep_f3_hz = 1\n" for code in range(31)))
    with pytest.raises(MeasureError, match="31 codes"):
        coldstart.sweep(read_values(path, coldstart.SWEEP_NAMES))
    path.write_text("sweep_code = 0\nsweep_f2_hz = 1\nsweep_f1_hz = 1\nsweep_f3_hz = 1\n")
    with pytest.raises(MeasureError, match="groups"):
        coldstart.sweep(read_values(path, coldstart.SWEEP_NAMES))


def test_shift_puts_fastest_code_below_target():
    table = rows()
    scale = coldstart.shift(table)
    assert max(f[1] for f in table.values()) * scale == pytest.approx(0.95 * 2.4e9)


def test_choices_file(tmp_path):
    cold, hot = run(tmp_path, code=17, icp=41), run(tmp_path, code=18, icp=39)
    data = coldstart.choices([(-40, cold), (125, hot)])
    assert data == {"trim_k": 6144, "trims": [{"temp": -40, "code": 17, "icp": 41}, {"temp": 125, "code": 18, "icp": 39}]}
    json.dumps(data)


def test_rules_known_answer():
    # the search keeps 17 (2.411 GHz, 4114 counts), code 18 (2.394 GHz, 4085) is nearer; 90 MHz is 154 whole counts
    assert coldstart.rule_choice(rows()) == (18, 40, 154)
    assert coldstart.rule_choice(rows(gain=60e6))[1] == 60      # (12288 + 102) // 204
    assert coldstart.rule_choice(rows(gain=35e6))[1] == 63      # 6144 / 59 is 104, clamped


def test_rules_fail_as_the_controller_does():
    with pytest.raises(MeasureError, match="quotient"):
        coldstart.rule_choice(rows(gain=20e6))                  # 6144 / 34 is above 126
    with pytest.raises(MeasureError, match="vdd/3 tap"):
        coldstart.rule_choice(rows(gain=-90e6))
    table = rows()
    del table[24]
    with pytest.raises(MeasureError, match="code 24"):
        coldstart.rule_choice(table)


def test_rules_from_a_parameter_file(tmp_path, capsys):
    assert coldstart.main(["coldstart", "rules", "room", "tests/cases/model_params_room.spice"]) == 0
    got = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert (got["code_room"], got["icp_room"]) == ("16", "40")
    lines = [line for line in open("tests/cases/model_params_room.spice") if not line.startswith(".param preset_v3")]
    (tmp_path / "p.spice").write_text("".join(lines))
    assert coldstart.main(["coldstart", "rules", "room", str(tmp_path / "p.spice")]) == 1
    assert "preset_v3" in capsys.readouterr().err
    assert coldstart.main(["coldstart", "rules", "room", str(tmp_path / "none.spice")]) == 1


# TAPS AT THE FIRST COUNT

def linear_inverse(gain_at_centre=150e6, f_centre=2.4e9):
    """Fitted values at 27 C whose 1/f^2 falls linearly with vctrl, the same on every code."""
    values = {"model_temp": 27.0, "osc_code_ref": 16.0}
    for name in ("cold", "room", "hot"):
        for order in range(7):
            values[f"osc_{name}_{order}"] = 0.0
    for bit in range(5):
        values[f"osc_kb{bit}"] = 0.0
    values["osc_room_0"] = f_centre ** -2
    values["osc_room_1"] = -2 * gain_at_centre * f_centre ** -3
    return values


def test_largest_gain_at_the_top_of_the_span():
    # 1/f^2 = c0 + c1 u gives df/du = -c1 / 2 (c0 + c1 u)^-1.5, rising with u: the largest lies at 1.575 V,
    # the last grid point whose central difference is not clamped at 1.6 V
    values = linear_inverse()
    c0, c1 = values["osc_room_0"], values["osc_room_1"]
    expected = -c1 / 2 * (c0 + c1 * 0.675) ** -1.5
    assert coldstart.largest_gain(values) == pytest.approx(expected, rel=1e-3)
    assert slope(values, 5, 0.9) == pytest.approx(150e6, rel=1e-3)


def tap_pairs(**changes):
    found = dict({"tap_pre_fall_s": 1.4e-6, "tap_count_start_s": 5.5e-6, "tap_error_start": 2.5e-3,
                  "tap_error_count_max": 2.5e-3}, **changes)
    return list(found.items())


def test_tap_bound_known_answer(monkeypatch):
    # 0.004 of 1.45 V at 400 MHz/V is 2.32 MHz, 0.99 of a 1024-cycle count (2.34375 MHz)
    monkeypatch.setattr(coldstart, "largest_gain", lambda values: 400e6)
    lines = coldstart.tap_lines("room", tap_pairs(tap_error_start=0.003, tap_error_count_max=0.004), {}, 1.45)
    found = dict(line.split(" = ") for line in lines)
    assert float(found["tap_count_start_room_us"]) == pytest.approx(5.5)
    assert float(found["tap_freq_error_room_mhz"]) == pytest.approx(2.32, rel=1e-3)
    assert float(found["tap_freq_error_room_counts"]) == pytest.approx(0.98987, rel=1e-3)
    assert float(found["tap_error_count_room"]) == pytest.approx(0.004)
    # the start's value counts when the count's largest reads lower, in either order
    lines = coldstart.tap_lines("room", tap_pairs(tap_error_start=0.004, tap_error_count_max=0.003), {}, 1.45)
    found = dict(line.split(" = ") for line in lines)
    assert float(found["tap_error_count_room"]) == pytest.approx(0.004)
    assert float(found["tap_freq_error_room_mhz"]) == pytest.approx(2.32, rel=1e-3)


def test_tap_records_must_be_whole_and_ordered(monkeypatch):
    monkeypatch.setattr(coldstart, "largest_gain", lambda values: 400e6)
    with pytest.raises(MeasureError, match="once"):
        coldstart.tap_lines("room", tap_pairs()[:3], {}, 1.45)
    with pytest.raises(MeasureError, match="first count"):
        coldstart.tap_lines("room", tap_pairs(tap_count_start_s=-1), {}, 1.45)
    with pytest.raises(MeasureError, match="first count"):
        coldstart.tap_lines("room", tap_pairs(tap_pre_fall_s=6e-6), {}, 1.45)
    with pytest.raises(MeasureError, match="error"):
        coldstart.tap_lines("room", tap_pairs(tap_error_start=-1), {}, 1.45)
    with pytest.raises(MeasureError, match="top tap"):
        coldstart.tap_lines("room", tap_pairs(), {}, 0)


def test_tap_command_rejects_a_garbled_file(tmp_path, capsys):
    (tmp_path / "taps.txt").write_text("tap_pre_fall_s = 1.4e-06\ntap_count_start_s = oops\n")
    assert coldstart.main(["coldstart", "taps", "room", str(tmp_path / "taps.txt"),
                           "tests/cases/model_params_room.spice", "1.45"]) == 1
    assert coldstart.main(["coldstart", "taps", "room", str(tmp_path / "missing.txt"),
                           "tests/cases/model_params_room.spice", "1.45"]) == 1
