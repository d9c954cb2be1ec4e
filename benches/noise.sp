* rx_amp noise figure in a 100 ohm differential system, from 1 GHz to 20 GHz
.param vdd=3.3

* SUPPLY AND DUT
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp

* ONE DIFFERENTIAL SOURCE, 50 OHM PER SIDE, AC-COUPLED
* Vs drives SP and SN in anti-phase through noiseless controlled sources, so V(S) is the differential source
* voltage. The 50 ohm resistors are noiseless (noisy=0), so the output noise is the DUT's own.
Vs s 0 dc 0 ac 1
Esp sp 0 s 0 0.5
Esn sn 0 s 0 -0.5
Rsp sp sp1 50 noisy=0
Rsn sn sn1 50 noisy=0
Cbp sp1 inp 1u
Cbn sn1 inn 1u

* TRACK-AND-HOLD INPUT BUDGET
Clp outp 0 50f
Cln outn 0 50f

.control
set sqrnoise
noise v(outp,outn) vs lin 191 1G 20G
ac lin 191 1G 20G

* The DUT's output noise over the output that the source's own 4 k T0 100 ohm would give through the same gain.
* A cell without gain divides by zero and fails rather than reading 0 dB. So does a DUT whose output noise is
* zero or negative anywhere in the band: the floor below is then db(0), which ngspice refuses.
let lowest = vecmin(noise1.onoise_spectrum)
let floor = db(lowest + abs(lowest))
let source = 4*1.380649e-23*290*100
let nf = 10*log10(1 + noise1.onoise_spectrum/(mag(v(outp)-v(outn))^2*source))

* meas does not read a noise plot. The sweep is linear, so the mean of its 191 points is the mean over frequency.
let nf_db = mean(nf)
let nf_1ghz_db = nf[0]
print nf_db nf_1ghz_db
wrdata nf.txt nf
.endc
.end
