import json
import math
import sys

from meas.ramp import read_vcd
from meas.step import frequency, parameters, slope
from meas.table import MeasureError, figure, read_values

RECORD_NAMES = ["end_s", "release_s", "cal_done_s", "cal_fail_s", "locked_s", "release_vctrl_v", "final_vctrl_v"]
BANK = [f"bank{bit}_d" for bit in range(5)]
ICP = [f"icp{bit}_d" for bit in range(6)]
SIGNALS = BANK + ICP + ["locked_d", "lol_d", "cal_fail_d"]
SWEEP_NAMES = ["sweep_code", "sweep_f1_hz", "sweep_f2_hz", "sweep_f3_hz"]
TARGET_HZ = 2.4e9
FINAL_WINDOW = 4096     # cycles of the final comparison and of the trim counts
SEARCH_WINDOW = 1024    # cycles of each search count
TRIM_K = 6144
REF_HZ = 1e8
DIVIDE = 24
TAP_NAMES = ["tap_pre_fall_s", "tap_count_start_s", "tap_error_start", "tap_error_count_max"]


def final(changes, name, end):
    """Last value of a signal at or before end; an unknown value fails."""
    value = None
    for time, level in changes[name]:
        if time <= end:
            value = level
    if value not in ("0", "1"):
        raise MeasureError(f"{name} is {value} at the end of the run")
    return int(value)


def code(changes, names, end):
    return sum(final(changes, name, end) << bit for bit, name in enumerate(names))


def record(records, changes):
    """Times in microseconds (-1 where the event never came), codes at the end, and vctrl values."""
    values = dict(records)
    if len(records) != len(RECORD_NAMES) or set(values) != set(RECORD_NAMES):
        raise MeasureError(f"the records need each of {', '.join(RECORD_NAMES)} once")
    end = values["end_s"]
    if not end > 0:
        raise MeasureError("the run has no end time")
    result = {name[:-2] + "_us": (values[name] * 1e6 if values[name] > 0 else -1.0)
              for name in ["end_s", "release_s", "cal_done_s", "cal_fail_s", "locked_s"]}
    result["locked_ever"] = int(any(level == "1" for _, level in changes["locked_d"]))
    result["lol_end"] = final(changes, "lol_d", end)
    result["code"] = code(changes, BANK, end)
    result["icp"] = code(changes, ICP, end)
    result["release_vctrl_v"] = values["release_vctrl_v"] if values["release_s"] > 0 else -1.0
    result["final_vctrl_v"] = values["final_vctrl_v"]
    return result


def locked_record(result):
    """A production cold start must release, lock and stay clear of failure and loss of lock."""
    if result["cal_fail_us"] > 0:
        raise MeasureError(f"calibration failed at {result['cal_fail_us']:.4g} us")
    if result["locked_us"] <= 0:
        raise MeasureError(f"the loop never locked in {result['end_us']:.4g} us")
    if result["release_us"] <= 0 or result["release_vctrl_v"] < 0:
        raise MeasureError("no release of the pump was recorded")
    if result["lol_end"]:
        raise MeasureError("loss of lock is set at the end of the run")
    return result


def sweep(pairs):
    """{code: (f at vdd/3, f at vdd/2, f at 2vdd/3)} from the sweep deck; all 32 codes, each once."""
    rows = {}
    names = [name for name, _ in pairs]
    if len(pairs) % 4 or any(names[index:index + 4] != SWEEP_NAMES for index in range(0, len(names), 4)):
        raise MeasureError("the sweep is not a list of code, f1, f2, f3 groups")
    for index in range(0, len(pairs), 4):
        number = int(round(pairs[index][1]))
        freqs = tuple(value for _, value in pairs[index + 1:index + 4])
        if number in rows or not all(value > 0 for value in freqs):
            raise MeasureError(f"code {number} is repeated or has no frequency")
        rows[number] = freqs
    if sorted(rows) != list(range(32)):
        raise MeasureError(f"the sweep holds {len(rows)} codes, not 0 to 31")
    return rows


def count_error(freq):
    """Distance from the target in counts of the final comparison window."""
    return abs(freq - TARGET_HZ) * FINAL_WINDOW / TARGET_HZ


def expected(rows, number=None, trim_k=TRIM_K):
    """The code nearest 2.4 GHz at the vdd/2 hold, and round(trim_k / count difference) on a code (that one by default)."""
    nearest = min(rows, key=lambda key: (count_error(rows[key][1]), key))
    chosen = nearest if number is None else number
    difference = (rows[chosen][2] - rows[chosen][0]) * FINAL_WINDOW / TARGET_HZ
    if difference <= 0:
        raise MeasureError(f"code {chosen} does not rise from vdd/3 to 2vdd/3")
    return nearest, min(max(round(trim_k / difference), 1), 63), difference


