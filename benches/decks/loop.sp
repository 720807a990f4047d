Seltrim closed loop at N = 8 with the logic, from a start's release
*------------------------------------------------------------------------------
* loop.sp
* Whole transistor loop with the logic in d_cosim
*------------------------------------------------------------------------------
.include $ROOT/spice/seltrim_top.spice

*------------------------------------------------------------------------------
* Settings
*------------------------------------------------------------------------------
* vctrl at the preset tap, which the ladder holds until the release, and
* the band that the counter has latched (b2 b1 b0)
.param tap_v = 0.900
.param bb0 = 1
.param bb1 = 0
.param bb2 = 0
.param tref = 13.3333n
* reference edge of the release; with the ring's start it sets the starting phase
.param tedge = 30n
* reference cycles from the first edge, and the phase step on the reference
.param cycles = 50
.param step_cycle = 40
.param step_s = 167p
.param tstep = {tedge + (step_cycle - 0.25) * tref}
.param tstop = {tedge + cycles * tref}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
* vvdd feeds the IP alone, vbench the reference and pad drivers
vvdd vdd 0 {vdd}
vbench vb 0 {vdd}

*------------------------------------------------------------------------------
* Reference, 75 MHz through an inverter pair
*------------------------------------------------------------------------------
* The reference runs two cycles ahead of tedge, so the logic's watchdog sees
* it running before the rings' first wraps. Edges from step_cycle on come
* step_s later. The two pulse trains are both low at tstep, so the selection
* makes no edge of its own.
vrefa refa 0 pulse(0 {vdd} {tedge - 2 * tref - 25p} 50p 50p {tref / 2 - 50p} {tref})
vrefb refb 0 pulse(0 {vdd} {tedge - 2 * tref + step_s - 25p} 50p 50p {tref / 2 - 50p} {tref})
bref refsrc 0 v = time < tstep ? v(refa) : v(refb)
xrp1 refb1 refsrc vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 refb1 refsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2 ref refb1 vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 ref refb1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* Logic
*------------------------------------------------------------------------------
* seltrim_cosim.vvp is built in the run folder from rtl/ and the bench's
* preload before every run. Every bridge and gate delay is set, because
* XSPICE defaults them to 1 ns.
.model logic_model d_cosim simulation="ivlng" sim_args=["seltrim_cosim.vvp"] delay=10p
.model sense_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model pad_bridge dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)

asense [ref_clk div rc3 rc2 rc1 rc0 late inwin]
+ [d_ref_clk d_div d_rc3 d_rc2 d_rc1 d_rc0 d_late d_inwin] sense_bridge
alogic [d_ref_clk d_div d_rc3 d_rc2 d_rc1 d_rc0 d_late d_inwin]
+ [d_bin2 d_bin1 d_bin0 d_nsel2 d_nsel1 d_nsel0 d_inj_en d_cp_en d_preset
+  d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_bias_en d_t4 d_t3 d_t2 d_t1 d_t0 d_locked d_lor d_cal_fail] logic_model

* pins to the IP: the bridge inverts, and a kit inverter is the pad driver
adrive [d_bin2 d_bin1 d_bin0 d_nsel2 d_nsel1 d_nsel0 d_inj_en d_cp_en d_preset
+  d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_bias_en d_t4 d_t3 d_t2 d_t1 d_t0]
+ [a_bin2 a_bin1 a_bin0 a_nsel2 a_nsel1 a_nsel0 a_inj_en a_cp_en a_preset
+  a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_bias_en a_t4 a_t3 a_t2 a_t1 a_t0] pad_bridge

.subckt pad_driver in out vb
xp out in vb vb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends pad_driver

xdbin2 a_bin2 bin2 vb pad_driver
xdbin1 a_bin1 bin1 vb pad_driver
xdbin0 a_bin0 bin0 vb pad_driver
xdnsel2 a_nsel2 nsel2 vb pad_driver
xdnsel1 a_nsel1 nsel1 vb pad_driver
xdnsel0 a_nsel0 nsel0 vb pad_driver
xdinj a_inj_en inj_en vb pad_driver
xdcpen a_cp_en cp_en vb pad_driver
xdpreset a_preset preset vb pad_driver
xdp5 a_p5 p5 vb pad_driver
xdp4 a_p4 p4 vb pad_driver
xdp3 a_p3 p3 vb pad_driver
xdp2 a_p2 p2 vb pad_driver
xdp1 a_p1 p1 vb pad_driver
xdp0 a_p0 p0 vb pad_driver
xdbias a_bias_en bias_en vb pad_driver
xdt4 a_t4 t4 vb pad_driver
xdt3 a_t3 t3 vb pad_driver
xdt2 a_t2 t2 vb pad_driver
xdt1 a_t1 t1 vb pad_driver
xdt0 a_t0 t0 vb pad_driver

* status pins, read by the bench alone
astatus [d_locked d_lor d_cal_fail] [locked lor cal_fail] drive_bridge
rlocked locked 0 100k
rlor lor 0 100k
rcalfail cal_fail 0 100k

