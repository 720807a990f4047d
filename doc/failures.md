# Seltrim design failures

Each failure met while building the loop is kept here with its symptom, its cause and the fix that was made.

## 1 Behavioural loop

### 1.1 Singular matrix in the behavioural ring
- Symptom: the behavioural loop stopped at the operating point with a singular matrix on the ring nodes.
- Cause: the stand-in stages drive their nodes with current sources alone, and the band capacitance was a
  ddt() current, so the nodes had no DC path.
- Fix: node capacitance C0 as a plain capacitor, the band part as ddt(), and a 1 Gohm leak on each node.

### 1.2 Parameter names taken by the simulator
- Symptom: the behavioural V-to-I failed to parse.
- Cause: its parameters were named floor and s, which ngspice reads as its own function names.
- Fix: renamed to fl and gain.

### 1.3 Behavioural ring aborts outside band 0
- Symptom: the behavioural loop aborted after about 350 ns with the band code at 1.
- Cause: the band part of the stand-in's node capacitance is a ddt() current, which the simulator could not follow
  once it was nonzero.
- Fix: none in the stand-in. `make behav` runs band 0 at tap 4, where that term is zero, and locks.

## 2 Oscillator: core, array, V-to-I and buffers

### 2.1 Ring too slow
- Symptom: the ring topped out near 330 MHz even with 120 uA of bias.
- Cause: inverter devices at L = 0.3 um, the standard pfet above all, were too weak for about 45 fF of wire and tap
  load per node.
- Fix: wider devices and pfet_01v8_lvt pull-ups at their minimum length of 0.35 um.

### 2.2 Frequency not monotonic in the bias
- Symptom: band 0 ran at 970 MHz with 10 uA but at 810 MHz with 20 uA, swinging only 0.7 to 1.3 V.
- Cause: the drain capacitance of large single-finger L = 1 um starving devices let the ring settle into a
  small-swing mode.
- Fix: starving devices at L = 0.5 um in four fingers.

### 2.3 V-to-I current capped at 38 uA
- Symptom: the outputs stopped rising above 38 uA.
- Cause: the pfet_01v8 mirror diode needed 1.4 V of source-gate voltage, which left the input no headroom.
- Fix: pfet_01v8_lvt 40/2 mirror (0.81 V).

### 2.4 Coverage too tight at ss 125 C
- Symptom: the first full sweep gave f_high 631 MHz and an overlap of 14 % at ss 125 C.
- Cause: band 0 compressed near the devices' drive limit.
- Fix: inverters 1.4 times wider, starving ratio raised from 12 to 15, V-to-I range widened to about 3.3 times.

### 2.5 Ring not starting when cold
- Symptom: at -40 C the array sometimes sat at its balanced point, and the sweep silently repeated stale points.
- Cause: a ring has a stable but wrong operating point at mid-rail.
- Fix: an in-phase initial condition on every core, and a point that sees fewer than 15 rises now fails the run.

### 2.6 Sweep points too short
- Symptom: a measure failed at ss -40 C.
- Cause: a fixed run length of 1.25 times the last period missed where the curves steepen near the floor current.
- Fix: the length follows the last step's ratio, with up to two longer retries.

### 2.7 Skew from the output buffers
- Symptom: a mismatch sample showed clk3 30.5 ps behind clk1 while the core taps stayed within 2.5 ps.
- Cause: mismatch in the small first buffer stages.
- Fix: first buffer stages three times larger (9.1 ps on the same sample). The skew row is still open.

## 3 Array bench

### 3.1 Run ended before the last reference edge
- Symptom: the post script found 20 reference edges where it needs 21, and beta failed on edge 11.
- Cause: the run stopped at 268.67 ns, and the step began one edge early against the post script's edge 12.
- Fix: longer runs (now 190 ns, skew over cycles 8 to 13) and twelve pulses before the shifted train.

### 3.2 Reference step distorted at the mux
- Symptom: a 20 ps step arrived at ref_inj as 22 to 35 ps.
- Cause: a minimum inverter pair drove the mux input, so the mux's Miller charge moved ref_inj with the ring's phase.
- Fix: the bench driver copies the reference buffer's injection branch.

### 3.3 Free-running frequency depends on the reference level
- Symptom: with sel low the ring ran 1.2 % faster while ref was high.
- Cause: the level of ref changes the capacitance on m1 through the mux's reference branch.
- Fix: the operating-point search times two whole reference cycles with the reference toggling.

### 3.4 Window placement moved the lock phase
- Symptom: the locked phase of o1 moved by 100 to 250 ps with the window's position, and the window margin went
  negative.
- Cause: a mux handover during an m1 transition changes the ring's timing.
- Fix: the bench window opens 0.25 period before the edge and closes 0.3 period after it, and the bench checks a
  margin of at least 200 ps.

## 4 Counter

### 4.1 Early reference stalled the ring
- Symptom: o1 stuck low until the timeout, the count slipped by one and capture was lost.
- Cause: the window closed only on o1 high, but the early reference edge had cancelled o1's rise.
- Fix: the window also closes on ref_inj delayed by one starved stage, and the lost edge is counted twice.

### 4.2 Window opened after the reference rose
- Symptom: a reference early by 0.4 ring period was missed.
- Cause: about 450 ps from o1's fall to sel (select buffers, a heavy tap-inverter load, a late compare).
- Fix: sel driven straight from the latch, lighter tap-inverter load, compare registered one cycle ahead. A
  reference early by 0.4 period is still not captured (0.3 period only at ff), so this stays open.

### 4.3 miss held the PFD cleared
- Symptom: the PFD never ran after power-up.
- Cause: miss powered up high.
- Fix: div's clear pulse also clears miss.

### 4.4 False miss after a normal close
- Symptom: miss pulses with the reference present.
- Cause: the timeout chain ran out after the window had already closed.
- Fix: the timeout output is gated by sel.

### 4.5 fbn late
- Symptom: fbn followed o1 by 420 ps.
- Cause: a four-inverter clock path.
- Fix: fbn gated off the tap inverter (about 255 ps at tt).

### 4.6 Stale reference flag at start
- Symptom: the start could realign with no fresh reference edge.
- Cause: a flag set by an earlier reference edge survived.
- Fix: a latch set only by a reference edge while waiting, cleared with the wait flag.

## 5 Reference input and PFD

### 5.1 Reset pulse of 840 ps
- Cause: long-channel delay inverters in the reset path and weak gates on q.
- Fix: one AOI211 clear gate and larger flip-flop gates (190 ps at tt).

### 5.2 Detector gain 15 % high at 300 ps
- Symptom: up minus dn was the error plus 45 ps.
- Cause: the clear fired while the lagging flip-flop's qb was still falling, so it cleared sooner than the leader.
- Fix: the clear gate and outputs take the inverse of qb, which settles last (2 to 4 % now).

### 5.3 inwin never set
- Cause: its clock came from qb and was only about 40 ps wide.
- Fix: the window clock comes from the buffered q pulses.

### 5.4 upb ahead of up
- Symptom: upb led up by 14 to 20 ps.
- Cause: the pass-gate path was faster than the two-inverter path.
- Fix: resized pass gate and inverter (3 to 9 ps now).

