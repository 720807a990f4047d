Seltrim counter on the array: start hold, capture of a stepped reference, stopped reference
*------------------------------------------------------------------------------
* counter.sp
* Counter start and capture on the injected array
*------------------------------------------------------------------------------
.include ../../spice/seltrim_core.spice
.include ../../spice/seltrim_array.spice
.include ../../spice/seltrim_counter.spice
.include ../../spice/seltrim_refin.spice
.include ../../spice/seltrim_pfd.spice
.include ../../spice/seltrim_v2i.spice
.include ../../spice/seltrim_outbuf.spice

* Train A holds nfirst reference edges from tfirst (0 for no end), train B runs from
* tsecond on. The values are the free run's, and .control moves the trains by alter.
* inj_en steps up after the operating point, which failed at ff with it high.
.param tfirst=2n tref=6.6667n nfirst=0 tsecond=1 injon=0
.option method=trap klu

* The operating point takes gmin stepping at tt and ff. On the extracted array,
* steps of 100 failed at ff and fell through to a transient operating point of
* about a minute, so the default steps are kept.

* Bisection steps a side (3 gives about 0.07 ring period, 2 about 0.14), and the
* stopped-reference run and the early/late sweep on or off
.param capture_steps=3 stop_run=1

*------------------------------------------------------------------------------
* Supplies and controls through 1 kohm
*------------------------------------------------------------------------------
* vdd feeds the IP alone, vbench the reference driver
vdd    vdd    0 {vdd}
vbench vb     0 {vdd}

* N = 4, band 1, trim code 8, vctrl at the loop's start tap
vhi    hi     0 {vdd}
vinj   injsrc 0 pulse(0 {vdd*injon} 100p 50p 50p 1 2)
vctrl  vcsrc  0 0.9
rn0    hi     nsel0   1k
rn1    hi     nsel1   1k
rn2    0      nsel2   1k
rb0    hi     bin0    1k
rb1    0      bin1    1k
rb2    0      bin2    1k
rt0    0      t0      1k
rt1    0      t1      1k
rt2    0      t2      1k
rt3    hi     t3      1k
rinj   injsrc inj_en  1k
rbias  hi     bias_en 1k
rcpen  hi     cp_en   1k
rctrl  vcsrc  vctrl   1k

* run options, read in .control
vsteps steps_in 0 {capture_steps}
vstop  stop_in  0 {stop_run}

*------------------------------------------------------------------------------
* Reference, two trains through an inverter pair into the reference input
*------------------------------------------------------------------------------
vrefa  refa   0    pulse(0 {vdd} {tfirst} 50p 50p {tref/2-50p} {tref} {nfirst})
vrefb  refsrc refa pulse(0 {vdd} {tsecond} 50p 50p {tref/2-50p} {tref})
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
xpfd   ref_pfd_far fbn_pfd cp_en miss up upb dn dnb inwin vdd 0 seltrim_pfd

* 250 um of met2 to the detector from the counter and from the reference input, estimated
cwfb1  fbn         0 18.75f
rwfb   fbn         fbn_pfd 223
cwfb2  fbn_pfd     0 18.75f
cwrp1  ref_pfd     0 18.75f
rwrp   ref_pfd     ref_pfd_far 223
cwrp2  ref_pfd_far 0 18.75f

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
crc0   rc0     0 10f
crc1   rc1     0 10f
crc2   rc2     0 10f
crc3   rc3     0 10f
clate  late    0 10f
cup    up      0 5f
cupb   upb     0 5f
cdn    dn      0 5f
cdnb   dnb     0 5f

*------------------------------------------------------------------------------
* Defined start
*------------------------------------------------------------------------------
* Rings in phase with the tap low, as in the loop bench.
.ic v(xarray.m1) = {vdd} v(xarray.a1) = 0 v(o1) = 0
.ic v(xarray.m2) = {vdd} v(xarray.a2) = 0 v(o2) = 0
.ic v(xarray.m3) = {vdd} v(xarray.a3) = 0 v(o3) = 0
.ic v(xarray.m4) = {vdd} v(xarray.a4) = 0 v(o4) = 0

