Design notes
============

Each note records a design failure met while building isletclk, with its cause and the fix.

Benches and tools
-----------------

Corners that were not corners
   The first loop's notes said that the header which sign-off writes for a corner keeps the
   typical transistor parameters and the nominal passives at every corner. That was wrong. At
   ss the header includes parameters_fet_ss, res_high and cap_high, and a probe inverter gives
   61.5, 73.0 and 51.8 ps at tt, ss and ff at equal supply and temperature. The difference came
   from the project's own header copy, which the bench runner wrote for runs outside sign-off
   and which it tested in place of sign-off's, and from the runner including the corner files
   a second time behind sign-off's header. The runner now composes every deck from the header
   and netlist that sign-off writes and refuses to run without them, and every make target
   goes through ``signoff sim``, so ``make`` and ``signoff run`` give the same figures.

A missing logic model did not stop the loop
   ngspice printed that d_cosim could not load the logic's library, then went on simulating
   with undriven codes. The path had been given relative to the wrong folder. The runner now
   fails a run whose log reports a library that failed to load, and every path handed to
   ngspice is absolute.

Bridges slowed the loop by half
   ngspice lowers the truncation tolerance to 1 as soon as an XSPICE device is present, which
   doubled the number of time points of the loop deck. ``set xtrtol=7`` restores the usual
   tolerance. Edge times moved by about 3 ps, which is small against the 100 ps lock window.

Repeated time points in waveform files
   ngspice writes a PWL corner twice at the same time, which the waveform reader refused as
   time that does not increase. The reader now keeps the later of two samples at one time and
   still refuses time that runs backwards.

Overrides that did not override
   ``--param`` values were placed ahead of the deck, and ngspice keeps the last definition of a
   parameter, so a deck's own default won. The runner now places overrides last.

Bench model ran one deck after another
   Bench model took about 21 minutes a corner in the clean-clone CI run, because the
   oscillator's eight bands ran in one deck of 12 minutes, and the kick bench and the
   time-domain runs waited behind it. The oscillator now runs one band a run plus a lock run,
   the pump's charge one control voltage a run, and a small scheduler starts each job once
   the jobs it needs are done, longest chain first. On the same circuits 291 printed figures
   came out identical at tt. KLU was tried on every transient deck and kept only on the pump's
   charge bench (15.1 s against 10.9 s a run); on the ring's decks it gave no clear gain. The
   ring's 60 ns start was not shortened, because its frequency still drifts by 1.5e-4 between
   15 and 60 ns.

   Each oscillator run now stops 11 periods of a known lower-bound frequency after that 60 ns
   start, the kick bench takes 30 kicks in place of 33 and runs its supply step for 100 ns, and
   every deck saves only the vectors it measures. Run beside the old decks at tt this saves
   about 13 % of the bench's CPU time with every figure outside the kick bench unchanged.
   Starting the pump's charge events 10 ns earlier was tried and dropped, because it moved
   cp_charge_dev_pct at 0.9 V from 3.81 to 3.76 %, and a shorter start of the oscillator runs
   was dropped because the ring still drifts by up to 200 ppm there (the mirror gate settles
   over microseconds).

Duty-cycle bench read before settling
   The corrector's bench read duty 0.32 us after the hold, while ctl still moved by up to
   43 mV over the last 0.2 us, and its loop rang with a 50 to 60 ns period. The bench now runs
   for up to 2 us plus 104 cycles, samples ctl once a cycle and calls it settled at the first
   cycle whose next 100 samples stay within 1 mV of it. It prints that time (dcc_settle_us) and
   reads duty and power over the 98 cycles after it. A run that never settles prints an ERROR
   line and no figure.

Closing the loop
----------------

Detector lock-up during acquisition
   With the transistor PFD swapped into the stand-in loop, up and dn both stuck high 64 ns into
   the run and the pump stopped. The reset detector watched the first, clock-gated stage of
   each flop, which returns high as soon as its clock falls, so an fbd edge that came after
   refb had fallen set both flops with nothing to clear them. The block bench never saw it
   because its edges always overlapped. One AOI gate now watches the held outputs and the
   enable. The PFD bench has a case with each input arriving after the other has fallen
   (row pfd_late_edge), and the original circuit is kept as a planted fault.

Reset pulse after the fix
   Watching the held outputs added two gate delays, and the pulse grew to 326 ps at tt and
   423 ps at ss. Folding detection, delay and enable into the one AOI gate and sizing its NMOS
   stack gives 156, 190 and 246 ps at ff, tt and ss.

Flop set again after reset
   At ff the late-edge case passed or failed depending only on the order of the include files.
   The AOI released clr as soon as a flop output fell, before the flop's weak internal latch
   had settled, so a flop whose clock was still high could set again. The AOI's pull-up is now
   weak and long, which holds clr until the latch settles and leaves the timed falling edge
   alone.

Static offset read at the wrong node
   The first transistor loop sat 140 ps off, with fbd ahead of refb. refb is the detector's
   buffered reference output, about 0.1 ns behind refclk, while the detector compares refclk
   with fbd through matched buffers. The loop bench now measures the PFD time error between
   refclk and fbd at the detector's inputs.

Cycle slips during acquisition
   While acquiring, a reference cycle can hold two fbd edges, and the pairing of edges refused
   the whole run. Such a cycle is now counted as a slip, and the lock count starts after the
   last one.

Converter bench at ss
   At ss the first converter lost its first pulse after the operating point at high codes, so
   the bench found no second fbd edge and stopped. It then measured from the second fb edge to
   the last fbd edge. The running pulses were never lost. The bench at speed that replaced it
   pairs every fb edge with exactly one fbd edge and fails otherwise.

Logic bench tested its own P
   The logic testbench passed its own pipeline depth into the logic, so a wrong default in the
   RTL, which the loop uses, went unseen. This was found when a planted fault with P = 3 passed.
   The testbench now instantiates the logic with its own default.

Codes at the operating point
   The logic's co-simulated outputs read 0 until its first evaluation, so after the output
   inverters the operating point was solved with band 7, icp 15, n 15 and D 64. The pump's
   bias node, which carries about 6 pF, then had to settle again after the codes changed, and
   the first transistor loop swung vctl down to 0.4 V before it locked at 643 ns, 55 cycles
   before the phase step. The loop bench now places initial conditions on the code nodes at
   their preset values, which gave 58 cycles and 613 ns. The swing itself remains. The PFD is
   enabled as the logic leaves reset, and the logic's reset synchronizer holds n at NINT for
   its first fbd edges, so fb comes about 0.6 ns early in each of them. The next release of the
   loop bench enables the PFD a few fbd cycles after the logic starts, so that the 300 ps start
   error is the only one.

Operating point at ff
   At ff gmin and source stepping both failed, and ngspice fell back on a transient operating
   point of 10 us by default, in which the ring kept running for more than 12 minutes. The loop
   deck bounds that fallback to 30 ns, which changes nothing at a corner where the ordinary
   operating point converges. With the runner's own netlist the ff loop then ran, but the
   fallback had dropped the initial conditions, so the loop started at 904 MHz and slipped up
   to the phase step. With the netlist that signoff composes, the fallback repeated without
   end and the 40 ns start run timed out after an hour. The start run is now limited to 15
   minutes, and row lock stays open at ff until the operating point converges there.

Ring with no initial state
   The ring has no defined state at the operating point, so ck sat mid-rail, and the ring and
   the TSPC divider together defeated gmin and source stepping at ff. Either block alone
   converged. Note that op ignores .ic, which hid the cause in the first probes. Transistor
   runs of the loop now set ``.ic v(xtop.xvco.a1)=0.6*vdd v(xtop.xvco.b1)=0``, which puts ck
   low, and the ff start then converges with true gmin stepping.

Two co-simulated models in one run
   A second d_cosim model in the same run (Verilator beside Verilator, or beside Icarus) stopped
   ngspice with "Duplicate value 1 in cm_irreversible()" and exit -11. The divider stand-in of
   the settling run is therefore behavioural, and the logic is the only co-simulated model.

Enable pulse at time zero
   The bridged codes read 0 until the logic's first evaluation, so every code, the detector's
   enable among them, pulses for about 300 ps at time zero. The loop analysis ignores enable
   edges before the logic's reset is released.

Start placed 80 ps late
   The reference is placed from a short start run, yet the first compared edge came about
   77 ps later than placed in every run (223 ps against 300 ps in the settling run, -128 ps
   against -50 ps in the transistor run), and the ten-cycle transistor run then locked only 3
   cycles, too few for a locked power window. The placement took the source's edge for
   refclk, but refclk comes through the reference buffer's two kit inverters, 71 to 95 ps
   later (ff to ss). The start run now measures that delay and allows for it. The settling
   runs then started at 302, 288 and 289 ps (tt, ss, ff), and the transistor run at tt started
   at -58 ps and locked all 10 cycles (3.44 mW).

Start placed a whole edge off
   In the clean-clone run of ``make test`` at commit 2ef5e05 the settling runs never locked:
   the first compared edge came 1,156 ps late at tt and 1,650 and 1,565 ps early at ss and ff,
   against the 300 ps aimed at. The start run places the reference from the first compared
   fbd edge, but the main run then moves the reference by about 2 ns, and the sequencer runs
   on refclk, so the modulator's first modulus reached the divider one fbd edge later or
   earlier and the tenth fbd edge moved by one oscillator period (88.54 ns in the start run,
   89.49 ns in the main run at tt). The start run is now repeated with the reference where it
   was placed until the edge holds still within 20 ps, at most four times. Start runs at tt by
   hand reproduced the failed edge with the failed placement (108.46 ns) and held within 15 ps
   at the next placement. The whole loop was not run again with the fix before the release.
   Note that pfd_en itself moves with the reference phase (99.03 ns against 99.96 ns), so
   the preset start is not independent of refclk as the logic's start-up was meant to be.

