import math
import sys

from meas import isf
from meas.table import MeasureError, figure, read
from model import loop

CARRIER = 2.4e9
REFERENCE_DBC = -150    # assumed flat phase noise of the 100 MHz reference
BASE_LOW, BASE_BINS = 1e4, 9   # baseband .noise from 10 kHz, two points a decade
WIDEBAND = 1e8          # above this the pump's spectrum is taken as its wideband floor
OFFSETS = (1e6, 10e6)   # offsets at which the oscillator's phase noise is printed

# EDGE-RATE ESTIMATE OF THE DIVIDER AND BUFFER
# Each stage adds kT/C of noise voltage on its switching node, turned into time by the edge rate.
STAGE_C = 10e-15
DIVIDER_STAGES = 16     # four flip-flops of about four gates each, rippled
BUFFER_STAGES = 6       # two amplifiers, slicer and three inverters


# OSCILLATOR

def sensitivity(table_path):
    """(phase, phase shift per coulomb) of the unit kicks into outp."""
    try:
        with open(table_path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {table_path}: {error.strerror}") from None
    if not lines or lines[0] != ["kind", "phase_rad", "shift_rad", "charge_c", "gamma"]:
        raise MeasureError(f"{table_path}: no header 'kind phase_rad shift_rad charge_c gamma'")
    points = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            if len(words) != 5 or words[0] not in ("unit", "double"):
                raise ValueError
            phase, shift, charge = (float(word) for word in words[1:4])
        except ValueError:
            raise MeasureError(f"{table_path} line {number}: not a kick: {' '.join(words)}") from None
        if not charge > 0 or not all(math.isfinite(value) for value in (phase, shift)):
            raise MeasureError(f"{table_path} line {number}: charge at or below zero or a value not finite")
        if words[0] == "unit":
            points.append((phase, shift / charge))
    if len(points) < 8:
        raise MeasureError(f"{table_path}: needs eight or more unit kicks")
    return points


def device_noise(table_path):
    """Rows of the .noise table, each with its baseband spectrum less its top bin as (frequency, A^2/Hz)."""
    columns = [f"base_{index}" for index in range(BASE_BINS)]
    rows = read(table_path, ["phase_rad", "white_a2hz"] + columns)
    if len(rows) < 8:
        raise MeasureError(f"{table_path}: needs eight or more bias points")
    for row in rows:
        densities = [row[name] for name in ["white_a2hz"] + columns]
        if not math.isfinite(row["phase_rad"]) or not all(math.isfinite(value) and value >= 0 for value in densities):
            raise MeasureError(f"{table_path}: a density at phase {row['phase_rad']:g} is negative or not finite")
        # The coil shorts the held nodes at baseband, so its white noise stands as a floor there that the
        # running oscillator does not see. The top bin holds that floor and the devices' thermal noise.
        floor = row[columns[-1]]
        row["baseband"] = [(BASE_LOW * 10 ** (index / 2), max(0.0, row[name] - floor)) for index, name in enumerate(columns)]
    return rows


def oscillator(kicks, rows):
    """The free-running L(f) of the oscillator.

    A kick into outp alone moves the differential voltage by half of what the same charge moves it when it
    flows from outn to outp, so the differential noise current (i_p - i_n)/2 acts through twice the
    single-ended sensitivity h (rad/C). With cyclostationary sources (Hajimiri and Lee, A general theory of
    phase noise in electrical oscillators, section IV), white noise near the carrier acts through the mean of
    h^2 S and slow noise through the mean of h sqrt(S) at the offset:
        L(f) = 4 mean(h^2 S_white) / (2 (2 pi f)^2) + 4 mean(h sqrt(S_slow(f)))^2 / (2 (2 pi f)^2)
    """
    gains = [isf.interpolate(kicks, row["phase_rad"]) for row in rows]
    white = 4 * sum(gain ** 2 * row["white_a2hz"] for gain, row in zip(gains, rows)) / len(rows)

    def ssb(freq):
        slow = sum(gain * math.sqrt(log_interpolate(row["baseband"], freq)) for gain, row in zip(gains, rows)) / len(rows)
        return (white + 4 * slow ** 2) / (2 * (2 * math.pi * freq) ** 2)

    def white_ssb(freq):
        return white / (2 * (2 * math.pi * freq) ** 2)
    return ssb, white_ssb


# PUMP

def spectrum(path):
    """(frequency, density in A^2/Hz) of an ngspice wrdata file of onoise_spectrum."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            if header != ["frequency", "onoise_spectrum"]:
                raise MeasureError(f"{path}: no header 'frequency onoise_spectrum'")
            points = []
            for number, line in enumerate(stream, start=2):
                words = line.split()
                if not words:
                    continue
                try:
                    if len(words) != 2:
                        raise ValueError
                    freq, density = float(words[0]), float(words[1])
                except ValueError:
                    raise MeasureError(f"{path} line {number}: not a frequency and a density") from None
                if not (freq > 0 and math.isfinite(density) and density >= 0):
                    raise MeasureError(f"{path} line {number}: frequency at or below zero or density not finite")
                points.append((freq, density ** 2))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(points) < 2 or any(after[0] <= before[0] for before, after in zip(points, points[1:])):
        raise MeasureError(f"{path}: needs two or more points at rising frequencies")
    return points


def log_interpolate(points, freq):
    if not points[0][0] <= freq <= points[-1][0]:
        raise MeasureError(f"{freq:g} Hz lies outside the spectrum ({points[0][0]:g} to {points[-1][0]:g} Hz)")
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        if f0 <= freq <= f1:
            if s0 <= 0 or s1 <= 0:
                return s0 + (s1 - s0) * (freq - f0) / (f1 - f0)
            return s0 * (s1 / s0) ** (math.log(freq / f0) / math.log(f1 / f0))


def pump_density(on, off, duty):
    """Average output density of legs that conduct for a share 'duty' of each reference cycle.

    Noise much slower than the reference is gated as a whole, so its density scales by duty^2. The wideband
    floor, taken as the smallest density above WIDEBAND, is sampled afresh in every window and scales by duty.
    The off state scales by 1 - duty.
    """
    if not 0 < duty < 1:
        raise MeasureError(f"pump duty {duty:g} must lie between 0 and 1")
    floor = [density for freq, density in on if freq >= WIDEBAND]
    if not floor:
        raise MeasureError(f"the pump's spectrum stops below {WIDEBAND:g} Hz, so its wideband floor is unknown")
    wideband = min(floor)

    def density(freq):
        return (duty ** 2 * log_interpolate(on, freq) + (duty - duty ** 2) * wideband
                + (1 - duty) * log_interpolate(off, freq))
    return density, wideband


# DIVIDER AND BUFFER

def edge_jitter(stages, slew_v_per_s, temp_c):
    if slew_v_per_s <= 0:
        raise MeasureError("edge rate must be above zero")
    return math.sqrt(stages * loop.BOLTZMANN * (temp_c + loop.KELVIN) / STAGE_C) / slew_v_per_s


def slew_rate(wave_path, vdd):
    """Median slope of the rises of clk_adc through mid-supply, in V/s."""
    time, (clock,) = isf.read_wave(wave_path, ("v(clk_adc)",))
    slopes = [(clock[index + 1] - clock[index]) / (time[index + 1] - time[index])
              for index in range(len(time) - 1) if clock[index] < vdd / 2 <= clock[index + 1]]
    if len(slopes) < 10:
        raise MeasureError(f"{wave_path}: clk_adc crosses mid-supply {len(slopes)} times, the buffer does not clock")
    slopes.sort()
    return slopes[len(slopes) // 2]


# BUDGET

def budget(kicks_path, osc_path, pump_on_path, pump_off_path, wave_path, blocks_path, choices_path):
    data = loop.load(blocks_path)
    blocks = loop.Blocks(data, blocks_path)
    _, trims = loop.read_trims(loop.load(choices_path), choices_path)
    locked, _, _, _ = loop.locked_loop(blocks, trims)
    own = loop.field(data["temps"], str(blocks.temp), blocks_path)
    duty = loop.positive(loop.field(own, "pfd_reset_s", blocks_path), f"{blocks_path} pfd_reset_s") * blocks.ref_hz

    kicks = sensitivity(kicks_path)
    oscillator_ssb, white_ssb = oscillator(kicks, device_noise(osc_path))
    pump, wideband = pump_density(spectrum(pump_on_path), spectrum(pump_off_path), duty)
    slew = slew_rate(wave_path, blocks.vdd)
    divider = edge_jitter(DIVIDER_STAGES, slew, blocks.temp)
    buffer = edge_jitter(BUFFER_STAGES, slew, blocks.temp)

    sources = {
        "osc": ("oscillator", oscillator_ssb),
        "pump": ("pump", pump),
        "filter": ("resistor", None),
        "ref": ("input", lambda freq: 10 ** (REFERENCE_DBC / 10)),
        "div": ("input", lambda freq: loop.white_from_jitter(divider, blocks.ref_hz)),
        "buf": ("output", lambda freq: loop.white_from_jitter(buffer, CARRIER)),
    }
    total, parts, _, _ = loop.jitter_budget(locked, sources, CARRIER, blocks.temp)

    lines = [figure("jitter_ps", total * 1e12)]
    for name, part in parts.items():
        lines.append(figure(f"jitter_{name}_ps", part * 1e12))
        lines.append(figure(f"share_{name}_pct", 100 * part ** 2 / total ** 2))
    for offset in OFFSETS:
        lines.append(figure(f"osc_pn_{offset / 1e6:g}mhz_dbc", 10 * math.log10(oscillator_ssb(offset))))
        lines.append(figure(f"osc_slow_share_{offset / 1e6:g}mhz_pct", 100 * (1 - white_ssb(offset) / oscillator_ssb(offset))))
    lines += [
        figure("pump_wideband_pa_rthz", math.sqrt(wideband) * 1e12),
        figure("pump_duty_pct", 100 * duty),
        figure("edge_rate_v_per_ns", slew * 1e-9),
        figure("div_edge_fs", divider * 1e15),
        figure("buf_edge_fs", buffer * 1e15),
        figure("loop_bw_mhz", loop.analyse(locked)["bw_hz"] / 1e6),
    ]
    return lines


def setup(blocks_path, choices_path, lock_path, pump_path):
    """Parameter files of the locked point: bank code and vctrl for the oscillator, icp code for the pump."""
    blocks = loop.Blocks(loop.load(blocks_path), blocks_path)
    _, trims = loop.read_trims(loop.load(choices_path), choices_path)
    _, code, icp, vctrl = loop.locked_loop(blocks, trims)
    bank = " ".join(f"bit{index}={loop.bit(code, index)}" for index in range(loop.BANK_BITS))
    pump = " ".join(f"icp{index}={loop.bit(icp, index)}" for index in range(loop.PUMP_BITS))
    try:
        with open(lock_path, "w") as stream:
            stream.write(f".param {bank} vlock={vctrl:.6f}\n")
        with open(pump_path, "w") as stream:
            stream.write(f".param {pump}\n")
    except OSError as error:
        raise MeasureError(f"cannot write the locked point: {error.strerror}") from None
    return [figure("loop_code", code), figure("loop_icp", icp), figure("loop_vctrl_v", vctrl)]


FILES = ["isf.tsv", "noise_osc.tsv", "pump_on.txt", "pump_off.txt", "isf_wave.txt", "blocks.json", "choices.json"]


def main(argv):
    if len(argv) == 6 and argv[1] == "setup":
        job, paths = setup, argv[2:]
    elif len(argv) == len(FILES) + 1:
        job, paths = budget, argv[1:]
    else:
        print(f"usage: python3 -m meas.noise {' '.join(FILES)}\n"
              "       python3 -m meas.noise setup blocks.json choices.json lock.spice pump_code.spice", file=sys.stderr)
        return 2
    try:
        lines = job(*paths)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
