*------------------------------------------------------------------------------
* seltrim_v2i.spice (behavioural)
* V-to-I stand-in, fractional gain s = 1 /V
*------------------------------------------------------------------------------
.subckt seltrim_v2i vctrl en ib1 ib2 ib3 ib4 vdd vss
.param i0 = 40u  gain = 1.0  fl = 0.2
bi1 vdd ib1 i = {(v(en) > 0.9 ? 1 : 0) * i0 * max(fl, 1 + gain * (v(vctrl) - 0.85))}
bi2 vdd ib2 i = {(v(en) > 0.9 ? 1 : 0) * i0 * max(fl, 1 + gain * (v(vctrl) - 0.85))}
bi3 vdd ib3 i = {(v(en) > 0.9 ? 1 : 0) * i0 * max(fl, 1 + gain * (v(vctrl) - 0.85))}
bi4 vdd ib4 i = {(v(en) > 0.9 ? 1 : 0) * i0 * max(fl, 1 + gain * (v(vctrl) - 0.85))}
.ends seltrim_v2i
