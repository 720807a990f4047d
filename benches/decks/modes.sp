seltrim array mode starts
*------------------------------------------------------------------------------
* modes.sp
* Free-running array from seeded mode starts
*------------------------------------------------------------------------------
.include ../../spice/seltrim_core.spice
.include ../../spice/seltrim_array.spice
.include ../../spice/seltrim_v2i.spice
.include ../../spice/seltrim_outbuf.spice

* Band 1 at 0.92 V is the array's 600 MHz point at tt.
.param vc=0.92 cycles=20
* ring phase of each core in degrees, set for each start by alterparam
.param ph1=0 ph2=0 ph3=0 ph4=0
.param deg=0.0174532925
.option method=trap klu

*------------------------------------------------------------------------------
* Supplies and static controls
*------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vcyc  ncyc  0 {cycles}
vctrl vcsrc 0 {vc}
rctrl vcsrc vctrl 1k
ven   ensrc 0 {vdd}
ren   ensrc en 1k

* band 1
vb0   b0src 0 {vdd}
rb0   b0src b0 1k
rb1   b1    0  1k
rb2   b2    0  1k

* free run with injection off, hold low and the reference low
rsel  sel  0 1k
rhold hold 0 1k
rref  ref  0 1k

*------------------------------------------------------------------------------
* Start states
*------------------------------------------------------------------------------
* Each ring node starts on a sine of its core's phase. A stage inverts and
* delays by 60 degrees, so a leads m by 120 degrees and o leads m by 240.
.ic v(xarray.m1)={vdd*(0.5+0.5*sin(ph1*deg))}
+ v(xarray.a1)={vdd*(0.5+0.5*sin((ph1+120)*deg))}
+ v(o1)={vdd*(0.5+0.5*sin((ph1+240)*deg))}
.ic v(xarray.m2)={vdd*(0.5+0.5*sin(ph2*deg))}
+ v(xarray.a2)={vdd*(0.5+0.5*sin((ph2+120)*deg))}
+ v(o2)={vdd*(0.5+0.5*sin((ph2+240)*deg))}
.ic v(xarray.m3)={vdd*(0.5+0.5*sin(ph3*deg))}
+ v(xarray.a3)={vdd*(0.5+0.5*sin((ph3+120)*deg))}
+ v(o3)={vdd*(0.5+0.5*sin((ph3+240)*deg))}
.ic v(xarray.m4)={vdd*(0.5+0.5*sin(ph4*deg))}
+ v(xarray.a4)={vdd*(0.5+0.5*sin((ph4+120)*deg))}
+ v(o4)={vdd*(0.5+0.5*sin((ph4+240)*deg))}

*------------------------------------------------------------------------------
* Array, bias and loads
*------------------------------------------------------------------------------
xv2i   vctrl en ib1 ib2 ib3 ib4 vdd 0 seltrim_v2i
xarray ref sel hold b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd 0 seltrim_array

xbuf1 o1 clk1 vdd 0 seltrim_outbuf
xbuf2 o2 clk2 vdd 0 seltrim_outbuf
xbuf3 o3 clk3 vdd 0 seltrim_outbuf
xbuf4 o4 clk4 vdd 0 seltrim_outbuf
cclk1 clk1 0 100f
cclk2 clk2 0 100f
cclk3 clk3 0 100f
cclk4 clk4 0 100f

* counter input on o1, its dummies on o2 to o4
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
* Ring period, then the mode starts
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(o1) v(o2) v(o3) v(o4)

setplot const
let vsup = @vdd[dc]
let vhalf = vsup / 2
let cycles = @vcyc[dc]

* The probe is the in-phase start. It needs 13 rises at o1, which 34 ns
* holds down to about 410 MHz (425 MHz at ss and -40 C), and its 25 ps step
* gives 50 a period up to 800 MHz. A probe with too few rises is repeated 1.5 times
* longer, and one with too few steps a period at the measured period, each at
* most twice more.
let tstop = 34e-9
let tstep = 25e-12
let count = 0
let tries = 0
let done = 0
while done eq 0 and tries lt 3
  destroy all
  tran $&tstep $&tstop 0 $&tstep
  set probe_plot = "$curplot"
  let above = v(o1) gt vhalf
  let last = length(above) - 1
  let before = length(above) - 2
  set last = "$&last"
  set before = "$&before"
  let edges = above[1,$last] - above[0,$before]
  let count = floor(mean(edges gt 0) * length(edges) + 0.5)
  let span = 0
  if count ge 13
    meas tran tbegin when v(o1)=$&vhalf rise=4
    meas tran tend when v(o1)=$&vhalf rise=12
    let span = tend - tbegin
  end
  set count = "$&count"
  set span = "$&span"
  setplot const
  let count = $count
  let tries = tries + 1
  if count lt 13
    let tstop = tstop * 1.5
  else
    if $span lt 8 * 50 * tstep
      let tstep = $span / (8 * 55)
    else
      let done = 1
    end
  end
end
if done eq 0
  echo "modes: the in-phase probe made $&count rises at o1, or fewer than 50 steps a period, in three runs"
  quit 1
end
setplot $probe_plot
meas tran tbegin when v(o1)=$&vhalf rise=4
meas tran tend when v(o1)=$&vhalf rise=12
let period = (tend - tbegin) / 8
set period = "$&period"
wrdata modes_0.txt v(vdd) v(o1) v(o2) v(o3) v(o4)
setplot const
destroy all
let tring = $period
let f_mhz = 1e-6 / tring
echo "f_mhz = $&f_mhz"

* Starts 1 to 4 are quadrature forward (0/90/180/270), quadrature backward
* (0/270/180/90), anti-phase (0/180/0/180) and pairs (0/0/180/180), each with
* a spread drawn once, uniform within 10 degrees, from numpy's default_rng(130).
* Angles are kept from 0 to 360 because compose reads a minus sign as a
* subtraction.
compose p1 values 0 359.1   5.1   4.3   4.0
compose p2 values 0  81.6 269.1 170.0 353.5
compose p3 values 0 176.1 170.2 358.3 189.1
compose p4 values 0 268.1  90.1 185.2 179.6

* 50 steps a ring period. Every start has reached the in-phase mode within
* its first period at each corner, so 20 periods leave 15 before the five
* that are judged.
let tstep = tring / 50
let tstop = cycles * tring
set tstep = "$&tstep"
set tstop = "$&tstop"
let start = 1
foreach datafile modes_1.txt modes_2.txt modes_3.txt modes_4.txt
  let phase1 = p1[start]
  let phase2 = p2[start]
  let phase3 = p3[start]
  let phase4 = p4[start]
  alterparam ph1 = $&phase1
  alterparam ph2 = $&phase2
  alterparam ph3 = $&phase3
  alterparam ph4 = $&phase4
  reset
  tran $tstep $tstop 0 $tstep
  wrdata $datafile v(vdd) v(o1) v(o2) v(o3) v(o4)
  setplot const
  destroy all
  let start = start + 1
end
.endc
.end
