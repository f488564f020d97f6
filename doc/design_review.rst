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
       the first start of the loop bench. The model's cut over 10,000 cycles at each corner is row cancellation (22.9 dB at tt, model).
   * - R2
     - serious
     - Bandwidth read as the open-loop crossover puts the closed-loop -3 dB point near
       8.75 MHz with the earlier filter.
     - Bandwidth is the -3 dB point of the sampled closed loop. R 10 kOhm, C1 23 pF, C2 0.8 pF.
     - ``tests/test_model_loop.py`` checks the model's loop against a second-order loop whose
       -3 dB point is known, and bench model sweeps every band end with the code and plus and
       minus 1 at each corner (rows bandwidth_min, bandwidth_max, phase_margin).
   * - R3
     - serious
     - Band overlap of 4.7 % at tt, uneven steps from a binary capacitor bank, and a top band
       that misses 1,066.67 MHz at ss.
     - Band code decoded to seven sized capacitors, geometric steps of at most 10.4 %, each band
       tuning at least 17 %, ring current from the beta multiplier.
     - Oscillator bench (``benches/vco.sp``) in bench model at all three corners (rows
       range_low, range_high, band_overlap), and ``signoff/crossings.toml`` at the four
       crossings. Least overlap is 7.4 % over all seven.
   * - R4
     - serious
     - At an integer channel ierr is zero, so x never moves and calibration ends at once.
     - The modulator adds r(n) - r(n-1) at FRAC = 0, and calibration ends on the mean of s ierr
       while the sum of abs(ierr) is large.
     - Logic bench cases at 800 MHz from 0.5 and 1.5 times the optimum and with sgn stuck
       high (rows logic_bench, logic_calfail), and the model's x runs at 800 MHz at each
       corner (row x_tracking).
   * - R5
     - serious
     - A halved unit still spans two oscillator periods at ss, so the short-converter flag
       never rises.
     - The flag rises when filtered x exceeds 1 + 1/32 or D clips in more than 1 of 1,024
       cycles.
     - Logic bench case, and the model's runs at each corner with the converter scaled and as
       built (rows short_flag, false_flag).
   * - R6
     - serious
     - The pump stays active during band search and pulls vctl toward the target through the
       force gate, so the search can pick a band that cannot lock.
     - The PFD is held in reset while force is high, and vmid can charge the filter.
     - The PFD bench checks that en low holds both outputs low, and the sequencer holds pfd_en
       low while force is high (reset test). A band-search bench on transistors at ss is
       owed.
   * - R7
     - serious
     - A binary search by comparison can end on a band whose top is below the target.
     - After the search the neighbouring band is counted once more and the nearer one kept.
     - Logic bench cold starts at 800, 825, 850, 933.33 and 1,066.67 MHz check the chosen band.
       Cold starts every 5 MHz at each corner are owed.
   * - R8
     - serious
     - 31 aligner steps sized at ss leave a span of only +-81 ps at ff.
     - A 6-bit binary-weighted aligner, tPA at most 10 ps at ss and a span of at least +-150 ps
       at ff.
     - BBPD bench (``benches/bbpd.sp``) in bench model at all three corners, which measures
       the aligner's step and span, and the BBPD bench at the crossings in
       ``signoff/crossings.toml``.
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
     - Logic bench case writing NINT = 14 with a fraction, 15, 7 and 0: each gets pslverr and
       changes no register.
   * - R11
     - minor
     - The budget gave the EF1 residue 1.5 ps where it leaves 4.3 to 5.0 ps at ss.
     - Budget raised to 4.5 ps and the total to 6 ps.
     - The model's jitter by source at each corner (row jitter, ``doc/jitter_by_source.png``).
       The quantization part is 2.49, 3.05 and 2.13 ps at tt, ss and ff (model, estimate).
   * - R12
     - serious
     - A 3 us transistor loop was estimated at 10 to 70 minutes a corner with no fallback.
     - A 2 us run with the phase step inside it, CPU minutes recorded, and the two-run form
       where a corner takes over 30 minutes.
     - Loop bench (``scripts/bench_loop.py``) prints its CPU minutes at each corner: 38.6 at
       tt, 24.2 at ss (first start) alone on the machine. The loop bench now uses the
       specification's two-run form, which still takes 70 to 80 CPU minutes a corner (case
       L10).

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
     - Logic bench cases "lock while slipping" (the plant runs 0.3 % slow with its pump cut
       after lock, lol within 916 reference cycles, and lock is not granted again) and "lock
       held" (no lol over 10 windows), under row logic_bench.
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
   * - C1
     - serious
     - The PFD's reset detector watched each flop's clock-gated stage, so an fbd edge after refb
       had fallen left both flops set and the pump stopped during acquisition.
     - An AOI gate on the held outputs and the enable, with a slow release.
     - PFD bench case with each input late (own row pfd_late_edge, at every corner), and the
       original circuit as a planted fault.

