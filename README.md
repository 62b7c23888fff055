# north-pulse

north-pulse is a hard macro on IHP SG13G2: a second-order, single-bit, switched-capacitor
delta-sigma modulator sampling at 20 MHz, with a 312.5 kHz band at OSR 32, for a pressure and
strain sensor readout. Its gain is trimmed in production from a purely digital PWM stimulus and a
5-bit trim of the feedback DAC. It runs from 1.14 to 1.26 V and -40 to 85 C, with references of
0.85 V and 0.35 V from outside, so the full scale is +-0.5 V differential.

## Block diagram

```
 vinp/vinn ──┐                                                          ┌── dout
 vrefh/vrefl ┤ pwm_switch ── int1 ───────── int2 ──── comparator ──────┤
 pwm ────────┘  (TG mux)     a1 = 1/10      a2 = 1/4   StrongARM + SR   │
 test_en                     trim DAC       b2 = 3/40                   │
                               ^  ^            ^                        │
 clk ── phases (kit cells) ────┴──┴── phi1/phi2, delayed, strobe ───────┤
 bias (constant-gm, cascode mirror) ── ib1, ib2                         │
 trim[4:0] ── int1 DAC unit array        DAC select d <─────────────────┘
 pwm_gen (SystemVerilog): 4-bit duty counter on clk ── pwm
```

The loop follows

    x1[n+1] = x1[n] + a1 (g u[n] - d[n])         g = Cs / Cdac(trim)
    x2[n+1] = x2[n] + a2 x1[n] - b2 d[n]         b2 = 3 a1 a2
    d[n]    = sign(x2[n])

with u = (vinp - vinn)/(vrefh - vrefl). In test mode the input switch puts vrefh and vrefl on the
sampling capacitors, high for k of every 16 samples, so the decimated mean is g (2k/16 - 1) less
the edge term. Duties 12/16 and 4/16 give an ideal difference of 1.0 full scale.

## Layout of int1

int1 is drawn by `layout/int1.py` from the kit's PCells, 253 by 579 um with 232 MIM devices.
Cs and the fixed part of Cdac fill an array of 7 by 7 units of 4.74 um a side, between two rows
of minimum 1.145 um MIM units, inside a ring of dummies. Trim bit k is 2^k of those minimum
units, placed point-symmetric about the array's centre, each unit with its own plate contact and
its own unit switch, so the rim, track and switch capacitance grow with the bit. Off units are
parked on vrefl. The input pair is common-centroid over two rows, the fold-node sources and both
cascode pairs are common-centroid with dummy fingers at the ends of their rows, and the CMFB
sinks M10 to M13 lie side by side between the two halves of the tail M3. The two halves of the
differential circuit are mirror images.

Each minimum unit weighs about 1.11 steps of 0.25 % with its rim (`trim_bits` on the extracted
int1, run R below), so the drawn array spans
-4.6 to +4.3 % around code 16 in steps of about 0.28 %, and the production code is chosen from
the drawn code table (the bit weights that `trim_bits` measures at tt, in
`python/northpulse/measure.py`), not from 0.25 % a code.

Magic extracts every finger and every MIM unit of the drawing as its own device, which made each
deck that holds int1 two to three times slower. `make build/layout/int1.pex.spice` extracts int1
and merges the devices that share their model, size and nets into one device with `m`, as LVS
does, keeping every wiring capacitor (`layout/reduce.py`). Both sign-off configurations simulate
that netlist.

![int1 layout](doc/int1_layout.png)

## Results

The block rows hold at each process corner at 1.14 and 1.26 V and at -40 and 85 C. Each cell
below is the worst of those four supply and temperature pairs. The runs are:

- **X**: the whole sign-off, `.ci/run` on a clean clone of commit 159e0ab with an empty HOME,
  with the phase generator's inverter pairs, the wider test-mode switch and the benches of
  `phases` and `pwm_switch` on the real path. It simulates int1 from its drawn layout and every
  other cell from the schematic, and the model with parameters from runs of the same netlists.
  Both configurations ended `SIGNOFF OPEN`, with only rows of the open list failing (`sndr`,
  `trim_weights`, `model_agreement_mismatch` on sample 3, and `int1_settle` in int1's own
  configuration). No record, probe or balance stopped under gear. Run W, the same on commit
  739342d before the planted bias faults were taken again on the redrawn schematic, read every
  row the same.
