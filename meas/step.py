import sys

from meas.lock import SETTLED_PS, WINDOW, offsets, times
from meas.ramp import read_vcd, rising
from meas.table import MeasureError, figure, read_values

MARGIN = 1.5            # longest transistor settling seen, as a multiple of the model's


def edge_lines(changes, start=0.0):
    """The edge file of benches/loop.sp from the digital reference and feedback edges: each reference edge from
    start on with the offset of the nearest feedback edge (1 s where none lies within half a period), then every
    feedback edge."""
    ref = [edge for edge in rising(changes["ref_d"]) if edge >= start]
    feedback = rising(changes["fb_d"])
    if len(ref) < 2 or not feedback:
        raise MeasureError(f"{len(ref)} reference and {len(feedback)} feedback edges")
    period = (ref[-1] - ref[0]) / (len(ref) - 1)
    lines = []
    for edge in ref:
        nearest = min(feedback, key=lambda other: abs(other - edge))
        offset = nearest - edge if abs(nearest - edge) < period / 2 else 1.0
        lines += [f"ref_edge = {edge:.12e}", f"fb_offset = {offset:.9e}"]
    lines += [f"fb_edge = {edge:.12e}" for edge in feedback]
    return lines


def settling(edges):
    """Settling time (to within SETTLED_PS of the final offset, as meas.lock defines it) and the final offset."""
    ref, feedback = times(edges, "ref_edge"), times(edges, "fb_edge")
    if len(ref) <= WINDOW:
        raise MeasureError(f"the run holds {len(ref)} reference edges, fewer than the {WINDOW + 1} judged")
    pairs, period = offsets(ref, feedback, [value for key, value in edges if key == "fb_offset"])
    if any(pair is None for pair in pairs[-WINDOW:]):
        raise MeasureError("a feedback edge is missing in the last reference cycles, so the loop is not locked")
    final = pairs[-1]
    late = [index for index, pair in enumerate(pairs)
            if pair is None or abs(pair - final) * 1e12 > SETTLED_PS]
    if late and late[-1] >= len(pairs) - WINDOW:
        raise MeasureError("the offset is still moving in the last reference cycles, so the run is too short to settle")
    settled = ref[late[-1] + 1] if late else ref[0]
    return (settled - ref[0]) * 1e9, final * 1e12, period


def overshoot(samples):
    """Largest excursion of vctrl beyond its final value, as a share of the initial distance from it (percent)."""
    values = [value for _, value in samples]
    if len(values) <= WINDOW:
        raise MeasureError(f"{len(values)} vctrl samples, fewer than the {WINDOW + 1} needed")
    final = sum(values[-WINDOW:]) / WINDOW
    distance = final - values[0]
    if abs(distance) < 1e-3:
        raise MeasureError(f"vctrl moves {distance * 1e3:.3g} mV from start to end, too little to judge overshoot")
    beyond = max((value - final) * (1 if distance > 0 else -1) for value in values)
    return max(beyond, 0.0) / abs(distance) * 100, final, values[0]


def run_length(settle_ns, period):
    """Run from the first reference edge (ns) that shows a transistor settling of up to MARGIN times the model's
    settle_ns, and the judged cycles after it."""
    return MARGIN * settle_ns + WINDOW * period * 1e9


def mismatch(model, transistor):
    """Model against transistors, relative to the transistor figure (percent)."""
    if transistor == 0:
        raise MeasureError("a transistor figure of zero leaves the mismatch undefined")
    return abs(model - transistor) / abs(transistor) * 100


def figures(edges, samples):
    settle_ns, offset_ps, period = settling(edges)
    overshoot_pct, final, start = overshoot(samples)
    run_ns = run_length(settle_ns, period)
    return [figure("settle_ns", settle_ns), figure("overshoot_pct", overshoot_pct), figure("offset_ps", offset_ps),
            figure("vctrl_start_v", start), figure("vctrl_final_v", final), figure("run_ns", run_ns)]


def line_fit(edges):
    """Period of a straight line through the edges and the largest distance of an edge from it."""
    count = len(edges)
    if count < 3:
        raise MeasureError(f"{count} feedback edges, too few for a period")
    mean_index, mean_time = (count - 1) / 2, sum(edges) / count
    slope = (sum((index - mean_index) * (edge - mean_time) for index, edge in enumerate(edges))
             / sum((index - mean_index) ** 2 for index in range(count)))
    residual = max(abs(edge - mean_time - slope * (index - mean_index)) for index, edge in enumerate(edges))
    return slope, residual


def resolution(changes, fitted_hz, start=20e-9):
    """Frequency error of the production resolution and of the carrier-resolved oscillator against the fitted
    frequency, and how far the two chains' feedback edges move against each other."""
    if not fitted_hz > 0:
        raise MeasureError("no fitted frequency")
    model = [edge for edge in rising(changes["fb_d"]) if edge > start]
    full = [edge for edge in rising(changes["fb_full_d"]) if edge > start]
    model_period, model_jitter = line_fit(model)
    full_period, full_jitter = line_fit(full)
    gaps = [edge - min(full, key=lambda other: abs(other - edge)) for edge in model]
    return [figure("model_f_error_ppm", (24 / model_period / fitted_hz - 1) * 1e6),
            figure("carrier_f_error_ppm", (24 / full_period / fitted_hz - 1) * 1e6),
            figure("model_edge_jitter_ps", model_jitter * 1e12),
            figure("prescale_edge_spread_ps", (max(gaps) - min(gaps)) * 1e12)]


