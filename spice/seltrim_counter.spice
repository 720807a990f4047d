*------------------------------------------------------------------------------
* seltrim_counter.spice
* TSPC modulo-N counter, window, hold and ring count
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Gates
*------------------------------------------------------------------------------
.subckt seltrim_counter_inv a y vdd vss wp=1 wn=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_counter_inv

.subckt seltrim_counter_nand2 a b y vdd vss wp=1 wn=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a m   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_counter_nand2

.subckt seltrim_counter_nand3 a b c y vdd vss wp=1 wn=1.5
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y  c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y  a m1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_counter_nand3

.subckt seltrim_counter_nand4 a b c d y vdd vss wp=1 wn=2
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y  c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpd y  d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y  a m1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb m1 b m2  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc m2 c m3  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnd m3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_counter_nand4

.subckt seltrim_counter_nor2 a b y vdd vss wp=2 wn=0.5
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b m   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_counter_nor2

* y = not (c1 c2 z (inj + hs)), the window's opening
.subckt seltrim_counter_open c1 c2 z inj hs y vdd vss
* four in series, 6x a unit nfet, the tap input nearest the output
xn1 y  c1  a1  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 a1 c2  a2  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 a2 z   a3  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xni a3 inj vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnh a3 hs  vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* unit pfets, two in series for the or
xp1 y  c1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y  c2  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 y  z   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi b1 inj vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph y  hs  b1  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends seltrim_counter_open

* y = not (sel runb + hs z ck refb), the hold window, set by the start's
* opening ahead of sel and then kept by it
.subckt seltrim_counter_holdwin sel runb hs z ck refb y vdd vss
* two in series, 4x a unit nfet
xna y  sel  a1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb a1 runb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four in series, 6x a unit nfet, for the fast set
xnc y  ck   b1  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd b1 hs   b2  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xne b2 z    b3  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnf b3 refb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* two in series, unit pfets
xpa c1 sel  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb c1 runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y  ck   c1  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd y  hs   c1  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe y  z    c1  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf y  refb c1  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_counter_holdwin

*------------------------------------------------------------------------------
* Storage
*------------------------------------------------------------------------------
* positive-edge TSPC flip-flop with the next bit 0 as its first stage,
* qn = not (s0b (zb + n0) hb) after the edge, the new s0b
.subckt seltrim_counter_bit0 ck hb zb n0 qn vdd vss
* three in series, 3x a unit nfet
xna  a   qn  a1  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnz  a1  zb  a2  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnn  a1  n0  a2  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnh  a2  hb  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* up to three in series with the clock, 2x a unit pfet there
xpq  x   qn  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpz  c1  zb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn  x   n0  c1  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph  x   hb  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc  a   ck  x   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stages 2 and 3, unit devices but a 2x pull-up on qn, whose rise sets zero
xp3  b   ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2  b   a   y   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3  y   ck  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4  qn  b   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4  qn  ck  t   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5  t   b   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_counter_bit0

* the same for bit 1, qn = not ((s1 s0 + s1b s0b (s2 + n1)) hb)
.subckt seltrim_counter_bit1 ck hb s0 s0b s1 s2 n1 qn vdd vss
* up to four in series, 4x a unit nfet
xna1 a   s1  a1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna0 a1  s0  h   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 a   qn  b1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb0 b1  s0b b2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 b2  s2  h   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbn b2  n1  h   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh  h   hb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* up to four in series with the clock, 3x a unit pfet, the clock 2x
xpa1 c1  s1  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa0 c1  s0  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb1 x   qn  c1  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb0 x   s0b c1  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb2 c2  s2  c1  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpbn x   n1  c2  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph  x   hb  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc  a   ck  x   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stages 2 and 3, unit devices but a 2x pull-up on qn, whose rise sets zero
xp3  b   ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2  b   a   y   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3  y   ck  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4  qn  b   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4  qn  ck  t   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5  t   b   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_counter_bit1

