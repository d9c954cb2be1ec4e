* rx_amp small-signal gain, bandwidth, peaking and group delay
.param vdd=3.3

* SUPPLY AND DUT
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp

* 50 OHM SOURCE PER SIDE, AC-COUPLED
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
ac dec 100 100Meg 100G

* Differential source voltage is 1 V, so half of it is 0.5 V.
let gain = db((v(outp)-v(outn))/0.5)
meas ac gain_db find gain at=100e6
let edge = gain_db - 3
meas ac bw_hz when gain=$&edge fall=1
let bw_ghz = bw_hz/1e9
print bw_ghz

meas ac gain_top max gain from=100e6 to=100e9
let peaking_db = gain_top - gain_db
print peaking_db

let delay = -deriv(cph(v(outp)-v(outn)))/(2*pi)
meas ac delay_max max delay from=1e9 to=20e9
meas ac delay_min min delay from=1e9 to=20e9
let gd_ripple_ps = (delay_max - delay_min)*1e12
print gd_ripple_ps
.endc
.end
