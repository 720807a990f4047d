seltrim output buffers at 600 MHz
*------------------------------------------------------------------------------
* outbuf.sp
* Delay spread, power and input load of the buffer
*------------------------------------------------------------------------------
.include ../../spice/seltrim_outbuf.spice

* Sixteen buffers on identical tap edges. The 20-80 % edges of a ring tap at 600 MHz
* are about 310 ps rising and 350 ps falling (array bench, tt), so the source ramps take
* 520 and 580 ps end to end. Each source sits behind 1 kohm and the 50 um tap wire.
.param tring=1.6667n trise=520p tfall=580p
.option method=trap

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vbuf  vbuf  0 {vdd}

*------------------------------------------------------------------------------
* Tap drive and buffers
*------------------------------------------------------------------------------
.subckt outbuf_lane src in out vbuf vss
rsrc src tap 1k
cwa  tap vss 3.75f
rw   tap in  8
cwb  in  vss 3.75f
xbuf in out vbuf vss seltrim_outbuf
cload out vss 100f
.ends outbuf_lane

vs1  s1  0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs2  s2  0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs3  s3  0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs4  s4  0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs5  s5  0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs6  s6  0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs7  s7  0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs8  s8  0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs9  s9  0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs10 s10 0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs11 s11 0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs12 s12 0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs13 s13 0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs14 s14 0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs15 s15 0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})
vs16 s16 0 pulse(0 {vdd} 1n {trise} {tfall} {tring/2-(trise+tfall)/2} {tring})

xl1  s1  i1  o1  vbuf 0 outbuf_lane
xl2  s2  i2  o2  vbuf 0 outbuf_lane
xl3  s3  i3  o3  vbuf 0 outbuf_lane
xl4  s4  i4  o4  vbuf 0 outbuf_lane
xl5  s5  i5  o5  vbuf 0 outbuf_lane
xl6  s6  i6  o6  vbuf 0 outbuf_lane
xl7  s7  i7  o7  vbuf 0 outbuf_lane
xl8  s8  i8  o8  vbuf 0 outbuf_lane
xl9  s9  i9  o9  vbuf 0 outbuf_lane
xl10 s10 i10 o10 vbuf 0 outbuf_lane
xl11 s11 i11 o11 vbuf 0 outbuf_lane
xl12 s12 i12 o12 vbuf 0 outbuf_lane
xl13 s13 i13 o13 vbuf 0 outbuf_lane
xl14 s14 i14 o14 vbuf 0 outbuf_lane
xl15 s15 i15 o15 vbuf 0 outbuf_lane
xl16 s16 i16 o16 vbuf 0 outbuf_lane

*------------------------------------------------------------------------------
* Eight ring periods, figures from the fifth on
*------------------------------------------------------------------------------
.control
set num_threads=1
tran 2p 14.4n 0 2p

let lanes = 16
let half = @vdd[dc] / 2
let tfirst = 1n + 4 * 1.6667n
let tlast = tfirst + 4 * 1.6667n
let rises = vector(16)
let falls = vector(16)
set half = "$&half"
set tfirst = "$&tfirst"

* Rising and falling delay of every lane, tap pin to output. A lane whose measure
* finds no edge keeps its start value of 1 s and stops the run.
let k = 0
while k lt lanes
  let lane = k + 1
  set lane = "$&lane"
  let rises[k] = 1
  let falls[k] = 1
  meas tran dr$lane trig v(i$lane) val=$half rise=1 td=$tfirst targ v(o$lane) val=$half rise=1 td=$tfirst
  meas tran df$lane trig v(i$lane) val=$half fall=1 td=$tfirst targ v(o$lane) val=$half fall=1 td=$tfirst
  let rises[k] = dr$lane
  let falls[k] = df$lane
  if rises[k] ge 1 or falls[k] ge 1
    echo "outbuf: lane $lane has no output edge after $tfirst s"
    quit 1
  end
  let k = k + 1
end

* Spread over the lanes, sample standard deviation. It is zero unless the run
* has mismatch on (signoff sim with --samples).
let rise_mean = mean(rises)
let fall_mean = mean(falls)
let rise_sd = sqrt(mean((rises - rise_mean) ^ 2) * lanes / (lanes - 1))
let fall_sd = sqrt(mean((falls - fall_mean) ^ 2) * lanes / (lanes - 1))

* supply power a buffer, and the charge one rising edge draws from lane 1's source
let tsettled = tfirst + 800p
set tlast = "$&tlast"
set tsettled = "$&tsettled"
meas tran ibuf avg i(vbuf) from=$tfirst to=$tlast
meas tran qin integ i(vs1) from=$tfirst to=$tsettled

let delay_rise_ps = rise_mean * 1e12
let delay_fall_ps = fall_mean * 1e12
let sigma_rise_ps = rise_sd * 1e12
let sigma_fall_ps = fall_sd * 1e12
let power_uw = -ibuf * @vdd[dc] / lanes * 1e6
* the tap wire's own 7.5 fF is taken off
let cin_ff = -qin / @vdd[dc] * 1e15 - 7.5
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "sigma_rise_ps = $&sigma_rise_ps"
echo "sigma_fall_ps = $&sigma_fall_ps"
echo "power_uw = $&power_uw"
echo "cin_ff = $&cin_ff"
.endc
.end
