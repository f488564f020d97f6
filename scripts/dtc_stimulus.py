#!/usr/bin/env python3
"""Converter codes at speed and its delay figures"""

import argparse
import os
import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import crossings, load_wrdata, mean_power_mw  # noqa: E402
from spice_run import ROOT, BenchError, corners, cpu_minutes, run  # noqa: E402

CODES = 64
SEED = 7
PERIOD = 10e-9
FIRST_EDGE = 1e-9
WARM_EDGES = 2
HOLD_EDGES = 3
RANDOM_EDGES = 30
LAST_EDGE_MARGIN = 8e-9
TIME_STEP = 10e-12
MAX_STEP = 50e-12
CODE_FILE = "dtc_codes{}.txt"
TABLES = 4
PROBED_BITS = (0, 31, 63)
BIT_LEAD = 0.2e-9
STIMULUS_FILE = "dtc_stimulus.sp"
EDGES_FILE = "dtc_edges.txt"

# the loop's own codes: a period-3 ramp, a dither about mid-scale, and full-scale jumps
RAMP = [21, 32, 43] * 4
JUMPS = [0, 64, 64, 0, 0, 64, 0, 64, 7, 62, 62, 7, 62, 7, 7]


def held_sequence():
    """Return (codes, roles) of the warm edges and every code 0 to 64 held in turn."""
    codes = [0] * WARM_EDGES
    roles = ["warm"] * WARM_EDGES
    for code in range(CODES + 1):
        codes += [code] * HOLD_EDGES
        roles += ["hold"] * (HOLD_EDGES - 1) + ["read"]
    return codes, roles


def sequence(seed=SEED, random_edges=RANDOM_EDGES):
    """Return (codes, roles), one entry per fb edge.

    Roles: 'warm' edges follow the operating point and are not read, 'hold' and 'read' hold
    every code 0 to 64 in turn with the static delay taken at 'read', and 'run' edges carry the
    loop's patterns, full-scale jumps and seeded random codes.
    """
    generator = random.Random(seed)
    codes, roles = held_sequence()

    # add the loop's patterns and the jumps
    dither = [32]
    for _ in range(11):
        dither.append(min(35, max(29, dither[-1] + generator.choice([-2, -1, 1, 2]))))
    drawn = [generator.randint(0, CODES) for _ in range(random_edges)]
    running = RAMP + dither + JUMPS + drawn
    codes += running
    roles += ["run"] * len(running)
    return codes, roles


def state_lines(codes, bits):
    """Return a d_state table: state k drives bits of codes[k] as a thermometer word, high bit first.

    The table is split by bits because d_state reads a line of at most about 200 characters.
    """
    if not codes:
        raise ValueError("no codes")
    lines = ["* converter codes, one state a rising fbd edge"]
    for state, code in enumerate(codes):
        if isinstance(code, bool) or int(code) != code or not 0 <= code <= CODES:
            raise ValueError(f"code {code!r} outside 0 to {CODES}")
        word = " ".join("1s" if bit < code else "0s" for bit in sorted(bits, reverse=True))
        following = min(state + 1, len(codes) - 1)
        for level in (0, 1):
            lines.append(f"{state} {word} {level} -> {following}")
    return lines


