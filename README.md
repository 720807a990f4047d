# Seltrim

Seltrim is a multiplying DLL for SKY130 that clocks one tile of a many-tile accelerator. It multiplies a 75 MHz
reference by N = 4 to 8 (300 to 600 MHz). Four identical three-stage ring cores sit at the tile's quadrants, each
coupled to its two neighbours through res_high_po resistors on every ring node. Core 1 alone is injected: every Nth
edge of its ring is replaced by the reference edge through its inverting 2:1 mux, and the coupling pulls cores 2 to 4
into line. A charge pump trims the rings' common starving current so that N ring periods equal one reference period.
Each core drives its own quadrant through an output buffer, so the tile has no clock tree.

All circuits are hand-written SPICE on the SKY130 PDK (spice/, one block a file). The logic that calibrates the bands,
starts the loop, detects lock and loss of reference, changes the ratio and finds the trim code is SystemVerilog in
rtl/ (doc/logic.md). The phase-domain model in model/ takes its parameters from the block benches at each corner and
runs the logic around it. The array's layout is not drawn yet, and signoff/pending lists what is still open.

## 1 Block diagram

The loop is shown below. The transistor benches still drive the logic's outputs (band, ratio, trim, tap, enables)
from sources, because the logic runs around the model and not yet inside the transistor loop.

```
            +--------+ ref_inj                          +------------------------------------+
 ref ------>| refin  |------------------------------+--->| array: core1 -R- core2 -R- core3 -R- core4 -R- core1
            | (trim) | ref_pfd    +-----+  up/dn   |    |  (R on every ring node, core 1 injected) |
            |        |----------->| pfd |--------+ |    +------------------------------------+
            +--------+            +-----+        | |      ^ sel, band   ^ ib1..4        | o1..o4
                | ref_clk            ^ fbn       v |      |             |               v
                v                    |        +----+    +---------+  +-----+     +---------+
  +-----------------------+          +--------| cp |    | counter |  | v2i |     | outbuf  |x4 -> clk1..4
  | logic (rtl/)          |          |        | Cf |    | mod N   |  +-----+     | 100 fF  |
  | band search, starts,  |          |        +----+    +---------+     ^        +---------+
  | lock, lor, ratio,     |          |          | vctrl    ^ o1         |
  | trim, registers       |          +----------|----------+            |
  +-----------------------+                     +-----------------------+
     band, nsel, inj_en, cp_en, preset, tap, bias_en, trim -> counter, cp, v2i, refin
     <- div, inwin, ring-edge count, late
```

## 2 Results

The table gives every row of the specification with its figure. Unless the row says otherwise, each figure comes
from `signoff run signoff/seltrim.toml` in a clean clone (the run that .ci/run makes, here on commit 905b012), on the schematic with
estimated wire loads. Nothing is extracted yet. Model figures come from the model bench, whose parameters are measured
on the schematic at the same corner. Rows marked open stand in signoff/pending with their reasons.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| range_low | at most 300 MHz | 126 MHz at tt -40 C, 154 MHz at tt 125 C (worst corner 204 MHz, ff 125 C) | osc bench, every corner | met |
| range_high | at least 600 MHz | 1120 MHz at tt -40 C, 900 MHz at tt 125 C (worst corner 759 MHz, ss 125 C) | osc bench, every corner | met |
| band_overlap | at least 10 % | 100 % at tt -40 C, 57 % at tt 125 C (worst corner 50.3 %, ss 125 C) | osc bench, every corner | met |
| relock | at most 1.5 us | 1.40 us at tt; 4.53 us at ss and ff, where 6 and 1 of 320 relocks never end | model bench, every corner | open |
| cold_start | at most 10 us | 8.03 us at tt, 8.72 us at ss, 7.40 us at ff | model bench, every corner | met |
| jitter | at most 10 ps | 6.56 ps at tt, 6.29 ps at ss, 5.48 ps at ff (estimate from simulated sensitivities and device noise) | model bench, every corner | met |
| relock_stretch, jitter_stretch | 0.5 us, 7 ps | 1.40 to 4.53 us; 5.48 to 6.56 ps | model bench | printed, gate nothing |
| lock_tt | at most 50 ps | 32.1 ps over the last ten reference cycles | loop bench, tt | met |
| lock_all | at most 50 ps | no lock at ss or ff from the typical corner's band and tap (errors of 4.6 and 3.6 ns) | loop bench, ss and ff | open |
| lock_detect | lock declared | none: the logic does not yet run inside the transistor loop | loop bench | open |
| spur | at most -32 dBc | -29.4 dBc at tt | loop bench, tt | open |
| power | at most 12 mW | 7.32 mW | loop bench, tt | met |
| model_agreement | at most 20 % | none: the loop bench's phase step is not built | loop bench | open |
| glitch_free | at least 40 % | none | ratio bench, not built | open |
| static_error, static_error_mismatch | at most 30 ps | none | static bench, not built | open |
| skew | at most 12 ps, mean + 3 sigma | 17.5 ps at tt, 20.2 ps at ss, 18.7 ps at ff | array bench, ten mismatch samples a corner | open |
| modes | no bad start | none | modes bench, not built | open |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 10 cases, 0 unknown bits | 0 failures in 23 cases, 0 unknown bits | logic bench (cocotb and Icarus around the model) | met |
| flow_drc, flow_antenna, flow_setup, flow_hold | as locked | none | logic flow, not built | open |

The loop bench starts from band 1 and ladder tap 4 (0.90 V) with a detector error of 154 ps and settles within
50 ps in 133 ns at tt. The model bench gives beta = 0.348 and g = 0.210 at tt (600 MHz in band 1 at
0.922 V), and capture of a ring early by 0.55 and late by 0.20 ring periods (counter bench on the array, 0.1
period resolution). The lock transient is drawn in doc/lock_transient.png from that run's tt loop, the
tuning curves in doc/tuning_curves.png (osc bench at tt 25 C, ss 125 C and ff -40 C, made while sizing) and the phase
noise by source in doc/phase_noise.png (benches/jitter.py at tt, build/jitter/tt2, with the first loop's beta and g).
The simulation rate and CI's wall time and core-minutes are in doc/runs.md.

## 3 Use

`make` runs the main job on its embedded default: the whole transistor loop at the typical corner, started from
band 1 and ladder tap 4 with a phase error and run for 25 reference cycles. It reports its progress every minute,
prints the loop's figures and draws the lock transient in build/lock_transient.png. It takes about 15 minutes on one
core.

    make

`make test` runs the unit tests (measurement code, model, block decks, logic scripts) and then `signoff run` on every
configuration in signoff/. CI runs it through .ci/run.

    make test

Both make their own Python venv in build/venv on first use. Other targets run one bench at CORNER=tt (or ss, ff):
`make model` (block benches, fit, logic around the model and the jitter budget, about 18 to 25 minutes), `make
logic` (the logic's cocotb bench and reset test, under a minute), `make osc`, `make array`, `make counter` (the full
capture and stopped-reference bench, 9 to 14 minutes), `make sim BENCH=cp` (also pfd, refin, osc_points),
`make behav` (the loop with every block behavioural) and `make plots`.

## 4 Sign-off

The project needs `signoff`, the sign-off command of this machine, with ngspice, Icarus Verilog, the SKY130 PDK under
$PDK_ROOT and Python 3. The venv takes numpy, matplotlib, pytest and cocotb from PyPI. Every package that the
specification names is served here. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is listed in signoff/pending with its reason, and that list also names
every part of the specification not built yet.