- **R**: the whole sign-off, `.ci/run` on a clean clone of commit f9e6343 with an empty HOME.
  It simulates int1 from its drawn layout (capacitance extraction with parallel devices merged)
  and every other cell from the schematic, and the model with parameters from runs of the same
  netlists. Both configurations ended `SIGNOFF OPEN`, with only rows of the open list failing
  (`sndr` at every corner, `trim_weights` at every corner, and `int1_settle` in int1's own
  configuration).
- **Q**: the same on commit 38ed9f8, with the unit-element trim array but before int2's
  switches to vcm were widened.
- **J**: the same on commit 1e1f12a, with the trim bits sized to their weight.
- **G**: `signoff sim --schematic` of `int1_settle`, `ota_gain` and `loop_stability` at every
  corner and pair on commit 713bfad, with int1's schematic in place of its layout, before its
  trim array became unit elements. It has not been run since.
- **L**: `make trim-transistors` at tt on commit d427b89, with the trim bits sized to their
  weight. It has not been run since.
- **P**: `signoff sim signoff/northpulse.toml phases` and the same for `pwm_switch`, at the
  three corners and every supply and temperature pair, on commit 97a91e0, with the fifth kit
  delay gate before phi1 and the wider test-mode switch. It has not been run since.

The block rows of int1, int2, the comparator and the bias cell read the same worst values per
corner in run X as in run R, to the digits shown, and are given from run R.

| Figure | Limit | Unit | View, run | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| First integrator settling to 0.1 % | at most 20 | ns | extracted, R | 14.14 | 17.15 | 12.91 |
| First integrator settling to 0.1 % | at most 20 | ns | schematic, G | 12.1 | 14.1 | 10.9 |
| OTA gain in loop, output at +-0.45 and +-0.5 V, int1 / int2 | at least 50 | dB | int1 extracted, R | 53.05 / 55.40 | 53.34 / 54.64 | 51.65 / 54.45 |
| OTA gain in loop, output at +-0.45 and +-0.5 V, int1 / int2 | at least 50 | dB | schematic, G | 53.21 / 55.40 | 53.43 / 54.64 | 51.90 / 54.45 |
| Differential phase margin, both phases, int1 / int2 | at least 60 | deg | int1 extracted, R | 69.6 / 71.0 | 71.5 / 70.7 | 65.8 / 67.9 |
| Differential phase margin, both phases, int1 / int2 | at least 60 | deg | schematic, G | 69.0 / 71.0 | 67.5 / 70.8 | 64.3 / 67.9 |
| Common-mode phase margin, both phases | at least 45 | deg | int1 extracted, R | 107.0 | 101.8 | 113.0 |
| Comparator resolves 1 mV | at most 3 | ns | schematic, R | 0.868 | 1.18 | 0.694 |
| Bias start-up, slowest case | at most 5 | us | schematic, R | 0.330 | 0.314 | 0.259 |
| Clock phase non-overlap, DAC select included | at least 1 | ns | schematic, X | 1.43 | 1.67 | 1.16 |
| Test-mode settling to 0.01 % in int1's sampling capacitors | at most 20 | ns | int1 extracted, X | 13.56 | 19.43 | 9.55 |
| Largest departure of an adjacent-code trim step from one step (`trim_steps`) | at most 0.5 | steps | int1 extracted, X | 0.208 | 0.185 | 0.234 |
| Trim-bit weight error against 2^k steps, worst bit (`trim_weights`) | at most 0.5 | steps | int1 extracted, X | 1.729 (open) | 1.436 (open) | 2.065 (open) |
| 12/16 - 4/16 difference after trim, error (`main_trimmed`) | -1 to 1 | % | int1 extracted, X | -0.244 (code 15) | -0.147 (code 15) | -0.391 (code 15) |
| The same on three mismatch samples (`main_trimmed_mismatch`) | -1 to 1 | % | int1 extracted, X | -0.195 (code 14), -0.293 (code 14), -0.195 (code 16) | | |
| 12/16 - 4/16 difference at mid-code (`main_typical`) | -4 to 3.75 | % | int1 extracted, X | -0.586 (code 16) | | |
| Power, supply and references | at most 4.5 | mW | int1 extracted, X | 1.003 | | |
| Gain error after the production trim at 1.2 V and 27 C, held (`trimmed_gain`) | -0.3 to 0.3 | % | model, X | +0.078 (code 14) | +0.128 (code 14) | +0.283 (code 13) |
| The same on five mismatch samples (`trimmed_gain_mismatch`) | -0.3 to 0.3 | % | model, X | -0.069 to +0.243 | | |
| Model minus transistors, 12/16 - 4/16 difference (`model_agreement`) | -0.5 to 0.5 | % of FS | model and extracted, X | -0.098 | -0.147 | -0.098 |
| The same on three mismatch samples (`model_agreement_mismatch`) | -0.5 to 0.5 | % of FS | model and extracted, X | +0.049, -0.098, -0.635 (open) | | |
| Peak in-band SNDR (`sndr`) | at least 60 | dB | model, X | 57.13 (open) | 56.73 (open) | 56.80 (open) |
| Peak in-band SNDR, stretch (`sndr_stretch`) | at least 66 | dB | model, X | 57.13 | 56.73 | 56.80 |
| pwm_gen against its reference model (`pwm_bench`) | at most 0 | failures | RTL, X | 0 | | |
| pwm_gen from reset (`pwm_reset`) | at most 0 | unknown outputs | RTL, X | 0 | | |
| pwm_gen's worst slack, slow and fast corners, 5 % derate (`pwm_slack`) | at least 0 | ns | routed, X | 0.135 | | |
| pwm_gen's violations after routing (`pwm_route`) | at most 0 | | routed, X | 0 | | |