* the same for bit 2, qn = not ((s2 (s1 + s0) + z n2) hb)
.subckt seltrim_counter_bit2 ck hb s0 s1 s2 z n2 qn vdd vss
* three in series, 3x a unit nfet
xna2 a   s2  a1  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna1 a1  s1  h   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna0 a1  s0  h   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnz  a   z   a2  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnn  a2  n2  h   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnh  h   hb  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* up to four in series with the clock, 3x a unit pfet, the clock 2x
xpa2 c1  s2  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa1 c2  s1  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa0 c1  s0  c2  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpz  x   z   c1  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpn  x   n2  c1  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xph  x   hb  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc  a   ck  x   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stages 2 and 3, unit devices but a 2x pull-up on qn, whose rise sets zero
xp3  b   ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2  b   a   y   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3  y   ck  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4  qn  b   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4  qn  ck  t   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5  t   b   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_counter_bit2

* positive-edge TSPC flip-flop, qn = not d after the edge, no output buffer
.subckt seltrim_counter_tspcn ck d qn vdd vss
* stage 1, unit devices
xp1 x  d  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp2 a  ck x   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn1 a  d  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 2, precharged, unit devices
xp3 b  ck vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn2 b  a  y   vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn3 y  ck vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* stage 3, two in series below
xp4 qn b  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn4 qn ck z   vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn5 z  b  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends seltrim_counter_tspcn

* the same with q = d, which keeps loads off the dynamic qn
.subckt seltrim_counter_tspc ck d qn q vdd vss
xff ck d qn vdd vss seltrim_counter_tspcn
xq  qn q vdd vss seltrim_counter_inv
.ends seltrim_counter_tspc

* first two TSPC stages: a = not d, held while ck is high, and pn low while ck
* is high after an edge that saw d low
.subckt seltrim_counter_pulse ck d pn a vdd vss
xp1 x  d  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp2 a  ck x   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn1 a  d  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2x, pn drives six gates
xp3 pn ck vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn2 pn a  y   vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn3 y  ck vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends seltrim_counter_pulse

* clocked-inverter latch, transparent while en is high. Node x holds not d
* dynamically, and the wrap refreshes it every N ring periods.
.subckt seltrim_counter_latch d en enb q x vdd vss wp=1 wn=0.5
xp1 p1 d   vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp2 x  enb p1  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn2 x  en  n1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 n1 d   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq  x  q vdd vss seltrim_counter_inv wp={wp} wn={wn}
.ends seltrim_counter_latch

*------------------------------------------------------------------------------
* Starved stage, a scaled copy of one ring stage
*------------------------------------------------------------------------------
.subckt seltrim_counter_delay in out b0 b1 b2 pbias ib vdd vss k=1
* starving at k times the bias current, k sets the delay
xps sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w={8*k} l=1 ad={0.29*8*k} as={0.29*8*k} pd={2*(8*k+0.29)} ps={2*(8*k+0.29)}
xns sn ib    vss vss sky130_fd_pr__nfet_01v8 w={4*k} l=1 ad={0.29*4*k} as={0.29*4*k} pd={2*(4*k+0.29)} ps={2*(4*k+0.29)}
* ring inverter scaled to 1/6 of its current
xpi out in sp  vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.3 ad=0.49 as=0.49 pd=3.98 ps=3.98
xni out in sn  vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.2  as=0.2  pd=1.98 ps=1.98

* fixed part for the ring node, band bank at about 0.4 of the core's
xcf out vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xc0 out c0  sky130_fd_pr__cap_mim_m3_1 w=2   l=2
xc1 out c1  sky130_fd_pr__cap_mim_m3_1 w=2   l=4
xc2 out c2  sky130_fd_pr__cap_mim_m3_1 w=4   l=4
* switch widths scale with the cap as in the core
xs0 c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1 c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xs2 c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends seltrim_counter_delay

