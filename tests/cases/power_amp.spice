* rx_amp stand-in for the power bench: inner nets at shares of VCC, with bumps that follow the pins
.param pin_p=0 pin_n=0 charge_p=0 charge_n=0

.subckt rx_amp VCC VSS INP INN OUTP OUTN
* TERMINATIONS
BCM VCMI VSS V = 0.5*v(vcc)
RTP INP VCMI 50
RTN INN VCMI 50

* PIN DEVIATION FROM REST AND ITS RUNNING INTEGRAL
* The integrals scale by 1/(10 us). RQP and RQN give them a DC path, and their 10 s time constant is left out.
BDP DP VSS V = v(inp) - v(vcmi)
BDN DN VSS V = v(inn) - v(vcmi)
GQP VSS QP DP VSS 1u
CQP QP VSS 10p
RQP QP VSS 1T
GQN VSS QN DN VSS 1u
CQN QN VSS 10p
RQN QN VSS 1T

* BUMPS, NEVER NEGATIVE
BBP BP VSS V = max(pin_p*v(dp) + charge_p*v(qp), 0)
BBN BN VSS V = max(pin_n*v(dn) + charge_n*v(qn), 0)

* INNER NETS
BTAIL TAIL VSS V = 0.42*v(vcc)
BXP XP VSS V = 0.52*v(vcc)
BXN XN VSS V = 0.515*v(vcc)
BOUTN OUTN VSS V = 0.58*v(vcc) + v(bp)
BOUTP OUTP VSS V = 0.57*v(vcc) + v(bn)
BB2P B2P VSS V = 0.56*v(vcc) - v(bp)
BB2N B2N VSS V = 0.552*v(vcc) - v(bn)
BVB2 VB2 VSS V = 0.6*v(vcc)
BVDE VDE VSS V = 0.52*v(vcc)
BVK VK VSS V = 0.47*v(vcc)
.ends rx_amp
