isletclk datasheet
==================

isletclk is a fractional-N ring PLL for a DRAM PHY on SKY130. It multiplies a 100 MHz reference
to 800 to 1,066.67 MHz, and a duty-cycle corrector delivers the output at 50 %. A DTC between
the divider and the PFD cancels the delta-sigma quantization error, scaled by a sign-error LMS
loop from a 1-bit phase detector.

Every figure below names the run that made it and whether it comes from the schematic, the
model or an extracted layout. In this release all figures are from schematics (transistor
netlists with junction areas and estimated wire loads). No layout has been drawn, the z-domain
model is not built, and no random jitter is given, because ngspice devices are silent in
transient and the estimate from .noise and impulse sensitivity is not built yet.

Operation
---------

At start the logic takes its preset band, charge pump code and converter scale x, and the
modulator runs at NINT + FRAC. Each fbd edge clocks the logic, which sends the modulus for the
fb period after next and the converter code for the next fb edge, both from registers. The
BBPD compares the buffered reference with fbd through the phase aligner, relaunches its
decision on the falling edge of fbd, and the logic captures it on the next rising edge. The LMS
correlates that decision with the ierr that made the converter code for the same edge, two
fbd cycles earlier (P = 2).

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
     - 100 MHz CMOS reference
   * - clkout
     - out
     - 800 to 1,066.67 MHz, drives a sky130_fd_sc_hd__clkbuf_16 and 100 fF
   * - band[2:0], icp[3:0], n[3:0], th[63:0], pa[5:0]
     - in (analog top)
     - codes from the logic, each from a register on fbd
   * - en, force, dcc_en
     - in (analog top)
     - PFD enable, filter force to vmid, corrector enable
   * - fbd, sgn
     - out (analog top)
     - logic clock and BBPD decision

Closed loop
-----------

The closed loop runs at 1,066.67 MHz (NINT 10, FRAC 2/3) from the preset band, pump code 7 and
the converter scale x from the corner's converter bench, with vctl 20 mV above its lock value
and a 300 ps start error. It runs 2 us with a 20 ps maximum step, and the reference steps by
250 ps at 1.2 us. Every analog block is on transistors, and the logic runs through d_cosim and
Verilator, each bridge output driving a kit inverter. The tt and ff figures come from
``python3 scripts/bench_loop.py --corner C`` (``make`` at tt), and the ss figures from the same
bench inside ``make test`` in a clean clone, all on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - Row
   * - cycles in lock before the step
     - 58
     - 70
     - 0 (18 slips)
     - lock_typical, lock: at least 50
   * - PFD time error over the locked cycles (ps rms)
     - 32.9
     - 44.7
     - not locked
     -
   * - settling from the start (ns)
     - 613
     - 484
     - not locked
     -
   * - reference spur (dBc)
     - -66.0
     - -69.4
     - -59.4
     - ref_spur: at most -32
   * - analog power, locked (mW)
     - 3.19
     - 3.08
     - 3.51
     - power: at most 12 at tt
   * - x first and last (optimum)
     - 0.4503, 0.4487 (0.4503)
     - 0.3242, 0.3239 (0.3243)
     - not locked
     -
   * - CPU minutes of the transient
     - 38.6
     - 43.2 (a loaded machine)
     - 52.4 (wall)
     - aim: 30

At ff the figures are from the runner's own netlist. Inside ``make test`` the ff start run
times out, as described under row lock in ``signoff/pending``.

With the converter held at mid-code (``make r1``, tt, first start of the bench) the PFD error
over the last 50 cycles before the step is 517.7 ps rms, against 36.8 ps with cancellation in
the run with the same start. Random jitter is not given, because the noise estimate from .noise
and impulse sensitivity is not built yet and the devices of a transient run are silent.

Block figures
-------------

