# Seltrim datasheet

Seltrim multiplies a 75 MHz reference by N = 4 to 8 with four coupled ring cores, core 1 injected. This datasheet
describes the analog loop as it stands (schematic, first-cut sizes). The logic, the model and the layout are not
built yet, so the control ports below are driven by the testbench.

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

Each block is one subcircuit in spice/, sized for a first cut. The table gives the main sizes. Its figures are
schematic results at tt: the refin, pfd and cp figures come from `signoff sim` runs of benches/refin.sp,
benches/pfd.sp and benches/cp.sp, and the V-to-I currents from a DC sweep made while sizing, which is not a
committed bench.

| Block | Contents | Main sizes |
|---|---|---|
| seltrim_core | inverting 2:1 mux, two starved inverters, 3-bit MIM bank on m, a and o | nfet 7/0.3, pfet_01v8_lvt 14/0.35, starving 15x the 4/1 bias diode, Cu about 30 fF |
| seltrim_array | four cores, twelve res_high_po coupling resistors, wire loads | R about 1.0 kohm (1.41 x 3.15 um), 250 um met3 pi models |
| seltrim_v2i | lvt nfet with res_high_po degeneration, floor resistor, four lvt pfet mirrors | 17.9, 35.6, 59.9 uA at 0.45, 0.85, 1.25 V (tt) |
| seltrim_counter | TSPC modulo-N counter, latches, injection window, replica timeout | 442 FETs |
| seltrim_refin | input squarer, injection and logic branches, fixed lag and 4-bit RC trim | step 7.2 ps, range 108 ps (tt) |
| seltrim_pfd | two edge-triggered flip-flops, AOI clear, inwin flip-flop | reset 190 ps, window 94 ps (tt) |
| seltrim_cp | replica-biased current-steering pump, dump buffer, Cf 2 pF, 8-tap ladder | 25.1 uA up and down at tt, taps 0.46 to 1.23 V |
| seltrim_outbuf | four-stage tapered chain | 3/1.5 to 24/12 |

## 3 Results

The results are in the table of README.md, each with the run that made it.
