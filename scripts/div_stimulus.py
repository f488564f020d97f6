#!/usr/bin/env python3
"""Divider stimulus and edge count"""

import argparse
import os
import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import crossings, load_wrdata  # noqa: E402
from spice_run import BenchError, corners, run  # noqa: E402

PREROLL_MODULUS = 9
PREROLL_PERIODS = 6
SKIPPED_PERIODS = 2
MINIMUM_PERIODS = 30
LOW_FIN = 800e6
LOW_HOLD = 3
SETUP_BEFORE_EDGE = 0.9e-9
BIT_EDGE = 50e-12
MAX_STEP = 18.75e-12
EDGES_FILE = "div_edges.txt"
STIMULUS_FILE = "div_stimulus.sp"


def transition_tour(low, high, seed, start=None):
    """Return a modulus sequence that takes every step a -> b (a != b) once, in seeded order."""
    values = list(range(low, high + 1))
    if len(values) < 2:
        raise ValueError("need at least two moduli")
    generator = random.Random(seed)
    unused = {a: [b for b in values if b != a] for a in values}
    for targets in unused.values():
        generator.shuffle(targets)

    # Walk an Euler circuit of the complete directed graph
    stack = [values[0] if start is None else start]
    tour = []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            tour.append(stack.pop())
    return tour[::-1]


def random_sequence(low, high, length, seed):
    """Return a seeded sequence that changes every period and holds every modulus."""
    values = list(range(low, high + 1))
    if length < len(values):
        raise ValueError(f"{length} periods cannot hold all {len(values)} moduli")
    generator = random.Random(seed)
    for _ in range(1000):
        sequence = [generator.choice(values)]
        while len(sequence) < length:
            sequence.append(generator.choice([v for v in values if v != sequence[-1]]))
        if set(sequence) == set(values):
            return sequence
    raise ValueError("no sequence found that holds every modulus")


def held_sequence(low, high, hold, seed):
    """Return every modulus once in seeded order, each held for hold periods."""
    if hold < 1:
        raise ValueError(f"hold of {hold} periods")
    values = list(range(low, high + 1))
    random.Random(seed).shuffle(values)
    return [value for value in values for _ in range(hold)]


def latch_edges(reference, words, period):
    """Return the predicted fb edges that latch each word, the first one modulus 9 after reference."""
    edges = [reference + PREROLL_MODULUS * period]
    for word in words[:-1]:
        edges.append(edges[-1] + word * period)
    return edges


def bit_pwl(bit, words, edges, start_word):
    """Return PWL pairs for the complement of one bit, switching SETUP_BEFORE_EDGE before each latch."""
    def level(word):
        return 0.0 if (word >> bit) & 1 else 1.0

    points = [(0.0, level(start_word))]
    previous = start_word
    for word, edge in zip(words, edges):
        if level(word) != level(previous):
            middle = edge - SETUP_BEFORE_EDGE
            points.append((middle - BIT_EDGE / 2, level(previous)))
            points.append((middle + BIT_EDGE / 2, level(word)))
        previous = word
    return points


def write_stimulus(path, fin, words, edges, stop, power_window):
    """Write the .param, PWL sources and .tran card that the deck includes."""
    period = 1.0 / fin
    lines = ["* divider stimulus", f".param fin={fin:.9g}",
             f".csparam power_from={power_window[0]:.6e}", f".csparam power_to={power_window[1]:.6e}"]
    for bit in (3, 2, 1, 0):
        pairs = bit_pwl(bit, words, edges, PREROLL_MODULUS)
        text = " ".join(f"{t:.6e} {{{value:g}*vdd}}" for t, value in pairs)
        lines.append(f"vn{bit} n{bit}_src 0 pwl({text})")
    # Cap the largest step at MAX_STEP, the one at 1,066.67 MHz, and not at a fiftieth of a faster
    # input period, because the divider's own edges set the accuracy (delay within 2 ps)
    step = period / 50
    lines.append(f".tran {step:.4e} {stop:.6e} 0 {max(step, MAX_STEP):.4e}")
    Path(path).write_text("\n".join(lines) + "\n")


def count_periods(t, ck, fb, level, skip=SKIPPED_PERIODS):
    """Count rising ck edges in every rising-to-rising fb period, leaving out the first skip periods."""
    clock_edges = crossings(t, ck, level, "rise", hysteresis=0.1 * level)
    output_edges = crossings(t, fb, level, "rise", hysteresis=0.1 * level)
    if len(output_edges) < skip + 2:
        raise ValueError(f"only {len(output_edges)} rising fb edges")
    if len(clock_edges) < 2:
        raise ValueError(f"only {len(clock_edges)} rising ck edges")
    counts = np.diff(np.searchsorted(clock_edges, output_edges))
    return [int(c) for c in counts[skip:]], output_edges[skip:]


def compare(counts, expected):
    """Return the number of periods that differ, a missing or extra period counting as one."""
    errors = sum(1 for got, want in zip(counts, expected) if got != want)
    return errors + abs(len(counts) - len(expected))


