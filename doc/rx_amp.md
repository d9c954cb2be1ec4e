# rx_amp

rx_amp is a differential npn13G2 cascode with capacitive cross-coupling between the common-base emitters (gm-boosted cascode paper, Section II). Q1P and Q1N form the input pair on the tail mirror MT. Q2P and Q2N are the cascode, and CCP and CCN couple each cascode emitter (XP, XN) to the opposite cascode base (B2N, B2P), which hangs from VB2 through RB. The loads RL pull the outputs towards VCC. VB2 and the string tap VCMS are taken from one string referred to VCC, in which the diode QD sets VB2 - VCMS to one VBE plus an IR drop. The terminations hang from VCMI, which is fed from VCMS through RI, and VB2 and VCMI are decoupled to VCC on MIM banks.

Three groups of devices carry the cell through supply events and the first bit after a long run (design review cases 17 to 19). They are off in normal operation.

- The tail catchers QKP and QKN sit beside Q1P and Q1N with their bases on VK, a divider (RK1, RK2) at 0.635 of VB2. While the input couplings are still uncharged and hold the pins low, they carry the tail through the cascode and hold TAIL about 1.2 V below XP.
- RI keeps the couplings from pulling the string down at power-up. Its current while they charge lowers VB2 by about 0.25 V, which lowers XP with it.
- The clamps DQD, DQ2P, DQ2N and DQK are npn13G2 devices used as base-collector diodes, each across the emitter-base junction of QD, Q2P, Q2N and the catchers. When VCC falls while the couplings hold the pins high, they limit the reverse emitter-base voltage to one forward drop.

## Ports

| port | direction | description |
|---|---|---|
| VCC | supply | 3.135 V to 3.465 V |
| VSS | supply | ground and substrate |
| INP, INN | input | AC-coupled differential input, 50 ohm to VCMI on each side |
| OUTP, OUTN | output | differential output, DC level about 0.2 V below VCC |

## Connections

Nodes are given in the kit cell's terminal order: collector, base, emitter and substrate for npn13G2, the two ends and the body for rppd, top and bottom plate for cap_cmim, and drain, gate, source and body for sg13_hv_nmos. The netlister's output is compared with this table in `tests/test_netlist_rx_amp.py`.

| device | kit cell | nodes |
|---|---|---|
| Q1P | npn13G2 | XP INP TAIL VSS |
| Q1N | npn13G2 | XN INN TAIL VSS |
| Q2P | npn13G2 | OUTN B2P XP VSS |
| Q2N | npn13G2 | OUTP B2N XN VSS |
| CCP | cap_cmim | B2N XP |
| CCN | cap_cmim | B2P XN |
| RBP | rppd | VB2 B2P VSS |
| RBN | rppd | VB2 B2N VSS |
| RLP | rppd | VCC OUTP VSS |
| RLN | rppd | VCC OUTN VSS |
| MT | sg13_hv_nmos | TAIL GREF VSS VSS |
| MR | sg13_hv_nmos | GREF GREF VSS VSS |
| RREF | rppd | VCC GREF VSS |
| RS1 | rppd | VCC VB2 VSS |
| QD | npn13G2 | VB2 VB2 VDE VSS |
| RS2 | rppd | VDE VCMS VSS |
| RS3 | rppd | VCMS VSS VSS |
| CB2 | cap_cmim | VB2 VCC |
| RI | rppd | VCMS VCMI VSS |
| CCM | cap_cmim | VCMI VCC |
| RTP | rppd | INP VCMI VSS |
| RTN | rppd | INN VCMI VSS |
| QKP | npn13G2 | XP VK TAIL VSS |
| QKN | npn13G2 | XN VK TAIL VSS |
| RK1 | rppd | VB2 VK VSS |
| RK2 | rppd | VK VSS VSS |
| DQD | npn13G2 | VB2 VDE VDE VSS |
| DQ2P | npn13G2 | B2P XP XP VSS |
| DQ2N | npn13G2 | B2N XN XN VSS |
| DQK | npn13G2 | VK TAIL TAIL VSS |

## Design point

The design point is `designs/rx_amp.toml`. `fatcasc netlist rx_amp` writes it to `build/cells/rx_amp.spice`, and the committed copy is `cells/rx_amp.spice`. Resistances are the tt values from ngspice.

