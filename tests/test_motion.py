import math

import pytest

from meas import motion
from meas.table import MeasureError

STEP = 8.333e-12
VLOCK = 0.9
LEVELS = [(0.0, VLOCK), (30e-9, 0.85), (80e-9, 0.95), (130e-9, 0.85), (180e-9, 0.95)]
STOP = 230e-9
GAIN = 150e6
TAU = 9e-9
RATIO = 0.88
CAP = 3.4e-12
DRIFT_HZ = 1.2e6        # start-up drift of the carrier, relaxing over 260 ns
DRIFT_S = 260e-9


def level(moment, levels):
    volts = levels[0][1]
    for (start, value), (_, before) in zip(levels[1:], levels):
        if moment >= start:
            volts = value if moment >= start + 0.2e-9 else before + (value - before) * (moment - start) / 0.2e-9
    return volts


def frequency(moment, levels, tau, ratio, gain, drift=True):
    value = 2.4e9 + gain * (levels[0][1] - VLOCK)
    for (start, volts), (_, before) in zip(levels[1:], levels):
        if moment >= start:
            edge = min((moment - start) / 0.2e-9, 1.0)
            value += gain * (volts - before) * edge * (1 - (1 - ratio) * math.exp(-(moment - start) / tau))
    if drift:
        value -= DRIFT_HZ * math.exp(-moment / DRIFT_S)
    return value


def current(moment, levels, tau, ratio, cap):
    """Charge C dV: a share ratio during the step's edge, the rest through the pole-zero pair; the sign is that of
    the current into the source."""
    value = 0.0
    for (start, volts), (_, before) in zip(levels[1:], levels):
        charge = cap * (volts - before)
        if start <= moment < start + 0.2e-9:
            value -= ratio * charge / 0.2e-9
        if moment >= start + 0.2e-9:
            value -= (1 - ratio) * charge / tau * math.exp(-(moment - start - 0.2e-9) / tau)
    return value


