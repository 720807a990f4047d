Seltrim counter on the array: capture of a stepped reference, stopped reference
*------------------------------------------------------------------------------
* counter.sp
* Counter capture on the injected array
*------------------------------------------------------------------------------
.include ../spice/seltrim_core.spice
.include ../spice/seltrim_array.spice
.include ../spice/seltrim_counter.spice
.include ../spice/seltrim_refin.spice
.include ../spice/seltrim_pfd.spice
.include ../spice/seltrim_v2i.spice
.include ../spice/seltrim_outbuf.spice

* Train A holds nfirst reference edges from tfirst (0 for no end), train B runs from
* tsecond on. The values are the free run's, and .control moves the trains by alter.
.param tfirst=30n tref=13.3333n nfirst=0 tsecond=1 injon=0
.option method=trap klu

* Bisection steps a side (3 gives 0.05 ring period, 2 gives 0.1) and the stop run on or off
.param capture_steps=3 stop_run=1

*------------------------------------------------------------------------------
* Supplies and controls through 1 kohm
*------------------------------------------------------------------------------
* vdd feeds the IP alone, vbench the reference driver
vdd    vdd    0 {vdd}
vbench vb     0 {vdd}

* N = 8, band 1, trim code 8, vctrl at the loop's start tap
vhi    hi     0 {vdd}
vinj   injsrc 0 {vdd*injon}
vctrl  vcsrc  0 0.9
rn0    hi     nsel0   1k
rn1    hi     nsel1   1k
rn2    hi     nsel2   1k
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

xrefin ref t0 t1 t2 t3 ref_inj ref_pfd ref_clk vdd 0 seltrim_refin

* 100 um of met3 from the reference input to core 1, estimated
cwri1  ref_inj    0 7.5f
rwri   ref_inj    ref_inj_c1 16
cwri2  ref_inj_c1 0 7.5f

*------------------------------------------------------------------------------
* Array, bias, counter and detector
*------------------------------------------------------------------------------
xv2i   vctrl bias_en ib1 ib2 ib3 ib4 vdd 0 seltrim_v2i
xarray ref_inj_c1 sel 0 b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd 0 seltrim_array
xcnt   o1 nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en ref_inj_c1 sel b0 b1 b2 fbn div miss ib1 vdd 0
+      seltrim_counter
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
cup    up      0 5f
cupb   upb     0 5f
cdn    dn      0 5f
cdnb   dnb     0 5f

*------------------------------------------------------------------------------
* Defined start
*------------------------------------------------------------------------------
* Rings in phase with the tap low, as in the loop bench.
.ic v(xarray.m1) = {vdd} v(xarray.a1) = 0 v(xarray.oc1) = 0
.ic v(xarray.m2) = {vdd} v(xarray.a2) = 0 v(xarray.oc2) = 0
.ic v(xarray.m3) = {vdd} v(xarray.a3) = 0 v(xarray.oc3) = 0
.ic v(xarray.m4) = {vdd} v(xarray.a4) = 0 v(xarray.oc4) = 0

* Counter at count 0 with the window closed, band and ratio latched and inj
* latched low, so the first wrap with inj_en high sets wait.
.ic v(xcnt.s0n) = {vdd} v(xcnt.s0) = 0
.ic v(xcnt.s1n) = {vdd} v(xcnt.s1) = 0
.ic v(xcnt.s2n) = {vdd} v(xcnt.s2) = 0
.ic v(xcnt.waitn) = {vdd} v(xcnt.wait) = 0
.ic v(xcnt.gon) = {vdd} v(xcnt.go) = 0
.ic v(xcnt.armn) = {vdd} v(xcnt.arm) = 0
.ic v(xcnt.xl0.x) = 0 v(xcnt.l0) = {vdd}
.ic v(xcnt.xl1.x) = 0 v(xcnt.l1) = {vdd}
.ic v(xcnt.xl2.x) = 0 v(xcnt.l2) = {vdd}
.ic v(xcnt.xlb0.x) = 0 v(b0) = {vdd}
.ic v(xcnt.xlb1.x) = {vdd} v(b1) = 0
.ic v(xcnt.xlb2.x) = {vdd} v(b2) = 0
.ic v(xcnt.xli.x) = {vdd} v(xcnt.inj) = 0
.ic v(xcnt.seen) = 0 v(xcnt.seenb) = {vdd}
.ic v(xcnt.divq) = 0 v(xcnt.divqb) = {vdd}
.ic v(xcnt.riseq) = 0 v(xcnt.riseqb) = {vdd}
.ic v(xcnt.skip) = 0 v(xcnt.skipqb) = {vdd}
.ic v(sel) = 0 v(xcnt.selqb) = {vdd}
.ic v(xcnt.missq) = 0 v(xcnt.missqb) = {vdd}

*------------------------------------------------------------------------------
* Runs
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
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
let lowest[0] = 0.35
let highest[0] = 0.75
let lowest[1] = 0
let highest[1] = 0.4

