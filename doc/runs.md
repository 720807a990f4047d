# Seltrim runs

This page records the runs that set the budgets of the whole-loop benches, and the wall time of CI. The benches have
since moved into benches/decks, commands, post, plots and logic, so older sections name the files as they then were.

## 1 Simulation rate of the whole loop

The rate is the wall time of one reference cycle (13.33 ns) of the whole transistor loop on one core, ngspice 45
with one thread, trap integration and a 20 ps maximum step. Each run below was made with
`python3 benches/loop_mix.py`, which writes benches/loop.sp with the named blocks behavioural and runs it outside
signoff (same models, tt, 25 C). The machine had 8 cores, shared with five to seven other ngspice runs.

| Run | Blocks on transistors | Simulated | Wall time | Rate |
|---|---|---|---|---|
| build/mix/behav | none | 30 cycles after the start (436 ns) | 25 s | 0.8 s a cycle |
| build/mix/swap_cp | pump | 40 cycles after the start (570 ns) | 124 s | 2.9 s a cycle |
| build/mix/full4 | all | 716 ns (53.7 cycles) | 918 s | 17 s a cycle |
| build/mix/full5B | all | 583 ns (43.7 cycles) | 1017 s | 23 s a cycle |

The loop bench is therefore budgeted at 40 reference cycles after its start (about 44 in all), about 15 to 17
minutes a corner. At 17 to 23 s a cycle the plan's later whole-loop benches (ratio 25 cycles, static 25 cycles a
sample) cost 7 to 10 minutes a run, so the static bench's five samples must run side by side.

## 2 Swapping blocks in

The loop was closed first on behavioural blocks (benches/behav/, the planned gains: 25 uA into 2 pF, s = 1 /V,
f = I / (3 C vdd)), then with the transistor pump alone, then with every block on transistors. The behavioural
loop locked from every one of eight starting phases a ring period apart (build/mix/sweep0 to sweep7), in 30 to 35
cycles, because its stand-in counter never slips an edge. The transistor loop did not (doc/failures.md, 7.4).

The behavioural stand-ins and their mixing script were removed once the counter, refin and pump took new ports
and the loop bench took the logic in d_cosim, because they no longer matched the top. They are in the history up to
commit 82e004d.

## 3 Solver

The transient decks (loop, array and counter) run with `.option klu`, and every .noise deck keeps the default
Sparse solver. Two copies of the loop bench were run side by side at tt with ngspice 45, one thread each, over
583 ns (43.7 reference cycles), from the counter's pinned power-up state and the netlists of that time. Their wall
times on the shared 8-core machine are given below.

| Run | Solver | Wall time | Rate |
|---|---|---|---|
| build/counter/loop_sparse | Sparse | 1259 s | 28.8 s a cycle |
| build/counter/loop_klu | KLU | 872 s | 19.9 s a cycle |

The rising edges of fbn, ref_pfd and clk1 over the last ten reference cycles agree within 0.001 ps, and the loop's
post script gives the same figures from both (hold 19.4 ps, start error 244 ps, settled in 187 ns, -27.7 dBc,
7.30 mW). An earlier pair, started from a counter state that slipped, differed by up to 5.9 ps once the slips
began (doc/failures.md, 7.6). Through `signoff sim` with KLU and the netlists that carry the new fbn and ref_pfd
wires, the tt loop bench took 852 s (19.5 s a cycle) and gave hold 29.1 ps, start error 154 ps, -29.2 dBc and
7.31 mW.

## 4 CI (first loop)

`bash .ci/run` in a clean clone with an empty HOME, on the 8-core machine of this work, took 1650 s (27.5 minutes)
for `make test` in its first run and 1596 s in a second run of a later commit, with the same figures. In the first: 10 s of unit tests, then `signoff run signoff/seltrim.toml` for 1639 s with its verdict SIGNOFF OPEN
(5 of 24 spec items met, every other one pending). Creating the Python venv and installing numpy, matplotlib and
pytest came before that. The loop bench at its three corners (40 reference cycles each, run side by side) set the
wall time, and the thirty array samples ran beside it. The run used about 150 core-minutes, so a 2-core machine
would need an estimated 75 to 90 minutes, inside the 120-minute limit but with little room. This was not run on 2
cores.

The counter bench is not part of that run (no row uses it). Through `signoff sim` it took 21.8 minutes at tt and
20.5 minutes at ss, with other runs on the machine.

## 5 CI with the logic and the model

`bash .ci/run` in a clean clone of commit 905b012, with an empty HOME and a copy of the shared documents beside it,
on the 8-core machine of this work, took 2384 s (39.7 minutes) for `make test` and exited 0. The unit tests (304)
passed, then `signoff run signoff/seltrim.toml` gave SIGNOFF OPEN: lock passed, 10 of 24 spec items met and every
other one pending, and both faults caught. The spec check took 1206 s and the faults check 1090 s of wall time. The
shell's `time` gave 178.9 minutes of user time and 1.4 of system time for the whole of .ci/run, so the run used about
180 core-minutes, under 200 (a 2-core machine would need about 90 minutes, not tried). The table below gives the wall
time of every run, added up by bench from the run folders' file times.

| Bench | Runs | Core-minutes | Each |
|---|---|---|---|
| osc, three control voltages a band | 6 | 23.9 | 4.0 min |
| loop, 25 reference cycles | 3 | 30.2 | 10.1 min |
| array, run A alone | 30 | 31.4 | 1.0 min |
| model | 3 | 46.4 | 14.5 to 16.9 min |
| logic | 1 | 0.2 | 12 s |
| fault pump_filter_slip (model bench at every corner) | 3 | 47.1 | 15.7 min |
| fault logic_ratio_change (logic bench) | 1 | 0.2 | 12 s |
| Total | 47 | 179 | |

An earlier run of commit e06cd24, with five control voltages a band in the osc bench and 30 loop cycles, used about
206 core-minutes (osc 30.2, loop 39.3, array 36.8, model 51.7, pump fault 46.4) with the same verdict and figures.
Inside its model bench at tt (984 s) the steps took: cp 51 s, pfd 51 s, refin 44 s, osc_points 118 s, array with
its stepped run 155 s, counter capture 376 s, osc_points at the opposite end 131 s, jitter 110 s and the logic around
the model 25 s.

`make` in a clean clone of commit 96c45eb with an empty HOME made its venv, reported the loop's progress every
minute, and finished in 11.6 minutes with the tt loop's figures (hold 32.1 ps, start error 154 ps, settled in 133 ns,
-29.3 dBc, 7.31 mW, 30 cycles) and build/lock_transient.png.

## 6 Budget arithmetic

The plan's section 9 priced CI at about 190 core-minutes with the loop near 9 s a reference cycle. The measured
rates differ as follows.

- The loop runs 19.5 to 26 s a reference cycle with KLU (852 s for 43.7 cycles alone, 13.1 minutes for 33 cycles in
  CI), against the 9 s that the plan takes after all three levers. KLU is in, the smaller counter and PFD are not,
  and the ss and ff runs, which do not lock yet, run their whole length.
- The counter bench on the array runs 1.2 s a simulated nanosecond at tt and 1.8 at ff. Its short capture mode
  (0.1 ring period, no stop run) takes 6 to 9 minutes, so the model bench takes 15 to 17 minutes a corner against the
  plan's 6, and the pump fault repeats it at every corner.
- The osc bench takes 4 minutes a run against 2, because the pump that measures its compliance range runs beside
  every ring run.

