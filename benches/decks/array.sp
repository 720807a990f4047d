seltrim array under injection
*------------------------------------------------------------------------------
* array.sp
* Injected array at 600 MHz, steady and stepped reference
*------------------------------------------------------------------------------
.include ../../spice/seltrim_core.spice
.include ../../spice/seltrim_array.spice
.include ../../spice/seltrim_v2i.spice
.include ../../spice/seltrim_outbuf.spice

* Reference 75 MHz, ring 600 MHz (N = 8). The window stays idle (inject = 0) while the
* band and vctrl are searched. From rising edge 12 on, counted from 0, the reference is
* late by step.
.param tref=13.3333n tring={tref/8} tfirst=2n step=0 inject=0
.param lead=0.25 width=0.55
* runs=1 makes run A alone, for skew; the model bench asks for run B too, for beta
.param runs=1
.option method=trap klu

*------------------------------------------------------------------------------
* Supplies and static controls
*------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vruns nruns 0 {runs}
vctrl vcsrc 0 0.85
rctrl vcsrc vctrl 1k
ven   ensrc 0 {vdd}
ren   ensrc en 1k
vb0   b0src 0 0
vb1   b1src 0 0
vb2   b2src 0 0
rb0   b0src b0 1k
rb1   b1src b1 1k
rb2   b2src b2 1k

*------------------------------------------------------------------------------
* Reference through the injection driver of the reference input
*------------------------------------------------------------------------------
* edges 0 to 11, then the rest of the train shifted by step
vrefa refa 0 pulse(0 {vdd} {tfirst} 50p 50p {tref/2-50p} {tref} 12)
vrefb refsrc refa pulse(0 {vdd} {tfirst+12*tref+step} 50p 50p {tref/2-50p} {tref})

* Both stages copy the injection branch of the reference input. A minimum driver lets the
* mux's Miller charge move ref_inj by up to 15 ps with the ring's phase, which spoils the step.
* fanout of about 3 into the last stage
xrp1 refb refsrc vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xrn1 refb refsrc 0   0   sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
* drives the core 1 mux input
xrp2 ref_inj refb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrn2 ref_inj refb 0   0   sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* In lock o1 rises about 0.1 ring period before the reference edge and falls about 0.4
* period after it. The window opens 0.25 period before the edge, after m1 has risen and
* while ref and o1 are low, and closes 0.3 period after it, once both are high.
vsel  selsrc 0 pulse(0 {vdd*inject} {tfirst-lead*tring} 80p 80p {width*tring-80p} {tref})
rsel  selsrc sel 2k

* Every core starts from one in-phase state with only its mux out of step. Without it, a cold
* array can sit near its balanced operating point for several cycles.
.ic v(xarray.m1)={vdd} v(xarray.a1)=0 v(o1)={vdd}
.ic v(xarray.m2)={vdd} v(xarray.a2)=0 v(o2)={vdd}
.ic v(xarray.m3)={vdd} v(xarray.a3)=0 v(o3)={vdd}
.ic v(xarray.m4)={vdd} v(xarray.a4)=0 v(o4)={vdd}

*------------------------------------------------------------------------------
* Array, bias and loads
*------------------------------------------------------------------------------
xv2i   vctrl en ib1 ib2 ib3 ib4 vdd 0 seltrim_v2i
xarray ref_inj sel 0 b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd 0 seltrim_array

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
* Operating point search, then runs A (steady) and B (20 ps step at edge 12)
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_inj) v(sel) v(o1) v(clk1) v(clk2) v(clk3) v(clk4)

* Bookkeeping lives in the const plot, and every transient plot is dropped after use.
setplot const
let vsup = @vdd[dc]
let runs = @vruns[dc]
let vhalf = vsup / 2
let ftarget = 600e6
let tring = 1 / ftarget
let fband = vector(4) * 0

*------------------------------------------------------------------------------
* Band and vctrl at which the array runs free at 600 MHz
*------------------------------------------------------------------------------
* The reference keeps running during the search because its level loads m1 through the
* mux's reference branch, and the ring runs about 1 % faster while it is high. A probe
* times 8 ring periods for a band and 16, two reference cycles, for vctrl. It steps at
* 1/55 of the shortest period it expects. The first probe lasts long enough for band 1 at
* 0.85 V down to 417 MHz (430 MHz at ss), so ss needs no second run.
let band = 1
let vc = 0.85
let longest = 2.4e-9
let shortest = 1.2e-9
let stage = 0
let steps = 0
let done = 0
let vlast = 0
let flast = 0