| device | kit cell | size | value |
|---|---|---|---|
| Q1P, Q1N | npn13G2 | Nx = 8 | |
| Q2P, Q2N | npn13G2 | Nx = 3 | |
| QD | npn13G2 | Nx = 1 | |
| QKP, QKN | npn13G2 | Nx = 2 | |
| DQD, DQ2P, DQ2N, DQK | npn13G2 | Nx = 1 | |
| CCP, CCN | cap_cmim | 5 um x 5 um | 38 fF |
| RBP, RBN | rppd | w = 0.5 um, l = 4.7 um | 2.56 kohm |
| RLP, RLN | rppd | w = 8 um, l = 1.6 um | 60.7 ohm |
| RTP, RTN | rppd | w = 8 um, l = 1.27 um | 50.0 ohm |
| RREF | rppd | w = 1 um, l = 26 um | 6.8 kohm |
| RS1, RS2, RS3 | rppd | w = 1 um, l = 0.8, 0.7 and 19.5 um | 0.28, 0.25 and 5.1 kohm |
| RI | rppd | w = 0.5 um, l = 3 um | 1.66 kohm |
| RK1, RK2 | rppd | w = 0.5 um, l = 16 and 28 um | 8.3 and 14.4 kohm |
| MT | sg13_hv_nmos | w = 280 um, l = 0.5 um, 40 fingers | |
| MR | sg13_hv_nmos | w = 14 um, l = 0.5 um, 2 fingers | mirror ratio 20 |
| CB2, CCM | cap_cmim | two 20 um x 20 um units each | 1.2 pF each |

## Hand calculation

The operating points and device capacitances quoted below are printed by `studies/op_points_rx_amp.py` (`make studies`), from two ngspice operating points of the schematic at each corner, one with no signal and one with the largest input held as DC (0.2 V across the pins, so that Q2P carries the whole tail). VBE2 is taken at the terminals of Q2P (B2P minus XP). The operating-point value of the inner VBIC transistor lies behind its emitter and base resistances and reads 30 to 45 mV lower, so it is not used for the stack.

| corner | tail | VCC - VB2 | VBE2 | VBE2, whole tail | RL |
|---|---|---|---|---|---|
| tt | 6.81 mA | 0.163 V | 0.884 V | 0.937 V | 60.7 ohm |
| slow_hot | 5.45 mA | 0.158 V | 0.809 V | 0.866 V | 66.2 ohm |
| fast_cold | 8.46 mA | 0.174 V | 0.929 V | 0.976 V | 55.6 ohm |
| slow_cold | 5.52 mA | 0.148 V | 0.937 V | 0.988 V | 65.9 ohm |
| slow_cold_high | 6.58 mA | 0.169 V | 0.947 V | 1.005 V | 65.9 ohm |

### Gain and bandwidth at slow_hot (review finding 8)

With 50 fF per side the output node dominates, so RL sets the bandwidth and must stay near 60 ohm. The gain then has to come from the transconductance of Q1. For one side at slow_hot (Ic = 2.74 mA, VT = 34.3 mV) we take the high-injection knee of npn13G2 as IKF = 9 mA x Nx/4 and the emitter resistance as 7.13 ohm x 4/Nx:

- 1/Gm = VT/Ic x (1 + Ic/IKF) + re = 12.5 x 1.15 + 3.6 = 18.0 ohm with Nx = 8;
- gain = Gm x RL = 66.2/18.0 = 3.67, which is 11.3 dB (ngspice 11.1 dB on the schematic).

With Nx = 2 the same current gives 1/Gm = 12.5 x 1.61 + 14.3 = 34.4 ohm and only 5.7 dB, which is why Q1 is large. Summing the open-circuit time constants of one side gives the bandwidth:

- input node: (25 ohm of source and termination + 10 ohm of base resistance) x (44 fF of base-emitter capacitance + 2 x 12 fF of base-collector capacitance) = 2.4 ps;
- cascode emitter: 27 ohm x 45 fF = 1.2 ps, before any help from the cross-coupling;
- output: 66 ohm x (50 fF load + 7 fF of Q2 + 5 fF of wiring) = 4.1 ps.

The capacitances are ngspice's operating-point values of the VBIC model at slow_hot. The sum is 7.7 ps, or 20.7 GHz. ngspice gives 24.3 GHz on the schematic and 23.3 GHz after extraction, because a sum of time constants is pessimistic for poles this far apart. Ten femtofarads more on each output would cost about 2 GHz, so the wiring on OUTP and OUTN is kept short. The tool's own equations (`doc/equations.md`) solve the response of one side instead of summing time constants, and read 24.0 GHz at slow_hot against ngspice's 23.8 GHz on the schematic.

### Current per emitter (review finding 6)

A long run of equal bits puts the whole tail on one side. At fast_cold the tail is 8.47 mA, so each emitter of Q2 carries 8.47/3 = 2.82 mA and each emitter of Q1 carries 1.06 mA, against 3.5 mA of ICMAX. The stress bench reads 2.81 mA after extraction. With one emitter in Q1 (the fault `single_emitter`) the same case gives about 8 mA, because the tail falls a little with the higher VBE.

