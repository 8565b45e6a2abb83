import math

import pytest

from meas import supply
from meas.table import MeasureError

STEP = 8e-12
STOP = 61e-9
F_CARRIER = 2.41e9
F_RIPPLE = 100e6
OMEGA = 2 * math.pi * F_RIPPLE
VDD = 1.8
KVCO = 150e6
WINDOW = (24e-9, 44e-9)


def gain_file(tmp_path):
    lines = ["vctrl_v freq_hz amp_v cvctrl_f"]
    for index, volts in enumerate((0.6, 0.8, 0.9, 1.0, 1.2)):
        lines.append(f"{volts} {2.4e9 + KVCO * (volts - 0.87):.9e} 0.97 {2.5e-12 if index else -1}")
    path = tmp_path / "gain.tsv"
    path.write_text("\n".join(lines) + "\n")
    return path


def oscillator_file(path, beta=0.0, am=0.0, buffer_beta=0.0, ripple=0.0, drift_hz=3e6, missing=None):
    """Carrier (1 + am cos) sin(carrier phase + beta sin), so its sidebands are (am + beta)/2 above and (am - beta)/2
    below; the ADC clock carries buffer_beta more of phase modulation. Both runs share the drift after the kick."""
    lines = [" time vd v(clk_adc) v(vctrl) v(vdd)"]
    for index in range(int(round(STOP / STEP)) + 1):
        time = index * STEP
        settling = -drift_hz * 16e-9 * math.exp(-time / 16e-9)
        phase = 2 * math.pi * (F_CARRIER * time + settling) + beta * math.sin(OMEGA * time)
        if missing and missing[0] < time < missing[1]:
            phase = 2 * math.pi * (F_CARRIER * missing[0] - drift_hz * 16e-9 * math.exp(-missing[0] / 16e-9))
        carrier = 0.8 * (1 + am * math.cos(OMEGA * time)) * math.sin(phase)
        clock = VDD / 2 * (1 + math.tanh(4 * math.sin(phase + buffer_beta * math.sin(OMEGA * time))))
        vctrl = 0.9 + 3e-3 * ripple / 10e-3 * math.sin(OMEGA * time)
        vdd = VDD + ripple * math.sin(OMEGA * time)
        lines.append(f" {time:.9e} {carrier:.9e} {clock:.9e} {vctrl:.9e} {vdd:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def pump_files(tmp_path, name, vctrl_ripple=0.0, ripple=0.0, offset=20e-12):
    """A locked run whose vctrl carries the pump's own ripple and vctrl_ripple in phase with a cosine."""
    step = 10e-12
    lines = [" time v(vctrl) i(vmeter) v(vdd)"]
    for index in range(int(round((WINDOW[1] + 1e-9) / step)) + 1):
        time = index * step
        vctrl = 0.9 + 300e-6 * math.sin(OMEGA * time + 0.4) + vctrl_ripple * math.cos(OMEGA * time) + 1e3 * time
        lines.append(f" {time:.9e} {vctrl:.9e} 0 {VDD + ripple * math.sin(OMEGA * time):.9e}")
    wave = tmp_path / f"{name}_vctrl.txt"
    wave.write_text("\n".join(lines) + "\n")
    lock = tmp_path / f"{name}_lock.txt"
    lock.write_text(f"q0_c = {-offset * 400e-6:.6e}\ngain_a = 4e-4\noffset_s = {offset:.6e}\n"
                    f"window_start_s = {WINDOW[0]:.6e}\nwindow_end_s = {WINDOW[1]:.6e}\n")
    return lock, wave


def files(tmp_path, beta=0.0, am=0.0, buffer_beta=0.0, vctrl_ripple=1e-6, ripple=10e-3, quiet=None, rippled=None):
    quiet_lock, quiet_wave = pump_files(tmp_path, "pump")
    # the quiet run's lock file also carries its held currents and overlap, as the bench writes it
    quiet_lock.write_text(quiet_lock.read_text() + "up_a = 3.9e-04\ndn_a = 4.1e-04\noverlap_s = 3.1e-10\n")
    ripple_lock, ripple_wave = pump_files(tmp_path, "supply", vctrl_ripple, ripple, 18e-12)
    quiet = quiet or oscillator_file(tmp_path / "supply_quiet.txt")
    rippled = rippled or oscillator_file(tmp_path / "supply_ripple.txt", beta, am, buffer_beta, ripple)
    return [str(path) for path in (gain_file(tmp_path), quiet_lock, quiet_wave, ripple_lock, ripple_wave,
                                   quiet, rippled)] + [str(VDD)]


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_frequency_modulation_known_answer(tmp_path):
    # 300 kHz of deviation at 100 MHz: beta 3e-3, sidebands of 1.5e-3 on both sides
    got = values(supply.supply_figures(*files(tmp_path, beta=3e-3)))
    assert got["supply_spur_dbc"] == pytest.approx(20 * math.log10(1.5e-3), abs=0.1)
    assert got["supply_spur_other_dbc"] == pytest.approx(20 * math.log10(1.5e-3), abs=0.1)
    assert got["supply_spur_osc_dbc"] == pytest.approx(20 * math.log10(1.5e-3), abs=0.1)
    assert got["supply_push_mhz_per_v"] == pytest.approx(30, rel=0.01)
    assert got["supply_vctrl_osc_uv"] == pytest.approx(3000, rel=0.01)
    assert got["supply_carrier_ghz"] == pytest.approx(F_CARRIER / 1e9, rel=1e-3)


@pytest.mark.parametrize("beta", [2e-3, -2e-3])
def test_amplitude_and_frequency_take_the_worse_side(tmp_path, beta):
    # AM of 4e-3 and PM of 2e-3: 3e-3 on one side and 1e-3 on the other, whichever sign the PM has
    got = values(supply.supply_figures(*files(tmp_path, beta=beta, am=4e-3)))
    assert got["supply_spur_dbc"] == pytest.approx(20 * math.log10(3e-3), abs=0.1)
    assert got["supply_spur_other_dbc"] == pytest.approx(20 * math.log10(1e-3), abs=0.2)
    assert got["supply_spur_am_dbc"] == pytest.approx(20 * math.log10(2e-3), abs=0.1)
    assert got["supply_spur_osc_dbc"] == pytest.approx(20 * math.log10(1e-3), abs=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_pump_part_adds_with_its_phase(tmp_path, sign):
    # 1 mV of vctrl at 150 MHz/V is 150 kHz in phase with (or against) the oscillator's 300 kHz
    got = values(supply.supply_figures(*files(tmp_path, beta=3e-3, vctrl_ripple=sign * 1e-3)))
    assert got["supply_spur_pump_dbc"] == pytest.approx(20 * math.log10(0.75e-3), abs=0.1)
    assert got["supply_vctrl_pump_uv"] == pytest.approx(1000, rel=0.01)
    assert got["supply_spur_dbc"] == pytest.approx(20 * math.log10((3e-3 + sign * 1.5e-3) / 2), abs=0.1)
    assert got["supply_offset_shift_ps"] == pytest.approx(-2, abs=1e-6)


def test_adc_clock_carries_the_buffer(tmp_path):
    got = values(supply.supply_figures(*files(tmp_path, beta=1e-3, buffer_beta=5e-3)))
    assert got["supply_spur_adc_dbc"] == pytest.approx(20 * math.log10(3e-3), abs=0.1)
    assert got["supply_spur_dbc"] == pytest.approx(20 * math.log10(0.5e-3), abs=0.1)


def test_no_ripple_applied_fails(tmp_path):
    with pytest.raises(MeasureError, match="ripple on vdd"):
        supply.supply_figures(*files(tmp_path, beta=3e-3, ripple=0.0))


def test_ripple_in_the_quiet_run_fails(tmp_path):
    quiet = oscillator_file(tmp_path / "quiet.txt", ripple=10e-3)
    with pytest.raises(MeasureError, match="quiet"):
        supply.supply_figures(*files(tmp_path, beta=3e-3, quiet=quiet))


def test_lost_carrier_cycle_fails(tmp_path):
    rippled = oscillator_file(tmp_path / "lost.txt", beta=3e-3, ripple=10e-3, missing=(40e-9, 41e-9))
    with pytest.raises(MeasureError, match="missing"):
        supply.supply_figures(*files(tmp_path, rippled=rippled))


@pytest.mark.parametrize("index", [0, 2, 4, 5, 6])
def test_garbled_or_missing_file_fails(tmp_path, capsys, index):
    arguments = files(tmp_path, beta=3e-3)
    with open(arguments[index]) as stream:
        lines = stream.readlines()
    lines[len(lines) // 2] = "0.5 nan? 1\n"
    (tmp_path / "garbled.txt").write_text("".join(lines))
    for case in ("garbled.txt", "absent.txt"):
        broken = list(arguments)
        broken[index] = str(tmp_path / case)
        assert supply.main(["supply", *broken]) == 1
        assert "supply:" in capsys.readouterr().err


def test_garbled_lock_values_fail(tmp_path, capsys):
    arguments = files(tmp_path, beta=3e-3)
    broken = list(arguments)
    broken[3] = "tests/cases/spur_lock_no_window_end.txt"
    assert supply.main(["supply", *broken]) == 1
    assert "supply:" in capsys.readouterr().err


def test_bad_supply_argument_fails(tmp_path, capsys):
    arguments = files(tmp_path, beta=3e-3)
    assert supply.main(["supply", *arguments[:-1], "1.8 V"]) == 1
    assert "supply:" in capsys.readouterr().err


def test_cycles_before_the_window_are_not_read(tmp_path):
    rippled = oscillator_file(tmp_path / "late.txt", beta=3e-3, ripple=10e-3, missing=(2e-9, 4e-9))
    got = values(supply.supply_figures(*files(tmp_path, rippled=rippled)))
    assert got["supply_spur_dbc"] == pytest.approx(20 * math.log10(1.5e-3), abs=0.1)


def test_lock_file_with_an_unknown_name_fails(tmp_path, capsys):
    arguments = files(tmp_path)
    quiet = tmp_path / "pump_lock.txt"
    quiet.write_text(quiet.read_text() + "ripple_a = 1e-6\n")
    assert supply.main(["supply", *arguments]) == 1
    assert "not a value of" in capsys.readouterr().err
