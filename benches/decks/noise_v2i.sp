seltrim V-to-I output noise
*------------------------------------------------------------------------------
* noise_v2i.sp
* Mean starving current noise into the four cores
*------------------------------------------------------------------------------
.include ../../spice/seltrim_v2i.spice
.include ../../spice/seltrim_core.spice

.param vctrl=0.9 band=1

vdd  vdd   0 {vdd}
* the filter capacitor holds vctrl, and the pump's noise is taken on its own bench
vctl vctrl 0 dc {vctrl} ac 1
ven  en    0 {vdd}
vb0  b0    0 {vdd*(band-2*floor(band/2))}
vb1  b1    0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2  b2    0 {vdd*floor(band/4)}

xv2i vctrl en ib1 ib2 ib3 ib4 vdd 0 seltrim_v2i

* Each output feeds its core's bias diode through a 0 V sense source. The rings rest at
* their balanced point, which leaves the diodes at their running bias.
vs1 ib1 ibc1 0
vs2 ib2 ibc2 0
vs3 ib3 ibc3 0
vs4 ib4 ibc4 0
xcore1 0 0 b0 b1 b2 ibc1 m1 a1 o1 vdd 0 seltrim_core
xcore2 0 0 b0 b1 b2 ibc2 m2 a2 o2 vdd 0 seltrim_core
xcore3 0 0 b0 b1 b2 ibc3 m3 a3 o3 vdd 0 seltrim_core
xcore4 0 0 b0 b1 b2 ibc4 m4 a4 o4 vdd 0 seltrim_core

* mean of the four currents, 1 ohm each
h1 s1   0  vs1 0.25
h2 s2   s1 vs2 0.25
h3 s3   s2 vs3 0.25
h4 mean s3 vs4 0.25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let ib = (i(vs1) + i(vs2) + i(vs3) + i(vs4)) / 4
echo "v2i_ib = $&ib"
destroy all

noise v(mean) vctl dec 10 1e3 1e9
setplot noise1
wrdata v2i_noise onoise_spectrum
.endc
.end
