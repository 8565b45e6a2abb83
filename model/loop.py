import cmath
import json
import math
import sys

from meas.table import MeasureError, figure

LOCKED = (0.4, 1.4)
STEP = 0.05
COLD, HOT = -40, 125
CORNER_TEMPS = {"tt": 27, "ss": 125, "ff": -40}
TEMP_NAMES = {-40: "cold", 27: "room", 125: "hot"}
WINDOW = 4096           # reference cycles of one trim count
TRIM_K = 6144           # trim constant after reset
ICP_CODES = (1, 63)
BANK_BITS = 5
PUMP_BITS = 6
ALIASES = 40            # alias pairs summed beside the closed-form tail
SCAN_POINTS = 60
BISECTIONS = 40


# INPUT CHECKS

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where}: not a finite number: {value!r}")
    return float(value)


def positive(value, where):
    value = number(value, where)
    if value <= 0:
        raise MeasureError(f"{where}: must be above zero, got {value:g}")
    return value


def numbers(values, where, count=None):
    if not isinstance(values, list) or (count is not None and len(values) != count):
        size = f"{count} numbers" if count is not None else "a list of numbers"
        raise MeasureError(f"{where}: needs {size}")
    return [number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise MeasureError(f"{where}: no '{key}'")
    return table[key]


def integer(value, where, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise MeasureError(f"{where}: needs a whole number from {low} to {high}, got {value!r}")
    return value


def load(path):
    try:
        with open(path) as stream:
            return json.load(stream)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON: {error}") from None


# OSCILLATOR CURVE

def bit(code, index):
    return (code >> index) & 1


class Curve:
    """Frequency and capacitance on vctrl of one bank code against vctrl, linear between the measured points."""

    def __init__(self, code, volts, freqs, caps):
        if len(volts) < 3 or len(freqs) != len(volts) or len(caps) != len(volts):
            raise MeasureError(f"curve of code {code}: needs three or more points with vctrl, frequency and capacitance each")
        if any(after <= before for before, after in zip(volts, volts[1:])):
            raise MeasureError(f"curve of code {code}: vctrl must rise from point to point")
        if any(freq <= 0 for freq in freqs) or any(cap < 0 for cap in caps):
            raise MeasureError(f"curve of code {code}: a frequency at or below zero or a negative capacitance")
        self.code, self.volts, self.freqs, self.caps = code, volts, freqs, caps
        self.slopes = self.point_slopes()

    def point_slopes(self):
        """Central differences at the inner points, one-sided at the ends."""
        volts, freqs = self.volts, self.freqs
        slopes = [(freqs[1] - freqs[0]) / (volts[1] - volts[0])]
        for index in range(1, len(volts) - 1):
            slopes.append((freqs[index + 1] - freqs[index - 1]) / (volts[index + 1] - volts[index - 1]))
        slopes.append((freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2]))
        return slopes

    def interpolate(self, values, vctrl):
        volts = self.volts
        if not volts[0] - 1e-9 <= vctrl <= volts[-1] + 1e-9:
            raise MeasureError(f"curve of code {self.code}: {vctrl:g} V lies outside its sweep "
                               f"({volts[0]:g} to {volts[-1]:g} V)")
        for index in range(len(volts) - 1):
            if vctrl <= volts[index + 1] or index == len(volts) - 2:
                share = (vctrl - volts[index]) / (volts[index + 1] - volts[index])
                return values[index] + share * (values[index + 1] - values[index])

    def frequency(self, vctrl):
        return self.interpolate(self.freqs, vctrl)

    def slope(self, vctrl):
        return self.interpolate(self.slopes, vctrl)

    def capacitance(self, vctrl):
        return self.interpolate(self.caps, vctrl)

    def shifted(self, code, bank_kb):
        """The curve of another code: each bank bit moves 1/f^2 by its own step, as the fitted oscillator does."""
        step = sum(kb * (bit(code, index) - bit(self.code, index)) for index, kb in enumerate(bank_kb))
        inverse = [freq ** -2 + step for freq in self.freqs]
        if any(value <= 0 for value in inverse):
            raise MeasureError(f"code {code} from the curve of code {self.code}: 1/f^2 falls to zero or below")
        return Curve(code, self.volts, [value ** -0.5 for value in inverse], self.caps)

    def crossing(self, target):
        """vctrl where the curve reaches the target frequency; the curve must rise through it."""
        if any(slope <= 0 for slope in self.slopes):
            raise MeasureError(f"curve of code {self.code} does not rise everywhere, so its crossing is not unique")
        if not self.freqs[0] <= target <= self.freqs[-1]:
            raise MeasureError(f"curve of code {self.code} spans {self.freqs[0] / 1e9:.4f} to {self.freqs[-1] / 1e9:.4f} GHz "
                               f"and does not reach {target / 1e9:g} GHz")
        for index in range(len(self.volts) - 1):
            low, high = self.freqs[index], self.freqs[index + 1]
            if low <= target <= high:
                return self.volts[index] + (target - low) / (high - low) * (self.volts[index + 1] - self.volts[index])


# GAIN TRIM

def trim_counts(curve, vdd, ref_hz, divide, window=WINDOW):
    """Whole feedback edges counted over the window with vctrl held at vdd/3 and 2vdd/3."""
    return [math.floor(window * curve.frequency(vdd * share) / (divide * ref_hz)) for share in (1 / 3, 2 / 3)]


def icp_from_difference(difference, trim_k=TRIM_K):
    """round(trim_k / difference) with halves rounded up, clamped to the pump's codes."""
    if difference <= 0:
        raise MeasureError(f"trim count difference {difference} is not positive")
    code = (2 * trim_k + difference) // (2 * difference)
    return min(max(code, ICP_CODES[0]), ICP_CODES[1])


def ideal_icp(curve, vdd, ref_hz, divide, trim_k=TRIM_K, window=WINDOW):
    low, high = trim_counts(curve, vdd, ref_hz, divide, window)
    return icp_from_difference(high - low, trim_k)


# LOOP GAIN

class Loop:
    """One operating point: pump current, local oscillator gain and filter, all at the operating temperature."""

    def __init__(self, icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide, ref_hz, tau_pole_s=0.0, tau_zero_s=0.0):
        self.icp_a, self.kvco, self.r, self.c1, self.c2 = icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f
        self.divide, self.ref_hz = divide, ref_hz
        self.tau_pole, self.tau_zero = tau_pole_s, tau_zero_s
        if min(icp_a, kvco_hz_per_v, c1_f, c2_f, divide, ref_hz) <= 0 or r_ohm < 0:
            raise MeasureError("loop: pump current, oscillator gain, C1, C2, N and f_ref must be above zero")
        if tau_pole_s < 0 or tau_zero_s < 0 or (tau_pole_s == 0 and tau_zero_s > 0):
            raise MeasureError("loop: the varactor bias network needs a pole and a zero at or above zero, and a pole "
                               "wherever it has a zero")

    def pole_zero_factor(self):
        return 1 + self.c1 / self.c2

    def impedance(self, s):
        series = self.r * self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * series))

    def bias(self, s):
        return (1 + s * self.tau_zero) / (1 + s * self.tau_pole)

    def averaged(self, s, delay=True):
        gain = self.icp_a / (2 * math.pi) * self.impedance(s) * self.kvco * 2 * math.pi / s / self.divide * self.bias(s)
        return gain * cmath.exp(-s / (2 * self.ref_hz)) if delay else gain

    def high_frequency(self):
        """Limit of s^2 G(s): the 1/s^2 tail that the alias sum takes in closed form."""
        shunt = self.c2 if self.r > 0 else self.c1 + self.c2
        bias = self.tau_zero / self.tau_pole if self.tau_pole > 0 else 1.0
        return self.icp_a * self.kvco / (self.divide * shunt) * bias

    def per_cycle(self, s):
        """Averaged gain without the delay summed over its aliases at multiples of f_ref.

        The tail A/s^2 is summed exactly, A (T/2)^2 / sinh^2(sT/2), and only the remainder, which falls as
        1/s^3, is summed term by term. The identity is the one in fracpll (package manual, version 0.5.0 text),
        How the results are checked, Per-cycle model.
        """
        shift = 2j * math.pi * self.ref_hz
        tail = self.high_frequency()
        half = 1 / (2 * self.ref_hz)
        total = tail * half ** 2 / cmath.sinh(s * half) ** 2
        for alias in range(-ALIASES, ALIASES + 1):
            point = s + alias * shift
            total += self.averaged(point, delay=False) - tail / point ** 2
        return total


