*------------------------------------------------------------------------------
* seltrim_outbuf.spice (behavioural)
* Output buffer stand-in
*------------------------------------------------------------------------------
.subckt seltrim_outbuf in out vdd vss
cin in vss 2f
bdrive drive vss v = {0.9 * (1 + tanh((v(in) - 0.9) / 0.05))}
rdrive drive out 200
.ends seltrim_outbuf
