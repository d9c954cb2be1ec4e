# Hand equations and device tables

fatcasc reasons about a block with hand equations fed by its own device tables, the way a gm/ID flow reasons about MOS. The tables are characterised from the kit's ngspice models by `fatcasc tables`. The equations turn a design point and a corner of the limits file into the figures that the benches measure, in well under a second, and every kind of figure is held to ngspice at one point or more by pytest.

## Device tables

`fatcasc tables` (`make tables`) runs the decks in `benches/tables/` through the batch runner, one run folder and one ngspice thread a job, and writes CSV into `data/`. Each file's first line names its generator. A full run took 103 s on six cores, and two full runs gave identical files. The npn13G2 table was last written alone, with its cold curves extended (`python3 -m fatcasc tables --only npn` on two cores, 2026-12-24), in 72 s, and that run has not been repeated.

| table | device and axes | values |
|---|---|---|
| `npn13g2.csv` | npn13G2 (le 0.9 um, we 0.07 um), HBT corners typ, wcs and bcs, -40, 27 and 125 degC, Nx 1, 2, 3, 4, 6, 8, 10 and 12, VCE 0.4 to 1.6 V in 0.3 V steps, collector current from 1 pA per emitter at -40 degC and from 1 nA at 27 and 125 degC up to 3 mA, at four points a decade | vbe, ib, beta and fT at the terminals; vbe, gm, go, rpi, Cpi, Cmu and CCS of the VBIC core; rb, re and rc at the device temperature; the overlap capacitances CBEO and CBCO |
| `sg13_hv_nmos.csv` | L 0.45, 0.5, 1 and 2 um, VDS 0.2 to 3.0 V, gm/ID in 0.5 S/A steps up to 25 S/A, corners tt, ss, ff, sf and fs, three temperatures | VGS, and ID, gds and Cgg per um of width, fT from the operating point |
| `sg13_lv_nmos.csv` | L 0.13, 0.2, 0.5 and 1 um, VDS 0.1 to 1.2 V, otherwise as above | as above |
| `rppd.csv` | w 0.5 to 8 um, l 0.5 to 32 um, RES corners, three temperatures, 0.1 V across | resistance |
| `cap_cmim.csv` | squares of 0.5 to 30 um, CAP corners, 27 degC | capacitance at 1 MHz |

The npn13G2 rows hold the self-heated operating point at the row's terminal VCE and ambient temperature, because the kit's card self-heats. The deck lowers gmin to 1e-15 S, because at 1 V of VCE the default junction shunts carry about 3 pA, as much as the device on the first cold rows. Above 1 nA this moves VBE by under 0.2 mV, but the base current of the lowest rows changes by far more, because the shunts had carried most of it. The operating-point values of the inner VBIC transistor lie behind re, rb and rc, so Cpi (cbe + cbex), Cmu (cbc + cbcx + cbep), CCS (cbcp) and gm are core values, and the equations place rb, re, rc and the overlaps around them. fT is measured at the terminals, from the short-circuit current gain with the collector AC-shorted.

A lookup interpolates in log current and linear VCE (linear gm/ID, VDS and log L for MOS, linear length for rppd, area for cmim). A query outside a table's range, an unknown corner, temperature, Nx or width, a missing file or column and a garbled number each raise `TableError`. Nothing is extrapolated or clamped. The cold curves start three decades lower because the off Q1 carries 8 to 12 pA per emitter at the cold corners with 400 mV on the pins, the edge bench's settled baseline (design review case 23). Where an equation needs a device below the table (the same device carries 0.63 nA per emitter at tt), `amp.npn_at` continues the table's first row along exp(VBE/(NF VT)) with the card's NF of 1.018, and says so.

`tests/test_tables.py` compares table rows with ngspice decks of its own, written apart from the generator. At wcs, 125 degC, Nx = 4, 0.4 mA and 1.3 V the npn13G2 row's VBE is within 0.001 mV and gm within 0.001 %, and at wcs, -40 degC, Nx = 8, 25.3 pA (3.2 pA per emitter) and 1.0 V within 0.02 mV and 0.1 % of a DC sweep with the same gmin. At the first point its base current, Cpi, Cmu, CCS, rpi, rb and re are within 2 % of the operating-point values and the card's temperature law, and its rc, CBEO and CBCO are within 1 %. The hv_nmos row at ss, 125 degC, L = 1 um, 2 V and gm/ID = 8 and the lv_nmos row at ff, -40 degC, L = 0.2 um, 0.6 V and gm/ID = 12 are within 0.001 % in ID/W, gm, gds and Cgg. The rppd table gives 6750 ohm for RREF (w = 1 um, l = 26 um) against 6790 ohm by hand from the sheet and head resistances, and the cmim table gives 151.6 fF for a 10 um square, exactly the hand value from the area and edge capacitances.

