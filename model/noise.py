"""Random jitter estimate"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.blocks import CODES, Blocks
from model.loop import Loop, loop_for

BOLTZMANN = 1.380649e-23
OFFSET_HZ = (10e3, 50e6)
FRAC_BITS = 20

# edge jitter from delay sensitivity
GAMMA = 1.0
OVERDRIVE_V = 0.4


class NoiseError(RuntimeError):
    pass


@dataclass
class Spectrum:
    """A one-sided current noise density (A^2/Hz) given at a few frequencies."""
    frequency_hz: list
    density_a2: list

    def __post_init__(self):
        if len(self.frequency_hz) < 2 or len(self.frequency_hz) != len(self.density_a2):
            raise NoiseError("a noise spectrum needs two or more points")
        if any(not math.isfinite(v) or v <= 0 for v in self.density_a2):
            raise NoiseError("a noise density is zero, negative or not finite")

    def __call__(self, frequency_hz):
        logf = np.log(np.asarray(self.frequency_hz))
        logs = np.log(np.asarray(self.density_a2))
        return np.exp(np.interp(np.log(frequency_hz), logf, logs))

    def white_and_flicker(self):
        """Split into white + flicker / f, solved at the lowest and highest points."""
        low_f, high_f = self.frequency_hz[0], self.frequency_hz[-1]
        low, high = self.density_a2[0], self.density_a2[-1]
        flicker = max((low - high) / (1 / low_f - 1 / high_f), 0.0)
        white = max(high - flicker / high_f, 0.0)
        return white, flicker


@dataclass
class OscillatorNoise:
    """Ring noise as timing-rate density: white (1/Hz) and flicker (1/Hz times Hz), plus the
    supply sources' measured current spectra times the supply rate squared."""
    white: float = 0.0
    flicker: float = 0.0
    parts: dict = field(default_factory=dict)
    supply: list = field(default_factory=list)
    supply_rate: float = 0.0

    def rate_density(self, frequency_hz):
        """One-sided density of d(x)/dt, where x is the output's timing error."""
        f = np.asarray(frequency_hz)
        density = self.white + self.flicker / f
        for spectrum in self.supply:
            density = density + self.supply_rate ** 2 * spectrum(f)
        return density


# Oscillator sensitivities

def kick_sensitivity(flat_edges, kick_edges, kick_times, node_rises, charge_c, settle_periods=3):
    """Timing shift per kicked charge (s/C) against the phase of the kicked node.

    flat_edges and kick_edges are the output's rising edges without and with kicks, node_rises
    the kicked node's rising edges in the plain run. Positive means the kick delays the edges.
    """
    flat = np.asarray(flat_edges)
    kicked = np.asarray(kick_edges)
    count = min(len(flat), len(kicked))
    if count < 20:
        raise NoiseError("too few oscillator edges to read the kicks")
    flat, kicked = flat[:count], kicked[:count]
    if np.max(np.abs(kicked - flat)) > 0.25 * np.median(np.diff(flat)):
        raise NoiseError("kicked and plain edges drift apart by a quarter period")
    shift = kicked - flat
    period = float(np.median(np.diff(flat)))
    rises = np.asarray(node_rises)

    phases, sensitivity = [], []
    times = list(kick_times) + [math.inf]
    for k in range(len(kick_times)):
        start, stop = times[k], times[k + 1]
        before = (flat < start)
        after = (flat > start + settle_periods * period) & (flat < stop)
        if not before.any() or after.sum() < 2:
            continue
        delta = np.mean(shift[after]) - shift[before][-1]
        last = rises[rises <= start]
        if not len(last):
            continue
        phases.append(((start - last[-1]) / period) % 1.0)
        sensitivity.append(delta / charge_c)
    if len(phases) < 20:
        raise NoiseError(f"only {len(phases)} kicks could be read, need 20")
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(sensitivity)[order]


