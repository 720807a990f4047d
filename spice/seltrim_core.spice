*------------------------------------------------------------------------------
* seltrim_core.spice
* Starved three-stage ring core with injection mux
*------------------------------------------------------------------------------
.subckt seltrim_core ref sel b0 b1 b2 ib m a o vdd vss

*------------------------------------------------------------------------------
* Bias mirror
*------------------------------------------------------------------------------
* diode size fixed for every ib user
xnbias ib    ib    vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
* 1:1 copy into the PMOS diode
xnpb   pbias ib    vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
* PMOS diode at 2x the nfet width, mirrored 15x into the starving pfets
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

*------------------------------------------------------------------------------
* Starving devices
*------------------------------------------------------------------------------
* W/L 15x the diode, four fingers to keep the reservoir capacitance on sn small
xnsm snm ib    vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=6.53  as=6.53  pd=62.32  ps=62.32
xnsa sna ib    vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=6.53  as=6.53  pd=62.32  ps=62.32
xnso sno ib    vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=6.53  as=6.53  pd=62.32  ps=62.32
* W/L 15x the PMOS diode, four fingers as above
xpsm spm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=13.05 as=13.05 pd=122.32 ps=122.32
xpsa spa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=13.05 as=13.05 pd=122.32 ps=122.32
xpso spo pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=13.05 as=13.05 pd=122.32 ps=122.32

*------------------------------------------------------------------------------
* Injection mux, m = not o (sel = 0) or not ref (sel = 1)
*------------------------------------------------------------------------------
* select inverter sized for the 27 um of enable gates on selb, so cores 2 to 4
* leave the hold within about one stage delay of core 1
xpsel selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsel selb sel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring branch, input pair sized as the inverters
* enable at Lmin, wide so the stack adds little
xpen0 pm0 sel  spm vdd sky130_fd_pr__pfet_01v8     w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt at its minimum L, 2x the standard pfet current at L = 0.3
xpin0 m   o    pm0 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 2x Lmin for flicker noise
xnin0 m   o    nm0 vss sky130_fd_pr__nfet_01v8     w=7  l=0.3  ad=2.03 as=2.03 pd=14.58 ps=14.58
* enable at Lmin, wide so the stack adds little
xnen0 nm0 selb snm vss sky130_fd_pr__nfet_01v8     w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58

* reference branch, same sizes so both paths have one delay
xpen1 pm1 selb spm vdd sky130_fd_pr__pfet_01v8     w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpin1 m   ref  pm1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnin1 m   ref  nm1 vss sky130_fd_pr__nfet_01v8     w=7  l=0.3  ad=2.03 as=2.03 pd=14.58 ps=14.58
xnen1 nm1 sel  snm vss sky130_fd_pr__nfet_01v8     w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58

*------------------------------------------------------------------------------
* Starved inverters
*------------------------------------------------------------------------------
* lvt pfet at its minimum L, about the nfet current at 2x width
xpia a m spa vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 2x Lmin for flicker noise
xnia a m sna vss sky130_fd_pr__nfet_01v8     w=7  l=0.3  ad=2.03 as=2.03 pd=14.58 ps=14.58
* as the first inverter
xpio o a spo vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnio o a sno vss sky130_fd_pr__nfet_01v8     w=7  l=0.3  ad=2.03 as=2.03 pd=14.58 ps=14.58

*------------------------------------------------------------------------------
* Band bank on every ring node
*------------------------------------------------------------------------------
xbankm m b0 b1 b2 vss seltrim_core_bank
xbanka a b0 b1 b2 vss seltrim_core_bank
xbanko o b0 b1 b2 vss seltrim_core_bank
.ends seltrim_core

*------------------------------------------------------------------------------
* Binary MIM bank of one node
*------------------------------------------------------------------------------
.subckt seltrim_core_bank node b0 b1 b2 vss
* Cu about 30 fF, 0.3 of the node's band-0 load
xc0 node s0 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75
* 2 Cu
xc1 node s1 sky130_fd_pr__cap_mim_m3_1 w=5.3  l=5.3
* 4 Cu
xc2 node s2 sky130_fd_pr__cap_mim_m3_1 w=7.5  l=7.5
* Ron Cu about 20 ps, width doubles with the cap
xs0 s0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xs1 s1 b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs2 s2 b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends seltrim_core_bank