*------------------------------------------------------------------------------
* Counter
*------------------------------------------------------------------------------
.subckt seltrim_counter ck nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en ref_inj sel hold b0 b1 b2 fbn div
+ miss rc0 rc1 rc2 rc3 late ib vdd vss

* ring tap, the same inverter as the dummies on cores 2 to 4, lightly loaded
xck1 ck    ckb1 vdd vss seltrim_counter_inv wp=0.84 wn=0.42
* clock chain, fanout of about three a stage
xck2 ckb1  o1f  vdd vss seltrim_counter_inv wp=2    wn=1
xck3 o1f   ckb2 vdd vss seltrim_counter_inv wp=4    wn=2
xck4 ckb2  clk  vdd vss seltrim_counter_inv wp=8    wn=4
* reference, two inverters as on the tap side for the early/late latch
xrf1 ref_inj refb vdd vss seltrim_counter_inv
xrf2 refb    refc vdd vss seltrim_counter_inv wp=2 wn=1

* Down count from nsel, loaded when it reaches 0. It is cleared while a start
* waits for its window, so the tap's rise in the hold loads nsel and the count
* runs from the release. Each bit's next-state gate is the first stage of its
* flip-flop, which therefore stores the complement.
xs0 clk hsb zb nsel0 s0b           vdd vss seltrim_counter_bit0
xs1 clk hsb s0 s0b s1 s2 nsel1 s1b vdd vss seltrim_counter_bit1
xs2 clk hsb s0 s1 s2 z nsel2 s2b   vdd vss seltrim_counter_bit2
* 2x, each bit drives about 10 to 13 um of next-state and zero gates
xi0 s0b s0                         vdd vss seltrim_counter_inv wp=2 wn=1
xi1 s1b s1                         vdd vss seltrim_counter_inv wp=2 wn=1
xi2 s2b s2                         vdd vss seltrim_counter_inv wp=2 wn=1
* Zero is taken from the stored complements, one gate after the flip-flops.
* Through the inverters it came 140 ps later and missed the wrap at 1.4 GHz.
xzb s0b s1b s2b zb                 vdd vss seltrim_counter_nand3
* 2x, z drives the window, hold window and bit 2 gates
xz  zb z                           vdd vss seltrim_counter_inv wp=2 wn=1

* wrap: z held through the wrap edge, and a pulse while the tap is high after it
xw0 o1f   zb wrapn wrap vdd vss seltrim_counter_pulse
* drives the logic input, its wire and the four latch enables
xw2 wrapn div           vdd vss seltrim_counter_inv wp=2 wn=1

* feedback edge, the tap's rising edge at the wrap
xf0 o1f   wrap fbxb     vdd vss seltrim_counter_nand2 wp=2 wn=2
* as refin's ref_pfd driver, for the same 250 um of met2 (37.5 fF, 223 ohm)
xf1 fbxb  fbn           vdd vss seltrim_counter_inv   wp=6 wn=3

* band and injection enable, latched during the wrap pulse
* band outputs drive about 100 fF of switch gates and wire, inj two gates
xlb0 bin0   div wrapn b0  b0x  vdd vss seltrim_counter_latch wp=4 wn=2
xlb1 bin1   div wrapn b1  b1x  vdd vss seltrim_counter_latch wp=4 wn=2
xlb2 bin2   div wrapn b2  b2x  vdd vss seltrim_counter_latch wp=4 wn=2
xli  inj_en div wrapn inj injn vdd vss seltrim_counter_latch

