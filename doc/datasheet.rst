isletclk datasheet
==================

isletclk is a fractional-N ring PLL for a DRAM PHY on SKY130. It multiplies a 100 MHz reference
to 800 to 1,066.67 MHz, and a duty-cycle corrector delivers the output at 50 %. A DTC between
the divider and the PFD cancels the delta-sigma quantization error, scaled by a sign-error LMS
loop from a 1-bit phase detector, so the loop can be wide and still quiet.

Every figure below names the run that made it and whether it comes from the schematic
(transistor netlists with junction areas and estimated wire loads), the extracted layout or the
model (the sampled z-domain model fitted to the block benches at the same corner). The
converter is the one drawn block, and every bench that contains it simulates its extracted
netlist. The other blocks are simulated as schematics. Random jitter is an estimate from .noise
and impulse sensitivity, because ngspice has no periodic noise analysis and its devices are
silent in transient.

Operation
---------

After reset the sequencer in the reference domain waits 256 reference cycles for the bias,
then searches the band with the PFD held in reset and vctl forced to vmid. It counts fbd over
128 reference cycles in each of three binary steps, counts the neighbouring band once more and
keeps whichever is nearer the target. ACQUIRE then releases vctl with the modulator running and
cancellation applied at x = X_PRESET, and the PFD is enabled on the fourth fbd edge after force
falls, the first edge that carries the modulator's own modulus. Lock is declared when the
running fbd-minus-reference count stays within one count over four windows of 256 reference
cycles. CAL runs the LMS with the calibration step until, over one window, the mean of s x
ierr is within 1/64 of zero, the mean of abs(ierr) is at least 1/4 and the sign density is
within 1/4 of even, then switches to the tracking step and raises cal_done. The calibration
monitor runs only in CAL, so its first window starts when CAL is entered. A window lasts at
least 1,024 fbd cycles and closes once the modulator's first accumulator is back within one
step of its value at the window's start. Near an integer channel a window therefore holds
whole turns of the accumulator's slow ramp (2,047 cycles at 10 + 1/2048), because a window
over half a turn sees ierr skewed one way, and the converter's bow at ff then turns that skew
into a correlation that no single x cancels.

Each fbd edge clocks the datapath, which sends the modulus for the fb period after next and
the converter code for the next fb edge, both from registers. The BBPD compares the buffered
reference with fbd through the phase aligner, relaunches its decision on the falling edge of
fbd, and the logic captures it with the ierr that made the converter code for the same edge
(P = 2). While it runs, the aligner adds a pseudo-random offset of -8 to +7 codes to pa at
every edge, so that the mean of the BBPD's sign is linear in the residue.

The converter delays each rising fb edge by its intrinsic delay plus the code times one unit.
A short pulse on the rising fb edge sets a dynamic edge latch, whose node e drives four
inverting stages in a chain. Each stage charges its node (n1 to n4) through an 8 um pull-up
and a res_high_po_0p35 resistor of length 1.5 um, and empties it through a 3 um pull-down.
Every node carries 16 equal units and rises with fb, and th[i] switches the unit on node
1 + (i mod 4). A unit is an LVT switch of 0.84 um and a 3.5 um MIM capacitor. fbd clears the
latch through two inverters, so fbd is a pulse whose shortest high time is 1.51 ns at tt,
1.90 ns at ss and 1.21 ns at ff (extracted, bench dtc in the design runs of bench model at
commit 91b1bc3), and every node is low again before the next code arrives. The width of fb
does not bound the delay.

A loss of lock (the running count moved by two since lock) raises lol and returns the
sequencer to BAND_SEARCH.

To change the speed bin, you write the new channel first (NINT, FRAC_LOW and FRAC_HIGH), then
BAND_PRESET, X_PRESET and any of ICP0 to ICP7 that change. These land in shadow registers,
which read back as written, in any order and at any spacing, while the loop keeps running the
old channel. You then write CTRL with enable, preset and the mode bits. That write applies
every shadow together and restarts the loop at ACQUIRE from BAND_PRESET, that band's pump code
and X_PRESET, with the modulator, ierr pipeline and LMS delay line cleared. A CTRL write
without preset that changes the channel applies the shadows too and restarts the band search.
preset is a strobe and always reads 0, so a read-modify-write of CTRL (to set dcc_en, for
example) does not restart the loop.

.. list-table:: STATUS after each sequence (model with the RTL and logic bench)
   :header-rows: 1

   * - Sequence
     - lock
     - lol
     - cal_done
     - cal_fail
   * - shadow writes only
     - unchanged
     - unchanged
     - unchanged
     - unchanged
   * - CTRL with preset
     - 0 within 2 cycles, 1 at lock
     - cleared at lock
     - 0, then 1 at least 1,024 cycles after lock
     - 0
   * - CTRL with a new channel, no preset
     - as with preset, after a 736-cycle band search
     - as with preset
     - as with preset
     - 0
   * - cold start (enable set)
     - 1 about 2,050 cycles after the write
     - 0
     - 1 at least 1,024 cycles after lock
     - 0
   * - loss of lock
     - 0
     - 1 until the next lock
     - 0
     - kept until CAL is entered
   * - 32,768 cycles in CAL without a window passing
     - 1
     - 0
     - 0
     - 1 while calibration continues; it clears on cal_done, on entering CAL, on preset,
       on a new band search and on disable

.. list-table:: cal_done after a cold start, counted from the CTRL write in reference cycles (model with the RTL, 40,000-cycle runs; block figures from bench model at each corner, design runs on the repaired logic)
   :header-rows: 1

   * - Channel
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - 8 + 1/128 (800.78 MHz)
     - 5,135
     - 6,157
     - 8,203
   * - 10 + 1/2048 (1,000.05 MHz)
     - 6,153
     - 8,044
     - 6,155
   * - 9 + 1/3 (933.33 MHz)
     - 3,087
     - 5,132
     - 6,160
   * - 10 + 2/3 (1,066.67 MHz)
     - 4,111
     - 5,994
     - 4,108

With the logic before this repair, 10 + 1/2048 at ff locked at 2,050 cycles and never raised
cal_done in 102,000 cycles. A further sweep at ff (8.375, 9.25, 9.5, 10.25, 10.5, 8 + 1/4096,
8.5 + 1/4096, 10 + 1/683, 9 + 1/1536, 10 + 3/2048 and 8 + 2047/2048) raised cal_done within
6,154 to 14,347 cycles, so cal_done can come later than 100 us after the write. Channels below
FRAC 1/4096 were not run. The model's cancellation and spur figures over channels are given
under "Results".

.. list-table:: Sequencer states
   :header-rows: 1

   * - State
     - Leaves when
   * - RESET
     - CTRL.enable is set: to ACQUIRE with preset, otherwise to BIAS_WAIT
   * - BIAS_WAIT
     - 256 reference cycles have passed
   * - BAND_SEARCH
     - three binary trials and the neighbour count are done (736 reference cycles: a
       settling wait of 128 and a count of 128 for the first trial, then 32 and 128 for each
       of the other three)
   * - ACQUIRE
     - 32 reference cycles have passed
   * - LOCK_WAIT
     - lock is declared (to CAL, or LOCKED without lms_en); after 64 windows without lock the
       band is searched again
   * - CAL
     - a calibration window passes (cal_done); a window lasts at least 1,024 fbd cycles and
       longer near an integer channel (about 2^20/FRAC cycles below FRAC 1/1024); after 32
       blocks of 1,024 cycles cal_fail is set and calibration continues
   * - LOCKED
     - loss of lock (to BAND_SEARCH)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V +- 5 %
   * - refclk
     - in
     - 100 MHz CMOS reference, also the APB clock
   * - rst_n
     - in
     - asynchronous reset, synchronized on release in each clock domain
   * - clkout
     - out
     - 800 to 1,066.67 MHz, 50 % duty, drives a sky130_fd_sc_hd__clkbuf_16 and 100 fF of wire
   * - psel, penable, pwrite, paddr[5:0], pwdata[15:0]
     - in
     - APB3, word addresses
   * - prdata[15:0], pready, pslverr
     - out
     - APB3; pready is always high
   * - lock, lol, cal_done, dtc_short
     - out
     - status, also readable in STATUS

