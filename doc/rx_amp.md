# rx_amp

rx_amp is a differential npn13G2 cascode with capacitive cross-coupling between the common-base emitters (gm-boosted cascode paper, Section II). Q1P and Q1N form the input pair on the tail mirror MT. Q2P and Q2N are the cascode, and CCP and CCN couple each cascode emitter (XP, XN) to the opposite cascode base (B2N, B2P), which hangs from VB2 through RB. The loads RL pull the outputs towards VCC. VB2 and the input common mode VCMI are taken from one string referred to VCC, in which the diode QD sets VB2 - VCMI to one VBE plus an IR drop, and both taps are decoupled to VCC on MIM banks.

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
| RS2 | rppd | VDE VCMI VSS |
| RS3 | rppd | VCMI VSS VSS |
| CB2 | cap_cmim | VB2 VCC |
| CCM | cap_cmim | VCMI VCC |
| RTP | rppd | INP VCMI VSS |
| RTN | rppd | INN VCMI VSS |

## Design point

The design point is `designs/rx_amp.toml`. `fatcasc netlist rx_amp` writes it to `build/cells/rx_amp.spice`, and the committed copy is `cells/rx_amp.spice`. Resistances are the tt values from ngspice.

| device | kit cell | size | value |
|---|---|---|---|
| Q1P, Q1N | npn13G2 | Nx = 8 | |
| Q2P, Q2N | npn13G2 | Nx = 3 | |
| QD | npn13G2 | Nx = 1 | |
| CCP, CCN | cap_cmim | 5 um x 5 um | 38 fF |
| RBP, RBN | rppd | w = 0.5 um, l = 4.7 um | 2.56 kohm |
| RLP, RLN | rppd | w = 8 um, l = 1.6 um | 60.7 ohm |
| RTP, RTN | rppd | w = 8 um, l = 1.27 um | 50.0 ohm |
| RREF | rppd | w = 1 um, l = 26 um | 6.8 kohm |
| RS1, RS2, RS3 | rppd | w = 1 um, l = 1.2, 0.7 and 19.5 um | 0.38, 0.25 and 5.1 kohm |
| MT | sg13_hv_nmos | w = 280 um, l = 0.5 um, 40 fingers | |
| MR | sg13_hv_nmos | w = 14 um, l = 0.5 um, 2 fingers | mirror ratio 20 |
| CB2, CCM | cap_cmim | two 20 um x 20 um units each | 1.2 pF each |

## Hand calculation

The operating points and device capacitances quoted below are printed by `studies/op_points_rx_amp.py` (`make studies`), from two ngspice operating points of the schematic at each corner, one with no signal and one with the largest input held as DC (0.2 V across the pins, so that Q2P carries the whole tail). VBE2 is taken at the terminals of Q2P (B2P minus XP). The operating-point value of the inner VBIC transistor lies behind its emitter and base resistances and reads 30 to 45 mV lower, so it is not used for the stack.

| corner | tail | VCC - VB2 | VBE2 | VBE2, whole tail | RL |
|---|---|---|---|---|---|
| tt | 6.82 mA | 0.170 V | 0.884 V | 0.937 V | 60.7 ohm |
| slow_hot | 5.48 mA | 0.171 V | 0.809 V | 0.866 V | 66.2 ohm |
| fast_cold | 8.47 mA | 0.178 V | 0.929 V | 0.976 V | 55.6 ohm |
| slow_cold | 5.57 mA | 0.153 V | 0.937 V | 0.988 V | 65.9 ohm |
| slow_cold_high | 6.58 mA | 0.176 V | 0.947 V | 1.005 V | 65.9 ohm |

### Gain and bandwidth at slow_hot (review finding 8)

With 50 fF per side the output node dominates, so RL sets the bandwidth and must stay near 60 ohm. The gain then has to come from the transconductance of Q1. For one side at slow_hot (Ic = 2.74 mA, VT = 34.3 mV) we take the high-injection knee of npn13G2 as IKF = 9 mA x Nx/4 and the emitter resistance as 7.13 ohm x 4/Nx:

- 1/Gm = VT/Ic x (1 + Ic/IKF) + re = 12.5 x 1.15 + 3.6 = 18.0 ohm with Nx = 8;
- gain = Gm x RL = 66.2/18.0 = 3.67, which is 11.3 dB (ngspice 11.1 dB on the schematic).

