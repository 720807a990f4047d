pfd phase error sweep testbench
*------------------------------------------------------------------------------
* pfd.sp
* Gain, reset pulse, lock window and clears of seltrim_pfd
*------------------------------------------------------------------------------

.include ../../spice/seltrim_pfd.spice

.option method=trap
.param err=0 enon=1 refon=1 misson=0

* Whole bench, or the reset pulse and lock window alone (the model bench's
* runs), without the 5 ps points of the small-signal gain and the clears
.param sweep_all = 1

*------------------------------------------------------------------------------
* Supply and stimulus
*------------------------------------------------------------------------------
vdd   vdd  0  {vdd}

* One comparison a run. En low holds the detector clear until 0.2 ns, and
* the clear's weak pull-up takes most of a nanosecond to release, so the
* edges come at 1.3 ns (1.0 ns at the earliest), where they meet the state
* that every later pair meets. 100 ps edges through a minimum inverter (a
* falling source edge is a rising input edge).
vsr   sr   0  pwl(0 {vdd} 1.3n {vdd} 1.4n {vdd*(1-refon)})
vsf   sf   0  pwl(0 {vdd} {1.3e-9+err*1e-12} {vdd} {1.4e-9+err*1e-12} 0)
xpr   ref  sr  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr   ref  sr  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf   fb   sf  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnf   fb   sf  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable, and a miss pulse for the missing-reference run. The miss pulse
* comes 1.1 ns after the feedback edge, because dn takes up to 0.4 ns to
* rise at ss.
ven   sen  0  pwl(0 0 0.1n 0 0.2n {vdd*enon})
ren   sen  en  1k
vmi   smi  0  pulse(0 {vdd*misson} 2.4n 100p 100p 400p 100n)
rmi   smi  miss 1k

*------------------------------------------------------------------------------
* Device under test and loads
*------------------------------------------------------------------------------
xdut  ref fb en miss up upb dn dnb inwin vdd 0 seltrim_pfd

* pump switch gates
xlu   0 up   0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlub  0 upb  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld   0 dn   0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldb  0 dnb  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* logic input and its route
cwin  inwin 0 10f

* run option, read in .control
vall  allset 0 {sweep_all}

.tran 5p 2.9n 0 5p

.control
set num_threads=1

*------------------------------------------------------------------------------
* Error sweep
*------------------------------------------------------------------------------

let every = @vall[dc]
if every ne 0 and every ne 1
  echo "pfd: sweep_all must be 0 or 1"
  quit 1
end

* Error is the feedback edge minus the reference edge: positive means the
* ring is late and up is the longer pulse.
let errs = vector(11)
let errs[0] = -300
let errs[1] = -150
let errs[2] = -100
let errs[3] = -50
let errs[4] = -5
let errs[5] = 0
let errs[6] = 5
let errs[7] = 50
let errs[8] = 100
let errs[9] = 150
let errs[10] = 300
let zero = 5
if every = 0
  let errs = vector(9)
  let errs[0] = -300
  let errs[1] = -150
  let errs[2] = -100
  let errs[3] = -50
  let errs[4] = 0
  let errs[5] = 50
  let errs[6] = 100
  let errs[7] = 150
  let errs[8] = 300
  let zero = 4
end
let nerr = length(errs)
let emeas = vector(nerr)
let wup = vector(nerr)
let wdn = vector(nerr)
let win = vector(nerr)
let skew = 0
let bad = 0

* Results live in the const plot, and each run's plot is dropped after it.
setplot const
let k = 0
while k lt nerr
  let e = errs[k]
  alterparam err = $&e
  reset
  run
  let vh = v(vdd)[0] / 2
  let tr = -1
  let tf = -1
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  let ubf = -1
  let ubr = -1
  let w = -1
  meas tran tr when v(ref)=$&vh rise=1
  meas tran tf when v(fb)=$&vh rise=1
  meas tran ur when v(up)=$&vh rise=1
  meas tran uf when v(up)=$&vh fall=1
  meas tran dr when v(dn)=$&vh rise=1
  meas tran df when v(dn)=$&vh fall=1
  meas tran ubf when v(upb)=$&vh fall=1
  meas tran ubr when v(upb)=$&vh rise=1
  meas tran w find v(inwin) at=2.8n
  let found = (tr gt 0) and (tf gt 0) and (ur gt 0) and (uf gt 0) and (dr gt 0) and (df gt 0) and (ubf gt 0) and (ubr gt 0) and (w gt -1)
  let ek = 1e12 * (tf - tr)
  let uk = 1e12 * (uf - ur)
  let dk = 1e12 * (df - dr)
  let ik = w gt vh
  let s1 = 1e12 * abs(ubf - ur)
  let s2 = 1e12 * abs(ubr - uf)
  set run_plot = "$curplot"
  set ftext = "$&found"
  set etext = "$&ek"
  set utext = "$&uk"
  set dtext = "$&dk"
  set itext = "$&ik"
  set s1text = "$&s1"
  set s2text = "$&s2"
  setplot const
  destroy $run_plot
  if $ftext = 0
    let bad = 1
  end
  let emeas[k] = $etext
  let wup[k] = $utext
  let wdn[k] = $dtext
  let win[k] = $itext
  if $s1text gt skew
    let skew = $s1text
  end
  if $s2text gt skew
    let skew = $s2text
  end
  echo "error $etext ps: up $utext ps, dn $dtext ps, inwin $itext"
  let k = k + 1
