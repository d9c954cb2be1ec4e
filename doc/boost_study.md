# Boost study of rx_amp

We repeat the experiment of the gm-boosted cascode paper (Section II, Fig. 2) on rx_amp. The coupling capacitance C of CCP and CCN is swept alone and the bandwidth from the source is compared with that of rx_amp_c0, the same cell with both capacitors and their wires left out. The boost is 100 (BW / BW(C = 0) - 1), as `benches/boost.sp` prints it for the specification's `boost` row. Both cells sit in one deck with the same source (50 ohm and 1 uF per side) and the same 50 fF load per side.

![Bandwidth against C](boost_study.png)

`fatcasc sweep boost --jobs 4` made the picture and `boost_study.csv`. It was run on 2026-12-23 on the tree of the commit that adds this note, with the design point of `designs/rx_amp.toml` (CCP and CCN 5 um square, 38.3 fF at the typical corner). The run has three parts:

- The schematic at tt and slow_hot, with C at 12 log-spaced values from 0.5 fF to four times the design value, plus the design value and its tenth. Every other element is unchanged. C is set by the square side that gives it in the cap_cmim table at the typical corner. The wcs plates of slow_hot give about 10 % more, which amp.py takes into account.
- The extracted rx_amp and rx_amp_c0 at the design point, from `signoff extract`, at the same two corners.
- A plain cascode at equal current for comparison (rx_amp_tied). It is the same cell with C and RB left out and each base of Q2 on the decoupled VB2. It is a diagnostic of this study and not the sized rival that the plan calls rx_amp_cascode.

The dashed curve is amp.py's six-node response with the coupling set to each C. It is computed on the DC stack's operating point from the device tables.

## Result

| corner | boost at C, ngspice / amp.py | boost at C/10 | boost, extracted | bandwidth at C | plain cascode | rx_amp against it |
|---|---|---|---|---|---|---|
| tt | 49.8 / 47.5 % | 13.7 % | 53.9 % | 28.33 GHz | 32.51 GHz | -12.8 % |
| slow_hot | 52.4 / 50.0 % | 14.7 % | 56.2 % | 23.79 GHz | 27.96 GHz | -14.9 % |

The boost of 15 % is reachable, and the present design point reaches it with wide margin. The go or no-go step at tt and slow_hot is therefore a go, and no attempt to re-size was needed. After extraction the `boost` row holds at all five corners of the specification, from 53.0 % at fast_cold to 57.5 % (`signoff run signoff/rx_amp.toml` on the same tree). Both cells drew 7.73 mA at tt and 6.25 mA at slow_hot in the op bench, so the comparison with the plain cascode is at equal current.

The boost rises steeply from 2 fF to 20 fF and then flattens. The bandwidth at four times the design value is still 6.9 % (tt) and 7.3 % (slow_hot) above that at the design value, so the design point does not lie on the 2 % plateau that the optimiser will aim for. amp.py follows ngspice within 1.0 % of bandwidth over the whole sweep at tt and within 2.5 % at slow_hot, where it reads high at small C. It reads the boost 2.3 points low at the design value at both corners.

The extracted boost is higher than the schematic's because the wiring slows rx_amp_c0 more than rx_amp. The extracted rx_amp_c0 reaches 17.69 GHz at tt against 18.91 GHz on the schematic. Its extracted netlist carries about 8 fF of wiring on each cascode emitter (3.5 fF to VSS, 2.2 fF to TAIL, 1.2 fF to the own side's B2 and 1.1 fF to the output), and the cascode emitter is the node that C relieves.

## Against a plain cascode

At equal current the plain cascode with its bases on VB2 is 12.8 % (tt) and 14.9 % (slow_hot) faster than rx_amp. So the boost over rx_amp_c0 says only that RB in series with the base of Q2 makes the C = 0 cell slow. It does not say that the cross-coupling beats the usual design. The base of Q2 behind C adds about 1/(2 pi fT C) to the emitter node's resistance, and the emitter node holds only a small part of the sum of time constants when the 50 fF load dominates. This agrees with the finding that the plan records for the first signed-off design point. Whether a sized rx_amp can lead a sized plain cascode is the question of the stretch row `lead_over_cascode` and the rival cell, which are not built yet.

## Faults

| fault | planted as | boost after extraction | caught |
|---|---|---|---|
| `coupling_same_side` | each capacitor on its own side's base, in the netlister and the layout script | -22.2 % to -28.9 % | yes, at all five corners |
| `coupling_tenth` | CCP and CCN drawn 1.545 um square (3.83 fF) | 16.8 % to 18.6 % | no |

`coupling_tenth` is a listed miss. On the schematic a tenth of C gives 13.7 % at tt and 14.7 % at slow_hot, under the row. After extraction the same cell gives 17.4 % at tt, 18.0 % at slow_hot and 16.8 % at fast_cold, the least. The slower extracted rx_amp_c0 accounts for all of it. The schematic rx_amp with a tenth of C, set against the extracted rx_amp_c0 in the same bench, gives 21.5 % at tt, 22.7 % at slow_hot and 20.4 % at fast_cold, since the wiring costs the C/10 cell some bandwidth as well. These three figures are from a probe run of `benches/boost.sp` on the sweep's C/10 netlist and the extracted rx_amp_c0, which is not committed. The capacitor wires of the design point add 0.75 fF from each cascode emitter to the opposite base and 0.4 fF to its own base in the extracted netlist, so they add only about 0.3 fF of net cross-coupling. The extracted figures of the fault are from `signoff sim signoff/rx_amp.toml boost` at each corner, on a clone of the commit that adds this note with the fault's patch applied and rebuilt by `make cells layout`. A smaller design C would catch the fault but would cost bandwidth at every corner, which is the weakening that the plan rules out, so the design point stays. The row `rx_amp:faults:coupling_tenth` in `signoff/pending` holds it open.

A C of a tenth of the design value could not be drawn before this study. The PCell's TopMetal1 is only 1.26 um wide on plates under 2.5 um, under TM1.a, and the two plates' straps came closer than TM1.b allows. The layout script now covers a small plate with a strap of the least width and spaces the plates by at least that width. The netlister's least plate side is now 1.145 um, since 1.14 um gives 1.2996 um2, under the 1.30 um2 of MIM.f. With these changes a 1.145 um, a 1.545 um and the 5 um design plate all pass DRC and LVS in `signoff run --only drc,lvs`, and the design point's GDS is unchanged.
