*------------------------------------------------------------------------------
* seltrim_refin.spice (behavioural)
* Reference buffer stand-in with trim delay
*------------------------------------------------------------------------------
.subckt seltrim_refin ref t0 t1 t2 t3 ref_inj ref_pfd ref_clk vdd vss
.model seltrim_refin_adc adc_bridge(in_low = 0.8 in_high = 1.0 rise_delay = 1p fall_delay = 1p)
.model seltrim_refin_dac dac_bridge(out_low = 0 out_high = 1.8 t_rise = 30p t_fall = 30p)
.model seltrim_refin_buf d_buffer(rise_delay = 20p fall_delay = 20p)
.model seltrim_refin_pfd d_buffer(rise_delay = 70p fall_delay = 70p)
aadc [ref] [refd] seltrim_refin_adc
abuf refd injd seltrim_refin_buf
apfd refd pfdd seltrim_refin_pfd
adac [injd pfdd injd] [ref_inj ref_pfd ref_clk] seltrim_refin_dac
.ends seltrim_refin
