*------------------------------------------------------------------------------
* seltrim_pfd.spice
* Tri-state PFD with reset delay and lock window
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Phase flip-flop, true single phase, data tied high
*------------------------------------------------------------------------------
* y falls on a rising ck and rises on rst. Three weak keepers hold the
* nodes that would otherwise float for up to half a reference period: y
* high while ck is low, x low while ck is high after a reset, and x high
* while y is low.
.subckt seltrim_pfd_ff ck rst y q vdd vss
xp1 n1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp2 x  ck  n1  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn1 x  rst vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xp3 y  x   vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xn2 y  ck  n2  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn3 n2 x   vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* keepers
xky y  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xkl x  y   n3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xkc n3 ck  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xkh x  y   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends seltrim_pfd_ff

*------------------------------------------------------------------------------
* Window flip-flop, true single phase, inverting
*------------------------------------------------------------------------------
* o is the inverse of d at the rising ck and floats while ck is low, so the
* caller holds it with a weak gate.
.subckt seltrim_pfd_wff ck d o vdd vss
xwp1 n1 d   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwp2 a  ck  n1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwn1 a  d   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwp3 b  ck  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwn2 b  a   n2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwn3 n2 ck  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwp4 o  b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwn4 o  ck  n3  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwn5 n3 b   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends seltrim_pfd_wff

*------------------------------------------------------------------------------
* Detector
*------------------------------------------------------------------------------
.subckt seltrim_pfd ref fb en miss up upb dn dnb inwin vdd vss

* phase flip-flops
xfu ref rst yu up vdd vss seltrim_pfd_ff
xfd fb  rst yd dn vdd vss seltrim_pfd_ff

* outputs
xpu  up  yu  vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xnu  up  yu  vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd  dn  yd  vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xnd  dn  yd  vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* The complements pass y through an always-on gate, which matches the
* inverter's delay within a few ps.
xtpu upb vss yu  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtnu upb vdd yu  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xtpd dnb vss yd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtnd dnb vdd yd  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42

* Reset on both set, on miss or while en is low. It rises through the
* series pfets, whose edge spreads less over corners than an nfet edge, and
* their width sets the reset pulse.
xrpa ra   yu   vdd  vdd sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xrpb rst  yd   ra   vdd sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xrpm rst  missb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrpe rst  en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrne rst  en   rn1  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xrnm rn1  missb rn2 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xrna rn2  yu   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xrnb rn2  yd   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmp  missb miss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn  missb miss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* lock window: the second edge must come before the delayed first
xapa any  yu   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xapb any  yd   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xana any  yu   an   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xanb an   yd   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbpa bp   yu   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xbpb both yd   bp   vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xbna both yu   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbnb both yd   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* window delay
xw1p w1   any  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw1n w1   any  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw2p wck  w1   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw2n wck  w1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfw  wck  both wo   vdd vss seltrim_pfd_wff

* The weak hold gate also clears the flag while en is low.
xop  inwin wo  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xon  inwin wo  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhpa wo   inwin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xhpe wo   en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xhna wo   inwin hn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xhne hn   en   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends seltrim_pfd
