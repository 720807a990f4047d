seltrim oscillator tuning curves
*------------------------------------------------------------------------------
* osc.sp
* Array free-running frequency over bands and control voltage
*------------------------------------------------------------------------------
.include ../spice/seltrim_core.spice
.include ../spice/seltrim_array.spice
.include ../spice/seltrim_v2i.spice
.include ../spice/seltrim_outbuf.spice

.option method=trap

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
xarray ref sel b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd 0 seltrim_array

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
* Sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
echo "band vctrl_v f_mhz" > osc_points.txt

* Bookkeeping lives in the const plot, and every transient plot is dropped after its point.
setplot const
let vsup = @vdd[dc]
let controls = vector(5)
let controls[0] = 1.25
let controls[1] = 1.05
let controls[2] = 0.85
let controls[3] = 0.65
let controls[4] = 0.45
let fmin = vector(8)
let fmax = vector(8)

* Each run lasts 17 estimated periods and steps at 1/50 of one. The estimate is the last
* measured period times the last step's period ratio, because the curves steepen towards
* the floor. A run with fewer than 15 rises at clk1 is repeated 1.4 times longer, at most
* twice more. Rises 7 to 15 are timed.
let band_period = 0.75e-9
let b = 0
while b < 8
  let period = band_period * 1.3
  let ratio = 1
  let k = 0
  while k < 5
    let vc = controls[k]
    let bit0 = vsup * (b - 2 * floor(b / 2))
    let bit1 = vsup * (floor(b / 2) - 2 * floor(b / 4))
    let bit2 = vsup * floor(b / 4)
    alter @vb0[dc] = $&bit0
    alter @vb1[dc] = $&bit1
    alter @vb2[dc] = $&bit2
    alter @vctrl[dc] = $&vc

    let tstop = 0.5e-9 + 17 * period
    let tstep = period / 50
    let rises = 0
    let tries = 0
    while rises lt 15 and tries lt 3
      destroy all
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
      set count = "$&count"
      setplot const
      let rises = $count
      let tstop = tstop * 1.4
      let tries = tries + 1
    end

    * a ring that never made 15 rises fails these measures, and the run with them
    setplot $run_plot
    meas tran tfirst when v(clk1)=$&vhalf rise=7
    meas tran tlast when v(clk1)=$&vhalf rise=15
    let measured = (tlast - tfirst) / 8
    set point_period = "$&measured"
    setplot const
    destroy all
    let period = $point_period
    let f = 1e-6 / period
    echo "$&b $&vc $&f" >> osc_points.txt
    if k eq 0
      let fmax[b] = f
      let band_period = period
    end
    if k eq 4
      let fmin[b] = f
    end
    if k gt 0
      let ratio = period / last_period
    end
    let last_period = period
    let period = period * ratio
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
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_pct = $&overlap_pct"
.endc
.end
