seltrim ring stage noise
*------------------------------------------------------------------------------
* noise_ring.sp
* Stage current noise at points of the ring cycle
*------------------------------------------------------------------------------
.include ../../spice/seltrim_core.spice

* Node voltages of core 1 at 24 phases of the free-running cycle, with the core's
* bias current ib. The values below are placeholders that the jitter bench replaces.
.param band=1 ib=38u hold=0 vib=0.6 vpbias=1.1
.param vm0=1.8 vm1=1.8 vm2=1.8 vm3=1.8 vm4=1.8 vm5=1.8 vm6=1.8 vm7=1.8
.param vm8=1.8 vm9=1.8 vm10=1.8 vm11=1.8 vm12=0 vm13=0 vm14=0 vm15=0
.param vm16=0 vm17=0 vm18=0 vm19=0 vm20=0 vm21=0 vm22=0 vm23=0
.param va0=0 va1=0 va2=0 va3=0 va4=0 va5=0 va6=0 va7=0
.param va8=0 va9=0 va10=0 va11=0 va12=1.8 va13=1.8 va14=1.8 va15=1.8
.param va16=1.8 va17=1.8 va18=1.8 va19=1.8 va20=1.8 va21=1.8 va22=1.8 va23=1.8
.param vo0=1.8 vo1=1.8 vo2=1.8 vo3=1.8 vo4=1.8 vo5=1.8 vo6=0 vo7=0
.param vo8=0 vo9=0 vo10=0 vo11=0 vo12=0 vo13=0 vo14=0 vo15=0
.param vo16=0 vo17=0 vo18=1.8 vo19=1.8 vo20=1.8 vo21=1.8 vo22=1.8 vo23=1.8
.csparam vm0={vm0} vm1={vm1} vm2={vm2} vm3={vm3} vm4={vm4} vm5={vm5} vm6={vm6} vm7={vm7}
.csparam vm8={vm8} vm9={vm9} vm10={vm10} vm11={vm11} vm12={vm12} vm13={vm13} vm14={vm14} vm15={vm15}
.csparam vm16={vm16} vm17={vm17} vm18={vm18} vm19={vm19} vm20={vm20} vm21={vm21} vm22={vm22} vm23={vm23}
.csparam va0={va0} va1={va1} va2={va2} va3={va3} va4={va4} va5={va5} va6={va6} va7={va7}
.csparam va8={va8} va9={va9} va10={va10} va11={va11} va12={va12} va13={va13} va14={va14} va15={va15}
.csparam va16={va16} va17={va17} va18={va18} va19={va19} va20={va20} va21={va21} va22={va22} va23={va23}
.csparam vo0={vo0} vo1={vo1} vo2={vo2} vo3={vo3} vo4={vo4} vo5={vo5} vo6={vo6} vo7={vo7}
.csparam vo8={vo8} vo9={vo9} vo10={vo10} vo11={vo11} vo12={vo12} vo13={vo13} vo14={vo14} vo15={vo15}
.csparam vo16={vo16} vo17={vo17} vo18={vo18} vo19={vo19} vo20={vo20} vo21={vo21} vo22={vo22} vo23={vo23}

*------------------------------------------------------------------------------
* Supplies, bias and controls
*------------------------------------------------------------------------------
vdd vdd 0 {vdd}
* noiseless bias, because the V-to-I's own noise is taken on its own bench
iib vdd ib {ib}

* With hold set, both mirror gates are held at their operating voltages, so the
* stage noise that is left is the stage's own. The difference is the core's mirror.
vhib   ibh 0 {vib}
vhpb   pbh 0 {vpbias}
rhib   ib       ibh {hold > 0.5 ? 1e-3 : 1e12}
rhpb   xcore.pbias pbh {hold > 0.5 ? 1e-3 : 1e12}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*floor(band/4)}
rref ref 0 1k
rsel sel 0 2k

*------------------------------------------------------------------------------
* Core with its three ring nodes held
*------------------------------------------------------------------------------
xcore ref sel b0 b1 b2 ib m a o vdd 0 seltrim_core

* Each source holds one node at its phase point and carries the noise current of the
* stage that drives it. A 1 ohm transresistance turns that current into a voltage.
vfm m 0 dc 1.8 ac 1
vfa a 0 0
vfo o 0 1.8
hm nm 0 vfm 1
ha na 0 vfa 1
ho no 0 vfo 1

*------------------------------------------------------------------------------
* Noise at every phase, one node at a time
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

compose vml values $&vm0 $&vm1 $&vm2 $&vm3 $&vm4 $&vm5 $&vm6 $&vm7 $&vm8 $&vm9 $&vm10 $&vm11 $&vm12 $&vm13 $&vm14 $&vm15 $&vm16 $&vm17 $&vm18 $&vm19 $&vm20 $&vm21 $&vm22 $&vm23
compose val values $&va0 $&va1 $&va2 $&va3 $&va4 $&va5 $&va6 $&va7 $&va8 $&va9 $&va10 $&va11 $&va12 $&va13 $&va14 $&va15 $&va16 $&va17 $&va18 $&va19 $&va20 $&va21 $&va22 $&va23
compose vol values $&vo0 $&vo1 $&vo2 $&vo3 $&vo4 $&vo5 $&vo6 $&vo7 $&vo8 $&vo9 $&vo10 $&vo11 $&vo12 $&vo13 $&vo14 $&vo15 $&vo16 $&vo17 $&vo18 $&vo19 $&vo20 $&vo21 $&vo22 $&vo23

op
let vib = v(ib)
let vpbias = v(xcore.pbias)
echo "ring_vib = $&vib"
echo "ring_vpbias = $&vpbias"
destroy all

let k = 0
while k lt 24
  set k = "$&k"
  let vmk = vml[$k]
  let vak = val[$k]
  let vok = vol[$k]
  alter vfm dc = $&vmk
  alter vfa dc = $&vak
  alter vfo dc = $&vok

  noise v(nm) vfm dec 10 1e4 1e9
  setplot noise1
  wrdata ring_m_$k onoise_spectrum
  destroy all
  setplot const
  noise v(na) vfm dec 10 1e4 1e9
  setplot noise1
  wrdata ring_a_$k onoise_spectrum
  destroy all
  setplot const
  noise v(no) vfm dec 10 1e4 1e9
  setplot noise1
  wrdata ring_o_$k onoise_spectrum
  destroy all
  setplot const

  let k = k + 1
end
echo "ring_points = 24"
.endc
.end
