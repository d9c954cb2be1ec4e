* rx_amp bandwidth boost over the same cell with C = 0 (rx_amp_c0), one source and load each
.param vdd=3.3

* SUPPLY AND BOTH CELLS
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp
Xc0 vcc 0 inp0 inn0 outp0 outn0 rx_amp_c0

* ONE DIFFERENTIAL SOURCE, A 50 OHM RESISTOR AND AN AC COUPLING PER SIDE OF EACH CELL
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp sp1 50
Rsn sn sn1 50
Cbp sp1 inp 1u
Cbn sn1 inn 1u
Rsp0 sp sp0 50
Rsn0 sn sn0 50
Cbp0 sp0 inp0 1u
Cbn0 sn0 inn0 1u

* TRACK-AND-HOLD INPUT BUDGET ON EACH
Clp outp 0 50f
Cln outn 0 50f
Clp0 outp0 0 50f
Cln0 outn0 0 50f

.control
ac dec 100 100Meg 100G

* The differential source voltage is 1 V. Each bandwidth is where the gain falls 3 dB below its 100 MHz value.
let gain = db((v(outp)-v(outn))/0.5)
meas ac gain_db find gain at=100e6
let edge = gain_db - 3
meas ac bw_hz when gain=$&edge fall=1
let gain0 = db((v(outp0)-v(outn0))/0.5)
meas ac gain0_db find gain0 at=100e6
let edge0 = gain0_db - 3
meas ac bw0_hz when gain0=$&edge0 fall=1

let bw_ghz = bw_hz/1e9
let bw0_ghz = bw0_hz/1e9
let bw_gain_pct = 100*(bw_hz/bw0_hz - 1)
print bw_ghz bw0_ghz bw_gain_pct
.endc
.end
