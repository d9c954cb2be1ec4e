# Hand equations and device tables

fatcasc reasons about a block with hand equations fed by its own device tables, the way a gm/ID flow reasons about MOS. The tables are characterised from the kit's ngspice models by `fatcasc tables`. The equations turn a design point and a corner of the limits file into the figures that the benches measure, in well under a second, and every kind of figure is held to ngspice at one point or more by pytest.

## Device tables

`fatcasc tables` (`make tables`) runs the decks in `benches/tables/` through the batch runner, one run folder and one ngspice thread a job, and writes CSV into `data/`. Each file's first line names its generator. The last run took 103 s on six cores, and two runs gave identical files.

| table | device and axes | values |
|---|---|---|
| `npn13g2.csv` | npn13G2 (le 0.9 um, we 0.07 um), HBT corners typ, wcs and bcs, -40, 27 and 125 degC, Nx 1, 2, 3, 4, 6, 8, 10 and 12, VCE 0.4 to 1.6 V in 0.3 V steps, collector current 1 nA to 3 mA per emitter at four points a decade | vbe, ib, beta and fT at the terminals; vbe, gm, go, rpi, Cpi, Cmu and CCS of the VBIC core; rb, re and rc at the device temperature; the overlap capacitances CBEO and CBCO |
| `sg13_hv_nmos.csv` | L 0.45, 0.5, 1 and 2 um, VDS 0.2 to 3.0 V, gm/ID in 0.5 S/A steps up to 25 S/A, corners tt, ss, ff, sf and fs, three temperatures | VGS, and ID, gds and Cgg per um of width, fT from the operating point |
| `sg13_lv_nmos.csv` | L 0.13, 0.2, 0.5 and 1 um, VDS 0.1 to 1.2 V, otherwise as above | as above |
| `rppd.csv` | w 0.5 to 8 um, l 0.5 to 32 um, RES corners, three temperatures, 0.1 V across | resistance |
| `cap_cmim.csv` | squares of 0.5 to 30 um, CAP corners, 27 degC | capacitance at 1 MHz |

The npn13G2 rows hold the self-heated operating point at the row's terminal VCE and ambient temperature, because the kit's card self-heats. The operating-point values of the inner VBIC transistor lie behind re, rb and rc, so Cpi (cbe + cbex), Cmu (cbc + cbcx + cbep), CCS (cbcp) and gm are core values, and the equations place rb, re, rc and the overlaps around them. fT is measured at the terminals, from the short-circuit current gain with the collector AC-shorted.

A lookup interpolates in log current and linear VCE (linear gm/ID, VDS and log L for MOS, linear length for rppd, area for cmim). A query outside a table's range, an unknown corner, temperature, Nx or width, a missing file or column and a garbled number each raise `TableError`. Nothing is extrapolated or clamped. Where an equation needs a device below the table (the catchers carry 0.15 nA per emitter at fast_cold with no signal), `amp.npn_at` continues the table's first row along exp(VBE/(NF VT)) with the card's NF of 1.018, and says so.

`tests/test_tables.py` compares table rows with ngspice decks of its own, written apart from the generator. At wcs, 125 degC, Nx = 4, 0.4 mA and 1.3 V the npn13G2 row's VBE is within 0.001 mV and gm within 0.001 %, its base current, Cpi, Cmu, CCS, rpi, rb and re are within 2 % of the operating-point values and the card's temperature law, and its rc, CBEO and CBCO are within 1 %. The hv_nmos row at ss, 125 degC, L = 1 um, 2 V and gm/ID = 8 and the lv_nmos row at ff, -40 degC, L = 0.2 um, 0.6 V and gm/ID = 12 are within 0.001 % in ID/W, gm, gds and Cgg. The rppd table gives 6750 ohm for RREF (w = 1 um, l = 26 um) against 6790 ohm by hand from the sheet and head resistances, and the cmim table gives 151.6 fF for a 10 um square, exactly the hand value from the area and edge capacitances.

## Equations

