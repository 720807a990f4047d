# Seltrim datasheet

Seltrim multiplies a 75 MHz reference by N = 4 to 8 with four coupled ring cores, core 1 injected. This datasheet
describes the analog loop (schematic, first-cut sizes), the logic that calibrates and starts it (doc/logic.md) and the
phase-domain model that predicts its dynamics. The transistor benches still drive the control ports of seltrim_top
from sources, because the logic does not yet run inside the transistor loop. The layout is not drawn yet.

## 1 Ports of seltrim_top

The level above the blocks is spice/seltrim_top.spice. Its ports are listed in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| ref | in | 75 MHz reference |
| t0 to t3 | in | detector trim code, 8 at the centre |
| nsel0 to nsel2 | in | N - 1 (3 to 7), latched at the counter's wrap |
| bin0 to bin2 | in | band code, latched at the wrap (band 0 fastest) |
| inj_en | in | injection enable, latched at the wrap |
| cp_en | in | detector and pump enable |
| preset | in | drives vctrl from the ladder tap |
| p0 to p2 | in | ladder tap (0 lowest, 7 highest) |
| bias_en | in | V-to-I enable |
| clk1 to clk4 | out | quadrant clocks, 100 fF each |
| div | out | ring divided by N, for the logic |
| inwin | out | detector error inside the lock window |
| ref_clk | out | buffered reference, for the logic |
| vdd, vss | supply | 1.8 V +-5 % |

## 2 Blocks

Each block is one subcircuit in spice/, sized for a first cut. The table gives the main sizes and figures at tt.

| Block | Contents | Main sizes |
|---|---|---|
| seltrim_core | inverting 2:1 mux, two starved inverters, 3-bit MIM bank on m, a and o | nfet 7/0.3, pfet_01v8_lvt 14/0.35, starving 15x the 4/1 bias diode, Cu about 30 fF |
| seltrim_array | four cores, twelve res_high_po coupling resistors, wire loads | R about 1.0 kohm (1.41 x 3.15 um), 250 um met3 pi models, band bus on met2 |
| seltrim_v2i | lvt nfet with res_high_po degeneration, floor resistor, four lvt pfet mirrors | 17.9, 35.6, 59.9 uA at 0.45, 0.85, 1.25 V (tt) |
| seltrim_counter | TSPC modulo-N counter, latches, injection window, replica timeout | 442 FETs |
| seltrim_refin | input squarer, injection and logic branches, fixed lag and 4-bit RC trim | step 7.2 ps, range 108 ps (tt) |
| seltrim_pfd | two edge-triggered flip-flops, AOI clear, inwin flip-flop | reset 191 ps, window 95 ps (tt) |
| seltrim_cp | replica-biased current-steering pump, dump buffer, Cf 2 pF, 8-tap ladder | 25.1 uA up and down at tt, taps 0.46 to 1.23 V |
| seltrim_outbuf | four-stage tapered chain | 3/1.5 to 24/12 |

The block benches give the figures below at each corner. They are schematic results of `signoff sim
signoff/seltrim.toml BENCH --corner CORNER` (benches cp, pfd, refin and osc_points), and the model bench runs the same
decks at every corner of `signoff run`. The pump's compliance range is where its up and down currents stay within
10 % of nominal, measured on an upward ramp of the held voltage.

| Figure | tt | ss | ff |
|---|---|---|---|
| Pump current up / down (uA) | 25.14 / 25.14 | 20.31 / 20.30 | 31.11 / 31.12 |
| Charge balance of one up and one down pulse (%) | -3.39 | +2.69 | -2.46 |
| Compliance range (V) | 0.269 to 1.652 | 0.278 to 1.592 | 0.252 to 1.730 |
| Cf from the pump's slopes (pF) | 1.967 | 2.234 | 1.728 |
| Up/down mismatch over the range (%) | 10.97 | 10.73 | 11.37 |
| PFD reset pulse (ps) | 190.7 | 240.5 | 153.1 |
| PFD lock window, early / late (ps) | 95.3 / 107.8 | 120.4 / 145.4 | 86.0 / 95.3 |
| PFD gain | 1.013 | 1.020 | 1.011 |
| Trim step / range (ps) | 7.22 / 108.2 | 10.39 / 155.9 | 4.87 / 73.0 |
| Band 0 / band 7 at mid range (MHz) | 788.8 / 290.0 | 629.6 / 222.3 | 976.5 / 381.2 |
| Capture, ring early / late (ring periods) | 0.546 / 0.204 | 0.596 / 0.204 | 0.445 / 0.207 |
| beta | 0.348 | 0.321 | 0.419 |

The capture figures come from the counter bench on the array (`signoff sim signoff/seltrim.toml counter --corner
CORNER`, 0.05 ring period resolution), and beta from the array bench's stepped run, which the model bench makes
(benches/array.sp with runs=2).

## 3 Logic