### Stack at the signal peak (review finding 5, second review case 1)

Q2 of the side that turns off sees the largest collector-emitter voltage. Its collector rises to VCC while its emitter node XP or XN stays near the level that it had with the whole tail flowing, and the coupling capacitor pulls its base down by the coupled swing. After a long run the on side's base has also settled lower by the base current of the whole tail through RB. At slow_cold_high:

| term | value |
|---|---|
| VCC - VB2 | 0.169 V |
| base current of the tail through RB (10 uA x 2.56 kohm) | 0.03 V |
| coupled dip of the base | 0.14 V |
| VBE2 with the whole tail, at the terminals | 1.005 V |
| VCE2 at the first opposite bit | 1.35 V |

The stress bench's edge figure, which now also holds the uncentred cases below, reads 1.30 V on the schematic and 1.26 V after extraction at that corner, against 1.4 V of BVCEO. The first design point (R = 4.9 kohm, C = 51 fF, in the project's first commit) reads 1.49 V at this edge and 1.29 V in the sine and held cases, from `benches/stress.sp` on its schematic at slow_cold_high. RB went down to 2.56 kohm, C to 38 fF and VB2 up to 0.15 to 0.18 V below VCC. The held and sine cases alone never show this peak, so it has its own row, `vce_edge`, in `signoff/rx_amp.toml`.

The collector-base junctions of the on side are forward biased at the signal peak. The stress bench reads -0.26 V at slow_cold after extraction, inside the -0.3 V that fatcasc architecture (section "Bias and voltage stack") allows there, but -0.31 V at slow_cold_high and -0.34 V at fast_cold. At -40 degC such a junction does not conduct until about 0.8 V, so we have left it, and the figure is printed by the stress bench (`vcb_min_v`) without a row.

### First opposite bit from an uncentred baseline (design review case 18)

After a run longer than the input coupling's time constant the pins sit at 0 V differential, and the first opposite bit steps them by the whole 0.4 V in one sign. The stress bench starts this step from the operating point, which is the limit of an infinitely long run, holds it for 1 ns and steps back to 0 V (cases 5 and 6 of `benches/stress.sp`). The coupling's decay over the 1 ns bit is left out, so the step stays whole. On the way out the tail rises by 0.2 V and the side that turns on charges it, and on the way back both Q1 devices are nearly off until MT has pulled the tail 0.2 V down. Both then turn on together, XP and XN fall together, and the cross-coupling takes both cascode bases down with them. Probe runs of the stress bench with each edge case alone (not committed) show which case sets `vce_edge_v` on the schematic:

| corner | centred, cases 3 and 4 | uncentred, cases 5 and 6 | set by |
|---|---|---|---|
| tt | 1.204 V | 1.281 V | Q2, on the way back |
| slow_hot | 1.133 V | 1.304 V | Q2, on the way back |
| fast_cold | 1.257 V | 1.271 V | Q2, on the way back |
| slow_cold | 1.245 V | 1.243 V | Q2, centred |
| slow_cold_high | 1.299 V | 1.270 V | Q2P, centred |

At slow_cold_high the way back peaks at 1.256 V on Q2 and 1.270 V on Q1, so the centred case sets the figure there. Its peak follows just after the 20 ps edge. XN falls 0.52 V from the level that it crept up to while off, B2P dips 0.34 V through CCN, and Q2P, nearly off, holds 0.82 V of VBE:

| term | value at slow_cold_high |
|---|---|
| VCC - VB2 | 0.17 V |
| dip of B2P | 0.34 V |
| VBE2P at the peak | 0.82 V |
| OUTN still below VCC | -0.04 V |
| VCE2 | 1.30 V |

`amp.edge_vce2` estimates both cases from the stack and the tables (Hand equations and device tables, section "Limits of the equations"). With the 10 fF wiring allowance on every signal net the bench reads 1.20 V at slow_cold_high, and Q1 on the way back sets the figure at every corner, because wiring on the bases shrinks the dip.

The stress bench reads 1.30 V on the schematic at slow_cold_high and 1.26 V after extraction, through the own row `vce_edge`. Design review case 18 quotes 1.42 V after extraction and 1.55 V on the schematic for the same case on the previous design point. Probe runs of the same step on that design point, which are not committed (5 ps edges and 100 pF couplings at slow_cold_high), read 1.29 V after extraction and 1.35 V on the schematic, and 1.28 V after extraction with 1 ps edges. So we did not reproduce those figures, and the conditions of the probe may have differed from ours.

### Power-up with uncharged input couplings (design review case 17)