def parameters(path):
    """{name: value} of a fitted parameter file's .param lines."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, words in enumerate(lines, start=1):
        if len(words) != 2 or words[0] != ".param" or words[1].count("=") != 1:
            raise MeasureError(f"{path} line {number}: not a .param line")
        name, text = words[1].split("=")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {text}") from None
    return values


def frequency(values, code, vctrl):
    """The oscillator's fitted frequency at the file's own temperature, as the model computes it in DC."""
    temp = values["model_temp"]
    weights = {"cold": (temp - 27) * (temp - 125) / ((-40 - 27) * (-40 - 125)),
               "room": (temp + 40) * (temp - 125) / ((27 + 40) * (27 - 125)),
               "hot": (temp + 40) * (temp - 27) / ((125 + 40) * (125 - 27))}
    u = min(max(vctrl - 0.9, -0.7), 0.7)
    reference = int(round(values["osc_code_ref"]))
    inverse = sum(weight * values[f"osc_{name}_{order}"] * u ** order
                  for name, weight in weights.items() for order in range(7))
    inverse += sum(values[f"osc_kb{bit}"] * (((code >> bit) & 1) - ((reference >> bit) & 1)) for bit in range(5))
    if inverse <= 0:
        raise MeasureError(f"code {code} at {vctrl:g} V has no frequency")
    return inverse ** -0.5


def start_vctrl(values, code, error, target=2.4e9, low=0.2, high=1.6):
    """vctrl that puts the code at target * (1 + error), by bisection over the fitted span."""
    goal = target * (1 + error)
    if not frequency(values, code, low) < goal < frequency(values, code, high):
        raise MeasureError(f"code {code} does not reach {goal / 1e9:.4f} GHz between {low} and {high} V")
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if frequency(values, code, middle) < goal else (low, middle)
    return (low + high) / 2


def slope(values, code, vctrl, step=5e-3):
    """Local gain of the fitted curve at vctrl, by a central difference."""
    return (frequency(values, code, vctrl + step) - frequency(values, code, vctrl - step)) / (2 * step)


def first_edge(changes, after):
    found = [edge for edge in rising(changes["fb_d"]) if edge > after]
    if not found:
        raise MeasureError(f"no feedback edge after {after:g} s")
    return found[0]


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "start":
            try:
                code, error = int(argv[3]), float(argv[4])
            except ValueError:
                raise MeasureError(f"not a code and an error: {argv[3]} {argv[4]}") from None
            try:
                values = parameters(argv[2])
                vctrl = start_vctrl(values, code, error)
                print("\n".join([figure("vctrl_start_v", vctrl, 6),
                                  figure("f_start_hz", frequency(values, code, vctrl), 9),
                                  figure("kvco_start_hz_per_v", slope(values, code, vctrl), 6)]))
            except KeyError as missing:
                raise MeasureError(f"{argv[2]} holds no {missing}") from None
            return 0
        if len(argv) == 4 and argv[1] == "first":
            try:
                after = float(argv[3])
            except ValueError:
                raise MeasureError(f"not a time: {argv[3]}") from None
            print(figure("first_fb_s", first_edge(read_vcd(argv[2], ["fb_d"]), after), 12))
            return 0
        if len(argv) == 4 and argv[1] == "resolution":
            fitted = [value for _, value in read_values(argv[3], ["fitted_hz"])]
            print("\n".join(resolution(read_vcd(argv[2], ["fb_d", "fb_full_d"]), fitted[-1])))
            return 0
        if len(argv) == 5 and argv[1] == "edges":
            try:
                start = float(argv[4])
            except ValueError:
                raise MeasureError(f"not a start time: {argv[4]}") from None
            text = "\n".join(edge_lines(read_vcd(argv[2], ["ref_d", "fb_d"]), start)) + "\n"
            with open(argv[3], "w") as stream:
                stream.write(text)
            return 0
        if len(argv) == 6 and argv[1] == "mismatch":
            try:
                settle_model, settle_transistor, overshoot_model, overshoot_transistor = map(float, argv[2:])
            except ValueError:
                raise MeasureError(f"not four figures: {' '.join(argv[2:])}") from None
            print("\n".join([figure("settle_mismatch_pct", mismatch(settle_model, settle_transistor)),
                              figure("overshoot_mismatch_pct", mismatch(overshoot_model, overshoot_transistor))]))
            return 0
        if len(argv) == 3:
            lines = figures(read_values(argv[1], ["ref_edge", "fb_offset", "fb_edge"]), read_values(argv[2], ["vctrl_v"]))
            print("\n".join(lines))
            return 0
    except MeasureError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m meas.step edges.txt vctrl.txt\n       python3 -m meas.step edges events.vcd edges.txt START_S\n"
          "       python3 -m meas.step resolution sweep.vcd fitted.txt\n"
          "       python3 -m meas.step first step_first.vcd AFTER_S\n"
          "       python3 -m meas.step start model_params.spice CODE ERROR\n"
          "       python3 -m meas.step mismatch SETTLE_MODEL SETTLE_TRANSISTOR OVERSHOOT_MODEL OVERSHOOT_TRANSISTOR",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