* Count 2, window closed, inj latched low, no release yet, band 1 latched
* and the ring count at 0. The count, band and inj reach their values at the
* first wrap without these lines, the window latch at the first window. The
* ring count needs its lines, because its toggles keep whatever code they
* start from, and a start that breaks rc2 xor rc3 xor rc1 = x counts down.
.ic v(xcnt.s0) = 0 v(xcnt.s0b) = {vdd} v(xcnt.s1) = {vdd} v(xcnt.s1b) = 0 v(xcnt.s2) = 0 v(xcnt.s2b) = {vdd}
.ic v(xcnt.injn) = {vdd} v(xcnt.runq) = 0 v(miss) = 0 v(xcnt.missqb) = {vdd}
.ic v(sel) = 0 v(xcnt.selqb) = {vdd}
.ic v(b0) = {vdd} v(xcnt.b0x) = 0 v(b1) = 0 v(xcnt.b1x) = {vdd} v(b2) = 0 v(xcnt.b2x) = {vdd}
.ic v(xcnt.gan) = {vdd} v(rc0) = 0 v(xcnt.gxn) = {vdd} v(xcnt.gx) = 0 v(xcnt.g1n) = {vdd}
.ic v(rc1) = 0 v(xcnt.gcn) = {vdd} v(rc2) = 0 v(xcnt.gdn) = {vdd} v(rc3) = 0

* The flip-flops clocked high at the start need their inner nodes as well.
.ic v(xcnt.xgc.xff.a) = {vdd} v(xcnt.xgc.xff.b) = 0 v(xcnt.xgd.xff.a) = {vdd} v(xcnt.xgd.xff.b) = 0
.ic v(xcnt.xh0.a) = 0 v(xcnt.xh0.b) = {vdd}

* Detector's window flag clear. Left free, it came up clear at tt and ss and set at ff.
.ic v(inwin) = 0 v(xpfd.wo) = {vdd}
* The detector's flip-flops and its reset form a loop with no DC state of
* its own, so the operating point is pointed at the idle one.
.nodeset v(xpfd.yu) = {vdd} v(xpfd.yd) = {vdd}

*------------------------------------------------------------------------------
* Runs
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale

* Only the vectors that the measures and the post script read are kept,
* because saving every node made each step about a fifth slower.
save v(o1) v(o2) v(o3) v(o4) v(xarray.m1) v(xarray.m2) v(ref_inj_c1) v(sel) v(hold)
save v(fbn) v(fbn_pfd) v(div) v(miss) v(late) v(up) v(dn) v(rc0) v(rc1) v(rc2) v(rc3)
set wr_vecnames
option numdgt=7

* Bookkeeping lives in the const plot, and every transient plot is dropped after use.
setplot const
let vsup = @vdd[dc]
let vhalf = vsup / 2
let steps = floor(@vsteps[dc] + 0.5)
let stopped = floor(@vstop[dc] + 0.5)

* A param read back through a source need not be an exact whole number.
if (steps lt 1) or (steps gt 6) or (abs(steps - @vsteps[dc]) gt 1e-6)
  echo "counter: capture_steps must be a whole number from 1 to 6"
  quit 1
end
if (stopped lt 0) or (stopped gt 1) or (abs(stopped - @vstop[dc]) gt 1e-6)
  echo "counter: stop_run must be 0 or 1"
  quit 1
end

* bisection bounds, early side then late side
let lowest = vector(2)
let highest = vector(2)
let lowest[0] = 0.4
let highest[0] = 1
let lowest[1] = 0
let highest[1] = 0.5

