*------------------------------------------------------------------------------
* seltrim_core.spice (behavioural)
* Starved ring core stand-in at the planned gain
*------------------------------------------------------------------------------
* Each stage charges its node with the starving current, so f = I / (3 C vdd)
* and C = C0 + code * Cu. The bias current is sensed through the same diode
* nfet as the transistor core, so the V-to-I sees the same load.
.subckt seltrim_core ref sel b0 b1 b2 ib m a o vdd vss
.param c0 = 100f  cu = 30f  kmirror = 8  sharp = 0.08

* bias sense
xdiode ib ib sense vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense sense vss 0

* band capacitance
bcode code vss v = {(v(b0) > 0.9 ? 1 : 0) + (v(b1) > 0.9 ? 2 : 0) + (v(b2) > 0.9 ? 4 : 0)}

* mux input
bmux mi vss v = {v(sel) > 0.9 ? v(ref) : v(o)}

* three starved stages
bm vss m i = {kmirror * i(vsense) * tanh((0.9 - v(mi)) / sharp) * (v(mi) < 0.9 ? min(1, max(0, (v(vdd) - v(m)) / 0.05)) : min(1, max(0, (v(m) - v(vss)) / 0.05)))}
ba vss a i = {kmirror * i(vsense) * tanh((0.9 - v(m)) / sharp) * (v(m) < 0.9 ? min(1, max(0, (v(vdd) - v(a)) / 0.05)) : min(1, max(0, (v(a) - v(vss)) / 0.05)))}
bo vss o i = {kmirror * i(vsense) * tanh((0.9 - v(a)) / sharp) * (v(a) < 0.9 ? min(1, max(0, (v(vdd) - v(o)) / 0.05)) : min(1, max(0, (v(o) - v(vss)) / 0.05)))}

* node capacitance, band part code dependent
cm m vss {c0}
ca a vss {c0}
co o vss {c0}
bcm m vss i = {cu * v(code) * ddt(v(m))}
bca a vss i = {cu * v(code) * ddt(v(a))}
bco o vss i = {cu * v(code) * ddt(v(o))}
rm m vss 1g
ra a vss 1g
ro o vss 1g
.ends seltrim_core