- `hbt.py` builds the hybrid-pi of one npn13G2 from a table row and folds rb, re, rpi, Cpi and CBEO into the transconductance and base admittance seen at the terminals, with the collector at AC ground.
- `boost.py` holds equation (3) of the gm-boosted cascode paper (Section II) as written, gm_eff = (1 + 2RCs)/(1 + RCs) gm2, and an extended form. In the extended form the base node of Q2 also carries Cmu2, CBCO, the wiring, the base admittance of Q2 and the coupling to the opposite emitter, and Cmu2 ends on the inner collector behind rc. With those terms removed it reduces to equation (3). At the design point R/(β + 1) adds to 1/gm2 at low frequency and Cpi2 divides C at high frequency (review finding 1).
- `amp.py` also gives the PSRR at 1 MHz on a 3-sigma skew of Q1P's area and RLP in both signs, keeping the worse, and the noise figure of the pair at one frequency. The PSRR takes the tail's supply slope from the DC stack and splits it between Q1P and Q1N by their terminal resistances at the skewed currents (a device of area a at current I acts as the nominal device at I/a with its resistances divided by a). The noise figure sums the termination, Q1's base shot noise, rbx + rbi + rbp + re, Q1's collector shot noise and RL, each referred to the 50 ohm source of one side. The mismatch spreads come from the kit's cards: 10 % of area for every npn13G2, 1 % over the square root of the area in um2 for cap_cmim, and the three r3_cmc terms of rppd diluted by the heads.
- `mirror.py` solves the reference through RREF into the diode MR on the hv_nmos table, and takes the tail from MT at the same VGS and its own VDS, which is the tail node voltage.
- `amp.py` solves the DC stack of rx_amp at a corner (string, divider, terminations, mirror, pair, catchers and cascode, with the base currents), with no signal and with the largest input held as DC (0.2 V across the pins). It gives the supply current, the current per emitter and every node and junction voltage. Its small-signal part solves one side as a six-node circuit at each frequency (INP, XP, B2P, OUTN and the inner collectors of Q1 and Q2) and reads the gain at 100 MHz, the bandwidth and the peaking from that response with the same definitions as `benches/ac.sp`. The three node time constants are read from each node's own impedance at 20 GHz.
- `fatcasc/figures.py` holds the bandwidth finder, the peaking figure and the worst-corner pick that the equations use.

## Comparisons with ngspice

Each figure below was made by the named test or study on the committed design point and tables (pytest and `python3 studies/equations_rx_amp.py`, run on 2026-12-23). The bands were set before the comparison was run, each tight enough to catch a factor of 2 or a swapped sign.

| figure | hand or table | ngspice | band | run |
|---|---|---|---|---|
| gm at 10 uA, Nx = 2, typ, 27 degC, against Ic/VT | 0.975 Ic/VT | | 5 % (NF = 1.018 accounts for 1.8 %) | `tests/test_tables.py` |
| fT at 1.12 mA, Nx = 2, against the core gm/(2π(Cpi + Cmu)) with (re + rc) Cmu added | 256.2 GHz | 265.0 GHz expected | 10 % | `tests/test_tables.py` |
| equation (3), fixture (Nx = 2, 3.5 mA, R = 200 ohm, C = 5 pF), at 1 MHz | 1.000 gm2 | 0.984 gm2 | 5 % | `tests/test_equation3.py` |
| the same at 10 GHz | 2.000 gm2 | 1.993 gm2 | 5 % | `tests/test_equation3.py` |
| terminal gm of the fixture's device at 1 GHz | 39.45 mS | 39.47 mS | 3 % | `tests/test_hbt.py` |
| extended form at the design point (Q2 Nx = 3, 3.41 mA, R = 2.53 kohm, C = 38.3 fF), 100 MHz to 30 GHz | | | 10 % | `tests/test_boost_extended.py` |
| supply current, tt | 7.70 mA | 7.73 mA | 3 % | `tests/test_amp_stack.py` |
| tail, tt and fast_cold, with ngspice's tail node voltage | 6.804 and 8.417 mA | 6.825 and 8.468 mA | 3 % | `tests/test_mirror.py` |
| current per emitter with the input held, fast_cold | Q1P 1.059 mA, Q2P 2.823 mA | 1.066 mA, 2.840 mA | 5 % | `tests/test_amp_stack.py` |
| stack, every node and junction, no signal and held, four extreme corners | | | 30 mV, worst 3.6 mV (VCE of Q2P held at slow_cold_high, 0.7809 against 0.7773 V) | `tests/test_amp_stack.py` |
| gain, tt and slow_hot | 13.59 and 11.16 dB | 13.55 and 11.11 dB | 0.5 dB | `tests/test_amp_response.py` |
| bandwidth, tt and slow_hot | 28.18 and 24.01 GHz | 28.33 and 23.79 GHz | 20 % | `tests/test_amp_response.py` |
| bandwidth with 10 fF on each signal net, tt | 25.14 GHz | 25.35 GHz | 20 % | `tests/test_amp_response.py` |
| time constants of the input, cascode emitter and output nodes, tt | 1.93, 2.54 and 3.94 ps | 1.83, 2.43 and 3.99 ps | 20 % | `tests/test_amp_response.py` |
| peaking, tt | 0.000 dB | 0.059 dB | 0.25 dB | `tests/test_amp_response.py` |
| PSRR, Q1P area 1.3 and 0.7 alone, tt, no mismatch | 45.60 and 42.97 dB | 46.76 and 42.97 dB | 2 dB | `tests/test_amp_psrr_noise.py` |
| PSRR, RLP 3 sigma (1.24 %) alone, both signs, tt | 72.04 dB | 72.82 and 72.71 dB | 2 dB | `tests/test_amp_psrr_noise.py` |
| PSRR, Q1P and RLP 3 sigma, worse sign, tt, against the least of 30 mismatch samples | 43.34 dB | 46.99 dB | 6 dB | `tests/test_amp_psrr_noise.py` |
| spread of one rppd, 8 um x 1.6 um, against 200 samples | 0.414 % | 0.436 % | 15 % | `tests/test_amp_psrr_noise.py` |
| noise figure at 1 GHz, tt and slow_hot, against the noise bench | 6.27 and 7.75 dB | 6.43 and 8.03 dB | 1 dB | `tests/test_amp_psrr_noise.py` |
| peak VCE2 at the first opposite bit after a long run, slow_cold_high and fast_cold, against the stress bench's `vce_edge_v` | 1.326 and 1.255 V | 1.299 and 1.271 V | 30 mV | `tests/test_amp_stack.py` |
| the whole-tail bound of that peak, every corner, against the same figure | 1.357 to 1.438 V | 1.245 to 1.304 V | must lie above | `tests/test_amp_stack.py` |
| PSRR on the 3-sigma skew, tt: the equation against the optimiser's skewed schematic in the psrr bench | 43.34 dB | 43.29 dB | 2 dB | `tests/test_optimise.py` |