*------------------------------------------------------------------------------
* Free run, no injection, reference at 150 MHz from 2 ns
*------------------------------------------------------------------------------
* Rises 3 to 7 skip the start from the initial conditions and fit in 22 ns
* down to 300 MHz.
tran 30p 22n 0 30p
set free_plot = "$curplot"
meas tran tfall when v(o1)=$&vhalf fall=1
meas tran tfirstrise when v(o1)=$&vhalf rise=3
meas tran tlastrise when v(o1)=$&vhalf rise=7
meas tran tdriver when v(ref_inj_c1)=$&vhalf rise=1
meas tran tfeedback when v(fbn)=$&vhalf rise=1
wrdata counter_free.txt v(o1) v(ref_inj_c1) v(fbn) v(fbn_pfd) v(div) v(sel) v(hold) v(rc0) v(rc1) v(rc2) v(rc3)
let tring = (tlastrise - tfirstrise) / 4
let tlag = tdriver - 2e-9
set tring = "$&tring"
set tfall = "$&tfall"
set trise = "$&tfirstrise"
set tdelay = "$&tfeedback"
set tlag = "$&tlag"
setplot const
destroy $free_plot
let tring = $tring
let tfall = $tfall
let trise = $trise
let tdelay = $tdelay - trise
let tlag = $tlag
let tmatched = 4 * tring
let fring = 1e-6 / tring
echo "f_ring_mhz = $&fring"
let halfwidth = tmatched / 2 - 50e-12
alter @vinj[pulse] = [ 0 $&vsup 100e-12 50e-12 50e-12 1 2 ]

*------------------------------------------------------------------------------
* Stepped runs: a start, then edge 2 early or late by a fraction of a ring period
*------------------------------------------------------------------------------
* inj_en rises 100 ps in, so the counter opens its start window at the tap's
* first fall and holds the array until edge 0. Edge 0 comes 0.55, 0.8,
* 1.05 or 1.3 ring periods after that fall in turn, so the holds are spread
* over one ring period. Edge 1 is the first comparison, which gives the
* release figures. From edge 2 on the train moves by the step, late (ring
* early) for positive steps, and edge 3 shows whether fbn kept its count.
* Each side is bisected in steps of the train, 0.075 and 0.0625 ring period
* wide after three: ring early between 0.4 and 1, ring late between 0 and 0.5.
* The array is still late by part of its release error at edge 2, so the post
* script takes each step against the array's own edges and judges every run again.
let phases = vector(4)
let phases[0] = 0.55
let phases[1] = 0.8
let phases[2] = 1.05
let phases[3] = 1.3
let point = 0
let side = 0
while side lt 2
  let low = lowest[side]
  let high = highest[side]
  let k = 0
  while k lt steps
    let offset = (low + high) / 2
    let shift = offset * tring
    if side eq 1
      let shift = -shift
    end
    let tstart = tfall + phases[point % 4] * tring - tlag
    let tsecondv = tstart + 2 * tmatched + shift
    let tend = tsecondv + tmatched + tring + tlag
    alter @vrefa[pulse] = [ 0 $&vsup $&tstart 50e-12 50e-12 $&halfwidth $&tmatched 2 ]
    alter @vrefb[pulse] = [ 0 $&vsup $&tsecondv 50e-12 50e-12 $&halfwidth $&tmatched ]
    tran 30p $&tend 0 30p
    set run_plot = "$curplot"
    set pointname = "$&point"
    wrdata counter_point{$pointname}.txt v(o1) v(o2) v(o3) v(o4) v(xarray.m1) v(xarray.m2) v(ref_inj_c1) v(sel) v(hold) v(fbn) v(fbn_pfd) v(div) v(miss) v(late) v(up) v(dn)

    * fbn rises near edge 1 and near edge 3, less any miss, with the window open
    * at edges 2 and 3. The free run's first wrap (tap rise 3) gives fbn's delay.
    let above = v(fbn) gt $&vhalf
    let last = length(above) - 1
    let before = length(above) - 2
    set last = "$&last"
    set before = "$&before"
    let rises = (above[1,$last] - above[0,$before]) gt 0
    let times = time[1,$last]
    let edge1 = $&tstart + $&tlag + $&tmatched
    let near1 = rises * (times gt (edge1 + $&tdelay - $&tring / 2)) * (times lt (edge1 + $&tdelay + $&tring / 2))
    let count1 = mean(near1) * length(near1)
    let phase1 = mean(near1 * times) * length(near1) - edge1
    let edge3 = edge1 + 2 * $&tmatched + $&shift
    let near3 = rises * (times gt (edge3 + phase1 - $&tring / 2)) * (times lt (edge3 + phase1 + $&tring / 2))
    let count3 = mean(near3) * length(near3)
    let missed = v(miss) gt $&vhalf
    let misses = ((missed[1,$last] - missed[0,$before]) gt 0) * (times gt (edge1 + $&tring / 2))
    let count3 = count3 - mean(misses) * length(misses)

    * an edge that finds the window shut is lost, whatever fbn does
    let edge2 = edge1 + $&tmatched + $&shift
    meas tran selat2 find v(sel) at=$&edge2
    meas tran selat3 find v(sel) at=$&edge3
    if (selat2 lt $&vhalf) or (selat3 lt $&vhalf)
      let count3 = 0
    end
    set count1 = "$&count1"
    set count3 = "$&count3"
    setplot const
    destroy $run_plot
    if $count1 ne 1
      echo "counter: $count1 fbn rises near the first comparison, expected 1"
      quit 1
    end
    if $count3 eq 1
      let low = offset
    else
      let high = offset
    end
    echo "point $&point: side $&side offset $&offset, fbn rises at edge 3 less misses: $count3"
    let point = point + 1
    let k = k + 1
  end
  let side = side + 1
