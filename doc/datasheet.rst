north-pulse datasheet
=====================

north-pulse is a second-order, single-bit, switched-capacitor delta-sigma modulator for a
pressure and strain sensor readout, drawn as a hard macro on IHP SG13G2. It samples at 20 MHz
and gives a 312.5 kHz band at an oversampling ratio of 32. Its gain is trimmed in production by
a 5-bit trim of the first integrator's feedback DAC, from a purely digital PWM stimulus, so the
tester needs no precision analog source.

The loop has two integrators with a damped feedback (a1 = 1/10, a2 = 1/4, b2 = 3 a1 a2), a
StrongARM comparator with an SR latch, a transmission-gate input switch for the test mode, a
constant-gm bias and a non-overlapping clock generator built from kit cells. You decimate the
bitstream outside the macro. A sinc3 decimator in logic is planned.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Note
   * - Supply vdd
     - 1.14 to 1.26 V
     - 20 pF of decoupling inside
   * - Temperature
     - -40 to 85 C
     -
   * - References vrefh, vrefl
     - 0.85 V, 0.35 V
     - from outside, 10 pF of decoupling each inside
   * - Full scale
     - +-0.5 V differential
     - u = (vinp - vinn) / (vrefh - vrefl)
   * - Sample clock
     - 20 MHz
     - phi1 while clk is high
   * - Band, oversampling ratio
     - 312.5 kHz, 32
     -
   * - Power, supply and references
     - 1.00 mW
     - tt, transistors (run X)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - vinp, vinn
     - in
     - differential input
   * - vrefh, vrefl
     - in
     - references
   * - clk
     - in
     - 20 MHz sample clock
   * - pwm
     - in
     - PWM test stimulus, from ``pwm_gen``
   * - test_en
     - in
     - high: the input switch takes vrefh and vrefl, crossed by pwm
   * - rst
     - in
     - high: both integrators cleared, the comparator held in precharge and the decision set
       to +1. Release it with the falling clock edge.
   * - trim0 to trim4
     - in
     - feedback DAC trim, code 16 at mid-scale, about 0.28 % a step (the drawn code table)
   * - dout
     - out
     - bitstream, high for +1, valid 2 ns after the rising clock edge

``pwm_gen`` is a separate logic block: a 4-bit counter on clk, cleared by its reset, whose
output is high for ``duty`` of every 16 clocks. It changes pwm on the clock edge that opens phi1,
so the new level settles while the sampling capacitors track it.

Normal operation
----------------

Hold test_en low, assert rst for at least two clock cycles after the supply and the references
are up, and release it with a falling clock edge. The first decision after reset is defined,
since the latch is set while rst is high. Load the trim code found in production on
trim0 to trim4. Decimate dout by 32 or more for the 312.5 kHz band. The model's peak in-band
SNDR is given under results.

Production trim
---------------

The trim uses the modulator's own test mode. With test_en high, the input switch puts vrefh
and vrefl on the sampling capacitors, crossed by pwm, so the sampled input is +-1 full scale.
With pwm high for k of every 16 samples, the decimated mean is g (2k/16 - 1) less a small edge
term, where g is the gain to be trimmed. The method is the linear PWM test of "A fully digital
PWM test stimulus for high-resolution Sigma-Delta ADCs", section 3.1, centred at mid-scale.

1. Set test_en high and the trim to code 16.
2. For each duty k = 0 to 15: hold rst for 2 cycles, release it, discard 64 decisions and keep
   960. The step's result y_k is one sinc2 output of the kept decisions (two boxcars of 480).
3. Write the 16 records to a bitstream file (format below) and run the fitter::

       PYTHONPATH=python python3 -m northpulse.fit FILE

   It fits y = e0 + (1 + e1) x + e2 x^2 + e3 x^3 on x = 2k/16 - 1 for k = 1 to 15 (k = 0 is
   overloaded for g above 1 and is printed, not fitted), and prints e0 to e3, the gain error
   e1, the offset e0 and the trim code.
4. Program that code. The offset is reported and never trimmed. A gain error that lies more
   than half an end step beyond code 0 or code 31 is an error ("out of trim range"), and the
   fitter exits with status 1.

