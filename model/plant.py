"""Sampled loop plant"""

import copy
import math
import random
from dataclasses import dataclass

from model.blocks import CODES, Blocks

# Pump output range, taken as the supply rails
VCTL_MIN_V = 0.0
VCTL_MAX_V = 1.8
FRAC_BITS = 20

# placement of a start
PLACE_TRIES = 8
PLACE_TOLERANCE_S = 0.1e-12


def channel(fout_hz, fref_hz=100e6):
    """NINT and the 20-bit FRAC for an output frequency."""
    ratio = fout_hz / fref_hz
    nint = int(ratio)
    frac = round((ratio - nint) * (1 << FRAC_BITS))
    if frac == 1 << FRAC_BITS:
        nint, frac = nint + 1, 0
    return nint, frac


def optimum_x(blocks, fout_hz):
    return 1.0 / (32 * blocks.tunit_s() * fout_hz)


def expected_band(blocks, fout_hz):
    """Band whose frequency at vmid is nearest the target, which the search must pick."""
    return min(range(len(blocks.f_lo_hz)),
               key=lambda band: abs(blocks.frequency_hz(band, blocks.vmid_v) - fout_hz))


@dataclass
class Controls:
    band: int = 4
    icp: int = 7
    pfd_en: bool = False
    force: bool = True