### 5.5 Trim spread over corners
- Symptom: trim step 10.2 ps at ss (plan: at most 8 ps) and range 73 ps at ff (plan: at least 100 ps).
- Cause: the poly resistor and MIM delay grows 2.1 times from ff to ss, while 15 steps of at most 8 ps allow a
  spread of 1.2 only.
- Fix: none yet. It stays open against the plan's trim figures; no row of the specification binds them directly.

### 5.6 Detector lag short of the counter's delay
- Symptom: the first loop runs put the ring's natural edge about 150 ps ahead of the injected edge.
- Cause: ref_pfd lagged ref_inj by 106 ps at code 8, while the counter's fbn follows o1 by about 255 ps.
- Fix: two minimum inverters with 4 fF each ahead of the trim delay (lag 284 ps at code 8, tt).

## 6 Charge pump

### 6.1 Low-Vt pfet without a model
- Symptom: "could not find a valid modelname".
- Cause: the kit's pfet_01v8_lvt models start at L = 0.35 um.
- Fix: every low-Vt pfet at L = 0.35 um.

### 6.2 Amplifier range
- Symptom: neither a plain NMOS-input nor a PMOS-input amplifier covered 0.45 to 1.25 V at 1.71 V.
- Cause: the regular pfet needs 1.1 to 1.2 V of gate drive for 10 to 25 uA.
- Fix: low-Vt pfet input pairs with their well on the tail, and a regular-pfet up source.

### 6.3 Top tap low
- Symptom: tap 7 at 1.18 V instead of about 1.24 V.
- Cause: the top ladder switch was about 0.9 kohm.
- Fix: switch widened from 4 to 16 um.

### 6.4 Up and down charge unequal
- Symptom: 6.94 against 7.82 fC per 300 ps pulse, a drift of -6.9 mV over 20 cycles (about 35 ps of offset).
- Cause: switch channel charge and the release timing of the switches.
- Fix: halved pfet switches and a weak pull-up that releases the up switch later (7.60 against 7.75 fC).

### 6.5 Preset too slow at ss
- Symptom: 116 ns to settle on a new tap.
- Fix: transmission gates twice as wide (88 ns).

## 7 Closed loop on transistors

### 7.1 Operating point not found
- Symptom: the first whole-loop run stalled after gmin and source stepping failed.
- Cause: the rings have no stable operating point, and the first counter draft had state nodes without a defined
  start.
- Fix: in-phase initial conditions on every ring node; the finished counter reaches its operating point.

### 7.2 Loop started before the rings had settled
- Symptom: with uic the rings took about 35 ns to start and the loop began while their frequency still moved.
- Cause: uic starts every bias node at 0 V.
- Fix: the run starts from the operating point with initial conditions, and the start moved to 58 ns.

### 7.3 Wrong band
- Symptom: from band 2 at tap 4 the loop slipped cycles and pushed vctrl to 1.6 V.
- Cause: band 2 runs near 480 MHz at 0.9 V at tt.
- Fix: band 1 at tap 4 (0.90 V), which runs within 0.5 % of 600 MHz.

### 7.4 Sawtooth error, no lock
- Symptom: from a start 666 ps out, the detector error ramped by about 400 ps a cycle and jumped back by one ring
  period every three or four cycles, and vctrl settled 25 mV low.
- Cause: a reference early by more than about 0.35 ring period is not captured (4.2), so the counter slips an
  edge. The slips average the detector's error to about zero, and the pump loses its frequency information.
- Fix: none in the circuit yet. The bench starts 244 ps out, inside capture, and locks. Starts further out are the
  open case SR-1 of doc/design_review.rst.

### 7.5 Pinned counter start lost lock
- Symptom: with the counter started at count 0, band 1 and ratio 7 latched, the loop began 382 ps out and slipped
  (hold -2.3 ns).
- Cause: the operating point had settled the counter with its latches cleared and miss, skip and the lost-rise flag
  set, and another start moves the ring's phase at tstart.
- Fix: that power-up state is pinned by .ic in benches/loop.sp. The loop locks with identical figures under KLU
  and Sparse.

### 7.6 Solvers apart on a slipping run
- Symptom: KLU and Sparse edges differed by up to 5.9 ps.
- Cause: slips amplify rounding differences.
- Fix: the solvers are compared on a run that locks, where they agree within 0.001 ps.

### 7.7 fbn and ref_pfd wires move the detector's timing
- Symptom: with 250 um wires on fbn and ref_pfd the tt loop holds 29.1 ps (was 19.4 ps) and its spur is
  -29.2 dBc (was -27.7 dBc).
- Cause: the counter's NOR2 drives fbn's wire 176 ps late, refin's inverter drives ref_pfd's 55 ps late, so the
  detector sees the ring about 121 ps later, beyond the 4-bit trim's range at tt and ff.
- Fix: none yet. An fbn driver sized for the wire, or the PFD placed by the counter, is needed with the 5-bit trim.

## 8 Block benches for the model

### 8.1 DC sweeps stall under signoff's settings
- Symptom: the osc bench never finished its first DC sweep of the pump.
- Cause: with ngbehavior=hsa every DC point of seltrim_cp falls back to gmin stepping, about 1.4 s a point.
- Fix: a slow transient ramp of the held voltage replaces the DC sweep.

### 8.2 Top of the pump's range depends on history
- Symptom: the top of the compliance range read 1.725 V from a DC sweep, 1.652 V from a 100 us upward ramp and
  1.675 V from a 1 ms ramp; coming down from vdd the up current overshot to 2.3 times nominal.
- Cause: the replica amplifier saturates near the top and recovers slowly.
- Fix: the upward 100 us ramp is the measurement. The pump is not changed yet.

### 8.3 Pump range and matching apart from the plan
- Symptom: the 10 % range is 0.27 to 1.65 V at tt and up/down mismatch reaches 11 % over it, against 0.45 to
  1.25 V and 3 % in the plan. The eight ladder taps cover 0.46 to 1.23 V.
- Cause: the range is defined on each current alone, and the replica tracks less well near the ends.
- Fix: none yet. The model takes the measured range and currents.

### 8.4 Pulse charge read low
- Symptom: the old cp bench gave 3.82 fC for an up pulse where 4.77 fC was due.
- Cause: the pulse came 20 ns after a static-on phase, before the up source had recovered.
- Fix: pulses now run from an idle pump.

### 8.5 Miss clear checked too early at ss
- Symptom: miss_ok was 0 at ss.
- Cause: dn rises about 380 ps after fb there, after the bench's miss pulse.
- Fix: the miss pulse comes 1.1 ns after the feedback edge.

### 8.6 An .if around an instance breaks the kit's models
- Symptom: ngspice 45 reported the kit's model parameters as undefined.
- Cause: an .if block around an instance line in the deck.
- Fix: no .if in the decks. Options reach .control through dummy sources.

### 8.7 Capture bisection read a timed-out window as captured
- Symptom: the counter deck took a reference 0.6 ring period late as captured, but its waveforms showed two misses.
- Fix: the deck's test subtracts misses after the first injected edge.

