import bisect
import math
import sys

from meas.table import MeasureError, command, figure, read_values

NAMES = ["fm_hz", "vctrl_amp_v", "vctrl_phase_deg", "edge", "static_vctrl_v", "static_freq_hz"]
SKIP = 1.5              # a period this many times the median means a lost edge


def runs(pairs):
    """([(fm_hz, amp_v, phase_deg, [edge, ...]), ...], reference edges or None) in file order.

    The header values of a run must precede its edges. A run with zero modulation frequency and
    amplitude is the reference, whose vctrl is held still."""
    found = []
    for name, value in pairs:
        if name == "fm_hz":
            found.append({"fm_hz": value, "edges": []})
        elif name in ("vctrl_amp_v", "vctrl_phase_deg", "edge"):
            if not found:
                raise MeasureError(f"{name} before any fm_hz")
            run = found[-1]
            if name == "edge":
                run["edges"].append(value)
            elif name in run or run["edges"]:
                raise MeasureError(f"{name} out of place in the run at {run['fm_hz']:g} Hz")
            else:
                run[name] = value
    result, reference = [], None
    for run in found:
        for name in ("vctrl_amp_v", "vctrl_phase_deg"):
            if name not in run:
                raise MeasureError(f"the run at {run['fm_hz']:g} Hz has no {name}")
        if run["fm_hz"] == 0 and run["vctrl_amp_v"] == 0:
            if reference is not None:
                raise MeasureError("two reference runs")
            reference = run["edges"]
        elif not run["fm_hz"] > 0 or not run["vctrl_amp_v"] > 0:
            raise MeasureError(f"the run at {run['fm_hz']:g} Hz has no modulation")
        else:
            result.append((run["fm_hz"], run["vctrl_amp_v"], run["vctrl_phase_deg"], run["edges"]))
    if not result:
        raise MeasureError("no modulated run")
    rates = [run[0] for run in result]
    if len(set(rates)) != len(rates):
        raise MeasureError("two runs at the same modulation frequency")
    return result, reference


def cycles(edges):
    """(mid time, frequency) of every carrier cycle between consecutive rising edges."""
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges, too few for a frequency")
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if min(periods) <= 0:
        raise MeasureError("the edge times do not increase")
    median = sorted(periods)[len(periods) // 2]
    if max(periods) > SKIP * median:
        raise MeasureError("a carrier cycle is missing from the edge times")
    return [((earlier + later) / 2, 1 / (later - earlier)) for earlier, later in zip(edges, edges[1:])]


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise MeasureError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            scale = rows[row][column] / rows[column][column]
            rows[row] = [value - scale * lead for value, lead in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def baseline(reference):
    """Frequency of the reference run at a time, linear between its cycles and held beyond them."""
    points = cycles(reference)
    times = [time for time, _ in points]

    def at(time):
        index = bisect.bisect(times, time)
        if index == 0:
            return points[0][1]
        if index == len(points):
            return points[-1][1]
        (early, low), (late, high) = points[index - 1], points[index]
        return low + (high - low) * (time - early) / (late - early)
    return at


def response(fm_hz, amp_v, phase_deg, edges, reference=None):
    """(gain in Hz/V, lag in degrees) of the frequency against vctrl = offset + amp*sin(2*pi*fm*t + phase).

    The frequency of a cycle is its mean over the cycle, so it is placed at the cycle's middle and
    its amplitude is divided by the sinc of the averaging. The reference frequency, when given, is
    subtracted first to remove the start-up. Only whole modulation periods are fitted, with an
    offset and a linear drift beside the sine and cosine terms."""
    points = cycles(edges)
    carrier = (len(edges) - 1) / (edges[-1] - edges[0])
    if reference is not None:
        settling = baseline(reference)
        points = [(time, freq - settling(time)) for time, freq in points]
    start = points[0][0]
    whole = math.floor((points[-1][0] - start) * fm_hz + 1e-9)
    if whole < 1:
        raise MeasureError(f"the run at {fm_hz:g} Hz holds less than one modulation period")
    points = [point for point in points if point[0] - start < whole / fm_hz]
    middle = start + whole / fm_hz / 2
    mean = sum(freq for _, freq in points) / len(points)
    omega = 2 * math.pi * fm_hz
    phase = math.radians(phase_deg)

    normal = [[0.0] * 4 for _ in range(4)]
    right = [0.0] * 4
    for time, freq in points:
        angle = omega * time + phase
        basis = (1.0, (time - middle) * fm_hz, math.sin(angle), math.cos(angle))
        for row in range(4):
            right[row] += basis[row] * (freq - mean)
            for column in range(4):
                normal[row][column] += basis[row] * basis[column]
    _, _, in_phase, quadrature = solve(normal, right)

    half_angle = omega / carrier / 2
    deviation = math.hypot(in_phase, quadrature) * half_angle / math.sin(half_angle)
    return deviation / amp_v, math.degrees(math.atan2(-quadrature, in_phase))


def static_gain(pairs):
    """Chord gain (Hz/V) through the static points, or None when the file has none."""
    volts = [value for name, value in pairs if name == "static_vctrl_v"]
    freqs = [value for name, value in pairs if name == "static_freq_hz"]
    if not volts and not freqs:
        return None
    if len(volts) != len(freqs) or len(volts) < 2:
        raise MeasureError("the static points need two or more vctrl and frequency pairs")
    if min(freqs) <= 0:
        raise MeasureError("a static point has no frequency")
    low, high = min(zip(volts, freqs)), max(zip(volts, freqs))
    if high[0] - low[0] <= 0:
        raise MeasureError("the static points share one vctrl")
    return (high[1] - low[1]) / (high[0] - low[0])


def label(fm_hz):
    return f"{fm_hz / 1e6:g}mhz".replace(".", "p")


def figures(pairs):
    lines = []
    modulated, reference = runs(pairs)
    for fm_hz, amp_v, phase_deg, edges in modulated:
        gain, lag = response(fm_hz, amp_v, phase_deg, edges, reference)
        lines.append(figure(f"gain_mhz_per_v_{label(fm_hz)}", gain / 1e6))
        lines.append(figure(f"lag_deg_{label(fm_hz)}", lag, 3))
    static = static_gain(pairs)
    if static is not None:
        lines.append(figure("gain_static_mhz_per_v", static / 1e6))
    return lines


def main(argv):
    return command(argv, "fm", ["fm.txt"], lambda path: figures(read_values(path, NAMES)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
