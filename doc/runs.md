# Seltrim runs

This page records the runs that set the budgets of the whole-loop benches, and the wall time of CI.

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
