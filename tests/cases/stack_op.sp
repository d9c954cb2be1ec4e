* rx_amp operating points with the largest input held as DC and with no signal
.param vdd=3.3 held=0.2

* SUPPLY AND DUT
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp

* FLOATING SOURCE ACROSS THE PINS
* The pins' common mode stays with the terminations, as it does behind large DC blocks.
Vheld inp inn dc {held}

.control
op
let vb2_held = v(xdut.vb2)
let vcmi_held = v(xdut.vcmi)
let tail_held = v(xdut.tail)
let xp_held = v(xdut.xp)
let xn_held = v(xdut.xn)
let outp_held = v(outp)
let outn_held = v(outn)
let b2p_held = v(xdut.b2p)
let b2n_held = v(xdut.b2n)
let inp_held = v(inp)
let inn_held = v(inn)
let ic_q1p_held = @q.xdut.xq1p.qnpn13g2[ic]*1e3
let ic_q1n_held = @q.xdut.xq1n.qnpn13g2[ic]*1e3
let ic_q2p_held = @q.xdut.xq2p.qnpn13g2[ic]*1e3
let ic_q2n_held = @q.xdut.xq2n.qnpn13g2[ic]*1e3
let mt_held = @n.xdut.xmt.nsg13_hv_nmos[ids]*1e3
print vb2_held vcmi_held tail_held xp_held xn_held outp_held outn_held b2p_held b2n_held inp_held inn_held
print ic_q1p_held ic_q1n_held ic_q2p_held ic_q2n_held mt_held

alterparam held = 0
reset
op
let vb2_quiet = v(xdut.vb2)
let vcmi_quiet = v(xdut.vcmi)
let tail_quiet = v(xdut.tail)
let xp_quiet = v(xdut.xp)
let xn_quiet = v(xdut.xn)
let outp_quiet = v(outp)
let outn_quiet = v(outn)
let b2p_quiet = v(xdut.b2p)
let b2n_quiet = v(xdut.b2n)
let inp_quiet = v(inp)
let inn_quiet = v(inn)
let ic_q1p_quiet = @q.xdut.xq1p.qnpn13g2[ic]*1e3
let ic_q1n_quiet = @q.xdut.xq1n.qnpn13g2[ic]*1e3
let ic_q2p_quiet = @q.xdut.xq2p.qnpn13g2[ic]*1e3
let ic_q2n_quiet = @q.xdut.xq2n.qnpn13g2[ic]*1e3
let mt_quiet = @n.xdut.xmt.nsg13_hv_nmos[ids]*1e3
let mr_quiet = @n.xdut.xmr.nsg13_hv_nmos[ids]*1e3
let gref_quiet = v(xdut.gref)
let icc_quiet = -i(vcc)*1e3
print vb2_quiet vcmi_quiet tail_quiet xp_quiet xn_quiet outp_quiet outn_quiet b2p_quiet b2n_quiet inp_quiet inn_quiet
print ic_q1p_quiet ic_q1n_quiet ic_q2p_quiet ic_q2n_quiet mt_quiet mr_quiet gref_quiet icc_quiet
.endc
.end
