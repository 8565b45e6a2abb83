import math
import sys

from meas.table import MeasureError, figure

F0 = 2.4e9
STEPS = 200             # time steps a cycle, as jitter needs
SETTLE = 60e-9          # start-up, amplitude and bias settling before the first kick
SPACING = 10            # cycles from one kick to the next
PHASES = 32             # unit kicks, one at each 1/32 of a cycle
DOUBLES = (0, 4, 16, 20)  # phase slots kicked again with twice the charge
CHARGE = 20e-15         # about 0.6 % of the node's charge swing
EDGE, FLAT = 2e-12, 4e-12
COIL_H = 2e-9           # the coil, outp to outn
BEFORE = 8              # crossings fitted before a kick
SKIP = 3                # cycles after a kick left out while the amplitude recovers
AFTER = 10              # crossings fitted after that
POINTS = 16             # bias points over one cycle for .noise
LINEAR_FLOOR = 0.3      # doubles compared only where |gamma| is this share of its peak
GUARD = 12e-12          # a crossing this near a kick is left out, its interpolation reaches the pulse
WEIGHT_UNIT = 1e-12     # the noise deck weighs the held nodes' currents by the sensitivity in rad/pC


# KICK SCHEDULE

def schedule(freq=F0):
    """(time of the charge's centre, charge, kind) of every kick, at phases spaced evenly for freq."""
    period = 1 / freq
    kicks = [(slot, CHARGE, "unit") for slot in range(PHASES)] + [(slot, 2 * CHARGE, "double") for slot in DOUBLES]
    return [(SETTLE + (index * SPACING + slot / PHASES) * period, charge, kind)
            for index, (slot, charge, kind) in enumerate(kicks)]


