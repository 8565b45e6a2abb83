"""Tuning figures of the oscillator from the table that benches/vco_tune.sp writes."""

import sys

from meas.table import MeasureError, command, figure, read

RANGE = (0.3, 1.5)      # tuning range of one code
LOCKED = (0.4, 1.4)     # locked vctrl window, where the local gain is held
CHORD = (0.6, 1.2)      # chord of the gain trim
SLOPE = (0.2, 1.6)      # where the slope must stay positive
GRID = 1e-6


def by_code(rows):
    """{code: [(vctrl, freq, amp, cvctrl), ...]} sorted by vctrl. A failed point (zero or negative frequency) fails."""
    codes = {}
    for row in rows:
        if not row["freq_hz"] > 0:
            raise MeasureError(f"code {row['code']:g} at vctrl {row['vctrl_v']:g} V: no frequency measured")
        codes.setdefault(int(round(row["code"])), []).append(
            (row["vctrl_v"], row["freq_hz"], row.get("amp_v", 0.0), row.get("cvctrl_f", 0.0)))
    for points in codes.values():
        points.sort()
    return codes


def at(points, vctrl):
    """Frequency at a grid voltage; the sweep must hold that point."""
    for volts, freq, *_ in points:
        if abs(volts - vctrl) < GRID:
            return freq
    raise MeasureError(f"the sweep has no point at {vctrl:g} V")


def inside(points, low, high):
    found = [point for point in points if low - GRID <= point[0] <= high + GRID]
    if len(found) < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g} V")
    return found


def span(points):
    """Lowest and highest frequency of one code over the tuning range."""
    freqs = [freq for _, freq, *_ in inside(points, *RANGE)]
    return min(freqs), max(freqs)


def overlap_pct(first, second):
    """Overlap of two ranges as a share of the narrower one (negative where they leave a gap)."""
    shared = min(first[1], second[1]) - max(first[0], second[0])
    narrower = min(first[1] - first[0], second[1] - second[0])
    if narrower <= 0:
        raise MeasureError("a code does not tune")
    return 100 * shared / narrower


def local_gains(points):
    """Central-difference gains (Hz/V) at the inner grid points of the locked window."""
    window = inside(points, *LOCKED)
    gains = []
    for before, after in zip(window, window[2:]):
        gains.append((after[1] - before[1]) / (after[0] - before[0]))
    if not gains:
        raise MeasureError("the locked window needs three points")
    return gains


def figures(rows):
    codes = by_code(rows)
    if len(codes) < 2:
        raise MeasureError("the sweep holds fewer than two codes")
    spans = {code: span(points) for code, points in codes.items()}
    ordered = sorted(spans.values())
    overlaps = [overlap_pct(lower, upper) for lower, upper in zip(ordered, ordered[1:])]
    ratios, slopes, chords = [], [], []
    for points in codes.values():
        chord = (at(points, CHORD[1]) - at(points, CHORD[0])) / (CHORD[1] - CHORD[0])
        chords.append(chord)
        ratios += [gain / chord for gain in local_gains(points)]
        sweep = inside(points, *SLOPE)
        slopes += [(after[1] - before[1]) / (after[0] - before[0]) for before, after in zip(sweep, sweep[1:])]
    amps = [amp for points in codes.values() for _, _, amp, _ in inside(points, *SLOPE)]
    caps = [cap for points in codes.values() for *_, cap in points]
    return [
        figure("f_low_ghz", min(low for low, _ in ordered) / 1e9, 5),
        figure("f_high_ghz", max(high for _, high in ordered) / 1e9, 5),
        figure("overlap_min_pct", min(overlaps)),
        figure("chord_min_mhz_per_v", min(chords) / 1e6),
        figure("chord_max_mhz_per_v", max(chords) / 1e6),
        figure("gain_ratio_min", min(ratios)),
        figure("gain_ratio_max", max(ratios)),
        figure("slope_min_mhz_per_v", min(slopes) / 1e6),
        figure("amp_min_v", min(amps)),
        figure("cvctrl_max_pf", max(caps) * 1e12),
        figure("codes", len(codes)),
    ]


def main(argv):
    return command(argv, "tune", ["tune.tsv"], lambda path: figures(read(path, ["code", "vctrl_v", "freq_hz", "amp_v", "cvctrl_f"])))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
