* rx_amp stand-in for the stress bench: inner nets at set levels plus a share of the pins' difference u, taken at once, 25 ps late (u2) or 1 ns late (u1), and HBTs at set collector currents
.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VCM 50
RTN INN VCM 50
VCM VCM VSS 2

* PIN DIFFERENCE, AT ONCE AND DELAYED
EU U VSS INP INN 1
TU1 U VSS U1 VSS Z0=50 TD=1n
RU1 U1 VSS 50
TU2 U VSS U2 VSS Z0=50 TD=25p
RU2 U2 VSS 50

* INNER NETS
VTAIL TAIL VSS 1.45
VXP XP0 VSS 2.25
EXP XP XP0 U1 VSS 0.5
VXN XN0 VSS 2.25
EXN XN XN0 U1 VSS -0.5
VOUTP OUTP0 VSS 3
EOUTP OUTP OUTP0 U VSS -0.5
VOUTN OUTN0 VSS 3
EOUTN OUTN OUTN0 U VSS 0.5
VB2P B2P0 VSS 2.87
EB2P B2P B2P0 U2 VSS 0.5
VB2N B2N0 VSS 2.87
EB2N B2N B2N0 U2 VSS -0.5
VVB2 VB2 VSS 2.85
VVDE VDE VSS 2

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
.ends rx_amp