def margin_deg(gain):
    """180 degrees plus the phase of the loop gain, read in -180 to 180."""
    return math.degrees(cmath.phase(gain)) % 360 - 180


def crossings(gain, low_hz, high_hz):
    """Every frequency in the band where |gain| falls through 1, found by bisection on a log grid."""
    grid = [low_hz * (high_hz / low_hz) ** (index / (SCAN_POINTS - 1)) for index in range(SCAN_POINTS)]
    above = [abs(gain(2j * math.pi * freq)) >= 1 for freq in grid]
    if not above[0]:
        raise MeasureError(f"loop gain is below 1 already at {low_hz:g} Hz")
    found = []
    for index in range(SCAN_POINTS - 1):
        if above[index] and not above[index + 1]:
            low, high = grid[index], grid[index + 1]
            for _ in range(BISECTIONS):
                middle = math.sqrt(low * high)
                if abs(gain(2j * math.pi * middle)) >= 1:
                    low = middle
                else:
                    high = middle
            found.append(math.sqrt(low * high))
    if above[-1] or not found:
        raise MeasureError(f"loop gain is still 1 or more at {high_hz:g} Hz")
    return found


def analyse(loop):
    """Bandwidth and margin (averaged with the half-period delay) and the per-cycle margin."""
    band = (loop.ref_hz * 1e-4, loop.ref_hz / 2)
    averaged = crossings(lambda s: loop.averaged(s, delay=False), *band)
    bandwidth = averaged[-1]
    margin = min(margin_deg(loop.averaged(2j * math.pi * freq)) for freq in averaged)
    cycle = min(margin_deg(loop.per_cycle(2j * math.pi * freq)) for freq in crossings(loop.per_cycle, *band))
    return {"bw_hz": bandwidth, "pm_deg": margin, "pm_cycle_deg": cycle}


