Charge pump testbench
*------------------------------------------------------------------------------
* cp.sp
* Pump currents, compliance, pulse charge and Cf
*------------------------------------------------------------------------------

.include ../../spice/seltrim_cp.spice
.include ../../spice/seltrim_v2i.spice

.option method=trap

* held control voltage, and the width of the balance pulses (the PFD's reset
* pulse, which the model bench passes from its own PFD run)
.param vmid     = 0.85
.param pulse_ps = 190

* Whole bench, or the model bench's figures alone: no balance pulses (the
* idle pump's leakage is read in the slope run), and the ladder at codes 0,
* 62 and 63 only
.param sweep_all = 1

.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_inv

vdrv drv 0 {vdd}
vhi  hi  0 {vdd}
vlo  lo  0 0

*==============================================================================
* Held vctrl: static currents, leakage and pulse charge
*==============================================================================

* Held outputs at vmid, each idle pump given one pulse at 30 ns. A driver
* input is a level in series with a pulse. The netlist is set for this first
* run, and the control section sets the levels and waveforms of the runs
* after it.
vc  vsw 0 pwl(0 {vmid} 1 {vmid})
vma vsw va 0
vmb vsw vb 0
vmc vsw vcn 0
vmidset midset 0 {vmid}
vall    allset 0 {sweep_all}

vson  son  0 {vdd}
vsonb sonb 0 0
vpul  pul_in  son  pulse(0 {-vdd} 30n 50p 50p {pulse_ps * 1p - 50p} 1)
vpulb pulb_in sonb pulse(0 {vdd}  30n 50p 50p {pulse_ps * 1p - 50p} 1)
vsof  sof  0 {vdd}
vsofb sofb 0 0
vcul  cul_in  sof  pulse(0 {-vdd} 30n 50p 50p {pulse_ps * 1p - 50p} 1)
vculb culb_in sofb pulse(0 {vdd}  30n 50p 50p {pulse_ps * 1p - 50p} 1)
* up on, then one up pulse
vdda vdda 0 {vdd}
xau  pul_in  ua  drv 0 bench_inv
xaub pulb_in uba drv 0 bench_inv
xad  hi da  drv 0 bench_inv
xadb lo dba drv 0 bench_inv
xae  lo ea  drv 0 bench_inv
xap  hi pa  drv 0 bench_inv
xa0  hi a0  drv 0 bench_inv
xa ua uba da dba ea pa a0 a0 a0 a0 a0 a0 va vdda 0 seltrim_cp

* down on, then one down pulse
vddb vddb 0 {vdd}
xbu  hi ub  drv 0 bench_inv
xbub lo ubb drv 0 bench_inv
xbd  pul_in  db  drv 0 bench_inv
xbdb pulb_in dbb drv 0 bench_inv
xbe  lo eb  drv 0 bench_inv
xbp  hi pb  drv 0 bench_inv
xb0  hi b0  drv 0 bench_inv
xb ub ubb db dbb eb pb b0 b0 b0 b0 b0 b0 vb vddb 0 seltrim_cp

* both off, the reference for Cf's current in the ramp and for leakage, then
* equal up and down pulses as in lock
vddc vddc 0 {vdd}
xcu  cul_in  uc  drv 0 bench_inv
xcub culb_in ucb drv 0 bench_inv
xcd  cul_in  dc  drv 0 bench_inv
xcdb culb_in dcb drv 0 bench_inv
xce  lo ec  drv 0 bench_inv
xcp  hi pc  drv 0 bench_inv
xc0  hi c0  drv 0 bench_inv
xc uc ucb dc dcb ec pc c0 c0 c0 c0 c0 c0 vcn vddc 0 seltrim_cp

*==============================================================================
* Free vctrl on Cf: up and down slopes, ladder taps
*==============================================================================

