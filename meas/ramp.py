import sys

from meas.table import MeasureError, figure, read_values

WINDOW_NAMES = ["ramp_start_s", "ramp_stop_s", "vctrl_min_v", "vctrl_max_v"]


def read_vcd(path, names):
    """{name: [(time_s, value), ...]} of the scalar signals named, from a value change dump."""
    try:
        with open(path) as stream:
            words = stream.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    scale, codes, position = None, {}, 0
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    while position < len(words) and words[position] != "$enddefinitions":
        word = words[position]
        if word == "$timescale":
            text = "".join(words[position + 1:words.index("$end", position)])
            digits = text.rstrip("afmnpsu")
            if text[len(digits):] not in units or digits not in ("1", "10", "100"):
                raise MeasureError(f"{path}: unknown timescale {text}")
            scale = int(digits) * units[text[len(digits):]]
        elif word == "$var":
            if len(words) < position + 6 or words[position + 2] != "1":
                raise MeasureError(f"{path}: only one-bit signals are read")
            codes[words[position + 3]] = words[position + 4]
        position += 1
    if scale is None or position >= len(words):
        raise MeasureError(f"{path}: no timescale or no end of definitions")
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise MeasureError(f"{path} holds no signal {', '.join(missing)}")
    changes = {name: [] for name in names}
    time = 0.0
    for word in words[position + 2:]:
        if word.startswith("#"):
            try:
                time = int(word[1:]) * scale
            except ValueError:
                raise MeasureError(f"{path}: not a time: {word}") from None
        elif word.startswith("$"):
            continue
        elif len(word) >= 2 and word[0] in "01xXzZ" and word[1:] in codes:
            name = codes[word[1:]]
            if name in changes:
                changes[name].append((time, word[0].lower()))
        else:
            raise MeasureError(f"{path}: not a value change: {word}")
    return changes


def rising(changes):
    """Times at which a signal goes from 0 to 1."""
    edges, last = [], None
    for time, value in changes:
        if value == "1" and last == "0":
            edges.append(time)
        last = value
    return edges


def slips(ref, feedback, start, stop):
    """Cycle slips between start and stop: changes of the feedback edge count less the reference edge count,
    taken halfway between reference edges, where a locked feedback edge never lies."""
    inside = [edge for edge in ref if start <= edge <= stop]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} reference edges between {start:g} and {stop:g} s")
    total, last = 0, None
    for first, second in zip(inside, inside[1:]):
        middle = (first + second) / 2
        lead = sum(1 for edge in feedback if edge <= middle) - sum(1 for edge in ref if edge <= middle)
        if last is not None:
            total += abs(lead - last)
        last = lead
    return total, len(inside)


def figures(runs):
    """runs: [(changes, window pairs)] of each ramp; slips add up, vctrl takes the extremes of all runs."""
    total, cycles, lows, highs = 0, 0, [], []
    for changes, window in runs:
        values = dict(window)
        if len(values) != len(WINDOW_NAMES) or len(window) != len(WINDOW_NAMES):
            raise MeasureError(f"a ramp window needs each of {', '.join(WINDOW_NAMES)} once")
        if not 0 < values["vctrl_min_v"] <= values["vctrl_max_v"]:
            raise MeasureError(f"vctrl over the ramp reads {values['vctrl_min_v']:g} to {values['vctrl_max_v']:g} V")
        count, edges = slips(rising(changes["ref_d"]), rising(changes["fb_d"]), values["ramp_start_s"], values["ramp_stop_s"])
        total += count
        cycles += edges
        lows.append(values["vctrl_min_v"])
        highs.append(values["vctrl_max_v"])
    return [figure("ramp_slips", total), figure("ramp_cycles", cycles),
            figure("ramp_vctrl_min_v", min(lows)), figure("ramp_vctrl_max_v", max(highs))]


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print("usage: python3 -m meas.ramp events.vcd window.txt [events.vcd window.txt ...]", file=sys.stderr)
        return 2
    try:
        runs = [(read_vcd(argv[index], ["ref_d", "fb_d"]), read_values(argv[index + 1], WINDOW_NAMES))
                for index in range(1, len(argv), 2)]
        lines = figures(runs)
    except MeasureError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
