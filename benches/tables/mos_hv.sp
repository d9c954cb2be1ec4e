* sg13_hv_nmos operating-point values along a VGS sweep at one length and VDS
.param w_um=10 l_um=0.45 vds_v=1.0

* DEVICE UNDER TEST
Vd d 0 dc {vds_v}
Vg g 0 dc 0
X1 d g 0 0 sg13_hv_nmos w={w_um*1e-6} l={l_um*1e-6} ng=1 m=1

.control
save v(g) @n.x1.nsg13_hv_nmos[ids] @n.x1.nsg13_hv_nmos[gm] @n.x1.nsg13_hv_nmos[gds] @n.x1.nsg13_hv_nmos[cgg]
dc vg 0 3.3 2m
let ids = @n.x1.nsg13_hv_nmos[ids]
let gm = @n.x1.nsg13_hv_nmos[gm]
let gds = @n.x1.nsg13_hv_nmos[gds]
let cgg = @n.x1.nsg13_hv_nmos[cgg]
set wr_singlescale
set wr_vecnames
wrdata sweep.txt ids gm gds cgg
.endc
.end