end
if bad = 1
  echo "pfd: an edge of the sweep was not found"
  quit 1
end

*------------------------------------------------------------------------------
* Reset pulse, gain and dead zone
*------------------------------------------------------------------------------

* reset pulse: the shorter output at zero error
let reset_ps = wup[zero]
if wdn[zero] lt reset_ps
  let reset_ps = wdn[zero]
end
let net0_ps = wup[zero] - wdn[zero]

* gain: least-squares slope of the net pulse width on the measured error
let net = wup - wdn
let emean = mean(emeas)
let nmean = mean(net)
let gain = mean((emeas - emean) * (net - nmean)) / mean((emeas - emean) * (emeas - emean))

* Gain between -5 ps and +5 ps. A dead zone shows here as a value well
* under the large-signal gain.
let gain_5ps = (net[zero + 1] - net[zero - 1]) / (emeas[zero + 1] - emeas[zero - 1])

*------------------------------------------------------------------------------
* Lock window, bisected on each side
*------------------------------------------------------------------------------

* Each side starts from the sweep's last error inside and first error outside
* the window, and four halvings follow. The edge is the mean of the last
* measured errors inside and outside.
if win[zero] = 0
  echo "pfd: zero error is outside the lock window"
  quit 1
end
let edge = vector(2)
let side = 0
while side lt 2
  let sign = 2 * side - 1
  let lo = 0
  let hi = 0
  let mlo = 0
  let mhi = 0
  let k = zero
  while k ge 0 and k lt nerr
    if hi = 0
      if win[k] = 1
        let lo = abs(errs[k])
        let mlo = abs(emeas[k])
      else
        let hi = abs(errs[k])
        let mhi = abs(emeas[k])
      end
    end
    let k = k + sign
  end
  if hi = 0
    echo "pfd: the lock window reaches past 300 ps"
    quit 1
  end

  let iter = 0
  while iter lt 4
    let mid = (lo + hi) / 2
    let e = sign * mid
    alterparam err = $&e
    reset
    run
    let vh = v(vdd)[0] / 2
    let tr = -1
    let tf = -1
    let w = -1
    meas tran tr when v(ref)=$&vh rise=1
    meas tran tf when v(fb)=$&vh rise=1
    meas tran w find v(inwin) at=2.8n
    let found = (tr gt 0) and (tf gt 0) and (w gt -1)
    let em = 1e12 * abs(tf - tr)
    let ik = w gt vh
    set run_plot = "$curplot"
    set ftext = "$&found"
    set mtext = "$&em"
    set itext = "$&ik"
    setplot const
    destroy $run_plot
    if $ftext = 0
      echo "pfd: an edge of the window search was not found"
      quit 1
    end
    if $itext = 1
      let lo = mid
      let mlo = $mtext
    else
      let hi = mid
      let mhi = $mtext
    end
    let iter = iter + 1
  end
  let edge[side] = (mlo + mhi) / 2
  let side = side + 1
end
let window_early_ps = edge[0]
let window_late_ps = edge[1]
let window_ps = window_early_ps
if window_late_ps lt window_ps
  let window_ps = window_late_ps
end

*------------------------------------------------------------------------------
* Clears
*------------------------------------------------------------------------------

if every = 1
  * enable held low
  alterparam err = 300
  alterparam enon = 0
  reset
  run
  let vh = v(vdd)[0] / 2
  let umax = 2 * vh
  let dmax = 2 * vh
  meas tran umax max v(up) from=0.5n to=2.9n
  meas tran dmax max v(dn) from=0.5n to=2.9n
  let ok = (umax lt vh) and (dmax lt vh)
  set oktext = "$&ok"
  setplot const
  let en_off_ok = $oktext

  * missing reference, cleared by miss
  alterparam err = 0
  alterparam enon = 1
  alterparam refon = 0
  alterparam misson = 1
  reset
  tran 5p 3.3n 0 5p
  let vh = v(vdd)[0] / 2
  let dbefore = 0
  let dafter = 2 * vh
  meas tran dbefore find v(dn) at=2.35n
  meas tran dafter find v(dn) at=3.2n
  let ok = (dbefore gt vh) and (dafter lt vh)
  set oktext = "$&ok"
  setplot const
  let miss_ok = $oktext
end

echo "reset_ps = $&reset_ps"
echo "net0_ps = $&net0_ps"
echo "window_early_ps = $&window_early_ps"
echo "window_late_ps = $&window_late_ps"
echo "window_ps = $&window_ps"
if every = 1
  echo "gain = $&gain"
  echo "gain_5ps = $&gain_5ps"
  echo "en_off_ok = $&en_off_ok"
  echo "miss_ok = $&miss_ok"
  echo "skew_ps = $&skew"
else
  echo "pfd: reset pulse and lock window only, so no gain, clears or skew"
end
.endc

.end