The modulator rows are on transistors over 160 cycles, with the PWM generator co-simulated.
int1's drawn threshold shift was the same in the four decks of every mismatch sample, the
model's two parameter runs and both records (`trim_draw_match`, 0 uV). Each record's difference
moves in steps of 0.049 % with the decision pattern of its 128 kept cycles, and a single
decision taken within a millivolt of the comparator's threshold can move it by 1 %. At ss_cold
the transistors read +0.879 % in run Q, where int2's top-plate and DAC-plate switches to vcm
were near threshold and int2 transferred 11 % less than its capacitors, and -0.147 % in run R
with those switches four times wider, against -0.195 % on the model (design failures, Model).
In run X the model agrees within 0.15 % at every corner and on two of the three mismatch
samples. On sample 3 at tt the transistors read -0.195 % and the model -0.830 % (agreement
-0.635 %), while the state-corrected figures agree within 0.16 %. The model carries no offset
for int1, whose probe gives -1.2 mV on that sample, and that accounts for only part of it. The
row is on the open list with its analysis in the design failures (Model and transistors apart
on mismatch sample 3 at tt).

The production trim on the model picks its code from the drawn code table. int1's gain at
mid-code is about 0.5 % low with the unit-element array (in run R, -0.60 % on the model at tt,
1.2 V and 27 C, and -0.30 % from the charge balance on transistors with int1 extracted), so a typical part trims to code 14
or 15. The worst trimmed gain, +0.283 % at ff_hot, -40 C, 1.26 V, is close to the 0.3 % limit:
the drawn step is 0.28 % rather than 0.25 %, and the model's own bit weights, which come from
the capacitors, differ from the table's by up to 0.46 step between codes 13 and 16 (the parameter set that `model_trim` at
tt logs in run R). The model's
gain comes from int1's capacitors, which miss the charge injection and coupling that the
charge balance holds: 0.22 % at tt with the unit switches (0.085 % with the sized bits).

The model's SNDR misses 60 dB at every corner, because the plain second-order loop's
quantization noise at OSR 32 sets the peak near 57 dB; three attempts are recorded in
`doc/failures.rst`. The datasheet (`doc/datasheet.rst`) has the tables and plots.

Every block row is met on the extracted int1. The margins set before drawing are met except
int1's A0 at +-0.5 V: 51.65 dB extracted at ff_hot, 85 C, 1.14 V, against 53, because the
output stack has about 0.32 V for its two devices there and carries 10 % more current. It is on
the open list as `int1-margins`.

