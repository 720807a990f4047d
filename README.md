# Seltrim

Seltrim is a multiplying DLL for SKY130 that clocks one tile of a many-tile accelerator. It multiplies a 75 MHz
reference by N = 4 to 8 (300 to 600 MHz). Four identical three-stage ring cores sit at the tile's quadrants, each
coupled to its two neighbours through res_high_po resistors on every ring node. Core 1 alone is injected: every Nth
edge of its ring is replaced by the reference edge through its inverting 2:1 mux, and the coupling pulls cores 2 to 4
into line. A charge pump trims the rings' common starving current so that N ring periods equal one reference period.
Each core drives its own quadrant through an output buffer, so the tile has no clock tree.

All circuits are hand-written SPICE on the SKY130 PDK (spice/, one block a file). The logic, the phase-domain
model and the array's layout are not built yet, and signoff/pending lists them.

## 1 Block diagram

The loop is shown below. The logic's outputs (band, ratio, trim, tap, enables) are ports of seltrim_top and are
driven by the testbench until the logic exists.

```
            +--------+ ref_inj                          +------------------------------------+
 ref ------>| refin  |------------------------------+--->| array: core1 -R- core2 -R- core3 -R- core4 -R- core1
            | (trim) | ref_pfd    +-----+  up/dn   |    |  (R on every ring node, core 1 injected) |
            |        |----------->| pfd |--------+ |    +------------------------------------+
            +--------+            +-----+        | |      ^ sel, band   ^ ib1..4        | o1..o4
                ^ ref_clk            ^ fbn       v |      |             |               v
                |                    |        +----+    +---------+  +-----+     +---------+
             (logic)                 +--------| cp |    | counter |  | v2i |     | outbuf  |x4 -> clk1..4
                                     |        | Cf |    | mod N   |  +-----+     | 100 fF  |
                                     |        +----+    +---------+     ^        +---------+
                                     |          | vctrl    ^ o1         |
                                     +----------|----------+            |
                                                +-----------------------+
```

## 2 Results

The table gives every row of the specification with its figure at the typical corner. Each figure comes from
`signoff run signoff/seltrim.toml` in a clean clone (the run that .ci/run makes), on the schematic with estimated
wire loads. Nothing is extracted yet. Rows marked open stand in signoff/pending with their reasons.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| range_low | at most 300 MHz | 128 MHz at -40 C, 171 MHz at 125 C (worst corner 226 MHz, ff 125 C) | osc bench, every corner | met |
| range_high | at least 600 MHz | 983 MHz at -40 C, 833 MHz at 125 C (worst corner 714 MHz, ss 125 C) | osc bench, every corner | met |
| band_overlap | at least 10 % | 76 % at -40 C, 38 % at 125 C (worst corner 35.8 %, ss 125 C) | osc bench, every corner | met |
| lock_tt | at most 50 ps | 19.4 ps over the last ten reference cycles | loop bench, tt | met |
| lock_all | at most 50 ps | no lock at ss (623 ps) or ff (slips) from the typical corner's band and tap | loop bench, ss and ff | open |
| spur | at most -32 dBc | -27.7 dBc | loop bench, tt | open |
| power | at most 12 mW | 7.30 mW | loop bench, tt | met |
| skew | at most 12 ps, mean + 3 sigma | samples 6.7 to 13.9 ps; mean + 3 sigma 20.3 ps at ss, the worst corner | array bench, tt, ss, ff | open |
| relock, cold_start, jitter | 1.5 us, 10 us, 10 ps | none | model bench, not built | open |
| lock_detect, model_agreement | lock declared, 20 % | none | logic and model, not built | open |
| glitch_free | at least 40 % | none | ratio bench, not built | open |
| static_error, static_error_mismatch | at most 30 ps | none | static bench, not built | open |
| modes | no bad start | none | modes bench, not built | open |
| logic and flow rows | as locked | none | logic, not built | open |

The loop bench starts from band 1 and ladder tap 4 (0.90 V) with a detector error of 244 ps and settles within 50 ps
in 187 ns. The array bench without mismatch (`signoff sim signoff/seltrim.toml array --corner tt --samples 0`) gives a
skew of 0.08 ps and beta = 0.344, the fraction of a reference step that the array's in-phase mode takes at the
next injection (0.33 to 0.37 over the ten tt mismatch samples of the CI run). The lock transient is
drawn in doc/lock_transient.png from the CI run's tt loop, and the tuning curves in doc/tuning_curves.png (osc
bench on the schematic at tt 25 C, ss 125 C and ff -40 C, `signoff sim` runs made while sizing). The simulation rate and CI's wall time are in doc/runs.md.

## 3 Use

`make` runs the main job on its embedded default: the whole transistor loop at the typical corner, started from
band 1 and ladder tap 4 with a phase error, run until settled and held for ten reference cycles. It prints the
loop's figures and draws the lock transient in build/lock_transient.png.

    make

`make test` runs the unit tests of the measurement code and then `signoff run` on every configuration in signoff/.
CI runs it through .ci/run.

    make test

Other targets: `make behav` (the loop with every block behavioural), `make osc`, `make array`, `make counter` (one
bench at CORNER=tt), `make plots` (the committed PNGs from the last runs). The counter bench (reference early,
late and stopped for 1 us) is run by `make counter` only, about 21 minutes a corner, because signoff runs no bench
that no row uses.

## 4 Sign-off

The project needs `signoff`, the sign-off command of this machine, with ngspice, the SKY130 PDK under $PDK_ROOT and
Python 3 with numpy, matplotlib and pytest (.ci/run installs the Python packages from PyPI into a venv). Every
package that the specification names is served here; cocotb, for the logic's bench, is not needed until the logic
exists. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed
in signoff/pending with its reason, and that list also names every part of the specification not built yet.
