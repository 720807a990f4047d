*------------------------------------------------------------------------------
* seltrim_array.spice (behavioural)
* Four stand-in cores coupled through 1 kohm on every node
*------------------------------------------------------------------------------
.subckt seltrim_array ref sel b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd vss
.param rc = 1k
xcore1 ref sel b0 b1 b2 ib1 m1 a1 o1 vdd vss seltrim_core
xcore2 vss vss b0 b1 b2 ib2 m2 a2 o2 vdd vss seltrim_core
xcore3 vss vss b0 b1 b2 ib3 m3 a3 o3 vdd vss seltrim_core
xcore4 vss vss b0 b1 b2 ib4 m4 a4 o4 vdd vss seltrim_core

* coupling
rm12 m1 m2 {rc}
rm23 m2 m3 {rc}
rm34 m3 m4 {rc}
rm41 m4 m1 {rc}
ra12 a1 a2 {rc}
ra23 a2 a3 {rc}
ra34 a3 a4 {rc}
ra41 a4 a1 {rc}
ro12 o1 o2 {rc}
ro23 o2 o3 {rc}
ro34 o3 o4 {rc}
ro41 o4 o1 {rc}
.ends seltrim_array