Start runs pumped by their own reference
   At ff the ten-cycle transistor run was repeated in every run since the converter was
   drawn, because its first compared fbd edge came at 107.92 ns where its start run had found
   107.75 ns. The ring's edges of the two runs agreed within 1.3 ps up to pfd_en at 98.4 ns and
   parted after it. The start run keeps its reference at the 11 ns guess, so one reference
   edge fell 6.7 ns ahead of the compared fbd edge, after pfd_en, and its up pulse sped the
   ring by 173 ps before that edge. The placed run has no such edge. The start runs now hold
   the detector off (``a_pfd_en`` tied high, the logic's enable bridged to a node of its own
   and read there), so the compared edge is the free ring's. Two such start runs at ff, with
   the reference at 11.000 and 7.898 ns, found 107.9188 and 107.9190 ns, and the transistor run
   then confirmed 107.92 ns at its first try. The settling run now also takes one start run and
   confirms it in its own run. In the design run of the loop bench at ff (``signoff sim
   signoff/isletclk.toml loop --corner ff_m40C_1v89``, schematic but for the extracted
   converter) the bench took 20.7 minutes in place of 26.7, no run was repeated, and the
   settling run saw a start error of 295.6 ps in place of 283.8 ps against the 300 ps aimed
   at. With that start its figures moved by what a start 12 ps closer to the aim gives:
   ref_spur from -85.6 to -88.4 dBc, model_match from 9.32 to 7.45 %, and the settled error
   from 9.96 to 9.84 ps. Lock stayed at 68 cycles, and the ten-cycle run read the same count
   and sign, from -49.6 to -50.0 ps at its start and from 14.6 to 14.0 ps at its end.

Codes at zero after the reset edge
   The ten-cycle transistor run at ff moved away from its target (row tran_correction -1),
   because it started inside a pump bias transient. The co-simulation wrapper showed the
   logic's codes from the reset's falling edge on, but Verilator starts the derived core reset
   at 0, so it gives no edge, and the fbd-domain registers took their reset values only at the
   first fbd edge. From 2.3 to 4.9 ns n, band and icp read 0, and the pump's code stepped 7,
   15, 7, 0, 7. When its units came back on, their gate banks shared charge with the bias
   lines: vbn fell from 690 to 365 mV and took about 145 ns to recover, and at vctl 0.74 V
   (ff) vbuf ran up to 443 mV above vctl until about 240 ns. The compared cycles start at
   about 105 ns, so each event added about 12 fC of up charge while fbd led, and the error ran
   from -61 to -125 ps. The wrapper now switches to the logic's codes at the first fbd edge in
   reset. The RTL resets asynchronously, so the chip has no such window. A rerun of the ff
   transistor run with the wrapper fixed read +1 (-56.5 to +52.1 ps).

Counting on a ck edge at ss
   At ss the settling run counted 11 and 9 in place of 10 and 10 in four pairs of cycles, and
   lock was granted for only 21 cycles before the step. The divider stand-in's delay there
   comes near half an oscillator period, so the count boundary, half a period ahead of each fb
   edge, fell on a ck edge. The boundary is now placed midway between ck edges from the median
   lag of fb behind its ck edge, and the same run reads 71 locked cycles with no count error.

Model and transistors apart on the phase step
   Row model_match compares the model's response to the 250 ps step with the settling run's
   PFD error over 40 cycles. In the clean-clone CI run no settling run locked, so it had no
   value. The settled error of the transistor loop carries a pattern of about 40 ps rms, the
   quantization error that the converter leaves (its gain is a few % off), which the linear
   model has no term for. Three attempts, largest difference in % of the step (tt / ss / ff):

   - settled error taken as the locked window's mean: 31.5 % at tt (ss and ff not locked then);
   - the residue fitted to the divider's running phase error over the locked cycles before the
     step and taken out of the cycles after it: 19.2 % at tt on the same run;
   - with the model also taking the pump's charge per event at speed, as bench model does:
     22.1 / 30.9 / 16.4 %.

   The transistor loop crossed zero about three cycles earlier than the model and its tail sat
   about 25 ps higher. The cause was the detector: up minus dn stepped by about 23 ps across
   zero phase error (see the detector notes below), which acts as a bang-bang term beside the
   linear pump. It adds charge in the direction of every error, so the loop closes faster and
   overshoots further. With the detector repaired the tt run gives 13.9 % (fourth attempt). The
   oscillator's fitted control lag was also checked: taking it out of the model moves the tt
   figure by 0.5 %.

   With the detector repaired, the clean-clone run at commit 6016d81 still read 15.8 / 22.4 /
   12.0 %. The remaining difference was the comparison, not a block. The settling run starts
   300 ps off with vctl 20 mV high, and the step comes 95 compared cycles later, when the
   start's tail still lies 28 / 40 / 18 ps above the run's mean over its locked cycles. The
   residual keeps that tail, while the model was a loop settled at zero error. The model now
   starts from the bench's own start error and vctl offset, with every gain from the block
   benches at the same corner, and is taken from its own mean over the same locked cycles. On
   the waveforms of that clean-clone run this gives 4.9 / 7.1 / 5.0 %. Two other attempts on
   the same waveforms did not explain the miss: the pump's measured charge curve in the settled
   model (12.8 / 20.5 / 13.2 %), and that curve added to the started model (3.8 / 5.4 / 6.7 %,
   worse at ff). The pump's charge does bend across zero (about 120 uA across +-0.1 ns against
   a fitted 106 uA at ss), but it is not what set the figure.

Preset off the ring's lock point
   The loop bench set its preset control voltage and the stand-in's gain from a straight line
   through the lock band's ends. At 866.67 MHz that line lay 11 to 13 mV above the ring's
   measured lock point (tt and ss), and the band's mean slope 1.3 to 1.6 % above its local
   slope at tt, so the ten-cycle transistor run, started at that preset, began off frequency.
   The ring bench now has a channel mode that walks from a band to the channel's band in 12 to
   16 ring runs, in place of the 40 of the whole sweep, then finds the lock voltage by secant
   steps and the local slope over +-50 mV at the run's own channel. These set the preset and
   the stand-in, the pump runs at the band's code, and the ten-cycle run starts from the
   settling run's end state (vctl, the filter's zero node, x, band and pump code). The logic
   has no preset for the aligner, so pa starts at 32 where the settling run ended near 35.

Ten-cycle run started off its lock
   The first ten-cycle runs from the settling run's end state took vctl and the filter's zero
   node at one instant 2 ns before the last reference edge. At ss_125C_1v71 and 1,066.67 MHz in
   the clean-clone CI run at commit 7c40c91, zero lay 1.4 mV below vctl, and once the resistor
   equalized them the ring ran slow, so the error ran from -49 to +47 ps about a settled -8.6 ps
   and tran_correction read -1. Averaging over the run's last twelve cycles did not remove it:
   0.4 us after the phase step the filter still carries the step's recovery current, with vctl
   1.3 to 2.3 mV above the zero node at the three corners, and the error then ran from -68 to
   +49 ps (design runs). The model gives a smooth return from -60 to -10 ps over the same ten
   cycles. Over the twelve locked cycles before the step the two nodes lie within 1.1 mV of
   each other, and the ten-cycle run now starts from that settled state.

Loop run time
   The 2 us transistor loop took 35 to 40 CPU minutes at one corner on the first blocks. With
   the digital top in the loop and the repaired pump, the two-run form of the specification
   takes about 70 to 80 CPU minutes a corner: 13 for the block benches, 68 to 80 for the
   settling run with behavioural oscillator and divider, and 17 for ten reference cycles on
   transistors. The stand-ins save only about 27 %, because device evaluation of the pump,
   PFD, converter, BBPD, corrector and the 81 kit inverters takes about three quarters of the
   time, and 28 % of the time points are rejected. The settling run now carries its phase
   step at 1.05 us and stops at 1.47 us. With the divider stand-in's flops slowed to 30 ps the
   settling run at tt rejects 20 % of its time points in place of 28 % and took 1,484 s of
   analysis in place of 1,664 s. The block benches now sweep the oscillator one band a run
   beside the other blocks.

   The block benches, the settling run and the transistor run now share one schedule. The
   oscillator, divider and converter benches that the runs need come first, and the other
   benches run beside the two runs. The transistor run's ten cycles stand for its second start
   run, which saves one 120 ns run on transistors, and the run is repeated only where its first
   compared edge moved. At tt the settling run then started 10.5 minutes into the bench in
   place of 18. The settling run's own time then fell with the single stand-in for oscillator
   and divider (see Stand-ins). In the clean-clone run at commit 6016d81 the settling runs took
   17 to 22 minutes of analysis, but the spec check still took 69 minutes: the loop benches
   started 18 minutes in, behind bench model and the duty-cycle mismatch runs, and the
   transistor runs at tt and ff were each run twice, because their first compared edge moved
   by 57 and 94 ps once the reference was placed.

   The start runs now begin from a reference at 11 ns, near where placement ended at every
   corner, in place of 5 ns. A reference moved by 5.7 to 7.8 ns shifts the logic's code
   changes against the ring's edges, and that moved the compared edge by up to 190 ps. From
   11 ns the settling run's placement holds after its second start run, and the transistor
   run moves the reference by about 0.2 ns, so the ten-cycle run confirms it (design run at
   ff_m40C_1v89). Seeding the transistor run from the settling run's placement was tried
   first and dropped, because at ss the stand-in's first compared edge lies 5.4 ns from the
   transistors'.

   With these changes and the shared block runs below, ``make test`` took 48 minutes in the
   clean-clone run at commit 211e5f2 (spec check 39, faults 8), against 93. The loop benches
   started 11 minutes in, no transistor run was repeated, and the loop bench took 39 to 49
   CPU minutes a corner. At ss the settling run still needed three start runs, because its
   placement lies at 7.9 ns, 3.1 ns from the first guess. The remaining 3 minutes over the
   45 aimed at lie in the settling runs' start runs and in the duty-cycle mismatch runs that
   signoff starts ahead of the loop benches.

