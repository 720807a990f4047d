*------------------------------------------------------------------------------
* seltrim_cp.spice
* Replica-biased charge pump, filter and preset ladder
*------------------------------------------------------------------------------

.subckt seltrim_cp up upb dn dnb en preset p0 p1 p2 p3 p4 p5 vctrl vdd vss

*==============================================================================
* Local cells
*==============================================================================

.subckt seltrim_cp_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends seltrim_cp_inv

.subckt seltrim_cp_nand2 a b y vdd vss
xpa y   a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y   b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y   a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_cp_nand2

* Weak pull-ups release the up switch late, so an up pulse carries the same
* charge as an equal down pulse.
.subckt seltrim_cp_nand2_late a b y vdd vss
xpa y   a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y   b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna y   a mid vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends seltrim_cp_nand2_late

.subckt seltrim_cp_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xpb y   b mid vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xna y   a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y   b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends seltrim_cp_nor2

.subckt seltrim_cp_tg a b on onb vdd vss
xn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends seltrim_cp_tg

* Ladder leg, y = not ab while on is high and floating otherwise. The pull-up
* and pull-down are sized to the same resistance, about 300 ohm.
.subckt seltrim_cp_leg ab y on onb vdd vss
xpa m1 ab  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpb y  onb m1  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb y  on  m2  vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xna m2 ab  vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
.ends seltrim_cp_leg

* Low-Vt pfet inputs with the well on the tail reach a common mode of 1.25 V
* at 1.71 V, and the low-Vt mirror keeps the pair saturated down to 0.2 V.
* The plus input sits on the mirror's diode side.
.subckt seltrim_cp_ota inp inn out pb vdd vss
xt  tail pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1 d1   inp  tail tail sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 out  inn  tail tail sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1 d1   d1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2  l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58
xn2 out  d1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2  l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58
.ends seltrim_cp_ota

*==============================================================================
* Bias reference
*==============================================================================

* 15 uA into the diode, mirrored 1:1 into the pfet diode
xrb  vdd   nbias vss sky130_fd_pr__res_high_po w=0.35 l=73.3
xnb  nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8  l=2   ad=1.39 as=1.39 pd=10.18 ps=10.18
xnbp pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4.8  l=2   ad=1.39 as=1.39 pd=10.18 ps=10.18

* The pfet diode is 1.2 times the amplifier tails, which run at 12.5 uA.
xpbd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 ad=5.57 as=5.57 pd=38.98 ps=38.98

*==============================================================================
* Enable and switch drive
*==============================================================================

xipr  preset presetb vdd vss seltrim_cp_inv
xgen  en   presetb enbi vdd vss seltrim_cp_nand2
xien  enbi eni     vdd  vss seltrim_cp_inv

xgup  up   eni  gup  vdd vss seltrim_cp_nand2_late
xgupd upb  enbi gupd vdd vss seltrim_cp_nor2
xgdn  dnb  enbi gdn  vdd vss seltrim_cp_nor2
xgdnd dn   eni  gdnd vdd vss seltrim_cp_nand2

*==============================================================================
* Pump
*==============================================================================

* up source and switches
xpus nu    vbp   vdd vdd sky130_fd_pr__pfet_01v8     w=48  l=1    ad=13.9 as=13.9 pd=96.58 ps=96.58
xpuo vctrl gup   nu  vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
xpud dump  gupd  nu  vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58

* down sink, twice the reference diode, and switches
xnds nd    nbias vss vss sky130_fd_pr__nfet_01v8     w=9.6 l=2    ad=2.78 as=2.78 pd=19.78 ps=19.78
xndo vctrl gdn   nd  vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xndd dump  gdnd  nd  vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

*==============================================================================
* Replica bias
*==============================================================================

xprs nur   vbp   vdd vdd sky130_fd_pr__pfet_01v8     w=48  l=1    ad=13.9 as=13.9 pd=96.58 ps=96.58
xpro x     vss   nur vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
xnro x     vdd   ndr vss sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xnrs ndr   nbias vss vss sky130_fd_pr__nfet_01v8     w=9.6 l=2    ad=2.78 as=2.78 pd=19.78 ps=19.78