*------------------------------------------------------------------------------
* Loop and loads
*------------------------------------------------------------------------------
xtop ref t0 t1 t2 t3 t4 nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en cp_en preset p0 p1 p2 p3 p4
+ p5 bias_en clk1 clk2 clk3 clk4 div inwin rc0 rc1 rc2 rc3 late ref_clk vdd 0 seltrim_top
cclk1 clk1 0 100f
cclk2 clk2 0 100f
cclk3 clk3 0 100f
cclk4 clk4 0 100f
cdiv div 0 10f
cinwin inwin 0 10f
crefclk ref_clk 0 10f
crc0 rc0 0 5f
crc1 rc1 0 5f
crc2 rc2 0 5f
crc3 rc3 0 5f
clate late 0 5f

* Filter at the preset tap, the four rings in phase. The run starts from
* these values because a ring has no stable operating point.
.ic v(xtop.vctrl) = {tap_v}

* The logic's pins reach their preloaded levels only after time 0, so the
* operating point sees bias_en low. Hold it high there, as it has been since
* the cold start: a V-to-I solved off takes about 15 ns to start its rings.
.ic v(bias_en) = {vdd}

* The detector's flip-flops and its reset form a loop with no DC state of
* its own, so the operating point is pointed at the idle one.
.nodeset v(xtop.xpfd.yu) = {vdd} v(xtop.xpfd.yd) = {vdd}
.ic v(xtop.xarray.m1) = {vdd} v(xtop.xarray.a1) = 0 v(xtop.o1) = 0
.ic v(xtop.xarray.m2) = {vdd} v(xtop.xarray.a2) = 0 v(xtop.o2) = 0
.ic v(xtop.xarray.m3) = {vdd} v(xtop.xarray.a3) = 0 v(xtop.o3) = 0
.ic v(xtop.xarray.m4) = {vdd} v(xtop.xarray.a4) = 0 v(xtop.o4) = 0

*------------------------------------------------------------------------------
* Counter start
*------------------------------------------------------------------------------
* Count 2, window closed, inj latched low, no release yet, the start's band
* latched and the ring count at 0. The ring count needs its lines, because
* its toggles keep whatever code they start from. These are the only lines
* that name the counter's internal nodes.
.ic v(xtop.xcounter.s0) = 0 v(xtop.xcounter.s0b) = {vdd} v(xtop.xcounter.s1) = {vdd}
.ic v(xtop.xcounter.s1b) = 0 v(xtop.xcounter.s2) = 0 v(xtop.xcounter.s2b) = {vdd}
.ic v(xtop.xcounter.injn) = {vdd} v(xtop.xcounter.runq) = 0
.ic v(xtop.miss) = 0 v(xtop.xcounter.missqb) = {vdd}
.ic v(xtop.sel) = 0 v(xtop.xcounter.selqb) = {vdd}
.ic v(xtop.b0) = {vdd * bb0} v(xtop.xcounter.b0x) = {vdd * (1 - bb0)}
.ic v(xtop.b1) = {vdd * bb1} v(xtop.xcounter.b1x) = {vdd * (1 - bb1)}
.ic v(xtop.b2) = {vdd * bb2} v(xtop.xcounter.b2x) = {vdd * (1 - bb2)}
.ic v(xtop.xcounter.gan) = {vdd} v(rc0) = 0 v(xtop.xcounter.gxn) = {vdd}
.ic v(xtop.xcounter.gx) = 0 v(xtop.xcounter.g1n) = {vdd}
.ic v(rc1) = 0 v(xtop.xcounter.gcn) = {vdd} v(rc2) = 0 v(xtop.xcounter.gdn) = {vdd} v(rc3) = 0
* flip-flops clocked high at the start, inner nodes
.ic v(xtop.xcounter.xgc.xff.a) = {vdd} v(xtop.xcounter.xgc.xff.b) = 0
.ic v(xtop.xcounter.xgd.xff.a) = {vdd} v(xtop.xcounter.xgd.xff.b) = 0
.ic v(xtop.xcounter.xh0.a) = 0 v(xtop.xcounter.xh0.b) = {vdd}

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------
.save v(xtop.ref_pfd) v(xtop.fbn) v(clk1) v(clk2) v(clk3) v(clk4) v(xtop.vctrl) v(xtop.sel) i(vvdd)
.save v(locked) v(inj_en) v(cp_en) v(preset) v(inwin) v(ref) v(div) v(lor) v(late) v(xtop.hold)
* A relative tolerance of 2e-3 takes 16 % fewer points and 20 % fewer
* iterations. At tt it moved hold_ps by 2 ps, the spur by 0.01 dB and
* step_pct by 0.1 %, and the edges of eight cycles by under 3 ps.
.option method=trap klu reltol=2e-3
* On the extracted array the first Newton pass of the operating point meets a
* singular matrix before gmin stepping finds the point, so it starts there.
.option noopiter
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
let hold = v(xtop.hold)
wrdata loop.txt ref_pfd fbn clk1 clk2 clk3 clk4 vctrl vvdd#branch sel locked inj_en cp_en preset inwin ref div lor late hold
let points = length(time)
print points
.endc
.end
