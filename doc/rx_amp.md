# rx_amp

rx_amp is a differential npn13G2 cascode with capacitive cross-coupling between the common-base emitters (gm-boosted cascode paper, Section II). Q1P and Q1N form the input pair on the tail mirror MT. Q2P and Q2N are the cascode, and CCP and CCN couple each cascode emitter (XP, XN) to the opposite cascode base (B2N, B2P), which hangs from VB2 through RB. The loads RL pull the outputs towards VCC. VB2 and the string tap VCMS are taken from one string referred to VCC, in which the diode QD sets VB2 - VCMS to one VBE plus an IR drop. The terminations hang from VCMI, which is fed from VCMS through RI, and VB2 and VCMI are decoupled to VCC on MIM banks.

Four groups of devices carry the cell through supply events and long runs of equal bits (design review cases 17 to 21).

- The tail catchers QKP and QKN sit beside Q1P and Q1N with their bases on VK, a divider (RK1, RK2) at 0.607 of VB2. While the input couplings are still uncharged and hold the pins low, they carry the tail through the cascode and hold TAIL about 1.2 V below XP. They are off in normal operation.
- RI keeps the couplings from pulling the string down at power-up. Its current while they charge lowers VB2 by about 0.38 V at slow_cold_high, which lowers XP and TAIL with it.
- The clamps DQD, DQ2P, DQ2N and DQK are npn13G2 devices used as base-collector diodes, each across the emitter-base junction of QD, Q2P, Q2N and the catchers. When VCC falls while the couplings hold the pins high, they limit the reverse emitter-base voltage to one forward drop. They are off in normal operation.
- The floor resistors RFP and RFN, from XP and XN to TAIL, keep about 70 uA in each cascode whatever the input, so the emitter node of the off side cannot creep up through a long run. They take that current from the tail, so the pair carries about 2 % less.

## Ports

| port | direction | description |
|---|---|---|
| VCC | supply | 3.135 V to 3.465 V |
| VSS | supply | ground and substrate |
| INP, INN | input | AC-coupled differential input, 50 ohm to VCMI on each side, at most 400 mV peak-to-peak differential |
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
| RFP | rppd | XP TAIL VSS |
| RFN | rppd | XN TAIL VSS |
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
| RI | rppd | w = 0.5 um, l = 1.5 um | 0.90 kohm |
| RK1, RK2 | rppd | w = 0.5 um, l = 17.25 and 26.75 um | 8.9 and 13.7 kohm |
| RFP, RFN | rppd | w = 0.5 um, l = 24 um | 12.3 kohm |
| MT | sg13_hv_nmos | w = 280 um, l = 0.5 um, 40 fingers | |
| MR | sg13_hv_nmos | w = 14 um, l = 0.5 um, 2 fingers | mirror ratio 20 |
| CB2, CCM | cap_cmim | two 20 um x 20 um units each | 1.2 pF each |

## Hand calculation

The operating points and device capacitances quoted below are printed by `studies/op_points_rx_amp.py` (`make studies`), from two ngspice operating points of the schematic at each corner, one with no signal and one with the largest input held as DC (0.2 V across the pins, so that Q2P carries the whole tail). VBE2 is taken at the terminals of Q2P (B2P minus XP). The operating-point value of the inner VBIC transistor lies behind its emitter and base resistances and reads 30 to 45 mV lower, so it is not used for the stack.

| corner | pair | VCC - VB2 | VBE2 | VBE2, whole tail | RL |
|---|---|---|---|---|---|
| tt | 6.68 mA | 0.163 V | 0.884 V | 0.936 V | 60.7 ohm |
| slow_hot | 5.36 mA | 0.158 V | 0.809 V | 0.865 V | 66.2 ohm |
| fast_cold | 8.29 mA | 0.174 V | 0.929 V | 0.975 V | 55.6 ohm |
| slow_cold | 5.43 mA | 0.148 V | 0.937 V | 0.987 V | 65.9 ohm |
| slow_cold_high | 6.44 mA | 0.168 V | 0.947 V | 1.003 V | 65.9 ohm |

### Gain and bandwidth at slow_hot (review finding 8)

With 50 fF per side the output node dominates, so RL sets the bandwidth and must stay near 60 ohm. The gain then has to come from the transconductance of Q1. For one side at slow_hot (Ic = 2.68 mA, VT = 34.3 mV) we take the high-injection knee of npn13G2 as IKF = 9 mA x Nx/4 and the emitter resistance as 7.13 ohm x 4/Nx:

