#!/usr/bin/env python3
"""Lock transient plot of a loop run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_loop  # noqa: E402
import measure  # noqa: E402
from spice_run import ROOT  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the lock transient of a loop run")
    parser.add_argument("--run", default=str(ROOT / "build" / "loop" / "tt_27C_1v80"),
                        help="the loop bench's output folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "lock_transient.png"))
    parser.add_argument("--label", help="run named in the title")
    args = parser.parse_args()

    # Read the settling run, or the whole transistor run
    folder = Path(args.run) / "settle"
    label = "settling run, oscillator and divider as stand-ins"
    if not (folder / "loop_waves.txt").is_file():
        folder = Path(args.run) / "loop"
        label = "whole transistor run"
    label = args.label or f"{label}, {Path(args.run).name}"
    print(f"plot_loop: reading {folder}")
    t, wave = measure.load_wrdata(folder / "loop_waves.txt")
    vdd = float(np.max(wave["v(refclk)"]))
    ref = measure.crossings(t, wave["v(refclk)"], vdd / 2, "rise", 0.1 * vdd)
    fbd = measure.crossings(t, wave["v(fbd)"], vdd / 2, "rise", 0.1 * vdd)
    ref = ref[(ref > bench_loop.RESET_RELEASE) & (ref < t[-1] - 5e-9)]
    ref = ref[measure.edges_per_cycle(ref, fbd, 1 / bench_loop.FREF) == 1]
    errors = measure.phase_errors(ref, fbd)

    # Draw vctl and the detector error
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(t * 1e6, wave["v(xtop.vctl)"], linewidth=0.6)
    top.set_ylabel("vctl (V)")
    top.set_title(f"isletclk lock transient at 1,066.67 MHz ({label})", fontsize=10)
    bottom.plot(ref * 1e6, errors * 1e12, ".", markersize=3)
    bottom.axhline(100, color="grey", linewidth=0.5)
    bottom.axhline(-100, color="grey", linewidth=0.5)
    bottom.axvline(bench_loop.STEP_TIME * 1e6, color="red", linewidth=0.5)
    bottom.set_ylim(-600, 600)
    bottom.set_ylabel("fbd - refclk (ps)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_loop: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
