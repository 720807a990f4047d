seltrim array under injection
*------------------------------------------------------------------------------
* array.sp
* Injected array at 600 MHz, steady and stepped reference
*------------------------------------------------------------------------------
.include ../spice/seltrim_core.spice
.include ../spice/seltrim_array.spice
.include ../spice/seltrim_v2i.spice
.include ../spice/seltrim_outbuf.spice

* Reference 75 MHz, ring 600 MHz (N = 8) in band 1, where vctrl_free runs free near 600 MHz
* at tt 25 C. From rising edge 12 on, the reference is late by step.
.param tref=13.3333n tring={tref/8} tfirst=2n step=0
.param vctrl_free=0.905
.option method=trap

*------------------------------------------------------------------------------
* Supplies and static controls
*------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vctrl vcsrc 0 {vctrl_free}
rctrl vcsrc vctrl 1k
ven   ensrc 0 {vdd}
ren   ensrc en 1k
vb0   b0src 0 {vdd}
vb1   b1src 0 0
vb2   b2src 0 0
rb0   b0src b0 1k
rb1   b1src b1 1k
rb2   b2src b2 1k

*------------------------------------------------------------------------------
* Reference through a minimum inverter pair
*------------------------------------------------------------------------------
* edges 1 to 11, then the rest of the train shifted by step
vrefa refa 0 pulse(0 {vdd} {tfirst} 50p 50p {tref/2-50p} {tref} 11)
vrefb refsrc refa pulse(0 {vdd} {tfirst+11*tref+step} 50p 50p {tref/2-50p} {tref})
xrp1 refb refsrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn1 refb refsrc 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp2 ref_inj refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn2 ref_inj refb 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Window opens 0.45 ring period before each reference edge, while ref and o1 are low, and
* closes 0.35 ring period after it, once both are high and before o1 falls again.
vsel  selsrc 0 pulse(0 {vdd} {tfirst-0.45*tring} 80p 80p {0.8*tring-80p} {tref})
rsel  selsrc sel 2k

* Every core starts from one in-phase state with only its mux out of step. Without it, a cold
* array can sit near its balanced operating point for several cycles.
.ic v(xarray.m1)={vdd} v(xarray.a1)=0 v(xarray.oc1)={vdd}
.ic v(xarray.m2)={vdd} v(xarray.a2)=0 v(xarray.oc2)={vdd}
.ic v(xarray.m3)={vdd} v(xarray.a3)=0 v(xarray.oc3)={vdd}
.ic v(xarray.m4)={vdd} v(xarray.a4)=0 v(xarray.oc4)={vdd}

*------------------------------------------------------------------------------
* Array, bias and loads
*------------------------------------------------------------------------------
xv2i   vctrl en ib1 ib2 ib3 ib4 vdd 0 seltrim_v2i
xarray ref_inj sel b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd 0 seltrim_array

xbuf1 o1 clk1 vdd 0 seltrim_outbuf
xbuf2 o2 clk2 vdd 0 seltrim_outbuf
xbuf3 o3 clk3 vdd 0 seltrim_outbuf
xbuf4 o4 clk4 vdd 0 seltrim_outbuf
cclk1 clk1 0 100f
cclk2 clk2 0 100f
cclk3 clk3 0 100f
cclk4 clk4 0 100f

* counter input stand-in on every tap
xtp1 t1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn1 t1 o1 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp2 t2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn2 t2 o2 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp3 t3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn3 t3 o3 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp4 t4 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn4 t4 o4 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
ct1 t1 0 2f
ct2 t2 0 2f
ct3 t3 0 2f
ct4 t4 0 2f

*------------------------------------------------------------------------------
* Runs A (steady) and B (20 ps step at edge 12), 20 reference cycles each
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let vctrl_v = @vctrl[dc]
echo "vctrl_v = $&vctrl_v"
echo "step_ps = 20"
echo "step_edge = 12"

* 30 ps steps, 55 a ring cycle
tran 30p 268.67n 0 30p
wrdata array_a.txt v(ref_inj) v(sel) v(clk1) v(clk2) v(clk3) v(clk4)
destroy all

alterparam step=20p
reset
tran 30p 268.67n 0 30p
wrdata array_b.txt v(ref_inj) v(sel) v(clk1) v(clk2) v(clk3) v(clk4)
.endc
.end
