Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below is a failing case worked through the plan, with the fix that the plan now carries and the
test or run in this repository that covers it. Where the test is not built yet, the row says so
and the item stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - With the converter in the feedback path a positive ierr means a late fb edge, so
       adding delay in proportion to ierr doubles the residue instead of cancelling it.
     - D = 32 - EF1(32 x ierr), and the BBPD polarized so that x rises when the residue
       correlates positively with ierr.
     - Logic testbench (``tb/``, row logic_bench): residue with cancellation at least 15 dB
       below the uncancelled one, and a planted fault with the wrong pipeline depth. Transistor
       loop at tt, last 50 cycles before the phase step: 36.8 ps rms with cancellation
       (``make``) against 517.7 ps with the converter held at mid-code (``make r1``), both with
       the first start of the loop bench. The model's cut over 10,000 cycles is owed.
   * - R2
     - serious
     - Bandwidth read as the open-loop crossover puts the closed-loop -3 dB point near
       8.75 MHz with the earlier filter.
     - Bandwidth is the -3 dB point of the sampled closed loop. R 10 kOhm, C1 23 pF, C2 0.8 pF.
     - Not built yet: the model's loop function against a closed-form second-order loop, and
       the band-end sweep with ICP code +-1 (rows bandwidth_min, bandwidth_max, phase_margin).
   * - R3
     - serious
     - Band overlap of 4.7 % at tt, uneven steps from a binary capacitor bank, and a top band
       that misses 1,066.67 MHz at ss.
     - Band code decoded to seven sized capacitors, geometric steps of at most 10.4 %, each band
       tuning at least 17 %, ring current from the beta multiplier.
     - Oscillator bench (``benches/vco.sp``) in bench model at all three corners (rows
       range_low, range_high, band_overlap). Overlap is 2.5 % at ss and stays pending. The
       crossing runs are owed.
   * - R4
     - serious
     - At an integer channel ierr is zero, so x never moves and calibration ends at once.
     - The modulator adds r(n) - r(n-1) at FRAC = 0, and calibration ends on the mean of s ierr
       while the sum of abs(ierr) is large.
     - Dither and the calibration monitor are in the logic, and the testbench runs 800 MHz
       from 0.5 and 1.5 times the optimum and the sgn-stuck-high case (row logic_calfail). The
       model at 800 MHz at each corner is owed.
   * - R5
     - serious
     - A halved unit still spans two oscillator periods at ss, so the short-converter flag
       never rises.
     - The flag rises when filtered x exceeds 1 + 1/32 or D clips in more than 1 of 1,024
       cycles.
     - The flag is in the logic with a testbench case. Rows short_flag and false_flag need the
       model and are owed.
   * - R6
     - serious
     - The pump stays active during band search and pulls vctl toward the target through the
       force gate, so the search can pick a band that cannot lock.
     - The PFD is held in reset while force is high, and vmid can charge the filter.
     - The PFD bench checks that en low holds both outputs low. The band-search bench at ss
       is owed with the sequencer.
   * - R7
     - serious
     - A binary search by comparison can end on a band whose top is below the target.
     - After the search the neighbouring band is counted once more and the nearer one kept.
     - Owed with the band search (model cold starts every 5 MHz at each corner).
   * - R8
     - serious
     - 31 aligner steps sized at ss leave a span of only +-81 ps at ff.
     - A 6-bit binary-weighted aligner, tPA at most 10 ps at ss and a span of at least +-150 ps
       at ff.
     - BBPD bench (``benches/bbpd.sp``) in bench model at all three corners, which measures
       the aligner's step and span. The crossing runs are owed.
   * - R9
     - serious
     - Codes clocked by fbd with no timing budget let the divider read a half-changed modulus
       at ss.
     - Codes are computed a cycle ahead and sent from registers on fbd, and the divider latches
       n on its own output edge.
     - Divider bench with n changing 0.9 ns before the latching edge, moduli 7 to 15 switched
       every cycle at 1.2 times the top frequency, in bench model at all three corners (row
       divider_moduli). The transistor loop runs at ss too (row lock).
   * - R10
     - minor
     - NINT of 14 or 15 with a fraction asks for moduli the divider cannot reach.
     - Such writes are refused with pslverr.
     - Owed with the APB registers.
   * - R11
     - minor
     - The budget gave the EF1 residue 1.5 ps where it leaves 4.3 to 5.0 ps at ss.
     - Budget raised to 4.5 ps and the total to 6 ps.
     - Owed with the model's jitter by source (row jitter).
   * - R12
     - serious
     - A 3 us transistor loop was estimated at 10 to 70 minutes a corner with no fallback.
     - A 2 us run with the phase step inside it, CPU minutes recorded, and the two-run form
       where a corner takes over 30 minutes.
     - Loop bench (``scripts/bench_loop.py``) prints its CPU minutes at each corner: 38.6 at
       tt, 24.2 at ss (first start) alone on the machine. That is over 30 minutes at tt, so
       the two-run form of the specification is planned for the next release.

Cases from the second review
----------------------------

A second review of the plan, by reading only, found three more cases. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - A loop that slips one cycle in about 330 keeps every 256-cycle window within one count,
       so lock stays asserted while the output is 0.3 % slow.
     - The lock detector keeps the running difference of fbd and reference counts across
       windows, grants lock only while it stays within one count over four windows, and raises
       lol when it has moved by two since lock.
     - Not built yet: the lock detector comes with the sequencer, and this case stands in
       ``signoff/pending``.
   * - S2
     - serious
     - The logic can capture sgn one cycle early or late at different corners, and one cycle of
       slip reverses the LMS update.
     - The BBPD relaunches sgn on the falling edge of fbd, and P is counted from that launch.
     - The BBPD bench measures the time from fbd falling to a settled sgn at every corner (own
       row sgn_launch, at most 2 ns). The logic captures sgn with P = 2 counted from that
       launch, and a planted fault with P = 3 fails the logic bench. The arrival constraint in
       the logic's flow is owed with the flow.
   * - S3
     - serious
     - A preset change from 1,066.67 to 800 MHz leaves the first accumulator at 2/3, so ierr
       reaches 4/3 and D clips.
     - Both accumulators and the ierr pipeline are cleared on reset, on entry to acquisition and
       whenever a new channel takes effect.
     - Logic testbench case changing the channel from 10 2/3 to 8, one of the checks of row
       logic_bench.

Found while closing the loop
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - serious
     - The PFD's reset detector watched each flop's clock-gated stage, so an fbd edge after refb
       had fallen left both flops set and the pump stopped during acquisition.
     - An AOI gate on the held outputs and the enable, with a slow release.
     - PFD bench case with each input late (own row pfd_late_edge, at every corner), and the
       original circuit as a planted fault.