while done eq 0

  * band bits and control voltage
  let bit0 = vsup * (band - 2 * floor(band / 2))
  let bit1 = vsup * (floor(band / 2) - 2 * floor(band / 4))
  let bit2 = vsup * floor(band / 4)
  alter @vb0[dc] = $&bit0
  alter @vb1[dc] = $&bit1
  alter @vb2[dc] = $&bit2
  alter @vctrl[dc] = $&vc

  * Free run, timed from rise 5 of clk1, long enough for the rises it needs plus half a
  * period at the longest period expected. A run with too few rises is repeated 1.5 times
  * longer, at most twice more. Only its end moves, so the figure stays the same.
  let cycles = 8 + 8 * stage
  let needed = 5 + cycles
  let tstop = 0.5e-9 + (needed + 0.5) * longest
  let tstep = shortest / 55
  let rises = 0
  let tries = 0
  while rises lt needed and tries lt 3
    destroy all
    tran $&tstep $&tstop 0 $&tstep
    set probe_plot = "$curplot"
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
    let tstop = tstop * 1.5
    let tries = tries + 1
  end
  if rises lt needed
    echo "array: search failed, clk1 made only $&rises rises in band $&band at $&vc V"
    quit 1
  end
  set needed = "$&needed"
  setplot $probe_plot
  meas tran tbegin when v(clk1)=$&vhalf rise=5
  meas tran tend when v(clk1)=$&vhalf rise=$needed
  let fprobe = (needed - 5) / (tend - tbegin)
  set fprobe = "$&fprobe"
  setplot const
  destroy all
  let f = $fprobe
  let fmhz = f / 1e6
  echo "probe: band $&band, vctrl $&vc V, $&fmhz MHz over $&cycles periods"

  * Bands at 0.85 V, walking from band 1 towards 600 MHz until it is passed. The
  * nearest of the bands probed is kept. Adjacent bands differ by 1.14 to 1.23 in
  * frequency, so a run for the next band lasts for 1.1 or 1.3 times the last period.
  if stage eq 0
    let fband[band] = f
    let next = -1
    if f ge ftarget and band lt 3
      if fband[band + 1] eq 0
        let next = band + 1
        let longest = 1.3 / f
        let shortest = 1 / f
      end
    end
    if f lt ftarget and band gt 0
      if fband[band - 1] eq 0
        let next = band - 1
        let longest = 1 / (1.1 * f)
        let shortest = 1 / (1.4 * f)
      end
    end
    if next ge 0
      let band = next
    else
      let bestdev = 1e12
      let best = 0
      let j = 0
      while j lt 4
        if fband[j] gt 0
          if abs(fband[j] - ftarget) lt bestdev
            let bestdev = abs(fband[j] - ftarget)
            let best = j
          end
        end
        let j = j + 1
      end
      let band = best
      let f = fband[best]
      let stage = 1
    end
  end

  * Secant on vctrl within 0.45 to 1.25 V, at most 6 steps. The first step, and any step
  * with a non-positive slope, assumes a gain of 0.8 f per volt. Only a 16-period probe
  * can end the search.
  if stage eq 1
    if abs(f / ftarget - 1) lt 0.003 and cycles eq 16
      let done = 1
    else
      if steps ge 6
        let fmhz = f / 1e6
        echo "array: search failed, $&fmhz MHz after 6 vctrl steps in band $&band (last $&vc V)"
        quit 1
      end
      let slope = 0.8 * ftarget
      if vlast gt 0
        if (f - flast) / (vc - vlast) gt 0
          let slope = (f - flast) / (vc - vlast)
        end
      end
      let vnext = vc + (ftarget - f) / slope
      if vnext gt 1.25
        let vnext = 1.25
      end
      if vnext lt 0.45
        let vnext = 0.45
      end
      if vnext eq vc and steps gt 0
        echo "array: search failed, 600 MHz lies outside 0.45 to 1.25 V in band $&band"
        quit 1
      end
      let vlast = vc
      let flast = f
      let vc = vnext
      let steps = steps + 1
      let longest = 1.05 / ftarget
      let shortest = 1 / (1.15 * ftarget)
    end
  end