The figures come from ``signoff sim signoff/isletclk.toml model --corner CORNER`` (the model
bench, which runs every block bench at the corner), on the schematic. A budget is the
architecture's figure for the block, and a row is a sign-off row of the specification.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
     - Budget or row
   * - oscillator lowest frequency (MHz)
     - 622.0
     - 593.3
     - 677.2
     - row range_low: at most 800
   * - oscillator highest frequency (MHz)
     - 1474.2
     - 1368.5
     - 1659.2
     - row range_high: at least 1,066.67
   * - least band overlap (%)
     - 8.95
     - 2.63
     - 16.00
     - row band_overlap: at least 5
   * - largest band step (%)
     - 10.35
     - 11.08
     - 10.51
     - at most 10.4 at tt
   * - least tuning of a band (%)
     - 19.9
     - 13.6
     - 27.0
     - at least 17
   * - band for 1,066.67 MHz
     - 5
     - 5
     - 3
     - 
   * - vctl at 1,066.67 MHz (V)
     - 0.831
     - 1.125
     - 1.121
     - 
   * - KVCO at 1,066.67 MHz (MHz/V)
     - 243
     - 178
     - 333
     - 130 to 250 at tt
   * - oscillator power (mW)
     - 1.21
     - 1.27
     - 1.36
     - 3.5
   * - converter span, 64 units (ns)
     - 4.16
     - 5.78
     - 3.05
     - row dtc_span: at least 2.6 at ff; at most 5 at ss
   * - converter intrinsic delay (ns)
     - 0.82
     - 1.07
     - 0.63
     - at most 1
   * - converter unit (ps)
     - 65.1
     - 90.3
     - 47.7
     - 
   * - converter INL (LSB)
     - 0.71
     - 2.36
     - 0.62
     - at most 1
   * - converter power (mW)
     - 0.21
     - 0.21
     - 0.21
     - 0.5
   * - divider miscounts, moduli 7 to 15 at 1.2 f_hi
     - 0
     - 0
     - 0
     - row divider_moduli: 0
   * - divider power at 1.2 f_hi (mW)
     - 0.23
     - 0.20
     - 0.29
     - 1.5 at 1,066.67 MHz
   * - PFD reset pulse (ps)
     - 190
     - 247
     - 156
     - 150 to 250
   * - PFD clears after a late edge (1 = yes)
     - 1
     - 1
     - 1
     - own row pfd_late_edge: 1
   * - PFD up-minus-dn width within 10 ps (1 = yes)
     - 0
     - 0
     - 0
     - 1
   * - PFD power (mW)
     - 0.096
     - 0.089
     - 0.104
     - 0.2
   * - pump up current, code 7 (uA)
     - 102.6
     - 103.1
     - 102.9
     - 100
   * - pump down current, code 7 (uA)
     - 102.7
     - 101.9
     - 103.2
     - 100
   * - pump mismatch, vctl 0.4 to 1.4 V (%)
     - 1.0
     - 10.1
     - 1.3
     - at most 2
   * - pump power (mW)
     - 0.39
     - 0.38
     - 0.41
     - 0.6
   * - filter R (kOhm)
     - 9.99
     - 11.84
     - 8.42
     - about 10
   * - filter C1 (pF)
     - 23.0
     - 25.8
     - 20.4
     - about 23
   * - filter C2 (pF)
     - 0.81
     - 0.91
     - 0.72
     - about 0.8
   * - force to vmid within 10 mV (ns)
     - 226
     - 266
     - 195
     - at most 1,000
   * - bias reference current (uA)
     - 10.18
     - 11.05
     - 9.99
     - 10
   * - vmid (V)
     - 0.900
     - 0.855
     - 0.945
     - 0.9
   * - bias power (mW)
     - 0.188
     - 0.155
     - 0.232
     - 0.2
   * - bias starts, 1 ns and 10 us ramps (1 = yes)
     - 1
     - 1
     - 1
     - 1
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

Budgets not met
---------------

These block budgets of the architecture are missed in the runs above. None of them is a
sign-off row except band overlap at ss, and each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Measured
     - Budget
   * - band overlap (row band_overlap)
     - ss_125C_1v71
     - 2.63 %
     - at least 5 %
   * - least tuning of a band
     - ss_125C_1v71
     - 13.6 %
     - at least 17 %
   * - converter span
     - ss_125C_1v71
     - 5.78 ns
     - at most 5 ns
   * - converter intrinsic delay
     - ss_125C_1v71
     - 1.07 ns
     - at most 1 ns
   * - converter INL
     - ss_125C_1v71
     - 2.36 LSB
     - at most 1 LSB
   * - pump mismatch over vctl 0.4 to 1.4 V
     - ss_125C_1v71
     - 10.1 %
     - at most 2 %
   * - PFD up-minus-dn width against the phase offset
     - all three
     - 12 to 18 ps off at 100 and 500 ps
     - within 10 ps
   * - BBPD offset
     - ff_m40C_1v89
     - 5.3 ps
     - at most 5 ps
   * - aligner span above mid-code
     - ff_m40C_1v89
     - 149.3 ps
     - at least 150 ps

Plots
-----

``doc/vco_tuning.png`` shows the oscillator's tuning curves at tt (schematic, made by
``python3 scripts/plot_tuning.py``). ``doc/lock_transient.png`` shows vctl and the PFD time
error of the closed transistor loop at tt (schematic, made by ``make loop`` and
``make plots``).