- 1/Gm = VT/Ic x (1 + Ic/IKF) + re = 12.8 x 1.15 + 3.6 = 18.3 ohm with Nx = 8;
- gain = Gm x RL = 66.2/18.3 = 3.62, which is 11.2 dB (ngspice 11.0 dB on the schematic).

With Nx = 2 the same current gives 1/Gm = 12.8 x 1.60 + 14.3 = 34.8 ohm and only 5.6 dB, which is why Q1 is large. Summing the open-circuit time constants of one side gives the bandwidth:

- input node: (25 ohm of source and termination + 10 ohm of base resistance) x (44 fF of base-emitter capacitance + 2 x 12 fF of base-collector capacitance) = 2.4 ps;
- cascode emitter: 27 ohm x 45 fF = 1.2 ps, before any help from the cross-coupling;
- output: 66 ohm x (50 fF load + 7 fF of Q2 + 5 fF of wiring) = 4.1 ps.

The capacitances are ngspice's operating-point values of the VBIC model at slow_hot. The sum is 7.7 ps, or 20.7 GHz. ngspice gives 24.3 GHz on the schematic and 23.3 GHz after extraction, because a sum of time constants is pessimistic for poles this far apart. Ten femtofarads more on each output would cost about 2 GHz, so the wiring on OUTP and OUTN is kept short. The tool's own equations (`doc/equations.md`) solve the response of one side instead of summing time constants, and read 24.0 GHz at slow_hot against ngspice's 23.8 GHz on the schematic.

### Current per emitter (review finding 6)

A long run of equal bits puts the whole tail on one side. At fast_cold the pair carries 8.29 mA, so each emitter of Q1 carries 1.04 mA, and Q2 carries that and its side's floor current, about 2.79 mA per emitter, against 3.5 mA of ICMAX. The stress bench reads 2.78 mA after extraction. With one emitter in Q1 (the fault `single_emitter`) the same case gives about 8 mA, because the tail falls a little with the higher VBE.

### Stack at the signal peak (review finding 5, second review case 1)

