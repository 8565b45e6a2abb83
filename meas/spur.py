import math
import sys

from meas.fm import solve
from meas.table import MeasureError, command, figure, read, read_values
from meas.temp import search_code

F_REF = 100e6
F_TARGET = 2.4e9
DIVIDE = 24
TRIM_K = 6144           # icp = round(TRIM_K / count difference), as the controller does
TRIM_CYCLES = 4096      # reference cycles of each trim count
ICP_RANGE = (1, 63)
GRID = 1e-4             # volts within which a sweep point is taken as a trim point
HARMONICS = 3           # fitted beside the line, so that the fundamental is read without leakage
RESIDUAL_LIMIT_S = 10e-12  # phase error a cycle that the locked run may leave

GAIN_COLUMNS = ["vctrl_v", "freq_hz", "amp_v", "cvctrl_f"]
SEARCH_COLUMNS = ["code", "freq_hz", "estimate_hz", "run_ns"]
LOCK_NAMES = ["q0_c", "gain_a", "offset_s", "window_start_s", "window_end_s"]
PULSE_NAMES = ["up_a", "dn_a", "overlap_s"]  # the quiet run's own, beside LOCK_NAMES
WAVE_COLUMNS = ["time", "v(vctrl)", "i(vmeter)"]


def sweep(rows):
    """[(vctrl, freq, cvctrl), ...] sorted by vctrl; a point with no frequency fails."""
    points = []
    for row in rows:
        if not row["freq_hz"] > 0:
            raise MeasureError(f"no frequency measured at vctrl {row['vctrl_v']:g} V")
        points.append((row["vctrl_v"], row["freq_hz"], row["cvctrl_f"]))
    points.sort()
    if len(points) < 3:
        raise MeasureError("the gain sweep needs at least three points")
    if any(later[0] - earlier[0] < GRID for earlier, later in zip(points, points[1:])):
        raise MeasureError("two gain points at the same vctrl")
    return points


def frequency_at(points, vctrl):
    for volts, freq, _ in points:
        if abs(volts - vctrl) < GRID:
            return freq
    raise MeasureError(f"the gain sweep has no point at {vctrl:.4g} V")


def trim_code(points, vdd):
    """The pump code that the controller's gain trim gives from counts at vdd/3 and 2vdd/3."""
    difference = TRIM_CYCLES * (frequency_at(points, 2 * vdd / 3) - frequency_at(points, vdd / 3)) / (DIVIDE * F_REF)
    if not difference > 0:
        raise MeasureError(f"the trim count difference is {difference:.3g}, so calibration would fail")
    return min(max(math.floor(TRIM_K / difference + 0.5), ICP_RANGE[0]), ICP_RANGE[1])


def lock(points):
    """(vctrl at F_TARGET, local gain in Hz/V) on the segment of the sweep that crosses F_TARGET."""
    for (low_v, low_f, _), (high_v, high_f, _) in zip(points, points[1:]):
        if low_f <= F_TARGET < high_f:
            slope = (high_f - low_f) / (high_v - low_v)
            return low_v + (F_TARGET - low_f) / slope, slope
    raise MeasureError(f"the sweep from {points[0][0]:.3g} to {points[-1][0]:.3g} V does not rise through "
                       f"{F_TARGET / 1e9:g} GHz")


def tank_capacitance(points, vctrl):
    """Capacitance on vctrl at vctrl, between the middles of the steps that measured it."""
    steps = [((earlier[0] + later[0]) / 2, later[2]) for earlier, later in zip(points, points[1:])]
    for middle, cap in steps:
        if not cap > 0:
            raise MeasureError(f"no capacitance measured on the step ending near {middle:.3g} V")
    if vctrl <= steps[0][0]:
        return steps[0][1]
    for (low_v, low_c), (high_v, high_c) in zip(steps, steps[1:]):
        if vctrl <= high_v:
            return low_c + (high_c - low_c) * (vctrl - low_v) / (high_v - low_v)
    return steps[-1][1]


def parse_vdd(text):
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"supply {text!r} is not a number") from None
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"supply {vdd:g} V is out of range")
    return vdd


def searched_code(rows, deck_code):
    """The sequencer's code from the search table's settled estimates, each code's from its longest run; the deck
    must agree."""
    runs = {}
    for row in rows:
        code = int(round(row["code"]))
        if code != row["code"] or not 0 <= code <= 31:
            raise MeasureError(f"{row['code']:g} is not a bank code")
        if not row["freq_hz"] > 0 or not row["estimate_hz"] > 0 or not row["run_ns"] > 0:
            raise MeasureError(f"code {code}: no frequency measured")
        if (code, row["run_ns"]) in runs:
            raise MeasureError(f"code {code} ran twice for {row['run_ns']:g} ns")
        runs[(code, row["run_ns"])] = row["estimate_hz"]
    freqs = {code: freq for (code, _), freq in sorted(runs.items())}
    code = search_code(freqs)
    if code != deck_code:
        raise MeasureError(f"the bench ran code {deck_code:g}, the sequencer's rule gives {code}")
    return code, freqs[code], len(runs)


def deck_code(path):
    pairs = read_values(path, ["code"])
    if len(pairs) != 1:
        raise MeasureError(f"{path} gives the code {len(pairs)} times")
    return pairs[0][1]


def point_figures(gain_path, search_path, code_path, vdd_text):
    """Operating point for the locked deck: bank code, vctrl, the tank's capacitance on it, and the pump code."""
    code, freq, runs = searched_code(read(search_path, SEARCH_COLUMNS), deck_code(code_path))
    points = sweep(read(gain_path, GAIN_COLUMNS))
    v_lock, _ = lock(points)
    return [
        f"code = {code}",
        figure("code_freq_ghz", freq / 1e9, 6),
        f"search_runs = {runs}",
        figure("v_lock_v", v_lock),
        figure("c_tank_pf", tank_capacitance(points, v_lock) * 1e12),
        f"icp = {trim_code(points, parse_vdd(vdd_text))}",
    ]


