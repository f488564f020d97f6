"""Block figures that the model takes from the block benches."""

import math
from dataclasses import dataclass, field

FREF_HZ = 100e6
BANDS = 8
CODES = 64
ICP_CODES = 16


class FigureError(ValueError):
    pass


def _geometric(first, ratio, count):
    return [first * ratio ** index for index in range(count)]


@dataclass
class Blocks:
    corner: str = "tt_27C_1v80"
    fref_hz: float = FREF_HZ

    # oscillator, each band at vctl 0.4 and 1.4 V, gain at both ends
    f_lo_hz: list = field(default_factory=lambda: _geometric(622e6, 1.095, BANDS))
    f_hi_hz: list = field(default_factory=lambda: _geometric(760e6, 1.095, BANDS))
    kvco_lo_hz_per_v: list = field(default_factory=lambda: [180e6] * BANDS)
    kvco_hi_hz_per_v: list = field(default_factory=lambda: [180e6] * BANDS)
    vctl_lo_v: float = 0.4
    vctl_hi_v: float = 1.4
    vco_tau_s: float = 0.0
    vco_prompt_share: float = 1.0

    # pump and filter
    icp_step_a: float = 12.5e-6
    icp_a: list = field(default_factory=lambda: [12.5e-6 * (code + 1) for code in range(16)])
    r_ohm: float = 10e3
    c1_f: float = 23e-12
    c2_f: float = 0.8e-12
    vmid_v: float = 0.9

    # converter, delay of each code 0 to 64 after its intrinsic delay
    dtc_delay_s: list = field(default_factory=lambda: [65e-12 * code for code in range(CODES + 1)])
    dtc_intrinsic_s: float = 0.82e-9

    # detectors
    pfd_reset_s: float = 190e-12
    bbpd_offset_s: float = 0.0
    pa_step_s: float = 7e-12

    # supply power of the edge blocks, for their jitter
    vdd_v: float = 1.8
    dtc_power_w: float = 0.3e-3
    pfd_power_w: float = 0.2e-3
    div_power_w: float = 1.5e-3

    # run-to-run parts, off by default
    # A nonzero seed draws the start phase over one reference period and seeds the noise. The
    # jitter adds at every fb edge as vco_jitter_s x sqrt(N), and the BBPD noise at every decision.
    seed: int = 0
    vco_jitter_s: float = 0.0
    bbpd_noise_s: float = 0.0

    # phase error of the first fbd edge that the PFD compares, as a placed transistor run
    # starts, off while None
    start_error_s: float = None

    # reference phase step, this many reference cycles after force falls, off while 0
    ref_step_s: float = 0.0
    ref_step_cycles: int = 0

    def tunit_s(self):
        return (self.dtc_delay_s[-1] - self.dtc_delay_s[0]) / CODES

    def frequency_hz(self, band, vctl):
        """Oscillator frequency, linear between the two measured ends of a band."""
        share = (vctl - self.vctl_lo_v) / (self.vctl_hi_v - self.vctl_lo_v)
        return self.f_lo_hz[band] + share * (self.f_hi_hz[band] - self.f_lo_hz[band])

    def kvco_hz_per_v(self, band, vctl):
        share = (vctl - self.vctl_lo_v) / (self.vctl_hi_v - self.vctl_lo_v)
        return (self.kvco_lo_hz_per_v[band]
                + share * (self.kvco_hi_hz_per_v[band] - self.kvco_lo_hz_per_v[band]))

    def vctl_for(self, band, frequency_hz):
        """Control voltage at which a band runs at frequency_hz, on the same line."""
        share = (frequency_hz - self.f_lo_hz[band]) / (self.f_hi_hz[band] - self.f_lo_hz[band])
        return self.vctl_lo_v + share * (self.vctl_hi_v - self.vctl_lo_v)


def _number(figures, name, low=None, high=None):
    if name not in figures:
        raise FigureError(f"bench figure {name} is missing")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"bench figure {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise FigureError(f"bench figure {name} is not finite: {value}")
    if (low is not None and value <= low) or (high is not None and value >= high):
        raise FigureError(f"bench figure {name} = {value:g} lies outside ({low}, {high})")
    return value