When VCC comes up, the input couplings are uncharged and hold INP and INN within tens of millivolts of 0 V for a time set by their size. Q1 stays off until the pins have charged to about 1.9 V through RI. During that time the catchers carry the tail through Q2 and RL, and the stack follows VB2 and the divider rather than the pins. With α = RK2/(RK1 + RK2) = 0.635:

- VCE1 = XP - TAIL = (VB2 - VBE2) - (α VB2 - VBE of the catchers), which is about (1 - α) VB2 = 1.2 V;
- the reverse VEB1 = TAIL - pins = α VB2 - VBE - pins, which is largest with the pins at 0 V;
- VB2 falls by RS1 times the current of RI, VCMS/RI = 1.76 V/1.66 kohm = 1.06 mA, or 0.29 V, which lowers XP and TAIL while the pins are low.

The schematic's power-up waveform at slow_cold_high (power bench case 1) gives these levels:

| node | pins at 0.05 V | pins at 1.8 V |
|---|---|---|
| VB2 | 3.05 V | 3.25 V |
| VK | 1.87 V | 1.99 V |
| TAIL | 0.90 V | 1.03 V |
| XP | 2.10 V | 2.29 V |
| VCE1 | 1.19 V | 1.26 V |
| VCE2 | 1.16 V | 0.97 V |
| reverse VEB1 | 0.85 V | below zero |

VB2 falls 0.25 V against 0.29 V by hand, because the string's own current falls with VB2. VK is 67 mV below α VB2, the catchers' base current through the divider. VCE1 is largest at the end, just before Q1 takes the tail over, and (1 - α) VB2 + 20 mV of VBE difference gives 1.21 V there against 1.26 V. At fast_cold the higher VBE of Q1 leaves the largest reverse VEB1, 0.91 V on the schematic.

Without the catchers the pins held Q1 off with TAIL near 0 V, and without RI the couplings pulled VCMI down and drove 4 mA through QD, so VB2 sagged to 2.1 V. The previous design point read 1.82 V of VCE1 and 1.94 V of VCE2 at slow_cold_high in a power-up probe run on its schematic (100 ns ramp, 1 nF couplings, not committed, since the power bench reads nets that the previous design point lacks). After extraction the power bench reads up to 1.26 V of VCE at slow_cold_high and 0.91 V of reverse VEB at fast_cold.

### Power-down with charged input couplings (design review case 19)

When VCC falls, the charged couplings hold the pins near VCMI (2.25 V at slow_cold_high). Q1's base-emitter and base-collector junctions then carry TAIL and XP up to one forward drop below the pins, while VB2, the cascode bases and VK fall with VCC. The clamps take the reverse bias instead: DQ2P and DQ2N from XP and XN to the cascode bases, DQD from VDE to VB2 and DQK from TAIL to VK, each at one forward drop of a base-collector junction, 0.7 V at 125 degC to 0.9 V at -40 degC. Their current flows through RB, RS1, RL and RK2 into the supply at 0 V and VSS and discharges the couplings. The power bench reads up to 0.90 V of reverse VEB on the schematic and 0.91 V after extraction, on QD at fast_cold, where DQD conducts at its coldest. The previous design point read 1.43 V on Q2 and 2.19 V on QD at slow_cold_high in a power-down probe run of the same kind on its schematic (not committed).

### Self-heating

`.temp` sets the ambient. The kit's VBIC cards heat each HBT through Rth = 3.26 kK/W x (4/Nx)^0.9, or 1.75 kK/W for Q1 (Nx = 8) and 4.22 kK/W for Q2 (Nx = 3). With the dissipation of the schematic's operating points (`studies/self_heating_rx_amp.py`) the junctions sit above the ambient by:

| corner | Q1, no signal | Q2, no signal | Q1, whole tail | Q2, whole tail |
|---|---|---|---|---|
| tt | 5.4 K | 12.3 K | 9.1 K | 21.0 K |
| slow_hot | 3.9 K | 9.5 K | 6.1 K | 17.5 K |
| fast_cold | 7.2 K | 15.6 K | 12.6 K | 24.9 K |
| slow_cold | 4.6 K | 10.7 K | 8.0 K | 18.9 K |
| slow_cold_high | 5.6 K | 12.7 K | 9.5 K | 21.7 K |

So at slow_hot the junctions sit 4 to 18 K above 125 degC, beyond the specification's range, which is pessimistic for gain and bandwidth. At the cold corners Q2 sits at -29 to -15 degC and Q1 at -35 to -27 degC rather than -40 degC. VBE grows as the junction cools, so the stack figures at -40 degC of ambient read slightly low. The same study therefore runs the stress and power benches again at -56 degC of ambient, which brings Q2 to about -40 degC with no signal. On the schematic the breakdown figures rose there by at most 11 mV (at slow_cold_high, vce_edge from 1.299 to 1.309 V and the power bench's reverse VEB from 0.910 to 0.921 V), well inside the margins. We therefore keep the locked ambient corners and add no colder one.

