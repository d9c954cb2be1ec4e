* rx_amp stand-in with a gain of 4 and no pole, so the response never falls 3 dB
.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VSS 50
RTN INN VSS 50
EP OUTP VSS INP INN 2
EN OUTN VSS INP INN -2
.ends rx_amp
