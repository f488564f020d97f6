#!/usr/bin/env python3
"""x of a transistor x-start run against the model's seeds"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_loop  # noqa: E402
import measure  # noqa: E402
from spice_run import BenchError  # noqa: E402

# The model's pfd_en rises four fbd edges after force falls, where its trajectory starts
PFD_EN_LAG = 4
# A reference period this much longer than nominal marks the phase step
STEP_MARK_S = 0.5 * bench_loop.STEP_PS * 1e-12


def transistor_track(run, vdd):
    """Cycles from the model's start, x, and the first cycle after the phase step."""
    log = run / "run.log"
    waves = run / "loop_waves.txt"
    for path in (log, waves):
        if not path.exists():
            raise BenchError(f"{path} is missing")
    edges, xs = bench_loop.x_track(log.read_text(errors="replace"))
    t, wave = measure.load_wrdata(waves, ["v(fbd)", "v(en)", "v(refclk)"])

    # Number the fbd edges as the logic counts them, from its reset release
    fbd = bench_loop.rising(t, wave["v(fbd)"], vdd)
    fbd = fbd[fbd > bench_loop.RESET_RELEASE]
    enable = bench_loop.detector_enable(t, wave, vdd)
    if len(enable) != 1:
        raise BenchError(f"pfd_en rose {len(enable)} times, expected once")
    start = int(np.searchsorted(fbd, enable[0])) - PFD_EN_LAG

    # Find the phase step from the reference's one long period
    ref = bench_loop.rising(t, wave["v(refclk)"], vdd)
    periods = np.diff(ref)
    long = np.flatnonzero(periods > 1 / bench_loop.FREF + STEP_MARK_S)
    if len(long) != 1:
        raise BenchError(f"{len(long)} long reference periods, expected the phase step's one")
    step = int(np.searchsorted(fbd, ref[long[0] + 1])) - start
    return edges - start, xs, step


def read_spread(folder):
    path = Path(folder) / "x_spread.npz"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    data = np.load(path)
    x = np.asarray(data["x"], dtype=float)
    if x.ndim != 2 or x.shape[0] < 2 or x.shape[1] < 2 or not np.all(np.isfinite(x)):
        raise BenchError(f"{path}: x holds no two finite trajectories (shape {x.shape})")
    return x


def compare(cycles, xs, step, model):
    """Figures of the transistor track against the model's seeds, before the step and whole."""
    cycles = np.asarray(cycles)
    xs = np.asarray(xs, dtype=float)
    inside = (cycles >= 0) & (cycles < model.shape[1])
    if np.count_nonzero(inside) < 2:
        raise BenchError("fewer than two transistor points lie within the model's cycles")
    cycles, xs = cycles[inside], xs[inside]
    figures = {}
    for label, keep in (("before_step", cycles < step), ("whole", np.ones(len(cycles), bool))):
        if np.count_nonzero(keep) < 2:
            raise BenchError(f"fewer than two transistor points {label.replace('_', ' ')}")
        at, x = cycles[keep], xs[keep]
        rates = [bench_loop.rate_per_kcycle(seed[at], at) for seed in model]
        low, high = model[:, at].min(axis=0), model[:, at].max(axis=0)
        figures[f"{label}_cycles"] = int(at[-1])
        figures[f"{label}_x_first"] = x[0]
        figures[f"{label}_x_last"] = x[-1]
        figures[f"{label}_rate_per_kcycle"] = bench_loop.rate_per_kcycle(x, at)
        figures.update(bench_loop.spread_figures(f"{label}_model_last", model[:, at[-1]]))
        figures.update(bench_loop.spread_figures(f"{label}_model_rate_per_kcycle", rates))
        figures[f"{label}_points_outside"] = int(np.count_nonzero((x < low) | (x > high)))
        figures[f"{label}_points"] = len(x)
        rate = figures[f"{label}_rate_per_kcycle"]
        figures[f"{label}_rate_inside"] = int(min(rates) <= rate <= max(rates))
    return figures


def main():
    parser = argparse.ArgumentParser(description="x of a transistor x-start run against the "
                                     "model's seeded trajectories")
    parser.add_argument("--run", required=True,
                        help="folder of the whole transistor run, with run.log and loop_waves.txt")
    parser.add_argument("--spread", required=True, help="folder that holds x_spread.npz")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    try:
        print(f"x_compare: reading {args.run}", flush=True)
        cycles, xs, step = transistor_track(Path(args.run), args.vdd)
        model = read_spread(args.spread)
        print(f"x_compare: {len(xs)} transistor points, phase step at cycle {step}, "
              f"{model.shape[0]} model seeds of {model.shape[1]} cycles", flush=True)
        figures = compare(cycles, xs, step, model)
    except (BenchError, ValueError, KeyError) as exc:
        print(f"x_compare: ERROR: {exc}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