Inside the IP the logic (``rtl/isletclk_digital.sv``) drives the analog top
(``spice/isletclk.sp``) with band[2:0], icp[3:0], n[3:0], th[63:0], pa[5:0], pfd_en, force and
dcc_en, each from a register, and takes fbd and sgn from it. The SystemVerilog port of force is
the escaped name ``\force``, because force is a keyword.

Registers
---------

.. list-table::
   :header-rows: 1

   * - paddr
     - Register
     - Access
     - Fields
     - Reset
   * - 0x00
     - CTRL
     - RW
     - [0] enable, [1] frac_en, [2] lms_en, [3] dcc_en, [4] dither_en, [5] preset (a strobe
       that applies the shadows and restarts at ACQUIRE, reads 0)
     - 0x0000
   * - 0x01
     - NINT
     - RW
     - [3:0] integer part of N
     - 10
   * - 0x02
     - FRAC_LOW
     - RW
     - [15:0] FRAC[15:0], the fraction in units of 2^-20
     - 0
   * - 0x03
     - FRAC_HIGH
     - RW
     - [3:0] FRAC[19:16]
     - 0
   * - 0x04
     - BAND_PRESET
     - RW
     - [2:0] band for a preset start
     - 4
   * - 0x05
     - X_PRESET
     - RW
     - [15:0] converter scale x for a preset start, unsigned 1.15
     - 19661 (0.6)
   * - 0x06
     - MU
     - RW
     - [4:0] calibration step exponent, [9:5] tracking step exponent
     - 0x020C (12, 16)
   * - 0x07
     - STATUS
     - RO
     - [0] lock, [1] lol, [2] cal_done, [3] dtc_short, [4] cal_fail, [7:5] band, [10:8] state
     - 0x0080
   * - 0x08
     - X
     - RO
     - [15:0] present x
     - 19661
   * - 0x10 to 0x17
     - ICP0 to ICP7
     - RW
     - [3:0] pump code of each band, 12.5 uA a step
     - 8, 7, 7, 7, 7, 7, 7, 7

NINT, FRAC_LOW, FRAC_HIGH, BAND_PRESET, X_PRESET and ICP0 to ICP7 are shadowed. A write
lands in the shadow, reads back at once, and takes effect on the next CTRL write. A write of
CTRL, NINT, FRAC_LOW or FRAC_HIGH that would leave a channel whose N(n) leaves 7 to 15 (NINT
outside 8 to 13 with a fraction and frac_en, or outside 8 to 14 at an integer channel) is
refused with pslverr and changes nothing. Other addresses read 0 and ignore writes. The pump
codes are the table that the model fits to 13 conditions together (``scripts/icp_fit.py``):
tt_27C_1v80, tt at -40 and 125 C, ss at -40 and 125 C with R and C high and ff at -40 and
125 C with R and C low, each at 1.71 and 1.89 V. Their figures come from design runs of
``signoff sim ... model_short`` with the Vgs/R pump reference (schematic, converter extracted),
and ``tests/cases/icp_fit_*.txt`` keeps the lines that the fit reads.

Results
-------

The figures come from the clean-clone run of ``.ci/run`` (``make test``) at commit a8762e0, on
the schematic, the converter's extracted layout or the model as the last column says. Loop
figures come from the settling run, whose oscillator and divider are one stand-in, or from the
ten-cycle transistor run, as marked. Each missed row stands in ``signoff/pending``. The model
rows take the worst of three channels after cal_done (see "Cancellation and spurs over
channels").

.. list-table:: Sign-off rows
   :header-rows: 1

   * - Row
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - From
   * - range_low (MHz)
     - at most 800
     - 543.7
     - 416.0
     - 719.7
     - schematic
   * - range_high (MHz)
     - at least 1,066.67
     - 1,392.0
     - 1,090.3
     - 1,782.7
     - schematic
   * - band_overlap (%)
     - at least 5
     - 9.65
     - 8.31
     - 10.98
     - schematic
   * - dtc_span (ns)
     - at least 2.6 at ff
     - 3.65
     - 4.82
     - 2.65
     - extracted
   * - dtc_dnl, dtc_inl, dtc_history (LSB), own rows
     - 0.25, 1, 0.25
     - 0.12, 0.49, 0.086
     - 0.20, 0.85, 0.064
     - 0.12, 0.83, 0.062
     - extracted
   * - divider_moduli (miscounts)
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - duty (%), 45 % in
     - 48 to 52
     - 49.76
     - 50.30
     - 49.42
     - schematic
   * - duty_mismatch (%), 20 samples
     - 48 to 52
     - 49.23 to 50.35
     - 49.60 to 50.93
     - 48.97 to 49.93
     - schematic
   * - duty_40, duty_60 (%), own rows
     - 48 to 52
     - 49.74, 49.85
     - 50.21, 50.61
     - 49.42, 49.61
     - schematic
   * - dcc_settle at 45, 40 and 60 % in (us), own rows
     - at most 2
     - 0.50, 0.63, 0.32
     - 0.64, 0.86, 0.34
     - 0.40, 0.42, 0.22
     - schematic
   * - dcc_margin (deg), own row
     - at least 60
     - 87.9
     - 95.8
     - 82.6
     - schematic
   * - lock_typical, lock (cycles before the step)
     - at least 50
     - 67
     - 65
     - 73
     - loop, settling run
   * - start error the loop saw (ps)
     - 300 aimed
     - 310
     - 303
     - 310
     - loop, settling run
   * - ref_spur (dBc)
     - at most -32
     - -71.4
     - -65.8
     - -84.2
     - loop, settling run
   * - slips_after_step
     - 0
     - 0
     - 0
     - 0
     - loop, settling run
   * - settled residue gain (%)
     - 
     - -1.78
     - 1.54
     - 0.05
     - loop, settling run
   * - power (mW), tt
     - at most 12
     - 3.76
     - 
     - 
     - loop, transistor run (10 locked cycles)
   * - tran_count (count errors)
     - 0
     - 0
     - 0
     - 0
     - loop, transistor run
   * - tran_correction (sign)
     - +1
     - +1
     - +1
     - +1
     - loop, transistor run
   * - model_match (%)
     - at most 20
     - 5.82
     - 10.68
     - 9.94
     - loop, settling run against the model
   * - bandwidth_min (MHz)
     - at least 3
     - 3.33
     - 3.28
     - 3.49
     - model
   * - bandwidth_max (MHz)
     - at most 8
     - 5.80
     - 6.01
     - 5.94
     - model
   * - phase_margin (deg)
     - at least 50
     - 56.8
     - 55.3
     - 55.9
     - model
   * - jitter (ps), estimate
     - at most 12
     - 8.67
     - 9.65
     - 8.75
     - model
   * - cancellation (dB), worst of three channels
     - at least 15
     - 18.1
     - 15.5
     - 17.9
     - model
   * - lock_time (us)
     - at most 100
     - 20.5
     - 36.3
     - 48.3
     - model
   * - lock time from x = 0 at 933.33 MHz (us), printed
     - 
     - 74.7
     - 57.8
     - 101.2
     - model
   * - x_tracking (%)
     - at most 5
     - 3.25
     - 2.32
     - 2.81
     - model
   * - short_flag, false_flag
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - model
   * - jitter_stretch (ps), stretch
     - at most 9
     - 8.67
     - 9.65
     - 8.75
     - model
   * - frac_spur (dBc), stretch, worst of three channels
     - at most -38
     - -37.75
     - -44.5
     - -35.7
     - model
   * - bandwidth_max_short (MHz), own row, tt
     - at most 8
     - 5.80
     - 
     - 
     - model, short form
   * - cp_linearity (%), own row
     - at most 5
     - 6.87
     - 14.4
     - 4.22
     - schematic
   * - pfd_late_edge, own row
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - sgn_launch (ns), own row
     - at most 2
     - 0.27
     - 0.36
     - 0.21
     - schematic

Cancellation and spurs over channels
------------------------------------

Bench model takes the quantization cancellation and the largest fractional spur from the model
with the RTL at three channels, 10 + 2/3, 9 + 1/3 and the near-integer 8 + 1/128. Each window
is the last 10,000 reference cycles of its run and opens after the run's own cal_done (after
lock for the run without LMS), and rows cancellation and frac_spur take the worst channel. The
10,000-cycle window gives 10 kHz bins, so the CI spur search starts at 50 kHz
(``spur_low_khz``). ``make model-channels CORNER=...`` adds 10 + 1/2048 and 10 + 1/8192 with
100,000-cycle windows, whose search starts at 10 kHz.