def judge_lock(rows, result, trim_k=TRIM_K):
    """Checks of a production cold start against the same model's sweep, as (name, passed, detail)."""
    nearest, _, _ = expected(rows, trim_k=trim_k)
    chosen = result["code"]
    near_enough = abs(chosen - nearest) == 1 and count_error(rows[chosen][1]) - count_error(rows[nearest][1]) <= 1
    _, icp, difference = expected(rows, chosen, trim_k)
    return [
        ("code", chosen == nearest or near_enough, f"chose {chosen}, nearest {nearest}"),
        ("icp", abs(result["icp"] - icp) <= 1, f"chose {result['icp']}, expected {icp} from {difference:.1f} counts"),
        ("locked", result["locked_us"] > 0 and result["cal_fail_us"] < 0,
         f"locked at {result['locked_us']:.4g} us, cal_fail at {result['cal_fail_us']:.4g} us"),
    ]


def judge_fail(result):
    return [
        ("cal_fail", result["cal_fail_us"] > 0, f"cal_fail at {result['cal_fail_us']:.4g} us"),
        ("never_locked", not result["locked_ever"], "locked rose" if result["locked_ever"] else "locked stayed low"),
    ]


def shift(rows, margin=0.05):
    """Frequency scale that puts the fastest code at the vdd/2 hold the margin below the target."""
    fastest = max(freqs[1] for freqs in rows.values())
    return (1 - margin) * TARGET_HZ / fastest


def choices(runs, trim_k=TRIM_K):
    """choices.json from (temperature, locked record) pairs, in the order given."""
    return {"trim_k": trim_k, "trims": [{"temp": temp, "code": result["code"], "icp": result["icp"]}
                                        for temp, result in runs]}


# CONTROLLER'S RULES
# The choices of a cold start, taken from the fitted oscillator's frequencies at the held taps without running the
# controller: whole feedback edges in each window, as a counter started on a reference edge sees them.

def counted(freq, window):
    return math.floor(window * freq / (DIVIDE * REF_HZ))


def rule_choice(freqs):
    """(code, icp, trim count difference) from {code: (f at the vdd/3 tap, f at vdd/2, f at 2vdd/3)}.

    The search keeps a trial bit while its count is at or above the target, then compares the code with
    code + 1 (30 for code 31) and takes the second only when strictly nearer. The trim rounds
    TRIM_K / difference with halves up and clamps to 1 to 63. A failed calibration raises, as it would stop
    the controller."""
    def count(code, window, tap=1):
        if code not in freqs:
            raise MeasureError(f"no frequency for code {code}")
        return counted(freqs[code][tap], window)

    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        if count(trial, SEARCH_WINDOW) >= SEARCH_WINDOW:
            code = trial
    other = 30 if code == 31 else code + 1
    first, second = abs(count(code, FINAL_WINDOW) - FINAL_WINDOW), abs(count(other, FINAL_WINDOW) - FINAL_WINDOW)
    step = abs(count(code, FINAL_WINDOW) - count(other, FINAL_WINDOW))
    if second < first:
        code, first = other, second
    if 2 * first > 3 * step + 2:
        raise MeasureError(f"code {code} is {first} counts from the target, more than 1.5 steps of {step} plus one")
    difference = count(code, FINAL_WINDOW, 2) - count(code, FINAL_WINDOW, 0)
    if difference <= 0:
        raise MeasureError(f"code {code} counts {difference} from the vdd/3 tap to the 2vdd/3 tap")
    quotient = (2 * TRIM_K + difference) // (2 * difference)
    if quotient == 0 or quotient > 126:
        raise MeasureError(f"trim quotient {quotient} from a difference of {difference} counts")
    return code, min(quotient, 63), difference


def rule_lines(tag, params_path):
    values = parameters(params_path)
    try:
        taps = [values[f"preset_v{tap}"] for tap in (1, 2, 3)]
        freqs = {code: tuple(frequency(values, code, volts) for volts in taps) for code in range(32)}
    except KeyError as missing:
        raise MeasureError(f"{params_path} holds no {missing}") from None
    code, icp, difference = rule_choice(freqs)
    return [figure(f"code_{tag}", code), figure(f"icp_{tag}", icp), figure(f"trim_difference_{tag}", difference),
            figure(f"freq_hold_{tag}_mhz", freqs[code][1] / 1e6, 7)]


def load(record_path, vcd_path):
    return record(read_values(record_path, RECORD_NAMES), read_vcd(vcd_path, SIGNALS))


def lock_lines(tag, result):
    return [figure(f"code_{tag}", result["code"]), figure(f"icp_{tag}", result["icp"]),
            figure(f"coldstart_{tag}_us", result["locked_us"]), figure(f"release_{tag}_us", result["release_us"]),
            figure(f"release_vctrl_{tag}_v", result["release_vctrl_v"]),
            figure(f"locked_vctrl_{tag}_v", result["final_vctrl_v"])]


def case_lines(checks, prefix):
    lines = [f"case {prefix}_{name} {'PASS' if passed else 'FAIL'}: {detail}" for name, passed, detail in checks]
    return lines, sum(1 for _, passed, _ in checks if not passed)