def closed_loop_bandwidth(loop):
    """Highest frequency where |G/(1+G)| of the averaged gain with its delay falls through 1/sqrt(2)."""
    def scaled(s):
        gain = loop.averaged(s)
        return math.sqrt(2) * gain / (1 + gain)
    return crossings(scaled, loop.ref_hz * 1e-4, loop.ref_hz / 2)[-1]


# BLOCK DATA

class Blocks:
    """blocks.json of one corner: curve, pump, filter and bias pole at each measured temperature."""

    def __init__(self, data, where="blocks"):
        self.corner = field(data, "corner", where)
        if not isinstance(self.corner, str) or self.corner not in CORNER_TEMPS:
            raise MeasureError(f"{where}: unknown corner {self.corner!r}")
        self.temp = CORNER_TEMPS[self.corner]
        self.vdd = positive(field(data, "vdd", where), f"{where} vdd")
        self.ref_hz = positive(field(data, "ref_hz", where), f"{where} ref_hz")
        self.divide = integer(field(data, "n", where), f"{where} n", 1, 1 << 16)
        temps = field(data, "temps", where)
        if not isinstance(temps, dict):
            raise MeasureError(f"{where}: 'temps' must map temperatures to block data")
        self.temps = {}
        for key, block in temps.items():
            try:
                temp = int(key)
            except ValueError:
                raise MeasureError(f"{where}: temperature key {key!r} is not a whole number") from None
            self.temps[temp] = self.read_temp(block, f"{where} at {key} C")

    @staticmethod
    def read_temp(block, where):
        curve = field(block, "curve", where)
        code = integer(field(curve, "code", f"{where} curve"), f"{where} curve code", 0, (1 << BANK_BITS) - 1)
        volts = numbers(field(curve, "vctrl_v", f"{where} curve"), f"{where} vctrl_v")
        pump = field(block, "pump", where)
        up = numbers(field(pump, "up_bit_a", f"{where} pump"), f"{where} up_bit_a", PUMP_BITS)
        down = numbers(field(pump, "dn_bit_a", f"{where} pump"), f"{where} dn_bit_a", PUMP_BITS)
        if min(up + down) <= 0:
            raise MeasureError(f"{where}: every pump leg must give a current above zero")
        lpf = field(block, "filter", where)
        pole = field(block, "bias_pole", where)
        return {
            "curve": Curve(code, volts,
                           numbers(field(curve, "f_hz", f"{where} curve"), f"{where} f_hz", len(volts)),
                           numbers(field(curve, "cvctrl_f", f"{where} curve"), f"{where} cvctrl_f", len(volts))),
            "bank_kb": numbers(field(block, "bank_kb_s2", where), f"{where} bank_kb_s2", BANK_BITS),
            "up": up,
            "down": down,
            "r": positive(field(lpf, "r_ohm", f"{where} filter"), f"{where} r_ohm"),
            "c1": positive(field(lpf, "c1_f", f"{where} filter"), f"{where} c1_f"),
            "c2": positive(field(lpf, "c2_f", f"{where} filter"), f"{where} c2_f"),
            "tau_pole": number(field(pole, "tau_pole_s", f"{where} bias_pole"), f"{where} tau_pole_s"),
            "tau_zero": number(field(pole, "tau_zero_s", f"{where} bias_pole"), f"{where} tau_zero_s"),
        }

    def at(self, temp):
        if temp not in self.temps:
            raise MeasureError(f"blocks: no block data at {temp} C")
        return self.temps[temp]

    def curve(self, temp, code):
        block = self.at(temp)
        return block["curve"].shifted(code, block["bank_kb"])

    def pump_current(self, temp, icp):
        """Sum of the legs that the code turns on, mean of UP and DN."""
        block = self.at(temp)
        return sum((up + down) / 2 for index, (up, down) in enumerate(zip(block["up"], block["down"])) if bit(icp, index))

    def loop(self, temp, code, icp, vctrl):
        block = self.at(temp)
        curve = self.curve(temp, code)
        return Loop(self.pump_current(temp, icp), curve.slope(vctrl), block["r"], block["c1"],
                    block["c2"] + curve.capacitance(vctrl), self.divide, self.ref_hz,
                    block["tau_pole"], block["tau_zero"])