Bench run times
   Every run is bounded by simulated time or a cycle count, and the only wall-clock bound is
   each bench's minutes in ``signoff/isletclk.toml``, at least three times its measured time
   on a 2-core machine. A clean-clone ``.ci/run`` at commit c149b0c took 51.9 minutes on 8
   cores and 229 CPU minutes, which a 2-core machine could not finish within CI's 120
   minutes. Bench loop took 119 of those CPU minutes, bench model 55, the corrector's runs 36
   and the short model form 12, and at ff the ten-cycle transistor run was run twice.

   Each bench now runs no more simulations side by side than the cores it may use
   (``worker_count`` in ``scripts/spice_run.py``): bench loop three and bench model two (the
   Makefile's MODEL_WORKERS) on 8 cores, and two each when held to 2 cores. signoff itself
   counts a command bench as one core, so on 2 cores two multi-worker benches side by side
   still run up to four simulations at once. These changes cut the CPU time:

   .. list-table::
      :header-rows: 1

      * - Change
        - CPU effect
        - Figures it touches
      * - The loop bench's start runs hold the detector off, and the settling run confirms
          its one start run in its own run (see "Start runs pumped by their own reference")
        - the repeated ten-cycle run at ff (5 to 7 CPU minutes) and one settling start run
          a corner (about 1 minute)
        - the settling run's start error moved toward the 300 ps aimed at (283.8 to 295.6 ps
          at ff), and with it ref_spur, model_match and the fractional spur at ff (design
          note above); tt and ss moved within their run-to-run spread
      * - The short model form runs the converter on its held codes alone, leaves out each
          band's 0.9 V point and the drift runs at the lock point, which its one figure never
          reads (design runs at tt, two workers)
        - 9.71 to 6.75 CPU minutes a run, run twice in CI (its row and the pump fault)
        - none; every figure that it still prints is identical to the last digit
      * - The loop bench's converter run holds each code alone, since the preset and the
          model take only the static curve
        - about 0.5 CPU minutes a corner
        - none; the held-code figures are the whole run's
      * - The corrector bench aims each pause at the end of its settling candidate, resumes
          each scan where the last began, and skips gmin stepping, which failed on every run
        - 7.7 % of the iterations of a run (32.9 to 28.8 CPU seconds measured)
        - none; every figure of 21 runs is identical to the last digit, and the margin
          bench's waves are identical byte for byte
      * - The loop bench's decks (start, settling and ten-cycle runs) are solved with KLU in
          place of the default sparse solver
        - 90 to 60 CPU minutes for the loop bench at three corners in CI (a start run at tt
          from 191 to 126 CPU seconds, at ss from 167 to 105, run side by side)
        - the loop rows only, because the block runs keep their solver, and every block
          figure is identical to the last digit; at tt and ss the loop figures moved within
          their spread (model_match 5.33 to 6.27 % at tt); at ff the settling run's start
          error moved from 295.6 to 314.7 ps, within the placement's 20 ps, and with it lock
          from 68 to 70 cycles and model_match from 7.45 to 9.21 %

   Three attempts were recorded against the 150 CPU minutes, and the row stays on the pending
   list with its best figure. The first is the set of cuts at commit a7fd033 in the table
   above. The second, a larger time step in the settling run, was dropped: at 100 ps in place
   of 50 ps it saved 3 % of the run at ff and the loop then never locked. The third is the KLU
   solver of commit a65a658, with a second part that was dropped. The loop's operating point
   took up to two thirds of a start run (335 of 496 s at ff in CI at a7fd033), because gmin
   stepping failed there after about 5,000 iterations before source stepping found the point.
   Skipping gmin stepping (``optran 1 0 1``) left the ten-cycle run at ff identical byte for
   byte and cut its operating point from 165 to 27 s, but at tt and ss source stepping then
   failed and the transient operating point ran the ring instead, which took longer and
   changed the start. The per-run CPU seconds that every simulation now prints
   (``scripts/spice_run.py``) show what is left: at tt in CI at a65a658 the settling run took
   376 s, its start run 104 s, the ten-cycle run 173 s and its start run 160 s, and bench
   model's longest runs are the converter (152 s at ff), the ring's impulse sensitivity
   (147 s) and lock point (137 s) and the eight band runs (30 to 43 s each). Solving bench
   model's decks with KLU saved about 5 % at ff, within the spread of two runs of the same
   deck, and moved the converter's delays by up to 3 ps, so it was not kept.

   .. list-table:: CPU minutes in the clean-clone runs of ``.ci/run``
      :header-rows: 1

      * - Bench
        - c149b0c, 8 cores
        - a7fd033, 8 cores
        - a7fd033, 2 cores
        - a65a658, 8 cores
        - Minutes
      * - loop, three corners
        - 119
        - 89.9 (29.3, 26.2, 34.4 at tt, ss, ff)
        - 86.4 (29.5, 26.3, 30.6)
        - 60.3 (20.0, 17.1, 23.3)
        - 150
      * - model, three corners
        - 55
        - 58.4
        - 49.3
        - 59.4
        - 90
      * - corrector, 72 runs (dcc, its 60 samples, dcc_40, dcc_60, dcc_margin)
        - 36
        - 40.8
        - 35.3
        - 41.7
        - 10
      * - model_short, tt
        - 12
        - 8.1
        - 7.3
        - 7.3
        - 45
      * - pfd, logic and the planted faults
        - about 7
        - 3.8 plus the pump fault's short form
        - 2.0 plus the pump fault's short form
        - 2.2 plus the pump fault's short form
        - 10
      * - ``.ci/run`` in all (user and system, from ``times``)
        - 229
        - 211
        - 191
        - 182
        -
      * - ``.ci/run`` wall minutes
        - 51.9
        - 42.1
        - 99.0
        - 35.3
        -

   At a7fd033 the spec check took 2,213 s and the faults 236 s, and ``.ci/run`` took 42.1
   minutes. The loop benches started about 11 minutes in, behind bench model and the
   corrector's mismatch runs, which come first in the specification's rows, and the loop at
   ff took 27.4 minutes. Bench model and the corrector read more CPU than before with no
   change of their work, because every bench runs slower when all 8 cores are busy (bench
   model took 16.2 CPU minutes at ff run beside one other bench, and 20.7 in CI).

   The same commit held to 2 cores (``taskset -c 0,1``, so signoff takes ``-j 2``) gave every
   figure of the 8-core run to the last digit, and took 99.0 minutes and 191 CPU minutes
   (spec check 5,564 s, faults 283 s). The loop benches started 42 minutes in, and the loop
   at ff started only when the tt and ss loops had ended, so it ended the spec check alone on
   one slot. The longest bench there took 28.6 minutes against its 150, so every bench's
   minutes hold at least three times its 2-core time.

   At a65a658 on 8 cores the spec check took 1,808 s and the faults 217 s, and ``.ci/run``
   took 35.3 minutes and 182 CPU minutes. The loop benches started about 10 minutes in and
   took 15.4 to 19.8 minutes, and the loop at ff again ended the spec check. The 2-core run
   was not repeated at this commit.

   CI still uses more than the 150 CPU minutes aimed at. What is left is mostly work that
   rows read: bench model's block runs (about 20 CPU minutes a corner), the 60 corrector
   samples (35), the settling run (about 6 a corner with its start run), the ten-cycle
   transistor run and its start run (about 3 each), the loop bench's own block runs (about 6
   a corner) and the short model form, run twice. The next cuts in reach are a ten-cycle run
   that places its own reference after the first free fbd edge, which drops its start run, a
   loop operating point that converges without gmin stepping at every corner, and a
   corrector that settles sooner.

Block runs done twice
   Bench model and the loop bench ran the same oscillator, converter, pump, detector,
   sampler, bias and filter benches at each corner, and the planted pump fault ran them all
   again at three corners. A cache of block runs in build/cache, keyed by a digest of the
   composed deck, took make test from 93 to 48 minutes, but then one bench and a fault's copy
   read what another bench wrote, and the key left out the kit's model files and the
   simulator. The cache is gone, and each bench now runs only what it uses. The loop bench
   runs the ring at its own channel, the pump at its code, the filter, the converter, the
   sampler and the divider's constant start, in about 2.5 minutes in place of the whole block
   set. Bench model has a short form with the block benches that the bandwidth and margin
   sweep reads, and the pump fault reruns that form alone at tt.

   The loop bench's divider run is the constant start of the divider bench at the loop's
   frequency, whose delay is within 0.3 ps of the whole bench's. Bench model still switches
   every modulus above the top band.

Cancellation and spur windows that opened before calibration
   Bench model took its cancellation and spur figures from one window that opened 2,000
   reference cycles after the channel write, at 1,066.67 and 933.33 MHz only. At ss, cal_done
   rose at cycle 2,073 for 10 + 2/3 and at 6,172 for 9 + 1/3, so part of each window came from
   a loop that was still calibrating. The 10,000-cycle window also gave the spur search a lower
   edge of 50 kHz, above the 48.8 kHz line of 10 + 1/2048 and the 12.2 kHz line of 10 + 1/8192.
   Each run now finds the rise of cal_done (or of lock, for the run without LMS, which never
   calibrates) in its own record, and its window is the run's last cycles, which must open
   after that edge. A run in which the state never rises, or falls again, gives no figure and
   fails the bench. CI measures 10 + 2/3, 9 + 1/3 and 8 + 1/128, and qn_cancel_db and
   frac_spur_dbc are the worst of them. ``make model-channels`` adds 10 + 1/2048 and
   10 + 1/8192 with 100,000-cycle windows, so its spur search reaches 10 kHz. The tracking runs
   were lengthened to 14,096 cycles, because at ff cal_done rose 82 us after the write, inside
   the old average. The 10,000-cycle window reads 3 to 7 dB less cancellation than the
   100,000-cycle one at the same channel (design runs at the three corners on the logic before
   its repair), and a 0.48 MHz line that the short window sees at 10 + 2/3 and 9 + 1/3 is gone
   in the long one, which suggests that x still moves after cal_done. This is not analysed yet.

Time-domain cases one after another
   Bench model's fourteen runs of the model with the RTL ran in one simulator process, which
   took 110 s at tt. They now run in three processes of about equal length, in 48 s. A case in
   a shared process then gave other figures than alone (lock_933_us 21.875 us against
   22.145 us). Each run stops its reference clock on a rising edge, so refclk was left high,
   and the next run had no rising edge at its origin and started a reference cycle behind its
   plant (t_start 255 ns in place of 245 ns). The harness now drives refclk low with reset
   before every run, and a test runs one case alone and after another in one process and
   requires identical records. At tt this moved lock_us from 30.825 to 31.035 us, x_err_pct
   from 1.23 to 1.28 % and frac_spur_dbc from -58.24 to -58.75 dBc (model, bench model at tt
   with the same block figures).