# TAPS AT THE FIRST COUNT
# A relative error e of the taps' reference moves every tap by e times its voltage, so e times the top tap
# times the largest local gain bounds the oscillator's error. One count of a search window is f_ref * N / window.

def largest_gain(values, low=0.2, high=1.6, points=57):
    """Largest local gain of the fitted oscillator over every code and vctrl low to high, in Hz/V."""
    grid = [low + (high - low) * index / (points - 1) for index in range(points)]
    return max(abs(slope(values, code, volts)) for code in range(32) for volts in grid)


def tap_lines(tag, pairs, values, top_tap_v):
    found = dict(pairs)
    if len(pairs) != len(TAP_NAMES) or set(found) != set(TAP_NAMES):
        raise MeasureError(f"the taps' records need each of {', '.join(TAP_NAMES)} once")
    if not top_tap_v > 0:
        raise MeasureError(f"top tap of {top_tap_v} V")
    if not found["tap_pre_fall_s"] > 0 or not found["tap_count_start_s"] > found["tap_pre_fall_s"]:
        raise MeasureError(f"tap_pre fell at {found['tap_pre_fall_s']:g} s and the first count began at "
                           f"{found['tap_count_start_s']:g} s")
    if not (found["tap_error_start"] >= 0 and found["tap_error_count_max"] >= 0):
        raise MeasureError(f"taps' error {found['tap_error_start']:g} at the count's start and "
                           f"{found['tap_error_count_max']:g} over it")
    # The largest over the count is read between time points and can fall just below the start's value.
    largest = max(found["tap_error_start"], found["tap_error_count_max"])
    gain = largest_gain(values)
    error_hz = largest * top_tap_v * gain
    count_hz = REF_HZ * DIVIDE / SEARCH_WINDOW
    return [figure(f"tap_pre_fall_{tag}_us", found["tap_pre_fall_s"] * 1e6),
            figure(f"tap_count_start_{tag}_us", found["tap_count_start_s"] * 1e6),
            figure(f"tap_error_start_{tag}", found["tap_error_start"]),
            figure(f"tap_error_count_{tag}", largest),
            figure(f"tap_gain_max_{tag}_mhz_v", gain / 1e6),
            figure(f"tap_freq_error_{tag}_mhz", error_hz / 1e6),
            figure(f"tap_freq_error_{tag}_counts", error_hz / count_hz)]


USAGE = """usage: python3 -m meas.coldstart lock TAG coldstart.txt coldstart.vcd
       python3 -m meas.coldstart choices choices.json TEMP coldstart.txt coldstart.vcd [TEMP ...]
       python3 -m meas.coldstart rules TAG model_params.spice
       python3 -m meas.coldstart taps TAG coldstart_taps.txt model_params.spice TOP_TAP_V
       python3 -m meas.coldstart shift sweep.txt
       python3 -m meas.coldstart cases sweep.txt lock.txt lock.vcd fail.txt fail.vcd"""


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "lock":
            print("\n".join(lock_lines(argv[2], locked_record(load(argv[3], argv[4])))))
            return 0
        if len(argv) >= 6 and argv[1] == "choices" and (len(argv) - 3) % 3 == 0:
            runs = []
            for index in range(3, len(argv), 3):
                try:
                    temp = int(argv[index])
                except ValueError:
                    raise MeasureError(f"not a temperature: {argv[index]}") from None
                runs.append((temp, locked_record(load(argv[index + 1], argv[index + 2]))))
            with open(argv[2], "w") as stream:
                json.dump(choices(runs), stream, indent=1)
            return 0
        if len(argv) == 4 and argv[1] == "rules":
            print("\n".join(rule_lines(argv[2], argv[3])))
            return 0
        if len(argv) == 6 and argv[1] == "taps":
            try:
                top_tap_v = float(argv[5])
            except ValueError:
                raise MeasureError(f"not a voltage: {argv[5]}") from None
            print("\n".join(tap_lines(argv[2], read_values(argv[3], TAP_NAMES), parameters(argv[4]), top_tap_v)))
            return 0
        if len(argv) == 3 and argv[1] == "shift":
            print(figure("fscale", shift(sweep(read_values(argv[2], SWEEP_NAMES))), 6))
            return 0
        if len(argv) == 7 and argv[1] == "cases":
            rows = sweep(read_values(argv[2], SWEEP_NAMES))
            lock_checks, lock_failures = case_lines(judge_lock(rows, load(argv[3], argv[4])), "coldstart")
            fail_checks, fail_failures = case_lines(judge_fail(load(argv[5], argv[6])), "calfail")
            print("\n".join(lock_checks + fail_checks))
            print(figure("model_cases", len(lock_checks) + len(fail_checks)))
            print(figure("model_failures", lock_failures + fail_failures))
            return 0
    except MeasureError as error:
        print(f"coldstart: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
