import sys

from meas.table import MeasureError, figure, read

COLUMNS = ["time", "v(ref)", "v(fb)", "v(xpll.clk_div)", "v(vctrl)"]
MODEL_COLUMNS = ["time", "v(vctrl)"]
CARRIER_CYCLES = 24     # carrier cycles per feedback cycle
WINDOW_S = 0.5e-9       # averaging window of a vctrl reading at the end of a run, over the carrier ripple
AFTER_S = 1.5e-9        # vctrl is read this far from a reference edge, clear of the pump pulses
REF_PERIOD_S = 10e-9
SIZE_PCT = 25           # largest mismatch of the correction against the model's


def rising(times, values, level):
    """Rising crossings of level, by linear interpolation."""
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after:
            edges.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return edges


def mean(times, values, start, end):
    """Time average of a piecewise-linear waveform over start to end."""
    if start < times[0] or end > times[-1] or end <= start:
        raise MeasureError(f"vctrl window {start:.4g} to {end:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")

    def at(moment):
        for index in range(1, len(times)):
            if times[index] >= moment:
                span = times[index] - times[index - 1]
                share = (moment - times[index - 1]) / span if span > 0 else 1.0
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))] + [(time, value) for time, value in zip(times, values) if start < time < end]
    points.append((end, at(end)))
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (end - start)


