import sys

from meas import tune
from meas.table import command, read


def measure(path):
    return tune.tap_figures(read(path, tune.TAP_COLUMNS))


def main(argv):
    return command(argv, "taps", ["taps.tsv"], measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
