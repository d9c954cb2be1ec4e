* boost bench stand-ins with one pole each, rx_amp at 1/(2 pi 1k c_dut) with a gain of 4 and rx_amp_c0 at 1/(2 pi 1k c_c0) with a gain of 2
.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VSS 50
RTN INN VSS 50
GM VSS X INP INN 4m
RX X VSS 1k
CX X VSS {c_dut}
EP OUTP VSS X VSS 0.5
EN OUTN VSS X VSS -0.5
.ends rx_amp

.subckt rx_amp_c0 VCC VSS INP INN OUTP OUTN
RTP INP VSS 50
RTN INN VSS 50
GM VSS X INP INN 2m
RX X VSS 1k
CX X VSS {c_c0}
EP OUTP VSS X VSS 0.5
EN OUTN VSS X VSS -0.5
.ends rx_amp_c0
