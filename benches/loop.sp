Seltrim closed loop at N = 8 from a preset band and tap
*------------------------------------------------------------------------------
* loop.sp
* Whole transistor loop locking at 600 MHz
*------------------------------------------------------------------------------
.include $ROOT/spice/seltrim_top.spice

*------------------------------------------------------------------------------
* Settings
*------------------------------------------------------------------------------
* band and tap (b2 b1 b0, p2 p1 p0), ratio N - 1 = 7, trim code 8
.param bb0 = 1
.param bb1 = 0
.param bb2 = 0
.param pp0 = 0
.param pp1 = 0
.param pp2 = 1
.param tap_v = 0.900
.param tref = 13.3333n
* first reference edge; it sets the starting phase error
.param tedge = 16.45n
* reference cycles after the start
.param cycles = 25
.param tstart = {tedge + 2.5 * tref}
.param tstop = {tstart + cycles * tref}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
* vvdd feeds the IP alone, vbench the stimulus drivers
vvdd vdd 0 {vdd}
vbench vb 0 {vdd}

*------------------------------------------------------------------------------
* Reference, 75 MHz through an inverter pair
*------------------------------------------------------------------------------
vref refsrc 0 pulse(0 {vdd} {tedge - 25p} 50p 50p {tref / 2 - 50p} {tref})
xrp1 refb refsrc vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 refb refsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 ref refb vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 ref refb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* Control levels through 1 kohm
*------------------------------------------------------------------------------
* The logic changes its outputs on the reference's falling edge: preset off
* and inj_en on at tstart, cp_en one cycle later, so the detector's first
* reference edge has a matching counter edge.
vt0 st0 0 0
vt1 st1 0 0
vt2 st2 0 0
vt3 st3 0 {vdd}
vn0 sn0 0 {vdd}
vn1 sn1 0 {vdd}
vn2 sn2 0 {vdd}
vbin0 sbin0 0 {vdd * bb0}
vbin1 sbin1 0 {vdd * bb1}
vbin2 sbin2 0 {vdd * bb2}
vp0 sp0 0 {vdd * pp0}
vp1 sp1 0 {vdd * pp1}
vp2 sp2 0 {vdd * pp2}
vbias sbias 0 {vdd}
vpreset spreset 0 pwl(0 {vdd} {tstart} {vdd} {tstart + 50p} 0)
vinj sinj 0 pwl(0 0 {tstart} 0 {tstart + 50p} {vdd})
vcpen scpen 0 pwl(0 0 {tstart + tref} 0 {tstart + tref + 50p} {vdd})
rt0 st0 t0 1k
rt1 st1 t1 1k
rt2 st2 t2 1k
rt3 st3 t3 1k
rn0 sn0 nsel0 1k
rn1 sn1 nsel1 1k
rn2 sn2 nsel2 1k
rbin0 sbin0 bin0 1k
rbin1 sbin1 bin1 1k
rbin2 sbin2 bin2 1k
rp0 sp0 p0 1k
rp1 sp1 p1 1k
rp2 sp2 p2 1k
rbias sbias bias_en 1k
rpreset spreset preset 1k
rinj sinj inj_en 1k
rcpen scpen cp_en 1k

*------------------------------------------------------------------------------
* Loop and loads
*------------------------------------------------------------------------------
xtop ref t0 t1 t2 t3 0 nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en cp_en preset p0 p1 p2 0 0
+ 0 bias_en clk1 clk2 clk3 clk4 div inwin rc0 rc1 rc2 rc3 late ref_clk vdd 0 seltrim_top
cclk1 clk1 0 100f
cclk2 clk2 0 100f
cclk3 clk3 0 100f
cclk4 clk4 0 100f
cdiv div 0 10f
cinwin inwin 0 10f
crefclk ref_clk 0 10f

* Filter at the preset tap, the four rings in phase. The run starts from
* these values (uic) because a ring has no stable operating point.
.ic v(xtop.vctrl) = {tap_v}
.ic v(xtop.xarray.m1) = {vdd} v(xtop.xarray.a1) = 0 v(xtop.xarray.oc1) = 0
.ic v(xtop.xarray.m2) = {vdd} v(xtop.xarray.a2) = 0 v(xtop.xarray.oc2) = 0
.ic v(xtop.xarray.m3) = {vdd} v(xtop.xarray.a3) = 0 v(xtop.xarray.oc3) = 0
.ic v(xtop.xarray.m4) = {vdd} v(xtop.xarray.a4) = 0 v(xtop.xarray.oc4) = 0

* Counter at power-up: count 0, latches cleared, miss, skip and lost rise set.
* Its TSPC outputs float and its latches hold either level, so without these
* the operating point differs between solvers. The levels are those that the
* Sparse operating point chose before, so the loop's start is unchanged.
* count, wait, go and arm flip-flops (qn, q)
.ic v(xtop.xcounter.s0n) = {vdd} v(xtop.xcounter.s0) = 0
.ic v(xtop.xcounter.s1n) = {vdd} v(xtop.xcounter.s1) = 0
.ic v(xtop.xcounter.s2n) = {vdd} v(xtop.xcounter.s2) = 0
.ic v(xtop.xcounter.waitn) = {vdd} v(xtop.xcounter.wait) = 0
.ic v(xtop.xcounter.gon) = {vdd} v(xtop.xcounter.go) = 0
.ic v(xtop.xcounter.armn) = {vdd} v(xtop.xcounter.arm) = 0
* ratio, band and enable latches (x, q)
.ic v(xtop.xcounter.xl0.x) = {vdd} v(xtop.xcounter.l0) = 0
.ic v(xtop.xcounter.xl1.x) = {vdd} v(xtop.xcounter.l1) = 0
.ic v(xtop.xcounter.xl2.x) = {vdd} v(xtop.xcounter.l2) = 0
.ic v(xtop.xcounter.xlb0.x) = {vdd} v(xtop.b0) = 0
.ic v(xtop.xcounter.xlb1.x) = {vdd} v(xtop.b1) = 0
.ic v(xtop.xcounter.xlb2.x) = {vdd} v(xtop.b2) = 0
.ic v(xtop.xcounter.xli.x) = {vdd} v(xtop.xcounter.inj) = 0
* set-reset pairs: seen, div, lost rise, skip, window, miss
.ic v(xtop.xcounter.seen) = 0 v(xtop.xcounter.seenb) = {vdd}
.ic v(xtop.xcounter.divq) = 0 v(xtop.xcounter.divqb) = {vdd}
.ic v(xtop.xcounter.riseq) = {vdd} v(xtop.xcounter.riseqb) = 0
.ic v(xtop.xcounter.skip) = {vdd} v(xtop.xcounter.skipqb) = 0
.ic v(xtop.sel) = 0 v(xtop.xcounter.selqb) = {vdd}
.ic v(xtop.xcounter.missq) = {vdd} v(xtop.xcounter.missqb) = 0

.save v(xtop.ref_pfd) v(xtop.fbn) v(clk1) v(clk2) v(clk3) v(clk4) v(xtop.vctrl) v(xtop.sel) i(vvdd)
.option method=trap klu
.tran 5p {tstop} 0 20p

.control
set num_threads=1
run
let ref_pfd = v(xtop.ref_pfd)
let fbn = v(xtop.fbn)
let vctrl = v(xtop.vctrl)
let sel = v(xtop.sel)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata loop.txt ref_pfd fbn clk1 clk2 clk3 clk4 vctrl vvdd#branch sel
.endc
.end