def _dtc_curve(figures):
    """Delay of every code 0 to 64, each as the converter bench measured it."""
    curve = []
    for code in range(CODES + 1):
        curve.append(_number(figures, f"dtc_delay_{code}_ps", 0, 20e3) * 1e-12)
    if curve[-1] <= curve[0]:
        raise FigureError("converter delay does not rise from code 0 to code 64")
    return curve


def _filter_and_converter(blocks, figures):
    """Read the filter's parts and the converter's delay curve and power into blocks."""
    blocks.r_ohm = _number(figures, "lf_r_kohm", 0, 1000) * 1e3
    blocks.c1_f = _number(figures, "lf_c1_pf", 0, 1000) * 1e-12
    blocks.c2_f = _number(figures, "lf_c2_pf", 0, 1000) * 1e-12
    curve = _dtc_curve(figures)
    blocks.dtc_intrinsic_s = curve[0]
    blocks.dtc_delay_s = [delay - curve[0] for delay in curve]
    blocks.dtc_power_w = _number(figures, "dtc_power_mw", 0, 100) * 1e-3


# fields that only the detector, divider and bias benches give
DETECTOR_FIELDS = ("vmid_v", "pfd_reset_s", "pfd_power_w", "bbpd_offset_s", "pa_step_s",
                   "div_power_w")


def from_figures(figures, corner, loop_only=False):
    """Fit Blocks to the block benches' figures at one corner; any missing or bad figure fails.

    With loop_only the detector, divider and bias figures are not read, and their fields are
    NaN, so that a model run that comes to need one gives no figure rather than a default.
    """
    blocks = Blocks(corner=corner)

    # read the oscillator bands
    span_v = blocks.vctl_hi_v - blocks.vctl_lo_v
    for band in range(BANDS):
        f_lo = _number(figures, f"f_lo_b{band}_mhz", 50, 5000) * 1e6
        f_hi = _number(figures, f"f_hi_b{band}_mhz", 50, 5000) * 1e6
        if f_hi <= f_lo:
            raise FigureError(f"band {band} does not tune up: {f_lo / 1e6:g} to {f_hi / 1e6:g} MHz")
        blocks.f_lo_hz[band] = f_lo
        blocks.f_hi_hz[band] = f_hi

        # Take the gain at each end where the oscillator bench prints it, else the band's mean
        mean = _number(figures, f"kvco_b{band}_mhz_per_v", 0, 5000) * 1e6
        if abs(mean - (f_hi - f_lo) / span_v) > 0.01 * mean:
            raise FigureError(f"kvco_b{band}_mhz_per_v disagrees with its band ends")
        low_name, high_name = f"kvco_lo_b{band}_mhz_per_v", f"kvco_hi_b{band}_mhz_per_v"
        blocks.kvco_lo_hz_per_v[band] = (_number(figures, low_name, 0, 5000) * 1e6
                                         if low_name in figures else mean)
        blocks.kvco_hi_hz_per_v[band] = (_number(figures, high_name, 0, 5000) * 1e6
                                         if high_name in figures else mean)
    blocks.vco_tau_s = _number(figures, "vco_tau_ps", -1, 1e6) * 1e-12
    blocks.vco_prompt_share = _number(figures, "vco_prompt_share", -0.01, 1.01)

    # derive the pump current of each code from code 7 and the step
    step = _number(figures, "cp_step_ua", 0, 100) * 1e-6
    at_seven = 0.5 * (_number(figures, "cp_iup_ua", 0, 1000) + _number(figures, "cp_idn_ua", 0, 1000))
    blocks.icp_step_a = step
    blocks.icp_a = [at_seven * 1e-6 + (code - 7) * step for code in range(ICP_CODES)]

    # Scale to the charge per event at speed where the pump's charge bench prints it
    if "cp_charge_gain_ua" in figures:
        at_speed = _number(figures, "cp_charge_gain_ua", 0, 1000) * 1e-6
        blocks.icp_a = [current * at_speed / blocks.icp_a[7] for current in blocks.icp_a]
        blocks.icp_step_a *= at_speed / (at_seven * 1e-6)
    if blocks.icp_a[0] <= 0:
        raise FigureError("pump current of code 0 comes out negative")

    _filter_and_converter(blocks, figures)
    if loop_only:
        for name in DETECTOR_FIELDS:
            setattr(blocks, name, math.nan)
        return blocks

    # read the bias, detectors and divider
    blocks.vmid_v = _number(figures, "vmid_v", 0, 1.9)
    blocks.pfd_reset_s = _number(figures, "pfd_reset_ps", 0, 2000) * 1e-12
    blocks.pfd_power_w = _number(figures, "pfd_power_mw", 0, 100) * 1e-3
    blocks.bbpd_offset_s = lock_offset_s(figures)
    blocks.pa_step_s = _number(figures, "bbpd_tpa_ps", 0, 1000) * 1e-12
    blocks.div_power_w = _number(figures, "div_power_mw", 0, 100) * 1e-3
    return blocks


