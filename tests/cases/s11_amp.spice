* sparam bench stand-in: each pin sees r_in in series with c_series to VSS, and c_shunt across both
.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP MP {r_in}
RTN INN MN {r_in}
CSP MP VSS {c_series}
CSN MN VSS {c_series}
RDP MP VSS 1e9
RDN MN VSS 1e9
CHP INP VSS {c_shunt}
CHN INN VSS {c_shunt}
ROP OUTP VSS 1k
RON OUTN VSS 1k
.ends rx_amp