* Preset at tap 32 until 2 ns, up on from 8 to 28 ns, down on from 33 to
* 53 ns. The ladder run counts the code from the control section. Sources
* drive inverters, so they carry the inverted level.
vtp  tp_in  0 pwl(0 0 2n 0 2.05n {vdd})
vtu  tu_in  0 pwl(0 {vdd} 8n {vdd} 8.05n 0 28n 0 28.05n {vdd})
vtub tub_in 0 pwl(0 0 8n 0 8.05n {vdd} 28n {vdd} 28.05n 0)
vtd  td_in  0 pwl(0 {vdd} 33n {vdd} 33.05n 0 53n 0 53.05n {vdd})
vtdb tdb_in 0 pwl(0 0 33n 0 33.05n {vdd} 53n {vdd} 53.05n 0)
vt0  t0_in  0 pulse({vdd} {vdd} 0 10n 10n 1u 2u)
vt1  t1_in  0 pulse({vdd} {vdd} 0 10n 10n 1u 2u)
vt2  t2_in  0 pulse({vdd} {vdd} 0 10n 10n 1u 2u)
vt3  t3_in  0 pulse({vdd} {vdd} 0 10n 10n 1u 2u)
vt4  t4_in  0 pulse({vdd} {vdd} 0 10n 10n 1u 2u)
vt5  t5_in  0 pulse(0 0 0 10n 10n 1u 2u)

vddt vddt 0 {vdd}
xtu  tu_in  tu  drv 0 bench_inv
xtub tub_in tub drv 0 bench_inv
xtd  td_in  td  drv 0 bench_inv
xtdb tdb_in tdb drv 0 bench_inv
xte  lo te  drv 0 bench_inv
xtp  tp_in  tp  drv 0 bench_inv
xt0  t0_in  t0  drv 0 bench_inv
xt1  t1_in  t1  drv 0 bench_inv
xt2  t2_in  t2  drv 0 bench_inv
xt3  t3_in  t3  drv 0 bench_inv
xt4  t4_in  t4  drv 0 bench_inv
xt5  t5_in  t5  drv 0 bench_inv
xt tu tub td tdb te tp t0 t1 t2 t3 t4 t5 vt vddt 0 seltrim_cp

* vctrl wire, 250 um of met3 to the V-to-I
cwt1 vt 0 19f
rwt  vt vtv 40
cwt2 vtv 0 19f

* V-to-I with a core's bias diode on each output
xv2i vtv hi ib1 ib2 ib3 ib4 drv 0 seltrim_v2i
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(vsw) i(vma) i(vmb) i(vmc) v(vt) i(vddt) i(vddc) v(ua) v(db)

* Bookkeeping lives in the const plot, because every analysis makes a new one.
setplot const
let vsup = @vdrv[dc]
let vmid = @vmidset[dc]
let every = @vall[dc]
if every ne 0 and every ne 1
  echo "cp: sweep_all must be 0 or 1"
  quit 1
end

*==============================================================================
* Pulses
*==============================================================================

if every = 1
  * A tight truncation error resolves the switch edges, which the pulse charge
  * needs. The default lets 50 ps steps miss about 0.6 fC. At 20 ps steps the
  * charge still moves about 2 % with where the steps fall, so this run keeps
  * the free pump's events, which place them. It stops at 34 ns, where the
  * charge windows end.
  option trtol=1
  tran 20p 34n 0 20p

  * leakage and hold current of the idle pump at vmid
  meas tran ileak avg i(vmc) from=15n to=29n
  meas tran ihold avg i(vddc) from=15n to=29n
  let leak_na = -1e9 * ileak
  let idd_hold_ua = -1e6 * ihold
  echo "leak_na = $&leak_na"
  echo "idd_hold_ua = $&idd_hold_ua"

  * pulse widths as the pump sees them
  let vhalf = vsup / 2
  let ton_up = -1
  let toff_up = -1
  let ton_dn = -1
  let toff_dn = -1
  meas tran ton_up when v(ua)=$&vhalf rise=1 from=25n
  meas tran toff_up when v(ua)=$&vhalf fall=1 from=25n
  meas tran ton_dn when v(db)=$&vhalf rise=1 from=25n
  meas tran toff_dn when v(db)=$&vhalf fall=1 from=25n
  if ton_up le 0 or toff_up le 0 or ton_dn le 0 or toff_dn le 0
    echo "cp: a balance pulse edge was not found"
    quit 1
  end
  let up_width_ps = 1e12 * (toff_up - ton_up)
  let dn_width_ps = 1e12 * (toff_dn - ton_dn)

  * one pulse each, less the same length of quiet current before it
  meas tran qa integ i(vma) from=29n to=34n
  meas tran qa0 integ i(vma) from=24n to=29n
  meas tran qb integ i(vmb) from=29n to=34n
  meas tran qb0 integ i(vmb) from=24n to=29n
  meas tran qc integ i(vmc) from=29n to=34n
  meas tran qc0 integ i(vmc) from=24n to=29n
  let q_up_fc = -1e15 * (qa - qa0)
  let q_dn_fc = 1e15 * (qb - qb0)
  let q_lock_fc = -1e15 * (qc - qc0)
  let balance_pct = 100 * q_lock_fc / ((q_up_fc + q_dn_fc) / 2)
  echo "up_width_ps = $&up_width_ps"
  echo "dn_width_ps = $&dn_width_ps"
  echo "q_up_fc = $&q_up_fc"
  echo "q_dn_fc = $&q_dn_fc"
  echo "q_lock_fc = $&q_lock_fc"
  echo "balance_pct = $&balance_pct"
