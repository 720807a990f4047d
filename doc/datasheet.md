# Seltrim datasheet

Seltrim multiplies a 75 MHz reference by N = 4 to 8 with four coupled ring cores, core 1 injected. This datasheet
describes the analog loop (schematic), the logic that calibrates and starts it (doc/logic.md) and the phase-domain
model that predicts its dynamics. The loop, ratio and static benches run the logic inside the transistor loop through
d_cosim (Icarus). The layout is not drawn yet.

## 1 Ports of seltrim_top

The level above the blocks is spice/seltrim_top.spice. Its ports are listed in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| ref | in | 75 MHz reference |
| t0 to t4 | in | detector trim code, 16 at the centre; a higher code delays ref_pfd |
| nsel0 to nsel2 | in | N - 1 (3 to 7), latched at the counter's wrap |
| bin0 to bin2 | in | band code, latched at the wrap (band 0 fastest) |
| inj_en | in | injection enable, latched at the wrap; its rise holds all four cores until the next reference edge |
| cp_en | in | detector and pump enable |
| preset | in | drives vctrl from the ladder tap |
| p0 to p5 | in | ladder tap (0 lowest, 63 highest) |
| bias_en | in | V-to-I enable |
| clk1 to clk4 | out | quadrant clocks, 100 fF each |
| div | out | ring divided by N, for the logic |
| inwin | out | detector error inside the lock window |
| rc0 to rc3 | out | Gray count of core 1's rising edges, for the logic's band search |
| late | out | early/late latch, 1 when ref_inj trails core 1's own edge |
| ref_clk | out | buffered reference, for the logic |
| vdd, vss | supply | 1.8 V +-5 % |

## 2 Blocks

Each block is one subcircuit in spice/. The table gives the main sizes and the schematic figures at tt from the
model bench of the CI run of commit 47d880f (the FET counts from the pfd and counter benches of that tree).

| Block | Contents | Main sizes |
|---|---|---|
| seltrim_core | inverting 2:1 mux with its select inverter, two starved inverters, 3-bit MIM bank on m, a and o | nfet 7/0.3, pfet_01v8_lvt 14/0.35, starving 15x the 4/1 bias diode, select inverter 4/2, Cu about 30 fF |
| seltrim_array | four cores, twelve res_high_po coupling resistors, hold line to cores 2 to 4, drawn | R about 1.0 kohm (1.41 x 3.15 um) at the middle of each coupling run |
| seltrim_v2i | lvt nfet with res_high_po degeneration, floor resistor, four lvt pfet mirrors | 17.9, 35.6, 59.9 uA at 0.45, 0.85, 1.25 V (tt) |
| seltrim_counter | TSPC down count loaded with N - 1, wrap latches, injection window, starved timeout and miss, hold and in-phase release, 4-bit Gray ring count, early/late latch | 294 FETs, fbn driver 6/3 for its 250 um wire |
| seltrim_refin | input squarer, injection and logic branches, RC trim of 31 gate-capacitor units on the detector branch | step 7.0 ps, range 217 ps (tt) |
| seltrim_pfd | two TSPC flip-flops with keepers, pfet reset with delay, inwin flip-flop | 65 FETs, reset 196 ps, window 95 ps (tt) |
| seltrim_cp | replica-biased current-steering pump, dump buffer, Cf 2 pF, 6-bit R-2R preset ladder | 29.4 uA up and down at tt, taps 0.306 to 1.611 V |
| seltrim_outbuf | four-stage tapered chain | first stage p 3/0.15, n 3/0.3, then 8/4 to 24/12 |

The block benches give the figures below at each corner. They are schematic results of `signoff sim
signoff/seltrim.toml BENCH --corner CORNER` (benches cp, pfd, refin and compliance), and the model bench runs the same
decks at every corner of `signoff run`, with osc_points on the range that the compliance deck gives. The pump's
compliance range is where its up and down currents stay within 10 % of nominal, measured on an upward ramp of the
held voltage. The charge balance is taken at 20 ps steps; 5 ps steps give +1.9 % at tt (build/cpfast/tt/pulseB).

| Figure | tt | ss | ff |
|---|---|---|---|
| Pump current up / down (uA) | 29.44 / 29.42 | 23.81 / 23.76 | 36.40 / 36.39 |
| Charge balance of one up and one down pulse (%) | +0.8 | +7.7 | +1.4 |
| Compliance range (V) | 0.202 to 1.663 | 0.230 to 1.603 | 0.186 to 1.743 |
| Cf from the pump's slopes (pF) | 1.983 | 2.248 | 1.747 |
| Up/down mismatch over the range / over the ladder's span (%) | 10.8 / 0.56 | 10.4 / 3.79 | 11.2 / 1.33 |
| PFD reset pulse (ps) | 195.9 | 244.3 | 156.2 |
| PFD lock window (ps) | 95.3 | 129.7 | 73.4 |
| Trim step / range (ps) | 7.00 / 216.9 | 7.82 / 242.3 | 6.05 / 187.6 |
| Band 0 / band 7 at mid range (MHz) | 759.7 / 280.5 | 613.1 / 217.8 | 937.3 / 368.1 |
| Capture, ring early / late (ring periods) | 0.643 / 0.214 | 0.447 / 0.226 | 0.632 / 0.201 |
| Error of the in-phase mode at release (ps) | 271 | 361 | 205 |
| beta | 0.359 | 0.365 | 0.396 |

