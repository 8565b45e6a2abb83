import sys

from meas import tune
from meas.table import MeasureError, command, figure, read

TARGET = 2.4e9
EXTREMES = (-40, 125)
SWEEP = (0.2, 1.6)
GRID = 1e-6
FULL_READ = 40e-9       # a search read that starts earlier is a trial decided early
EARLY_MARGIN = 30e6     # least distance from the target of a trial decided early
SEARCH_COLUMNS = ["chosen_c", "code", "vctrl_v", "read_s", "freq_hz"]
SWEEP_COLUMNS = ["chosen_c", "run_c", "code", "vctrl_v", "freq_hz"]


def search_code(freqs):
    """The code the sequencer keeps, from frequencies at vdd/2 by code."""
    code, other = search_pair(freqs)
    return other if abs(freqs[other] - TARGET) < abs(freqs[code] - TARGET) else code


def search_pair(freqs):
    """The searched code and the code it is compared with.

    Trial bits from the top, each kept when the frequency is at or above the target, then the code against
    code + 1 (30 for code 31), the second taken only when it is strictly nearer."""
    def at(code):
        if code not in freqs:
            raise MeasureError(f"the search has no frequency for code {code}")
        return freqs[code]

    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        if at(trial) >= TARGET:
            code = trial
    other = 30 if code == 31 else code + 1
    at(code)
    at(other)
    return code, other


def search_freqs(rows, chosen):
    """{code: (freq, full)} of one search. A trial read early must lie clear of the target, and a code
    read early may be read once more in full, which then replaces the early read."""
    freqs = {}
    for row in rows:
        code = int(round(row["code"]))
        where = f"code {code} at {chosen} C"
        if not row["freq_hz"] > 0:
            raise MeasureError(f"{where}: no frequency measured")
        full = row["read_s"] >= FULL_READ
        if not full and abs(row["freq_hz"] - TARGET) <= EARLY_MARGIN:
            raise MeasureError(f"{where} was decided on an early read within {EARLY_MARGIN / 1e6:g} MHz "
                               f"of the target")
        if code in freqs and (freqs[code][1] or not full):
            raise MeasureError(f"{where} is given twice")
        freqs[code] = (row["freq_hz"], full)
    return freqs


def crossing(points):
    """vctrl of the target frequency on a sweep [(vctrl, freq)], by linear interpolation. The sweep must
    span the whole range and cross the target exactly once, rising."""
    points = sorted(points)
    if len(points) < 2 or abs(points[0][0] - SWEEP[0]) > GRID or abs(points[-1][0] - SWEEP[1]) > GRID:
        raise MeasureError(f"the sweep does not span {SWEEP[0]:g} to {SWEEP[1]:g} V")
    for volts, freq in points:
        if not freq > 0:
            raise MeasureError(f"no frequency measured at vctrl {volts:g} V")
    found = []
    for (v_low, f_low), (v_high, f_high) in zip(points, points[1:]):
        if (f_low - TARGET) * (f_high - TARGET) < 0 or f_low == TARGET:
            found.append((v_low + (v_high - v_low) * (TARGET - f_low) / (f_high - f_low), f_high > f_low))
    if points[-1][1] == TARGET:
        found.append((points[-1][0], True))
    if not found:
        lowest, highest = min(freq for _, freq in points), max(freq for _, freq in points)
        raise MeasureError(f"no crossing of {TARGET / 1e9:g} GHz: the sweep runs from {lowest / 1e9:.4f} "
                           f"to {highest / 1e9:.4f} GHz")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} crossings of {TARGET / 1e9:g} GHz")
    volts, rising = found[0]
    if not rising:
        raise MeasureError(f"the frequency falls with vctrl at its crossing, {volts:.3f} V")
    return volts


def by_extreme(rows, table):
    groups = {}
    for row in rows:
        chosen = row["chosen_c"]
        if chosen not in EXTREMES:
            raise MeasureError(f"{chosen:g} C is not a temperature extreme")
        groups.setdefault(int(chosen), []).append(row)
    for chosen in EXTREMES:
        if chosen not in groups:
            raise MeasureError(f"no {table} rows for the code chosen at {chosen} C")
    return groups


def figures(search_rows, sweep_rows):
    searches = by_extreme(search_rows, "search")
    sweeps = by_extreme(sweep_rows, "sweep")
    lines, crossings = [], []
    for chosen in EXTREMES:
        other = EXTREMES[1] if chosen == EXTREMES[0] else EXTREMES[0]
        freqs = search_freqs(searches[chosen], chosen)
        read = {code: freq for code, (freq, _) in freqs.items()}
        code = search_code(read)
        for compared in search_pair(read):
            if not freqs[compared][1]:
                raise MeasureError(f"code {compared} at {chosen} C was compared on an early read")
        runs = {(row["run_c"], row["code"]) for row in sweeps[chosen]}
        if runs != {(other, code)}:
            swept = ", ".join(f"code {code_swept:g} at {run:g} C" for run, code_swept in sorted(runs))
            raise MeasureError(f"the code chosen at {chosen} C is {code}, to be swept at {other} C; "
                               f"the sweep holds {swept}")
        volts = crossing([(row["vctrl_v"], row["freq_hz"]) for row in sweeps[chosen]])
        crossings.append(volts)
        tag = "cold" if chosen == EXTREMES[0] else "hot"
        run_tag = "hot" if tag == "cold" else "cold"
        lines += [
            figure(f"code_{tag}", code),
            figure(f"freq_{tag}_ghz", freqs[code][0] / 1e9, 5),
            figure(f"vctrl_{run_tag}_v", volts, 4),
        ]
    return [figure("vctrl_min_v", min(crossings), 4), figure("vctrl_max_v", max(crossings), 4)] + lines


def measure(search_path, sweep_path, taps_path):
    return (figures(read(search_path, SEARCH_COLUMNS), read(sweep_path, SWEEP_COLUMNS))
            + tune.tap_figures(read(taps_path, tune.TAP_COLUMNS)))


def main(argv):
    return command(argv, "temp", ["search.tsv", "sweep.tsv", "sweep_taps.tsv"], measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