### 8.8 One slip after a stopped reference returns
- Symptom: after two missing reference edges, fbn came one ring period early at the second returned edge, with a
  miss, at tt, ss and ff.
- Cause: each timed-out window holds core 1's mux on the low reference, which stretches that ring cycle by about
  8 %, so fbn follows the returning edge about 0.23 ring period later, at the edge of late capture (0.20).
- Fix: none in the counter. The logic restarts the loop after a loss of reference.

## 9 Jitter budget

### 9.1 Noise analysis aborted
- Symptom: every .noise stopped with "ac input not found".
- Fix: `ac 1` on the input source of each noise deck.

### 9.2 Noise files never written
- Cause: ngspice read `$k.txt` as a variable named `k.txt`.
- Fix: the noise files have no extension.

### 9.3 Kicks covered a fifth of the cycle
- Symptom: the kicks on one node landed only between phases 0.61 and 0.82.
- Cause: they were scheduled on the nominal 600 MHz period while the ring ran at 596 MHz.
- Fix: the schedule follows a quiet run's measured period.

### 9.4 Ring noise set by the bias mirror
- Symptom: the ring's phase noise at 1 MHz is -88.6 dBc/Hz free-running, against -107 dBc/Hz from the stages'
  white noise.
- Cause: flicker of each core's small bias mirror (4/1 and 8/1 um), shared by its three stages.
- Fix: none yet. A larger mirror area or an RC on the mirror gates would cut the ring's term.

## 10 Logic

### 10.1 Start from a stale table
- Symptom: cal_fail on a good part.
- Cause: the start read the table on the edge that wrote its last entry.
- Fix: a state that ends the table before the start.

### 10.2 False loss of reference during the band search
- Symptom: lor rose again and again and restarted the search.
- Cause: a div slower than the reference sampled the reference's activity toggle at the same level every time.
- Fix: a 4-bit Gray count of reference cycles crosses to the div domain, and the search runs at N = 8.

### 10.3 Band counts off by one or two
- Cause: 4 cycles of settling were shorter than the counter's wrap latency (up to about 5 cycles) plus 3 cycles
  of sampling lag.
- Fix: 8 cycles before every count.

### 10.4 locked stuck high with the loop off
- Cause: div stops with the ring and froze the div-domain flag.
- Fix: the pin is the div-domain flag ANDed with the reference-domain flag.

### 10.5 Endless band search at an impossible ratio
- Cause: a correction beyond the ladder started a search at every start.
- Fix: once only, and never after cal_fail.

### 10.6 Corrections passed between ratios
- Symptom: 278 to 304 of 320 relocks needed a second count.
- Cause: shifting every ratio's tap by one ratio's correction carried that ratio's table error to the others.
- Fix: a correction moves only the ratios that have had no count of their own (doc/logic.md, section 5).

### 10.7 Final jump landed slow and slipped
- Symptom: no lock, then the failed-relock path (4.5 us).
- Cause: the straight-segment slope overshoots far from the middle tap.
- Fix: downward jumps take three quarters of the step.

### 10.8 Trim search restarted by every start
- Symptom: in the model runs at tt without a hold, none of 320 relocks ended, with detector steps of about
  +-58 ps after each lock.
- Cause: an aborted search left its request set, so every later lock restarted it from code 16. Its first step
  of 8 codes left the 50 ps window, and the next ratio write aborted it again.
- Fix: a start pauses the search and keeps its code, the search resumes at the next lock, and the code at the pins
  moves by at most 2 codes a cycle.

### 10.9 Last correction released on the slow side
- Symptom: at ss, with a table taken at the cold end, 4 to 8 at phase 0 never relocked and 8 to 5 failed after it.
- Cause: the table's straight-line tuning shape was 2 to 5 times too steep at the hot end above the middle tap, so
  two chord corrections left the ring 2.8 % slow, and it slipped.
- Fix: the second correction follows the secant through the start's two counts, and the last upward jump takes
  1.5 times the step. The worst case is now 1.507 us (doc/logic.md, section 9).

## 11 Model

### 11.1 Ring edges split unevenly between reference cycles
- Symptom: at a steady 4.06 edges a cycle the plant gave 5, 3, 5, 3, so a 32-cycle count of an exact rate read
  up to two counts off.
- Cause: slot edges were counted in the window where slots are handled, and free-running edges over the reference
  period, so an edge near a boundary fell into two counts or none.
- Fix: every edge is counted once, from one count boundary (0.47 of a reference period after the reference edge)
  to the next, which lies at least 0.04 of a period from every locked edge for N = 4 to 8.

### 11.2 No hold in the counter
- Symptom: the model bench could not measure the in-phase error at a release, because today's counter realigns
  core 1 alone and holds no core.
- Cause: the hold and in-phase release of the plan's section 6 are a circuit change not made yet.
- Fix: the model takes a start without a hold as core 1 realigned on the reference edge and cores 2 to 4 running
  on, so the in-phase mode keeps (1 - beta) of the ring's phase. The model bench prints counter_hold = 0.

### 8.9 Counter deck refused its own default
- Symptom: the deck quit with "capture_steps must be a whole number" at the default of 3.
- Cause: the value read back through its dummy source lay just below 3.
- Fix: the deck rounds it and compares with a tolerance of 1e-6.

### 8.10 Maximum step sets the counter bench's accuracy
- Symptom: a 100 ps maximum step moved ring edges by 300 ps over 50 ns and flipped a capture point; bypass=1 moved
  them by 45 ps.
- Fix: the 30 ps cap stays. The short capture mode (two bisection steps a side, no stop run) runs 5.7 minutes a
  corner at tt and ss and 8.5 at ff, against the 3.5 aimed at.

### 8.11 Saved states cannot branch runs
- Symptom: after `alter`, ngspice 45's `resume` from a state saved with snsave ignored the new source value, and
  snload ran the deck's .control again.
- Fix: none. Every capture point runs from the start.

### 11.3 Plant's detector error always zero
- Cause: the charge step of an open pump pulse overwrote the pulse's start time.
- Fix: the first edge of a pulse is kept apart from the charge bookkeeping.

### 11.4 Early-ring phase step off the closed form
- Symptom: about 10 % of the step off the two-state loop after four cycles.
- Cause: ring edges were generated before the reference edge closed the down pulse.
- Fix: events are handled strictly in time order.

### 11.5 Pump-mismatch offset of the wrong sign
- Cause: the error's sign was inverted for a pulse closed by the reference.
- Fix: that branch corrected; a test holds the sign.

### 11.6 Deck runner took echo lines for errors
- Symptom: benches/decks.py refused runs whose title or echo lines held the word "error".
- Fix: only ngspice's own error forms count.

## 12 Every corner on transistors

### 12.1 Counter start flag never set
- Symptom: the new counter never left its start state.
- Cause: run was set by ref and sel together, but the window closed before that gate rose.
- Fix: run takes inj as each window closes.