*------------------------------------------------------------------------------
* Free run, reference low until 30 ns, then at 75 MHz
*------------------------------------------------------------------------------
* The reference stays low past tap rise 9, where the stepped runs place their first
* edge, because its level loads m1 through the mux and moves the ring's timing. The
* period is timed over 8 rises with the reference toggling, as in the stepped runs.
tran 30p 52n 0 30p
set free_plot = "$curplot"
meas tran tnatural when v(o1)=$&vhalf rise=9
meas tran tdriver when v(ref_inj_c1)=$&vhalf rise=1
meas tran tfirstrise when v(o1)=$&vhalf rise=1 td=30.5n
meas tran tlastrise when v(o1)=$&vhalf rise=9 td=30.5n
wrdata counter_free.txt v(o1) v(ref_inj_c1) v(fbn) v(div)
let tring = (tlastrise - tfirstrise) / 8
let talign = tnatural - (tdriver - 30e-9)
set tring = "$&tring"
set talign = "$&talign"
setplot const
destroy $free_plot
let tring = $tring
let talign = $talign
let tmatched = 8 * tring
let fring = 1e-6 / tring
echo "f_ring_mhz = $&fring"

* Every later run starts as the free run did and places its first reference edge at
* the natural tap rise 9, which the counter takes as its realignment edge. The sources
* are changed by alter rather than alterparam, because a reset reloads the whole deck
* (about 7 s a run).
let halfwidth = tmatched / 2 - 50e-12
alter @vinj[dc] = $&vsup

*------------------------------------------------------------------------------
* Stepped runs: edge 2 early or late by a fraction of a ring period
*------------------------------------------------------------------------------
* Edge 0 realigns the count and edge 1 is the first injected edge. From edge 2 on the
* train moves by the step, late (ring early) for positive steps, and edge 3 shows
* whether fbn kept its count. Each side is bisected in steps from its bounds below,
* 0.05 ring period wide after three, and a point counts as captured when exactly one
* fbn rise lies within half a ring period of its place at edge 1 and miss never rose
* after edge 1. The post script judges every run again from its waveforms and
* reports only what was run.
* early side (ring early, reference late) between 0.35 and 0.75
* late side (ring late, reference early) between 0 and 0.4
let tend = talign + 3.25 * tmatched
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
    let tsecondv = talign + 2 * tmatched + shift
    alter @vrefa[pulse] = [ 0 $&vsup $&talign 50e-12 50e-12 $&halfwidth $&tmatched 2 ]
    alter @vrefb[pulse] = [ 0 $&vsup $&tsecondv 50e-12 50e-12 $&halfwidth $&tmatched ]
    tran 30p $&tend 0 30p
    set run_plot = "$curplot"
    set pointname = "$&point"
    wrdata counter_point{$pointname}.txt v(o1) v(xarray.m1) v(ref_inj_c1) v(sel) v(fbn) v(div) v(miss) v(up) v(dn)

    * fbn rises near edge 1 and near edge 3, less any miss
    let above = v(fbn) gt $&vhalf
    let last = length(above) - 1
    let before = length(above) - 2
    set last = "$&last"
    set before = "$&before"
    let rises = (above[1,$last] - above[0,$before]) gt 0
    let times = time[1,$last]
    let edge1 = $&talign + $&tmatched
    let near1 = rises * (times gt (edge1 - $&tring / 2)) * (times lt (edge1 + $&tring / 2))
    let count1 = mean(near1) * length(near1)
    let phase1 = mean(near1 * times) * length(near1) - edge1
    let edge3 = edge1 + 2 * $&tmatched + $&shift
    let near3 = rises * (times gt (edge3 + phase1 - $&tring / 2)) * (times lt (edge3 + phase1 + $&tring / 2))
    let count3 = mean(near3) * length(near3)
    let missed = v(miss) gt $&vhalf
    let misses = ((missed[1,$last] - missed[0,$before]) gt 0) * (times gt (edge1 + $&tring / 2))
    let count3 = count3 - mean(misses) * length(misses)
    set count1 = "$&count1"
    set count3 = "$&count3"
    setplot const
    destroy $run_plot
    if $count1 ne 1
      echo "counter: $count1 fbn rises near the first injected edge, expected 1"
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

*------------------------------------------------------------------------------
* Stopped reference: two edges, two missing, two after its return
*------------------------------------------------------------------------------
if stopped eq 1
  let tsecondv = talign + 4 * tmatched
  let tend = talign + 5.5 * tmatched
  alter @vrefa[pulse] = [ 0 $&vsup $&talign 50e-12 50e-12 $&halfwidth $&tmatched 2 ]
  alter @vrefb[pulse] = [ 0 $&vsup $&tsecondv 50e-12 50e-12 $&halfwidth $&tmatched ]
  tran 30p $&tend 0 30p
  wrdata counter_stop.txt v(o1) v(xarray.m1) v(ref_inj_c1) v(sel) v(fbn) v(div) v(miss) v(up) v(dn)
else
  echo "counter: stop run not made (stop_run=0)"
end
.endc
.end