Q2 of the side that turns off sees the largest collector-emitter voltage of the held and sine cases. Its collector rises to VCC while its emitter node XP or XN stays near the level that it had with the whole tail flowing, and the coupling capacitor pulls its base down by the coupled swing. The first design point (R = 4.9 kohm, C = 51 fF, in the project's first commit) read 1.49 V at the edge after a 30 ns run and 1.29 V in the sine and held cases on its schematic at slow_cold_high. RB went down to 2.56 kohm, C to 38 fF and VB2 up to 0.15 to 0.18 V below VCC. The held and sine cases alone never show the edge, so it has its own rows and its own bench (next section).

The collector-base junctions of the on side are forward biased at the signal peak. The stress bench reads -0.25 V at slow_cold after extraction, inside the -0.3 V that fatcasc architecture (section "Bias and voltage stack") allows there, -0.29 V at slow_cold_high and -0.33 V at fast_cold. At -40 degC such a junction does not conduct until about 0.8 V, so we have left it, and the figure is printed by the stress bench (`vcb_min_v`) without a row.

### The edge after a long run (design review cases 18, 20 and 22)

The input coupling leaves the pins anywhere from 0 to +400 mV before a falling edge and from -400 to 0 mV before a rising one, and every edge moves them by 400 mV. The hardest edge is the return after a long opposite run, because the off side's emitter node creeps up during the run.

`studies/long_run_rx_amp.py` shows the creep. It drives the cell from 50 ohm sources through 100 nF couplings at slow_cold_high, with a long run as the operating point, an opposite run of 0.7 or 2.2 us and then the return edge. On the schematic as it landed before the floor resistors (`cells/rx_amp.spice` of commit 4d8a4f4) the off side's emitter node XP and the off cascode's current moved like this during the 2.2 us run:

| time after the opposite edge | XP | Q2P | Q1P |
|---|---|---|---|
| 0.5 ns | 2.537 V | 5.0 uA | 170 nA |
| 9 ns | 2.598 V | 148 nA | 5.7 nA |
| 99 ns | 2.640 V | 15 nA | 0.60 nA |
| 999 ns | 2.686 V | 1.6 nA | 0.28 nA |
| 1999 ns | 2.692 V | 1.2 nA | 1.5 nA |

The node is charged by the off cascode's own emitter current, and that current falls e-fold for every VT that the node rises. So the node rises by VT for every e-fold of time and has no single time constant. The study reads 40 to 42 mV a decade against VT ln 10 = 46.3 mV at -40 degC, and the current over the slope gives 77 to 93 fF on the node (CCP and the junctions of Q1P, Q2P, QKP and DQ2P). The creep ends only where the cascode's current meets the off pair's and the catcher's currents, which are below a nanoampere, so it was still going at 2.2 us. The same run with `selft=0` on every HBT creeps alike (2.524 V at 0.5 ns, 2.689 V at 2 us), so self-heating, with its 5 ns from the card's rth and cth, is not the slow node. This is the reading of design review case 20.

At the return edge the crept node falls as its side turns on (about 0.85 V in design review case 20), the coupling capacitor takes the other cascode's base down with it, and Q2 of the side that turns off peaks 35 to 40 ps after the edge. The long runs read, as the largest collector-emitter voltage at the return edge in each sign:

| netlist at slow_cold_high | 0.7 us run | 2.2 us run | edge bench |
|---|---|---|---|
| as landed, schematic | 1.606 V | 1.585 V | 1.699 V |
| as landed, extracted | 1.496 V and 1.478 V | 1.485 V and 1.476 V | 1.559 V |
| mended, extracted | 1.166 V and 1.170 V | 1.126 V and 1.130 V | 1.201 V |

The floor resistors RFP and RFN (rppd, 0.5 um by 24 um, 12.3 kohm) from XP and XN to TAIL are the mend. They keep about 70 uA in each cascode whatever the input, so the off side's emitter node settles one VBE of that current below its base within picoseconds (2.468 V at slow_cold_high on the schematic, flat from 0.5 ns to 2 us). By hand the return edge then moves it by VT ln(6.6 mA / 70 uA), about 90 mV, instead of 0.85 V, and the coupled dip nearly vanishes. After the mend the off Q1 sets the edge figure at every corner but slow_hot, at the end of the 15 ps step, while the tail follows the falling pin.

The floor current comes out of the tail, so the pair carries about 2 % less, and the layout lifts the cascode row by 0.77 um to fit the resistors between the rows, which adds 0.37 fF on XP. Together with the power-up mend below, the whole change costs, after extraction (the run of the results table against the run before the change):

| figure | slow_hot | fast_cold |
|---|---|---|
| gain | 11.48 to 11.36 dB | 16.09 to 15.98 dB |
| bandwidth | 22.80 to 22.90 GHz | 31.74 to 31.84 GHz |
| supply current | 6.20 to 6.21 mA | 9.44 to 9.44 mA |

The cell grew from 6459.6 to 6540.3 um2.

`benches/edge.sp` judges the rows `vce_edge`, `vcb_edge` and `veb_edge`. It holds the pins at each baseline (0, 100, 200, 300, 325, 350, 375 and 400 mV, both signs) as an operating point, which is the settled end of a run of any length and so bounds the creep from above, and then steps them by 400 mV towards the other sign in 15 ps and runs for 2 ns. The baselines and the step are set in the source's EMF, so the pins see the same share of both at a corner whose termination is not 50 ohm. In every row of the long-run table the bench lies at or above the long runs, which the study checks on every run. A transient to 2.2 us takes about 3 minutes a sign on the extracted cell on one thread, so the bench's 16 cases as transients would take hours a corner, while the bench takes about 50 s a corner.

| corner | as landed, extracted | mended, schematic | mended, extracted | set by (mended, extracted) |
|---|---|---|---|---|
| tt | 1.451 V | 1.127 V | 1.125 V | Q1, 400 mV baseline |
| slow_hot | 1.414 V | 1.108 V | 1.087 V | Q2, 350 mV baseline |
| fast_cold | 1.469 V | 1.154 V | 1.155 V | Q1, 400 mV baseline |
| slow_cold | 1.410 V | 1.182 V | 1.174 V | Q1, 400 mV baseline |
| slow_cold_high | 1.559 V | 1.207 V | 1.201 V | Q1, 400 mV baseline |

The cell as landed missed the row at every corner, by up to 0.16 V. `amp.edge_vce` estimates the bench from the hand stack (Hand equations and device tables, section "The edge after a settled run").

The stress bench's earlier edge cases, a 30 ns run followed by a centred edge and a 1 ns step from 0 V and back, are gone. Both started from runs too short to creep to the settled level, and the return after 1 ns went exactly to 0 V, so they read 1.26 V after extraction where the long runs read 1.50 V. Design review case 18's figure of 1.42 V was the same return edge after a long run, which our 1 ns probe did not reproduce at the time.

### Power-up with uncharged input couplings (design review cases 17 and 21)

When VCC comes up, the input couplings are uncharged and hold INP and INN within tens of millivolts of 0 V for a time set by their size. Q1 stays off until the pins have charged to about 1.9 V through RI. During that time the catchers carry the tail through Q2 and RL, and the stack follows VB2 and the divider rather than the pins. With α = RK2/(RK1 + RK2) = 0.607:

- VCE1 = XP - TAIL = (VB2 - VBE2) - (α VB2 - VBE of the catchers), which is about (1 - α) VB2 = 1.2 V;
- the reverse VEB1 = TAIL - pin = α VB2 - VBE - pin, which is largest with the pin low;
- VB2 falls by RS1 times the current of RI, which charges the couplings, and that lowers XP and TAIL while the pins are low.

A source that drives the largest input makes it harder (design review case 21). If it flips against the level that the coupling holds, one pin moves 0.2 V lower, and the reverse VEB1 grows by the same 0.2 V. The three junctions from OUTN down to that pin, VCE of Q2, VCE of Q1 and the reverse VEB of Q1, then share OUTN less the pin, about 3.45 V at slow_cold_high, against 1.4 + 1.4 + 1.0 = 3.8 V of limits. The cell as landed put too much of it on Q1's emitter junction (1.07 V at slow_cold_high and 1.10 V at fast_cold in the power bench on the schematic). The mend moves stress between the three:

- RI went from 3 um to 1.5 um (1.66 to 0.90 kohm), so its current while the couplings charge (1.6 mA at slow_cold_high) sags VB2 by 0.38 V instead of 0.25 V, which takes XP and TAIL down while the pins are low;
- the catcher divider went from 16/28 um to 17.25/26.75 um (α from 0.635 to 0.607), which lowers TAIL further.

VCE1 is largest at the end of the charge, just before Q1 takes the tail over, when RI no longer sags VB2. Lowering α raises it there, so α is the balance between VCE1 late and the reverse VEB1 early, and RI widens the window between them. Operating points of the schematic at slow_cold_high with the couplings as shorts (pins low) and with the pins held at 1.8 V give these levels:

| node | pins at 0.04 V | pins at 1.8 V |
|---|---|---|
| VB2 | 2.92 V | 3.22 V |
| VK | 1.71 V | 1.90 V |
| TAIL | 0.74 V | 0.95 V |
| XP | 1.97 V | 2.26 V |
| VCE1 | 1.22 V | 1.31 V |
| VCE2 | 1.30 V | 1.00 V |
| reverse VEB1 | 0.71 V, 0.91 V with the source flipped | below zero |

The schematic read the same with the cell as landed as 1.19 V, 1.17 V and 1.08 V with the source flipped, for VCE1, VCE2 and the reverse VEB1 with the pins low. QD carries 1.7 mA while the pins are low (2.0 mA at fast_cold), under the 3.5 mA of ICMAX on its one emitter.

`benches/power.sp` ramps VCC up from 0 in 100 ns with 1 nF couplings and in 10 us with 100 nF couplings, and down to 0 in the same times with charged 10 nF and 100 nF couplings. Each ramp runs with the source at rest and with the source live in both signs. A live source holds ±0.2 V of EMF per side through the operating point, so the coupling starts charged to it, and flips in 15 ps at the ramp's start or at its end, so each matched pin moves by 0.2 V. For ramps up the flip at the end is the worst, because the pin is lowest when VCC reaches the top. Each corner runs 20 transients to 30 us, about 3 minutes on the extracted cell on one thread. The fast ramp down with a live flip stopped with a time step too small at fast_cold on every netlist tried, so the bench tightens `trtol` to 1, which moves the figures that converged without it by at most 1.2 mV.

| figure, schematic | as landed | mended | set by (mended) |
|---|---|---|---|
| VCE, slow_cold_high | 1.264 V | 1.332 V | Q1, 100 ns ramp up |
| reverse VEB, fast_cold | 1.102 V | 0.935 V | QD, 100 ns ramp down |
| reverse VEB, slow_cold_high | 1.069 V | 0.947 V | QD, 100 ns ramp down |

On the mended schematic the reverse VEB of Q1 itself stays under 0.94 V at every corner in the live runs. After extraction the cell as landed reads 1.032, 1.106 and 1.073 V of reverse VEB at tt, fast_cold and slow_cold_high in the same bench (`signoff run --only spec` on a scratch copy of that commit with the new benches), against 0.882, 0.934 and 0.942 V mended (results table).

Without the catchers the pins held Q1 off with TAIL near 0 V, and without RI the couplings pulled VCMI down and drove 4 mA through QD, so VB2 sagged to 2.1 V. The previous design point read 1.82 V of VCE1 and 1.94 V of VCE2 at slow_cold_high in a power-up probe run on its schematic (100 ns ramp, 1 nF couplings, not committed, since the power bench reads nets that the previous design point lacks).

### Power-down with charged input couplings (design review case 19)

When VCC falls, the charged couplings hold the pins near VCMI (2.25 V at slow_cold_high). Q1's base-emitter and base-collector junctions then carry TAIL and XP up to one forward drop below the pins, while VB2, the cascode bases and VK fall with VCC. The clamps take the reverse bias instead: DQ2P and DQ2N from XP and XN to the cascode bases, DQD from VDE to VB2 and DQK from TAIL to VK, each at one forward drop of a base-collector junction, 0.7 V at 125 degC to 0.9 V at -40 degC. Their current flows through RB, RS1, RL and RK2 into the supply at 0 V and VSS and discharges the couplings. The power bench reads up to 0.947 V of reverse VEB on the schematic, on QD at slow_cold_high, where DQD conducts at its coldest. It read 0.91 V with RI at 3 um. The shorter RI lets the couplings discharge through DQD with more current, so DQD's drop grows. The previous design point read 1.43 V on Q2 and 2.19 V on QD at slow_cold_high in a power-down probe run of the same kind on its schematic (not committed).

### Self-heating

`.temp` sets the ambient. The kit's VBIC cards heat each HBT through Rth = 3.26 kK/W x (4/Nx)^0.9, or 1.75 kK/W for Q1 (Nx = 8) and 4.22 kK/W for Q2 (Nx = 3). With the dissipation of the schematic's operating points (`studies/self_heating_rx_amp.py`) the junctions sit above the ambient by:

| corner | Q1, no signal | Q2, no signal | Q1, whole tail | Q2, whole tail |
|---|---|---|---|---|
| tt | 5.2 K | 12.3 K | 8.9 K | 20.8 K |
| slow_hot | 3.7 K | 9.5 K | 5.8 K | 17.4 K |
| fast_cold | 7.0 K | 15.6 K | 12.3 K | 24.8 K |
| slow_cold | 4.5 K | 10.7 K | 7.7 K | 18.8 K |
| slow_cold_high | 5.4 K | 12.7 K | 9.2 K | 21.6 K |

So at slow_hot the junctions sit 4 to 18 K above 125 degC, beyond the specification's range, which is pessimistic for gain and bandwidth. At the cold corners Q2 sits at -29 to -15 degC and Q1 at -35 to -27 degC rather than -40 degC. VBE grows as the junction cools, so the stack figures at -40 degC of ambient read slightly low. The same study therefore runs the stress and power benches again at -56 degC of ambient, which brings Q2 to about -40 degC with no signal. On the schematic the breakdown figures rose there by at most 11 mV (at slow_cold_high, vce_edge from 1.207 to 1.216 V and the power bench's reverse VEB from 0.947 to 0.957 V), inside the margins. We therefore keep the locked ambient corners and add no colder one.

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

