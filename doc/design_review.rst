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
     - array bench (beta); loop bench model_agreement row
     - array: yes; model_agreement: no (model not built)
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
     - counter: yes; ratio: no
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
     - counter: yes; logic: no
   * - DR-4
     - A band table taken as one count at vdd/2 reports cal_fail for a band that
       covers 600 MHz at ss 125 C and starts the loop outside capture.
     - serious
     - Eight-tap preset ladder, a table over every band at the middle tap plus
       the common tuning shape, and one retry before cal_fail.
     - logic bench cases at the range ends; model cold start and relock at every
       corner; loop bench started from a band and tap
     - loop: yes; logic and model: no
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
     - logic bench cases with bands a count apart and on a tie
     - no
   * - DR-8
     - A failed relock retried forever, so a part that cannot lock never said so.
     - moderate
     - One retry, then cal_fail with the best band held.
     - logic bench case where relock never succeeds
     - no

2 Second review
---------------

A second reading of the plan raised six more cases. The table keeps each case that
held, in the same form. SR-1 was shown on transistors (doc/failures.md, 7.4). The
others bear on the logic, which is not built yet, so each stands in signoff/pending
with the rule that the logic must follow.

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
     - Open. The loop bench starts 244 ps out and locks. Holding the cores and
       releasing them on the reference edge, or more ladder taps, are the
       candidate fixes.
     - relock bench sweeping the starting phase (model and transistors)
     - no
   * - SR-2
     - The band table goes stale as the tile warms and the supply falls, so a
       later ratio change starts outside capture and waits for a failed relock.
     - serious
     - Logic rule: count ring edges for about 16 reference cycles before each
       start and correct band and tap.
     - model relock with a table taken at the opposite temperature and supply
     - no
   * - SR-3
     - Nothing on the chip finds the trim code: inwin reads the error after the
       trim delay, which the loop drives to zero at any code.
     - serious
     - Logic and circuit rule: an early/late latch comparing ref_inj with core
       1's own edge at the mux, which the logic steps the trim from.
     - static bench using the code that the logic finds
     - no
   * - SR-4
     - The reference edge that releases the counter also clocks an enabled PFD,
       whose UP pulse then lasts until fbn, N ring periods later.
     - serious
     - Logic rule: cp_en follows inj_en by one reference cycle. The loop bench
       already drives this sequence.
     - loop bench (sequence); logic bench case
     - loop: yes; logic: no
   * - SR-5
     - Choosing the band whose estimate is nearest the target can put lock at
       the edge of the pump's range, with no room for drift.
     - moderate
     - Logic rule: pick the band that needs the most central vctrl, then its
       nearest tap; search again when lock is lost later.
     - model case drifting temperature and supply while locked
     - no
   * - SR-6
     - Loss of reference cannot reach status while the reference is lost,
       because the status register is clocked by the reference.
     - moderate
     - Logic rule: lor and locked as direct outputs from the div domain.
     - logic bench case read while the reference is stopped
     - no
