*------------------------------------------------------------------------------
* seltrim_array.spice
* Four resistively coupled ring cores
*------------------------------------------------------------------------------
* Drawn by layout/seltrim_array.py. The wire loads that this schematic carried
* before the layout are gone, and the benches take them from the extraction.
.subckt seltrim_array ref sel hold b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd vss

*------------------------------------------------------------------------------
* Cores at the quadrant centres
*------------------------------------------------------------------------------
* Cores 2 to 4 take ref tied low and stall on their select while hold is high.
xcore1 ref sel  b0 b1 b2 ib1 m1 a1 o1 vdd vss seltrim_core
xcore2 vss hold b0 b1 b2 ib2 m2 a2 o2 vdd vss seltrim_core
xcore3 vss hold b0 b1 b2 ib3 m3 a3 o3 vdd vss seltrim_core
xcore4 vss hold b0 b1 b2 ib4 m4 a4 o4 vdd vss seltrim_core

*------------------------------------------------------------------------------
* Coupling resistors, 1 kohm on every ring node
*------------------------------------------------------------------------------
* 1.41 um wide, about 1 kohm with the heads
xrm12 m1 m2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xra12 a1 a2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xro12 o1 o2 vss sky130_fd_pr__res_high_po w=1.41 l=3.15

xrm23 m2 m3 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xra23 a2 a3 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xro23 o2 o3 vss sky130_fd_pr__res_high_po w=1.41 l=3.15

xrm34 m3 m4 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xra34 a3 a4 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xro34 o3 o4 vss sky130_fd_pr__res_high_po w=1.41 l=3.15

xrm41 m4 m1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xra41 a4 a1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xro41 o4 o1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
.ends seltrim_array