### 12.2 Hold entered late
- Symptom: hold reached cores 2 to 4 within 30 to 100 ps of their tap's rise.
- Cause: a heavily loaded tap inverter (225 ps) and a long path to the hold gate.
- Fix: a lighter tap load, and a hold window gate fed from the buffered tap.

### 12.3 Injected edge cut by the closing window
- Symptom: m1 floated for about 300 ps after an injection.
- Cause: the window closed as soon as the tap and the reference were both high.
- Fix: the reference closes it through a starved stage of about 1.5 ring stages.

### 12.4 miss never rose
- Cause: a NOR on the slow timeout ramp stayed near its threshold.
- Fix: a set-reset latch.

### 12.5 Timeout after a late reference
- Cause: the timeout counted on after a late reference edge had arrived.
- Fix: it counts only while the reference is low, with the stage at k = 0.5.

### 12.6 Gray count ran down after a start
- Cause: flip-flops clocked high at time zero had no start on their inner nodes.
- Fix: inner-node .ic lines in the benches. The count has no reset of its own (noted in signoff/pending).

### 12.7 Lost edge passed as captured
- Cause: the counter bench took a run as captured while fbn still landed within half a period.
- Fix: the window must be open at edges 2 and 3.

### 12.8 Latch offset moved 44 ps
- Symptom: late's switching point went from -3 to +41 ps (+73 at ss) when the window opening moved onto the tap inverter.
- Fix: two 2x inverters on the latch clock.

### 12.9 Counter bench runs too short or off centre
- Symptoms: a 15 ns free run was too short at 455 MHz, the sweep missed zero, the fbn search missed fbn at ss_rc_low,
  and the operating point failed at ff with inj_en high.
- Fix: longer free run, wider sweep centred on fbn's delay, and inj_en stepped up after the operating point.

### 12.10 Larger select inverter slowed the ff counter bench
- Symptom: a 4/2 select inverter in the core cut cores 2 to 4's release lag from 267 to 127 ps at tt, but the counter
  bench at ff ran past 13 minutes against 9, and the loop bench's counter step at ff did not finish in 30 minutes.
- Cause: not traced.
- Fix: the minimum inverter was restored; the lag stays open in signoff/pending.

### 12.11 PFD reset out of range at ss
- Symptom: 269 ps at ss and 164 ps at ff.
- Cause: the reset edge was driven by nfets, which spread 1.8 times from ff to ss against 1.4 for pfets.
- Fix: the reset rises through series pfets sized for the pulse (196 / 244 / 156 ps).

### 12.12 Lock window over 140 ps at ss
- Cause: a wide gate loaded the flip-flop output and delayed the window clock.
- Fix: a light gate (95 / 130 / 73 ps).

### 12.13 Ladder step of half an LSB at the carry
- Cause: leg pull-ups of about 1 kohm against 0.5 kohm pull-downs, and a termination with one device.
- Fix: both directions sized to about 300 ohm, and the termination through a copy of the pull-down.

### 12.14 Pump mismatch at the range floor
- Cause: below about 0.3 V the replica amplifier's pair left saturation on a regular nfet mirror.
- Fix: a low-Vt mirror; the floor moved from 0.27 to 0.20 V at tt.

### 12.15 Pump charge balance after raising Icp
- Symptom: -6.9 % balance.
- Cause: the late-release pull-ups had been tuned for 25 uA.
- Fix: pull-ups at L = 0.2 um. +7.7 % is left at ss, about 15 ps of offset, inside the trim.

### 12.16 Pump leak of 112 nA at ff, 125 C, 1.71 V
- Cause: an off low-Vt output gate between vctrl and the idle ladder.
- Fix: two low-Vt gates in series with the middle node held at the dump buffer's copy of vctrl (-0.05 nA). A
  regular-Vt gate stopped the leak but left a 1.03 LSB step error at ss_cold.

### 12.17 cp bench 4.4 times slower
- Cause: 64 code steps on Cf at trtol = 1.
- Fix: the ramp runs at the default trtol.

### 12.18 MIM trim step spread over the corners
- Symptom: the refin trim step varied 2.1 to 2.5 times over the corners.
- Cause: MIM area and edge terms and the poly sheet resistance move together at the res and cap corners.
- Fix: gate-capacitor units, each with its own bit inverter, and a low-threshold receiver.

### 12.19 Floating trim units
- Cause: a floating channel's charge depends on leakage over the previous half period, so the bench's DC start is not
  the 75 MHz state.
- Fix: every unit has its own bit inverter.

### 12.20 refin offset without its wire
- Symptom: the offset rose 48 ps once ref_pfd's wire was loaded.
- Cause: the refin bench had no wire on ref_pfd, while the counter bench loads fbn with its wire.
- Fix: the wire is in the bench, and the output stage is 8/4.

### 12.21 Output buffer skew, second fix
- Symptom: a buffer sigma of 4.1 ps on the array.
- Cause: with slow tap edges the first-stage nfet's threshold mismatch sets the rising delay.
- Fix: that nfet at w = 3, l = 0.3 (1.1 to 1.3 ps) for 5 fF more tap load.

### 12.22 signoff sim runs samples and temperatures side by side
- Symptom: one command started four ngspice processes.
- Fix: -j 1 while designing on a shared machine.

### 12.23 ngspice control gaps
- Symptoms: no sum() function, `$start.txt` read as a variable, no strcat, `compose` reading `0 -0.9` as a
  subtraction, and v(xl$lane.in) not expanded.
- Fixes: mean() times the count, a foreach over literal names, angles written from 0 to 360, and lane inputs brought
  out to top-level nodes.

### 12.24 In-phase mode off zero with weak coupling
- Symptom: the in-phase state held the cores 16 degrees apart with a weakened coupling.
- Cause: the array's asymmetry (core 1's mux and the bias wires).
- Fix: the modes bench judges each start against its own in-phase probe.

### 12.25 d_cosim outputs 1 ns late
- Cause: d_cosim's own delay defaults to 1 ns.
- Fix: delay = 10p.

### 12.26 Rings stalled at the loop's start
- Cause: the operating point saw bias_en low, because the logic's pins arrive after time zero.
- Fix: .ic on bias_en.

### 12.27 Loss of reference two cycles after the release
- Cause: the watchdog counted div cycles from before the bench's first reference edge.
- Fix: the reference starts two cycles early, and the preload waits two edges.

### 12.28 Static error from twelve ringing cycles
- Symptom: the error still swung by 100 ps at cycle 12, so the mean of the last cycles was 30 to 90 ps off.
- Cause: start errors of 100 to 370 ps and a loop that rings.
- Fix: the static bench takes the error at the pump's balance point, from each cycle's vctrl step against its
  detector error.

### 12.29 Static bench's free run too short
- Symptom: 8 ring edges after 9 ns, 9 needed.
- Cause: the stand-in tuning started the free run at 588 MHz against 610 MHz.
- Fix: 26 ns free runs, room for a ring 10 % slow.

### 12.30 Ratio bench timed out
- Symptom: killed at 20 minutes at tt under load.
- Fix: a 30-minute limit and 25 cycles.

