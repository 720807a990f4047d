seltrim ring impulse sensitivity
*------------------------------------------------------------------------------
* isf.sp
* Charge kicks on core 1 of the free-running array
*------------------------------------------------------------------------------
.include ../../spice/seltrim_core.spice
.include ../../spice/seltrim_array.spice
.include ../../spice/seltrim_v2i.spice
.include ../../spice/seltrim_outbuf.spice

* The array runs free at band and vctrl. Core 1's nodes m, a and o take kicks of
* qkick in turn, spacing ring periods apart. Each node's kick period is longer than
* a whole number of ring periods by one period over kicks, so its kicks walk once
* through the cycle.
.param band=1 vctrl=0.9 qkick=8f kicks=12 spacing=4 tring=1.6667n quiet=24
* 100 steps a ring period move Gamma_rms by under 1 % from 150 or 300 (build/jitter/isf_check_tt)
.param dvctrl=0.02 sweep=20 steps=100
.param tpulse=15p ikick={qkick/tpulse} period={(3*spacing+1/kicks)*tring}
.param tfirst={quiet*tring}
* KLU runs this deck 10 % faster than Sparse at tt and 18 % at ff, with the same kick
* shifts (build/jitfast/pair_tt_*, pair_ff_*, klu_tt, klu_ff). .noise decks keep Sparse.
.option method=trap klu

*------------------------------------------------------------------------------
* Supplies and static controls
*------------------------------------------------------------------------------
* own supplies, so the V-to-I's current and the array's can be read apart
vdda  vdda  0 {vdd}
vddv  vddv  0 {vdd}
vddb  vddb  0 {vdd}
vctrl vcsrc 0 {vctrl}
rctrl vcsrc vc 1k
ven   ensrc 0 {vdd}
ren   ensrc en 1k
vb0   b0src 0 {vdd*(band-2*floor(band/2))}
vb1   b1src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2   b2src 0 {vdd*floor(band/4)}
rb0   b0src b0 1k
rb1   b1src b1 1k
rb2   b2src b2 1k

* reference held low and the mux on the ring, as between injections
rref  ref 0 1k
rsel  sel 0 2k

*------------------------------------------------------------------------------
* Array, bias and loads
*------------------------------------------------------------------------------
xv2i   vc en ib1 ib2 ib3 ib4 vddv 0 seltrim_v2i
xarray ref sel 0 b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdda 0 seltrim_array

xbuf1 o1 clk1 vddb 0 seltrim_outbuf
xbuf2 o2 clk2 vddb 0 seltrim_outbuf
xbuf3 o3 clk3 vddb 0 seltrim_outbuf
xbuf4 o4 clk4 vddb 0 seltrim_outbuf
cclk1 clk1 0 100f
cclk2 clk2 0 100f
cclk3 clk3 0 100f
cclk4 clk4 0 100f

* counter input stand-in on every tap
xtp1 t1 o1 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn1 t1 o1 0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp2 t2 o2 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn2 t2 o2 0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp3 t3 o3 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn3 t3 o3 0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp4 t4 o4 vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn4 t4 o4 0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
ct1 t1 0 2f
ct2 t2 0 2f
ct3 t3 0 2f
ct4 t4 0 2f

* every core starts from one in-phase state
.ic v(xarray.m1)={vdd} v(xarray.a1)=0 v(o1)={vdd}
.ic v(xarray.m2)={vdd} v(xarray.a2)=0 v(o2)={vdd}
.ic v(xarray.m3)={vdd} v(xarray.a3)=0 v(o3)={vdd}
.ic v(xarray.m4)={vdd} v(xarray.a4)=0 v(o4)={vdd}

*------------------------------------------------------------------------------
* Charge kicks on core 1
*------------------------------------------------------------------------------
* 5 ps edges and 10 ps top carry qkick in tpulse
ikm 0 xarray.m1  pulse(0 {ikick} {tfirst}            5p 5p 10p {period})
ika 0 xarray.a1  pulse(0 {ikick} {tfirst+period/3}   5p 5p 10p {period})
iko 0 o1 pulse(0 {ikick} {tfirst+2*period/3} 5p 5p 10p {period})

*------------------------------------------------------------------------------
* Quiet run for the period, gain run at vctrl + dvctrl, then the kicked run
*------------------------------------------------------------------------------
.csparam tring={tring} tfirst={tfirst} dvctrl={dvctrl} ikick={ikick} sweep={sweep}
.csparam kicks={kicks} spacing={spacing} steps={steps}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Only the vectors that the bench reads are kept, because saving every node
* made each step about a fifth slower.
save v(o1) v(o2) v(o3) v(o4) v(xarray.m1) v(xarray.a1) v(xbuf1.n1) v(xbuf1.n2) v(xbuf1.n3) v(clk1)
save i(vdda) i(vddv)

let vhalf = @vdda[dc] / 2
let tstep = tring / steps
let tquiet = sweep * tring
let vbase = @vctrl[dc]

* The kick schedule follows the measured period, so the kicks walk through the
* cycle even when the ring is off 600 MHz.
tran $&tstep $&tquiet 0 $&tstep
wrdata isf_quiet.txt v(o1) v(o2) v(o3) v(o4) i(vdda) i(vddv)
meas tran tq1 when v(o1)=$&vhalf rise=8
meas tran tq2 when v(o1)=$&vhalf rise=18
let tper = (tq2 - tq1) / 10
set tper = "$&tper"
setplot const
destroy all
let tper = $tper
echo "isf_period_ring = $&tper"

* gain run
let vgain = vbase + dvctrl
alter @vctrl[dc] = $&vgain
tran $&tstep $&tquiet 0 $&tstep
wrdata isf_gain.txt v(o1) v(o2) v(o3) v(o4) i(vdda) i(vddv)
setplot const
destroy all
echo "isf_vctrl_gain = $&vgain"
alter @vctrl[dc] = $&vbase

* kicked run
let period = (3 * spacing + 1 / kicks) * tper
let tm = tfirst
let ta = tfirst + period / 3
let to = tfirst + 2 * period / 3
alter @ikm[pulse] = [ 0 $&ikick $&tm 5e-12 5e-12 1e-11 $&period ]
alter @ika[pulse] = [ 0 $&ikick $&ta 5e-12 5e-12 1e-11 $&period ]
alter @iko[pulse] = [ 0 $&ikick $&to 5e-12 5e-12 1e-11 $&period ]
let tstop = tfirst + kicks * period + spacing * tper
tran $&tstep $&tstop 0 $&tstep
wrdata isf_kicked.txt v(o1) v(o2) v(o3) v(o4) v(xarray.m1) v(xarray.a1) v(xbuf1.n1) v(xbuf1.n2) v(xbuf1.n3) v(clk1) i(vdda) i(vddv)
echo "isf_tfirst = $&tfirst"
echo "isf_kick_period = $&period"
echo "isf_ikick = $&ikick"
.endc
.end
