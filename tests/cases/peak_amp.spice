* rx_amp stand-in with a gain of 4 and a second-order response (Q = 1, fn = 1/(2 pi sqrt(1n 100f)))
.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VSS 50
RTN INN VSS 50

* GAIN AND SERIES RLC
ED D VSS INP INN 4
RS D M 100
LS M X 1n
CS X VSS 100f

* OUTPUT BUFFERS
EP OUTP VSS X VSS 0.5
EN OUTN VSS X VSS -0.5
.ends rx_amp
