import bisect
import math
import sys

from meas.table import MeasureError, figure, read
from model import fit

TRANSISTOR_COLUMNS = ["time", "vd", "vctrl_v", "ivctrl", "fb_v"]
MODEL_COLUMNS = ["time", "f_hz", "vctrl_v", "ivctrl"]
CARRIER_CYCLES = 24     # carrier cycles per feedback cycle
LEVEL_S = 20e-9         # the held run's frequency is read over its last 20 ns


def columns(rows, names):
    found = [[row[name] for row in rows] for name in names]
    if not all(math.isfinite(value) for column in found for value in column):
        raise MeasureError(f"a value of {', '.join(names)} is not a finite number")
    return found


def increasing(times, path):
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase through the run")


# CARRIER EDGES

def transistor_edges(rows, path):
    """Rising zero crossings of the differential output."""
    times, vd = columns(rows, ["time", "vd"])
    increasing(times, path)
    edges = fit.crossings(times, vd, 0.0)
    if len(edges) < 10:
        raise MeasureError(f"{path}: the oscillator did not start")
    return edges


def model_edges(rows, path):
    """Times at which the model's phase passes a whole carrier cycle. The frequency is linear between time
    points, so the phase is quadratic there and each crossing is solved exactly."""
    times, freqs = columns(rows, ["time", "f_hz"])
    increasing(times, path)
    if min(freqs) <= 0:
        raise MeasureError(f"{path}: the model's frequency is not positive")
    edges, phase = [], 0.0
    for index in range(1, len(times)):
        span = times[index] - times[index - 1]
        start, slope = freqs[index - 1], (freqs[index] - freqs[index - 1]) / span
        after = phase + (start + freqs[index]) * span / 2
        for cycle in range(math.floor(phase) + 1, math.floor(after) + 1):
            need = cycle - phase
            if abs(slope) * span < 1e-9 * start:
                moment = need / start
            else:
                moment = (math.sqrt(start ** 2 + 2 * slope * need) - start) / slope
            edges.append(times[index - 1] + moment)
        phase = after
    if len(edges) < 10:
        raise MeasureError(f"{path}: {len(edges)} carrier cycles in the run")
    return edges


# DRIFT OF THE HELD RUN

def drift(edges, path):
    """The held run's frequency against its level over the last LEVEL_S, as a function of time."""
    mids = [(t0 + t1) / 2 for t0, t1 in zip(edges, edges[1:])]
    freqs = [1 / (t1 - t0) for t0, t1 in zip(edges, edges[1:])]
    last = [freq for mid, freq in zip(mids, freqs) if mid >= mids[-1] - LEVEL_S]
    if len(last) < 8:
        raise MeasureError(f"{path}: {len(last)} carrier periods in the held run's last {LEVEL_S * 1e9:g} ns")
    level = sum(last) / len(last)

    def at(moment):
        index = bisect.bisect_left(mids, moment)
        if index == 0:
            return freqs[0] - level
        if index == len(mids):
            return freqs[-1] - level
        share = (moment - mids[index - 1]) / (mids[index] - mids[index - 1])
        return freqs[index - 1] + share * (freqs[index] - freqs[index - 1]) - level

    return at, level


# STEPS

def motion(edges, rows, held_edges, path):
    """Local gain, pole, zero and settled capacitance of the vctrl steps after the first level, by the model
    fit's staircase procedure on the stepped run less the held run's drift."""
    times, volts, current = columns(rows, ["time", "vctrl_v", "ivctrl"])
    levels = fit.plateaus(times, volts)[1:]
    if len(levels) < 3:
        raise MeasureError(f"{path}: {len(levels)} vctrl levels after the start, at least 3 needed")
    shift, level = drift(held_edges, path)
    steps = fit.staircase_steps(edges, times, current, levels, path, shift)
    if not steps[0]["bounded"]:
        raise MeasureError(f"{path}: the steps have no settling time constant inside the search")
    judged = steps[1:]
    moves = [abs(step["vctrl"] - before["vctrl"]) for before, step in zip(steps, judged)]
    if min(moves) <= 0 or any(step["ratio"] is None for step in judged):
        raise MeasureError(f"{path}: a vctrl step without a frequency step")
    rises = [abs(step["rise"]) for step in judged]
    ratio = sum(step["ratio"] * rise for step, rise in zip(judged, rises)) / sum(rises)
    tau = steps[0]["tau"]
    return {"gain": sum(rises) / sum(moves), "pole": tau, "zero": tau * ratio,
            "cap": sum(step["cap"] * move for step, move in zip(judged, moves)) / sum(moves),
            "level": level}