def fourier(times, values, freq, harmonics=HARMONICS):
    """(offset, slope, [complex amplitude of harmonic 1..harmonics]) by least squares on whole periods.

    The line takes up any drift of vctrl, and each complex amplitude c gives c.real cos + c.imag sin."""
    if len(times) != len(values) or len(times) < 4 * harmonics + 4:
        raise MeasureError("too few points for the ripple fit")
    start, end = times[0], times[-1]
    periods = (end - start) * freq
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"the window holds {periods:.4f} periods, a whole number is needed")
    middle = (start + end) / 2
    omega = 2 * math.pi * freq
    size = 2 + 2 * harmonics
    matrix = [[0.0] * size for _ in range(size)]
    vector = [0.0] * size
    for time, value in zip(times, values):
        basis = [1.0, time - middle]
        for k in range(1, harmonics + 1):
            basis += [math.cos(k * omega * time), math.sin(k * omega * time)]
        for row in range(size):
            vector[row] += basis[row] * value
            for column in range(size):
                matrix[row][column] += basis[row] * basis[column]
    result = solve(matrix, vector)
    amplitudes = [complex(result[2 + 2 * k], result[3 + 2 * k]) for k in range(harmonics)]
    return result[0], result[1], amplitudes


def spur_dbc(kvco, amplitude, offset_hz=F_REF):
    """Narrowband FM sideband of a ripple of this peak amplitude at offset_hz, relative to the carrier."""
    if not kvco > 0:
        raise MeasureError(f"oscillator gain {kvco:.3g} Hz/V is not positive")
    if not amplitude > 0:
        raise MeasureError("the ripple has no component at the reference frequency")
    return 20 * math.log10(kvco * amplitude / (2 * offset_hz))


def window(rows, start, end):
    """Rows whose time lies within start..end; the run must cover the whole window."""
    if not end > start:
        raise MeasureError("the judged window is empty")
    times = [row["time"] for row in rows]
    if times[0] > start + 1e-15 or times[-1] < end - 1e-15:
        raise MeasureError(f"the run ({times[0]:.4g} to {times[-1]:.4g} s) does not cover {start:.4g} to {end:.4g} s")
    return [row for row in rows if start - 1e-15 <= row["time"] <= end + 1e-15]


def integral(times, values):
    return sum((later - earlier) * (low + high) / 2
               for earlier, later, low, high in zip(times, times[1:], values, values[1:]))


def lock_values(path, extra=(), optional=()):
    """The lock file's values: LOCK_NAMES and extra must be there, optional may be."""
    names = LOCK_NAMES + list(extra)
    values = {}
    for name, value in read_values(path, names + list(optional)):
        if name in values:
            raise MeasureError(f"{name} is given twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no {', '.join(missing)}")
    if not values["gain_a"] > 0:
        raise MeasureError("the pump gain is not positive")
    for name in extra:
        if not values[name] > 0:
            raise MeasureError(f"{name} is not positive")
    return values


def gain_ratio(values):
    """Pump gain near lock over Icp, the mean of the held UP and DN currents."""
    return values["gain_a"] / ((values["up_a"] + values["dn_a"]) / 2)


def spur_figures(gain_path, lock_path, wave_path):
    points = sweep(read(gain_path, GAIN_COLUMNS))
    _, kvco = lock(points)
    values = lock_values(lock_path, PULSE_NAMES)

    # RIPPLE OVER THE JUDGED CYCLES
    inside = window(read(wave_path, WAVE_COLUMNS), values["window_start_s"], values["window_end_s"])
    times = [row["time"] for row in inside]
    _, slope, amplitudes = fourier(times, [row["v(vctrl)"] for row in inside], F_REF)
    cycles = (times[-1] - times[0]) * F_REF
    residual = integral(times, [row["i(vmeter)"] for row in inside]) / cycles / values["gain_a"]
    if abs(residual) > RESIDUAL_LIMIT_S:
        raise MeasureError(f"the locked run drifts: {residual * 1e12:.1f} ps of phase error a cycle remains")

    ripple = abs(amplitudes[0])
    return [
        figure("spur_dbc", spur_dbc(kvco, ripple)),
        figure("spur_2fref_dbc", spur_dbc(kvco, abs(amplitudes[1]), 2 * F_REF)),
        figure("ripple_uv", ripple * 1e6),
        figure("kvco_mhz_per_v", kvco / 1e6),
        figure("drift_uv_per_cycle", slope / F_REF * 1e6),
        figure("residual_offset_ps", residual * 1e12),
        figure("q0_fc", values["q0_c"] * 1e15),
        figure("pump_gain_ua", values["gain_a"] * 1e6),
        figure("pump_icp_ua", (values["up_a"] + values["dn_a"]) / 2 * 1e6),
        figure("pump_gain_ratio", gain_ratio(values)),
        figure("reset_overlap_ps", values["overlap_s"] * 1e12),
        figure("static_offset_ps", values["offset_s"] * 1e12),
    ]


def main(argv):
    if len(argv) > 1 and argv[1] == "point":
        return command(argv[1:], "spur", ["gain.tsv", "search.tsv", "code.txt", "vdd"], point_figures)
    if len(argv) > 1 and argv[1] == "spur":
        return command(argv[1:], "spur", ["gain.tsv", "pump_lock.txt", "pump_vctrl.txt"], spur_figures)
    print("usage: python3 -m meas.spur point|spur FILES", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
