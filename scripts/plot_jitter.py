#!/usr/bin/env python3
"""Jitter by source plot."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [("vco", "oscillator"), ("cp", "pump and filter R"), ("other", "converter, divider, PFD"),
           ("qn", "quantization, EF1 shape")]


def load(path):
    path = Path(path)
    if path.is_dir():
        path = path / "jitter.npz"
    if not path.is_file():
        raise SystemExit(f"plot_jitter: {path} not found; run the model bench first")
    data = np.load(path)
    for name, _ in SOURCES:
        if f"density_{name}" not in data or f"rj_{name}_ps" not in data:
            raise SystemExit(f"plot_jitter: {path} has no {name} source")
    return data


def main():
    parser = argparse.ArgumentParser(description="draw the model's jitter by source")
    parser.add_argument("runs", nargs="+", help="model bench folders or jitter.npz files, tt first")
    parser.add_argument("--out", default=str(ROOT / "doc" / "jitter_by_source.png"))
    args = parser.parse_args()
    runs = [load(path) for path in args.runs]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), gridspec_kw={"width_ratios": [3, 2]})

    # draw the output timing density of each source at the first corner
    first = runs[0]
    frequency = first["frequency_hz"]
    for name, label in SOURCES:
        density = np.sqrt(first[f"density_{name}"]) * 1e15
        left.loglog(frequency, density, label=f"{label}, {float(first[f'rj_{name}_ps']):.2f} ps")
    left.set_xlabel("offset (Hz)")
    left.set_ylabel("output timing (fs/rtHz)")
    left.set_title(f"{first['corner']}, estimate", fontsize=9)
    left.legend(fontsize=7)
    left.grid(True, which="both", alpha=0.3)

    # stack the sources' variance at every corner
    names = [str(run["corner"]) for run in runs]
    bottom = np.zeros(len(runs))
    for name, label in SOURCES:
        share = np.array([float(run[f"rj_{name}_ps"]) ** 2 for run in runs])
        right.bar(names, share, bottom=bottom, label=label)
        bottom += share
    for k, run in enumerate(runs):
        right.text(k, bottom[k], f"{float(run['rj_ps']):.1f} ps", ha="center", va="bottom", fontsize=7)
    right.set_ylabel("variance (ps$^2$), 10 kHz to 50 MHz")
    right.tick_params(axis="x", labelsize=7)
    right.set_title("rj estimate by corner", fontsize=9)

    figure.text(0.01, 0.01, "model estimate from .noise and impulse sensitivity; "
                "drawn by scripts/plot_jitter.py", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(args.out, dpi=90)
    print(f"plot_jitter: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
