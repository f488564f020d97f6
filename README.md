# isletclk

isletclk is a fractional-N ring PLL for the DRAM PHY of a SKY130 system-on-chip. It multiplies a
100 MHz reference to any frequency from 800 to 1,066.67 MHz and corrects the output duty cycle
to 50 %, from 1.8 V ± 5 % between −40 and 125 °C. A digital-to-time converter (DTC) between the
divider and the phase-frequency detector cancels the delta-sigma quantization error, and a
sign-error LMS loop scales the converter from a 1-bit phase detector, so the loop can be wide
and still quiet.

```
refclk ─► PFD (refbuf) ───────────────────────► PFD core ─ up/dn ─► CP ─► LF ─ vctl ─► VCO ─┬─► DCC ─► clkout
             │ refb                      ▲ fbd      ▲ pfd_en       ▲ icp     ▲ force  ▲ band │
             └─► BBPD ◄─ aligner ◄─ fbd  │          │              │         │        │      │ ck
                   │ sgn      ▲ pa       │          │              │         │        │      ▼
 apb ──► LOGIC (refclk and fbd) ─────────┼──────────┴──────────────┴─────────┴────────┘    DIV 2/3 chain
     sequencer, band search, lock        │                                                     │
     MASH 1-1 ─ n ───────────────────────┼──────────────────────────────────────────────────► │
     LMS, EF1 ─ th[63:0] ─────► DTC ─────┘ fbd                                       fb ◄──────┘
```

## Results