Review of the first loop
------------------------

The first transistor loop was reviewed after it landed, by reading its netlists, benches and
waveforms, running it at two more channels, and running the shortest block benches at the
four crossings. Figures below are from the schematic unless they say model.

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
     - Spur and power were printed whatever the lock count, so ref_spur could pass at a corner
       that never locked.
     - Spur and power come only from a window inside the locked span. Otherwise the loop
       bench prints no value and exits non-zero.
     - ``tests/test_bench_loop.py`` (an unlocked run must fail) and the loop bench at every
       corner (rows ref_spur, power).
   * - L2
     - serious
     - The pump's dump-node buffer shared the pump's bias, so every PFD event kicked vctl by
       30 to 45 mV and the PFD error overshot a 250 ps step by 60 to 76 %.
     - The buffer has bias diodes of its own, filtered cascode gates, 50 uA tails and 4 pF on
       vbuf. Its remaining miss at high vctl is the up stack's compliance against C2 ripple.
     - Charge bench ``benches/cp_charge.sp`` in bench model at every corner (own row
       cp_linearity): the landed pump gave 9.87, 24.67 and 9.07 % at tt, ss and ff, the
       repaired one 8.27, 22.4 and 4.58 % against 5 %, pending. Row model_match in the loop
       bench, with the converter's quantization residue taken out: 22.1, 30.9 and 16.4 %
       against 20 % in the clean-clone run at commit ec827de. The detector's step of about
       23 ps in up minus dn across zero was then repaired (15.8 and 22.4 % at tt and ss), and
       the model now starts as the settling run does: 4.57, 7.69 and 5.61 % in the clean-clone
       run at commit 211e5f2, met.
   * - L3
     - serious
     - The ring's current followed res_high_po and temperature, so the crossings missed the
       range, the overlap and the divider.
     - A Vgs/R bias for the ring, a native steering pair, and bands re-spanned for the spread
       measured at the crossings.
     - ``signoff/crossings.toml``, whose corners are the four crossings (rows range_low,
       range_high, band_overlap and divider_moduli met at all four), and bench model at the
       three corners.
   * - L4
     - serious
     - The project built its own corner header and included the corner files a second time,
       so ``make`` and sign-off composed different decks.
     - Every deck runs on the header and netlist that sign-off writes, and every make target
       calls ``signoff sim``.
     - ``tests/test_spice_run.py`` (the runner refuses to run without sign-off's files), and
       ``make`` giving the figures of ``signoff sim``.
   * - L5
     - serious
     - One pump code served every band and corner.
     - ICP0 to ICP7 registers, reset to the table that the model fits to the corners and the
       supply and temperature crossings together (8, 7, 7, 7, 7, 7, 7, 7). The loop and the
       model take the code of the chosen band.
     - Model sweep of every band end with the code and plus and minus 1 (rows bandwidth_min,
       bandwidth_max, phase_margin). The loop bench prints icp_code.
   * - L6
     - serious
     - x started at its optimum, and the logic held N at NINT for its first edges, so the start
       error was not the one stated.
     - The PFD is enabled 4 fbd edges after force falls, once the modulator's first modulus
       has reached the divider. The loop bench places the reference from start runs,
       allowing for the reference buffer's delay, and prints the start error that the loop
       sees.
     - Reset test (pfd_en on the fourth edge), loop bench start_err_ps (302, 288 and 289 ps
       against 300 ps aimed at, design runs), and ``make x-start`` at tt, the whole transistor
       loop from 0.8 times the optimum x: x moves toward the optimum at 0.026 per 1,000
       cycles against the model's 0.061 for the same run, so the rate is not met (pending
       x_start_rate).
   * - L7
     - moderate
     - Slips after the phase step were not counted.
     - slips_after_step is printed and held by an own row.
     - ``tests/test_bench_loop.py`` (a slipped step) and row slips_after_step.
   * - L8
     - moderate
     - The tuning curve was flat below about 0.6 V, and KVCO at 1,066.67 MHz spanned 178 to
       333 MHz/V over the corners.
     - A native steering pair referenced to vdd/2.
     - Oscillator bench gain at both ends of each band: 144 to 237 MHz/V at the three corners,
       124 to 258 MHz/V at the crossings (pending).
   * - L9
     - moderate
     - The filter bench fed vmid from an ideal source.
     - vmid comes from the bias block.
     - Filter bench in bench model and at the crossings: 617 ns at tt, 815 ns at ss.
   * - L10
     - moderate
     - A loop corner took 33 to 52 CPU minutes.
     - The two-run form of the specification in the loop bench.
     - Loop bench CPU minutes: 39 to 49 a corner in the clean-clone run of ``make test`` at
       commit 211e5f2, with the block runs shared with bench model. ``make test`` took 48
       minutes against the 45 aimed at, so this stays open (``signoff/pending``).
   * - L11
     - moderate
     - At 800 MHz the locked loop showed PFD-error spikes of 80 to 100 ps every 10 to 20
       cycles.
     - The pump's bias kick of L2 is removed.
     - ``make loop-800`` at tt, the whole transistor loop at 800 MHz (NINT 8, dither): 64
       locked cycles before the step and no slip, but single cycles still spike by 70 to 90 ps
       above the loop's response (cycles 46 and 90 before the step, 10, 25 and 33 after it),
       inside the 100 ps lock window. The cause is not found, so L11 stays open
       (``signoff/pending``).
   * - L12
     - minor
     - Stray files and unused imports.
     - bsim4v5.out, mk/logic.mk and the orphan smoke deck removed, the pump sizing table wired
       to ``make cp-sizing``, scipy dropped, matplotlib installed by CI.
     - A fresh clone runs ``make test``.

