seltrim reference path and output buffer noise
*------------------------------------------------------------------------------
* noise_path.sp
* Edge times and stage noise of refin and outbuf
*------------------------------------------------------------------------------
.include ../../spice/seltrim_refin.spice
.include ../../spice/seltrim_pfd.spice
.include ../../spice/seltrim_outbuf.spice

.param tref=13.3333n
.option method=trap

vdd vdd 0 {vdd}
vhi hi  0 {vdd}
vmid mid 0 dc {vdd/2} ac 1

*==============================================================================
* Reference input switching, for the transition time of every stage
*==============================================================================
* 75 MHz through a 1 kohm source with 100 ps edges, trim at the middle code 16
vsrc src 0 pulse(0 {vdd} 1n 100p 100p {tref/2-100p} {tref})
rsrc src ref 1k
xrt  ref 0 0 0 0 hi ref_inj ref_pfd ref_clk vdd 0 seltrim_refin
cinj ref_inj 0 20f
cclk ref_clk 0 20f
* 250 um of met2 to the detector, estimated
cwrp1 ref_pfd 0 18.75f
rwrp ref_pfd ref_pfd_far 223
cwrp2 ref_pfd_far 0 18.75f
xpfd ref_pfd_far 0 0 0 up upb dn dnb inwin vdd 0 seltrim_pfd
cup  up   0 5f
cupb upb  0 5f
cdn  dn   0 5f
cdnb dnb  0 5f
cwin inwin 0 5f

*==============================================================================
* One copy a stage, input at the rail that drives the edge, output at mid-rail
*==============================================================================
* The edge is the one that follows a rising reference (refin) or a rising ring tap
* (outbuf). Each forcing source on an output carries that stage's current noise,
* and a 1 ohm transresistance turns it into a voltage.

* injection branch: xin falls, xbf rises, xi1 falls, xi2 rises
xr1 hi  0 0 0 0 hi r1inj r1pfd r1clk vdd 0 seltrim_refin
vf1 xr1.na mid 0
xr2 hi  0 0 0 0 hi r2inj r2pfd r2clk vdd 0 seltrim_refin
vi2 xr2.na 0 0
vf2 xr2.nb mid 0
xr3 hi  0 0 0 0 hi r3inj r3pfd r3clk vdd 0 seltrim_refin
vi3 xr3.nb hi 0
vf3 xr3.ni1 mid 0
xr4 hi  0 0 0 0 hi r4inj r4pfd r4clk vdd 0 seltrim_refin
vi4 xr4.ni1 0 0
vf4 xr4.ni2 mid 0

* detector branch: xd1 rises, xd2 falls, xp1 rises, xp2 falls, xp3 rises
xr5 hi  0 0 0 0 hi r5inj r5pfd r5clk vdd 0 seltrim_refin
vi5 xr5.na 0 0
vf5 xr5.nd1 mid 0
xr6 hi  0 0 0 0 hi r6inj r6pfd r6clk vdd 0 seltrim_refin
vi6 xr6.nd1 hi 0
vf6 xr6.nd2 mid 0
xr7 hi  0 0 0 0 hi r7inj r7pfd r7clk vdd 0 seltrim_refin
vi7 xr7.nt 0 0
vf7 xr7.np1 mid 0
xr8 hi  0 0 0 0 hi r8inj r8pfd r8clk vdd 0 seltrim_refin
vi8 xr8.np1 hi 0
vf8 xr8.np2 mid 0
xr9 hi  0 0 0 0 hi r9inj r9pfd r9clk vdd 0 seltrim_refin
vi9 xr9.np2 0 0
vf9 r9pfd mid 0

* output buffer: n1 falls, n2 rises, n3 falls, out rises
xb1 hi b1out vdd 0 seltrim_outbuf
vf10 xb1.n1 mid 0
xb2 hi b2out vdd 0 seltrim_outbuf
vi11 xb2.n1 0 0
vf11 xb2.n2 mid 0
xb3 hi b3out vdd 0 seltrim_outbuf
vi12 xb3.n2 hi 0
vf12 xb3.n3 mid 0
xb4 hi b4out vdd 0 seltrim_outbuf
vi13 xb4.n3 0 0
vf13 b4out mid 0

* The forcing currents sum, 1 ohm each, into n13. A device's noise reaches only its
* own copy's forcing source, so the per-device summary of .noise splits the sum by
* stage exactly, in one noise run and one operating point instead of one a stage.
h1  n1  0   vf1  1
h2  n2  n1  vf2  1
h3  n3  n2  vf3  1
h4  n4  n3  vf4  1
h5  n5  n4  vf5  1
h6  n6  n5  vf6  1
h7  n7  n6  vf7  1
h8  n8  n7  vf8  1
h9  n9  n8  vf9  1
h10 n10 n9  vf10 1
h11 n11 n10 vf11 1
h12 n12 n11 vf12 1
h13 n13 n12 vf13 1

*==============================================================================
* Transient, stage currents, then the noise of every stage
*==============================================================================
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The stage copies make every step slow, so the run stops at 3 ns. The path's last edge
* settles by 2.0 ns at ss (CI run of 47d880f).
* Only the written path nodes are kept in it, and every vector again for the
* operating point and the noise summary.
save v(ref) v(xrt.na) v(xrt.nb) v(xrt.ni1) v(xrt.ni2) v(xrt.nd1) v(xrt.nd2) v(xrt.np1) v(xrt.nt) v(xrt.np2) v(ref_pfd)
tran 5p 3n 0 5p
wrdata path_tran.txt v(ref) v(xrt.na) v(xrt.nb) v(xrt.ni1) v(xrt.ni2) v(xrt.nd1) v(xrt.nd2) v(xrt.np1) v(xrt.nt) v(xrt.np2) v(ref_pfd)
destroy all
delete all

op
let k = 1
while k le 13
  set k = "$&k"
  let current = i(vf$k)
  echo "path_current_$k = $&current"
  let k = k + 1
end
destroy all

noise v(n13) vmid dec 10 1e4 1e9 1
setplot noise1
set filetype=binary
write path_noise.raw
echo "path_stages = 13"
.endc
.end
