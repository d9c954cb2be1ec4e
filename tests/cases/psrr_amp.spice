* psrr bench stand-in: a differential gain of 2 from the source, k_dm and k_cm of VCC on the differential and common-mode output, and k_hf of VCC above a 100 MHz high-pass on the differential output
.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VSS 50
RTN INN VSS 50
CHP VCC HP 1.591549n
RHP HP VSS 1
BP OUTP VSS V = V(INP) - V(INN) + k_cm*V(VCC) + 0.5*k_dm*V(VCC) + 0.5*k_hf*V(HP)
BN OUTN VSS V = V(INN) - V(INP) + k_cm*V(VCC) - 0.5*k_dm*V(VCC) - 0.5*k_hf*V(HP)
.ends rx_amp