Review of the model and corners
-------------------------------

The model, the logic and the corners were reviewed after three landings of that work, by
reading netlists, benches and waveforms, running CI again in a clean clone, and trying cases
that the benches do not run on the transistors, the model, the corrector and the logic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - serious
     - The bench runner kept every block run in a cache that bench loop and the planted pump
       fault's copy read, and its key left out the kit's model files and the simulator.
     - No cache. Bench loop runs only the ring at its own channel, the pump at its code, the
       filter, the converter, the sampler (whose figures the model's own run reads) and the
       divider. Bench model has a short form (block figures, bandwidth and margin) that the
       pump fault reruns alone at tt, and the whole form for the locked rows.
     - ``tests/test_spice_run.py`` (a deck run twice simulates twice). The clean-clone CI run
       at commit 72b79c8 took 25.9 minutes on 8 cores with no cache, and each bench printed its
       CPU minutes.
   * - M2
     - serious
     - Bench loop stopped ngspice after fixed numbers of seconds, and a busy machine hit them.
     - Every run is bounded by simulated time and cycle counts. Signoff's minutes per bench,
       at least three times each bench's measured time, are the only wall-clock bound.
     - "Bench run times" in ``doc/design_notes.rst`` gives each bench's wall and CPU minutes
       and its bound. No timeout remains in ``scripts/``, ``model/`` or ``tb/``.
   * - M3
     - serious
     - The preset control voltage came from a straight line through the band's ends, 20 to
       25 mV off the ring's lock point at 866.67 MHz at ss, so the ten-cycle run started 0.4 %
       fast.
     - The ring bench walks to the channel's band and finds the lock voltage and its local
       slope at the run's own channel, which set the preset and the stand-in's gain. The
       ten-cycle run starts from the settling run's settled end state (vctl and the filter's
       zero node over its last twelve locked cycles before the phase step, x, band and pump
       code; the aligner code starts at 32, because the logic has no preset for it).
     - ``make loop-866`` at every corner, recorded in the datasheet: 64 to 71 locked cycles,
       tran_correction +1 and model_match 4.9 to 6.7 % (design runs at commit a6a1f7f,
       settling run with stand-ins and ten cycles on transistors, schematic).
   * - M4
     - serious
     - The corrector's loop rings with a 50 to 60 ns period, and its bench read duty while ctl
       still moved.
     - A 50 kOhm divider from each sense node to mid cuts the sense gain to a third and moves
       its pole from about 22 to 7 ns, and the amplifier's mirror at l = 2 moves its pole
       three times higher. The phase margin is 70.0 degrees at the cold crossing and 82.5 to
       96.9 degrees elsewhere. The bench samples ctl once a cycle, calls it settled after 100
       cycles within 1 mV, and prints the settling time.
     - Rows duty, duty_mismatch, duty_40, duty_60, dcc_settle, dcc_settle_40, dcc_settle_60
       (at most 2 us) and dcc_margin (at least 60 degrees) at the three corners in CI, and the
       same rows in ``signoff/crossings.toml`` (design runs at the four crossings, datasheet).
   * - M5
     - serious
     - The converter's single steps alternate near 44 and 77 ps at tt, which leaves a period-3
       residue and a fractional spur in the loop.
     - Equal units on rising nodes. Each of the four nodes n1 to n4 carries 16 equal units
       and rises with fb (bit i on node 1 + (i mod 4)), so every unit sees the same edge. An
       edge latch, set by a short pulse on the rising fb edge and cleared by fbd, holds the
       chain's input, so fb's high time no longer bounds the delay and every node is empty
       before the code changes. The model takes the delay of every code from the bench at
       speed, and the loop bench prints the settling run's fractional spur beside the model's
       for the same channel, start and x, read the same way.
     - Bench dtc runs the converter at speed. It reads every code held for three fb edges,
       then a seeded code sequence at 100 MHz with the codes stepped 1.5 ns after each fbd
       edge, full-scale jumps included, and it fails unless each fb edge gives exactly one
       fbd edge. Own rows dtc_dnl and dtc_history (at most 0.25 LSB) and dtc_inl (at most
       1 LSB) in bench model at the three corners and in ``signoff/crossings.toml`` at the four
       crossings. Every bench that contains the converter simulates its extracted netlist,
       and ``signoff/dtc.toml`` checks its DRC, LVS and extraction. In design runs at commit
       91b1bc3 on the extracted netlist, DNL is 0.098 to 0.198 LSB, INL 0.421 to 0.898 LSB and
       history 0.049 to 0.098 LSB (datasheet, "Converter layout"). Loop bench figures
       frac_spur_dbc and frac_spur_model_dbc.
   * - M6
     - moderate
     - After a preset relock at the optimum x, cal_done rose one cycle after lock.
     - The calibration monitor runs only in CAL, so its first window starts when CAL is
       entered.
     - Logic bench case "calibration window after lock": preset relocks at the optimum x to
       800, 933.33 and 1,066.67 MHz, cal_done at least 1,024 cycles after lock.
   * - M7
     - moderate
     - A slowly written speed-bin change raised lol and started a band search.
     - NINT, FRAC, BAND_PRESET, X_PRESET and ICP0 to ICP7 are shadows that the CTRL write
       applies together.
     - Logic bench case "shadowed channel": 800 to 1,066.67 MHz with writes 16, 1,000 and
       2,000 cycles apart, no lol and no state change before the CTRL write.
   * - M8
     - moderate
     - The model's time-domain runs depended on their order in one simulator process.
     - Each run drives refclk low with reset before its origin, because a run stopped on a
       rising edge left it high, and the next run then started a reference cycle late.
     - ``tests/test_timedomain.py`` runs one case alone and after another in one process and
       requires identical records.
   * - M9
     - moderate
     - x moved toward its optimum at 0.026 per 1,000 cycles on the transistors against the
       model's 0.061.
     - The model's comparison run now takes the transistor run's reference step and start,
       its 20 seeds are placed as the transistor run is, and the BBPD's offset is the
       measured flip against the PFD's zero-charge lock point (103 to 177 ps, from refb's
       buffer), which no bench saw before.
     - Design notes, "LMS rate against the transistors": the transistor run's x rate, 0.0344
       per 1,000 cycles, lies inside the seeds' 0.0298 to 0.0396 (model at commit 7e65d5e,
       transistor run at fb4223e, tt). Bench model prints lock_time_x0_933_us (64.4, 51.6 and
       87.6 us, design runs), and row lock_time holds at the three corners.
   * - M10
     - moderate
     - The open band switches left their nodes floating, so the ring drifted after a start.
     - Every switch node has a 0.4 uA sink to ground, which settles its level within 20 to
       40 ns of any start and holds a closed switch's node at ground. The drift that remained is
       the start's kick on the mirror gate and steering reference through gate-drain
       capacitance, which settles within BIAS_WAIT in a real start.
     - The oscillator bench prints the lock band's drift from 60 ns to 1 us (vco_drift_ppm)
       and reads every band end from a start whose mirror gate and steering reference are held
       at their operating point until 20 ns, within 12 ppm of the free ring at 1 us
       (vco_read_offset_ppm). The range rows hold at the three corners in CI and at the four
       crossings (design runs at commit e3a0327, schematic).
   * - M11
     - minor
     - The datasheet gave BAND_SEARCH as 768 reference cycles, the RTL takes 736.
     - The datasheet gives the 736 cycles (128 + 128 + 3 x 160).
     - Logic bench case "state durations", which prints every state's length (BAND_SEARCH
       736 cycles).
   * - M12
     - minor
     - CI installed make, rsync and patch but took iverilog, verilator and the C++ compiler
       from the machine.
     - ``.ci/run`` installs g++, iverilog and verilator too.
     - ``.ci/run`` in a clean clone with an empty HOME.