def measure(edges_file, expected, vdd):
    """Read the edge file and return (errors, periods checked)."""
    t, vectors = load_wrdata(edges_file, ["v(ck)", "v(fb)"])
    counts, _ = count_periods(t, vectors["v(ck)"], vectors["v(fb)"], vdd / 2)
    errors = compare(counts, expected)
    if errors:
        for index, (got, want) in enumerate(zip(counts, expected)):
            if got != want:
                print(f"period {index + SKIPPED_PERIODS}: {got} ck edges, expected {want}", file=sys.stderr)
    return errors, min(len(counts), len(expected))


def verdict(errors, periods):
    """Return the exit code: a pass needs no error over at least MINIMUM_PERIODS periods."""
    if periods < MINIMUM_PERIODS:
        print(f"FAILED: only {periods} periods checked, need {MINIMUM_PERIODS}", file=sys.stderr)
        return 1
    return 1 if errors else 0


def combine(results):
    """Return (errors, periods, exit code) of the runs, each of which must pass on its own."""
    if not results:
        raise ValueError("no divider run to combine")
    errors = sum(result[0] for result in results)
    periods = sum(result[1] for result in results)
    code = max(verdict(result[0], result[1]) for result in results)
    return errors, periods, code


def supply(corner):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(corners()[corner]["vdd"])


def reference_edges(deck, corner, fin, out):
    """Run the constant-modulus start alone and return its rising fb edges."""
    period = 1.0 / fin
    stop = (PREROLL_MODULUS * PREROLL_PERIODS + 3) * period
    out.mkdir(parents=True, exist_ok=True)
    write_stimulus(out / STIMULUS_FILE, fin, [], [], stop, (0.3 * stop, stop))
    run(deck, corner, out)
    t, vectors = load_wrdata(out / EDGES_FILE, ["v(fb)"])
    edges = crossings(t, vectors["v(fb)"], supply(corner) / 2, "rise", hysteresis=0.1 * supply(corner) / 2)
    steady = np.round(np.diff(edges[SKIPPED_PERIODS:]) / period).astype(int)
    if len(steady) < 2 or np.any(steady != PREROLL_MODULUS):
        raise BenchError(f"divider did not settle to {PREROLL_MODULUS} in the start: {steady.tolist()}")
    return edges


def run_sequence(deck, corner, fin, out, words):
    """Run the deck with the words latched one per period and return (errors, periods, power)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    period = 1.0 / fin

    # Find where the constant start puts the fb edges
    print(f"start run at {corner}, fin {fin / 1e6:.2f} MHz", file=sys.stderr)
    start = reference_edges(deck, corner, fin, out / "start")
    reference = start[-1]

    # Switch the words in, each 0.9 ns before the edge that latches it
    edges = latch_edges(reference, words, period)
    end = edges[-1] + words[-1] * period
    write_stimulus(out / STIMULUS_FILE, fin, words, edges, end + 0.5 * period, (edges[0], end))

    # Expect 9 from the end of the skipped periods up to the first latch
    expected = [PREROLL_MODULUS] * (len(start) - SKIPPED_PERIODS) + list(words)
    print(f"sequence run of {len(words)} words, {end * 1e9:.1f} ns", file=sys.stderr)
    found, _ = run(deck, corner, out)
    if "div_power_mw" not in found:
        raise BenchError("deck printed no div_power_mw")
    errors, periods = measure(out / EDGES_FILE, expected, supply(corner))
    return errors, periods, found["div_power_mw"]


def main():
    parser = argparse.ArgumentParser(description="switch the divider modulus every period and count")
    parser.add_argument("--run", required=True, help="deck, benches/div.sp")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--fin", type=float, default=1.8e9, help="input clock in Hz")
    parser.add_argument("--low", type=float, default=LOW_FIN, help="input clock of the held run in Hz")
    parser.add_argument("--out", required=True)
    parser.add_argument("--moduli", default="7-15", help="LOW-HIGH")
    parser.add_argument("--length", type=int, help="random sequence of this many periods instead of every step")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    low, high = (int(text) for text in args.moduli.split("-"))
    if not 4 <= low < high <= 15:
        parser.error("moduli must lie within 4-15")

    # Choose the words
    if args.length:
        words = random_sequence(low, high, args.length, args.seed)
    else:
        words = transition_tour(low, high, args.seed, start=low)
    held = held_sequence(low, high, LOW_HOLD, args.seed)

    # Switch every period at the top, and hold each modulus at the low end, where the dynamic
    # nodes wait longest
    try:
        top = run_sequence(args.run, args.corner, args.fin, Path(args.out) / "top", words)
        bottom = run_sequence(args.run, args.corner, args.low, Path(args.out) / "low", held)
        errors, periods, code = combine([top, bottom])
    except (BenchError, ValueError) as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    print(f"div_errors = {errors}")
    print(f"div_periods = {periods}")
    print(f"div_power_mw = {top[2]:.6g}")
    print(f"div_errors_top = {top[0]}")
    print(f"div_errors_low = {bottom[0]}")
    print(f"div_power_low_mw = {bottom[2]:.6g}")
    return code


if __name__ == "__main__":
    sys.exit(main())
