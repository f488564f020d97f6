#!/usr/bin/env python3
"""Block benches at one corner, for the model."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import ROOT, BenchError, run  # noqa: E402

DECKS = ["vco", "dtc", "bbpd", "pfd", "cp", "lf", "bias"]
WORKERS = 3


def run_deck(name, corner, folder):
    print(f"model: {name} at {corner}", file=sys.stderr, flush=True)
    found, _ = run(ROOT / "benches" / f"{name}.sp", corner, folder / name)
    return found


def run_divider(corner, folder, fin_hz):
    print(f"model: div at {corner}, {fin_hz / 1e6:.0f} MHz in", file=sys.stderr, flush=True)
    out = folder / "div"
    command = [sys.executable, str(ROOT / "scripts" / "div_stimulus.py"), "--run",
               str(ROOT / "benches" / "div.sp"), "--corner", corner, "--fin", f"{fin_hz:.6g}",
               "--out", str(out)]
    proc = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    sys.stderr.write(proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"divider bench failed: {proc.stdout[-2000:]}")
    found = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition("=")
        if value:
            found[name.strip()] = float(value)
    return found


def main():
    parser = argparse.ArgumentParser(description="block figures for the model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    folder = Path(args.out or ROOT / "build" / "model" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    failures = []
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(run_deck, name, args.corner, folder) for name in DECKS}
        for name, job in jobs.items():
            try:
                figures.update(job.result())
            except BenchError as exc:
                failures.append(f"{name}: {exc}")

    # Divider at 1.2 times the top band's highest frequency
    if "f_hi_mhz" in figures:
        try:
            figures.update(run_divider(args.corner, folder, 1.2 * figures["f_hi_mhz"] * 1e6))
        except BenchError as exc:
            failures.append(f"div: {exc}")
    else:
        failures.append("div: not run, the oscillator bench gave no f_hi_mhz")

    for name in sorted(figures):
        print(f"{name} = {figures[name]:.6g}")
    for failure in failures:
        print(f"FAILED {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