Equation (3) as written misses at the design point, as review finding 1 predicts. ngspice reads 0.79 of it at 100 MHz and 0.65 at 10 GHz. The extended form is within 2.0 % to 4.0 % of ngspice from 100 MHz to 30 GHz. Below about 100 MHz the kit's self-heating adds an electro-thermal term to ngspice's AC result (the thermal time constant is a few nanoseconds), which operating-point values do not carry, so the comparison starts there.

The sum of the three time constants gives 18.9 GHz at tt against 28.2 GHz from the response, because the poles lie far apart and the boost's zero cancels part of the cascode emitter's pole. The datasheet's first hand estimate at slow_hot (20.7 GHz against 24.3 GHz) came from such a sum, and the response now reads 24.0 GHz against ngspice's 23.8 GHz.

## Across the corners

`python3 studies/equations_rx_amp.py` (`make studies`) prints the equations' figures beside the ac and op benches on the schematic at each corner of the limits file. Its run of 2026-12-23:

| corner | gain, hand / ngspice | bandwidth, hand / ngspice | peaking, hand / ngspice | supply current, hand / ngspice | time constants (input / emitter / output) | current per emitter, held | VCE2, held |
|---|---|---|---|---|---|---|---|
| tt | 13.59 / 13.55 dB | 28.19 / 28.33 GHz | 0.000 / 0.059 dB | 7.70 / 7.73 mA | 1.93 / 2.54 / 3.94 ps | 2.27 (Q2P) mA | 0.859 V |
| slow_hot | 11.16 / 11.11 dB | 24.02 / 23.79 GHz | 0.000 / 0.024 dB | 6.23 / 6.25 mA | 2.03 / 3.12 / 4.34 ps | 1.80 (Q2P) mA | 0.787 V |
| fast_cold | 15.75 / 15.67 dB | 32.29 / 32.97 GHz | 0.000 / 0.108 dB | 9.49 / 9.54 mA | 1.83 / 2.18 / 3.58 ps | 2.82 (Q2P) mA | 0.910 V |
| slow_cold | 14.11 / 14.07 dB | 25.81 / 25.82 GHz | 0.000 / 0.056 dB | 6.30 / 6.33 mA | 2.03 / 2.72 / 4.30 ps | 1.86 (Q2P) mA | 0.903 V |
| slow_cold_high | 14.92 / 14.88 dB | 25.55 / 25.66 GHz | 0.000 / 0.062 dB | 7.42 / 7.45 mA | 2.10 / 2.74 / 4.31 ps | 2.19 (Q2P) mA | 0.922 V |