The extracted int1 passes DRC with no violation, and LVS matches 147 devices and 27 ports
(run X). The four planted faults are caught in run X, the two bias
faults written against the bias schematic as it is drawn with wires: the layout fault, trim bit 1
wired to bit 2's plate track, by LVS; the bias start-up device that cannot pull by
`bias_startup` (8 of the 12 combinations outside the limit); int1's bias mirror entered with
m=20 in place of m=2, which moves the model's gain after trim to -1.61 to +3.37 % (5 of 12
points outside), by `trimmed_gain`; and pwm_gen's counter left out of the reset branch by
`pwm_reset` (1391 unknown outputs).

### Corners, crossings and mismatch

`make corners` and `make mismatch` ran outside CI on commit 713bfad, with int1 extracted,
while that commit's whole sign-off used the same machine, and their tables are in `doc/corners.rst` and
`doc/mismatch.rst`, failures included. That was before the trim array became unit elements
and int2's switches to vcm were widened. Neither has been run since, so their trim, record and
mismatch figures describe the earlier drawing. `make corners` ran the block benches at the three
corners and at the six crossings of process and passives at 1.2 V and 27 C, `trim_bits` at the
three corners, the trim and record pair at ss, 1.14 V, 85 C and at ff, 1.26 V, -40 C, and the
duty-9/16 record at ss_cold. It did not run its own modulator job (`mod_typ` and `mod_trim` at
the three corners); run J has `mod_trim` at those corners and `mod_typ` at tt. The trim and
record pair ended with status 1 because `mod_trim` printed no model agreement on that commit.
The blocks, the records and the charge balance have not changed since. Run N is `signoff
sim corners/corners.toml mod_typ --corner ss_cold,ff_hot` on commit 9e22195, the modulator job's
missing half; both ss_cold records stopped under gear and ended with the trapezoidal method.

| Case | Result |
|---|---|
| Block rows at the three corners, each at its own supply and temperature | met (int1 settles in 12.8, 17.2 and 13.0 ns) |
| int1 settling at the crossings | 9.9 to 19.7 ns, the slowest at ff with wcs passives (19.67 ns), where the wcs rsil lowers the bias current while the wcs capacitors load int1 more |
| Other block rows at the crossings | met: A0 at least 54.9 dB, phase margins at least 69.6 and 108.6 degrees, comparator 1.01 ns, start-up 0.29 us, non-overlap 1.14 ns, test-mode settling 6.07 ns (both on the earlier phase generator and benches) |
| `main_trimmed` at ss, 1.14 V, 85 C | -0.39 % (code 17) |
| `main_trimmed` at ff, 1.26 V, -40 C | -0.20 % (code 17) |
| Trim-bit weight error at tt, ss_cold and ff_hot | 0.369, 0.314 and 0.355 steps |
| int1's peak swing, duty 9/16 at ss_cold, code 16 | 420 mV at the end of phi1, 531 mV anywhere |
| `mod_typ` at ss_cold and ff_hot, code 16 (run N) | +0.244 % at both; power 0.709 and 1.326 mW |
| Comparator offset, 20 samples | -4.43 to 7.17 mV, sigma 3.04 mV |
| int1's offset, 20 samples | -3.09 to 1.73 mV |
| int1 settling, 20 samples | 12.2 to 16.1 ns |
| Phase margins, 20 samples | at least 68.1 and 113.6 degrees |
| int1's charge balance, 10 samples | gain error -0.07 to +0.48 %, codes 16 to 18 |
| 3 mV on one input gate of int1 | code 17 with and without it |

### PWM generator

`pwm_gen` is checked in Icarus against a reference model and taken through the kit's stock
OpenROAD flow at 20 MHz. The figures below are from `signoff sim signoff/northpulse.toml BENCH
--corner tt` of each of the three logic benches on commit 0c479cb. The two simulations run the
RTL, and the timing and the counts are on the routed layout, with parasitics extracted by the
flow's OpenRCX rules.

| Figure | Limit | Unit | View | Value |
|---|---|---|---|---|
| Mismatching cycles against the reference model (`pwm_bench.failures`) | at most 0 | | RTL | 0 of 5528 |
| Unknown outputs from reset on (`pwm_reset.unknown_outputs`) | at most 0 | | RTL | 0 of 1599 samples |
| Worst setup slack at the slow and fast corners, 5 % derate | | ns | routed | 38.048 and 39.083 |
| Worst hold slack at the slow and fast corners, 5 % derate | | ns | routed | 0.394 and 0.135 |
| Worst of the four (`pwm_flow.slack_ns`) | at least 0 | ns | routed | 0.135 |
| DRC violations, unrouted nets and antenna violations (`pwm_flow.violations`) | at most 0 | | routed | 0 |

