*------------------------------------------------------------------------------
* seltrim_refin.spice
* Reference input buffer with 5-bit detector trim
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Inverter
*------------------------------------------------------------------------------
.subckt seltrim_refin_inv a y vdd vss wp=1 wn=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_refin_inv

*------------------------------------------------------------------------------
* Trim unit
*------------------------------------------------------------------------------
* Gate capacitor on the trim node with its own bit inverter. While the bit is
* high the inverter holds the channel at vss, so the gate stays inverted over
* the timed fall from vdd to the receiver's threshold. While it is low the
* channel side sits at vdd and only overlap and depletion charge are left.
.subckt seltrim_refin_unit t g vdd vss units=1
xp  sd t  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xn  sd t  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
xc  sd g  sd  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.71 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
.ends seltrim_refin_unit

*------------------------------------------------------------------------------
* Reference input
*------------------------------------------------------------------------------
.subckt seltrim_refin ref t0 t1 t2 t3 t4 ref_inj ref_pfd ref_clk vdd vss

* input squaring
* light load on the pad net
xin   ref   na    vdd vss seltrim_refin_inv wp=3  wn=1.5
* drives the injection and logic branches
xbf   na    nb    vdd vss seltrim_refin_inv wp=4  wn=2

* injection branch
* fanout of about 2 from the shared buffer
xi1   nb    ni1   vdd vss seltrim_refin_inv wp=4  wn=2
* drives 20 fF and the 100 um wire with edges near 60 ps
xi2   ni1   ni2   vdd vss seltrim_refin_inv wp=12 wn=6

* 100 um met3 to the core 1 mux and the counter, pi model (estimated wire load)
cwi1  ni2   vss   7.5f
rwi   ni2   ref_inj 16
cwi2  ref_inj vss 7.5f

* logic branch
* minimum load on the input stage
xc1   nb    nc1   vdd vss seltrim_refin_inv wp=1  wn=0.5
* drives 20 fF of logic input
xc2   nc1   ref_clk vdd vss seltrim_refin_inv wp=4 wn=2

*------------------------------------------------------------------------------
* Detector branch
*------------------------------------------------------------------------------
* pre-driver, fanout of 2
xd1   na    nd1   vdd vss seltrim_refin_inv wp=4  wn=2
* strong, so that its on-resistance stays a small part of the RC
xd2   nd1   nd2   vdd vss seltrim_refin_inv wp=8  wn=4

* RC trim node, falling on the reference's rising edge
* The xhigh_po piece has a negative temperature coefficient and cancels the
* high_po piece's positive one, so the step does not grow at 125 C.
xr1   nd2   nr    vss sky130_fd_pr__res_high_po w=0.69 l=5
xr2   nr    nt    vss sky130_fd_pr__res_xhigh_po w=2 l=0.55

* binary trim bank, 2^k identical units a bit
xu0   t0    nt    vdd vss seltrim_refin_unit units=1
xu1   t1    nt    vdd vss seltrim_refin_unit units=2
xu2   t2    nt    vdd vss seltrim_refin_unit units=4
xu3   t3    nt    vdd vss seltrim_refin_unit units=8
xu4   t4    nt    vdd vss seltrim_refin_unit units=16

* Receiver skewed to a low threshold on purpose. Its threshold follows the
* nfet, which shortens the step at the slow corner and lengthens it at the
* fast one, against the resistor's spread.
xp1   nt    np1   vdd vss seltrim_refin_inv wp=1  wn=2.7
xp2   np1   np2   vdd vss seltrim_refin_inv wp=3  wn=1.5
* drives the 250 um wire to the detector, as the counter drives fbn
xp3   np2   ref_pfd vdd vss seltrim_refin_inv wp=8 wn=4

.ends seltrim_refin