def run(rows, vdd, cycles):
    """Edges and vctrl of one run. The first reference edge runs with the pump off and each of the cycles after
    it is judged: exactly one feedback edge within half a period of every reference edge, and exactly 24
    carrier cycles between consecutive feedback edges."""
    times = [row["time"] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time does not increase through the run")
    ref = rising(times, [row["v(ref)"] for row in rows], vdd / 2)
    feedback = rising(times, [row["v(fb)"] for row in rows], vdd / 2)
    carrier = rising(times, [row["v(xpll.clk_div)"] for row in rows], vdd / 2)
    if len(ref) < cycles + 1 or cycles < 2:
        raise MeasureError(f"{len(ref)} reference edges for {cycles} judged cycles, fewer than needed")
    ref = ref[:cycles + 1]
    period = (ref[-1] - ref[0]) / cycles
    matched = []
    for edge in ref:
        near = [other for other in feedback if edge - period / 2 <= other < edge + period / 2]
        matched.append(near[0] if len(near) == 1 else None)
    counts = [sum(1 for edge in carrier if start < edge <= end) if start is not None and end is not None else 0
              for start, end in zip(matched, matched[1:])]
    return {"times": times, "vctrl": [row["v(vctrl)"] for row in rows], "ref": ref, "matched": matched,
            "count": sum(counts), "count_ok": None not in matched and all(count == CARRIER_CYCLES for count in counts)}


def correction(times, vctrl, first, last):
    """vctrl just after the last judged reference edge less vctrl just before the first."""
    return (mean(times, vctrl, last + AFTER_S, last + AFTER_S + WINDOW_S)
            - mean(times, vctrl, first - AFTER_S - WINDOW_S, first - AFTER_S))


def size_figures(late_rows, early_rows, model_late_rows, model_early_rows, vdd, cycles, model_refs):
    """The correction of the late run less that of the early run, against the same from the model's runs.

    Taking the difference removes what both runs share: the oscillator's own error at the start vctrl and the
    pump's transients. The model's reference edges lie every 10 ns from the given first edge, which runs with
    the pump off as the transistors' first edge does."""
    corrections = []
    for rows in (late_rows, early_rows):
        one = run(rows, vdd, cycles)
        corrections.append(correction(one["times"], one["vctrl"], one["ref"][1], one["ref"][-1]))
    model = []
    for rows, first in zip((model_late_rows, model_early_rows), model_refs):
        times = [row["time"] for row in rows]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise MeasureError("time does not increase through the model's run")
        model.append(correction(times, [row["v(vctrl)"] for row in rows], first + REF_PERIOD_S,
                                first + cycles * REF_PERIOD_S))
    transistor, predicted = corrections[0] - corrections[1], model[0] - model[1]
    if transistor == 0:
        raise MeasureError("the late and early runs end with the same correction")
    mismatch = abs(predicted - transistor) / abs(transistor) * 100
    return [figure("check_correction_late_mv", corrections[0] * 1e3),
            figure("check_correction_early_mv", corrections[1] * 1e3),
            figure("check_correction_mv", transistor * 1e3),
            figure("check_model_correction_mv", predicted * 1e3),
            figure("check_correction_mismatch_pct", mismatch),
            figure("check_size_ok", int(mismatch <= SIZE_PCT))]


def figures(late_rows, early_rows, vdd, lock_offset, cycles):
    """The reference runs phase_error behind the locked position in one run and ahead of it in the other.

    The later reference leaves the feedback clock leading, so over the first judged cycle its run must hold
    the lower vctrl (DN), and the difference of the two runs' phase errors must shrink over the cycles. The
    end of the runs is not compared, because the loop may ring through zero error within ten cycles."""
    late, early = run(late_rows, vdd, cycles), run(early_rows, vdd, cycles)
    errors = {}
    for name, one in (("late", late), ("early", early)):
        errors[name] = [other - edge - lock_offset if other is not None else None
                        for edge, other in zip(one["ref"][1:], one["matched"][1:])]
    pairs = [(first, second) for first, second in zip(errors["late"], errors["early"])
             if first is not None and second is not None]

    # VCTRL OVER THE FIRST JUDGED CYCLE AND AT THE END
    start, end = late["ref"][1] + AFTER_S, late["ref"][2] - AFTER_S
    split = mean(late["times"], late["vctrl"], start, end) - mean(early["times"], early["vctrl"], start, end)
    before = late["ref"][1] - AFTER_S
    after = late["ref"][-1] + AFTER_S
    change = (mean(late["times"], late["vctrl"], after, after + WINDOW_S)
              - mean(late["times"], late["vctrl"], before - WINDOW_S, before))
    final = sum(mean(one["times"], one["vctrl"], one["ref"][-2], one["ref"][-1]) for one in (late, early)) / 2

    # A cycle without its feedback edge leaves the sign unjudged, which fails it.
    sign_ok = False
    splits = []
    if len(pairs) == cycles:
        splits = [pairs[0][0] - pairs[0][1], pairs[-1][0] - pairs[-1][1]]
        sign_ok = splits[0] < 0 and abs(splits[1]) < abs(splits[0]) and split < 0
    lines = [
        figure("check_count_ok", int(late["count_ok"] and early["count_ok"])),
        figure("check_sign_ok", int(sign_ok)),
        figure("check_count", late["count"]),
        figure("check_count_early", early["count"]),
        figure("check_vctrl_change_mv", change * 1e3),
        figure("check_vctrl_split_mv", split * 1e3),
        figure("check_vctrl_final_v", final, 6),
    ]
    if splits:
        lines += [figure("check_split_first_ps", splits[0] * 1e12), figure("check_split_last_ps", splits[1] * 1e12)]
    if errors["late"][0] is not None:
        lines.append(figure("check_error_first_ps", errors["late"][0] * 1e12))
    return lines


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text}") from None


def main(argv):
    if len(argv) != 10:
        print("usage: python3 -m meas.check check_late.txt check_early.txt VDD LOCK_OFFSET_S CYCLES "
              "model_late.txt model_early.txt MODEL_REF_LATE_S MODEL_REF_EARLY_S", file=sys.stderr)
        return 2
    try:
        vdd = number(argv[3], "VDD")
        lock_offset = number(argv[4], "LOCK_OFFSET_S")
        cycles = number(argv[5], "CYCLES")
        if cycles != int(cycles) or cycles < 1:
            raise MeasureError(f"CYCLES must be a positive whole number: {argv[5]}")
        model_refs = [number(argv[8], "MODEL_REF_LATE_S"), number(argv[9], "MODEL_REF_EARLY_S")]
        late, early = read(argv[1], COLUMNS), read(argv[2], COLUMNS)
        lines = figures(late, early, vdd, lock_offset, int(cycles))
        lines += size_figures(late, early, read(argv[6], MODEL_COLUMNS), read(argv[7], MODEL_COLUMNS), vdd,
                              int(cycles), model_refs)
    except MeasureError as error:
        print(f"check: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