The routed block has 37 cells, 5 of them registers, in a 95 um square core. The core is far larger
than its cells need because the kit's power grid stops with PDN-0185 on a 45 um core, which
is too narrow for its TopMetal1 stripes. Both corners read the same nominal extraction, since
the flow has one RC model for this kit. The planted logic fault, a counter left out of the
reset branch, makes `pwm_reset` count 1391 unknown outputs and `pwm_bench` 5565 failures in a
patched copy of the same commit.

### Run time

The budget is 150 processor-minutes for the whole `.ci/run`, which prints its wall time and
its processor time (user and system time of the script and of every child it waited for) when
it ends. Run X printed 27 minutes 36 seconds and 198.1 processor-minutes on a machine with 8
cores, and the same on commit f4a8174, with every figure the same, 29 minutes 44 seconds and
209.7 (208.9 summed by the script below), so processor time varies by about 6 % from run to run
on this machine. Every bench logs the processor time of its ngspice runs from their rusage, and
`doc/run_time.py` adds them up from a finished sign-off, bench by bench, with the build steps
that the Makefile times:

    python3 doc/run_time.py build

The script fails on any log without its figure. Its `--unmeasured BENCH` lists a bench as not
measured and names it beside the sum; every deck prints its processor time now, so a whole
sign-off needs none. The table below is its output on the build folder of run X (commit
159e0ab). Its sum, 197.4 processor-minutes, lies 0.4 % below what `.ci/run` printed. DRC, LVS
and extraction run on one thread each, so their wall time stands for their processor time.

| Part | Runs | Processor-minutes a run | Processor-minutes |
|---|---|---|---|
| build: Verilator build | 1 | 0.13 | 0.1 |
| build: netlists | 6 | 0.00 | 0.0 |
| build: tests | 1 | 0.22 | 0.2 |
| int1: int1_settle | 12 | 0.46 to 0.67 | 6.1 |
| int1: fault trim_bit_crossed, lvs (wall) | 1 | 0.13 | 0.1 |
| int1: drc (wall) | 1 | 0.24 | 0.2 |
| int1: lvs (wall) | 1 | 0.06 | 0.1 |
| int1: pex (wall) | 1 | 0.05 | 0.1 |
| northpulse: bias_startup | 12 | 0.06 to 0.08 | 0.8 |
| northpulse: comparator | 12 | 0.16 to 0.21 | 2.2 |
| northpulse: int1_settle | 12 | 0.47 to 0.65 | 6.2 |
| northpulse: loop_stability | 12 | 0.27 to 0.90 | 5.2 |
| northpulse: mod_trim | 6 | 15.66 to 17.19 | 96.3 |
| northpulse: mod_typ | 1 | 14.07 | 14.1 |
| northpulse: model_sndr | 3 | 2.15 to 2.34 | 6.7 |
| northpulse: model_trim | 17 | 0.14 to 0.42 | 5.0 |
| northpulse: ota_gain | 12 | 0.10 to 0.14 | 1.5 |
| northpulse: phases | 12 | 0.36 to 0.42 | 4.7 |
| northpulse: pwm_bench | 1 | 0.00 | 0.0 |
| northpulse: pwm_flow | 1 | 0.75 | 0.8 |
| northpulse: pwm_reset | 1 | 0.00 | 0.0 |
| northpulse: pwm_switch | 12 | 2.16 to 2.89 | 30.0 |
| northpulse: trim_bits | 3 | 3.92 to 4.48 | 12.5 |
| northpulse: fault int1_mirror_tenfold (model_trim) | 12 | 0.24 to 0.40 | 3.8 |
| northpulse: fault pwm_count_not_reset (pwm_reset) | 1 | 0.00 | 0.0 |
| northpulse: fault startup_cannot_pull (bias_startup) | 12 | 0.06 to 0.10 | 0.9 |
| Sum | | | 197.4 |

The 14 modulator records cost most: 6.69 to 7.39 processor-minutes each under gear with KLU,
with no rerun, since the phase generator's delay gates gave way to inverter pairs. Each
`mod_trim` run is two records, the model's probe and amplifier runs (about 2 processor-minutes)
and its model records. `pwm_switch`, now on int1's real input path at 12 points, is the second
largest item. The sum misses the budget of 150, and a 2-core machine would need about an hour
and forty minutes of wall time. The budget stays on the open list (`ci-time`), and the design
failures hold the attempts.

