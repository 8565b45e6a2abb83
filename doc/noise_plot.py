"""Phase noise at the ADC clock by source, from the noise bench of one run.

usage: python3 doc/noise_plot.py SPEC_FOLDER RUN_NAME
SPEC_FOLDER is the run's spec folder (build/signoff/pll/spec of a whole run), and RUN_NAME names the run on
the plot. Writes doc/noise_tt.png.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas.noise import SOURCES  # noqa: E402
from meas.table import MeasureError, read  # noqa: E402

LABELS = {"osc": "oscillator", "taps": "varactor taps", "pump": "pump legs", "steer": "replica by charge sharing", "filter": "filter resistor",
          "ref": "reference (assumed)", "div": "divider", "buf": "buffer"}


def plot(spec, run, out):
    rows = read(spec / "noise" / "tt" / "noise_spectra.tsv", ["freq_hz", "total", "osc_free"] + SOURCES)
    freqs = [row["freq_hz"] for row in rows]

    figure, axes = plt.subplots(figsize=(7.0, 4.2))
    axes.semilogx(freqs, [row["osc_free"] for row in rows], color="grey", linestyle="--", linewidth=1,
                  label="oscillator, free-running")
    for name in SOURCES:
        axes.semilogx(freqs, [row[name] for row in rows], linewidth=1, label=LABELS[name])
    axes.semilogx(freqs, [row["total"] for row in rows], color="black", linewidth=1.6, label="total")
    axes.set_ylim(-170, -80)
    axes.set_xlabel("offset from 2.4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, an estimate from sensitivities and .noise\nnoise bench, tt, {run}",
                   fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        plot(pathlib.Path(argv[1]), argv[2], pathlib.Path(__file__).parent / "noise_tt.png")
    except MeasureError as error:
        print(f"noise_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
