Design review findings
======================

The plan (fatcasc architecture) was reviewed twice before the first layout. The first review showed each
finding with a failing case, by hand or in ngspice. The second review found its cases by reading. Case 1 was
then shown failing in ngspice here, and cases 2 and 3 hold by arithmetic only, because rx_th is not built. The
table gives our fix, the test or run that covers it, and whether that test exists in this repository
yet. A finding whose test does not exist is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - 1
     - Equation (3) of the gm-boosted cascode paper (Section II) misses ngspice at the amplifier's own
       operating point (0.613 gm2 at 1 MHz with R = 10 kohm, 0.84 to 1.73 gm2 at 10 GHz), so a dropped 2
       fits better than the true equation.
     - high
     - Test equation (3) on a fixture inside its assumptions (Nx = 2, 3.5 mA, R = 200 ohm, C = 5 pF) at
       5 %, and hold an extended form with base loading to ngspice at the design point.
     - equation (3) test and extended-form test in pytest (``tests/test_equation3.py``,
       ``tests/test_boost_extended.py``), fault ``equation3_sign``
     - yes
   * - 2
     - The boost row is at risk with a matched input and 50 fF per side (+3.6 % to +13 %), and C/10 may
       still give nearly the full boost, so ``coupling_tenth`` may go uncaught.
     - high
     - Gain and bandwidth from the source. Boost study at tt and slow_hot before the optimiser is
       trusted, C kept at 21 fF or more and costed for area. The C = 0 cell is never weakened.
     - ``fatcasc sweep boost`` (the boost study), the boost row after extraction at all five corners, faults
       ``coupling_tenth`` and ``coupling_same_side``. ``coupling_tenth`` is not caught after extraction
       (17.9 % at the least) and stays open in ``signoff/pending``.
     - yes
   * - 3
     - ``stress.veb_max_v`` is about -0.8 V and ``ac.peaking_db`` about -1e-5 dB on a healthy circuit,
       and a lone maximum that is met only by being negative fails in signoff.
     - high
     - Both figures are listed in ``as_printed``. The AC sweep starts at exactly 100 MHz.
     - ``signoff run`` with the stress and ac benches at every corner; bench fixture tests in
       ``tests/test_benches.py`` on the ac stand-ins (peaking of a flat response within 0.01 dB of zero) and on
       the stress stand-in, whose ``veb_max_v`` of -0.45 V and every other printed figure are held to their
       set levels within 1 mV
     - yes
   * - 4
     - A fault patch to the design point alone leaves the schematic and GDS that signoff reads unchanged.
     - medium
     - signoff reads ``build/cells`` and ``build/gds``. Every design fault has
       ``build = "make cells layout"``, and ``cells/`` is checked by ``[[rebuilt]]``.
     - fault ``single_emitter`` in ``signoff run``
     - yes
   * - 5
     - Q2 passes BVCEO at the peak of the largest input (1.54 V at fast_cold against 1.20 V at DC).
     - high
     - Stack budgeted at the signal peak. QD makes VB2 track VCMI plus one VBE, VB2 and VCMI hang from
       VCC, and the tail takes the supply and VBE changes. slow_cold and slow_cold_high are locked
       corners.
     - stress bench at five corners; the equations' stack against an ngspice operating point within
       30 mV at the four extreme corners (``tests/test_amp_stack.py``)
     - yes
   * - 6
     - The tail rises 24 % at fast_cold and a long run puts all of it on one side, 4.35 mA per emitter
       with Nx = 2, above ICMAX.
     - medium
     - Row ``ic_density`` on the held input. Q2 has Nx = 3 (2.8 mA per emitter at fast_cold).
     - stress bench, fault ``single_emitter``
     - yes
   * - 7
     - A symmetric schematic has PSRR near 290 dB, so the optimiser cannot see the row.
     - medium
     - The optimiser and ``amp.py`` judge PSRR on a fixed 3-sigma skew of one side.
     - psrr bench with 30 samples at each corner, its symmetric stand-in failing plainly, the runner's parser
       refusing inf and nan, skewed figure against the least of 30 samples at tt
     - yes; the optimiser screens on the skew and re-checks it in ngspice
   * - 8
     - Slow-corner gain and bandwidth squeeze the supply current (10.27 dB and 20.9 GHz at slow_hot, and
       8 fF of wiring uses up the bandwidth row).
     - high
     - 10 fF wiring allowance per signal net while sizing, supply current checked at fast_cold, Q1 with
       Nx = 8 so that RL stays near 61 ohm.
     - ac and op benches at every corner after extraction; crossings run
     - benches yes, crossings no
   * - 9
     - The sampler's overstress row was judged at a third of its real swing.
     - medium
     - Sampler benches use the amplifier's largest output, and overstress counts gate to bulk.
     - rx_th stress bench
     - no
   * - 10
     - A single-ended switch gives 0.8 to 1.6 mV of pedestal sigma from L mismatch alone.
     - medium
     - Bottom-plate sampling.
     - pedestal bench with 30 samples
     - no
   * - 11
     - The noise figure floor (9.4 dB at tt with Nx = 2) is above the 7 dB stretch row.
     - medium
     - Q1's Nx is a search variable. The row stays printed as unmet if 7 dB is out of reach.
     - noise bench, ``amp.py`` noise figure against ``.noise``
     - yes (7.99 dB at slow_hot, unmet)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - 1
     - After a long run of equal bits the on side's base settles lower by the base current of the whole
       tail through R, and the first opposite bit then turns that side off with the full coupled dip.
       A schematic run during sizing (R = 4.9 kohm, C = 51 fF) read 1.29 V in the sine and held cases
       but 1.49 V at this edge at slow_cold_high, above the 1.4 V of BVCEO.
     - high
     - The stress bench holds the largest input for 30 ns and then switches to the other sign in 20 ps,
       in both signs, and prints ``vce_edge_v``. The project's own row ``vce_edge`` holds it to 1.4 V.
       R went down to 2.6 kohm, C to 38 fF, and VB2 moved up to 0.15 to 0.18 V below VCC.
     - edge bench (``benches/edge.sp``, which took over the stress bench's edge cases, see case 20) and row
       ``vce_edge`` at five corners; the stack equations' peak VCE2 against the opposite bit in ngspice
       (``tests/test_amp_stack.py``), 1.154 V against 1.131 V at slow_cold_high since the floor resistors
     - yes
   * - 2
     - The sampler's coupling capacitor and bias resistor (200 fF, 10 kohm) forget a long run within a
       few 2 ns time constants, so the next opposite bit swings each input 0.7 V from common mode. This
       holds by arithmetic and was not simulated, because rx_th is not built.
     - medium
     - When rx_th is built, each side gets a level-shifted DC path beside its coupling capacitor, and the
       sampler benches drive a long run followed by the opposite bit.
     - rx_th benches (not built)
     - no
   * - 3
     - A switch body tied to its source couples a moving input into the held sample through the
       junction at the far end (2 fF into 30 fF and 0.7 V gives about 44 mV) and can forward-bias that
       junction. This holds by arithmetic and was not simulated, because rx_th is not built.
     - medium
     - When rx_th is built, the body is tied to the source only while tracking and to VSS in hold, and
       droop is measured with the input moving from one peak to the other during hold.
     - rx_th droop bench (not built)
     - no

Cases from probing the signed-off rx_amp
----------------------------------------

The signed-off rx_amp was driven in ngspice in conditions that its specification allows but its benches did not
run. The operating conditions of fatcasc architecture now name these cases, and the design was changed for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - 17
     - Power-up with AC-coupled inputs at rest. The uncharged couplings held the pins and VCMI near
       0.2 V, the string drove about 4 mA through QD, VB2 sagged to 2.1 V and Q1 and Q2 sat at 1.9 to
       2.0 V of VCE. A power-up probe run here (100 ns ramp, 1 nF couplings, not committed) read 1.82 V
       on Q1 and 1.94 V on Q2 on that schematic at slow_cold_high.
     - high
     - Tail catchers QKP and QKN with their bases on a divider from VB2 hold the tail while the pins are
       low. RI feeds the terminations from the string, so the couplings no longer pull the string down.
     - power bench (VCC ramped up in 100 ns and 10 us with discharged couplings) at five corners, own
       row ``power_vce``, fault ``catcher_divider_low``
     - yes
   * - 18
     - An uncentred 400 mV input after a long run was quoted at 1.42 V of VCE on Q2 after extraction
       at slow_cold_high. A probe run of the same step on that extracted netlist (5 ps edges, 100 pF
       couplings, not committed) read 1.29 V, so the quoted figure was not reproduced.
     - medium
     - The first fix stepped the pins from 0 V to 0.4 V and back in the stress bench, holding the opposite bit
       for 1 ns and returning exactly to 0 V. It missed the case itself, which is the return edge after an
       opposite run long enough for the off side's emitter node to creep up, crossing zero by what the
       coupling has lost (case 20). The stress bench's edge cases are gone, and the edge bench starts every
       edge from a settled baseline.
     - edge bench (``benches/edge.sp``) and own rows ``vce_edge``, ``vcb_edge`` and ``veb_edge`` at five
       corners after extraction (see case 20)
     - yes
   * - 19
     - Power-down with charged couplings reverse-biased the emitter junctions of Q2 (1.7 V) and QD
       (2.2 to 2.4 V). A power-down probe run here (100 ns ramp, 1 nF couplings, not committed) read
       1.43 V and 2.19 V on that schematic at slow_cold_high.
     - medium
     - Base-collector clamps DQ2P, DQ2N, DQD and DQK across the emitter junctions of Q2, QD and the
       catchers carry the reverse bias and discharge the couplings.
     - power bench (VCC ramped down in 100 ns and 10 us with charged couplings) at five corners, own
       row ``power_veb``
     - yes

Review of the changes after the first landing
---------------------------------------------

One reviewer read the changed plan after rx_amp's first cut: the plain-cascode rival, the sampler's input
network and switch body, and the optimiser's pool, progress, resume and benchmark. Findings 12 to 14 concern
parts that are not built yet and stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - 12
     - A compensated divider from the amplifier's 3.1 V output to the sampler's common mode scales the
       signal by its level-shift ratio (-11 dB), and left uncompensated a long run settles to 31 % of its
       first level.
     - high
     - A resistor per side with a matched shift current and the coupling capacitor across it, with the
       shift current in the amplifier's budget.
     - rx_th benches with a long run and the opposite bit (not built)
     - no
   * - 13
     - Moving the sampler's switch body to VSS before the gate falls overstresses it, and after the gate
       falls it steps the held node by about 44 mV at full scale.
     - medium
     - A fixed order of bottom plates, gate and body, and a full-scale DC input in the stress and
       pedestal benches.
     - rx_th stress and pedestal benches (not built)
     - no
   * - 14
     - The cascode rival cannot be sized under rx_amp's rows, because boost, the 21 fF bound and the CC
       skew name parts that it lacks.
     - medium
     - The rival gets its own design point, search space and rows, and ``lead_over_cascode`` compares the
       two committed design points.
     - ``fatcasc size rx_amp --topology cascode`` (not built)
     - no
   * - 15
     - A process pool lives in one process, so a study and a sweep started in two shells each take every
       core, and signoff starts its own runs.
     - low
     - Each command's pool (``spice.Pool``) is the size of its CPU affinity set, or ``--jobs`` if that is
       fewer. Commands side by side are started on disjoint CPU sets. signoff keeps its own runner and runs
       alone in ``make test``, after pytest. No scheduler is written.
     - ``tests/test_optimise.py::test_pool_follows_the_affinity_set_and_jobs`` (one and two CPUs with
       ``--jobs`` of 1, 4 and 8) and fault ``optimise_pool_ignores_jobs``
     - yes
   * - 16
     - optuna's TPE sampler with seed 7, stopped after 4 trials and reopened with the same seed, repeats
       the parameters of trials 0 to 3 and ends with 8 trials where 4 were meant, and a killed trial stays
       RUNNING.
     - low
     - ``fatcasc size`` counts the trials in its storage and runs only the remainder, fails the RUNNING
       trials of a stopped process of the same host, reseeds the sampler from the seed and the number of
       finished trials, and records each resume in the study.
     - ``tests/test_optimise.py::test_resumed_study_ends_at_the_count_and_repeats_nothing`` (4 trials,
       then resumed to 12, twelve different parameter sets) and
       ``test_resume_fails_a_trial_left_running_by_a_stopped_process``, faults
       ``optimise_resume_same_sampler_seed`` and ``optimise_stale_trials_kept_running``
     - yes

Cases from probing the mended rx_amp
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - 20
     - The return edge after a long opposite run passed BVCEO: 1.46 to 1.49 V on Q2 after extraction and
       1.61 V on the schematic at slow_cold_high, 100 nF couplings, against 1.4 V. The edge bench reads 1.41
       to 1.56 V on the cell as landed after extraction, over the row at every corner. During the run the off
       side's emitter node creeps up, because the off cascode's current dies away as the node charges.
       The long-run study on the cell as landed read 40 to 42 mV of rise per decade of time against
       VT ln 10 = 46 mV, with the same creep at ``selft=0``, so self-heating is not the slow node.
     - high
     - Floor resistors RFP and RFN (12.3 kohm) from XP and XN to TAIL keep about 70 uA in the off cascode,
       so its emitter node settles within picoseconds. The edge bench holds the pins at each baseline that
       the coupling allows (0 to 400 mV, both signs) from the operating point, the settled end of a run of
       any length, and steps them by 400 mV.
     - edge bench and own rows ``vce_edge``, ``vcb_edge`` and ``veb_edge`` at five corners after
       extraction; ``studies/long_run_rx_amp.py`` (100 nF couplings, slow_cold_high, 0.7 and 2.2 us in both
       signs, outside CI), which checks that the bench lies at or above the long runs; fault
       ``floor_resistors_left_out`` (spec:vce_edge); stand-in tests ``tests/test_edge_bench.py`` with faults
       ``edge_falling_edges_only``, ``edge_settled_end_left_out`` and ``edge_step_from_zero``
     - yes
   * - 25
     - Two crossings inside the ranges miss breakdown rows at 3.465 V, 125 degC: VCE of Q1 while the
       couplings charge after power-up (ss), reverse VEB of Q1 with a flipped live input (ff).
     - high
     - Not mended.
     - ``fatcasc:crossings``
     - no

Review of the change for case 20
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - 21
     - Power-up with a live input passed BVEBO of Q1. While the couplings charge Q1 is off, the catchers
       hold TAIL, and a source flipped against the coupling's charge takes one pin 0.2 V lower. The power
       bench kept its source at rest. The power bench with the live input reads 1.032, 1.106 and 1.073 V on
       the cell as landed after extraction at tt, fast_cold and slow_cold_high.
     - high
     - The three junctions from OUTN to the low pin (VCE of Q2, VCE of Q1, reverse VEB of Q1) share about
       3.45 V against 3.8 V of limits, so the mend moves stress between them. RI went from 3 to 1.5 um, so
       VB2 sags deeper while the couplings charge and takes XP and TAIL down with it, and the catcher
       divider went from 16/28 to 17.5/26.5 um, which lowers TAIL. The power bench drives the largest
       input through the couplings in every ramp, in both signs, flipping at the ramp's start and end.
     - power bench and own rows ``power_vce``, ``power_vcb`` and ``power_veb`` at five corners after
       extraction; fault ``power_up_feed_as_landed`` (spec:power_veb); stand-in tests
       ``tests/test_power_bench.py``
     - yes
   * - 22
     - Return-edge transients to microseconds do not fit in CI: about 46 minutes a sign and corner on the
       extracted deck.
     - high
     - The edge bench starts each case from an operating point, which bounds the creep from above, and
       runs 2 ns past the edge. One long transient outside CI checks the bound.
     - edge bench (about 50 s a corner on the extracted cell, one thread); ``studies/long_run_rx_amp.py``
     - yes
   * - 23
     - The stack screen's peak VCE lay below the edge, and the npn13G2 table stopped at 1 nA, above the
       15 pA that the off Q1 carries at -40 degC.
     - medium
     - The cold curves of the npn13G2 table start at 1 pA per emitter. ``amp.edge_vce`` starts from the hand
       stack at the 400 mV baseline in both signs and solves the signal nodes through the step. It meets the
       edge bench at slow_cold_high (1.202 V against 1.207 V on the schematic) but lies 3 to 6 mV below it at
       three corners and 45 mV above it at slow_hot, so the screen keeps judging ``vce_edge`` on the
       whole-tail bound, which lies 122 to 227 mV above the bench. ``fatcasc:stack_peak`` stays pending.
     - ``tests/test_amp_stack.py`` against the edge bench at five corners (strict xfails for the misses),
       fault ``edge_vce_from_centred_baseline``; a cold row of ``tests/test_tables.py`` against a second
       ngspice run
     - yes
   * - 24
     - Read literally, the coupling row allowed a rising edge from +300 to +700 mV.
     - low
     - The range is given for each edge direction: before a falling edge the pins lie between 0 and
       +400 mV, before a rising edge between -400 and 0 mV. The edge bench steps every baseline towards
       the other sign only.
     - ``tests/test_edge_bench.py`` (a step towards the same sign reads a different figure on the stand-in)
     - yes
