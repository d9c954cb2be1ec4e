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

* DC TEST CURRENT INTO INP AND OUT OF INN, ZERO FOR THE OPERATING POINT
Itest inn inp dc 0

.control
op
let icc_ma = -i(vcc)*1e3
print icc_ma
let output_dc = v(outp)-v(outn)
let input_dc = v(inp)-v(inn)
set output_v = $&output_dc
set input_v = $&input_dc

* The offset is referred through the signed DC gain of a second operating point. The AC gain is not used,
* because with the kit's self-heating it differs from the DC gain by about 10 %.
alter itest dc = 10u
op
let dc_gain = ((v(outp)-v(outn)) - $output_v)/((v(inp)-v(inn)) - $input_v)
let offset_mv = $output_v/dc_gain*1e3
print offset_mv
.endc
.end