## Layout

![rx_amp layout](rx_amp.png)

`layout/rx_amp.py` draws the cell from the design point with the SG13_dev PCells (npn13G2, rppd, cmim, nmosHV) and plain shapes for the wiring and the substrate ring. The picture is written by `make views`. The cell measures 104.9 um x 61.6 um.

- The two halves of the core (Q1, Q2, RL, RB and RT) are mirror images about the vertical axis, P side on the left.
- CCP sits above CCN on the axis. Each capacitor takes its bottom plate (X, on Metal3) from one side and its top plate (B2, on Metal4 and TopMetal1) from the other, so no wires cross and both sides see the same run of each layer.
- The same script draws rx_amp_c0 (`-rd coupling=0`), the cell without CCP, CCN and their wires, with every other shape in place. It is checked and extracted like rx_amp for the `boost` row. Plates under 2.5 um, which only a fault or the optimiser would ask for, get a TopMetal1 strap of the least width, because the PCell's own is narrower than TM1.a there.
- Each catcher abuts Q1 on its outer side in the same row, with its collector on Q1's collector bar and its emitter on Q1's emitters, and the catchers' bases meet on a VK rail under the input row. Each clamp DQ2 abuts Q2 on its outer side, turned by 180 degrees so that its collector lies on the B2 line out to RB. DQK sits on the axis in the Q1 row.
- MT spans the axis under the pair, with MR at its right end. RK1, RK2 and RREF stand in three columns on the right. The VB2 string (RS1, QD with DQD beside it, RS2, RS3) stands in a column on the left, where RS2 meets RS3 at VCMS and RI carries VCMS to the VCMI bus. The string current therefore never flows along the VCMI bus between the terminations, because with RS3 on the far right `op.sp` read 3.7 mV of systematic offset on the first extraction.
- The VCMI bus between RTP and RTN is 2 um of Metal3 and Metal4. It still adds about 1.7 ohm to each termination after extraction. An operating point of the extracted netlist at tt with the ac bench's source puts 0.508 V across the pins, against 0.498 V on the schematic.
- The decoupling banks fill the top. A ptap ring on Metal1 surrounds the cell and carries VSS.
- Ports are labelled in the top cell (VCC on Metal3, VSS on Metal1, INP and INN on Metal1, OUTP and OUTN on Metal2).

## Results

The figures below are from `signoff run signoff/rx_amp.toml` (signoff 1.6c) on the commit that adds the PSRR, noise and input-match benches. DRC, LVS and extraction passed for rx_amp and rx_amp_c0, and the verdict was SIGNOFF OPEN, with the fault `coupling_tenth` pending. The fault `single_emitter` was caught at 7.75 mA per emitter at fast_cold, `catcher_divider_low` at 2.46 V of collector-emitter voltage in the power bench at slow_cold_high, and `coupling_same_side` at a boost of -28.9 % at slow_hot. Every figure is from the extracted netlist (241 fF of wiring in all, and 231 fF in rx_amp_c0). The psrr row gives the least of 30 mismatch samples at each corner, and the other rows the corner without mismatch.

