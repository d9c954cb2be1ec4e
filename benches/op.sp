* rx_amp supply current and input-referred offset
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
Clp outp 0 50f
Cln outn 0 50f

.control
op
let icc_ma = -i(vcc)*1e3
print icc_ma
let output_dc = v(outp)-v(outn)
set output_v = $&output_dc

* Differential gain from the pins at 100 MHz, for the offset
ac lin 1 100Meg 100Meg
let pin_gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let offset_mv = $output_v/pin_gain*1e3
print offset_mv
.endc
.end
