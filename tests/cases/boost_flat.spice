* boost bench stand-ins, rx_amp with one pole at 1/(2 pi 1k 20f) and rx_amp_c0 with none, so the C = 0 response never falls 3 dB
.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VSS 50
RTN INN VSS 50
GM VSS X INP INN 4m
RX X VSS 1k
CX X VSS 20f
EP OUTP VSS X VSS 0.5
EN OUTN VSS X VSS -0.5
.ends rx_amp

.subckt rx_amp_c0 VCC VSS INP INN OUTP OUTN
RTP INP VSS 50
RTN INN VSS 50
EP OUTP VSS INP INN 2
EN OUTN VSS INP INN -2
.ends rx_amp_c0
