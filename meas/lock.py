import sys

from meas.table import MeasureError, command, figure, read_values

WINDOW = 20             # reference cycles judged at the end of the run
SETTLED_PS = 5.0        # deviation that counts as settled
DRIFT_CYCLES = 5        # offsets averaged at each end of the judged window
DRIFT_PS = 1.0          # largest move between the two ends of a settled window
BLOCKS = ["bias", "core", "buffer", "divider", "pfd", "pump", "comparator"]     # supply feeds in circuits/pll.spice
SUPPLY_MATCH = 0.01     # largest share by which the blocks' sum may miss the supply's total


def times(pairs, name):
    """Edge times of one signal; a zero is a measure that found no edge and is dropped."""
    found = sorted(value for key, value in pairs if key == name and value > 0)
    if len(found) < 2:
        raise MeasureError(f"fewer than two edges named {name}")
    return found


def level(pairs, name):
    found = [value for key, value in pairs if key == name]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} values of {name}, not one")
    return found[0]


def offsets(ref, feedback, measured):
    """Feedback minus reference edge time for each reference edge, or None where no feedback edge lies within half a period.

    Offsets measured directly by the deck keep their full precision, where edge times carry only seven digits
    (1 ps at 2.5 us); without them the nearest feedback edge is taken."""
    period = (ref[-1] - ref[0]) / (len(ref) - 1)
    if measured:
        if len(measured) != len(ref):
            raise MeasureError(f"{len(measured)} feedback offsets for {len(ref)} reference edges")
        return [offset if abs(offset) < period / 2 else None for offset in measured], period
    pairs = []
    for edge in ref:
        nearest = min(feedback, key=lambda other: abs(other - edge))
        pairs.append(nearest - edge if abs(nearest - edge) < period / 2 else None)
    return pairs, period


def drift(pairs):
    """Mean of the judged window's last DRIFT_CYCLES offsets less the mean of its first, or None where the window
    misses a feedback edge.

    Each settling is read against its own run's last offset, so a window that still moves would read a small
    lock figure on a truncated tail."""
    window = pairs[-WINDOW:]
    if any(pair is None for pair in window):
        return None
    return sum(window[-DRIFT_CYCLES:]) / DRIFT_CYCLES - sum(window[:DRIFT_CYCLES]) / DRIFT_CYCLES


def slip_count(ref, feedback, period):
    """Feedback edges less reference edges from half a period before the first reference edge to half a period
    after the last, so that the free-running oscillator ahead of the reference is not counted."""
    counted = sum(1 for edge in feedback if ref[0] - period / 2 <= edge < ref[-1] + period / 2)
    return abs(counted - len(ref))


def figures(edges, levels):
    """The lock figures. lock_error_ps is left out where the judged window still drifts, so that its row fails
    for want of a figure; window_settled (1 or 0) says which."""
    ref, feedback = times(edges, "ref_edge"), times(edges, "fb_edge")
    if len(ref) <= WINDOW:
        raise MeasureError(f"the run holds {len(ref)} reference edges, fewer than the {WINDOW + 1} judged")
    pairs, period = offsets(ref, feedback, [value for key, value in edges if key == "fb_offset"])
    final = pairs[-1]
    if final is None:
        error_ps, final_ps, settle = period / 2 * 1e12, float("nan"), ref[-1]
    else:
        deviations = [abs(pair - final) if pair is not None else period / 2 for pair in pairs]
        error_ps = max(deviations[-WINDOW:]) * 1e12
        final_ps = final * 1e12
        late = [index for index, deviation in enumerate(deviations) if deviation * 1e12 > SETTLED_PS]
        settle = ref[late[-1] + 1] if late and late[-1] + 1 < len(ref) else (ref[-1] if late else ref[0])
    moved = drift(pairs)
    settled = moved is not None and abs(moved) * 1e12 <= DRIFT_PS

    # A window with a missing feedback edge is unlocked, and keeps the half period as its lock figure.
    lines = []
    if settled or moved is None:
        lines.append(figure("lock_error_ps", error_ps))
    if moved is not None:
        lines.append(figure("drift_ps", moved * 1e12))
    lines += [
        figure("window_settled", int(settled)),
        figure("settle_ns", (settle - ref[0]) * 1e9),
        figure("offset_ps", final_ps),
        figure("slips", slip_count(ref, feedback, period)),
        figure("ref_period_ns", period * 1e9),
        figure("vctrl_final_v", level(levels, "vctrl_v")),
        figure("power_mw", level(levels, "power_w") * 1e3),
    ]
    return lines


def supply(pairs, vdd):
    """Average supply current and power of each block from its feed, and their sum against the supply's own total.

    A name given several times (one value for each run) is averaged. The blocks must add up to the total within
    SUPPLY_MATCH, so that no feed is missed or counted twice."""
    if not vdd > 0:
        raise MeasureError(f"the supply of {vdd} V is not positive")
    values = {}
    for name, value in pairs:
        values.setdefault(name, []).append(value)
    counts = {len(found) for found in values.values()}
    missing = [name for name in ["i_" + block for block in BLOCKS] + ["i_total"] if name not in values]
    if missing:
        raise MeasureError(f"no value of {', '.join(missing)}")
    if len(counts) != 1:
        raise MeasureError("the blocks and the total are not given for the same runs")
    mean = {name: sum(found) / len(found) for name, found in values.items()}
    total = mean["i_total"]
    summed = sum(mean["i_" + block] for block in BLOCKS)
    if not total > 0 or abs(summed - total) > SUPPLY_MATCH * total:
        raise MeasureError(f"the blocks draw {summed * 1e3:.4g} mA, the supply gives {total * 1e3:.4g} mA")
    lines = []
    for block in BLOCKS:
        lines += [figure(f"i_vdd_{block}_ma", mean["i_" + block] * 1e3),
                  figure(f"p_{block}_mw", mean["i_" + block] * vdd * 1e3)]
    lines += [figure("p_blocks_mw", summed * vdd * 1e3), figure("p_supply_mw", total * vdd * 1e3)]
    return lines


def main(argv):
    if len(argv) == 4 and argv[1] == "supply":
        try:
            try:
                vdd = float(argv[3])
            except ValueError:
                raise MeasureError(f"not a supply voltage: {argv[3]}") from None
            lines = supply(read_values(argv[2], ["i_" + block for block in BLOCKS] + ["i_total"]), vdd)
        except MeasureError as error:
            print(f"lock: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    return command(argv, "lock", ["edges.txt", "levels.txt"], lambda edges, levels: figures(
        read_values(edges, ["ref_edge", "fb_edge", "fb_offset"]), read_values(levels, ["vctrl_v", "power_w"])))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