The code is chosen from the drawn code table, not from 0.25 % a code. g is Cs / Cdac, so the
fitter picks the code whose Cdac lies nearest Cs = (1 + e1) Cdac(16). Cdac at a code is
Cdac(16) plus 0.25 % of Cdac(16) for every step that the code's bits weigh above code 16's:

.. list-table:: Drawn code table (trim_bits at tt, extracted int1, commit e32dc58)
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Bit
     - 0
     - 1
     - 2
     - 3
     - 4
   * - Weight, steps of 0.25 % of Cdac(16)
     - 1.204
     - 2.270
     - 4.460
     - 8.831
     - 17.723

Every minimum MIM unit of the trim array weighs about 1.11 steps with its rim, so bit 4 weighs
17.7 steps rather than 16, and the 31 codes span -4.58 to +4.34 % around code 16 in steps of
0.90 to 1.20 of 0.25 %. Across that span the choice leaves at most 0.157 % of gain error on a
part whose bits weigh what the table says (``test_production_choice_holds_across_the_span``).

The stimulus takes 16 x (2 + 64 + 960) = 16416 clock cycles, 0.82 ms at 20 MHz.

``make trim`` runs the same procedure on the model at tt, with its parameters taken from runs
of the blocks at 1.2 V and 27 C, and then the fitter on the bitstream file that it wrote.

Bitstream file format
~~~~~~~~~~~~~~~~~~~~~

A text file with Unix line ends. Lines beginning with ``#`` are comments and may stand anywhere
before the steps.
Four keys follow, one a line, then exactly ``steps`` lines of decisions in step order::

    # north-pulse trim bitstream
    steps 16
    reset 2
    discard 64
    kept 960
    step 0 0110...
    ...
    step 15 1011...

Each step line holds ``discard + kept`` characters of 0 and 1 (1 for dout high, +1). A missing
key, a wrong count, a step out of order, a short or long line, any other character or trailing
text fails the read.

Results
-------

The figures below come from these runs. Transistor figures simulate int1 from its drawn layout
(capacitance extraction, parallel devices merged) and every other cell from its schematic.
Model figures use parameters from runs of the same netlists at the same corner and sample.

- **X**: the whole sign-off, ``.ci/run`` on a clean clone of commit 159e0ab with an empty HOME,
  with the phase generator's inverter pairs and the wider test-mode switch. Both
  configurations ended ``SIGNOFF OPEN`` with only rows of the open list failing, and no record,
  probe or balance stopped under gear.
- **R**: the whole sign-off, ``.ci/run`` on a clean clone of commit f9e6343 with an empty HOME.
  The block rows of int1, int2, the comparator and the bias cell read the same worst values
  per corner in run X, to the digits shown, and are given from run R.
- **S**: the runs of ``make datasheet`` on the code of commit f9e6343: ``model_trim`` at every
  corner and supply and temperature pair, and ``model_sndr`` at tt (int1 extracted and on its
  schematic) and at ss_cold.
- **L**: ``make trim-transistors`` at tt on commit d427b89, with the trim bits sized to their
  weight before the array became unit elements: the production ramp on transistors, 16 records
  of 160 cycles. It has not been run since.
- **P**: ``signoff sim signoff/northpulse.toml phases`` and the same for ``pwm_switch``, at the
  three corners and every supply and temperature pair, on commit 97a91e0, with the fifth kit
  delay gate before phi1 and the wider test-mode switch. It has not been run since.

Block rows hold at each process corner at 1.14 and 1.26 V and at -40 and 85 C. Each cell is the
worst of those four pairs. Where two values stand in one cell, the first is int1's and the
second int2's.