def transistor_run(path, levels, tau=TAU, ratio=RATIO, gain=GAIN, cap=CAP, divide=24, drift=True):
    lines = ["time vd vctrl_v ivctrl fb_v"]
    phase, moment = 0.25, 0.0
    while moment <= STOP + STEP / 2:
        vd = math.sin(2 * math.pi * phase)
        fb = 1.8 if ((phase - 0.4) % divide) < divide / 2 else 0.0   # the divider lags the carrier
        lines.append(f"{moment:.12e} {vd:.9f} {level(moment, levels):.9f} "
                     f"{current(moment, levels, tau, ratio, cap):.9e} {fb}")
        phase += frequency(moment + STEP / 2, levels, tau, ratio, gain, drift) * STEP
        moment += STEP
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def model_run(path, levels, tau=TAU, ratio=RATIO, gain=GAIN, cap=CAP, spacing=10e-12):
    """Time points every 10 ps as the bench runs the model, with the step edges among them."""
    moments = sorted({round(moment, 15) for moment in [k * spacing for k in range(int(STOP / spacing) + 1)]
                      + [start for start, _ in levels[1:]] + [start + 0.2e-9 for start, _ in levels[1:]] + [STOP]})
    lines = ["time f_hz vctrl_v ivctrl"]
    for moment in moments:
        lines.append(f"{moment:.12e} {frequency(moment, levels, tau, ratio, gain, drift=False):.6f} "
                     f"{level(moment, levels):.9f} {current(moment, levels, tau, ratio, cap):.9e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


HELD = [(0.0, VLOCK)]


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("motion")
    return {"steps": transistor_run(folder / "steps.txt", LEVELS),
            "held": transistor_run(folder / "held.txt", HELD),
            "model_steps": model_run(folder / "model_steps.txt", LEVELS, tau=1.1 * TAU, gain=0.95 * GAIN),
            "model_held": model_run(folder / "model_held.txt", HELD, tau=1.1 * TAU, gain=0.95 * GAIN)}


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.fixture(scope="module")
def got(files):
    return values(motion.figures(files["steps"], files["held"], files["model_steps"], files["model_held"]))


def test_transistor_gain_pole_zero(got):
    assert got["motion_gain_mhz_per_v"] == pytest.approx(GAIN / 1e6, rel=0.005)
    assert got["motion_pole_ns"] == pytest.approx(TAU * 1e9, rel=0.03)
    assert got["motion_zero_ns"] == pytest.approx(RATIO * TAU * 1e9, rel=0.03)
    assert got["motion_cap_pf"] == pytest.approx(CAP * 1e12, rel=0.03)
    assert got["motion_feedback_cycles"] >= 15


def test_model_gain_pole_zero(got):
    assert got["motion_model_gain_mhz_per_v"] == pytest.approx(0.95 * GAIN / 1e6, rel=0.005)
    assert got["motion_model_pole_ns"] == pytest.approx(1.1 * TAU * 1e9, rel=0.03)
    assert got["motion_model_zero_ns"] == pytest.approx(1.1 * RATIO * TAU * 1e9, rel=0.03)
    assert got["motion_model_cap_pf"] == pytest.approx(CAP * 1e12, rel=0.03)


def test_mismatches(got):
    assert got["motion_gain_mismatch_pct"] == pytest.approx(5, abs=0.5)
    assert got["motion_pole_mismatch_pct"] == pytest.approx(10, abs=3)
    assert got["motion_zero_mismatch_pct"] == pytest.approx(10, abs=3)
    assert got["motion_cap_mismatch_pct"] < 3
    assert got["motion_mismatch_pct"] == max(got[f"motion_{name}_mismatch_pct"] for name in ("gain", "pole", "zero", "cap"))


def test_drift_is_taken_off(files, tmp_path):
    # against a held run without the start-up drift, the drift reads as part of the steps' tails
    steps = motion.read(files["steps"], motion.TRANSISTOR_COLUMNS)
    edges = motion.transistor_edges(steps, "steps")
    errors = {}
    for name, path in (("held", files["held"]), ("clean", transistor_run(tmp_path / "clean.txt", HELD, drift=False))):
        held = motion.transistor_edges(motion.read(path, motion.TRANSISTOR_COLUMNS), name)
        errors[name] = abs(motion.motion(edges, steps, held, "steps")["pole"] / TAU - 1)
    assert errors["held"] < 0.03
    assert errors["clean"] > 2 * errors["held"]


def test_model_edges_follow_the_phase(tmp_path):
    path = tmp_path / "ramp.txt"
    # frequency rising linearly from 2.4 GHz at 1 MHz/ns: phase 2.4e9 t + 0.5e15 t^2
    lines = ["time f_hz vctrl_v ivctrl"] + [f"{k * 1e-9:.6e} {2.4e9 + 1e15 * k * 1e-9:.3f} 0.9 0" for k in range(21)]
    path.write_text("\n".join(lines) + "\n")
    edges = motion.model_edges(motion.read(str(path), motion.MODEL_COLUMNS), str(path))
    expected = [(-2.4e9 + math.sqrt(2.4e9 ** 2 + 2e15 * n)) / 1e15 for n in range(1, len(edges) + 1)]
    assert max(abs(a - b) for a, b in zip(edges, expected)) < 1e-16


def test_wrong_divide_fails(tmp_path):
    steps = transistor_run(tmp_path / "steps.txt", LEVELS, divide=20)
    held = transistor_run(tmp_path / "held.txt", HELD)
    model = model_run(tmp_path / "model.txt", LEVELS)
    model_held = model_run(tmp_path / "model_held.txt", HELD)
    with pytest.raises(MeasureError, match="carrier cycles in the feedback cycle"):
        motion.figures(steps, held, model, model_held)


def test_missing_file_fails(files, tmp_path, capsys):
    code = motion.main(["motion", files["steps"], str(tmp_path / "none.txt"), files["model_steps"],
                        files["model_held"]])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(files, tmp_path, capsys):
    text = open(files["model_steps"]).read().splitlines()
    text[40] = text[40].replace(" ", " x", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(text) + "\n")
    assert motion.main(["motion", files["steps"], files["held"], str(garbled), files["model_held"]]) == 1
    assert "not a number" in capsys.readouterr().err


def test_no_steps_fails(files, tmp_path):
    held = transistor_run(tmp_path / "held.txt", HELD)
    with pytest.raises(MeasureError, match="vctrl levels"):
        motion.figures(held, held, files["model_steps"], files["model_held"])


def test_oscillator_that_stops_fails(files, tmp_path):
    dead = tmp_path / "dead.txt"
    dead.write_text("time vd vctrl_v ivctrl fb_v\n" + "".join(f"{k * 1e-9:.6e} 0.0 0.9 0 0\n" for k in range(230)))
    with pytest.raises(MeasureError, match="did not start"):
        motion.figures(str(dead), files["held"], files["model_steps"], files["model_held"])


def test_nan_fails(files, tmp_path):
    text = open(files["model_held"]).read().splitlines()
    words = text[50].split()
    text[50] = " ".join([words[0], "nan"] + words[2:])
    bad = tmp_path / "nan.txt"
    bad.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not a finite number"):
        motion.figures(files["steps"], files["held"], files["model_steps"], str(bad))
