* rx_amp input-referred offset with the area factors of Q1P and Q1N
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
let area_p = @q.xdut.xq1p.qnpn13g2[area]
let area_n = @q.xdut.xq1n.qnpn13g2[area]
print area_p area_n
let output_dc = v(outp)-v(outn)
let input_dc = v(inp)-v(inn)
set output_v = $&output_dc
set input_v = $&input_dc

* The offset and the DC gain are taken as in benches/op.sp, and the study compares the two seed by seed.
alter itest dc = 10u
op
let dc_gain = ((v(outp)-v(outn)) - $output_v)/((v(inp)-v(inn)) - $input_v)
let offset_mv = $output_v/dc_gain*1e3
print dc_gain offset_mv

* SIGNED PIN GAIN AT 1 HZ
alter itest dc = 0
ac lin 1 1 1
let ac_gain = real((v(outp)-v(outn))/(v(inp)-v(inn)))
print ac_gain
.endc
.end
