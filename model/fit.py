import argparse
import bisect
import json
import math
import os
import sys

from meas.table import MeasureError, figure

TEMPS = (-40, 27, 125)
TEMP_NAMES = {-40: "cold", 27: "room", 125: "hot"}
TARGET_HZ = 2.4e9
REF_HZ = 1e8
DIVIDE = 24
U_CENTRE = 0.9              # vctrl at u = 0
LOCKED = (0.4, 1.4)         # locked vctrl window
BITS = 5
LEGS = 6
NOMINAL_CODE = 40           # pump code of the zero-error charge run
WIRE_VCTRL_F = 50e-15       # wire estimate that the parent places on vctrl
CODES_READ_S = 5e-9         # the code runs are read from here to their end
DIVIDER_READ_S = 10e-9      # feedback edges of the divider runs are read from here
STEP_SKIP_S = 0.6e-9        # carrier periods of a step are used from this long after its edge
PLATEAU_V = 0.5e-3          # vctrl within this of a step's level belongs to the step
PLATEAU_S = 3e-9            # shortest step
DEGREES = range(2, 7)       # orders tried for the curve
CAP_DEGREE = 4
LAG_HZ = 2e6                # loop bandwidth, where the bias pole's lag is quoted
NEAR_HZ = 100e6             # codes within this of 2.4 GHz carry the bank fit
STOPS = {"osc_codes.txt": 8e-9, "osc_curve.txt": 316e-9, "divider_edges.txt": 32e-9, "pump_charge.txt": 32e-9,
         "wincmp_ramp.txt": 370e-6, "lpf_ac.txt": 100e6}      # where each deck's runs end


# TABLES

def read_runs(path, columns):
    """Runs of an appended ngspice wrdata table, split at its repeated header lines, as dicts of lists."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    runs = []
    for number, words in enumerate(lines, start=1):
        if words == header:
            runs.append({name: [] for name in header})
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number}: {len(words)} fields, header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {' '.join(words)}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path} line {number}: not a finite number")
        for name, value in zip(header, values):
            runs[-1][name].append(value)
    runs = [run for run in runs if run[header[0]]]
    if not runs:
        raise MeasureError(f"{path} has a header and no data")
    stop = STOPS.get(os.path.basename(path))
    for run in runs:
        if stop is not None and run[header[0]][-1] < stop * (1 - 1e-6):
            raise MeasureError(f"{path}: a run ends at {run[header[0]][-1]:.6g}, short of {stop:g}")
    return runs


def constant(run, name, path):
    values = run[name]
    if max(values) - min(values) > 1e-9 * max(1.0, abs(values[0])):
        raise MeasureError(f"{path}: column {name} changes within one run")
    return values[0]


def by_temperature(runs, path, temps=TEMPS):
    found = {}
    for run in runs:
        celsius = int(round(constant(run, "temp_c", path)))
        if celsius in found:
            raise MeasureError(f"{path}: two runs at {celsius} C")
        found[celsius] = run
    missing = [celsius for celsius in temps if celsius not in found]
    if missing:
        raise MeasureError(f"{path}: no run at {', '.join(f'{c} C' for c in missing)}")
    return found


# LEAST SQUARES

def lstsq(rows, values):
    """Least-squares solution of rows * x = values by Householder QR, columns scaled first."""
    count, size = len(rows), len(rows[0])
    if count < size:
        raise MeasureError(f"{count} points for {size} unknowns")
    scales = [max(abs(row[column]) for row in rows) or 1.0 for column in range(size)]
    matrix = [[row[column] / scales[column] for column in range(size)] for row in rows]
    vector = list(values)
    for column in range(size):
        norm = math.sqrt(sum(matrix[row][column] ** 2 for row in range(column, count)))
        if norm == 0:
            raise MeasureError("the fit is singular")
        alpha = -norm if matrix[column][column] >= 0 else norm
        reflector = [0.0] * count
        reflector[column] = matrix[column][column] - alpha
        for row in range(column + 1, count):
            reflector[row] = matrix[row][column]
        length = sum(value * value for value in reflector)
        if length == 0:
            continue
        for other in range(column, size):
            dot = sum(reflector[row] * matrix[row][other] for row in range(column, count))
            for row in range(column, count):
                matrix[row][other] -= 2 * dot / length * reflector[row]
        dot = sum(reflector[row] * vector[row] for row in range(column, count))
        for row in range(column, count):
            vector[row] -= 2 * dot / length * reflector[row]
    result = [0.0] * size
    for row in reversed(range(size)):
        if abs(matrix[row][row]) < 1e-12 * max(abs(matrix[0][0]), 1e-300):
            raise MeasureError("the fit is singular")
        known = sum(matrix[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (vector[row] - known) / matrix[row][row]
    return [value / scale for value, scale in zip(result, scales)]


def polyval(coefficients, x):
    total = 0.0
    for coefficient in reversed(coefficients):
        total = total * x + coefficient
    return total


def polyder(coefficients):
    return [order * coefficient for order, coefficient in enumerate(coefficients)][1:] or [0.0]


def golden(cost, low, high, steps=60):
    """Minimum of a unimodal cost on [low, high]."""
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left, cost_right = cost(left), cost(right)
    for _ in range(steps):
        if cost_left < cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = cost(left)
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = cost(right)
    return (low + high) / 2


def log_search(cost, low, high, points=80):
    """Minimum of cost over a log grid from low to high, refined between the neighbours of the best point."""
    grid = [low * (high / low) ** (index / (points - 1)) for index in range(points)]
    costs = [cost(value) for value in grid]
    best = min(range(points), key=costs.__getitem__)
    if best in (0, points - 1):
        return grid[best], True
    value = math.exp(golden(lambda x: cost(math.exp(x)), math.log(grid[best - 1]), math.log(grid[best + 1])))
    return value, False


# WAVEFORMS

def crossings(times, values, level, rising=True):
    """Times where values cross level in one direction, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def last_before(edges, moment):
    index = bisect.bisect_left(edges, moment)
    if index == 0:
        raise MeasureError(f"no edge before {moment * 1e9:.3f} ns")
    return edges[index - 1]