## Equations

- `hbt.py` builds the hybrid-pi of one npn13G2 from a table row and folds rb, re, rpi, Cpi and CBEO into the transconductance and base admittance seen at the terminals, with the collector at AC ground.
- `boost.py` holds equation (3) of the gm-boosted cascode paper (Section II) as written, gm_eff = (1 + 2RCs)/(1 + RCs) gm2, and an extended form. In the extended form the base node of Q2 also carries Cmu2, CBCO, the wiring, the base admittance of Q2 and the coupling to the opposite emitter, and Cmu2 ends on the inner collector behind rc. With those terms removed it reduces to equation (3). At the design point R/(β + 1) adds to 1/gm2 at low frequency and Cpi2 divides C at high frequency (review finding 1).
- `amp.py` also gives the PSRR at 1 MHz on a 3-sigma skew of Q1P's area and RLP in both signs, keeping the worse, and the noise figure of the pair at one frequency. The PSRR takes the tail's supply slope from the DC stack and splits it between Q1P and Q1N by their terminal resistances at the skewed currents (a device of area a at current I acts as the nominal device at I/a with its resistances divided by a). The noise figure sums the termination, Q1's base shot noise, rbx + rbi + rbp + re, Q1's collector shot noise and RL, each referred to the 50 ohm source of one side. The mismatch spreads come from the kit's cards: 10 % of area for every npn13G2, 1 % over the square root of the area in um2 for cap_cmim, and the three r3_cmc terms of rppd diluted by the heads.
- `mirror.py` solves the reference through RREF into the diode MR on the hv_nmos table, and takes the tail from MT at the same VGS and its own VDS, which is the tail node voltage.
- `amp.py` solves the DC stack of rx_amp at a corner (string, divider, terminations, mirror, pair, catchers, floor resistors and cascode, with the base currents), with no signal, with the largest input held as DC (0.2 V across the pins) and at any other input such as the edge bench's 400 mV baseline. It gives the supply current, the current per emitter, the floor currents and every node and junction voltage. The floor resistors RFP and RFN take their current (73 uA a side at tt) from the tail, so the half circuit feeds Q1 with half of MT's current less the catcher and the floor current, and puts RFP across the cascode emitter node. Its small-signal part solves one side as a six-node circuit at each frequency (INP, XP, B2P, OUTN and the inner collectors of Q1 and Q2) and reads the gain at 100 MHz, the bandwidth and the peaking from that response with the same definitions as `benches/ac.sp`. The three node time constants are read from each node's own impedance at 20 GHz.
- `amp.edge_vce` gives the peak VCE of any HBT at the edge after a settled run (section "The edge after a settled run").
- `fatcasc/figures.py` holds the bandwidth finder, the peaking figure and the worst-corner pick that the equations use.

## Comparisons with ngspice

Each figure below was made by the named test or study on the committed design point, with the floor resistors, and tables (pytest and `python3 studies/equations_rx_amp.py`, run on 2026-12-24). The bands were set before the comparison was run, each tight enough to catch a factor of 2 or a swapped sign.