## Running it

You need the tools of the `chip` machine: ngspice 45, xschem, Verilator, Icarus Verilog, Yosys,
OpenROAD with its flow scripts under `/opt/orfs/flow`, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which judges every figure against
the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failure on the open list in `signoff/pending`, which the run prints.

Run the modulator on transistors at the typical corner (this installs the Python packages,
netlists the cells and builds the co-simulated PWM generator first):

    make typ

Run the tests, which are the unit tests of the measurement code, the comparison of each
schematic's netlist with its reference, and then the whole sign-off on every configuration in
`signoff/`:

    make check

While you design, run one bench at one corner:

    signoff sim signoff/northpulse.toml BENCH --corner tt

Check the PWM generator against its reference model, run its reset test, and take it through
the stock OpenROAD flow with timing at the slow and fast corners. Each prints its figures as the
sign-off reads them, and the flow keeps its work in `build/pwm_flow`:

    make pwm-bench
    make pwm-reset
    make pwm-flow

Draw int1 and run its own sign-off (DRC, LVS, capacitance extraction and the settling bench on
the extracted netlist at every corner), and redraw the picture of it:

    make layout
    make layout-picture

Redraw the pictures of int1's and the comparator's schematics in `doc/` from xschem's own PNG
export. xschem needs a display to print, so this runs it under `xvfb-run` (Debian's `xvfb`
package):

    make schematic-pictures

Run the benches outside CI, at the crossings of process, passives, supply and temperature, and
under mismatch. Each writes a table to `doc/corners.rst` or `doc/mismatch.rst`. `CORES` sets how
many simulations run at once, `ONLY` names a subset of the jobs and `REDUCED=1` runs a short set:

    make corners CORES=4
    make mismatch CORES=4

Run the production trim on the model at tt. The parameters come from runs of the blocks at
1.2 V and 27 C, the model writes the 16-step ramp to a bitstream file, and the fitter prints
e0 to e3, the gain error, the offset and the trim code. It takes about two minutes:

    make trim

Fit any bitstream file in the format of `python/northpulse/fit.py` (the datasheet gives it):

    PYTHONPATH=python python3 -m northpulse.fit FILE

Find the model's peak in-band SNDR at one corner (`CORNER` is tt, ss or ff; ss runs ss_cold).
It prints the production trim on the model, the SNDR at each amplitude and the peak, 56.93 dB
at ss_cold. `signoff sim` then exits with status 1, because the peak misses the specification's
60 dB (on the open list), so make reports an error:

    make sndr CORNER=ss

Run the production ramp on transistors at tt, 16 records of 160 cycles side by side, and fit
it. `RAMP_WORKERS` sets how many records run at once. At 6 it takes about an hour:

    RAMP_WORKERS=6 make trim-transistors

Run the model benches behind the datasheet's plots and redraw the plots in `doc/`:

    make datasheet

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, 20 pF of decoupling inside |
| vinp, vinn | in | differential input, full scale +-0.5 V |
| vrefh, vrefl | in | references, 0.85 V and 0.35 V, 10 pF of decoupling each inside |
| clk | in | 20 MHz sample clock, phi1 while high |
| pwm | in | PWM test stimulus from `pwm_gen` |
| test_en | in | high: the input switch takes vrefh and vrefl, crossed by pwm |
| rst | in | high: both integrators cleared, the comparator held in precharge and d set to +1; release it with the falling clock edge |
| trim0 to trim4 | in | DAC trim, code 16 at mid-scale, about 0.28 % a step (the drawn code table) |
| dout | out | bitstream, high for +1, valid 2 ns after the rising clock edge |

## Benches

The block benches are ngspice decks in `benches/`. The modulator benches are commands of
`python/northpulse/bench.py`. Their decks are written around the top level by
`python/northpulse/sim.py`, which co-simulates `pwm_gen` through d_cosim and Verilator, and the
bitstream is measured in Python. The record itself (160 cycles after a 10-cycle reset, the first 32
discarded, duties 12/16 and 4/16) is defined once, in `python/northpulse/record.py`, which the
benches, the model and its parameter runs import.

