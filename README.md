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
runs the logic around it, and the whole-loop benches run the same logic inside the transistor loop through ngspice's
d_cosim and Icarus. The array's layout is drawn by layout/seltrim_array.py (doc/layout.png), and every bench that
holds the array simulates its extraction. signoff/pending lists what is still open.

## 1 Block diagram

The loop is shown below. In the loop, ratio and static benches the logic drives the analog blocks through d_cosim.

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
     <- div, inwin, ring-edge count rc0..rc3, late; counter hold -> cores 2 to 4
```

## 2 Results

The table gives every row of the specification with its figure. Unless the row says otherwise, each figure comes
from `signoff run signoff/seltrim.toml` in a clean clone (the run that .ci/run makes, here on commit a79629e), with the
array extracted from its layout and the other blocks as schematics. That run ended in SIGNOFF OPEN: every row that it
missed is listed in signoff/pending with its reason, and all three faults of the configuration were caught.
signoff/array.toml ended in SIGNOFF PASS in the same run. Model figures come from the model bench, whose parameters
are measured at the same corner on the same netlists. Rows marked open stand in signoff/pending.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| range_low | at most 300 MHz | 125 MHz at tt -40 C, 153 MHz at tt 125 C (worst corner 202 MHz, ff 125 C) | osc bench, every corner | met |
| range_high | at least 600 MHz | 985 MHz at tt -40 C, 798 MHz at tt 125 C (worst corner 670 MHz, ss 125 C) | osc bench, every corner | met |
| band_overlap | at least 10 % | 110 % at tt -40 C, 63 % at tt 125 C (worst corner 59.1 %, ss 125 C) | osc bench, every corner | met |
| relock | at most 1.5 us | 1.25 us at tt, 1.47 us at ss, 1.44 us at ff | model bench, every corner | met |
| cold_start | at most 10 us | 6.95 us at tt, 8.15 us at ss, 6.88 us at ff | model bench, every corner | met on the model, whose ring count counts up; a part needs the count's reset (signoff/pending) |
| jitter | at most 10 ps | 6.92 ps at tt, 3.70 ps at ss, 7.04 ps at ff (estimate from simulated sensitivities and device noise) | model bench, every corner | met |
| relock_stretch, jitter_stretch | 0.5 us, 7 ps | 1.25 to 1.47 us; 3.70 to 7.04 ps | model bench | printed, gate nothing |
| lock_tt | at most 50 ps | 16.3 ps over the last ten cycles before the step | loop bench with the logic, tt | met |
| lock_all | at most 50 ps | 16.3 ps at tt, 64.3 ps at ss, 17.5 ps at ff | loop bench with the logic | open (ss) |
| lock_detect | lock declared | 1 at tt, ss and ff | loop bench with the logic | met |
| spur | at most -32 dBc | -29.8 dBc at tt, -26.2 dBc at ss, -30.0 dBc at ff | loop bench with the logic | open |
| power | at most 12 mW | 7.69 mW | loop bench, tt | met |
| model_agreement | at most 20 % | 4.8 % at tt, 20.4 % at ss, 36.4 % at ff | loop bench phase step | open (ss, ff) |
| glitch_free | at least 40 % | 89.9 % at tt, 92.3 % at ss, 87.4 % at ff | ratio bench with the logic | met |
| static_error | at most 30 ps | 4.7 ps at tt (code 27), 47.4 ps at ss (code 31, the end of the range), 4.3 ps at ff (code 22) | static bench | open (ss) |
| static_error_mismatch | at most 30 ps, each of 5 samples | 2.1 to 7.4 ps | static bench, tt, five mismatch samples | met |
| skew | at most 12 ps, mean + 3 sigma | 8.04 ps at tt, 7.73 ps at ss, 8.78 ps at ff | array bench, ten mismatch samples a corner | met |
| modes | no bad start | 0 of 4 starts in every sample | modes bench, four mismatch samples a corner | met |
| modes_drawn | no bad start | 0 at tt, ss and ff | signoff/array.toml, the extracted array alone | met (SIGNOFF PASS) |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 10 cases, 0 unknown bits | 0 failures in 28 cases, 0 unknown bits | logic bench (cocotb and Icarus around the model) | met |
| flow_drc, flow_antenna, flow_setup, flow_hold | 0, 0, at least 0 ns, at least 0 ns | 0, 0, +0.09 ns at slow, +0.12 ns at fast (4304 cells, 229 flip-flops, 34,297 um2) | logic flow (benches/commands/logic_flow.py) | met |

The loop bench starts from the model's preset band and tap for N = 8 (band 1, tap 35 at tt) and from the model's
worst starting phase, which the counter's hold makes flat over a ring period, so phase 0 is taken. The lock
transient is drawn in doc/lock_transient.png (loop bench at tt in the CI run of a79629e, array
extracted, with the phase step marked in both panels), the tuning curves in doc/tuning_curves.png (osc bench at tt and ff at -40 C and ss at 125 C, CI run of
4f9c5cf, array extracted) and
the phase noise by source in doc/phase_noise.png (benches/commands/jitter_budget.py at tt, build/jitter/tt2, with the
first loop's beta and g). The block figures, the crossings and the simulation rate, CI's wall time and core-minutes are
in doc/datasheet.md and doc/runs.md.

## 3 Use

`make` runs the main job on its embedded default: the loop bench at the typical corner. It measures the blocks the
model needs, fits the model, takes the model's preset band and tap for N = 8, then runs the whole transistor loop with
the logic in d_cosim through lock, a hold and a reference phase step. It reports its progress every minute, prints
the loop's figures and copies the lock transient to build/lock_transient.png. It takes about 8 to 35 minutes on one core, by machine:
8.2 minutes in a clean clone of 9c905f1 with an empty HOME and nothing else running, and 20.4 minutes for 32c87d5
beside a flow run, on the slower machine of doc/runs.md, section 22.

    make

`make test` runs the unit tests (measurement code, model, block decks, logic scripts) and then `signoff run` on every
configuration in signoff/. CI runs it through .ci/run.

    make test

Both make their own Python venv in build/venv on first use. Other targets run one bench at CORNER=tt (or ss, ff):
`make model` (block benches, fit, logic around the model and the jitter budget, about 12 to 15 minutes), `make
logic` (the logic's cocotb bench and reset test, under a minute), `make osc`, `make array`, `make counter` (the full
capture and stopped-reference bench, 3 to 8 minutes), `make sim BENCH=static` (also ratio, modes, cp, pfd, refin,
compliance), `make crossings` (each block's shortest bench at the four crossings of benches/crossings.toml, outside
CI), `make layout` (the array's GDS in build/layout/ and its picture, drawn by layout/seltrim_array.py with the
klayout package from PyPI) and `make plots`.

## 4 Sign-off

The project needs `signoff`, the sign-off command of this machine, with ngspice, Icarus Verilog, the SKY130 PDK under
$PDK_ROOT, the OpenROAD flow scripts under $FLOW_HOME (for the logic's flow bench) and Python 3. The venv takes numpy,
matplotlib, pytest, cocotb and klayout from PyPI. signoff/seltrim.toml holds every row of the specification, and
signoff/array.toml signs the drawn array off alone (DRC, LVS, extraction and the modes_drawn row). Every package that the
specification names is served here. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is listed in signoff/pending with its reason, and that list also names
every part of the specification not built yet.