end

let band_used = band
let vctrl_v = vc
let f_free_mhz = f / 1e6
echo "band_used = $&band_used"
echo "vctrl_v = $&vctrl_v"
echo "f_free_mhz = $&f_free_mhz"
echo "step_ps = 20"
echo "step_edge = 12"
let bit0 = vsup * (band - 2 * floor(band / 2))
let bit1 = vsup * (floor(band / 2) - 2 * floor(band / 4))
let bit2 = vsup * floor(band / 4)
set bit0 = "$&bit0"
set bit1 = "$&bit1"
set bit2 = "$&bit2"
set vc = "$&vc"

*------------------------------------------------------------------------------
* Runs A (steady) and, with runs=2, B (20 ps step at edge 12)
*------------------------------------------------------------------------------
* 30 ps steps, 55 a ring cycle. The mean edge offsets settle within about 4 reference
* cycles of the start, so skew is taken over cycles 4 to 9 and run A alone stops one
* ring period after reference edge 10. Beta needs edges 12 and 13, so with run B both
* runs go on to one ring period after edge 13. At edges 4 and 9 the window must open
* while ref_inj and o1 are low and close once both are high.
let tref = 8 * tring
* as .param tfirst
let tfirst = 2e-9
let tstop = tfirst + 10 * tref + tring
if runs gt 1
  let tstop = tstop + 3 * tref
end
alterparam inject=1
let run = 0
while run lt runs
  if run eq 0
    set datafile = array_a.txt
  else
    set datafile = array_b.txt
    alterparam step=20p
  end
  reset
  alter @vb0[dc] = $bit0
  alter @vb1[dc] = $bit1
  alter @vb2[dc] = $bit2
  alter @vctrl[dc] = $vc
  tran 30p $&tstop 0 30p
  wrdata $datafile v(ref_inj) v(sel) v(clk1) v(clk2) v(clk3) v(clk4)

  set run_plot = "$curplot"
  setplot const
  let margin = tring
  let checked = vector(2)
  let checked[0] = 4
  let checked[1] = 9
  let k = 0
  while k lt 2
    let number = checked[k]
    let edge = number + 1
    set number = "$&number"
    set edge = "$&edge"
    setplot $run_plot
    meas tran tr$edge when v(ref_inj)=$&vhalf rise=$edge
    meas tran ts$edge when v(sel)=$&vhalf rise=$edge
    meas tran tc$edge when v(sel)=$&vhalf fall=$edge
    let tlook = tr$edge - tring / 2
    meas tran to$edge when v(o1)=$&vhalf rise=1 td=$&tlook
    let tlook = to$edge - tring
    meas tran tp$edge when v(o1)=$&vhalf fall=1 td=$&tlook
    let tlook = to$edge
    meas tran tn$edge when v(o1)=$&vhalf fall=1 td=$&tlook
    let both_low = tr$edge
    if to$edge lt tr$edge
      let both_low = to$edge
    end
    let both_high = tr$edge
    if to$edge gt tr$edge
      let both_high = to$edge
    end
    let sides = vector(4)
    let sides[0] = both_low - ts$edge
    let sides[1] = ts$edge - tp$edge
    let sides[2] = tc$edge - both_high
    let sides[3] = tn$edge - tc$edge
    let least = vecmin(sides)
    set least = "$&least"
    let lead_ps = (tr$edge - to$edge) * 1e12
    set lead_ps = "$&lead_ps"
    setplot const
    echo "window at reference edge $number: o1 leads ref_inj by $lead_ps ps, margin $least s"
    if $least lt margin
      let margin = $least
    end
    let k = k + 1
  end
  let window_margin_ps = margin * 1e12
  echo "window_margin_ps = $&window_margin_ps"
  if margin le 0
    echo "array: the sel window does not open and close while ref_inj and o1 agree"
    quit 1
  end
  destroy all
  let run = run + 1
end
.endc
.end