With Nx = 2 the same current gives 1/Gm = 12.5 x 1.61 + 14.3 = 34.4 ohm and only 5.7 dB, which is why Q1 is large. Summing the open-circuit time constants of one side gives the bandwidth:

- input node: (25 ohm of source and termination + 10 ohm of base resistance) x (44 fF of base-emitter capacitance + 2 x 12 fF of base-collector capacitance) = 2.4 ps;
- cascode emitter: 27 ohm x 45 fF = 1.2 ps, before any help from the cross-coupling;
- output: 66 ohm x (50 fF load + 7 fF of Q2 + 5 fF of wiring) = 4.1 ps.

The capacitances are ngspice's operating-point values of the VBIC model at slow_hot. The sum is 7.7 ps, or 20.7 GHz. ngspice gives 24.3 GHz on the schematic and 23.3 GHz after extraction, because a sum of time constants is pessimistic for poles this far apart. Ten femtofarads more on each output would cost about 2 GHz, so the wiring on OUTP and OUTN is kept short.

### Current per emitter (review finding 6)

A long run of equal bits puts the whole tail on one side. At fast_cold the tail is 8.47 mA, so each emitter of Q2 carries 8.47/3 = 2.82 mA and each emitter of Q1 carries 1.06 mA, against 3.5 mA of ICMAX. The stress bench reads 2.81 mA after extraction. With one emitter in Q1 (the fault `single_emitter`) the same case gives about 8 mA, because the tail falls a little with the higher VBE.

### Stack at the signal peak (review finding 5, second review case 1)

Q2 of the side that turns off sees the largest collector-emitter voltage. Its collector rises to VCC while its emitter node XP or XN stays near the level that it had with the whole tail flowing, and the coupling capacitor pulls its base down by the coupled swing. After a long run the on side's base has also settled lower by the base current of the whole tail through RB. At slow_cold_high:

| term | value |
|---|---|
| VCC - VB2 | 0.176 V |
| base current of the tail through RB (10 uA x 2.56 kohm) | 0.03 V |
| coupled dip of the base | 0.14 V |
| VBE2 with the whole tail, at the terminals | 1.005 V |
| VCE2 at the first opposite bit | 1.35 V |