The table gives the figures of the clean-clone run of `.ci/run` at commit a8762e0 on 8 cores
(`make test`, which is `signoff run signoff/isletclk.toml` and `signoff run
signoff/dtc.toml`). Blocks are simulated on their schematics, except the converter, which every
bench simulates from its extracted layout. Loop figures come from the settling run (one
stand-in for oscillator and divider, every other block on transistors) or from the ten-cycle
run on transistors alone, as the last column says. A figure in bold misses its row and stands
in `signoff/pending`. signoff/isletclk.toml ended `SIGNOFF OPEN` (spec 39 of 44 items in
1,693 s, every failure on the pending list, faults 3 of 3 in 210 s), signoff/dtc.toml ended
`SIGNOFF PASS`, and 507 tests passed. The run took 33.1 minutes and 167 CPU minutes (see "Run
time"). Its model rows take the worst of three channels after cal_done.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | From |
|---|---|---|---|---|---|
| range_low (MHz) | at most 800 | 543.7 | 416.0 | 719.7 | schematic |
| range_high (MHz) | at least 1,066.67 | 1,392.0 | 1,090.3 | 1,782.7 | schematic |
| band_overlap (%) | at least 5 | 9.65 | 8.31 | 10.98 | schematic |
| dtc_span (ns) | at least 2.6 at ff | 3.65 | 4.82 | 2.65 | extracted |
| dtc_dnl, dtc_inl, dtc_history (LSB), own rows | 0.25, 1, 0.25 | 0.12, 0.49, 0.086 | 0.20, 0.85, 0.064 | 0.12, 0.83, 0.062 | extracted |
| divider_moduli (miscounts) | 0 | 0 | 0 | 0 | schematic |
| duty (%), 45 % in | 48 to 52 | 49.76 | 50.30 | 49.42 | schematic |
| duty_mismatch (%), 20 samples | 48 to 52 | 49.23 to 50.35 | 49.60 to 50.93 | 48.97 to 49.93 | schematic |
| duty_40, duty_60 (%), own rows | 48 to 52 | 49.74, 49.85 | 50.21, 50.61 | 49.42, 49.61 | schematic |
| dcc_settle at 45, 40 and 60 % in (us), own rows | at most 2 | 0.50, 0.63, 0.32 | 0.64, 0.86, 0.34 | 0.40, 0.42, 0.22 | schematic |
| dcc_margin (deg), own row | at least 60 | 87.9 | 95.8 | 82.6 | schematic |
| lock_typical, lock (cycles before the step) | at least 50 | 67 | 65 | 73 | loop, settling run |
| start error the loop saw (ps) | 300 aimed | 310 | 303 | 310 | loop, settling run |
| ref_spur (dBc) | at most -32 | -71.4 | -65.8 | -84.2 | loop, settling run |
| slips_after_step | 0 | 0 | 0 | 0 | loop, settling run |
| settled residue gain (%) | | -1.78 | 1.54 | 0.05 | loop, settling run |
| power (mW), tt | at most 12 | 3.76 | | | loop, transistor run (10 locked cycles) |
| tran_count (count errors) | 0 | 0 | 0 | 0 | loop, transistor run |
| tran_correction (sign) | +1 | +1 | +1 | +1 | loop, transistor run |
| model_match (%) | at most 20 | 5.82 | 10.68 | 9.94 | loop, settling run against the model |
| bandwidth_min (MHz) | at least 3 | 3.33 | 3.28 | 3.49 | model |
| bandwidth_max (MHz) | at most 8 | 5.80 | 6.01 | 5.94 | model |
| phase_margin (deg) | at least 50 | 56.8 | 55.3 | 55.9 | model |
| jitter (ps), estimate | at most 12 | 8.67 | 9.65 | 8.75 | model |
| cancellation (dB), worst of three channels | at least 15 | 18.1 | 15.5 | 17.9 | model |
| lock_time (us) | at most 100 | 20.5 | 36.3 | 48.3 | model |
| lock time from x = 0 at 933.33 MHz (us), printed | | 74.7 | 57.8 | 101.2 | model |
| x_tracking (%) | at most 5 | 3.25 | 2.32 | 2.81 | model |
| short_flag, false_flag | 1, 0 | 1, 0 | 1, 0 | 1, 0 | model |
| jitter_stretch (ps), stretch | at most 9 | 8.67 | **9.65** | 8.75 | model |
| frac_spur (dBc), stretch, worst of three channels | at most -38 | **-37.75** | -44.5 | **-35.7** | model |
| bandwidth_max_short (MHz), own row, tt | at most 8 | 5.80 | | | model, short form |
| cp_linearity (%), own row | at most 5 | **6.87** | **14.4** | 4.22 | schematic |
| pfd_late_edge, own row | 1 | 1 | 1 | 1 | schematic |
| sgn_launch (ns), own row | at most 2 | 0.27 | 0.36 | 0.21 | schematic |

The pump takes its reference from a Vgs/R loop in the bias block with two fifths of its current
from the beta multiplier's core, and its reset codes (8, 7, 7, 7, 7, 7, 7, 7) are fitted over the
three corners and the supply and temperature crossings. The loop's bandwidth then stays within
3 to 8 MHz with at least 50 degrees of phase margin at each crossing and both supplies (rows of
`signoff/crossings.toml`, figures in `doc/datasheet.rst` under "Crossings").

The duty-cycle corrector's loop is now damped, with a phase margin of at least 82 degrees at
the three corners and 70 degrees at the cold crossing, and its bench reads duty once ctl has
settled, judged by 100 cycles within 1 mV. The ring bench reads every band end from a start
whose mirror gate and steering reference are held at their operating point, within 12 ppm of
the free ring at 1 us. The model takes the BBPD's offset from a bench that finds its flip
against the PFD's lock point (121, 177 and 103 ps at tt, ss and ff, because refb passes the
PFD's buffer), and its x trajectory from 0.8 times the optimum now brackets the whole
transistor loop's over 20 seeds.

The converter is built from an edge latch and four nodes that all rise with fb, each carrying
16 equal units, and it is the one drawn block. Every bench that contains it simulates its
extracted netlist, and `signoff/dtc.toml` checks the drawn converter on its own (DRC, LVS,
extraction and its span). Its layout, its figures at speed (DNL, INL and history included) and
its sign-off run are in `doc/datasheet.rst` under "Converter layout".

Every bench measures what it uses in its own runs, with no cache. `make loop-866` runs the
loop bench at 866.67 MHz, and it meets every loop row at the three corners
(`doc/datasheet.rst`).

The full tables, with the block figures and the crossings, are in `doc/datasheet.rst`. Random
jitter is an estimate from .noise and impulse sensitivity (model), because ngspice has no
periodic noise analysis and its devices are silent in transient. Every open item, with its
figure and reason, is in `signoff/pending`, which `make test` prints.

## Quick start

You need the tools of this machine (ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, Magic, KLayout and netgen, the SKY130 PDK under `$PDK_ROOT`) and the `signoff` command,
which is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

```
make          # the locked loop at the typical corner (signoff sim ... loop)
make test     # builds everything, runs the tests, then signoff run on signoff/isletclk.toml and signoff/dtc.toml
```

Other targets, each through `signoff sim` at `CORNER` (default `tt_27C_1v80`):

| Target | Runs |
|---|---|
| `make model` | every block bench, the z-domain model, the jitter estimate and the model's runs with the RTL |
| `make loop-866` | the loop bench in its CI form at 866.67 MHz (NINT 8, FRAC 2/3) |
| `make loop-full` | the whole transistor loop, without stand-ins |
| `make loop-800` | the loop at 800 MHz (NINT 8, dither) |
| `make x-start` | the loop from 0.8 times the optimum x, against the model's run from the same x |
| `make r1` | the loop with the converter held at mid-code |
| `make crossings` | `signoff run signoff/crossings.toml`, the shortest bench of every block at the four crossings, and the loop's bandwidth and margin there at 1.71 and 1.89 V |
| `make logic-bench` | the cocotb bench around the model and the reset test, under Icarus |
| `make plots` | the tuning, loop and jitter plots in `doc/` |

`make crossings` is run outside CI, as the specification asks of the crossing runs, and took
12.7 minutes and 98 CPU minutes on 8 cores at commit a8762e0. `.ci/run` installs the Debian packages make, rsync, patch, g++,
iverilog and verilator and the Python packages that the tests, plots and layout import (numpy,
pytest, matplotlib, cocotb, gdstk), then calls `make test`. ngspice, Magic, KLayout, netgen,
the PDK and `signoff` are expected on the machine as it comes, and where the machine puts a
newer Icarus Verilog or Verilator ahead of Debian's on PATH (as this one does, Icarus Verilog
13 and Verilator 5.046), that one is used. `make loop-full`, `make loop-800` and `make x-start`
run the whole transistor loop for one to two hours a corner through `signoff/long.toml`, which
allows the longer run.

