# Seltrim

Seltrim is a multiplying DLL for SKY130 that clocks one tile of a many-tile accelerator. It multiplies a 75 MHz
reference by N = 4 to 8 (300 to 600 MHz). Four identical three-stage ring cores sit at the tile's quadrants, each
coupled to its two neighbours through res_high_po resistors on every ring node. Core 1 alone is injected: every Nth
edge of its ring is replaced by the reference edge through its inverting 2:1 mux, and the coupling pulls cores 2 to 4
into line. A charge pump trims the rings' common starving current so that N ring periods equal one reference period.
Each core drives its own quadrant through an output buffer, so the tile has no clock tree.

All circuits are hand-written SPICE on the SKY130 PDK (spice/, one block a file). The logic, the phase-domain
model and the array's layout are not built yet (section 4).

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

TABLE

## 3 Use

`make` runs the main job on its embedded default: the whole transistor loop at the typical corner, started from
band 1 and ladder tap 4 with a phase error, run until settled and held for ten reference cycles. It prints the
loop's figures and draws the lock transient in build/lock_transient.png.

    make

`make test` runs the unit tests of the measurement code and then `signoff run` on every configuration in signoff/.
CI runs it through .ci/run.

    make test

Other targets: `make behav` (the loop with every block behavioural), `make osc`, `make array`, `make counter` (one
bench at CORNER=tt), `make plots` (the committed PNGs from the last runs).

## 4 Sign-off

The project needs `signoff`, the sign-off command of this machine, with ngspice, the SKY130 PDK under $PDK_ROOT and
Python 3 with numpy, matplotlib and pytest (.ci/run installs the Python packages from PyPI). The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed
in signoff/pending with its reason, and that list also names every part of the specification not built yet.