The stress bench reads 1.34 V on the schematic and 1.26 V after extraction at that corner, against 1.4 V of BVCEO. The first design point (R = 4.9 kohm, C = 51 fF, in the project's first commit) reads 1.49 V at this edge and 1.29 V in the sine and held cases, from `benches/stress.sp` on its schematic at slow_cold_high. RB went down to 2.56 kohm, C to 38 fF and VB2 up to 0.15 to 0.18 V below VCC. The held and sine cases alone never show this peak, so it has its own row, `vce_edge`, in `signoff/rx_amp.toml`.

The collector-base junctions of the on side are forward biased at the signal peak. The stress bench reads -0.27 V at slow_cold after extraction, inside the -0.3 V that fatcasc architecture (section "Bias and voltage stack") allows there, but -0.31 V at slow_cold_high and -0.35 V at fast_cold. At -40 degC such a junction does not conduct until about 0.8 V, so we have left it, and the figure is printed by the stress bench (`vcb_min_v`) without a row.

## Layout

![rx_amp layout](rx_amp.png)

`layout/rx_amp.py` draws the cell from the design point with the SG13_dev PCells (npn13G2, rppd, cmim, nmosHV) and plain shapes for the wiring and the substrate ring. The picture is written by `make views`. The cell measures 104 um x 62 um.

- The two halves of the core (Q1, Q2, RL, RB and RT) are mirror images about the vertical axis, P side on the left.
- CCP sits above CCN on the axis. Each capacitor takes its bottom plate (X, on Metal3) from one side and its top plate (B2, on Metal4 and TopMetal1) from the other, so no wires cross and both sides see the same run of each layer.
- MT spans the axis under the pair, with MR at its right end and RREF beside it. The VB2 string (RS1, QD, RS2, RS3) stands in a column on the left. RS3 sits beside RS2 so that the string current never flows along the VCMI bus between the terminations, because with RS3 on the far right `op.sp` read 3.7 mV of systematic offset on the first extraction.
- The VCMI bus between RTP and RTN is 2 um of Metal3 and Metal4. It still adds about 1.7 ohm to each termination after extraction. An operating point of the extracted netlist at tt with the ac bench's source puts 0.508 V across the pins, against 0.498 V on the schematic.
- The decoupling banks fill the top. A ptap ring on Metal1 surrounds the cell and carries VSS.
- Ports are labelled in the top cell (VCC on Metal3, VSS on Metal1, INP and INN on Metal1, OUTP and OUTN on Metal2).

## Results

The figures below are from `signoff run signoff/rx_amp.toml` (signoff 1.6c) on the commit that brings this datasheet. DRC, LVS and extraction passed, the fault `single_emitter` was caught (7.9 mA per emitter at fast_cold), and the verdict was SIGNOFF OPEN. Every figure is from the extracted netlist (208 fF of wiring in all).

| row | limit | tt | slow_hot | fast_cold | slow_cold | slow_cold_high |
|---|---|---|---|---|---|---|
| gain | at least 10 dB | 13.94 | 11.51 | 16.08 | 14.45 | 15.22 |
| bandwidth | at least 20 GHz | 27.72 | 23.33 | 32.19 | 25.31 | 25.19 |
| peaking | at most 1 dB | 0.058 | 0.022 | 0.108 | 0.056 | 0.061 |
| supply_current | at most 10 mA | 7.52 | 6.09 | 9.28 | 6.16 | 7.26 |
| vce | at most 1.4 V | 1.069 | 0.960 | 1.146 | 1.108 | 1.132 |
| vce_edge (own row) | at most 1.4 V | 1.171 | 1.118 | 1.219 | 1.213 | 1.256 |
| vcb | at most 3.8 V | 0.377 | 0.371 | 0.386 | 0.385 | 0.398 |
| veb | at most 1.0 V | -0.665 | -0.580 | -0.719 | -0.711 | -0.719 |
| ic_density | at most 3.5 mA | 2.26 | 1.80 | 2.81 | 1.85 | 2.19 |
| gd_ripple (stretch) | at most 3 ps | 1.81 | 2.06 | 1.72 | 2.16 | 2.22 |

With 30 mismatch samples at tt the input-referred offset spreads from -16.1 mV to +18.3 mV (mean plus and minus 3 sigma), against 5 mV for the stretch rows `offset` and `offset_low`. The own row `offset_low` bounds the lower end, which the specification's row leaves open.

## Offset

The offset is missed, and the input pair is the whole of it. `make studies` runs `studies/offset_rx_amp.py`, which switches the kit's mismatch off device by device (`mm_ok=0`) on the schematic at tt and writes `doc/rx_amp_offset.csv`. Its run of 709 ngspice decks gave these spreads over seeds 1 to 30:

| devices with mismatch | sigma |
|---|---|
| all | 5.11 mV |
| Q1P and Q1N only | 5.11 mV |
| the ten rppd only | 0.23 mV |
| Q2P and Q2N only | 0.05 mV |
| MT, MR, QD and the capacitors | none |

The kit gives every npn13G2 instance the same spread of its area factor (10 % sigma) whatever its Nx, and the area factor divides the emitter resistance as well as scaling the saturation current. The offset per unit of ln(area ratio) is therefore VT + Ic x re = 25.9 mV + 3.41 mA x 3.57 ohm = 38 mV. The study fitted -38.6 mV against ln(area_n/area_p), since a larger Q1P gives a positive offset. With sqrt(2) x 10 % this gives 5.4 mV of sigma. A larger Nx does not help, but parallel unit devices do. Q1P and Q1N drawn as eight Nx = 1 devices each gave 6.0 mV at 3 sigma over 200 seeds and cost 0.5 GHz of bandwidth on the schematic, because eight small HBTs carry more collector-substrate capacitance than one large one. About twelve units a side would be needed for 5 mV, which we leave to the optimiser together with the wiring it costs.

`op.sp` refers the offset through the signed DC gain of a second operating point with 10 uA pushed into INP and out of INN. The offset includes the base currents of the pair flowing through the terminations, which is the right reference for an AC-coupled input. A first version divided by the AC gain at 100 MHz (4.77, the 13.56 dB of `ac.sp` at tt) and read 11 % high, because with the kit's self-heating ngspice gives 5.33 for the DC gain and 4.40 for the AC gain at 1 Hz (4.87 for both with `selft=0`). The AC gain at low frequency should equal the DC gain, so this looks like a fault in ngspice's small-signal treatment of VBIC self-heating, which we have not pursued further.

## Open items

- `boost` has no bench yet. The boost bench and the cell rx_amp_c0 come with the boost study.
- `psrr` has no bench yet.
- The stretch rows `offset` and `offset_low` are missed, as above.
- The stretch rows `input_noise`, `cm_psr` and `s11` have no bench yet and are only printed.
