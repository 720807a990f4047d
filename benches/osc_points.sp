seltrim oscillator points for the model
*------------------------------------------------------------------------------
* osc_points.sp
* Band frequencies and tuning shape over compliance
*------------------------------------------------------------------------------
.include ../spice/seltrim_core.spice
.include ../spice/seltrim_array.spice
.include ../spice/seltrim_v2i.spice
.include ../spice/seltrim_outbuf.spice
.include ../spice/seltrim_cp.spice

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
btemp tempnow  0 v=temper

* free-running core 1
rsel  sel 0 1k
rref  ref 0 1k

* Every core starts from one in-phase state with only its mux out of step. Without it, a cold
* array can sit near its balanced operating point for longer than a run.
.ic v(xarray.m1)={vsup} v(xarray.a1)=0 v(xarray.oc1)={vsup}
.ic v(xarray.m2)={vsup} v(xarray.a2)=0 v(xarray.oc2)={vsup}
.ic v(xarray.m3)={vsup} v(xarray.a3)=0 v(xarray.oc3)={vsup}
.ic v(xarray.m4)={vsup} v(xarray.a4)=0 v(xarray.oc4)={vsup}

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

*------------------------------------------------------------------------------
* Pump for the compliance range
*------------------------------------------------------------------------------
* One pump on a held control voltage, up on and then down on, from static
* levels through 1 kohm. It stays in the circuit, unpowered, through the ring
* transients and adds about half to their cost. A second pump would double
* it, and an .if around the pump breaks the kit's model parameters.
* The held voltage ramps from 0 to vdd in 100 us, as in the pump bench.
vdp   vddp   0 {vsup}
vcp   vcpsrc 0 pwl(0 0 100u {vsup})
vmp   vcpsrc vcp 0
vup   upsrc  0 {vsup}
vupb  upbsrc 0 0
vdn   dnsrc  0 0
vdnb  dnbsrc 0 {vsup}
rup   upsrc  up   1k
rupb  upbsrc upb  1k
rdn   dnsrc  dn   1k
rdnb  dnbsrc dnb  1k
ren1  vddp   pen  1k
rpre  0      ppre 1k
xpump up upb dn dnb pen ppre 0 0 0 0 0 0 vcp vddp 0 seltrim_cp

.control
set num_threads=1
save v(clk1) v(vdd) v(tempnow) v(vcpsrc) i(vmp)

* Bookkeeping lives in the const plot, and every analysis plot is dropped after use.
setplot const
let vsup = @vdd[dc]
let tset = @vtemp[dc]
let sband = @vband[dc]
if tset > -273.15
  option temp = $&tset
end

*==============================================================================
* Compliance range
*==============================================================================

* Up on, then down on. Each current must stay within 10 % of its value at
* vnom, and the range is where both do. The held voltage ramps instead of a
* DC sweep, because under the sign-off's HSPICE compatibility mode every DC
* point of the pump falls back to gmin stepping. Cf's current in the ramp
* (36 nA) is left in, which moves the range's ends by about 1 mV. The V-to-I
* is off, so the rings stand still during the ramps.
alter @ven[dc] = 0
let vnom = 0.85
let limits = vector(4)
let pass = 0
while pass < 2
  if pass = 1
    alter @vup[dc] = 0
    alter @vupb[dc] = $&vsup
    alter @vdn[dc] = $&vsup
    alter @vdnb[dc] = 0
  end
  tran 50n 100u 0 50n
  let vs = v(vcpsrc)
  let ip = abs(i(vmp))
  let n = length(vs)
  let kmid = 0
  let k = 0
  while k < n
    if abs(vs[k] - vnom) < abs(vs[kmid] - vnom)
      let kmid = k
    end
    let k = k + 1
  end
  if ip[kmid] lt 1e-6
    echo "osc_points: no pump current at vnom"
    quit 1
  end
  let klo = kmid
  let k = kmid
  while k > 0
    let k = k - 1
    if abs(ip[k] / ip[kmid] - 1) > 0.1
      break
    end
    let klo = k
  end
  let khi = kmid
  let k = kmid
  while k < n - 1
    let k = k + 1
    if abs(ip[k] / ip[kmid] - 1) > 0.1
      break
    end
    let khi = k
  end
  let lo = vs[klo]
  let hi = vs[khi]
  let tnow = v(tempnow)[0]
  let vnow = v(vdd)[0]
  set lo_text = "$&lo"
  set hi_text = "$&hi"
  set tnow_text = "$&tnow"
  set vnow_text = "$&vnow"
  set ramp_plot = "$curplot"
  setplot const
  destroy $ramp_plot
  let limits[2 * pass] = $lo_text
  let limits[2 * pass + 1] = $hi_text
  let pass = pass + 1
end
let comp_lo_v = limits[0]
if limits[2] gt comp_lo_v
  let comp_lo_v = limits[2]
end
let comp_hi_v = limits[1]
if limits[3] lt comp_hi_v
  let comp_hi_v = limits[3]
end
let temp_used_c = $tnow_text
let vsup_v = $vnow_text

alter @vdp[dc] = 0
alter @vup[dc] = 0
alter @vupb[dc] = 0
alter @vdn[dc] = 0
alter @vdnb[dc] = 0
alter @vcp[pwl] = [ 0 0 1 0 ]
alter @ven[dc] = $&vsup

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

* Each run lasts 11 estimated periods and steps at 1/65 of one. Every
* estimate errs long: the next band at 1.35 times the last, a higher
* voltage at the last period, a lower one at the last step's ratio times
* 1.2. A run with fewer than 10 rises at clk1 is repeated 1.4 times longer,
* and one with fewer than 50 steps a period at the measured period, each at
* most twice more. Rises 4 to 10 are timed.
let p = 0
while p < 12
  if p = 0
    let estimate = 1.0e-9
  end
  if p gt 0 and p lt 8
    let estimate = periods[p - 1] * 1.35
  end
  if p = 8
    let estimate = periods[sband]
  end
  if p = 9
    let estimate = periods[8]
  end
  if p = 10
    let estimate = periods[sband] * 1.2 * periods[sband] / periods[8]
  end
  if p = 11
    let estimate = periods[10] * 1.2 * periods[10] / periods[sband]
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
    let tstop = 0.5e-9 + 11 * estimate
    let tstep = estimate / 65
    tran $&tstep $&tstop 0 $&tstep
    set run_plot = "$curplot"
    let vhalf = mean(v(vdd)) / 2
    let above = v(clk1) gt vhalf
    let last = length(above) - 1
    let before = length(above) - 2
    set last = "$&last"
    set before = "$&before"
    let edges = above[1,$last] - above[0,$before]
    let count = mean(edges gt 0) * length(edges)
    let tfirst = 0
    let tlast = 0
    if count ge 10
      meas tran tfirst when v(clk1)=$&vhalf rise=4
      meas tran tlast when v(clk1)=$&vhalf rise=10
    end
    let period_run = (tlast - tfirst) / 6
    set count_text = "$&count"
    set period_text = "$&period_run"
    setplot const
    destroy $run_plot
    let tries = tries + 1
    if $count_text lt 10
      let estimate = estimate * 1.4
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
