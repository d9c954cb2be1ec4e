* gm_eff of the rx_amp cascode pair (Q2 with RB and CC from the kit) at its tt operating point, with a reference pair
* nx, rb_w, rb_l, cc_w, cc_l, ie, vbase and vcoll are left undefined, so a testbench that omits one fails.

* SUPPLIES AND DIFFERENTIAL EMITTER DRIVE
VBASE vbase 0 {vbase}
VCOLL vcoll 0 {vcoll}
VDP drivep 0 dc 0 ac 0.5
VDN driven 0 dc 0 ac 0.5 180

* CASCODE PAIR AS IN RX_AMP
IEP ep 0 {ie}
IEN en 0 {ie}
CDP drivep ep 1
CDN driven en 1
XRBP vbase bp 0 rppd w={rb_w} l={rb_l} b=0 m=1
XRBN vbase bn 0 rppd w={rb_w} l={rb_l} b=0 m=1
XCCP bn ep cap_cmim w={cc_w} l={cc_l} m=1
XCCN bp en cap_cmim w={cc_w} l={cc_l} m=1
VMP vcoll cp 0
VMN vcoll cn 0
XQP cp bp ep 0 npn13G2 Nx={nx} le=900n we=70n
XQN cn bn en 0 npn13G2 Nx={nx} le=900n we=70n

* REFERENCE PAIR, BASES BEHIND RB AND HELD AT AC GROUND
XRRP vbase refbp 0 rppd w={rb_w} l={rb_l} b=0 m=1
XRRN vbase refbn 0 rppd w={rb_w} l={rb_l} b=0 m=1
CRBP refbp 0 1
CRBN refbn 0 1
IRP rep 0 {ie}
IRN ren 0 {ie}
CRP drivep rep 1
CRN driven ren 1
VRP vcoll rcp 0
VRN vcoll rcn 0
XRP rcp refbp rep 0 npn13G2 Nx={nx} le=900n we=70n
XRN rcn refbn ren 0 npn13G2 Nx={nx} le=900n we=70n

.control
op
let ic_ma = i(vmp)*1e3
let vce_v = v(cp)-v(ep)
let vbe_v = v(bp)-v(ep)
print ic_ma vce_v vbe_v

* The sweep stays at 100 MHz and above, where the kit's electro-thermal feedback (a few ns) has faded.
foreach freq 100meg 300meg 1g 3g 10g 30g
  ac lin 1 $freq $freq
  let gm_re_$freq = real(-i(vmp)/v(ep))*1e3
  let gm_im_$freq = imag(-i(vmp)/v(ep))*1e3
  let gm2_re_$freq = real(-i(vrp)/v(rep))*1e3
  let gm2_im_$freq = imag(-i(vrp)/v(rep))*1e3
  print gm_re_$freq gm_im_$freq gm2_re_$freq gm2_im_$freq
end
.endc
.end
