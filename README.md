# isletclk

isletclk is a fractional-N ring PLL for the DRAM PHY of a SKY130 system-on-chip. It multiplies a
100 MHz reference to any frequency from 800 to 1,066.67 MHz and corrects the output duty cycle
to 50 %, from 1.8 V ± 5 % between −40 and 125 °C. A digital-to-time converter (DTC) between the
divider and the phase-frequency detector cancels the delta-sigma quantization error, and a
sign-error LMS loop scales the converter from a 1-bit phase detector, so the loop can be wide
and still quiet.

```
refclk ─► PFD (refbuf) ───────────────────────► PFD core ─ up/dn ─► CP ─► LF ─ vctl ─► VCO ─┬─► DCC ─► clkout
             │ refb                      ▲ fbd                     ▲ icp     ▲ force  ▲ band │
             └─► BBPD ◄─ aligner ◄─ fbd  │                         │         │        │      │ ck
                   │ sgn      ▲ pa       │                         │         │        │      ▼
   LOGIC (fbd domain) ────────┴──────────┼─────────────────────────┴─────────┴────────┘    DIV 2/3 chain
     MASH 1-1 ─ n ───────────────────────┼──────────────────────────────────────────────────► │
     LMS, EF1 ─ th[63:0] ─────► DTC ─────┘ fbd                                       fb ◄──────┘
```

## Results

All figures are from schematics (transistor netlists with junction areas and estimated wire
loads) unless a row says model. "Model bench" is `signoff sim signoff/isletclk.toml model
--corner C`, and "loop" is `python3 scripts/bench_loop.py --corner C` (what `make` runs at tt),
with the ss loop figures taken from the same bench inside `make test` in a clean clone.
Random jitter is not given: it needs the noise estimate from .noise and impulse sensitivity,
which is not built yet.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | Run |
|---|---|---|---|---|---|
| range_low (MHz) | ≤ 800 | 622.0 | 593.3 | 677.2 | model bench |
| range_high (MHz) | ≥ 1,066.67 | 1,474.2 | 1,368.5 | 1,659.2 | model bench |
| band_overlap (%) | ≥ 5 | 8.95 | **2.63, pending** | 16.0 | model bench |
| dtc_span (ns) | ≥ 2.6 at ff | 4.16 | 5.78 | 3.05 | model bench |
| divider_moduli (miscounts) | 0 | 0 | 0 | 0 | model bench, 77 periods at 1.2 f_hi |
| duty (%), 45 % in | 48 to 52 | 49.91 | 50.49 | 49.59 | `signoff sim ... dcc` |
| duty_mismatch (%), 20 samples | 48 to 52 | 49.60 to 50.25 | 50.07 to 50.92 | 49.41 to 49.84 | `signoff sim ... dcc --samples 20` |
| lock_typical (cycles in lock before the step) | ≥ 50 at tt | 58 | | | loop |
| lock (cycles in lock before the step) | ≥ 50 | 58 | 70 | **0, pending** | loop |
| ref_spur (dBc) | ≤ −32 | −66.0 | −69.4 | −59.4 | loop |
| power (mW, analog blocks, locked) | ≤ 12 at tt | 3.19 | | | loop |
| model_match | ≤ 20 % | pending | pending | pending | z-domain model not built |
| bandwidth, phase margin, jitter, cancellation, lock time, x tracking, flags | see limits | pending | pending | pending | z-domain model not built |
| logic_bench, logic_calfail, logic_reset | 0, 1, 0 | 0, 1, 0 | | | `make logic-bench` (Icarus) |
| flow_route, slack, power_logic | see limits | pending | | | logic flow not built |

At tt the loop locks 613 ns after the start, with a PFD time error of 32.9 ps rms over the
locked cycles. With the converter held at mid-code (`make r1`) the error over the last 50
cycles before the step is 517.7 ps rms against 36.8 ps with cancellation, both in the first
start of the loop bench. One loop corner takes 25 to 40 CPU minutes. At ff the loop does not
lock: its operating point fails, and ngspice's fallback either drops the initial conditions or,
with the netlist that signoff composes, never ends (see `signoff/pending`).

The project adds two rows of its own: pfd_late_edge (the PFD clears when one input arrives after
the other has fallen) and sgn_launch (sgn settles within 2 ns of the falling fbd edge). Both
are met at every corner in the model bench. Every open item, with its reason, is in
`signoff/pending`, which `make test` prints.

## Quick start

You need the tools of this machine (ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, the SKY130 PDK under `$PDK_ROOT`) and the `signoff` command, which is the project's
sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending`.

```
make          # the closed transistor loop at the typical corner
make test     # builds everything, runs the tests, then signoff run on each configuration
```

`make model CORNER=ss_125C_1v71` runs the block benches at one corner, `make plots` redraws the
figures in `doc/`, and `make r1` runs the loop with the converter held at mid-code for
comparison. `make test` takes about an hour on an 8-core machine, most of it in the closed loop,
which runs at each of the three corners.

`.ci/run` installs the Python packages that the tests import (numpy, scipy, pytest) and the
Debian packages make, rsync and patch, then calls `make test`. ngspice 45 with d_cosim,
Verilator, Icarus Verilog, the PDK and `signoff` are expected on the machine as it comes.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the analog top `isletclk.sp` |
| `benches/` | one ngspice testbench per block, and the loop deck; `benches/standin/` holds behavioural stand-ins used while closing the loop |
| `rtl/`, `tb/` | the logic in SystemVerilog, its self-checking testbench and reset test |
| `scripts/` | the bench runner, the command benches and the measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |

## Corners

Every bench runs on the header and netlist that `signoff` writes for the corner, through
`scripts/spice_run.py`, which refuses to run without them. The make targets call
`signoff sim`, so `make` and `make test` compose the same decks and give the same figures.
