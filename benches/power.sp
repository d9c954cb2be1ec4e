* rx_amp junction stress through supply ramps with the input couplings discharged and charged, the source at rest or live
.param vdd=3.3
.param up=1 ramp=100n ccoup=1n emf=0 late=0
* The trapezoidal rule stopped with a time step too small at a clamp during a fast ramp down at -56 C.
* trtol is tightened from 7 to 1 for the fast ramp down with a live input at fast_cold, where Newton failed at
* every step size once the Q1, catcher or clamp on the lowered pin turned back on after a step of over 2 ns.
.option method=gear trtol=1

* SUPPLY RAMP AND DUT
Vcc vcc 0 pwl(0 {(1-up)*vdd} 10n {(1-up)*vdd} {10n+ramp} {up*vdd})
Xdut vcc 0 inp inn outp outn rx_amp
Clp outp 0 50f
Cln outn 0 50f

* SOURCE, 50 OHM AND THE COUPLING PER SIDE
* The source's EMF is emf per side through the operating point, so the coupling holds that level. It flips to
* the other sign in 15 ps at the ramp's start, or at its end with late = 1. With 0.2 V per side the matched pins
* see the largest input, and the flip moves each of them by 0.2 V.
Vsp sq 0 pwl(0 {emf} {10n+late*ramp} {emf} {10n+late*ramp+15p} {-emf})
Vsn sr 0 pwl(0 {-emf} {10n+late*ramp} {-emf} {10n+late*ramp+15p} {emf})
Rsp sq sp 50
Rsn sr sn 50
Cbp sp inp {ccoup}
Cbn sn inn {ccoup}

.control
set vce_top = -10
set vcb_top = -10
set veb_top = -10
set live = 0.2

* RAMPS UP FROM AN UNCHARGED COUPLING, THEN DOWN FROM A CHARGED ONE
* The short ramps run on a small coupling, which charges or empties within the run. The long ramps run on a
* large coupling, which holds the pins through the ramp. At rest the peaks do not depend on the coupling's size.
foreach case 1 2 3 4
  if $case = 1
    alterparam up = 1
    alterparam ramp = 100n
    alterparam ccoup = 1n
  end
  if $case = 2
    alterparam ramp = 10u
    alterparam ccoup = 100n
  end
  if $case = 3
    alterparam up = 0
    alterparam ramp = 100n
    alterparam ccoup = 10n
  end
  if $case = 4
    alterparam ramp = 10u
    alterparam ccoup = 100n
  end

  * SOURCE AT REST, THEN LIVE IN BOTH SIGNS WITH THE FLIP AT THE START AND AT THE END
  * The run at rest takes a list of one flip time, because ngspice's continue in nested loops goes on with the
  * next turn of the outermost one.
  foreach sign 0 1 -1
  set flips = ( 0 1 )
  if $sign = 0
    set flips = 0
  end
  foreach late $flips
  alterparam emf = ($sign)*$live
  alterparam late = $late
  reset
  tran 5n 30u
  let vce = vector(8)
  let vce[0] = vecmax(v(xdut.xp)-v(xdut.tail))
  let vce[1] = vecmax(v(xdut.xn)-v(xdut.tail))
  let vce[2] = vecmax(v(outn)-v(xdut.xp))
  let vce[3] = vecmax(v(outp)-v(xdut.xn))
  let vce[4] = vecmax(v(xdut.vb2)-v(xdut.vde))
  let vce[5] = vecmax(v(xdut.b2p)-v(xdut.xp))
  let vce[6] = vecmax(v(xdut.b2n)-v(xdut.xn))
  let vce[7] = vecmax(v(xdut.vk)-v(xdut.tail))
  let vcb = vector(10)
  let vcb[0] = vecmax(v(xdut.xp)-v(inp))
  let vcb[1] = vecmax(v(xdut.xn)-v(inn))
  let vcb[2] = vecmax(v(outn)-v(xdut.b2p))
  let vcb[3] = vecmax(v(outp)-v(xdut.b2n))
  let vcb[4] = vecmax(v(xdut.xp)-v(xdut.vk))
  let vcb[5] = vecmax(v(xdut.xn)-v(xdut.vk))
  let vcb[6] = vecmax(v(xdut.vb2)-v(xdut.vde))
  let vcb[7] = vecmax(v(xdut.b2p)-v(xdut.xp))
  let vcb[8] = vecmax(v(xdut.b2n)-v(xdut.xn))
  let vcb[9] = vecmax(v(xdut.vk)-v(xdut.tail))
  let veb = vector(6)
  let veb[0] = vecmax(v(xdut.tail)-v(inp))
  let veb[1] = vecmax(v(xdut.tail)-v(inn))
  let veb[2] = vecmax(v(xdut.xp)-v(xdut.b2p))
  let veb[3] = vecmax(v(xdut.xn)-v(xdut.b2n))
  let veb[4] = vecmax(v(xdut.vde)-v(xdut.vb2))
  let veb[5] = vecmax(v(xdut.tail)-v(xdut.vk))
  let case_vce = vecmax(vce)
  let case_vcb = vecmax(vcb)
  let case_veb = vecmax(veb)
  echo "ramp $case, source $sign, late $late: vce $&case_vce vcb $&case_vcb veb $&case_veb"
  let top = max(case_vce, $vce_top)
  set vce_top = "$&top"
  let top = max(case_vcb, $vcb_top)
  set vcb_top = "$&top"
  let top = max(case_veb, $veb_top)
  set veb_top = "$&top"
end
end
end

* FIGURES
let vce_max_v = $vce_top
let vcb_max_v = $vcb_top
let veb_max_v = $veb_top
print vce_max_v vcb_max_v veb_max_v
.endc
.end
