*------------------------------------------------------------------------------
* seltrim_cp.spice (behavioural)
* Ideal pump into Cf with the preset ladder
*------------------------------------------------------------------------------
.subckt seltrim_cp up upb dn dnb en preset p0 p1 p2 vctrl vdd vss
.param icp = 25u  cf = 2p  tap_low = 0.45  tap_high = 1.25

* pump
bpump vss vctrl i = {(v(en) > 0.9 ? 1 : 0) * icp * ((v(up) > 0.9 ? 1 : 0) - (v(dn) > 0.9 ? 1 : 0))}
cfilter vctrl vss {cf}

* preset ladder through 2 kohm
btap tap vss v = {tap_low + (tap_high - tap_low) / 7 * ((v(p0) > 0.9 ? 1 : 0) + (v(p1) > 0.9 ? 2 : 0) + (v(p2) > 0.9 ? 4 : 0))}
bpreset tap vctrl i = {(v(preset) > 0.9 ? 1 : 0) * (v(tap) - v(vctrl)) / 2k}
.ends seltrim_cp
