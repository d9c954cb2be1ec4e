* rx_amp differential input reflection from 100 MHz to 20 GHz
.param vdd=3.3

* SUPPLY AND DUT
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp

* 50 OHM SOURCE PER SIDE, AC-COUPLED, AS IN THE AC BENCH: 1 V DIFFERENTIAL FROM 100 OHM
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp sp1 50
Rsn sn sn1 50
Cbp sp1 inp 1u
Cbn sn1 inn 1u

* TRACK-AND-HOLD INPUT BUDGET
Clp outp 0 50f
Cln outn 0 50f

.control
ac dec 100 100Meg 20G
* The source is 1 V behind 100 ohm, so the differential reflection at the pins is 2 (V(inp) - V(inn)) / 1 V - 1.
let s11 = db(2*(v(inp)-v(inn)) - 1)
* The sweep is the row's band. A to= at its last point leaves that point out.
meas ac s11_db max s11
wrdata s11.txt s11
.endc
.end
