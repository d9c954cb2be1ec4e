* cap_cmim capacitance at one size from a 1 MHz ac run
.param w_um=10 l_um=10

* CAPACITOR DRIVEN BY 1 V AC
Va a 0 dc 0 ac 1
X1 a 0 cap_cmim w={w_um*1e-6} l={l_um*1e-6} m=1

.control
ac lin 1 1e6 1e6
let c_ff = imag(-i(va))/(2*pi*1e6)*1e15
print c_ff
.endc
.end