Unlike spur measures compared
   The loop bench first printed the model's fractional spur beside the settling run's as one
   measure. The model records vctl once a reference cycle at the fbd edges, while the settling
   run's figure fits the whole vctl waveform, which read 2.8 dB apart on the same tt run. The
   bench now also prints the settling run's vctl read at its own fbd edges
   (frac_spur_sampled_dbc), the measure that the model's figure uses.

Model channels rounded from decimal frequencies
   The model ran its fractional cases at 1,066.67e6 and 933.33e6 Hz, whose 20-bit fractions
   (699054 and 349490) are about 3 ppm off 10 + 2/3 and 9 + 1/3 (699051 and 349525). The
   modulator then runs a long pattern in place of the period-3 one, and the largest spur moved
   by 6.6 to 7.2 dB (model runs at tt with the RTL). The model now runs 3,200/3 and 2,800/3 MHz.
   At tt this moved frac_spur_dbc from -58.75 to -51.7 dBc and qn_cancel_db from 22.8 to
   19.2 dB (model, bench model at tt). The logic bench keeps its decimal channels, because its
   checks judge the logic at any programmed channel.

Stand-in figures in the short form
   The first short form of bench model filled the detector, divider and bias figures, which
   the loop sweep never reads, with placeholder numbers, because the fit demanded them.
   ``from_figures`` now fits the loop alone on request and leaves those fields NaN, so that
   a model run that comes to read one gives no figure.

Detector bench read in the fifth cycle
   The detector bench ran 60 ns per offset and read its edges in the fifth cycle. The
   detector keeps no state from cycle to cycle, but the first cycle after the operating point
   is not settled (197.94 ps of overlap at tt against 195.88 ps later), so the edges are now
   read in the second cycle, which agrees with the fifth within 0.03 ps at tt, ss and ff. The
   bench's time points fell from 47,305 to 17,245. Saving fewer vectors exposed a fault of the
   late-edge cases: ``if $late eq fbd`` read fbd as a vector name, which existed only while
   every vector was saved, so with ``.save`` the same case ran twice. The cases are now chosen
   by number. A larger time step was tried and dropped, because at 25 ps the reset pulse moved
   by 0.9 ps.

Charge bench idle first period
   The pump's charge bench waited 10 ns after the operating point before its first event. The
   events now start 3 ns in, which moves no event's charge by more than 0.5 fC and
   cp_charge_dev_pct at 0.9 V from 3.21 to 3.07 % at tt, with 13.6 % fewer time points. A
   largest step of 30 to 100 ps, trtol=1 and a tighter reltol with a longer step were tried and
   dropped, because each moved cp_charge_dev_pct by 0.5 to 1.4 points or scattered the charge
   at 0.1 ns by 1.5 fC.

Duty and divider steps
   The corrector's bench keeps its step of a fiftieth of the period. The step is an exact
   fraction of the period, so every cycle's crossing falls at the same point of the time grid
   and the interpolation error does not average out over the 20 measured cycles; a step of a
   fortieth moved the input duty by 0.20 points. The bench now saves only its measured
   vectors and solves with KLU, about 8 % faster. Its run length stays, because 20 ns less
   moved the ss duty by 0.06 points. The divider's delay error grows as the square of the
   largest step in picoseconds, not as a share of the period, so its largest step is now an
   absolute 18.75 ps, the step at 1,066.67 MHz, which makes bench model's divider run 9 to
   26 % shorter with the delay within 1.9 ps.

Oscillator runs kept at 60 ns
   A 40 ns start for the oscillator's band points saved 14 to 17 % of their time points with
   every band figure within 0.1 % and gain within 1 %, but it moved the lock voltage by 20 to
   90 uV, and that alone moved the step bench's fitted lag by one step of its 2.3 % grid and
   the kicks' mean sensitivity by 8 % at ss. The floating nodes of the open band switches
   charge through their junctions for microseconds, so the frequency still creeps at the skip
   (1,340 ppm from 60 to 200 ns for band 7 at 1.4 V at ss). Kicks from 30 ns, 200 steps a
   cycle for the kick bench and an earlier or finer vctl step were tried and dropped for the
   same reason. One shared start-up per band was dropped, because settling vctl through 10
   kOhm and 1 pF to 0.1 % of a gain takes about 46 ns a point.

Oscillator and bias
-------------------

Control path out of saturation
   A single degenerated NMOS fed vctl's current into a PMOS diode mirror. The diode drops 1.2 to
   1.3 V, so the NMOS entered triode above vctl = 1.1 V and KVCO peaked at 394 MHz/V at lock.
   A degenerated low-threshold steering pair, whose reference side draws straight from the ring
   supply, replaced it.

Band decoder too large
   A static-gate decoder of the band code took 34 devices. Pass-gate networks driven by the
   inverted bits brought the oscillator to 65 devices in all.

Duty of ck
   The level shifter's weak pull-up shortened the high time to 38 %. Lower trip points in the
   inverters after it give 48 % on ck and about 52 % on ckd.

Start-up device at ss
   The kit has no valid model bin at ss for a 0.42/20 um PMOS (a fatal parameter check). The
   start-up pull-up uses L = 10 um instead.

Band overlap at ss
   At ss each band tunes only 13.4 %, because the steering resistor is high there, and band
   steps widen to 11 % because the MIM capacitors are 11.5 % high while the MOS parasitics are
   not. Overlap is 2.5 % against 5 %. Raising the steering current lifts KVCO at tt above
   250 MHz/V, and a wider control device gave only 14.6 % of tuning. MOS band capacitors that
   track the parasitics, or a control stage that works down to 0.4 V, are the next candidates.

vmid at ss
   A 12 kOhm / 12 kOhm divider took 1.16 us to bring 24 pF to 99 % at ss. It is now
   10 kOhm / 10 kOhm.

Oscillator current followed R and temperature
   The beta multiplier's copy for the ring ranged from 6.5 to 18.1 uA over the corners and the
   crossings, because it goes as 1/R squared and rises 60 % from cold to hot. The ring's
   current now comes from a Vgs/R loop with a small share of the core current, which gives
   10.5 to 16.0 uA and falls 16 % from cold to hot. The loop's output device needs about 0.2 V
   across it, which a standard PMOS diode could not leave at ss and -40 C (1.28 V drop), so
   the oscillator's mirror is now low-threshold.

Flat tuning below 0.6 V
   The low-threshold steering pair's tail fell into triode at low vctl, which left 10 MHz/V in
   band 0. A native pair referenced to vdd/2 replaced it, and band 0 at tt now gives 128 MHz/V
   at 0.4 to 0.5 V and 117 MHz/V at 1.3 to 1.4 V.

Tuning fell at hot, low-R corners
   The ring's fixed current drooped as its supply node rose towards 1.4 V. A wider mirror of
   2 um length and xhigh_po degeneration, whose negative temperature coefficient offsets it,
   keep each band's tuning at 18.3 % or more everywhere. KVCO still reaches 124 and
   258 MHz/V at two crossings, because the ring current follows R to the power -1.2 while the
   steering follows 1/R of its degeneration.

Ring lost its edges at ff, hot
   With low-threshold ring NMOS, vring fell to 1.01 V at vctl 0.4 V and bands 4 to 7 gave no
   edges. The ring NMOS are standard threshold again, and the level shifter's inputs are
   low-threshold.

Oscillator control lag
   A 10 mV vctl step lifted the steering reference by 1 mV, and that node, a few pF on a 10 uA
   diode, took about 35 ns to recover, so the frequency followed vctl with a 37 ns lag and the
   phase margin at tt was 27.7 deg in the model. The pair's other gate now has its own
   reference, and 80 % of a step follows at once with the rest in 9.9 ns.

Oscillator noise from the supply mirror
   The ring's supply mirror multiplies the noise of its reference diode and of the bias feed
   by about 33.5 squared in power. Three estimates gave 73.9, 18.6 and 21.8 ps against the
   12 ps of row jitter, and two faults of the estimate hid where the noise came from. The bias
   output device was copied with its gate and source held, although the Vgs/R loop holds both
   and suppresses its noise, and that one device gave about 86 % of the mirror's noise power.
   The supply sources were also reduced to white plus 1/f from their 10 kHz and 100 MHz points,
   which read the shelf below the mirror's pole about 2.5 times low at 1 MHz, where the loop
   passes most oscillator noise. The estimate now copies the whole Vgs/R loop and integrates
   the supply spectra as measured at four points a decade, which gives 14.1 ps for the
   unchanged oscillator at tt. Most of what remains in the loop's band is the thermal noise of
   the reference diode. A 20 pF MOS capacitor from the mirror gate to vdd lowers the mirror's
   pole from about 2.4 to 0.7 MHz and gives 8.97, 9.48 and 8.87 ps at tt, ss and ff. A series
   resistor ahead of the capacitor only adds its own noise for the same settling time, because
   the diode's 1/gm of about 8 kOhm already forms the filter.

Mirror gate start-up
   After a fast supply ramp the mirror gate starts at vdd and only the 13 uA reference pulls
   it down, so the gate slews before it settles and the start takes about ten time constants.
   With 20 pF added, the ring current after a 1 ns ramp is 0.28 %, 1.32 % and 0.05 % low at
   2 us and 0.025 %, 0.19 % and 0.002 % low at 2.56 us (tt, ss, ff), when the sequencer
   leaves BIAS_WAIT. More capacitance would miss that window at ss. A capacitor to vss would
   start fast, but the gate would no longer follow vdd and the ring current would carry the
   supply's ripple.

