refin trim delay testbench
*------------------------------------------------------------------------------
* refin.sp
* Branch delays and trim code sweep of seltrim_refin
*------------------------------------------------------------------------------

.include ../../spice/seltrim_refin.spice
.include ../../spice/seltrim_pfd.spice

.option method=trap
.param b0=0 b1=0 b2=0 b3=0 b4=1

* Whole code sweep, or only codes 0, 16 and 31, which give the mean step and
* the offset at the middle code (the model bench's runs)
.param sweep_all = 1

*------------------------------------------------------------------------------
* Supply and stimulus
*------------------------------------------------------------------------------
vdd   vdd  0  {vdd}

* One rising reference edge at 0.4 ns, 100 ps through 1 kohm. The input has
* been low since the operating point, which is the state that every edge of
* a 75 MHz reference meets, because the branches settle well within its low
* half period.
vsrc  src  0  pwl(0 0 0.4n 0 0.5n {vdd})
rsrc  src  ref  1k

* static trim code through 1 kohm
vt0   st0  0  {vdd*b0}
vt1   st1  0  {vdd*b1}
vt2   st2  0  {vdd*b2}
vt3   st3  0  {vdd*b3}
vt4   st4  0  {vdd*b4}
rt0   st0  t0  1k
rt1   st1  t1  1k
rt2   st2  t2  1k
rt3   st3  t3  1k
rt4   st4  t4  1k

*------------------------------------------------------------------------------
* Device under test and loads
*------------------------------------------------------------------------------
xdut  ref t0 t1 t2 t3 t4 ref_inj ref_pfd ref_clk vdd 0 seltrim_refin

* core 1 mux input and counter input
cinj  ref_inj  0  20f
* logic clock input
cclk  ref_clk  0  20f

* 250 um of met2 to the detector, as in seltrim_top (estimated wire load).
* Delays are taken at refin's own pins, where the counter bench takes fbn.
cwrp1 ref_pfd     0  18.75f
rwrp  ref_pfd     ref_pfd_far  223
cwrp2 ref_pfd_far 0  18.75f

* detector, idle: its reference input is the load
xpfd  ref_pfd_far 0 0 0 up upb dn dnb inwin vdd 0 seltrim_pfd
cup   up   0  5f
cupb  upb  0  5f
cdn   dn   0  5f
cdnb  dnb  0  5f
cwin  inwin 0 5f

.tran 5p 1.8n 0 5p

*------------------------------------------------------------------------------
* Code sweep
*------------------------------------------------------------------------------
vall  allset 0 {sweep_all}

.control
set num_threads=1

let every = @vall[dc]
if every ne 0 and every ne 1
  echo "refin: sweep_all must be 0 or 1"
  quit 1
end
let codes = vector(32)
if every = 0
  let codes = vector(3)
  let codes[1] = 16
  let codes[2] = 31
end
let ncodes = length(codes)

let dpfd = vector(32)
let dinj = vector(32)
let dclk = 0
let index = 0
while index lt ncodes
  let code = codes[index]
  let c4 = floor(code/16)
  let c3 = floor(code/8) - 2*floor(code/16)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c0 = code - 2*floor(code/2)
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  alterparam b4 = $&c4
  reset
  run
  let vh = v(vdd)[0]/2
  let dp = -1
  let di = -1
  meas tran dp trig v(ref) val=$&vh rise=1 targ v(ref_pfd) val=$&vh rise=1
  meas tran di trig v(ref) val=$&vh rise=1 targ v(ref_inj) val=$&vh rise=1
  if dp le 0
    echo "refin: no ref_pfd edge at code $&code"
    quit 1
  end
  if di le 0
    echo "refin: no ref_inj edge at code $&code"
    quit 1
  end
  let dpfd[code] = dp
  let dinj[code] = di
  if code eq 16
    let dc = -1
    meas tran dc trig v(ref) val=$&vh rise=1 targ v(ref_clk) val=$&vh rise=1
    if dc le 0
      echo "refin: no ref_clk edge"
      quit 1
    end
    let dclk = dc
  end
  let index = index + 1
end

* mean step and the delays at the middle code
let step = (dpfd[31] - dpfd[0])/31
let trim_step_ps = step*1e12
let trim_range_ps = (dpfd[31] - dpfd[0])*1e12
let offset_code16_ps = (dpfd[16] - dinj[16])*1e12
let inj_delay_ps = dinj[16]*1e12
let clk_delay_ps = dclk*1e12
let pfd_delay0_ps = dpfd[0]*1e12
let pfd_delay16_ps = dpfd[16]*1e12
let pfd_delay31_ps = dpfd[31]*1e12
echo "trim_step_ps = $&trim_step_ps"
echo "trim_range_ps = $&trim_range_ps"
echo "offset_code16_ps = $&offset_code16_ps"
echo "inj_delay_ps = $&inj_delay_ps"
echo "clk_delay_ps = $&clk_delay_ps"
echo "pfd_delay0_ps = $&pfd_delay0_ps"
echo "pfd_delay16_ps = $&pfd_delay16_ps"
echo "pfd_delay31_ps = $&pfd_delay31_ps"

* step errors over the whole sweep
if every = 1
  let mono = 1
  let worst = 0
  let largest = dpfd[1] - dpfd[0]
  let k = 0
  while k lt 31
    let dk = dpfd[k+1] - dpfd[k]
    if dk le 0
      let mono = 0
    end
    if abs(dk - step) gt worst
      let worst = abs(dk - step)
    end
    if dk gt largest
      let largest = dk
    end
    let k = k + 1
  end

  let trim_step_max_ps = largest*1e12
  let trim_step_error_ps = worst*1e12
  let inj_shift_ps = (vecmax(dinj) - vecmin(dinj))*1e12
  echo "trim_step_max_ps = $&trim_step_max_ps"
  echo "trim_step_error_ps = $&trim_step_error_ps"
  echo "monotonic = $&mono"
  echo "inj_shift_ps = $&inj_shift_ps"
else
  echo "refin: codes 0, 16 and 31 only, so no step error, monotonicity or injection shift"
end
.endc

.end
