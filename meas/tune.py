import sys

from meas.table import MeasureError, command, figure, read, read_values

RANGE = (0.3, 1.5)      # tuning range of one code
LOCKED = (0.4, 1.4)     # locked vctrl window, where the local gain is held
CHORD = (0.6, 1.2)      # chord of the gain trim
SLOPE = (0.2, 1.6)      # where the slope must stay positive
CAP_POINTS = (0.4, 0.9, 1.4)
GRID = 1e-6
FULL = tuple(round(0.2 + 0.1 * step, 1) for step in range(15))  # points of a full sweep
ENDS = (0.2, 0.3, 1.5, 1.6)  # points of every sweep
TUNE_COLUMNS = ["code", "vctrl_v", "freq_hz", "amp_v", "cvctrl_f", "full_sweep"]
TAP_COLUMNS = ["code", "vctrl_v", "vtap_v", "tap_b_v", "tap_a_v", "tap_d_v"]
TEMP_COLUMNS = ["temp_c", "code", "vctrl_v", "freq_hz"]
BANK_COLUMNS = ["code", "vctrl_v"] + [f"bit{bit}_sw_{side}" for bit in range(5) for side in "pn"]
TANK_NAMES = ["push_step_v", "push_hold_fast_hz", "push_step_fast_hz", "push_hold_slow_hz", "push_step_slow_hz",
              "push_static_hz",
              "tank_code", "tank_vctrl_v", "tank_g_s", "tank_b_s", "bused_g_s", "bused_b_s", "coil_g_s", "coil_b_s"]


def sweeps(rows):
    """{code: (full, [(vctrl, freq, amp, cvctrl), ...])} sorted by vctrl, with a code's full sweep in place of its
    ends where it has both. A failed point (zero or negative frequency) fails, as does a point given twice."""
    found = {}
    for row in rows:
        if not row["freq_hz"] > 0:
            raise MeasureError(f"code {row['code']:g} at vctrl {row['vctrl_v']:g} V: no frequency measured")
        key = (int(round(row["code"])), bool(row.get("full_sweep", 1)))
        found.setdefault(key, []).append((row["vctrl_v"], row["freq_hz"], row.get("amp_v", 0.0), row.get("cvctrl_f", 0.0)))
    codes = {}
    for (code, full), points in sorted(found.items()):
        points.sort()
        for before, after in zip(points, points[1:]):
            if after[0] - before[0] < GRID:
                raise MeasureError(f"code {code} has two points at {after[0]:g} V in one sweep")
        codes[code] = (full, points)
    return codes


def by_code(rows):
    """{code: [(vctrl, freq, amp, cvctrl), ...]} sorted by vctrl, the full sweep where a code has two."""
    return {code: points for code, (_, points) in sweeps(rows).items()}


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
    """Range and overlap from every code, shape and capacitance from the codes with a full sweep."""
    codes = sweeps(rows)
    if len(codes) < 2:
        raise MeasureError("the sweep holds fewer than two codes")
    full = {code: points for code, (whole, points) in codes.items() if whole}
    if not full:
        raise MeasureError("no code has a full sweep")
    for code, (whole, points) in codes.items():
        for volts in FULL if whole else ENDS:
            if not any(abs(point[0] - volts) < GRID for point in points):
                raise MeasureError(f"code {code} has no point at {volts:g} V")
    spans = {code: span(points) for code, (_, points) in codes.items()}
    ordered = sorted(spans.values())
    overlaps = [overlap_pct(lower, upper) for lower, upper in zip(ordered, ordered[1:])]
    ratios, slopes, chords = [], [], []
    for points in full.values():
        chord = (at(points, CHORD[1]) - at(points, CHORD[0])) / (CHORD[1] - CHORD[0])
        chords.append(chord)
        ratios += [gain / chord for gain in local_gains(points)]
    for _, points in codes.values():
        sweep = inside(points, *SLOPE)
        slopes += [(after[1] - before[1]) / (after[0] - before[0]) for before, after in zip(sweep, sweep[1:])]
    amps = [amp for _, points in codes.values() for _, _, amp, _ in inside(points, *SLOPE)]
    caps = [cap for points in full.values() for *_, cap in points]
    caps_at = [figure(f"cvctrl_pf_{label(volts)}", max(cap_at(points, volts) for points in full.values()) * 1e12)
               for volts in CAP_POINTS]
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
        *caps_at,
        figure("codes", len(codes)),
        figure("codes_full", len(full)),
    ]


