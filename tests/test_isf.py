import math

import pytest

from meas import isf
from meas.table import MeasureError

SWING = 0.6             # outp amplitude, volts
OFFSET = 0.25           # DC value of the synthetic ISF


def gamma(phase):
    return math.cos(phase) + OFFSET


def q_max(freq):
    return SWING / ((2 * math.pi * freq) ** 2 * isf.COIL_H / 2)


def write_case(folder, freq=2.398e9, law=gamma, doubles_scale=1.0, kicks=None):
    """Wave and schedule of an oscillator whose phase steps by law(x) * q / q_max at each kick."""
    kicks = kicks if kicks is not None else isf.schedule(freq)
    stop = (kicks[-1][0] if kicks else isf.SETTLE) + (isf.SPACING + 2) / freq
    with open(folder / "kicks.tsv", "w") as stream:
        stream.write("time_s\tcharge_c\tkind\n")
        stream.writelines(f"{centre:.9e}\t{charge:.6e}\t{kind}\n" for centre, charge, kind in kicks)
    period = 1 / freq
    step = period / isf.STEPS
    lines = ["time v(outp) v(outn) v(clk_adc)"]
    shift, pending = 0.0, list(kicks)
    for index in range(int(stop / step)):
        at = index * step
        while pending and pending[0][0] <= at:
            centre, charge, kind = pending.pop(0)
            phase = (2 * math.pi * freq * centre + shift) % (2 * math.pi)
            scale = doubles_scale if kind == "double" else 1.0
            shift += law(phase) * charge * scale / q_max(freq)
        value = SWING * math.sin(2 * math.pi * freq * at + shift)
        lines.append(f"{at:.12e} {0.9 + value:.9f} {0.9 - value:.9f} 0")
    with open(folder / "wave.txt", "w") as stream:
        stream.write("\n".join(lines) + "\n")


def run(folder):
    lines = isf.measure(folder / "wave.txt", folder / "kicks.tsv", folder / "isf.tsv", folder / "points.spice")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("isf")
    write_case(folder)
    return folder, run(folder)


# KNOWN ANSWERS

def test_sinusoidal_isf_rms_and_dc(known):
    _, figures = known
    assert figures["isf_rms"] == pytest.approx(math.sqrt(0.5 + OFFSET ** 2), rel=0.01)
    assert figures["isf_dc"] == pytest.approx(OFFSET, abs=0.01)
    assert figures["isf_c0"] == pytest.approx(2 * OFFSET, abs=0.02)
    assert figures["isf_amp_v"] == pytest.approx(SWING, rel=1e-3)
    assert figures["isf_freq_ghz"] == pytest.approx(2.398, rel=1e-5)
    assert figures["isf_linearity_pct"] < 1


def test_sign_follows_the_kick(known):
    # a kick at the rising crossing advances the waveform, one at the falling crossing delays it
    folder, _ = known
    rows = [line.split() for line in open(folder / "isf.tsv").read().splitlines()[1:]]
    units = [(float(row[1]), float(row[4])) for row in rows if row[0] == "unit"]
    assert isf.interpolate(units, 0.0) == pytest.approx(1 + OFFSET, abs=0.02)
    assert isf.interpolate(units, math.pi) == pytest.approx(-1 + OFFSET, abs=0.02)


def test_bias_points_follow_the_wave(known):
    folder, _ = known
    text = open(folder / "points.spice").read()
    assert f".csparam points={isf.POINTS}" in text
    # first point at the rising crossing, the fifth a quarter cycle later at the peak of outp
    assert "vp_0=0.900" in text and "vp_4=1.500" in text and "vn_4=0.300" in text


def test_bias_points_carry_both_nodes_sensitivity(known):
    # outp's sensitivity at the point and outn's, half a cycle on, in rad/pC
    folder, figures = known
    text = open(folder / "points.spice").read()
    weights = dict(word.split("=") for word in text.split() if word.startswith(("gp_", "gn_")))
    assert float(weights["gp_0"]) == pytest.approx((1 + OFFSET) / figures["isf_q_max_pc"], rel=0.03)
    assert float(weights["gn_0"]) == pytest.approx((-1 + OFFSET) / figures["isf_q_max_pc"], rel=0.03)