| row | limit | tt | slow_hot | fast_cold | slow_cold | slow_cold_high |
|---|---|---|---|---|---|---|
| gain | at least 10 dB | 13.94 | 11.48 | 16.09 | 14.39 | 15.23 |
| bandwidth | at least 20 GHz | 27.22 | 22.80 | 31.74 | 24.83 | 24.71 |
| peaking | at most 1 dB | 0.059 | 0.024 | 0.109 | 0.056 | 0.062 |
| boost | at least 15 % | 53.9 | 56.2 | 53.0 | 55.9 | 57.5 |
| supply_current | at most 10 mA | 7.65 | 6.20 | 9.44 | 6.28 | 7.38 |
| vce | at most 1.4 V | 1.069 | 0.991 | 1.135 | 1.104 | 1.132 |
| vce_edge (own row) | at most 1.4 V | 1.209 | 1.227 | 1.231 | 1.233 | 1.262 |
| power_vce (own row) | at most 1.4 V | 1.200 | 1.215 | 1.221 | 1.154 | 1.261 |
| vcb | at most 3.8 V | 0.957 | 0.887 | 0.994 | 1.012 | 1.028 |
| vcb_edge (own row) | at most 3.8 V | 0.976 | 0.913 | 1.011 | 1.037 | 1.052 |
| power_vcb (own row) | at most 3.8 V | 1.964 | 1.879 | 2.059 | 1.792 | 2.052 |
| veb | at most 1.0 V | -0.602 | -0.520 | -0.644 | -0.711 | -0.668 |
| veb_edge (own row) | at most 1.0 V | -0.463 | -0.369 | -0.526 | -0.502 | -0.510 |
| power_veb (own row) | at most 1.0 V | 0.846 | 0.766 | 0.908 | 0.895 | 0.907 |
| ic_density | at most 3.5 mA | 2.26 | 1.80 | 2.81 | 1.85 | 2.18 |
| psrr, least of 30 samples | at least 30 dB | 46.88 | 46.21 | 47.83 | 45.06 | 47.73 |
| cm_psr (stretch) | at least 30 dB | 13.97 | 11.56 | 15.78 | 14.42 | 15.21 |
| input_noise (stretch) | at most 7 dB | 6.34 | 7.99 | 5.08 | 5.76 | 5.66 |
| s11 (stretch) | at most -10 dB | -11.96 | -11.56 | -12.35 | -11.53 | -11.29 |
| gd_ripple (stretch) | at most 3 ps | 1.86 | 2.15 | 1.75 | 2.22 | 2.28 |

The clamps DQ2P and DQ2N carry VBE2 from collector to base, so `vcb` now reads about 1 V where it read 0.4 V before them. The catchers and the clamps cost 0.5 GHz of bandwidth at slow_hot (23.33 GHz before), mostly through the 2.2 fF of wiring and the collector capacitance that they add on XP and XN. At slow_cold, where the tail has the least room above the catchers' level, each catcher carries 39 uA with the input held.

With 30 mismatch samples at tt the input-referred offset spreads from -13.5 mV to +13.4 mV (mean plus and minus 3 sigma), against 5 mV for the stretch rows `offset` and `offset_low`. The own row `offset_low` bounds the lower end, which the specification's row leaves open.

## Offset

The offset is missed, and the input pair is the whole of it. `make studies` runs `studies/offset_rx_amp.py`, which switches the kit's mismatch off device by device (`mm_ok=0`) on the schematic at tt and writes `doc/rx_amp_offset.csv`. Its run of 739 ngspice decks on the present design point gave these spreads over seeds 1 to 30:

| devices with mismatch | sigma |
|---|---|
| all | 5.10 mV |
| Q1P and Q1N only | 5.09 mV |
| the thirteen rppd only | 0.23 mV |
| Q2P and Q2N only | 0.05 mV |
| the catchers and clamps only | 0.002 mV |
| MT, MR, QD and the capacitors | none |

The kit gives every npn13G2 instance the same spread of its area factor (10 % sigma) whatever its Nx, and the area factor divides the emitter resistance as well as scaling the saturation current. The offset per unit of ln(area ratio) is therefore VT + Ic x re = 25.9 mV + 3.41 mA x 3.57 ohm = 38 mV. The study fitted -38.5 mV against ln(area_n/area_p), since a larger Q1P gives a positive offset. With sqrt(2) x 10 % this gives 5.4 mV of sigma. A larger Nx does not help, but parallel unit devices do. Q1P and Q1N drawn as eight Nx = 1 devices each gave 6.0 mV at 3 sigma over 200 seeds and cost 0.5 GHz of bandwidth on the schematic, because eight small HBTs carry more collector-substrate capacitance than one large one. About twelve units a side would be needed for 5 mV, which we leave to the optimiser together with the wiring it costs.

`op.sp` refers the offset through the signed DC gain of a second operating point with 10 uA pushed into INP and out of INN. The offset includes the base currents of the pair flowing through the terminations, which is the right reference for an AC-coupled input. A first version divided by the AC gain at 100 MHz (4.77, the 13.56 dB of `ac.sp` at tt) and read 11 % high, because with the kit's self-heating ngspice gives 5.33 for the DC gain and 4.40 for the AC gain at 1 Hz (4.87 for both with `selft=0`). The AC gain at low frequency should equal the DC gain, so this looks like a fault in ngspice's small-signal treatment of VBIC self-heating, which we have not pursued further.

## Supply rejection

`benches/psrr.sp` drives rx_amp from the ac bench's source and load at the same operating point and runs two AC sweeps from 1 MHz to 1 GHz, one with the signal alone and one with 1 V of ripple on VCC alone. `psrr_db` is the least ratio of the differential gain (as `ac.gain_db` defines it) to the gain from VCC to the differential output, and `cm_psr_db` the same with the output common mode. A symmetric cell gives no differential output at all, so `db()` of zero stops the run with an error rather than printing infinity, and a stand-in test holds it to that. The schematic without mismatch reads 270 dB, and the extracted cell without mismatch 51.8 to 52.0 dB at 1 GHz, which is the layout's own asymmetry.

