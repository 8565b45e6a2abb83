import csv
import statistics
import sys

from meas.table import MeasureError

ROW = "duty"


def samples(path):
    """Duty of every mismatch sample in signoff's values.csv, by corner and operating point."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise MeasureError(f"{path} has no header row,where,value")
    duties = {}
    for number, fields in enumerate(rows[1:], start=2):
        if not fields or fields[0] != ROW:
            continue
        words = fields[1].split() if len(fields) > 2 else []
        if len(words) < 3 or words[-2] != "sample" or not words[-1].isdigit():
            raise MeasureError(f"{path} line {number}: not a sample of {ROW}: {','.join(fields)}")
        try:
            duties.setdefault(" ".join(words[:-2]), []).append(float(fields[2]))
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {fields[2]}") from None
    if not duties:
        raise MeasureError(f"{path} holds no sample of {ROW}")
    return duties


def spread(duties):
    """Lines of mean, sigma and mean less and plus three sigma for each corner."""
    lines = []
    for corner, values in duties.items():
        if len(values) < 2:
            raise MeasureError(f"{corner} has {len(values)} sample, a sigma needs two")
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        lines.append(f"{corner}: mean {mean:.2f} %, sigma {sigma:.3f} %, mean less and plus three sigma "
                     f"{mean - 3 * sigma:.2f} to {mean + 3 * sigma:.2f} %, {len(values)} samples from "
                     f"{min(values):.2f} to {max(values):.2f} %")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.duty_spread values.csv", file=sys.stderr)
        return 2
    try:
        lines = spread(samples(argv[1]))
    except MeasureError as error:
        print(f"duty_spread: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
