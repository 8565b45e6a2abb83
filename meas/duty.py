import sys

from meas.table import MeasureError, command, figure, read, read_values

SETUP_NAMES = ["vdd_v", "period_s", "settle_s", "amp_small_v", "amp_large_v"]
COLUMNS = ["time", "v(clk_adc)"]
PERIODS = 20            # whole carrier periods averaged
PERIOD_TOLERANCE = 0.1  # a period this far from the carrier's means a lost or extra edge
RAIL = 0.1              # each period must reach within this share of vdd of both rails


def crossings(times, values, level):
    """(rising, falling) crossing times of level, by linear interpolation."""
    rising, falling = [], []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        moment = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
        (rising if after >= 0 else falling).append(moment)
    return rising, falling


def duty_pct(times, values, vdd, period, settle, periods=PERIODS):
    """Share of time above vdd/2 over whole periods from the first rising edge after settle."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("the waveform has too few points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the time column does not increase")
    rising, falling = crossings(times, values, vdd / 2)
    rising = [moment for moment in rising if moment >= settle]
    if len(rising) < periods + 1:
        raise MeasureError(f"{len(rising)} rising edges after {settle:g} s, {periods + 1} needed")
    edges = rising[:periods + 1]
    high = 0.0
    for start, end in zip(edges, edges[1:]):
        if abs(end - start - period) > PERIOD_TOLERANCE * period:
            raise MeasureError(f"a period of {end - start:.4g} s at {start:.4g} s, the carrier's is {period:.4g} s")
        inside = [moment for moment in falling if start < moment < end]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period at {start:.4g} s")
        swing = [value for moment, value in zip(times, values) if start <= moment <= end]
        if min(swing) > RAIL * vdd or max(swing) < (1 - RAIL) * vdd:
            raise MeasureError(f"the output does not reach both rails in the period at {start:.4g} s")
        high += inside[0] - start
    return 100 * high / (edges[-1] - edges[0])


def worst(duties):
    """The duty further from 50 %."""
    return max(duties, key=lambda duty: abs(duty - 50))


def setup(path):
    values = {}
    for name, value in read_values(path, SETUP_NAMES):
        if name in values:
            raise MeasureError(f"{name} is given twice")
        values[name] = value
    missing = [name for name in SETUP_NAMES if name not in values]
    if missing:
        raise MeasureError(f"no {', '.join(missing)}")
    for name in ("vdd_v", "period_s", "amp_small_v", "amp_large_v"):
        if not values[name] > 0:
            raise MeasureError(f"{name} must be positive")
    return values


def measure(setup_path, small_path, large_path):
    values = setup(setup_path)
    duties = []
    for path in (small_path, large_path):
        rows = read(path, COLUMNS)
        duties.append(duty_pct([row["time"] for row in rows], [row["v(clk_adc)"] for row in rows],
                               values["vdd_v"], values["period_s"], values["settle_s"]))
    return [
        figure("duty_pct", worst(duties)),
        figure("duty_small_pct", duties[0]),
        figure("duty_large_pct", duties[1]),
        figure("amp_small_v", values["amp_small_v"]),
        figure("amp_large_v", values["amp_large_v"]),
    ]


def main(argv):
    return command(argv, "duty", ["duty_setup.txt", "duty_small.txt", "duty_large.txt"], measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