### 12.31 Output duty cycle near 45 %
- Symptom: every output is high for about 740 ps and low for about 920 ps at 600 MHz.
- Cause: not traced (ring or output buffers). The glitch_free margin at other corners depends on it.

### 12.32 Bands re-run in the osc bench
- Symptom: the osc bench ran 44 transients for 24 points at ss 125 C.
- Cause: fixed estimates of the middle and bottom periods were 1.3 to 1.6 times too long, so runs fell under 50
  steps a period and were repeated.
- Fix: each band's estimates come from the previous band's measured ratios.

### 12.33 Array bench start transient
- Symptom: mean edge offsets in the first three reference cycles sit 0.3 to 0.9 ps from their late values.
- Fix: skew is taken over cycles 6 to 11, after the start has died out (8 to 13 until the block steps were
  shortened; the mean + 3 sigma moved by +0.26 ps at ff, +0.01 ps at tt and -0.05 ps at ss).

### 12.34 Loop bench over its time-out in CI
- Symptom: in the CI run of 47d880f the loop bench gave no value at any corner, and the ratio bench none at ff.
- Cause: under CI's load the model steps took 8 to 14 minutes and the 44 whole-loop cycles more than 20, past the
  30-minute time-out that had held through signoff sim with fewer runs beside it.
- Fix: time-outs raised (loop 60, ratio and model 45 minutes); the cost itself stayed over 200 core-minutes until the CI run of c7e5dc9 (doc/runs.md, section 23).

### 11.7 Relock regressed with the new ladder
- Symptom: relock at tt went from 1.40 to 4.53 us, two relocks never ending, once the pump's ladder was built.
- Cause: the model placed tap k across the compliance range, while the ladder spans 0.306 to 1.611 V at tt.
- Fix: the model takes the taps from the pump bench's tap0_v and tap63_v (1.44 us at tt).

## 13 Cost of the block steps

### 13.1 Pump bench slow at ff
- Symptom: the pump bench took 49k iterations for its 64 ladder codes at ff, about 14 a point, three times tt's cost.
- Cause: 10 ns code edges on the ladder, and the ladder counting inside the compliance ramp.
- Fix: the ladder runs alone with 100 ps code edges (five times fewer iterations over 8 codes), and the ramp holds
  the ladder still.

### 13.2 Ringing on the pump's held capacitors
- Symptom: with the ramp split off, the idle held pump's current alternated by 9.7 uA along the ramp and the
  compliance range collapsed to 0.85 V.
- Cause: a leftover balance pulse started trapezoidal ringing on a capacitor held by an ideal source, and nothing
  restarted the integration.
- Fix: the ramp's run turns the balance pulses off.

### 13.3 Preset supply current read at code 35
- Symptom: idd_preset_ua was read at 99.9 us, where the ladder code had wrapped to 35, and carried 0.7 % ringing.
- Fix: the figure is kept at code 35 and averaged over half a code; nothing reads it.

### 13.4 Pulse charge not converged at 20 ps steps
- Symptom: the pump's pulse charge moves by about 2 % and its lock charge by a factor of 2 with where the 20 ps steps
  fall; 5 ps steps give a balance of +1.9 % at tt against +0.8 %.
- Fix: none yet; the pulse run keeps its step sequence, so the figure compares with earlier runs.

### 13.5 Counter bench's window flag had no start
- Symptom: at ff the operating point set the detector's window flag, which came up clear at tt and ss.
- Fix: the flag and its inner node get an initial condition.

### 13.6 Counter bench's operating points at ff
- Symptom: five operating points took 44 s of a 197 s run at ff, about 1100 gmin-stepping iterations each.
- Cause: direct Newton fails even at 1000 iterations, and Spice3 gmin and source stepping fail too.
- Fix: gminfactor=100, which reaches the same point within 0.7 uV.

### 13.7 beta depends on the stepped edge
- Symptom: with the array's step at edge 10 beta is 0.326 against 0.359 at edge 12 (tt).
- Cause: not traced; the array's mean edge offset still drifts about 0.5 ps a cycle through cycle 13.
- Fix: none; beta stays at edge 12.

### 13.8 Counter bench under 50 steps a cycle at ff
- Symptom: the 30 ps maximum step gives 46 steps a cycle of the 726 MHz ring at ff.
- Fix: none yet; meeting 50 would slow ff further.

### 13.9 .if stops the kit from loading
- Symptom: any deck holding an .if block, even .if (1), stops on undefined parameters of the kit's capacitor and
  resistor models.
- Cause: with .if present ngspice evaluates every expression of the combined models.
- Fix: no .if in the decks; a deck that needs a part left out is split.

### 13.10 -nan in the per-device noise breakdown
- Symptom: at ff one output-buffer device's id noise term was written as -nan at every frequency while its total
  stayed finite.
- Cause: not traced.
- Fix: only device totals are used, and a non-finite total is refused.

### 13.11 Device bypass moves the rings
- Symptom: .option bypass=1 cut a ring run by 17 to 25 % but raised every band by 0.13 to 0.25 %, and moved the whole
  loop's edges by 77 ps in eight cycles.
- Fix: not used.

### 13.12 Band 0's timed window in the start-up
- Symptom: at tt band 0's cycles are 0.6 % short at rise 4 and settle near rise 11, so rises 4 to 10 read f0 0.3 %
  above its steady value.
- Cause: the in-phase start.
- Fix: none; the window is kept so that the fitted figures do not move.

### 13.13 A new step skipped by the loop and ratio benches
- Symptom: a compliance entry added to the model bench's step list would not have run in the loop and ratio benches.
- Cause: those benches pass their own list of step names, which names osc_points alone.
- Fix: a step that feeds another step's deck parameters runs whenever that step is chosen (NEEDS in
  benches/model.py).

### 13.14 Stale cells in copied run folders
- Symptom: a by-hand osc run gave 103.3 % overlap at tt -40 C where signoff gave 104.65 %.
- Cause: the copied cells.spice came from a run made before the core's select inverter was sized back.
- Fix: every before and after comparison of the osc bench was made again through signoff sim on the current cells.

## 14 Array layout

### 14.1 mcon at licon's spacing
- Symptom: KLayout ct.2 (2310 errors) and Magic mcon.2 (4620) on the first core.
- Cause: mcon was placed at licon's 0.17 um spacing, and mcon needs 0.19 um.
- Fix: a separate mcon column at a 0.36 um pitch.

### 14.2 Latch-up distance in the tall p-channel fingers
- Symptom: Magic LU.3 (p-diffusion to n-tap under 15 um) 31 times in the 14 to 16 um fingers.
- Cause: the one n-well tap row sat 16 to 17 um from the fingers' far ends, and a tap strip without contacts does
  not count.
- Fix: a second contacted tap strip under the gate bars.

### 14.3 Unequal coupling runs
- Symptom: the first drawn array ran at 388 MHz at tt with a 1.05 degree final phase between cores.
- Cause: the pairs 1-2 and 3-4 went round the tile, about 400 um of met3 against 160 um for the others, so cores 2 and
  4 carried about 21 fF more on each node.
- Fix: those pairs leave from pins on the inner side; runs are now 172 to 190 um, 0.10 degree and 415 MHz.

