#!/usr/bin/env python3
"""Closed transistor loop at one corner."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice_run import ROOT, BenchError, run  # noqa: E402

FREF = 100e6
NINT = 10
FRAC = 2 / 3
FRAC_CODE = round(FRAC * 2 ** 20)
STEP_TIME = 1.2e-6
STEP_PS = 250
STOP_TIME = 2.0e-6
RESET_FALL = 2e-9
RESET_RELEASE = 15e-9
LOCK_TOL = 100e-12
WINDOW = 50
VCTL_OFFSET = 0.020
START_ERROR = 300e-12
PRERUN = 40e-9
PRERUN_TIMEOUT = 900
ICP_CODE = 7

# Logic boundary, in the order of the co-simulated vectors (MSB first)
INPUTS = ["fbd", "sgn", "rst_n"]
CODES = ([f"n{i}" for i in range(3, -1, -1)] + [f"pa{i}" for i in range(5, -1, -1)]
         + [f"band{i}" for i in range(2, -1, -1)] + [f"icp{i}" for i in range(3, -1, -1)])
DEBUG = ([f"x{i}" for i in range(15, 7, -1)] + ["ierr_sign", "ierr_m2", "ierr_m1", "ierr_m0",
                                                 "clip", "dtc_short", "settled"])
WORD = [f"th{i}" for i in range(63, -1, -1)]
OUTPUTS = CODES + DEBUG + WORD
BRIDGED = CODES + WORD


def presets(corner, folder):
    """Find the band, vctl and converter scale for 1,066.67 MHz at this corner."""
    def deck(name):
        print(f"loop: {name} bench at {corner}", file=sys.stderr, flush=True)
        return run(ROOT / "benches" / f"{name}.sp", corner, folder / name)[0]

    with ThreadPoolExecutor(2) as pool:
        vco, dtc = pool.map(deck, ["vco", "dtc"])
    fout = (NINT + FRAC) * FREF
    x_opt = 1 / (fout * 32 * dtc["dtc_tunit_ps"] * 1e-12)
    return {"band": int(vco["lock_band"]), "vctl": vco["vctl_lock_v"],
            "kvco": vco["kvco_mhz_per_v"] * 1e6, "x_opt": x_opt,
            "tunit_ps": dtc["dtc_tunit_ps"]}


def reference_pwl(vdd, delay):
    """Reference clock with its phase step, as PWL points."""
    points = ["0 0"]
    period = 1 / FREF
    edge = 30e-12
    for k in range(int(STOP_TIME * FREF) + 1):
        rise = delay + k * period + (STEP_PS * 1e-12 if delay + k * period >= STEP_TIME else 0)
        fall = rise + period / 2
        points.append(f"{rise:.5e} 0 {rise + edge:.5e} {vdd}")
        points.append(f"{fall:.5e} {vdd} {fall + edge:.5e} 0")
    return " ".join(points)


def build_logic(folder, preset, cancel):
    """Build the co-simulated logic with this corner's presets."""
    env = dict(os.environ, COSIM_DIR=str(folder), BAND=str(preset["band"]), ICP=str(ICP_CODE),
               X=f"{preset['x_opt'] if cancel else 0:.5f}", LMS_EN="1" if cancel else "0")
    proc = subprocess.run(["bash", str(ROOT / "scripts" / "build_cosim.sh")], env=env,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"logic build failed: {proc.stdout[-1500:]}{proc.stderr[-500:]}")
    return folder / "isletclk_cosim.so"


def write_setup(path, vdd, preset, library, ref_delay):
    """Write the corner-dependent part of the loop deck."""
    vctl = preset["vctl"] + VCTL_OFFSET
    # Start every code at its preset
    # The logic's outputs read 0 until its first evaluation, so without these the operating
    # point would be solved with every code at 1 (band 7, icp 15, D 64).
    codes = {"band": (preset["band"], 3), "icp": (ICP_CODE, 4), "n": (NINT, 4), "pa": (32, 6)}
    levels = [f"v({name}{bit})={vdd * ((value >> bit) & 1):.3f}"
              for name, (value, width) in codes.items() for bit in range(width)]
    levels += [f"v(th{bit})={vdd if bit < 32 else 0:.3f}" for bit in range(64)]
    lines = ["* corner setup",
             f".ic v(xtop.vctl)={vctl:.4f} v(xtop.xlf.zero)={vctl:.4f}",
             *(".ic " + " ".join(levels[i:i + 8]) for i in range(0, len(levels), 8)),
             f"vref refsrc 0 pwl({reference_pwl(vdd, ref_delay)})",
             f"vrst pre_rst_n 0 pwl(0 {vdd} {RESET_FALL:.3e} {vdd} {RESET_FALL + 50e-12:.3e} 0 "
             f"{RESET_RELEASE:.3e} 0 {RESET_RELEASE + 50e-12:.3e} {vdd})"]

    # Bridge the logic
    lines.append("aadc [log_fbd log_sgn pre_rst_n] [d_fbd d_sgn d_rst_n] bridge_in")
    lines.append(f"alogic [d_fbd d_sgn d_rst_n] [{' '.join(f'q_{name}' for name in OUTPUTS)}] "
                 "logic_model")
    lines.append(f"adac [{' '.join(f'q_{name}' for name in BRIDGED)}] "
                 f"[{' '.join(f'a_{name}' for name in BRIDGED)}] bridge_out")
    lines.append(f".model logic_model d_cosim(simulation=\"{library}\" delay=300p)")
    Path(path).write_text("\n".join(lines) + "\n")


