* noise bench stand-in: terminations r_term per side, noiseless for noisy = 0, and a noiseless differential gain of 2 from the pins
.subckt rx_amp VCC VSS INP INN OUTP OUTN
RTP INP VSS {r_term} noisy={noisy}
RTN INN VSS {r_term} noisy={noisy}
EP OUTP VSS INP INN {gain}
EN OUTN VSS INN INP {gain}
.ends rx_amp