### 14.4 Ring nodes loaded inside the core
- Symptom: the extracted array runs at about 0.69 of the schematic's frequency (band 1, 0.92 V, tt).
- Cause: each ring node carries about 60 fF inside the core, because the n- and p-channel rows sit side by side and
  every ring net crosses a 90 um met2 channel.
- Fix: a compact core (section 14.6 to 14.9). The ring nodes carry 19 to 22 fF inside the core and 39 to 44 fF in
  the whole array, and the array runs at 0.89 of the old wire-load schematic's frequency at ss, 125 C.

### 14.5 Benches name nodes that the drawn array does not have
- Symptom: the modes bench stops on an .ic syntax error at v(xarray.oc1) on the extracted array.
- Cause: without its wire loads, core k's output node is the port ok.
- Fix: the benches name the o ports, and the layout labels m1 to m4 and a1 to a4 in the top cell, so xarray.m1 and
  xarray.a1 are nets of the extraction too.

### 14.6 MIM spacing to the ring columns
- Symptom: Magic capm.11 marked 136 places on the first compact core.
- Cause: the met3 ring columns ran 0.6 um from the capacitors, and the rule asks 1.34 um.
- Fix: columns 1.6 um from every capacitor edge, with 3.2 um gaps where bank a's leads drop.

### 14.7 Ring columns side by side
- Symptom: the first compact core still carried 31 to 36 fF on each ring node, 5 to 6 fF of it between ring nodes.
- Cause: the m, o and a columns and two bank leads ran at a 1 um pitch over about 45 um.
- Fix: columns 3 um apart, and bank a's leads dropped through widened gaps in the row below.

### 14.8 Top-plate metal over the capacitors
- Symptom: each ring node had about 9 fF to its own bank's bottom plates.
- Cause: a met4 plate over the whole capacitor is extracted as met4-to-met3 area capacitance.
- Fix: a met4 strap below each row with one short spur to each capacitor.

### 14.9 Band switches far from their capacitors
- Symptom: the switch-side nodes carried 7 to 16 fF, which loads band 0 through each capacitor.
- Cause: the switches sat in the n-channel row with 20 to 30 um leads.
- Fix: a switch row directly under the capacitors; those nodes now carry 3.2 to 6.7 fF.

### 14.10 Unequal loads from the resistor places
- Symptom: m1 and m3 had 25 fF to ground against 18 fF on m2 and m4, and later +-0.8 fF with staggered resistors.
- Cause: the resistors sat at one end of their runs, then staggered.
- Fix: every coupling resistor at the middle of its run, on the tile's centre lines.

### 14.11 The first drawn array short of 600 MHz
- Symptom: on the first layout's extraction the array bench's search stopped at 586.5 MHz (band 0, 1.25 V, tt).
- Cause: section 14.4.
- Fix: the compact core; the osc bench on the extraction gives 670 MHz at ss, 125 C.

## 15 Logic flow

### 15.1 Setup at the slow corner
- Symptom: setup slack -15.50 ns at the slow corner (smallest reference period 28.8 ns against 13.33 ns); the fast
  corner passes at +1.21 ns.
- Cause: the last secant cycle of the sequencer runs two restoring divider steps, the shift, the correction and the
  tap arithmetic into every table_tap entry in one reference cycle, about 144 cells and 28 ns at slow. Before
  layout, the count to secant_overflow (-4.7 ns), issue_band to the multiplier (-3.3 ns) and the product to best_*
  (-3.0 ns) fail too.
- Fix: the table build runs in six stages (three more reference cycles a band search), and the secant's divider
  takes three quotient bits a cycle with the quotient registered before the correction. Wireless timing at slow then
  still failed by 9.0 ns, because the kit's adder map turns every adder into a ripple of full-adder cells at about
  0.9 ns a bit. With the adder map left empty Yosys builds its own carry lookahead, and the routed logic meets setup
  at +0.16 ns (build/flow2/runC).

### 15.2 locked through logic in the div domain
- Symptom: lost to the locked pin is -0.91 ns at slow, and div to reg_read_data[0] -0.40 ns.
- Cause: locked is combinational through pending and gate.
- Fix: gate and the held lock flag are registered from their next state, and the locked pin is one flip-flop ANDed
  with the reference domain's flag. After clock tree the pin was at -0.08 ns and repair brought it to +0.09 ns.

### 15.3 Flow run time
- Symptom: 76 minutes on one core.
- Cause: pin access runs up to three times at about 8 minutes, detailed routing takes 37 minutes single-threaded, and
  repair churns on the path of 15.1.
- Fix: in part. The RTL fix removes the repair churn, detailed routing reuses the global router's access points
  (iterations 0 and 1 gave the same violations and wire length either way), and one free site beside every cell
  shortens pin access from 450 to 260 s. About 50 minutes remain, most of it the first detailed-routing iterations,
  which start from about 3000 met1 shorts and spacing errors spread over the small logic cells. No setting tried
  removed them; a smaller logic is the remaining lever.

### 15.4 Stale flow steps
- Symptom: make in an existing work folder kept the steps of an earlier run.
- Fix: the flow bench clears its own work folder first.

### 15.5 Antenna diodes with reused access points
- Symptom: with detailed routing told to reuse the access points, the stock post-route antenna repair stopped with
  DRT-0218.
- Cause: the diodes that the repair adds have no access points.
- Fix: flow/antenna.tcl runs the repair after detailed routing and routes each pass with fresh pin access.

## 16 The extracted array in the benches

### 16.1 Late capture lost on the extraction
- Symptom: the model bench at tt on the drawn array gave capture_late 0, a cold start of 15.7 us with cal_fail set,
  and relocks of 4.53 us (build/signoff/seltrim.sim.model, run of 07:17).
- Cause: cores 2 to 4 left the hold 355 ps after core 1, against 271 ps on the wire-load schematic. The minimum
  select inverter drives 27 um of enable gates and the drawn select wire, and a ring late by that release error is
  already outside the counter's late window.
- Fix: a 4/2 select inverter. Release 167 ps, capture late 0.178 ring period, cold start 7.47 us and relock
  1.29 us at tt (build/coord/int/model2_tt).

### 16.2 Operating point at ff without wire loads
- Symptom: the counter deck's first operating point at ff failed dynamic gmin, true gmin and source stepping, and
  the transient operating point took about a minute a run.
- Cause: with the array bare or extracted, steps of gminfactor 100 no longer converge at ff. The deck with the
  old wire-load schematic still converges, and the select inverter makes no difference (build/coord/op).
- Fix: the default gminfactor, with which true gmin stepping converges in seconds.

### 16.3 Singular detector reset at the operating point
- Symptom: "singular matrix: check node xtop.xpfd.rst" at the whole loop's operating point on the extraction, which
  the loop bench refuses.
- Cause: the detector's two flip-flops and its reset form a loop with no DC state of its own.
- Fix: a .nodeset of both flip-flops' y nodes at the idle level in the counter and loop decks.

## 17 Trim preset and spur

