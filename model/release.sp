Seltrim hold and in-phase release of the array
*------------------------------------------------------------------------------
* release.sp
* Release error and feedback delay at a start
*------------------------------------------------------------------------------
.include ../spice/seltrim_core.spice
.include ../spice/seltrim_array.spice
.include ../spice/seltrim_counter.spice
.include ../spice/seltrim_refin.spice
.include ../spice/seltrim_pfd.spice
.include ../spice/seltrim_v2i.spice
.include ../spice/seltrim_outbuf.spice

* The ring runs free for two wraps, then inj_en rises, the counter holds all four
* cores from the tap's next fall and releases them on the following reference edge.
.param tfirst=5n tref=13.3333n tinj=30n vc=0.9 bb0=1 bb1=0 bb2=0
.option method=trap
*------------------------------------------------------------------------------
* Supplies and controls through 1 kohm
*------------------------------------------------------------------------------
* vdd feeds the IP alone, vbench the reference driver
vdd    vdd    0 {vdd}
vbench vb     0 {vdd}

* N = 8, band from bb0 to bb2, trim code 8, vctrl from vc
vhi    hi     0 {vdd}
vbb0   bsrc0  0 {vdd*bb0}
vbb1   bsrc1  0 {vdd*bb1}
vbb2   bsrc2  0 {vdd*bb2}
vinj   injsrc 0 pwl(0 0 {tinj} 0 {tinj+100p} {vdd})
vctrl  vcsrc  0 {vc}
rn0    hi     nsel0   1k
rn1    hi     nsel1   1k
rn2    hi     nsel2   1k
rb0    bsrc0  bin0    1k
rb1    bsrc1  bin1    1k
rb2    bsrc2  bin2    1k
rt0    0      t0      1k
rt1    0      t1      1k
rt2    0      t2      1k
rt3    hi     t3      1k
rinj   injsrc inj_en  1k
rbias  hi     bias_en 1k
rcpen  hi     cp_en   1k
rctrl  vcsrc  vctrl   1k

*------------------------------------------------------------------------------
* Reference through an inverter pair into the reference input
*------------------------------------------------------------------------------
vref   refsrc 0    pulse(0 {vdd} {tfirst} 50p 50p {tref/2-50p} {tref})
xrp1   refb   refsrc vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1   refb   refsrc 0  0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2   ref    refb   vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2   ref    refb   0  0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrefin ref t0 t1 t2 t0 t3 ref_inj ref_pfd ref_clk vdd 0 seltrim_refin

* 100 um of met3 from the reference input to core 1, estimated
cwri1  ref_inj    0 7.5f
rwri   ref_inj    ref_inj_c1 16
cwri2  ref_inj_c1 0 7.5f

*------------------------------------------------------------------------------
* Array, bias, counter and detector
*------------------------------------------------------------------------------
xv2i   vctrl bias_en ib1 ib2 ib3 ib4 vdd 0 seltrim_v2i
xarray ref_inj_c1 sel hold b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd 0 seltrim_array
xcnt   o1 nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en ref_inj_c1 sel hold b0 b1 b2 fbn div miss rc0 rc1 rc2 rc3
+      late ib1 vdd 0 seltrim_counter
xpfd   ref_pfd fbn cp_en miss up upb dn dnb inwin vdd 0 seltrim_pfd

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
xbuf1  o1 clk1 vdd 0 seltrim_outbuf
xbuf2  o2 clk2 vdd 0 seltrim_outbuf
xbuf3  o3 clk3 vdd 0 seltrim_outbuf
xbuf4  o4 clk4 vdd 0 seltrim_outbuf
cclk1  clk1 0 100f
cclk2  clk2 0 100f
cclk3  clk3 0 100f
cclk4  clk4 0 100f

* tap dummies, the counter's input inverter
xd2p   dummy2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2n   dummy2 o2 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p   dummy3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3n   dummy3 o3 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4p   dummy4 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4n   dummy4 o4 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* logic inputs and pump switch gates, estimated
cdiv   div     0 10f
crclk  ref_clk 0 10f
cwin   inwin   0 10f
cup    up      0 5f
cupb   upb     0 5f
cdn    dn      0 5f
cdnb   dnb     0 5f
crc0   rc0     0 10f
crc1   rc1     0 10f
crc2   rc2     0 10f
crc3   rc3     0 10f
clate  late    0 10f

*------------------------------------------------------------------------------
* Defined start
*------------------------------------------------------------------------------
* Rings in phase with the tap low, as in the loop bench.
.ic v(xarray.m1) = {vdd} v(xarray.a1) = 0 v(o1) = 0
.ic v(xarray.m2) = {vdd} v(xarray.a2) = 0 v(o2) = 0
.ic v(xarray.m3) = {vdd} v(xarray.a3) = 0 v(o3) = 0
.ic v(xarray.m4) = {vdd} v(xarray.a4) = 0 v(o4) = 0

* Counter at count 2 with the window closed, inj latched low, no release yet,
* the band latched and the ring count at 0.
.ic v(xcnt.s0) = 0 v(xcnt.s0b) = {vdd} v(xcnt.s1) = {vdd} v(xcnt.s1b) = 0 v(xcnt.s2) = 0 v(xcnt.s2b) = {vdd}
.ic v(xcnt.injn) = {vdd} v(xcnt.runq) = 0 v(miss) = 0 v(xcnt.missqb) = {vdd}
.ic v(sel) = 0 v(xcnt.selqb) = {vdd}
.ic v(xcnt.b0x) = {vdd*(1-bb0)} v(b0) = {vdd*bb0}
.ic v(xcnt.b1x) = {vdd*(1-bb1)} v(b1) = {vdd*bb1}
.ic v(xcnt.b2x) = {vdd*(1-bb2)} v(b2) = {vdd*bb2}
.ic v(xcnt.gan) = {vdd} v(rc0) = 0 v(xcnt.gxn) = {vdd} v(xcnt.gx) = 0 v(xcnt.g1n) = {vdd}
.ic v(rc1) = 0 v(xcnt.gcn) = {vdd} v(rc2) = 0 v(xcnt.gdn) = {vdd} v(rc3) = 0
.ic v(xcnt.xgc.xff.a) = {vdd} v(xcnt.xgc.xff.b) = 0 v(xcnt.xgd.xff.a) = {vdd} v(xcnt.xgd.xff.b) = 0
.ic v(xcnt.xh0.a) = 0 v(xcnt.xh0.b) = {vdd}

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_inj_c1) v(o1) v(o2) v(o3) v(o4) v(fbn) v(sel)
option numdgt=7
tran 10p 84n 0 10p
wrdata release.txt v(ref_inj_c1) v(o1) v(o2) v(o3) v(o4) v(fbn) v(sel)
let vsup = @vdd[dc]
echo "release_vdd = $&vsup"
.endc
.end
