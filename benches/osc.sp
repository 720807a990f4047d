seltrim oscillator tuning curves
*------------------------------------------------------------------------------
* osc.sp
* Array free-running frequency over bands and control voltage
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

*------------------------------------------------------------------------------
* Supplies and static controls
*------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vctrl vcsrc 0 1.25
rctrl vcsrc vctrl 1k
ven   ensrc 0 {vdd}
ren   ensrc en 1k
vb0   b0src 0 0
vb1   b1src 0 0
vb2   b2src 0 0
rb0   b0src b0 1k
rb1   b1src b1 1k
rb2   b2src b2 1k

* free-running core 1
rsel  sel 0 1k
rref  ref 0 1k

* Every core starts from one in-phase state with only its mux out of step. Without it, a cold
* array can sit near its balanced operating point for longer than a run.
.ic v(xarray.m1)={vdd} v(xarray.a1)=0 v(xarray.oc1)={vdd}
.ic v(xarray.m2)={vdd} v(xarray.a2)=0 v(xarray.oc2)={vdd}
.ic v(xarray.m3)={vdd} v(xarray.a3)=0 v(xarray.oc3)={vdd}
.ic v(xarray.m4)={vdd} v(xarray.a4)=0 v(xarray.oc4)={vdd}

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
vdp   vddp   0 {vdd}
vcp   vcpsrc 0 pwl(0 0 100u {vdd})
vmp   vcpsrc vcp 0
vup   upsrc  0 {vdd}
vupb  upbsrc 0 0
vdn   dnsrc  0 0
vdnb  dnbsrc 0 {vdd}
rup   upsrc  up   1k
rupb  upbsrc upb  1k
rdn   dnsrc  dn   1k
rdnb  dnbsrc dnb  1k
ren1  vddp   pen  1k
rpre  0      ppre 1k
xpump up upb dn dnb pen ppre 0 0 0 0 0 0 vcp vddp 0 seltrim_cp

*------------------------------------------------------------------------------
* Sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk1) v(vdd) v(vcpsrc) i(vmp)
echo "band vctrl_v f_mhz" > osc_points.txt

* Bookkeeping lives in the const plot, and every analysis plot is dropped after use.
setplot const
let vsup = @vdd[dc]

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
    echo "osc: no pump current at vnom"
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
  set lo_text = "$&lo"
  set hi_text = "$&hi"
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

alter @vdp[dc] = 0
alter @vup[dc] = 0
alter @vupb[dc] = 0
alter @vdn[dc] = 0
alter @vdnb[dc] = 0
alter @vcp[pwl] = [ 0 0 1 0 ]
alter @ven[dc] = $&vsup

*==============================================================================
* Sweep
*==============================================================================

* three control voltages from the top of the range down; the rows need the ends
let controls = vector(3)
let j = 0
while j < 3
  let controls[j] = comp_hi_v - j * (comp_hi_v - comp_lo_v) / 2
  let j = j + 1
end
let fmin = vector(8)
let fmax = vector(8)

* Each run lasts 11 estimated periods and steps at 1/65 of one. Every
* estimate errs long: a band's top at 1.35 times the last band's top, and
* its middle and bottom at 1.2 times the last band's ratios to its top and
* middle. Band 0 takes ratios of 1.8 and 2.5, against measured ones of 1.2
* to 1.7 and 1.5 to 2.1. A run with fewer than 10 rises at clk1 is repeated
* 1.4 times longer, and one with fewer than 50 steps a period at the
* measured period, each at most twice more. Rises 4 to 10 are timed,
* because at the bottom of the range the period still drifts by 1 % over
* rises 4 to 7.
let band_period = 0.6e-9
let middle_ratio = 1.8
let bottom_ratio = 2.5
let b = 0
while b < 8
  let k = 0
  while k < 3
    if k = 0
      let estimate = band_period * 1.35
    end
    if k = 1
      let estimate = last_period * middle_ratio
    end
    if k = 2
      let estimate = last_period * bottom_ratio
    end
    let vc = controls[k]
    let bit0 = vsup * (b - 2 * floor(b / 2))
    let bit1 = vsup * (floor(b / 2) - 2 * floor(b / 4))
    let bit2 = vsup * floor(b / 4)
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
      echo "osc: band $&b at $&vc V gave no clean period in three runs"
      quit 1
    end

    let f = 1e-6 / measured
    echo "$&b $&vc $&f" >> osc_points.txt
    if k eq 0
      let fmax[b] = f
      let band_period = measured
    end
    if k eq 1
      let middle_ratio = 1.2 * measured / last_period
    end
    if k eq 2
      let fmin[b] = f
      let bottom_ratio = 1.2 * measured / last_period
    end
    let last_period = measured
    let k = k + 1
  end
  let b = b + 1
end

let f_low_mhz = fmin[7]
let f_high_mhz = fmax[0]
let overlap = vector(7)
let j = 0
while j < 7
  let overlap[j] = 100 * (fmax[j+1] - fmin[j]) / fmin[j]
  let j = j + 1
end
let overlap_pct = vecmin(overlap)
echo "comp_lo_v = $&comp_lo_v"
echo "comp_hi_v = $&comp_hi_v"
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_pct = $&overlap_pct"
.endc
.end