def cap_at(points, vctrl):
    for volts, _, _, cap in points:
        if abs(volts - vctrl) < GRID:
            return cap
    raise MeasureError(f"the sweep has no point at {vctrl:g} V")


def label(volts):
    return f"{volts:g}v".replace(".", "p")


def oxide_figures(rows, tune_rows=None):
    """Largest voltage across any gate oxide and where it occurs.

    Every column but code and vctrl_v is one oxide. The bench writes -1 where a measure failed, which
    fails here, as does a point of the tuning table with no oxide row."""
    worst = None
    for row in rows:
        for name, volts in row.items():
            if name in ("code", "vctrl_v"):
                continue
            if not volts >= 0:
                raise MeasureError(f"oxide {name} at code {row['code']:g}, vctrl {row['vctrl_v']:g} V was not measured")
            if worst is None or volts > worst[0]:
                worst = (volts, name, row["code"], row["vctrl_v"])
    if worst is None:
        raise MeasureError("the oxide table has no oxide column")
    if tune_rows is not None:
        measured = {(round(row["code"]), round(row["vctrl_v"], 3)) for row in rows}
        for row in tune_rows:
            if (round(row["code"]), round(row["vctrl_v"], 3)) not in measured:
                raise MeasureError(f"no oxide row for code {row['code']:g} at vctrl {row['vctrl_v']:g} V")
    volts, name, code, vctrl = worst
    return [
        figure("oxide_max_v", volts),
        figure("oxide_max_code", code),
        figure("oxide_max_vctrl_v", vctrl, 3),
        f"oxide_max_at: {name}",
    ]


def tap_figures(rows):
    """Largest departure of each tap from its operating point over the read windows of the full sweeps. Each
    sweep starts with its operating point, given at vctrl -1."""
    names = TAP_COLUMNS[2:]
    start, departures = None, {name: 0.0 for name in names}
    for row in rows:
        if row["vctrl_v"] < 0:
            start = row
            continue
        if start is None or int(round(start["code"])) != int(round(row["code"])):
            raise MeasureError(f"code {row['code']:g}: a tap reading before its operating point")
        for name in names:
            departures[name] = max(departures[name], abs(row[name] - start[name]))
    if start is None:
        raise MeasureError("no tap readings")
    found = [figure(f"{name[:-2]}_departure_mv", departures[name] * 1e3) for name in names]
    return found + [figure("tap_departure_max_mv", max(departures.values()) * 1e3)]


def bank_figures(rows, tune_rows=None):
    """Largest departure of a bank switch node from its operating point over the read windows. Each sweep starts
    with its operating point, given at vctrl -1; the bench writes -1 where a window's measure failed."""
    names = BANK_COLUMNS[2:]
    start, worst, read_points = None, None, set()
    for row in rows:
        if row["vctrl_v"] < 0:
            start = row
            continue
        code = int(round(row["code"]))
        if start is None or int(round(start["code"])) != code:
            raise MeasureError(f"code {row['code']:g}: a bank reading before its operating point")
        for name in names:
            if row[name] == -1:
                raise MeasureError(f"bank node {name} at code {code}, vctrl {row['vctrl_v']:g} V was not measured")
            departure = abs(row[name] - start[name])
            if worst is None or departure > worst[0]:
                worst = (departure, name, code, row["vctrl_v"])
        read_points.add((code, round(row["vctrl_v"], 3)))
    if worst is None:
        raise MeasureError("no bank readings")
    if tune_rows is not None:
        for row in tune_rows:
            if (int(round(row["code"])), round(row["vctrl_v"], 3)) not in read_points:
                raise MeasureError(f"no bank reading for code {row['code']:g} at vctrl {row['vctrl_v']:g} V")
    departure, name, code, vctrl = worst
    return [
        figure("bank_departure_max_mv", departure * 1e3),
        figure("bank_departure_code", code),
        figure("bank_departure_vctrl_v", vctrl, 3),
        f"bank_departure_at: {name}",
    ]