* The amplifier and the up source form a two-stage loop, so it is Miller
* compensated from vbp to the replica node, with a nulling resistor above
* 1/gm of the up source.
xarp x     vctrl vbp pbias vdd vss seltrim_cp_ota
xcm  vbp   xz    sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xrz  xz    x     vss sky130_fd_pr__res_high_po w=0.35 l=9

*==============================================================================
* Dump buffer
*==============================================================================

xadb vctrl dump  dump pbias vdd vss seltrim_cp_ota
xcd  dump  vss   sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

*==============================================================================
* Loop filter
*==============================================================================

* Cf, two 1 pF halves
xcf1 vctrl vss   sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xcf2 vctrl vss   sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25

*==============================================================================
* Preset ladder
*==============================================================================

* An R-2R ladder between the rails gives vdd code/64 behind 15 kohm, and the
* two end resistors map it onto 0.17 to 0.895 of the supply at the tap node,
* 11 kohm behind. Every leg, both end resistors and the termination float
* while preset is low, so the ladder then draws nothing.

* leg drivers
xip0 p0  p0b vdd vss seltrim_cp_inv
xip1 p1  p1b vdd vss seltrim_cp_inv
xip2 p2  p2b vdd vss seltrim_cp_inv
xip3 p3  p3b vdd vss seltrim_cp_inv
xip4 p4  p4b vdd vss seltrim_cp_inv
xip5 p5  p5b vdd vss seltrim_cp_inv
xd0  p0b d0  preset presetb vdd vss seltrim_cp_leg
xd1  p1b d1  preset presetb vdd vss seltrim_cp_leg
xd2  p2b d2  preset presetb vdd vss seltrim_cp_leg
xd3  p3b d3  preset presetb vdd vss seltrim_cp_leg
xd4  p4b d4  preset presetb vdd vss seltrim_cp_leg
xd5  p5b d5  preset presetb vdd vss seltrim_cp_leg

* Each 2R leg is 380 ohm short, which the driver makes up.
xl0  d0  n0  vss sky130_fd_pr__res_high_po w=1 l=90
xl1  d1  n1  vss sky130_fd_pr__res_high_po w=1 l=90
xl2  d2  n2  vss sky130_fd_pr__res_high_po w=1 l=90
xl3  d3  n3  vss sky130_fd_pr__res_high_po w=1 l=90
xl4  d4  n4  vss sky130_fd_pr__res_high_po w=1 l=90
xl5  d5  tap vss sky130_fd_pr__res_high_po w=1 l=90

* series arm
xs0  n0  n1  vss sky130_fd_pr__res_high_po w=1 l=45
xs1  n1  n2  vss sky130_fd_pr__res_high_po w=1 l=45
xs2  n2  n3  vss sky130_fd_pr__res_high_po w=1 l=45
xs3  n3  n4  vss sky130_fd_pr__res_high_po w=1 l=45
xs4  n4  tap vss sky130_fd_pr__res_high_po w=1 l=45

* termination, through a copy of a leg's pull-down
xlt  n0  dt  vss sky130_fd_pr__res_high_po w=1 l=90
xnt  dt  preset mt  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnu  mt  vdd    vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* offset and scale
xrc  tap rct vss sky130_fd_pr__res_high_po w=0.5 l=93.7
xpc  rct presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd  tap rdt vss sky130_fd_pr__res_high_po w=0.5 l=175.6
xnd  rdt preset  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The output gate is two low-Vt gates in series. Outside preset the node
* between them is held at the dump buffer's copy of vctrl, so the gate on
* vctrl sees no voltage and leaks nothing. A single gate leaked 112 nA from
* vctrl into the idle ladder at ff, 125 C and 1.71 V.
xto1 tap  tmid  preset  presetb vdd vss seltrim_cp_tg
xto2 tmid vctrl preset  presetb vdd vss seltrim_cp_tg
xtoh tmid dump  presetb preset  vdd vss seltrim_cp_tg

.ends seltrim_cp