### 17.1 Trim preset eight codes short
- Symptom: the loop bench presets code 17 at tt while the static bench's search ends at 25.
- Cause: the model's offset is built from free-running block delays. In the locked loop core 1's edge reaches fbn
  about 30 ps later, ref_inj is loaded by core 1's mux and the counter (about 20 ps), and the detector and pump
  balance about 4.5 ps off zero.
- Fix: none in the project. A release deck that locks core 1 injected found the offset within 1.4 ps of the static
  bench, but cost about 9 minutes a corner and left the spur where it was (doc/runs.md, section 11.1).

### 17.2 Spur from the ring periods within a reference cycle
- Symptom: the spur stays near -28 dBc with the trim code at the search's own value.
- Cause: the last three ring periods of each reference cycle, in the reference's low half, run 20 to 30 ps long.
  The likeliest source is core 1's idle reference branch, which loads node m through pm1 or nm1 depending on the
  reference level. Not traced further.
- Fix: not made.

## 18 Relock on the extracted array

### 18.1 Every change to or from N = 7 failed at ff
- Symptom: 4.53 us and not ended for every change to or from N = 7 at ff, in every phase.
- Cause: after a band search N = 7 sat at tap 28, 1.9 % slow, and the secant's three-quarter lean on a downward step
  kept tap 30, 3.6 % fast. At the cold end one tap moves the ring about 3 % against a 1.8 % window at N = 7, so the
  ring slipped without end, the relock timed out and the bands were measured again.
- Fix: a secant between a count below the target and one above it takes its whole step. The release is tap 29,
  1.0 % fast.

### 18.2 First visit to N = 7 at ff jumped below the knee
- Symptom: tap 33 jumped to tap 5 (36 % slow), and the secant then gave tap 22 (7.3 % slow).
- Cause: the first correction took the upper segment's slope, about 2.7 times too many taps a count with a table from
  the hot end, for a jump that ran on into the lower segment.
- Fix: a jump toward the middle tap takes the smaller of the two slopes in taps a count.

### 18.3 First visit to N = 6 at ss
- Symptom: 1.56 us, with two counts and a secant jump (taps 44, 48 and 51) and 22 cycles to settle.
- Cause: only the first correction of a first visit moved the ratios not yet visited, so N = 6 started 6 taps low.
- Fix: every correction of a first visit moves them. N = 6 now starts at tap 49 and relocks in 1.21 us.

### 18.4 Secant through counts one tap apart
- Symptom: with the fixes above the ss cold start took 15.7 us (a secant through taps 44 and 43 released at tap 40,
  1.3 % slow, the ring slipped and the bands were measured again).
- Cause: counts a tap or two apart read a slope that is off by their own one-count step.
- Fix: the secant asks for counts at least 4 apart and otherwise takes the segment's slope, decided in its first
  cycle (5 cycles instead of 4 on that path).

## 19 CI run of d348895

### 19.1 Band-bank fault no longer caught
- Symptom: the faults check reported no item of band_overlap going from pass to fail.
- Cause: the patch rewires the bank in spice/seltrim_core.spice, but the core is drawn inside the array and every
  bench simulates the array's extraction.
- Fix: not made; the fault must move to the layout script or to a block still simulated as a schematic.

### 19.2 Loop at ss never settled
- Symptom: the loop bench at ss printed hold 59.8 ps and locked 1 but failed, because the error stayed within 50 ps
  for only the last 7 of 10 comparisons.
- Cause: on the extraction 600 MHz sits at the top of band 0 at ss, where g is 0.070.
- Fix: not made; band 0 must be re-centred at ss.

### 19.3 Trim out of range at ss
- Symptom: static_error 47.3 ps at ss, with the search at code 31.
- Cause: the injected edge's error at the middle code is 165 ps on the extraction, against a reach of about 116 ps.
- Fix: not made; follows from 19.2's operating point or needs a wider trim.

## 20 Faults and the loop bench on the extraction

### 20.1 Band-bank fault moved into the layout script
- Symptom: the band-bank fault of 19.1 reached no bench.
- Cause: it patched the core's schematic, which no bench simulates since the array is drawn.
- Fix: the fault reverses the band switches' gate tracks in layout/seltrim_array.py, and both configurations rebuild
  the GDS in the patched copy. LVS then fails on the swapped capacitor and switch sizes, and band_overlap falls from
  59.2 % to 6.2 % at ss and 125 C on the extracted array (signoff sim of the osc bench on a patched copy).

### 20.2 Loop bench lost every figure of an unsettled run
- Symptom: at ss the loop bench exited non-zero (19.2), so lock_all, lock_detect, spur and model_agreement had no
  figure there, although the run had produced them.
- Cause: loop_post.py treated the settling time, which no row judges, as a failure of the whole bench.
- Fix: the settling time is now only reported when it cannot be measured, and the lock rows judge the run by its hold
  figure.

## 21 Controller cut

### 21.1 Writes lost after reset
- Symptom: the registers and bands cases failed.
- Cause: the new reset synchronisers hold the registers two more edges, and the harness wrote in the first cycle.
- Fix: the harness waits two edges before its first write.

### 21.2 Secant numerator overflow
- Symptom: in table_from_hot_end the change 4 to 8 took 1.55 us and released 5.5 % slow.
- Cause: the secant's numerator (1440) saturated the 10-bit work register, so the jump was 4.7 taps instead of 7.5.
- Fix: the work register is 13 bits wide.

### 21.3 Impossible ratio accepted
- Symptom: cal_fail_impossible never raised cal_fail.
- Cause: the tap estimate k d / T placed N = 8 at tap 59 with every band 45 % slow.
- Fix: k (x + x^2), close to x / (1 - x), gives tap 68, which is refused.

### 21.4 Setup at the slow corner
- Symptom: the flow's netlist missed setup by 14.8 ns, then by 2.15 and 2.07 ns on half-cycle paths, 1.65 ns on the
  read port and 0.45 ns through the multiplier's operand select.
- Cause: the multiplier, its rounding and the next state sat in one cycle; rising-edge samples fed falling-edge
  logic; the table was read over half a cycle; the operand came from a full state decode.
- Fix: one product a cycle into the work register, slopes and secant by restoring division, samples taken again on
  the falling edge, the start's tap a cycle after its band and N, the read port held to one period, and the operand
  picked by one state bit. Setup is +0.07 ns at slow.

### 21.5 Band loaded a cycle late
- Symptom: every_ratio_change failed (8 to 4 ran band 1 where the table holds 6).
- Cause: moving the tap a cycle later moved the band with it.
- Fix: band and N load in the first cycle and only the tap a cycle later.

## 22 Counter cut

### 22.1 Wrap lost with merged next-state gates
- Symptom: on a unit deck with a 1.41 GHz tap (tt, schematic counter) div never rose at N = 4.
- Cause: the merged flip-flops store the complement, so s0 fell 214 ps after the clock instead of 70 ps and z rose
  too late for the wrap gate.
- Fix: all three bits merged, zero taken from the stored complements by one NAND3, and a 2 um pull-up in each
  flip-flop's last stage.