| figure | hand or table | ngspice | band | run |
|---|---|---|---|---|
| gm at 10 uA, Nx = 2, typ, 27 degC, against Ic/VT | 0.975 Ic/VT | | 5 % (NF = 1.018 accounts for 1.8 %) | `tests/test_tables.py` |
| fT at 1.12 mA, Nx = 2, against the core gm/(2π(Cpi + Cmu)) with (re + rc) Cmu added | 256.2 GHz | 265.0 GHz expected | 10 % | `tests/test_tables.py` |
| equation (3), fixture (Nx = 2, 3.5 mA, R = 200 ohm, C = 5 pF), at 1 MHz | 1.000 gm2 | 0.984 gm2 | 5 % | `tests/test_equation3.py` |
| the same at 10 GHz | 2.000 gm2 | 1.993 gm2 | 5 % | `tests/test_equation3.py` |
| terminal gm of the fixture's device at 1 GHz | 39.45 mS | 39.47 mS | 3 % | `tests/test_hbt.py` |
| extended form at the design point (Q2 Nx = 3, 3.41 mA, R = 2.53 kohm, C = 38.3 fF), 100 MHz to 30 GHz | | | 10 % | `tests/test_boost_extended.py` |
| floor current of RFP, tt | 72.7 uA | 72.7 uA | 3 % | `tests/test_boost_extended.py` |
| supply current, tt | 7.71 mA | 7.73 mA | 3 % | `tests/test_amp_stack.py` |
| tail, tt and fast_cold, with ngspice's tail node voltage | 6.810 and 8.419 mA | 6.830 and 8.471 mA | 3 % | `tests/test_mirror.py` |
| current per emitter with the input held, fast_cold | Q1P 1.039 mA, Q2P 2.793 mA | 1.045 mA, 2.810 mA | 5 % | `tests/test_amp_stack.py` |
| stack, every node and junction, no signal, held and at the 400 mV baseline, four extreme corners | | | 30 mV, worst 3.6 mV (VCE of Q2P at the 400 mV baseline at slow_cold_high, 0.7806 against 0.7770 V) | `tests/test_amp_stack.py` |
| gain, tt and slow_hot | 13.48 and 11.04 dB | 13.42 and 10.98 dB | 0.5 dB | `tests/test_amp_response.py` |
| bandwidth, tt and slow_hot | 28.28 and 24.12 GHz | 28.36 and 23.82 GHz | 20 % | `tests/test_amp_response.py` |
| bandwidth with 10 fF on each signal net, tt | 25.22 GHz | 25.38 GHz | 20 % | `tests/test_amp_response.py` |
| time constants of the input, cascode emitter and output nodes, tt | 1.92, 2.53 and 3.94 ps | 1.81, 2.44 and 3.99 ps | 20 % | `tests/test_amp_response.py` |
| peaking, tt | 0.000 dB | 0.059 dB | 0.25 dB | `tests/test_amp_response.py` |
| PSRR, Q1P area 1.3 and 0.7 alone, tt, no mismatch | 45.47 and 42.85 dB | 46.90 and 43.04 dB | 2 dB | `tests/test_amp_psrr_noise.py` |
| PSRR, RLP 3 sigma (1.24 %) alone, both signs, tt | 71.91 dB | 72.68 and 72.58 dB | 2 dB | `tests/test_amp_psrr_noise.py` |
| PSRR, Q1P and RLP 3 sigma, worse sign, tt, against the least of 30 mismatch samples | 43.21 dB | 47.05 dB | 6 dB | `tests/test_amp_psrr_noise.py` |
| spread of one rppd, 8 um x 1.6 um, against 200 samples | 0.414 % | 0.436 % | 15 % | `tests/test_amp_psrr_noise.py` (run of 2026-12-23, which the mend does not touch) |
| noise figure at 1 GHz, tt and slow_hot, against the noise bench | 6.28 and 7.77 dB | 6.45 and 8.05 dB | 1 dB | `tests/test_amp_psrr_noise.py` |
| peak VCE2 at the opposite bit from the held input (`peak_vce2`, `tests/cases/stack_edge.sp`), slow_cold_high | 1.154 V | 1.131 V | 30 mV | `tests/test_amp_stack.py` |
| peak VCE at the edge from the 400 mV baseline (`edge_vce`), against the edge bench's `vce_edge_v`, slow_cold_high | 1.202 V | 1.207 V | 30 mV | `tests/test_amp_stack.py` |
| the whole-tail bound of `peak_vce2`, every corner, against the edge bench's `vce_edge_v` | 1.292 to 1.371 V | 1.108 to 1.207 V | must lie above | `tests/test_amp_stack.py` |
| PSRR on the 3-sigma skew, tt: the equation against the optimiser's skewed schematic in the psrr bench | 43.21 dB | 43.36 dB | 2 dB | `tests/test_optimise.py` |

