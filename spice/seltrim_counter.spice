*------------------------------------------------------------------------------
* seltrim_counter.spice
* TSPC modulo-N counter with injection window
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Gates
*------------------------------------------------------------------------------
.subckt seltrim_counter_inv a y vdd vss wp=1 wn=0.5 l=0.15
* sized at the instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized at the instance
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_counter_inv

.subckt seltrim_counter_nand2 a b y vdd vss wp=1 wn=1
* parallel pull-up, sized at the instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* parallel pull-up, sized at the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* stack of two, sized at the instance
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* stack of two, sized at the instance
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_counter_nand2

.subckt seltrim_counter_nand3 a b c y vdd vss wp=1 wn=1.5
* parallel pull-up, sized at the instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* parallel pull-up, sized at the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* parallel pull-up, sized at the instance
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* stack of three, sized at the instance
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* stack of three, sized at the instance
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* stack of three, sized at the instance
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_counter_nand3

.subckt seltrim_counter_nor2 a b y vdd vss wp=2 wn=0.5
* stack of two, sized at the instance
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* stack of two, sized at the instance
xpb y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* parallel pull-down, sized at the instance
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* parallel pull-down, sized at the instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_counter_nor2

.subckt seltrim_counter_nor3 a b c y vdd vss
* stack of three, 3x a unit pfet
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stack of three, 3x a unit pfet
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stack of three, 3x a unit pfet
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* parallel pull-down, unit nfet
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* parallel pull-down, unit nfet
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* parallel pull-down, unit nfet
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends seltrim_counter_nor3

* y = not ((a or b) and c)
.subckt seltrim_counter_oai21 a b c y vdd vss
* stack of two, 2x a unit pfet
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* single pull-up, unit pfet
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xnc y c n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xna n a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xnb n b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_counter_oai21

* y = not ((a and b) or c)
.subckt seltrim_counter_aoi21 a b c y vdd vss
* stack of two, 2x a unit pfet
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpc y c m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit nfet
xna y a n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xnb n b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* single pull-down, unit nfet
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends seltrim_counter_aoi21

* y = not ((a and b) or (c and d))
.subckt seltrim_counter_aoi22 a b c d y vdd vss
* stack of two, 2x a unit pfet
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpc y c m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpd y d m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit nfet
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xnc y c n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xnd n2 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_counter_aoi22

* y = not ((a and b and c) or (d and e))
.subckt seltrim_counter_aoi32 a b c d e y vdd vss
* stack of two, 2x a unit pfet
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpc m c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpd y d m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpe y e m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of three, 3x a unit nfet
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stack of three, 3x a unit nfet
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stack of three, 3x a unit nfet
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stack of two, 2x a unit nfet
xnd y d n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xne n3 e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_counter_aoi32

* inverting majority, mirror carry gate
.subckt seltrim_counter_maji a b c y vdd vss
* stack of two, 2x a unit pfet
xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xp2 y b p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xp3 p2 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xp4 p2 b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xp5 y c p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit nfet
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xn3 y c n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xn4 n2 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xn5 n2 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_counter_maji

*------------------------------------------------------------------------------
* Storage
*------------------------------------------------------------------------------
* positive-edge TSPC flip-flop, qn is the third stage and q its inverse
.subckt seltrim_counter_tspc ck d qn q vdd vss
* unit pfet, stage 1
xp1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit pfet, stage 1
xp2 a ck x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit nfet, stage 1
xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* precharge, unit pfet
xp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, fast discharge of b
xn2 b a y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, fast discharge of b
xn3 y ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit pfet, stage 3
xp4 qn b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xn4 qn ck z vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack of two, 2x a unit nfet
xn5 z b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit inverter
* unit inverter keeps loads off the dynamic node
xq qn q vdd vss seltrim_counter_inv wp=1 wn=0.5
.ends seltrim_counter_tspc

