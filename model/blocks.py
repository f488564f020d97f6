"""Block figures that the model takes from the block benches."""

from dataclasses import dataclass, field

FREF_HZ = 100e6
BANDS = 8
CODES = 64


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
