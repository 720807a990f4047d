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
       (glitch_free)
     - counter: yes; ratio: no
   * - DR-3
     - With the reference lost, a feedback edge sets DN with nothing to reset it
       and drives Vctrl past the compliance floor before the watchdog acts.
     - serious
     - The window timeout (miss) clears the PFD, so a missing edge costs at most
       one ring period of pump current.
     - counter bench with the reference stopped for 1 us; logic bench case for
       loss and return of the reference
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
