..
   ----------------------------------------------------------------------------
   design_review.rst
   Review findings and the tests that cover them
   ----------------------------------------------------------------------------

Seltrim design review
=====================

1 Findings
----------

Every finding of the review of the plan is a failing case that the project keeps
as a test or a run. The table gives each case, its severity, the fix or the reason
for none, the test or run that covers it, and whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - DR-1
     - An injection on core 1 moves the in-phase mode of the array by only a
       fraction beta of the error, so the loop has two poles of radius
       sqrt(1 - beta) and settles slower than a single-core MDLL.
     - serious
     - The loop is analysed as two states per reference cycle, and beta is
       measured on the array bench at each corner for the model.
     - array bench (beta); model bench; loop bench model_agreement row
     - array and model: yes; model_agreement: no
   * - DR-2
     - A mux select that switches while ref and core 1's edge differ cuts a runt
       (0.15 ns, 18 % of the half period for a late ring).
     - serious
     - The window opens while both mux inputs are low and closes once both are
       high, and its timeout counts from the opening.
     - counter bench (min_pulse_pct, reference early and late); ratio bench
       (glitch_free). The counter bench (make counter) shows no pulse under
       49 % of a half period at tt, but a reference early by 0.4 ring period
       is not captured, which stays open (signoff/pending).
     - yes; the ratio bench gave 82.5 % at tt (no output phase under 82.5 %
       of the shorter half period)
   * - DR-3
     - With the reference lost, a feedback edge sets DN with nothing to reset it
       and drives Vctrl past the compliance floor before the watchdog acts.
     - serious
     - The window timeout (miss) clears the PFD, so a missing edge costs at most
       one ring period of pump current.
     - counter bench with the reference stopped for 1 us; logic bench case for
       loss and return of the reference. At tt every missed window raised miss
       (71 of 71), the longest up or dn pulse was 1.57 ns (one ring period)
       and div kept running, about 15 % slow.
     - counter and logic bench (ref_stop_status): yes
   * - DR-4
     - A band table taken as one count at vdd/2 reports cal_fail for a band that
       covers 600 MHz at ss 125 C and starts the loop outside capture.
     - serious
     - Eight-tap preset ladder, a table over every band at the middle tap plus
       the common tuning shape, and one retry before cal_fail.
     - logic bench cases at the range ends; model cold start and relock at every
       corner; loop bench started from a band and tap
     - yes
   * - DR-5
     - The plan's per-run targets over the corners and samples add up to about
       309 core-minutes, and the whole-loop benches were priced below the loop's
       own simulation rate.
     - serious
     - Whole-loop benches are budgeted in reference cycles from the measured
       rate, and the trim code is computed from one measured error.
     - doc/runs.md records the loop's rate and the CI wall time
     - yes
   * - DR-6
     - A bank on two of three ring nodes gives a period ratio of 2.07 against the
       2.6 that coverage needs, so range_low fails at ff -40 C.
     - serious
     - Cu is about 0.3 C0 on every ring node, the switches' off capacitance
       counted.
     - osc bench at every corner and both temperature ends
     - yes
   * - DR-7
     - At N = 4 one count of the band counter is 3.1 % of 300 MHz, so readings a
       count apart set cal_fail on a good part or tie.
     - moderate
     - Acceptance at half a step plus two counts, ties to the slower band.
     - logic bench cases bands_a_count_apart, bands_tied, bands_dr7_readings
     - yes
   * - DR-8
     - A failed relock retried forever, so a part that cannot lock never said so.
     - moderate
     - One retry, then cal_fail with the best band held.
     - logic bench case relock_never
     - yes

2 Second review
---------------

