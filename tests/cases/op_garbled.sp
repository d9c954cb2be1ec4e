* rx_amp supply current, garbled: the operating point names a source that the deck does not have
.param vdd=3.3

* SUPPLY AND DUT
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp
Rsp inp 0 50
Rsn inn 0 50

.control
op
let icc_ma = -i(vmissing)*1e3
print icc_ma
.endc
.end
