*------------------------------------------------------------------------------
* seltrim_array.spice (behavioural)
* Four stand-in cores coupled through 1 kohm on every node
*------------------------------------------------------------------------------
.subckt seltrim_array ref sel hold b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd vss
.param rc = 1k
xcore1 ref sel b0 b1 b2 ib1 m1 a1 oc1 vdd vss seltrim_core
xcore2 vss hold b0 b1 b2 ib2 m2 a2 oc2 vdd vss seltrim_core
xcore3 vss hold b0 b1 b2 ib3 m3 a3 oc3 vdd vss seltrim_core
xcore4 vss hold b0 b1 b2 ib4 m4 a4 oc4 vdd vss seltrim_core

* coupling
rm12 m1 m2 {rc}
rm23 m2 m3 {rc}
rm34 m3 m4 {rc}
rm41 m4 m1 {rc}
ra12 a1 a2 {rc}
ra23 a2 a3 {rc}
ra34 a3 a4 {rc}
ra41 a4 a1 {rc}
ro12 oc1 oc2 {rc}
ro23 oc2 oc3 {rc}
ro34 oc3 oc4 {rc}
ro41 oc4 oc1 {rc}

* taps to the ports
rt1 oc1 o1 10
rt2 oc2 o2 10
rt3 oc3 o3 10
rt4 oc4 o4 10
.ends seltrim_array
