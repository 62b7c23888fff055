Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification
and the plan. Each finding below is a case that was worked through and failed. The fix is in the
circuit, the benches or the measurement code, and the last column names the run that covers it.
The figures in the failing cases come from the reviewers' behavioural runs of the ideal loop and
their hand calculations. None of them is from a transistor run here.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 160-cycle 12/16 minus 4/16 difference of an undamped loop (b2 = 2 a1 a2) reaches 2.2 %
       with the gain trimmed to 0.125 % and a comparator offset, and a 0.01 % gain change moves
       it by more than 0.5 %.
     - serious
     - Damped loop, b2 = 3 a1 a2 (Cdac2 = 75 fF against Ci2 = 1 pF). The benches also print the
       error with the finite-record term of int1 removed, as a diagnostic.
     - ``mod_typ`` and ``mod_trim`` print ``diff_err_pct`` and ``corrected_err_pct``. The
       model's unit test ``test_trimmed_difference_within_the_damped_loop_band`` runs the
       160-cycle pair on the damped loop with the gain residue and A0 of the review's case. A
       sweep of the ideal set over gain residues within 0.125 %, comparator offsets within 5 mV
       and A0 = 50 dB, run once while the model was written, gave -0.684 % at worst: inside the
       1 % row, with less margin than the review's 0.54 %.
   * - R2
     - The model's integrator pole written as 1 - 1/(beta A) is six times too leaky, so the model
       and the circuit disagree by 0.63 % at A = 50 dB.
     - serious
     - The model uses p = 1 - (Cs + Cdac + Cp)/(Ci A) and scales both branch gains by
       1 - 1/(beta A), with the capacitors and A0 of the corner's own runs.
     - Unit test ``test_loop_dc_gain_from_the_pole``: at A = 316 with (Cs + Cdac + Cp)/Ci = 0.2
       the 12/16 - 4/16 difference is 0.127 % low for the review's undamped loop and 0.191 %
       for the damped loop, each within 0.01 %. ``model_agreement`` at the three corners and
       ``model_agreement_mismatch`` on three samples: -0.195, -0.977 and -0.049 % of full scale at
       tt, ss_cold and ff_hot, and -0.293, -0.244 and -0.049 % on the samples (run J of the
       README). ss_cold misses the 0.5 % row and stays open with its three attempts.
   * - R3
     - A one-polarity charge-balance trim reads the OTA offset as gain (0.4 % a millivolt).
     - serious
     - Two runs from reset, +FS with d = +1 and -FS with d = -1. Half the difference of the two
       int1 ramps is a1 (g - 1), and the offset and differential injection cancel.
     - ``mod_trim`` and ``trim_bits`` (``charge_balance_gain_error`` and its unit test with a
       planted offset). ``trim_offset`` in ``make mismatch`` puts 3 mV in series with one gate
       of int1's input pair: on the extracted int1 at tt the gain error moved from 0.2426 % to
       0.2422 % and the code stayed 17, while the offset moved from -0.63 to 5.99 mV.
   * - R4
     - A production fit in duty against the output in +-1 units gives every part code 31 and mixes
       offset into gain.
     - serious
     - Centred fit in x = 2k/16 - 1 on the steps' sinc2 means, gain error e1, offset e0.
     - ``python/northpulse/fit.py`` with ``tests/test_fit.py`` on bitstreams of the ideal loop
       in ``tests/cases``: g = 1 gives code 16 with e0 within 3e-4, g = 0.97 gives e1 = -2.990 %
       and code 4, and an input offset of 0.01 moves e0 by 0.010038 and e1, e2, e3 by 2e-4 at
       most. On the model the fit's residual was at most 1.6e-4 of full scale in the ``model_trim``
       logs of run K, and ``make trim`` prints e0 to e3, the gain error and the code.
   * - R5
     - ``model_trim`` run under the held condition alone trims and judges with the same
       parameters, so the trimmed-gain row passes by construction.
     - serious
     - ``model_trim`` makes two parameter sets, one at 1.2 V and 27 C in decks of its own (the
       corner's process and passives, its own ``.temp`` and supply) and one at the held
       condition, and prints both.
     - At ff_hot the trim set reads A0 = 60.57 dB at 27 C and the held set 57.87 dB at 85 C and
       1.14 V (``model_trim`` log, ``make datasheet``). Unit test
       ``test_gain_drift_from_trim_to_held_condition`` trims with A0 = 60 dB and judges with
       50 dB, and the reverse, and returns the drift that the pole predicts within 0.02 %.
   * - R6
     - A 1.14 um trim unit is 1.2996 um^2, under the 1.30 um^2 of rule MIM.f, and a one-plate Cs
       against unit Cdac gives g = 0.919 from the perimeter alone.
     - serious
     - Unit of 1.145 um square. Cs and the fixed part of Cdac come from one larger unit.
     - int1 is drawn and passes DRC in int1's own sign-off. With one 1.145 um unit a bit, the
       extracted bits read 14 to 24 % heavy, because each unit's rim adds 0.3 to 0.55 fF. Each
       bit is now two units sized to its weight (bit 0 one unit), and ``trim_weights`` on the
       extracted int1 is met: worst 0.369 steps at tt in the whole sign-off on commit 713bfad,
       and 0.314 and 0.355 steps at ss_cold and ff_hot in ``make corners`` on the same commit.
   * - R7
     - x1 under PWM at the ends of the trim span reaches 0.50 to 0.54 V differential, beyond the
       ss_cold swing.
     - serious
     - b2 = 3 a1 a2 lowers the peak to 0.415 V. Output common modes are centred in the real swing
       from each integrator's own reference, and A0 is measured with the output held at
       +-0.45 V differential.
     - ``ota_gain`` at every corner and supply and temperature pair, now held at +-0.5 V as
       well. ``make corners`` has the duty-9/16 record at ss_cold (``mod_swing``), which printed
       a peak of 420 mV at the end of phi1 and 531 mV for a few ns after the start of phi2 with
       the drawn int1 at code 16 on commit 713bfad; the records in CI print both peaks.
   * - R8
     - 14 runs of 160 cycles at 15 minutes each do not fit the CI time, and 1,600 MIM units would
       add 13 to 19 minutes of extraction.
     - moderate
     - Each run must take 10 minutes or less on one thread. int1 stays under about 300 MIM
       devices.
     - int1 is drawn with 232 MIM devices since its trim array became unit elements (192
       before), and its capacitance extraction took about 9 s with 192. A record takes 6.69 to
       7.39 processor-minutes under gear with KLU and, since the phase generator's delay gates
       became inverter pairs, none stops and runs again (the whole sign-off on commit 159e0ab,
       run X). The whole CI run misses its 150 processor-minutes: 198.1 printed in run X
       (``ci-time`` in the open items). ``.ci/run`` prints its wall and processor time.
   * - R9
     - A trim code clipped at 0 or 31 passes silently with up to 0.34 % of gain error left.
     - moderate
     - ``trim_code`` fails with "out of trim range" more than half an end step beyond code 0
       or code 31 of its code table, and so does the fitter, which exits with status 1.
     - Unit test ``test_trim_code_out_of_range_fails``. ``tests/test_fit.py`` on an ideal
       binary array: g = 1.045 fails out of range (16 + e1/0.25 % = 34.03), g = 1.0375 gives
       code 31; the fitter's command fails g = 1.045 on the drawn table too, whose span ends at
       +4.34 %.
   * - R10
     - After reset the first strobe sees x2 = 0 exactly, so a matched StrongARM has nothing to
       decide on and the model and circuit part from the first cycle.
     - moderate
     - rst sets the comparator's SR latch, and rst is released with the clock at the start of
       phi2. The first DAC phase uses d = +1, so the first strobe sees x2 = -b2.
     - ``mod_typ`` and ``mod_trim`` logs print the first decisions, and ``mod_trim`` prints the
       model's beside them. In run J both read 001011111111 at duty 12/16 and 001011110000 at
       4/16 at tt and on sample 3, and 001101111111 and 001101110000 on sample 1. At ss_cold, at
       ff_hot and on sample 2 they part from the fourth or eighth decision.
   * - R11
     - The loop's peak SQNR at OSR 32 is 56.4 to 57.5 dB, so the 60 dB row is at risk and 66 dB is
       out of reach.
     - serious
     - No limit changes. Three recorded attempts at the row.
     - ``model_sndr`` at the three corners. In run J it reads 56.59, 56.93 and 56.87 dB at tt,
       ss_cold and ff_hot. The row stays open with 56.93 dB at ss_cold; the three
       attempts are in the design failures (Model). The 66 dB stretch row is out of reach.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Swapped or wrongly weighted trim bits pass every check, because codes 0, 16 and 31 switch
       bits 0 to 3 all together. A part with +2 % of gain error would then keep 1.75 %.
     - serious
     - int1's charge balance runs at codes 0, 1, 2, 4, 8, 16 and 31, and each bit's weight must
       lie within half a step of its nominal.
     - ``trim_bits`` with the row ``trim_weights`` at tt, on the schematic now and on the
       extracted int1 once it is drawn. The weights are capacitor ratios of one unit, which the
       corners move alike, so the row runs at tt alone.
   * - S2
     - The trim deck, the parameter decks and the judged deck expand devices in different orders,
       so one seed gives int1 different mismatch in each and the mismatch rows judge a chip that
       was never trimmed.
     - serious
     - The charge-balance deck instantiates the same top level as the judged deck with only the
       phases cell's d input moved to a port, so every cell keeps its place in the order. All
       codes of one bench run in one ngspice session.
     - ``mod_trim`` prints one drawn threshold shift of int1 from its probe, its held
       integrators and both records, and ``trim_draw_match`` holds them equal on three samples.
       The model's decks place the top first: the held integrators leave it unpowered and read
       its capacitors, and the probe rewires only the comparator's inputs and the phases cell's
       d input.
   * - S3
     - A 1 us supply ramp couples enough current through the mirror's gates to start a beta
       multiplier whose start-up is broken, while the product's supply rises over 10 ms.
     - serious
     - The start-up works at DC, and ``bias_startup`` runs a 1 us ramp, a 10 ms ramp and full
       supply from the zero-current state, and reports the slowest.
     - ``bias_startup`` at every corner.

Review of the first cut
-----------------------

The first cut was read again with its netlists, benches and logs, and short copies of the
project's own decks were run at the corners and across the supply and temperature range. The
block rows now hold at each process corner at 1.14 and 1.26 V and at -40 and 85 C. The figures
in the failing cases are from those runs, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - int1's A0 is 43.9 dB at ff, 1.14 V, 85 C and 47.0 dB at ss, 1.14 V, 85 C, because the
       output cascodes run out of headroom while the constant-gm bias raises the current when
       hot.
     - serious
     - Output stack redone with self-cascode biases that track Vdsat, wider cascodes, a longer
       input pair and a cascode branch of 20 units against a tail of 26. The bias resistor is
       rsil, whose temperature coefficient holds the current flat. int2's bias devices are
       shorter and its cascodes wider, with replicas at the cascodes' density.
     - ``ota_gain`` at every corner and supply and temperature pair, both OTAs. The 53 dB
       margin is met by int2 (54.45 dB at worst) and missed by int1 (51.65 dB at ff_hot, 85 C,
       1.14 V, extracted, in the whole sign-off on commit 713bfad), once int1 runs 10 % more
       current for its settling; it stays in ``int1-margins``.
   * - T2
     - ``int1_settle`` takes its final value 22.7 ns into the same phase, so it can never read
       more than 22.7 ns. At ss_cold the true 0.1 % settling takes 31 to 35 ns.
     - serious
     - The bench holds the measured phi2 for 150 ns and judges against that settled value,
       with its drift printed. The slow tail came from the disabled trim units parked at vcm
       through small switches, not from the cascode bias; they are now parked on vrefl. Wide
       single-finger PMOS switches, which the kit's model weakens, are split into fingers of
       8 um or less, and the CMFB switches are four times wider. int1's bias current is 10 %
       higher (the ib1 mirror of the bias cell at 2.2 units).
     - ``int1_settle`` at every corner and pair on the extracted int1, in both configurations:
       10.58 to 18.61 ns in the whole sign-off on commit 713bfad; 8.68 to 14.11 ns on int1's
       schematic (``signoff sim --schematic`` on the same commit).
   * - T3
     - ``loop_stability`` measures phi2 only. In phi1 int1 holds x1 with Ci alone under int2's
       Cs2 and has 40.6 to 44.3 degrees.
     - serious
     - A load capacitor of one Ci unit per side is switched onto int1's outputs in phi1 only.
       The bench measures both integrators in both phases with their real next stages. int1's
       PMOS cascodes M6 and M7 are 280u/0.5u, which moves the fold-node pole away from the
       crossover in phi2. The phi1 load switches are wide enough that CL, not the switch, sets
       the phi1 crossover.
     - ``loop_stability`` at every corner and pair, every margin printed: at least 65.66
       degrees with the extracted int1 in the whole sign-off on commit 713bfad, and at least
       64.34 degrees on int1's schematic (``signoff sim --schematic`` on the same commit).
   * - T4
     - The sign-off costs about 470 processor-minutes, about 4 hours on a 2-core CI machine,
       and any XSPICE device cuts trtol to 1 for the whole circuit.
     - serious
     - ``xtrtol`` set for every simulation, ``trtol`` 10 in the modulator decks, 4-cycle ramps in
       ``trim_bits``. The drawn int1 is simulated with its parallel devices merged, and the gain
       and stability decks solve fewer operating points. The 150-minute budget is still missed
       (open item ``ci-time``).
     - ``.ci/run`` prints its wall and processor time: 70 minutes and 350 processor-minutes on
       8 cores for commit 8a1a7ac, 84 minutes and 355 processor-minutes for commit 713bfad
       while other runs shared the machine, and 50 minutes and 310 processor-minutes for commit
       ff462a3 alone.
   * - T5
     - x1 reaches 0.459 V differential in the ss_cold record, beyond the +-0.45 V at which A0 was
       held.
     - moderate
     - ``ota_gain`` holds both OTAs at +-0.45 V and at +-0.5 V and judges the worse.
     - ``ota_gain``; the records print x1's peak at the end of phi1 and anywhere in the cycle.
       In the whole sign-off on commit 713bfad the largest was 295 mV at the end of phi1 and
       426 mV anywhere, in the 12/16 record of the third mismatch sample at tt.


Review of the finished specification
------------------------------------

The finished specification was read again with its netlists, benches, layout script and model,
and the model was run over 20,000 perturbed 160-cycle records. The findings below that this
revision takes up are listed with the run or test that covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The drawn trim bits weigh 1.214, 2.330, 4.356, 8.362 and 16.369 steps at tt, so code 15
       lies 0.107 step below code 16 (0.152 at ss_cold, 0.310 at ff_hot). A part at
       e1 = -0.35 % takes code 15 by the rule of 0.25 % a code and keeps -0.32 %. The model's
       DAC is linear in code, and ``trim_weights`` compares each bit with 2^k, so neither sees
       it.
     - serious
     - Trim bit k is 2^k identical minimum units, each with its own plate wiring and unit
       switch. The model takes each bit's capacitance as the parameter run draws it, and the
       production code comes from the drawn code table (the bit weights of ``trim_bits`` at
       tt), not from 0.25 % a code.
     - ``trim_steps``, the largest departure of an adjacent-code step from one step, at every
       corner from ``trim_bits`` on the extracted int1: 0.204, 0.221 and 0.233 steps at tt,
       ss_cold and ff_hot on commit e32dc58. The fitter test
       ``test_production_choice_holds_across_the_span`` sweeps e1 in 0.01 % steps: at most
       0.157 % is left with the drawn table, and ``test_linear_rule_misses_on_the_array_before``
       finds the -0.32 % case with 0.25 % a code. ``trimmed_gain`` and
       ``trimmed_gain_mismatch`` run the model with its bits as drawn.
   * - U2
     - ``model_agreement`` at ss_cold was put down to the record's decision pattern, but the
       model's own record term there is -0.09 +- 0.07 % over 10,000 records from a zero reset
       state, while the transistors' is +0.81 %.
     - serious
     - The ss_cold records were compared with the model cycle by cycle. One decision taken
       0.25 mV below the comparator's threshold set the figure, and int2's short transfer at
       that corner (a2 = 0.222 against 0.250, with a memory of the last decision) placed it
       differently from the model. int2's top-plate and DAC-plate switches to vcm, near
       threshold at ss, 1.14 V and -40 C, are now four times wider.
     - ``model_agreement`` at every corner and sample. ``mod_trim`` logs the decisions nearest
       the threshold in both the records and the model, and prints the state-corrected
       agreement beside the row. The cause and seven attempts are in the design failures
       (Model, Model and transistors apart at ss_cold; int2, Transfer 11 % short at
       ss_cold).
   * - U3
     - ``phases_nonoverlap`` read 0.972 ns at ff, 1.26 V, -40 C (DAC select falling to phi1
       rising) against 1 ns on commit cb33396, and it and ``pwm_switch_settle`` were the only
       block rows held at their corners' own supply and temperature alone.
     - moderate
     - Both rows carry the supply and temperature pairs of every other block row. phi1 waits
       one stage longer than phi2, for the DAC select, which falls a NAND and an inverter after
       p2d: first a fifth kit delay gate, then a ninth inverter pair once the delay gates gave
       way to inverter pairs for the simulator's sake (U6). The bench changes d 2 ns into phi1,
       as the latch does, and judges every gap with dacp and dacn both.
     - ``phases`` at the three corners and four pairs, schematic: with the fifth delay gate the
       worst gap was 1.216 ns at ff_hot, 1.26 V, -40 C (p1d falling to p2 rising), the
       DAC-select gap there 1.228 ns (``signoff sim`` on commit 97a91e0). With the inverter
       pairs it is 1.162 ns at the same point in the whole sign-off on commit 739342d (run W).
   * - U4
     - ``pwm_switch`` loaded the switch with a bare 0.86 pF and judged the first entry into the
       band. With int1's real input path it read 22.42 ns against 20 at ss_cold, 1.14 V,
       -40 C with the switch as it was.
     - moderate
     - The bench drives int1 itself on the real phases, with its vcmx divider, int2, the bias
       cell and the comparator, and judges the last exit from 100 uV around the value held
       when phi1 opens, after either DAC state and for both pwm edges. The test-mode gates are
       five times wider (NMOS 20u in 4 fingers, PMOS 40u in 8); twice as wide read 20.62 ns.
     - ``pwm_switch`` at the three corners and four pairs, int1 extracted: the slowest was
       19.215 ns at ss_cold, 1.14 V, -40 C (pwm falling after d = 1) on commit 97a91e0. With
       the last exit interpolated between time points and phi1 starting about 0.25 ns later
       behind the inverter pairs, it is 19.43 ns there, 13.56 ns at tt and 9.55 ns at ff_hot in
       run W (the whole sign-off on commit 739342d). The margin is thin; the datasheet's
       results say where it goes.
   * - U5
     - The model's kT/C is 2kT (Cs + Cdac), where two sides and two phases give 4kT. The
       README described end dummies on the cascode rows and a two-row input pair, which the
       script did not draw, and the current sinks lay 26 units apart.
     - low
     - 4kT in the model. The cascode and source rows have dummy fingers at their ends, the
       input pair is common-centroid over two rows, and the CMFB sinks lie side by side
       between the halves of the tail.
     - ``test_ktc_noise_against_a_hand_value``; DRC and LVS of the redrawn int1 in
       ``signoff run signoff/int1.toml``.
   * - U6
     - The README's processor time a run was wall time from each bench's clock. A record takes
       about 7 processor-minutes at tt, not 15 to 17, so ``record-time`` and ``ci-time`` cited
       the wrong figures and the cost was not where the table put it.
     - moderate
     - Each modulator and model bench logs the processor time of every ngspice child from its
       rusage, each block deck prints that of its own ngspice process, and the Makefile times
       the build steps. ``doc/run_time.py`` adds them up from a finished sign-off. KLU runs the
       transient decks, and the README's table and the open item are in processor time.
     - ``doc/run_time.py`` on the build folder of the whole sign-off on commit 159e0ab (run X):
       197.4 processor-minutes, against 198.1 printed by ``.ci/run``, and
       ``tests/test_run_time.py``. The budget of 150 is missed (``ci-time``). The phase
       generator's inverter pairs ended the gear stops, so no record runs twice, and every
       record took 6.69 to 7.39 processor-minutes in that run.
   * - U7
     - ``bench.py``, ``model.py`` and ``params.py`` imported each other in a circle, the model
       taking the record's length and duties from the bench, and the product model carried a
       resonator from x2 into int1 that the circuit lacks.
     - low
     - The record (reset cycles, length, discard, kept, duties, clock) is defined in
       ``record.py``, and the decks and ngspice runs moved from the benches to ``sim.py``. The
       model imports only the record and the measurement code, the parameter runs import the
       record and the simulation layer, and the benches import all of them. The resonator left
       the model, and the attempts that used it keep their figures in the design failures
       (Model, Peak SNDR short of 60 dB).
     - ``test_package_has_no_import_circle`` and
       ``test_model_takes_the_record_from_its_own_module``, which read the imports of every module
       of the package; ``model_trim`` at tt gives the same 0.0778 % as before the move
       (``signoff sim`` at tt with int1 extracted, on the code of commit ffcf135).
   * - U8
     - Every schematic connected its devices by pin labels alone, with no wire in any of the
       six cells, so a schematic showed no topology.
     - moderate
     - The six cells are redrawn with wires in signal-flow order, a comment beside each size,
       and their netlists unchanged.
     - ``tests/test_schematics.py`` netlists every cell and compares it, device by device,
       with the references taken before the redraw on commit cb33396: identical for all six.
       ``phases`` and ``pwm_switch`` were then changed on purpose (U3, U4) and their
       references taken again on commit d44189c. LVS of int1 (``signoff run
       signoff/int1.toml --only lvs``) passed on commit 8451987. The pictures of int1 and the
       comparator are in the datasheet.
