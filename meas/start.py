import math
import sys

from meas.table import MeasureError, command, figure, read

COLUMNS = ["temp_c", "code", "vctrl_v", "vdd_v", "stop_s", "amp_v", "amp_before_v", "adc_high_v", "adc_low_v",
           "start_s"]
TEMPS = {-40: "cold", 125: "hot"}   # every table holds both extremes, and no other temperature
CODES = range(32)
ENDS = (0.2, 1.6)       # vctrl points every table must hold
RAIL = 0.1              # clk_adc must come within 10 % of vdd of each rail
SETTLED = 0.02          # largest change of amplitude between the last two windows


def grid(rows):
    """{(temp, code, vctrl): row} holding every code at every vctrl of the table at both temperatures, once each."""
    points = {}
    for row in rows:
        if not all(math.isfinite(value) for value in row.values()):
            raise MeasureError(f"code {row['code']:g} at vctrl {row['vctrl_v']:g} V: a value is not finite")
        temp = row["temp_c"]
        if temp not in TEMPS:
            raise MeasureError(f"temperature {temp:g} C is not one of {', '.join(f'{t} C' for t in TEMPS)}")
        code = row["code"]
        if code != round(code) or round(code) not in CODES:
            raise MeasureError(f"code {code:g} is not a bank code")
        key = (int(temp), int(round(code)), round(row["vctrl_v"], 3))
        where = f"code {key[1]} at vctrl {key[2]:g} V and {key[0]} C"
        if key in points:
            raise MeasureError(f"{where} is given twice")
        if not row["vdd_v"] > 0:
            raise MeasureError(f"{where}: no supply level")
        points[key] = row
    for temp in TEMPS:
        if not any(key[0] == temp for key in points):
            raise MeasureError(f"no point at {temp} C")
    levels = sorted({key[2] for key in points})
    for end in ENDS:
        if end not in levels:
            raise MeasureError(f"no point at vctrl {end:g} V")
    missing = [f"{code} at {vctrl:g} V and {temp} C" for temp in TEMPS for vctrl in levels for code in CODES
               if (temp, code, vctrl) not in points]
    if missing:
        shown = ", ".join(missing[:4]) + (" and more" if len(missing) > 4 else "")
        raise MeasureError(f"{len(missing)} points missing: code {shown}")
    return points


def clocks(row):
    vdd = row["vdd_v"]
    return row["adc_high_v"] >= (1 - RAIL) * vdd and row["adc_low_v"] <= RAIL * vdd


def amplitude(key, row):
    """Differential peak amplitude once started, and zero where clk_adc does not swing rail to rail."""
    if not clocks(row):
        return 0.0
    where = f"code {key[1]} at vctrl {key[2]:g} V and {key[0]} C"
    amp = row["amp_v"]
    if not amp > 0:
        raise MeasureError(f"{where}: the buffer clocks but no amplitude was measured")
    if abs(amp - row["amp_before_v"]) > SETTLED * amp:
        raise MeasureError(f"{where}: the amplitude still moves at {row['stop_s'] * 1e9:g} ns")
    if not row["start_s"] > 0:
        raise MeasureError(f"{where}: the buffer clocks but no start time was measured")
    return amp


def figures(rows):
    points = grid(rows)
    keys = sorted(points)
    amps = {key: amplitude(key, points[key]) for key in keys}
    weakest = min(keys, key=lambda key: amps[key])
    lines = [
        figure("amp_min_v", amps[weakest]),
        figure("amp_min_code", weakest[1]),
        figure("amp_min_vctrl_v", weakest[2], 3),
        figure("amp_min_temp_c", weakest[0]),
    ]
    for temp, name in TEMPS.items():
        lines.append(figure(f"amp_min_{name}_v", min(amps[key] for key in keys if key[0] == temp)))
    lines += [
        figure("not_started", sum(1 for amp in amps.values() if amp == 0)),
        figure("points", len(keys)),
    ]
    running = [key for key in keys if amps[key] > 0]
    if running:
        slowest = max(running, key=lambda key: points[key]["start_s"])
        lines += [
            figure("start_max_ns", points[slowest]["start_s"] * 1e9),
            figure("start_max_code", slowest[1]),
            figure("start_max_vctrl_v", slowest[2], 3),
            figure("start_max_temp_c", slowest[0]),
        ]
    return lines


def measure(path):
    return figures(read(path, COLUMNS))


def main(argv):
    return command(argv, "start", ["start.tsv"], measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