The figures below are from the whole `signoff run signoff/rx_amp.toml` (signoff 1.6c) in a clean-clone `.ci/run` of the commit that adds the floor resistors, the edge bench and the live power bench, which took 30.6 minutes on eight cores. DRC, LVS and extraction passed for rx_amp and rx_amp_c0, and the verdict was SIGNOFF OPEN, with the fault `coupling_tenth` pending. The fault `single_emitter` was caught at 7.72 mA per emitter at fast_cold, `catcher_divider_low` at 2.16 V of collector-emitter voltage in the power bench at slow_cold_high, `coupling_same_side` at a boost of -27.7 % at slow_hot, `floor_resistors_left_out` at 1.595 V in the edge bench at slow_cold_high and `power_up_feed_as_landed` at 1.112 V of reverse VEB in the power bench at fast_cold. An earlier whole run caught `coupling_same_side` only because its patched layout shorted XP to XN, since the row lift had moved the X wire into the pad that the patch draws. Its patch now draws the pad above the plate's centre, and its planted copy passes DRC and LVS. Every figure is from the extracted netlist (251 fF of wiring in all, and 241 fF in rx_amp_c0). The psrr row gives the least of 30 mismatch samples at each corner, and the other rows the corner without mismatch.

| row | limit | tt | slow_hot | fast_cold | slow_cold | slow_cold_high |
|---|---|---|---|---|---|---|
| gain | at least 10 dB | 13.82 | 11.36 | 15.98 | 14.32 | 15.12 |
| bandwidth | at least 20 GHz | 27.33 | 22.90 | 31.84 | 24.89 | 24.79 |
| peaking | at most 1 dB | 0.059 | 0.024 | 0.107 | 0.056 | 0.061 |
| boost | at least 15 % | 56.4 | 59.1 | 55.3 | 58.3 | 59.8 |
| supply_current | at most 10 mA | 7.66 | 6.21 | 9.44 | 6.28 | 7.39 |
| vce | at most 1.4 V | 1.048 | 0.939 | 1.116 | 1.088 | 1.113 |
| vce_edge (own row) | at most 1.4 V | 1.125 | 1.087 | 1.155 | 1.174 | 1.201 |
| power_vce (own row) | at most 1.4 V | 1.262 | 1.264 | 1.292 | 1.273 | 1.328 |
| vcb | at most 3.8 V | 0.956 | 0.887 | 0.993 | 1.011 | 1.027 |
| vcb_edge (own row) | at most 3.8 V | 0.986 | 0.920 | 1.022 | 1.047 | 1.062 |
| power_vcb (own row) | at most 3.8 V | 2.036 | 1.965 | 2.117 | 1.884 | 2.127 |
| veb | at most 1.0 V | -0.504 | -0.415 | -0.547 | -0.656 | -0.565 |
| veb_edge (own row) | at most 1.0 V | -0.398 | -0.306 | -0.448 | -0.499 | -0.456 |
| power_veb (own row) | at most 1.0 V | 0.882 | 0.808 | 0.934 | 0.926 | 0.942 |
| ic_density | at most 3.5 mA | 2.23 | 1.78 | 2.78 | 1.83 | 2.16 |
| psrr, least of 30 samples | at least 30 dB | 41.71 | 40.35 | 42.82 | 42.36 | 42.75 |
| cm_psr (stretch) | at least 30 dB | 13.86 | 11.45 | 15.68 | 14.36 | 15.12 |
| input_noise (stretch) | at most 7 dB | 6.36 | 8.01 | 5.09 | 5.76 | 5.67 |
| s11 (stretch) | at most -10 dB | -11.97 | -11.56 | -12.37 | -11.53 | -11.30 |
| gd_ripple (stretch) | at most 3 ps | 1.85 | 2.17 | 1.73 | 2.23 | 2.28 |

