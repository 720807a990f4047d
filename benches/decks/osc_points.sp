seltrim oscillator points for the model
*------------------------------------------------------------------------------
* osc_points.sp
* Band frequencies and tuning shape over compliance
*------------------------------------------------------------------------------
.include ../../spice/seltrim_core.spice
.include ../../spice/seltrim_array.spice
.include ../../spice/seltrim_v2i.spice
.include ../../spice/seltrim_outbuf.spice

.option method=trap

* KLU runs the rings about a fifth faster than the default solver. Its
* periods agree with a Sparse run within 0.05 %.
.option klu

* Supply and temperature for a run at the far end from the corner's own.
* vsup carries the supply. temp_c, below absolute zero by default, keeps the
* header's temperature, and any other value is set with option temp before
* the first analysis.
.param vsup   = {vdd}
.param temp_c = -300

* band whose tuning shape is measured
.param shape_band = 3

* Compliance range from the compliance deck at the same supply and
* temperature. The rings run without the pump, because a pump left in the
* circuit, even unpowered, made up about 40 % of their cost. The negative
* defaults make a run without the range fail.
.param comp_lo = -1
.param comp_hi = -1

*------------------------------------------------------------------------------
* Supplies and static controls
*------------------------------------------------------------------------------
vdd   vdd   0 {vsup}
vctrl vcsrc 0 0.9
rctrl vcsrc vctrl 1k
ven   ensrc 0 {vsup}
ren   ensrc en 1k
vb0   b0src 0 0
vb1   b1src 0 0
vb2   b2src 0 0
rb0   b0src b0 1k
rb1   b1src b1 1k
rb2   b2src b2 1k

* settings read back by the control section, and the temperature in use
vtemp tempset  0 {temp_c}
vband bandset  0 {shape_band}
vlo   rangelo  0 {comp_lo}
vhi   rangehi  0 {comp_hi}
btemp tempnow  0 v=temper

* free-running core 1
rsel  sel 0 1k
rref  ref 0 1k

* Every core starts from one in-phase state with only its mux out of step. Without it, a cold
* array can sit near its balanced operating point for longer than a run.
.ic v(xarray.m1)={vsup} v(xarray.a1)=0 v(o1)={vsup}
.ic v(xarray.m2)={vsup} v(xarray.a2)=0 v(o2)={vsup}
.ic v(xarray.m3)={vsup} v(xarray.a3)=0 v(o3)={vsup}
.ic v(xarray.m4)={vsup} v(xarray.a4)=0 v(o4)={vsup}

*------------------------------------------------------------------------------
* Array, bias and loads
*------------------------------------------------------------------------------
xv2i   vctrl en ib1 ib2 ib3 ib4 vdd 0 seltrim_v2i
xarray ref sel 0 b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd 0 seltrim_array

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

.control
set num_threads=1
save v(clk1) v(vdd) v(tempnow)

* Bookkeeping lives in the const plot, and every analysis plot is dropped after use.
setplot const
let vsup = @vdd[dc]
let tset = @vtemp[dc]
let sband = @vband[dc]
if tset > -273.15
  option temp = $&tset
end

let comp_lo_v = @vlo[dc]
let comp_hi_v = @vhi[dc]
if comp_lo_v le 0 or comp_hi_v le comp_lo_v or comp_hi_v ge vsup
  echo "osc_points: comp_lo and comp_hi must give the compliance range from the compliance deck, got $&comp_lo_v and $&comp_hi_v V"
  quit 1
end

*==============================================================================
* Points
*==============================================================================

* Every band at the middle of the range, then the shape band at four more
* voltages, v0 (comp_lo_v) to v4 (comp_hi_v). The shape band's middle point
* is the band's own, so it is not run twice.
let vmid_v = (comp_lo_v + comp_hi_v) / 2
let volts = vector(5)
let j = 0
while j < 5
  let volts[j] = comp_lo_v + j * (comp_hi_v - comp_lo_v) / 4
  let j = j + 1
end
let pband = vector(12)
let pvolt = vector(12)
let b = 0
while b < 8
  let pband[b] = b
  let pvolt[b] = vmid_v
  let b = b + 1
end
let pband[8] = sband
let pvolt[8] = volts[3]
let pband[9] = sband
let pvolt[9] = volts[4]
let pband[10] = sband
let pvolt[10] = volts[1]
let pband[11] = sband
let pvolt[11] = volts[0]
let periods = vector(12)