end

*==============================================================================
* Slopes
*==============================================================================

* the same stimulus without the balance pulses, 500 ps steps on straight ramps
setplot const
alter @vpul[pulse] = [ 0 0 30n 50p 50p 140p 1 ]
alter @vpulb[pulse] = [ 0 0 30n 50p 50p 140p 1 ]
alter @vcul[pulse] = [ 0 0 30n 50p 50p 140p 1 ]
alter @vculb[pulse] = [ 0 0 30n 50p 50p 140p 1 ]
* the pulse run's truncation error, set again for a run without it
option trtol=1
tran 20p 50n 0 500p

* Without the pulse run the idle pump's leakage and hold current come from
* this one, in the same window and with that pump just as quiet.
if every = 0
  meas tran ileak avg i(vmc) from=15n to=29n
  meas tran ihold avg i(vddc) from=15n to=29n
  let leak_na = -1e9 * ileak
  let idd_hold_ua = -1e6 * ihold
  echo "leak_na = $&leak_na"
  echo "idd_hold_ua = $&idd_hold_ua"
end

* slopes on Cf, 10 ns windows well inside each ramp
meas tran vu1 find v(vt) at=14n
meas tran vu2 find v(vt) at=24n
meas tran vd1 find v(vt) at=39n
meas tran vd2 find v(vt) at=49n
let up_slope_v_per_us = (vu2 - vu1) / 10e-3
let dn_slope_v_per_us = (vd1 - vd2) / 10e-3
let icp_over_cf_v_per_us = (up_slope_v_per_us + dn_slope_v_per_us) / 2
echo "up_slope_v_per_us = $&up_slope_v_per_us"
echo "dn_slope_v_per_us = $&dn_slope_v_per_us"
echo "icp_over_cf_v_per_us = $&icp_over_cf_v_per_us"
let vramp_up = (vu1 + vu2) / 2
let vramp_dn = (vd1 + vd2) / 2
set up_text = "$&vramp_up"
set dn_text = "$&vramp_dn"
set up_slope_text = "$&up_slope_v_per_us"
set dn_slope_text = "$&dn_slope_v_per_us"

*==============================================================================
* Ladder taps
*==============================================================================