Review of the drawn converter
-----------------------------

The drawn converter and the work before it were reviewed after three more landings, by a
clean-clone CI run, by reading the converter's schematic, layout script and extracted netlist
and the loop's settling waveforms, and by cases that the project's benches did not run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - At ff, NINT 10 with FRAC 1/2048 locks in the model with the RTL but never raises
       cal_done, because the calibration monitor's correlation test fails in every window.
     - A calibration window lasts at least 1,024 cycles and closes on a whole turn of the
       modulator's first accumulator, and the monitor runs only in CAL. The aligner's drift
       may leave a rail. The converter's bow at ff is not straightened.
     - Model runs with the RTL at 8 + 1/128, 10 + 1/2048, 9 + 1/3 and 10 + 2/3 at the three
       corners, each raising cal_done (datasheet, design runs); logic bench cases "cold start
       8 + 1/128" and "cold start 10 + 1/2048" in CI.
   * - C2
     - serious
     - The model's cancellation and spur come from one window that opens before cal_done,
       at two channels, with the spur search starting at 50 kHz.
     - Each window is the run's last cycles and must open after the run's own cal_done. The
       rows take the worst over 10 + 2/3, 9 + 1/3 and 8 + 1/128, whose 10,000-cycle windows
       state a lower edge of 50 kHz. ``make model-channels`` adds 10 + 1/2048 and
       10 + 1/8192 with 100,000-cycle windows, which search from 10 kHz.
     - Bench model at three corners in CI; ``make model-channels`` at three corners
       (datasheet, design runs).
   * - C3
     - serious
     - The converter's span falls below 2.6 ns at ff in 7 of 40 mismatch samples on the
       extracted netlist.
     - Size the converter for margin over mismatch, redraw it, and add a span row with
       samples.
     - Not built yet (review_c3_span_mismatch).
   * - C4
     - moderate
     - The converter's DNL, INL and history depend on the bench's 50 ps time step.
     - A step small against a unit, stated by the bench.
     - Not built yet (review_c4_converter_step).
   * - C5
     - moderate
     - The documents say every converter node is low before the next code, which is not so
       at ss with code 64, and the reachable worst case of the timing section is not run.
     - Correct the documents and run ss, N = 7 near 899 MHz, codes up to 33.
     - Not built yet (review_c5_converter_recovery).
   * - C6
     - serious
     - The loop bench cannot run at 933.33 MHz at ff (a division by zero in the oscillator's
       channel search) or at 800.78 MHz (a fractional pattern over 16 cycles).
     - Stop the search within tolerance with its division guarded, and run the loop at both
       channels.
     - Not built yet (review_c6_loop_channels).
   * - C7
     - serious
     - The logic's calibration window, shadow registers, CTRL.preset strobe and cal_fail
       clearing act as the review's four cases show.
     - The window starts when CAL is entered, the channel registers are shadowed and applied
       on CTRL, preset is a strobe that reads 0, and cal_fail clears on entering CAL.
     - Logic bench cases "calibration window after lock", "shadowed channel", "preset
       strobe" and "cal_fail cleared by CAL".
   * - C8
     - moderate
     - With the refitted pump table the least phase margin at ss, bw_max at ss and the
       fractional spur at ff came closer to their limits than in the release before.
     - Find what moved each, and restore the margins.
     - Not built yet (review_c8_margins).
   * - C9
     - serious
     - A clean-clone CI run took 51.9 minutes on 8 cores and 229 CPU minutes, which a 2-core
       machine cannot finish within CI's 120 minutes, and the benches' own worker counts
       assumed 8 cores.
     - The loop bench's start runs hold the detector off, so one start run places each loop
       run and no run is repeated. The short model form and the loop bench's converter run
       hold each code alone. Each bench runs no more simulations side by side than the cores
       it may use, and signoff's minutes cover a 2-core run. The loop bench's decks are
       solved with KLU. CI's 182 CPU minutes still exceed the 150 aimed at
       (ci_cpu_minutes).
     - Clean-clone runs of ``.ci/run`` on 8 cores and held to 2 cores (design notes, "Bench
       run times").
   * - C10
     - serious
     - At 800.78 MHz at ss the settling run holds lock for 16 cycles, with a static error
       and a requantizer residue that the 100 ps window does not hold.
     - Remove the static error and shrink the residue at near-integer channels.
     - Not built yet (loop_static_error, review_c10_near_integer_residue).
   * - C11
     - moderate
     - The corrector's margin falls below 60° at 60 and 62 % input at the cold crossing.
     - Hold the skewing stage's slope over 40 to 60 % input.
     - Not built yet (review_c11_corrector_margin_range).
   * - C12
     - minor
     - Bench dcc_margin steps its input at 600 ns, before the loop has settled where start-up
       is slow.
     - Step after the bench's own settling point, found by count.
     - Not built yet (review_c12_margin_step).

Found at the supply and temperature crossings
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - X1
     - serious
     - Bandwidth fell to 2.2 MHz at ss, -40 C and rose to 9.8 MHz at ff, 125 C, because the
       pump's reference followed the core's 1/R^2 current.
     - Vgs/R pump reference, reset codes refitted over the crossings.
     - Crossing rows bandwidth_min, bandwidth_max, phase_margin.
