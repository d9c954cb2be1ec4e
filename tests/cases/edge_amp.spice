* rx_amp stand-in for the edge bench: inner nets set by the pins' held baseline and by the step from it, and no HBTs
.param weight_p=1.1 weight_n=1 lift=0

.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VCM 50
RTN INN VCM 50
VCM VCM VSS 2

* PIN DIFFERENCE, AT ONCE, HELD AND LATE
EU U VSS INP INN 1
* UH holds the baseline from the operating point. Its 1 ms time constant keeps it within 1 uV through each run.
RUH U UH 1meg
CUH UH VSS 1n
TUL U VSS UL VSS Z0=50 TD=1.5n
RUL UL VSS 50

* STEP OF EACH SIDE
* FALL is the step of a falling edge and RISE that of a rising edge, each 0 for the other direction.
BFALL FALL VSS V = max(v(uh) - v(u), 0)
BRISE RISE VSS V = max(v(u) - v(uh), 0)

* INNER NETS
* The P side answers a falling edge and the N side a rising one, each scaled by its weight. lift=1 raises the
* cascode bases and pulls VK down, so that the clamps and the catchers lead.
BTAIL TAIL VSS V = 2.5 + 0.5*(weight_p*v(fall) + weight_n*v(rise))
BXP XP VSS V = 3.4 + weight_p*(v(uh) - v(u) - abs(v(uh) - 0.375))
BXN XN VSS V = 3.4 + weight_n*(v(u) - v(uh) - abs(v(uh) + 0.375))
BOUTN OUTN VSS V = v(xp) + 1 + 0.5*weight_p*(v(uh) + v(uh) - v(ul))
BOUTP OUTP VSS V = v(xn) + 1 + 0.5*weight_n*(v(ul) - v(uh) - v(uh))
BB2P B2P VSS V = v(xp) + 0.8 + lift*(0.6 + 0.5*weight_p*(v(uh) + v(uh) - v(ul)))
BB2N B2N VSS V = v(xn) + 0.8 + lift*(0.6 + 0.5*weight_n*(v(ul) - v(uh) - v(uh)))
VVB2 VB2 VSS 2.8
VVDE VDE VSS 2
BVK VK VSS V = 2.2 - lift*(1.2 + 0.5*(weight_p*v(fall) + weight_n*v(rise)) + 0.5*abs(v(uh)))
.ends rx_amp