def value_at(times, values, moment):
    """Linear interpolation of a waveform at one time inside it."""
    index = bisect.bisect_left(times, moment)
    if index >= len(times) or (index == 0 and moment < times[0]):
        raise MeasureError(f"{moment * 1e9:.3f} ns lies outside the run")
    if index == 0 or times[index] == moment:
        return values[index]
    fraction = (moment - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def integrate(times, values, start, stop):
    """Trapezoidal integral between two times, the ends interpolated."""
    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, stop)
    points = ([(start, value_at(times, values, start))] + list(zip(times[first:last], values[first:last])) +
              [(stop, value_at(times, values, stop))])
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def plateaus(times, volts):
    """(start, end, level) of every stretch where the held voltage stays put for PLATEAU_S or more."""
    found, first = [], 0
    for index in range(1, len(volts) + 1):
        if index == len(volts) or abs(volts[index] - volts[first]) > PLATEAU_V:
            if times[index - 1] - times[first] >= PLATEAU_S:
                found.append((times[first], times[index - 1], volts[first]))
            first = index
    return found


# OSCILLATOR

def bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def code_frequencies(path):
    """{code: (vctrl, frequency)} from the code runs, every code once."""
    found = {}
    for run in read_runs(path, ["time", "vd", "vctrl_v", "code_n"]):
        code = int(round(constant(run, "code_n", path)))
        if code in found:
            raise MeasureError(f"{path}: code {code} twice")
        edges = [t for t in crossings(run["time"], run["vd"], 0.0) if t >= CODES_READ_S]
        if len(edges) < 4:
            raise MeasureError(f"{path}: code {code} has {len(edges)} rising crossings after "
                               f"{CODES_READ_S * 1e9:g} ns")
        found[code] = (constant(run, "vctrl_v", path), (len(edges) - 1) / (edges[-1] - edges[0]))
    missing = [code for code in range(2 ** BITS) if code not in found]
    if missing:
        raise MeasureError(f"{path}: no run for code {', '.join(map(str, missing))}")
    return found


def nearest_code(codes):
    return min(codes, key=lambda code: (abs(codes[code][1] - TARGET_HZ), code))


def bank_weights(codes, reference):
    """Change of 1/f^2 for each bank bit, and the worst frequency residuals over every code and near 2.4 GHz.

    The bank is not exactly linear in 1/f^2 over the whole range, so codes are weighted by their
    distance from the reference code's frequency, and the fit is best where the search decides."""
    order = sorted(codes)
    rows, values = [], []
    for code in order:
        weight = 1 / (1 + ((codes[code][1] - codes[reference][1]) / NEAR_HZ) ** 2)
        rows.append([weight] + [weight * bit for bit in bits(code)])
        values.append(weight / codes[code][1] ** 2)
    solution = lstsq(rows, values)
    worst = near = 0.0
    for code in order:
        model = 1 / math.sqrt(solution[0] + sum(a * b for a, b in zip(solution[1:], bits(code))))
        error = abs(model - codes[code][1])
        worst = max(worst, error)
        if abs(codes[code][1] - TARGET_HZ) <= NEAR_HZ:
            near = max(near, error)
    return solution[1:], worst, near


