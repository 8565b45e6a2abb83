import sys

from meas.table import MeasureError
from model import loop

# (trim constant, R, C1, tank capacitance on vctrl), each as a factor of the design; the first case is the
# design as built, and each case lets the logic's rule choose icp again from its trim constant
CASES = [
    (1.0, 1.0, 1.0, 1.0),
    (1.45, 1.0, 1.0, 1.0),
    (1.45, 1.0, 1.5, 1.0),
    (1.3, 1.0, 2.0, 1.0),
    (1.0, 1.45, 1.5, 1.0),
    (1.45, 1.0, 1.5, 0.5),
    (1.6, 1.0, 2.0, 0.5),
]


def scale(blocks, r, c1, cvctrl):
    """The blocks with R and C1 multiplied, and the tank's capacitance on vctrl of every curve."""
    for block in blocks.temps.values():
        block["r"] *= r
        block["c1"] *= c1
        curve = block["curve"]
        block["curve"] = loop.Curve(curve.code, curve.volts, curve.freqs, [cap * cvctrl for cap in curve.caps])
    return blocks


def retrim(blocks, trims, trim_k):
    """{temperature: (code, icp)} with icp chosen again from trim_k at the logic's codes."""
    return {temp: (code, loop.ideal_icp(blocks.curve(temp, code), blocks.vdd, blocks.ref_hz, blocks.divide, trim_k))
            for temp, (code, _) in trims.items()}


def case(blocks_path, choices_path, trim, r, c1, cvctrl):
    blocks = scale(loop.Blocks(loop.load(blocks_path), blocks_path), r, c1, cvctrl)
    trim_k, trims = loop.read_trims(loop.load(choices_path), choices_path)
    trims = retrim(blocks, trims, round(trim_k * trim))
    rows = loop.table_rows(blocks, trims)
    return {"corner": blocks.corner,
            "bw_min_mhz": min(row["bw_hz"] for row in rows) / 1e6,
            "bw_max_mhz": max(row["bw_hz"] for row in rows) / 1e6,
            "pm_min_deg": min(row["pm_deg"] for row in rows),
            "icp_max": max(icp for _, icp in trims.values())}


def main(argv):
    pairs = argv[1:]
    if not pairs or len(pairs) % 2:
        print("usage: python3 -m model.trim_study blocks.json choices.json [blocks.json choices.json ...]",
              file=sys.stderr)
        return 2
    print("trim_k\tR\tC1\tCvctrl\tcorner\tbw_min_mhz\tbw_max_mhz\tpm_min_deg\ticp_max")
    try:
        for factors in CASES:
            for index in range(0, len(pairs), 2):
                result = case(pairs[index], pairs[index + 1], *factors)
                print("\t".join(f"{factor:g}" for factor in factors) + f"\t{result['corner']}\t"
                      f"{result['bw_min_mhz']:.3f}\t{result['bw_max_mhz']:.3f}\t{result['pm_min_deg']:.1f}\t"
                      f"{result['icp_max']}")
    except MeasureError as error:
        print(f"trim_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