class Plant:
    """Reference, oscillator, divider, converter, PFD, pump, filter and BBPD, event by event.

    The filter is R in series with C1, both across C2. Its state is the total charge
    Q = C1 vc1 + C2 vctl and the voltage u = vctl - vc1 across R. With a constant pump current
    both have closed forms, and so has the oscillator phase, because f is linear in vctl.

    With jitter_s above zero, each fb edge moves by a Gaussian time of jitter_s x sqrt(N)
    rms from a seeded generator, and the move stays in the oscillator's phase. A nonzero
    blocks.seed takes the place of seed, and blocks.vco_jitter_s that of a zero jitter_s.
    """

    def __init__(self, blocks: Blocks, vctl_v=None, ref_start_s=5e-9, ref_step_s=0.0,
                 ref_step_at_s=math.inf, sgn_stuck=None, jitter_s=0.0, seed=1):
        jitter_s = jitter_s or blocks.vco_jitter_s
        for name, value in (("jitter", jitter_s), ("BBPD noise", blocks.bbpd_noise_s)):
            if value < 0 or not math.isfinite(value):
                raise ValueError(f"{name} {value} s must be finite and not negative")
        self.blocks = blocks
        self.jitter_s = jitter_s
        self.random = random.Random(blocks.seed or seed)
        self.tref = 1.0 / blocks.fref_hz
        self.ref_start_s = ref_start_s
        self.ref_step_s = ref_step_s
        self.ref_step_at_s = ref_step_at_s
        self.sgn_stuck = sgn_stuck
        self._check_linear()

        # Filter
        self.c_total = blocks.c1_f + blocks.c2_f
        self.tau_s = blocks.r_ohm * blocks.c1_f * blocks.c2_f / self.c_total
        vctl = blocks.vmid_v if vctl_v is None else vctl_v
        self.charge = self.c_total * vctl
        self.u = 0.0

        # Oscillator and divider
        self.controls = Controls()
        self.frozen = False
        self.t = 0.0
        self.cycles = 0.0
        self.cycles_at_fb = 0.0
        self.modulus = None

        # Detector state: +1 pumping up, -1 pumping down
        self.pfd_state = 0
        self.ref_index = 0
        self.pending_fbd = []
        self.compare_from_s = -math.inf

        # Records
        self.ref_times = []
        self.ref_cycles = []

    # Reference

    def ref_time(self, index):
        nominal = self.ref_start_s + index * self.tref
        return nominal + (self.ref_step_s if nominal >= self.ref_step_at_s else 0.0)

    # Filter

    def vctl(self):
        return (self.charge + self.blocks.c1_f * self.u) / self.c_total

    def _current(self):
        if self.frozen or not self.controls.pfd_en or self.controls.force:
            return 0.0
        return self.pfd_state * self.blocks.icp_a[self.controls.icp]

    def _u_final(self, current):
        return current * self.blocks.r_ohm * self.blocks.c1_f / self.c_total

    def _vctl_after(self, current, h):
        u_final = self._u_final(current)
        u = u_final + (self.u - u_final) * math.exp(-h / self.tau_s)
        return (self.charge + current * h + self.blocks.c1_f * u) / self.c_total

    def _vctl_integral(self, current, h):
        u_final = self._u_final(current)
        u_area = u_final * h + (self.u - u_final) * self.tau_s * -math.expm1(-h / self.tau_s)
        return (self.charge * h + current * h * h / 2 + self.blocks.c1_f * u_area) / self.c_total

    # Oscillator

    def _line(self):
        band = self.controls.band
        f0 = self.blocks.frequency_hz(band, 0.0)
        slope = self.blocks.frequency_hz(band, 1.0) - f0
        return f0, slope

    def _check_linear(self):
        # The closed-form phase needs f linear in vctl; refuse a curved tuning law
        for band in range(len(self.blocks.f_lo_hz)):
            f0 = self.blocks.frequency_hz(band, 0.0)
            f1 = self.blocks.frequency_hz(band, 1.0)
            middle = self.blocks.frequency_hz(band, 0.5)
            if abs(middle - (f0 + f1) / 2) > 1e-9 * abs(f1):
                raise ValueError(f"band {band}: frequency is not linear in vctl")

    def frequency_hz(self):
        f0, slope = self._line()
        return f0 + slope * self.vctl()

    def _cycles_over(self, current, h):
        f0, slope = self._line()
        return f0 * h + slope * self._vctl_integral(current, h)

    def _time_to_cycles(self, current, cycles):
        """Return the time from now at which the oscillator has run `cycles` more periods."""
        f0, slope = self._line()
        h = cycles / max(self.frequency_hz(), 1e6)
        for _ in range(60):
            f = f0 + slope * self._vctl_after(current, h)
            if f <= 0:
                raise RuntimeError(f"oscillator stopped at vctl {self._vctl_after(current, h):.3f} V")
            change = (self._cycles_over(current, h) - cycles) / f
            h -= change
            if abs(change) < 1e-19:
                return h
        raise RuntimeError("fb edge time did not converge")

    # Advance the whole state by h at constant pump current
    def _advance(self, h):
        if h <= 0:
            return
        if self.controls.force:
            f0, slope = self._line()
            self.charge = self.c_total * self.blocks.vmid_v
            self.u = 0.0
            self.cycles += (f0 + slope * self.blocks.vmid_v) * h
            self.t += h
            return
        current = self._current()
        self.cycles += self._cycles_over(current, h)
        u_final = self._u_final(current)
        self.u = u_final + (self.u - u_final) * math.exp(-h / self.tau_s)
        self.charge += current * h
        self.t += h

        # Hold vctl at the pump's rails
        vctl = self.vctl()
        if vctl > VCTL_MAX_V:
            self.charge -= (vctl - VCTL_MAX_V) * self.c_total
        elif vctl < VCTL_MIN_V:
            self.charge += (VCTL_MIN_V - vctl) * self.c_total

    def freeze(self):
        """Cut the pump and ignore later controls, so the loop can no longer correct."""
        self.frozen = True

    def set_controls(self, controls: Controls):
        if self.frozen:
            return
        if not controls.pfd_en or controls.force:
            self.pfd_state = 0
        if controls.force and not self.controls.force:
            self.charge = self.c_total * self.blocks.vmid_v
            self.u = 0.0

        # Place the blocks' phase step from the first reference edge after force falls
        if (self.controls.force and not controls.force and self.blocks.ref_step_s
                and self.ref_step_at_s == math.inf):
            self.ref_step_s = self.blocks.ref_step_s
            self.ref_step_at_s = self.ref_time(self.ref_index + self.blocks.ref_step_cycles) \
                - self.tref / 2
        self.controls = controls

    # Events

    def _reference_edge(self):
        self.ref_times.append(self.t)
        self.ref_cycles.append(self.cycles)
        if (self.controls.pfd_en and not self.controls.force and self.pfd_state < 1
                and self.t >= self.compare_from_s):
            self.pfd_state += 1
        self.ref_index += 1

    def _fbd_edge(self):
        self.pending_fbd.pop(0)
        if self.controls.pfd_en and not self.controls.force and self.pfd_state > -1:
            self.pfd_state -= 1

    def _run(self, stop_s=math.inf, cycles_target=None):
        """Process events up to stop_s, or up to the fb edge if cycles_target comes first."""
        while True:
            next_ref = self.ref_time(self.ref_index)
            next_fbd = self.pending_fbd[0] if self.pending_fbd else math.inf
            event = min(next_ref, next_fbd)

            # Take the fb edge when it falls before the next detector event
            if cycles_target is not None:
                h_fb = self._time_to_cycles(self._current(), cycles_target - self.cycles)
                if self.t + h_fb <= min(event, stop_s):
                    self._advance(h_fb)
                    self.cycles = cycles_target
                    return True
            if stop_s < event:
                self._advance(stop_s - self.t)
                return False
            # Otherwise step to that event
            self._advance(event - self.t)
            if next_ref <= next_fbd:
                self._reference_edge()
            else:
                self._fbd_edge()

    def start(self, modulus, code, controls: Controls, t_fb_s=None):
        """Place the first fb edge, which latches `modulus` and `code`, and return its fbd time."""
        self.set_controls(controls)
        t_fb = self.ref_start_s if t_fb_s is None else t_fb_s

        # Draw the start phase, as a restart finds the oscillator anywhere against the reference
        if self.blocks.seed:
            t_fb += self.random.uniform(0.0, self.tref)
        self._run(stop_s=t_fb)
        return self._latch(modulus, code)

    def _latch(self, modulus, code):
        if not 0 <= code <= CODES:
            raise ValueError(f"converter code {code} outside 0 to {CODES}")
        self.t_fb = self.t
        self.cycles_at_fb = self.cycles
        self.modulus = modulus
        self.code = code
        self.t_fbd = self.t + self.blocks.dtc_intrinsic_s + self.blocks.dtc_delay_s[code]
        self.pending_fbd.append(self.t_fbd)
        return self.t_fbd

    def error_s(self, t_fbd=None):
        """fbd time less the nearest reference edge."""
        t_fbd = self.t_fbd if t_fbd is None else t_fbd
        index = round((t_fbd - self.ref_start_s) / self.tref)
        nearest = min((self.ref_time(k) for k in (index - 1, index, index + 1)),
                      key=lambda t_ref: abs(t_fbd - t_ref))
        return t_fbd - nearest

    def sgn(self, pa):
        """BBPD decision on the last fbd edge. The aligner delays fbd by (pa - 32) steps,
        because the reference side carries the same chain tied to code 32."""
        if self.sgn_stuck is not None:
            return int(self.sgn_stuck)
        aligned = self.error_s() + (pa - 32) * self.blocks.pa_step_s - self.blocks.bbpd_offset_s
        if self.blocks.bbpd_noise_s:
            aligned += self.random.gauss(0.0, self.blocks.bbpd_noise_s)
        return 1 if aligned > 0 else 0

    def _phase_kick(self):
        """Oscillator cycles that the next fb edge gains or loses from jitter."""
        if self.jitter_s == 0:
            return 0.0
        kick_s = self.jitter_s * math.sqrt(self.modulus) * self.random.gauss(0.0, 1.0)
        return kick_s * self.frequency_hz()

    def feedback_edge(self, modulus, code, controls: Controls):
        """Codes read after the last fbd edge. Return the next fbd time.

        Note that `modulus` counts the period after the next fb edge, while `code` sets the
        delay of that edge. Controls take effect at the last fbd edge.
        """
        target = self.cycles_at_fb + self.modulus + self._phase_kick()
        if self._run(stop_s=self.t_fbd, cycles_target=target):
            raise RuntimeError(f"fb edge at {self.t * 1e9:.3f} ns comes before the last fbd "
                               f"edge at {self.t_fbd * 1e9:.3f} ns")
        placing = (controls.pfd_en and not controls.force and not self.controls.pfd_en
                   and self.blocks.start_error_s is not None)
        self.set_controls(controls)
        if placing:
            self._place(modulus, code, target)
        self._run(cycles_target=target)
        return self._latch(modulus, code)

    def _place(self, modulus, code, target):
        """Move the oscillator's phase so that the next fbd edge lands start_error_s after its
        reference edge, as the transistor bench moves its reference.

        The PFD ignores the reference edges ahead of that pair, because the transistor run's
        enable rises after the reference edge of the last uncompared fbd edge. The model's
        enable takes effect at that fbd edge instead, which pumped up for a whole cycle when
        the reference edge followed it.
        """
        shift = 0.0
        for _ in range(PLACE_TRIES):
            trial = copy.deepcopy(self)
            trial.cycles += shift * trial.frequency_hz()
            predicted = trial.t + trial._time_to_cycles(0.0, target - trial.cycles) \
                + self.blocks.dtc_intrinsic_s + self.blocks.dtc_delay_s[code]
            trial.compare_from_s = predicted - self.blocks.start_error_s - self.tref / 2
            trial._run(cycles_target=target)
            trial._latch(modulus, code)
            miss = trial.error_s() - self.blocks.start_error_s
            miss -= self.tref * round(miss / self.tref)
            if abs(miss) < PLACE_TOLERANCE_S:
                self.cycles += shift * self.frequency_hz()
                self.compare_from_s = trial.compare_from_s
                return
            shift += miss
        raise RuntimeError(f"start not placed within {PLACE_TOLERANCE_S * 1e12:g} ps after "
                           f"{PLACE_TRIES} tries, {miss * 1e12:.2f} ps off")