A second reading of the plan raised six more cases. The table keeps each case that
held, in the same form. SR-1 was shown on transistors (doc/failures.md, 7.4). The
others bear on the logic, whose bench now holds a case for each, and SR-1 and SR-3
stay in signoff/pending for the circuits they need.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - SR-1
     - With beta near 0.34 the injection holds only while the error stays
       within about beta times half a ring period plus the frequency error, so
       a start whose first window lands far from its reference edge, or a tap
       that leaves a few percent of frequency error, is not captured. On
       transistors a start 666 ps out slipped counter edges and never locked.
     - serious
     - The counter holds all four cores and releases them on the reference
       edge, and the preset comes from a 64-tap ladder. On the extracted array
       cores 2 to 4 left the hold 355 ps after core 1 and no late start was
       captured, so each core's select inverter is now 4/2: 167 ps at tt
       against a late-side capture of 0.178 ring period (296 ps). The margin
       stays small (signoff/pending, review.SR-1).
     - model relock from 16 starting phases (model bench); loop bench with the
       logic from the model's worst phase at every corner
     - in part: in the CI run of d348895 (extracted array) the loop locks
       from the model's worst phase at tt and ff; at ss it printed locked 1
       but the bench stopped because the error had not settled (open)
   * - SR-2
     - The band table goes stale as the tile warms and the supply falls, so a
       later ratio change starts outside capture and waits for a failed relock.
     - serious
     - Logic rule: count ring edges for about 16 reference cycles before each
       start and correct band and tap.
     - model relock with a table taken at the opposite temperature and supply
       (model bench); logic bench cases table_from_opposite_end and
       table_across_knee
     - yes
   * - SR-3
     - Nothing on the chip finds the trim code: inwin reads the error after the
       trim delay, which the loop drives to zero at any code.
     - serious
     - Logic and circuit rule: an early/late latch comparing ref_inj with core
       1's own edge at the mux, which the logic steps the trim from.
     - logic bench trim cases; static bench using the code that the logic
       finds
     - yes; the search around the model assumes an ideal latch, while the
       transistor latch switches between about -28 and +30 ps over five
       mismatch samples (signoff/pending, review.SR-3)
   * - SR-4
     - The reference edge that releases the counter also clocks an enabled PFD,
       whose UP pulse then lasts until fbn, N ring periods later.
     - serious
     - Logic rule: cp_en follows inj_en by one reference cycle. The loop bench
       already drives this sequence.
     - loop bench (sequence); logic bench case every_ratio_change
     - yes
   * - SR-5
     - Choosing the band whose estimate is nearest the target can put lock at
       the edge of the pump's range, with no room for drift.
     - moderate
     - Logic rule: pick the band that needs the most central vctrl, then its
       nearest tap; search again when lock is lost later.
     - logic bench case compliance_edge
     - yes
   * - SR-6
     - Loss of reference cannot reach status while the reference is lost,
       because the status register is clocked by the reference.
     - moderate
     - Logic rule: lor and locked as direct outputs from the div domain.
     - logic bench case reference_stopped
     - yes

3 Review of the first loop
--------------------------

