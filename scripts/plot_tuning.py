#!/usr/bin/env python3
"""Plot the oscillator tuning curves of every band at the typical corner."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from spice_run import run  # noqa: E402

CORNER = "tt_27C_1v80"
BANDS = range(8)
VCTL = [round(0.2 + 0.1 * k, 1) for k in range(15)]
COMMAND = "python3 scripts/plot_tuning.py"

SWEEP = """
.control
set num_threads=1
op
let vsup = v(vdd)
let vhalf = vsup/2
set vsup = "$&vsup"
set vhalf = "$&vhalf"
foreach k {bands}
  let b2 = floor($k/4)
  let b1 = floor($k/2) - 2*b2
  let b0 = $k - 2*floor($k/2)
  let s2 = (1 - b2)*$vsup
  let s1 = (1 - b1)*$vsup
  let s0 = (1 - b0)*$vsup
  set s2 = "$&s2"
  set s1 = "$&s1"
  set s0 = "$&s0"
  alter vband2 dc = $s2
  alter vband1 dc = $s1
  alter vband0 dc = $s0
  set index = 0
  foreach vc {voltages}
    alter vset dc = $vc
    tran 12p 30n 8n 12p
    meas tran tstart when v(ck)=$vhalf rise=2
    meas tran tstop when v(ck)=$vhalf rise=10
    let fk = 8/(tstop - tstart)/1e6
    echo "f_b{{$k}}_i{{$index}}_mhz = $&fk"
    let next = $index + 1
    set index = "$&next"
  end
end
quit 0
.endc
.end
"""


def sweep_deck(path):
    """Write a deck with the oscillator testbench circuit and a vctl sweep."""
    bench = (ROOT / "benches" / "vco.sp").read_text()
    circuit = bench.split(".control")[0]
    control = SWEEP.format(bands=" ".join(str(b) for b in BANDS),
                           voltages=" ".join(str(v) for v in VCTL))
    path.write_text(circuit + control)


def main():
    out = ROOT / "build" / "vco" / "tuning"
    out.mkdir(parents=True, exist_ok=True)
    deck = out / "sweep.sp"
    sweep_deck(deck)
    print(f"sweeping {len(BANDS)} bands over {len(VCTL)} control voltages at {CORNER}", flush=True)
    figures, _ = run(deck, CORNER, out / "run", timeout=3000)

    curves = {}
    for band in BANDS:
        points = []
        for index, vctl in enumerate(VCTL):
            name = f"f_b{band}_i{index}_mhz"
            if name not in figures:
                raise SystemExit(f"missing figure {name}")
            points.append(figures[name])
        curves[band] = points
        print(f"band {band}: {points[0]:.0f} to {points[-1]:.0f} MHz", flush=True)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for band, points in curves.items():
        axes.plot(VCTL, points, marker="o", markersize=3, label=f"band {band}")
    axes.axvspan(0.4, 1.4, color="0.92", zorder=0)
    axes.axhline(1066.67, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("ck frequency (MHz)")
    axes.set_title(f"Oscillator tuning, schematic with estimated wires, {CORNER}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=2, loc="upper left")
    figure.text(0.99, 0.01, f"made by {COMMAND}", ha="right", fontsize=7, color="0.3")
    figure.tight_layout()
    target = ROOT / "doc" / "vco_tuning.png"
    figure.savefig(target)
    print(f"wrote {target}", flush=True)


if __name__ == "__main__":
    main()
