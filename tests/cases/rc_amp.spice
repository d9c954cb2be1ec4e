* rx_amp stand-in with a gain of 4, one pole at 1/(2 pi 1k 20f), 3.3k to VCC and a 2 mV input offset
.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VSS 50
RTN INN VSS 50
RCC VCC VSS 3.3k

* OFFSET ON THE POSITIVE INPUT
VOS IPO INP DC 2m

* GAIN AND POLE
GM VSS X IPO INN 4m
RX X VSS 1k
CX X VSS 20f

* OUTPUT BUFFERS
EP OUTP VSS X VSS 0.5
EN OUTN VSS X VSS -0.5
.ends rx_amp
