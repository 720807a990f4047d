pfd phase error sweep testbench
*------------------------------------------------------------------------------
* pfd.sp
* Gain, reset pulse, lock window and clears of seltrim_pfd
*------------------------------------------------------------------------------

.include ../spice/seltrim_pfd.spice

.option method=trap
.param err=0 enon=1 refon=1 misson=0

*------------------------------------------------------------------------------
* Supply and stimulus
*------------------------------------------------------------------------------
vdd   vdd  0  {vdd}

* 75 MHz, 100 ps edges, each through a minimum inverter (a falling source edge is a rising input edge)
vsr   sr   0  pulse({vdd} {vdd*(1-refon)} 2n 100p 100p 6.5667n 13.3333n)
vsf   sf   0  pulse({vdd} 0 {2e-9+err*1e-12} 100p 100p 6.5667n 13.3333n)
xpr   ref  sr  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr   ref  sr  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf   fb   sf  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnf   fb   sf  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable after start-up, miss pulse after the second feedback edge
ven   sen  0  pulse(0 {vdd*enon} 0.5n 100p 100p 100n 200n)
ren   sen  en  1k
vmi   smi  0  pulse(0 {vdd*misson} 16.5n 100p 100p 500p 100n)
rmi   smi  miss 1k

*------------------------------------------------------------------------------
* Device under test and loads
*------------------------------------------------------------------------------
xdut  ref fb en miss up upb dn dnb inwin vdd 0 seltrim_pfd

* pump switch gates
xlu   0 up   0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlub  0 upb  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld   0 dn   0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldb  0 dnb  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* logic input and its route
cwin  inwin 0 10f

* two reference cycles, measured on the second comparison
.tran 5p 20.9n

.control
set num_threads=1

let errs = vector(9)
let errs[0] = -1000
let errs[1] = -300
let errs[2] = -100
let errs[3] = -30
let errs[4] = 0
let errs[5] = 30
let errs[6] = 100
let errs[7] = 300
let errs[8] = 1000
let nerr = length(errs)
let wup = vector(nerr)
let wdn = vector(nerr)
let emeas = vector(nerr)
let win = vector(nerr)
let skew = 0
let reset_ps = 0
let gain_ok = 0
let window_ps = 0
let en_off_ok = 0
let miss_ok = 0
let elo = 0
let ehi = 0
let emid = 0
let hiout = 0
let iter = 0

* phase error sweep
let k = 0
while k lt nerr
  let e = errs[k]
  alterparam err = $&e
  reset
  run
  let vh = v(vdd)[0]/2
  let tr = 0
  let tf = 0
  let ur = 0
  let uf = 0
  let dr = 0
  let df = 0
  let ubf = 0
  let ubr = 0
  let w = 0
  meas tran tr when v(ref)=$&vh rise=1 td=10n
  meas tran tf when v(fb)=$&vh rise=1 td=10n
  meas tran ur when v(up)=$&vh rise=1 td=10n
  meas tran uf when v(up)=$&vh fall=1 td=10n
  meas tran dr when v(dn)=$&vh rise=1 td=10n
  meas tran df when v(dn)=$&vh fall=1 td=10n
  meas tran ubf when v(upb)=$&vh fall=1 td=10n
  meas tran ubr when v(upb)=$&vh rise=1 td=10n
  meas tran w find v(inwin) at=20.5n
  let emeas[k] = (tf - tr)*1e12
  let wup[k] = (uf - ur)*1e12
  let wdn[k] = (df - dr)*1e12
  let win[k] = w gt vh
  let s1 = abs(ubf - ur)*1e12
  let s2 = abs(ubr - uf)*1e12
  if s1 gt skew
    let skew = s1
  end
  if s2 gt skew
    let skew = s2
  end
  let ek = emeas[k]
  let uk = wup[k]
  let dk = wdn[k]
  let ik = win[k]
  echo "error $&ek ps: up $&uk ps, dn $&dk ps, inwin $&ik"
  let k = k + 1
end

* reset pulse at zero error
let reset_ps = wup[4]
if wdn[4] lt wup[4]
  let reset_ps = wdn[4]
end

* gain: sign everywhere, 10 % at +-300 ps
let gain_ok = 1
let k = 0
while k lt nerr
  let d = wup[k] - wdn[k]
  if errs[k] gt 0
    if d le 0
      let gain_ok = 0
    end
  end
  if errs[k] lt 0
    if d ge 0
      let gain_ok = 0
    end
  end
  if abs(errs[k]) = 300
    if abs(d - emeas[k]) gt 0.1*abs(emeas[k])
      let gain_ok = 0
    end
  end
  let k = k + 1
end

* lock window, bisected on each side between zero error and 300 ps
if win[4] = 1
  if win[1] = 0
    if win[7] = 0
      let window_ps = 1e6
      foreach side -1 1
        let elo = 0
        let ehi = 300
        let hiout = 300
        let iter = 0
        while iter lt 7
          let emid = (elo + ehi)/2
          let e = $side*emid
          alterparam err = $&e
          reset
          run
          let vh = v(vdd)[0]/2
          let tr = 0
          let tf = 0
          let w = 0
          meas tran tr when v(ref)=$&vh rise=1 td=10n
          meas tran tf when v(fb)=$&vh rise=1 td=10n
          meas tran w find v(inwin) at=20.5n
          if w gt vh
            let elo = emid
          else
            let ehi = emid
            let hiout = abs(tf - tr)*1e12
          end
          let iter = iter + 1
        end
        if hiout lt window_ps
          let window_ps = hiout
        end
      end
    end
  end
end

* enable held low
alterparam err = 300
alterparam enon = 0
reset
run
let vh = v(vdd)[0]/2
let umax = 0
let dmax = 0
meas tran umax max v(up) from=1n to=20.9n
meas tran dmax max v(dn) from=1n to=20.9n
let en_off_ok = (umax lt vh) and (dmax lt vh)

* missing reference, cleared by miss
alterparam err = 0
alterparam enon = 1
alterparam refon = 0
alterparam misson = 1
reset
run
let vh = v(vdd)[0]/2
let dbefore = 0
let dafter = 0
meas tran dbefore find v(dn) at=16.4n
meas tran dafter find v(dn) at=18n
let miss_ok = (dbefore gt vh) and (dafter lt vh)

echo "reset_ps = $&reset_ps"
echo "gain_ok = $&gain_ok"
echo "window_ps = $&window_ps"
echo "en_off_ok = $&en_off_ok"
echo "miss_ok = $&miss_ok"
echo "skew_ps = $&skew"
.endc

.end
