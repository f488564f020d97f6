"""Sampled loop"""

import math
from dataclasses import dataclass

import numpy as np

from model.blocks import BANDS, CODES, ICP_CODES, Blocks

RANGE_HZ = (800e6, 3200e6 / 3)

# pump code of each band as the registers reset, icp_table() of the corners and the supply and
# temperature crossings together
ICP_RESET = (8, 7, 7, 7, 7, 7, 7, 7)

# the specification's bandwidth and phase margin, which the pump code keeps the loop inside
BANDWIDTH_WINDOW_HZ = (3e6, 8e6)
MARGIN_MIN_DEG = 50.0

# centre of the loop, the architecture's tt design point
PLAN_ICP_A = 100e-6
PLAN_KVCO_HZ_PER_V = 180e6
PLAN_R_OHM = 10e3
PLAN_C1_F = 23e-12
PLAN_C2_F = 0.8e-12
PLAN_N = 32 / 3


class LoopError(RuntimeError):
    pass


@dataclass
class Loop:
    icp_a: float
    kvco_hz_per_v: float
    n_ratio: float
    r_ohm: float
    c1_f: float
    c2_f: float
    fref_hz: float = 100e6
    delay_s: float = 0.0
    vco_tau_s: float = 0.0
    vco_prompt_share: float = 1.0

    def vco_response(self, s):
        """Oscillator frequency over vctl, normalised: a prompt share and the rest lagging by tau."""
        tau = max(self.vco_tau_s, 0.0)
        return (1 + s * self.vco_prompt_share * tau) / (1 + s * tau)

    @property
    def period_s(self):
        return 1.0 / self.fref_hz

    def gain(self):
        """Icp KVCO / (N fref), which turns the filter's charge response into fb advance."""
        return self.icp_a * self.kvco_hz_per_v / (self.n_ratio * self.fref_hz)

    def modes(self):
        key = (self.r_ohm, self.c1_f, self.c2_f, self.vco_tau_s, self.vco_prompt_share)
        cached = getattr(self, "_modes", None)
        if cached is None or cached[0] != key:
            self._modes = (key, self._solve_modes())
        return self._modes[1]

    def _solve_modes(self):
        """Terms of the filter and oscillator's integrated charge response.

        Z(s) V(s) / s = a2 / s^2 + a1 / s + sum c_i / (s - r_i), where Z is R + 1/sC1 in
        parallel with 1/sC2 and V the oscillator's response to vctl.
        """
        r, c1, c2 = self.r_ohm, self.c1_f, self.c2_f
        c_total = c1 + c2
        c_series = c1 * c2 / c_total
        tau = max(self.vco_tau_s, 0.0)
        numerator = np.polynomial.Polynomial([1.0, r * c1])
        denominator = np.polynomial.Polynomial([c_total, c_total * r * c_series])
        if tau > 0:
            numerator = numerator * np.polynomial.Polynomial([1.0, self.vco_prompt_share * tau])
            denominator = denominator * np.polynomial.Polynomial([1.0, tau])
        a2 = numerator(0) / denominator(0)
        slope = numerator.deriv()(0) * denominator(0) - numerator(0) * denominator.deriv()(0)
        a1 = slope / denominator(0) ** 2
        terms = []
        for root in denominator.roots():
            root = float(np.real(root))
            terms.append((numerator(root) / (root ** 2 * denominator.deriv()(root)), root))
        return a2, a1, terms

    def charge_response(self, t):
        """Integral of the lagged vctl response to a unit charge at time 0 (V s per C)."""
        if t <= 0:
            return 0.0
        a2, a1, terms = self.modes()
        return a2 * t + a1 + sum(c * math.exp(r * t) for c, r in terms)

    def open_loop(self, frequency_hz):
        """L(z) at z = exp(j w T): PFD error to fb advance, over one sampled cycle and more."""
        if not 0 <= self.delay_s < self.period_s:
            raise LoopError(f"loop delay {self.delay_s:g} s is not within one reference period")
        t, d = self.period_s, self.delay_s
        w = np.exp(-2j * np.pi * np.asarray(frequency_hz) * t)
        a2, a1, terms = self.modes()

        # sum over m >= 1 of phi(m T - d) w^m
        total = a2 * (t * w / (1 - w) ** 2 - d * w / (1 - w)) + a1 * w / (1 - w)
        for c, r in terms:
            pole = math.exp(r * t)
            total = total + c * math.exp(-r * d) * pole * w / (1 - pole * w)
        return self.gain() * total

    def open_loop_continuous(self, frequency_hz):
        """Averaged loop with the half-period sampling delay and the loop delay as e^(-s t)."""
        s = 2j * np.pi * np.asarray(frequency_hz)
        r, c1, c2 = self.r_ohm, self.c1_f, self.c2_f
        c_total = c1 + c2
        impedance = (1 + s * r * c1) / (s * c_total * (1 + s * r * c1 * c2 / c_total))
        delay = np.exp(-s * (self.period_s / 2 + self.delay_s))
        return self.gain() * self.fref_hz * impedance * self.vco_response(s) / s * delay

    def closed_loop(self, frequency_hz):
        """Output (fb) time over reference time, L / (1 + L)."""
        gain = self.open_loop(frequency_hz)
        return gain / (1 + gain)