.. list-table:: Cancellation (dB) and largest spur (dBc) by channel, bench model in the clean-clone CI run at commit a8762e0 (model)
   :header-rows: 1

   * - Channel
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - 10 + 2/3 (1,066.67 MHz)
     - 19.08, -46.0
     - 15.49, -47.7
     - 19.20, -40.6
   * - 9 + 1/3 (933.33 MHz)
     - 18.10, -43.0
     - 18.59, -51.6
     - 17.93, -39.3
   * - 8 + 1/128 (800.78 MHz)
     - 20.81, -37.75
     - 22.01, -44.5
     - 21.45, -35.7
   * - worst (rows cancellation and frac_spur)
     - 18.10, -37.75
     - 15.49, -44.5
     - 17.93, -35.7

The stretch row frac_spur (at most -38 dBc) is missed at 8 + 1/128 at tt and ff. The long form
of ``make model-channels`` was run at ff on the logic of commit b7c7100, with the pump table
before a8762e0 (design run of bench model with
MODEL_WINDOWS=long) and at tt and ss on the logic before its calibration repair. At ff every
channel calibrated, and the cancellation was 21.55, 21.92, 21.40, 22.43 and 22.64 dB at
10 + 2/3, 9 + 1/3, 8 + 1/128, 10 + 1/2048 and 10 + 1/8192, with spurs of -59.2, -58.9, -35.7,
-39.0 and -39.1 dBc (at 2.69, 2.71, 0.781, 0.049 and 0.012 MHz). That run's x_tracking gave no
figure, because one tracking run raised cal_done at 103 us, after the 100 us that its runs then
allowed. At tt and ss the long form gave the worst cancellation as 21.04 and 20.90 dB and the
worst spur as -38.0 and -44.4 dBc, both at near-integer channels. The 100,000-cycle window reads
3 to 7 dB more cancellation than the 10,000-cycle window at the same channel, which is not
analysed yet.

Closed loop
-----------

The loop bench (``make``, which is ``signoff sim signoff/isletclk.toml loop``) starts at
1,066.67 MHz from the preset band, the band's pump code and the converter's optimum x, with
vctl 20 mV above its lock value and the reference placed about 300 ps from the first compared
fbd edge. ``make loop-866`` runs the same bench at 866.67 MHz (NINT 8, FRAC 2/3). The bench
first measures what its start and its model comparison need, at the run's own channel and
corner: the ring's band, lock voltage and local gain at the channel and its lag there, the
pump's current and charge per event at the band's code, the filter, the converter, the
sampler and the divider's constant start at the channel. The preset control voltage is the
ring's measured lock point.

It then uses the two runs that the specification allows where the whole transistor loop takes
over 30 minutes a corner. The settling run has one behavioural stand-in for the oscillator and
divider, fitted to the ring's lock point and local gain and the divider's delay, which counts
the divider's periods in its integrated phase. Every other block in the loop is on transistors
and the logic is co-simulated through d_cosim and Verilator. It runs to 1.47 us with a 250 ps
reference step at 1.05 us. The duty-cycle corrector, which lies outside the loop, is left out
of the settling run with its 3 fF input load kept on ckd, which the stand-in holds still. The
transistor run then takes ten reference cycles on transistors alone, corrector included, from
the settling run's settled end state: vctl and the filter's zero node averaged over its last
twelve locked cycles before the phase step, its last x, and the band and pump code (the aligner
code starts at 32, because the logic has no preset for it). The reference is placed 60 ps off
the error that the settling run settled to. Its reference placement comes from a short start run beside the
settling run, which holds the detector off so that its own reference pumps nothing before the
compared edge. ``make loop-full`` runs the whole transistor loop. For row model_match the bench
fits the share of the divider's quantization error that the converter leaves to the locked
cycles before the step and takes it out of the cycles after it, because the linear model
carries no quantization. The model is built from the same block runs, with the band's line
through the measured lock point.