* first two TSPC stages: pn is low while ck is high after an edge that saw d low, a holds not d
.subckt seltrim_counter_pulse ck d pn a vdd vss
* unit pfet, stage 1
xp1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit pfet, stage 1
xp2 a ck x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit nfet, stage 1
xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* precharge, pn drives three gate inputs
xp3 pn ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x for the heavier pn load
xn2 pn a y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x for the heavier pn load
xn3 y ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends seltrim_counter_pulse

* static latch, transparent while en is high
.subckt seltrim_counter_latch d en enb q vdd vss wp=1 wn=0.5
* unit clocked inverter, input
xp1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit clocked inverter, input
xp2 x enb p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit clocked inverter, input
xn2 x en n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* unit clocked inverter, input
xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum keeper, off while writing
xp3 p3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum keeper, off while writing
xp4 x en p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum keeper, off while writing
xn4 x enb n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum keeper, off while writing
xn3 n3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* unit inverter
* output driver, sized at the instance
xq x q vdd vss seltrim_counter_inv wp={wp} wn={wn}
.ends seltrim_counter_latch

*------------------------------------------------------------------------------
* Timeout stage, a scaled copy of one ring stage
*------------------------------------------------------------------------------
.subckt seltrim_counter_delay in out b0 b1 b2 pbias ib vdd vss k=1
* starving at k times the bias current, k sets the stage delay
xps sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w={8*k} l=1 ad={0.29*8*k} as={0.29*8*k} pd={2*(8*k+0.29)} ps={2*(8*k+0.29)}
* starving at k times the bias current, k sets the stage delay
xns sn ib vss vss sky130_fd_pr__nfet_01v8 w={4*k} l=1 ad={0.29*4*k} as={0.29*4*k} pd={2*(4*k+0.29)} ps={2*(4*k+0.29)}
* ring inverter scaled to 1/6 of its current
xpi out in sp vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.3 ad=0.49 as=0.49 pd=3.98 ps=3.98
* ring inverter scaled to 1/6 of its current
xni out in sn vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.2 as=0.2 pd=1.98 ps=1.98

* fixed part stands for the ring node's own load
xcf out vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* band bank at about 0.4 of the core's
xc0 out c0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1 out c1 sky130_fd_pr__cap_mim_m3_1 w=2 l=4
xc2 out c2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* switch widths scale with the cap as in the core
xs0 c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch widths scale with the cap as in the core
xs1 c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch widths scale with the cap as in the core
xs2 c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends seltrim_counter_delay

*------------------------------------------------------------------------------
* Counter
*------------------------------------------------------------------------------
.subckt seltrim_counter ck nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en ref_inj sel b0 b1 b2 fbn div miss ib
+ vdd vss

* ring tap, the same inverter as the dummies on cores 2 to 4
xck1 ck ckb1 vdd vss seltrim_counter_inv wp=0.84 wn=0.42
* light load on the tap inverter
xck2 ckb1 clk0 vdd vss seltrim_counter_inv wp=1.2 wn=0.6
* fanout of about three toward the clock driver
xck3 clk0 ckb3 vdd vss seltrim_counter_inv wp=2 wn=1
* drives every clock input but the wrap pulse
xck4 ckb3 clk vdd vss seltrim_counter_inv wp=6 wn=3
* light inverted clock, two loads
xck5 clk ckb2 vdd vss seltrim_counter_inv wp=1 wn=0.5

* reference
* light load on the reference net
xrf1 ref_inj refb vdd vss seltrim_counter_inv wp=1 wn=0.5
* drives the close gate, the close delay and the realignment flip-flop
xrf2 refb reft vdd vss seltrim_counter_inv wp=2 wn=1

* state, an up-count that wraps once it reaches the latched nsel
xs0 clk next0 s0n s0 vdd vss seltrim_counter_tspc
xs1 clk next1 s1n s1 vdd vss seltrim_counter_tspc
xs2 clk next2 s2n s2 vdd vss seltrim_counter_tspc