*------------------------------------------------------------------------------
* Injection window
*------------------------------------------------------------------------------
* Opens in the last count, or at a start, while tap and reference are both low,
* straight from the tap inverter, because the opening delay sets how early a
* reference can still be injected. 4-high stack at 6x a unit nfet.
xo0 ckb1 refb z inj hs openn vdd vss seltrim_counter_open
* drives core 1's select inverter and mux enables
xo1 openn selqb sel       vdd vss seltrim_counter_nand2 wp=6 wn=6
* 3x, selqb drives the 12 um select gate
xo2 sel closen toutn selqb vdd vss seltrim_counter_nand3 wp=3 wn=3
* Closes once the tap and the reference are both high, the reference through
* one starved stage of about 1.5 ring stages. Closing at once cut core 1's
* injected fall while its select inverter turned the ring branch on.
xo3 o1f refd closen      vdd vss seltrim_counter_nand2
xo4 refb refd b0 b1 b2 pbias ib vdd vss seltrim_counter_delay k=3.5

* timeout, one starved stage at about 1.2 ring periods (k = 0.5), counted only
* while the reference is still low, so a late reference whose window is still
* closing is no miss
* 1x copy of the bias into the PMOS diode, as in the core
xtb1 pbias ib    vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xtb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1 sel t1 b0 b1 b2 pbias ib vdd vss seltrim_counter_delay k=0.5
xt2 t1 tx               vdd vss seltrim_counter_inv
xt3 tx sel run refb toutn vdd vss seltrim_counter_nand4 wn=1
* miss, set by the timeout and cleared when the next window opens. The
* detector's clear inverter hangs on the latch itself.
xm0 toutn missqb miss   vdd vss seltrim_counter_nand2
xm1 miss openn missqb   vdd vss seltrim_counter_nand2

*------------------------------------------------------------------------------
* Hold and release at a start
*------------------------------------------------------------------------------
* run takes inj as each window closes and is cleared while inj is low, unit gates
xh0 selqb injn runq     vdd vss seltrim_counter_tspcn
xh1 runq inj runb       vdd vss seltrim_counter_nand2
xh2 runb run            vdd vss seltrim_counter_inv
* start pending: inj_en high, no release yet and the window still closed
xh5 inj_en runb selqb hsb vdd vss seltrim_counter_nand3
xh6 hsb hs              vdd vss seltrim_counter_inv
xh3 sel runb hs z ckb2 refb holdwinb vdd vss seltrim_counter_holdwin
* The release edge is the pull-down, gated by ref_inj itself so that cores 2
* to 4 leave the hold one gate after core 1 takes the reference. The pull-up
* drives 750 um of met2 and three select inputs (about 250 fF) within the
* tap's low phase.
xh4 ref_inj holdwinb hold vdd vss seltrim_counter_nor2 wp=20 wn=6

*------------------------------------------------------------------------------
* Early/late latch
*------------------------------------------------------------------------------
* Samples core 1's own edge, two inverters after its tap, at each reference
* edge. The mux's ring input moves only two ring stages after an injected
* edge, so the sample is of the natural edge. The clock takes two more
* inverters after refc (2x), which match the tap inverter's load from the
* window gate and centre the latch. Unit flip-flop.
xe1 refc  lateck1       vdd vss seltrim_counter_inv wp=2 wn=1
xe2 lateck1 lateck      vdd vss seltrim_counter_inv wp=2 wn=1
xe0 lateck o1f lateqn late vdd vss seltrim_counter_tspc

*------------------------------------------------------------------------------
* Gray count of the tap's rising edges
*------------------------------------------------------------------------------
* Two twisted pairs and a toggle: rc0 and x step on the tap, rc1 on x rising,
* rc2 and rc3 on x falling, so one bit moves a ring edge. The pairs keep any
* start state, and the count runs down unless x = rc1 xor rc2 xor rc3 at the
* start, so the start must be set. Unit flip-flops.
xga clk  gxn gan rc0 vdd vss seltrim_counter_tspc
xgb clk  rc0 gxn gx  vdd vss seltrim_counter_tspc
xg1 gx   g1n g1n rc1 vdd vss seltrim_counter_tspc
xgc gxn  gdn gcn rc2 vdd vss seltrim_counter_tspc
xgd gxn  rc2 gdn rc3 vdd vss seltrim_counter_tspc
.ends seltrim_counter
