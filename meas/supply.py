import cmath
import math
import sys

from meas.fm import cycles, solve
from meas.spur import (F_REF, GAIN_COLUMNS, PULSE_NAMES, RESIDUAL_LIMIT_S, WAVE_COLUMNS, fourier, integral, lock,
                       lock_values, sweep, window)
from meas.table import MeasureError, command, figure, read

RIPPLE_V = 10e-3            # peak, at F_REF on vdd
RIPPLE_TOLERANCE = 0.02     # the run's own ripple against RIPPLE_V
PHASE_TOLERANCE_DEG = 1.0   # between the oscillator's and the pump's ripple
OSC_WINDOW = (30e-9, 60e-9)
EDGE_MARGIN = 0.8e-9
DEGREE = 2                  # polynomial beside the harmonics, for the carrier's drift after the kick
HARMONICS = 2

OSC_COLUMNS = ["time", "vd", "v(clk_adc)", "v(vctrl)", "v(vdd)"]
PUMP_COLUMNS = WAVE_COLUMNS + ["v(vdd)"]


def rising(times, values, level):
    """Times at which values rise through level, linearly interpolated."""
    edges = []
    for index in range(1, len(values)):
        low, high = values[index - 1] - level, values[index] - level
        if low < 0 <= high:
            edges.append(times[index - 1] + (times[index] - times[index - 1]) * low / (low - high))
    return edges


def vertex(points):
    """Extreme value of the parabola through three (time, value) points."""
    (t0, v0), (t1, v1), (t2, v2) = points
    d01 = (v1 - v0) / (t1 - t0)
    curvature = ((v2 - v1) / (t2 - t1) - d01) / (t2 - t0)
    if curvature == 0:
        return v1
    peak = (t0 + t1) / 2 - d01 / (2 * curvature)
    return v0 + d01 * (peak - t0) + curvature * (peak - t0) * (peak - t1)


def amplitudes(times, values, edges):
    """(mid time, half the peak-to-peak) of each carrier cycle between consecutive rising edges."""
    result = []
    index = 0
    for start, end in zip(edges, edges[1:]):
        while times[index] < start:
            index += 1
        last = index
        while last + 1 < len(times) and times[last + 1] <= end:
            last += 1
        if last - index < 8:
            raise MeasureError(f"the carrier cycle at {start * 1e9:.3f} ns has too few points")
        extremes = []
        for pick in (max, min):
            peak = pick(range(index, last + 1), key=lambda row: values[row])
            peak = min(max(peak, 1), len(times) - 2)
            extremes.append(vertex([(times[row], values[row]) for row in (peak - 1, peak, peak + 1)]))
        result.append(((start + end) / 2, (extremes[0] - extremes[1]) / 2))
    return result


def fit(times, values, freq, degree=DEGREE, harmonics=HARMONICS):
    """Complex amplitude c of the fundamental (c.real cos + c.imag sin of absolute time), fitted beside a
    polynomial and the higher harmonics."""
    size = degree + 1 + 2 * harmonics
    if len(times) != len(values) or len(times) < 2 * size:
        raise MeasureError("too few points for the ripple fit")
    middle = (times[0] + times[-1]) / 2
    scale = (times[-1] - times[0]) / 2
    if not scale > 0:
        raise MeasureError("the fit's window is empty")
    omega = 2 * math.pi * freq
    matrix = [[0.0] * size for _ in range(size)]
    vector = [0.0] * size
    for time, value in zip(times, values):
        basis = [((time - middle) / scale) ** power for power in range(degree + 1)]
        for k in range(1, harmonics + 1):
            basis += [math.cos(k * omega * time), math.sin(k * omega * time)]
        for row in range(size):
            vector[row] += basis[row] * value
            for column in range(size):
                matrix[row][column] += basis[row] * basis[column]
    result = solve(matrix, vector)
    return complex(result[degree + 1], result[degree + 2])


def inside(pairs, start, end):
    chosen = [(time, value) for time, value in pairs if start <= time <= end]
    if not chosen:
        raise MeasureError("no carrier cycle in the judged window")
    return [time for time, _ in chosen], [value for _, value in chosen]


def oscillator(path, vdd):
    """Complex amplitudes at F_REF of one oscillator run over OSC_WINDOW: the carrier's frequency (Hz) and
    relative amplitude, the ADC clock's frequency (Hz), vctrl and vdd (V)."""
    rows = read(path, OSC_COLUMNS)
    times = [row["time"] for row in rows]
    if times[0] > OSC_WINDOW[0] or times[-1] < OSC_WINDOW[1]:
        raise MeasureError(f"{path} ({times[0]:.4g} to {times[-1]:.4g} s) does not cover the judged window")
    result = {}
    for name, column, level in (("carrier", "vd", 0.0), ("adc", "v(clk_adc)", vdd / 2)):
        # The buffer passes its first cycles only as the amplitude grows, so edges are taken near the window.
        edges = [edge for edge in rising(times, [row[column] for row in rows], level)
                 if OSC_WINDOW[0] - EDGE_MARGIN <= edge <= OSC_WINDOW[1] + EDGE_MARGIN]
        try:
            per_cycle = cycles(edges)
        except MeasureError as error:
            raise MeasureError(f"{path}, {column}: {error}") from None
        mids, freqs = inside(per_cycle, *OSC_WINDOW)
        period = (mids[-1] - mids[0]) / (len(mids) - 1)
        # A cycle's frequency is the mean over the cycle, which scales the modulation by this sinc.
        averaging = math.sin(math.pi * F_REF * period) / (math.pi * F_REF * period)
        result[name] = fit(mids, freqs, F_REF) / averaging
        if name == "carrier":
            swing = amplitudes(times, [row["vd"] for row in rows], edges)
            mids, values = inside(swing, *OSC_WINDOW)
            mean = sum(values) / len(values)
            if not mean > 0:
                raise MeasureError(f"{path}: the carrier has no amplitude")
            result["am"] = fit(mids, [value / mean for value in values], F_REF)
            result["carrier_hz"] = 1 / period
    judged = [row for row in rows if OSC_WINDOW[0] <= row["time"] <= OSC_WINDOW[1]]
    for name, column in (("vctrl", "v(vctrl)"), ("vdd", "v(vdd)")):
        result[name] = fit([row["time"] for row in judged], [row[column] for row in judged], F_REF)
    return result