def temperature_figures(rows):
    """Local gain over the chord of the locked code at the corner's temperature and at -40 and 125 C."""
    curves = {}
    for row in rows:
        if not row["freq_hz"] > 0:
            raise MeasureError(f"{row['temp_c']:g} C at vctrl {row['vctrl_v']:g} V: no frequency measured")
        curves.setdefault((round(row["temp_c"]), int(round(row["code"]))), []).append(
            (row["vctrl_v"], row["freq_hz"]))
    if len({code for _, code in curves}) != 1:
        raise MeasureError("the temperature sweeps hold more than one code")
    temps = sorted(temp for temp, _ in curves)
    if -40 not in temps or 125 not in temps:
        raise MeasureError("the locked code needs sweeps at -40 and 125 C")
    found, everywhere = [], []
    for (temp, code), points in sorted(curves.items()):
        points.sort()
        chord = (at(points, CHORD[1]) - at(points, CHORD[0])) / (CHORD[1] - CHORD[0])
        ratios = [gain / chord for gain in local_gains(points)]
        everywhere += ratios
        tag = {-40: "cold", 125: "hot"}.get(temp, "room")
        found += [figure(f"locked_gain_ratio_min_{tag}", min(ratios)), figure(f"locked_gain_ratio_max_{tag}", max(ratios)),
                  figure(f"locked_chord_mhz_per_v_{tag}", chord / 1e6)]
    return [figure("locked_code", code), *found, figure("locked_gain_ratio_min", min(everywhere)),
            figure("locked_gain_ratio_max", max(everywhere))]


def tank_figures(pairs):
    """Supply pushing at the middle code and the tank's Q at 2.4 GHz at the locked point."""
    values = {}
    for name, value in pairs:
        if name in values:
            raise MeasureError(f"{name} is given twice")
        values[name] = value
    missing = [name for name in TANK_NAMES if name not in values]
    if missing:
        raise MeasureError(f"no {', '.join(missing)}")
    if not values["push_step_v"] > 0:
        raise MeasureError("the supply step must be positive")
    for name in ("push_hold_fast_hz", "push_step_fast_hz", "push_hold_slow_hz", "push_step_slow_hz", "push_static_hz"):
        if not values[name] > 0:
            raise MeasureError(f"{name}: no frequency measured")
    if not values["tank_g_s"] > 0 or not values["coil_g_s"] > 0:
        raise MeasureError("the tank and the coil must both have loss")
    if not values["tank_b_s"] > 0 or not values["bused_b_s"] > 0:
        raise MeasureError("the tank is not capacitive at 2.4 GHz")
    if not values["bused_g_s"] >= values["tank_g_s"]:
        raise MeasureError("the tank through its buses has less loss than at its pins")
    if not values["coil_b_s"] < 0:
        raise MeasureError("the coil is not inductive at 2.4 GHz")
    coil_loss = -values["coil_g_s"] / values["coil_b_s"]
    q_total = 1 / (values["tank_g_s"] / values["tank_b_s"] + coil_loss)
    q_total_buses = 1 / (values["bused_g_s"] / values["bused_b_s"] + coil_loss)
    step = values["push_step_v"]
    fast = (values["push_step_fast_hz"] - values["push_hold_fast_hz"]) / step
    slow = (values["push_step_slow_hz"] - values["push_hold_slow_hz"]) / step
    static = (values["push_static_hz"] - values["push_hold_slow_hz"]) / step
    return [
        figure("pushing_fast_mhz_per_v", fast / 1e6),
        figure("pushing_slow_mhz_per_v", slow / 1e6),
        figure("pushing_static_mhz_per_v", static / 1e6),
        figure("q_code", values["tank_code"]),
        figure("q_vctrl_v", values["tank_vctrl_v"], 3),
        figure("q_tank", values["tank_b_s"] / values["tank_g_s"]),
        figure("q_coil", -values["coil_b_s"] / values["coil_g_s"]),
        figure("q_total", q_total),
        figure("q_tank_buses", values["bused_b_s"] / values["bused_g_s"]),
        figure("q_total_buses", q_total_buses),
        figure("q_bus_cost_pct", 100 * (1 - q_total_buses / q_total), 3),
    ]


def measure(tune_path, oxide_path, tank_path, taps_path, temps_path, bank_path):
    rows = read(tune_path, TUNE_COLUMNS)
    return (figures(rows) + oxide_figures(read(oxide_path, ["code", "vctrl_v"]), rows)
            + tank_figures(read_values(tank_path, TANK_NAMES)) + tap_figures(read(taps_path, TAP_COLUMNS))
            + temperature_figures(read(temps_path, TEMP_COLUMNS)) + bank_figures(read(bank_path, BANK_COLUMNS), rows))


def main(argv):
    return command(argv, "tune", ["tune.tsv", "oxide.tsv", "tank.txt", "taps.tsv", "tune_temps.tsv", "bank.tsv"],
                   measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
