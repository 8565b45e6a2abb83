import sys

from meas.table import command, figure, read
from meas.tune import RANGE, at, by_code, inside

COLUMNS = ["code", "vctrl_v", "freq_hz"]


def top(rows):
    """(frequency, code, vctrl) of the highest point over the codes within the tuning range.
    Each code's sweep must reach both ends of the range."""
    best = None
    for code, points in sorted(by_code(rows).items()):
        at(points, RANGE[0])
        at(points, RANGE[1])
        for volts, freq, *_ in inside(points, *RANGE):
            if best is None or freq > best[0]:
                best = (freq, code, volts)
    return best


def measure(extracted_path, schematic_path):
    extracted, code, volts = top(read(extracted_path, COLUMNS))
    schematic = top(read(schematic_path, COLUMNS))[0]
    return [
        figure("f_high_ghz", extracted / 1e9),
        figure("f_high_code", code),
        figure("f_high_vctrl_v", volts, 3),
        figure("f_high_schematic_ghz", schematic / 1e9),
        figure("extraction_shift_pct", 100 * (extracted / schematic - 1)),
    ]


def main(argv):
    return command(argv, "tank_tune", ["tune_extracted.tsv", "tune_schematic.tsv"], measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
