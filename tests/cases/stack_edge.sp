* rx_amp opposite bit after a long run of equal bits
.param vdd=3.3 peak=0.4

* SUPPLY, DUT AND LOAD
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp
Clp outp 0 50f
Cln outn 0 50f

* FLOATING DIFFERENTIAL SOURCE, 50 OHM PER SIDE
* The operating point holds INP high as a long run does through large DC blocks, and the input then
* steps to the opposite sign in 20 ps. peak is the EMF, twice the level at the matched pins.
Vedge drive 0 dc {peak} pwl(0 {peak} 100p {peak} 120p {-peak})
Bhp hp 0 V = (v(inp)+v(inn))/2 + v(drive)/2
Bhn hn 0 V = (v(inp)+v(inn))/2 - v(drive)/2
Rhp hp inp 50
Rhn hn inn 50

.control
tran 0.5p 1n
let vce2p_peak = vecmax(v(outn)-v(xdut.xp))
let vce2n_peak = vecmax(v(outp)-v(xdut.xn))
print vce2p_peak vce2n_peak
.endc
.end