def pump(lock_path, wave_path, columns=WAVE_COLUMNS):
    """Complex amplitudes of vctrl (and vdd where written) at F_REF over the locked run's judged cycles, which must
    leave no more than RESIDUAL_LIMIT_S of phase error a cycle."""
    values = lock_values(lock_path, optional=PULSE_NAMES)
    rows = window(read(wave_path, columns), values["window_start_s"], values["window_end_s"])
    times = [row["time"] for row in rows]
    cycles_judged = (times[-1] - times[0]) * F_REF
    residual = integral(times, [row["i(vmeter)"] for row in rows]) / cycles_judged / values["gain_a"]
    if abs(residual) > RESIDUAL_LIMIT_S:
        raise MeasureError(f"{wave_path}: the locked run drifts, {residual * 1e12:.1f} ps of phase error a cycle")
    result = {"vctrl": fourier(times, [row["v(vctrl)"] for row in rows], F_REF)[2][0], "offset_s": values["offset_s"]}
    if "v(vdd)" in columns:
        result["vdd"] = fourier(times, [row["v(vdd)"] for row in rows], F_REF)[2][0]
    return result


def check_ripple(name, amplitude, expected):
    if abs(abs(amplitude) - expected) > RIPPLE_TOLERANCE * RIPPLE_V:
        raise MeasureError(f"the {name} run has {abs(amplitude) * 1e3:.3g} mV of ripple on vdd, "
                           f"{expected * 1e3:.3g} mV expected")


def sideband(ratio):
    if not ratio > 0:
        raise MeasureError("a sideband of zero")
    return 20 * math.log10(ratio)


def supply_figures(gain_path, quiet_lock, quiet_wave, ripple_lock, ripple_wave, quiet_osc, ripple_osc, vdd_text):
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise MeasureError(f"supply {vdd_text!r} is not a number") from None
    _, kvco = lock(sweep(read(gain_path, GAIN_COLUMNS)))

    # OSCILLATOR, TAPS AND BUFFER
    quiet = oscillator(quiet_osc, vdd)
    rippled = oscillator(ripple_osc, vdd)
    check_ripple("oscillator's quiet", quiet["vdd"], 0)
    check_ripple("oscillator's rippled", rippled["vdd"], RIPPLE_V)
    change = {name: rippled[name] - quiet[name] for name in ("carrier", "am", "adc", "vctrl")}

    # PUMP AND FILTER
    locked = pump(quiet_lock, quiet_wave)
    locked_rippled = pump(ripple_lock, ripple_wave, PUMP_COLUMNS)
    check_ripple("pump's rippled", locked_rippled["vdd"], RIPPLE_V)
    skew = math.degrees(cmath.phase(locked_rippled["vdd"] / rippled["vdd"]))
    if abs(skew) > PHASE_TOLERANCE_DEG:
        raise MeasureError(f"the pump's ripple is {skew:.2f} deg from the oscillator's, so the sidebands can't be added")
    vctrl_pump = locked_rippled["vctrl"] - locked["vctrl"]
    deviation_pump = kvco * vctrl_pump

    # SIDEBANDS
    # The phase deviation is the frequency's over j*F_REF, so the two sidebands of AM plus FM are
    # (am +- deviation / F_REF) / 2.
    deviation = change["carrier"] + deviation_pump
    sides = [abs(change["am"] + sign * deviation / F_REF) / 2 for sign in (1, -1)]
    pushing = change["carrier"] / rippled["vdd"]
    return [
        figure("supply_spur_dbc", sideband(max(sides))),
        figure("supply_spur_other_dbc", sideband(min(sides))),
        figure("supply_spur_osc_dbc", sideband(abs(change["carrier"]) / (2 * F_REF))),
        figure("supply_spur_am_dbc", sideband(abs(change["am"]) / 2)),
        figure("supply_spur_pump_dbc", sideband(abs(deviation_pump) / (2 * F_REF))),
        figure("supply_spur_adc_dbc", sideband(abs(change["adc"] + deviation_pump) / (2 * F_REF))),
        figure("supply_push_mhz_per_v", abs(pushing) / 1e6),
        figure("supply_push_phase_deg", math.degrees(cmath.phase(pushing))),
        figure("supply_vctrl_osc_uv", abs(change["vctrl"]) * 1e6),
        figure("supply_vctrl_pump_uv", abs(vctrl_pump) * 1e6),
        figure("supply_offset_shift_ps", (locked_rippled["offset_s"] - locked["offset_s"]) * 1e12),
        figure("supply_carrier_ghz", rippled["carrier_hz"] / 1e9, 6),
    ]


FILES = ["gain.tsv", "pump_lock.txt", "pump_vctrl.txt", "supply_lock.txt", "supply_vctrl.txt",
         "supply_quiet.txt", "supply_ripple.txt", "vdd"]


def main(argv):
    return command(argv, "supply", FILES, supply_figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
