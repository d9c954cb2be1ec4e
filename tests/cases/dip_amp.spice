* rx_amp stand-in with a gain of 4 that dips just past -3 dB near 5.7 GHz, recovers to -1.7 dB and falls again near 38 GHz
.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VSS 50
RTN INN VSS 50

* LOW-PASS PATH, POLE AT 1/(2 pi 1k 40f)
GL VSS L INP INN 4m
RL L VSS 1k
CL L VSS 40f

* HIGH-PASS PATH, CORNER AT 1/(2 pi 1k 20f)
EH H VSS INP INN 4
CH H Y 20f
RY Y VSS 1k

* SUM AND LAST POLE AT 1/(2 pi 1k 4f)
GSL VSS S L VSS 1m
GSY VSS S Y VSS 1m
RS S VSS 1k
CS S VSS 4f

* OUTPUT BUFFERS
EP OUTP VSS S VSS 0.5
EN OUTN VSS S VSS -0.5
.ends rx_amp
