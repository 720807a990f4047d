Seltrim static error of the injected edge at N = 8, before and after trim
*------------------------------------------------------------------------------
* static.sp
* Whole loop started in lock, middle and trimmed codes
*------------------------------------------------------------------------------
.include $ROOT/spice/seltrim_top.spice

*------------------------------------------------------------------------------
* Settings
*------------------------------------------------------------------------------
* Every run of the control section below takes these from static_error.py through
* next.raw, so the values here only have to parse.
* band (b2 b1 b0), trim code (t4 .. t0)
.param bb0 = 1
.param bb1 = 0
.param bb2 = 0
.param tc0 = 0
.param tc1 = 0
.param tc2 = 0
.param tc3 = 0
.param tc4 = 1
* filter voltage at the start
.param vic = 0.9
.param tref = 13.3333n
* first reference edge, inj_en and cp_en rises
.param tedge = 3n
.param tinj = 1
.param tcpen = 1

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
* The preset stays off, so vctrl starts from its .ic on Cf. inj_en and cp_en
* rise on reference falling edges, one cycle apart.
vt0 st0 0 {vdd * tc0}
vt1 st1 0 {vdd * tc1}
vt2 st2 0 {vdd * tc2}
vt3 st3 0 {vdd * tc3}
vt4 st4 0 {vdd * tc4}
vn0 sn0 0 {vdd}
vn1 sn1 0 {vdd}
vn2 sn2 0 {vdd}
vbin0 sbin0 0 {vdd * bb0}
vbin1 sbin1 0 {vdd * bb1}
vbin2 sbin2 0 {vdd * bb2}
vbias sbias 0 {vdd}
vinj sinj 0 pwl(0 0 {tinj} 0 {tinj + 50p} {vdd})
vcpen scpen 0 pwl(0 0 {tcpen} 0 {tcpen + 50p} {vdd})
rt0 st0 t0 1k
rt1 st1 t1 1k
rt2 st2 t2 1k
rt3 st3 t3 1k
rt4 st4 t4 1k
rn0 sn0 nsel0 1k
rn1 sn1 nsel1 1k
rn2 sn2 nsel2 1k
rbin0 sbin0 bin0 1k
rbin1 sbin1 bin1 1k
rbin2 sbin2 bin2 1k
rbias sbias bias_en 1k
rpreset 0 preset 1k
rinj sinj inj_en 1k
rcpen scpen cp_en 1k

*------------------------------------------------------------------------------
* Loop and loads
*------------------------------------------------------------------------------
xtop ref t0 t1 t2 t3 t4 nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en cp_en preset 0 0 0 0
+ 0 0 bias_en clk1 clk2 clk3 clk4 div inwin rc0 rc1 rc2 rc3 late ref_clk vdd 0 seltrim_top
cclk1 clk1 0 100f
cclk2 clk2 0 100f
cclk3 clk3 0 100f
cclk4 clk4 0 100f
* logic inputs
cdiv div 0 10f
cinwin inwin 0 10f
crefclk ref_clk 0 10f
crc0 rc0 0 10f
crc1 rc1 0 10f
crc2 rc2 0 10f
crc3 rc3 0 10f
clate late 0 10f

* Filter at its lock voltage and the four rings in phase. The counter's own
* start lines are added by static_error.py, which keeps them for each counter.
.ic v(xtop.vctrl) = {vic} v(xtop.vctrl_v2i) = {vic}
.ic v(xtop.xarray.m1) = {vdd} v(xtop.xarray.a1) = 0 v(xtop.o1) = 0
.ic v(xtop.xarray.m2) = {vdd} v(xtop.xarray.a2) = 0 v(xtop.o2) = 0
.ic v(xtop.xarray.m3) = {vdd} v(xtop.xarray.a3) = 0 v(xtop.o3) = 0
.ic v(xtop.xarray.m4) = {vdd} v(xtop.xarray.a4) = 0 v(xtop.o4) = 0

.save v(ref) v(xtop.ref_inj_c1) v(xtop.o1) v(xtop.sel) v(xtop.fbn) v(xtop.ref_pfd)
+ v(xtop.vctrl) v(late)
* A relative tolerance of 2e-3 cuts the run by about a fifth. At tt it gave
* the same codes as the default, with err_ps 2.6 against 2.1 ps and 5.8
* against 3.4 ps in the first mismatch sample.
.option method=trap klu reltol=2e-3
* On the extracted array the first Newton pass of the operating point meets a
* singular matrix before gmin stepping finds the point, so it starts there.
.option noopiter

*------------------------------------------------------------------------------
* Runs
*------------------------------------------------------------------------------
* Four runs, each set by static_error.py: two short free-running points for the
* lock voltage and the trim step, then the locked loop at the middle code and
* at the code that the logic's search returns. alterparam and reset keep the
* mismatch sample, so all four see the same circuit.
* Nearly every step sits at the 20 ps limit. A 30 ps limit cut the points by
* 31 % but moved err_mid_ps by 6.3 ps at tt, so the limit stays.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
repeat 4
  let ok = 0
  shell $PYTHON $SCRIPT step
  load next.raw
  if ok = 0
    echo "static: no settings from the step script, see step.log"
    quit 1
  end
  set s_bb0 = "$&bb0"
  set s_bb1 = "$&bb1"
  set s_bb2 = "$&bb2"
  set s_tc0 = "$&tc0"
  set s_tc1 = "$&tc1"
  set s_tc2 = "$&tc2"
  set s_tc3 = "$&tc3"
  set s_tc4 = "$&tc4"
  set s_vic = "$&vic"
  set s_tedge = "$&tedge"
  set s_tinj = "$&tinj"
  set s_tcpen = "$&tcpen"
  set s_tstop = "$&tstop"
  alterparam bb0 = $s_bb0
  alterparam bb1 = $s_bb1
  alterparam bb2 = $s_bb2
  alterparam tc0 = $s_tc0
  alterparam tc1 = $s_tc1
  alterparam tc2 = $s_tc2
  alterparam tc3 = $s_tc3
  alterparam tc4 = $s_tc4
  alterparam vic = $s_vic
  alterparam tedge = $s_tedge
  alterparam tinj = $s_tinj
  alterparam tcpen = $s_tcpen
  reset
  tran 5p $s_tstop 0 20p
  let ref_in = v(ref)
  let ref_inj = v(xtop.ref_inj_c1)
  let natural = v(xtop.o1)
  let sel = v(xtop.sel)
  let fbn = v(xtop.fbn)
  let ref_pfd = v(xtop.ref_pfd)
  let vctrl = v(xtop.vctrl)
  let late_pin = v(late)
  wrdata run.txt ref_in ref_inj natural sel fbn ref_pfd vctrl late_pin
end
.endc
.end