### 22.2 Port name reused inside a subcircuit
- Symptom: the merged bit 2 counted by 4 at N = 8, and z decayed while zb was low.
- Cause: bit 2's port z was also the name of its stage-3 series node.
- Fix: the internal node was renamed.

## 23 Static bench

### 23.1 Balance fit 16 ps high at ss
- Symptom: the static bench gives 47.4 ps at ss (code 31) and 4.7 ps at tt (code 27), but the same runs carried on
  for 40 trim cycles settle at about 31 ps and 7.2 ps (doc/runs.md, section 19).
- Cause: at ss every detector error in the fit lies 86 to 443 ps above the balance point, so the fitted line is
  carried about 120 ps past its data, and the pump's step is not linear over that range. The sum of error and pump
  step also drifts by 2 to 3 ps as the error shrinks.
- Fix: none yet. static_error at ss stays missed, at about 31 ps by the long runs.

### 23.2 Trim run merged into the middle-code run
- Symptom: err_ps moved by -2.3, -19.5 and +1.4 ps at tt, ss and ff with the same codes.
- Cause: the balance fit moves with the range of detector errors that it is given.
- Fix: not taken. The trim run stays a cold start.

### 23.3 30 ps step limit
- Symptom: err_mid_ps 72.0 against 78.4 ps at tt, and code 26 against 27.
- Cause: the step limit, not the edges, sets the integration error of the static runs.
- Fix: the limit stays at 20 ps.

## 24 Array, modes and osc benches

### 24.1 Skew moved with the search's probe steps
- Symptom: with the array's probes stepped at 1/52 of the expected period, tt sample 2's skew moved by +0.39 ps.
- Cause: the search's end moved within its 0.3 % tolerance, and skew carries about 0.2 to 0.3 ps of scatter from
  the step's alignment.
- Fix: the probes keep their steps, and only their lengths change.

### 24.2 ss repeated the array's first probe
- Symptom: every ss run made the band 1 probe twice.
- Cause: band 1 at 0.85 V runs at 2.33 ns at ss, past the 2.2 ns that the probe allowed.
- Fix: the probe allows 2.4 ns.

### 24.3 Count of rises passed as text but not as a number
- Symptom: under the band-bank fault the osc bench stopped at tt and 125 C, and bands 5 to 7 were printed from
  stale values.
- Cause: the count, a mean times a length, printed as 4 but failed the test of 4 or more, so a run took a period of
  zero.
- Fix: the count is rounded, and a run that measures no period repeats or fails. The mode decks round it too.

### 24.4 Osc runs sized from estimates that erred long
- Symptom: 25 to 28 runs for 24 points, each about 13 periods long.
- Fix: each run is sized from the measured ratios between bands, which gives 24 runs and 17 to 23 % fewer points.

## 25 Model bench steps

### 25.1 ISF quiet run merged by stop and resume
- Symptom: at tt the rms ISF of node a moved from 0.471 to 0.500 and the dc ISF of node o from 0.0004 to -0.044,
  while the ring's frequency did not change.
- Cause: kick sources altered during a paused transient are integrated differently from a run that starts with them.
- Fix: the quiet run stays a separate run.

### 25.2 KLU on the pump deck
- Symptom: the slope run took 1560 points and 54,642 iterations against 239 and 1530, and the leakage read went
  from 0.196 to 1.28 pA.
- Cause: not analysed beyond the pump's switch edges at trtol 1.
- Fix: the pump deck stays on the Sparse solver.

### 25.3 Release deck's start state
- Symptom: model/release.sp set .ic on xarray.oc1 to oc4, which the array no longer has, and had none for the
  counter's s2b, miss and missqb.
- Cause: the deck was not updated when the array and the counter changed.
- Fix: it sets o1 to o4 and the counter's nodes as benches/decks/loop.sp does.

## 26 Loop and ratio benches

### 26.1 A bridge-driven bias_en loses its .ic
- Symptom: a loop deck with every pin driven straight from a dac_bridge had 46 output edges against 64 in its first
  110 ns.
- Cause: .ic cannot hold a node that a bridge drives, so the operating point had bias_en low and the V-to-I off, and
  the rings started about 30 ns late.
- Fix: the pad drivers stay, because bridges also moved the release edges by 7.7 ps.

### 26.2 Solver tolerance judged on the start alone
- Symptom: reltol 4e-3 moved the first six cycles' edges by 3.2 ps, but over the whole loop it moved step_pct by
  5.5 % at ff and by 1.2 % across the 20 % limit at ss, and edges by up to 11.7 ps.
- Cause: the loop carries a small numerical change through about 40 cycles.
- Fix: reltol stays at 2e-3. A solver setting is judged on the whole loop at every corner, against a run that moves
  only the time points.

## 27 Controller, second cut

### 27.1 Customary size not reached
- Symptom: 3,568 generic cells and 230 flip-flops against 2,000 and 200.
- Cause: the start's arithmetic must be parallel to end the worst ss relock within its budget (110 of 112 reference
  cycles), and the band table, slopes, offset and both-edge samples hold the flip-flops.
- Fix: none in this cut. A start that stores less is needed.

### 27.2 Routed netlist grew while synthesis shrank
- Symptom: the flow's routed netlist went from 4,003 to 4,305 cells and setup slack at slow fell to +0.01 ns, while
  its own synthesis fell to 3,631 cells.
- Cause: timing-driven global placement buffered 714 pins against 420.

### 27.3 Moving the trim counters cost cells
- Symptom: moving the trim search's counters into the sequencer saved 12 flip-flops, but the sequencer grew by 93
  cells and the trim block fell by only 65.
- Cause: one more source into the work register and timer selection.
- Fix: one adder now counts ring edges, the relock timeout and the late readings, which took 58 cells back.

### 27.4 Signedness in the trim slew
- Symptom: `distance > 6'sd0 + 6'(SLEW)` compared unsigned.
- Cause: a signed literal plus an unsigned cast gives an unsigned sum.
- Fix: `$signed(6'(SLEW))`.

## 28 Flow

### 28.1 Setup missed with placement's timing buffers made virtual
- Symptom: flow_setup at -0.05 and -0.06 ns at slow on watchdog.gate to reg_read_data[0], with layers derated by
  0.4 and 0.5 for global routing.
- Cause: without the placement's buffers and with the heavier derating, the placement spread out (routability
  inflation 33 to 43 % against 22 %), so global routing's repair started from -1.17 and -1.25 ns against -0.99.
- Fix: OpenROAD's default kept, and only the input ports buffered (+0.09 ns at slow).

### 28.2 Global routing stopped on the gated clock
- Symptom: the flow failed in global routing with GRT-0183 (heap underflow in 3D maze routing) on
  clock_gate.gated_clk.
- Cause: layers derated by 0.5 with the placement's buffers kept, which raised the target density to 0.98.
- Fix: the platform's 0.2 derating kept.

## 29 Model bench steps, windows

### 29.1 Shorter oscillator-point windows
- Symptom: at tt the mean period over rises 4 to 7 differed from that over rises 7 to 10 by up to 0.15 %.
- Cause: the ring is still settling when the shorter window times it.
- Fix: the window is unchanged.
