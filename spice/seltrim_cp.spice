*------------------------------------------------------------------------------
* seltrim_cp.spice
* Replica-biased charge pump, filter and preset ladder
*------------------------------------------------------------------------------

.subckt seltrim_cp up upb dn dnb en preset p0 p1 p2 vctrl vdd vss

*==============================================================================
* Local cells
*==============================================================================

.subckt seltrim_cp_inv a y vdd vss
* weak pfet needs twice the nfet width
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* minimum logic width
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends seltrim_cp_inv

.subckt seltrim_cp_nand2 a b y vdd vss
* parallel pfets, inverter width
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel pfets, inverter width
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked pair, twice the inverter nfet
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked pair, twice the inverter nfet
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_cp_nand2

.subckt seltrim_cp_nand2_late a b y vdd vss
* weak pull-up, slow rising edge
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-up, slow rising edge
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stacked pair, same falling edge as seltrim_cp_nand2
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* stacked pair, same falling edge as seltrim_cp_nand2
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends seltrim_cp_nand2_late

.subckt seltrim_cp_nor2 a b y vdd vss
* stacked pfets, twice the inverter pfet
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stacked pfets, twice the inverter pfet
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* parallel nfets, inverter width
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* parallel nfets, inverter width
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends seltrim_cp_nor2

.subckt seltrim_cp_tg a b on onb vdd vss
* low-Vt nfet passes the lower taps, four in series settle Cf in 100 ns
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
* low-Vt pfet passes the upper taps, twice the nfet
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends seltrim_cp_tg

* The inputs are low-Vt pfets with the well on the tail, so the common mode
* reaches 1.25 V at 1.71 V. The plus input sits on the mirror's diode side.
.subckt seltrim_cp_ota inp inn out pb vdd vss
* wide tail keeps its drop near 0.1 V
xt  tail pb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* wide low-Vt pair in weak inversion for headroom
xp1 d1   inp  tail tail sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide low-Vt pair in weak inversion for headroom
xp2 out  inn  tail tail sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long mirror for matching
xn1 d1   d1   vss  vss  sky130_fd_pr__nfet_01v8     w=2  l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58
* long mirror for matching
xn2 out  d1   vss  vss  sky130_fd_pr__nfet_01v8     w=2  l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58
.ends seltrim_cp_ota

*==============================================================================
* Bias reference
*==============================================================================

* about 12.5 uA into the diode
xrb  vdd   nbias vss sky130_fd_pr__res_high_po w=0.35 l=88
* long diode, half the sink width
xnb  nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4  l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
* copies the reference into the pfet diode
xnbp pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4  l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
* same size as the amplifier tails
xpbd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

*==============================================================================
* Enable and switch drive
*==============================================================================

xipr preset presetb vdd vss seltrim_cp_inv
xgen en presetb enbi vdd vss seltrim_cp_nand2
xien enbi eni vdd vss seltrim_cp_inv

* Release the up switch late with a weak pull-up, so an up pulse carries the
* same charge as an equal down pulse.
xgup  up  eni  gup  vdd vss seltrim_cp_nand2_late
xgupd upb enbi gupd vdd vss seltrim_cp_nor2
xgdn  dnb enbi gdn  vdd vss seltrim_cp_nor2
xgdnd dn  eni  gdnd vdd vss seltrim_cp_nand2

*==============================================================================
* Pump
*==============================================================================

* wide and 1 um long for a low drop and high output resistance
xpus nu    vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=20 l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
* low-Vt switch still turns on at the top of the range, narrow for
* little channel charge
xpuo vctrl gup  nu  vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
* equal to the output switch
xpud dump  gupd nu  vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
* twice the reference diode, 2 um long for output resistance
xnds nd    nbias vss vss sky130_fd_pr__nfet_01v8    w=8  l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
* small drop at 25 uA
xndo vctrl gdn  nd  vss sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
* equal to the output switch
xndd dump  gdnd nd  vss sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

*==============================================================================
* Replica bias
*==============================================================================

* copy of the up source
xprs nur   vbp  vdd vdd sky130_fd_pr__pfet_01v8     w=20 l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
* copy of the up switch, held on
xpro x     vss  nur vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
* copy of the down switch, held on
xnro x     vdd  ndr vss sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
* copy of the down source
xnrs ndr   nbias vss vss sky130_fd_pr__nfet_01v8    w=8  l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58

* The amplifier and the up source form a two-stage loop, so it is Miller
* compensated from vbp to the replica node with a nulling resistor.
xarp x vctrl vbp pbias vdd vss seltrim_cp_ota
* 0.5 pF Miller capacitor
xcm  vbp   xz  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* above 1/gm of the up source, moves the zero into the left half plane
xrz  xz    x   vss sky130_fd_pr__res_high_po w=0.35 l=9

*==============================================================================
* Dump buffer
*==============================================================================

xadb vctrl dump dump pbias vdd vss seltrim_cp_ota
* 0.25 pF sets the buffer's dominant pole and absorbs switching steps
xcd  dump  vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

*==============================================================================
* Loop filter
*==============================================================================

* two 1 pF halves of Cf
xcf1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
* two 1 pF halves of Cf
xcf2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25

*==============================================================================
* Preset ladder
*==============================================================================

* wide, about 0.2 unit on, cuts the ladder current outside preset
xplt l16 presetb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 0.2 unit on, cuts the ladder current outside preset
xnlb l0  preset  vss vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* Sixteen 1 kohm units and the two switches: taps 0 to 7 at 0.26 to 0.68
* of the supply. The ladder floats outside preset, so the tap tree follows
* vctrl and the off output gate leaks nothing.
* 1 kohm unit
xr16 l16 l15 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr15 l15 l14 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr14 l14 l13 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr13 l13 l12 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr12 l12 l11 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr11 l11 l10 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr10 l10 l9  vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr9  l9  l8  vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr8  l8  l7  vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr7  l7  l6  vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr6  l6  l5  vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr5  l5  l4  vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr4  l4  l3  vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr3  l3  l2  vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr2  l2  l1  vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 1 kohm unit
xr1  l1  l0  vss sky130_fd_pr__res_high_po w=1.41 l=3.1

*==============================================================================
* Tap select
*==============================================================================

xip0 p0 p0b vdd vss seltrim_cp_inv
xip1 p1 p1b vdd vss seltrim_cp_inv
xip2 p2 p2b vdd vss seltrim_cp_inv

xt0  l4  s01 p0b p0  vdd vss seltrim_cp_tg
xt1  l5  s01 p0  p0b vdd vss seltrim_cp_tg
xt2  l6  s23 p0b p0  vdd vss seltrim_cp_tg
xt3  l7  s23 p0  p0b vdd vss seltrim_cp_tg
xt4  l8  s45 p0b p0  vdd vss seltrim_cp_tg
xt5  l9  s45 p0  p0b vdd vss seltrim_cp_tg
xt6  l10 s67 p0b p0  vdd vss seltrim_cp_tg
xt7  l11 s67 p0  p0b vdd vss seltrim_cp_tg

xt01 s01 s03 p1b p1  vdd vss seltrim_cp_tg
xt23 s23 s03 p1  p1b vdd vss seltrim_cp_tg
xt45 s45 s47 p1b p1  vdd vss seltrim_cp_tg
xt67 s67 s47 p1  p1b vdd vss seltrim_cp_tg

xt03 s03 s07 p2b p2  vdd vss seltrim_cp_tg
xt47 s47 s07 p2  p2b vdd vss seltrim_cp_tg

xtout s07 vctrl preset presetb vdd vss seltrim_cp_tg

.ends seltrim_cp
