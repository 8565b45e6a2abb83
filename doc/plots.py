# usage: python3 doc/plots.py SPEC_FOLDER RUN_NAME

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas.table import MeasureError, read, read_values  # noqa: E402

REF_PERIOD_S = 10e-9
SIZE = (7.0, 4.2)
DPI = 100


def printed(path, name):
    return [value for _, value in read_values(path, [name])]


def tuning(spec, run, out):
    rows = read(spec / "vco_tune" / "tt" / "tune.tsv", ["code", "vctrl_v", "freq_hz", "full_sweep"])
    curves, full = {}, set()
    for row in rows:
        curves.setdefault(int(row["code"]), []).append((row["vctrl_v"], row["freq_hz"] / 1e9))
        if row["full_sweep"]:
            full.add(int(row["code"]))
    if sorted(curves) != list(range(32)):
        raise MeasureError(f"tuning: codes {sorted(curves)} instead of 0 to 31")

    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.get_cmap("viridis")
    for code, points in sorted(curves.items()):
        points.sort()
        # codes swept at their ends alone are drawn as their points
        style = {"linewidth": 1} if code in full else {"linewidth": 0.4, "linestyle": ":", "marker": ".",
                                                        "markersize": 3}
        axes.plot([v for v, _ in points], [f for _, f in points], color=colours(code / 31), **style)
    axes.axhline(2.4, color="black", linestyle="--", linewidth=0.8)
    axes.axvspan(0.4, 1.4, color="grey", alpha=0.12)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves of codes 0 (top) to 31, tt, extracted tank ({run}, vco_tune)\n"
                   "lines: full sweeps; points: codes swept at 0.2, 0.3, 0.9, 1.5 and 1.6 V", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def lock(spec, run, out):
    folder = spec / "loop" / "tt"
    transistors = printed(folder / "vctrl.txt", "vctrl_v")
    model = printed(folder / "model_vctrl.txt", "vctrl_v")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([k * REF_PERIOD_S * 1e6 for k in range(len(model))], model, color="tab:orange", linewidth=1.2,
              label="model")
    axes.plot([k * REF_PERIOD_S * 1e6 for k in range(len(transistors))], transistors, color="tab:blue",
              linewidth=1.2, label="transistors")
    axes.set_xlim(0, len(transistors) * REF_PERIOD_S * 1e6)
    axes.set_xlabel("time from the first reference edge (us)")
    axes.set_ylabel("vctrl, averaged over each reference cycle (V)")
    axes.set_title(f"Lock transient, tt, extracted tank ({run}, loop)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 doc/plots.py SPEC_FOLDER RUN_NAME", file=sys.stderr)
        return 2
    spec, run = pathlib.Path(argv[1]), argv[2]
    try:
        tuning(spec, run, "doc/tuning_tt.png")
        lock(spec, run, "doc/lock_tt.png")
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