The clamps DQ2P and DQ2N carry VBE2 from collector to base, so `vcb` now reads about 1 V where it read 0.4 V before them. The catchers and the clamps cost 0.5 GHz of bandwidth at slow_hot (23.33 GHz before), mostly through the 2.2 fF of wiring and the collector capacitance that they add on XP and XN. With the input held each catcher carries at most 0.48 uA (slow_cold, slow_hot), where it carried 39 uA at slow_cold with the divider at 0.635 of VB2.

With 30 mismatch samples at tt the input-referred offset spreads from -14.5 mV to +16.4 mV (mean plus and minus 3 sigma), against 5 mV for the stretch rows `offset` and `offset_low`. The own row `offset_low` bounds the lower end, which the specification's row leaves open.

## Offset

The offset is missed, and the input pair is the whole of it. `make studies` runs `studies/offset_rx_amp.py`, which switches the kit's mismatch off device by device (`mm_ok=0`) on the schematic at tt and writes `doc/rx_amp_offset.csv`. Its run of 739 ngspice decks on the present design point gave these spreads over seeds 1 to 30:

| devices with mismatch | sigma |
|---|---|
| all | 5.07 mV |
| Q1P and Q1N only | 5.07 mV |
| the fifteen rppd only | 0.23 mV |
| Q2P and Q2N only | 0.05 mV |
| the catchers and clamps only | under 0.001 mV |
| MT, MR, QD and the capacitors | none |