Equation (3) as written misses at the design point, as review finding 1 predicts. ngspice reads 0.79 of it at 100 MHz and 0.65 at 10 GHz. The extended form is within 2.0 % to 4.0 % of ngspice from 100 MHz to 30 GHz. Below about 100 MHz the kit's self-heating adds an electro-thermal term to ngspice's AC result (the thermal time constant is a few nanoseconds), which operating-point values do not carry, so the comparison starts there.

The sum of the three time constants gives 18.9 GHz at tt against 28.2 GHz from the response, because the poles lie far apart and the boost's zero cancels part of the cascode emitter's pole. The datasheet's first hand estimate at slow_hot (20.7 GHz against 24.3 GHz) came from such a sum, and the response now reads 24.0 GHz against ngspice's 23.8 GHz.

## Across the corners

`python3 studies/equations_rx_amp.py` (`make studies`) prints the equations' figures beside the ac and op benches on the schematic at each corner of the limits file. Its run of 2026-12-24, on the point with the floor resistors:

| corner | gain, hand / ngspice | bandwidth, hand / ngspice | peaking, hand / ngspice | supply current, hand / ngspice | time constants (input / emitter / output) | current per emitter, held | VCE2, held |
|---|---|---|---|---|---|---|---|
| tt | 13.46 / 13.42 dB | 28.29 / 28.36 GHz | 0.000 / 0.059 dB | 7.71 / 7.73 mA | 1.92 / 2.53 / 3.94 ps | 2.25 (Q2P) mA | 0.914 V |
| slow_hot | 11.03 / 10.98 dB | 24.13 / 23.82 GHz | 0.000 / 0.024 dB | 6.24 / 6.26 mA | 2.02 / 3.11 / 4.34 ps | 1.78 (Q2P) mA | 0.816 V |
| fast_cold | 15.63 / 15.56 dB | 32.38 / 32.99 GHz | 0.000 / 0.107 dB | 9.49 / 9.54 mA | 1.82 / 2.17 / 3.58 ps | 2.79 (Q2P) mA | 0.991 V |
| slow_cold | 14.02 / 13.97 dB | 25.89 / 25.84 GHz | 0.000 / 0.056 dB | 6.31 / 6.34 mA | 2.02 / 2.71 / 4.30 ps | 1.83 (Q2P) mA | 0.974 V |
| slow_cold_high | 14.81 / 14.77 dB | 25.63 / 25.68 GHz | 0.000 / 0.062 dB | 7.43 / 7.46 mA | 2.09 / 2.73 / 4.31 ps | 2.17 (Q2P) mA | 0.995 V |

Only tt and slow_hot of these are held to bands by pytest. The others agree as closely, within 0.07 dB and 1.9 %. VCE2 held is now the off cascode's, which carries the floor current.

The same run gives the PSRR on the 3-sigma skew of the worse sign against the least of signoff's 30 mismatch samples on the schematic, and the noise figure at 1 GHz against the noise bench:

| corner | PSRR, 3-sigma skew by hand / least of 30 samples | noise figure at 1 GHz, hand / ngspice |
|---|---|---|
| tt | 43.21 (-) / 47.05 dB | 6.28 / 6.45 dB |
| slow_hot | 41.42 (-) / 45.55 dB | 7.77 / 8.05 dB |
| fast_cold | 44.44 (-) / 48.31 dB | 5.18 / 5.21 dB |
| slow_cold | 43.54 (-) / 47.69 dB | 5.36 / 5.83 dB |
| slow_cold_high | 43.87 (-) / 48.18 dB | 5.26 / 5.74 dB |

The skew sits 3.8 to 4.3 dB below the least sample at every corner. The noise figure reads low by up to 0.48 dB at the cold corners. pytest holds the PSRR at tt and the noise figure at tt and slow_hot.

## The edge after a settled run

The edge bench (`benches/edge.sp`) holds the pins at each baseline that the input coupling leaves, from 0 to 400 mV in both signs, as an operating point, and then steps them by 400 mV in 15 ps. `amp.edge_vce` solves its largest baseline. It starts from the hand stack at 400 mV across the pins and solves the signal nodes in time (pins, tail, emitter nodes, cascode bases and outputs) behind the bench's floating 50 ohm source. Q1 and Q2 carry their core current, beta and cpi along the npn table, with rb and re outside the core, and the other junctions are capacitances at the held state. MT is a constant current with 0.40 fF of drain capacitance per um of width (cjd + cgdol from its operating point, 0.40 to 0.42 fF per um over the corners), and VB2, VK and VCMI are held.