def feedback_count(rows, edges, start, path):
    """Every feedback cycle after start must hold exactly 24 carrier cycles."""
    times, feedback = columns(rows, ["time", "fb_v"])
    half = (max(feedback) + min(feedback)) / 2
    rises = [moment for moment in fit.crossings(times, feedback, half) if moment >= start]
    if len(rises) < 3:
        raise MeasureError(f"{path}: {len(rises)} feedback edges after {start * 1e9:.1f} ns")
    for first, second in zip(rises, rises[1:]):
        count = bisect.bisect_right(edges, second) - bisect.bisect_right(edges, first)
        if count != CARRIER_CYCLES:
            raise MeasureError(f"{path}: {count} carrier cycles in the feedback cycle from {first * 1e9:.2f} ns")
    return len(rises)


def mismatch(model, transistor):
    return abs(model - transistor) / abs(transistor) * 100


def figures(steps_path, held_path, model_steps_path, model_held_path):
    steps_rows = read(steps_path, TRANSISTOR_COLUMNS)
    held_rows = read(held_path, TRANSISTOR_COLUMNS)
    model_rows = read(model_steps_path, MODEL_COLUMNS)
    model_held_rows = read(model_held_path, MODEL_COLUMNS)

    edges = transistor_edges(steps_rows, steps_path)
    held_edges = transistor_edges(held_rows, held_path)
    transistor = motion(edges, steps_rows, held_edges, steps_path)
    times, volts = columns(steps_rows, ["time", "vctrl_v"])
    cycles = feedback_count(steps_rows, edges, fit.plateaus(times, volts)[1][0], steps_path)
    model = motion(model_edges(model_rows, model_steps_path), model_rows,
                   model_edges(model_held_rows, model_held_path), model_steps_path)

    lines = [figure("motion_gain_mhz_per_v", transistor["gain"] / 1e6),
             figure("motion_model_gain_mhz_per_v", model["gain"] / 1e6),
             figure("motion_pole_ns", transistor["pole"] * 1e9),
             figure("motion_model_pole_ns", model["pole"] * 1e9),
             figure("motion_zero_ns", transistor["zero"] * 1e9),
             figure("motion_model_zero_ns", model["zero"] * 1e9),
             figure("motion_lag_2mhz_deg", fit.lag_deg(transistor["pole"], transistor["zero"])),
             figure("motion_model_lag_2mhz_deg", fit.lag_deg(model["pole"], model["zero"])),
             figure("motion_cap_pf", transistor["cap"] * 1e12),
             figure("motion_model_cap_pf", model["cap"] * 1e12),
             figure("motion_f_mhz", transistor["level"] / 1e6, 7),
             figure("motion_model_f_mhz", model["level"] / 1e6, 7),
             figure("motion_feedback_cycles", cycles)]
    worst = 0.0
    for name in ("gain", "pole", "zero", "cap"):
        value = mismatch(model[name], transistor[name])
        worst = max(worst, value)
        lines.append(figure(f"motion_{name}_mismatch_pct", value))
    lines.append(figure("motion_mismatch_pct", worst))
    return lines


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m meas.motion motion_steps.txt motion_held.txt motion_model_steps.txt "
              "motion_model_held.txt", file=sys.stderr)
        return 2
    try:
        lines = figures(*argv[1:])
    except MeasureError as error:
        print(f"motion: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