* wrap compare, s >= nsel as a borrow chain, so any start state wraps at once
xg0 s0n l0 g0 vdd vss seltrim_counter_nand2
xg1 s1 l1n g0 g1n vdd vss seltrim_counter_maji
xg2 s2n l2 g1n ge vdd vss seltrim_counter_maji
* unit inverter
xgi ge gen vdd vss seltrim_counter_inv wp=1 wn=0.5

* next state, cleared at the wrap, set to one when realigned or after a lost wrap edge
xx1 s1 s0n s1n s0 xnor1 vdd vss seltrim_counter_aoi22
xc1 s1 s0 c1n vdd vss seltrim_counter_nand2
* unit inverter
xc1i c1n c1 vdd vss seltrim_counter_inv wp=1 wn=0.5
xx2 s2 c1n s2n c1 xnor2 vdd vss seltrim_counter_aoi22
xn0 ge s0 forcen next0 vdd vss seltrim_counter_oai21
xn1 ge force xnor1 next1 vdd vss seltrim_counter_nor3
xn2 ge force xnor2 next2 vdd vss seltrim_counter_nor3

* realignment after injection is enabled
* wait is set at a wrap that enables injection and cleared on the edge that realigns
xw0 ge inj_en injn wait gon waitx vdd vss seltrim_counter_aoi32
* unit inverter
xw2 waitx waitd vdd vss seltrim_counter_inv wp=1 wn=0.5
* the held-high node of the flip-flop is waitn, so its clock glitch never clears seen
xw1 clk waitd waitn wait vdd vss seltrim_counter_tspc
* seen is set by a reference edge that finds wait high and cleared with wait, so a stale edge never realigns
xr0 reft waitn seenpn seena vdd vss seltrim_counter_pulse
xr1 seenpn seenb seen vdd vss seltrim_counter_nand2
xr2 seen wait seenb vdd vss seltrim_counter_nand2
xo0 ckb2 seen gon go vdd vss seltrim_counter_tspc
xa0 wait go skip forcen vdd vss seltrim_counter_aoi21
* unit inverter
xa1 forcen force vdd vss seltrim_counter_inv wp=1 wn=0.5

* wrap pulse, low while the tap is high after the wrap edge
xp0 clk0 gen wrapn wrap vdd vss seltrim_counter_pulse
* feedback edge straight from the tap inverter, gated by the held compare
* unit inverter
xfb0 wrap wrapb vdd vss seltrim_counter_inv wp=1 wn=0.5
* drives the detector input, kept small on the tap inverter
xfb1 ckb1 wrapb fbn vdd vss seltrim_counter_nor2 wp=2.5 wn=0.6
* drives seven latch enables
xle1 wrapn len vdd vss seltrim_counter_inv wp=2 wn=1
* unit inverter
xle2 len lenb vdd vss seltrim_counter_inv wp=2 wn=1

* ratio, band and enable latched during the wrap pulse
xl0 nsel0 len lenb l0 vdd vss seltrim_counter_latch
xl1 nsel1 len lenb l1 vdd vss seltrim_counter_latch
xl2 nsel2 len lenb l2 vdd vss seltrim_counter_latch
* unit inverter
xl1i l1 l1n vdd vss seltrim_counter_inv wp=1 wn=0.5
* unit inverter
xl2i l2 l2n vdd vss seltrim_counter_inv wp=1 wn=0.5
* band outputs drive about 100 fF of switch gates and wire
xlb0 bin0 len lenb b0 vdd vss seltrim_counter_latch wp=4 wn=2
xlb1 bin1 len lenb b1 vdd vss seltrim_counter_latch wp=4 wn=2
xlb2 bin2 len lenb b2 vdd vss seltrim_counter_latch wp=4 wn=2
xli inj_en len lenb inj vdd vss seltrim_counter_latch
* unit inverter
xlii inj injn vdd vss seltrim_counter_inv wp=1 wn=0.5