.. list-table:: Loop figures from the loop bench at 1,066.67 MHz at each corner in the clean-clone run of make test at commit a8762e0 (schematic, converter extracted)
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - Run
   * - band, pump code, preset vctl (V), local KVCO (MHz/V)
     - 5, 7, 1.0729, 201.6
     - 7, 7, 1.2693, 183.5
     - 3, 7, 0.7442, 235.3
     - block runs
   * - pump charge gain at the code (uA)
     - 92.7
     - 71.6
     - 106.8
     - block runs (bench cp_charge)
   * - BBPD flip against the PFD's lock point (ps)
     - 121.6
     - 182.9
     - 99.0
     - block runs (bench bbpd_lock)
   * - start error the loop sees (ps)
     - 310
     - 303
     - 310
     - settling run
   * - settling time from pfd_en (ns)
     - 289
     - 309
     - 229
     - settling run
   * - cycles in lock before the step
     - 67
     - 65
     - 73
     - settling run
   * - slips after the step
     - 0
     - 0
     - 0
     - settling run
   * - PFD error over the locked cycles before the step (ps rms)
     - 31.7
     - 34.1
     - 33.8
     - settling run
   * - converter residue gain (% of the divider's error), residue (ps rms)
     - -1.78, 29.4
     - 1.54, 33.2
     - 0.05, 33.4
     - settling run
   * - reference spur (dBc)
     - -71.4
     - -65.8
     - -84.2
     - settling run
   * - fractional spur at 33.3 MHz (dBc): whole waveform, at the fbd edges
     - -52.5, -55.3
     - -59.4, -61.1
     - -51.3, -55.9
     - settling run
   * - the model's fractional spur at the fbd edges (dBc), its window's lag (cycles)
     - -53.2, 12
     - -59.6, 8
     - -58.9, 0
     - model with the RTL from the same start and x
   * - largest model-minus-run error after the step (% of 250 ps)
     - 5.82
     - 10.68
     - 9.94
     - settling run against the model
   * - x first and last (optimum)
     - 0.5141, 0.5136 (0.5141)
     - 0.3894, 0.3894 (0.3894)
     - 0.7067, 0.7068 (0.7067)
     - settling run
   * - ngspice CPU minutes
     - 5.0
     - 6.1
     - 5.1
     - settling run
   * - count errors, correction sign
     - 0, +1
     - 0, +1
     - 0, +1
     - transistor run
   * - first and last error (ps), 10 cycles, about a settled error of
     - -54.5, 20.4, 7.8
     - -69.8, 41.4, 0.0
     - -54.0, 18.6, 5.5
     - transistor run
   * - power (mW)
     - 3.76
     - 2.77
     - 4.48
     - transistor run
   * - ngspice CPU minutes
     - 2.1
     - 2.1
     - 2.8
     - transistor run
   * - wall and CPU minutes of the bench
     - 20.4, 23.0
     - 13.6, 15.8
     - 17.5, 21.0
     - whole bench, in CI

The transistor run aims 60 ps ahead of the settled error and starts within 10 ps of that aim,
because its start run now finds the compared edge of the free ring. It moves back toward the
settled error at every corner and passes it within the ten cycles (by 13 to 41 ps), where the
model returns to within 10 ps without crossing, which is not analysed yet. Row power is stated
at tt. ``doc/lock_transient.png`` still shows the settling run at tt of an earlier release
(commit 211e5f2). For row model_match the model starts from the bench's own start error and
control voltage, because the run is still settling when the step comes, and it is taken from
its own mean over the run's locked cycles.
At tt the settling run's first compared edge moved by 933 ps from its start run, where pfd_en
came 1 ns later, so that run was repeated from its own placement.

``make loop-866`` was run at each corner outside CI on the tree of commit a6a1f7f, an earlier
release whose start runs did not yet hold the detector off (schematic; ``signoff sim
signoff/isletclk.toml loop`` with NINT 8 and FRAC 2/3, two workers a run, the three corners and
one more loop run side by side).

.. list-table:: Loop bench at 866.67 MHz, make loop-866 (schematic)
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - Run
   * - band, pump code
     - 3, 7
     - 6, 5
     - 1, 8
     - block runs
   * - preset vctl, the ring's lock point (V), and local KVCO (MHz/V)
     - 1.0623, 165.5
     - 0.7685, 178.0
     - 0.7501, 190.5
     - block runs
   * - start error the loop sees (ps)
     - 299
     - 299
     - 302
     - settling run
   * - cycles in lock before the step, slips before and after
     - 70, 0, 0
     - 64, 0, 0
     - 71, 0, 0
     - settling run
   * - PFD error over the last 50 cycles before the step (ps rms)
     - 23.6
     - 26.1
     - 15.9
     - settling run
   * - converter residue gain (%), residue (ps rms)
     - -2.39, 30.7
     - -2.78, 28.5
     - 0.14, 28.1
     - settling run
   * - reference spur (dBc)
     - -73.3
     - -66.4
     - -85.8
     - settling run
   * - fractional spur at 33.3 MHz (dBc): whole waveform, at the fbd edges
     - -51.2, -53.9
     - -50.8, -52.3
     - -63.2, -67.4
     - settling run
   * - the model's fractional spur at the fbd edges (dBc), its window's lag (cycles)
     - -51.1, 11
     - -48.9, 27
     - -70.3, 0
     - model with the RTL from the same start and x
   * - largest model-minus-run error after the step (% of 250 ps)
     - 5.64
     - 6.68
     - 4.91
     - settling run against the model
   * - count errors, correction sign
     - 0, +1
     - 0, +1
     - 0, +1
     - transistor run
   * - first and last error (ps), 10 cycles, about a settled error of
     - -67.0, 13.2, -1.7
     - -79.0, 2.1, -4.7
     - -60.1, 24.1, 0.5
     - transistor run
   * - power (mW)
     - 3.38
     - 2.99
     - 3.97
     - transistor run
   * - wall and CPU minutes of the bench
     - 10.7, 14.7
     - 10.1, 13.8
     - 11.9, 16.5
     - whole bench

At 866.67 MHz every loop row is met at the three corners: rows tran_correction read +1 and
model_match lies within 6.7 %. The ten-cycle runs move from 60 to 74 ps off the settled error
back to it and past it by 6 to 24 ps within ten cycles, where the model returns to within
10 ps without crossing. Before the band-switch nodes were held, the transistor ring took the
ring bench's 12 ps step and the run started from the settled state before the phase step,
the ss run read -1 (see ``doc/design_notes.rst``, "Floating band-switch nodes", "Ring slower
at the loop's time step" and "Ten-cycle run started off its lock").

Two whole transistor loops were run at tt_27C_1v80 outside CI, every block on transistors,
1.47 us each with the step at 1.05 us (``signoff sim signoff/long.toml loop``, schematic).
``make loop-800`` runs at 800 MHz (NINT 8, FRAC 0, dither on), from the release before. ``make
x-start`` runs at 1,066.67 MHz from 0.8 times the converter's optimum x, and was run again at
commit fb4223e with the repaired start. At 0.8 times the optimum the residue (about 110 ps)
exceeds the lock window, so that run holds one cycle in lock, as the model's runs of the same
case do, and its locked figures are not given. Its x is compared with 20 seeds of the model
in ``doc/design_notes.rst`` ("LMS rate against the transistors").

.. list-table:: Whole transistor loops at tt_27C_1v80 (schematic)
   :header-rows: 1

   * - Figure
     - make loop-800
     - make x-start
   * - start error the loop sees (ps)
     - 299
     - 299.9
   * - cycles in lock before the step
     - 64
     - 1
   * - slips before and after the step
     - 0, 0
     - 0, 0
   * - PFD error over the last 50 cycles before the step (ps rms)
     - 20.4
     - 85.9
   * - reference spur (dBc)
     - -67.3
     - not locked
   * - power (mW)
     - 3.31
     - not locked
   * - x first and last (optimum)
     - 0.6004, 0.5858 (0.6004)
     - 0.3602, 0.3655 (0.4503)
   * - x rate, run and model's 20 seeds (per 1,000 cycles)
     - not measured (x preset at its optimum)
     - 0.0344, 0.0298 to 0.0396
   * - largest model-minus-run error after the step (% of 250 ps)
     - 45.0
     - not locked
   * - ngspice analysis minutes
     - 60.3
     - about 27

At 800 MHz the loop holds lock, but single cycles still spike by 70 to 90 ps above the
loop's response every 8 to 45 cycles, as the first loop's review found there. The spikes stay
inside the 100 ps lock window, and they alone make the model's step response miss this run by
45 %. Their cause is not found yet. From 0.8 times its optimum, x moves toward the optimum at less than half the rate that
the model gives for the same run, and the PFD error, with a fifth of the divider's
quantization error left in it, stays outside the 100 ps lock window.

``make loop-full`` runs the whole transistor loop at 1,066.67 MHz at each corner, from the
same start as the settling run (``signoff sim signoff/long.toml loop``, schematic). The tt and
ss runs come from the previous release, and the ff run was made on the tree of commit 48e0ac1,
before the loop bench moved to its own channel's block runs. At 1,066.67 MHz that bench already
took the ring's lock point from a lock run at the channel.

.. list-table:: Whole transistor loop at 1,066.67 MHz, make loop-full (schematic)
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - start error the loop sees (ps)
     - 301
     - 299
     - 298
   * - cycles in lock before the step
     - 61
     - 50
     - 71
   * - slips before and after the step
     - 0, 0
     - 0, 0
     - 0, 0
   * - PFD error over the last 50 cycles before the step (ps rms)
     - 31.7
     - 47.8
     - 17.4
   * - reference spur (dBc)
     - -68.4
     - -56.3
     - -88.1
   * - power (mW)
     - 3.57
     - 3.13
     - 4.18
   * - largest model-minus-run error after the step (% of 250 ps)
     - 4.6
     - 14.6
     - 7.0
   * - ngspice analysis minutes
     - 71.1
     - 55.0
     - 39.7

At tt the whole transistor loop locks for 61 cycles and agrees with the model within 4.6 %,
and at ff it locks for 71 cycles and agrees within 7.0 %, with a reference spur of -88.1 dBc and
4.18 mW. At ss it locks for 50 cycles before the step, the row's least, and its
error over the last 50 cycles is 47.8 ps rms against 18.3 ps in the settling run, a
difference between the transistor oscillator and divider and their stand-in that is not
analysed yet.

Loop dynamics and jitter (model)
--------------------------------

The settling run's fractional spur
   In the settling run at 1,066.67 MHz at tt, vctl carries a 33.3 MHz line of -45.9 dBc over a
   39-cycle locked window before the step (schematic, design run of the loop bench), where
   bench model printed -58.75 dBc (model) in the release before. The two figures measure
   different things. Model runs with the RTL, started as the settling run and using the loop
   bench's blocks, split the 12.9 dB as the table shows (tt, design runs).

.. list-table:: From the settling run's fractional spur to bench model's (tt)
   :header-rows: 1

   * - Step
     - dB
     - Level (dBc)
   * - settling run, 33.3 MHz line fitted over the whole vctl waveform (schematic)
     -
     - -45.9
   * - the same window read once a cycle at the fbd edges (schematic)
     - -2.8
     - -48.6
   * - the model over its own window, 15 cycles later (model)
     - +1.8
     - -46.9
   * - the model settled, later windows of 39 cycles
     - -0.5
     - -47.4
   * - the model converged, windows after cycle 2,000
     - -16.5
     - -63.9
   * - output phase in place of vctl
     - +4.8
     - -59.1
   * - 10,000 cycles in place of 39
     - -16.4
     - -75.4
   * - the largest line from 10 kHz to 50 MHz in place of the 33.3 MHz line (at 3.45 MHz)
     - +23.0
     - -52.4
   * - the model's channel rounded from 1,066.67 MHz (FRAC 699054 in place of 699051)
     - -6.6
     - -59.0
   * - bench model's blocks and the worse of 1,066.67 and 933.33 MHz
     - +0.3
     - -58.75

The settling run's line is therefore a figure of a loop just after lock, over a short
window, and the transistors and the model agree on it within 2 dB. The model's fractional
cases ran at channels rounded from the decimal frequencies, which gave the modulator another
pattern. They now run at exactly 10 + 2/3 and 9 + 1/3, and bench model's frac_spur_dbc reads
-51.7 dBc at tt (model, design run; the clean-clone figures are in the results). In the model,
most of the line comes from rounding the converter code to whole units, because two thirds of
a period is 9.61 units, which leaves a period-3 residue of about +-27 ps even with equal
steps. The first converter's unequal single steps, which the model then carried over codes 0
to 8 only (it read every eighth code above), added about 1.7 dB. The model now takes the delay
of every code from the converter bench at speed.


``make model`` (``signoff sim signoff/isletclk.toml model``) fits the model to the block
benches and sweeps both ends of the output range in every band that covers them, with the
band's pump code and plus and minus 1. The pump codes (8, 7, 7, 7, 7, 7, 7, 7) are fitted to
the corners and the supply and temperature crossings together (see "Registers"). At tt the
least bandwidth is 3.33 MHz, the largest 5.80 MHz and the least phase margin 56.8 deg (63.1 deg
from the exact sampled loop). A 250 ps phase step overshoots by 16.5 %. These model figures
come from bench model in the clean-clone run of ``make test`` at commit a8762e0.

The jitter estimate shapes each source by the loop and integrates it from 10 kHz to 50 MHz.
The oscillator's impulse sensitivity comes from charge kicks in one transient and its sources
from .noise at the cycle's bias points. The pump and filter resistor come from .noise, the
converter, divider and PFD from their delay sensitivity, and the quantization residue from the
time-domain run with the RTL. ``doc/jitter_by_source.png`` plots it (``scripts/plot_jitter.py``).

.. list-table:: Jitter by source at tt_27C_1v80, estimate (model, bench model in the clean-clone run at commit a8762e0), 10 kHz to 50 MHz
   :header-rows: 1

   * - Source
     - ps rms
     - Budget
   * - oscillator
     - 8.14
     - 3.0
   * - charge pump and filter resistor
     - 0.55
     - 2.0
   * - converter, reference buffer, divider and PFD
     - 0.22
     - 1.2
   * - quantization residue after cancellation
     - 2.93
     - 4.5
   * - total
     - 8.67
     - 12 (row jitter)

At ss and ff the total is 9.65 and 8.75 ps. The kick bench now takes 30 kicks in place of 33,
and the estimate's resolution on the ring's flicker term is about 20 % (the same run's kicks
taken in different subsets). Most of the oscillator's part comes from the
ring's supply mirror, which multiplies the noise of its reference diode by about 33.5 squared
in power. A 20 pF MOS capacitor from the mirror gate to vdd puts the mirror's pole near
0.7 MHz, and the ring current settles within 0.2 % by the end of BIAS_WAIT at every corner.
The oscillator's part is over its 3 ps budget, and the total meets row jitter. At ss the total
misses the stretch row jitter_stretch (9 ps), which gates nothing.

From the time-domain runs with the RTL in bench model at tt (clean-clone run at commit
a8762e0): cancellation cuts the integrated quantization noise by 18.1 dB at the worst of three
channels, cold start reaches x within 5 % of final in 20.5 us, a preset start from x = 0 at
933.33 MHz in 74.7 us, averaged x lies within 3.25 % of its optimum across the range, the
short-converter flag rises with the converter scaled to 0.75 x 2 tVCO and never with the
converter as built, and the largest fractional spur is -37.75 dBc (at 8 + 1/128). The BBPD's
offset is its measured flip against the PFD's lock point. At ss cancellation is 15.5 dB,
0.5 dB above its row. The other corners are in the results above.

Block figures
-------------

The oscillator, divider and bias figures come from ``signoff sim`` runs of their own decks
(``benches/vco.sp``, ``benches/div.sp`` through ``scripts/div_stimulus.py``, and
``benches/bias.sp``) at each corner, the pump and filter figures from ``benches/cp.sp``,
``benches/cp_charge.sp`` and ``benches/lf.sp`` the same way, all on the schematic. These are the
decks that bench model runs, and its row figures are in the results above. The oscillator,
divider and detector tables below come from the release before (commit 211e5f2), and the bias,
pump and filter table names its own run. In this release the ring's band-switch nodes
are held and the divider's 2/3 cells were repaired, so the oscillator and divider rows of these
tables are stale: the range rows of the results above, at commit 7eb131f, replace them, and
the divider counted every period at 1.2 f_hi and at 800 MHz at the three corners and the four
crossings (design runs of the divider bench, schematic). The ring bench holds the oscillator's mirror gate and
steering reference at their operating point until 20 ns after each start, so every band end
is read from the settled ring (``doc/design_notes.rst``, "Start kick on the ring's mirror
gate").

.. list-table:: Oscillator, divider and bias (schematic)
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - Budget or row
   * - lowest frequency (MHz)
     - 540.4
     - 415.6
     - 712.9
     - row range_low: at most 800
   * - highest frequency (MHz)
     - 1,413.3
     - 1,117.3
     - 1,808.5
     - row range_high: at least 1,066.67
   * - least band overlap (%)
     - 8.93
     - 7.56
     - 10.67
     - row band_overlap: at least 5
   * - largest band step (%)
     - 11.95
     - 13.2
     - 11.6
     - 10.4
   * - least tuning of a band (%)
     - 21.6
     - 21.2
     - 22.2
     - at least 17
   * - KVCO at band ends, bands in use (MHz/V)
     - 144 to 235
     - 148 to 204
     - 163 to 237
     - 130 to 250
   * - band, vctl and KVCO at 1,066.67 MHz
     - 5, 1.03 V, 203
     - 7, 1.13 V, 190
     - 3, 0.74 V, 234
     - 
   * - oscillator power (mW)
     - 1.44
     - 1.17
     - 1.72
     - 3.5
   * - divider miscounts at 1.2 f_hi
     - 0 of 77
     - 0 of 77
     - 0 of 77
     - row divider_moduli: 0
   * - divider power at 1.2 f_hi (mW)
     - 0.224
     - 0.165
     - 0.310
     - 1.5

.. list-table:: Bias, pump and filter, bench model in the clean-clone run at commit a8762e0 (schematic)
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - Budget or row
   * - pump reference ib_cp and ring reference ib_vco (uA)
     - 9.58, 13.08
     - 8.39, 10.51
     - 11.12, 15.98
     - 10, 13
   * - pump up and down current, code 7 (uA)
     - 98.2, 98.0
     - 86.3, 85.5
     - 114.7, 115.3
     - 100
   * - pump step (uA)
     - 11.79
     - 10.33
     - 13.71
     - 12.5
   * - pump mismatch, vctl 0.4 to 1.4 V (%)
     - 1.14
     - 6.36
     - 1.51
     - at most 2
   * - charge deviation from a line, -2 to +2 ns (%)
     - 6.87
     - 14.41
     - 4.22
     - own row cp_linearity: at most 5
   * - charge gain at vctl 0.9 V (uA)
     - 93.0
     - 81.0
     - 107.4
     - 
   * - pump power (mW)
     - 0.541
     - 0.470
     - 0.653
     - 0.6
   * - filter R (kOhm)
     - 9.99
     - 11.65
     - 8.43
     - about 10
   * - filter C1 and C2 (pF)
     - 23.0, 0.812
     - 25.8, 0.921
     - 20.35, 0.716
     - about 23 and 0.8
   * - force settling from the bias block's vmid (ns)
     - 617
     - 815
     - 468
     - at most 1,000
   * - bias power (mW)
     - 0.215
     - 0.180
     - 0.264
     - 0.2

The pump bench takes its reference from the bias block, as the analog top does, so the pump's
currents follow ib_cp. ib_cp comes from a Vgs/R loop with two fifths of its current from the
beta multiplier's core, folded to an NMOS output through low-threshold diodes, and its product
with the filter's R holds the loop's bandwidth over the crossings (see "Crossings").

The BBPD's figures come from ``signoff sim signoff/isletclk.toml model --corner CORNER`` of the
first loop's release, on the schematic. The PFD's figures come from ``signoff sim
signoff/isletclk.toml pfd --corner CORNER`` design runs of the repaired detector, whose flops
were strengthened so that the input that arrives second is no longer cleared early. The
converter's figures, on its extracted layout, are given under "Converter layout" below.

.. list-table:: Detectors (schematic)
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - Budget or row
   * - PFD reset pulse (ps)
     - 196
     - 250
     - 151
     - 150 to 250
   * - PFD clears after a late edge (1 = yes)
     - 1
     - 1
     - 1
     - own row pfd_late_edge: 1
   * - PFD up-minus-dn width within 10 ps (1 = yes)
     - 1
     - 1
     - 1
     - 1
   * - PFD up minus dn less the offset, worst of +-100 and +-500 ps (ps)
     - 5.2
     - 6.8
     - 4.7
     - within 10
   * - PFD power (mW)
     - 0.124
     - 0.115
     - 0.135
     - 0.2
   * - BBPD offset (ps)
     - 1.4
     - 3.3
     - 5.3
     - at most 5
   * - aligner step (ps)
     - 6.83
     - 9.03
     - 4.95
     - at most 10 at ss
   * - aligner span above mid-code (ps)
     - 204
     - 271
     - 149
     - at least 150 at ff
   * - aligner span below mid-code (ps, negative)
     - -226
     - -298
     - -162
     - at most -150 at ff
   * - sgn settled after fbd falls (ns)
     - 0.27
     - 0.36
     - 0.21
     - own row sgn_launch: at most 2
   * - BBPD power (mW)
     - 0.085
     - 0.084
     - 0.088
     - 0.2

Converter layout
~~~~~~~~~~~~~~~~

The converter is drawn by ``layout/dtc.py`` (gdstk), which writes ``build/gds/dtc.gds`` with
41 core devices and four pairs of unit rows. Each stage is placed in its own row beside its own
pair of unit rows, so that its node runs short to its 16 units. The set pulse and edge latch
are placed ahead of the first stage, and the output stage and clear chain ahead of the last.
The block covers 4,696.1 um2, and its wiring adds 518.2 fF (extraction of capacitance only).
The picture is drawn by ``layout/dtc_png.py`` from the same GDS.

.. image:: dtc_layout.png
   :alt: Converter layout, core rows on the left and the 8 by 8 unit array on the right

``signoff/dtc.toml`` checks the drawn converter on its own. In the run ``signoff run
signoff/dtc.toml --out build/dtc_docs`` at commit fde9d1d, after ``python3 layout/dtc.py``, the
verdict was SIGNOFF PASS:

.. list-table:: Converter sign-off (signoff/dtc.toml, extracted)
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic and KLayout
     - no violation (density and antenna rules are not run)
   * - LVS, netgen
     - 169 devices and 68 ports match
   * - extraction
     - 518.2 fF of wiring, no wire resistance
   * - span row, at least 2.6 ns at ff_m40C_1v89
     - 2.647 ns (3.642 ns at tt_27C_1v80, 4.811 ns at ss_125C_1v71)
   * - planted fault ``tests/faults/dtc_unit_via3.patch`` (a unit's top plate left open)
     - caught by LVS

Bench model, bench loop and bench dtc of ``signoff/crossings.toml`` simulate the extracted
converter. The table gives its figures from the bench at speed, bench dtc, which reads every
code held for three fb edges and then a seeded code sequence at 100 MHz with the codes stepped
1.5 ns after each fbd edge. The corner figures come from design runs of bench model at commit
91b1bc3 (``signoff sim signoff/isletclk.toml model --corner CORNER --samples 0``), and the
crossing figures from design runs of bench dtc of ``signoff/crossings.toml`` at the same commit.
The unit is the span over 64. A blank entry was not taken from that run.

.. list-table:: Drawn converter at speed (extracted)
   :header-rows: 1

   * - Corner
     - t0 (ns)
     - span (ns)
     - unit (ps)
     - INL (LSB)
     - DNL (LSB)
     - history (LSB, ps)
     - power, largest over the codes (mW)
   * - tt_27C_1v80
     - 0.724
     - 3.647
     - 57.0
     - 0.491
     - 0.122
     - 0.086, 4.9
     - 0.523
   * - ss_125C_1v71
     - 0.921
     - 4.816
     - 75.2
     - 0.848
     - 0.198
     - 0.064, 4.8
     - 0.522
   * - ff_m40C_1v89
     - 0.572
     - 2.653
     - 41.5
     - 0.831
     - 0.122
     - 0.062, 2.6
     - 0.529
   * - ss_m40C_1v71_rc_high
     - 0.919
     - 4.655
     - 72.7
     - 0.661
     - 0.119
     - 0.050
     -
   * - ss_125C_1v71_rc_low
     - 0.837
     - 2.952
     - 46.1
     - 0.898
     - 0.178
     - 0.098
     -
   * - ff_125C_1v71_rc_low
     - 0.674
     - 2.936
     - 45.9
     - 0.421
     - 0.112
     - 0.049
     -
   * - ff_m40C_1v89_rc_high
     - 0.642
     - 4.322
     - 67.5
     - 0.831
     - 0.098
     - 0.052
     - 0.667
   * - budget or row
     - at most 1 (row dtc_intrinsic at the crossings)
     - at least 2.6 at ff (rows dtc_span, dtc_span_fast), at most 5 at ss (row dtc_span_slow
       at the crossings)
     -
     - at most 1 (row dtc_inl)
     - at most 0.25 (row dtc_dnl)
     - at most 0.25 (row dtc_history)
     - 0.5

In these runs every row and budget other than power is met at the three corners and the four
crossings. The power misses its 0.5 mW budget wherever it was read (pending row
budget_dtc_power). The 64 MIM units of 3.5 um charge to the supply at every edge, and smaller
units would raise the span ratio that the passives already set near 1.8. With the sizes of
commit c895073 the wiring added about 0.08 mW at ff_m40C_1v89_rc_high.

On the schematic of the same topology (design runs at commit c895073) the converter gave t0
0.706, 0.942 and 0.532 ns and a span of 3.724, 4.863 and 2.737 ns at tt, ss and ff. The drawn
wiring first added 0.42 to 0.53 ns of intrinsic delay, and the stages were resized for it
(``doc/design_notes.rst``, "Converter layout").

Loop before and after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the loop on the converter's bare schematic with the loop on its extracted
layout, for the same circuit (commit 91b1bc3 and its pump table of that commit for the
schematic runs, ``signoff sim signoff/isletclk.toml model|loop --corner CORNER --samples 0
--schematic``; clean-clone CI run of commit c516b5f, with the refitted pump table, for the
extracted runs). The circuit is sized for its drawn wiring, so its bare schematic misses the
span row at ff (2.40 ns). The schematic loop run at ff_m40C_1v89 gave no figures, because the
logic never raised pfd_en within the 120 ns start run. The cause is not found, and the
extracted run at ff raised it at 91.8 ns.

.. list-table:: Loop rows, schematic and extracted converter
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
     - ff schematic
     - ff extracted
   * - lock (cycles)
     - 67
     - 68
     - 67
     - 68
     - not run
     - 68
   * - ref_spur (dBc)
     - -71.8
     - -72.3
     - -65.8
     - -66.0
     - not run
     - -85.6
   * - model_match (%)
     - 6.60
     - 4.91
     - 10.66
     - 11.02
     - not run
     - 9.32
   * - cancellation (dB, model)
     - 19.7
     - 18.6
     - 18.1
     - 15.7
     - 19.4
     - 18.5
   * - settled residue gain (%)
     - -1.70
     - -1.85
     - -1.86
     - 1.54
     - not run
     - -0.32
   * - fractional spur of the settling run (dBc)
     - -52.7
     - -53.8
     - -55.5
     - -58.9
     - not run
     - -53.3
   * - the model's, same run (dBc)
     - -55.8
     - -53.8
     - -55.5
     - -61.7
     - not run
     - -59.9

``make loop-800`` at tt (whole transistor loop at 800 MHz on the extracted converter, commit
91b1bc3, the pump table before the refit) locked for 72 cycles with no slip, a reference spur
of -74.5 dBc and a residue gain of -2.36 %, and missed model_match at 20.8 % against 20 %.
Whether its single-cycle spikes remain was not analysed in this release.

Duty-cycle corrector
~~~~~~~~~~~~~~~~~~~~

The corrector senses the output's duty with two 100 kOhm and 0.2 pF low-pass filters, one on
clkout and one on its complement, each divided to mid by 50 kOhm, and an integrating
amplifier on 3.2 pF drives ctl, which steers the pull-up and pull-down currents of two skewing
stages. You enable it with CTRL.dcc_en. The bench (``benches/dcc.sp``) drives ckd through two
kit inverters at 1,066.67 MHz, loads clkout with a sky130_fd_sc_hd__clkbuf_16 and 100 fF, and
releases dcc_en after a 60 ns hold. It samples ctl once a cycle and calls it settled at the
first cycle whose next 100 samples stay within 1 mV of it. The settling time is counted from
dcc_en, and duty and power are read over the 98 cycles after that point.

The loop's phase margin comes from bench dcc_margin (``scripts/dcc_margin.py``). It steps the
input duty by 1 % 600 ns after dcc_en, measures every cycle's duty at ckd and clkout, removes
the skewing chain's own pass-through of the step (a gain of 0.85 at tt and 1.65 at the cold
crossing, measured over the two cycles after the step), and forms the loop gain over
frequency from the cycles after it. The margin is small-signal at 45 % input, because the
amplifier slews at start-up.

.. list-table:: Duty-cycle corrector (design runs at commit 7e9b60a, schematic; input duty reached at ckd in brackets)
   :header-rows: 1

   * - Corner
     - duty, 40 % in (%)
     - duty, 45 % in (%)
     - duty, 60 % in (%)
     - settling, 40 / 45 / 60 % in (us)
     - power, 45 % in (mW)
     - phase margin (deg), crossover (MHz)
   * - tt_27C_1v80
     - 49.74 (39.95)
     - 49.76 (44.95)
     - 49.85 (59.95)
     - 0.63 / 0.50 / 0.32
     - 0.87
     - 87.9, 1.08
   * - ss_125C_1v71
     - 50.22 (39.63)
     - 50.30 (44.64)
     - 50.61 (59.64)
     - 0.86 / 0.64 / 0.34
     - 0.77
     - 95.8, 0.65
   * - ff_m40C_1v89
     - 49.42 (39.67)
     - 49.42 (44.67)
     - 49.61 (59.67)
     - 0.42 / 0.40 / 0.22
     - 0.99
     - 82.6, 1.37
   * - ss_m40C_1v71_rc_high
     - 49.42 (40.38)
     - 49.44 (45.28)
     - 49.61 (60.37)
     - 0.25 / 0.17 / 0.20
     - 0.73
     - 70.0, 2.68
   * - ff_125C_1v71_rc_low
     - 49.96 (39.97)
     - 49.98 (44.97)
     - 50.15 (59.97)
     - 0.75 / 0.71 / 0.33
     - 0.82
     - 96.9, 0.74
   * - ss_125C_1v71_rc_low
     - 50.18 (39.65)
     - 50.26 (44.64)
     - 50.55 (59.64)
     - 0.92 / 0.68 / 0.36
     - 0.79
     - 91.6, 0.78
   * - ff_m40C_1v89_rc_high
     - 49.41 (39.67)
     - 49.48 (44.67)
     - 49.63 (59.80)
     - 0.39 / 0.37 / 0.20
     - 0.95
     - 82.5, 1.46

Margins above 90 degrees come from the amplifier's finite gain, which makes the integrator
slightly leaky and adds phase lead at crossovers as low as 0.65 MHz. Five mismatch samples of
bench dcc at ss_125C_1v71 (design runs) gave 49.92 to 50.75 % at 45 % input, with the input
itself spread from 44.43 to 44.90 % by the kit inverters' mismatch, and settled in 0.51 to
0.71 us. The locked row duty_mismatch runs 20 samples at each corner in CI. The corrector's
mismatch at 40, 45 and 60 % input over two seeds is given below.

Corrector mismatch
~~~~~~~~~~~~~~~~~~

The table gives the corrected duty over device mismatch at 40, 45 and 60 % input, at each corner
and crossing. An entry with 40 samples holds 20 from each of seeds 1 and 2. The mismatch also
reaches the two kit inverters that drive ckd, so the input duty at ckd spreads around its set
value, and that spread is given beside the output. Settling is counted from dcc_en as above, and
the longest time over the samples is given. Every figure is from the schematic.

The figures come from design runs at commit 03ad8d9, one for each corner or crossing and seed
(SEED is 1 or 2):
``signoff sim signoff/isletclk.toml dcc_40 dcc dcc_60 --corner CORNER --samples 20 --seed SEED -j 4``
for the corners, and the same command on ``signoff/crossings.toml`` for the crossings. The samples
are numbered 10001 to 10020 for seed 1 and 20001 to 20020 for seed 2.

.. list-table:: Corrected duty over mismatch (schematic, design runs at commit 03ad8d9, seeds 1 and 2)
   :header-rows: 1

   * - Corner
     - Input (%)
     - Duty at clkout, lowest to highest (%)
     - Input at ckd, lowest to highest (%)
     - Longest settling (us)
     - Samples
   * - tt_27C_1v80
     - 40
     - 49.09 to 50.30
     - 39.78 to 40.12
     - 0.72
     - 40
   * - tt_27C_1v80
     - 45
     - 49.10 to 50.33
     - 44.78 to 45.12
     - 0.62
     - 40
   * - tt_27C_1v80
     - 60
     - 49.18 to 50.49
     - 59.78 to 60.12
     - 0.39
     - 40
   * - ss_125C_1v71
     - 40
     - 49.42 to 51.02
     - 39.38 to 39.89
     - 0.99
     - 40
   * - ss_125C_1v71
     - 45
     - 49.42 to 51.09
     - 44.38 to 44.90
     - 0.83
     - 40
   * - ss_125C_1v71
     - 60
     - 49.73 to 51.41
     - 59.38 to 59.90
     - 0.45
     - 40
   * - ff_m40C_1v89
     - 40
     - 48.83 to 49.94
     - 39.52 to 39.81
     - 0.48
     - 40
   * - ff_m40C_1v89
     - 45
     - 48.87 to 49.97
     - 44.52 to 44.81
     - 0.51
     - 40
   * - ff_m40C_1v89
     - 60
     - 49.02 to 50.17
     - 59.50 to 59.86
     - 0.37
     - 40
   * - ss_m40C_1v71_rc_high
     - 40
     - 48.62 to 50.19
     - 39.95 to 40.69
     - 0.48
     - 40
   * - ss_m40C_1v71_rc_high
     - 45
     - 48.69 to 50.30
     - 44.95 to 45.52
     - 0.29
     - 40
   * - ss_m40C_1v71_rc_high
     - 60
     - 48.88 to 50.43
     - 60.03 to 60.75
     - 0.24
     - 40
   * - ff_125C_1v71_rc_low
     - 40
     - 49.29 to 50.61
     - 39.78 to 40.11
     - 0.91
     - 40
   * - ff_125C_1v71_rc_low
     - 45
     - 49.28 to 50.60
     - 44.78 to 45.11
     - 0.78
     - 40
   * - ff_125C_1v71_rc_low
     - 60
     - 49.45 to 50.77
     - 59.78 to 60.11
     - 0.37
     - 40
   * - ss_125C_1v71_rc_low
     - 40
     - 49.38 to 50.95
     - 39.37 to 39.89
     - 1.09
     - 40
   * - ss_125C_1v71_rc_low
     - 45
     - 49.44 to 51.01
     - 44.38 to 44.90
     - 0.83
     - 40
   * - ss_125C_1v71_rc_low
     - 60
     - 49.70 to 51.29
     - 59.38 to 59.90
     - 0.49
     - 40
   * - ff_m40C_1v89_rc_high
     - 40
     - 48.84 to 49.96
     - 39.52 to 39.81
     - 0.47
     - 40
   * - ff_m40C_1v89_rc_high
     - 45
     - 48.88 to 50.01
     - 44.52 to 44.81
     - 0.48
     - 40
   * - ff_m40C_1v89_rc_high
     - 60
     - 49.04 to 50.13
     - 59.59 to 59.91
     - 0.37
     - 40

Every sample lies within the 48 to 52 % of the duty rows and settles within their 2 us. The
lowest duty, 48.62 %, is at ss_m40C_1v71_rc_high with 40 % input, the highest, 51.41 %, at
ss_125C_1v71 with 60 % input, and the longest settling, 1.09 us, at ss_125C_1v71_rc_low with 40 %
input. The seed 2 set at ff_m40C_1v89_rc_high was run last, at commit c8a119d, whose corrector
bench and runner equal those of 03ad8d9.

Crossings
~~~~~~~~~

The oscillator's slow case is ss at -40 C and its fast case ff at 125 C and 1.71 V, because the
ring's bias follows res_high_po and temperature. ``make crossings`` (``signoff run
signoff/crossings.toml``) runs the shortest bench of every block at the four crossings that the
specification's ranges allow, and the short model bench at each of them at 1.71 and 1.89 V for
rows bandwidth_min, bandwidth_max and phase_margin. Their bandwidth is the -3 dB bandwidth of
the sampled closed loop, taken at both ends of the output range in every band that covers it,
with the band's reset pump code and one code either side, as for the locked rows. The table
gives that configuration's run at commit a8762e0 (schematic with the converter extracted, the
loop rows from the model fitted to the blocks at the crossing). It ended ``SIGNOFF OPEN``, with
rows cp_mismatch and bbpd_offset missed and listed in ``signoff/pending``. The corrector's rows
at 40 and 60 % input are in its table above, and the converter's in its table under "Converter
layout". At tt at -40 and 125 C, ss at 125 C and 1.89 V and ff at -40 C and 1.71 V, design runs
of the same short bench (``tests/cases/icp_fit_*.txt``) give 3.35 to 6.36 MHz and at least
54.8 deg.

.. list-table:: Crossings, make crossings at commit a8762e0
   :header-rows: 1

   * - Figure
     - ss -40 C 1.71 V, R and C high
     - ff 125 C 1.71 V, R and C low
     - ss 125 C 1.71 V, R and C low
     - ff -40 C 1.89 V, R and C high
   * - lowest and highest frequency (MHz)
     - 387.4, 1,115.2
     - 741.8, 1,685.3
     - 697.9, 1,524.7
     - 409.0, 1,233.9
   * - least band overlap (%)
     - 8.55
     - 9.53
     - 8.16
     - 9.18
   * - divider miscounts at 1.2 f_hi
     - 0
     - 0
     - 0
     - 0
   * - pump and ring references ib_cp, ib_vco (uA)
     - 8.37, 12.75
     - 11.61, 13.51
     - 12.48, 14.87
     - 7.94, 11.62
   * - vmid charging 24 pF to 99 % (ns)
     - 676
     - 584
     - 560
     - 702
   * - PFD reset pulse (ps)
     - 244.4
     - 194.5
     - 245.0
     - 156.0
   * - pump mismatch (%)
     - 2.61
     - 5.64
     - 6.30
     - 1.60
   * - filter force settling (ns)
     - 750
     - 513
     - 489
     - 788
   * - BBPD offset (ps)
     - -4.10
     - 7.62
     - -7.62
     - 13.87
   * - duty after correction, 45 % in (%)
     - 49.44
     - 49.98
     - 50.26
     - 49.48
   * - corrector phase margin (deg)
     - 70.0
     - 96.9
     - 91.6
     - 82.5
   * - -3 dB bandwidth of the sampled closed loop, least to largest (MHz), model, at 1.71 V
     - 3.41 to 6.07
     - 3.43 to 5.93
     - 3.36 to 5.56
     - 3.31 to 5.97
   * - the same at 1.89 V
     - 3.58 to 6.31
     - 3.60 to 6.29
     - 3.63 to 5.94
     - 3.52 to 6.27
   * - least phase margin (deg), model, at 1.71 and 1.89 V
     - 55.2, 54.8
     - 56.5, 56.4
     - 55.8, 55.9
     - 54.9, 54.6

Budgets not met
---------------

These figures miss their budget or row in the runs above. Each stands in ``signoff/pending``
with its reason, and ``doc/design_notes.rst`` records the attempts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Measured
     - Budget
   * - charge deviation from a line (own row cp_linearity)
     - tt_27C_1v80, ss_125C_1v71
     - 6.87 %, 14.4 %
     - at most 5 %
   * - bias power
     - tt_27C_1v80, ff_m40C_1v89
     - 0.215, 0.264 mW
     - 0.2 mW
   * - pump power, code 7
     - ff_m40C_1v89
     - 0.653 mW
     - 0.6 mW
   * - detector reset pulse
     - ss_125C_1v71
     - 250.01 ps
     - 150 to 250 ps
   * - band step
     - every corner and crossing
     - 10.5 to 15.5 %
     - at most 10.4 %
   * - KVCO at band ends
     - ss 125 C R and C low, ff -40 C R and C high
     - 124, 258 MHz/V
     - 130 to 250 MHz/V
   * - converter power, largest over the codes (extracted)
     - tt_27C_1v80, ss_125C_1v71, ff_m40C_1v89, ff -40 C R and C high
     - 0.523, 0.522, 0.529, 0.667 mW
     - 0.5 mW
   * - pump mismatch over vctl 0.4 to 1.4 V
     - ss_125C_1v71 and three crossings
     - 1.60 to 6.36 %
     - at most 2 %
   * - dump node against vctl during 2 ns pulses
     - all three
     - 217 to 227 mV
     - a few mV
   * - BBPD offset
     - ff_m40C_1v89 and three crossings
     - 5.3 to 13.9 ps
     - at most 5 ps
   * - aligner span above mid-code
     - ff_m40C_1v89
     - 149.3 ps
     - at least 150 ps
   * - oscillator part of the jitter (model, estimate)
     - tt_27C_1v80
     - 8.14 ps
     - at most 3 ps

Plots
-----

``doc/vco_tuning.png`` shows the oscillator's tuning curves at the three corners (schematic,
``scripts/plot_tuning.py`` from bench model at each corner). It was drawn before the
oscillator's mirror gate took its 20 pF capacitor, which moved the oscillator's figures at tt
by about 6e-5. ``doc/lock_transient.png`` shows vctl and the PFD time error of the settling
run at tt (schematic with one stand-in for oscillator and divider, ``scripts/plot_loop.py``),
from the clean-clone run of ``make test`` at commit 211e5f2. All three plots come from runs
before this release, which held the ring's band-switch nodes (slowing band 6 at ss by 1.8 %)
and started the loop from the ring's lock point at its own channel, and they are not redrawn
yet. ``doc/jitter_by_source.png`` shows the jitter estimate by source (model,
``scripts/plot_jitter.py``) from bench model in the clean-clone run at commit 6016d81 (9.04,
9.53 and 8.93 ps). ``doc/dtc_layout.png``, the drawn converter, is shown under "Converter
layout".
