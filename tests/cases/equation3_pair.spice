* gm_eff of a cross-coupled npn13G2 pair inside the assumptions of equation (3), with a reference pair
.param nx=2 ie=3.5m r=200 c=5p vbase=0.9 vcoll=1.0

* SUPPLIES AND DIFFERENTIAL EMITTER DRIVE
VBASE vbase 0 {vbase}
VCOLL vcoll 0 {vcoll}
VDP drivep 0 dc 0 ac 0.5
VDN driven 0 dc 0 ac 0.5 180

* BOOSTED PAIR
IEP ep 0 {ie}
IEN en 0 {ie}
CDP drivep ep 1
CDN driven en 1
RBP vbase bp {r}
RBN vbase bn {r}
CCP ep bn {c}
CCN en bp {c}
VMP vcoll cp 0
VMN vcoll cn 0
XQP cp bp ep 0 npn13G2 Nx={nx} le=900n we=70n
XQN cn bn en 0 npn13G2 Nx={nx} le=900n we=70n

* REFERENCE PAIR, BASES ON VBASE
IRP rep 0 {ie}
IRN ren 0 {ie}
CRP drivep rep 1
CRN driven ren 1
VRP vcoll rcp 0
VRN vcoll rcn 0
XRP rcp vbase rep 0 npn13G2 Nx={nx} le=900n we=70n
XRN rcn vbase ren 0 npn13G2 Nx={nx} le=900n we=70n

.control
op
let ic_ma = i(vmp)*1e3
let vce_v = v(cp)-v(ep)
let ref_ic_ma = i(vrp)*1e3
print ic_ma vce_v ref_ic_ma

* Each ratio is taken at its own frequency, because the reference carries the same electro-thermal feedback.
ac lin 1 1meg 1meg
let ratio_1mhz = mag(i(vmp)/i(vrp))
print ratio_1mhz

ac lin 1 10g 10g
let ratio_10ghz = mag(i(vmp)/i(vrp))
print ratio_10ghz

ac lin 1 1g 1g
let gm2_1ghz_ms = real(-i(vrp)/v(rep))*1e3
let gm2_imag_1ghz_ms = imag(-i(vrp)/v(rep))*1e3
print gm2_1ghz_ms gm2_imag_1ghz_ms
.endc
.end