def staircase_design(times, starts, tau):
    """Rows of the staircase model for one time constant.

    The first step's level and tail absorb the start-up, and every later step k adds a_k and a tail
    b_k exp(-(t - t_k)/tau), so that its jump ratio is 1 - b_k/a_k."""
    rows = []
    for moment in times:
        row = [1.0, math.exp(-(moment - starts[0]) / tau)]
        for start in starts[1:]:
            if moment > start:
                row += [1.0, -math.exp(-(moment - start) / tau)]
            else:
                row += [0.0, 0.0]
        rows.append(row)
    return rows


def solve_normal(rows, values):
    """Least squares through the normal equations, for the sparse staircase rows."""
    size = len(rows[0])
    matrix = [[0.0] * size for _ in range(size)]
    vector = [0.0] * size
    for row, value in zip(rows, values):
        used = [index for index, entry in enumerate(row) if entry]
        for first in used:
            vector[first] += row[first] * value
            for second in used:
                matrix[first][second] += row[first] * row[second]
    solution = lstsq(matrix, vector)
    cost = sum((sum(a * b for a, b in zip(row, solution)) - value) ** 2 for row, value in zip(rows, values))
    return solution, cost


def staircase(times, values, starts):
    """Time constant and coefficients of the staircase model that fits the samples best."""
    def cost(tau):
        return solve_normal(staircase_design(times, starts, tau), values)[1]
    tau, at_edge = log_search(cost, 0.3e-9, 100e-9, points=24)
    solution, _ = solve_normal(staircase_design(times, starts, tau), values)
    return tau, solution, at_edge


def curve(run, path):
    """Settled frequency, jump ratio and capacitance of every vctrl step of one staircase run.

    The gate bias of the varactor keeps settling after each step, past the step's end, so one lead-lag
    is fitted to the whole staircase for frequency and, with the same time constant, for the charge
    drawn from vctrl. Samples are taken on whole carrier periods, which cancels the ripple at twice
    the carrier."""
    times, volts, current = run["time"], run["vctrl_v"], run["ivctrl"]
    edges = crossings(times, run["vd"], 0.0)
    if len(edges) < 10:
        raise MeasureError(f"{path}: the oscillator did not start")
    levels = plateaus(times, volts)[1:]
    if len(levels) < 6:
        raise MeasureError(f"{path}: {len(levels)} vctrl steps found")
    return staircase_steps(edges, times, current, levels, path)


def staircase_steps(edges, times, current, levels, path, drift=None):
    """Steps of curve() from the carrier's rising crossings, the vctrl current and the levels after the
    first. drift(t), if given, is taken off every period's frequency."""
    starts = [start for start, _, _ in levels]
    mids, freqs = [], []
    for (start, end, level) in levels:
        chosen = [(t0, t1) for t0, t1 in zip(edges, edges[1:]) if t0 >= start + STEP_SKIP_S and t1 <= end]
        if len(chosen) < 8:
            raise MeasureError(f"{path}: {len(chosen)} carrier periods on the {level:.3f} V step")
        mids += [(t0 + t1) / 2 for t0, t1 in chosen]
        freqs += [1 / (t1 - t0) - (drift((t0 + t1) / 2) if drift else 0.0) for t0, t1 in chosen]
    tau, solution, at_edge = staircase(mids, freqs, starts)

    samples = [t for t in edges if any(start + STEP_SKIP_S <= t <= end for start, end, _ in levels)]
    charge, total = [], 0.0
    for later, sample in zip(samples, samples[1:]):
        total += integrate(times, current, later, sample)
        charge.append(total)
    charge_solution, _ = solve_normal(staircase_design(samples[1:], starts, tau), charge)

    steps, frequency = [], solution[0]
    for index, (start, end, level) in enumerate(levels):
        step = {"vctrl": level, "tau": tau, "bounded": not at_edge, "ratio": None, "cap": None}
        if index:
            rise, tail = solution[2 * index], solution[2 * index + 1]
            frequency += rise
            step["ratio"] = 1 - tail / rise if rise else None
            step["cap"] = -charge_solution[2 * index] / (level - levels[index - 1][2])
            step["cap_mid"] = (level + levels[index - 1][2]) / 2
            step["rise"] = rise
        step["f"] = frequency
        steps.append(step)
    return steps


