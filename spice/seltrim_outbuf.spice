*------------------------------------------------------------------------------
* seltrim_outbuf.spice
* Tapered four-stage clock buffer
*------------------------------------------------------------------------------
.subckt seltrim_outbuf in out vdd vss

* first stage
* The tap edge is slow (about 310 ps, 20-80 %), so the rising output edge is timed by
* where xn1 turns on. At w=1.5 l=0.15 its threshold mismatch gave nearly all of the
* 3.4 ps sigma of that delay, so xn1 has 4x the area at twice Lmin, which also shrinks
* the kit's short-channel mismatch term. xp1 times only the falling edge and keeps its
* size to hold down the tap load.
xp1 n1  in vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xn1 n1  in vss vss sky130_fd_pr__nfet_01v8 w=3   l=0.3  ad=0.87 as=0.87 pd=6.58  ps=6.58

* stages 2 to 4 add under 0.5 ps of sigma, taper of about 2.7
xp2 n2  n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 n2  n1 vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* taper of 2
xp3 n3  n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn3 n3  n2 vss vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* last stage drives 100 fF
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=24  l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends seltrim_outbuf
