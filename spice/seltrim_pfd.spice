*------------------------------------------------------------------------------
* seltrim_pfd.spice
* Tri-state PFD with reset delay and lock window
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Gates
*------------------------------------------------------------------------------
.subckt seltrim_pfd_inv a y vdd vss wp=1 wn=0.5 l=0.15
* sized at the instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized at the instance
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_pfd_inv

.subckt seltrim_pfd_nand2 a b y vdd vss wp=1 wn=1
* parallel pull-up, sized at the instance
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* parallel pull-up, sized at the instance
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* stack of two, sized at the instance
xna y  a m   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* stack of two, sized at the instance
xnb m  b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_pfd_nand2

.subckt seltrim_pfd_nand3 a b c y vdd vss wp=1 wn=1.5
* parallel pull-up, sized at the instance
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* parallel pull-up, sized at the instance
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* parallel pull-up, sized at the instance
xpc y  c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* stack of three, sized at the instance
xna y  a m1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* stack of three, sized at the instance
xnb m1 b m2  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* stack of three, sized at the instance
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_pfd_nand3

.subckt seltrim_pfd_nor2 a b y vdd vss
* stack of two, 2x a unit pfet
xpa m  a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of two, 2x a unit pfet
xpb y  b m   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* parallel pull-down, unit
xna y  a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* parallel pull-down, unit
xnb y  b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends seltrim_pfd_nor2

* clear gate, y = not (a b + c + d); only its falling edge is timed
.subckt seltrim_pfd_aoi211 a b c d y vdd vss
* stack of three, release edge is not timed
xpc n1 c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of three, release edge is not timed
xpd n2 d n1  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of three, release edge is not timed
xpa y  a n2  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of three, release edge is not timed
xpb y  b n2  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset path, sets the reset pulse near 190 ps
xna y  a m   vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset path, sets the reset pulse near 190 ps
xnb m  b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* miss clear, not timed
xnc y  c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable clear, not timed
xnd y  d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends seltrim_pfd_aoi211

* always-on transmission gate, stands in for one inverter delay
.subckt seltrim_pfd_tg a y vdd vss
* sized to match the inverter it replaces
xp y vss a vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* sized to match the inverter it replaces
xn y vdd a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends seltrim_pfd_tg

*------------------------------------------------------------------------------
* Edge-triggered D flip-flop with clear, six NAND gates
*------------------------------------------------------------------------------
.subckt seltrim_pfd_dff ck d rb q qb vdd vss
* default size, off the timed paths
xg1 dl b      a  vdd vss seltrim_pfd_nand2
* clear to q runs through b as well as qb
xg2 a  ck rb  b  vdd vss seltrim_pfd_nand3 wp=3 wn=3
* default size, light load on the clock
xg3 b  ck dl  c  vdd vss seltrim_pfd_nand3
* default size, off the timed paths
xg4 c  d  rb  dl vdd vss seltrim_pfd_nand3
* light load on b
xg5 b  qb     q  vdd vss seltrim_pfd_nand2 wp=2 wn=2
* qb leads the clear and the outputs
xg6 q  c  rb  qb vdd vss seltrim_pfd_nand3 wp=3 wn=3
.ends seltrim_pfd_dff

*------------------------------------------------------------------------------
* Complementary output driver
*------------------------------------------------------------------------------
* The short path (inverter and pass gate) is timed to the long path (two
* inverters), so out and outb cross within a few ps.
.subckt seltrim_pfd_drv q out outb vdd vss
* light load on the flip-flop output
xa  q   na  vdd vss seltrim_pfd_inv wp=1 wn=0.5
* drives a pump switch gate of a few fF
xb  na  out vdd vss seltrim_pfd_inv wp=2 wn=1
* same as xa, drives the pump switch gate through the pass gate
xc  q   nc  vdd vss seltrim_pfd_inv wp=1 wn=0.5
* sized inside to match xb
xt  nc  outb vdd vss seltrim_pfd_tg
.ends seltrim_pfd_drv

*------------------------------------------------------------------------------
* Detector
*------------------------------------------------------------------------------
.subckt seltrim_pfd ref fb en miss up upb dn dnb inwin vdd vss

* phase flip-flops
xfu ref vdd clrb qu qub vdd vss seltrim_pfd_dff
xfd fb  vdd clrb qd qdb vdd vss seltrim_pfd_dff

* Reset and outputs take qb, which settles last on a set, so the lagging
* flip-flop is fully set before the clear and both pulses end together.
* drives the clear gate, the output driver and the window gate
xbu qub  pu   vdd vss seltrim_pfd_inv wp=4 wn=2
* drives the clear gate, the output driver and the window gate
xbd qdb  pd   vdd vss seltrim_pfd_inv wp=4 wn=2

* reset, cleared also by miss and by en low
* unit inverter
xeb en   enb  vdd vss seltrim_pfd_inv wp=1 wn=0.5
* sized inside for the reset pulse
xrn pu pd miss enb clrb vdd vss seltrim_pfd_aoi211
* window flip-flop data
xrb clrb both vdd vss seltrim_pfd_inv wp=1 wn=0.5

* outputs
xou pu up upb vdd vss seltrim_pfd_drv
xod pd dn dnb vdd vss seltrim_pfd_drv

* lock window: both edges seen within the window delay of the first
* fixed size, part of the window delay
xwa pu   pd  anyb vdd vss seltrim_pfd_nor2
* window delay
xw1 anyb w1  vdd vss seltrim_pfd_inv wp=1 wn=0.5
* long channel sets the window near 100 ps
xw2 w1   w2  vdd vss seltrim_pfd_inv wp=1 wn=0.5 l=0.25
* window delay
xw3 w2   wck vdd vss seltrim_pfd_inv wp=1 wn=0.5
* unit inverter
xwe en   enx vdd vss seltrim_pfd_inv wp=1 wn=0.5
* unit inverter
xwf enx  enr vdd vss seltrim_pfd_inv wp=1 wn=0.5
xfw wck both enr qw qwb vdd vss seltrim_pfd_dff
* light load on the flip-flop
xwo qw   wob vdd vss seltrim_pfd_inv wp=1 wn=0.5
* drives the logic input
xwp wob  inwin vdd vss seltrim_pfd_inv wp=2 wn=1

.ends seltrim_pfd