## Using the IP

Program NINT and FRAC (20 bits over FRAC_LOW and FRAC_HIGH), then set CTRL.enable with
frac_en, lms_en, dcc_en and dither_en. The sequencer waits for the bias, searches the band,
acquires, locks and calibrates, and raises lock and then cal_done. To change speed bin, write
the new channel and CTRL with preset set, and the loop restarts from BAND_PRESET and X_PRESET
without a band search. Writes that would take the divider outside 7 to 15 are refused with
pslverr. The register map and the start-up sequence are in `doc/datasheet.rst`.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the analog top `isletclk.sp` |
| `layout/` | the converter's layout script (gdstk), which writes `build/gds/dtc.gds`, and the script that draws `doc/dtc_layout.png` |
| `benches/` | one ngspice testbench per block, the noise and kick benches, and the loop deck; `benches/standin/` holds the settling run's stand-in for oscillator and divider together |
| `rtl/`, `tb/` | the logic in SystemVerilog, its cocotb bench around the model and its reset test |
| `model/` | the z-domain model, the plant that the RTL runs against, and the jitter estimate |
| `scripts/` | the bench runner, the command benches, the measurements and the plots |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |

## Run time

CI runs every bench afresh at each corner, so its time is set by the simulations. Each bench
runs no more simulations side by side than the cores it may use (three in the loop bench and
two in bench model on 8 cores, two each on 2 cores), and `signoff run` takes as many benches
at once as there are cores. Every run below is a clean clone with an empty HOME, with the
machine to itself.

| Commit | Machine | `.ci/run` wall | Spec check | Faults | CPU (user and system) |
|---|---|---|---|---|---|
| a8762e0 | 8 cores | 33.1 min | 1,693 s | 210 s | 167 min |
| b7c7100 | 8 cores | 35.6 min | 1,827 s | 213 s | 196 min |
| a65a658 | 8 cores | 35.3 min | 1,808 s | 217 s | 182 min |
| a7fd033 | 8 cores | 42.1 min | 2,213 s | 236 s | 211 min |
| a7fd033 | 2 cores (`taskset -c 0,1`, so signoff takes `-j 2`) | 99.0 min | 5,564 s | 283 s | 191 min |

Commit a65a658 solves the loop bench's decks with KLU, which took the loop bench from 90 to
60 CPU minutes. Commit b7c7100 adds the model's runs over three channels after cal_done.
Commit a8762e0 changes the pump's reference and codes. Its bench model took 52 CPU minutes and
its loop bench 60 over the three corners, about as before, and where the other 29 minutes
against b7c7100 went was not analysed. The 2-core run was not repeated at these commits. CI
still uses more than the 150 CPU minutes aimed at. Where the CPU time goes, and what was cut, is in `doc/design_notes.rst`
under "Bench run times". The loop benches come after bench model and the corrector's mismatch
runs in the specification's rows, so on 8 cores they start about 10 minutes in and the loop at
ff ends the spec check.

## Corners

Every bench runs on the header and netlist that `signoff` writes for the corner, through
`scripts/spice_run.py`, which refuses to run without them. The make targets call
`signoff sim`, so `make` and `make test` compose the same decks and give the same figures.

Every bench measures what it uses in its own runs. No run is read from another bench, an
earlier run or a planted fault's copy, and the runner keeps nothing between runs. Runs are
bounded by simulated time and cycle counts, and the only wall-clock bound is the number of
minutes that `signoff/isletclk.toml` gives each bench, at least three times its measured time
(see "Bench run times" in `doc/design_notes.rst`).

The oscillator's slow and fast cases are crossings (ss at −40 °C, ff at 125 °C and 1.71 V),
because its bias follows res_high_po and temperature. `signoff/crossings.toml` holds them, with
the loop's bandwidth and phase margin at each crossing at 1.71 and 1.89 V. The pump takes its
reference from a Vgs/R loop in the bias block, so that its current times the filter's
resistance holds over temperature, and the pump codes are fitted over the corners and those
crossings together.