end

if stopped eq 1
*------------------------------------------------------------------------------
* Stopped reference: a start, two edges, two missing, two after its return
*------------------------------------------------------------------------------
  let tstart = tfall + 0.8 * tring - tlag
  let tsecondv = tstart + 4 * tmatched
  let tend = tsecondv + 1.8 * tmatched
  alter @vrefa[pulse] = [ 0 $&vsup $&tstart 50e-12 50e-12 $&halfwidth $&tmatched 2 ]
  alter @vrefb[pulse] = [ 0 $&vsup $&tsecondv 50e-12 50e-12 $&halfwidth $&tmatched ]
  tran 30p $&tend 0 30p
  wrdata counter_stop.txt v(o1) v(o2) v(o3) v(o4) v(xarray.m1) v(xarray.m2) v(ref_inj_c1) v(sel) v(hold) v(fbn) v(fbn_pfd) v(div) v(miss) v(late) v(up) v(dn)
  destroy all

*------------------------------------------------------------------------------
* Early/late sweep: no injection, reference 20 ps slower than the ring
*------------------------------------------------------------------------------
* Each reference edge then lands about 20 ps later on core 1's tap than the
* one before, from about 240 ps ahead of it to 240 ps behind, and the post
* script reads late after each. The fast reference moves the ring by up to
* 100 ps, so the script takes the lags from the waveforms.
  alter @vinj[pulse] = [ 0 0 100e-12 50e-12 50e-12 1 2 ]
  let tsweep = tring + 20e-12
  let tstart = trise - 240e-12 - tlag
  let halfwidth = tsweep / 2 - 50e-12
  let tend = tstart + 24 * tsweep + tlag
  alter @vrefa[pulse] = [ 0 $&vsup $&tstart 50e-12 50e-12 $&halfwidth $&tsweep 0 ]
  alter @vrefb[pulse] = [ 0 0 1 50e-12 50e-12 1e-9 2e-9 ]
  tran 10p $&tend 0 10p
  wrdata counter_late.txt v(o1) v(ref_inj_c1) v(late)
else
  echo "counter: stop run and early/late sweep not made (stop_run=0)"
end
.endc
.end
