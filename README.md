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

## Results

RESULTS_TABLE

## Running it

You need the tools of the `chip` machine: ngspice 45, xschem, Verilator, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command, which judges every figure against the locked
limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failure on the open list in `signoff/pending`.

Run the modulator on transistors at the typical corner (this installs the Python packages,
netlists the cells and builds the co-simulated PWM generator first):

    make typ

Run the tests, which are the unit tests of the measurement code and then the whole sign-off
on every configuration in `signoff/`:

    make check

While you design, run one bench at one corner:

    signoff sim signoff/northpulse.toml BENCH --corner tt

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| vinp, vinn | in | differential input, full scale +-0.5 V |
| vrefh, vrefl | in | references, 0.85 V and 0.35 V, decoupled by 10 pF each inside |
| clk | in | 20 MHz sample clock, phi1 while high |
| pwm | in | PWM test stimulus from `pwm_gen` |
| test_en | in | high: the input switch takes vrefh and vrefl crossed by pwm |
| rst | in | high: both integrators cleared and the first decision set to +1; release it with the falling clock edge |
| trim0 to trim4 | in | DAC trim, code 16 at mid-scale, 0.25 % a step |
| dout | out | bitstream, +1 high, valid from 2 ns after the rising clock edge |

## Files

| Path | Contents |
|---|---|
| `sch/` | xschem leaf cells: `bias`, `int1`, `int2`, `comparator`, `pwm_switch`, `phases` |
| `spice/northpulse.spice` | hand-written top level |
| `rtl/` | `pwm_gen` and its d_cosim wrapper |
| `benches/` | ngspice decks of the block benches |
| `python/northpulse/` | modulator benches and the measurement code (sinc2 mean, duty difference, charge-balance trim) |
| `tests/` | unit tests of the measurement code |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `doc/` | review table and design failures |