def write_deck(deck_path, kicks, stop, freq):
    points = ["0 0"]
    for centre, charge, _ in kicks:
        level = charge / (FLAT + EDGE)
        start = centre - FLAT / 2 - EDGE
        points += [f"{start:.9e} 0", f"{start + EDGE:.9e} {level:.6e}", f"{start + EDGE + FLAT:.9e} {level:.6e}",
                   f"{start + 2 * EDGE + FLAT:.9e} 0"]
    points.append(f"{stop:.9e} 0")
    lines = [f".csparam tstep={1 / freq / STEPS:.6e}", f".csparam tstop={stop:.9e}", "ikicks 0 outp pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    try:
        with open(deck_path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"cannot write {deck_path}: {error.strerror}") from None


def write_locked(deck_path, table_path, freq=F0):
    """Kicks spaced for the locked frequency.

    The kicked oscillator runs up to about 0.1 % off it (2.4016 GHz at tt). The kicks' phases are read from
    the waveform, so that error only spreads them a little unevenly, and a gap over 90 degrees fails the
    measurement."""
    kicks = schedule(freq)
    stop = kicks[-1][0] + (SPACING + 2) / freq
    write_deck(deck_path, kicks, stop, freq)
    try:
        with open(table_path, "w") as stream:
            stream.write("time_s\tcharge_c\tkind\n")
            stream.writelines(f"{centre:.9e}\t{charge:.6e}\t{kind}\n" for centre, charge, kind in kicks)
    except OSError as error:
        raise MeasureError(f"cannot write {table_path}: {error.strerror}") from None
    return [figure("isf_kicks", len(kicks)), figure("isf_stop_ns", stop * 1e9)]


def read_schedule(path):
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != ["time_s", "charge_c", "kind"]:
        raise MeasureError(f"{path}: no header 'time_s charge_c kind'")
    kicks = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            if len(words) != 3 or words[2] not in ("unit", "double"):
                raise ValueError
            centre, charge = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a kick: {' '.join(words)}") from None
        if not charge > 0:
            raise MeasureError(f"{path} line {number}: charge must be above zero")
        kicks.append((centre, charge, words[2]))
    if any(after[0] <= before[0] for before, after in zip(kicks, kicks[1:])):
        raise MeasureError(f"{path}: kick times must rise")
    if len([kick for kick in kicks if kick[2] == "unit"]) < 8:
        raise MeasureError(f"{path}: needs eight or more unit kicks")
    return kicks


# WAVEFORM

def read_wave(path, names=("v(outp)", "v(outn)")):
    """Time and the named columns of an ngspice wrdata file written with one time scale and vector names."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            if not header or header[0] != "time" or any(name not in header for name in names):
                raise MeasureError(f"{path}: no header with time and {', '.join(names)}")
            columns = [header.index(name) for name in names]
            time, values = [], [[] for _ in names]
            for number, line in enumerate(stream, start=2):
                words = line.split()
                if not words:
                    continue
                try:
                    if len(words) != len(header):
                        raise ValueError
                    row = [float(words[0])] + [float(words[column]) for column in columns]
                except ValueError:
                    raise MeasureError(f"{path} line {number}: not a row of {len(header)} numbers") from None
                if time and row[0] < time[-1]:
                    raise MeasureError(f"{path} line {number}: time goes back")
                if time and row[0] == time[-1]:
                    continue
                time.append(row[0])
                for series, value in zip(values, row[1:]):
                    series.append(value)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(time) < 4 * STEPS:
        raise MeasureError(f"{path}: {len(time)} points, too short for a few cycles")
    return time, values


def crossings(time, values):
    """(time, rising) of every zero crossing, from the cubic through the four points around it."""
    found = []
    for index in range(1, len(values) - 2):
        low, high = values[index], values[index + 1]
        if (low < 0 <= high) or (low >= 0 > high):
            xs = time[index - 1:index + 3]
            ys = values[index - 1:index + 3]
            at = time[index] + (time[index + 1] - time[index]) * low / (low - high)
            for _ in range(20):
                value, slope = lagrange(xs, ys, at)
                if slope == 0:
                    break
                step = value / slope
                at -= step
                if abs(step) < 1e-18:
                    break
            if not time[index] <= at <= time[index + 1]:
                at = time[index] + (time[index + 1] - time[index]) * low / (low - high)
            found.append((at, high > low))
    return found


def lagrange(xs, ys, at):
    """Value and slope at 'at' of the polynomial through the points."""
    value = slope = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        basis, derivative = 1.0, 0.0
        for j, xj in enumerate(xs):
            if j == i:
                continue
            factor = (at - xj) / (xi - xj)
            derivative = derivative * factor + basis / (xi - xj)
            basis *= factor
        value += yi * basis
        slope += yi * derivative
    return value, slope


# PHASE SHIFT OF ONE KICK

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("crossing fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for item in range(column, size + 1):
                rows[row][item] -= factor * rows[column][item]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][item] * result[item] for item in range(row + 1, size))) / rows[row][row]
    return result


def kick_shift(found, centre):
    """(phase of the kick in radians from the last rising crossing, phase shift in radians, period).

    The crossings before the kick and those after the recovery share one period, one drift of the period and
    one offset of the falling edges, and the fit's step at the kick is the time shift. A kick that advances the
    waveform gives a positive shift.
    """
    first_after = next((index for index, (at, _) in enumerate(found) if at > centre - GUARD), None)
    if first_after is None or first_after < BEFORE:
        raise MeasureError(f"kick at {centre * 1e9:.4f} ns: fewer than {BEFORE} crossings before it")
    start = first_after + 2 * SKIP + 1
    if start + AFTER > len(found):
        raise MeasureError(f"kick at {centre * 1e9:.4f} ns: fewer than {AFTER} crossings after its recovery")
    chosen = [(index, 0.0) for index in range(first_after - BEFORE, first_after)]
    chosen += [(index, 1.0) for index in range(start, start + AFTER)]
    base = found[first_after][0]
    size = 5
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for index, after in chosen:
        at, rising = found[index]
        count = index - first_after
        row = [1.0, count, 0.0 if rising else 1.0, after, (count / AFTER) ** 2]
        for i in range(size):
            right[i] += row[i] * (at - base)
            for j in range(size):
                normal[i][j] += row[i] * row[j]
    _, half, _, step, _ = solve(normal, right)
    period = 2 * half
    rise = max((at for at, rising in found[:first_after] if rising), default=None)
    if rise is None or period <= 0:
        raise MeasureError(f"kick at {centre * 1e9:.4f} ns: no rising crossing before it")
    phase = 2 * math.pi * (((centre - rise) / period) % 1.0)
    return phase, -2 * math.pi * step / period, period


# SUMMARY OF THE ISF

def periodic_mean(points, power=1):
    """Mean over one cycle of gamma**power, trapezoids between samples sorted by phase, wrapping at 2 pi."""
    points = sorted(points)
    if len(points) < 3:
        raise MeasureError("the ISF needs three or more phases")
    total = 0.0
    for (x0, g0), (x1, g1) in zip(points, points[1:] + [(points[0][0] + 2 * math.pi, points[0][1])]):
        if x1 - x0 > math.pi / 2:
            raise MeasureError(f"the ISF has a gap of {math.degrees(x1 - x0):.0f} degrees near {math.degrees(x0):.0f}")
        total += (x1 - x0) * (g0 ** power + g1 ** power) / 2
    return total / (2 * math.pi)


def interpolate(points, phase):
    """Periodic linear interpolation of (phase, value) points."""
    points = sorted(points)
    wrapped = [(points[-1][0] - 2 * math.pi, points[-1][1])] + points + [(points[0][0] + 2 * math.pi, points[0][1])]
    phase %= 2 * math.pi
    for (x0, g0), (x1, g1) in zip(wrapped, wrapped[1:]):
        if x0 <= phase <= x1:
            return g0 + (g1 - g0) * (phase - x0) / (x1 - x0)
    raise MeasureError(f"phase {phase:g} lies outside the ISF")


def summary(points):
    """DC value (c0/2 in the ISF's Fourier series), c0 and rms."""
    dc = periodic_mean(points)
    return {"dc": dc, "c0": 2 * dc, "rms": math.sqrt(periodic_mean(points, 2))}


def linearity(units, doubles):
    """Largest |gamma of a double kick / gamma of the unit kicks at the same phase - 1| where gamma is large."""
    peak = max(abs(gamma) for _, gamma in units)
    errors = [abs(gamma / interpolate(units, phase) - 1) for phase, gamma in doubles
              if abs(interpolate(units, phase)) >= LINEAR_FLOOR * peak]
    if not errors:
        raise MeasureError("no double kick lies where the ISF is large enough to compare")
    return max(errors)


def amplitude(time, values, start, stop):
    window = [value for at, value in zip(time, values) if start <= at <= stop]
    if len(window) < STEPS // 2:
        raise MeasureError("no whole cycle before the first kick")
    return (max(window) - min(window)) / 2


def sample(time, values, at):
    for index in range(len(time) - 1):
        if time[index] <= at <= time[index + 1]:
            share = (at - time[index]) / (time[index + 1] - time[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise MeasureError(f"{at:g} s lies outside the waveform")


def measure(wave_path, kicks_path, table_path, points_path):
    kicks = read_schedule(kicks_path)
    time, (outp, outn) = read_wave(wave_path)
    found = crossings(time, [p - n for p, n in zip(outp, outn)])
    results = {"unit": [], "double": []}
    periods = []
    for centre, charge, kind in kicks:
        phase, shift, period = kick_shift(found, centre)
        results[kind].append((phase, shift, charge))
        periods.append(period)
    period = sum(periods) / len(periods)
    freq = 1 / period

    # CHARGE SWING OF OUTP
    first = kicks[0][0]
    rises = [at for at, rising in found if rising and at < first]
    if len(rises) < 3:
        raise MeasureError("fewer than two whole cycles before the first kick")
    cycle = (rises[-3], rises[-2])
    swing = amplitude(time, outp, *cycle)
    c_node = 1 / ((2 * math.pi * freq) ** 2 * COIL_H / 2)
    q_max = c_node * swing

    units = [(phase, shift * q_max / charge) for phase, shift, charge in results["unit"]]
    doubles = [(phase, shift * q_max / charge) for phase, shift, charge in results["double"]]
    isf = summary(units)
    worst = linearity(units, doubles) if doubles else None

    # BIAS POINTS FOR .NOISE
    # Each point carries the sensitivity of outp and of outn, which by symmetry is outp's half a cycle on.
    rows = []
    for index in range(POINTS):
        at = cycle[0] + index * (cycle[1] - cycle[0]) / POINTS
        phase = 2 * math.pi * index / POINTS
        weights = [interpolate(units, phase + shift) / q_max * WEIGHT_UNIT for shift in (0, math.pi)]
        rows.append((phase, sample(time, outp, at), sample(time, outn, at), *weights))

    try:
        with open(table_path, "w") as stream:
            stream.write("kind\tphase_rad\tshift_rad\tcharge_c\tgamma\n")
            for kind in ("unit", "double"):
                for (phase, shift, charge), (_, gamma) in zip(results[kind], units if kind == "unit" else doubles):
                    stream.write(f"{kind}\t{phase:.6f}\t{shift:.6e}\t{charge:.6e}\t{gamma:.6f}\n")
        with open(points_path, "w") as stream:
            stream.write(f".csparam points={POINTS}\n")
            for index, (phase, vp, vn, weight_p, weight_n) in enumerate(rows):
                stream.write(f".csparam phase_{index}={phase:.6f} vp_{index}={vp:.6f} vn_{index}={vn:.6f} "
                             f"gp_{index}={weight_p:.6e} gn_{index}={weight_n:.6e}\n")
    except OSError as error:
        raise MeasureError(f"cannot write the ISF results: {error.strerror}") from None

    lines = [
        figure("isf_freq_ghz", freq / 1e9, 6),
        figure("isf_amp_v", swing),
        figure("isf_c_node_pf", c_node * 1e12),
        figure("isf_q_max_pc", q_max * 1e12),
        figure("isf_rms", isf["rms"]),
        figure("isf_dc", isf["dc"]),
        figure("isf_c0", isf["c0"]),
        figure("isf_peak", max(abs(gamma) for _, gamma in units)),
        figure("isf_unit_kicks", len(units)),
    ]
    if worst is not None:
        lines.append(figure("isf_linearity_pct", 100 * worst))
    return lines


def main(argv):
    usage = ("usage: python3 -m meas.isf locked kicks.spice kicks.tsv\n"
             "       python3 -m meas.isf measure isf_wave.txt kicks.tsv isf.tsv noise_points.spice")
    jobs = {"locked": (write_locked, 2), "measure": (measure, 4)}
    if len(argv) < 2 or argv[1] not in jobs or len(argv) != jobs[argv[1]][1] + 2:
        print(usage, file=sys.stderr)
        return 2
    try:
        lines = jobs[argv[1]][0](*argv[2:])
    except MeasureError as error:
        print(f"isf: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