* divided clock, set at the wrap and cleared after 2 counts (N = 4) or 3 (N = 5 to 8)
xd0 s1 l2 s1n l2n xsl vdd vss seltrim_counter_aoi22
xd1 s2 xnor1 xsl divend vdd vss seltrim_counter_nor3
* unit inverter
xd2 divend divendn vdd vss seltrim_counter_inv wp=1 wn=0.5
xp1 clk divendn clrn divarm vdd vss seltrim_counter_pulse
xd3 wrapn divqb divq vdd vss seltrim_counter_nand2
xd4 divq clrn divqb vdd vss seltrim_counter_nand2
* unit inverter
xd5 divq divb vdd vss seltrim_counter_inv wp=1 wn=0.5
* drives the logic input and its wire
xd6 divb div vdd vss seltrim_counter_inv wp=2 wn=1

* wrap armed one cycle ahead: the compare of the next state, registered with the state
* unit inverter
xa2 next0 next0n vdd vss seltrim_counter_inv wp=1 wn=0.5
* unit inverter
xa3 next2 next2n vdd vss seltrim_counter_inv wp=1 wn=0.5
xa4 next0n l0 h0 vdd vss seltrim_counter_nand2
xa5 next1 l1n h0 h1n vdd vss seltrim_counter_maji
xa6 next2n l2 h1n armd vdd vss seltrim_counter_maji
xa7 clk armd armn arm vdd vss seltrim_counter_tspc

* injection window, opens while ring and reference are both low, closes once both are high
xe0 arm inj waitn enwn vdd vss seltrim_counter_nand3
* unit inverter
xe1 enwn enw vdd vss seltrim_counter_inv wp=1 wn=0.5
* strong pull-down, it opens the window on the tap's falling edge
xe2 ckb1 enw refb openn vdd vss seltrim_counter_nand3 wp=1 wn=3
* drives core 1's select inverter and mux enables directly, to open early
xe4 openn selqb sel vdd vss seltrim_counter_nand2 wp=6 wn=6
* drives the large select gate
xe5 sel closen toutn selqb vdd vss seltrim_counter_nand3 wp=4 wn=4

* an early reference can leave the ring tap low, so the reference alone closes the window one starved stage later
xe3 clk reft refd closen vdd vss seltrim_counter_aoi21
xe6 reft refdn b0 b1 b2 pbias ib vdd vss seltrim_counter_delay k=2
* unit inverter
xe7 refdn refd vdd vss seltrim_counter_inv wp=1 wn=0.5

* lost wrap edge: the reference closed the window before the ring tap rose, so the next edge counts twice
xk0 clk sel riseqn vdd vss seltrim_counter_nand2
xk1 riseqn riseqb riseq vdd vss seltrim_counter_nand2
xk2 riseq openn riseqb vdd vss seltrim_counter_nand2
xk3 refd sel riseqb killn vdd vss seltrim_counter_nand3
xk4 killn skipqb skip vdd vss seltrim_counter_nand2
xk5 skip ckb2 skipqb vdd vss seltrim_counter_nand2

* timeout, three starved stages at about 1.3 ring periods in total
* 1x copy of the bias into the PMOS diode
xtb1 pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode as in the core
xtb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1 sel t1 b0 b1 b2 pbias ib vdd vss seltrim_counter_delay k=2
xt2 t1 t2 b0 b1 b2 pbias ib vdd vss seltrim_counter_delay k=2
xt3 t2 t3 b0 b1 b2 pbias ib vdd vss seltrim_counter_delay k=2
* unit inverter
xt4 t3 tx vdd vss seltrim_counter_inv wp=1 wn=0.5
* a window already closed lets the chain run out without a timeout
xt5 tx sel toutn vdd vss seltrim_counter_nand2

* miss, set by the timeout, cleared when the next window opens or with div
xm0 toutn missqb missq vdd vss seltrim_counter_nand2
xm1 missq openn clrn missqb vdd vss seltrim_counter_nand3
* unit inverter
xm2 missq missb vdd vss seltrim_counter_inv wp=1 wn=0.5
* drives the detector's clear input
xm3 missb miss vdd vss seltrim_counter_inv wp=2 wn=1

.ends seltrim_counter