The row `psrr` is judged on 30 mismatch samples at each of the five corners. It is met with 15 dB to spare, least at slow_cold (45.06 dB, sample 26), and the 150 samples spread from 45.1 to 56.6 dB. In the run of the table above the 150 samples and the five corners without mismatch took 90 s of ngspice time, 14 s from the first to the last on eight cores, and the whole run 8 min 9 s.

![PSRR against frequency at tt, 30 mismatch samples](rx_amp_psrr.png)

At low frequency the rejection is set by the input pair. RREF hangs from VCC, so the tail moves by S = 3.17 mS per volt of VCC at tt (the DC stack's slope, through the mirror ratio of 20 and MT's drain). A pair whose devices differ in area splits that change unequally, and RL turns the difference into a differential output:

    v(OUTP) - v(OUTN) = -S (RLP rP - RLN rN) / (rP + rN) per volt of VCC,

with rP and rN the terminal VBE per unit of collector current of Q1P and Q1N at their own currents. The kit gives every npn13G2 10 % of area sigma whatever its Nx, which also sets the offset. On the schematic at tt without mismatch, ngspice reads these figures with one part skewed by 3 sigma, against the formula (`tests/test_amp_psrr_noise.py`):

| skew | ngspice | formula |
|---|---|---|
| Q1P area 1.3 | 46.76 dB | 45.60 dB |
| Q1P area 0.7 | 42.97 dB | 42.97 dB |
| RLP +1.24 % | 72.82 dB | 72.04 dB |
| RLP -1.24 % | 72.71 dB | 72.04 dB |
| CCP +0.6 % | 138.9 dB | no term |

So the loads and the coupling hardly matter. `amp.psrr_db` skews Q1P and RLP together by 3 sigma in both signs and keeps the worse, 43.34 dB at tt (area 0.7). The least of signoff's 30 samples at tt reads 46.99 dB on the schematic (seed 14) and 46.88 dB after extraction (seed 22), within the test's 6 dB.

Above about 100 MHz the gate capacitance of MT and MR filters the reference's ripple (GREF moves by 0.087 V per volt of VCC at 1 MHz and by 0.021 V at 1 GHz on the schematic at tt), so the pair's share falls, while CB2 and CCM carry more of the ripple onto VB2 and VCMI. Without mismatch the extracted cell reads 79.8 to 81.7 dB at 1 MHz and 51.8 to 52.0 dB at 1 GHz, so the layout's own asymmetry sets the top of the band. With mismatch the samples gather between 45.7 and 59.6 dB at 1 GHz, and 21 to 26 of each corner's 30 have their least there. The least sample of each corner has it at 1 MHz, where the pair's mismatch dominates, except at slow_cold_high, where it lies at 1 GHz (47.73 dB, against 47.78 dB for the least at 1 MHz). `amp.psrr_db` holds the low end only. We have not traced which extracted capacitances carry the ripple at 1 GHz.

The common mode follows VCC through RL, because the cascode holds its collector current. Only the tail's slope pulls it back, so the common-mode supply gain is 1 - RL S / 2 = 0.90 at tt, and `cm_psr` reads 20 log10(4.78 / 0.90) = 14.5 dB by hand against 14.0 dB after extraction. The stretch row `cm_psr` is missed at every corner (11.6 to 15.8 dB). Meeting it needs the loads fed from a filtered supply, the replica-biased supply filter that fatcasc architecture (section "Later") puts after the first release.

## Noise

`benches/noise.sp` keeps the ac bench's source, coupling and load, but takes the differential source from one voltage source V(S), which drives the two 50 ohm resistors in anti-phase through noiseless controlled sources. The resistors are declared noiseless (`noisy=0`), so the output noise of `.noise` is the DUT's own. An AC sweep over the same points gives the gain H from V(S) to the differential output, and the noise figure is

    NF = 10 log10(1 + N_DUT / (|H|^2 4 k T0 100 ohm)),  T0 = 290 K,

so the source's noise enters only as the reference, at T0, while the DUT's noise is at the corner's temperature. `nf_db` is the mean of NF in dB over 191 equally spaced points from 1 GHz to 20 GHz, and a cell without gain divides by zero and fails, as does a cell whose output noise is zero or negative anywhere in the band. A stand-in with a matched 50 ohm termination and a noiseless gain reads 1 + T/T0, 3.09 dB at tt and 3.75 dB at slow_hot, to 0.01 dB (`tests/test_noise_bench.py`).