The kit gives every npn13G2 instance the same spread of its area factor (10 % sigma) whatever its Nx, and the area factor divides the emitter resistance as well as scaling the saturation current. The offset per unit of ln(area ratio) is therefore VT + Ic x re = 25.9 mV + 3.41 mA x 3.57 ohm = 38 mV. The study fitted -38.3 mV against ln(area_n/area_p), since a larger Q1P gives a positive offset. With sqrt(2) x 10 % this gives 5.4 mV of sigma. A larger Nx does not help, but parallel unit devices do. Q1P and Q1N drawn as eight Nx = 1 devices each gave 5.95 mV at 3 sigma over 200 seeds and cost 0.5 GHz of bandwidth on the schematic, because eight small HBTs carry more collector-substrate capacitance than one large one. About twelve units a side would be needed for 5 mV, which we leave to the optimiser together with the wiring it costs.

`op.sp` refers the offset through the signed DC gain of a second operating point with 10 uA pushed into INP and out of INN. The offset includes the base currents of the pair flowing through the terminations, which is the right reference for an AC-coupled input. A first version divided by the AC gain at 100 MHz (4.77, the 13.56 dB of `ac.sp` at tt) and read 11 % high, because with the kit's self-heating ngspice gives 5.33 for the DC gain and 4.40 for the AC gain at 1 Hz (4.87 for both with `selft=0`). The AC gain at low frequency should equal the DC gain, so this looks like a fault in ngspice's small-signal treatment of VBIC self-heating, which we have not pursued further.