def read_trims(data, where="choices"):
    """{temperature: (code, icp)} of the logic's trims."""
    trim_k = integer(field(data, "trim_k", where), f"{where} trim_k", 1, 1 << 20)
    trims = field(data, "trims", where)
    if not isinstance(trims, list) or not trims:
        raise MeasureError(f"{where}: 'trims' must be a list of trims")
    found = {}
    for index, trim in enumerate(trims):
        place = f"{where} trim {index}"
        temp = integer(field(trim, "temp", place), f"{place} temp", -273, 1000)
        code = integer(field(trim, "code", place), f"{place} code", 0, (1 << BANK_BITS) - 1)
        icp = integer(field(trim, "icp", place), f"{place} icp", *ICP_CODES)
        if temp in found and found[temp] != (code, icp):
            raise MeasureError(f"{where}: two different trims at {temp} C")
        found[temp] = (code, icp)
    return trim_k, found


# WORST CASE AFTER TRIM

def scenarios(blocks, trims):
    """(trim temperature, operating temperature) pairs: across the extremes, and at the corner's own temperature."""
    pairs = [(COLD, HOT), (HOT, COLD), (blocks.temp, blocks.temp)]
    for trim_temp, _ in pairs:
        if trim_temp not in trims:
            raise MeasureError(f"choices: no trim at {trim_temp} C")
    return pairs


def sweep():
    count = round((LOCKED[1] - LOCKED[0]) / STEP)
    return [round(LOCKED[0] + STEP * index, 6) for index in range(count + 1)]


def table_rows(blocks, trims):
    rows = []
    for trim_temp, op_temp in scenarios(blocks, trims):
        code, icp = trims[trim_temp]
        for vctrl in sweep():
            loop = blocks.loop(op_temp, code, icp, vctrl)
            rows.append({"trim_temp": trim_temp, "op_temp": op_temp, "code": code, "icp": icp, "vctrl_v": vctrl,
                         "kvco_mhz_per_v": loop.kvco / 1e6, "icp_ua": loop.icp_a * 1e6, "c2_pf": loop.c2 * 1e12,
                         "pole_zero_factor": loop.pole_zero_factor(), "cl_bw_hz": closed_loop_bandwidth(loop),
                         **analyse(loop)})
    return rows


