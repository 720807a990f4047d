*------------------------------------------------------------------------------
* seltrim_refin.spice
* Reference input buffer with trimmed detector branch
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Inverter
*------------------------------------------------------------------------------
.subckt seltrim_refin_inv a y vdd vss wp=1 wn=0.5
* sized at the instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* sized at the instance
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends seltrim_refin_inv

*------------------------------------------------------------------------------
* Reference input
*------------------------------------------------------------------------------
.subckt seltrim_refin ref t0 t1 t2 t3 ref_inj ref_pfd ref_clk vdd vss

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

* detector branch, fixed lag then RC trim delay
* The fixed lag matches the counter's delay from the ring's edge to fbn,
* so that trim code 8 zeroes the error of the injected edge at the mux.
* minimum inverter into 4 fF
xd1   na    nd1   vdd vss seltrim_refin_inv wp=1  wn=0.5
* 4 fF load sets the lag
xcd1  nd1   vss   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.4
* as the first
xd2   nd1   nd2   vdd vss seltrim_refin_inv wp=1  wn=0.5
* 4 fF load sets the lag
xcd2  nd2   vss   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.4
* strong driver so that the poly resistor sets the trim slope
xp1   nd2   np1   vdd vss seltrim_refin_inv wp=4  wn=2
* poly sets the RC, less spread than a starved driver
xr    np1   nt    vss sky130_fd_pr__res_high_po w=1.41 l=1.5

* fixed part of the lag against ref_inj
xcf   nt    vss   sky130_fd_pr__cap_mim_m3_1 w=3 l=2.7

* binary trim bank, switch width scales with its unit count
* unit 1.9 um x 1 um, about 3.8 fF
xc0   nt    nb0   sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1
* 2 units
xc1b  nt    nb1   sky130_fd_pr__cap_mim_m3_1 w=1.9 l=2
* 4 units
xc2b  nt    nb2   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=2
* 8 units
xc3b  nt    nb3   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=4
* 1 um keeps Ron Cu well under the RC step
xs0   nb0   t0    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2x for 2 units
xs1   nb1   t1    vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4x for 4 units
xs2   nb2   t2    vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8x for 8 units
xs3   nb3   t3    vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* restore the slow RC edge
xp2   nt    np2   vdd vss seltrim_refin_inv wp=2  wn=1
* drives the detector input
xp3   np2   ref_pfd vdd vss seltrim_refin_inv wp=4 wn=2

.ends seltrim_refin