def fit_curve(steps):
    """Coefficients of 1/f^2 in u, the order being the lowest whose residual is near the best."""
    points = [(step["vctrl"] - U_CENTRE, step["f"]) for step in steps]
    fits = {}
    for degree in DEGREES:
        if len(points) < degree + 2:
            continue
        coefficients = lstsq([[u ** order for order in range(degree + 1)] for u, _ in points],
                             [1 / freq ** 2 for _, freq in points])
        fits[degree] = (coefficients, worst_residual(coefficients, points))
    if not fits:
        raise MeasureError("too few curve points for a fit")
    best = min(residual for _, (_, residual) in fits.items())
    degree = min(degree for degree, (_, residual) in fits.items() if residual <= max(0.2e6, 1.5 * best))
    return fits[degree][0], degree


def model_frequency(coefficients, u):
    inverse_square = polyval(coefficients, u)
    if not inverse_square > 0:
        raise MeasureError(f"the fitted curve has no frequency at u = {u:.3f} V")
    return 1 / math.sqrt(inverse_square)


def model_slope(coefficients, u):
    """df/dvctrl of the fitted curve (Hz/V)."""
    return -0.5 * polyval(polyder(coefficients), u) * model_frequency(coefficients, u) ** 3


def worst_residual(coefficients, points):
    return max(abs(model_frequency(coefficients, u) - freq) for u, freq in points)


def worst_vctrl_error(coefficients, points):
    """Largest residual expressed as a vctrl error, each point at its own slope."""
    errors = []
    for u, freq in points:
        slope = model_slope(coefficients, u)
        if slope == 0:
            raise MeasureError(f"the fitted curve is flat at u = {u:.3f} V")
        errors.append(abs(model_frequency(coefficients, u) - freq) / abs(slope))
    return max(errors)


def fit_capacitance(steps):
    points = [(step["cap_mid"] - U_CENTRE, step["cap"]) for step in steps if step["cap"] is not None]
    if len(points) < CAP_DEGREE + 2:
        raise MeasureError("too few capacitance points for a fit")
    coefficients = lstsq([[u ** order for order in range(CAP_DEGREE + 1)] for u, _ in points],
                         [cap for _, cap in points])
    worst = max(abs(polyval(coefficients, u) - cap) for u, cap in points)
    return coefficients, worst


def lag_deg(tau_pole, tau_zero, hertz=LAG_HZ):
    omega = 2 * math.pi * hertz
    return math.degrees(math.atan(omega * tau_pole) - math.atan(omega * tau_zero))


def bias_pole(steps):
    """Lead-lag of the varactor's gate bias: the common time constant and the rise-weighted jump ratio
    of the steps inside the locked window, with the range of the lag over those steps."""
    inside = [step for step in steps
              if LOCKED[0] - 1e-6 <= step["vctrl"] <= LOCKED[1] + 1e-6 and step["ratio"] is not None]
    if not inside:
        raise MeasureError("no vctrl step inside the locked window")
    if not inside[0]["bounded"]:
        raise MeasureError("the staircase has no settling time constant inside the search")
    weight = sum(abs(step["rise"]) for step in inside)
    ratio = sum(step["ratio"] * abs(step["rise"]) for step in inside) / weight
    if not 0 <= ratio <= 1:
        raise MeasureError(f"the steps jump by {ratio:.2f} of their rise")
    tau = inside[0]["tau"]
    lags = [lag_deg(tau, tau * step["ratio"]) for step in inside]
    return tau, tau * ratio, min(lags), max(lags)


def divider_delays(path, reference, temps=TEMPS):
    """{temp: mean delay from the oscillator's rising zero crossing to the feedback edge}, traced stage by stage."""
    runs = by_temperature(read_runs(path, ["time", "vd", "ck1", "ck2", "ck4", "ck8", "ck24", "temp_c", "code_n",
                                           "supply_v"]), path, temps)
    result = {}
    for celsius, run in runs.items():
        code = int(round(constant(run, "code_n", path)))
        if code != reference:
            raise MeasureError(f"{path}: the divider ran code {code}, the code nearest 2.4 GHz is {reference}")
        times, half = run["time"], run["supply_v"][0] / 2
        carrier = crossings(times, run["vd"], 0.0)
        stages = [crossings(times, run[name], half) for name in ("ck1", "ck2", "ck4", "ck8")]
        delays = []
        for edge in crossings(times, run["ck24"], half):
            if edge < DIVIDER_READ_S:
                continue
            moment = edge
            for stage in reversed(stages):
                moment = last_before(stage, moment)
            delays.append(edge - last_before(carrier, moment))
        if len(delays) < 2:
            raise MeasureError(f"{path}: {len(delays)} feedback edges after {DIVIDER_READ_S * 1e9:g} ns at {celsius} C")
        result[celsius] = sum(delays) / len(delays)
    return result


# PUMP, PHASE DETECTOR, FILTER, COMPARATORS

