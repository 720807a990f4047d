seltrim oscillator tuning curves
*------------------------------------------------------------------------------
* osc.sp
* Array free-running frequency over bands and control voltage
*------------------------------------------------------------------------------
.include ../../spice/seltrim_core.spice
.include ../../spice/seltrim_array.spice
.include ../../spice/seltrim_v2i.spice
.include ../../spice/seltrim_outbuf.spice

.option method=trap

* KLU runs the rings about a fifth faster than the default solver. Its
* periods agree with a Sparse run within 0.05 %.
.option klu

* Compliance range from the compliance deck at the same supply and
* temperature. The rings run without the pump, because a pump left in the
* circuit, even unpowered, made up about half of their cost. The negative
* defaults make a run without the range fail.
.param comp_lo = -1
.param comp_hi = -1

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

* settings read back by the control section, and the temperature in use
vlo   rangelo 0 {comp_lo}
vhi   rangehi 0 {comp_hi}
btemp tempnow 0 v=temper

* free-running core 1
rsel  sel 0 1k
rref  ref 0 1k

* Every core starts from one in-phase state with only its mux out of step. Without it, a cold
* array can sit near its balanced operating point for longer than a run.
.ic v(xarray.m1)={vdd} v(xarray.a1)=0 v(o1)={vdd}
.ic v(xarray.m2)={vdd} v(xarray.a2)=0 v(o2)={vdd}
.ic v(xarray.m3)={vdd} v(xarray.a3)=0 v(o3)={vdd}
.ic v(xarray.m4)={vdd} v(xarray.a4)=0 v(o4)={vdd}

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
* Sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk1) v(vdd) v(tempnow)
echo "band vctrl_v f_mhz" > osc_points.txt

* Bookkeeping lives in the const plot, and every analysis plot is dropped after use.
setplot const
let vsup = @vdd[dc]

let comp_lo_v = @vlo[dc]
let comp_hi_v = @vhi[dc]
if comp_lo_v le 0 or comp_hi_v le comp_lo_v or comp_hi_v ge vsup
  echo "osc: comp_lo and comp_hi must give the compliance range from the compliance deck, got $&comp_lo_v and $&comp_hi_v V"
  quit 1
end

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

* Rise 10 of clk1 comes about 10.2 periods into a run, so each run lasts 10.8
* of the longest periods expected plus 0.5 ns, and it steps at 1/52 of the
* shortest. Rises 4 to 10 are timed, because at the bottom of the range the
* period still drifts by 1 % over rises 4 to 7. The periods expected come
* from the bands already measured, through ratios that move slowly from band
* to band (the measured spans are those of every corner at both ends):
*   top, band 0        0.8 to 1.6 ns (1200 MHz at ff and -40 C, 670 at ss and 125 C)
*   top, band 1        1.1 to 1.26 times band 0's top (measured 1.14 to 1.23)
*   top, band b        the last ratio of tops, which falls by up to 3 % a band
*   middle, band 0     1.15 to 1.6 times the top (measured 1.18 to 1.56)
*   middle, band b     the last band's middle to top, which rises by up to 3 %
*   bottom, band 0     1.45 to 1.85 times the middle (measured 1.56 to 1.76)
*   bottom, band b     the last band's bottom to middle, which rises by up to
*                      9 % from band 0 to band 1 and 5 % after
* A run with fewer than 10 rises is repeated, sized from the rises it made when
* it made 4 or more and 1.4 times longer otherwise, and one with fewer than 50
* steps a period at the measured period is repeated at that period, each at
* most twice more.
let top = vector(8)
let middle = vector(8)
let bottom = vector(8)
let b = 0
while b < 8
  let k = 0
  while k < 3
    if k = 0
      if b = 0
        let shortest = 0.8e-9
        let longest = 1.6e-9
      end
      if b = 1
        let shortest = 1.1 * top[0]
        let longest = 1.26 * top[0]
      end
      if b > 1
        let estimate = top[b - 1] * top[b - 1] / top[b - 2]
        let shortest = estimate / 1.05
        let longest = estimate * 1.02
      end
    end
    if k = 1
      if b = 0
        let shortest = 1.15 * top[0]
        let longest = 1.6 * top[0]
      else
        let estimate = top[b] * middle[b - 1] / top[b - 1]
        let shortest = estimate / 1.02
        let longest = estimate * 1.05
      end
    end
    if k = 2
      if b = 0
        let shortest = 1.45 * middle[0]
        let longest = 1.85 * middle[0]
      else
        let estimate = middle[b] * bottom[b - 1] / middle[b - 1]
        let shortest = estimate / 1.02
        let longest = estimate * 1.06
        if b = 1
          let longest = estimate * 1.12
        end
      end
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
      let tstop = 0.5e-9 + 10.8 * longest
      let tstep = shortest / 52
      tran $&tstep $&tstop 0 $&tstep
      set run_plot = "$curplot"
      let vhalf = mean(v(vdd)) / 2
      let tnow = v(tempnow)[0]
      let vnow = v(vdd)[0]
      set tnow_text = "$&tnow"
      set vnow_text = "$&vnow"
      let above = v(clk1) gt vhalf
      let last = length(above) - 1
      let before = length(above) - 2
      set last = "$&last"
      set before = "$&before"
      let edges = above[1,$last] - above[0,$before]
      let count = floor(mean(edges gt 0) * length(edges) + 0.5)
      let tfirst = 0
      let tlast = 0
      let cycles = 1
      if count ge 10
        meas tran tfirst when v(clk1)=$&vhalf rise=4
        meas tran tlast when v(clk1)=$&vhalf rise=10
        let cycles = 6
      end
      if count ge 4 and count lt 10
        let highest = floor(count)
        set highest = "$&highest"
        meas tran tfirst when v(clk1)=$&vhalf rise=2
        meas tran tlast when v(clk1)=$&vhalf rise=$highest
        let cycles = highest - 2
      end
      let period_run = (tlast - tfirst) / cycles
      set count_text = "$&count"
      set period_text = "$&period_run"
      setplot const
      destroy $run_plot
      let tries = tries + 1
      let measured = $period_text
      if $count_text lt 10
        if $count_text ge 4 and measured gt 0
          let shortest = measured / 1.02
          let longest = measured * 1.04
        else
          let shortest = longest
          let longest = longest * 1.4
        end
      else
        if measured le 0
          let tries = 3
        else
          if measured lt 50 * tstep
            let shortest = measured
          else
            let done = 1
          end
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
      let top[b] = measured
    end
    if k eq 1
      let middle[b] = measured
    end
    if k eq 2
      let fmin[b] = f
      let bottom[b] = measured
    end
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
let temp_used_c = $tnow_text
let vsup_v = $vnow_text
echo "temp_used_c = $&temp_used_c"
echo "vsup_v = $&vsup_v"
echo "comp_lo_v = $&comp_lo_v"
echo "comp_hi_v = $&comp_hi_v"
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_pct = $&overlap_pct"
.endc
.end