Floating band-switch nodes
   An open band switch left its nodes floating, so the charge that the start state put on the
   band capacitor, and the ring's swing pumping it through the switch junctions, set their
   level. The loop starts the ring with its first stage the other way round from the ring
   bench, and at ss_125C_1v71 (band 6, 0.679 V) that alone put the ring 0.20 % apart, 868.35
   against 866.62 MHz over 60 to 80 ns, drifting up for microseconds in both cases (scratch
   decks with the ring bench's surroundings, schematic). At tt the two starts were 0.035 %
   apart. Every switch node now has a 0.4 uA sink to ground from one eighth of the reference,
   which settles its level within 20 to 40 ns of either start and also holds a closed switch's
   node at ground, so no decode is needed. The sinks load the open capacitors and slow band 6
   at ss by 1.8 %. The oscillator bench prints the lock band's drift from 60 ns to 1 us
   (vco_drift_ppm), which is -145 ppm at tt and -379 ppm at the ss -40 C crossing after the
   fix, a drift that the switch nodes no longer explain (see the next note).

Start kick on the ring's mirror gate
   The drift left after the switch nodes were held came from two filtered nodes. At a start
   the ring supply vring steps 47 mV down from its operating-point value (1.400 V at the ss
   -40 C crossing) to its running level. mfix's gate-drain capacitance carries about 1.1e-3 of
   that step onto the mirror gate ibias (-50 uV, settling with 169 ns), and mpairb about 0.6 %
   onto the steering reference vref (-300 uV, 151 ns). The ring runs up to 400 ppm fast at
   60 ns and settles within about 1 us. About 25 nodes were probed over 1 us, and the band-switch
   nodes, sinks and bias nodes stay within about 1 uV. The circuit keeps this settling, because
   the gate pole must stay below the loop bandwidth for noise, mfix has 0.3 V of headroom with
   no room for a cascode, and BIAS_WAIT (2.56 us) lets a real start settle before the loop
   closes. The ring bench now holds both nodes on 1 uF through a switch until 20 ns, which is
   right because their operating-point values are their running values (ibias 0.884681 V at the
   start and at 1 us). Every sweep, walk and lock run reads the settled ring from 60 ns, and the
   bench prints vco_read_offset_ppm, the held read against the free ring at 1 us (within 12 ppm
   at the three corners and four crossings), beside vco_drift_ppm, the free start's drift
   (-153, -13 and -187 ppm at tt, ss and ff). ``benches/vco_step.sp`` and
   ``benches/vco_isf.sp`` still start free, and their share of this drift is not checked.

Lock search divided by zero
   At ss at 1.89 V the ring's lock search reached the top of band 7 twice, so two secant steps
   read the same frequency and the next step divided by zero, which voids the run. The step now
   holds its point once two runs read within 1 kHz of each other.

Six-digit ratios
   ngspice's ``$&vec`` substitution keeps six digits, which rounds a frequency ratio in
   9.4 ppm steps. The drift and read-offset ratios are taken from the runs' own vectors.

First crossing after a delay
   ``meas ... rise=1 td=`` placed an edge that fell within one time step after the delay 1.3 ps
   early, which moved a 32-period window by 45 ppm. Every window starts at the second rising
   edge, as the sweep's already did.

Ring slower at the loop's time step
   With the switch nodes held, the ring in the loop still ran 0.05 % slower at ss than the ring
   bench at the same control voltage, because the loop's transistor runs used a largest step of
   20 ps and the ring bench 12 ps. Over the ten-cycle run that offset adds about 6 ps a cycle,
   and the error ran from -65 through the settled -5 ps to +39 ps, so tran_correction read -1.
   The loop's transistor runs now take the ring bench's 12 ps.

Bench window too short
   A 20 ns window could not hold 10 edges below 500 MHz, so the oscillator bench measures over
   30 ns.

Detector, pump and filter
-------------------------

Sampler offset
   The first sampler compared fbd with its complement on the refb clock, so an fbd up to 100 ps
   late was still called early. The input pair now compares the aligned fbd edge with the
   delayed refb edge, with a dummy that matches the clock load.

Reset pulse too long
   A 10 kOhm and 20 fF delay in the PFD reset gave 580 ps, because every rising edge through a
   sky130 PMOS is slow. The gate loop alone gives about 180 ps, so the RC became a small trim.

BBPD load skewed the PFD
   The sampler's load on refb offset the PFD by about 10 ps. The PFD flop now has its own
   buffered copy of the reference, with a matching dummy on the fbd side.

PFD gain error at ss
   A flop set shortly before the reset clears faster than one set long before, because its qb
   is still falling. This leaves 8 to 10 ps of gain error at ss, 0.1 ps beyond the bench's
   10 ps check. Wider qb and q pull-downs reduced it but did not remove it.

Step in up minus dn across zero
   The pulse of the input that arrived second was 15 to 22 ps shorter than at zero offset, so
   up minus dn stepped by 21 to 27 ps across zero at every corner, and the pump's charge had a
   slope of 117 uA across +-0.1 ns against 99 to 103 uA elsewhere at tt. The flop set second
   had not reached the rail when clr fell (q at 1.46 V against 1.78 V) and cleared about 10 ps
   sooner. The reset gate is slower when both inputs arrive together, but that delays up and
   dn alike. The q pull-up is now 6 um, the g2 stack 4 um and the q pull-down stack 6 um, so q
   reaches the rail and falls steeply from any level. The step is now 8.6, 10.3 and 6.4 ps at
   tt, ss and ff, the slope across zero 110.6 uA, and the detector's power 0.124 mW in place
   of 0.096 mW at tt. The pump's charge per ps between 190 and 290 ps pulses, about 6 % above
   its long-pulse average, is what remains of the bend.

Late edge lost at ss
   With the stronger flops, the 0.42/0.6 release devices of the reset gate left clr at 0.8 V
   4 ns after a reset at ss, so the next fbd edge was missed and up stuck high. The release
   devices are now 1.5/0.6 (enable) and 0.84/0.6 (q inputs), and the g1 pull-down 1 um, so the
   latch settles before release.

Pump bias after a code change
   A change of the pump's current code pulls vbn down by up to 320 mV and ib_cp up by 90 mV,
   because the units' gate banks share charge with the bias lines, and vbn takes about 145 ns
   to recover through the 10 to 12.5 uA references. At vctl 0.74 V the dump buffer cannot
   hold the surplus, and vbuf runs up to 443 mV above vctl for up to 240 ns. The sequencer's
   BAND_SETTLE (320 ns) covers a band change, but a preset start (START_PRESET to ACQUIRE) has
   no wait. Keeping the unit gates on their bias lines and switching the units' drains is the
   direction, not taken yet (pending row cp_code_step).

Reset pulse spread
   The stronger flops shortened the reset pulse. Slowing the reset gate's pair to 1.8 um gave
   147 ps at ff and 250 ps at ss. A kit poly resistor under a 3 um pair spreads less over the
   corners and gives 151 and 250 ps.

Unequal switch loads in the pump
   The PMOS switches load up and upb about twice as much as the NMOS switches load dn and dnb,
   so the up pulse was narrower. The up drivers are trimmed to 0.85 times their first size.

Pump buffer range
   A five-transistor buffer with a PMOS diode load could not follow vctl above 1.1 V. A folded
   cascode with NMOS and PMOS input pairs holds the offset within 3 mV from 0.3 to 1.5 V.

Cascodes after the switches
   With the cascodes after the switches, the switched node floated down while off and took a
   fixed extra charge from vctl on every pulse. The order is cascode, then switch, with the
   buffer holding the off branch.

Switch charge injection
   Injection added about 2.5 % of mismatch. Half-size antiphase dummy switches bring it to 1 %
   at tt.

Pump headroom at ss
   At ss and vctl = 1.4 V only 0.31 V is left for source, cascode and switch, so the up current
   drops by 8 to 10 %. Wider sources and a higher cascode bias reached 8.9 %, so the pump's
   2 % window is 0.5 to 1.27 V at ss.

Force settling
   One force gate on vctl took 1,027 ns at ss, because C1 charges through R. A second gate on
   the node between R and C1 brings it to 195 to 266 ns.

Buffer bias shared with the pump
   The dump-node buffer's tails and folding sources hung on the pump's ibias and vbn. The tail
   of the pair that is off sits in triode, so its gate follows its source as vctl moves, and
   each 2 ns pulse moved ibias by about 5 mV, which shifted the pump current by about 9 % for
   the 100 ns that the line takes to settle. This was the kick of 30 to 45 mV per PFD event
   that the loop showed. The buffer now has its own bias diodes, its cascode gates take their
   bias through 100 kOhm and 0.2 pF, its tails are 50 uA and vbuf carries 4 pF. The charge
   bench's deviation at vctl 0.9 V fell from 8.7 to 3.8 % at tt and from 9.6 to 6.3 % at ss.

Up compliance with ripple
   At vctl 1.2 V, repeated 2 ns up pulses carry vctl to about 1.5 V on C2, beyond the up
   stack's headroom (the static 2 % edge is 1.42 V at ss and 1.55 V at tt), and the up charge
   falls 13 % at tt and 30 % at ss. Three attempts at the cascode bias gave 22.4, 17.0 and
   14.7 % at ss, the last two by unbalancing code 15. A steering switch that acts as the
   cascode is next. It changes the load on the PFD's outputs.

Stop time on a source edge
   The charge bench stopped with "timestep too small" on every second run when its stop time
   fell on a source edge. It now stops at 70.75 ns, clear of every edge.

Filter settling from the bias block
   With vmid from the bias block instead of an ideal source through 2 kOhm, force settling is
   617 ns at tt and 815 ns at ss, against 226 and 266 ns before, still within the 1 us that
   vmid is given.

Loop gain followed the pump's reference over temperature
   The pump took a 1:1 copy of the beta multiplier's core, whose current goes as 1/R^2 and
   rises with temperature. Its product with the filter's R rose 80 % from -40 to 125 C, and
   the ring's gain did not offset it, so the loop's bandwidth left 3 to 8 MHz away from the
   three locked corners, which pair slow transistors with heat and fast ones with cold. Bench
   model_short, with the pump bench now fed from the bias block, gave 2.23 to 4.30 MHz at ss,
   -40 C, 1.71 V with R and C high, 2.34 to 4.49 MHz there at 1.89 V, 5.05 to 8.95 and 5.48 to
   9.82 MHz at ff, 125 C with R and C low at 1.71 and 1.89 V, and 2.72 to 4.91 and 4.29 to
   8.73 MHz at tt, -40 C, 1.71 V and tt, 125 C, 1.89 V (design runs, model from schematic
   blocks). Three attempts were made:

   =================================================================  ===========================================
   Pump reference                                                     Result
   =================================================================  ===========================================
   Vgs/R loop sinking ib_cp directly, as the oscillator's             6.9 uA at ss, -40 C, 1.71 V against 8.6 uA
                                                                      at 1.89 V: the pump's reference diode leaves
                                                                      ib_cp near 0.5 V, below the loop's 0.64 V
   Vgs/R loop folded through low-threshold diodes, with the reset     no mix of Vgs/R and core current holds all
   codes (9, 8, 8, 7, 7, 6, 6, 5)                                     13 conditions, 4 % short at best (model with
                                                                      the block figures scaled)
   the same with two fifths of the loop from the core, and the codes  3.28 to 6.36 MHz and at least 54.8 deg over
   refitted over the corners and crossings, (8, 7, 7, 7, 7, 7, 7, 7)  the 13 conditions (design runs)
   =================================================================  ===========================================

   A share of two fifths kept the most room to the bandwidth and margin limits over the 13
   conditions, in the model with each condition's block figures scaled by the reference
   currents that the bias bench measured there. The 13 conditions are tt_27C_1v80 and tt, ss and
   ff at -40 and 125 C and both supplies, ss and ff with their own passives. The extra loop and
   its fold add about 22 uW to the bias block (pending row budget_bias_power). In the
   clean-clone run at commit a8762e0 the three corners give 3.28 to 6.01 MHz and at least
   55.3 deg, and the whole loop on transistors locks for 65 to 73 cycles there.

Divider
-------

Range extension out of phase
   Holding the second cell's mode input high for moduli below 8 let that cell run free out of
   phase, and every change from 4..7 to 8..15 gave one wrong period. The cell is now held in the
   state it has at an fb edge while n3 is low.

Falling-edge clocking
   Clocking each cell from the falling output of the one before mixed bits of two words. The
   chain stays on rising edges, with the register for n on fb.

fb high time
   The TSPC output falls one stage sooner than it rises, which left 1.498 ns of high time at
   1,280 MHz and modulus 8. A weak pull-up in the first fb buffer delays the falling edge.

Floating stack node at low frequency
   At ff_m40C_1v89 the divider counted 9, 7, 9, 11, 9 with its modulus held at 9 and 866.67 MHz
   in, and 9, 7, 9, 7 at 800 MHz, while it counted right at 1.2 times the top band. In each 2/3
   cell the mode transistor sat next to x and the modulus-bit transistor next to ground, so
   with the bit low the node between them floated at up to 1.3 V. The next mode pulse shared
   that charge onto the undriven x (0.65 V), which half-opened the next stage, and with a0
   high for 1.15 ns at 866.67 MHz, y leaked from 1.98 to 0.6 V (at 2.17 GHz a0 is high for only
   0.46 ns). The modulus bit, which holds for a whole period, now gates the device next to x
   and the mode the one next to ground, so each mode pulse drains the stack node. The
   divider bench also runs at 800 MHz, with each modulus held for three periods, and
   div_errors counts both runs (design runs at the three corners and the four crossings,
   schematic).

Converter
---------

Plain inverter chain
   A chain of inverters driving capacitors changes by about 2.5 times between ss and ff and
   cannot give both 2.6 ns at ff and at most 5 ns at ss. A poly resistor in each stage makes the
   unit follow R times C, and the span moves by 8 % over the corners.

One slow node
   A single heavily loaded node would take longer than fb's high time and swallow the pulse.
   The first converter therefore used eight nodes of eight units, which kept each stage under
   0.7 ns.

Weak switches
   Minimum LVT switches were barely on at nodes that fall when fb rises, so such a unit counted
   for about 45 % and INL reached 1.5 LSB at tt. Doubled switches gave 0.7 LSB at tt and 1.06 at
   ss, and wider ones again would have pushed t0 past 1 ns at ss. The rebuild below removed the
   falling nodes.

First converter edge
   The operating point charges every load to the full node voltage, which added 0.7 ns of span
   to the first edge. The first bench measured the second fb edge, and the bench at speed reads
   each code after it has been held for three fb edges.

Units on both edge senses
   Bit i sat on node 1 + (i mod 8), so half the units hung on nodes that fall when fb rises.
   An NMOS switch charges its MIM only to VDD less a threshold on a high node, so those units
   counted for less, and single steps alternated near 44 and 77 ps at tt (review finding M5).
   Every unit now sits on one of four nodes that rise with fb, 16 on each, with a plain
   inverter between them.

Pulse width bounded the chain
   With 16 units a node takes about 1 ns at ss, and the divider's 1.9 ns high time would be
   lost after two nodes. A latch at the input, set on the rising fb edge and cleared by fbd,
   holds the chain's input until the edge has passed. Each node rises through its resistor and
   falls at once through its own pull-down.

Mid-rail operating point
   The first latch, a NAND pair cleared by fbd, closed a loop of odd sense through the chain.
   At ff_m40C_1v89 the operating point settled with fbd at 0.9 V, a stray fbd pulse followed
   at 0.2 ns, and the bench's code table ran one code ahead from then on (INL 137 LSB). The
   latch is now a dynamic node, filled through one PMOS by the set pulse, emptied through one
   NMOS by the delayed fbd and held low by a weak keeper, so its only operating point is low.
   The bench now fails when fbd starts high or a probed code bit does not match the sequence.

Set pulse too short
   Three minimum inverters gave a set pulse that filled e only to 1.35 V at tt, and the keeper
   pulled it back to 0.92 V. A long second inverter and a 2 um PMOS filled e to the rail. The
   drawn converter uses a 3 um PMOS and a 1.26 um set-pulse pair (see "Stage inverters").

Units cleared too slowly
   With 1 um pull-downs a node's units still held charge when the code changed 1.5 ns after
   fbd at ss. A unit that rejoined with that charge moved the next edge by 45 ps (0.59 LSB)
   after a jump from 0 to 64. Pull-downs of 4 um emptied the node and its units first, and the
   history was 0.04 LSB at ss on the schematic. The drawn converter's 3 um pull-downs give
   0.064 LSB at ss (extracted).

First unit of each node
   Stage inverters of 1.0 and 2.0 um made the first unit on each node count 0.87 of a step at
   ss (INL 0.63 LSB). Inverters of 0.5 and 1.0 um gave INL 0.17 LSB but t0 1.18 ns at ss. The
   schematic converter used 0.75 and 1.5 um (INL 0.48 LSB, t0 0.94 ns at ss). The drawn
   converter's wiring asked for stronger stages (see "Nonlinearity from fast stages").

Span ratio set by the passives
   The first build (2.5 um MIM, 5 kOhm resistor, 4 um pull-up) spanned 6.49 ns at ss and
   3.27 ns at ff, a ratio of 1.99, and R times C alone gives 1.96. The resistor's body moves
   from 277 to 370 Ohm/sq between the low and high corners and rises by 0.05 %/K, and a small
   MIM moves more than its area term because its edge moves too (11.6 to 16.8 fF at 2.5 um).
   A 3.5 um MIM, a 1.3 um resistor with an 8 um pull-up and 0.84 um LVT switches gave 1.78 on
   the schematic. Minimum LVT switches gave 1.69 and regular-threshold ones 1.65, but INL of
   1.8 and 2.1 LSB at ss, because a weak switch lets its unit count for less where the node
   rises fast. The drawn converter's resistor is 1.5 um long.

Code table line length
   XSPICE d_state refused a table with 64 outputs a line ("state file was not read
   successfully"), as it reads lines of about 200 characters. The bench splits the word into
   four tables of 16 bits, clocked by the same fbd.

Time step of the bench
   The bench runs with a 50 ps largest step to stay near 90 s at tt. Against a 20 ps step the
   figures at tt moved by 1 ps (t0), 2.7 ps (span), 0.03 LSB (INL) and 1.3 ps (history), so
   history below about 0.05 LSB is at the bench's resolution.

Converter layout
----------------

Core far from its units
   The first drawing set every core device in one long row, wired by met3 tracks, far from the
   unit array. Its wiring (508 fF, 18 to 20 fF on each loaded node) put the extracted intrinsic
   delay at 1.12 ns at tt and 1.46 ns at ss_125C_1v71 (0.70 and 0.93 ns on the schematic), and
   the span at ss at 5.18 ns. Each stage now stands in its own row beside its own pair of unit
   rows. The set pulse and latch sit ahead of the first stage, the output stage and clear chain
   ahead of the last, the loaded nodes leave on the right to short risers, and the clear leaves
   on the left. The loaded nodes fell only to 16 to 18 fF, because about 8 fF of each lies in
   the array (the met1 bus past eight columns, the switch drains and the code lines that cross
   it). The first folded drawing gave 1.120 ns at tt and 1.452 ns at ss_125C_1v71 (span bench
   of signoff/dtc.toml, extracted). At ss the code-0 delay was 0.12 ns from fb to e, 0.14 to
   0.17 ns for each stage inverter, 0.12 ns for each pull-up and resistor and 0.06 ns for the
   output stage.

Stage inverters
   A stronger stage inverter with a weak PMOS switches low on the rising node, which cuts the
   intrinsic delay and the span alike. Extracted, span bench at ss_125C_1v71 and ff_m40C_1v89
   (n / p in um, t0 at ss, span at ff):

   - 1.5 / 1.0: 1.088 ns
   - 2.0 / 0.84: 0.994 ns, 2.59 ns (1.021 ns at ss_m40C_1v71_rc_high at speed)
   - 3.0 / 0.84: 0.931 ns, 2.49 ns

   A longer resistor gives the span back, but only about 0.8 ns per um at ff, because the
   contact heads and the pull-up do not grow with it. A 6 um pull-up gave 6 % more span but
   19 ps more delay, so it stays at 8 um. Pull-downs of 3 um took 27 ps off the delay, and a
   3 um latch PMOS with a 1.26 um set-pulse pair took 32 ps off the front end.

Nonlinearity from fast stages
   With 3.0 / 0.84 um inverters and a 1.55 um resistor, bench dtc of the crossings (extracted)
   read INL 1.001 LSB at ff_m40C_1v89_rc_high, where the middle codes sat 1 LSB high, and 0.84
   LSB at ss_125C_1v71_rc_low, where the first unit of each node counted 0.83 of a step. The
   old sizes on the same drawing read 0.69 and 0.15 LSB. A fast stage probably crosses its
   threshold early in the node's rise, while the pull-up is still turning on (ff) or before the
   units have caught up through their switches (ss). With 2.0 um inverters and a 1.45 um
   resistor the ff figure rose to 1.04 LSB. A 1.5 um PMOS raises the threshold and gave 0.84
   and 0.87 LSB for 19 ps more delay. The converter uses 3.0 / 1.5 um inverters and a 1.5 um
   resistor.

The drawn converter with these sizes gives the figures below, all extracted. The span rows
come from the span bench of ``signoff/dtc.toml`` (``signoff run signoff/dtc.toml --out
build/dtc_docs`` at commit fde9d1d). The at-speed rows come from bench dtc in design runs at
commit 91b1bc3, of bench model at the locked corners and of ``signoff/crossings.toml`` at the
crossings.

=====================  ========  =======  =========  =========  =========  =============
corner                 bench     t0 (ns)  span (ns)  INL (LSB)  DNL (LSB)  history (LSB)
=====================  ========  =======  =========  =========  =========  =============
tt_27C_1v80            span      0.707    3.642
tt_27C_1v80            at speed  0.724    3.647      0.491      0.122      0.086
ss_125C_1v71           span      0.892    4.811
ss_125C_1v71           at speed  0.921    4.816      0.848      0.198      0.064
ff_m40C_1v89           span      0.560    2.647
ff_m40C_1v89           at speed  0.572    2.653      0.831      0.122      0.062
ss_m40C_1v71_rc_high   at speed  0.919    4.655      0.661      0.119      0.050
ss_125C_1v71_rc_low    at speed  0.837    2.952      0.898      0.178      0.098
ff_125C_1v71_rc_low    at speed  0.674    2.936      0.421      0.112      0.049
ff_m40C_1v89_rc_high   at speed  0.642    4.322      0.831      0.098      0.052
=====================  ========  =======  =========  =========  =========  =============

The converter's power is 0.52 to 0.53 mW at the locked corners and 0.667 mW at
ff_m40C_1v89_rc_high, against 0.5 mW (pending row budget_dtc_power). The old sizes on the same
drawing drew 0.654 mW at ff_m40C_1v89_rc_high, so most of the rise over the schematic comes from
the wiring.

Duty-cycle corrector
--------------------

One control on both starving gates
   Driving both starving devices of one inverter from the control put both near threshold at
   mid, and the output stuck. A steering pair with mirrored currents replaced it.

Cliff in the duty curve
   A pull-up that could be steered to zero gave a cliff in duty against control, and a limit
   cycle of about 25 mV at 60 % input. A 4.5 uA floor in each branch and a second skewing stage
   removed it.

Mirror out of saturation
   A 1 um wide PMOS diode had too much overdrive, so its 5x copies left saturation. It is now
   4 um wide.

Complement threshold
   The complement inverter's rise and fall differed by 15 ps at ff and read 48.96 %. A PMOS of
   1.4 um centres it.

Slow output rise
   An 8 um output PMOS gave a 163 ps rise tail, so the average read 1.1 % low. It is now 14 um.

Ringing corrector loop
   The loop crossed over near the 22 ns pole of the duty sense, and the skewing chain's duty
   gain per volt of ctl is three times higher at ss_m40C_1v71_rc_high than at tt. The margin
   bench read 55.3 degrees at 3.0 MHz at tt and 23.6 degrees at 5.2 MHz cold on the old
   circuit. A 50 kOhm divider from each sense node to mid cuts the sense gain to a third and
   moves its pole to about 7 ns, and the amplifier's mirror at l = 2 moves its pole three times
   higher. The margin is now 70.0 degrees at 2.68 MHz cold and 82.5 to 96.9 degrees elsewhere.

Margin misread by the chain's own gain
   The skewing stages pass an input duty step on before ctl moves, with a gain of 0.85 at tt
   and 1.65 cold. The first margin script counted that as correction and read 85.6 degrees at
   tt and 41.6 cold. The script now measures that gain over the two cycles after the step and
   removes it before it forms the loop gain.

Slow amplifier mirror cold
   In a 1 % step run at the cold crossing, the l = 4 mirror node peaked 43 ns after the step,
   14 ns after the sense nodes. The mirror is now l = 2.

Step placed before the sense had settled
   Right after the 60 ns hold, avg is still about 80 mV from its final value, so a step there
   mixes the start with the step response. The margin bench steps the input 600 ns after
   dcc_en.

Runs longer than their measurement
   Every corrector run went on to 2 us plus 104 cycles, although most settle within 1 us. The
   bench now pauses ngspice every 6,000 accepted points, looks for the settling point and
   resumes only until that point and the 98 measured cycles after it are simulated. Figures at
   tt are unchanged, and a mismatch run takes about a third of its former time.

Pause on simulated time moved the settling point
   A pause set by ``stop when time > T`` adds a breakpoint at T, which changes every later
   time step. ctl moved by microvolts and the settling point by one cycle. The bench pauses on
   a count of accepted points, which leaves the steps as they were.

Settling scan past the last point
   On a paused run, ``linearize`` extends its grid out to the planned stop time, so the scan
   read extrapolated values of ctl. The settling scan now reads only grid points up to the last
   simulated time.

Planned pause read as a failure
   The bench runner took ngspice's "simulation interrupted" line as a failed run. It now
   accepts each such line only after a stop condition that the deck met, and fails any other.

Logic
-----

Wide output vector
   vlnggen reads output bits with an int shift and passes five arguments to its port macro for
   ports wider than 64 bits, so one 96-bit output failed to compile while ngspice still exited
   0. The logic model has three 32-bit output words, and the build script checks their order
   and that the library exists.

Parameter overrides refused
   Verilator refuses a 32-bit value on a sized parameter. The wrapper's parameters are plain
   integers, narrowed inside.

Illegal modulus at start
   Verilator starts every register at zero, so n = 0 could reach the divider before reset. The
   wrapper shows the preset codes until a reset has reached the logic.

P checked in the bench
   Built with P = 1 or P = 3, x runs away and 8 or 9 checks fail, so the bench shows that P = 2
   is exact for the pipeline.

force is a keyword
   The architecture names the filter's hold pin force, which SystemVerilog reserves. The top
   module declares it as the escaped name ``\force`` and the sequencer calls it hold_vctl
   inside. Instances connect it as ``.\force (net)``, and cocotb reads it as ``dut.force``.

Two reset synchronizers one edge apart
   The fbd-side control had a synchronizer of its own beside the datapath's, so the two could
   release one fbd edge apart and move pfd_en against the modulator's clear. The control's
   synchronizer is now chained from the datapath's, so the release order is fixed.

Calibration stalled near a fraction of 2/3
   At 1,066.67 MHz from 1.5 times the optimum x, cal_done came after 21,519 reference cycles
   against the bench's bound of 10,000. With x held still, the median of the PFD error still
   swung by 5 to 8 ps over about 2,000 cycles: the converter's first-order rounding residue is
   deterministic, and at a fraction just off 2/3 its median wanders slowly. A bare BBPD sign
   follows that median, which biased s x ierr and swung the balance point of x by 1.5 %, so
   the 1,024-cycle calibration windows alternated in sign. Faster aligner gains, other
   calibration steps and 1 to 3 ps of noise at the BBPD did not help. The aligner now adds a
   fresh pseudo-random offset of -8 to +7 codes to pa at every edge while it runs, which
   makes the mean sign linear in the residue. The offset is dropped on a rail, so a stuck sgn
   still pins the aligner. The worst case in the bench now calibrates in 6,157 cycles.

Calibration never ended at exact fractions
   At fractions of 1/4, 3/8 and 1/2 (825, 850, 1,025 MHz and six more channels) the sum of
   abs(ierr) over every 1,024-cycle window is exactly 256, so a floor that had to be exceeded
   never passed and calibration ended in cal_fail. A bit-true model of the modulator over
   3,000 random fractions found no other fraction below 270 away from near-integer ones,
   which the floor exists to reject. The floor is now reached at 256, and the bench has cold
   starts at 825 and 850 MHz.

Lock granted window by window
   The lock detector compared each window with its own start, so a loop slipping one cycle in
   330 was granted lock again 1,792 cycles after lol. The detector now anchors the running
   count at the first good window and judges every later window end against that anchor. Cold
   start at 933.33 and 1,066.67 MHz takes about 1,070 cycles longer.

Calibration that passed with sgn stuck
   At a fractional channel the mean of ierr is about zero, so with sgn stuck the mean of
   s x ierr also stays within 1/64 and the window test alone would raise cal_done. The
   calibration monitor also requires the sign density to lie within 1/4 of even, which keeps
   cal_done low in that case.

Calibration that never ended near an integer channel
   At 10 + 1/2048 at ff the model with the RTL locked but never raised cal_done in 102,000
   cycles. The first accumulator ramps once in 2,048 cycles there, which is two calibration
   windows, and the windows started with the ramp. Each window saw one half of it, where ierr
   is skewed one way, and the converter's bow at ff (42.4 and 40.5 ps a code in its two
   halves) turned that skew into a mean s x ierr of 0.03 to 0.06 that changed sign from
   window to window, against the limit of 1/64. A window now closes only after 1,024 cycles
   and once the first accumulator is back within one step of its value at the window's start,
   with the limits scaled to its length. Near an integer channel every window holds whole
   turns of the ramp, and at other fractions it closes within a few cycles of 1,024. With
   the fix the second window at ff read 0.0139 and cal_done rose at 6,155 cycles. Dithering
   the modulator at every fraction, as at FRAC 0, was not taken, because it widens ierr
   beyond the converter's codes and N beyond the divider's range at NINT 8 and 13, and a
   dither of the input's last bit alone leaves the slow ramp as it is.

Calibration judged before CAL
   After a preset relock at the optimum x, cal_done rose two cycles after lock, because the
   calibration window counted from the datapath restart and the window that decided it had
   closed before lock. The monitor now runs only in CAL, so it is cleared outside CAL and its
   first window starts when CAL is entered. cal_fail also clears on entering CAL, so STATUS no
   longer shows cal_done and cal_fail together after a failed calibration, a loss of lock and
   a new lock.

Channel written piecemeal
   NINT, FRAC and the pump code of the present band acted as each was written. With writes
   2,000 cycles apart from 800 to 1,066.67 MHz the loop raised lol on the half-written channel
   and its band search locked at 1,000 MHz, a channel that was never asked for. The channel,
   band, x and pump-code registers are now shadows that the CTRL write applies together. The
   preset bit also stayed set after a preset relock, so setting dcc_en by a read-modify-write
   of CTRL restarted the loop and dropped lock for about 1,055 cycles. preset is now a strobe
   that reads 0.

Aligner held on its rail
   The aligner froze its drift term whenever the phase sat on a rail, even when that drift was
   itself holding the phase there. At 9 + 1/1536 at ff, pa stayed at 63 and the sign-density
   test failed for good. The drift may now move back toward the inside of the range, and the
   channel calibrates at 6,665 cycles.

Bench handover and pytest
   Driving the APB straight after a read-only phase stopped the cocotb bench at the handover
   between runs, so the harness waits 1 ns before it drives. The cocotb runner calls sys.exit
   on the first failed case when it runs under pytest, which lost the verdicts, so the bench
   runner clears PYTEST_CURRENT_TEST and reads the verdicts itself.

Model
-----

Overshoot of the linear loop
   The first loop's review compared the transistor overshoot with about 4 % for a linear loop
   with the block figures. The sampled model with those same figures gives 13.6 %, and an
   event-by-event run of pump and filter gives 13.6 % too. With the present blocks at tt the
   model gives 17.2 %.

KVCO from band averages
   The oscillator's gain was taken as a band's mean slope, 205 MHz/V, against 248 MHz/V at
   1,066.67 MHz. The oscillator bench prints the gain at both ends of each band, and the model
   fits its tuning law to them.

A kick that stayed on
   An ngspice pulse of zero width stays on, so the first impulse-sensitivity bench applied a DC
   current instead of a kick. The kick now has a width.

Phase margins that wrapped
   Negative phase margins wrapped to about 356 deg. The loop phase is unwrapped before the
   margin is read.

Residue weighted by the loop
   Weighting the closed-loop quantization residue by the loop's gain squared was
   ill-conditioned at low offsets, so the jitter estimate takes the residue from the
   time-domain run with the RTL.

Pump table fitted at one corner
   The reset pump codes (6, 6, 7, 6, 6, 6, 5, 6) were fitted at tt alone. Bands 0 and 1 lie
   below the output range at tt, so they were fitted at their band centres, but at ff they
   carry 800 to 983 MHz, where code 6 less one gave 2.86 MHz against at least 3 MHz. Fitting
   at three corners was not enough at first, because the fit still counted a band's centre
   at a corner that never uses the band, and because it centred the gain ratio on 1 without
   asking that the codes either side also stay inside the limits (one step is a larger share
   of the current at low codes). Four attempts on the model with the block figures of the
   clean-clone CI run (tt / ss / ff):

   =======================================================  ==================  ==================
   Rule                                                     bw_min (MHz)        Result
   =======================================================  ==================  ==================
   gain ratio at three corners, (6,6,6,6,6,6,5,5)           3.08 / 3.16 / 2.86  misses at ff
   gain ratio at in-range ends, (7,7,7,6,6,5,5,4)           2.87 / 2.72 / 3.24  misses at tt, ss
   gain window on the codes either side, (8,8,7,7,6,6,5,5)  3.08 / 3.16 / 3.31  meets, 2.6 % spare
   margin of the sampled loop, (8,8,8,7,7,6,5,5)            3.28 / 3.16 / 3.63  meets
   =======================================================  ==================  ==================

   The table now scores each code, with its neighbours, on the sampled loop's bandwidth and
   margin at the in-range band ends of every corner (scripts/icp_fit.py refits it from saved
   model logs). The limiting point was band 6 at ss (815 to 992 MHz), where code 5 alone kept
   code 4 above 3 MHz and code 6 below the largest bandwidth.

   With the drawn converter the same fit gives (9,8,8,7,7,6,6,5) (commit fde9d1d, on the saved
   logs of design runs of bench model at commit 91b1bc3). Its least bandwidth is 3.33, 3.19 and
   3.55 MHz and its least phase margin 56.1, 52.4 and 56.0 deg at tt, ss and ff (model, printed
   by ``scripts/icp_fit.py`` from those logs).

LMS rate against the transistors
   The whole transistor loop of ``make x-start`` at tt_27C_1v80 (1,066.67 MHz, x from 0.8 times
   its optimum, 147 reference cycles with a 250 ps reference step at cycle 100, schematic, run
   at commit fb4223e) moved x from 0.360229 to 0.365509 against an optimum of 0.4503, at 0.0344
   per 1,000 cycles over cycles 0 to 139. It holds only one cycle in lock, because the residue
   at 0.8 times the optimum (about 110 ps) exceeds the lock window, so x is compared over the
   whole run. The model's run of the same case had given 0.061. Three causes were found and
   fixed in the model in turn:

   - The model's comparison run had no reference step and started from its own state. It now
     takes the same step and starts from the run's vctl.
   - The BBPD flips 121, 177 and 103 ps (tt, ss, ff) after the PFD's zero-charge lock point,
     because refb passes the PFD's two-inverter reference buffer while fbd enters the aligner
     directly, and bench bbpd drives both inputs alike, so it saw only the sampler's own 1.4 to
     5.3 ps. Bench bbpd_lock (``benches/bbpd_lock.sp``) finds both points with refb from the
     PFD's buffer and the loop's wire loads, and the model takes the difference as the BBPD's
     offset.
   - The seeded model runs drew their start phase over a whole reference period and slipped
     cycles before settling, which made the LMS look faster. They are now placed with the
     first compared fbd edge 300 ps late, as the transistor run is.

   Each seed draws the start phase, the oscillator's jitter at fb (650 fs times the square
   root of the cycle count, from bench model's white noise at tt) and 875 fs of BBPD noise.
   The aligner reloads its fixed seed at every ACQUIRE, so the dither is the same in every
   run. Twenty seeds (``LOOP_FORM=blocks LOOP_X_START=0.8 LOOP_X_SEEDS=20
   LOOP_X_JITTER_FS=650`` on the loop bench at tt, compared by ``scripts/x_compare.py`` with
   the transistor run, model at commit 7e65d5e):

   ==============================================  ============  ==========================
   Figure                                          Transistors   Model, min / mean / max
   ==============================================  ============  ==========================
   x rate over the whole run (per 1,000 cycles)    0.0344        0.0298 / 0.0351 / 0.0396
   x rate before the step (per 1,000 cycles)       0.0213        0.0154 / 0.0204 / 0.0243
   x at cycle 139 (codes of 2^-15)                 11977         11955 / 11978 / 11987
   ==============================================  ============  ==========================

   The transistor trajectory lies inside the seeds' spread at 17 of its 18 compared points.
   Either model fix alone leaves it outside (121 ps offset with a drawn start: 11891 to 11934
   codes; a placed start without the offset: 12125 to 12157). The comparison was run at tt
   only, and the transistor loop was not run again after the model changed. Bench model's
   lock time, x error and cancellation moved by at most 1.2 us, 0.5 points and 0.12 dB at the
   three corners, because over the long runs the aligner takes up the offset. From x = 0 at
   933.33 MHz the model locks within 5 % in 64.4, 51.6 and 87.6 us at tt, ss and ff (bench
   model figure lock_time_x0_933_us, design runs). The transistor loop also settles 24 to
   35 ps above the deck's zero-charge point, which the model does not have (open, in
   ``signoff/pending``).