def first_edge(folder, vdd, preset, library, corner):
    """Run the loop's start alone and return its first fbd edge after reset."""
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder / "loop_setup.sp", vdd, preset, library, PRERUN)
    text = (ROOT / "benches" / "loop.sp").read_text()
    if "tran 20p 2u 0 20p" not in text:
        raise BenchError("the loop deck's transient line has changed")
    deck = folder / "prerun.sp"
    deck.write_text(text.replace("tran 20p 2u 0 20p", f"tran 20p {PRERUN:.3e} 0 20p"))
    print(f"loop: start run at {corner}", file=sys.stderr, flush=True)
    run(deck, corner, folder, timeout=PRERUN_TIMEOUT)
    t, wave = measure.load_wrdata(folder / "loop_waves.txt")
    edges = measure.crossings(t, wave["v(fbd)"], vdd / 2, "rise", 0.1 * vdd)
    edges = edges[edges > RESET_RELEASE + 2e-9]
    if len(edges) == 0:
        raise BenchError("no fbd edge in the start run")
    return float(edges[0])


def read_x(log_text):
    values = [int(value) for value in re.findall(r"^\s*logic: .*\bx=(\d+)", log_text, re.MULTILINE)]
    if not values:
        raise BenchError("the logic printed no x")
    return values[0] / 2 ** 15, values[-1] / 2 ** 15


def edges_per_cycle(ref, edges):
    """Count the edges within half a reference period of each reference edge."""
    half = 0.5 / FREF
    return (np.searchsorted(edges, ref + half, side="right")
            - np.searchsorted(edges, ref - half, side="right"))


def analyse(folder, vdd, kvco):
    """Measure lock, error, power and spur from the loop's waveforms."""
    t, wave = measure.load_wrdata(folder / "loop_waves.txt")
    level = vdd / 2
    # The detector compares its two inputs, refclk and fbd, through matched buffers
    ref = measure.crossings(t, wave["v(refclk)"], level, "rise", 0.1 * vdd)
    fbd = measure.crossings(t, wave["v(fbd)"], level, "rise", 0.1 * vdd)
    fb = measure.crossings(t, wave["v(xtop.fb)"], level, "rise", 0.1 * vdd)
    ck = measure.crossings(t, wave["v(xtop.ck)"], level, "rise", 0.1 * vdd)

    # Drop the edges of the oscillator's start
    period = float(np.median(np.diff(ck)))
    fb = fb[fb > ck[0] + period]
    fbd = fbd[fbd > fb[0]]

    # Pair each fbd edge with the fb edge that made it
    index = np.searchsorted(fb, fbd, side="left") - 1
    if np.any(index < 0) or np.any(fbd - fb[np.maximum(index, 0)] > 8e-9):
        raise BenchError("an fbd edge has no fb edge within 8 ns before it")

    # Moduli latched at each fb edge
    bits = [np.interp(fb - 50e-12, t, wave[f"v(n{i})"]) > level for i in range(4)]
    moduli = sum(bit.astype(int) << i for i, bit in enumerate(bits))
    # Count between points half an oscillator period ahead of each fb edge
    # fb follows the ck edge that ends its count, so a boundary placed on fb itself can land on
    # that very edge and count it in either period.
    counts = measure.count_periods(ck, fb - 0.5 * period)

    # Reference cycles before the step, from the last slipped cycle on
    # A cycle with no fbd edge or two of them is a slip, so it is not locked, and the comparison
    # starts after the last one.
    ref_before = ref[(ref > RESET_RELEASE) & (ref < STEP_TIME - 1e-9)]
    slips = np.nonzero(edges_per_cycle(ref_before, fbd) != 1)[0]
    if len(slips):
        ref_before = ref_before[slips[-1] + 1:]
    figures = {"lock_cycles": 0, "slipped_cycles": len(slips)}
    if len(ref_before) >= 2:
        figures.update(lock_figures(ref_before, fbd, index, counts, moduli, len(slips)))

    # Response to the phase step, where no cycle slips
    ref_after = ref[(ref > STEP_TIME + 1e-9) & (ref < STOP_TIME - 5e-9)]
    if np.all(edges_per_cycle(ref_after, fbd) == 1):
        step_errors = measure.phase_errors(ref_after, fbd)
        figures["step_peak_ps"] = float(np.max(np.abs(step_errors))) * 1e12

    window = (STEP_TIME - 40 / FREF, STEP_TIME - 1e-9)
    keep = (t >= window[0]) & (t <= window[1])
    figures["ref_spur_dbc"] = measure.ref_spur_dbc(t[keep], wave["v(xtop.vctl)"][keep], kvco, FREF)
    figures["power_mw"] = measure.mean_power_mw(t, wave["i(vdda)"], vdd, *window)
    return figures