def test_summary_closed_form():
    points = [(2 * math.pi * index / 64, math.sin(2 * math.pi * index / 64)) for index in range(64)]
    result = isf.summary(points)
    assert result["rms"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert result["dc"] == pytest.approx(0, abs=1e-9)


def test_crossings_are_cubic_accurate():
    freq = 2.4e9
    time = [index * 2.1e-12 for index in range(2000)]
    values = [math.sin(2 * math.pi * freq * at + 0.3) for at in time]
    found = isf.crossings(time, values)
    for count, (at, rising) in enumerate(found):
        exact = (math.pi * (count + 1) - 0.3) / (2 * math.pi * freq)
        assert at == pytest.approx(exact, abs=1e-17)
        assert rising == (count % 2 == 1)


def test_locked_schedule_spreads_the_kicks_over_one_cycle(tmp_path):
    lines = isf.write_locked(tmp_path / "kicks.spice", tmp_path / "kicks.tsv", 2.41e9)
    assert f"isf_kicks = {isf.PHASES + len(isf.DOUBLES)}" in lines
    kicks = isf.read_schedule(tmp_path / "kicks.tsv")
    phases = sorted((centre * 2.41e9) % 1 for centre, _, kind in kicks if kind == "unit")
    assert phases == pytest.approx(sorted([(isf.SETTLE * 2.41e9 + slot / isf.PHASES) % 1 for slot in range(isf.PHASES)]), abs=1e-6)
    text = (tmp_path / "kicks.spice").read_text()
    assert text.startswith(".csparam tstep=") and "ikicks 0 outp pwl(" in text


def test_dead_oscillator_fails(tmp_path):
    isf.write_locked(tmp_path / "kicks.spice", tmp_path / "kicks.tsv")
    lines = ["time v(outp) v(outn)"] + [f"{index * 2e-12:.6e} 0.9 0.9" for index in range(30000)]
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="crossings before"):
        isf.measure(tmp_path / "wave.txt", tmp_path / "kicks.tsv", tmp_path / "isf.tsv", tmp_path / "points.spice")


# LINEARITY CHECK

def test_a_bent_double_kick_shows():
    folder_points = [(2 * math.pi * index / 32, math.cos(2 * math.pi * index / 32)) for index in range(32)]
    assert isf.linearity(folder_points, [(0.0, 1.2), (math.pi, -1.0)]) == pytest.approx(0.2)
    assert isf.linearity(folder_points, [(math.pi, -1.0), (0.0, 1.2)]) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        isf.linearity(folder_points, [(math.pi / 2, 0.01)])


# BROKEN INPUT

def test_garbled_wave_fails(tmp_path, known):
    folder, _ = known
    (tmp_path / "wave.txt").write_text(open(folder / "wave.txt").read().replace("0.9", "x.9", 5))
    (tmp_path / "kicks.tsv").write_text(open(folder / "kicks.tsv").read())
    with pytest.raises(MeasureError, match="not a row"):
        run(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        run(tmp_path)


def test_garbled_schedule_fails():
    with pytest.raises(MeasureError, match="not a kick"):
        isf.read_schedule("tests/cases/isf_kicks_garbled.tsv")


def test_kick_without_recovery_fails(tmp_path):
    kicks = isf.schedule(2.398e9)
    write_case(tmp_path, kicks=kicks)
    late = kicks + [(kicks[-1][0] + 8 / 2.398e9, isf.CHARGE, "unit")]
    with open(tmp_path / "kicks.tsv", "w") as stream:
        stream.write("time_s\tcharge_c\tkind\n")
        stream.writelines(f"{centre:.9e}\t{charge:.6e}\t{kind}\n" for centre, charge, kind in late)
    with pytest.raises(MeasureError, match="after its recovery"):
        run(tmp_path)


def test_phase_gap_fails():
    with pytest.raises(MeasureError, match="gap"):
        isf.summary([(0.0, 1.0), (0.5, 0.5), (1.0, 0.0)])