The logic is described in doc/logic.md: its ports, registers, sequences, band-table arithmetic, clock domains and
the cases of its cocotb bench. It synthesises with Yosys (read_slang) to about 6,600 generic cells. The kit's
OpenROAD flow has not been run on it yet.

## 4 Model

model/ holds the phase-domain model. The loop is computed once per reference cycle (model/loop.py). The ring period
follows from the band's frequency at the middle of the compliance range and the common tuning shape. The detector
compares core 1's Nth edge with the trimmed reference, the pump moves vctrl by its measured up and down currents into
the measured Cf, and an injection removes a fraction beta of the in-phase error where the error lies inside the
window's capture on each side, while an error outside it slips the counter by one ring edge. For small errors this is
the two-state loop

    e = x + u,    x' = (1 - beta) e,    u' = u - g e,    g = Icp T_ref s / Cf

whose poles are the roots of z^2 - (2 - beta - g) z + (1 - beta). The array (model/array.py) is computed once per
ring edge, with four phases, resistive coupling, per-core offsets and the injection on core 1.

The counter of today holds no core at a start. It realigns core 1 alone on the reference edge while cores 2 to 4 run
on, so the model starts the in-phase mode with (1 - beta) of the ring's phase against that edge (counter_hold = 0 in
the model bench). The hold and in-phase release of all four cores (Seltrim architecture, section 6) is a circuit
change still to be made.

The model bench (`signoff sim signoff/seltrim.toml model --corner CORNER`, benches/model.py) measures every parameter
at the corner from the block benches, fits the model, and runs the logic around it in Icarus through cocotb. The
band table is taken at the opposite temperature and supply end (-40 C and 1.89 V for tt and ss, 125 C and 1.71 V for
ff), and relock is the worst of the 20 ratio changes between 4 and 8, each from 16 starting phases. The fitted
parameters at the 600 MHz operating point are given below.

| Parameter | tt | ss | ff |
|---|---|---|---|
| 600 MHz point, band and vctrl | band 1, 0.922 V | band 0, 0.888 V | band 3, 1.033 V |
| beta | 0.348 | 0.321 | 0.419 |
| g at that point | 0.210 | 0.123 | 0.173 |
| Pump current up / down (uA) | 25.14 / 25.14 | 20.31 / 20.30 | 31.11 / 31.12 |
| Cf (pF) | 1.967 | 2.234 | 1.728 |
| Capture, ring early / late (ring periods) | 0.546 / 0.204 | 0.546 / 0.204 | 0.445 / 0.207 |
| Injected edge's error at the middle trim code (ps) | 135.3 | 136.7 | 130.4 |
| Relock, worst of 320 (us) | 1.40 | 4.53, 6 never end | 4.53, 1 never ends |
| Cold start (us) | 8.03 | 8.72 | 7.40 |

These figures come from the model bench of the CI run on commit 905b012 (`signoff run`, schematic parameters). The
capture figures there use the counter bench's short mode (0.1 ring period resolution). With the table from the
opposite end, the relocks that never end at ss and ff come after the retune, where the table's tuning shape is
furthest from the ring's, and they end in a failed relock and a new band search (doc/logic.md, section 9). The
injected edge's error at the middle code is core 1's path to fbn less refin's offset between ref_pfd and ref_inj,
and it lies beyond the 4-bit trim's range (doc/failures.md, 7.7).

## 5 Random jitter

Random jitter is a budget, an estimate from simulated sensitivities and device noise: ngspice has no periodic noise
analysis and its devices are silent in transient. The ring's impulse sensitivity function comes from 36 small charge
kicks on core 1's nodes in one transient of the free-running array (benches/isf.sp), and the device noise from
.noise at 24 bias points of the measured cycle (benches/noise_ring.sp), of the pump while on (benches/noise_cp.sp),
of the V-to-I (benches/noise_v2i.sp) and of the reference path and output buffers (benches/noise_path.sp). Each
source is shaped by the loop's transfer with the measured beta and g and integrated from 10 kHz to 37.5 MHz at
600 MHz (model/jitter.py). The budget below comes from the model bench of the same CI run at each corner.

| Source (ps rms) | tt | ss | ff |
|---|---|---|---|
| Ring cores | 5.11 | 4.98 | 4.44 |
| V-to-I | 3.99 | 3.70 | 3.15 |
| Pump | 0.94 | 0.97 | 0.65 |
| Reference path | 0.16 | 0.20 | 0.15 |
| Output buffer | 0.05 | 0.06 | 0.04 |
| Total, root sum of squares | 6.56 | 6.29 | 5.48 |

The ring's term is set by the flicker noise of each core's bias mirror, which its three stages share, and the loop's
peaking near 5 MHz (complex poles of radius sqrt(1 - beta)) carries most of the integrated jitter. The phase noise
by source at tt is drawn in doc/phase_noise.png (run build/jitter/tt2, `benches/jitter.py --corner tt`, schematic,
with the first loop's beta and g).

## 6 Results

The results are in the table of README.md, each with the run that made it.