At 22 s a reference cycle the benches still to come would add about 150 core-minutes: ratio 3 runs of 25 cycles
(28), static 8 runs of 24 cycles (70), modes 12 runs of 1 minute (12), ten more loop cycles for the phase step at
three corners (11), and the band-bank fault on the osc bench's 6 runs (30). The counter of customary
size (under half of today's 442 transistors) is the lever that the plan's section 9 names next: it shortens the
loop, the counter capture inside the model bench and its fault rerun together. Before those benches are added, the
arithmetic must be redone with the rate of the smaller counter.
## 7 Every corner on transistors

The counter (294 FETs, with hold, ring count and early/late latch), the PFD (65 FETs), the pump's 6-bit preset
ladder, refin's 5-bit trim and the resized output buffer went in together, and the loop bench became a command
bench with the logic in d_cosim. The runs below were made on the schematic while those blocks were sized, one
ngspice process each on the shared 8-core machine, through `signoff sim -j 1`. Every figure names its run folder
under build/ at the time; those folders are not committed.

### 7.1 Whole-loop benches

The loop bench at tt and ss (build/cosim/sim_tt3, sim_ss1; core select inverter at its minimum) and at tt again
(build/coord/loop_tt20 with a 4/2 select inverter, later reverted) gave the figures below.

| Run | Corner | hold_ps | locked | spur_dbc | power_mw | step_pct | Start error | Wall time |
|---|---|---|---|---|---|---|---|---|
| sim_tt3 | tt | 20.5 | 1 | -28.3 | 7.27 | 17.3 | -236 ps | 22.4 min (model steps 5.2) |
| sim_ss1 | ss | 18.5 | 1 | -27.2 | 5.97 | 16.7 | +128 ps | 27.3 min (7.9) |
| loop_tt20 | tt | 11.3 | 1 | -28.9 | 7.27 | 18.1 | -31 ps | 28.8 min (8.3) |

The whole loop runs 23 to 26 s a reference cycle, 44 cycles a run with the phase step at cycle 32. A copy with a
30 ps maximum step (loop_tt30) gave the same figures within 0.4 % of the step and ran only 3 % faster, so the step is
set by the truncation error and not by the maximum step, and the deck keeps 20 ps.

The spur misses because the loop bench presets the trim code from the model's offset (code 17 at tt), while the
static bench finds code 25 with the same circuits: the residual of about 60 ps gives
20 log10(600 MHz x 60 ps) = -28.9 dBc, the figure measured.

The static bench (build/static2/mm, tt and five mismatch samples) gave err_ps of 6.3 ps at tt and 2.7 to 6.5 ps in
the samples, at codes 20 to 28, with 29.5 to 84.4 ps at the middle code, 5.0 to 5.8 minutes a run. Earlier runs on
the tree of 20:41 gave 12.3 ps at ss (code 31, the trim's end) and 4.8 ps at ff.

The ratio bench (build/ratio/tt2) gave min_pulse_pct = 82.5 % at tt: the shortest phase was 688 ps at the band switch
of the 4 to 8 change, with no runt and no stall, in 17.6 minutes (model steps 7.4, 25 whole-loop cycles). The
outputs run near 45 % duty in lock (740 ps high, 920 ps low), which is the floor of this figure.

### 7.2 Block benches

The table gives each block's bench at the sign-off corners (schematic).

| Bench | tt | ss | ff | Run |
|---|---|---|---|---|
| pfd reset / window | 196 / 95 ps | 244 / 130 ps | 156 / 73 ps | build/detector/blocks |
| cp Icp up / dn | 29.4 / 29.4 uA | 23.8 / 23.8 uA | 36.4 / 36.4 uA | build/detector/blocks_cp2 |
| cp taps 0 / 32 / 63 | 0.306 / 0.967 / 1.611 V | 0.293 / 0.920 / 1.529 V | 0.318 / 1.015 / 1.692 V | build/detector/blocks_cp2 |
| refin step / range | 7.00 / 217 ps | 7.82 / 242 ps | 6.05 / 188 ps | build/refin/signoff |
| counter capture early / late | 0.64 / 0.18 | 0.52 / 0.17 | 0.63 / 0.20 | build/counter/signoff |
| counter release_ps | 267 | 347 | 205 | build/counter/signoff |
| skew, mean + 3 sigma of 10 | 8.08 ps | 7.83 ps | 9.85 ps | build/skew/final |
| modes bad_starts (4 samples) | 0 | 0 | 0 | build/modes/sim_all2 |

### 7.3 Crossings

Each block's shortest bench ran once at the four crossings of benches/crossings.toml (`make crossings` runs them
all), outside CI. The results are given below, failures too.

| Bench | ss_cold (ss, 1.71 V, -40 C) | ff_hot_low (ff, 1.71 V, 125 C) | ss_rc_low (ss, res and cap low) | ff_rc_high (ff, res and cap high) |
|---|---|---|---|---|
| pfd reset / window | 260 ps (over 250) / 130 ps | 188 / 89 ps | 244 / 131 ps | 156 / 73 ps |
| cp Icp, worst mismatch over the taps | 24.9 uA, 5.8 % | 29.0 uA, 6.2 % | 30.5 uA, 3.2 % | 28.1 uA, 0.7 % |
| refin step / range / largest step | 7.82 / 242 / 8.01 ps | 5.98 / 185 / 6.29 ps | 6.21 / 193 / 6.55 ps | 7.76 / 241 / 8.06 ps |
| counter capture early / late | 0.63 / 0.20 | 0.37 / 0.19 | 0.47 / 0.11 | 0.73 / 0.19, but the run fails in signoff (refin's res_xhigh_po out of range) |
| outbuf rise / fall delay | 257 / 353 ps | 219 / 225 ps | 258 / 297 ps | 161 / 219 ps |
| modes bad_starts | 0 | 0 | 0 | 0 |

Runs: build/detector/crossings and crossings_cp2, build/refin/crossings, build/counter/crossings_v3,
build/skew/cross_outbuf, build/modes/crossings2. osc_points was not run at the crossings. The misses are listed in
signoff/pending (crossing.*, plan.refin_trim, plan.counter_early_capture).

### 7.4 CI run of 47d880f

`bash .ci/run` in a clean clone of commit 47d880f, with an empty HOME and a read-only copy of the shared documents
beside it, ran the unit tests (472 passed) and `signoff run signoff/seltrim.toml`. Its spec check took 2610 s and
gave 12 of 24 items met. It ends in SIGNOFF FAIL, because the loop bench did not finish inside its 30-minute time-out
at any corner, so lock_tt and power, which are not on the pending list, have no value. The ratio bench at ff hit the
same time-out. The bench had run in 28.8 minutes through `signoff sim` at tt with fewer runs beside it
(build/coord/loop_tt20), and under CI's load its model steps took 8 to 14 minutes and its 44 whole-loop cycles more
than 20. Commit 5f69aa5 raises the time-outs (loop 60 minutes, ratio and model 45, static 30, modes 6); CI has not
been run on it.

The wall time of every run, added up by bench from the run folders' file times, is given below. The loop and ratio
figures include the runs cut at 30 minutes.

| Bench | Runs | Run-minutes | Each |
|---|---|---|---|
| osc | 6 | 21.3 | 3.6 min |
| array | 30 | 36.0 | 1.2 min |
| modes | 12 | 11.8 | 1.0 min |
| model | 3 | 48.3 | 13.8 to 21 min |
| loop | 3 | 87.7 | 30 min (time-out) |
| ratio | 3 | 72.7 | 20.7 to 30 min |
| static | 8 | 51.1 | 5 to 8 min |
| logic | 1 | 0.3 | 18 s |
| Spec check in all | 66 | 329 | |
| fault pump_filter_slip (model bench at every corner) | 3 | 45.0 | 15 min |
| fault band_bank_wiring (osc bench, band_overlap) | 6 | 24.4 | 4.1 min |

The faults check took 1890 s and caught all three faults. `make test` took 78.2 minutes of wall time, and the shell's
`time` gave 307.2 minutes of user time and 2.8 of system time for the whole of .ci/run, so the run used about 310
core-minutes, against the 200 that CI must stay under and the 30 minutes of wall time it aims at.

### 7.5 Budget arithmetic

The spec check alone took about 330 run-minutes against the 200 core-minutes that CI must stay under, so the
benches of this round do not fit, and a 2-core machine could not finish in 120 minutes. The measured rates set the
levers, in this order:
- The whole loop runs 23 to 26 s a reference cycle unloaded, against the 9 s that the plan's section 9 assumed. The
  smaller counter and PFD did not move it, and a 30 ps maximum step ran only 3 % faster (section 7.1); each time
  point costs about 22 ms against 9 ms for the array bench. Section 8.1 shows that neither the truncation tolerance
  nor the iteration limit sets the step either.
- The loop, ratio and static benches each run the model's block steps again before their whole loop (5 to 14
  minutes a corner under load), which alone costs about 60 run-minutes.
- The pump fault reruns the model bench at every corner, about 50 run-minutes.
- The ratio bench's 25 cycles and the loop bench's 44 are set by the logic's 16-cycle lock count after settling and
  by the ten cycles after each change.
Until these are cut, the whole-loop benches cost about three times the plan's figure, and CI at 8 cores takes about
80 minutes.

### 7.6 make in a clean clone

`make` in a clean clone of commit 5f69aa5 with an empty HOME made its venv, reported the loop's progress every
minute and finished in 33.7 minutes (exit 0), beside the CI run above: hold 14.3 ps, locked 1, -28.4 dBc, 7.27 mW,
step 18.1 %, from band 1 and tap 30 with a start error of 149 ps, and build/lock_transient.png (doc/lock_transient.png
is that plot).

## 8 Cost of CI

The CI run of 31b7318 (the commit after 47d880f, with the raised time-outs) took 4244 s and ended in SIGNOFF FAIL
only because five pending rows (lock_tt, power, lock_all, lock_detect, glitch_free) were met and had to be removed:
the loop bench finished at every corner. Its figures stand in README.md. This round cut the cost of the benches
without changing what they measure, and each cut was checked against the figures of the deck it replaced.

### 8.1 Whole loop

Six cycles of the loop deck at tt (build/coord/prof, four runs side by side, ngspice's `rusage all`) gave the
counts below. Matrix loading is three quarters of the time, at about 3.5 ms an iteration for the 705 transistors.

| Options | Accepted points | Rejected | Iterations | Analysis time |
|---|---|---|---|---|
| method=trap klu (the deck until now) | 8293 | 2280 | 39926 | 185 to 203 s |
| reltol=2e-3 | 6951 | 1213 | 31870 | 137 to 154 s |
| trtol=2 or 10, itl4=20 or 40 | 8293 | 2280 | 39926 | same |
| bypass=1 | 8308 | 2296 | 39853 | 139 s, edges moved by 77 ps |
| maximum step 50 ps | 7162 | 2846 | 39242 | 181 s, edges moved by 25 ps |

The truncation tolerance and the iteration limit change nothing, so neither the truncation error nor Newton's limit
sets the step. A relative tolerance of 2e-3 moved the edges of eight cycles by under 3 ps. The loop bench at tt with
it (build/coord/wtrt, signoff sim) gave hold 12.2 ps, locked 1, -28.41 dBc, 7.270 mW and step 18.2 %, against
14.3 ps, -28.40 dBc, 7.268 mW and 18.1 % at the default (`make` on 5f69aa5), with 39149 points against 46855. The
static bench at tt with it gave code 25 and 2.6 ps (2.1 ps at the default in the CI run of 47d880f), and in its first
mismatch sample code 22 and 5.8 ps (3.4 ps). The loop, ratio and static decks now use it.

### 8.2 Block steps

The block decks that the model, loop and ratio benches run at every corner were shortened, one deck at a time, each
checked against the deck it replaced at tt and ff (run folders under build/cpfast, build/oscpts, build/oscsplit,
build/ctrarr, build/jitfast; schematic).

| Step | Before (s, tt / ff) | After (s, tt / ff) | How | Largest change of a figure |
|---|---|---|---|---|
| cp | 112 / 307 | 77 / 89 | ladder alone with 100 ps code edges, ramp faster where the currents are flat, pulse run ends at 34 ns | 0.10 % in Icp, 0.66 mV in compliance, 0.06 mV in a tap |
| osc_points | 85 / 117 (analysis) | 31 / 46 | pump out of the ring runs into benches/compliance.sp, ramps at 100 ns samples, ring runs sized from the previous band | 0.14 % in frequency, 0.84 mV in compliance |
| counter | 130 / 197 (analysis) | 109 / 168 | window flag started, gminfactor=100 for the operating points | 0.0005 ring period in capture |
| array (runs=2) | 84 / 102 | 81 / 92 | skew and beta runs end at edge 13 | beta 0.00001, skew statistic +0.26 ps at ff |
| jitter | 101 / 127 | 84 / 98 | one .noise run for the path's stages, ISF deck on KLU | 0.05 % |
| osc bench (signoff sim, -40 C) | 398 for tt's two runs / 235 | 160 / 105 | compliance deck first, then the rings alone | 0.12 % in frequency, 0.12 %-points in overlap |

The model bench through signoff sim at tt took 471 s with every step (build/oscsplit/model_tt), against 828 s in
the CI run of 47d880f under CI's load. The ratio bench, whose start is in lock, now runs only the pump and tuning
steps that its band table and taps need, at the trim's middle code, as section 9 of the architecture plans.

The band-bank wiring fault is still caught by the new osc bench: band_overlap -1.6 % at ss 125 C on a patched copy
(build/oscbench/fault_ss).

### 8.3 Whole-loop benches after the cuts

The runs below went through `signoff sim -j 1` on this round's tree (schematic), beside other runs of the round.

| Run | Corner | Figures | Wall time |
|---|---|---|---|
| loop, build/coord/wtrt | tt | hold 12.2 ps, locked 1, -28.41 dBc, 7.27 mW, step 18.2 % | 24.6 min (model steps 7.3) |
| loop, build/coord/wtrt | ff | hold 27.1 ps, locked 1, -29.26 dBc, 9.48 mW, step 28.1 % | 31.7 min (model steps 12.6) |
| ratio, build/coord/wtst | tt | min_pulse_pct 82.5 %, band 1, tap 30 | 10.7 min (steps 2.1) |
| ratio, build/coord/wtr2 | ff | min_pulse_pct 88.3 %, band 3, tap 34 | 12.3 min (steps 2.7) |

At ff the transistor loop answers the 167 ps phase step with an overshoot of 98 ps where the model gives 71 ps, so
step_pct stays at 28 %. The model with g 0.25 and beta 0.30, in place of the fitted 0.21 and 0.40, comes within
12 %. beta measured on the array at the loop's own point (band 3, 1.03 V) is 0.391 against 0.396 at the array
bench's band 2 and 0.89 V (build/coord/beta_ff), so the operating point does not explain it.

### 8.4 CI run of 1b99de3

`bash .ci/run` in a clean clone of commit 1b99de3, with an empty HOME and a read-only copy of the shared documents
beside it, passed 541 unit tests and ended in SIGNOFF OPEN (exit 0): every failure is on the pending list (relock at
ss and ff, spur, model_agreement at ff, and the four flow rows of the logic flow, which is not built yet). The spec
check took 1832 s with 17 of 24 items met, and the faults check 977 s with all three faults caught. The shell's
`time` gave 49.8 minutes of wall time, 266.1 minutes of user time and 2.4 of system time, so the run used about 268
core-minutes.

| Bench | Runs | Run-minutes | Each | Before (CI of 47d880f) |
|---|---|---|---|---|
| osc | 6 | 10.4 | 1.7 min | 21.3 |
| array | 30 | 26.0 | 0.9 min | 36.0 |
| modes | 12 | 10.1 | 0.8 min | 11.8 |
| model | 3 | 30.7 | 9.5 to 11.4 min | 48.3 |
| loop | 3 | 75.5 | 22.5 to 28.9 min (model steps 6.8 to 8.8, whole loop 15.7 to 20.0) | 87.7 (time-outs) |
| ratio | 3 | 35.1 | 10.8 to 12.8 min | 72.7 |
| static | 8 | 44.6 | 4.8 to 6.2 min | 51.1 |
| logic | 1 | 0.3 | 18 s | 0.3 |
| fault pump_filter_slip (model bench at every corner) | 3 | 24.4 | 8.1 min | 45.0 |
| fault band_bank_wiring (osc bench at every corner) | 6 | 10.6 | 1.8 min | 24.4 |
| fault logic_ratio_change | 1 | 0.2 | 12 s | |
| In all | 76 | 268 | | 329 + 70 |

### 8.5 Budget arithmetic

The run used about 268 core-minutes against the 200 that CI must stay under, and 50 minutes of wall time against the
30 it aims at, so a 2-core machine would need about 135 minutes against its 120. The whole loop is the cost that is
left: its 335 reference cycles a run of CI (3 x 44 in the loop bench, 3 x 25 in the ratio bench, 8 x 16 in the static
bench, plus their free runs) take about 140 run-minutes at 20 to 24 s a cycle under CI's load, and the loop bench at
ff, 29 minutes with its steps, sets the wall time. The counter holds 294 of the whole loop's 705 transistors and
switches at the ring's rate, and matrix loading is three quarters of the time (section 8.1), so a counter of the
plan's customary size (under 221, about 150 for the same functions) would take about a fifth off every whole-loop
cycle, some 30 run-minutes. The other 40 must come from the remaining cycles: the static bench's free runs, and the
loop bench's model steps (about 7 minutes a corner). This stays open in signoff/pending (plan.ci_budget).

### 8.6 CI run of 03dc4c9

`bash .ci/run` on a clean clone of 03dc4c9, which adds the array's layout script and its tests (the klayout package
joins the venv), ended in SIGNOFF OPEN (exit 0) with the same figures and the same open rows as the run of 1b99de3.
552 unit tests passed. The spec check took 2375 s and the faults check 1079 s (3 of 3 caught). Wall time was 60.8
minutes, and user plus system time was 274.3 core-minutes. An OpenROAD run of the logic's flow script was going on the
same machine throughout, so the wall time is longer than the 49.8 minutes of section 8.4 for the same benches.

## 9 Logic flow

The stock OpenROAD flow ran once by hand on the logic (build/flow/manual, `make` of flow/config.mk on one core,
sky130hd, slow and fast corners with a 5 % derate), beside other runs. It took 4578 s: pin access about 8 minutes,
run up to three times; global routing's timing repair 309 s; detailed routing 2225 s. benches/flow.py's parser gave
0 routing violations, 0 antenna violations (after 4 diodes), setup -15.50 ns at the slow corner (+1.21 ns at fast),
hold +0.13 ns at the fast corner (+0.58 ns at slow), 6661 cells and 68,472 um2. The bench has no [[bench]] entry
yet: one run costs more than a third of CI's whole budget, and setup fails until the sequencer's secant step is
pipelined (doc/failures.md, section 15).

Neither CI run is under the 200 core-minutes that CI must stay under (section 8.5). The commits after 03dc4c9 (the
layout picture, the flow scripts outside the configuration, one shared home for the pump-to-ring range checks, and
docs) were not run through .ci/run. The unit tests ran on a clean clone of a6411d0, and the osc and model benches ran
through signoff sim at tt after the range checks moved (build/coord/final_osc, build/coord/final_model).

## 10 The drawn array in the benches

The array is drawn by layout/seltrim_array.py and every bench that holds it simulates its extraction (capacitance
only, by signoff's own extraction of build/layout/seltrim_array.gds). signoff/array.toml signs the array off alone:
DRC in the kit's KLayout deck and in Magic, LVS, extraction and the modes_drawn row at tt, ss and ff. The first
drawn core loaded each ring node with about 60 fF and ran the array at 0.69 of the wire-load schematic's frequency;
the compact core carries 19 to 22 fF a node inside the core and 39 to 44 fF in the whole array (layout/node_caps.py
on the extraction, doc/failures.md, section 14).

### 10.1 Before and after

The table compares the CI run of 1b99de3 (schematic with estimated wire loads) with runs on the extraction through
`signoff sim -j 1` at one corner each, on this round's tree beside other runs. The osc runs are build/layout2/trial.toml
(the compact layout before the select inverter was resized), the others build/coord/int.

| Figure | Schematic (CI of 1b99de3) | Extracted |
|---|---|---|
| range_high, worst corner (ss, 125 C) | 750 MHz | 670.4 MHz |
| range_high at tt, 125 C | 890 MHz | 797.9 MHz |
| band_overlap, worst corner (ss, 125 C) | 52.8 % | 59.7 % |
| Band 0 / band 1 at mid range, tt (MHz) | 760 / 606 | 678 / 563 |
| Cores 2 to 4 out of the hold after core 1, tt | 271 ps | 355 ps, then 167 ps with the 4/2 select inverter |
| Ring late still captured, tt (ring period) | 0.214 | 0, then 0.178 |
| g / beta at the 600 MHz point, tt | 0.256 / 0.359 | 0.250 / 0.393 |
| g / beta, ss | 0.150 / 0.365 | 0.070 / 0.380 |
| g / beta, ff | 0.393 / 0.396 | 0.382 / 0.304 |
| relock, tt / ss / ff (us) | 1.44 / 1.73 / 4.53 | 1.29 / 1.56 / 4.53 |
| cold_start, tt / ss / ff (us) | 7.44 / 7.99 / 7.40 | 7.47 / 8.69 / 7.40 |
| jitter, tt / ss / ff (ps, estimate) | 6.65 / 5.75 / 6.64 | 6.92 / 3.70 / 7.04 |
| Loop at tt: hold, spur, power, step_pct | 11.2 ps, -28.4 dBc, 7.27 mW, 18.5 % | 16.5 ps, -29.8 dBc, 7.69 mW, 20.9 % |
| static_error at tt | 2.6 ps (code 25) | 1.8 ps (code 26) |

The loop figures on the extraction come from benches/loop_post.py run by hand on the loop bench's own transient
(build/coord/int/loop_tt), because the bench stopped on a singular-matrix warning at its operating point (doc/failures.md,
section 16.3); that post used the fitted beta 0.393 and g 0.25 in place of g at the loop's own vctrl. The static run
was made before the select inverter was resized.

The bands were not re-centred. Band 0 holds 600 MHz at ss and at tt's hot end, where g falls to 0.070 because the
ring's gain flattens at the top of the control range, and band 1 at tt. The loop was not re-fitted either: pump,
filter and ladder are unchanged, and the model, loop, ratio and static benches take their start from the measured
tuning at each corner.

### 10.2 Run times on the extraction

The extraction adds coupling capacitors between nets but no nodes. The whole loop at tt ran 44 cycles in about 18
minutes against 12 to 16 on the schematic, beside five other runs. The counter bench took 6.5 minutes at tt and
9.8 minutes at ff, and the model bench 13.3 minutes at tt, 13.3 at ss and 16.0 at ff, beside the same runs.

## 11 Rows still missed

### 11.1 spur

The spur row asks at most -32 dBc. The loop bench gave -28.4 / -27.4 / -29.3 dBc at tt / ss / ff in the CI run of
1b99de3 (schematic), with the trim preset from the model's offset of 10 ps (code 17 at tt), while the static bench's
search ends at code 25 and measures 64.9 ps of static error at code 16. Three attempts moved the preset onto the
loop's own offset, in a checkout of commit 44c6804 (schematic with wire loads, build/coord/wt_spur):

| Attempt | Change | Run | Figures |
|---|---|---|---|
| 1 | the model's release deck locks core 1 injected at the model's vctrl, with the reference at 8 measured ring periods plus 20 ps; edges at half the supply | build/spur/a1_loop | the counter step failed at tt and ss (singular matrix at xpfd.rst, after a ref_inj wire was removed from counter.sp), so no loop ran; the release deck alone gave offsets of 61.3 / 116.9 ps, codes 24 / 30 |
| 2 | the release deck locked at the real 75 MHz reference through a vctrl secant from two free runs | build/spur/a2_loop | the start held the cores for only 0.5 ns and the deck found no hold, so no loop ran |
| 3 | the start re-timed (first reference edge at 13.15 ns, inj_en at 23 ns); trim offset = lock offset less the detector and pump's balance point | build/spur/a3_loop | tt: offset 70.8 ps, code 26, -27.86 dBc, hold 16.8 ps, locked 1; ss: offset 119.7 ps, code 31, -27.43 dBc, hold 12.2 ps, locked 1 |

The lock offset of the release deck agreed with the static bench within 1.1 to 1.4 ps at tt and ss, and the preset
code came within one code of the search's. The spur did not move: from code 17 (about 58 ps of static error) to
code 26 (about -4 ps) it went from -28.4 to -27.9 dBc at tt. The ring periods within one reference cycle in attempt
3's tt run (clk1, the last ten cycles before the phase step) are 1630, 1662, 1662, 1662, 1659, 1684, 1683 and 1694
ps. These periods alone give -28.4 dBc through the loop bench's own spur measure. With the last three set to the
mean of the middle four they give -35.0 dBc, and a 10 ps static step alone gives -44.2 dBc. The spur is therefore set
by the last three ring periods of each reference cycle, which fall in the reference's low half and run 20 to 30 ps
long, and not by the injected edge's static error. The likeliest cause is core 1's mux: its idle reference branch
loads node m through a different internal node (pm1 or nm1) with the reference low than with it high. This was not
traced further. The release deck also made the model and loop benches about 9 minutes longer a corner (about 54
core-minutes a CI run), so it was not taken into the project, and the loop bench still presets the trim from the
model's block offset. The row stays open with its best figure.

### 11.2 relock

The relock row asks at most 1.5 us after any of the 20 ratio changes. The model bench takes the band table at the
opposite temperature and supply end, retunes the plant to its own corner, and walks the 20 changes from 16 starting
phases. Before this round it missed at ss and ff:

| Run | tt | ss | ff |
|---|---|---|---|
| CI of 47d880f, schematic | 1.44 us | 1.75 us | 4.53 us |
| CI of 1b99de3, schematic | 1.44 us | 1.73 us | 4.53 us |
| extracted, minimum select inverter (run of 07:17) | 4.53 us, cal_fail | | |
| extracted, 4/2 select inverter (build/coord/int/model2_*) | 1.29 us | 1.56 us | 4.53 us |

At ff every change to or from N = 7 failed in every phase, and at ss only the first visit to each ratio was slow
(doc/failures.md, section 18). Three attempts changed the sequencer's correction rules. Each ran benches/logic_model.py
on the parameters that the model bench had fitted on the extraction at that corner (build/coord/int/model2_*), in a
checkout of commit d348895 (build/coord/wt_relock, runs under its build/relock):

| Attempt | Change | Relock tt / ss / ff | Cold start tt / ss / ff |
|---|---|---|---|
| 1 | a secant between counts on both sides of the target takes its whole step | 1.29 / 1.56 / 4.53 us | 7.47 / 8.69 / 7.40 us |
| 2 | and a jump toward the middle tap takes the smaller slope; every correction of a first visit moves the ratios not yet visited | ss 1.47, ff 1.44 us | ss 15.73, ff 7.40 us |
| 3 | and the secant asks for counts at least 4 apart | 1.29 / 1.47 / 1.44 us | 7.47 / 8.81 / 7.40 us |

Attempt 3 meets the row at every corner on the model, with all 320 relocks ended at each, and it is the logic now in
rtl/. The margin at ss is about 2.5 reference cycles. The logic bench gained the case table_from_hot_end, which fails
on the logic of commit d348895 (4 to 7 took 1.55 us) and passes at 1.41 us.

### 11.3 model_agreement

The row asks the model's overshoot after the loop bench's phase step to agree with the transistor loop's within 20 %.
The records:

| Run | tt | ss | ff |
|---|---|---|---|
| CI of 31b7318, schematic | 16.3 to 18.1 % at tt and ss | | 28.1 % |
| loop deck at reltol 2e-3 (build/coord/wtrt), schematic | 18.2 % | | 28.1 % |
| CI of 1b99de3, schematic | 18.5 % | 16.1 % | 28.1 % |
| extracted, post by hand (build/coord/int/loop_tt) | 20.9 % | | |

At ff the transistor loop overshoots 98 ps where the model gives 71 ps (section 8.3). The model with g 0.25 and beta
0.30 comes within 12 %, but beta measured at the loop's own operating point is 0.391, so the operating point does not
explain it. On the extraction the fitted beta at ff is 0.304. The row stays open.

## 12 CI run of d348895

`bash .ci/run` on a clean clone of commit d348895, with an empty HOME and a read-only copy of the shared documents
beside it, passed 590 unit tests and ran both configurations. signoff/array.toml ended in SIGNOFF PASS (DRC, LVS,
extraction, modes_drawn at tt, ss and ff, the lock check and the layout fault caught by LVS). signoff/seltrim.toml
ended in SIGNOFF FAIL: the spec check met 18 of 24 items in 5300 s, and the faults check caught 2 of 3 in 1476 s. The
band-bank fault was not caught, because it patches spice/seltrim_core.spice and every bench now simulates the drawn
array's extraction, so the patched core never reaches them. Two rows failed that were not on the
pending list, both at ss on the extraction. The loop bench at ss printed hold 59.8 ps and locked 1 but stopped,
because the error stayed within 50 ps for only the last 7 of the 10 comparisons it needs, so lock_all, lock_detect,
spur and model_agreement got no figure there. static_error was 47.3 ps against 30, with the trim search at code 31,
the end of its range. Both come from the 600 MHz point at ss, which on the extraction sits in band 0 near the top of the control range (g 0.070, and the
injected edge's error at the middle code 165 ps). They are now listed in signoff/pending, and re-centring band 0 at
ss is the fix that follows. `make` in a clean clone of the same commit with an empty HOME ended with exit 0 in 36.5
minutes, beside the CI run.

The flow bench gave drc 0, antenna 0, setup +0.16 ns at slow, hold +0.12 ns at fast, 7193 cells and 68,234 um2
there. The shell's `time` gave 117.1 minutes of wall time, 392.9 minutes of user time and 3.1 of system time, so the run
used about 396 core-minutes against the 200 that CI must stay under, with a make run and other benches beside it on
the same machine.

The flow bench was listed last in the configuration and started 49 minutes into the run, so its 50 minutes on one
core set the wall time. It is now listed first.

## 13 Counter size

The counter switches at the ring's rate, so every whole-loop run evaluates its devices at every time step. The plan
asks for a counter of at most 150 FETs. It now has 286 (benches/fet_count.py), against 294 before. Each bit of the
down count carries its next-state gate as the first stage of its flip-flop, which then stores the complement, and
zero is taken from those complements by one NAND3. The four latch enables share the div driver, and miss is taken
straight from its set-reset latch. The functions that remain need more than 150 FETs (section 13.3).

### 13.1 Counter bench before and after

The counter bench was run through `signoff sim signoff/seltrim.toml counter -j 1` with the counter's schematic on the
extracted array (build/layout/seltrim_array.gds as built for commit 56102e0), before the change in build/ctr/before_tt,
before_ss and before_ff and after it in build/ctr/after2_tt, after2_ss and after2_ff. One other run shared the
machine's two cores with each. The table gives the bench's figures for the whole run.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Ring period (ps) | 1810.2 | 1810.2 | 2222.6 | 2222.6 | 1484.1 | 1484.1 |
| fbn delay from the tap (ps) | 365.5 | 365.9 | 493.8 | 494.4 | 274.1 | 274.9 |
| Ring late captured (ring period) | 0.178 | 0.178 | 0.186 | 0.186 | 0.226 | 0.222 |
| Ring late not captured | 0.248 | 0.248 | 0.257 | 0.257 | 0.278 | 0.279 |
| Ring early captured | 0.647 | 0.647 | 0.640 | 0.640 | 0.671 | 0.669 |
| Ring early not captured | 0.719 | 0.718 | 0.712 | 0.712 | 0.747 | 0.745 |
| Release, in-phase error (ps) | 167.5 | 167.7 | 256.1 | 256.0 | 99.0 | 99.0 |
| Release, smallest (ps) | 160.9 | 160.9 | 245.8 | 245.6 | 87.7 | 87.3 |
| Release, largest (ps) | 175.7 | 176.2 | 265.2 | 265.2 | 105.6 | 105.6 |
| Release, core 1 (ps) | 166.4 | 166.6 | 255.0 | 254.9 | 99.9 | 99.8 |
| Shortest tap phase (% of half period) | 78.6 | 78.6 | 78.6 | 78.6 | 77.9 | 77.9 |
| Shortest mux phase (%) | 46.0 | 45.9 | 44.4 | 44.4 | 44.9 | 44.9 |
| Shortest held-core phase (%) | 91.4 | 91.4 | 89.3 | 89.3 | 90.9 | 90.9 |
| Misses, stopped reference | 2 | 2 | 2 | 2 | 2 | 2 |
| div edges, stopped reference | 2 | 2 | 2 | 2 | 2 | 2 |
| Longest up or dn pulse, stopped (ps) | 1387 | 1337 | 1638 | 1567 | 1042 | 996 |
| Windows after restart | 0 | 0 | 2 | 2 | 0 | 0 |
| Slips after restart | 0 | 0 | 0 | 0 | 0 | 0 |
| Early/late latch point (ps) | -1.3 | -1.4 | 0.6 | 0.5 | -6.6 | -5.2 |
| Ring count errors | 0 | 0 | 0 | 0 | 0 | 0 |
| FETs | 294 | 286 | 294 | 286 | 294 | 286 |
| Wall time (s) | 333 | 316 | 357 | 367 | 543 | 550 |

The per-point figures kept their slips and misses at every corner, and each point's offset moved by at most 0.004
ring period and its release by at most 0.5 ps. At tt the last late point, which is not captured either way, found the
window shut at two edges against one. miss now reaches the detector one gate after the timeout rather than three, so
the longest pump pulse during the stopped reference is 46 to 71 ps shorter. The wall times are each run's own, beside
one other run.

### 13.2 Whole loop at tt

The loop bench ran with the new counter through `signoff sim signoff/seltrim.toml loop --corner tt -j 1` on the
extracted array (build/ctr/loop2_tt), beside the counter bench at ss and ff. An intermediate counter of 290 FETs,
with only the two buffers removed, ran the same way in build/ctr/loop_tt, and its counter benches
(build/ctr/after_tt, after_ss and after_ff) matched the capture figures of before within 0.002 ring period. The table
compares both with the CI run of d348895 (section 12), whose wall times were taken under CI's load and are not
repeated.

| Figure | CI run of d348895 (294 FETs) | build/ctr/loop_tt (290) | build/ctr/loop2_tt (286) |
|---|---|---|---|
| hold_ps | 16.5 | 17.1 | 15.1 |
| locked | 1 | 1 | 1 |
| spur_dbc | -29.8 | -29.8 | -29.8 |
| power_mw | 7.69 | 7.69 | 7.69 |
| step_pct | 5.4 | 4.5 | 5.4 |
| wall_model_s | | 461 | 421 |
| wall_loop_s, 44 cycles | | 1118 | 1112 |

The loop locks with the hold under 50 ps, and the spur row is missed as before (section 11.1). Both whole loops ran
at about 25 s a reference cycle beside another run, so removing 2.7 % of the counter's devices did not change the
rate measurably.

### 13.3 Where the devices go

The table gives the FETs of each function of the counter as it now stands.

| Function | FETs |
|---|---|
| Tap inverter and clock chain | 8 |
| Reference inverters | 4 |
| Down count modulo N, three bits with their next-state gates, zero | 69 |
| Wrap pulse and div | 8 |
| Feedback edge (fbn) | 6 |
| Band and inj_en latches | 24 |
| Window opening, closing and select latch, with one starved stage | 31 |
| Timeout, with its bias copy and one starved stage | 19 |
| miss latch | 8 |
| Hold and release | 39 |
| Early/late latch with its clock inverters | 15 |
| Gray ring count | 55 |
| Total | 286 |

Storage alone takes about 145 FETs. Ten edge-triggered flip-flops hold state (three for the down count, five for the
Gray count, run and late), at 9 FETs each in TSPC, and rc0 to rc3, gx and late need static drivers because they are
ports or clock other flip-flops. The four wrap latches, the select latch and the miss latch add 42. The window
closing and the timeout each hold a starved stage with its own band switches, so that both track the ring's band,
and the window, hold and release gates set the capture and release figures of section 13.1. A counter of 150 FETs
would therefore have to leave a function out.

The Gray count must not alias at the fastest ring. Band 0 at its top tap at ff and -40 C gives 16 to 19 ring edges a
reference cycle, and a 4-bit count, whose step the logic takes modulo 16, then reads 0 to 3. A count that covers it
needs 5 bits (modulo 32). In the same structure that is two more flip-flops with their drivers (22 FETs), a fifth
port and a 5-bit step in the logic. The count keeps 4 bits here because the port list and the logic take 4, so this
alias stays open.

The first draft merged bits 0 and 1 only and kept zero on the true outputs, through the inverters. On a unit deck
(build/ctr/unit, the counter's schematic with a driven 1.41 GHz tap at tt) s0 then fell 214 ps after the clock against
70 ps, z rose 140 ps later and div never rose at N = 4. Zero from the stored complements, with a 2 um pull-up in each
flip-flop's last stage, gave div periods of exactly 4 and 8 ring periods at tt and ff on the same deck.

## 14 Controller, layout script and faults

### 14.1 Controller

The controller was cut from 7,140 generic cells and 828 flip-flops to 3,715 and 243 (`yosys -p "read_slang rtl/*.sv
--top seltrim_logic; synth -top seltrim_logic; stat"`), with every function kept. It is still over the plan's 2,000
cells and 200 flip-flops, and doc/logic.md, sections 8 and 9, gives the sizes by module and where the rest goes. The
logic bench holds 28 cases (24 before), all passing. The model runs below use the parameters that the model bench
fitted on the extracted array at each corner (build/ref/model_CORNER, commit 7352f44's blocks) with
benches/commands/logic_relock.py.

| Corner | Relock before / after (us) | Cold start before / after (us) |
|---|---|---|
| tt | 1.29 / 1.25 | 7.47 / 6.95 |
| ss | 1.47 / 1.47 | 8.81 / 8.15 |
| ff | 1.44 / 1.44 | 7.40 / 6.88 |

The flow (`signoff sim signoff/seltrim.toml flow -j 1`, build/rtl/flow2, one core) gave drc 0, antenna 0, setup
+0.07 ns at slow, hold +0.13 ns at fast, 4003 cells and 32,836 um2 in 45 minutes, most of it in detailed routing.

The new logic was run inside the transistor loop on the extracted array before the house was reorganised, in a
clone of commit 12a13a4 with the 294-FET counter (build/v_* under that clone):

| Bench | Corner | Figures | Before (CI run of d348895) |
|---|---|---|---|
| loop | ss | hold 59.8 ps, locked 1, spur -26.4 dBc, step 20.8 %, band 0, tap 42 | hold 59.8 ps, locked 1, -26.4 dBc, 20.6 % |
| ratio | tt | min_pulse_pct 89.5 % | 88.7 % |
| static | tt | 3.2 ps at code 27, and 0.6 ps at code 24 in the first mismatch sample | 3.2 ps at code 27 |

### 14.2 Layout script

layout/seltrim_array.py now writes the core's devices and tracks from tables, with no track planner, column
allocator or general device generator. It draws exactly the same GDS as before: an XOR of every layer and label on
the array and on the core alone is empty, and the extracted netlists of the two are byte-identical. The figures
below come from `signoff run signoff/array.toml` before and after (build/lay/before_signoff and
build/lay/after_signoff, extracted).

| Figure | Before | After |
|---|---|---|
| Script lines (without blank lines) | 766 (648) | 584 (494) |
| DRC, KLayout deck and Magic | 0 and 0 | 0 and 0 |
| LVS | 176 devices and 16 ports match | same |
| Wiring from extraction | 1945 fF | 1945 fF |
| Ring-node load in the core alone, m / a / o | 22.07 / 19.21 / 20.13 fF | same |
| modes_drawn at tt / ss / ff | 0 / 0 / 0 bad starts | same |

### 14.3 Faults

The band-bank fault now reverses the band switches' gate tracks in the layout script. LVS of the drawn array catches
it (signoff/array.toml, fault band_bank_wiring_lvs), and signoff sim of the osc bench on a patched copy gave the
overlaps below (build/lay/fault_osc_*, extracted array).

| Corner | band_overlap, patched | band_overlap, as drawn |
|---|---|---|
| ss 125 C | 6.24 % | 59.22 % |
| ss -40 C | 38.31 % | 115.06 % |
| tt 125 C | 13.43 % | 63.48 % |
| tt -40 C | 40.99 % | 110.31 % |
| ff 125 C | 19.79 % | not run |
| ff -40 C | 50.92 % | not run |

The pump fault reran the model bench at every corner (8 to 16 minutes a run) for cold_start. It now draws the pump's
up source at minimum length, which narrows the compliance range, and is aimed at range_high on the osc bench (about
3 minutes a run). signoff sim of the osc bench at ss on a patched copy (build/pf/a, extracted array) gave a
compliance range of 0.640 to 0.998 V against 0.229 to 1.603 V, range_high 572.4 MHz and band_overlap 7.5 % at
125 C.

## 15 CI run of 4f9c5cf

`bash .ci/run` on a clean clone of commit 4f9c5cf, with an empty HOME and a read-only copy of the shared documents
beside it, exited 0. 607 unit tests passed. signoff/array.toml ended in SIGNOFF PASS (DRC, LVS, extraction,
modes_drawn at tt, ss and ff, and both layout faults caught by LVS). signoff/seltrim.toml ended in SIGNOFF OPEN: the
spec check met 20 of 24 items in 3574 s, and every item it missed (lock_all at ss, spur, model_agreement at ss and ff,
static_error at ss) is in signoff/pending. The faults check caught all three faults (pump_source_length,
band_bank_wiring and logic_ratio_change) in 580 s. signoff ran no counter, cp, pfd, refin or compliance bench of
its own, because no row uses them; the model bench runs their decks at every corner. A `make` in another clean clone
with an empty HOME ran beside it and ended with exit 0 in 32.7 minutes.

The shell's `time` gave 73.5 minutes of wall time, 416.4 minutes of user time and 3.4 of system time, so the run used
about 420 core-minutes, of which the `make` beside it took about 29. CI alone therefore used about 390 core-minutes
against the 200 it must stay under, and 73.5 minutes of wall time against 60. The run-minutes by bench below are the
wall time of each run folder under that load (the flow's are wall minutes on up to 8 threads).

| Bench | Runs | Run-minutes | Longest run |
|---|---|---|---|
| loop | 3 | 101.7 | 39.4 min at ff (block steps 14.2, whole loop 25.2) |
| array | 30 | 59.1 | 2.2 min |
| static | 8 | 57.2 | 8.3 min |
| model | 3 | 51.5 | 20.0 min |
| ratio | 3 | 48.0 | 18.1 min |
| osc | 6 | 23.3 | 4.8 min |
| modes | 12 | 16.7 | 1.5 min |
| flow | 1 | 15.2 | on 8 cores |
| logic | 1 | 0.4 | |
| faults (osc at every corner twice, logic once) | 13 | about 25 | 580 s of wall time |

The wall time was 4 minutes of venv and unit tests, 1.5 minutes for signoff/array.toml, 44 minutes of corner runs,
15 minutes of flow and 10 minutes of faults. Against the CI run of d348895 (117 minutes), the flow on every core took
about 35 minutes off the wall time, and the pump fault on the osc bench about 15 off the faults check.

The whole-loop benches (loop, ratio, static) took 207 run-minutes, more than the budget on their own, and no
whole-loop run stayed under 20 minutes at ff (25.2 minutes under CI's load). The counter's cut from 294 to 286 FETs
(section 13) did not change the loop's rate measurably. The levers still open, largest first: the whole loop's rate
(about 30 s a reference cycle under CI's load against 20 to 24 s on a quieter machine), the loop bench's block steps
(about 11 minutes a corner, 35 run-minutes), the array bench's ten samples a corner on the extraction (2 minutes a
run), and the static bench's eight runs. A 2-core machine would need about 195 minutes for this run, past CI's 120.
This stays open in signoff/pending (plan.ci_budget).

## 16 Cost of the array, modes and osc benches

The array, modes and osc benches were made cheaper without changing what they measure. The mode starts were far
longer than the array needs to settle, and the osc bench's ring runs were sized from estimates that erred long by
up to 1.35. The array bench gained least, because its search for the 600 MHz point could not be shortened without
moving the skew figure (section 16.4). Every run below is on the extracted array (build/layout/seltrim_array.gds of
this tree) with the other blocks as schematics. The figures before the change at ss and ff are those of the CI run of
4f9c5cf (section 15), whose decks were the same.

### 16.1 Changes

Each bench was changed as follows.

| Bench | Before | After |
|---|---|---|
| array | skew over reference cycles 6 to 11, run A to one ring period after edge 12, every node saved, first probe 30.2 ns (repeated at ss) | skew over cycles 4 to 9, run A to one ring period after edge 10, seven vectors saved, first probe 32.9 ns, walk probe ends at 1.1 or 1.3 times the last period |
| array, run B for beta | step at edge 12, both runs to edge 13 | same |
| modes | in-phase probe 40 ns at 20 ps, four starts of 40 ring periods at 60 steps a period | probe 34 ns at 25 ps (repeated longer or finer if short), four starts of 20 ring periods at 50 steps |
| osc | 11 estimated periods at 1/65 of the estimate, estimates 1.2 to 1.35 times too long, 25 to 28 runs | 10.8 of the longest periods expected at 1/52 of the shortest, windows from the measured ratios between bands, 24 runs |

The array's probes keep their steps, so every probe gives the same frequency as before and the search ends on the
same control voltage. Skew over cycles 4 to 9 was first computed from the waveforms of all 30 runs of the CI run of
4f9c5cf, which the new run A reproduces up to edge 10. Beta stays at edge 12, because it moves with the stepped edge
(Seltrim design failures, 13.7). Every mode start was within 0.01 ring period of the in-phase mode from its first judged
cycle at every corner in that CI run, so 20 periods leave 15 before the last five that are judged.

### 16.2 Figures before and after

The tolerances are 0.3 ps for a skew sample, equal bad_starts, 0.1 % for a row's frequency and 0.2 %-points for
overlap. Skew changes by that much with the skew window alone: a single reference cycle's skew scatters by about
0.3 ps, and moving the search's end by 1 mV (a third of its 0.3 % tolerance) moved tt sample 1 by +0.09 and +0.25 ps
(build/exp/sens). The array bench gave these figures (runs build/array_before_tt, build/array_after2_tt and
build/array_after2_ssff, signoff sim -j 1).

| Sample | Skew before (ps) | Skew after (ps) | vctrl before and after (V) |
|---|---|---|---|
| tt 1 | 2.515 | 2.469 | 0.787147 |
| tt 2 | 3.328 | 3.383 | 0.786627 |
| tt 3 | 5.473 | 5.577 | 0.799990 |
| ss 1 | 3.382 | 3.490 | 1.088180 |
| ss 2 | 3.099 | 3.019 | 1.083360 |
| ff 1 | 2.307 | 2.397 | 0.795217 |
| ff 2 | 4.925 | 5.111 | 0.795710 |

Over all 30 samples of the CI run's waveforms the new window moves skew by at most 0.245 ps (0.093 ps rms), and the
row's mean + 3 sigma from 7.950 to 8.043 ps at tt, 7.797 to 7.728 ps at ss and 8.719 to 8.775 ps at ff. The seven
samples rerun above agree with that computation within 0.005 ps. The window margin at tt sample 1 is 237.8 ps at
edges 4 and 9, against 250.4 ps at edges 6 and 11. The model bench's array step (runs=2, tt, build/beta_after_tt)
gives beta = 0.393155, as in the CI run.

The modes bench kept bad_starts at 0 in all twelve samples (build/modes_before_tt, build/modes_after_tt,
build/modes_after_ssff), and modes_drawn kept 0 at tt, ss and ff (build/modes_drawn_after, through
signoff/array.toml). The largest final phase moved by at most 0.016 degree, and the ring frequency by -0.013 to
-0.028 %. The decay a cycle, which no row reads, moved by up to 0.016, because it is taken from the first one or two
cycles. At the ss_cold crossing of benches/crossings.toml the probe ran once, at 425 MHz, and bad_starts stayed 0
(build/modes_after_sscold). The committed deck, which also rounds its count of rises, gave the same figures at tt
(build/modes_final_tt).

The osc bench gave these figures (build/osc_before_tt, build/osc_after_tt, build/osc_after_ssff).

| Corner | f_low_mhz before | after | f_high_mhz before | after | overlap_pct before | after |
|---|---|---|---|---|---|---|
| tt, -40 C | 124.979 | 124.994 | 985.222 | 985.416 | 110.312 | 110.345 |
| tt, 125 C | 152.672 | 152.719 | 797.639 | 797.862 | 63.480 | 63.418 |
| ss, -40 C | 86.958 | 86.969 | 784.578 | 785.194 | 115.061 | 115.120 |
| ss, 125 C | 114.468 | 114.382 | 670.053 | 670.403 | 59.224 | 59.124 |
| ff, -40 C | 173.768 | 173.642 | 1199.76 | 1199.40 | 115.885 | 116.014 |
| ff, 125 C | 202.456 | 202.398 | 932.331 | 932.575 | 66.164 | 66.230 |

The rows' frequencies moved by at most 0.08 % and the overlap by at most 0.13 %-points. Of the 144 points that the
tuning-curve plot reads, one moved by 0.24 % (band 6 at the top of the range, ss and -40 C) and the rest by at most
0.13 %. That point lies within 0.1 % of 329.4 MHz for any step from 1/50 to 1/70 of its period (build/exp/oscstep),
against 329.03 MHz before and 329.80 MHz after, so it also depends on the run before it, whose end state starts the
operating point.

The band-bank wiring fault, applied to a copy of this tree with its GDS rebuilt, still fails band_overlap at ss and
125 C: 6.19 %, against 6.24 % in the CI run of 4f9c5cf. Its scrambled band order costs the new deck 32 or 33 runs a
corner, against 31 to 35 before (build/fault_band_bank_wiring/build/osc_fault2). The first run of the fault
(build/fault_band_bank_wiring/build/osc_fault) stopped at tt and 125 C: a count of rises, taken as a mean times a
length, printed as 4 but did not pass as 4 or more, so one run took a period of zero. The deck now rounds the count.
The rounding leaves the runs of the table above as they were, because each of their 144 points was measured once over
rises 4 to 10, and the osc bench at tt with the committed deck gave the same figures (build/osc_final_tt). The pump's
source-length fault still fails range_high at ss and 125 C: 572.61 MHz, against 572.44 MHz before, in 24 or 25 runs a
corner against 27 or 28 (build/fault_pump_source_length/build/osc_fault).

### 16.3 Run time

The work of a run is given as ngspice's time points, summed over its transients. The wall times are of pairs of runs
made side by side on an otherwise shared machine, the run before the change beside the run after it, with ngspice
alone on each run's own deck (build/timing).

| Bench, run | Time points before | after | Wall time before (s) | after (s) |
|---|---|---|---|---|
| array, tt sample 1 | 12308 | 11310 | 61.7 | 55.8 |
| array, ss sample 1 | 15843 | 12658 | 87.7 | 62.8 |
| array, ff sample 1 | 12855 | 11800 | not timed | not timed |
| modes, tt sample 1 | 12512 | 5995 | 62.0 | 31.7 |
| modes, ss sample 1 | 12439 | 5958 | not timed | not timed |
| modes, ff sample 1 | 12739 | 6278 | not timed | not timed |
| osc rings, tt at 125 C | 22018 | 17526 | 132.9 | 106.7 |
| osc rings, six runs | 132257 | 106713 | not timed | not timed |

Scaled by time points, the CI run of 4f9c5cf would have spent about 51.6 run-minutes on the array bench (59.1 in that
run), 8.1 on modes (16.7), 18.8 on osc (23.3) and about 21 on the two faults that rerun the osc bench (about 24). The
band-bank fault gains little, because its scrambled bands repeat runs (3.5 % fewer time points over its six runs,
against 19 % for the pump fault). That is about 23 run-minutes of the 390, so plan.ci_budget stays open. The wall time
a run through `signoff sim -j 1` varied by as much as the change under the machine's load (array at tt: 101 s a run
both before and after), which is why the table gives paired runs.

### 16.4 What was left

A search whose probes stepped at 1/52 of the period expected (build/array_after_tt) took 13.5 % fewer time points at
tt than the search before, but its frequencies moved by up to 0.04 %, its end by up to 0.35 mV, and skew at tt sample
2 by +0.39 ps (3.328 to 3.721 ps), past the tolerance. Any change to the probes' steps, lengths of the timed windows
or search rule moves the end within the search's 0.3 % and skew with it, so the probes keep their steps. Skew over
cycles 3 to 8 would have saved one more reference cycle, but it moved a sample by up to 0.295 ps, at the edge of the
tolerance, and cycles 4 to 8 by up to 0.34 ps. The osc bench's middle control voltage is read by no row but by the
tuning-curve plot, and it is kept; dropping it would save a third of the bench's runs.

## 17 Model bench steps

The model bench runs its block decks at every corner, and the loop and ratio benches run the same decks through its
step list, so each second of a step counts up to three times a corner. This round cut the steps without changing the
figures that the fit reads (model/fit.py) or that the model bench prints. Every cut was checked by the model bench
through `signoff sim signoff/seltrim.toml model -j 1` on the schematic, before it in build/before_tt and
build/before2_tt (the tree of commit 4c6a503) and after it in build/after_tt, after_ss, after_ff and after2_tt. The
CI run of 4f9c5cf (section 15) stands as the before run at ss and ff, because the decks are deterministic and its
tt figures equal those of build/before_tt digit for digit.

### 17.1 Cuts

The pump, detector and trim decks take a setting, sweep_all, that the model bench sets to 0. Their own benches keep
the default of 1 and run every sweep as before. Only the model bench's steps, and so the loop and ratio benches, use
the shorter runs. The cuts are listed below.

| Step | Cut | Runs before | Runs after |
|---|---|---|---|
| cp | no balance-pulse run (the idle pump's leakage and hold current are read in the slope run, in the same 15 to 29 ns window, with the pulse run's truncation tolerance), ladder at codes 0, 62 and 63 instead of 0 to 63 | pulses, slopes, 64-code ladder, ramp | slopes, 3-code ladder, ramp |
| pfd | no 5 ps points of the small-signal gain and no clears, with the window search starting from the same pair of sweep points | 11 sweep, 8 search, 2 clear | 9 sweep, 8 search |
| refin | codes 0, 16 and 31 only, which give the mean step and the offset at the middle code | 32 | 3 |
| counter, isf, noise_path, release | only the vectors that the measures, the written files and the post scripts read are saved | | |

Saving only the read vectors took the counter deck's free run at tt from 32.1 s to 24.6 s on the schematic
(build/timing/free_all and free_save, run one after the other), with the same ring frequency. In the path noise deck the transient keeps only its
written nodes, and the operating point and the noise summary keep every vector, which left path_tran.txt, the stage
currents and every vector of path_noise.raw unchanged (build/timing/path_save).

### 17.2 Figures

The tolerances are those of the numerical scatter of each kind of figure: currents within 0.5 %, frequencies within
0.1 %, voltages within 1 mV, times within 1 ps and jitter within 0.1 ps. Every figure that the model bench printed
was equal before and after at tt, ss and ff, except the two below. Both come from the pump deck, and both moved far
inside their tolerances.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Idle pump leakage, leak_pa (pA) | 0.195993 | 0.195989 | -53.6428 | -53.6428 | 0.379994 | 0.380016 |
| Ladder tap 63, tap_hi in params.json (V) | 1.61056 | 1.61055 | 1.52895 | 1.52894 | 1.69232 | 1.69229 |

The leakage is now read in the slope run, where the idle pump is as quiet as in the pulse run, and tap 63 is
reached from tap 62 after 200 ns at tap 62 rather than after the whole count. relock_us, coldstart_us, jitter_ps,
every jitter share, every step figure and the rest of params.json and params_far.json came out the same, for example
1.2533 us, 6.9467 us and 6.91821 ps at tt, 1.4667 us, 8.1467 us and 3.7002 ps at ss, and 1.44 us, 6.88 us and
7.03554 ps at ff.

### 17.3 Wall time

The table gives each step's wall time in seconds. Every run had the machine to itself for its one ngspice thread, but
the machine's 8 cores were shared with other sessions' runs (load average 5 to 9.5 over the round), and the CI run's
times are under CI's own load. The decks that did not change (compliance, osc_points, array) moved by up to a factor
of two between runs, so a pair of runs side by side is the fair comparison.

| Step | CI tt | before_tt | before2_tt | after_tt | after2_tt | CI ss | after_ss | CI ff | after_ff |
|---|---|---|---|---|---|---|---|---|---|
| cp | 112 | 95 | 92 | 27 | 24 | 116 | 19 | 121 | 39 |
| pfd | 19 | 14 | 11 | 8 | 10 | 19 | 10 | 21 | 15 |
| refin | 30 | 24 | 18 | 3 | 4 | 32 | 2 | 39 | 4 |
| compliance | 5 | 3 | 3 | 3 | 4 | 4 | 2 | 4 | 4 |
| osc_points | 70 | 68 | 37 | 41 | 37 | 89 | 42 | 126 | 117 |
| array | 170 | 144 | 104 | 100 | 100 | 196 | 134 | 216 | 163 |
| counter | 171 | 212 | 131 | 117 | 159 | 197 | 164 | 339 | 319 |
| compliance_far | 3 | 6 | 4 | 3 | 3 | 4 | 3 | 5 | 5 |
| osc_points_far | 90 | 131 | 64 | 47 | 51 | 95 | 65 | 69 | 78 |
| jitter | 205 | 285 | 168 | 93 | 138 | 188 | 115 | 219 | 231 |
| logic | 39 | 48 | 31 | 22 | 30 | 39 | 29 | 40 | 24 |
| whole bench | 913 | 1028 | 664 | 462 | 561 | 980 | 585 | 1200 | 1000 |

The pump, detector and trim cuts stand clear of the scatter: cp fell from 92 to 95 s to 24 to 27 s, refin from 18 to
24 s to 3 to 4 s, and pfd from 11 to 14 s to 8 to 10 s, about 90 s a corner in all. The loop bench saves the same
again, and the ratio bench saves the pump's share. The saved-vector cut on the counter and the ISF deck lies inside
the scatter of those steps here (counter 131 and 212 s before, 117 and 159 s after, jitter 168 and 285 s before, 93
and 138 s after), and the paired free run of section 17.1 is its measure. The steps that this round worked on (cp,
pfd, refin, osc_points, counter, osc_points_far and jitter) took 697 s at tt in the CI run. The back-to-back pair
before2_tt and after2_tt gives 521 s against 423 s for them, so they are not yet at half of their time.

### 17.4 Levers tried and left out

KLU on the pump deck halved its ramp run (11.7 s against 21.9 s), but the slope run, with the pulse run's truncation
tolerance, took 1560 points and 54642 iterations against 239 and 1530, and the leakage read there went from 0.196 pA
to 1.28 pA (build/timing/cp0klu against cp0). The deck stays on the Sparse solver.

Merging the ISF deck's quiet run into the start of its kicked run, by stopping the transient at 20 ring periods,
setting the kicks from the measured period and resuming, saved the quiet run but moved the sensitivities: Gamma_rms of
node a went from 0.471 to 0.500 and Gamma_dc of node o from 0.0004 to -0.044 at tt, with the ring frequency, the
supply charge and the current gain unchanged (build/timing/isf_resume, and isf_resume2 with minbreak set to the run's
own value). The kicks altered during a pause are not integrated as in a run that starts with them, so the quiet run
stays a run of its own.

Shorter windows on the ring runs of osc_points would save about a quarter of that step, but the ring is still
settling when it is timed: at tt the mean period over rises 4 to 7 differs from that over rises 7 to 10 by up to
0.15 % (build/timing/settle_tt), more than the 0.1 % that a frequency may move. The window is unchanged.

The counter's operating points at ff fall back to true gmin stepping in all five runs of the model's counter step
(build/after_ff/spec/model/ff/counter), which makes it the largest step at ff and the first lever left open.

## 18 Cost of the loop and ratio benches

The loop bench now stops its whole loop half a reference cycle after the tenth compared edge after the phase step
(41.5 reference cycles in place of 44), and the ratio bench a quarter cycle after its second window (24.25 in place of
25). Nothing else in either run changed. The deck, its solver settings, the block steps, the windows and the corners
are as before, so every figure that a row reads is the same. The loop bench also writes detector_errors.txt (each
comparison's reference edge and error) in its run folder and prints lock_ns, the time at which the lock flag last
rose. Every other lever that was tried either saved nothing or moved the figures by more than their numerical
scatter, as the sections below show.

### 18.1 Deck settings on the first six cycles

Each setting was tried on a copy of the CI run's loop deck of 4f9c5cf at tt (extracted array), cut to six reference
cycles (110 ns) and run by ngspice alone in build/exp. The table gives ngspice's own counts and the largest move of an
output or feedback edge against the first row. Wall times are left out, because the machine's load moved them by
more than the settings did.

| Deck | Accepted points | Rejected | Iterations | Largest edge move (ps) |
|---|---|---|---|---|
| reltol 2e-3, 20 ps maximum step (build/exp/base) | 6950 | 1185 | 31333 | |
| trtol 14 (trtol) | 6950 | 1185 | 31333 | 0.0 |
| vntol 1e-5, abstol 1e-10 (tol1) | 6943 | 1198 | 30362 | 1.0 |
| ring count held still at the logic's inputs (norc) | 6944 | 1184 | 31263 | 0.6 |
| pad drivers replaced by bridges, bias_en's kept (nopad2) | 6945 | 1207 | 31281 | 7.7 |
| 33 ps maximum step (tmax33) | 5829 | 1863 | 30793 | 14.1 |
| reltol 3e-3, 33 ps maximum step (rel3t33) | 5043 | 1310 | 26434 | 22.0 |
| reltol 4e-3 (rel4) | 6173 | 420 | 26107 | 3.2 |

Neither the truncation tolerance nor the absolute tolerances set the step, and the logic's events cost no points. A
larger maximum step saves points only to lose them to rejected steps, and it moves the edges. The pad drivers are
about 6 % of the devices but shape the pins at the release, so they stay. Only the relative tolerance pays, with
17 % fewer iterations at 4e-3, so it was taken to the whole loop (section 18.2).

### 18.2 Relative tolerance 4e-3 on the whole loop

The loop bench ran at 4e-3 with the shorter run at tt, ss and ff (build/after_loop_tt, after_loop_ss and
after_loop_ff), and the ratio bench at tt (build/after_ratio_tt), all through `signoff sim ... -j 1` on the
extracted array. The before run at tt (build/before_loop_tt) reproduced the CI run of 4f9c5cf to every printed digit,
so the CI run stands for before at ss and ff. The numerical scatter was taken from the before deck at tt with its
first time step changed (`.tran 4p` in place of 5p), which moves only where the time points fall
(build/exp/scatter_tt, run by ngspice alone and measured by lock_figures.py with the before run's beta and g). The
table below compares them.

| Figure | tt before | tt scatter | tt 4e-3 | ss before (CI) | ss 4e-3 | ff before (CI) | ff 4e-3 |
|---|---|---|---|---|---|---|---|
| hold_ps | 15.13 | 15.27 | 16.95 | 64.29 | 64.00 | 18.01 | 19.80 |
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| spur_dbc | -29.83 | -29.83 | -29.84 | -26.23 | -26.26 | -30.06 | -30.05 |
| power_mw | 7.693 | 7.693 | 7.692 | 6.529 | 6.531 | 9.079 | 9.077 |
| step_pct | 5.38 | 5.15 | 4.41 | 20.36 | 19.19 | 36.76 | 42.25 |
| lock_ns | 396.9 | 396.9 | 396.9 | 437.0 | 437.0 | 356.9 | 356.9 |
| Largest move of a detector error (ps) | | 1.7 | 5.3 | | 1.6 | | 12.0 |
| Largest move of an output edge (ps) | | 1.3 | 5.9 | | 1.7 | | 11.7 |

The scatter moves hold_ps by 0.14 ps, step_pct by 0.23 % and the edges by 1.3 ps. At 4e-3 hold_ps moved by 1.8 ps at
tt and ff, step_pct by 1.0 % at tt, 1.2 % at ss (across the row's 20 %) and 5.5 % at ff, and the edges by up to
11.7 ps, so the tolerance went back to 2e-3. The ratio bench at 4e-3 gave min_pulse_pct 89.873 % against 89.876 %, with
every output phase within 1.2 ps. At 4e-3 the loop bench took 8 to 14 % fewer points a reference cycle and the ratio
bench 10 %, which is what the tolerance would have been worth.

### 18.3 Simulated time

The lock flag rises at 396.9, 437.0 and 356.9 ns at tt, ss and ff, and the phase step delays the reference edges
from 457 ns on (the step is applied at 453.3 ns). At ss the flag rises only 1.2 reference cycles before the step, and
the hold window's errors there still fall from 64 to 33 ps, so the cycles before the step stay. After the step, the
tenth compared edge is at 577.4 ns and the run now ends at 583.3 ns in place of 616.7 ns. The lock flag stays high
through the step at every corner, because inwin drops for at most two cycles in a row and a loss of lock needs
eight.

The block steps stay too. The loop bench's fit reads every one of them: the pump and ring figures give the band,
tap and g, refin and the counter's feedback delay give the trim code, the detector, array and counter figures drive
the starting-phase sweep, and beta and g give the model's step. The ratio bench runs only the pump and ring steps that
its band table and taps need.

The ratio bench's windows also stay. The shortest output phase at tt falls 8 cycles into the window after the 4 to 8
change, as vctrl slews to the new tap, and at ff in the cycle in which the first write takes effect, while vctrl is
still moving, so a shorter window or settling time would change min_pulse_pct.

### 18.4 Wall time

The runs below went through `signoff sim ... -j 1` at tt on the extracted array. The final runs gave every printed
figure and every output edge of the before runs exactly. The machine's 8 cores were shared with other runs
throughout, and its one-minute load average is given for each, because it moved the time a point by more than the
cut did.

| Run | Whole loop | Points | Block steps (s) | Whole loop (s) | Time a point (ms) | Bench (s) | Load |
|---|---|---|---|---|---|---|---|
| loop before, build/before_loop_tt | 44 cycles | 38983 | 592 | 1486 | 38.1 | 2081 | 6 to 9 |
| loop after, build/final_loop_tt | 41.5 cycles | 36872 | 366 | 816 | 22.1 | 1186 | 3 to 6 |
| ratio before, build/before_ratio_tt | 25 cycles | 21903 | 188 | 618 | 28.2 | 806 | about 8 |
| ratio after, build/final_ratio_tt | 24.25 cycles | 21288 | 132 | 444 | 20.9 | 576 | 4 to 5 |

The CI run's own loop decks at ss and ff, run again by ngspice alone with 41.5 cycles (build/exp/tail_ss and
tail_ff, both at once at a load of 3 to 5), matched every output and feedback edge of the CI run exactly, with 34502
and 39801 points against 36466 and 42072. Their whole loops took 10.9 and 13.7 minutes.

The cut itself takes 5.4 % of the loop bench's points and 2.8 % of the ratio bench's. Under CI's load (section 15)
that is about 4 of the loop bench's 101.7 run-minutes and 1 of the ratio bench's 48, so plan.ci_budget stays open.
The whole loop at tt ran 13.6 minutes here at a load of 3 to 6. The block steps are 31 to 36 % of the loop bench in
the CI run of 4f9c5cf, and the rest is set by the devices that switch at the ring's rate. One small lever in the deck
is untried: the unused one of the two reference pulse trains still places a breakpoint at each of its edges, which
costs an estimated 2 % of the points (not run), and removing it would move the time points much as the scatter run
of section 18.2 did.

## 19 Cost of the static bench

The static bench makes two free-running points and two locked runs of 8.6 reference cycles each, 14,836 time points
at tt, and nearly every step sits at the deck's 20 ps limit. Two cuts were tried on commit 4c6a503 and neither was
taken. They were judged against a tolerance of 2.5 ps, the largest difference between the two fits of the same balance
point within one run of the CI run of 4f9c5cf. Every figure below comes from `signoff sim signoff/seltrim.toml static
--samples 0 -j 1` with the array extracted and the other blocks as schematics, two runs at a time on a machine with a
load of 6 to 8, so the time points are the measure of cost and the wall times swing by about 25 %. "Merged" means
that the trim run goes on from the end of the middle-code run (stopped at tedge + 8.6 T, trim pins switched, resumed)
in place of a cold start.

| Run | Change | Wall (s) | Points | err_ps | Code | err_mid_ps | step_ps |
|---|---|---|---|---|---|---|---|
| b_tt | none, tt | 380 | 14836 | 4.664 | 27 | 78.359 | 6.825 |
| b_ff | none, ff | 446 | 14845 | 4.283 | 22 | 39.734 | 5.886 |
| CI run of 4f9c5cf, ss | none, ss | 402 | | 47.370 | 31 | 165.223 | 7.723 |
| candA_tt | merged, 8 trim cycles | 530 | 14246 | 2.343 | 27 | 78.359 | 6.825 |
| candA_ss | merged, 8 trim cycles | 349 | 14143 | 27.827 | 31 | 165.22 | 7.723 |
| candA_ff | merged, 8 trim cycles | 459 | 14413 | 5.684 | 22 | 39.734 | 5.886 |
| candB_tt | merged, 30 ps step limit | 413 | 9822 | 7.755 | 26 | 72.048 | 6.947 |

Merging the runs saves only 4 % of the points, and at ss it moves err_ps by 19.5 ps. A 30 ps step limit meets the
rule of 50 steps a cycle and takes a third of the points off, but it moved err_mid_ps by 6.3 ps and the chosen code
from 27 to 26, so the step limit, not the edges, sets the figure's accuracy. Fewer trim cycles move ss by 2.5 ps at 7
cycles and 4.7 ps at 6, and mismatch sample 3 changes its code at 7 cycles (from the CI run's own waveforms, not new
runs). The bench is therefore unchanged.

Runs of 40 trim cycles show where the loop itself settles.

| Run | Start of the trim run | Settled error, mean of the last 4 cycles | Bench's 8-cycle balance fit |
|---|---|---|---|
| candC_ss (650 s) | cold, as the bench | 31.4 ps | 47.4 ps |
| candL_ss (811 s) | merged | 31.05 ps | 27.8 ps |
| candC_tt (678 s) | cold, as the bench | 7.2 ps | 4.7 ps |
| candL_tt (824 s) | merged | 7.4 ps | 2.3 ps |

Both starts reach the same state at each corner, so static_error at ss misses its 30 ps limit by about 1 ps, not by
the 17 ps that the bench reports, and the bench's 8-cycle fit reads 16 ps high at ss and 2.6 ps low at tt
(doc/failures.md, section 23). The folders named above are under build/ of the clone in which they were made and are
not committed.

## 20 Cost of the logic's flow

The flow bench routes the controller with the stock OpenROAD flow on sky130hd. Every run below was made with
`signoff sim signoff/seltrim.toml flow -j 1 --out build/NAME` under `taskset -c 5,6,7`, so the flow's tools ran three
threads, on the RTL of commit fa88539, and only flow/config.mk changed between runs. The CPU time is the sum of the
user and system time that the flow's steps log, and the wall time is that of signoff sim. The settings of each run
are given in the first table and its results in the second.

| Run | Placement's timing buffers | Port buffers | Layer derating for global routing |
|---|---|---|---|
| build/base | kept (OpenROAD's default) | inputs and outputs | 0.2 (the platform's) |
| build/r1 | not kept (GPL_KEEP_OVERFLOW = 0) | inputs and outputs | 0.4 on met1 to met5 |
| build/r2 | not kept | none | 0.5 on met1 to met5 |
| build/r3 | kept | inputs only | 0.5 on met1 to met5 |
| build/r4 | kept | inputs only | 0.2 (the platform's) |

The detailed routing column gives the violations after each pass of the main routing and that routing's own CPU time.
The antenna column gives the nets that broke the antenna rule after it, and the CPU time of the pin access that the
antenna script then runs again.

| Run | Wall | CPU | Detailed routing | Antenna repair | Setup at slow | Hold at fast | Cells |
|---|---|---|---|---|---|---|---|
| build/base | 22.5 min | 48.7 core-min | 2919, 1709, 1501, 178, 0 (28.9 core-min) | 2 nets, 4.6 core-min | +0.01 ns | +0.09 ns | 4305 |
| build/r1 | 21.0 min | 44.1 core-min | 1855, 914, 832, 67, 0 (18.8 core-min) | 3 nets, 5.5 core-min | -0.05 ns | +0.11 ns | 3799 |
| build/r2 | 16.2 min | 34.5 core-min | 1843, 600, 669, 95, 1, 0 (13.3 core-min) | 1 net, 5.1 core-min | -0.06 ns | +0.12 ns | 3721 |
| build/r3 | 4.4 min | 7.4 core-min | not reached | not reached | not reached | not reached | |
| build/r4 | 13.8 min | 29.5 core-min | 2929, 1710, 1818, 221, 11, 0 (18.9 core-min) | none | +0.09 ns | +0.12 ns | 4304 |

Detailed routing of the base run needed four passes over the whole die, and each pass cost 7 to 8 core-minutes. Its
first pass left 2,919 violations, 1,583 of them met1 shorts and 422 met1 spacing, and the two passes after it, which
rip up only the violations, left 1,501. Global routing had derated every layer by 0.2 and loaded met1 to 56 % and
met2 to 63 % of what was left, while met3 and met4 stayed at 10 % and 16 %. Detailed routing therefore put 65 mm of
its 144 mm of wire on met1, the layer on which the cells' li1 pins are reached. A larger derating moved wire to met3
and met4 (met1 fell to 53 mm in build/r2) and cut a pass to 3.6 to 3.9 core-minutes. Note that the same derating also
enters global placement's routability model, which then inflated the cells by 33 to 52 % against 22 %, and the
spread placement started global routing's timing repair from -1.17 to -1.62 ns against -0.99 ns. In build/r3 the
incremental global routing of that repair stopped on the gated clock's net with GRT-0183 (heap underflow during 3D
maze routing), so the run gave no figure and the bench failed.

The pin access argument of detailed routing is not the cause of the passes. Every signal pin in the base run's
global-routing database had a preferred access point, and detailed routing reused them. The run with pin access in
detailed routing itself was not made.

Timing-driven global placement repairs the netlist at two points of its run and, by OpenROAD's default, keeps what it
inserts. At its first point (overflow 0.63) this RTL had a worst slack of -0.85 ns, against -0.31 ns for the RTL
before it, and the rebuffering added 714 buffers against 420 (14.7 % more cell area, resizing included). The target density then rose
to 0.84 against 0.80. After placement the worst path was the half-cycle path from regs.ratio_write to
sequencer.bracketed_q at -0.96 ns, through a nor3b_1 whose output slew was still 2.6 ns. With those changes made
virtual (build/r1 and build/r2) the routed netlist held 500 to 580 fewer cells, but setup at the slow corner failed on
the read port's path from the watchdog's gate (-0.05 and -0.06 ns, the latter without the port buffer), so OpenROAD's
default was kept.

Each run in which detailed routing left an antenna violation also paid a second pin access, because a diode that the
antenna script adds has no access point. Global routing's own pin access costs about as much (3.7 to 5.0
core-minutes), and its timing repair runs 1.4 to 2.0 minutes on one thread. The steps other than detailed routing and
the antenna script took 12 to 17 core-minutes in the finished runs, so the 15 core-minutes aimed at were not reached
by these settings.

The settings of build/r4 are the ones kept. Its detailed routing took the same four passes as the base run's, and it
cost less mainly because no net broke the antenna rule after it, so the antenna script ran no second pin access (about
6.5 core-minutes and about 3 minutes of wall time in the base run). Note that the machine was shared with other runs: the
same pin access of global routing took 3.7 core-minutes in build/r4 against 4.8 in build/base, and a routing pass 4.6
to 5.6 against 7.3 to 8.1, so part of the difference is load and not the setting.

## 21 Controller, second cut

The controller was cut again from 3,715 generic cells and 243 flip-flops to 3,568 and 230 by Yosys's generic synthesis
(the command of section 14.1), with every function and every figure of the logic bench kept. The trim search's
counters moved onto the sequencer's timer and work register, one adder now counts ring edges, the relock timeout and
the late readings, and the jump's lean and rounding share one adder with a complement and carry-in. The rewrites were
checked equivalent to the commit before them with Yosys's equivalence passes, and the rest by the logic bench. It is
still over the plan's 2,000 cells and 200 flip-flops, and doc/logic.md, sections 8 and 9, gives the sizes by module.

The sequencer's remaining cells were located by synthesising copies with one part taken out: the shared multiplier
with its operand and product selection holds about 505, the slopes' division about 145, the secant about 135, the
table's read port about 130 and the jump's lean and rounding about 75. The start's arithmetic cannot become serial,
because the worst relock at ss already uses 110 of its 112 reference cycles and a half-width multiplier would add 3.
Of the 230 flip-flops, the table holds 55, the slopes 16, the offset 7, the first count's error 8, the work register
and timer 19, and the both-edge ring-count samples 20. Reaching 200 needs a start that stores less, with the relock
at ss found again. This is the second recorded attempt (the first is section 14.1).

| Figure | Before | After | Run |
|---|---|---|---|
| logic bench: cases, failures | 28, 0 | 28, 0 | `signoff sim signoff/seltrim.toml logic -j 1`, model with the stand-in parameters |
| relock at tt / ss / ff | 1.25 / 1.47 / 1.44 us | 1.2533 / 1.4667 / 1.44 us | benches/commands/logic_relock.py on the parameters of build/ref/model_CORNER |
| cold start at tt / ss / ff | 6.95 / 8.15 / 6.88 us | 6.9467 / 8.1467 / 6.88 us | same |
| whole loop at tt: hold, locked, spur, step | 15.1 ps, 1, -29.8 dBc, 5.4 % | 15.132 ps, 1, -29.833 dBc, 5.383 % | `signoff sim signoff/seltrim.toml loop --corner tt -j 1`, extracted array |

The flow's figures on this RTL are in section 20.

## 22 CI run of a79629e

`bash .ci/run` on a clean clone of commit a79629e, with an empty HOME and a read-only copy of the shared documents
beside it, exited 0 after the cuts of sections 16 to 21. 626 unit tests passed in 189 s. signoff/array.toml ended in
SIGNOFF PASS. signoff/seltrim.toml ended in SIGNOFF OPEN: the spec check met 20 of 24 items in 2474 s, and the items
that it missed (lock_all at ss, spur, model_agreement at ss and ff, static_error at ss) are all in signoff/pending.
The faults check caught all three faults in 694 s. No other job ran on the machine during the run.

The shell's `time` gave 57.2 minutes of wall time, 304.6 minutes of user time and 2.9 of system time, so the run used
about 307 core-minutes against the 200 it must stay under, and 57.2 minutes of wall time against 60. The run-minutes
below are the wall time of each run folder under CI's load, taken from the times of its files, and the same measure is
given for the CI run of 4f9c5cf. The flow's core-minutes are the user and system time in its step logs. The faults
of the CI run of 4f9c5cf took about 53 run-minutes by this measure, not the 25 that section 15 estimated.

| Bench | Runs | Run-minutes, 4f9c5cf | Run-minutes, a79629e | Longest run, a79629e |
|---|---|---|---|---|
| loop | 3 | 101.7 | 67.9 | 26.8 min at ff (block steps 7.4, whole loop 19.3) |
| static | 8 | 57.2 | 45.7 | 7.0 min |
| array | 30 | 59.1 | 33.7 | 1.6 min |
| ratio | 3 | 48.0 | 32.1 | 12.2 min |
| model | 3 | 51.5 | 26.5 | 10.7 min |
| osc | 6 | 23.3 | 9.2 | 2.2 min |
| modes | 12 | 16.7 | 7.8 | 1.0 min |
| logic | 1 | 0.4 | 0.4 | |
| flow, wall on 8 threads | 1 | 15.2 | 13.6 | |
| flow, core-minutes | 1 | 46.3 | 41.7 | |
| faults: band_bank_wiring | 7 | 27.4 | 32.9 | the osc bench on the patched array at every corner and temperature |
| faults: pump_source_length | 7 | 24.5 | 23.4 | the osc bench at every corner and temperature |
| faults: logic_ratio_change | 2 | 1.0 | 0.9 | |

The corner runs took about 223 run-minutes, the flow 42 core-minutes, the faults 57 run-minutes and the unit tests 3,
about 325 in all. That is more than the shell's 307 core-minutes, because a run folder's wall time includes the time
its process waited for a core. Part of each bench's gain is the cuts of sections 16 to 18 and part is the machine: the
whole loop ran 22 to 28 s a reference cycle under this run's load against 30 to 34 s in the CI run of 4f9c5cf, while
the loop and ratio benches simulate only 5 % and 3 % fewer points (section 18). The wall time was 4 minutes of venv
and unit tests, 1.5 minutes for signoff/array.toml, about 27 minutes of corner runs, 13.6 minutes of flow and 11.6
minutes of faults.

The wall time is now under its 60 minutes, and the longest whole-loop run (the loop bench's at ff) took 19.3 minutes,
under 20. The core-minutes are not: about 307 against 200. The largest items are the whole-loop benches (loop, ratio
and static, 146 run-minutes), the flow (42 core-minutes, which a controller of customary size would shrink) and the two
osc faults (56 run-minutes, twelve osc runs with the faults applied). The flow's threads are not a lever: the same
commit's flow under `taskset` on 4 cores (`signoff sim signoff/seltrim.toml flow -j 1`, build/flow4 of a clone, beside
one whole-loop run) took 16.8 minutes and about 43.6 core-minutes by the shell's time, against 13.6 and 41.7 on 8
threads in CI, with the same figures. A machine of 2 cores would need about 155 minutes
for this run, past CI's 120. This stays open in signoff/pending (plan.ci_budget).

The loop's figures at tt moved a little against the CI run of 4f9c5cf (hold 16.3 against 15.1 ps, step 4.8 against
5.4 %), and at ff (hold 17.5 against 18.0 ps, step 36.4 against 36.8 %). The loop bench's preset vctrl moved by
10 uV (1.03071 against 1.03072 V at tt), because the pump deck now measures its ladder at codes 0, 62 and 63 alone in
the model bench's steps (section 17), and the whole loop carries that start through 30 cycles. No row changed its
verdict.

## 23 CI run of c7e5dc9

`bash .ci/run` on a clean clone of commit c7e5dc9, with an empty HOME and a read-only copy of the shared documents
beside it, exited 0. That commit changes documents, the datasheet generator's row table and its test, and no circuit,
bench or limit. 630 unit tests passed in 108 s. signoff/array.toml ended in SIGNOFF PASS. signoff/seltrim.toml ended
in SIGNOFF OPEN: the spec check met 20 of 24 items in 1172 s, and the same four items as in section 22 missed, all in
signoff/pending. The faults check caught all three faults in 258 s. No other job ran on the machine during the run.

Every figure that the run printed into spec/values.csv and the bench logs equals the CI run of a79629e's to the last
printed digit: doc/write_datasheet.py on this run's report gives doc/datasheet.md line for line, but for the loop
bench's own wall times. The machine was faster. The shell's `time` gave 26.2 minutes of wall time, 141.9 minutes of
user time and 2.2 of system time, about 144 core-minutes, against 57.2 minutes and about 307 in section 22. The whole
loop at tt ran in 7.1 minutes (15.1 in section 22), while the flow's step logs give 43.8 core-minutes (41.7), so the
gain is in ngspice's rate and not in the flow's work.

| Bench | Runs | Run-minutes, a79629e | Run-minutes, c7e5dc9 | Longest run, c7e5dc9 |
|---|---|---|---|---|
| loop | 3 | 67.9 | 31.6 | 12.9 min at ff (block steps 4.7, whole loop 8.1) |
| static | 8 | 45.7 | 18.1 | 2.7 min |
| array | 30 | 33.7 | 16.1 | 0.8 min |
| ratio | 3 | 32.1 | 15.0 | 5.2 min |
| model | 3 | 26.5 | 14.6 | 6.0 min |
| osc | 6 | 9.2 | 4.4 | 1.0 min |
| modes | 12 | 7.8 | 3.5 | 0.4 min |
| logic | 1 | 0.4 | 0.2 | |
| flow, wall | 1 | 13.6 | 6.8 | |
| flow, core-minutes | 1 | 41.7 | 43.8 | |
| faults: band_bank_wiring | 6 | 32.9 | 8.1 | the osc bench on the patched array |
| faults: pump_source_length | 6 | 23.4 | 6.1 | the osc bench |
| faults: logic_ratio_change | 1 | 0.9 | 0.3 | |

The run-minutes take each run folder once, from the earlier of its header.spice and cells.spice to its last file. A
first pass of this count that started from both files counted each fault run twice (16.2 and 12.2 run-minutes). The
script that gave section 22's figures is not kept and its run folders are gone, so whether its fault figures carry the
same double count was not checked; its faults took 694 s of wall time against 258 s here.

The run is under both limits: 144 core-minutes against 200 and 26.2 minutes against 60 on 8 cores, so plan.ci_budget
leaves signoff/pending. The margin rests on the machine: the simulated work did not change between the two runs, and
at section 22's rate it took about 307 core-minutes. On 2 cores this run would need at least 72 minutes.

A second run, `bash .ci/run` on a clean clone of ab074bd in a temporary folder with an empty HOME and no shared
documents beside it, exited 0 in 22.9 minutes with 123.9 minutes of user and 2.1 of system time, about 126
core-minutes. It printed the same row figures, the same four missed items and all three faults caught, and 630 unit
tests passed. With no shared documents beside the clone, signoff gave its lock check as not applicable in both
configurations, where the first run, with them, gave it PASS.
