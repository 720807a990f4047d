Charge pump testbench
*------------------------------------------------------------------------------
* cp.sp
* Pump currents, preset taps and hold drift
*------------------------------------------------------------------------------

.include ../spice/seltrim_cp.spice

* A tight truncation error resolves the switch edges, which the pulse charge
* needs; the default lets 50 ps steps miss about 0.6 fC.
.option method=trap trtol=1

.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_inv

* V-to-I input device as the vctrl load
.subckt bench_load g vss
xn vss g vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_load

vdrv drv 0 {vdd}
vhi  hi  0 {vdd}
vlo  lo  0 0

*==============================================================================
* Held vctrl: static currents, then charge per pulse
*==============================================================================

* The sweep source holds both outputs. Each driver input is a step in series
* with a pulse train, so the DC sweep sees a static level and the transient
* sees single pulses from 100 ns.
vc  vsw 0 0.85
vma vsw va 0
vmb vsw vb 0

vson  son  0 pwl(0 0 10n 0 10.05n {vdd})
vsonb sonb 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vpul  pul_in  son  pulse(0 {-vdd} 100n 50p 50p 250p 13.3333n)
vpulb pulb_in sonb pulse(0 {vdd} 100n 50p 50p 250p 13.3333n)

* up on
vdda vdda 0 {vdd}
xau  pul_in  ua  drv 0 bench_inv
xaub pulb_in uba drv 0 bench_inv
xad  hi da  drv 0 bench_inv
xadb lo dba drv 0 bench_inv
xae  lo ea  drv 0 bench_inv
xap  hi pa  drv 0 bench_inv
xa0  hi a0  drv 0 bench_inv
xa1  hi a1  drv 0 bench_inv
xa2  hi a2  drv 0 bench_inv
xa ua uba da dba ea pa a0 a1 a2 va vdda 0 seltrim_cp
xal va 0 bench_load

* down on
vddb vddb 0 {vdd}
xbu  hi ub  drv 0 bench_inv
xbub lo ubb drv 0 bench_inv
xbd  pul_in  db  drv 0 bench_inv
xbdb pulb_in dbb drv 0 bench_inv
xbe  lo eb  drv 0 bench_inv
xbp  hi pb  drv 0 bench_inv
xb0  hi b0  drv 0 bench_inv
xb1  hi b1  drv 0 bench_inv
xb2  hi b2  drv 0 bench_inv
xb ub ubb db dbb eb pb b0 b1 b2 vb vddb 0 seltrim_cp
xbl vb 0 bench_load

*==============================================================================
* Preset taps and drift, vctrl on Cf
*==============================================================================

* Taps 0 to 7 for 150 ns each, tap 3 again, then release at 1350 ns.
* Equal up and down pulses from 1400 ns, en low at 1672 ns.
* Sources drive inverters, so they carry the inverted level.
vtp  tp_in  0 pwl(0 0 1350n 0 1350.05n {vdd})
vt0  t0_in  0 pwl(0 {vdd} 150n {vdd} 150.05n 0 300n 0 300.05n {vdd} 450n {vdd} 450.05n 0
+                 600n 0 600.05n {vdd} 750n {vdd} 750.05n 0 900n 0 900.05n {vdd} 1050n {vdd} 1050.05n 0)
vt1  t1_in  0 pwl(0 {vdd} 300n {vdd} 300.05n 0 600n 0 600.05n {vdd} 900n {vdd} 900.05n 0)
vt2  t2_in  0 pwl(0 {vdd} 600n {vdd} 600.05n 0 1200n 0 1200.05n {vdd})
vte  te_in  0 pwl(0 0 1672n 0 1672.05n {vdd})
vtu  tu_in  0 pulse({vdd} 0 1400n 50p 50p 250p 13.3333n)
vtub tub_in 0 pulse(0 {vdd} 1400n 50p 50p 250p 13.3333n)

vddt vddt 0 {vdd}
xtu  tu_in  tu  drv 0 bench_inv
xtub tub_in tub drv 0 bench_inv
xtd  tu_in  td  drv 0 bench_inv
xtdb tub_in tdb drv 0 bench_inv
xte  te_in  te  drv 0 bench_inv
xtp  tp_in  tp  drv 0 bench_inv
xt0  t0_in  t0  drv 0 bench_inv
xt1  t1_in  t1  drv 0 bench_inv
xt2  t2_in  t2  drv 0 bench_inv
xt tu tub td tdb te tp t0 t1 t2 vt vddt 0 seltrim_cp
xtl vt 0 bench_load