During the step the tail follows the falling pin, and the tail's capacitance takes much of the tail current, so the pair's current falls. The emitter nodes then rise together with the cascode bases, because each base follows the opposite emitter node through CC, and the off side's Q1 sees its emitter node high and the tail low at the end of the step. The on side's Q2 peaks some 20 ps later, when the pair recovers and pulls the bases down. In ngspice the off Q1 sets the bench's figure at every corner but slow_hot, where Q2P at the 350 mV baseline sets it.

The run of 2026-12-24 (`tests/test_amp_stack.py`, the edge bench on the schematic):

| corner | edge bench `vce_edge_v` | `edge_vce` | device | off Q1 by hand | on Q2 by hand |
|---|---|---|---|---|---|
| tt | 1.127 V | 1.124 V | Q1N | 1.124 V | 1.122 V |
| slow_hot | 1.108 V | 1.153 V | Q2P | 1.075 V | 1.153 V |
| fast_cold | 1.154 V | 1.148 V | Q1N | 1.148 V | 1.060 V |
| slow_cold | 1.182 V | 1.178 V | Q1N | 1.178 V | 1.142 V |
| slow_cold_high | 1.207 V | 1.202 V | Q1N | 1.202 V | 1.147 V |

The off Q1 reads 3 to 6 mV below the bench at the four corners where it sets it. The on Q2 reads high, by 78 mV at tt and 65 mV at slow_hot against the bench's Q2P at the same baseline (1.045 and 1.088 V), because the model's bases fall faster and further after the step than in ngspice. We have not found which of the parts left out holds them. At slow_hot this puts the estimate 45 mV above the bench, a listed miss of the 30 mV band in `tests/test_amp_stack.py`. The estimate lies below the bench at four corners, so the optimiser's screen does not prune on it (design review case 23) and judges `vce_edge` on the whole-tail bound of `peak_vce2`, which lies 122 to 227 mV above the bench at every corner. The row `fatcasc:stack_peak` stays pending until the estimate lies at or above the bench at every corner.

## Limits of the equations

- `amp.edge_vce` solves the 400 mV baseline only, and leaves out quasi-saturation, the substrate network, MT's output conductance and the motion of VB2, VK, VCMI and MT's gate. It takes about 0.7 s a corner for both signs, so the screen would not afford it on every trial.
- The older formula of fatcasc architecture, VBE2 at the held off current plus the dip C/(C + Cpi2 + Cmu2) of the emitter swing (`peak_vce2`), now meets the opposite bit from the held input within 30 mV at slow_cold_high (1.154 V against 1.131 V), because the off cascode carries the floor current. Before the floor resistors it read 1.145 V against 1.300 V.
- The small-signal model leaves out self-heating. Its response never rises, so peaking is always zero, while ngspice reads 0.02 to 0.11 dB from the electro-thermal term. The 0.25 dB band would not catch a real peak smaller than that.
- The response also leaves out output conductance, quasi-saturation, the body capacitance of rppd and wiring beyond the allowance. The substrate network behind CCS (Rsub and Csub of the npn13G2 subcircuit) is copied from the kit's card into `amp.py`.
- The PSRR holds the low end of the row's band only. Above about 100 MHz the mirror's gate capacitance filters the reference's ripple, and after extraction most samples have their least at 1 GHz, where the layout's asymmetry and the capacitive paths through CB2 and CCM set it (rx_amp datasheet, section "Supply rejection"). CCP's skew has no term, because it carries no supply current at 1 MHz, and ngspice puts its 3-sigma skew alone at 139 dB.
- The noise figure leaves out the cascode, RB and the tail (0.02 of the noise factor at tt in ngspice), the correlation of the base and collector noise, and the collector shot noise that reaches the base above fT / beta. Its base resistances read 11 % below ngspice's contributions.
- One stack takes about 0.2 s, most of it in table lookups. Within `amp.remembered()` each operating point is solved once, so the optimiser's screen takes about 2.4 s a trial over the five corners, far from the microseconds of fatcasc architecture (section "Flow") but well under the re-check's ngspice time.