Stand-ins
---------

Integrator at the operating point
   The stand-in oscillator's phase integrator is an open circuit at DC, and its phase reached
   1e15 at the operating point. It integrates only for time above zero.

Decisions stepped over
   With a 20 ps maximum step, ngspice could step over both detector edges at once. The stand-in
   decides from the difference of two ramps, which stays constant while both run.

Divider stand-in rang under the trapezoidal rule
   The settling runs of the clean-clone CI run unlocked by one oscillator period every few
   hundred nanoseconds (at tt 717 ns and 1,317 ns): the divider stand-in counted 9 where the
   modulus was 10, and 11 or 13 where it was 10 or 12. Its flops tracked with 3 ps time
   constants under a 50 ps largest step, and the trapezoidal rule rings on such a node, so a
   flop could keep a wrong level when its clock phase ended. The same ringing made the start
   placement swing between two edges one period apart, which the four start runs could not
   settle. A free-running test of the stand-in with the modulus stepped at irregular times
   counted wrong in 106 of 169 periods with trap and in none with gear. The flops now track
   with 30 ps time constants, which the largest step cannot ring, and a free-running test
   counted every period right. The start placement then held at the second start run.

Counting on the oscillator edge
   The stand-in divider switches exactly on the ck edge, so a count between fb edges could land
   on that edge and read one cycle off. The loop bench counts between points half an oscillator
   period ahead of each fb edge.