.. list-table:: Blocks, transistors (run R, and run X where a row says so)
   :header-rows: 1
   :widths: 40 14 10 12 12 12

   * - Figure
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - First integrator settling to 0.1 %, extracted
     - at most 20
     - ns
     - 14.1
     - 17.2
     - 12.9
   * - OTA gain in loop, output at +-0.45 and +-0.5 V
     - at least 50
     - dB
     - 53.05 / 55.40
     - 53.34 / 54.64
     - 51.65 / 54.45
   * - Differential phase margin, both phases
     - at least 60
     - deg
     - 69.6 / 71.0
     - 71.5 / 70.7
     - 65.8 / 67.9
   * - Common-mode phase margin, both phases
     - at least 45
     - deg
     - 107.0
     - 101.8
     - 113.0
   * - Comparator resolves 1 mV
     - at most 3
     - ns
     - 0.868
     - 1.18
     - 0.694
   * - Bias start-up, slowest case
     - at most 5
     - us
     - 0.330
     - 0.314
     - 0.259
   * - Clock phase non-overlap, DAC select included, schematic (run X)
     - at least 1
     - ns
     - 1.43
     - 1.67
     - 1.16
   * - Test-mode settling to 0.01 % in int1's sampling capacitors (run X)
     - at most 20
     - ns
     - 13.6
     - 19.4
     - 9.55
   * - Largest departure of an adjacent-code trim step from one step (run X)
     - at most 0.5
     - steps
     - 0.208
     - 0.185
     - 0.234
   * - Trim-bit weight error against 2^k steps, worst bit (run X)
     - at most 0.5
     - steps
     - 1.729 (open)
     - 1.436 (open)
     - 2.065 (open)

.. list-table:: Modulator on transistors, 160 cycles (run X)
   :header-rows: 1
   :widths: 40 14 10 12 12 12

   * - Figure
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - 12/16 - 4/16 difference after trim, error
     - -1 to 1
     - %
     - -0.244 (code 15)
     - -0.147 (code 15)
     - -0.391 (code 15)
   * - The same on three mismatch samples
     - -1 to 1
     - %
     - -0.195, -0.293, -0.195 (codes 14, 14, 16)
     -
     -
   * - 12/16 - 4/16 difference at mid-code
     - -4 to 3.75
     - %
     - -0.586 (code 16)
     -
     -
   * - Power, supply and references
     - at most 4.5
     - mW
     - 1.003
     -
     -

.. list-table:: Model (runs X and S)
   :header-rows: 1
   :widths: 40 14 10 12 12 12

   * - Figure
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - Gain error after trim, worst of the four pairs (X; S gave the same)
     - -0.3 to 0.3
     - %
     - +0.078
     - +0.128
     - +0.283
   * - The same on five mismatch samples at 1.2 V and 27 C (X)
     - -0.3 to 0.3
     - %
     - -0.069 to +0.243
     -
     -
   * - Model minus transistors, 12/16 - 4/16 difference (X)
     - -0.5 to 0.5
     - % of FS
     - -0.098
     - -0.147
     - -0.098
   * - The same on three mismatch samples (X)
     - -0.5 to 0.5
     - % of FS
     - +0.049, -0.098, -0.635 (open)
     -
     -
   * - Peak in-band SNDR (X)
     - at least 60
     - dB
     - 57.13 (open)
     - 56.73 (open)
     - 56.80 (open)
   * - Peak in-band SNDR, stretch (X)
     - at least 66
     - dB
     - 57.13
     - 56.73
     - 56.80
   * - Peak in-band SNDR, int1 on its schematic (S)
     -
     - dB
     - 56.72
     -
     -

Production trim at tt, side by side:

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Procedure
     - Gain error
     - Offset
     - Code
   * - Model, 16 steps of 960 kept decisions at 1.2 V and 27 C (``model_trim`` at tt, run X)
     - -0.605 %
     - +0.002 %
     - 14
   * - Transistors, int1's two-polarity charge balance (``mod_trim`` at tt, run X)
     - -0.308 %
     -
     - 15
   * - Transistors, 16 records of 160 cycles, 128 kept, bits sized to their weight (run L)
     - +0.329 %
     - -0.235 %
     - 17

