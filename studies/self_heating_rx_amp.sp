* rx_amp dissipation of Q1P and Q2P with no signal and with the whole tail on the P side
.param vdd=3.3 held=0

* SUPPLY AND DUT
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp
Clp outp 0 50f
Cln outn 0 50f

* FLOATING SOURCE CENTRED ON THE PINS, 50 OHM PER SIDE
Vheld drive 0 dc {held}
Bhp hp 0 V = (v(inp)+v(inn))/2 + v(drive)/2
Bhn hn 0 V = (v(inp)+v(inn))/2 - v(drive)/2
Rhp hp inp 50
Rhn hn inn 50

.control
op
let p1_quiet_mw = (@q.xdut.xq1p.qnpn13g2[ic]*(v(xdut.xp)-v(xdut.tail)) + @q.xdut.xq1p.qnpn13g2[ib]*(v(inp)-v(xdut.tail)))*1e3
let p2_quiet_mw = (@q.xdut.xq2p.qnpn13g2[ic]*(v(outn)-v(xdut.xp)) + @q.xdut.xq2p.qnpn13g2[ib]*(v(xdut.b2p)-v(xdut.xp)))*1e3
* Vectors belong to the plot of their run, so the first two are kept as variables.
set p1_quiet = "$&p1_quiet_mw"
set p2_quiet = "$&p2_quiet_mw"
alterparam held = 0.4
reset
op
let p1_held_mw = (@q.xdut.xq1p.qnpn13g2[ic]*(v(xdut.xp)-v(xdut.tail)) + @q.xdut.xq1p.qnpn13g2[ib]*(v(inp)-v(xdut.tail)))*1e3
let p2_held_mw = (@q.xdut.xq2p.qnpn13g2[ic]*(v(outn)-v(xdut.xp)) + @q.xdut.xq2p.qnpn13g2[ib]*(v(xdut.b2p)-v(xdut.xp)))*1e3
let p1_quiet_mw = $p1_quiet
let p2_quiet_mw = $p2_quiet
print p1_quiet_mw p2_quiet_mw p1_held_mw p2_held_mw
.endc
.end