## Supply rejection

`benches/psrr.sp` drives rx_amp from the ac bench's source and load at the same operating point and runs two AC sweeps from 1 MHz to 1 GHz, one with the signal alone and one with 1 V of ripple on VCC alone. `psrr_db` is the least ratio of the differential gain (as `ac.gain_db` defines it) to the gain from VCC to the differential output, and `cm_psr_db` the same with the output common mode. A symmetric cell gives no differential output at all, so `db()` of zero stops the run with an error rather than printing infinity, and a stand-in test holds it to that. The schematic without mismatch reads 270 dB, and the extracted cell without mismatch 51.8 to 52.0 dB at 1 GHz, which is the layout's own asymmetry.

The row `psrr` is judged on 30 mismatch samples at each of the five corners. It is met with 10 dB to spare, least at slow_hot (40.35 dB, sample 16), and the 150 samples spread from 40.4 to 61.0 dB. Sample 16 is the least at every corner and also carries the largest offset at tt (17.0 mV), so it draws the largest area mismatch of Q1. The least sample read 45.06 dB before the floor resistors came in. The two new resistors come before Q1P and Q1N in the extracted netlist, so each seed now gives Q1 other mismatch draws, and sample 16 read -0.7 mV of offset at tt before them. In the whole run before the floor resistors the 150 samples and the five corners without mismatch took 90 s of ngspice time, 14 s from the first to the last on eight cores.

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

The common mode follows VCC through RL, because the cascode holds its collector current. Only the tail's slope pulls it back, so the common-mode supply gain is 1 - RL S / 2 = 0.90 at tt, and `cm_psr` reads 20 log10(4.78 / 0.90) = 14.5 dB by hand against 13.9 dB after extraction. The stretch row `cm_psr` is missed at every corner (11.4 to 15.7 dB). Meeting it needs the loads fed from a filtered supply, the replica-biased supply filter that fatcasc architecture (section "Later") puts after the first release.

## Noise

`benches/noise.sp` keeps the ac bench's source, coupling and load, but takes the differential source from one voltage source V(S), which drives the two 50 ohm resistors in anti-phase through noiseless controlled sources. The resistors are declared noiseless (`noisy=0`), so the output noise of `.noise` is the DUT's own. An AC sweep over the same points gives the gain H from V(S) to the differential output, and the noise figure is

    NF = 10 log10(1 + N_DUT / (|H|^2 4 k T0 100 ohm)),  T0 = 290 K,

so the source's noise enters only as the reference, at T0, while the DUT's noise is at the corner's temperature. `nf_db` is the mean of NF in dB over 191 equally spaced points from 1 GHz to 20 GHz, and a cell without gain divides by zero and fails, as does a cell whose output noise is zero or negative anywhere in the band. A stand-in with a matched 50 ohm termination and a noiseless gain reads 1 + T/T0, 3.09 dB at tt and 3.75 dB at slow_hot, to 0.01 dB (`tests/test_noise_bench.py`).

The noise figure is nearly flat over the band (6.30 dB at 1 GHz and 6.36 dB mean at tt after extraction). `studies/noise_rx_amp.py` (`make studies`) splits ngspice's noise of the schematic from 1 GHz to 2 GHz by device, as parts of the noise factor. Its run on the committed design point:

| source | tt | slow_hot |
|---|---|---|
| the source, the reference | 1 | 1 |
| terminations RTP and RTN | 1.04 | 1.27 |
| base resistances of Q1 (rbx, rbi and rbp) | 1.38 | 2.12 |
| emitter resistance of Q1 | 0.29 | 0.41 |
| collector shot noise of Q1 | 0.46 | 0.92 |
| base shot noise of Q1 | 0.01 | 0.03 |
| RLP and RLN | 0.23 | 0.59 |
| cascodes, RB, tail, floor resistors and bias | 0.02 | 0.07 |
| noise factor | 4.43 (6.46 dB) | 6.41 (8.07 dB) |

