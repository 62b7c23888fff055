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

int1 is drawn by `layout/int1.py` from the kit's PCells, 253 by 495 um with 192 MIM devices.
The input pair, the fold-node sources and both cascode pairs are common-centroid over two rows
with dummy fingers at the ends. Cs, the fixed part of Cdac and the trim units share one array of
6 by 10 units a side inside a ring of dummies. Each trim bit is two units sized to its weight
(bit 0 is one unit), placed point-symmetric about the array's centre, so the fixed rim
capacitance of a unit stays a small part of each bit. The two halves of the differential
circuit are mirror images.

Magic extracts every finger and every MIM unit of the drawing as its own device, which made each
deck that holds int1 two to three times slower. `make build/layout/int1.pex.spice` extracts int1
and merges the devices that share their model, size and nets into one device with `m`, as LVS
does, keeping every wiring capacitor (`layout/reduce.py`). Both sign-off configurations simulate
that netlist.

![int1 layout](doc/int1_layout.png)

## Results

The block rows hold at each process corner at 1.14 and 1.26 V and at -40 and 85 C. Each cell
below is the worst of those four supply and temperature pairs. The runs are:

- **A**: the whole sign-off, `.ci/run` on a clean clone of commit 8fc2924 with an empty HOME. It
  simulates int1 from its extracted layout (capacitance only) and every other cell from the
  schematic. It was stopped before its end, so only the rows named A below come from it.