The gain errors are at code 16, and each code comes from the drawn code table. The model trims
to code 14 at tt and the transistors' charge balance to code 15, because the model takes
int1's gain from its capacitors, which miss the charge injection and coupling that the charge
balance holds: 0.22 % at tt with a unit switch for every trim unit (0.085 % with the sized
bits of run L). Records of 160 cycles place the code less well than the production steps: on
the ideal loop their fit misplaces the gain error by -0.44 to +0.65 % across the trim span,
against 0.01 % with 960 kept decisions. The transistor ramp's records logged 275 minutes of wall time between them (two of
its records ran again with the trapezoidal method), so it is run outside CI.

.. list-table:: PWM generator (run X)
   :header-rows: 1
   :widths: 50 16 16 18

   * - Figure
     - Limit
     - View
     - Value
   * - Mismatching cycles against the reference model
     - at most 0
     - RTL, Icarus
     - 0
   * - Unknown outputs from reset on
     - at most 0
     - RTL, Icarus
     - 0
   * - Worst setup or hold slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - routed
     - 0.135 ns
   * - DRC violations, unrouted nets and antenna violations
     - at most 0
     - routed
     - 0

The 60 dB SNDR row is open: the plain loop's quantization noise at OSR 32 sets the peak near
57 dB, and three recorded attempts (an optimised NTF zero, a coefficient search) reached at most
59.92 dB with a gain error that the trimmed-gain row does not allow. The trim-bit weights miss
their 2^k steps of 0.25 % by up to 2.06 steps, because every minimum trim unit weighs about
1.11 steps with its rim. The production code comes from the drawn code table, so what the trim
needs is the adjacent-code step, which holds within 1 +- 0.234 step. Both rows stand on the
open list with their attempts in the design failures. The trimmed gain at ff_hot, +0.283 %, is
close to its limit, because the drawn step is 0.28 % and the model's own bit weights differ from
the table's.

The test-mode settling row is met with 0.57 ns to spare at ss_cold, 1.14 V, -40 C (run X). There
int1's top-plate switches to vcmx are near their threshold, with vcmx at about 0.73 V, and vcmx
dips about 90 mV each time phi1 closes the top plates. With the test-mode gates at 10u/20u and
int1's top-plate switches S3P and S4P doubled in a copy of the extracted int1, a plain ngspice
run of the bench at that point read 14.03 ns. That is a change to int1 and its drawn layout,
and has not been made.


Plots
-----

.. figure:: int1_step.png

   int1's full-scale step (+FS sampled, d = -1) in the modulator, with its phi2 held 150 ns,
   against its settled value: drawn int1 (extracted) and schematic. Transistors, the probe runs
   of ``model_sndr`` at tt (run S). The residue at the end of a normal phi2 is 7.5e-5 of the
   step on the extracted int1.

.. figure:: ota_gain.png

   Open-loop gain and phase of both OTAs held in phi2, output at 0.2 V differential, as the
   model's parameter run holds them (output over input, so the phase starts at -180 degrees).
   int1 extracted, int2 schematic, tt (run S).

.. figure:: trimmed_gain.png

   Gain error after the production trim at 1.2 V and 27 C, held at each supply and temperature,
   for each process corner. Model with parameters from extracted int1 and the other cells'
   schematics (run S).

.. figure:: trim_fit.png

   Residuals of the production fit at tt on the model: each step's sinc2 mean less the fitted
   cubic, and less the ideal line.

.. figure:: sndr.png

   SNDR against input amplitude and the spectrum at the peak, model at ss_cold (run S). The
   noise is an estimate: kT/C from the capacitors and the OTAs' noise from ``.noise``.

.. figure:: int1_layout.png

   int1 as drawn, 253 by 579 um with 232 MIM devices.

.. figure:: int1_schematic.png

   int1's schematic: each half of the sampling network with its DAC and trim switches on the
   left, the folded-cascode OTA and its bias on the right, and the CMFB and the trim and reset
   complements below. Printed by xschem with ``make schematic-pictures`` from the schematics
   of commit d5dfa62.

.. figure:: comparator_schematic.png

   The comparator's schematic: the StrongARM core with its precharge devices, the output
   inverters, and the SR latch with its reset gates. Printed the same way from the same commit.

The plots are drawn by ``doc/plots.py`` from the runs of ``make datasheet`` (run S).
