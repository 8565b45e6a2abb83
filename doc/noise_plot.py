"""Phase noise at the ADC clock by source and the free-running oscillator by device group, from the noise
bench of one run.

usage: python3 doc/noise_plot.py SPEC_FOLDER RUN_NAME
SPEC_FOLDER is the run's spec folder (build/signoff/pll/spec of a whole run), and RUN_NAME names the run on
the plot. Writes doc/noise_tt.png.
"""

import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas.noise import SOURCES  # noqa: E402
from meas.table import MeasureError, read  # noqa: E402

LABELS = {"osc": "oscillator", "taps": "varactor taps", "pump": "pump legs", "steer": "replica by charge sharing", "filter": "filter resistor",
          "ref": "reference (assumed)", "div": "divider", "buf": "buffer"}


GROUP_LABELS = {"nmos_p": "NMOS pair, outp side", "nmos_n": "NMOS pair, outn side", "pmos_p": "PMOS pair, outp side",
                "pmos_n": "PMOS pair, outn side", "tail": "tail", "tail_bias": "tail's mirror and filter",
                "bias": "bias block", "bank": "bank switches", "taps": "taps' follower and ladder", "coil": "coil",
                "buses": "tank buses", "buffer": "buffer"}
SHOWN_DB = -15      # a group within this of the oscillator's total somewhere gets its own line


def group_label(name):
    if name.startswith("varactor_"):
        _, section, side = name.split("_")
        return f"varactor {section}, out{side} side"
    return GROUP_LABELS.get(name, name)


def power_sum(levels):
    total = sum(10 ** (level / 10) for level in levels if level != float("-inf"))
    return 10 * math.log10(total) if total > 0 else float("-inf")


def plot(spec, run, out):
    rows = read(spec / "noise" / "tt" / "noise_spectra.tsv", ["freq_hz", "total", "osc_free"] + SOURCES)
    freqs = [row["freq_hz"] for row in rows]
    groups = [name[len("free_"):] for name in rows[0] if name.startswith("free_")]
    if not groups:
        raise MeasureError(f"{spec}: noise_spectra.tsv has no oscillator group")

    figure, (loop_axes, osc_axes) = plt.subplots(1, 2, figsize=(11.0, 4.4))
    loop_axes.semilogx(freqs, [row["osc_free"] for row in rows], color="grey", linestyle="--", linewidth=1,
                       label="oscillator, free-running")
    for name in SOURCES:
        loop_axes.semilogx(freqs, [row[name] for row in rows], linewidth=1, label=LABELS[name])
    loop_axes.semilogx(freqs, [row["total"] for row in rows], color="black", linewidth=1.6, label="total")
    loop_axes.set_title("PLL by source", fontsize=9)
    loop_axes.set_ylim(-170, -70)
    loop_axes.legend(fontsize=7, ncol=2, loc="upper right")

    shown = [name for name in groups
             if any(row[f"free_{name}"] >= row["osc_free"] + SHOWN_DB for row in rows)]
    rest = [name for name in groups if name not in shown]
    osc_axes.semilogx(freqs, [row["osc_free"] for row in rows], color="black", linewidth=1.6, label="oscillator")
    for name in shown:
        osc_axes.semilogx(freqs, [row[f"free_{name}"] for row in rows], linewidth=1, label=group_label(name))
    if rest:
        osc_axes.semilogx(freqs, [power_sum(row[f"free_{name}"] for name in rest) for row in rows], color="grey",
                          linewidth=1, linestyle=":", label=f"{len(rest)} other groups")
    osc_axes.set_title("free-running oscillator by device group", fontsize=9)
    osc_axes.set_ylim(-170, -40)
    osc_axes.legend(fontsize=7, ncol=2, loc="lower left")

    for axes in (loop_axes, osc_axes):
        axes.set_xlabel("offset from 2.4 GHz (Hz)")
        axes.set_ylabel("L(f) (dBc/Hz)")
        axes.grid(alpha=0.3, which="both")
    figure.suptitle(f"Phase noise, an estimate from sensitivities and .noise, noise bench, tt, {run}", fontsize=9)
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
