* rx_amp stand-in for the stress bench: inner nets at set levels plus shares of the pins' difference u, and HBTs at set collector currents
.param lift=0

.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VCM 50
RTN INN VCM 50
VCM VCM VSS 2

* PIN DIFFERENCE, AT ONCE, LATE AND HELD
EU U VSS INP INN 1
TU1 U VSS U1 VSS Z0=50 TD=1n
RU1 U1 VSS 50
* REL=2 keeps the sine runs going. With the line's default, ngspice stopped both at a low peak with a time
* step too small.
TU2 U VSS U2 VSS Z0=50 TD=25p REL=2
RU2 U2 VSS 50
TU3 U VSS U3 VSS Z0=50 TD=5n
RU3 U3 VSS 50
* UH follows u only when it is held. The 1 ms time constant keeps it within 0.01 mV of zero in every transient.
RUH U UH 1meg
CUH UH VSS 1n

* INNER NETS
* lift=1 pulls VK down and the cascode bases up, so that the catchers' and clamps' junctions lead.
BTAIL TAIL VSS V = 1.45 - 0.25*v(uh)
BXP XP VSS V = 2.25 + 0.5*v(u1)
BXN XN VSS V = 2.25 - 0.5*v(u1)
BOUTP OUTP VSS V = 3 - 0.5*v(u)
BOUTN OUTN VSS V = 3 + 0.5*v(u)
BB2P B2P VSS V = 2.87 + 0.35*lift + 0.5*v(u2)
BB2N B2N VSS V = 2.82 + 0.3*lift - 0.5*v(u2) - 0.5*lift*v(u)
VVB2 VB2 VSS 2.58
VVDE VDE VSS 2
BVK VK VSS V = 2 + lift*(v(u) - 0.5*v(u1) - 0.5*v(u3) - 1.1)

* HBTS, EACH FED A SET CURRENT WITH ITS BASE BUFFERED FROM ITS COLLECTOR
IQ1P VCC CQ1P 1.5m
GQ1P VCC CQ1P U VSS 5m
EQ1P BQ1P VSS CQ1P VSS 1
XQ1P CQ1P BQ1P VSS VSS npn13G2 Nx=2 le=900n we=70n
IQ1N VCC CQ1N 1.5m
GQ1N VCC CQ1N U VSS -4m
EQ1N BQ1N VSS CQ1N VSS 1
XQ1N CQ1N BQ1N VSS VSS npn13G2 Nx=2 le=900n we=70n
IQ2P VCC CQ2P 1.2m
GQ2P VCC CQ2P U VSS 3m
EQ2P BQ2P VSS CQ2P VSS 1
XQ2P CQ2P BQ2P VSS VSS npn13G2 Nx=1 le=900n we=70n
IQ2N VCC CQ2N 1.2m
GQ2N VCC CQ2N U VSS -2m
EQ2N BQ2N VSS CQ2N VSS 1
XQ2N CQ2N BQ2N VSS VSS npn13G2 Nx=1 le=900n we=70n
IQD VCC CQD 0.4m
EQD BQD VSS CQD VSS 1
XQD CQD BQD VSS VSS npn13G2 Nx=1 le=900n we=70n
IQKP VCC CQKP 0.3m
GQKP VCC CQKP U VSS 1m
EQKP BQKP VSS CQKP VSS 1
XQKP CQKP BQKP VSS VSS npn13G2 Nx=2 le=900n we=70n
IQKN VCC CQKN 0.3m
GQKN VCC CQKN U VSS -0.5m
EQKN BQKN VSS CQKN VSS 1
XQKN CQKN BQKN VSS VSS npn13G2 Nx=2 le=900n we=70n
IDQD VCC CDQD 50u
EDQD BDQD VSS CDQD VSS 1
XDQD CDQD BDQD VSS VSS npn13G2 Nx=1 le=900n we=70n
IDQ2P VCC CDQ2P 20u
GDQ2P VCC CDQ2P U VSS 0.1m
EDQ2P BDQ2P VSS CDQ2P VSS 1
XDQ2P CDQ2P BDQ2P VSS VSS npn13G2 Nx=1 le=900n we=70n
IDQ2N VCC CDQ2N 20u
GDQ2N VCC CDQ2N U VSS -50u
EDQ2N BDQ2N VSS CDQ2N VSS 1
XDQ2N CDQ2N BDQ2N VSS VSS npn13G2 Nx=1 le=900n we=70n
IDQK VCC CDQK 10u
EDQK BDQK VSS CDQK VSS 1
XDQK CDQK BDQK VSS VSS npn13G2 Nx=1 le=900n we=70n
.ends rx_amp