`amp.noise_figure_db` sums the same terms for one side, with the termination and the base shot noise as noise currents at the input node and the rest in series with the base. It reads 6.28 dB at 1 GHz at tt and 7.77 dB at slow_hot, against the bench's 6.45 dB and 8.05 dB on the schematic (`tests/test_amp_psrr_noise.py`, within 1 dB). Its base resistances come out 11 % low against ngspice's, because the card's rbp adds more noise than its 2.75 ohm in series would. The stretch row `input_noise` is met at four corners and missed at slow_hot (8.01 dB), where every thermal term grows by T/T0 = 1.37. The termination alone sets a floor of 3.75 dB there. Meeting 7 dB needs less base resistance in Q1, that is a larger Q1, which costs bandwidth and input match (review finding 11). We leave that to the optimiser, and the row stays printed as unmet.

## Input match

`benches/sparam.sp` drives rx_amp from the ac bench's 1 V differential source behind 100 ohm and reads the differential reflection at the pins as 2 (V(INP) - V(INN)) - 1, the wave that returns over the one that arrives. `s11_db` is its largest value from 100 MHz to 20 GHz. The stretch row `s11` is met at every corner, with the least margin at slow_cold_high (-11.29 dB at 20 GHz). The terminations give 100 ohm at low frequency, and Q1's input capacitance with the pins' wiring sets the reflection at the top of the band, where every corner has its largest.

## Solver message

ngspice prints "The temperature limiting function received NaN" in every bench at tt, slow_hot and fast_cold, on the schematic and after extraction, and never at slow_cold or slow_cold_high. It comes from the first Newton attempt at the operating point, which ngspice drops before gmin stepping reaches the solution (in the power bench at fast_cold, from the operating point of the third ramp). We reran every bench at those three corners from a `.nodeset` of the converged operating point, which removes the message at tt and fast_cold:

- The ac, boost, sparam, stress and power benches printed the same figures to every digit, and the noise figure and the supply current agreed to 1e-9 relative.
- Node voltages and HBT junction temperatures agreed to 3.3 uV and 3.3 uK.
- The offset after extraction at fast_cold moved from 84.92 uV to 85.42 uV. With reltol = 1e-7 both runs read 84.92 uV, so that difference is the Newton tolerance of the rerun.

So the message touches no figure of these benches. The trigger is the four clamps with the emitter on the base (DQD, DQ2P, DQ2N and DQK). A single npn13G2 connected that way gives the message at 27 degC and 125 degC, and with the four left out tt and fast_cold converge without it. slow_hot still shows it without them, so a second trigger exists there, which we have not found. The reruns were probes in a scratch folder and are not committed.

## Open items

- The fault `coupling_tenth` is not caught. A tenth of C still gives 17.9 % to 19.5 % of boost after extraction, because the wiring slows rx_amp_c0 (boost study, Faults). It gave 16.8 % to 18.6 % before the floor resistors.
- At equal current a plain cascode with its bases on VB2 is 12.8 % (tt) and 14.9 % (slow_hot) faster than rx_amp on the schematic (boost study). The sized rival and the stretch row `lead_over_cascode` are not built yet.
- The stretch rows `offset` and `offset_low` are missed, as above.
- The stretch rows `cm_psr` (11.4 to 15.7 dB) and `input_noise` at slow_hot (8.01 dB) are missed, as above.
- In a power-down the outputs follow VCC to 0 V while XP and XN stay one drop below the pins, so Q2 runs in reverse with about 1.24 V from emitter to collector (schematic, slow_cold_high, 10 us ramp). No row bounds a reverse collector-emitter voltage and the process specification's table gives none, so it is printed nowhere.
- The power bench runs the two ends of the ramp range (100 ns and 10 us), with the source at rest and with one flip of the largest input at the ramp's start or end. Ramps in between, a flip at other times, a toggling input and a ramp up with charged couplings (a short power dip) are not run.
- The power-up stack leaves about 70 mV of margin on VCE1 and 50 mV on the reverse VEB of QD at slow_cold_high, on the schematic. The three junctions from OUTN to a low pin share about 3.45 V there against 3.8 V of limits, so the margins cannot all grow with this bias scheme. At 3.465 V and 125 degC it leaves none: VCE of Q1 exceeds the specification's 1.4 V while the input couplings charge after power-up at ss, 3.465 V, 125 degC, also with fast passives, and the reverse VEB of Q1 exceeds the specification's 1.0 V with the largest input flipped against an uncharged coupling at ff, 3.465 V, 125 degC.
- The edge bench steps from each baseline once. A second edge soon after the first, before the nodes settle, is not run.