* The code counts up from 0, one code every 200 ns. Cf settles through the
* ladder's 11 kohm in about 22 ns a time constant, so each tap is read
* after 8 of them. The code's edges are 100 ps, because at ff 10 ns edges
* took five times as many iterations.
setplot const
alter @vtp[pwl] = [ 0 0 1 0 ]
alter @vtu[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vtub[pwl] = [ 0 0 1 0 ]
alter @vtd[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vtdb[pwl] = [ 0 0 1 0 ]
let code_t = 200e-9
let ntap = 64
let width = code_t - 100e-12
let period = 2 * code_t
alter @vt0[pulse] = [ $&vsup 0 $&code_t 100p 100p $&width $&period ]
let width = 2 * code_t - 100e-12
let period = 4 * code_t
let delay = 2 * code_t
alter @vt1[pulse] = [ $&vsup 0 $&delay 100p 100p $&width $&period ]
let width = 4 * code_t - 100e-12
let period = 8 * code_t
let delay = 4 * code_t
alter @vt2[pulse] = [ $&vsup 0 $&delay 100p 100p $&width $&period ]
let width = 8 * code_t - 100e-12
let period = 16 * code_t
let delay = 8 * code_t
alter @vt3[pulse] = [ $&vsup 0 $&delay 100p 100p $&width $&period ]
let width = 16 * code_t - 100e-12
let period = 32 * code_t
let delay = 16 * code_t
alter @vt4[pulse] = [ $&vsup 0 $&delay 100p 100p $&width $&period ]
let width = 32 * code_t - 100e-12
let period = 64 * code_t
let delay = 32 * code_t
alter @vt5[pulse] = [ $&vsup 0 $&delay 100p 100p $&width $&period ]
option trtol=7
if every = 1
  let tstop = ntap * code_t
  tran 10n $&tstop 0 100n

  let taps = vector(ntap)
  let k = 0
  while k lt ntap
    let tk = (k + 0.95) * code_t
    let vtap = -1
    meas tran vtap find v(vt) at=$&tk
    let taps[k] = vtap
    let k = k + 1
  end
  * Supply current in preset at code 35, averaged over the code's second half
  * because the trapezoidal rule rings about 1 % on the supply's current.
  let tpre1 = 35.5 * code_t
  let tpre2 = 36 * code_t
  let ipre = 0
  meas tran ipre avg i(vddt) from=$&tpre1 to=$&tpre2
  let idd_preset_ua = -1e6 * ipre
  if vecmin(taps) lt 0
    echo "cp: a ladder tap was not measured"
    quit 1
  end
  let tap0_v = taps[0]
  let tap32_v = taps[32]
  let tap63_v = taps[63]
else
  * Codes 0, 62 and 63, so tap 63 is reached by one step as in the count.
  let delay = 2 * code_t
  alter @vt0[pulse] = [ $&vsup 0 $&delay 100p 100p 1 2 ]
  alter @vt1[pulse] = [ $&vsup 0 $&code_t 100p 100p 1 2 ]
  alter @vt2[pulse] = [ $&vsup 0 $&code_t 100p 100p 1 2 ]
  alter @vt3[pulse] = [ $&vsup 0 $&code_t 100p 100p 1 2 ]
  alter @vt4[pulse] = [ $&vsup 0 $&code_t 100p 100p 1 2 ]
  alter @vt5[pulse] = [ $&vsup 0 $&code_t 100p 100p 1 2 ]
  let tstop = 3 * code_t
  tran 10n $&tstop 0 100n

  let tap0_v = -1
  let tap63_v = -1
  let tk = 0.95 * code_t
  meas tran tap0_v find v(vt) at=$&tk
  let tk = 2.95 * code_t
  meas tran tap63_v find v(vt) at=$&tk
  if tap0_v lt 0 or tap63_v lt 0
    echo "cp: a ladder tap was not measured"
    quit 1
  end
end

* Step error in LSB against the straight line through taps 0 and 63. A
* step under zero means a code that does not rise.
let lsb = (tap63_v - tap0_v) / 63
if lsb le 0
  echo "cp: tap 63 is not above tap 0"
  quit 1
end
let tap_step_mv = 1e3 * lsb
echo "tap0_v = $&tap0_v"
echo "tap63_v = $&tap63_v"
echo "tap_step_mv = $&tap_step_mv"
if every = 1
  let step_err = 0
  let rising = 1
  let k = 0
  while k lt ntap - 1
    let e = abs((taps[k + 1] - taps[k]) / lsb - 1)
    if e gt step_err
      let step_err = e
    end
    if taps[k + 1] le taps[k]
      let rising = 0
    end
    let k = k + 1
  end
  let tap_step_err_lsb = step_err
  let tap_monotonic = rising
  echo "tap32_v = $&tap32_v"
  echo "tap_step_err_lsb = $&tap_step_err_lsb"
  echo "tap_monotonic = $&tap_monotonic"
  echo "idd_preset_ua = $&idd_preset_ua"
end
set tap0_text = "$&tap0_v"
set tap63_text = "$&tap63_v"

*==============================================================================
* Ramp: compliance and mismatch
*==============================================================================

* The held voltage ramps from 0 to vdd instead of a DC sweep, because
* under the sign-off's HSPICE compatibility mode every DC point of this cell
* falls back to gmin stepping. Up is held on in xa and down in xb, and Cf's
* current in the ramp (36 nA at the slow rate) is taken off with xc's. The
* ramp takes vdd / 100 us, 0.9 mV a step, below 0.5 V and above 1.3 V, where
* the compliance limits lie at every corner, and four times that between.
setplot const
let rate = vsup / 100e-6
let t1 = 0.5 / rate
let t2 = t1 + 0.8 / (4 * rate)
let t3 = t2 + (vsup - 1.3) / rate
alter @vc[pwl] = [ 0 0 $&t1 0.5 $&t2 1.3 $&t3 $&vsup ]
alter @vson[dc] = 0
alter @vsonb[dc] = $&vsup
alter @vt0[pulse] = [ $&vsup $&vsup 0 10n 10n 1 2 ]
alter @vt1[pulse] = [ $&vsup $&vsup 0 10n 10n 1 2 ]
alter @vt2[pulse] = [ $&vsup $&vsup 0 10n 10n 1 2 ]
alter @vt3[pulse] = [ $&vsup $&vsup 0 10n 10n 1 2 ]
alter @vt4[pulse] = [ $&vsup $&vsup 0 10n 10n 1 2 ]
alter @vt5[pulse] = [ $&vsup $&vsup 0 10n 10n 1 2 ]
option trtol=7
tran 50n $&t3 0 50n

let vs = v(vsw)
let iu = -(i(vma) - i(vmc))
let id = i(vmb) - i(vmc)
let n = length(vs)

let kmid = 0
let k = 0
while k < n
  if abs(vs[k] - vmid) < abs(vs[kmid] - vmid)
    let kmid = k
  end
  let k = k + 1
end
let iu0 = iu[kmid]
let id0 = id[kmid]
if iu0 lt 1e-6 or id0 lt 1e-6
  echo "cp: no up or no down current at vmid"
  quit 1
end
* walk out from vmid while both currents stay within 10 %
let klo = kmid
let k = kmid
while k > 0
  let k = k - 1
  if abs(iu[k] / iu0 - 1) > 0.1 or abs(id[k] / id0 - 1) > 0.1
    break
  end
  let klo = k
end
let khi = kmid
let k = kmid
while k < n - 1
  let k = k + 1
  if abs(iu[k] / iu0 - 1) > 0.1 or abs(id[k] / id0 - 1) > 0.1
    break
  end
  let khi = k
end

let mis = 0
let k = klo
while k le khi
  let m = 200 * abs(iu[k] - id[k]) / (iu[k] + id[k])
  if m > mis
    let mis = m
  end
  let k = k + 1
end

* and over the span of the ladder's taps, where a preset can start the loop
let mis_taps = 0
let k = klo
while k le khi
  if (vs[k] ge $tap0_text) and (vs[k] le $tap63_text)
    let m = 200 * abs(iu[k] - id[k]) / (iu[k] + id[k])
    if m > mis_taps
      let mis_taps = m
    end
  end
  let k = k + 1
end

let icp_up_ua = 1e6 * iu0
let icp_dn_ua = 1e6 * id0
let comp_lo_v = vs[klo]
let comp_hi_v = vs[khi]
let mismatch_pct = mis
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "comp_lo_v = $&comp_lo_v"
echo "comp_hi_v = $&comp_hi_v"
echo "mismatch_pct = $&mismatch_pct"
let mismatch_taps_pct = mis_taps
echo "mismatch_taps_pct = $&mismatch_taps_pct"

* Cf from the two slopes and the static currents at each ramp's mean voltage,
* so the pump's output resistance does not enter. At tt the up ramp runs
* about 10 % faster than the down ramp at equal static currents, so the
* slopes are summed rather than used one at a time.
let ku = 0
let kd = 0
let k = 0
while k < n
  if abs(vs[k] - $up_text) < abs(vs[ku] - $up_text)
    let ku = k
  end
  if abs(vs[k] - $dn_text) < abs(vs[kd] - $dn_text)
    let kd = k
  end
  let k = k + 1
end
let cf_pf = 1e6 * (iu[ku] + id[kd]) / ($up_slope_text + $dn_slope_text)
echo "cf_pf = $&cf_pf"
.endc

.end
