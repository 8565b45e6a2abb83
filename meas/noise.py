import bisect
import json
import math
import os
import re
import sys

from meas import isf
from meas.table import MeasureError, figure, read, read_values
from meas.temp import search_code
from model import fit, loop

CARRIER = 2.4e9
REF_HZ = 1e8
DIVIDE = 24
OSC_LOW, OSC_BINS = CARRIER / 10 ** 5.5, 12     # the oscillator's .noise, two points a decade up to the carrier
BASEBAND_TOP = 1e8      # the oscillator's bins below this are baseband, the highest of them its thermal level
CORE_CHECK = 0.05       # the PMOS pair's mean current against the tail's
WIDEBAND = 1e8          # above this the pump's spectrum is taken as its wideband floor
OFFSETS = (1e6, 10e6)   # offsets at which the oscillator's phase noise is printed
CODE_READ, CODE_STOP = 30e-9, 40e-9     # each code run is read from here to its end
CURVE_STOP = 236e-9     # end of the staircase

# ASSUMED REFERENCE
# A 100 MHz crystal oscillator at -130 dBc/Hz at 10 kHz, falling 20 dB a decade to a -150 dBc/Hz floor.
REFERENCE_NEAR = (1e4, -130)
REFERENCE_FLOOR_DBC = -150
REFERENCE_SLOPE = 2     # power of 1/f above the floor

# EDGE-RATE ESTIMATE OF THE DIVIDER AND BUFFER
# Each stage adds kT/C of noise voltage on its switching node, turned into time by the edge rate.
STAGE_C = 10e-15
DIVIDER_STAGES = 16     # four flip-flops of about four gates each, rippled
BUFFER_STAGES = 6       # two amplifiers, slicer and three inverters


# BAND SEARCH

class Unmeasured(Exception):
    pass


class Trials(dict):
    """Frequencies by code that name the first code the search asks for and has not got."""

    def __contains__(self, code):
        if not dict.__contains__(self, code):
            raise Unmeasured(code)
        return True


def code_table(path):
    """{code: frequency} of the code runs so far; an empty file is a search not yet started."""
    try:
        with open(path) as stream:
            if not stream.read().strip():
                return {}
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for run in fit.read_runs(path, ["time", "vd", "code_n"]):
        code = int(round(fit.constant(run, "code_n", path)))
        if code in found:
            raise MeasureError(f"{path}: code {code} twice")
        if run["time"][-1] < CODE_STOP * (1 - 1e-6):
            raise MeasureError(f"{path}: the run of code {code} ends at {run['time'][-1] * 1e9:.3f} ns")
        edges = [at for at in fit.crossings(run["time"], run["vd"], 0.0) if at >= CODE_READ]
        if len(edges) < 4:
            raise MeasureError(f"{path}: code {code} has {len(edges)} rising crossings after {CODE_READ * 1e9:g} ns")
        found[code] = (len(edges) - 1) / (edges[-1] - edges[0])
    return found


def write_code(path, code):
    levels = " ".join(f"b{index}={loop.bit(code, index)}" for index in range(loop.BANK_BITS))
    try:
        with open(path, "w") as stream:
            stream.write(f".param code={code} {levels}\n")
    except OSError as error:
        raise MeasureError(f"cannot write {path}: {error.strerror}") from None


def search(table_path, include_path):
    """The sequencer's search on the codes run so far: the next code to run, or the code it keeps."""
    freqs = code_table(table_path)
    try:
        code = search_code(Trials(freqs))
    except Unmeasured as missing:
        write_code(include_path, missing.args[0])
        return [figure("search_next", missing.args[0])]
    write_code(include_path, code)
    return [figure("code", code), figure("code_ghz", freqs[code] / 1e9, 6), figure("search_runs", len(freqs))]


# LOCKED POINT

