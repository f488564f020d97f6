#!/usr/bin/env python3
"""Duty-cycle corrector phase margin"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import crossings, load_wrdata  # noqa: E402
from spice_run import BenchError, cpu_minutes, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dcc.sp"
WAVE_FILE = "dcc_wave.txt"
JUMP_PCT = 1
JUMP_NS = 600
AFTER_JUMP_US = 0.6
LOW_HZ = 1e5
HIGH_HZ = 2e8
POINTS = 2000
GAIN_CYCLES = 2


def cycle_duties(t, v, level):
    """Return (start, duty) of every whole cycle, from one rising edge to the next."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) < 3:
        raise ValueError(f"{len(rises)} rising edges, need at least 3")
    starts = []
    duties = []
    for begin, end in zip(rises[:-1], rises[1:]):
        index = np.searchsorted(falls, begin)
        if index >= len(falls) or falls[index] >= end:
            raise ValueError(f"no falling edge between the rises at {begin:g} and {end:g} s")
        starts.append(begin)
        duties.append((falls[index] - begin) / (end - begin))
    return np.array(starts), np.array(duties)


def pair_cycles(in_starts, out_starts):
    """Return, for each input cycle, the index of the first output cycle that starts after it."""
    index = np.searchsorted(out_starts, in_starts, side="right")
    keep = index < len(out_starts)
    if not np.any(keep):
        raise ValueError("no output cycle follows an input cycle")
    lag = out_starts[index[keep]] - in_starts[keep]
    period = np.median(np.diff(in_starts))
    if np.any(lag >= period):
        raise ValueError("an output cycle lags its input cycle by a whole period or more")
    return np.nonzero(keep)[0], index[keep]


def chain_gain(duty_in, duty_out, step_index, cycles=GAIN_CYCLES):
    """Return the output duty's own answer to the input step, over the cycles just after it.

    The skewing stages pass a change of input duty on with a gain of their own (0.85 at tt,
    1.6 cold and slow), before ctl has moved, so this share is no part of the correction.
    """
    before = step_index - 1
    after = slice(step_index + 1, step_index + 1 + cycles)
    jump = duty_in[after] - duty_in[before]
    if np.any(np.abs(jump) < 1e-4):
        raise ValueError("the input duty did not step")
    return float(np.mean((duty_out[after] - duty_out[before]) / jump))


def return_ratio(duty_in, duty_out, step_index, period, freq):
    """Return (return ratio at freq in Hz, chain gain) from per-cycle duties around an input step.

    The correction is what ctl adds to the output duty, and it answers the output duty, so the
    ratio is minus the quotient of their transforms. Both are differenced first, so that the
    responses decay to zero within the record.
    """
    duty_in = np.asarray(duty_in, dtype=float)
    duty_out = np.asarray(duty_out, dtype=float)
    if duty_in.shape != duty_out.shape or duty_in.ndim != 1:
        raise ValueError("input and output duties differ in shape")
    if not 1 <= step_index < len(duty_in) - GAIN_CYCLES - 2:
        raise ValueError(f"step at cycle {step_index} lies outside the record of {len(duty_in)}")
    if not (np.all(np.isfinite(duty_in)) and np.all(np.isfinite(duty_out))):
        raise ValueError("duties hold NaN or infinity")

    # Split off the chain's own answer
    gain = chain_gain(duty_in, duty_out, step_index)
    correction = duty_out - gain * duty_in

    # Difference from the cycle before the step
    out_change = np.diff(duty_out[step_index - 1:])
    correction_change = np.diff(correction[step_index - 1:])
    if abs(out_change[0]) < 1e-4:
        raise ValueError(f"the output duty moved by {out_change[0]:.2e} at the step, too little to judge")

    # Transform at the chosen frequencies
    cycles = np.arange(len(out_change))
    kernel = np.exp(-2j * np.pi * np.outer(freq, cycles) * period)
    return -(kernel @ correction_change) / (kernel @ out_change), gain


def phase_margin(freq, ratio):
    """Return (crossover in Hz, phase margin in degrees) at the first fall of |ratio| through 1."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at {freq[0]:g} Hz, already at or below 1")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise ValueError(f"loop gain stays above 1 up to {freq[-1]:g} Hz")
    index = below[0]

    # Interpolate the crossing on log scales
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = low / (low - high)
    crossover = np.exp(np.log(freq[index - 1]) + share * (np.log(freq[index]) - np.log(freq[index - 1])))
    phase = np.unwrap(np.angle(ratio[:index + 1]))
    at_crossover = phase[index - 1] + share * (phase[index] - phase[index - 1])
    margin = (np.degrees(at_crossover) + 360) % 360 - 180
    return crossover, margin


def margin_from_wave(path, vdd, t_jump):
    """Return (crossover in Hz, margin in degrees, chain gain) from the bench's clock file."""
    t, vectors = load_wrdata(path, ["v(clkout)", "v(ckd)"])
    in_starts, duty_in = cycle_duties(t, vectors["v(ckd)"], vdd / 2)
    out_starts, duty_out = cycle_duties(t, vectors["v(clkout)"], vdd / 2)
    in_index, out_index = pair_cycles(in_starts, out_starts)
    starts = in_starts[in_index]
    duty_in = duty_in[in_index]
    duty_out = duty_out[out_index]
    step_index = int(np.searchsorted(starts, t_jump))
    period = np.median(np.diff(starts))
    freq = np.geomspace(LOW_HZ, HIGH_HZ, POINTS)
    ratio, gain = return_ratio(duty_in, duty_out, step_index, period, freq)
    crossover, margin = phase_margin(freq, ratio)
    return crossover, margin, gain


def main():
    parser = argparse.ArgumentParser(description="phase margin of the duty-cycle corrector's loop")
    parser.add_argument("--duty", default="45", help="input duty in %% before the step")
    parser.add_argument("--out")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    print(f"stepping the input of bench dcc by {JUMP_PCT} % at {corner}", file=sys.stderr)

    # Run the step
    params = {"duty_in": args.duty, "jump_pct": JUMP_PCT, "jump_ns": JUMP_NS,
              "settle_limit_us": AFTER_JUMP_US, "dump": 1}
    try:
        found, _ = run(DECK, corner, args.out, params=params)
    except BenchError as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd) or "t_jump_s" not in found:
        print("FAILED: no supply from signoff or no step time in the log", file=sys.stderr)
        return 1

    # Measure the loop
    out = Path(args.out) if args.out else Path(os.environ.get("SIGNOFF_DIR", ".")) / DECK.stem
    try:
        crossover, margin, gain = margin_from_wave(out / WAVE_FILE, vdd, found["t_jump_s"])
    except ValueError as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    print(f"dcc_step_settle_us = {found['dcc_settle_us']:.6g}")
    print(f"dcc_chain_gain = {gain:.6g}")
    print(f"dcc_crossover_mhz = {crossover / 1e6:.6g}")
    print(f"dcc_phase_margin_deg = {margin:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