| Bench | What it runs |
|---|---|
| `int1_settle` | int1 with clocked switches and int2 as its load, eight warm-up cycles, then a full-scale step whose phi2 is held for 150 ns; time to 0.1 % of the held value, with its drift |
| `ota_gain` | both OTAs in their integrators, output held at +-0.45 and +-0.5 V differential, the worse gain at 1 Hz |
| `loop_stability` | both integrators in both phases with their real next stage as load, differential and common-mode return ratios, the worst margin |
| `comparator` | 1 mV of both signs at 0.5, 0.6 and 0.7 V common mode, the latch flipping every strobe |
| `bias_startup` | 1 us and 10 ms supply ramps, and full supply from the zero-current state |
| `phases` | the phase generator with its switch loads, d changing in phi1 as the latch does: every gap between one phase's or DAC select's opening and the other phase's closing, and the DAC select opening after the top plates |
| `pwm_switch` | the test switch driving int1 on the real phases, with its vcmx divider, int2, the bias and the comparator, at trim code 16: after eight warm-up cycles, a pwm edge each way after either DAC state, each judged by the last exit of the voltage across both sampling capacitors from 100 uV around the value held when phi1 opens |
| `mod_typ` | 160 cycles at duty 12/16 and 4/16, trim code 16 |
| `mod_trim` | the model's parameter runs with int1's charge-balance probe, the production code from the drawn code table, the 12/16 and 4/16 records at that code, and the model's record pair at the same code |
| `model_trim` | the production trim on the model with parameters from runs at 1.2 V and 27 C, then the gain error at the held supply and temperature with parameters from runs there |
| `model_sndr` | the model with this corner's parameters, trimmed as in production, swept from -12 to 0 dBFS in 0.5 dB steps; the peak in-band SNDR |
| `trim_bits` | int1's charge balance at codes 0, 1, 2, 4, 8, 16 and 31 with 4-cycle ramps: each bit's weight and the 31 adjacent-code steps |
| `comparator_offset`, `int1_balance`, `trim_offset`, `mod_swing`, `trim_ramp` | outside CI: comparator offset by bisection, int1's gain error and offset, the code with 3 mV on one of int1's input gates, a duty-9/16 record with x1's peak, and the production ramp on transistors (16 records of 160 cycles, one a duty) fed to the fitter |

The block benches load each block with its next stage and drive it through 20 to 100 ohm with
100 ps edges. `ota_gain` and `loop_stability` hold their operating point with bench-only
fixtures: 1 GH inductors that open in AC, a clamped servo on the CMFB node in place of the
charge that its switched capacitors hold, and inductors from each output to its phi1 load
plate in place of the charge that plate carries into phi2. The modulator benches ramp the supply from zero under
reset, drive it without series resistance, and feed references and inputs through 20 ohm.
ngspice's transient is silent, so no run here contains noise.

The logic benches are commands. `verif/run.sh` compiles a testbench with `pwm_gen` in Icarus,
and `flow/pwm_flow.sh` runs the kit's stock OpenROAD flow with the settings in `flow/pwm_gen/`
and then times the result in OpenSTA.

| Bench | What it runs |
|---|---|
| `pwm_bench` | `pwm_gen` against a reference model, compared on every cycle: each duty from reset for three periods, every duty in rising and falling order, 200 duty changes at random phases, reset asserted in mid-run and in short pulses, and the high count of every whole period |
| `pwm_reset` | `pwm_gen` from unknown inputs, reset asserted with the clock stopped and then running, with duty unknown and then set, released, and asserted again. pwm is sampled 1 ns after and 1 ns before every clock edge |
| `pwm_flow` | synthesis, placement and routing at a 50 ns clock, fill cells placed before detailed routing, then the worst setup and hold slack at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, DRC violations after detailed routing, unrouted nets and antenna violations |

In the reference model, a period starts on the first clock edge after reset is released, and
edge n sets pwm to (n mod 16) < duty with the duty held at that edge. A new duty therefore
takes effect at the next edge, in the middle of a period. While reset is asserted, pwm is 0.
`failures` counts the mismatching cycles, the whole periods whose high count differs from the
duty, and any duty that the run did not cover.

## The model

