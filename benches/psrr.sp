* rx_amp supply rejection: differential gain over the gains from VCC to the differential and common-mode output
.param vdd=3.3

* SUPPLY AND DUT
Vcc vcc 0 dc {vdd} ac 0
Xdut vcc 0 inp inn outp outn rx_amp

* 50 OHM SOURCE PER SIDE, AC-COUPLED, AS IN THE AC BENCH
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
* First the signal alone, then 1 V of ripple on VCC alone, at the same operating point.
ac dec 50 1Meg 1G
let gain = (v(outp)-v(outn))/0.5
alter vsp acmag = 0
alter vsn acmag = 0
alter vcc acmag = 1
ac dec 50 1Meg 1G
let supply_dm = v(outp)-v(outn)
let supply_cm = (v(outp)+v(outn))/2
let psrr = db(ac1.gain) - db(supply_dm)
let cm_psr = db(ac1.gain) - db(supply_cm)
* The sweep is the row's band. A to= at its last point leaves that point out.
meas ac psrr_db min psrr
meas ac cm_psr_db min cm_psr
wrdata psrr.txt psrr cm_psr
.endc
.end