def figures(blocks, trims, trim_k, rows):
    worst = min(rows, key=lambda row: row["pm_deg"])
    worst_cycle = min(rows, key=lambda row: row["pm_cycle_deg"])
    code, icp = trims[blocks.temp]
    own = [row for row in rows if row["trim_temp"] == row["op_temp"] == blocks.temp]
    locked = blocks.curve(blocks.temp, code).crossing(blocks.divide * blocks.ref_hz)
    lines = [
        figure("bw_min_mhz", min(row["bw_hz"] for row in rows) / 1e6),
        figure("bw_max_mhz", max(row["bw_hz"] for row in rows) / 1e6),
        figure("cl_bw_min_mhz", min(row["cl_bw_hz"] for row in rows) / 1e6),
        figure("cl_bw_max_mhz", max(row["cl_bw_hz"] for row in rows) / 1e6),
        figure("pm_min_deg", worst["pm_deg"]),
        figure("pm_min_trim_temp_c", worst["trim_temp"]),
        figure("pm_min_op_temp_c", worst["op_temp"]),
        figure("pm_min_vctrl_v", worst["vctrl_v"]),
        figure("pm_cycle_min_deg", worst_cycle["pm_cycle_deg"]),
        figure("pm_cycle_min_op_temp_c", worst_cycle["op_temp"]),
        figure("pm_cycle_min_vctrl_v", worst_cycle["vctrl_v"]),
        figure("locked_vctrl_v", locked),
        figure("pole_zero_factor", blocks.loop(blocks.temp, code, icp, locked).pole_zero_factor()),
        figure("pole_zero_factor_min", min(row["pole_zero_factor"] for row in own)),
    ]
    for temp in sorted(trims):
        if temp in blocks.temps and temp in TEMP_NAMES:
            curve = blocks.curve(temp, trims[temp][0])
            lines.append(figure(f"icp_{TEMP_NAMES[temp]}", trims[temp][1]))
            lines.append(figure(f"icp_ideal_{TEMP_NAMES[temp]}", ideal_icp(curve, blocks.vdd, blocks.ref_hz, blocks.divide, trim_k)))
    return lines


COLUMNS = ["trim_temp", "op_temp", "code", "icp", "vctrl_v", "kvco_mhz_per_v", "icp_ua", "c2_pf", "pole_zero_factor",
           "bw_mhz", "pm_deg", "pm_cycle_deg", "cl_bw_mhz"]


def write_table(path, rows):
    lines = ["\t".join(COLUMNS)]
    for row in rows:
        values = dict(row, bw_mhz=row["bw_hz"] / 1e6, cl_bw_mhz=row["cl_bw_hz"] / 1e6)
        lines.append("\t".join(f"{values[name]:.6g}" for name in COLUMNS))
    try:
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"cannot write {path}: {error.strerror}") from None


def run(blocks_path, choices_path, table_path):
    blocks = Blocks(load(blocks_path), blocks_path)
    trim_k, trims = read_trims(load(choices_path), choices_path)
    rows = table_rows(blocks, trims)
    write_table(table_path, rows)
    return figures(blocks, trims, trim_k, rows)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m model.loop blocks.json choices.json loop_table.tsv", file=sys.stderr)
        return 2
    try:
        lines = run(*argv[1:])
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))


# NOISE SHAPING
# Every spectrum here is single-sideband phase noise L(f) in 1/Hz (linear), half the one-sided phase spectrum.

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND = (1e4, 20e6)      # integration band of the jitter
GRID = 200              # points a decade


def log_grid(low=BAND[0], high=BAND[1], per_decade=GRID):
    if not 0 < low < high:
        raise MeasureError(f"frequency band {low:g} to {high:g} Hz is empty")
    count = max(2, math.ceil(per_decade * math.log10(high / low)) + 1)
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


def shaping(loop, freq):
    """|1/(1+G)|^2 for the oscillator and |N G/(1+G)|^2 for a phase at the PFD's input."""
    gain = loop.averaged(2j * math.pi * freq)
    return abs(1 / (1 + gain)) ** 2, abs(loop.divide * gain / (1 + gain)) ** 2


