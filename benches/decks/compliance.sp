seltrim pump compliance range for the model
*------------------------------------------------------------------------------
* compliance.sp
* Pump compliance range on a held control voltage
*------------------------------------------------------------------------------
.include ../../spice/seltrim_cp.spice
.include ../../spice/seltrim_v2i.spice

.option method=trap
.option klu

* Supply and temperature for a run at the far end from the corner's own.
* vsup carries the supply. temp_c, below absolute zero by default, keeps the
* header's temperature, and any other value is set with option temp before
* the first analysis.
.param vsup   = {vdd}
.param temp_c = -300

*------------------------------------------------------------------------------
* Supplies and settings
*------------------------------------------------------------------------------
vdd   vdd     0 {vsup}
vtemp tempset 0 {temp_c}
btemp tempnow 0 v=temper

*------------------------------------------------------------------------------
* Pump on a held control voltage
*------------------------------------------------------------------------------
* Up on and then down on, from static levels through 1 kohm. The held
* voltage ramps from 0 to vdd in 100 us, as in the pump bench.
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
ren   vdd    pen  1k
rpre  0      ppre 1k
xpump up upb dn dnb pen ppre 0 0 0 0 0 0 vcp vdd 0 seltrim_cp

* vctrl wire, 250 um of met3 to the V-to-I
cw1 vcp 0 19f
rw  vcp vtv 40
cw2 vtv 0 19f

* V-to-I with a core's bias diode on each output
rv2i  vdd  v2ien 1k
xv2i  vtv  v2ien ib1 ib2 ib3 ib4 vdd 0 seltrim_v2i
xd1   ib1  ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2   ib2  ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3   ib3  ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4   ib4  ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(vdd) v(tempnow) v(vcpsrc) i(vmp)

* Bookkeeping lives in the const plot, and every analysis plot is dropped after use.
setplot const
let vsup = @vdd[dc]
let tset = @vtemp[dc]
if tset > -273.15
  option temp = $&tset
end

*==============================================================================
* Ramps
*==============================================================================

* Up on, then down on. Each current must stay within 10 % of its value at
* vnom, and the range is where both do. The held voltage ramps instead of a
* DC sweep, because under the sign-off's HSPICE compatibility mode every DC
* point of the pump falls back to gmin stepping. The current of Cf, the
* wire and the V-to-I's input in the ramp (about 38 nA) is left in, which
* moves the range's ends by about 1 mV.
* The ramp is sampled every 100 ns (1.8 mV at 1.8 V), and each end is
* interpolated between the last sample inside 10 % and the first outside.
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
  tran 100n 100u 0 100n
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
    echo "compliance: no pump current at vnom"
    quit 1
  end
  let error = abs(ip / ip[kmid] - 1)

  * lower end
  let klo = kmid
  let k = kmid
  while k > 0
    let k = k - 1
    if error[k] > 0.1
      break
    end
    let klo = k
  end
  let lo = vs[klo]
  if klo > 0
    let kout = klo - 1
    let lo = vs[klo] + (vs[kout] - vs[klo]) * (0.1 - error[klo]) / (error[kout] - error[klo])
  end

  * upper end
  let khi = kmid
  let k = kmid
  while k < n - 1
    let k = k + 1
    if error[k] > 0.1
      break
    end
    let khi = k
  end
  let hi = vs[khi]
  if khi < n - 1
    let kout = khi + 1
    let hi = vs[khi] + (vs[kout] - vs[khi]) * (0.1 - error[khi]) / (error[kout] - error[khi])
  end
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

*==============================================================================
* Figures
*==============================================================================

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
echo "temp_used_c = $&temp_used_c"
echo "vsup_v = $&vsup_v"
echo "comp_lo_v = $&comp_lo_v"
echo "comp_hi_v = $&comp_hi_v"
.endc
.end
