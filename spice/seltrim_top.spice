*------------------------------------------------------------------------------
* seltrim_top.spice
* Seltrim loop without the logic
*------------------------------------------------------------------------------
.subckt seltrim_top ref t0 t1 t2 t3 t4 nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en cp_en preset p0 p1 p2 p3 p4
+ p5 bias_en clk1 clk2 clk3 clk4 div inwin rc0 rc1 rc2 rc3 late ref_clk vdd vss

* reference path, refin holds the 100 um ref_inj wire to core 1
xrefin ref t0 t1 t2 t3 t4 ref_inj_c1 ref_pfd_out ref_clk vdd vss seltrim_refin

* detector and pump
xpfd ref_pfd fbn cp_en miss up upb dn dnb inwin vdd vss seltrim_pfd
xcp up upb dn dnb cp_en preset p0 p1 p2 p3 p4 p5 vctrl vdd vss seltrim_cp
xv2i vctrl_v2i bias_en ib1 ib2 ib3 ib4 vdd vss seltrim_v2i

* counter at core 1
xcounter o1 nsel0 nsel1 nsel2 bin0 bin1 bin2 inj_en ref_inj_c1 sel hold b0 b1 b2 fbn_out div miss rc0 rc1 rc2 rc3 late ib1 vdd
+ vss seltrim_counter

* array and outputs
xarray ref_inj_c1 sel hold b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd vss seltrim_array
xbuf1 o1 clk1 vdd vss seltrim_outbuf
xbuf2 o2 clk2 vdd vss seltrim_outbuf
xbuf3 o3 clk3 vdd vss seltrim_outbuf
xbuf4 o4 clk4 vdd vss seltrim_outbuf

* tap dummies, the counter's input inverter
xdummy2p dummy2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdummy2n dummy2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdummy3p dummy3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdummy3n dummy3 o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdummy4p dummy4 o4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdummy4n dummy4 o4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimated until drawn
* vctrl: 250 um of met3 from the pump to the V-to-I
cwvc1 vctrl vss 19f
rwvc vctrl vctrl_v2i 40
cwvc2 vctrl_v2i vss 19f
* The PFD sits beside the pump, so that its 190 ps up and down pulses
* travel no distance, and both detector inputs come from far away. Their
* wires are routed alike, 250 um of minimum-width met2 each (37.5 fF,
* 223 ohm), so that the detector sees two equal loads.
* fbn: from the counter at core 1
cwfb1 fbn_out vss 18.75f
rwfb fbn_out fbn 223
cwfb2 fbn vss 18.75f
* ref_pfd: from refin
cwrp1 ref_pfd_out vss 18.75f
rwrp ref_pfd_out ref_pfd 223
cwrp2 ref_pfd vss 18.75f
.ends seltrim_top