def supply_sensitivity(flat_edges, offset_edges, current_a):
    """Timing rate per ampere into the ring supply (1/A), from the drift of the edges."""
    flat = np.asarray(flat_edges)
    offset = np.asarray(offset_edges)
    count = min(len(flat), len(offset))
    if count < 20:
        raise NoiseError("too few oscillator edges to read the supply sensitivity")
    shift = offset[:count] - flat[:count]
    half = count // 2
    slope = np.polyfit(flat[half:count], shift[half:], 1)[0]
    return slope / current_a


def lag_from_step(flat_edges, step_edges, step_time_s, step_v):
    """Oscillator response to a vctl step: a share that follows at once and the rest with lag tau.

    The extra cycles after the step run along df ((t - t0) - (1 - a) tau (1 - exp(-(t - t0)/tau))),
    which is linear in df and df (1 - a) tau for each tau, so tau is found on a grid.
    Returns tau (s), the prompt share a, and the gain df / step_v (Hz/V).
    """
    flat = np.asarray(flat_edges)
    stepped = np.asarray(step_edges)
    count = min(len(flat), len(stepped))
    flat, stepped = flat[:count], stepped[:count]
    period = float(np.median(np.diff(flat)))
    after = flat > step_time_s
    if after.sum() < 20:
        raise NoiseError("too few edges after the vctl step")
    elapsed = flat[after] - step_time_s
    extra = -(stepped[after] - flat[after]) / period

    best = None
    for tau in np.geomspace(20e-12, 200e-9, 400):
        basis = np.column_stack([elapsed, -(1 - np.exp(-elapsed / tau))])
        coefficients, residual, _, _ = np.linalg.lstsq(basis, extra, rcond=None)
        error = float(np.sum((basis @ coefficients - extra) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    _, tau, (rate, slow_area) = best
    if rate <= 0:
        raise NoiseError("the oscillator did not speed up after the vctl step")
    prompt = min(max(1 - slow_area / (rate * tau), 0.0), 1.0)
    return tau, prompt, rate / step_v


def ring_noise(phases, sensitivity, device_spectra, ring_nodes, supply_rate, supply_spectra):
    """Timing-rate density of the ring from its node sources and its supply sources.

    device_spectra maps each device that drives the kicked node to its (white, flicker) at
    evenly spaced phases of the cycle. Every ring node is taken to see the same sensitivity and
    sources, shifted in phase. The supply sources are DC-biased Spectrum objects and see the
    supply rate.
    """
    ring_white = ring_flicker = 0.0
    for points in device_spectra.values():
        grid = np.linspace(0, 1, len(points), endpoint=False)
        extended = np.concatenate([phases - 1, phases, phases + 1])
        h = np.interp(grid, extended, np.tile(sensitivity, 3))
        white = np.array([w for w, _ in points])
        flicker = np.array([f for _, f in points])

        # weight white noise by the mean square of h and flicker by the square of its mean
        ring_white += ring_nodes * float(np.mean(white * h ** 2))
        ring_flicker += ring_nodes * float(np.mean(np.sqrt(flicker) * h)) ** 2

    # keep the supply spectra as measured, because a filtered mirror gate is not white plus 1/f
    # The two-point split is printed beside them for comparison with earlier runs.
    splits = [spectrum.white_and_flicker() for spectrum in supply_spectra]
    supply_white = sum(w for w, _ in splits) * supply_rate ** 2
    supply_flicker = sum(f for _, f in splits) * supply_rate ** 2
    parts = {"ring_white": ring_white, "ring_flicker": ring_flicker,
             "supply_white": supply_white, "supply_flicker": supply_flicker}
    for name, frequency in (("100khz", 1e5), ("1mhz", 1e6)):
        parts[f"supply_rate_{name}"] = (
            sum(float(spectrum(frequency)) for spectrum in supply_spectra) * supply_rate ** 2)
    return OscillatorNoise(white=ring_white, flicker=ring_flicker, parts=parts,
                           supply=list(supply_spectra), supply_rate=supply_rate)


# Edge jitter of the blocks in the reference and feedback paths

def edge_jitter_s(delay_s, power_w, vdd_v, rate_hz):
    """Thermal jitter of a CMOS path of total delay delay_s, from its delay sensitivity.

    Each stage's delay is C V / I, and its current noise 4 k T gamma gm with gm = 2 I / Vov
    averaged over that delay, which sums to t_d^2 4 k T gamma / (Vov C V) over the path. C is
    the switched capacitance that the supply power gives at the path's toggle rate.
    """
    capacitance = power_w / (vdd_v ** 2 * rate_hz)
    kt = BOLTZMANN * 300.0
    return delay_s * math.sqrt(4 * kt * GAMMA / (OVERDRIVE_V * capacitance * vdd_v))


def other_edges_s(blocks: Blocks, vco_hz):
    """Per-edge jitter of converter, divider, reference buffer and PFD, root sum of squares."""
    converter = edge_jitter_s(blocks.dtc_intrinsic_s + blocks.dtc_delay_s[CODES // 2],
                              blocks.dtc_power_w, blocks.vdd_v, blocks.fref_hz)

    # The divider's output delay is not printed, so one oscillator period stands for it
    divider = edge_jitter_s(1 / vco_hz, blocks.div_power_w, blocks.vdd_v, vco_hz)
    detector = edge_jitter_s(blocks.pfd_reset_s, blocks.pfd_power_w, blocks.vdd_v, blocks.fref_hz)
    parts = {"converter": converter, "divider": divider, "pfd": detector}
    return math.sqrt(sum(v ** 2 for v in parts.values())), parts


# Quantization residue

def mash11(frac_word, cycles, bits=FRAC_BITS):
    """MASH 1-1 output y(n) in -1..2 for a fraction frac_word / 2^bits."""
    modulus = 1 << bits
    first = second = 0
    carry_before = 0
    out = []
    for _ in range(cycles):
        first += frac_word
        carry1 = first >= modulus
        first -= modulus * carry1
        second += first
        carry2 = second >= modulus
        second -= modulus * carry2
        out.append(int(carry1) + int(carry2) - carry_before)
        carry_before = int(carry2)
    return out


def ef1_residue(blocks: Blocks, n_ratio, cycles=65536):
    """PFD time error left after cancellation with EF1 and the measured converter curve (s)."""
    integer = math.floor(n_ratio)
    frac_word = round((n_ratio - integer) * (1 << FRAC_BITS))
    frac = frac_word / (1 << FRAC_BITS)
    tvco = 1.0 / (n_ratio * blocks.fref_hz)
    x = tvco / (32 * blocks.tunit_s())

    ierr = 0.0
    carried = 0.0
    residue = []
    for y in mash11(frac_word, cycles):
        ierr += y - frac

        # requantize 32 x ierr with first-order error feedback
        wanted = 32 * x * ierr - carried
        code_step = round(wanted)
        carried = code_step - wanted
        code = min(max(32 - code_step, 0), CODES)
        residue.append(ierr * tvco + blocks.dtc_delay_s[code])
    residue = np.asarray(residue)
    return residue - residue.mean()


def sequence_density(sequence_s, rate_hz, segment=4096):
    """One-sided density (s^2/Hz) of a sampled sequence by averaged Hann periodograms."""
    sequence = np.asarray(sequence_s, dtype=float)
    if len(sequence) < 2 * segment or not np.all(np.isfinite(sequence)):
        raise NoiseError("residue sequence too short or not finite")
    window = np.hanning(segment)
    power = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, len(sequence) - segment + 1, segment // 2):
        piece = sequence[start:start + segment]
        piece = piece - piece.mean()
        power += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    density = 2 * power / (count * rate_hz * np.sum(window ** 2))
    density[0] = density[1]
    return np.fft.rfftfreq(segment, 1 / rate_hz), density


# Loop shaping and integration

def shaping(loop: Loop, frequency_hz):
    """Transfers to the output's timing error: reference side H, oscillator 1/(1+L), and
    vctl current, in s per A s."""
    f = np.asarray(frequency_hz, dtype=float)
    gain = loop.open_loop(f)
    s = 2j * np.pi * f
    c_total = loop.c1_f + loop.c2_f
    impedance = ((1 + s * loop.r_ohm * loop.c1_f)
                 / (s * c_total * (1 + s * loop.r_ohm * loop.c1_f * loop.c2_f / c_total)))
    vco_hz = loop.n_ratio * loop.fref_hz
    h_ref = np.abs(gain / (1 + gain))
    h_vco = np.abs(1 / (1 + gain))
    h_current = np.abs(loop.kvco_hz_per_v * impedance * loop.vco_response(s) / (vco_hz * s * (1 + gain)))
    return h_ref, h_vco, h_current


def integrate_ps(frequency_hz, density_s2):
    """rms in ps of a one-sided timing density over the offset band, trapezoids on the grid."""
    f = np.asarray(frequency_hz, dtype=float)
    d = np.asarray(density_s2, dtype=float)
    keep = (f > OFFSET_HZ[0]) & (f < OFFSET_HZ[1])
    if keep.sum() < 2 or f[0] > OFFSET_HZ[0] or f[-1] < OFFSET_HZ[1]:
        raise NoiseError("the grid does not span the offset band")

    # close the band exactly at its ends
    ends = np.interp(OFFSET_HZ, f, d)
    f = np.concatenate([[OFFSET_HZ[0]], f[keep], [OFFSET_HZ[1]]])
    d = np.concatenate([[ends[0]], d[keep], [ends[1]]])
    area = float(np.sum(0.5 * (d[1:] + d[:-1]) * np.diff(f)))
    return math.sqrt(area) * 1e12


def jitter(blocks, band, icp_code, n_ratio, oscillator, pump, resistor, residue_s, points=400):
    """Integrated jitter by source (ps) and the densities behind it.

    residue_s is the converter's residue at the PFD, before the loop acts on it.
    """
    loop = loop_for(blocks, band, icp_code, n_ratio)
    frequency = np.geomspace(OFFSET_HZ[0], OFFSET_HZ[1], points)
    h_ref, h_vco, h_current = shaping(loop, frequency)
    vco_hz = n_ratio * blocks.fref_hz

    # shape the oscillator's free-running density, rate / (2 pi f)^2, by 1 / (1 + L)
    vco = oscillator.rate_density(frequency) / (2 * math.pi * frequency) ** 2 * h_vco ** 2

    # weight the pump by its on-time, because its sources reach vctl only in the reset pulse
    duty = blocks.pfd_reset_s * blocks.fref_hz
    white, flicker = pump.white_and_flicker()
    pump_density = duty * white + duty ** 2 * flicker / frequency
    cp = (pump_density + resistor(frequency)) * h_current ** 2

    # spread the edge jitter white up to half the reference rate
    sigma, parts = other_edges_s(blocks, vco_hz)
    other = np.full_like(frequency, 2 * sigma ** 2 / blocks.fref_hz) * h_ref ** 2

    residue_f, residue_d = sequence_density(residue_s, blocks.fref_hz)
    qn = np.interp(frequency, residue_f, residue_d) * h_ref ** 2

    densities = {"vco": vco, "cp": cp, "other": other, "qn": qn}
    result = {f"rj_{name}_ps": integrate_ps(frequency, d) for name, d in densities.items()}
    result["rj_ps"] = math.sqrt(sum(v ** 2 for k, v in result.items()))
    result["edge_jitter_fs"] = {name: v * 1e15 for name, v in parts.items()}
    return result, frequency, densities


# ngspice noise deck for the ring devices

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$",
                    re.IGNORECASE)
KIT_PASSIVE = re.compile(r"^(x\S+)\s+((?:\S+\s+)+?)(sky130_fd_pr__(?:res|cap)\S*)\s*(.*)$", re.IGNORECASE)
PLAIN_PASSIVE = re.compile(r"^([rc]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def subckt_lines(path, name):
    """Element lines inside one subcircuit, with comments cut off."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].strip()
        low = text.lower()
        if low.startswith(".subckt") and low.split()[1] == name:
            inside = True
            continue
        if inside and low.startswith(".ends"):
            break
        if inside:
            lines.append(text)
    return lines


def subckt_devices(path, name):
    """Transistor lines of one subcircuit: (instance, drain, gate, source, bulk, model, params)."""
    lines = [match.groups() for match in map(DEVICE.match, subckt_lines(path, name)) if match]
    if not lines:
        raise NoiseError(f"no transistors found in subcircuit {name} of {path}")
    return lines


def subckt_passives(path, name):
    """Resistor and capacitor lines of one subcircuit: (instance, nodes, value or model and
    parameters)."""
    lines = []
    for text in subckt_lines(path, name):
        kit = KIT_PASSIVE.match(text)
        plain = PLAIN_PASSIVE.match(text)
        if kit:
            lines.append((kit.group(1), tuple(kit.group(2).split()),
                          f"{kit.group(3)} {kit.group(4)}".strip()))
        elif plain:
            lines.append((plain.group(1), (plain.group(2), plain.group(3)), plain.group(4)))
    return lines


def noise_deck(copies, sensed, points, title, passives=None, per_decade=1):
    """A deck of device copies that prints the drain current noise of the sensed ones.

    copies maps a label to (device, terminals), where terminals maps each of the device's nodes
    to a bias in volts, held by its own source, or to the name of a net shared with other copies.
    A sensed copy's drain must be held, and its current is read by a unit transresistance.
    passives maps a label to (element, terminals) in the same way, for resistors and
    capacitors that sit on the shared nets.
    """
    body = [f"* {title}, written by model/noise.py", ""]
    body.append("* device copies, each terminal held at its bias or tied to a shared net")
    control = ["set num_threads=1", "op"]
    decades = int(round(math.log10(points[1] / points[0])))
    count = decades * per_decade + 1
    for label, (device, terminals) in copies.items():
        instance, drain, gate, source, bulk, model, params = device
        nets = []
        for role, node in zip("dgsb", (drain, gate, source, bulk)):
            value = terminals[node]
            if isinstance(value, str):
                nets.append(value)
                continue
            net = f"{role}_{label}"
            stimulus = " ac 1" if (role == "d" and label in sensed) else ""
            body.append(f"v{role}_{label} {net} 0 dc {value:.6f}{stimulus}")
            nets.append(net)
        body.append(f"x_{label} {' '.join(nets)} {model} {params}")
        if label in sensed:
            if isinstance(terminals[drain], str):
                raise NoiseError(f"sensed copy {label} has no held drain")
            body.append(f"h_{label} o_{label} 0 vd_{label} 1")
            control.append(f"noise v(o_{label}) vd_{label} dec {per_decade} {points[0]:g} {points[1]:g}")
            control.append("setplot previous")
            control.append(f"if length(onoise_spectrum) ne {count}")
            control.append(f'  echo "ERROR: noise of {label} has the wrong number of points"')
            control.append("  quit 1")
            control.append("end")
            for k in range(count):
                control.append(f"let value = onoise_spectrum[{k}]")
                control.append(f'echo "nz_{label}_{k} = $&value"')

    # passives on the shared nets
    for label, (element, terminals) in (passives or {}).items():
        instance, nodes, rest = element
        nets = []
        for k, node in enumerate(nodes):
            value = terminals[node]
            if isinstance(value, str):
                nets.append(value)
                continue
            net = f"n{k}_{label}"
            body.append(f"vn{k}_{label} {net} 0 dc {value:.6f}")
            nets.append(net)
        body.append(f"{instance[0]}_{label} {' '.join(nets)} {rest}")
    return "\n".join(body + ["", ".control"] + control + ["quit 0", ".endc", ".end", ""])


def read_spectra(found, labels, points, per_decade=1):
    """Per-copy Spectrum from the figures that noise_deck printed."""
    decades = int(round(math.log10(points[1] / points[0])))
    count = decades * per_decade + 1
    frequency = [points[0] * 10 ** (k / per_decade) for k in range(count)]
    spectra = {}
    for label in labels:
        values = []
        for k in range(count):
            key = f"nz_{label}_{k}"
            if key not in found:
                raise NoiseError(f"noise deck printed no {key}")
            values.append(found[key] ** 2)
        spectra[label] = Spectrum(frequency, values)
    return spectra
