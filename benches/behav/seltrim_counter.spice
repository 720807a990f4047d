*------------------------------------------------------------------------------
* seltrim_counter.spice (behavioural)
* Divide-by-8 counter and injection window stand-in
*------------------------------------------------------------------------------
* Fixed at N = 8 with no start hold and no timeout: it serves the first
* closed loop only. The window opens while ref and the ring's edge are both
* low in the cycle before the wrap, and closes once both are high.
.subckt seltrim_counter ck nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en ref_inj sel b0 b1 b2 fbn div miss ib vdd vss
.model seltrim_counter_adc adc_bridge(in_low = 0.8 in_high = 1.0 rise_delay = 1p fall_delay = 1p)
.model seltrim_counter_dac dac_bridge(out_low = 0 out_high = 1.8 t_rise = 30p t_fall = 30p)
.model seltrim_counter_ff d_dff(clk_delay = 40p set_delay = 20p reset_delay = 20p ic = 0 rise_delay = 10p fall_delay = 10p)
.model seltrim_counter_and d_and(rise_delay = 10p fall_delay = 10p)
.model seltrim_counter_nor d_nor(rise_delay = 10p fall_delay = 10p)
.model seltrim_counter_xor d_xor(rise_delay = 10p fall_delay = 10p)
.model seltrim_counter_inv d_inverter(rise_delay = 10p fall_delay = 10p)
.model seltrim_counter_zero d_pulldown(load = 0)

aadc [ck ref_inj inj_en bin0 bin1 bin2] [ckd refd injd bd0 bd1 bd2] seltrim_counter_adc
azero zero seltrim_counter_zero

* three-bit count
aq0 d0 ckd zero zero q0 q0b seltrim_counter_ff
aq1 d1 ckd zero zero q1 q1b seltrim_counter_ff
aq2 d2 ckd zero zero q2 q2b seltrim_counter_ff
ad0 q0 d0 seltrim_counter_inv
ad1 [q1 q0] d1 seltrim_counter_xor
ac1 [q1 q0] c1 seltrim_counter_and
ad2 [q2 c1] d2 seltrim_counter_xor
aarm [q0 q1 q2] arm seltrim_counter_and

* fbn follows the wrap edge
afb arm ckd zero zero fbd fbbd seltrim_counter_ff

* window latch
ackb ckd ckbd seltrim_counter_inv
arefb refd refbd seltrim_counter_inv
aset [arm injd refbd ckbd] setw seltrim_counter_and
aclr [refd ckd] clrw seltrim_counter_and
alatch1 [clrw selbd] seld seltrim_counter_nor
alatch2 [setw seld] selbd seltrim_counter_nor

adac [seld fbd q2 bd0 bd1 bd2 zero] [sel fbn div b0 b1 b2 miss] seltrim_counter_dac
.ends seltrim_counter