One stand-in for oscillator and divider
   The settling run took 48 time points a nanosecond at tt, where its 50 ps largest step asks
   for 20, because the stand-in oscillator's 1 GHz edges and the divider stand-in's flops set
   the step. Softer ck edges changed nothing, and slower flops saved 7 %. Oscillator and
   divider are now one stand-in (benches/standin/vco_div.sp) that counts the divider's periods
   in its integrated phase, so ck stays still and only fb moves, once a period. A 300 ns probe
   of the tt settling run took 10,337 time points and 201 s in place of 14,310 and 354 s. A
   100 ps largest step on top of it took fewer points but longer (281 s), so the step stays.
   The transistor run keeps the transistor oscillator and divider, and tests/test_standin.py
   checks the stand-in's count and edge placement.

Boundary drift in the stand-in
   The first version held the phases of the last and next fb edges in nodes that followed each
   other within windows of the phase. ngspice's time step error is relative to a node's value,
   which reaches 1,600 cycles, so after 90 edges the next boundary was half a cycle off.
   Reading every state rounded to whole cycles stopped the drift, but a node passing through
   whole values on its way then opened another node's window, and the counts went wrong. The
   count now steps on windows of the phase alone (masters, then boundary and modulus, then the
   count), so no state moves while another reads it.

fb crossings between time points
   A 30 ps tanh edge behind a delay line crossed up to 24 ps off its place with 50 ps steps,
   and a filter on it still left 15 ps. fb is now a ramp linear in phase, with the divider's
   delay taken in phase at the present frequency. Its 10 to 90 % edge is 100 ps, so two time
   points fall on it and the crossing holds within 0.001 cycle. The converter's first stage
   sees this slower edge in the settling run only.