def write_stimulus(folder, codes):
    """Write the code tables and the .tran card that the deck reads."""
    folder = Path(folder)
    for table in range(TABLES):
        bits = range(table * CODES // TABLES, (table + 1) * CODES // TABLES)
        text = "\n".join(state_lines(codes, bits))
        (folder / CODE_FILE.format(table)).write_text(text + "\n")
    stop = FIRST_EDGE + (len(codes) - 1) * PERIOD + LAST_EDGE_MARGIN
    lines = ["* converter stimulus", f".param fb_period={PERIOD:.6e} fb_first={FIRST_EDGE:.6e}",
             f".tran {TIME_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"]
    (folder / STIMULUS_FILE).write_text("\n".join(lines) + "\n")
    return stop


def pair_edges(fb_rises, fbd_rises):
    """Return the delay of every fb edge to the one fbd edge that follows it within its period."""
    fb_rises = np.asarray(fb_rises, dtype=float)
    fbd_rises = np.asarray(fbd_rises, dtype=float)
    if len(fb_rises) == 0:
        raise ValueError("no rising fb edge")
    ends = np.append(fb_rises[1:], np.inf)
    delays = []
    for index, (start, end) in enumerate(zip(fb_rises, ends)):
        inside = fbd_rises[(fbd_rises > start) & (fbd_rises < end)]
        if len(inside) != 1:
            raise ValueError(f"fb edge {index} at {start * 1e9:.3f} ns gave {len(inside)} fbd edges")
        delays.append(inside[0] - start)
    if np.any(fbd_rises < fb_rises[0]):
        raise ValueError("fbd rose before the first fb edge")
    return np.array(delays)


def static_curve(codes, roles, delays):
    """Return the delay of each code 0 to 64, read once from its 'read' edge."""
    if not len(codes) == len(roles) == len(delays):
        raise ValueError(f"{len(codes)} codes, {len(roles)} roles and {len(delays)} delays")
    curve = {}
    for code, role, delay in zip(codes, roles, delays):
        if role != "read":
            continue
        if code in curve:
            raise ValueError(f"code {code} read twice")
        curve[code] = float(delay)
    missing = [code for code in range(CODES + 1) if code not in curve]
    if missing:
        raise ValueError(f"codes {missing} were not read")
    return [curve[code] for code in range(CODES + 1)]


def linearity(curve):
    """Return t0, span, tUNIT, INL and DNL of a curve of 65 delays (INL and DNL in tUNIT)."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (CODES + 1,) or not np.all(np.isfinite(curve)):
        raise ValueError(f"need {CODES + 1} finite delays, got shape {curve.shape}")
    span = curve[-1] - curve[0]
    if span <= 0:
        raise ValueError(f"delay does not rise from code 0 to {CODES}: span {span:g} s")
    tunit = span / CODES
    line = curve[0] + tunit * np.arange(CODES + 1)
    inl = np.max(np.abs(curve - line)) / tunit
    dnl = np.max(np.abs(np.diff(curve) - tunit)) / tunit
    return {"t0": curve[0], "span": span, "tunit": tunit, "inl": inl, "dnl": dnl}


def history(codes, roles, delays, curve, tunit):
    """Return the largest |delay - static delay of its code| over every edge but the warm ones.

    The result is (in tUNIT, in seconds, edge index).
    """
    if tunit <= 0:
        raise ValueError(f"tUNIT {tunit:g} s")
    if not len(codes) == len(roles) == len(delays):
        raise ValueError(f"{len(codes)} codes, {len(roles)} roles and {len(delays)} delays")
    worst, where = -1.0, None
    for index, (code, role, delay) in enumerate(zip(codes, roles, delays)):
        if role == "warm":
            continue
        deviation = abs(delay - curve[code])
        if deviation > worst:
            worst, where = deviation, index
    if where is None:
        raise ValueError("no edge to compare")
    return worst / tunit, worst, where


def check_codes(t, bits, vdd, codes, fb_rises, ahead=BIT_LEAD):
    """Fail unless every probed thermometer bit matches the code of each fb edge just before it.

    bits maps a bit number to its waveform. A code table that steps on a stray fbd edge runs one
    code ahead of the sequence from there on, and this is where it shows.
    """
    if not bits:
        raise ValueError("no thermometer bit to check")
    for index, (code, edge) in enumerate(zip(codes, fb_rises)):
        for bit, wave in bits.items():
            level = np.interp(edge - ahead, t, wave)
            if abs(level - vdd / 2) < 0.3 * vdd:
                raise ValueError(f"th{bit} at {level:.2f} V before fb edge {index}")
            if (level > vdd / 2) != (bit < code):
                raise ValueError(f"th{bit} does not match code {code} at fb edge {index}: "
                                 f"the code table is out of step")


def high_times(t, fbd, level, start=0.0):
    """Return the fbd high time of every rising edge after start that falls again."""
    rises = crossings(t, fbd, level, "rise", hysteresis=0.1 * level)
    falls = crossings(t, fbd, level, "fall", hysteresis=0.1 * level)
    highs = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if len(later):
            highs.append(later[0] - rise)
    if not highs:
        raise ValueError("no complete fbd pulse")
    return np.array(highs)


def code_power(t, current, vdd, codes, roles, fb_rises, code):
    """Return the converter power in mW over the last whole period that holds code."""
    for index in range(len(codes) - 1, 0, -1):
        if roles[index] == "read" and codes[index] == code and codes[index - 1] == code:
            return mean_power_mw(t, current, vdd, fb_rises[index - 1], fb_rises[index])
    raise ValueError(f"code {code} is not held for a whole period")


def analyse(edges_file, vdd, codes, roles, static=False):
    """Return the converter's figures from the run's edges and supply current.

    With static set the run holds codes only, and the history and fbd high time, which need
    the edges that carry other codes, are not read.
    """
    names = ["v(fb)", "v(fbd)", "i(vdtc)"] + [f"v(th{bit})" for bit in PROBED_BITS]
    t, vectors = load_wrdata(edges_file, names)
    level = vdd / 2
    if vectors["v(fbd)"][0] > 0.1 * vdd:
        raise ValueError(f"fbd starts at {vectors['v(fbd)'][0]:.2f} V, not low")
    fb_rises = crossings(t, vectors["v(fb)"], level, "rise", hysteresis=0.1 * level)
    fbd_rises = crossings(t, vectors["v(fbd)"], level, "rise", hysteresis=0.1 * level)
    if len(fb_rises) != len(codes):
        raise ValueError(f"{len(fb_rises)} rising fb edges for {len(codes)} codes")
    delays = pair_edges(fb_rises, fbd_rises)
    check_codes(t, {bit: vectors[f"v(th{bit})"] for bit in PROBED_BITS}, vdd, codes, fb_rises)

    # static curve and its linearity
    curve = static_curve(codes, roles, delays)
    line = linearity(curve)
    found = {f"dtc_delay_{code}_ps": curve[code] * 1e12 for code in range(CODES + 1)}
    found.update({"dtc_t0_ns": line["t0"] * 1e9, "dtc_span_ns": line["span"] * 1e9,
                  "dtc_tunit_ps": line["tunit"] * 1e12, "dtc_inl_lsb": line["inl"],
                  "dtc_dnl_lsb": line["dnl"]})

    # deviation from the static delay after other codes
    if not static:
        worst, seconds, index = history(codes, roles, delays, curve, line["tunit"])
        print(f"dtc: history {worst:.3f} LSB at edge {index}, code {codes[index - 1]} to "
              f"{codes[index]}", file=sys.stderr)
        found.update({"dtc_history_lsb": worst, "dtc_history_ps": seconds * 1e12})

    # power, pulse width and edge count
    powers = [code_power(t, vectors["i(vdtc)"], vdd, codes, roles, fb_rises, code)
              for code in range(CODES + 1)]
    found["dtc_power_mw"] = max(powers)
    found["dtc_power_code32_mw"] = powers[CODES // 2]
    if not static:
        warm_end = fb_rises[WARM_EDGES]
        found["dtc_fbd_high_min_ns"] = float(np.min(high_times(t, vectors["v(fbd)"], level,
                                                               warm_end))) * 1e9
    found["dtc_edges"] = len(delays)
    return found


def supply(corner):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(corners()[corner]["vdd"])


def measure_converter(corner, out, deck=ROOT / "benches" / "dtc.sp", seed=SEED, static=False):
    """Run the converter bench at one corner and return its figures.

    With static set the run stops after the held codes, which give the static curve, its
    linearity and power exactly as the whole run does, and takes no history.
    """
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    codes, roles = held_sequence() if static else sequence(seed)
    stop = write_stimulus(out, codes)
    print(f"dtc: {len(codes)} fb edges, {stop * 1e9:.0f} ns at {corner}", file=sys.stderr,
          flush=True)
    printed, _ = run(deck, corner, out)
    if "dtc_fb_cin_ff" not in printed:
        raise BenchError("converter deck printed no dtc_fb_cin_ff")
    try:
        found = analyse(out / EDGES_FILE, supply(corner), codes, roles, static)
    except ValueError as error:
        raise BenchError(f"converter bench: {error}") from None
    found["dtc_fb_cin_ff"] = printed["dtc_fb_cin_ff"]
    return found


def main():
    parser = argparse.ArgumentParser(description="converter delay curve and history at speed")
    parser.add_argument("--run", default=str(ROOT / "benches" / "dtc.sp"), help="deck")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args()
    out = Path(args.out or ROOT / "build" / "dtc" / args.corner) / "dtc"
    try:
        found = measure_converter(args.corner, out, args.run, args.seed)
    except BenchError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
