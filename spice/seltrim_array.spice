*------------------------------------------------------------------------------
* seltrim_array.spice
* Four resistively coupled ring cores with wire loads
*------------------------------------------------------------------------------
.subckt seltrim_array ref sel hold b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd vss

*------------------------------------------------------------------------------
* Cores at the quadrant centres
*------------------------------------------------------------------------------
xcore1 ref sel b0 b1 b2 ibc1 m1 a1 oc1 vdd vss seltrim_core
xcore2 vss holdc2 b0c2 b1c2 b2c2 ibc2 m2 a2 oc2 vdd vss seltrim_core
xcore3 vss holdc3 b0c3 b1c3 b2c3 ibc3 m3 a3 oc3 vdd vss seltrim_core
xcore4 vss holdc4 b0c4 b1c4 b2c4 ibc4 m4 a4 oc4 vdd vss seltrim_core

*------------------------------------------------------------------------------
* Coupling resistors, 1 kohm on every ring node
*------------------------------------------------------------------------------

* cores 1 and 2, each resistor 1.41 um wide, about 1 kohm with its heads
xrm12 m1   wm12a vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xra12 a1   wa12a vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xro12 oc1  wo12a vss sky130_fd_pr__res_high_po w=1.41 l=3.15

* cores 2 and 3
xrm23 m2   wm23a vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xra23 a2   wa23a vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xro23 oc2  wo23a vss sky130_fd_pr__res_high_po w=1.41 l=3.15

* cores 3 and 4
xrm34 m3   wm34a vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xra34 a3   wa34a vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xro34 oc3  wo34a vss sky130_fd_pr__res_high_po w=1.41 l=3.15

* cores 4 and 1
xrm41 m4   wm41a vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xra41 a4   wa41a vss sky130_fd_pr__res_high_po w=1.41 l=3.15
xro41 oc4  wo41a vss sky130_fd_pr__res_high_po w=1.41 l=3.15

*------------------------------------------------------------------------------
* Coupling wires, 250 um of met3 each (pi: 37.5 fF, 40 ohm)
*------------------------------------------------------------------------------
cwm12a wm12a vss 18.75f
rwm12  wm12a m2   40
cwm12b m2   vss 18.75f
cwa12a wa12a vss 18.75f
rwa12  wa12a a2   40
cwa12b a2   vss 18.75f
cwo12a wo12a vss 18.75f
rwo12  wo12a oc2  40
cwo12b oc2  vss 18.75f
cwm23a wm23a vss 18.75f
rwm23  wm23a m3   40
cwm23b m3   vss 18.75f
cwa23a wa23a vss 18.75f
rwa23  wa23a a3   40
cwa23b a3   vss 18.75f
cwo23a wo23a vss 18.75f
rwo23  wo23a oc3  40
cwo23b oc3  vss 18.75f
cwm34a wm34a vss 18.75f
rwm34  wm34a m4   40
cwm34b m4   vss 18.75f
cwa34a wa34a vss 18.75f
rwa34  wa34a a4   40
cwa34b a4   vss 18.75f
cwo34a wo34a vss 18.75f
rwo34  wo34a oc4  40
cwo34b oc4  vss 18.75f
cwm41a wm41a vss 18.75f
rwm41  wm41a m1   40
cwm41b m1   vss 18.75f
cwa41a wa41a vss 18.75f
rwa41  wa41a a1   40
cwa41b a1   vss 18.75f
cwo41a wo41a vss 18.75f
rwo41  wo41a oc1  40
cwo41b oc1  vss 18.75f

*------------------------------------------------------------------------------
* Bias wires from the V-to-I beside core 1 (met3)
*------------------------------------------------------------------------------
* 20 um to core 1
cb1a ib1  vss 1.5f
rb1  ib1  ibc1 3
cb1b ibc1 vss 1.5f
* 250 um to core 2
cb2a ib2  vss 18.75f
rb2  ib2  ibc2 40
cb2b ibc2 vss 18.75f
* 500 um to core 3, across the tile
cb3a ib3  vss 37.5f
rb3  ib3  ibc3 80
cb3b ibc3 vss 37.5f
* 250 um to core 4
cb4a ib4  vss 18.75f
rb4  ib4  ibc4 40
cb4b ibc4 vss 18.75f

*------------------------------------------------------------------------------
* Band bus from the counter at core 1 (met2)
*------------------------------------------------------------------------------
* The bus runs 250 um to core 2 and on to core 3, and 250 um the other way to
* core 4. Each 250 um piece of minimum-width met2 is a pi of 37.5 fF and
* 223 ohm. The bus is static between band changes, and its delay of a few
* tens of ps is small against a ring period.
cbus0a b0   vss 18.75f
rbus0a b0   b0c2 223
cbus0b b0c2 vss 37.5f
rbus0b b0c2 b0c3 223
cbus0c b0c3 vss 18.75f
cbus0d b0   vss 18.75f
rbus0d b0   b0c4 223
cbus0e b0c4 vss 18.75f
cbus1a b1   vss 18.75f
rbus1a b1   b1c2 223
cbus1b b1c2 vss 37.5f
rbus1b b1c2 b1c3 223
cbus1c b1c3 vss 18.75f
cbus1d b1   vss 18.75f
rbus1d b1   b1c4 223
cbus1e b1c4 vss 18.75f
cbus2a b2   vss 18.75f
rbus2a b2   b2c2 223
cbus2b b2c2 vss 37.5f
rbus2b b2c2 b2c3 223
cbus2c b2c3 vss 18.75f
cbus2d b2   vss 18.75f
rbus2d b2   b2c4 223
cbus2e b2c4 vss 18.75f

*------------------------------------------------------------------------------
* Hold line from the counter at core 1 (met2)
*------------------------------------------------------------------------------
* Routed beside the band bus, so it sees the same pieces. Cores 2 to 4 stall
* on their mux select while hold is high, with ref tied low.
choa hold   vss 18.75f
rhoa hold   holdc2 223
chob holdc2 vss 37.5f
rhob holdc2 holdc3 223
choc holdc3 vss 18.75f
chod hold   vss 18.75f
rhod hold   holdc4 223
choe holdc4 vss 18.75f

*------------------------------------------------------------------------------
* Tap wires to the buffers, 50 um of met3 each
*------------------------------------------------------------------------------
co1a oc1 vss 3.75f
ro1  oc1 o1  8
co1b o1  vss 3.75f
co2a oc2 vss 3.75f
ro2  oc2 o2  8
co2b o2  vss 3.75f
co3a oc3 vss 3.75f
ro3  oc3 o3  8
co3b o3  vss 3.75f
co4a oc4 vss 3.75f
ro4  oc4 o4  8
co4b o4  vss 3.75f
.ends seltrim_array