These figures come from the model bench of the CI run of commit 47d880f (`signoff run`, schematic), which ran the
cp, pfd, refin, osc_points, counter (short mode) and array decks at every corner; the compliance deck has since
taken osc_points' ramps, within 0.84 mV (doc/runs.md, section 8.2). The capture figures come from the counter bench
on the array in its short mode, and beta from the array bench's stepped run (benches/array.sp with runs=2).

The array is drawn by layout/seltrim_array.py (doc/layout.png): four cores at the quadrants of a 318.4 x 332.3 um
tile (105,804 um2, the area that signoff's LVS run gives), each core 68.4 x 82.3 um. Each core's p-channel row sits
under its n-channel row with the stage devices side by side, the ring nodes rise in met3 columns 3 um apart, and the
band capacitors and their switches sit directly above. The coupling runs leave on met3 across the tile and on met4
to the cores beside, with every resistor at the middle of its run. The array has no DRC error in the kit's KLayout
deck or in Magic's rules and matches its schematic in LVS (signoff/array.toml). Extracted, each ring node carries 39
to 44 fF of wiring in the whole array, 19 to 22 fF of it inside the core, and the array runs at 0.89 of the old
wire-load schematic's frequency at ss and 125 C (670 against 750 MHz, osc bench, build/layout2). The figures in the
table above were measured on the schematic with wire loads, and doc/runs.md, section 10 compares them with the
extraction.

## 3 Logic

The logic is described in doc/logic.md: its ports, registers, sequences, band-table arithmetic, clock domains and
the cases of its cocotb bench. benches/flow.py takes it through the kit's stock OpenROAD flow (flow/config.mk,
sky130hd, slow and fast corners with a 5 % derate, one core): 7444 cells in 70,048 um2, no routing or antenna
violation, setup slack +0.15 ns at the slow corner and hold slack +0.12 ns at the fast corner (`signoff sim
signoff/seltrim.toml flow` on the logic of this commit, 58 minutes beside other runs).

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

At a start the counter holds all four cores and releases them on the reference edge, so the model starts the
in-phase mode with the error that the counter bench measures at release (release_ps, core 1 first and cores 2 to 4
about 250 ps later at tt through their minimum select inverters). The preset taps follow the pump bench's measured
ladder ends.

The model bench (`signoff sim signoff/seltrim.toml model --corner CORNER`, benches/model.py) measures every parameter
at the corner from the block benches, fits the model, and runs the logic around it in Icarus through cocotb. The
band table is taken at the opposite temperature and supply end (-40 C and 1.89 V for tt and ss, 125 C and 1.71 V for
ff), and relock is the worst of the 20 ratio changes between 4 and 8, each from 16 starting phases. The fitted
parameters at the 600 MHz operating point are given below.

| Parameter | tt | ss | ff |
|---|---|---|---|
| 600 MHz point, band and vctrl | band 1, 0.924 V | band 0, 0.896 V | band 2, 0.911 V |
| beta | 0.359 | 0.365 | 0.396 |
| g at that point | 0.256 | 0.150 | 0.393 |
| Injected edge's error at the middle trim code, from the block benches (ps) | 10.2 | 75.2 | -24.1 |
| Relock, worst of 320 (us) | 1.44 | 1.75 | 4.53 |
| Cold start (us) | 7.44 | 7.99 | 7.40 |

These figures come from the model bench of the CI run of commit 47d880f. g leaves the plan's 0.12 to 0.30 at ff,
where the 600 MHz point falls in band 2. The error at the middle code that the model takes from the refin and counter
benches differs from the one the static bench measures in the locked loop (68 ps at tt, run build/static2/mm), because
fbn comes about 25 ps later while injecting and the pump balances a few ps off zero. The loop bench presets its trim
code from the model's figure, which leaves about 60 ps of static error in that bench and sets its spur.

## 5 Random jitter

Random jitter is a budget, an estimate from simulated sensitivities and device noise: ngspice has no periodic noise
analysis and its devices are silent in transient. The ring's impulse sensitivity function comes from 36 small charge
kicks on core 1's nodes in one transient of the free-running array (benches/isf.sp), and the device noise from
.noise at 24 bias points of the measured cycle (benches/noise_ring.sp), of the pump while on (benches/noise_cp.sp),
of the V-to-I (benches/noise_v2i.sp) and of the reference path and output buffers (benches/noise_path.sp). Each
source is shaped by the loop's transfer with the measured beta and g and integrated from 10 kHz to 37.5 MHz at
600 MHz (model/jitter.py). The budget below comes from the model bench of the CI run of commit 47d880f at each corner.

| Source (ps rms) | tt | ss | ff |
|---|---|---|---|
| Ring cores | 5.30 | 4.49 | 5.36 |
| V-to-I | 3.95 | 3.48 | 3.95 |
| Pump | 0.89 | 0.90 | 0.83 |
| Reference path | 0.15 | 0.14 | 0.30 |
| Output buffer | 0.03 | 0.05 | 0.03 |
| Total, root sum of squares | 6.67 | 5.75 | 6.71 |

The ring's term is set by the flicker noise of each core's bias mirror, which its three stages share, and the loop's
peaking near 5 MHz (complex poles of radius sqrt(1 - beta)) carries most of the integrated jitter. The phase noise
by source at tt is drawn in doc/phase_noise.png (run build/jitter/tt2, `benches/jitter.py --corner tt`, schematic,
with the first loop's beta and g).

## 6 Results

The results are in the table of README.md, each with the run that made it.