def pump_to_input(loop, current_density):
    """L at the PFD's input of a pump output current density in A^2/Hz (one-sided)."""
    return current_density * (2 * math.pi / loop.icp_a) ** 2 / 2


def resistor_to_oscillator(loop, freq, temp_c):
    """Open-loop L of the oscillator from the filter resistor's thermal noise, 4kTR in series with R."""
    s = 2j * math.pi * freq
    density = 4 * BOLTZMANN * (temp_c + KELVIN) * loop.r
    vctrl = 1 / (1 + loop.c2 / loop.c1 + s * loop.r * loop.c2)
    phase = 2 * math.pi * loop.kvco * loop.bias(s) / s
    return density * abs(vctrl * phase) ** 2 / 2


def white_from_jitter(sigma_s, rate_hz):
    """L of edges with independent timing errors of sigma_s rms at rate_hz, flat up to rate_hz/2."""
    if sigma_s < 0 or rate_hz <= 0:
        raise MeasureError("edge jitter must be at or above zero and its rate above zero")
    return (2 * math.pi * rate_hz * sigma_s) ** 2 / rate_hz


def integrate(freqs, ssb):
    """Integral of L(f) df, each segment taken as a power law between its ends, so slopes integrate exactly."""
    if len(freqs) != len(ssb) or len(freqs) < 2:
        raise MeasureError("a spectrum needs two or more points, one value at each frequency")
    total = 0.0
    for f0, f1, l0, l1 in zip(freqs, freqs[1:], ssb, ssb[1:]):
        if not (math.isfinite(l0) and math.isfinite(l1)) or min(l0, l1) < 0 or not 0 < f0 < f1:
            raise MeasureError(f"spectrum between {f0:g} and {f1:g} Hz: frequencies must rise and values be finite, at or above zero")
        if l0 == 0 or l1 == 0:
            total += (f1 - f0) * (l0 + l1) / 2
            continue
        slope = math.log(l1 / l0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += l0 * f0 * math.log(f1 / f0)
        else:
            total += l0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def jitter_s(freqs, ssb, carrier_hz):
    """rms jitter of a carrier from its L(f): sqrt(2 * integral) / (2 pi f0)."""
    return math.sqrt(2 * integrate(freqs, ssb)) / (2 * math.pi * carrier_hz)


def shaped_sources(loop, sources, freqs, temp_c):
    """{name: L(f) at the output} of each source, shaped by the loop.

    Each source is (kind, spectrum), the spectrum a function of frequency:
      oscillator  free-running L of the oscillator, high-passed
      input       L of a phase at the PFD's input (reference, divider), low-passed and times N^2
      pump        pump output current density in A^2/Hz, low-passed through 2 pi / Icp
      resistor    none (give None): the filter resistor's own 4kTR, shaped to the oscillator's control
      output      L added after the loop (the buffer), not shaped
    """
    shaped = {}
    for name, (kind, spectrum) in sources.items():
        values = []
        for freq in freqs:
            high, low = shaping(loop, freq)
            if kind == "oscillator":
                values.append(high * spectrum(freq))
            elif kind == "input":
                values.append(low * spectrum(freq))
            elif kind == "pump":
                values.append(low * pump_to_input(loop, spectrum(freq)))
            elif kind == "resistor":
                values.append(high * resistor_to_oscillator(loop, freq, temp_c))
            elif kind == "output":
                values.append(spectrum(freq))
            else:
                raise MeasureError(f"noise source {name}: unknown kind {kind!r}")
        shaped[name] = values
    return shaped


def jitter_budget(loop, sources, carrier_hz, temp_c, band=BAND, per_decade=GRID):
    """Total rms jitter over the band and each source's jitter, both in seconds, with the grid and spectra."""
    freqs = log_grid(*band, per_decade)
    shaped = shaped_sources(loop, sources, freqs, temp_c)
    parts = {name: jitter_s(freqs, values, carrier_hz) for name, values in shaped.items()}
    total = math.sqrt(sum(part ** 2 for part in parts.values()))
    return total, parts, freqs, shaped
