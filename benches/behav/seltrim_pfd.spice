*------------------------------------------------------------------------------
* seltrim_pfd.spice (behavioural)
* Tri-state PFD stand-in, 200 ps reset delay
*------------------------------------------------------------------------------
.subckt seltrim_pfd ref fb en miss up upb dn dnb inwin vdd vss
.model seltrim_pfd_adc adc_bridge(in_low = 0.8 in_high = 1.0 rise_delay = 1p fall_delay = 1p)
.model seltrim_pfd_dac dac_bridge(out_low = 0 out_high = 1.8 t_rise = 30p t_fall = 30p)
.model seltrim_pfd_ff d_dff(clk_delay = 40p set_delay = 20p reset_delay = 20p ic = 0 rise_delay = 10p fall_delay = 10p)
.model seltrim_pfd_and d_and(rise_delay = 150p fall_delay = 20p)
.model seltrim_pfd_or d_or(rise_delay = 10p fall_delay = 10p)
.model seltrim_pfd_inv d_inverter(rise_delay = 10p fall_delay = 10p)
.model seltrim_pfd_one d_pullup(load = 0)
.model seltrim_pfd_zero d_pulldown(load = 0)

aadc [ref fb en miss] [refd fbd end missd] seltrim_pfd_adc
aone one seltrim_pfd_one
azero zero seltrim_pfd_zero

* flip-flops, reset by both or by a miss or while disabled
aup one refd zero clear upd upbd seltrim_pfd_ff
adn one fbd zero clear dnd dnbd seltrim_pfd_ff
aboth [upd dnd] both seltrim_pfd_and
aoff end offd seltrim_pfd_inv
aclear [both missd offd] clear seltrim_pfd_or

adac [upd upbd dnd dnbd zero] [up upb dn dnb inwin] seltrim_pfd_dac
.ends seltrim_pfd
