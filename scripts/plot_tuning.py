#!/usr/bin/env python3
"""Oscillator tuning plot"""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from spice_run import figures  # noqa: E402

CONFIG = "signoff/isletclk.toml"
CORNERS = ["tt_27C_1v80", "ss_125C_1v71", "ff_m40C_1v89"]
BANDS = range(8)
POINTS = [(0.4, "0v4"), (0.5, "0v5"), (0.9, "0v9"), (1.3, "1v3"), (1.4, "1v4")]
COMMAND = "python3 scripts/plot_tuning.py"


def vco_log(run, corner):
    """Return the oscillator log inside the folder that 'signoff sim ... --out RUN' leaves."""
    if (Path(run) / "run.log").is_file():
        return Path(run) / "run.log"
    found = sorted(Path(run).glob(f"spec/*/{corner}/vco/run.log"))
    if len(found) > 1:
        raise SystemExit(f"{run}: more than one oscillator log at {corner}")
    return found[0] if found else Path(run) / "spec" / "model" / corner / "vco" / "run.log"


def simulate(run, corner, jobs):
    """Run the model bench at one corner through signoff sim."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(run), "-j", str(jobs)]
    print("running " + " ".join(command), flush=True)
    proc = subprocess.run(command, cwd=ROOT)
    if proc.returncode != 0:
        raise SystemExit(f"signoff sim failed at {corner}")


def curves(log):
    """Return {band: [frequency at each control point]} from an oscillator log."""
    if not log.is_file():
        raise SystemExit(f"missing {log}")
    found = figures(log.read_text(errors="replace"))
    result = {}
    for band in BANDS:
        points = []
        for _, label in POINTS:
            name = f"f_b{band}_{label}_mhz"
            if name not in found:
                raise SystemExit(f"{log}: missing figure {name}")
            points.append(found[name])
        result[band] = points
    return result


def main():
    parser = argparse.ArgumentParser(description="draw the oscillator tuning curves at three corners")
    parser.add_argument("--runs", default="build/make", help="folder holding model_CORNER runs")
    parser.add_argument("--run", action="append", default=[], metavar="CORNER=FOLDER",
                        help="signoff sim output folder, or the oscillator run folder in it, for one corner")
    parser.add_argument("--no-simulate", action="store_true", help="fail where a run is missing")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--output", default=str(ROOT / "doc" / "vco_tuning.png"))
    args = parser.parse_args()

    # Collect the curves of each corner
    folders = dict(item.split("=", 1) for item in args.run)
    data = {}
    for corner in CORNERS:
        run = ROOT / folders.get(corner, Path(args.runs) / f"model_{corner}")
        log = vco_log(run, corner)
        if not log.is_file() and not args.no_simulate:
            simulate(run, corner, args.jobs)
            log = vco_log(run, corner)
        data[corner] = curves(log)
        low = min(points[0] for points in data[corner].values())
        high = max(points[-1] for points in data[corner].values())
        print(f"{corner}: {low:.0f} to {high:.0f} MHz from {log}", flush=True)

    # Draw one panel a corner
    voltages = [v for v, _ in POINTS]
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.4), dpi=80, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for band, points in data[corner].items():
            axis.plot(voltages, points, marker="o", markersize=2.5, linewidth=1, label=f"{band}")
        axis.axhspan(800, 1066.67, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ck frequency (MHz)", fontsize=8)
    axes[-1].legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="lower right")
    figure.text(0.99, 0.01, f"made by {COMMAND} from signoff sim runs of benches/vco.sp (schematic)",
                ha="right", fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.output)
    print(f"wrote {args.output}", flush=True)


if __name__ == "__main__":
    main()
