* rx_amp junction stress at the edge after a long run, from every baseline that the input coupling allows
.param vdd=3.3
.param base=0 step=0

* SUPPLY AND DUT
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp
Clp outp 0 50f
Cln outn 0 50f

* FLOATING DIFFERENTIAL SOURCE, 50 OHM PER SIDE
* The source holds the pins' difference at the baseline from the operating point, which is the settled end
* of a run of any length, and then steps it by the whole 400 mV in 15 ps. It is centred on the pins' own
* common mode, and its EMF is twice the difference wanted at the matched pins.
Vbase dbase 0 dc {2*base}
Vstep drive dbase dc 0 pwl(0 0 100p 0 115p {2*step})
Bhp hp 0 V = (v(inp)+v(inn))/2 + v(drive)/2
Bhn hn 0 V = (v(inp)+v(inn))/2 - v(drive)/2
Rhp hp inp 50
Rhn hn inn 50

.control
set peak = 0.4
set vce_top = -10
set vcb_top = -10
set veb_top = -10

* EVERY BASELINE IN BOTH SIGNS, EACH STEPPED BY THE PEAK-TO-PEAK TOWARDS THE OTHER SIGN
* Before a falling edge the coupling leaves the pins between 0 and +400 mV, and before a rising edge
* between -400 and 0 mV. A settled opposite run ends between 300 and 400 mV.
foreach sign 1 -1
foreach level 0 0.1 0.2 0.3 0.325 0.35 0.375 0.4
  alterparam base = ($sign)*$level
  alterparam step = (0-($sign))*$peak
  reset
  tran 1p 2.1n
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
  echo "baseline $level V, sign $sign: vce $&case_vce vcb $&case_vcb veb $&case_veb"
  let top = max(case_vce, $vce_top)
  set vce_top = "$&top"
  let top = max(case_vcb, $vcb_top)
  set vcb_top = "$&top"
  let top = max(case_veb, $veb_top)
  set veb_top = "$&top"
end
end

* FIGURES
let vce_edge_v = $vce_top
let vcb_edge_v = $vcb_top
let veb_edge_v = $veb_top
print vce_edge_v vcb_edge_v veb_edge_v
.endc
.end