- **B**: `signoff sim` of each block bench at each corner and pair, on the schematic of commit
  ced4450 (the same circuits as A, with int1's estimated wire loads in place of its layout).
- **C**: the first cut's whole sign-off on the schematic (commit 049d2f1), before int1 and int2
  were repaired. Its modulator figures are the last ones measured and are not yet repeated on
  the repaired circuits.

Where two values stand in one cell, the first is int1's and the second int2's.

| Figure | Limit | Unit | View, run | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| First integrator settling to 0.1 % | at most 20 | ns | extracted, A | 19.5 | 24.7 | 16.2 |
| First integrator settling to 0.1 % | at most 20 | ns | schematic, B | | 19.0 | |
| OTA gain in loop, output at +-0.45 and +-0.5 V | at least 50 | dB | int1 extracted, int2 schematic, A | 55.1 / 52.9 | 56.2 / 53.3 | 53.0 / 51.1 |
| Differential phase margin, both phases | at least 60 | deg | schematic, B | | no operating point at -40 C | 54.9 |
| Common-mode phase margin, both phases | at least 45 | deg | schematic, B | 105 | no operating point at -40 C | |
| Comparator resolves 1 mV | at most 3 | ns | schematic, A | 0.868 | 1.18 | 0.694 |
| Bias start-up, slowest case | at most 5 | us | schematic, B | 0.332 (worst of all) | | |
| Clock phase non-overlap | at least 1 | ns | schematic, B | | | 1.23 (worst of all) |
| Test-mode input settling to 0.01 % | at most 20 | ns | schematic, B | | 8.49 (worst of all) | |
| 12/16 - 4/16 difference after trim, error (`main_trimmed`) | -1 to 1 | % | schematic, C | -0.195 | -0.684 | -0.293 |
| Power, supply and references | at most 4.5 | mW | schematic, C | 0.843 | | |

int2's gain at ss_cold, -40 C, 1.26 V did not come out of run A: with the extracted int1 in the same deck its operating point fell back to a transient one and the run reached its 30-minute limit. The ss_cold cell is the worst of the other three pairs, and the case is on the open list. An empty cell was not recorded by run B, which reported the worst value of each figure and
where it fell. int1 settles in 12.8 to 24.7 ns on the extracted netlist and misses the limit at
ss_cold, -40 C, 1.14 V (24.7 ns) and at ss_cold, 85 C, 1.26 V (22.0 ns), because the wiring adds
up to about 5 ns to the schematic's 19.0 ns. int1's differential margin in phi2 is 54.9 to 59.5
degrees at ff_hot, and at ss_cold, -40 C `loop_stability` finds no operating point. These rows,
the trim-bit weights on the extracted int1 (worst 2.28 steps against 0.5, from `trim_bits` in a
run made while int1 was drawn) and int2's A0 target of 53 dB are on the open list in
`signoff/pending`, each with its reason.

The extracted int1 passes DRC with no violation and LVS with 145 devices and 27 ports matched
(run A). The planted layout fault, trim bit 1 wired to bit 2's plate track, is caught by LVS in
the same run.

### Run time

The whole sign-off is estimated at 290 to 310 processor-minutes, against a budget of 150, from
timed runs of each bench on the schematic, and the extracted int1 adds to it. A 160-cycle record
takes 12.3 processor-minutes at ff_hot and 15.7 to 15.9 at tt on the schematic, against a budget
of 10. `trim_bits` takes 9.5 minutes. In run A the extracted int1's settling bench took about 3
processor-minutes a run, its charge balance 5 to 7. `.ci/run` prints its own wall and processor
time when it ends. Both budgets are on the open list, and `doc/failures.rst` records every
attempt at them.

| Bench | Runs in a whole sign-off | Processor time a run |
|---|---|---|
| `mod_typ` | 2 records side by side, tt | 15.7 to 15.9 min a record (schematic) |
| `mod_trim` | balance, then 2 records side by side, 3 corners and 3 mismatch samples | 2.3 to 2.8 min balance, 12.3 to 15.9 min a record (schematic) |
| `trim_bits` | one 106-cycle balance, tt | 9.5 min (schematic) |
| `int1_settle` | 12 in each of two configurations | about 3.2 min (extracted) |
| other block benches | 12 each | 0.2 to 0.5 min (schematic) |

## Running it

You need the tools of the `chip` machine: ngspice 45, xschem, Verilator, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which judges every figure against
the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failure on the open list in `signoff/pending`, which the run prints.

Run the modulator on transistors at the typical corner (this installs the Python packages,
netlists the cells and builds the co-simulated PWM generator first):

    make typ

Run the tests, which are the unit tests of the measurement code and then the whole sign-off
on every configuration in `signoff/`:

    make check

While you design, run one bench at one corner:

    signoff sim signoff/northpulse.toml BENCH --corner tt

Draw int1 and run its own sign-off (DRC, LVS, capacitance extraction and the settling bench on
the extracted netlist at every corner), and redraw the picture of it:

    make layout
    make layout-picture

Run the benches outside CI, at the crossings of process, passives, supply and temperature, and
under mismatch. Each writes a table to `doc/corners.rst` or `doc/mismatch.rst`. `CORES` sets how
many simulations run at once, `ONLY` names a subset of the jobs and `REDUCED=1` runs a short set:

    make corners CORES=4
    make mismatch CORES=4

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
| trim0 to trim4 | in | DAC trim, code 16 at mid-scale, 0.25 % a step |
| dout | out | bitstream, high for +1, valid 2 ns after the rising clock edge |

## Benches

The block benches are ngspice decks in `benches/`. The modulator benches are commands of
`python/northpulse/bench.py`, which write their decks around the top level, co-simulate `pwm_gen`
through d_cosim and Verilator, and measure the bitstream.

| Bench | What it runs |
|---|---|
| `int1_settle` | int1 with clocked switches and int2 as its load, eight warm-up cycles, then a full-scale step whose phi2 is held for 150 ns; time to 0.1 % of the held value, with its drift |
| `ota_gain` | both OTAs in their integrators, output held at +-0.45 and +-0.5 V differential, the worse gain at 1 Hz |
| `loop_stability` | both integrators in both phases with their real next stage as load, differential and common-mode return ratios, the worst margin |
| `comparator` | 1 mV of both signs at 0.5, 0.6 and 0.7 V common mode, the latch flipping every strobe |
| `bias_startup` | 1 us and 10 ms supply ramps, and full supply from the zero-current state |
| `phases`, `pwm_switch` | non-overlap of the clock phases, settling of a test-mode transition |
| `mod_typ` | 160 cycles at duty 12/16 and 4/16, trim code 16 |
| `mod_trim` | two-polarity charge balance of int1 to a trim code, then the same pair at that code |
| `trim_bits` | int1's charge balance at codes 0, 1, 2, 4, 8, 16 and 31, 4-cycle ramps, each bit's weight |
| `comparator_offset`, `int1_balance`, `trim_offset`, `mod_swing` | outside CI: comparator offset by bisection, int1's gain error and offset, the code with 3 mV on one of int1's input gates, a duty-9/16 record with x1's peak |

The block benches load each block with its next stage and drive it through 20 to 100 ohm with
100 ps edges. `ota_gain` and `loop_stability` hold their operating point with bench-only
fixtures: 1 GH inductors that open in AC, a clamped servo on the CMFB node in place of the
charge that its switched capacitors hold, and inductors from each output to its phi1 load
plate in place of the charge that plate carries into phi2. The modulator benches ramp the supply from zero under
reset, drive it without series resistance, and feed references and inputs through 20 ohm.
ngspice's transient is silent, so no run here contains noise.

## Files

| Path | Contents |
|---|---|
| `sch/` | xschem leaf cells: `bias`, `int1`, `int2`, `comparator`, `pwm_switch`, `phases` |
| `spice/northpulse.spice` | hand-written top level |
| `rtl/` | `pwm_gen` and its d_cosim wrapper |
| `benches/` | ngspice decks of the block benches |
| `layout/` | `int1.py`, the KLayout script that draws int1 from the kit's PCells, and `snapshot.py`, which draws its picture |
| `corners/` | configurations and runner of `make corners` and `make mismatch` |
| `python/northpulse/` | modulator benches and the measurement code (sinc2 mean, duty difference, charge-balance trim) |
| `tests/` | unit tests of the measurement code, and `faults/`, the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `doc/` | review table, design failures, corner and mismatch tables, and the picture of int1 |
