Counter testbench: injection window with early, late and missing reference
*------------------------------------------------------------------------------
* counter.sp
* Counter on core 1, early, late and stopped reference
*------------------------------------------------------------------------------

.include ../spice/seltrim_core.spice
.include ../spice/seltrim_counter.spice
.include ../spice/seltrim_pfd.spice

.option method=trap
.param tref0=13.3333n tref=13.3333n tdb=1 injon=1 toff=1 ton=2 tinj=20n

*------------------------------------------------------------------------------
* Supply, bias and controls
*------------------------------------------------------------------------------
vdd   vdd    0  {vdd}
iib   vdd    ib 35u

* N = 8, band 2, controls through 1 kohm, injection enabled once the band is latched
vhi   hi     0  {vdd}
vinj  injsrc 0  pwl(0 0 {tinj} 0 {tinj+50p} {vdd*injon})
rn0   hi     nsel0  1k
rn1   hi     nsel1  1k
rn2   hi     nsel2  1k
rb0   0      bin0   1k
rb1   hi     bin1   1k
rb2   0      bin2   1k
rin   injsrc inj_en 1k

* reference: a first train gated off from toff to ton while it is low, then a second train from tdb
vpa   pa     0  pulse(0 1 2n 50p 50p {tref0/2-50p} {tref0})
vga   ga     0  pwl(0 1 {toff} 1 {toff+50p} 0 {ton} 0 {ton+50p} 1)
vpb   pb     0  pulse(0 1 {tdb} 50p 50p {tref/2-50p} {tref})
bref  refsrc 0  v={vdd}*(v(pa)*v(ga)+v(pb))
xri1  refsrc refa    vdd 0 seltrim_counter_inv wp=0.84 wn=0.42
xri2  refa   ref_inj vdd 0 seltrim_counter_inv wp=0.84 wn=0.42

*------------------------------------------------------------------------------
* Core 1, counter and detector
*------------------------------------------------------------------------------
xcore ref_inj sel b0 b1 b2 ib m a o vdd 0 seltrim_core
xcnt  o nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en ref_inj sel b0 b1 b2 fbn div miss ib vdd 0 seltrim_counter
xpfd  ref_inj fbn vdd miss up upb dn dnb inwin vdd 0 seltrim_pfd

* band wires to the other three cores, and the logic's div input
cb0   b0  0  100f
cb1   b1  0  100f
cb2   b2  0  100f
cdiv  div 0  20f
cup   up  0  5f
cupb  upb 0  5f
cdn   dn  0  5f
cdnb  dnb 0  5f
cwin  inwin 0 5f

* start the ring away from its balanced point
.ic v(m)=0 v(a)={vdd} v(o)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* free-running period after the first wrap has latched the band, reference off
* every run takes the same step, because the trap error moves the period
* the edge times are intermediate values, so their lines go to /dev/null and only the figure prints
alterparam injon=0
alterparam toff=0.5n
reset
save v(o) v(m) v(ref_inj) v(sel) v(fbn) v(div) v(miss) v(up) v(dn)
tran 30p 60n
meas tran tr1 when v(o)=0.9 rise=1 from=40n > /dev/null
meas tran tr11 when v(o)=0.9 rise=11 from=40n > /dev/null
let tper = (tr11 - tr1)/10
let fring = 1e-6/tper
echo "f_ring_mhz = $&fring"
set tp = "$&tper"
wrdata counter_free.txt v(o) v(m) v(fbn) v(div)

* five cycles matched to the ring to start injection, then the reference early by 0.4 ring period
* a slow corner powers up in a slow band and latches band and enable at its first wrap, near 30 ns,
* so the matched cycles must not be cut or that corner sees one injected edge before the offset
let tr0 = 8*$tp
set tz = "$&tr0"
let toffv = 2n + 4.75*tr0
let tr = 7.6*$tp
let tdbv = 2n + 4*tr0 + tr
let tend = tdbv + 5*tr
alterparam injon=1
alterparam tref0=$&tr0
alterparam toff=$&toffv
alterparam ton=1
alterparam tref=$&tr
alterparam tdb=$&tdbv
reset
tran 30p $&tend
wrdata counter_early.txt v(o) v(m) v(ref_inj) v(sel) v(fbn) v(div) v(miss) v(up) v(dn)

* early by 0.3 ring period
let tr = 7.7*$tp
let tdbv = 2n + 4*$tz + tr
let tend = tdbv + 5*tr
alterparam tref=$&tr
alterparam tdb=$&tdbv
reset
tran 30p $&tend
wrdata counter_early3.txt v(o) v(m) v(ref_inj) v(sel) v(fbn) v(div) v(miss) v(up) v(dn)

* late by 0.4 ring period
let tr = 8.4*$tp
let tdbv = 2n + 4*$tz + tr
let tend = tdbv + 5*tr
alterparam tref=$&tr
alterparam tdb=$&tdbv
reset
tran 30p $&tend
wrdata counter_late.txt v(o) v(m) v(ref_inj) v(sel) v(fbn) v(div) v(miss) v(up) v(dn)

* reference matched to the ring, stopped for 1 us after five edges, six cycles after its return
let toffv = 2n + 4.75*$tz
let tonv = toffv + ceil(1u/$tz)*$tz
let tend = tonv + 6*$tz
alterparam tdb=1
alterparam toff=$&toffv
alterparam ton=$&tonv
reset
tran 30p $&tend
wrdata counter_stop.txt v(o) v(m) v(ref_inj) v(sel) v(fbn) v(div) v(miss) v(up) v(dn)
.endc

.end
