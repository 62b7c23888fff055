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

int1 is drawn by `layout/int1.py` from the kit's PCells, 253 by 572 um with 236 MIM devices.
The input pair, the fold-node sources and both cascode pairs are common-centroid over two rows
with dummy fingers at the ends. Cs, the fixed part of Cdac and the trim units share one array of
8 by 10 units a side inside a ring of dummies, each trim bit's units spread along the array in
point-mirrored pairs, and the two halves of the differential circuit are mirror images.

![int1 layout](doc/int1_layout.png)

## Results

Every figure below is from the schematic (xschem netlists with estimated wire loads) in one
whole sign-off run, `make check` on a clean clone of commit 049d2f1. No layout is drawn and no
model is built yet, so no figure is extracted or from the model. Where two values stand in one
cell, the first is int1's and the second int2's.

| Figure | Limit | Unit | tt | ss_cold | ff_hot | mismatch, tt |
|---|---|---|---|---|---|---|
| First integrator settling to 0.1 % | at most 20 | ns | 12.3 | 19.6 | 8.01 | |
| OTA gain in loop, output at +-0.45 V | at least 50 | dB | 53.4 / 56.6 | 54.8 / 55.0 | 50.5 / 56.3 | |
| Differential phase margin | at least 60 | deg | 86.7 / 72.5 | 94.6 / 87.9 | 80.1 / 69.9 | |
| Common-mode phase margin | at least 45 | deg | 117 / 137 | 111 / 124 | 120 / 155 | |
| Comparator resolves 1 mV | at most 3 | ns | 0.786 | 1.18 | 0.616 | |
| Bias start-up, slowest case | at most 5 | us | 0.289 | 0.327 | 0.259 | |
| Clock phase non-overlap | at least 1 | ns | 1.32 | 1.45 | 1.23 | |
| Test-mode input settling to 0.01 % | at most 20 | ns | 5.02 | 8.49 | 3.40 | |
| Trim-bit weight error, worst bit | at most 0.5 | steps | 0.073 | | | |
| 12/16 - 4/16 difference at code 16, error (`main_typical`) | -4 to 3.75 | % | -0.195 | | | |
| Power, supply and references | at most 4.5 | mW | 0.843 | | | |
| 12/16 - 4/16 difference after trim, error (`main_trimmed`) | -1 to 1 | % | -0.195 | -0.684 | -0.293 | -0.684 to +0.098 |
| Trim code from the charge balance | | | 16 | 15 | 16 | 15, 16, 16 |
| Drawn int1 threshold shift, trim deck minus judged deck | at most 0 | uV | | | | 0 in every sample |

Bias current per output is 10.4 uA at tt, 6.3 uA at ss_cold and 15.8 uA at ff_hot, and the bias
cell draws 20.9 uA at tt. The trim bits weigh 0.99, 1.99, 3.98, 7.96 and 15.93 steps. Note the
thin margins of int1's settling at ss_cold and its OTA gain at ff_hot, which both follow the bias
current of a constant-gm cell.

### Run time

In that run the long benches shared 8 cores as 15 ngspice processes, and the whole sign-off
took 62 minutes (473 minutes of processor time). Each 160-cycle record took 55 to 58 minutes
of wall time there, the int1 charge balance 3.4 to 3.8 minutes, and `trim_bits` 29 minutes of
balance at tt. In earlier `signoff sim` runs with 10 processes on 8 cores, a record took 27 to 34
minutes at tt and 38 minutes at ss_cold. Both are beyond the plan's 10 minutes a record, which
stays on the open list.

| Bench | Runs | Wall time in the whole run |
|---|---|---|
| `mod_typ` | 2 records side by side, tt | 58 min |
| `mod_trim` | balance, then 2 records side by side, 3 corners and 3 mismatch samples | about 61 min each |
| `trim_bits` | one 162-cycle balance, tt | 29 min |

The state-corrected error, with int1's finite-record term removed (a diagnostic that judges
nothing), is -0.105 % at tt, -0.160 % at ss_cold and -0.140 % at ff_hot after trim. Every
record's log prints its first decisions after reset (0010 or 0011, then the duty's pattern), so
they can be compared with the model's record once the model exists.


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
