* rx_amp junction stress and current per emitter at the largest input
.param vdd=3.3
.param held=0 sine=0 fsine=1e9

* SUPPLY AND DUT
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp
Clp outp 0 50f
Cln outn 0 50f

* FLOATING DIFFERENTIAL SOURCE, 50 OHM PER SIDE
* It is centred on the pins' own common mode, so it passes DC as a long run of equal bits does
* through large DC blocks. Its EMF is twice the 400 mV peak-to-peak wanted at the matched pins.
Vheld dheld 0 dc {held}
Vsine drive dheld dc 0 sin(0 {sine} {fsine})
Bhp hp 0 V = (v(inp)+v(inn))/2 + v(drive)/2
Bhn hn 0 V = (v(inp)+v(inn))/2 - v(drive)/2
Rhp hp inp 50
Rhn hn inn 50

.control
set peak = 0.4
set vce_top = -10
set vcb_top = -10
set vcb_low = 10
set veb_top = -10
* Every current maximum starts at -1000 mA, which the post script refuses as never read.
set ic_q1p = -1000
set ic_q1n = -1000
set ic_q2p = -1000
set ic_q2n = -1000
set ic_qd = -1000
set ic_qkp = -1000
set ic_qkn = -1000
set ic_dqd = -1000
set ic_dq2p = -1000
set ic_dq2n = -1000
set ic_dqk = -1000

* HELD AS DC: NO SIGNAL, THEN BOTH SIGNS
foreach level 0 $peak -$peak
  alterparam held = $level
  reset
  op
  let vce = vector(8)
  let vce[0] = v(xdut.xp)-v(xdut.tail)
  let vce[1] = v(xdut.xn)-v(xdut.tail)
  let vce[2] = v(outn)-v(xdut.xp)
  let vce[3] = v(outp)-v(xdut.xn)
  let vce[4] = v(xdut.vb2)-v(xdut.vde)
  let vce[5] = v(xdut.b2p)-v(xdut.xp)
  let vce[6] = v(xdut.b2n)-v(xdut.xn)
  let vce[7] = v(xdut.vk)-v(xdut.tail)
  let vcb = vector(10)
  let vcb[0] = v(xdut.xp)-v(inp)
  let vcb[1] = v(xdut.xn)-v(inn)
  let vcb[2] = v(outn)-v(xdut.b2p)
  let vcb[3] = v(outp)-v(xdut.b2n)
  let vcb[4] = v(xdut.xp)-v(xdut.vk)
  let vcb[5] = v(xdut.xn)-v(xdut.vk)
  let vcb[6] = v(xdut.vb2)-v(xdut.vde)
  let vcb[7] = v(xdut.b2p)-v(xdut.xp)
  let vcb[8] = v(xdut.b2n)-v(xdut.xn)
  let vcb[9] = v(xdut.vk)-v(xdut.tail)
  let veb = vector(6)
  let veb[0] = v(xdut.tail)-v(inp)
  let veb[1] = v(xdut.tail)-v(inn)
  let veb[2] = v(xdut.xp)-v(xdut.b2p)
  let veb[3] = v(xdut.xn)-v(xdut.b2n)
  let veb[4] = v(xdut.vde)-v(xdut.vb2)
  let veb[5] = v(xdut.tail)-v(xdut.vk)
  let top = max(vecmax(vce), $vce_top)
  set vce_top = "$&top"
  let top = max(vecmax(vcb), $vcb_top)
  set vcb_top = "$&top"
  let low = min(vecmin(vcb), $vcb_low)
  set vcb_low = "$&low"
  let top = max(vecmax(veb), $veb_top)
  set veb_top = "$&top"
  let top = max(@q.xdut.xq1p.qnpn13g2[ic]*1e3, $ic_q1p)
  set ic_q1p = "$&top"
  let top = max(@q.xdut.xq1n.qnpn13g2[ic]*1e3, $ic_q1n)
  set ic_q1n = "$&top"
  let top = max(@q.xdut.xq2p.qnpn13g2[ic]*1e3, $ic_q2p)
  set ic_q2p = "$&top"
  let top = max(@q.xdut.xq2n.qnpn13g2[ic]*1e3, $ic_q2n)
  set ic_q2n = "$&top"
  let top = max(@q.xdut.xqd.qnpn13g2[ic]*1e3, $ic_qd)
  set ic_qd = "$&top"
  let top = max(@q.xdut.xqkp.qnpn13g2[ic]*1e3, $ic_qkp)
  set ic_qkp = "$&top"
  let top = max(@q.xdut.xqkn.qnpn13g2[ic]*1e3, $ic_qkn)
  set ic_qkn = "$&top"
  let top = max(@q.xdut.xdqd.qnpn13g2[ic]*1e3, $ic_dqd)
  set ic_dqd = "$&top"
  let top = max(@q.xdut.xdq2p.qnpn13g2[ic]*1e3, $ic_dq2p)
  set ic_dq2p = "$&top"
  let top = max(@q.xdut.xdq2n.qnpn13g2[ic]*1e3, $ic_dq2n)
  set ic_dq2n = "$&top"
  let top = max(@q.xdut.xdqk.qnpn13g2[ic]*1e3, $ic_dqk)
  set ic_dqk = "$&top"
end
alterparam held = 0

* MOVING INPUT: SINES AT 1 GHZ AND 10 GHZ
foreach case 1 2
  if $case = 1
    alterparam sine = $peak
    alterparam fsine = 1e9
    reset
    tran 2p 10n 3n
  end
  if $case = 2
    alterparam fsine = 10e9
    reset
    tran 0.5p 3n 1n
  end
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
  let vcb_low_case = vector(4)
  let vcb_low_case[0] = vecmin(v(xdut.xp)-v(inp))
  let vcb_low_case[1] = vecmin(v(xdut.xn)-v(inn))
  let vcb_low_case[2] = vecmin(v(outn)-v(xdut.b2p))
  let vcb_low_case[3] = vecmin(v(outp)-v(xdut.b2n))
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
  let low = min(vecmin(vcb_low_case), $vcb_low)
  set vcb_low = "$&low"
  let top = max(vecmax(veb), $veb_top)
  set veb_top = "$&top"
end

* FIGURES
* vcb_min_v is the most forward collector-base bias, for the stack budget. The collector
* currents go to the post script, which divides each by its Nx.
let vce_max_v = $vce_top
let vcb_max_v = $vcb_top
let vcb_min_v = $vcb_low
let veb_max_v = $veb_top
let ic_q1p_ma = $ic_q1p
let ic_q1n_ma = $ic_q1n
let ic_q2p_ma = $ic_q2p
let ic_q2n_ma = $ic_q2n
let ic_qd_ma = $ic_qd
let ic_qkp_ma = $ic_qkp
let ic_qkn_ma = $ic_qkn
let ic_dqd_ma = $ic_dqd
let ic_dq2p_ma = $ic_dq2p
let ic_dq2n_ma = $ic_dq2n
let ic_dqk_ma = $ic_dqk
print vce_max_v vcb_max_v vcb_min_v veb_max_v
print ic_q1p_ma ic_q1n_ma ic_q2p_ma ic_q2n_ma ic_qd_ma ic_qkp_ma ic_qkn_ma
print ic_dqd_ma ic_dq2p_ma ic_dq2n_ma ic_dqk_ma
.endc
.end