* A run times rises 4 to 10 of clk1, lasts 10.5 estimated periods and
* steps at 1/56 of one, so an estimate may err from about 8 % short to 12 %
* long. Band 0 has nothing to go on, so its first run lasts 12 estimates of
* 1.25 ns at 1/65. Later bands extrapolate the ratio of the last two
* periods. The shape band's ratios come from its runs at tt, ff and tt's
* far end, and those for v4 and v1 follow the ratio from the middle to v3
* (shape_rise). A run with too few rises is repeated at its last whole
* period (1.4 times longer with fewer than 4 rises), and one with fewer
* than 50 steps a period at the measured period, each at most twice more.
let p = 0
while p < 12
  let spans = 10.5
  let steps = 56
  if p = 0
    let estimate = 1.25e-9
    let spans = 12
    let steps = 65
  end
  if p = 1
    let estimate = periods[0] * 1.27
  end
  if p gt 1 and p lt 8
    let estimate = periods[p - 1] * periods[p - 1] / periods[p - 2]
  end
  if p = 8
    let estimate = periods[sband] / 1.33
  end
  if p = 9
    let shape_rise = periods[sband] / periods[8]
    let estimate = periods[8] / (1 + 0.35 * (shape_rise - 1))
  end
  if p = 10
    let estimate = periods[sband] * (1 + 2.2 * (shape_rise - 1))
  end
  if p = 11
    let estimate = periods[10] * 1.22
  end

  let bb = pband[p]
  let vc = pvolt[p]
  let bit0 = vsup * (bb - 2 * floor(bb / 2))
  let bit1 = vsup * (floor(bb / 2) - 2 * floor(bb / 4))
  let bit2 = vsup * floor(bb / 4)
  alter @vb0[dc] = $&bit0
  alter @vb1[dc] = $&bit1
  alter @vb2[dc] = $&bit2
  alter @vctrl[dc] = $&vc

  let measured = 0
  let tries = 0
  let done = 0
  while done = 0 and tries lt 3
    let tstop = 0.5e-9 + spans * estimate
    let tstep = estimate / steps
    tran $&tstep $&tstop 0 $&tstep
    set run_plot = "$curplot"
    if p = 0
      let tnow = v(tempnow)[0]
      let vnow = v(vdd)[0]
      set tnow_text = "$&tnow"
      set vnow_text = "$&vnow"
    end
    let vhalf = mean(v(vdd)) / 2
    let above = v(clk1) gt vhalf
    let last = length(above) - 1
    let before = length(above) - 2
    set last = "$&last"
    set before = "$&before"
    let edges = above[1,$last] - above[0,$before]
    let count = floor(mean(edges gt 0) * length(edges) + 0.5)
    let tfirst = 0
    let tlast = 0
    if count ge 10
      meas tran tfirst when v(clk1)=$&vhalf rise=4
      meas tran tlast when v(clk1)=$&vhalf rise=10
    end
    let period_run = (tlast - tfirst) / 6

    * last whole period of a short run
    let period_end = 0
    if count ge 4 and count lt 10
      let next_last = count - 1
      set rise_a = "$&next_last"
      set rise_b = "$&count"
      meas tran tearly when v(clk1)=$&vhalf rise=$rise_a
      meas tran tlate when v(clk1)=$&vhalf rise=$rise_b
      let period_end = tlate - tearly
    end

    set count_text = "$&count"
    set period_text = "$&period_run"
    set end_text = "$&period_end"
    setplot const
    destroy $run_plot
    let tries = tries + 1
    if $count_text lt 10
      if $end_text gt 0
        let estimate = $end_text * 1.03
      else
        let estimate = estimate * 1.4
      end
    else
      let measured = $period_text
      if measured lt 50 * tstep
        let estimate = measured
      else
        let done = 1
      end
    end
  end
  if done = 0
    echo "osc_points: band $&bb at $&vc V gave no clean period in three runs"
    quit 1
  end
  let periods[p] = measured
  let p = p + 1
end

*==============================================================================
* Figures
*==============================================================================

let temp_used_c = $tnow_text
let vsup_v = $vnow_text
let f = 1e-6 / periods
let f0_mhz = f[0]
let f1_mhz = f[1]
let f2_mhz = f[2]
let f3_mhz = f[3]
let f4_mhz = f[4]
let f5_mhz = f[5]
let f6_mhz = f[6]
let f7_mhz = f[7]
let v0_v = volts[0]
let v1_v = volts[1]
let v2_v = volts[2]
let v3_v = volts[3]
let v4_v = volts[4]
let fs0_mhz = f[11]
let fs1_mhz = f[10]
let fs2_mhz = f[sband]
let fs3_mhz = f[8]
let fs4_mhz = f[9]
echo "temp_used_c = $&temp_used_c"
echo "vsup_v = $&vsup_v"
echo "comp_lo_v = $&comp_lo_v"
echo "comp_hi_v = $&comp_hi_v"
echo "vmid_v = $&vmid_v"
echo "f0_mhz = $&f0_mhz"
echo "f1_mhz = $&f1_mhz"
echo "f2_mhz = $&f2_mhz"
echo "f3_mhz = $&f3_mhz"
echo "f4_mhz = $&f4_mhz"
echo "f5_mhz = $&f5_mhz"
echo "f6_mhz = $&f6_mhz"
echo "f7_mhz = $&f7_mhz"
echo "shape_band = $&sband"
echo "v0_v = $&v0_v"
echo "v1_v = $&v1_v"
echo "v2_v = $&v2_v"
echo "v3_v = $&v3_v"
echo "v4_v = $&v4_v"
echo "fs0_mhz = $&fs0_mhz"
echo "fs1_mhz = $&fs1_mhz"
echo "fs2_mhz = $&fs2_mhz"
echo "fs3_mhz = $&fs3_mhz"
echo "fs4_mhz = $&fs4_mhz"
.endc
.end
