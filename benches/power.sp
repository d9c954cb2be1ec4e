* rx_amp junction stress through supply ramps with the input couplings discharged and charged
.param vdd=3.3
.param up=1 ramp=100n ccoup=1n
* The trapezoidal rule stopped with a time step too small at a clamp during a fast ramp down at -56 C.
.option method=gear

* SUPPLY RAMP AND DUT
Vcc vcc 0 pwl(0 {(1-up)*vdd} 10n {(1-up)*vdd} {10n+ramp} {up*vdd})
Xdut vcc 0 inp inn outp outn rx_amp
Clp outp 0 50f
Cln outn 0 50f

* SOURCE AT REST, 50 OHM AND THE COUPLING PER SIDE
Rsp sp 0 50
Rsn sn 0 50
Cbp sp inp {ccoup}
Cbn sn inn {ccoup}

.control
set vce_top = -10
set vcb_top = -10
set veb_top = -10

* RAMPS UP FROM AN UNCHARGED COUPLING, THEN DOWN FROM A CHARGED ONE
* The short ramps run on a small coupling, which charges or empties within the run. The long ramps run on a
* large coupling, which holds the pins through the ramp. The peaks do not depend on the coupling's size.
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
  let top = max(vecmax(vce), $vce_top)
  set vce_top = "$&top"
  let top = max(vecmax(vcb), $vcb_top)
  set vcb_top = "$&top"
  let top = max(vecmax(veb), $veb_top)
  set veb_top = "$&top"
end

* FIGURES
let vce_max_v = $vce_top
let vcb_max_v = $vcb_top
let veb_max_v = $veb_top
print vce_max_v vcb_max_v veb_max_v
.endc
.end
