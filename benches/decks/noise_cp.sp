seltrim charge pump noise while on
*------------------------------------------------------------------------------
* noise_cp.sp
* Pump output current noise with up and down both on
*------------------------------------------------------------------------------
.include ../../spice/seltrim_cp.spice

.param vctrl=0.9

vdd  vdd 0 {vdd}
vhi  hi  0 {vdd}

* Up and down are both on, as during the reset pulse in lock, and vctrl is held at
* its operating point. The held source carries the pump's output current noise.
rup  hi  up  1k
rupb 0   upb 1k
rdn  hi  dn  1k
rdnb 0   dnb 1k
ren  hi  en  1k
rpre 0   preset 1k
rp0  0   p0  1k
rp1  0   p1  1k
rp2  0   p2  1k
rp3  0   p3  1k
rp4  0   p4  1k
rp5  0   p5  1k

xcp up upb dn dnb en preset p0 p1 p2 p3 p4 p5 vctrl vdd 0 seltrim_cp
vfc  vctrl 0 dc {vctrl} ac 1
hcp  ncp   0 vfc 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let icp_net = i(vfc)
echo "cp_net_current = $&icp_net"
destroy all

noise v(ncp) vfc dec 10 1e3 1e9
setplot noise1
wrdata cp_noise onoise_spectrum
.endc
.end