.control
set num_threads=1
save v(vsw) i(vma) i(vmb) v(vt) i(vddt)

*==============================================================================
* Static sweep
*==============================================================================

dc vc 0.3 1.5 0.01
let vs = v(vsw)
let iu = -i(vma)
let id = i(vmb)
let n = length(vs)

let k = 0
let k85 = 0
while k < n
  if vs[k] < 0.855
    let k85 = k
  end
  let k = k + 1
end
let iu0 = iu[k85]
let id0 = id[k85]

* walk out from 0.85 V while both currents stay within 10 %
let klo = k85
let k = k85
while k > 0
  let k = k - 1
  if abs(iu[k] / iu0 - 1) > 0.1
    break
  end
  if abs(id[k] / id0 - 1) > 0.1
    break
  end
  let klo = k
end
let khi = k85
let k = k85
while k < n - 1
  let k = k + 1
  if abs(iu[k] / iu0 - 1) > 0.1
    break
  end
  if abs(id[k] / id0 - 1) > 0.1
    break
  end
  let khi = k
end

let mis = 0
let k = 0
while k < n
  if vs[k] > 0.445
    if vs[k] < 1.255
      let m = 200 * abs(iu[k] - id[k]) / (iu[k] + id[k])
      if m > mis
        let mis = m
      end
    end
  end
  let k = k + 1
end

let icp_up_ua = iu0 * 1e6
let icp_dn_ua = id0 * 1e6
let compliance_low_v = vs[klo]
let compliance_high_v = vs[khi]
let mismatch_pct = mis
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "compliance_low_v = $&compliance_low_v"
echo "compliance_high_v = $&compliance_high_v"
echo "mismatch_pct = $&mismatch_pct"

*==============================================================================
* Transient
*==============================================================================

tran 20p 1950n 0 50p

meas tran tap0 find v(vt) at=149n
meas tran tap1 find v(vt) at=299n
meas tran tap2 find v(vt) at=449n
meas tran tap3 find v(vt) at=599n
meas tran tap4 find v(vt) at=749n
meas tran tap5 find v(vt) at=899n
meas tran tap6 find v(vt) at=1049n
meas tran tap7 find v(vt) at=1199n
echo "tap0_v = $&tap0"
echo "tap1_v = $&tap1"
echo "tap2_v = $&tap2"
echo "tap3_v = $&tap3"
echo "tap4_v = $&tap4"
echo "tap5_v = $&tap5"
echo "tap6_v = $&tap6"
echo "tap7_v = $&tap7"

* settling from tap 7 back to tap 3, to within 5 mV
meas tran vfin find v(vt) at=1349n
let thr = vfin + 0.005
meas tran tset when v(vt)=$&thr fall=last from=1200n to=1349n
let preset_settle_ns = 1e9 * tset - 1200
echo "preset_settle_ns = $&preset_settle_ns"

* same phase, 20 pulse pairs apart
meas tran vb0 find v(vt) at=1399n
meas tran vb1 find v(vt) at=1665.667n
meas tran vc0 find v(vt) at=1679n
meas tran vc1 find v(vt) at=1945.667n
let drift_mv = 1000 * (vb1 - vb0)
let drift_en_off_mv = 1000 * (vc1 - vc0)
echo "hold_v = $&vb0"
echo "drift_mv = $&drift_mv"
echo "drift_en_off_mv = $&drift_en_off_mv"

* ten pulses, from the tenth
meas tran qu10 integ i(vma) from=232.333n to=365.667n
meas tran qd10 integ i(vmb) from=232.333n to=365.667n
let q_up_fc = -1e14 * qu10
let q_dn_fc = 1e14 * qd10
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"

meas tran ihold avg i(vddt) from=1360n to=1399n
meas tran ipre avg i(vddt) from=1000n to=1199n
let idd_hold_ua = -1e6 * ihold
let idd_preset_ua = -1e6 * ipre
echo "idd_hold_ua = $&idd_hold_ua"
echo "idd_preset_ua = $&idd_preset_ua"
.endc

.end
