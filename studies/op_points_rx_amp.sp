* rx_amp operating point for the hand calculation
.param vdd=3.3

* SUPPLY AND DUT
Vcc vcc 0 {vdd}
Xdut vcc 0 inp inn outp outn rx_amp

* 50 OHM SOURCE PER SIDE, AC-COUPLED
Rsp sp 0 50
Rsn sn 0 50
Cbp sp inp 1u
Cbn sn inn 1u
Clp outp 0 50f
Cln outn 0 50f

* DC TEST CURRENT INTO INP AND OUT OF INN, ZERO FOR THE FIRST OPERATING POINT
Itest inn inp dc 0

* LOAD RESISTOR ALONE, FOR ITS VALUE AT THE CORNER
Vrl rltop 0 0.1
Xrl rltop 0 0 rppd w={rl_w} l={rl_l} b=0 m=1

.control
op
let tail_ma = (@q.xdut.xq1p.qnpn13g2[ic] + @q.xdut.xq1n.qnpn13g2[ic])*1e3
let vcc_vb2_v = v(vcc) - v(xdut.vb2)
* VBE2 is taken at the terminals for the stack. The [vbe] of the inner Q lies behind re and rb and reads lower.
let vbe2_v = v(xdut.b2p) - v(xdut.xp)
let ic1_ma = @q.xdut.xq1p.qnpn13g2[ic]*1e3
let rl_ohm = -0.1/i(vrl)
print tail_ma vcc_vb2_v vbe2_v ic1_ma rl_ohm
let cbe1_ff = @q.xdut.xq1p.qnpn13g2[cbe]*1e15
let cbc1_ff = (@q.xdut.xq1p.qnpn13g2[cbc] + @q.xdut.xq1p.qnpn13g2[cbep])*1e15
let ccs1_ff = @q.xdut.xq1p.qnpn13g2[cbcp]*1e15
let cbe2_ff = @q.xdut.xq2p.qnpn13g2[cbe]*1e15
let cbc2_ff = (@q.xdut.xq2p.qnpn13g2[cbc] + @q.xdut.xq2p.qnpn13g2[cbep])*1e15
let ccs2_ff = @q.xdut.xq2p.qnpn13g2[cbcp]*1e15
let rb1_ohm = 1/@q.xdut.xq1p.qnpn13g2[gx]
print cbe1_ff cbc1_ff ccs1_ff cbe2_ff cbc2_ff ccs2_ff rb1_ohm

* LARGEST INPUT HELD AS DC
* 2 mA through the two 50 ohm terminations puts 0.2 V on the pins, so Q2P carries the whole tail.
alter itest dc = 2m
op
let vbe2_held_v = v(xdut.b2p) - v(xdut.xp)
print vbe2_held_v
.endc
.end