def lock_offset_s(figures):
    """BBPD threshold against the loop's lock point, fbd later than refclk counting positive.

    The model's phase error is zero where the PFD and pump deliver no net charge, so the BBPD
    flips at the skew where it flips on transistors less the skew of that lock point. Both
    come from bench bbpd_lock, where refb passes through the PFD's buffer as in the analog top.
    The sampler's own offset of bench bbpd is part of the flip, so it is not added again.
    """
    flip = _number(figures, "bbpd_flip_ps", -1000, 1000)
    lock = _number(figures, "pfd_lock_ps", -1000, 1000)
    return (flip - lock) * 1e-12


def at_lock_point(figures, corner):
    """Blocks for the one band of a channel, linear through its measured lock point.

    The band's line passes through lock_mhz at vctl_lock_v with the local gain kvco_mhz_per_v,
    and the other bands are that line scaled by vco_band_ratio a band, so that they stand
    aside. The pump's current at the band's code is its charge per event at speed. vmid_v is
    set to the lock voltage, because no bias bench runs, and so the band search in the model
    picks this band.
    """
    blocks = Blocks(corner=corner)

    # place the band's line through the lock point
    band = _number(figures, "lock_band", -0.5, BANDS - 0.5)
    if band != int(band):
        raise FigureError(f"lock_band {band:g} is not a whole band")
    band = int(band)
    lock_hz = _number(figures, "lock_mhz", 50, 5000) * 1e6
    vctl = _number(figures, "vctl_lock_v", blocks.vctl_lo_v - 0.4, blocks.vctl_hi_v + 0.4)
    kvco = _number(figures, "kvco_mhz_per_v", 0, 5000) * 1e6
    ratio = _number(figures, "vco_band_ratio", 1, 2)
    low = lock_hz + kvco * (blocks.vctl_lo_v - vctl)
    if low <= 0:
        raise FigureError(f"band {band} line reaches 0 Hz above {blocks.vctl_lo_v} V")
    for other in range(BANDS):
        scale = ratio ** (other - band)
        blocks.f_lo_hz[other] = low * scale
        blocks.f_hi_hz[other] = (lock_hz + kvco * (blocks.vctl_hi_v - vctl)) * scale
        blocks.kvco_lo_hz_per_v[other] = kvco * scale
        blocks.kvco_hi_hz_per_v[other] = kvco * scale
    blocks.vmid_v = vctl
    blocks.vco_tau_s = _number(figures, "vco_tau_ps", -1, 1e6) * 1e-12
    blocks.vco_prompt_share = _number(figures, "vco_prompt_share", -0.01, 1.01)

    # scale the other pump codes from the measured one
    # Only the band's own code is measured. The others matter only where the logic moves
    # the code, and are taken in proportion to code + 1, as the pump adds one unit a code.
    code = _number(figures, "icp_code", -0.5, ICP_CODES - 0.5)
    if code != int(code):
        raise FigureError(f"icp_code {code:g} is not a whole code")
    code = int(code)
    at_code = _number(figures, "cp_charge_gain_ua", 0, 1000) * 1e-6
    blocks.icp_step_a = at_code / (code + 1)
    blocks.icp_a = [blocks.icp_step_a * (other + 1) for other in range(ICP_CODES)]

    # read the filter, converter, sampler and divider
    _filter_and_converter(blocks, figures)
    blocks.bbpd_offset_s = lock_offset_s(figures)
    blocks.pa_step_s = _number(figures, "bbpd_tpa_ps", 0, 1000) * 1e-12
    blocks.div_power_w = _number(figures, "div_power_mw", 0, 100) * 1e-3
    return blocks