def lock_figures(ref_before, fbd, index, counts, moduli, slipped):
    """Lock count, errors and settling over the cycles after the last slip."""
    errors = measure.phase_errors(ref_before, fbd)

    # Compare from the first cycle whose fb period is whole
    periods = [index[int(np.argmin(np.abs(fbd - edge)))] - 1 for edge in ref_before + errors]
    first = next((i for i, j in enumerate(periods) if j >= 0), None)
    if first is None or any(j < 0 or j >= len(counts) for j in periods[first:]):
        raise BenchError("a compared edge has no whole fb period before it")
    ref_before, errors, periods = ref_before[first:], errors[first:], periods[first:]
    cycle_counts = [counts[j] for j in periods]
    cycle_expected = [int(moduli[j]) for j in periods]
    locked = measure.lock_cycles(errors, cycle_counts, cycle_expected, LOCK_TOL)

    figures = {"lock_cycles": locked, "cycles_compared": len(errors)}
    if len(errors) >= WINDOW:
        figures["window_err_ps"] = measure.rms(errors[-WINDOW:]) * 1e12
    if not slipped:
        figures["start_err_ps"] = errors[0] * 1e12
    if locked:
        figures["phase_err_ps"] = measure.rms(errors[-locked:]) * 1e12
        figures["mean_err_ps"] = float(np.mean(errors[-locked:])) * 1e12
        settle = measure.settle_time(ref_before, errors, LOCK_TOL, ref_before[0])
        figures["settle_ns"] = (settle - RESET_RELEASE) * 1e9
    return figures


def main():
    parser = argparse.ArgumentParser(description="closed transistor loop at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--no-cancel", action="store_true",
                        default=os.environ.get("LOOP_CANCEL", "1") == "0",
                        help="converter code held at 32 (also LOOP_CANCEL=0)")
    parser.add_argument("--ref-delay", type=float,
                        help="first reference edge (s); by default placed from a short run")
    parser.add_argument("--preset", help="BAND:VCTL:KVCO_MHZ_PER_V:TUNIT_PS, skipping the block "
                        "benches (design work only)")
    args = parser.parse_args()
    folder = Path(args.out or ROOT / "build" / "loop" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or __import__("spice_run").corners()[args.corner]["vdd"])

    try:
        if args.preset:
            band, vctl, kvco, tunit = (float(part) for part in args.preset.split(":"))
            fout = (NINT + FRAC) * FREF
            preset = {"band": int(band), "vctl": vctl, "kvco": kvco * 1e6, "tunit_ps": tunit,
                      "x_opt": 1 / (fout * 32 * tunit * 1e-12)}
        else:
            preset = presets(args.corner, folder)
        print(f"loop: band {preset['band']}, vctl {preset['vctl']:.3f} V, "
              f"KVCO {preset['kvco'] / 1e6:.0f} MHz/V, x {preset['x_opt']:.3f}",
              file=sys.stderr, flush=True)
        loop_folder = folder / "loop"
        loop_folder.mkdir(exist_ok=True)
        library = build_logic(folder / "cosim", preset, not args.no_cancel)
        ref_delay = args.ref_delay
        if ref_delay is None:
            ref_delay = first_edge(folder / "prerun", vdd, preset, library,
                                   args.corner) - START_ERROR
        write_setup(loop_folder / "loop_setup.sp", vdd, preset, library, ref_delay)
        start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        wall = time.time()
        print(f"loop: transient at {args.corner}", file=sys.stderr, flush=True)
        _, log_text = run(ROOT / "benches" / "loop.sp", args.corner, loop_folder, timeout=5400)
        cpu = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start) / 60
        print(f"loop: transient took {(time.time() - wall) / 60:.1f} min", file=sys.stderr)
        figures = analyse(loop_folder, vdd, preset["kvco"])
        x_first, x_last = read_x(log_text)
    except (BenchError, ValueError) as exc:
        print(f"FAILED loop at {args.corner}: {exc}")
        return 1

    figures.update({"cpu_minutes": cpu, "x_first": x_first, "x_last": x_last,
                    "x_opt": preset["x_opt"],
                    "band": preset["band"], "vctl_lock_v": preset["vctl"],
                    "kvco_mhz_per_v": preset["kvco"] / 1e6})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