The noise figure is nearly flat over the band (6.29 dB at 1 GHz and 6.34 dB mean at tt after extraction). `studies/noise_rx_amp.py` (`make studies`) splits ngspice's noise of the schematic from 1 GHz to 2 GHz by device, as parts of the noise factor. Its run on the committed design point:

| source | tt | slow_hot |
|---|---|---|
| the source, the reference | 1 | 1 |
| terminations RTP and RTN | 1.04 | 1.27 |
| base resistances of Q1 (rbx, rbi and rbp) | 1.38 | 2.12 |
| emitter resistance of Q1 | 0.29 | 0.41 |
| collector shot noise of Q1 | 0.45 | 0.91 |
| base shot noise of Q1 | 0.01 | 0.03 |
| RLP and RLN | 0.22 | 0.57 |
| cascodes, RB, tail and bias | 0.02 | 0.06 |
| noise factor | 4.41 (6.44 dB) | 6.38 (8.05 dB) |

`amp.noise_figure_db` sums the same terms for one side, with the termination and the base shot noise as noise currents at the input node and the rest in series with the base. It reads 6.27 dB at 1 GHz at tt and 7.75 dB at slow_hot, against the bench's 6.43 dB and 8.03 dB on the schematic (`tests/test_amp_psrr_noise.py`, within 1 dB). Its base resistances come out 11 % low against ngspice's, because the card's rbp adds more noise than its 2.75 ohm in series would. The stretch row `input_noise` is met at four corners and missed at slow_hot (7.99 dB), where every thermal term grows by T/T0 = 1.37. The termination alone sets a floor of 3.75 dB there. Meeting 7 dB needs less base resistance in Q1, that is a larger Q1, which costs bandwidth and input match (review finding 11). We leave that to the optimiser, and the row stays printed as unmet.

## Input match

`benches/sparam.sp` drives rx_amp from the ac bench's 1 V differential source behind 100 ohm and reads the differential reflection at the pins as 2 (V(INP) - V(INN)) - 1, the wave that returns over the one that arrives. `s11_db` is its largest value from 100 MHz to 20 GHz. The stretch row `s11` is met at every corner, with the least margin at slow_cold_high (-11.29 dB at 20 GHz). The terminations give 100 ohm at low frequency, and Q1's input capacitance with the pins' wiring sets the reflection at the top of the band, where every corner has its largest.

## Solver message

ngspice prints "The temperature limiting function received NaN" in every bench at tt, slow_hot and fast_cold, on the schematic and after extraction, and never at slow_cold or slow_cold_high. It comes from the first Newton attempt at the operating point, which ngspice drops before gmin stepping reaches the solution (in the power bench at fast_cold, from the operating point of the third ramp). We reran every bench at those three corners from a `.nodeset` of the converged operating point, which removes the message at tt and fast_cold:

- The ac, boost, sparam, stress and power benches printed the same figures to every digit, and the noise figure and the supply current agreed to 1e-9 relative.
- Node voltages and HBT junction temperatures agreed to 3.3 uV and 3.3 uK.
- The offset after extraction at fast_cold moved from 84.92 uV to 85.42 uV. With reltol = 1e-7 both runs read 84.92 uV, so that difference is the Newton tolerance of the rerun.

So the message touches no figure of these benches. The trigger is the four clamps with the emitter on the base (DQD, DQ2P, DQ2N and DQK). A single npn13G2 connected that way gives the message at 27 degC and 125 degC, and with the four left out tt and fast_cold converge without it. slow_hot still shows it without them, so a second trigger exists there, which we have not found. The reruns were probes in a scratch folder and are not committed.

## Open items

- The fault `coupling_tenth` is not caught. A tenth of C still gives 16.8 % to 18.6 % of boost after extraction, because the wiring slows rx_amp_c0 (boost study, Faults).
- At equal current a plain cascode with its bases on VB2 is 12.8 % (tt) and 14.9 % (slow_hot) faster than rx_amp on the schematic (boost study). The sized rival and the stretch row `lead_over_cascode` are not built yet.
- The stretch rows `offset` and `offset_low` are missed, as above.
- The stretch rows `cm_psr` (11.6 to 15.8 dB) and `input_noise` at slow_hot (7.99 dB) are missed, as above.
- In a power-down the outputs follow VCC to 0 V while XP and XN stay one drop below the pins, so Q2 runs in reverse with about 1.24 V from emitter to collector (schematic, slow_cold_high, 10 us ramp). No row bounds a reverse collector-emitter voltage and the process specification's table gives none, so it is printed nowhere.
- The power bench runs the two ends of the ramp range (100 ns and 10 us) with the source at rest. Ramps in between and supply events with a signal present are not run.