Only tt and slow_hot of these are held to bands by pytest. The others agree as closely, within 0.08 dB and 2.1 %.

The same run gives the PSRR on the 3-sigma skew of the worse sign against the least of signoff's 30 mismatch samples on the schematic, and the noise figure at 1 GHz against the noise bench:

| corner | PSRR, 3-sigma skew by hand / least of 30 samples | noise figure at 1 GHz, hand / ngspice |
|---|---|---|
| tt | 43.34 (-) / 46.99 dB | 6.27 / 6.43 dB |
| slow_hot | 41.56 (-) / 45.95 dB | 7.75 / 8.03 dB |
| fast_cold | 44.56 (-) / 48.09 dB | 5.17 / 5.20 dB |
| slow_cold | 43.66 (-) / 43.31 dB | 5.35 / 5.82 dB |
| slow_cold_high | 43.99 (-) / 47.99 dB | 5.25 / 5.73 dB |

The skew sits within 4.4 dB of the least sample at every corner, and below it at all but slow_cold, where one sample of 30 falls 0.35 dB under it. The noise figure reads low by up to 0.48 dB at the cold corners. pytest holds the PSRR at tt and the noise figure at tt and slow_hot.

## Limits of the equations

- The first opposite bit after a long run is estimated by `amp.edge_vce2`, a charge balance of the emitter nodes and the cascode bases over the bench's 20 ps edge, with RB refilling the bases through the network's own modes. It takes the larger of two cases: a long run held as DC followed by the opposite bit (cases 3 and 4 of `benches/stress.sp`), and a step back to the centre from a held bit (cases 5 and 6). At slow_cold_high the first case sets the bench's figure, and the estimate reads 1.326 V against 1.299 V, inside the 30 mV of fatcasc architecture (section "Bias and voltage stack"). Part of that agreement is two errors that cancel, because the base steps are overstated by the refill while OUTN, still 39 mV short of VCC at the peak, is taken at VCC. The second case reads 68 mV low at tt and 96 mV low at slow_hot, because the bench lets the off side creep for 1 ns only and the charge arrives after the edge rather than over it, and 36 mV high at slow_cold. These three corners stay as listed misses in `tests/test_amp_stack.py`.
- The older formula of fatcasc architecture, VBE2 at the held off current plus the dip C/(C + Cpi2 + Cmu2) of the emitter swing, reads 1.145 V at slow_cold_high (`peak_vce2`), because in the transient the base dips while Q2 still carries the tail. Its bound with the emitter at its whole-tail level and the collector at VCC lies 60 to 140 mV above the bench at every corner, so the optimiser's screen prunes on that bound and not on the estimate (design review case 23). The row `fatcasc:stack_peak` stays in `signoff/pending` until the estimate holds at every corner.
- The small-signal model leaves out self-heating. Its response never rises, so peaking is always zero, while ngspice reads 0.02 to 0.11 dB from the electro-thermal term. The 0.25 dB band would not catch a real peak smaller than that.
- The response also leaves out output conductance, quasi-saturation, the body capacitance of rppd and wiring beyond the allowance. The substrate network behind CCS (Rsub and Csub of the npn13G2 subcircuit) is copied from the kit's card into `amp.py`.
- The PSRR holds the low end of the row's band only. Above about 100 MHz the mirror's gate capacitance filters the reference's ripple, and after extraction most samples have their least at 1 GHz, where the layout's asymmetry and the capacitive paths through CB2 and CCM set it (rx_amp datasheet, section "Supply rejection"). CCP's skew has no term, because it carries no supply current at 1 MHz, and ngspice puts its 3-sigma skew alone at 139 dB.
- The noise figure leaves out the cascode, RB and the tail (0.02 of the noise factor at tt in ngspice), the correlation of the base and collector noise, and the collector shot noise that reaches the base above fT / beta. Its base resistances read 11 % below ngspice's contributions.
- One stack takes about 0.2 s, most of it in table lookups. Within `amp.remembered()` each operating point is solved once, so the optimiser's screen takes about 2.4 s a trial over the five corners, far from the microseconds of fatcasc architecture (section "Flow") but well under the re-check's ngspice time.