def _first_crossing(function, level, low, high, points=600):
    """Lowest frequency in [low, high] at which |function| falls through level."""
    grid = np.geomspace(low, high, points)
    values = np.abs(function(grid)) - level
    for k in range(1, points):
        if values[k - 1] >= 0 > values[k]:
            a, b = grid[k - 1], grid[k]
            for _ in range(60):
                middle = math.sqrt(a * b)
                if abs(function(middle)) - level >= 0:
                    a = middle
                else:
                    b = middle
            return math.sqrt(a * b)
    return None


def bandwidth_hz(loop):
    """The -3 dB point of the sampled closed loop, above any peaking."""
    nyquist = 0.49 * loop.fref_hz
    grid = np.geomspace(1e3, nyquist, 800)
    magnitude = np.abs(loop.closed_loop(grid))
    peak = int(np.argmax(magnitude))
    found = _first_crossing(loop.closed_loop, 1 / math.sqrt(2), grid[peak], nyquist)
    if found is None:
        raise LoopError("closed loop stays above -3 dB up to half the reference rate")
    return found


def phase_margin_deg(loop, sampled=False):
    """180 degrees plus the phase of L at its unity-gain point.

    The averaged loop with a half-period delay is the default. It reads about 5 degrees below the
    exact sampled loop, whose charge impulses add no delay of their own.
    """
    function = loop.open_loop if sampled else loop.open_loop_continuous
    crossover = _first_crossing(function, 1.0, 1e3, 0.49 * loop.fref_hz)
    if crossover is None:
        raise LoopError("open loop gain never falls through 1 below half the reference rate")

    # Follow the phase up from 1 kHz, where the double integrator holds it near -180 degrees,
    # so that a margin below zero is not read as one near 360
    grid = np.geomspace(1e3, crossover, 2000)
    phase = np.unwrap(np.angle(function(grid)))
    if phase[0] > 0:
        phase -= 2 * np.pi
    return 180.0 + math.degrees(phase[-1]), crossover


def loop_for(blocks: Blocks, band, icp_code, n_ratio):
    """The linear loop at one band, pump code and division ratio."""
    frequency = n_ratio * blocks.fref_hz
    vctl = blocks.vctl_for(band, frequency)
    return Loop(icp_a=blocks.icp_a[icp_code], kvco_hz_per_v=blocks.kvco_hz_per_v(band, vctl),
                n_ratio=n_ratio, r_ohm=blocks.r_ohm, c1_f=blocks.c1_f, c2_f=blocks.c2_f,
                fref_hz=blocks.fref_hz, delay_s=converter_delay_s(blocks),
                vco_tau_s=blocks.vco_tau_s, vco_prompt_share=blocks.vco_prompt_share)