The first transistor loop was read against its netlists, its lock waveform,
four loop runs from other starting phases, a pump run at ss and a profile of
the simulation cost. The table keeps its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - LR-1
     - Capture is narrower than a start needs. At tt a start 0.30 ring period
       late slipped at once and one 0.55 period early overshot and slipped,
       while one ladder tap of 8.8 % leaves up to 4.4 % of frequency error
       against the 2 % that N = 8 allows.
     - serious
     - All four cores are held and released in phase at every start, the
       preset comes from a 64-tap ladder on the fast side and is confirmed by
       a 32-cycle ring-edge count, and capture on each side is measured.
     - counter bench (capture_early, capture_late) in the model bench; model
       relock over 20 ratio changes and 16 starting phases; transistor loop
       from the model's worst phase at every corner
     - yes (counter and model benches at every corner; loop bench from the model's worst phase)
   * - LR-2
     - The counter bench drove a lone core from a minimum inverter pair, so
       beta was near 1 and the mux's Miller charge moved the reference edge.
     - serious
     - The counter bench holds the array and refin's injection branch, and
       runs inside the model bench at every corner.
     - counter bench, model bench
     - yes
   * - LR-3
     - The cp, pfd and refin benches were outside the configuration, so their
       figures could not be reproduced and nothing checked them at ss or ff.
     - serious
     - The three benches join signoff/seltrim.toml and serve the model bench
       at each corner.
     - cp, pfd and refin benches through signoff sim; model bench
     - yes
   * - LR-4
     - The whole loop ran 36 s a reference cycle through signoff, and the
       benches still to come would not fit a 2-core machine's 120 minutes.
     - serious
     - KLU for transient benches once its edges match Sparse, a counter and
       PFD of customary size, whole-loop runs started near lock.
     - doc/runs.md (rate, core-minutes and wall time of every CI run)
     - yes; the counter has 294 FETs (plan: under 221) and the PFD 65, and the
       whole loop still runs 20 to 24 s a reference cycle under CI's load; the
       CI run of 1b99de3 used about 268 core-minutes (doc/runs.md, section 8)
       and the CI run of d348895, with the extraction and the logic flow,
       about 396 (doc/runs.md, section 12)
   * - LR-5
     - The lock transient rings, and the ringing was never measured on a
       clean phase step because the start also carried a frequency error.
     - moderate
     - g stays 0.17 for the 2 MHz tracking bandwidth, and the model is fitted
       on a clean phase step.
     - loop bench phase step (model_agreement)
     - yes; 5.4 / 20.6 / 34.0 % at tt / ss / ff on the extracted array
       against 20 % (CI run of d348895), open in signoff/pending
   * - LR-6
     - The static error is untrimmed (about 69 ps at code 8), and the trim
       units with the MIM perimeter counted make code 7 to 8 only 0.41 of a
       step.
     - moderate
     - Trim search from the early/late latch; the 5-bit trim is built from
       identical gate-capacitor units, so area and edge terms scale together
       and the weights are binary at every corner.
     - static bench with the logic's code and five mismatch samples; refin
       bench (largest step error 0.3 ps at tt)
     - yes
   * - LR-7
     - A new user's make ran 24.5 minutes without a word and then failed,
       because matplotlib lived only in the venv that .ci/run made.
     - moderate
     - The Makefile makes its own venv, the one .ci/run uses, and the main
       job reports its progress every minute.
     - make and make test in a clean clone with an empty HOME
     - yes
   * - LR-8
     - No wire load on the band bus to cores 2 to 4, on fbn or on ref_pfd, and
       README and pending disagreed on the skew samples.
     - minor
     - Wire loads added, one skew figure in README and pending. Since the
       array is drawn, its extraction takes the place of its wire loads.
     - osc, array and loop benches on the extraction; signoff/array.toml
     - yes

4 Review of the revised plan
----------------------------

The revised plan was read again against the findings above. Its five cases
follow.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - RP-1
     - Priced at the measured rate, the revised benches and faults came to 380
       to 550 core-minutes against the 180 claimed.
     - serious
     - Runs and minutes written out per bench, the static bench cut to 24
       cycles, faults aimed at short benches, the arithmetic redone with the
       measured rate before a bench is added.
     - doc/runs.md
     - yes for the first loop (the CI run of 905b012, about 180 core-minutes);
       no since the logic, the model and every corner came in: the CI run of
       1b99de3 used about 268 (doc/runs.md, sections 8.4 and 8.5)
       and the CI run of d348895 about 396 (section 12)
   * - RP-2
     - One trim LSB every 16 cycles needs 154 cycles for 69 ps, the 4-bit range
       from the middle reaches only -64 ps, and a trim step moves ref_pfd so
       the error follows the pump and a 16-cycle majority can step once too
       often.
     - serious
     - 5-bit binary search, each decision the majority of 8 readings after 16
       cycles of settling, saturating at the ends; 5-bit trim of at least
       180 ps.
     - logic bench trim cases; static bench with five mismatch samples
     - yes; single steps reach 8.28 ps at ss (signoff/pending,
       plan.refin_trim)
   * - RP-3
     - A 16-cycle count resolves 0.78 % at 600 MHz while 32 taps are 2.2 %
       apart, so the 0 to 2 % window is one tap wide and the search either
       admits a start too far out or never settles.
     - serious
     - 64 taps, a jump to the computed tap, a 32-cycle count, the window from
       the model at the worst beta, at most two counts.
     - logic bench case with taps straddling the window; model relock with
       the table from the opposite end
     - yes (logic bench case, model relock in the model bench)
   * - RP-4
     - Holding core 1 alone while cores 2 to 4 run leaves them up to 0.42 ring
       period ahead, so the in-phase mode starts 0.3 period early.
     - serious
     - All four cores are held through their own muxes and released together.
     - counter-and-array bench held at spread phases, printing the in-phase
       error at release
     - yes (counter bench, release_ps at four phases a ring period apart)
   * - RP-5
     - g of 0.05 to 0.1 misses the 2 MHz tracking bandwidth, and the ringing
       behind it was not measured on a clean step.
     - moderate
     - g stays 0.17.
     - loop bench phase step
     - yes; g is 0.255 at tt's 600 MHz point, and the step response agrees
       with the model within 17 to 18 %

5 Review of the drawn loop
--------------------------

The loop with its drawn array was read as a whole, with short decks on the free
array, starts off the preset, trial loops on the schematic and a CI run on a
clean clone. Its findings are below, with the test or run that covers each and
whether it exists on this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - RV-1
     - Core 1's idle reference input loads the ring (1168.0 against 1147.8 ps
       with the reference low and high, tt, schematic), and the loop bench
       measures the spur at a trim code that no search chose.
     - serious
     - The idle input changes no load of the ring (at most 1 ps at every
       corner), and the loop bench runs at the code that the search finds from
       its own transistor runs.
     - a deck printing the free array's period with the reference held high
       and low at every corner; spur at every corner at the searched code
     - no; the mux is unchanged and the spur stays open in signoff/pending
   * - RV-2
     - The bands are centred on the schematic. On the extraction g is 0.250 /
       0.070 / 0.382 at tt / ss / ff, and at ss 600 MHz sits near the top of
       band 0, so the loop settles too slowly and the middle-code error
       reaches 165 ps.
     - serious
     - 600 MHz inside the middle 60 % of its band's control range at every
       corner and temperature end, g within 0.12 to 0.30, a band count that
       cannot alias.
     - osc bench printing the position of 600 MHz in its band; g from the
       model bench; lock_all and lock_detect at ss
     - no; lock_all, lock_detect and plan.loop_gain_range stay in
       signoff/pending
   * - RV-3
     - The model has no lag between vctrl and the ring (0.6 to 0.85 of a
       reference period in the V-to-I and core mirrors), and takes g at the
       compared transient's own vctrl.
     - serious
     - tau measured at every corner and carried by the model, s local to the
       band and control voltage, nothing read from the compared transient.
     - a block figure tau at every corner; model_agreement at every corner
     - no; model_agreement stays in signoff/pending
   * - RV-4
     - The injected edge is 77 / 165 / 41 ps off at the middle trim code, and
       the static bench's search assumes an ideal latch where the transistor
       latch switches between -28 and +30 ps over five samples.
     - serious
     - A replica of the feedback path on the detector branch, a latch of at
       most 3 ps offset sigma, and the search on the measured latch point.
     - static bench printing the middle-code error and the latch point;
       static_error at every corner and five samples
     - no; static_error at ss and review.SR-3 stay in signoff/pending
   * - RV-5
     - The controller synthesises to about 7,140 cells and 828 flip-flops, its
       always-on clock costs about 3.9 mW at 75 MHz, and its flow takes 50
       minutes of CI.
     - serious
     - At most 2,000 cells and 200 flip-flops, the clock gated while idle
       after lock and trim.
     - flow bench printing cells, flip-flops, area and power; the logic
       bench's cases
     - partly: 3,568 generic cells and 230 flip-flops after two cuts
       (7,140 and 828, then 3,715 and 243), the clock gated in LOCKED with
       the trim done, 28 cases passing; still over the plan
       (signoff/pending, plan.controller_size; doc/runs.md, sections 14.1
       and 21)
   * - RV-6
     - Reset is released with no synchroniser, the watchdog's gate uses the
       first synchroniser flip-flop, the ring count's bit skew is bounded by a
       div period, and the counts alias above 16 edges a reference cycle.
     - serious
     - Reset synchronisers in each domain, crossings used after their second
       flip-flop, the skew bound one ring period at the fastest ring, counts
       that cannot alias.
     - logic cases with reset released at random phases against both clocks
       and the fastest band counted; the flow's timing of the reset paths
     - yes: reset released at eight seeded phases, fastest_band_count (band 0
       at 1.30 GHz, the count sampled on both edges), rc0 to rc3 bounded by
       0.714 ns in the constraints, setup +0.09 ns in the CI run of a79629e
   * - RV-7
     - A clean CI run took 120.1 minutes (CI stops a run at 120) and 374
       core-minutes.
     - serious
     - At most 200 core-minutes and 60 minutes on 8 cores, levers in order:
       controller, the pump fault's row, counter, the loop bench's block steps.
     - doc/runs.md, every CI run
     - yes (doc/runs.md, sections 15, 22 and 23): the CI run of c7e5dc9
       took 26.2 minutes and about 144 core-minutes, both met; the same
       work took 57.2 minutes and about 307 in the CI run of a79629e, on a
       machine that ran ngspice half as fast
   * - RV-8
     - The band-bank fault patches the core's schematic, which no bench
       simulates since the array is extracted, so it is not caught.
     - moderate
     - The fault moves into the layout script.
     - band-bank fault caught by LVS and by the oscillator bench's rows
     - yes: the patch reverses the switches' gate tracks in
       layout/seltrim_array.py, and signoff sim of the osc bench on a patched
       copy gave band_overlap 6.2 % at ss and 125 C (59.2 % unpatched)
   * - RV-9
     - The layout script holds a channel router, a column allocator and a
       general device generator.
     - moderate
     - Devices and tracks written out for this core.
     - the layout script read; DRC, LVS and the extraction's loads unchanged
     - yes: the script writes the core from tables (584 lines), and its GDS
       is identical to the old script's by an XOR of every layer and label
   * - RV-10
     - The datasheet's text and figures trail the design, benches/ holds files
       of five kinds, the cocotb harness lives in tests/, three files share a
       name, and the lock transient's error panel ends before the step.
     - minor
     - Datasheet tables generated from the last run's report, benches split by
       kind.
     - the datasheet read against the last CI run
     - yes: benches/ holds decks, commands, post, plots and logic, the cocotb
       harness sits in benches/logic, no two files share a name (but the
       packages' own __init__.py), the
       datasheet is written by doc/write_datasheet.py from the CI run of
       4f9c5cf, and the lock transient shows the step in both panels
   * - RV-11
     - The model's start contradicts the transistors: from two taps fast the
       transistor loop swings to -1100 ps and has not settled after 30 cycles,
       where the model predicts lock, and from one and two taps slow it locks
       where the model predicts a slip.
     - serious
     - The model's start is checked against transistor starts off the preset,
       its capture taken from a deck that starts as the loop does, and the
       start rule follows the corrected model.
     - loop bench from presets off by one and two taps each way at tt, the
       model's prediction beside each
     - no

6 Review of the plan after the drawn loop
-----------------------------------------

A further reading of the fixed plan, with the findings above, gave five more
cases.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - RD-1
     - A lag target of 0.25 reference period fights flicker and power, and a
       second starving pair for the reference branch adds gate area, so more
       lag.
     - serious
     - Mirror area set for flicker first, tau measured and modelled, cut only
       where the model needs it and never above half a reference period.
     - tau at every corner; jitter with the lag in the loop transfer
     - no
   * - RD-2
     - Gating the controller's clock while locked loses a ratio write, never
       finishes the trim search, and stops the reference-activity count, so
       lor would rise after every lock.
     - serious
     - Gate only in an idle state after lock with the trim done, with the
       write port, reference count, lock monitor and the gate's enable on the
       free clock.
     - logic cases writing a ratio, dropping the reference and losing lock
       while gated
     - yes: gated_ratio_write, gated_reference_stopped and gated_lock_lost
       pass in the logic bench
   * - RD-3
     - A trim step of at most 8 ps and a range of at least 180 ps over 31 steps
       leave a window of 5.81 to 8 ps, while measured steps spread 6.05 to
       7.82 ps and single steps reach 8.28 ps.
     - serious
     - With the replica path the range needed is at least 150 ps, the step at
       most 8 ps with DNL and mismatch.
     - refin bench's step and range at every corner
     - no; plan.refin_trim stays in signoff/pending
   * - RD-4
     - The plan priced CI at 9 s a reference cycle where the whole loop runs
       20 to 24 s, so the whole-loop rows alone take about 197 core-minutes.
     - serious
     - The budget redone from the measured run, nothing added before the cost
       levers land, off-preset sweeps as make targets.
     - doc/runs.md, every CI run
     - yes (doc/runs.md)
   * - RD-5
     - Centring the bands cannot hold g within 0.12 to 0.30 at ff, where
       Icp/Cf is 1.97 times its ss value.
     - serious
     - A 2-bit pump current set by the logic from the tuning shape, or the
       model shows relock, jitter peaking and the step holding at g up to
       0.40.
     - g printed at every corner; relock and jitter at every corner
     - no; plan.loop_gain_range stays in signoff/pending

7 Documents
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 22 8

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - DC-1
     - cold_start given as met and rc0 to rc3 without caveat, though the ring
       count has no reset and can power up counting down.
     - moderate
     - Notes in the results and port table; the reset stays pending.
     - tests/test_write_datasheet.py, the datasheet's note
     - yes
