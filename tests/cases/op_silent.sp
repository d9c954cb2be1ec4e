* rx_amp operating point that prints no supply current
.param vdd=3.3

* SUPPLY AND DUT
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp
Rsp inp 0 50
Rsn inn 0 50

.control
op
let vcc_v = v(vcc)
print vcc_v
.endc
.end