def converter_delay_s(blocks: Blocks):
    """Delay of fb through the converter at mid-code, where the loop sits on average."""
    return blocks.dtc_intrinsic_s + blocks.dtc_delay_s[CODES // 2]


def step_response(blocks, band, icp_code, n_ratio, step_s, cycles):
    """PFD error t_fb - t_ref of each reference cycle after the reference steps late by step_s."""
    return start_response(blocks, band, icp_code, n_ratio, 0.0, 0.0, step_s, 0, cycles)


def start_response(blocks, band, icp_code, n_ratio, start_s, vctl_offset_v, step_s, step_cycle,
                   cycles):
    """PFD error of each reference cycle from a start in which the first compared edge reads
    start_s and vctl sits vctl_offset_v above its lock value, with the reference stepping late
    by step_s from cycle step_cycle on."""
    loop = loop_for(blocks, band, icp_code, n_ratio)
    if not 0 <= loop.delay_s < loop.period_s:
        raise LoopError(f"loop delay {loop.delay_s:g} s is not within one reference period")
    kernel = [-loop.gain() * loop.charge_response(m * loop.period_s - loop.delay_s)
              for m in range(cycles + 1)]

    # A vctl above its lock value shortens every fb period by the same time
    drift = loop.period_s * loop.kvco_hz_per_v * vctl_offset_v / (n_ratio * loop.fref_hz)
    errors = []
    for n in range(cycles):
        free = start_s - n * drift - (step_s if n >= step_cycle else 0.0)
        fb = sum(kernel[m] * errors[n - m] for m in range(1, n + 1))
        errors.append(fb + free)
    return errors


# Pump code for each band

def loop_gain_ratio(blocks, band, icp_code, frequency_hz):
    """Icp KVCO R C1 / (Ct N) against the plan's, which sets crossover above the zero."""
    n_ratio = frequency_hz / blocks.fref_hz
    kvco = blocks.kvco_hz_per_v(band, blocks.vctl_for(band, frequency_hz))
    share = blocks.c1_f / (blocks.c1_f + blocks.c2_f)
    plan_share = PLAN_C1_F / (PLAN_C1_F + PLAN_C2_F)
    ours = blocks.icp_a[icp_code] * kvco * blocks.r_ohm * share / n_ratio
    plan = PLAN_ICP_A * PLAN_KVCO_HZ_PER_V * PLAN_R_OHM * plan_share / PLAN_N
    return ours / plan


def band_ends(blocks, band):
    """Ends of the output range that a band covers, or None."""
    low = max(blocks.f_lo_hz[band], RANGE_HZ[0])
    high = min(blocks.f_hi_hz[band], RANGE_HZ[1])
    if low > high:
        return None
    return low, high


def window_margin(blocks, band, icp_code, frequency_hz):
    """Least log distance of bandwidth and phase margin from their limits.

    It is negative outside the window and -inf where the loop has no bandwidth or crossover.
    """
    try:
        loop = loop_for(blocks, band, icp_code, frequency_hz / blocks.fref_hz)
        bandwidth = bandwidth_hz(loop)
        margin, _ = phase_margin_deg(loop)
    except LoopError:
        return -math.inf
    if margin <= 0:
        return -math.inf
    low, high = BANDWIDTH_WINDOW_HZ
    return min(math.log(bandwidth / low), math.log(high / bandwidth), math.log(margin / MARGIN_MIN_DEG))


def icp_table(blocks, *others):
    """ICP0 to ICP7: for each band, the code that keeps the loop furthest inside the window
    together with the codes one below and one above it, as the sweep checks them.

    Every band end in range at every given corner counts. A band that no corner uses is fitted
    at its centre. With fits of other corners given, the code serves all of them, as one reset
    table must.
    """
    fits = (blocks,) + others
    table = []
    for band in range(BANDS):
        points = [(fit, f) for fit in fits for f in (band_ends(fit, band) or ())]
        if not points:
            points = [(fit, math.sqrt(fit.f_lo_hz[band] * fit.f_hi_hz[band])) for fit in fits]

        # Score each code by the worst of itself and its neighbours at every point
        margins = [[window_margin(fit, band, code, f) for code in range(ICP_CODES)]
                   for fit, f in points]

        def worst(code):
            near = range(max(code - 1, 0), min(code + 1, ICP_CODES - 1) + 1)
            return min(row[k] for row in margins for k in near)
        best = max(range(ICP_CODES), key=worst)
        if worst(best) == -math.inf:
            raise LoopError(f"no pump code keeps band {band} and its neighbours measurable")
        table.append(best)
    return table


# Sweep over the range

def sweep(blocks, table=None):
    """Bandwidth and margin at every band end in range, with each band's code and +-1."""
    table = table or icp_table(blocks)
    cases = []
    for band in range(BANDS):
        ends = band_ends(blocks, band)
        if ends is None:
            continue
        for frequency in sorted(set(ends)):
            for code in sorted({max(table[band] - 1, 0), table[band],
                                min(table[band] + 1, ICP_CODES - 1)}):
                loop = loop_for(blocks, band, code, frequency / blocks.fref_hz)
                margin, crossover = phase_margin_deg(loop)
                sampled, _ = phase_margin_deg(loop, sampled=True)
                cases.append({"band": band, "frequency_hz": frequency, "icp_code": code,
                              "gain_ratio": loop_gain_ratio(blocks, band, code, frequency),
                              "bw_hz": bandwidth_hz(loop), "pm_deg": margin, "pm_sampled_deg": sampled,
                              "crossover_hz": crossover})
    if not cases:
        raise LoopError("no band covers any part of the output range")
    covered = [band_ends(blocks, band) for band in range(BANDS) if band_ends(blocks, band)]
    if min(low for low, _ in covered) > RANGE_HZ[0] or max(high for _, high in covered) < RANGE_HZ[1]:
        raise LoopError("the bands do not reach both ends of the output range")
    return cases


def figures(blocks, table=None):
    cases = sweep(blocks, table)
    low = min(cases, key=lambda case: case["bw_hz"])
    high = max(cases, key=lambda case: case["bw_hz"])
    worst = min(cases, key=lambda case: case["pm_deg"])
    return {
        "bw_min_mhz": low["bw_hz"] / 1e6,
        "bw_max_mhz": high["bw_hz"] / 1e6,
        "pm_min_deg": worst["pm_deg"],
        "pm_sampled_min_deg": min(case["pm_sampled_deg"] for case in cases),
        "bw_min_band": low["band"], "bw_min_icp": low["icp_code"],
        "bw_max_band": high["band"], "bw_max_icp": high["icp_code"],
        "pm_min_band": worst["band"], "pm_min_icp": worst["icp_code"],
        "loop_cases": len(cases),
    }
