* rppd low-field resistance at one width and length
.param w_um=1 l_um=1

* RESISTOR WITH 0.1 V ACROSS
Va a 0 dc 0.1
X1 a 0 0 rppd w={w_um*1e-6} l={l_um*1e-6} b=0 m=1

.control
op
let r_ohm = -0.1/i(va)
print r_ohm
.endc
.end
