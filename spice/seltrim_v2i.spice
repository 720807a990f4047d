*------------------------------------------------------------------------------
* seltrim_v2i.spice
* Control voltage to four starving currents
*------------------------------------------------------------------------------
.subckt seltrim_v2i vctrl en ib1 ib2 ib3 ib4 vdd vss

*------------------------------------------------------------------------------
* Degenerated input and floor
*------------------------------------------------------------------------------
* lvt so the input still conducts near the bottom of the range
xin   pg  vctrl src vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.90 as=2.90 pd=20.58 ps=20.58
* about 11 kohm, sets the slope near 55 uA/V
xrs   src rtail vss sky130_fd_pr__res_high_po w=0.35 l=10.1
* about 70 kohm from the mirror gate, about 15 uA floor so the ring never stops
xrf   pg  rtail vss sky130_fd_pr__res_high_po w=0.35 l=69.4

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
* tail switch, a few tens of ohms against the resistors
xnen  rtail en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* parks the mirror gate at vdd while disabled
xpen  pg    en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* PMOS mirror, 1:1 to each core
*------------------------------------------------------------------------------
* lvt and W/L 20 keep Vsg near 0.8 V at 60 uA, headroom for the input at 1.71 V
xpd   pg  pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58
* outputs equal to the diode, L = 2 for matching
xpo1  ib1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58
xpo2  ib2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58
xpo3  ib3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58
xpo4  ib4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.60 as=11.60 pd=80.58 ps=80.58
.ends seltrim_v2i