def read_rows(path, columns):
    runs = read_runs(path, columns)
    rows = []
    for run in runs:
        for index in range(len(run[columns[0]])):
            rows.append({name: run[name][index] for name in run})
    return rows


def pump_legs(path, temps=TEMPS):
    """{temp: {vctrl: (up legs, dn legs)}}, each leg's current with the idle current taken off.

    The selector is 3 * leg + mode, the mode being 0 for UP, 1 for DN and 2 for idle."""
    table = {}
    for row in read_rows(path, ["selector", "vctrl_v", "current_a", "temp_c"]):
        selector = int(round(row["selector"]))
        key = (int(round(row["temp_c"])), round(row["vctrl_v"], 3), selector // 3, selector % 3)
        if key in table:
            raise MeasureError(f"{path}: two rows for {key}")
        table[key] = row["current_a"]
    result = {}
    for celsius in temps:
        volts = sorted({key[1] for key in table if key[0] == celsius})
        if not volts:
            raise MeasureError(f"{path}: no rows at {celsius} C")
        result[celsius] = {}
        for vctrl in volts:
            up, dn = [], []
            for leg in range(LEGS):
                try:
                    idle = table[(celsius, vctrl, leg, 2)]
                    up.append(table[(celsius, vctrl, leg, 0)] - idle)
                    dn.append(idle - table[(celsius, vctrl, leg, 1)])
                except KeyError as error:
                    raise MeasureError(f"{path}: no row for {error.args[0]}") from None
            if min(up + dn) <= 0:
                raise MeasureError(f"{path}: a leg gives no current at {celsius} C, {vctrl} V")
            result[celsius][vctrl] = (up, dn)
    return result


def nearest_level(levels, target):
    level = min(levels, key=lambda value: abs(value - target))
    if abs(level - target) > 0.05:
        raise MeasureError(f"no level near {target} V")
    return level


def preset_drive(path, temps=TEMPS):
    """{temp: ([v_third, v_half, v_two_thirds], output resistance at the half tap)} from two held points each."""
    rows = read_rows(path, ["vctrl_v", "current_a", "temp_c", "tap_n"])
    result = {}
    for celsius in temps:
        volts, resistance = [], None
        for tap in (1, 2, 3):
            points = sorted((row["vctrl_v"], row["current_a"]) for row in rows
                            if int(round(row["temp_c"])) == celsius and int(round(row["tap_n"])) == tap)
            if len(points) != 2:
                raise MeasureError(f"{path}: {len(points)} points for tap {tap} at {celsius} C")
            (v_low, i_low), (v_high, i_high) = points
            if not i_low > i_high:
                raise MeasureError(f"{path}: tap {tap} at {celsius} C does not hold vctrl")
            ohms = (v_high - v_low) / (i_low - i_high)
            volts.append(v_low + i_low * ohms)
            if tap == 2:
                resistance = ohms
        result[celsius] = (volts, resistance)
    return result


def zero_error(path, temps=TEMPS):
    """{temp: (charge per reference cycle, its change from the cycle before, UP and DN overlap)}."""
    result = {}
    runs = by_temperature(read_runs(path, ["time", "iq", "ref_v", "up_v", "dn_v", "temp_c", "supply_v"]), path, temps)
    for celsius, run in runs.items():
        times, half = run["time"], run["supply_v"][0] / 2
        refs = crossings(times, run["ref_v"], half)
        if len(refs) < 3:
            raise MeasureError(f"{path}: {len(refs)} reference edges at {celsius} C")
        period = refs[-1] - refs[-2]
        if refs[-1] + 0.8 * period > times[-1]:
            refs = refs[:-1]
        last, before = refs[-1], refs[-2]
        guard = 0.1 * period
        charge = integrate(times, run["iq"], last - guard, last + period - guard)
        earlier = integrate(times, run["iq"], before - guard, before + period - guard)
        pulses = []
        for name in ("up", "dn"):
            rises = [t for t in crossings(times, run[name + "_v"], half) if last - guard <= t <= last + period / 2]
            falls = [t for t in crossings(times, run[name + "_v"], half, rising=False) if rises and t > rises[0]]
            if len(rises) != 1 or not falls:
                raise MeasureError(f"{path}: no single {name} pulse at the reference edge at {celsius} C")
            pulses.append((rises[0], falls[0]))
        overlap = min(pulses[0][1], pulses[1][1]) - max(pulses[0][0], pulses[1][0])
        if overlap <= 0:
            raise MeasureError(f"{path}: UP and DN do not overlap at {celsius} C")
        result[celsius] = (charge, charge - earlier, overlap)
    return result


def filter_values(path, temps=TEMPS):
    """{temp: (R, C1, C2)} of the filter from its admittance at several frequencies."""
    result = {}
    runs = by_temperature(read_runs(path, ["frequency", "yr", "yi", "temp_c"]), path, temps)
    for celsius, run in runs.items():
        points = [(2 * math.pi * hz, complex(real, imag))
                  for hz, real, imag in zip(run["frequency"], run["yr"], run["yi"])]
        if len(points) < 4:
            raise MeasureError(f"{path}: {len(points)} frequencies at {celsius} C")

        def solve(tau):
            rows, values = [], []
            for omega, admittance in points:
                weight = 1 / abs(admittance)
                branch = 1j * omega / (1 + 1j * omega * tau)
                for part in (lambda z: z.real, lambda z: z.imag):
                    rows.append([part(branch) * weight, part(1j * omega) * weight])
                    values.append(part(admittance) * weight)
            c1, c2 = lstsq(rows, values)
            cost = sum((row[0] * c1 + row[1] * c2 - value) ** 2 for row, value in zip(rows, values))
            return c1, c2, cost

        tau, at_edge = log_search(lambda tau: solve(tau)[2], 1e-10, 1e-3)
        c1, c2, cost = solve(tau)
        if at_edge or c1 <= 0 or c2 <= 0:
            raise MeasureError(f"{path}: the admittance at {celsius} C is not a series R-C1 beside C2")
        if math.sqrt(cost / (2 * len(points))) > 0.01:
            raise MeasureError(f"{path}: the filter fit at {celsius} C misses by more than 1 %")
        result[celsius] = (tau / c1, c1, c2)
    return result


def comparator_trips(path, temps=TEMPS):
    """{temp: (lo rising trip, hi rising trip, lo hysteresis, hi hysteresis)} from slow ramps up and down.

    The lo output is high below its trip and the hi output high above its trip. Each ramp rises to
    its top and falls back, and each output must switch exactly once on either side of the top."""
    result = {}
    runs = by_temperature(read_runs(path, ["time", "ramp_lo", "lo_v", "ramp_hi", "hi_v", "temp_c", "supply_v"]),
                          path, temps)
    for celsius, run in runs.items():
        times, half = run["time"], run["supply_v"][0] / 2
        trips = []
        for ramp, output in (("ramp_lo", "lo_v"), ("ramp_hi", "hi_v")):
            volts = run[ramp]
            top = times[max(range(len(volts)), key=volts.__getitem__)]
            switches = (crossings(times, run[output], half, rising=True) +
                        crossings(times, run[output], half, rising=False))
            rising = [moment for moment in switches if moment < top]
            falling = [moment for moment in switches if moment >= top]
            if len(rising) != 1 or len(falling) != 1:
                raise MeasureError(f"{path}: {output[:2]} switches {len(rising)} times going up and "
                                   f"{len(falling)} going down at {celsius} C")
            level = lambda moment: value_at(times, volts, moment)
            trips.append((level(rising[0]), level(rising[0]) - level(falling[0])))
        result[celsius] = (trips[0][0], trips[1][0], trips[0][1], trips[1][1])
    return result


# OUTPUT

def params_text(values):
    return "".join(f".param {name}={value:.10g}\n" for name, value in values)


def fit_all(folder, corner, corner_temp, own=False):
    """Every block figure and fitted parameter, as (figure lines, {temp: [(name, value)]}, blocks dict).

    With own set, only the corner's temperature is measured and fitted, and its oscillator curve is written for
    every temperature, so that the model's oscillator is the same at any temperature and exact at that one."""
    if corner_temp not in TEMPS:
        raise MeasureError(f"the corner's temperature {corner_temp} C is not one of {TEMPS}")
    temps = (corner_temp,) if own else TEMPS
    path = lambda name: os.path.join(folder, name)
    codes = code_frequencies(path("osc_codes.txt"))
    reference = nearest_code(codes)
    supply = 2 * codes[reference][0]
    weights, bank_residual, bank_near = bank_weights(codes, reference)

    runs = by_temperature(read_runs(path("osc_curve.txt"), ["time", "vd", "vctrl_v", "ivctrl", "temp_c", "code_n",
                                                            "supply_v"]),
                          path("osc_curve.txt"), temps)
    delays = divider_delays(path("divider_edges.txt"), reference, temps)
    curves = {}
    for celsius in temps:
        run = runs[celsius]
        code = int(round(constant(run, "code_n", path("osc_curve.txt"))))
        if code != reference:
            raise MeasureError(f"the curve ran code {code}, the code nearest 2.4 GHz is {reference}")
        steps = curve(run, path("osc_curve.txt"))
        coefficients, degree = fit_curve(steps)
        cap, cap_residual = fit_capacitance(steps)
        tau_pole, tau_zero, lag_low, lag_high = bias_pole(steps)
        curves[celsius] = {"steps": steps, "poly": coefficients, "degree": degree, "cap": cap,
                           "cap_residual": cap_residual, "tau_pole": tau_pole, "tau_zero": tau_zero,
                           "lag": (lag_low, lag_high), "delay": delays[celsius]}

    legs = pump_legs(path("pump_legs.txt"), temps)
    presets = preset_drive(path("pump_preset.txt"), temps)
    charges = zero_error(path("pump_charge.txt"), temps)
    filters = filter_values(path("lpf_ac.txt"), temps)
    trips = comparator_trips(path("wincmp_ramp.txt"), temps)

    params, described = {}, {}
    for celsius in temps:
        shape = curves[celsius]
        up, dn = legs[celsius][nearest_level(legs[celsius], U_CENTRE)]
        volts, resistance = presets[celsius]
        charge, _, overlap = charges[celsius]
        r_ohm, c1, c2 = filters[celsius]
        lo, hi, hyst_lo, hyst_hi = trips[celsius]
        values = [("model_temp", celsius)]
        for source in TEMPS:
            poly = list(curves.get(source, shape)["poly"])
            padded = poly + [0.0] * (7 - len(poly))
            values += [(f"osc_{TEMP_NAMES[source]}_{order}", padded[order]) for order in range(7)]
        values += [("osc_code_ref", reference)]
        values += [(f"osc_kb{bit}", weights[bit]) for bit in range(BITS)]
        values += [("osc_tau_pole", shape["tau_pole"]), ("osc_tau_zero", shape["tau_zero"])]
        values += [(f"osc_cv{order}", shape["cap"][order]) for order in range(CAP_DEGREE + 1)]
        values += [(f"pump_up_b{leg}", up[leg]) for leg in range(LEGS)]
        values += [(f"pump_dn_b{leg}", dn[leg]) for leg in range(LEGS)]
        values += [("pump_q0", charge), ("preset_r", resistance),
                   ("preset_v1", volts[0]), ("preset_v2", volts[1]), ("preset_v3", volts[2])]
        values += [("pfd_reset", overlap), ("div_delay", shape["delay"])]
        values += [("lpf_r", r_ohm), ("lpf_c1", c1), ("lpf_c2", c2 + WIRE_VCTRL_F)]
        values += [("cmp_lo_v", lo), ("cmp_hi_v", hi), ("cmp_hyst", (hyst_lo + hyst_hi) / 2)]
        params[celsius] = values

        grid = [step["vctrl"] for step in shape["steps"]]
        described[str(celsius)] = {
            "curve": {"code": reference, "vctrl_v": grid, "f_hz": [step["f"] for step in shape["steps"]],
                      "cvctrl_f": [polyval(shape["cap"], volts_ - U_CENTRE) for volts_ in grid]},
            "codes_f_hz": [codes[code][1] for code in range(2 ** BITS)] if celsius == corner_temp else None,
            "bank_kb_s2": weights,
            "pump": {"up_bit_a": up, "dn_bit_a": dn, "q0_c": charge},
            "filter": {"r_ohm": r_ohm, "c1_f": c1, "c2_f": c2 + WIRE_VCTRL_F},
            "bias_pole": {"tau_pole_s": shape["tau_pole"], "tau_zero_s": shape["tau_zero"]},
            "pfd_reset_s": overlap, "div_delay_s": shape["delay"]}

    blocks = {"corner": corner, "vdd": supply, "ref_hz": REF_HZ, "n": DIVIDE, "temps": described}
    lines = figures(codes, reference, (bank_residual, bank_near), curves, legs, presets, charges, filters, trips, corner_temp,
                    temps)
    return lines, params, blocks


def figures(codes, reference, bank_residual, curves, legs, presets, charges, filters, trips, corner_temp, temps=TEMPS):
    lines = [figure("osc_code_ref_mhz", codes[reference][1] / 1e6, 6),
             figure("bank_residual_mhz", bank_residual[0] / 1e6),
             figure("bank_residual_near_mhz", bank_residual[1] / 1e6)]
    worst_mhz = worst_mv = 0.0
    for celsius in temps:
        shape = curves[celsius]
        points = [(step["vctrl"] - U_CENTRE, step["f"]) for step in shape["steps"]]
        worst_mhz = max(worst_mhz, worst_residual(shape["poly"], points) / 1e6)
        worst_mv = max(worst_mv, worst_vctrl_error(shape["poly"], points) * 1e3)
    lines += [figure("fit_residual_mhz", worst_mhz), figure("fit_residual_mv", worst_mv)]
    own = curves[corner_temp]
    half_u = codes[reference][0] - U_CENTRE
    lines.append(figure("short_run_offset_mhz", (codes[reference][1] - model_frequency(own["poly"], half_u)) / 1e6))
    for celsius in temps:
        name = TEMP_NAMES[celsius]
        shape = curves[celsius]
        up, dn = legs[celsius][nearest_level(legs[celsius], U_CENTRE)]
        unit = (sum(up) + sum(dn)) / 2 / (2 ** LEGS - 1)
        r_ohm, c1, c2 = filters[celsius]
        lines += [figure(f"curve_order_{name}", shape["degree"]),
                  figure(f"f_half_{name}_mhz", model_frequency(shape["poly"], half_u) / 1e6, 6),
                  figure(f"kvco_half_{name}_mhz_per_v", model_slope(shape["poly"], half_u) / 1e6),
                  figure(f"cvctrl_half_{name}_pf", polyval(shape["cap"], half_u) * 1e12),
                  figure(f"cvctrl_residual_{name}_ff", shape["cap_residual"] * 1e15),
                  figure(f"tau_pole_{name}_ns", shape["tau_pole"] * 1e9),
                  figure(f"tau_zero_{name}_ns", shape["tau_zero"] * 1e9),
                  figure(f"bias_lag_2mhz_{name}_deg", lag_deg(shape["tau_pole"], shape["tau_zero"])),
                  figure(f"div_delay_{name}_ps", shape["delay"] * 1e12),
                  figure(f"unit_ir_{name}_mv", unit * r_ohm * 1e3),
                  figure(f"lpf_r_{name}_kohm", r_ohm / 1e3),
                  figure(f"lpf_c1_{name}_pf", c1 * 1e12),
                  figure(f"lpf_c2_{name}_pf", c2 * 1e12)]
        for vctrl, (up_legs, dn_legs) in sorted(legs[celsius].items()):
            mismatch = 200 * (sum(up_legs) - sum(dn_legs)) / (sum(up_legs) + sum(dn_legs))
            lines.append(figure(f"pump_mismatch_{name}_{round(vctrl * 1000)}mv_pct", mismatch))
        charge, drift, overlap = charges[celsius]
        volts, resistance = presets[celsius]
        lo, hi, hyst_lo, hyst_hi = trips[celsius]
        lines += [figure(f"pump_q0_{name}_fc", charge * 1e15),
                  figure(f"pump_q0_change_{name}_fc", drift * 1e15),
                  figure(f"pfd_reset_{name}_ps", overlap * 1e12),
                  figure(f"preset_r_{name}_ohm", resistance),
                  figure(f"preset_v2_{name}_v", volts[1]),
                  figure(f"cmp_lo_{name}_v", lo), figure(f"cmp_hi_{name}_v", hi),
                  figure(f"cmp_hyst_lo_{name}_mv", hyst_lo * 1e3),
                  figure(f"cmp_hyst_hi_{name}_mv", hyst_hi * 1e3)]
    return lines


def write_outputs(folder, params, blocks):
    for celsius, values in params.items():
        with open(os.path.join(folder, f"model_params_{TEMP_NAMES[celsius]}.spice"), "w") as stream:
            stream.write(params_text(values))
    with open(os.path.join(folder, "blocks.json"), "w") as stream:
        json.dump(blocks, stream, indent=1)


def choose(table, include):
    """Writes the bank bits of the code nearest 2.4 GHz at vdd/2 as deck parameters."""
    codes = code_frequencies(table)
    code = nearest_code(codes)
    with open(include, "w") as stream:
        levels = " ".join(f"b{bit}={value}" for bit, value in enumerate(bits(code)))
        stream.write(f".param code={code} {levels}\n")
    return [figure("osc_code_ref", code)]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.fit")
    commands = parser.add_subparsers(dest="command", required=True)
    pick = commands.add_parser("choose")
    pick.add_argument("table")
    pick.add_argument("include")
    run = commands.add_parser("fit")
    run.add_argument("folder")
    run.add_argument("--corner", required=True)
    run.add_argument("--temp", required=True, type=float)
    run.add_argument("--own", action="store_true", help="the corner's own temperature alone")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.command == "choose":
            lines = choose(arguments.table, arguments.include)
        else:
            lines, params, blocks = fit_all(arguments.folder, arguments.corner, int(round(arguments.temp)), arguments.own)
            write_outputs(arguments.folder, params, blocks)
    except MeasureError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
