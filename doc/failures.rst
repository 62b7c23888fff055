Design failures
===============

Each entry gives what was seen, why, and what was changed. Every figure is from the schematic,
except in the section on int1's layout, whose figures come from the extracted int1.
The block figures come from ``signoff sim`` runs of the block's bench or from plain ngspice runs
of the same deck while the cell was designed. The whole-modulator figures come from ``signoff
sim`` runs of ``mod_typ``, ``mod_trim`` and ``trim_bits``, or from shorter decks cut from them,
as each entry says.

bias
----

Supply sensitivity of the plain beta multiplier
   The current moved 4 to 5 % per 100 mV of supply. The drain of the resistor-side NMOS
   followed vdd, and long SG13G2 NMOS devices have an Early voltage of only about 6 V at
   L = 4 um. A cascode on that device, gated from the cascode bias, brought it to 0.7 % per
   100 mV.

Start-up left partly on
   After the core was moved into weak inversion the current at ss_cold was about 25 % high and
   followed the supply. The NMOS gate fell to 0.25 to 0.3 V, too low for the 1u/1u sense device
   to hold the start-up node down, so the pull-down on the PMOS gate stayed partly on. The sense
   device now reads the cascode gate (0.48 V) with 2u/1u, and the start-up node sits at 1 to 3 mV.

Output compliance lost
   The output's bottom devices sat at 0.33 to 0.40 V, leaving nothing for a 0.35 V output. The
   cascode gate came from a 1u/8u diode and sat too high. A 1u/2u diode puts them at 0.14 to
   0.24 V across corners.

Bench lost its first result
   ``bias_startup`` printed no figure, because vectors of the first transient cannot be read once
   the second has started. The first run's results are kept in control variables.

Current rising when hot
   The constant-gm core with an rppd resistor raised the branch currents from 10.4 uA at tt to
   15.8 uA at ff_hot, and the current spread from ss_cold to ff_hot was 2.5 to 1. The hot
   current took the output cascodes of int1 out of saturation (next section). R1 is now an rsil
   resistor (0.5 um by 817 um), whose positive temperature coefficient holds the current at
   10.3, 10.8 and 11.3 uA at -40, 27 and 85 C at tt. The spread is now 1.7 to 1.

No result at -40 C
   ``bias_startup`` stopped with "Timestep too small, initial timepoint" at ib1a at tt, -40 C,
   1.26 V once the resistor was rsil. With an ideal resistor in its place the run went through,
   and whether it failed depended on the first step: the rsil model does not converge from zero
   bias when cold. The 10 ms ramp now starts with a 0.1 us step. Every combination then passed,
   the slowest at 0.332 us.

int1 settling set by the bias current
   At ss_cold, 85 C, 1.26 V int1 overshot and settled in 20.85 ns. A resistor half rsil and half
   rppd gave 15.89 ns there but 22.15 ns at ss_cold, -40 C. Three quarters rsil gave 20.57 ns at
   -40 C. A single 10.4 kohm rsil resistor, about 10 % more current, gave 15.55 ns hot and 15.37
   ns cold at 1.26 V, and 19.02 ns at worst over every combination, on the schematic. int1 then
   draws 483 uA instead of 431 uA at ss_cold, 85 C, 1.26 V.

phases
------

No operating point at ss_cold
   ``phases`` stopped with "Transient op failed, timestep too small" at ss_cold. The two NOR
   gates and their delay chains form a loop with more than one DC state. The bench now ramps the
   supply from zero in 2 ns, as a real power-up does, and the loop starts from a defined state.

DAC select 0.972 ns ahead of phi1 at ff, 1.26 V, -40 C
   Once the row ran at the supply and temperature pairs, ``phases`` read 0.972 ns at ff_hot,
   1.26 V, -40 C against its minimum of 1 ns, from the DAC select falling to p1 rising. p1
   waited for p2d through four sd3 gates, as p2 waits for p1d, but the DAC select falls a NAND
   and an inverter after p2d, 0.25 to 0.3 ns later. A fifth sd3 gate before phi1's NOR
   (xp2late5) gives 1.228 ns there, and the worst gap over every corner and pair is now p1d
   falling to p2 rising, 1.216 ns at the same point. phi1 starts 0.26 to 0.37 ns later at
   ff_hot. Driving both DAC-select NANDs from p2d's own delay tap instead, with no gate added,
   gave only 1.072 ns. The bench now also measures dacn, both DAC selects rising after p1d and
   the DAC select opening after the top plates, with d changing in phi1 as the latch does.
   The kit delay gates were later replaced by inverter pairs (Gear stopped on the delay gates),
   which keeps the DAC select's extra stage as a ninth pair before phi1.

Gear stopped on the delay gates
   The records stopped under gear 0.5 to 2.3 ns after a clock edge, with the inner nodes of the
   kit delay gates (sg13g2_dlygate4sd1_1 and sd3_1) swinging by nearly the whole supply in one
   accepted step (see Timestep too small at ss_cold with the drawn int1). Each bottom-plate
   delay gate is now two buf_1, with about the same delay (108 against 117 ps at tt), and the
   late chains are pairs of an inv_1 driving an inv_16, seven before p2 and nine before p1, so
   each stage is a single well-loaded node that gear follows. Chains of buf_1 alone, with the
   same non-overlap, stopped earlier (at 578 ns in the ss_cold 4/16 record, which stopped at
   1603 ns before, and at 127 ns in the ff_hot probe, which stopped at 1052 ns) and cost 60
   against 23 processor-seconds in ``phases``. With the inverter pairs, ``signoff sim`` of
   ``mod_typ`` and ``trim_bits`` at tt and ss_cold and of ``mod_trim`` at ss_cold with its three
   mismatch samples (commit 837d3c1) ran 10 records, 4 probes and 2 balances with no stop, and
   the cut ff_hot decks that stopped before ran through. Where both circuits ran through, every
   decision was the same, x1 within 0.078 mV, and the bit weights equal. Gear takes 26 to 29 %
   more time points a record (31,486 against 24,915 in the 12/16 record at tt), about 5 % more
   processor time, and the record draws 38 uW more at tt. The worst non-overlap is 1.162 ns at
   ff_hot, 1.26 V, -40 C (was 1.216 ns), and phi1 starts about 0.25 ns later at ss, 1.14 V,
   so the test-mode settling there reads 19.43 ns (was 19.24 ns).

Planted faults
--------------

Bias faults that no longer applied
   The whole sign-off on commit 5247f77 stopped its fault check with "1 out of 1 hunk FAILED"
   for both bias faults, because their patches were written against the bias schematic before
   it was drawn with wires. They were written again, and the first rewrite of the start-up
   fault renamed the label on MS3's drain wire, which on the wired schematic also names the
   PMOS gate net, so the patched netlist had no node np and ``bias_startup`` stopped with an
   .ic syntax error (run W). The patch now cuts MS3's drain wire short of the np net and labels
   it nb. The patched netlist differs from the design's in MS3's drain alone, and
   ``bias_startup`` reads 1000 us at tt, -40 C, 1.14 V on it. Run X catches all four faults.

pwm_switch
----------

The figures in this section come from ``signoff sim`` of ``pwm_switch`` with int1 extracted and
every other cell from its schematic.

Settling read from the first entry into the band
   ``pwm_switch`` loaded the switch with a bare 0.86 pF and took the first instant each output
   came within 50 uV of vrefh or vrefl, so it missed anything that left the band again. It also
   missed int1's own input path: the bottom-plate switches, the top-plate switches to vcmx, the
   DAC plates that move in the same phi1 and the real phase timing. It read at most 8.49 ns,
   at ss_cold. The bench now runs int1 on the real phases with its vcmx divider, int2, the bias
   and the comparator, and takes the last exit of the voltage across both sampling capacitors
   from 100 uV around the value held when p1 starts to fall, after each pwm edge and either
   earlier DAC state. With the old switch and the phase generator's fifth delay it read
   22.42 ns at ss_cold, 1.14 V, -40 C. Before the bench had eight warm-up cycles it read
   24.70 ns there, because vcmx and int1's output common mode were still rising from power-up.

Test-mode settling of 22.4 ns at ss, 1.14 V, -40 C
   vcmx sits near 0.73 V in phi1 there, so both devices of int1's top-plate switches (S3 and
   S4) are close to threshold, and the 4u/8u test-mode TGs added about as much resistance again
   from the references. Test-mode TGs of 10u/20u gave 20.62 ns, and 20u/40u give 19.22 ns. The
   top-plate switches are now the larger part: a plain ngspice run of the same deck, with the
   TGs at 10u/20u and S3P and S4P doubled in a copy of the extracted int1, read 14.03 ns.
   int1's drawing is unchanged.
   Each half's common mode follows vcmx, which is still recovering from the top plates' charge
   when phi1 opens (1 to 1.4 mV off at tt), so the bench judges the difference across both
   capacitors, which the integrator takes.