def read_code(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = re.search(r"\bcode=(\d+)\b", text)
    if not found:
        raise MeasureError(f"{path}: no code")
    return int(found.group(1))


def lock_curve(curve_path, code):
    """The searched code's settled curve and its bias pole, from the staircase."""
    runs = fit.read_runs(curve_path, ["time", "vd", "vctrl_v", "ivctrl", "supply_v"])
    if len(runs) != 1:
        raise MeasureError(f"{curve_path}: {len(runs)} runs, one expected")
    run = runs[0]
    if run["time"][-1] < CURVE_STOP * (1 - 1e-6):
        raise MeasureError(f"{curve_path}: the staircase ends at {run['time'][-1] * 1e9:.3f} ns")
    steps = fit.curve(run, curve_path)
    cap, _ = fit.fit_capacitance(steps)
    tau_pole, tau_zero, _, _ = fit.bias_pole(steps)
    volts = [step["vctrl"] for step in steps]
    curve = loop.Curve(code, volts, [step["f"] for step in steps],
                       [fit.polyval(cap, level - fit.U_CENTRE) for level in volts])
    return curve, tau_pole, tau_zero, fit.constant(run, "supply_v", curve_path)


def locked(curve_path, code_path, lock_path, spice_path, pump_path):
    """Locked vctrl, gain and capacitance of the searched code, and the icp that the trim gives it."""
    code = read_code(code_path)
    curve, tau_pole, tau_zero, vdd = lock_curve(curve_path, code)
    vctrl = curve.crossing(CARRIER)
    low, high = loop.trim_counts(curve, vdd, REF_HZ, DIVIDE)
    icp = loop.icp_from_difference(high - low)
    point = {"code": code, "icp": icp, "vctrl_v": vctrl, "kvco_hz_per_v": curve.slope(vctrl),
             "cvco_f": curve.capacitance(vctrl), "tau_pole_s": tau_pole, "tau_zero_s": tau_zero, "vdd": vdd}
    bank = " ".join(f"bit{index}={loop.bit(code, index)}" for index in range(loop.BANK_BITS))
    pump = " ".join(f"icp{index}={loop.bit(icp, index)}" for index in range(loop.PUMP_BITS))
    try:
        with open(lock_path, "w") as stream:
            json.dump(point, stream, indent=1)
        with open(spice_path, "w") as stream:
            stream.write(f".param {bank} vlock={vctrl:.6f} cvco={point['cvco_f']:.6e}\n")
        with open(pump_path, "w") as stream:
            stream.write(f".param {pump}\n")
    except OSError as error:
        raise MeasureError(f"cannot write the locked point: {error.strerror}") from None
    return [figure("locked_code", code), figure("trim_difference", high - low), figure("locked_icp", icp),
            figure("locked_vctrl_v", vctrl), figure("kvco_mhz_per_v", point["kvco_hz_per_v"] / 1e6),
            figure("cvco_pf", point["cvco_f"] * 1e12), figure("tau_pole_ns", tau_pole * 1e9),
            figure("tau_zero_ns", tau_zero * 1e9)]


def read_point(path):
    point = loop.load(path)
    names = ["code", "icp", "vctrl_v", "kvco_hz_per_v", "cvco_f", "tau_pole_s", "tau_zero_s", "vdd"]
    return {name: loop.number(loop.field(point, name, path), f"{path} {name}") for name in names}


# OSCILLATOR

def device_vectors(table, where):
    """Every device's own vector of an ngspice .noise table: the one whose name begins its generators' vectors."""
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    devices = sorted({parent for name in names for parent in (name.rsplit(separator, 1)[0] for separator in "._")
                      if parent != name and parent in present})
    if not devices:
        raise MeasureError(f"{where}: no device's noise")
    return devices


def device_path(name):
    """Instance path of a device's noise vector, without the device letter ngspice puts in front."""
    parts = re.sub(r"^onoise[._]", "", name).lower().split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return parts


# OSCILLATOR GROUPS
# Devices whose noise reaches the tank with the same modulation over the cycle. The two sides of the pair and
# of each varactor section are kept apart, because their sensitivities have opposite signs.
CORE = {"xmn_p": "nmos_p", "xmn_n": "nmos_n", "xmp_p": "pmos_p", "xmp_n": "pmos_n", "xmt": "tail"}
VARACTOR_GROUPS = [f"varactor_{section}_{side}" for section in "abc" for side in "pn"]
OSC_GROUPS = (["nmos_p", "nmos_n", "pmos_p", "pmos_n", "tail", "tail_bias", "bias"] + VARACTOR_GROUPS
              + ["bank", "taps", "coil", "buses", "buffer"])
# The deck's probe at each group's own device, and the groups that take its sign. The tail path's groups take
# their slow noise through the carrier's measured pushing instead (TAIL PATH below). The other groups reach the
# tank through capacitors or are resistors, so their slow noise is small, and it is taken at the mean of its
# magnitude, which bounds it from above.
PROBES = {"nmos_p": ("nmos_p",), "nmos_n": ("nmos_n",), "pmos_p": ("pmos_p",), "pmos_n": ("pmos_n",)}
PROBE_FLOOR = 1e-3      # rad/pC per A; a probe on a node that the deck does not reach moves nothing
TANK_PORTS = {"vdd", "vss", "outp", "outn", "vctrl", "bank4", "bank3", "bank2", "bank1", "bank0", "vtap", "tap_b"}


def tank_node_group(node):
    found = re.fullmatch(r"xsec_([abc])_gate_([pn])", node)
    if found:
        return f"varactor_{found.group(1)}_{found.group(2)}"
    if re.fullmatch(r"bank\d|xbit\d_.*|park", node):
        return "bank"
    if node in ("vtap", "tap_b", "tap_a", "tap_d"):
        return "taps"
    return None


def tank_instances(cells_path):
    """{instance: group} of every instance of the tank subcircuit in the bench's cells.

    An extracted tank names its devices afresh, so each takes its group from the nets it touches. A device on
    unnamed nets only (the segments of a bias resistor) takes the group of the devices it shares them with.
    """
    try:
        with open(cells_path) as stream:
            text = stream.read().lower()
    except OSError as error:
        raise MeasureError(f"cannot read {cells_path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, nodes = False, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "tank"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            nodes[words[0]] = plain[:-1]
    if not nodes:
        raise MeasureError(f"{cells_path}: no tank subcircuit with instances")

    groups = {}
    for instance, nets in nodes.items():
        named = {tank_node_group(net) for net in nets} - {None}
        # Section c's diffusions sit on tap_d, so a varactor's gate net outranks the taps' nets.
        if len(named) > 1:
            named -= {"taps"}
        if len(named) > 1:
            raise MeasureError(f"{cells_path}: tank instance {instance} touches {', '.join(sorted(named))}")
        if named:
            groups[instance] = named.pop()
    changed = True
    while changed:
        changed = False
        for instance, nets in nodes.items():
            if instance in groups:
                continue
            inner = {net for net in nets if net not in TANK_PORTS and tank_node_group(net) is None}
            found = {groups[other] for other, others in nodes.items() if other in groups and inner & set(others)}
            if len(found) == 1:
                groups[instance] = found.pop()
                changed = True
    return groups


def tank_group(parts, instances):
    """Group of a device inside the tank, from the schematic's names or from an extracted instance's nets."""
    schematic = re.fullmatch(r"xsec_([abc])", parts[0])
    if schematic and len(parts) > 1:
        side = re.fullmatch(r"x(?:mv|r_gate|c_couple)_([pn])", parts[1])
        return f"varactor_{schematic.group(1)}_{side.group(1)}" if side else None
    if re.fullmatch(r"xbit\d|xr_park_\w+|xc_park", parts[0]):
        return "bank"
    if re.fullmatch(r"xr_ladder_\d|xc_tap_\w", parts[0]):
        return "taps"
    return instances.get(parts[0])


def osc_group(name, instances):
    """Group of a device's noise vector in the oscillator's .noise deck, or None."""
    parts = device_path(name)
    if parts[0] == "xvco" and len(parts) > 2:
        block, rest = parts[1], parts[2:]
        if block == "xcore":
            return CORE.get(rest[0], "tail_bias")
        if block == "xtank":
            return tank_group(rest, instances)
        return {"xcoil": "coil", "xbuses": "buses", "xtaps": "taps"}.get(block)
    if parts[0] == "xbias" or parts[0].startswith("xl_"):
        return "bias"
    if parts[0] == "xbuf":
        return "buffer"
    return None


def group_power(table, instances, where):
    """{group: power at each frequency} of an oscillator .noise table, every device's noise in its group."""
    freqs = table["frequency"]
    power = {group: [0.0] * len(freqs) for group in OSC_GROUPS}
    for name in device_vectors(table, where):
        group = osc_group(name, instances)
        if group is None:
            raise MeasureError(f"{where}: {name} belongs to no group of the oscillator")
        if not all(math.isfinite(value) and value >= 0 for value in table[name]):
            raise MeasureError(f"{where}: {name} has a density that is negative or not finite")
        power[group] = [total + density ** 2 for total, density in zip(power[group], table[name])]
    for index, density in enumerate(table["onoise_spectrum"]):
        listed = sum(values[index] for values in power.values())
        if not math.isfinite(density) or abs(listed - density ** 2) > SUM_TOLERANCE * density ** 2:
            raise MeasureError(f"{where}: the devices' noise at {freqs[index]:g} Hz adds up to "
                               f"{math.sqrt(listed):g}, the output's is {density:g}")
    return power


def osc_point(table, instances, where):
    """{group: (white density at the carrier, [(frequency, slow density)])} of one bias point.

    Densities are those of the deck's output, the held nodes' currents weighed by their sensitivities, in
    (rad/pC)^2 A^2/Hz.

    The slow density is each group's baseband density less its own at the top baseband bin, which holds its
    thermal noise. The coil shorts the held nodes at baseband, so its white noise stands there as a level
    that the running oscillator does not see, and the coil gets no slow part.
    """
    freqs = table.get("frequency")
    if not freqs or "onoise_spectrum" not in table:
        raise MeasureError(f"{where}: no frequency or onoise_spectrum")
    if len(freqs) != OSC_BINS or abs(freqs[-1] / CARRIER - 1) > 1e-3 or abs(freqs[0] / OSC_LOW - 1) > 1e-3:
        raise MeasureError(f"{where}: {len(freqs)} points from {freqs[0]:g} to {freqs[-1]:g} Hz, "
                           f"{OSC_BINS} from {OSC_LOW:g} Hz to the carrier expected")
    baseband = [index for index, freq in enumerate(freqs) if freq < BASEBAND_TOP]
    power = group_power(table, instances, where)
    point = {}
    for group, values in power.items():
        floor = values[baseband[-1]]
        slow = [(freqs[index], 0.0 if group == "coil" else max(0.0, values[index] - floor)) for index in baseband]
        point[group] = (values[-1], slow)
    return point


def device_noise(folder):
    """Bias points of the cycle, each with its phase, the sign of each probed group and every group's noise."""
    table_path = os.path.join(folder, "noise_osc.tsv")
    rows = read(table_path, ["point", "phase_rad"] + list(PROBES))
    if len(rows) < 8:
        raise MeasureError(f"{table_path}: needs eight or more bias points")
    instances = tank_instances(os.path.join(folder, "cells.spice"))
    for number, row in enumerate(rows):
        if row["point"] != number or not all(math.isfinite(row[name]) for name in ["phase_rad"] + list(PROBES)):
            raise MeasureError(f"{table_path}: bias point {number} is garbled")
        raw = os.path.join(folder, f"noise_osc_{number}.raw")
        row["groups"] = osc_point(read_raw(raw), instances, raw)
        row["signs"] = {group: -1.0 if row[probe] < 0 else 1.0 for probe, groups in PROBES.items() for group in groups}
    for probe in PROBES:
        peak = max(abs(row[probe]) for row in rows)
        if not peak > PROBE_FLOOR:
            raise MeasureError(f"{table_path}: the {probe} probe moves the output by {peak:g} at most, so it reaches no device")
    return rows


def oscillator(rows, pushed=None):
    """The free-running L(f) of the oscillator, in total, of its white part and of each group.

    The deck weighs the current into outp and outn by each node's sensitivity (rad/pC), so every density S it
    gives is already h^2 S_i of its source. With cyclostationary sources (Hajimiri and Lee, A general theory
    of phase noise in electrical oscillators, section IV), white noise near the carrier acts through the mean
    of h^2 S_i and slow noise through the mean of s h sqrt(S_i) at the offset, where s is the sign of the
    group's probe. Groups are uncorrelated, so each one's slow term is squared on its own:
        L(f) = sum over groups of (mean(S_white) + mean(s sqrt(S_slow(f)))^2) / (2 (2 pi f)^2)

    Held nodes cannot follow a slow change of the tail current, which moves the outputs' common mode and
    amplitude and with them the devices' capacitance. A group in pushed takes its slow term as the frequency
    noise S_f(f) that it gives through the carrier's measured pushing instead, S_f(f) / (2 f^2), and keeps
    its white term.
    """
    pushed = pushed or {}
    names = list(rows[0]["groups"])
    missing = set(pushed) - set(names)
    if missing:
        raise MeasureError(f"no oscillator group {', '.join(sorted(missing))} for its pushed noise")
    scale = 1 / isf.WEIGHT_UNIT ** 2
    white = {name: scale * sum(row["groups"][name][0] for row in rows) / len(rows) for name in names}

    def group_ssb(name, freq):
        slow = pushed[name](freq) if name in pushed else held_slow(rows, name, freq)
        return white[name] / (2 * (2 * math.pi * freq) ** 2) + slow / (2 * freq ** 2)

    def ssb(freq):
        return sum(group_ssb(name, freq) for name in names)

    def white_ssb(freq):
        return sum(white.values()) / (2 * (2 * math.pi * freq) ** 2)

    groups = {name: (lambda freq, name=name: group_ssb(name, freq)) for name in names}
    return ssb, white_ssb, groups


def held_slow(rows, name, freq):
    """A group's slow frequency noise in Hz^2/Hz through the held nodes: the mean over the cycle of its probe's
    sign times the square root of its weighed density, squared."""
    slow = sum(row["signs"].get(name, 1.0) * math.sqrt(log_interpolate(row["groups"][name][1], freq))
               for row in rows) / len(rows)
    return (slow / isf.WEIGHT_UNIT / (2 * math.pi)) ** 2


# SPECTRA

def spectrum(path):
    """(frequency, density squared) of an ngspice wrdata file of onoise_spectrum."""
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


# PUMP

def pump_currents(path):
    """UP and DN leg currents at the held vctrl, each with the idle current taken off."""
    values = dict(read_values(path, ["both_a", "up_a", "dn_a", "off_a"]))
    missing = [name for name in ("up_a", "dn_a", "off_a") if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    up, down = values["up_a"] - values["off_a"], values["off_a"] - values["dn_a"]
    if up <= 0 or down <= 0:
        raise MeasureError(f"{path}: a leg gives no current (UP {up:g} A, DN {down:g} A)")
    return up, down


def pulse_duty(path, up_a, down_a, ref_hz=REF_HZ, cycles=2):
    """Noise duty of each leg from its steering switch's current over the last whole reference cycles.

    The current normalised to the leg's held current, w(t), gates the leg's noise: the slow noise by the
    square of the mean of w and the wideband floor by the mean of w^2. Each cycle starts a tenth of a period
    before its reference edge. Returns (mean w, mean w^2) for UP and DN, and the PFD's UP and DN overlap.
    """
    runs = fit.read_runs(path, ["time", "ref_v", "up_v", "dn_v", "i_up", "i_dn", "supply_v"])
    if len(runs) != 1:
        raise MeasureError(f"{path}: {len(runs)} runs, one expected")
    run = runs[0]
    times, half, period = run["time"], fit.constant(run, "supply_v", path) / 2, 1 / ref_hz
    edges = [edge for edge in fit.crossings(times, run["ref_v"], half) if edge + 0.9 * period <= times[-1]]
    if len(edges) < cycles:
        raise MeasureError(f"{path}: {len(edges)} whole reference cycles, {cycles} needed")
    start, stop = edges[-cycles] - 0.1 * period, edges[-1] + 0.9 * period
    duties = []
    for name, held in (("i_up", up_a), ("i_dn", down_a)):
        charge = fit.integrate(times, run[name], start, stop)
        square = fit.integrate(times, [value ** 2 for value in run[name]], start, stop)
        duty = abs(charge) / (held * (stop - start))
        if not 0 < duty < 1:
            raise MeasureError(f"{path}: {name} gives a duty of {duty:g}")
        duties.append((duty, square / (held ** 2 * (stop - start))))
    pulses = []
    for name in ("up_v", "dn_v"):
        rises = [at for at in fit.crossings(times, run[name], half) if edges[-1] - 0.1 * period <= at <= edges[-1] + period / 2]
        falls = [at for at in fit.crossings(times, run[name], half, rising=False) if rises and at > rises[0]]
        if len(rises) != 1 or not falls:
            raise MeasureError(f"{path}: no single {name[:2]} pulse at the last reference edge")
        pulses.append((rises[0], falls[0]))
    overlap = min(pulses[0][1], pulses[1][1]) - max(pulses[0][0], pulses[1][0])
    if overlap <= 0:
        raise MeasureError(f"{path}: UP and DN do not overlap")
    return duties[0], duties[1], overlap


def pump_density(on, off, duty, square=None):
    """Average output density of legs whose noise is gated by w(t), with mean(w) = duty and mean(w^2) = square.

    Noise much slower than the reference is gated as a whole, so its density scales by duty^2. The wideband
    floor, taken as the smallest density above WIDEBAND, is sampled afresh in every window and scales by
    square, which is duty for a rectangular pulse. The off state scales by 1 - duty.
    """
    square = duty if square is None else square
    if not 0 < duty < 1 or not duty ** 2 <= square < 1:
        raise MeasureError(f"pump duty {duty:g} must lie between 0 and 1 and its mean square {square:g} between duty^2 and 1")
    floor = [density for freq, density in on if freq >= WIDEBAND]
    if not floor:
        raise MeasureError(f"the pump's spectrum stops below {WIDEBAND:g} Hz, so its wideband floor is unknown")
    wideband = min(floor)

    def density(freq):
        return (duty ** 2 * log_interpolate(on, freq) + (square - duty ** 2) * wideband
                + (1 - duty) * log_interpolate(off, freq))
    return density, wideband


# CHARGE SHARING OF THE STEERING NODES

def steering_capacitance(path):
    values = dict(read_values(path, ["src_p_f", "src_n_f"]))
    if set(values) != {"src_p_f", "src_n_f"} or min(values.values()) <= 0:
        raise MeasureError(f"{path}: needs src_p_f and src_n_f, both above zero")
    return values["src_p_f"], values["src_n_f"]


def shared_density(replica, capacitance, temp_c, ref_hz=REF_HZ):
    """Current density into vctrl of the replica's noise, carried by the steering nodes' charge.

    At every reference edge each steering node leaves the replica node for vctrl and gives it
    C (v_rep - v_ctrl), so the replica's noise is sampled at f_ref and enters as a current train. Its
    one-sided density is (C f_ref)^2 times the replica's density folded at every multiple of f_ref that the
    spectrum reaches, and the switch's own kT/C on the node adds 2 kT C f_ref:
        S_i(f) = (C f_ref)^2 [S_v(f) + sum over m >= 1 of S_v(m f_ref - f) + S_v(m f_ref + f)] + 2 kT C f_ref
    """
    if capacitance <= 0:
        raise MeasureError("the steering capacitance must be above zero")
    top = replica[-1][0]
    if top < 10 * ref_hz:
        raise MeasureError(f"the replica's spectrum stops at {top:g} Hz, short of ten reference harmonics")
    sampled = 2 * loop.BOLTZMANN * (temp_c + loop.KELVIN) * capacitance * ref_hz

    def density(freq):
        total = log_interpolate(replica, freq)
        harmonic = 1
        while harmonic * ref_hz + freq <= top:
            total += log_interpolate(replica, harmonic * ref_hz - freq) + log_interpolate(replica, harmonic * ref_hz + freq)
            harmonic += 1
        return (capacitance * ref_hz) ** 2 * total + sampled
    return density


# REFERENCE

def reference(freq):
    """Assumed L(f) of the reference."""
    near_hz, near_dbc = REFERENCE_NEAR
    floor = 10 ** (REFERENCE_FLOOR_DBC / 10)
    return floor + (10 ** (near_dbc / 10) - floor) * (near_hz / freq) ** REFERENCE_SLOPE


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


def core_current(wave_path, first_kick, cycles=10):
    """Mean supply current of the core over the last whole cycles before the first kick, in A.

    It is the tail's current and the two legs of its mirror. The PMOS pair carries the tail's current over
    whole cycles, so the pair's mean is held to the tail's as a check that the currents are read whole.
    """
    time, (outp, outn, tail, pair, mirror) = isf.read_wave(wave_path, ("v(outp)", "v(outn)", "i_tail", "i_pair", "i_mirror"))
    rises = [at for at, rising in isf.crossings(time, [p - n for p, n in zip(outp, outn)]) if rising and at < first_kick]
    if len(rises) < cycles + 1:
        raise MeasureError(f"{wave_path}: {len(rises) - 1} whole cycles before the first kick, {cycles} needed")
    start, stop = rises[-cycles - 1], rises[-1]
    means = [abs(fit.integrate(time, values, start, stop)) / (stop - start) for values in (tail, pair, mirror)]
    if not means[0] > 0 or abs(means[1] / means[0] - 1) > CORE_CHECK:
        raise MeasureError(f"{wave_path}: the PMOS pair carries {means[1] * 1e3:.4g} mA and the tail {means[0] * 1e3:.4g} mA")
    return means[0] + means[2]


def figure_of_merit(ssb, offset, power_w):
    """The oscillator's FOM in dB: -L(offset) + 20 log10(f0 / offset) - 10 log10(P / 1 mW)."""
    return -10 * math.log10(ssb) + 20 * math.log10(CARRIER / offset) - 10 * math.log10(power_w / 1e-3)


# VARACTOR TAPS

TAPS = ["vtap", "tap_b", "tap_a", "tap_d"]
TAP_START, TAP_WINDOW, TAP_READ = 60e-9, 70e-9, 20e-9   # the gain deck's windows; each read at its end
TAP_STEP_V = 10e-3      # series step at the follower's input
# Each odd window applies one excitation, given as its column in the gain deck's table and its level there.
EXCITATIONS = [("step_v", TAP_STEP_V), ("sel_b_v", 1.0), ("sel_a_v", 1.0), ("sel_d_v", 1.0)]
TAP_OUTPUTS = TAPS + ["carrier"]
PART_FREQS = (1e5, 1e6)
PARTS = ["reference", "filter", "follower", "ladder", "other"]
PRECHARGE = ("xmp_pre", "xmn_pre", "xmp_inv", "xmn_inv")
REFERENCE = ("xmp_diode", "xmp_ref", "xr_ref")
SUM_TOLERANCE = 0.02    # the devices' noise powers against the output's


def solve(matrix, vector):
    """x with matrix x = vector, by elimination with partial pivoting."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    scale = max(abs(value) for row in matrix for value in row)
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if not scale > 0 or abs(rows[pivot][column]) < 1e-9 * scale:
            raise MeasureError("the taps' moves are not independent, so their gains cannot be told apart")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            ratio = rows[index][column] / rows[column][column]
            rows[index] = [a - ratio * b for a, b in zip(rows[index], rows[column])]
    found = [0.0] * size
    for column in reversed(range(size)):
        rest = sum(rows[column][index] * found[index] for index in range(column + 1, size))
        found[column] = (rows[column][size] - rest) / rows[column][column]
    return found


def step_windows(path, levels, excitations, start, length, read):
    """Carrier frequency and mean levels over the read part of each window of a step deck.

    The run starts its first window at start. Each odd window applies one excitation, given as its column and
    its level there, and every other window applies none.
    """
    runs = fit.read_runs(path, ["time", "vd"] + levels + [name for name, _ in excitations])
    if len(runs) != 1:
        raise MeasureError(f"{path}: {len(runs)} runs, one expected")
    run = runs[0]
    times = run["time"]
    count = 2 * len(excitations) + 1
    end = start + count * length
    if times[-1] < end * (1 - 1e-6) or times[0] > start + length - read:
        raise MeasureError(f"{path}: the run covers {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns, "
                           f"the windows {(start + length - read) * 1e9:g} to {end * 1e9:g} ns")
    edges = fit.crossings(times, run["vd"], 0.0)
    windows = []
    for window in range(count):
        stop = start + (window + 1) * length
        first_time = stop - read
        first, last = bisect.bisect_left(times, first_time), bisect.bisect_right(times, stop)
        for number, (name, level) in enumerate(excitations):
            expected = level if window == 2 * number + 1 else 0.0
            values = run[name][first:last]
            if not values or max(abs(value - expected) for value in values) > 1e-3 * abs(level):
                raise MeasureError(f"{path}: {name} is not {expected:g} in window {window} "
                                   f"({first_time * 1e9:g} to {stop * 1e9:g} ns)")
        inside = [edge for edge in edges if first_time <= edge <= stop]
        if len(inside) < 10:
            raise MeasureError(f"{path}: {len(inside)} rising crossings in window {window}, the oscillator is not running")
        windows.append({"f": (len(inside) - 1) / (inside[-1] - inside[0]),
                        "levels": [fit.integrate(times, run[name], first_time, stop) / read for name in levels]})
    return windows


def step_moves(windows):
    """(level moves, frequency moves) of each excitation against the mean of its neighbouring windows."""
    moves, shifts = [], []
    for number in range(len(windows) // 2):
        before, during, after = windows[2 * number:2 * number + 3]
        moves.append([now - (earlier + later) / 2
                      for earlier, now, later in zip(before["levels"], during["levels"], after["levels"])])
        shifts.append(during["f"] - (before["f"] + after["f"]) / 2)
    return moves, shifts


def tap_gain(table_path, lock_path, spice_path):
    """Carrier frequency per volt on each tap, from the moves of the four excitations."""
    point = read_point(lock_path)
    windows = step_windows(table_path, [f"{tap}_v" for tap in TAPS], EXCITATIONS, TAP_START, TAP_WINDOW, TAP_READ)
    moves, shifts = step_moves(windows)
    series = moves[0]
    if max(series) >= 0:
        raise MeasureError(f"{table_path}: the series step does not lower every tap "
                           f"({', '.join(f'{move * 1e3:.2f}' for move in series)} mV)")
    for number, tap in ((2, "tap_a"), (3, "tap_d")):
        if moves[number][TAPS.index(tap)] <= 0:
            raise MeasureError(f"{table_path}: the current into {tap} does not raise it")
    gains = solve(moves, shifts)
    ratio = sum(gains) / point["kvco_hz_per_v"]
    # Moving every tap by one volt is moving vctrl by minus one volt, so the gains must add up to about -Kvco.
    if not -2 < ratio < -0.5:
        raise MeasureError(f"{table_path}: the taps' gains add up to {ratio:.3f} times Kvco, where about -1 is expected")
    try:
        with open(spice_path, "w") as stream:
            stream.write(".param " + " ".join(f"k_{tap}={gain / 1e6:.6e}" for tap, gain in zip(TAPS, gains)) + "\n")
    except OSError as error:
        raise MeasureError(f"cannot write {spice_path}: {error.strerror}") from None
    lines = [figure(f"taps_gain_{tap}_mhz_per_v", gain / 1e6) for tap, gain in zip(TAPS, gains)]
    lines += [figure("taps_gain_sum_over_kvco", ratio),
              figure("taps_step_mhz_per_v", shifts[0] / -series[TAPS.index("tap_b")] / 1e6),
              figure("taps_step_tap_b_mv", series[TAPS.index("tap_b")] * 1e3)]
    return lines


def read_raw(path):
    """{name: values} of an ngspice ASCII raw file."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    counts = {}
    for line in lines:
        for key in ("No. Variables", "No. Points"):
            if line.startswith(key + ":"):
                try:
                    counts[key] = int(line.split(":", 1)[1])
                except ValueError:
                    raise MeasureError(f"{path}: {line!r} is not a count") from None
    try:
        names_at, values_at = lines.index("Variables:") + 1, lines.index("Values:") + 1
    except ValueError:
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    if len(counts) != 2 or min(counts.values()) < 1:
        raise MeasureError(f"{path}: no variable or point count")
    if "Flags: real" not in lines:
        raise MeasureError(f"{path}: not a table of real values")
    variables, points = counts["No. Variables"], counts["No. Points"]
    names = []
    for line in lines[names_at:names_at + variables]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise MeasureError(f"{path}: variable line {line!r}")
        names.append(words[1])
    if values_at != names_at + variables + 1 or len(set(names)) != variables:
        raise MeasureError(f"{path}: {variables} variables announced, the list differs")
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (variables + 1):
        raise MeasureError(f"{path}: {len(words)} values, {points * (variables + 1)} expected")
    table = {name: [] for name in names}
    for point in range(points):
        block = words[point * (variables + 1):(point + 1) * (variables + 1)]
        if block[0] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered {block[0]}")
        for name, word in zip(names, block[1:]):
            try:
                table[name].append(float(word))
            except ValueError:
                raise MeasureError(f"{path}: point {point} of {name} is not a number: {word}") from None
    return table


def filter_resistance(path):
    """(whole, heads) resistance of the taps' filter resistor, from the deck's forced current."""
    pairs = read_values(path, ["vtap_v", "tap_b_v", "tap_a_v", "tap_d_v", "filter_idle_v", "filter_forced_v",
                               "filter_forced_a", "filter_head_ohm"])
    values = dict(pairs)
    heads = [value for name, value in pairs if name == "filter_head_ohm"]
    missing = [name for name in ("filter_idle_v", "filter_forced_v", "filter_forced_a") if name not in values]
    if missing or len(heads) != 2:
        raise MeasureError(f"{path}: needs filter_idle_v, filter_forced_v, filter_forced_a and two filter_head_ohm")
    if not values["filter_forced_a"] > 0:
        raise MeasureError(f"{path}: the forced current must be above zero")
    whole = (values["filter_forced_v"] - values["filter_idle_v"]) / values["filter_forced_a"]
    if not 0 < sum(heads) < whole:
        raise MeasureError(f"{path}: the filter resistor reads {whole:g} Ohm with heads of {sum(heads):g} Ohm")
    return whole, sum(heads)


def part_of(name):
    """The part of the taps' circuit that a device's noise vector belongs to."""
    if ".xtaps.xr_filter." in name:
        return "filter"
    if ".xbias." in name or any(f".xtaps.{device}." in name for device in REFERENCE):
        return "reference"
    if any(f".xtaps.{device}." in name for device in PRECHARGE):
        return "other"
    if ".xtaps." in name:
        return "follower"
    # Every resistor of the tank counts as the ladder's, because an extracted tank names its devices afresh.
    if name.startswith("onoise_r.") and ".xtank." in name:
        return "ladder"
    return "other"


def tap_parts(table, resistance, where):
    """(frequencies, total power, {part: power}) of one .noise output, the filter body's noise added.

    A device's own vector is the one whose name begins every one of its generators' vectors. The kit's
    res_xhigh_po has no noisy body in ngspice, so the taps' filter resistor gets its body's thermal noise
    from its heads' noise times the body's share of the resistance, because heads and body carry the
    same current.
    """
    freqs = table.get("frequency")
    if not freqs or "onoise_spectrum" not in table:
        raise MeasureError(f"{where}: no frequency or onoise_spectrum")
    if any(not after > before > 0 for before, after in zip(freqs, freqs[1:])):
        raise MeasureError(f"{where}: the frequencies do not rise from above zero")
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    for name in names + ["onoise_spectrum"]:
        if not all(math.isfinite(value) and value >= 0 for value in table[name]):
            raise MeasureError(f"{where}: {name} has a density that is negative or not finite")
    devices = [name for name in names if any(other.startswith(name + sep) for other in names for sep in "._")]
    if not devices:
        raise MeasureError(f"{where}: no device's noise")
    whole, heads = resistance
    parts = {part: [0.0] * len(freqs) for part in PARTS}
    for name in devices:
        part = part_of(name)
        if re.search(r"\.rend[12]$", name) and part != "filter":
            raise MeasureError(f"{where}: {name} is a resistor whose body ngspice leaves silent")
        for index, density in enumerate(table[name]):
            parts[part][index] += density ** 2
    for index, density in enumerate(table["onoise_spectrum"]):
        listed = sum(parts[part][index] for part in PARTS)
        if abs(listed - density ** 2) > SUM_TOLERANCE * density ** 2:
            raise MeasureError(f"{where}: the devices' noise at {freqs[index]:g} Hz adds up to "
                               f"{math.sqrt(listed):g}, the output's is {density:g}")
    heads_power = [sum(table[name][index] ** 2 for name in devices if re.search(r"\.xtaps\.xr_filter\.rend[12]$", name))
                   for index in range(len(freqs))]
    if not any(heads_power):
        raise MeasureError(f"{where}: no noise from the filter resistor's heads")
    body = [(whole - heads) / heads * power for power in heads_power]
    parts["filter"] = [value + extra for value, extra in zip(parts["filter"], body)]
    total = [density ** 2 + extra for density, extra in zip(table["onoise_spectrum"], body)]
    return freqs, total, parts


def at_frequency(freqs, values, freq, where):
    index = min(range(len(freqs)), key=lambda number: abs(math.log(freqs[number] / freq)))
    if abs(freqs[index] / freq - 1) > 0.01:
        raise MeasureError(f"{where}: no point at {freq:g} Hz")
    return values[index]


def tap_spectra(folder):
    """{output: (frequencies, total power, parts)} of the four taps (V^2/Hz) and the carrier (Hz^2/Hz)."""
    resistance = filter_resistance(os.path.join(folder, "taps_op.txt"))
    spectra = {}
    for output in TAP_OUTPUTS:
        path = os.path.join(folder, f"taps_{output}.raw")
        freqs, total, parts = tap_parts(read_raw(path), resistance, path)
        if output == "carrier":
            # the deck gives the carrier in MHz
            total = [value * 1e12 for value in total]
            parts = {part: [value * 1e12 for value in values] for part, values in parts.items()}
        spectra[output] = (freqs, total, parts)
    reference = spectra[TAP_OUTPUTS[0]][0]
    if any(freqs != reference for freqs, _, _ in spectra.values()):
        raise MeasureError(f"{folder}: the taps' spectra are not on one frequency grid")
    return spectra, resistance


def taps_source(spectra):
    """Free-running L(f) of the oscillator from the taps' frequency noise, S_f / (2 f^2)."""
    freqs, total, _ = spectra["carrier"]
    points = list(zip(freqs, total))

    def ssb(freq):
        return log_interpolate(points, freq) / (2 * freq ** 2)
    return ssb


def taps_by_part(spectra):
    """Oscillator sources of the taps' frequency noise, one for each part."""
    freqs, _, parts = spectra["carrier"]
    sources = {}
    for part in PARTS:
        points = list(zip(freqs, parts[part]))
        sources[part] = ("oscillator", lambda freq, points=points: log_interpolate(points, freq) / (2 * freq ** 2))
    return sources


def taps(folder, noise_path, parts_path):
    spectra, (whole, heads) = tap_spectra(folder)
    freqs = spectra["carrier"][0]
    lines = ["freq_hz\t" + "\t".join(f"{tap}_v_rthz" for tap in TAPS) + "\tcarrier_hz_rthz"]
    for index, freq in enumerate(freqs):
        lines.append(f"{freq:.6e}\t" + "\t".join(f"{math.sqrt(spectra[output][1][index]):.6e}" for output in TAP_OUTPUTS))
    table = ["output\tfreq_hz\t" + "\t".join(PARTS) + "\ttotal"]
    for output in TAP_OUTPUTS:
        _, total, parts = spectra[output]
        for freq in PART_FREQS:
            values = [at_frequency(freqs, parts[part], freq, output) for part in PARTS]
            values.append(at_frequency(freqs, total, freq, output))
            table.append(f"{output}\t{freq:.6e}\t" + "\t".join(f"{math.sqrt(value):.6e}" for value in values))
    try:
        with open(noise_path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
        with open(parts_path, "w") as stream:
            stream.write("\n".join(table) + "\n")
    except OSError as error:
        raise MeasureError(f"cannot write the taps' tables: {error.strerror}") from None

    figures = [figure("taps_filter_mohm", whole / 1e6)]
    for freq in PART_FREQS:
        label = f"{freq / 1e6:g}mhz"
        for tap in TAPS:
            figures.append(figure(f"taps_{tap}_{label}_nv_rthz", 1e9 * math.sqrt(at_frequency(freqs, spectra[tap][1], freq, tap))))
        _, total, parts = spectra["carrier"]
        power = at_frequency(freqs, total, freq, "carrier")
        figures.append(figure(f"taps_carrier_{label}_hz_rthz", math.sqrt(power)))
        for part in PARTS:
            figures.append(figure(f"taps_part_{part}_{label}_pct", 100 * at_frequency(freqs, parts[part], freq, "carrier") / power))
    ssb = taps_source(spectra)
    for offset in OFFSETS:
        figures.append(figure(f"taps_pn_{offset / 1e6:g}mhz_dbc", 10 * math.log10(ssb(offset))))
    return figures


# TAIL PATH

TAIL_START, TAIL_WINDOW, TAIL_READ = 300e-9, 70e-9, 40e-9   # the gain deck's windows; each read at its end
TAIL_LIFT_V, TAIL_DRAW_A = 1e-3, 30e-6
TAIL_EXCITATIONS = [("lift_v", TAIL_LIFT_V), ("draw_a", TAIL_DRAW_A)]
TAIL_LEVELS = ["gate_v", "draw_a", "mid_v"]
TAIL_OUTPUTS = ("current", "gate")
TAIL_SPAN = (1e3, 1e8)  # the tail's spectra; at the top their level is white
TAIL_GROUPS = ("tail", "tail_bias", "bias")
GATE_GROUPS = ("tail_bias", "bias")     # reach the tail through its gate
PUSH_CHECK_HZ = 1e6


def tail_gain(table_path, spice_path, json_path):
    """Carrier frequency per volt on the tail's gate and per ampere drawn from the tail node, from the two
    steps of the gain deck, with the outputs' common mode between the steps."""
    windows = step_windows(table_path, TAIL_LEVELS, TAIL_EXCITATIONS, TAIL_START, TAIL_WINDOW, TAIL_READ)
    moves, shifts = step_moves(windows)
    if not moves[0][0] > TAIL_LIFT_V / 2:
        raise MeasureError(f"{table_path}: the gate step moves the gate by {moves[0][0] * 1e3:.3f} mV, "
                           f"{TAIL_LIFT_V * 1e3:g} mV expected")
    gate, current = solve([move[:2] for move in moves], shifts)
    # Both move the tail current the same way, so their pushings share a sign, and their ratio is the tail's
    # transconductance in the running oscillator.
    if not gate * current > 0:
        raise MeasureError(f"{table_path}: the gate pushes the carrier by {gate / 1e9:.4g} MHz/mV and the tail "
                           f"current by {current / 1e9:.4g} MHz/mA, of opposite signs")
    mid = sum(windows[index]["levels"][2] for index in range(0, len(windows), 2)) / (len(windows) // 2 + 1)
    try:
        with open(spice_path, "w") as stream:
            stream.write(f".param k_gate={gate / 1e6:.6e} k_tail={current / 1e6:.6e} mid_v={mid:.6f}\n")
        with open(json_path, "w") as stream:
            json.dump({"gate_hz_per_v": gate, "current_hz_per_a": current, "mid_v": mid}, stream, indent=1)
    except OSError as error:
        raise MeasureError(f"cannot write the tail's gains: {error.strerror}") from None
    return [figure("tail_gate_mhz_per_mv", gate / 1e9), figure("tail_current_mhz_per_ma", current / 1e9),
            figure("tail_gm_ms", gate / current * 1e3), figure("tail_mid_v", mid),
            figure("tail_lift_mv", moves[0][0] * 1e3)]


def tail_spectra(folder):
    """{output: (frequencies, {group: power})} of the carrier's frequency noise in Hz^2/Hz through the tail's
    short-circuit current and through its gate, for the groups of the tail path."""
    instances = tank_instances(os.path.join(folder, "cells.spice"))
    spectra = {}
    for output in TAIL_OUTPUTS:
        path = os.path.join(folder, f"tail_{output}.raw")
        table = read_raw(path)
        freqs = table.get("frequency")
        if not freqs or "onoise_spectrum" not in table:
            raise MeasureError(f"{path}: no frequency or onoise_spectrum")
        if (any(not after > before > 0 for before, after in zip(freqs, freqs[1:]))
                or abs(freqs[0] / TAIL_SPAN[0] - 1) > 1e-3 or abs(freqs[-1] / TAIL_SPAN[1] - 1) > 1e-3):
            raise MeasureError(f"{path}: {len(freqs)} points from {freqs[0]:g} to {freqs[-1]:g} Hz, rising from "
                               f"{TAIL_SPAN[0]:g} to {TAIL_SPAN[1]:g} Hz expected")
        power = group_power(table, instances, path)
        # the deck gives the carrier in MHz
        spectra[output] = (freqs, {group: [value * 1e12 for value in power[group]] for group in TAIL_GROUPS})
    if spectra["current"][0] != spectra["gate"][0]:
        raise MeasureError(f"{folder}: the tail's spectra are not on one frequency grid")
    return spectra


def slow_sources(spectrum_groups):
    """{group: S_f(f)} of each group's slow frequency noise, less its own level at the top of the spectrum,
    which is white and reaches the carrier through the held nodes' white term."""
    freqs, power = spectrum_groups
    sources = {}
    for group, values in power.items():
        points = [(freq, max(0.0, value - values[-1])) for freq, value in zip(freqs, values)]
        sources[group] = lambda freq, points=points: log_interpolate(points, freq)
    return sources


def tail_check(applied, gate_route, gain_path):
    """The tail's sensitivity to its gate's slow noise as the estimate applies it, against the measured
    pushing: both the frequency noise of the groups that reach the tail through its gate, at PUSH_CHECK_HZ."""
    gains = loop.load(gain_path)
    pushing = abs(loop.number(loop.field(gains, "gate_hz_per_v", gain_path), f"{gain_path} gate_hz_per_v"))
    estimate = math.sqrt(sum(applied[group](PUSH_CHECK_HZ) for group in GATE_GROUPS))
    measured = math.sqrt(sum(gate_route[group](PUSH_CHECK_HZ) for group in GATE_GROUPS))
    if not (measured > 0 and pushing > 0):
        raise MeasureError(f"{gain_path}: the tail's gate carries no slow noise or no pushing")
    ratio = estimate / measured
    return [figure("tail_gate_1mhz_nv_rthz", measured / pushing * 1e9),
            figure("tail_pushing_mhz_per_mv", pushing / 1e9),
            figure("tail_applied_mhz_per_mv", ratio * pushing / 1e9),
            figure("tail_push_gap_pct", 100 * abs(ratio - 1))]


# BUDGET

SOURCES = ["osc", "taps", "pump", "steer", "filter", "ref", "div", "buf"]


def write_spectra(path, freqs, shaped, free, groups):
    """Each source's share of L(f) in the loop, their total, and the free-running oscillator in total and by group."""
    lines = ["freq_hz\t" + "\t".join(SOURCES) + "\ttotal\tosc_free\t" + "\t".join(f"free_{name}" for name in groups)]
    for index, freq in enumerate(freqs):
        values = [shaped[name][index] for name in SOURCES]
        values += [sum(values), free(freq)] + [source(freq) for source in groups.values()]
        lines.append(f"{freq:.6e}\t" + "\t".join(f"{10 * math.log10(value):.3f}" if value > 0 else "-inf"
                                                  for value in values))
    try:
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"cannot write {path}: {error.strerror}") from None


def budget(folder, temp_c, spectra_path):
    path = lambda name: os.path.join(folder, name)
    point = read_point(path("lock.json"))
    up, down = pump_currents(path("pump_dc.txt"))
    filters = fit.filter_values(path("lpf_ac.txt"))
    if temp_c not in filters:
        raise MeasureError(f"{path('lpf_ac.txt')}: no filter at {temp_c} C")
    r_ohm, c1, c2 = filters[temp_c]
    shaped_loop = loop.Loop((up + down) / 2, point["kvco_hz_per_v"], r_ohm, c1,
                            c2 + fit.WIRE_VCTRL_F + point["cvco_f"], DIVIDE, REF_HZ,
                            point["tau_pole_s"], point["tau_zero_s"])
    (duty_up, square_up), (duty_dn, square_dn), overlap = pulse_duty(path("duty.txt"), up, down)
    duty, square = (duty_up + duty_dn) / 2, (square_up + square_dn) / 2
    steer_p, steer_n = steering_capacitance(path("steer.txt"))

    tail = tail_spectra(folder)
    pushed = slow_sources(tail["current"])
    oscillator_ssb, white_ssb, osc_groups = oscillator(device_noise(folder), pushed)
    tail_lines = tail_check(pushed, slow_sources(tail["gate"]), path("tail_gain.json"))
    core_w = point["vdd"] * core_current(path("isf_wave.txt"), isf.read_schedule(path("kicks.tsv"))[0][0])
    tap_noise = tap_spectra(folder)[0]
    taps_ssb = taps_source(tap_noise)
    pump, wideband = pump_density(spectrum(path("pump_on.txt")), spectrum(path("pump_off.txt")), duty, square)
    shared = shared_density(spectrum(path("replica.txt")), steer_p + steer_n, temp_c)
    slew = slew_rate(path("isf_wave.txt"), point["vdd"])
    divider = edge_jitter(DIVIDER_STAGES, slew, temp_c)
    buffer = edge_jitter(BUFFER_STAGES, slew, temp_c)

    sources = {
        "osc": ("oscillator", oscillator_ssb),
        "taps": ("oscillator", taps_ssb),
        "pump": ("pump", pump),
        "steer": ("pump", shared),
        "filter": ("resistor", None),
        "ref": ("input", reference),
        "div": ("input", lambda freq: loop.white_from_jitter(divider, REF_HZ)),
        "buf": ("output", lambda freq: loop.white_from_jitter(buffer, CARRIER)),
    }
    total, parts, freqs, shaped = loop.jitter_budget(shaped_loop, sources, CARRIER, temp_c)
    write_spectra(spectra_path, freqs, shaped, oscillator_ssb, osc_groups)

    lines = [figure("jitter_ps", total * 1e12)]
    for name in SOURCES:
        lines.append(figure(f"jitter_{name}_ps", parts[name] * 1e12))
        lines.append(figure(f"share_{name}_pct", 100 * parts[name] ** 2 / total ** 2))
    _, tap_parts_jitter, _, _ = loop.jitter_budget(shaped_loop, taps_by_part(tap_noise), CARRIER, temp_c)
    for part in PARTS:
        lines.append(figure(f"jitter_taps_{part}_ps", tap_parts_jitter[part] * 1e12))
    osc_sources = {name: ("oscillator", source) for name, source in osc_groups.items()}
    _, osc_parts_jitter, _, _ = loop.jitter_budget(shaped_loop, osc_sources, CARRIER, temp_c)
    for name in osc_groups:
        lines.append(figure(f"jitter_osc_{name}_ps", osc_parts_jitter[name] * 1e12))
    lines.append(figure("osc_core_mw", core_w * 1e3))
    for offset in OFFSETS:
        label = f"{offset / 1e6:g}mhz"
        free = oscillator_ssb(offset)
        lines.append(figure(f"osc_pn_{label}_dbc", 10 * math.log10(free)))
        lines.append(figure(f"osc_slow_share_{label}_pct", 100 * (1 - white_ssb(offset) / free)))
        lines.append(figure(f"osc_fom_{label}_db", figure_of_merit(free, offset, core_w)))
        for name, source in osc_groups.items():
            lines.append(figure(f"osc_share_{name}_{label}_pct", 100 * source(offset) / free))
    lines += [
        figure("pump_up_ua", up * 1e6),
        figure("pump_dn_ua", down * 1e6),
        figure("pump_duty_up_pct", 100 * duty_up),
        figure("pump_duty_dn_pct", 100 * duty_dn),
        figure("pump_duty_square_pct", 100 * square),
        figure("pfd_overlap_ps", overlap * 1e12),
        figure("pump_wideband_pa_rthz", math.sqrt(wideband) * 1e12),
        figure("steer_p_pf", steer_p * 1e12),
        figure("steer_n_pf", steer_n * 1e12),
        figure("steer_1mhz_pa_rthz", math.sqrt(shared(1e6)) * 1e12),
        figure("pump_1mhz_pa_rthz", math.sqrt(pump(1e6)) * 1e12),
        figure("ref_10khz_dbc", 10 * math.log10(reference(1e4))),
        figure("edge_rate_v_per_ns", slew * 1e-9),
        figure("div_edge_fs", divider * 1e15),
        figure("buf_edge_fs", buffer * 1e15),
        figure("filter_r_kohm", r_ohm / 1e3),
        figure("filter_c1_pf", c1 * 1e12),
        figure("loop_bw_mhz", loop.analyse(shaped_loop)["bw_hz"] / 1e6),
        figure("loop_cl_bw_mhz", loop.closed_loop_bandwidth(shaped_loop) / 1e6),
    ]
    return lines + tail_lines


def main(argv):
    usage = ("usage: python3 -m meas.noise search noise_codes.txt noise_code.spice\n"
             "       python3 -m meas.noise locked noise_curve.txt noise_code.spice lock.json lock.spice pump_code.spice\n"
             "       python3 -m meas.noise tap_gain noise_taps_gain.txt lock.json taps_gain.spice\n"
             "       python3 -m meas.noise taps FOLDER taps_noise.tsv taps_parts.tsv\n"
             "       python3 -m meas.noise tail_gain noise_tail_gain.txt tail_gain.spice tail_gain.json\n"
             "       python3 -m meas.noise budget FOLDER TEMP_C noise_spectra.tsv")
    jobs = {"search": (search, 2), "locked": (locked, 5), "tap_gain": (tap_gain, 3), "taps": (taps, 3),
            "tail_gain": (tail_gain, 3),
            "budget": (budget, 3)}
    if len(argv) < 2 or argv[1] not in jobs or len(argv) != jobs[argv[1]][1] + 2:
        print(usage, file=sys.stderr)
        return 2
    arguments = argv[2:]
    if argv[1] == "budget":
        try:
            arguments[1] = int(round(float(arguments[1])))
        except ValueError:
            print(f"noise: temperature {arguments[1]!r} is not a number", file=sys.stderr)
            return 2
    try:
        lines = jobs[argv[1]][0](*arguments)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