`python/northpulse/model.py` steps the loop one clock cycle at a time:

    x1[n+1] = p1 x1[n] + k1 (Cs u[n] - Cdac d[n]) / Ci1        p = 1 - (Cs + Cdac + Cp) / (Ci A)
    x2[n+1] = p2 x2[n] + k2 (Cs2 x1[n] - Cdac2 d[n]) / Ci2      k = 1 - 1 / (beta A)
    d[n]    = sign(x2[n] vref + offset), with hysteresis

Cdac at a trim code is Cdac at code 16 plus the capacitance of each bit that the code sets and
code 16 does not, less that of each bit that code 16 sets and the code does not, with every
bit as the parameter run draws it. int1's step settles with its measured residue and slope
limit, x1 clips at int1's measured swing, kT/C noise is 4kT (Cs + Cdac) of differential charge
a cycle (both phases on both halves) at the run's temperature, and the OTA noise is drawn from
a seeded generator. In test mode the edge term is subtracted at each PWM transition. Reset
clears both integrators and sets d to +1, and the first strobe sees x2 = -b2, as on
transistors.

Every parameter comes from short runs of the blocks at the corner and the sample being judged
(`python/northpulse/params.py`):

| Run | What it gives |
|---|---|
| Held integrators: the top unpowered first, then one copy of int1 at each of 0.2, 0.6, 0.8 and 0.9 V differential and one of int2 at 0.2 V, each with its own bias cell, as in `ota_gain` | every capacitor on each summing node as the run draws it (Cs, Cdac and the trim bits, Ci, the parasitics with the extracted coupling), the input pair's gate capacitance, A0 of both OTAs at 0.2 V, int1's clip where its gain has fallen to a tenth, and the OTA noise a sample |
| Probe: the top with d forced and the comparator's inputs cut from int2 | int1's two-polarity charge balance, a full-scale step of int1 whose phi2 is held 150 ns, the comparator's threshold and hysteresis from a staircase up and down, and the test-mode edge term |

The noise a sample is an estimate. ngspice has no periodic noise analysis, so each OTA's
open-loop output noise from `.noise`, divided by its open-loop gain, is weighted with the
closed-loop response of phi2 and integrated to 1 GHz. ngspice's transient is silent, so the
transistor records hold no noise, and the model's 160-cycle records in `mod_trim` run without
noise too. `model_trim` uses the held integrators alone at both conditions: with the parameters of
`make datasheet` at tt on the code of commit a835201 (trim bits sized to their weight), the probe's terms and the OTA noise moved the fitted gain by at most 0.006 %. `model_sndr`
uses both runs.
Under mismatch both decks place the top first, so they draw int1's mismatch as the judged deck
does, and `mod_trim` holds the drawn threshold shift of int1 equal across all four of its decks
(`trim_draw_match`).

## Files

| Path | Contents |
|---|---|
| `sch/` | xschem leaf cells, drawn with wires: `bias`, `int1`, `int2`, `comparator`, `pwm_switch`, `phases` |
| `spice/northpulse.spice` | hand-written top level |
| `rtl/` | `pwm_gen` and its d_cosim wrapper |
| `verif/` | `pwm_gen`'s testbench and reset test, and `run.sh`, which runs either in Icarus |
| `flow/` | `pwm_flow.sh` and, in `pwm_gen/`, the flow's configuration, constraints and timing scripts |
| `benches/` | ngspice decks of the block benches |
| `layout/` | `int1.py`, the KLayout script that draws int1 from the kit's PCells, and `snapshot.py`, which draws its picture |
| `corners/` | configurations and runner of `make corners` and `make mismatch` |
| `python/northpulse/` | the record's definition (`record.py`), the modulator's decks and ngspice runs (`sim.py`), modulator and model benches (`bench.py`), the measurement code (`measure.py`), the model (`model.py`), its parameter runs (`params.py`), the production fitter (`fit.py`) and the transistor ramp (`ramp.py`) |
| `tests/` | unit tests of the measurement code, the model and the fitter, the fitter's inputs in `cases/` with their generator, and `faults/`, the planted faults |
| `tests/cases/netlists/` | reference netlists of the six cells from `make netlist`, which `tests/test_schematics.py` compares each schematic's netlist with (its README names the commit) |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `doc/` | datasheet with its plots and their generator (`plots.py`), review table, design failures, corner and mismatch tables, the picture of int1's layout, and the schematics of int1 and the comparator from `make schematic-pictures` |