Last exit read from the time points
   The bench took the last time point outside the band as the exit, which reads early by up to
   one 0.1 ns step, since the crossing lies between that point and the next. It now
   interpolates between the two. At tt, 1.14 V, -40 C the reading went from 13.377 to
   13.429 ns (the bench's deck run alone with plain ngspice, int1 extracted), and at ss_cold,
   1.14 V, -40 C from 19.215 ns in run P to 19.239 ns (``signoff sim`` at ss_cold on commit
   5247f77). A coarser step was tried on the tt deck with the interpolation: 0.5 ns and 1 ns
   read 12.84 and 13.12 ns, so the waveform itself needs the 0.1 ns step, and they saved only
   15 % of the processor time. KLU in place of Sparse saved 11 % at tt (121 against 136
   processor-seconds a run on average over the four points).
   ``int1_settle`` still takes the last time point outside its band, so it reads early by up to
   its 0.1 ns step, against a margin of 2.86 ns in run X. It has not been changed or rerun.

comparator
----------

Wrong decision from unequal loads
   The first cut fed the StrongARM outputs straight into a nand3b/o21ai latch, and a -1 mV input
   decided the wrong way at tt. The latch gates loaded the two outputs differently depending on
   the stored state, so the comparator favoured its previous decision. Both outputs now drive
   matched inverters whose load does not depend on the latch state.

False pulse on q
   Both StrongARM outputs fall to about 0.45 vdd before one wins. With the NAND latch on them
   directly, a repeated decision put a 90 mV pulse on q at tt. Low-threshold inverters (about
   0.35 vdd) now stand in front of the latch.

Too slow at 0.5 V input common mode, ss_cold
   The first sizes resolved 1 mV in 2.0 ns. The short input devices have a higher threshold and
   little gate drive at 0.5 V. An 8u/0.5u input pair and an 8u tail brought it to 0.98 ns.

Reset fighting the precharge
   Reset inside the StrongARM cut the tail and pulled one output low against the precharge
   devices. It drew 240 uA and left the output at 0.46 V at ss_cold, too high to set the latch.
   Reset now acts on the gates in front of the latch.

Bench traps
   The bench stopped with "timestep too small" at the second strobe edge when the strobe delay
   was 49.95 ns under the 20 ps step limit, and runs with a delay of exactly 50 ns. In
   ``.control`` lines ``<`` and ``>`` redirect output, so comparisons use ``lt`` and ``gt``.

int1
----

Operating point failed silently
   Gmin and source stepping failed. The bench started in the non-overlap gap, where the Cs, Cdac
   and CMFB plates float, and in phi1 the DAC plates were shorted only to each other. Benches now
   start in phi1, and the DAC plates go to a driven node in phi1.

Settling of 22 ns with an output kick the wrong way
   0.43 pC per side lands on the summing node at once, and the 40 uA cascode branches limited
   the slew. The tail and source currents were raised.

Slow settling tail of 6 ns
   An NMOS-only top-plate switch at 0.6 V has about 3 kohm from body effect. Transmission gates
   replaced it.

Short step at ss_cold
   A full-scale step came out at 82 mV instead of 100 mV, in 22.6 ns. Transmission gates at
   mid-rail reach 4 kohm at 1.14 V and -40 C. The summing nodes now sit at 2/3 vdd (vcmx), and
   the Cs and Cdac bottom plates go to vrefl rather than mid-rail.

A0 of 43.8 dB at +-0.45 V
   The output cascodes entered triode at the ends of the swing. Wider output cascodes, longer
   NMOS cascodes, 60 uA branches and re-sized cascode bias diodes brought A0 to 53.4 dB.

Reset residue and common-mode shift
   Reset left 14 to 55 mV differential and moved the output common mode by up to 90 mV. With
   the CMFB node pinned, the common-mode current imbalance flowed into a high-impedance divider
   that also fed the summing nodes, a positive-feedback path through the tail's channel-length
   modulation. The summing-node level now has its own tap (vcmx), the fold nodes are shorted in
   reset, the divider is stiffer, and the sink widths are balanced.

Wrong phase margins
   The DC fixture's servo found a non-physical operating point at ss_cold (22 degrees) and is now
   clamped to 0 to 0.8 V. Loop gain taken between summing node and output counted the
   feed-forward through Ci, a right-half-plane zero near 35 MHz, and read 33 degrees. The bench
   uses the return ratio of the transconductance instead, which agrees with a broken-loop
   fixture. Under mismatch the differential and common-mode drives coupled, so they now run as
   two separate AC analyses.

Unknown subcircuit
   A hierarchical int1_ota gave "unknown subckt", because the sign-off tool supplies only the
   cells that a deck names. int1 is one flat cell, and benches reach inner nets by name.

The entries below come from ``signoff sim`` runs of the block benches at the three process
corners and at the supply and temperature pairs of the rows (1.14 or 1.26 V, -40 or 85 C), on
the schematic.

A0 of 43.9 dB at ff, 1.14 V, 85 C
   The first cut met ``ota_gain`` at its three corners but not across the range: 43.9 dB at ff,
   1.14 V, 85 C and 47.0 dB at ss, 1.14 V, 85 C, and 39.8 dB with the output held at +-0.5 V.
   The PMOS cascode M6 was in triode at +0.225 V (Vds 0.129 V against a Vdsat of 0.166 V) and
   the NMOS cascode M9 had 6 mV left, while the bias raised the current when hot. Ideal cascode
   biases with doubled widths still reached only 49.6 dB, so the whole stack was redone: the
   cascode branch runs at 20 units against a tail of 26 (7 units fell to 47.6 dB), M6 and M8 are
   wider (400u/0.7u and 256u/1u), M1 and M2 are longer (180u/1u), and the cascode gates come
   from self-cascode devices with triode feet (MNBC with MNBT, MPBC with MPBT), which track
   Vdsat. With the rsil bias, A0 is 54.8 dB at +-0.5 V and 57.6 dB at +-0.45 V at ff, 1.14 V,
   85 C.

Wide single fingers mis-modelled
   A 64u PMOS drawn as one finger carried 1 % of the current of the same device drawn as eight
   fingers, and 20 um single fingers were about 25 % off. The first cut's 20u current-source
   units were in that range. Every finger of int1 is now 5 um wide or less.

Output common mode 0.40 V
   M4 ran at 0.15 V of Vds against its diode's 0.5 V, so the cascode branch carried about half
   its nominal current, the CMFB pulled vcmfb 65 to 88 mV below vbn, and the output common mode
   fell to about 0.40 V. The fixed sink was cut to one unit, which balances the currents.

Settling tail at ss_cold (T2)
   Judged against the fully settled value, int1 reached 0.1 % only after 35 ns at ss_cold, with
   0.23 % of error left at the sampling instant. The first bench could not see this (next
   entry). The suspected cause, the unbypassed cascode bias vbpc, was not it: 100 pF on every
   bias node changed nothing. The 15 disabled trim units per side were parked at vcm through
   0.5 um NMOS switches, whose high resistance at mid-rail recharged them slowly. Parking them
   on vrefl gave 19.9 ns and 0.034 % at the sampling instant.

Settling bench capped at 22.7 ns
   ``int1_settle`` took its final value 22.7 ns into the same phi2, so it could never read more
   than 22.7 ns and judged a still-moving output against itself. It now runs eight warm-up
   cycles, so that the CMFB charge is steady, and then holds the measured phi2 for 150 ns. It
   judges the error against that held value, prints the held value's drift over its last
   stretch (and voids the figure above 100 ppm), and prints the error at 15 ns, at 20 ns and at
   the sampling instant. The first cut reads 28.5 ns on this bench at ss_cold.

Settling bench too slow on the extracted int1
   In the first whole sign-off with the drawn int1, each ``int1_settle`` run on the extracted
   netlist had used 10.5 processor-minutes after 24 minutes and none had finished, so the 24 runs
   of the two configurations alone would have taken about half the CI budget. The bench forced a
   0.02 ns step over its 576 ns. With a 0.1 ns print step and the step left to the truncation
   error, a run at tt, -40 C, 1.14 V took 3.2 processor-minutes and read 17.116 ns against 17.126
   ns with the forced step, with the same error at the sampling instant (0.0204 %).

Reset pulls vcm down
   Reset drags vcm down by 0.12 V through SR3 and SR4, so the CMFB capacitors start from a wrong
   charge and take many cycles to recover. Larger CR capacitors (8.9 um) and a stronger SR6
   help, and the settling bench waits eight cycles for it.

Phase margin of 41.7 degrees in phi1 (T3)
   ``loop_stability`` judged phi2 alone. In phi1 int1 holds x1 with Ci alone as feedback (beta
   about 0.95) while int2's Cs2 loads it, and had 41.7 degrees at tt, 33 degrees after the output
   stack was redone. A load capacitor of one Ci unit per side is now switched onto each output
   in phi1 only (CL1, CL2 with SL1 and SL2), which gives 68.8 to 73.6 degrees without touching
   phi2. The bench now measures both integrators in both phases, each loaded in that phase by
   its real next stage, and judges the worst margin.

Operating point lost at -40 C
   With the phi1 loads added, ``ota_gain`` and ``loop_stability`` found no operating point at
   -40 C, because the load plates float in phi2, where those benches hold int1. ngspice fell
   back to a transient operating point that ran for over 7 minutes. Each held copy now has 1 GH
   inductors from its outputs to the load plates, which stand in for the charge those plates
   carry into phi2, and int2's phi1 loads have the same fixture. At tt, 85 C, 1.26 V the margins
   are the same with and without it (64.669 and 68.848 degrees, 124.84 and 144.85 degrees in
   common mode). At ss_cold, -40 C the bench still finds no operating point (int2 in phi1 at
   1.14 V, int1 at 1.26 V), and ``loop_stability`` and ``cm_stability`` stay open there.

Phase margin of int1 in phi2 at ff_hot
   Once -40 C had an operating point, int1's phi2 margin read 54.9 degrees at ff_hot, -40 C,
   1.26 V (58.2 at -40 C, 1.14 V and 59.5 at 85 C, 1.26 V). It is the same with the earlier
   bias resistor, so it is int1's own and was hidden by the missing operating point. The
   fold-node pole sat near the crossover (an equivalent second pole at about 250 MHz against a
   crossover of about 150 MHz), and M6's gate was the largest part of the fold node's
   capacitance. Attempts at ff_hot, -40 C, 1.26 V on the schematic (plain ngspice on the bench
   deck): M6 at 200u/0.7u gave 57.5 degrees, more cascode current 57.3, M6 at 200u with M1 at
   120u and 5u/0.5u PMOS units 61.8 (A0 50.3 dB at +-0.5 V, ff_hot, 85 C, 1.14 V), M6 at
   200u/0.35u 71.3 (A0 51.7 dB). M6 and M7 at 280u/0.5u, with MPBC at the same density and the
   NMOS triode foot MNBT widened from 4 to 6 um, gave 63.9 degrees on the schematic and 65.2
   degrees extracted, with A0 at 53.17 dB (schematic) and 52.94 dB (extracted).

Wide PMOS switches slowed the charge transfer
   The extracted int1 settled in up to 24.7 ns, and with a 10 mV linear step the schematic still
   had -0.77 % of error at 15 ns. The kit's PMOS model loses drive per micrometre on wide single
   fingers: at ss, -40 C and 0.76 V of Vsg it gives 4.7 uA/um up to 12 um, 4.16 at 16 um, 2.33 at
   20 um and 1.04 at 24 um. S5P and S6P (16 um) slowed the transfer into the summing node, and
   the 32 um input switches S1P and S2P were nearly off. Every PMOS switch is now built of
   fingers of 8 um or less, and S5P and S6P are 32 um in four fingers: 18.96 to 13.21 ns on the
   schematic at ss_cold, -40 C, 1.14 V. int2's 20 um single-finger PMOS switches (XS5P, XS7P)
   sit in the same range and are not changed yet.

CMFB capacitors charging through minimum switches
   CR1 and CR2 followed the output with a time constant of 5 to 8 ns, because MC5 to MC8 sit at
   mid-rail at ss_cold. Four times wider switches gave 18.96 to 17.65 ns on the schematic and
   eight times 18.73 ns.

Settling at ss_cold, 85 C, 1.14 V, extracted
   After the two entries above, the extracted int1 settles in 12.2 to 20.4 ns over the 12 points
   (``signoff sim`` of ``int1_settle`` in int1's configuration), and misses only at ss_cold, 85 C,
   1.14 V (20.41 ns). The output first steps about 2.6 steps the wrong way through Ci, slews
   back at about 35 % of the step a nanosecond, overshoots by 7 % and decays with about 1.7 ns.
   The extraction puts about 183 fF on the fold node fp, 260 fF on outp and 149 fF on xp.
   Attempts on the schematic at that point, where it reads 15.83 ns: M4 at 48 units gave
   17.13 ns with A0 at 47.9 dB, and M8 and M9 at 128u/0.5u gave 15.25 ns with A0 at 51.8 dB.
   Before the switch repair, at ss_cold, -40 C, 1.14 V (18.96 ns), three times the cascode
   current gave 21.35 ns and a narrower MPBT foot 19.86 ns with A0 at 46.3 dB at ff_hot. None
   was kept. Extracted, parked fill units of minimum size in place of 4.74 um gave 20.61 to
   20.41 ns.
   More bias current for int1 alone (the ib1 mirror of the bias cell 12.5 % and 25 % wider)
   gave 18.11 and 15.81 ns extracted at that point, but int1's A0 at +-0.5 V fell to 51.32 and
   49.68 dB at ff_hot, 85 C, 1.14 V, the phi2 margin to 60.48 degrees at ff_hot, -40 C, 1.26 V
   with 25 %, and with 12.5 % ``loop_stability`` lost int1's operating point at that pair. Not
   kept then, and the row stayed open at 20.41 ns until the entry below.

Settling closed with more bias current, and the phi1 margin it cost
   The settling at ss_cold, 85 C, 1.14 V scales with int1's current: the output crosses its final
   value only about 10.5 ns into phi2, after the kick the wrong way and the slew back. Plain
   ngspice on the bench deck of that point, with the ib1 mirror 5, 8 and 12.5 % wider, gave 19.39,
   18.91 and 18.11 ns extracted. At 8 % ``loop_stability`` found no operating point at ff_hot, -40
   C, 1.26 V: gmin stepping, source stepping and the transient operating point all failed. It now
   starts Newton with int1's outputs at their common mode and its summing nodes at vcmx, as
   ``ota_gain`` does. Both decks also fed two of the four int1 copies from int2's output of the
   bias cell (and ``loop_stability`` two int2 copies from int1's), which was harmless only while
   both outputs were equal; each copy now has a bias cell of its own and takes its own integrator's
   output. With the mirror 10 % wider (2.2 units, 11 uA), all with int1 extracted, int1 settles in
   18.61 ns there and A0 at +-0.5 V is 51.65 dB at ff_hot, 85 C, 1.14 V, but its phi1 margin fell
   from 61.5 to 60.19 degrees at ss_cold, -40 C, 1.14 V. A larger phi1 load did not help (60.16 and
   60.14 degrees with CL at 41.5 and 45 um): the load switch, not CL, set the phi1 crossover.
   Switches twice and four times as wide gave 71.3 and 85.6 degrees on the extracted netlist with
   the switch devices scaled. SL1 and SL2 are now twice as wide (16u NMOS, 32u PMOS in 8 um
   fingers), redrawn, and give 70.74 degrees there, with DRC and LVS clean.


int2
----

Gain of 33 to 38 dB in the first cut
   The current sinks ran at 0.1 V drain voltage, in their linear region, with short devices.
   Cascode biases that track the saturation voltage, wide low-density devices and L = 1 to 4 um
   brought A0 to 56.6 dB.

Gain collapse at 85 C with the output held at +-0.45 V
   A0 fell to 34 dB because the diode-only cascode biases drifted. The tracking cascode biases
   fixed it (52.6 dB at 85 C and 1.14 V).

Phase margin of 44 to 50 degrees
   The loop-gain formula counted the feed-forward through Ci2. The bench now takes the
   non-reciprocal return ratio, as int1's does.

Switches off at ss_cold
   NMOS-only switches near 0.57 V are essentially off at ss_cold, and a 1u/2u transmission gate
   is already 51 kohm there. Top-plate, summing-node, bottom-plate and CMFB switches became
   transmission gates, and those in series with Cs2 were widened to 10u/20u.

Output common mode 41 mV high
   A 4u/1u CMFB device carried 1.3 uA instead of 2.5 uA. It was replaced with an exact unit
   replica and the NMOS sink was made 6 % wider to balance the currents.

Slewing for 16 ns at ss_cold
   The slew was limited by the 7.5 uA cascode branch. The branch was raised to 10 uA and the
   tail to 30 uA.

Phase margin of 46 degrees in phi1
   In phi1 int2 holds x2 with Ci2 alone while its output drives only the comparator, so the loop
   is too fast for its second pole: 46.0 degrees at tt, 85 C, 1.26 V. A 150 fF load switched on
   in phi1 gave 62.1 degrees, 300 fF (a 14 um cap_cmim per side, through a 2u/4u transmission
   gate) gave 71.5 degrees and was kept. The worst over the corners is now 69.4 degrees where the
   bench runs.

Common-mode margin void in phi1
   The phi1 common-mode margin came out void at 85 C. It was no instability: the loop gain never
   reached 1 (0.89 at tt, 85 C), because the 50 fF sense capacitors were small against about
   0.7 pF of M12 and M13 gate. Shorter M12 and M13 gave a loop gain of 3.66 but broke their
   replica of the vbn device. Three times the sense and reference capacitors gave 2.08 and was
   kept. The phi1 margin is now at least 117 degrees.

A0 of 51.4 dB at +-0.5 V
   At ff_hot, 85 C, 1.14 V int2's A0 at +-0.5 V was 51.4 dB against a target of 53 (56.8 dB at
   zero output), because the output stack runs out of headroom. Wider triode feet on the cascode
   biases gave 48.6 dB and narrower ones 49.6 dB. Wider cascodes gave 50.5 and 51.5 dB. A cascode
   current of 7.5 uA instead of 10 uA gave 53.0 dB, but the 10 % more bias current needed for
   int1's settling (bias section) took it back to 51.1 dB. The row's 50 dB holds. The 53 dB
   target stays open.

A0 of 51.1 dB at ff_hot, 85 C, 1.14 V, mended
   At +-0.25 V a side the cascodes M6 and M9 sat 12 and 33 mV below saturation while the
   sources M4 and M11 had 34 and 43 mV to spare, so the low side had 0.311 V for 0.302 V of
   saturation voltage. Wider cascodes alone gave 49.1 dB and halving the bias devices' length
   alone 48.9 to 51.2 dB. Both together, with the cascode replicas at the cascodes' density and
   their triode feet at 3u (NMOS) and 6u (PMOS), gave 54.45 dB at worst over the 12 corner and
   supply and temperature points (``signoff sim`` of ``ota_gain``, int1 extracted). The triode
   feet were swept from 1.8u/3.8u to 5.5u/9u (47.4 to 54.45 dB). int2's margins stay at least
   67.9 degrees differential and 102.0 degrees common mode.

Transfer 11 % short at ss_cold
   The 160-cycle records of ``mod_trim`` at ss_cold fitted a2 = 0.222 against 0.250 from the
   capacitors, with part of the last decision carried into the next step, while tt matched. A
   20-cycle deck cut from the modulator with d forced showed int1's output and the Cs2 bottom
   plates settled when phi1 ended, but the Cs2 top plates 10 mV and the Cdac2 plates up to 30 mV
   off vcm. S3/S4 (2u/4u) and S12/S13 (0.5u/1u) are transmission gates at vcm, where both halves
   are near threshold at ss, 1.14 V and -40 C, and the plates settled there with a time constant
   of about 10 ns. The charge that they left explains the short (4.71 mV rms a cycle, 0.53 mV rms
   once it is taken out), and it is largest after a phi2 with d low, which is the memory of the
   last decision. At 8u/16u and 2u/4u the same deck gives a2 = 0.249 with every plate within
   0.2 mV of vcm 18 ns into phi1. ``mod_trim`` at ss_cold (trim code 15 in both runs) now fits
   a2 = 0.247 to its records and reads a difference error of -0.147 % against +0.879 % before,
   which brings the model's agreement from -1.074 % to -0.049 %.

int1 layout
-----------

The figures in this section come from the extracted int1 (capacitance only) with ``signoff run
signoff/int1.toml`` and ``signoff sim`` while the cell was drawn, at tt, 1.14 V, 85 C unless an
entry says otherwise.

Top-plate wiring beside the trim plates
   The first extraction gave 35.7 fF between the top plate and trim bit 0's plate (bit 0 is one
   2.15 fF unit), 125 fF between bits 3 and 4 and 55 fF between the top plate and the fixed
   DAC's plate. Every dummy in an active row had its bottom plate on the top-plate net, so a
   top-plate track ran in every channel next to the trim tracks, and the trim trunks lay side by
   side. Dummies now join a Metal5 island under their own top plate, one drop per side feeds a
   TopMetal1 spine, trim tracks lie between supply tracks and each trim trunk between two static
   trim controls: 0.8 fF and 12 fF.

Off trim units slowed the settling
   On the first-cut circuit int1 settled in 18.2 ns extracted against 13.0 ns on the schematic.
   The DAC plate's edges kicked the off units, held at vcm through 0.5 um switches, and vcm took
   about 7 ns to recover. Shielding gave 15.6 ns and mirrored placement 14.85 ns. The repaired
   circuit parks the off units on vrefl.

Reset common mode moved by split fingers
   The output common mode in reset is set only by the OTA's current balance into the vcm
   divider. Drawing the 20 um and 13.3 um devices as 10 um and 6.65 um fingers moved it from 0.62
   to 0.73 V, and its recovery fell into the measured phase. Fingers now keep the schematic's
   width, with a tap strip under tall rows, and the reset level is 0.623 V against 0.620 V on the
   schematic.

Unlike matched units side by side
   On the repaired circuit the response overshot 4.4 % at 15 ns and settled in 21.3 ns (15.9 ns on
   the schematic). Neighbouring common-centroid units met on the fold nodes and on the outputs
   (67 fF between fp and fn, 53 fF between outp and outn), and the phi1 load's trunk lay beside
   outp (43 fF). Units now meet on their shared source net with a 1.5 um gap, and the output and
   fold-node trunks have empty neighbours: 32 fF, 18 fF, and 282 fF on outp in all (363 before).
   int1 settles in 19.8 ns.

Trim step heavier than drawn
   ``trim_bits`` on the extracted int1 read the bits 14 to 24 % above their weights (1.24, 2.35,
   4.69, 9.37 and 18.28 steps, worst 2.28 against 0.5). The rim of a trim unit's plate adds 0.31
   to 0.55 fF to its 2.15 fF, against about 1.6 % on the 4.74 um unit of Cs and Cdac. Narrowing the
   TopMetal1 strip to its 1.64 um minimum took only a few percent of it, and a lone minimum unit
   still extracts 0.139 fF of fringe. Each unit carries a fixed 0.3 to 0.55 fF from the top
   plate to its own bottom plate, 14 to 23 % of a 2.15 fF unit but 1.6 % of a 34.5 fF one. Each
   bit is now two units sized to its weight (bit 0 one 1.145 um unit, bits 1 to 4 two units of
   1.145, 1.645, 2.345 and 3.335 um, each 1, 2, 4 or 8 unit capacitances in the kit's model),
   point-symmetric about the array's centre, and two parked fill units per side complete the
   array of 6 by 10 with the top plate on tp or tn and the bottom plate on vss. The bits read
   1.213, 2.330, 4.356, 8.363 and 16.372 steps extracted (worst 0.372) and 0.994 to 15.975
   steps on the schematic (worst 0.025), from ``trim_bits`` at tt. int1 now holds 192 MIM
   devices.

Code 15 below code 16 (review finding U1)
   With the bits sized to their weight, ``trim_bits`` read 1.214, 2.330, 4.356, 8.362 and
   16.369 steps at tt in run J, so code 15 lay only 0.107 step below code 16 (0.152 at ss_cold,
   0.310 at ff_hot), and a part at e1 = -0.35 % trimmed by 0.25 % a code took code 15 and kept
   -0.32 %. Each bit's units carried one rim of their own whatever their size, so the small bits
   were heavy and bit 4 was not. Trim bit k is now 2^k identical minimum units, each with its own
   plate contact, Metal2 drop, TopMetal1 overlap and unit switch (0.5 um NMOS and 1 um PMOS
   to dp, 0.5 um NMOS to vrefl), in two rows of 16 a side above and below the Cs and Cdac units,
   each unit's partner point-symmetric about the array's centre. ``trim_bits`` on commit
   e32dc58 reads 1.204 to 17.723 steps at tt, 1.221 to 17.456 at ss_cold and 1.233 to 18.061 at
   ff_hot, and the 31 adjacent-code steps lie within 0.81 to 1.23 steps at every corner
   (``trim_steps`` 0.204, 0.221 and 0.233). int1 holds 232 MIM devices and settles in at most
   17.16 ns (ss_cold, 85 C, 1.14 V).

Trim bits against 2^k steps
   ``trim_weights`` holds each bit within 0.5 step of 2^k steps of 0.25 %. Three drawings were
   tried, each from ``trim_bits`` on the extracted int1:

   1. Every bit from one unit size, 1.145 um (the first drawing): 1.24, 2.35, 4.69, 9.37 and
      18.28 steps at tt, worst 2.28.
   2. Bits sized to their weight, two units a bit (run J): 1.214 to 16.369 steps, worst 0.369 at
      tt, 0.314 at ss_cold and 0.355 at ff_hot, met, but code 15 lay 0.107 step below code 16
      (the entry above).
   3. Identical minimum units, 2^k a bit (commit e32dc58): worst 1.723 at tt, 1.456 at ss_cold
      and 2.061 at ff_hot, with every adjacent step within 1 +- 0.233.

   A minimum unit (MIM.a, 1.14 um) weighs 2.15 fF in the kit's model and about 1.11 steps with
   its rim, and a lone minimum unit extracts 0.139 fF of fringe, so no drawing of identical units
   brings bit 4 within 0.5 of 16 steps. The row stays open with the third drawing's figures,
   because the production code now comes from the drawn code table and the adjacent steps are
   what the trim needs.

Dummy-row top plates left floating
   After the redraw LVS found 30 MIM classes against 26, with four dummy units whose top plates
   lay on nets of their own, and DRC flagged TV1.d and TM1.a at the island. The TopMetal1 strip
   started on the inner side of the island and missed its TopVia1. It now runs 0.63 um past the
   island on the outer side.

Trim rows off the 5 nm grid
   A row 1.145 um tall put its centre line on 572.5 nm, and 80 Metal5, TopVia1 and TopMetal1
   shapes came out off grid. The row's centre line is snapped to the grid.

Every deck with the drawn int1 three times slower
   The first CI run on the drawn int1 did not finish within its 120 minutes. Its int1
   configuration ended, but the modulator benches were still running. In the whole sign-off
   of commit 8fc2924 a charge balance took 9.4 to 13.3 minutes against 2.3 to 2.8 on the
   schematic, and the settling bench 3.2 processor-minutes a run. Magic extracts every finger and every MIM unit as
   its own device, so the extracted int1 held 814 MOS and 236 MIM devices against the
   schematic's 106 MOS, and the PSP model is evaluated for each of them at every Newton
   iteration. ``layout/reduce.py`` now merges devices with the same model, size and nets into
   one device with m, as LVS merges them (120 MOS and 27 MIM remain, with every wiring
   capacitor), and both configurations simulate that netlist through ``extracted``. At
   ss_cold, -40 C, 1.14 V the settling bench reads 24.649 ns on it against 24.673 ns on the
   full extraction, in 87 s instead of 192 s. ``mod_typ`` at tt on the reduced netlist took
   16.7 processor-minutes a record on a loaded machine, with main_typical at -0.391 % and
   0.888 mW. With the later int1 and int2 repairs, the whole ``.ci/run`` on commit 8a1a7ac took
   70 minutes and 350 processor-minutes on 8 cores, which still misses the budget of 150.
   On commit 713bfad (int1's settling repair) it took 84 minutes and 355 processor-minutes,
   with ``make corners``, ``make mismatch`` and the schematic runs on the same machine; at
   ss_cold gear stopped in the charge balance too, which ran again with the trapezoidal method.
   On commit ff462a3, with the machine to itself, it took 50 minutes and 310 processor-minutes.

Gain deck without an operating point at ss_cold, -40 C, 1.26 V
   In the first whole sign-off with the drawn int1, ``ota_gain`` at ss_cold, -40 C, 1.26 V printed
   int1's gain (64.5 dB) but not int2's. The deck solved int2's operating point with four
   extracted int1 copies in the same circuit, and gmin and source stepping both failed, so
   ngspice fell back to a transient operating point and the run reached its 30-minute limit.
   Every AC analysis of the gain and stability decks solved the whole circuit again with gmin
   stepping, about 95 % of their run time, and one solve with int2 beside the int1 copies took
   28 s. int2 now runs in held copies of its own, each integrator's copies from their own supply
   with the other supply at zero, so each is solved apart (7 s and 2 s), and each AC analysis
   keeps its operating point for the held-level checks (``keepopinfo``). The gain deck starts
   int1 at its held levels (``.nodeset``), without which ff_hot, -40 C, 1.14 V fell back to a
   transient operating point. Every point of the 12 now converges, on the extracted int1 and on
   the schematic, with int1's figures equal to the earlier deck's to 5 digits. ``ota_gain``
   went from 97.8 to 16.3 s and ``loop_stability`` from 59.6 to 32.6 s (tt, 85 C, 1.14 V).
   A coarser step in ``int1_settle`` (0.5 or 1 ns) read 17.5 or 18.4 ns against 15.0 ns, and a
   50 or 100 ps step in ``comparator`` read 1.4 to 1.8 % fast, so both steps stay.

Gain deck off its held levels with the repaired int1
   With int1's switch and phase-margin repair, ``ota_gain`` at ss_cold, -40 C, 1.14 V found
   int2's copies at -0.02 to -0.05 V instead of +-0.45 V, and the deck voided the gain. int1's
   start values (``.nodeset``) stayed in force while int1 was unpowered for int2's solve, and
   start values added for int2 made int1's own solve fall back to a transient operating point
   at the same pair. Both integrators are now solved in one operating point, each started at
   its held levels: all 12 points give the same gains as before where both had converged, in
   about 14 s a run.

Whole modulator
---------------

Run time of a 160-cycle record
   The plan allows 10 minutes a record on one thread. At the default charge tolerance the
   first record would have taken over an hour (0.6 s per simulated ns at tt), because the step
   control held the phase generator's edges to a few picoseconds. Attempts:

   1. reltol 1e-3: 0.32 s/ns, and a Newton tolerance of 0.6 mV on 0.6 V nodes, so not kept.
   2. KLU solver: 10 % faster, not kept.
   3. chgtol 1e-12 with a 1 ns step limit: 0.17 s/ns, x1 and x2 within 0.05 mV of the default
      over 12 cycles (chgtol 1e-11 changed a decision and was rejected). Kept at first, then
      tightened to 3e-13 (next entry).
   4. Phase generator with two RC delays in place of eight delay gates: 40 % less time in the
      phase generator alone. Reverted while the next entry was being traced, and not tried again.

   The 10-minute budget was still missed after these (27 to 58 minutes a record). The
   timepoints sit in the 4 ns after each clock edge, where the phase generator and the switches
   move. The attempts that followed are in the next entry.

Sign-off cost beyond a small CI machine
   The whole sign-off took 62 minutes and about 470 processor-minutes on 8 cores, so a 2-core
   CI machine would need about 4 hours. Every modulator log said "Reducing trtol to 1 for
   xspice 'A' devices": the co-simulated generator and its bridges cut trtol from 7 to 1 for the
   whole circuit. Each attempt below ran a 40-cycle cut (51 cycles simulated) at duty 12/16,
   code 16, on the schematic, against the first cut's options, on a machine shared with other
   simulations, so it is compared by Newton iterations as well as by seconds.

   5. ``set xtrtol=7``: 651 to 336 s at tt (106,810 to 55,721 iterations), 671 to 404 s at
      ss_cold, with the same decisions. x1 moved by at most 0.016 mV at tt. At ss_cold it
      carried a constant 0.164 mV from the reset period, where x1 is still drifting when reset
      is released, and moved by 0.009 mV beyond that. Kept.
   6. ``itl4=40`` changed nothing, so the 21 % of rejected points come from the truncation
      error and not from Newton failing. ``method=trap`` saved 10 % of the iterations but no
      time, and moved x1 by 0.049 mV. A 5 ns step limit moved x1 by 0.077 mV. ``reltol=3e-4``
      changed the first decisions. ``vntol=1e-5`` saved 1.2 %. None kept.
   7. ``trtol=10`` with ``set xtrtol=10``: 11.6 % fewer iterations at tt and 10.7 % at
      ss_cold, with the same decisions, and x1 within 0.015 and 0.018 mV once the reset-period
      shift is removed (0.229 mV with it at ss_cold, against 0.164 mV at xtrtol=7). Kept.
      15 moved x1 by 0.111 mV at ss_cold and 20 changed decisions at tt.

   8. On a 30-cycle cut at tt with the reduced extraction of int1 (4,292 accepted and 915
      rejected points, 5.2 iterations a point, 80 % of the time in device loading):
      ``abstol=1e-9`` saved 0.7 % of the iterations and no time. ``chgtol=1e-12`` stopped
      with "timestep too small" 27 ns into the supply ramp. None kept.

   ``trim_bits`` now runs 4-cycle ramps, since each weight is a difference of two balances: 17.4
   to 9.5 minutes, worst weight 0.084 steps (0.073 with 8 cycles). With these options a
   record takes 12.3 minutes at ff_hot and 15.7 to 15.9 at tt by the bench's clock, still above
   the 10-minute budget. These were wall time, which load on the machine stretches (next
   entry). About 90 % of the time goes into the PSP model at about 6 Newton iterations per
   accepted point, so the simulator's options have little left to give. The
   phases cell holds 132 of the modulator's 410 MOS devices and switches every cycle, and is the
   next place to look. The whole ``.ci/run`` is estimated at 290 to 310 processor-minutes
   against 150; ``mod_trim`` at 3 corners and 3 mismatch samples is two thirds of it. Both
   budgets stay on the open list with these figures.

Sign-off cost in processor time (review finding U6)
   The run-time table took each bench's minutes from its own clock, which is wall time. A
   record that the table gave as 15 to 17 minutes at tt takes about 6 to 7 processor-minutes,
   so the cost was not where the table placed it. Every modulator and model bench now logs the
   user and system time of each ngspice child from ``os.wait4`` and a total at its end, each
   block deck prints that of its own ngspice process (``benches/cputime.sh``, since ngspice's
   ``rusage`` command prints wall time on this build), and ``doc/run_time.py`` adds them up
   from a finished sign-off. Measured so, ``mod_typ`` at tt took 17.94 processor-minutes on
   commit d08e5aa: 6.80 for the 4/16 record, then 2.37 for the 12/16 record under gear up to its
   stop at 2.80 us and 8.75 for its trapezoidal rerun. Attempts at the 150-minute budget, mostly
   on the bench's own decks run alone with plain ngspice:

   9. KLU on the transient decks of the modulator, probe and charge balance. The 12/16 record
      at tt, run with both solvers side by side up to gear's stop at 2.80225 us, gave the same
      7,966 time points in 119.9 against 140.2 processor-seconds (14 % less). Whole records run
      apart took 6.13 against 6.80 processor-minutes for the 4/16 record and 7.06 against 8.75
      for the trapezoidal 12/16 record, with every decision the same and x1 within 0.0002 and
      0.0003 mV. ``mod_typ`` at tt read the same figures (-0.5371 %, 0.9646 mW) in 17.58
      processor-minutes on commit 4b87c71 against 17.94 on commit d08e5aa, with the machine
      more loaded in the later run. The probe at ss_cold took 1.47 against 1.93
      processor-minutes and read int1's gain error as -0.2432 % against -0.2431 %, with the same
      comparator thresholds, edge, step and slope. The ``trim_bits`` balance at tt under the
      trapezoidal fallback gave the same 20,792 time points and every code's balance equal to
      five decimals with both solvers. ``int1_settle`` at tt, -40 C, 1.14 V read 12.143 ns
      against 12.136 ns in 24.0 against 29.9 processor-seconds. The comparator and start-up decks ran no faster (10.96 against
      9.69 s, 6.21 against 5.85 s), and the gain and noise decks keep Sparse, since KLU breaks
      ``.noise``. Kept on the modulator, probe, balance and settling decks.
   10. The trapezoidal rule at gear's tolerances (chgtol 3e-13, trtol 10) for every transient
       deck: the 12/16 record at tt ran through in 5.1 processor-minutes with every decision of
       the fallback's record and x1 within 0.036 mV, but the probe at ss_cold decided 1 for
       -12 and -9 mV on the comparator's rising staircase, where gear decides 0. Not kept.
   11. A 2 ns step limit in place of 1 ns on the 4/16 record at tt: 10 % fewer time points, the
       same processor time (368.7 against 367.6 s), every decision the same and x1 within
       0.071 mV. ``bypass=1`` gave the same time points up to the 12/16 record's stop and no
       saving. Neither kept.
   12. chgtol 2e-13 under gear, against the stops described under "Timestep too small at
       ss_cold with the drawn int1": 18 % more processor time on a record that gear runs
       through, and one record still stopped. Not kept (see that entry).

   From these runs the whole sign-off was estimated at about 180 to 210 processor-minutes, still
   above the budget of 150. The 14 modulator records and their reruns were about 130 of it.

   13. The phase generator's kit delay gates replaced by inverter pairs (phases, Gear stopped
       on the delay gates), which ends the trapezoidal reruns. In the whole sign-off on commit
       159e0ab (run X) no record, probe or balance stopped, each record took 6.69 to 7.39
       processor-minutes, and ``.ci/run`` printed 198.1 processor-minutes in 27 minutes 36
       seconds on 8 cores. ``doc/run_time.py`` on that build sums 197.4: ``mod_trim`` 96.3,
       ``pwm_switch`` 30.0 (12 points on int1's real input path, where the earlier bench cost
       about 1.7 at 3 points), ``mod_typ`` 14.1 and ``trim_bits`` 12.5. ``ci-time`` stays on the
       open list with this figure. The next place to look is the records themselves: each
       ``mod_trim`` run simulates two 160-cycle records on transistors.

Timestep too small after a clock edge
   Records and charge-balance runs stopped with "Timestep too small ... trouble with node vdd"
   about 2 ns after a clock edge, at 0.05, 0.15, 2.7 and 5.0 us in different runs. The RC delays
   in the phase generator were suspected first and removed (attempt 4 above), but the failure
   came back with the delay gates. Short reproducers showed two causes:

   - During reset int2's outputs are exactly equal, so the StrongARM regenerated from a
     perfectly balanced input and Newton stalled there. The comparator now holds its StrongARM
     in precharge while rst is high (a kit nor2b gate on the strobe). This costs 0.15 ns of
     decision time, 1.18 ns at ss_cold against the plan's target of 1 ns.
   - With chgtol 1e-12, runs at ss_cold and under mismatch still stalled on the nodes fed
     through a source resistance (vdd, then vrefh). They went through with the supply applied
     directly or with chgtol 3e-13. A charge-balance run at ss_cold still stalled on vdd during
     the supply ramp at 3e-13, and its operating point with the supply at zero failed. The
     benches now use chgtol 3e-13, start with every node discharged (uic) under the supply
     ramp, and apply the supply directly. References and inputs keep their 20 ohm.

   A run that still stops this way is run once more with the trapezoidal method and chgtol
   1e-13, and the bench log says so. The top level also gained 20 pF of supply decoupling, and
   the benches use abstol 1e-10.

Timestep too small at ss_cold with the drawn int1
   With the extracted int1, both records of ``mod_trim`` at ss_cold stopped under gear, the
   4/16 record at 1227.77 ns and the 12/16 one at 2227.77 ns ("trouble with node vrefh"), each
   2.77 ns after the clock's fall, just as p2 starts to rise. Both went through with the
   trapezoidal fallback, in 22.6 and 22.7 processor-minutes after 2.6 and 4.4 minutes of gear.
   Studied on the 4/16 record cut to 1.4 us (plain ngspice on the bench's deck): the full
   extraction stops at the same instant, so the merge of parallel devices is not the cause, and
   the schematic int1 runs through. At every p2 edge gear accepts one step of about 229 ps in
   which p1late falls by 1.11 V and p2raw rises to 0.70 V, because chgtol (3e-13) lies above
   the charge of a logic node; at some of these edges no later step is accepted. The failing
   state differs from one that passed a cycle earlier by at most 39 mV, on a comparator node,
   so which edge fails follows millivolts of state and not the layout: removing one 19 fF
   wiring capacitor, or every capacitor on the phase nets, moves the stop away, and removing
   the supply's wiring capacitors moves it to the first p2 edge. KLU, itl4=40, XSPICE input
   limiting and grounding the floating metal changed nothing. Gear with chgtol 1e-13 passed
   both stops within 0.038 mV of gear's x1 with the same decisions, but ran 1.6 times gear's
   time and slower than the fallback; ``set xtrtol=7`` ran a whole record through but moved x1
   by 0.058 mV in the 12/16 record. The fallback stays, and its cost is in the run times. In
   the whole sign-off on the repaired circuits both ss_cold records stopped again (after 8 and
   38 minutes of gear), and in ``make corners`` the 12/16 record at ff, 1.26 V, -40 C and the
   duty-9/16 record at ss_cold did too; every one of them ended with the fallback. The
   transistor trim ramp at tt (``make trim-transistors``) stopped under gear in its 1/16 record
   (at 2.152 us) and in its 7/16 record (at 7.40 us), and the model's probe run stops at ss_cold at 978 ns,
   2.78 ns after a clock fall; all of them ended with the fallback too.

   In the single-bench runs on commits 0e73e1b and 4b87c71 (KLU) gear stopped in four of the
   eight records and in one of the two ``trim_bits`` balances: at tt the 12/16 record at code 16
   at 2802.25 ns ("trouble with node rst" under Sparse, no node under KLU), the 4/16 record at
   code 15 at 7202.25 ns and the balance at 1102.25 ns ("trouble with node vrefh"), each 2.25 ns
   after the clock's rise, the 4/16 record at ff_hot at 2351.89 ns and the 12/16 record at
   ss_cold at 2050.54 ns. The first attempts cost 12.95 processor-minutes between them, and each
   rerun 0.3 to 2.4 more than gear's record. Every node of the first tt record was saved for its
   last 12 ns. In the last step but one that gear accepted (231 ps, up to 2.11 ns after the
   rise) the three inner nodes of p1's delay cell (xp1delay, a kit sg13g2_dlygate4sd1_1) swing
   by 0.88 to 0.98 V and its output by 0.78 V; one more step of 140 ps is accepted, and then
   none of any size. With chgtol at 3e-13 and trtol at 10 the truncation error of every
   capacitor may reach about 3e-12 C, while such a node holds about 5e-15 C, so the step control
   does not see the delay cells switch and lets one step span a whole cell. The stop follows
   from gear's step control at the phase generator's delay cells and not from the node that
   ngspice names, which is only the first to fail its test, and it moves with millivolts of
   state. Tried on the stopped runs, each the bench's deck run alone:

   - ``newtrunc`` and ``bypass=1``: the same 7,966 time points and the same stop.
   - trtol 7: ran past the first tt stop, 21 % slower up to 2.9 us.
   - chgtol 2e-13: ran through four of the five stopped runs it was given and both 4/16 records
     that gear runs through, but the 4/16 record at ff_hot stopped again at 7776.87 ns after
     5.86 processor-minutes. Against gear, the 4/16 records at tt and ss_cold kept every
     decision, with x1 within 0.024 and 0.067 mV, in 7.23 against 6.13 and 8.38 against 7.18
     processor-minutes. Against the trapezoidal reruns, the records at tt (12/16 at code 16,
     4/16 at code 15) kept every decision, with x1 within 0.0085 and 0.114 mV, but the 12/16
     record at ss_cold took decision 128 the other way: x2 lay 0.22 mV below the threshold in
     the rerun and 0.74 mV above it here, and ``mod_trim``'s figure at ss_cold moved by one
     0.049 % step, from -0.1465 % to -0.0977 %. The ``trim_bits`` balance at tt ran through in
     4.97 processor-minutes against 0.90 of gear and 5.26 of the rerun, with every code's
     balance within 0.0016 % and every bit weight within 0.002 step of the rerun's.

   None is kept: chgtol 2e-13 still stops, costs 18 % a record and moved a decision, and trtol
   7 costs about as much. The trapezoidal rerun stays. At the rate seen here the stops cost
   about 30 processor-minutes of a whole sign-off. The mend is in the phase generator
   (phases, Gear stopped on the delay gates).

pwm_gen
-------

The flow's figures come from ``signoff sim`` runs of ``pwm_flow`` at tt.

Power grid stopped on a small core
   The flow stopped at the power grid with PDN-0185 ("Insufficient width (44.64 um) to add
   straps on layer TopMetal1"). The kit's stock grid places 2.2 um TopMetal1 and TopMetal2
   stripes at a 13.6 um offset, which a 45 um core cannot hold. The core is now 95 um square in
   a 130 um die, about 5 % full.

Slack printed as zero
   OpenSTA's worst slack comes back in seconds, so the script printed 0.0000 ns. It is converted
   to the user's time unit before it is printed.

An unconstrained design passed
   With an empty constraint file OpenSTA reported a worst slack of 1e39 ns, which met the row.
   The timing script now stops when the setup check fails or a slack lies above 1e6 ns, and
   ``pwm_flow`` then exits with status 1.

Model
-----

The model's figures come from ``signoff sim`` runs of ``mod_trim``, ``model_trim`` and
``model_sndr`` with int1 extracted, and from Python runs of the model with the parameter sets
those runs wrote, as each entry says.

The review's pole figure belongs to the undamped loop
   The review gives the loop's gain as 0.127 % low at A = 316 with (Cs + Cdac + Cp)/Ci = 0.2.
   That figure holds for b2 = 2 a1 a2. The damped loop of this design (b2 = 3 a1 a2) is 0.191 %
   low at the same A and capacitors, because its int2 holds the mean of x1 at b2/a2 times the
   mean of d. The unit test covers both loops.

Fourth decision after reset on an exact tie
   With A0 = 50 dB and nothing else, the model's fourth decision after reset was 1 where the
   transistors at tt read 0. The ideal loop leaves x2 at exactly zero at the fourth strobe, and
   finite gain leaves a residue of a fraction of a millivolt. A comparator input within 1 pV of
   its threshold now counts as a tie and decides 0, as the transistors did. With the parameters
   of the blocks at tt (``mod_trim`` on the merged model benches), the model's first twelve
   decisions equal the transistors' in both records.

Parameter deck with the whole top held too slow
   Holding int1 and int2 inside the whole top for their gain and noise took 4.4 minutes at tt,
   because every operating point of the top needed gmin and source stepping (13 to 34 s each,
   ten of them). The deck now holds copies of both integrators, each with a bias cell of its
   own, after the top, which stays unpowered and is there for its capacitors and its mismatch
   draws. One int1 copy a held level: 0.85 minutes for the same figures (A0 within 0.01 dB).

A printed capacitance split by ngspice's notes
   ngspice writes its stepping notes to stderr, which was merged into the log, and one note
   landed inside a printed capacitance line, so the value read as missing. stderr now goes to a
   file of its own, which the run still checks for errors.

Comparator decision read through a reset
   The first decision of each probe segment read 1 whatever the input: reset rises 2 ns after
   that strobe and sets the latch before dout is read at 40 ns. Decisions whose strobe or
   read-out falls inside a reset window are no longer used.

Stale cell netlists in the working copy
   The model's first ``signoff sim`` runs in the working copy read cell netlists and an int1
   extraction from before commit 713bfad (phi1 load switches of 8 um, the old bias mirror),
   because make took them as current. A clean copy refused that extraction ("not an extraction
   of this cell"). The netlists and the extraction were rebuilt, and every figure given here
   comes from runs after the rebuild.

The capacitors miss part of int1's gain
   The model takes int1's gain from its capacitors as the run draws them, with the extracted
   coupling between each plate and the summing node. At tt this gives g(16) - 1 = +0.152 %,
   while the charge balance on transistors in the same run reads +0.237 %, so the production
   trim picks code 16 on the model and 17 on transistors. The 0.085 % that the capacitors do not
   hold is charge injection and coupling from the switches. It shows in ``model_agreement``:
   -0.195 % of full scale at tt (model -0.293 %, transistors -0.098 %), inside the row's 0.5 %.

Model and transistors apart at ss_cold
   At ss_cold the transistors' 160-cycle difference reads +0.635 % at code 17 (the records of
   run F, which the merged benches run unchanged), and the model with that corner's parameters
   reads -0.342 %, so ``model_agreement`` is -0.98 % against 0.5 %. At tt and ff_hot the two
   agree within 0.2 %, and on the three mismatch samples within 0.3 %. A 160-cycle record moves
   in steps of 0.049 % with its decision pattern, and the damped loop's difference spreads over
   about 0.4 % with the gain residue alone, so agreement needs the model to follow the circuit's
   decisions for 160 cycles. Attempts, each on the model with the ss_cold parameter set of the
   ``make datasheet`` run (Python runs of the model, no transistor run):

   1. int1's gain from its capacitors with their extracted coupling, as the model takes it:
      -0.342 %, agreement -0.977 %.
   2. int1's gain from the transistors' charge balance of the same run (+0.213 % at code 16
      against +0.142 % from the capacitors): -0.195 %, agreement -0.830 %.
   3. Every parameter moved across its measurement uncertainty, 90 sets: comparator offset
      from -2.25 to +0.75 mV (the staircase resolves 1.5 mV), int1's A0 times 0.7 to 1.4,
      either gain, and the settling residue times 0 to 3. The model read -0.488 to -0.098 %, so
      agreement is -0.733 % at best.

   No parameter the blocks give moved the model near +0.635 %. The review then showed that the
   model's own record term at this corner is -0.09 +- 0.07 % from a zero reset state (finding
   U2), so the records of both ss_cold runs were compared with the model cycle by cycle
   (``signoff sim signoff/northpulse.toml mod_trim --corner ss_cold --samples 0`` on commit
   da62841, which keeps x2, the strobe and the latch in each record, then Python runs of the
   model with the parameter set that the run wrote). That run repeated the landed figures:
   transistors +0.6348 %, state-corrected -0.1752 %, model -0.3418 %, code 17.

   - The decisions agree up to decision 20 of the 12/16 record and 7 of the 4/16 record.
   - int1 leaves its power-up reset at about -13 mV differential (-0.46 mV at tt), and its
     steps a cycle match its capacitors (0.1012 and 0.1010 against 0.1014 and 0.1015).
   - int2 transfers less than its capacitors give. A fit to each record gives a2 = 0.222 against
     0.250, and its sample keeps 0.0165 of the last x1 and its DAC 0.0096 of the last decision.
     The 12/16 and 4/16 records give the same fit. At tt int2 matches its capacitors (0.2497).
   - Neither integrator clips (x1 282 mV at phi1, x2 300 mV), x2 has settled by the end of
     phi2, the CMFB of int1 is steady after 16 cycles, and in the loop the comparator's
     threshold lies within 0.04 mV of zero, so the probe's 1.5 mV hysteresis does not show.
   - Decision 86 of the 12/16 record is taken with x2 0.25 mV below the threshold. The 0 it
     gives sends x1 to 282 mV and is followed by 13 ones, and those decisions lie across the
     peak of the sinc2 window, which adds +0.0088 to the 12/16 mean. A copy of the top with
     0.5 mV in series with the comparator's positive input changed the 12/16 decisions only
     from 86 on (and the 4/16 ones from a tie of +0.03 mV at 55): the pair then read -0.244 %
     and its state-corrected figure -0.165 %. A gain effect would have moved the raw figure by
     about one 0.049 % step.
   - From the transistors' reset residues (x1 -15 to 0 mV, x2 +-10 mV) and comparator offsets
     within 0.75 mV of the probe's, the model's own 160-cycle figure spans -0.88 to +0.88 % over
     1000 sets, 5.8 % of them at +0.4 % or more. The review's spread holds for a zero reset
     state only.

   Three more attempts were made:

   4. Gear with a tighter charge tolerance (1e-13) and trtol 7, which ran without a stall:
      the 12/16 record repeated every decision, the 4/16 record flipped at the 0.03 mV tie at
      decision 55, and the pair read +0.733 % (agreement -1.074 %). The trapezoidal rerun is
      not the cause.
   5. The model with int2's transfer and memory, int1's offset (-0.522 mV from the probe) and
      the reset residues (x1 -12.56 mV, x2 -5.51 mV), taken from a block run of the top at the
      same corner with the ideal loop's first 24 decisions forced: agreement -0.098 % at
      ss_cold, where the model followed the decisions to 131 and 37, but -0.635 % at tt
      (-0.195 % before), and a comparator offset moved by 0.075 mV flipped the ss_cold figure
      to -0.44 %. These terms were taken out again.
   6. Both sides state-corrected, as a diagnostic beside the row: agreement -0.037 % at
      ss_cold and -0.051 % at tt. The bench prints it as ``corrected_agree_pct``. The row
      itself stays on the raw difference.

   7. int2 mended (int2, Transfer 11 % short at ss_cold): with its top-plate and DAC-plate
      switches to vcm four times wider, the ss_cold records fit a2 = 0.247 with no memory, and
      ``mod_trim`` at ss_cold reads -0.1465 % on transistors against -0.1953 % on the model,
      agreement -0.049 % (``signoff sim`` on commit fe9f3d2, code 15 as before).

   The raw 160-cycle figure at ss_cold turns on single decisions taken within a millivolt of
   the threshold. int2's short transfer placed them differently from the model, and with int2
   mended the two agree. int1's power-up reset residue at ss_cold (about -13 mV) is still
   there, and it is on the open list as ``int1-reset``.

Model and transistors apart on mismatch sample 3 at tt
   The whole sign-off on commit 5247f77 (run V), the first after the phase generator gained its
   fifth delay gate and the test switch its wider gates, read ``model_agreement_mismatch`` at
   -1.074 % of full scale on sample 3 at tt, against 0.5. The transistors read +0.586 % at
   code 16 (sinc2 means +0.50488 and -0.50098) and the model -0.488 %, while the
   state-corrected figures agree within 0.146 % (-0.231 % and -0.377 %). Samples 1 and 2 and
   the three corners agree within 0.2 %. Run R on commit f9e6343 read 0.000, -0.195 and
   -0.195 % on the three samples. Whether the circuit change or a different draw of the
   sample's mismatch moved it was not run. Compared cycle by cycle with the model on the
   parameter set that run wrote (Python runs of the model on the run's records):

   - The decisions agree to decision 64 of the 12/16 record and 56 of the 4/16 record.
   - Before that, x1 of the transistors drifts from the model's by about -0.1 mV a cycle in
     both records (-6 and -10 mV by cycle 60). The probe gives int1 an offset of -1.204 mV,
     which the model does not carry. With that offset added to the model's input, the drift is
     gone from the 12/16 record (within 1.6 mV) and down to -2.5 mV in the 4/16 record, the
     decisions part at 48 and 25, and the model reads -0.293 %, so agreement is still -0.879 %.
   - The model's own figure over 1000 sets, with the comparator offset within 0.75 mV of the
     probe's, x1 and x2 starting within 1 and 10 mV of zero and int1's offset added, spans
     -0.977 to +0.586 % (mean -0.305 %, sd 0.275 %); 9.4 % of the sets lie within 0.5 of the
     transistors' +0.586 %. Without the offset it spans -1.172 to -0.195 %, and with the
     comparator offset alone it reads -0.488 % in every set.

   The transistors' figure lies at the edge of what the model gives with every term it has and
   int1's offset, and the cause of the rest was not found. The row stands on the open list with
   this figure.

Trim ramp of 160-cycle records misplaces the code
   The production procedure with 160-cycle records (32 discarded, 64 + 64 kept), as the transistor
   ramp runs it, gave e1 = -3.444 % at g = 0.97 (code 2, not 4) and +4.384 % at g = 1.0375 (out
   of range) on the ideal loop. Each step's mean over 128 cycles is off by up to 0.01 of full
   scale, and the fit's e1 weights add up to 4.25 in magnitude. Nothing was changed in the
   fitter. The transistor ramp's figures are compared with the model's ramp of the same length
   in the datasheet, and the production procedure keeps its 960 decisions a step.

Peak SNDR short of 60 dB
   ``model_sndr`` reads 56.93 dB at ss_cold and 56.59 dB at tt, both at -1.5 dBFS, against the
   specification's 60 dB (runs of ``make datasheet`` on the merged model benches). The loop's
   own quantization noise sets this: the ideal loop gives 57 dB, kT/C lies near 78 dB and the
   OTA near 75 dB. Three attempts were made on the model with the ss_cold parameter set of that
   run, each with its fitted production gain error and the 160-cycle difference error at the
   code it picks and one code either side:

   1. Plain loop, b2 = 3 a1 a2: 56.92 dB. Fit e1 +0.048 %, e3 -0.005 %, code 16; 160-cycle
      errors +0.391, +0.049 and -0.342 %.
   2. An optimised NTF zero, a resonator from x2 into int1 of 0.0125 Ci1 (zero at the band edge
      over the square root of 3): 58.03 dB at -3 dBFS. The zero adds a level-dependent gain
      error: fit e1 -1.687 % and e3 +0.342 %, so the code moves to 9.
   3. Coefficient and amplitude search: b2/(a1 a2) from 2.0 to 4.0, a1 from 0.08 to 0.125 and a2
      from 0.20 to 0.35 on the ideal set changed the peak by less than 1 dB, because a
      single-bit quantizer makes only b2/(a1 a2) matter. The best pairing, b2 = 2.25 a1 a2 with
      a resonator of 0.008 Ci1, gives 59.92 dB at -3.5 dBFS with fit e1 -3.694 % and
      e3 +4.174 % (code 1) and 160-cycle errors up to +2.34 %, which fails the trimmed-gain
      and main rows.

   None reaches 60 dB in a form the gain rows allow, so no circuit was changed and the row stays
   open with 56.93 dB at ss_cold, the plain loop on the model. The 66 dB stretch row is out of
   reach. The search in attempt 3 and the worst-case figures ran on the model's ideal set
   (A0 = 50 dB, kT/C at 27 C, 60 uV of OTA noise) while the model was written.

   The resonator of attempts 2 and 3, a feedback from x2 into int1 that the circuit lacks, was
   a parameter of the model up to commit cb33396, held at zero in every bench. It has since been
   taken out of the product model (review finding U7), so attempts 2 and 3 cannot be rerun on
   the current model. Their figures above stand as they were measured.

kT/C noise 3 dB low (review finding U5)
   The model drew int1's kT/C as 2kT (Cs + Cdac) of charge a cycle. Each half samples its
   capacitors in both phases, and the two halves add in the differential charge, so it is
   4kT (Cs + Cdac), and likewise for int2. A unit test holds the noise a cycle to the hand value
   (3.927e-5 of vref for int1 and 1.468e-4 for int2 at 27 C).

Measurement code
----------------

Trim bits 4 to 8 % light
   The first ``trim_bits`` run at tt read bit 4 as 15.3 steps and every bit 4 to 8 % under its
   weight, failing ``trim_weights``. The circuit was right. Scaled by the mid-code a1, a balance
   ramp reads (Cs - Cdac(code)) / Cdac(16), which equals g - 1 only at code 16, and the weights
   had been computed as if it were g - 1 at every code. The weights are now the differences from
   code 0, which give 0.99, 1.99, 3.98, 7.96 and 15.93 steps from the same run.


First balance segment high at ff_hot
   With the unit-element array ``trim_bits`` at ff_hot read every bit about 0.4 step heavy
   (1.631 to 18.455 steps), which made the step from code 15 to code 16 -0.21. The first
   segment of the balance run read 0.104 % high with its offset 0.46 mV above every other
   segment's, whatever its code: run with code 1 first, code 0 read in line and code 1 took the
   error. Every weight is taken against code 0, so all five moved together. The first segment
   started with the records' reset release, 475 ns after the supply ramp. The power-up reset of
   the balance and probe runs is now ten cycles longer, and ``trim_bits`` at ff_hot on the
   extracted int1 of commit e32dc58 reads 1.233 to 18.061 steps with every adjacent step within 0.90 to 1.23. The slow
   node behind it was not traced.
