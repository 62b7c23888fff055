* int1 settling of a full-scale step
.param tr=0.15n

* supplies
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
vrh vrefh 0 {vrefh}
vrl vrefl 0 {vrefl}

* bias cell, ib2 feeding int2
xbias vdd 0 ib1 ib2 bias

* input at +FS through 20 ohm
vip sip 0 {vrefh}
vin sin 0 {vrefl}
xrip sip inp 0 rppd w=10e-6 l=0.5e-6 m=1 b=0
xrin sin inn 0 rppd w=10e-6 l=0.5e-6 m=1 b=0

* Clock phases of the 50 ns period through 100 ohm. Reset holds the first two
* cycles; eight cycles with d = +1 at +FS follow, so the CMFB charge reaches its
* steady state; the ninth phi2, from 426 ns, takes d = -1 and is held to the end,
* so that the step reaches its fully settled value. Up to 449 ns the timing is the real one.
vp1 sp1 0 pwl(0 {vdd} 23.85n {vdd} {23.85n+tr} 0 50.85n 0 {50.85n+tr} {vdd} 73.85n {vdd} {73.85n+tr}
+ 0 100.85n 0 {100.85n+tr} {vdd} 123.85n {vdd} {123.85n+tr} 0 150.85n 0 {150.85n+tr} {vdd} 173.85n
+ {vdd} {173.85n+tr} 0 200.85n 0 {200.85n+tr} {vdd} 223.85n {vdd} {223.85n+tr} 0 250.85n 0
+ {250.85n+tr} {vdd} 273.85n {vdd} {273.85n+tr} 0 300.85n 0 {300.85n+tr} {vdd} 323.85n {vdd}
+ {323.85n+tr} 0 350.85n 0 {350.85n+tr} {vdd} 373.85n {vdd} {373.85n+tr} 0 400.85n 0 {400.85n+tr}
+ {vdd} 423.85n {vdd} {423.85n+tr} 0)
vp1b sp1b 0 pwl(0 0 23.85n 0 {23.85n+tr} {vdd} 50.85n {vdd} {50.85n+tr} 0 73.85n 0 {73.85n+tr} {vdd}
+ 100.85n {vdd} {100.85n+tr} 0 123.85n 0 {123.85n+tr} {vdd} 150.85n {vdd} {150.85n+tr} 0 173.85n 0
+ {173.85n+tr} {vdd} 200.85n {vdd} {200.85n+tr} 0 223.85n 0 {223.85n+tr} {vdd} 250.85n {vdd}
+ {250.85n+tr} 0 273.85n 0 {273.85n+tr} {vdd} 300.85n {vdd} {300.85n+tr} 0 323.85n 0 {323.85n+tr}
+ {vdd} 350.85n {vdd} {350.85n+tr} 0 373.85n 0 {373.85n+tr} {vdd} 400.85n {vdd} {400.85n+tr} 0
+ 423.85n 0 {423.85n+tr} {vdd})
vp1d sp1d 0 pwl(0 {vdd} 24.6n {vdd} {24.6n+tr} 0 50.85n 0 {50.85n+tr} {vdd} 74.6n {vdd} {74.6n+tr} 0
+ 100.85n 0 {100.85n+tr} {vdd} 124.6n {vdd} {124.6n+tr} 0 150.85n 0 {150.85n+tr} {vdd} 174.6n {vdd}
+ {174.6n+tr} 0 200.85n 0 {200.85n+tr} {vdd} 224.6n {vdd} {224.6n+tr} 0 250.85n 0 {250.85n+tr} {vdd}
+ 274.6n {vdd} {274.6n+tr} 0 300.85n 0 {300.85n+tr} {vdd} 324.6n {vdd} {324.6n+tr} 0 350.85n 0
+ {350.85n+tr} {vdd} 374.6n {vdd} {374.6n+tr} 0 400.85n 0 {400.85n+tr} {vdd} 424.6n {vdd} {424.6n+tr}
+ 0)
vp1db sp1db 0 pwl(0 0 24.6n 0 {24.6n+tr} {vdd} 50.85n {vdd} {50.85n+tr} 0 74.6n 0 {74.6n+tr} {vdd}
+ 100.85n {vdd} {100.85n+tr} 0 124.6n 0 {124.6n+tr} {vdd} 150.85n {vdd} {150.85n+tr} 0 174.6n 0
+ {174.6n+tr} {vdd} 200.85n {vdd} {200.85n+tr} 0 224.6n 0 {224.6n+tr} {vdd} 250.85n {vdd}
+ {250.85n+tr} 0 274.6n 0 {274.6n+tr} {vdd} 300.85n {vdd} {300.85n+tr} 0 324.6n 0 {324.6n+tr} {vdd}
+ 350.85n {vdd} {350.85n+tr} 0 374.6n 0 {374.6n+tr} {vdd} 400.85n {vdd} {400.85n+tr} 0 424.6n 0
+ {424.6n+tr} {vdd})
vp2 sp2 0 pwl(0 0 26n 0 {26n+tr} {vdd} 49n {vdd} {49n+tr} 0 76n 0 {76n+tr} {vdd} 99n {vdd} {99n+tr} 0
+ 126n 0 {126n+tr} {vdd} 149n {vdd} {149n+tr} 0 176n 0 {176n+tr} {vdd} 199n {vdd} {199n+tr} 0 226n 0
+ {226n+tr} {vdd} 249n {vdd} {249n+tr} 0 276n 0 {276n+tr} {vdd} 299n {vdd} {299n+tr} 0 326n 0
+ {326n+tr} {vdd} 349n {vdd} {349n+tr} 0 376n 0 {376n+tr} {vdd} 399n {vdd} {399n+tr} 0 426n 0
+ {426n+tr} {vdd})
vp2b sp2b 0 pwl(0 {vdd} 26n {vdd} {26n+tr} 0 49n 0 {49n+tr} {vdd} 76n {vdd} {76n+tr} 0 99n 0 {99n+tr}
+ {vdd} 126n {vdd} {126n+tr} 0 149n 0 {149n+tr} {vdd} 176n {vdd} {176n+tr} 0 199n 0 {199n+tr} {vdd}
+ 226n {vdd} {226n+tr} 0 249n 0 {249n+tr} {vdd} 276n {vdd} {276n+tr} 0 299n 0 {299n+tr} {vdd} 326n
+ {vdd} {326n+tr} 0 349n 0 {349n+tr} {vdd} 376n {vdd} {376n+tr} 0 399n 0 {399n+tr} {vdd} 426n {vdd}
+ {426n+tr} 0)
vp2d sp2d 0 pwl(0 0 26n 0 {26n+tr} {vdd} 49.75n {vdd} {49.75n+tr} 0 76n 0 {76n+tr} {vdd} 99.75n {vdd}
+ {99.75n+tr} 0 126n 0 {126n+tr} {vdd} 149.75n {vdd} {149.75n+tr} 0 176n 0 {176n+tr} {vdd} 199.75n
+ {vdd} {199.75n+tr} 0 226n 0 {226n+tr} {vdd} 249.75n {vdd} {249.75n+tr} 0 276n 0 {276n+tr} {vdd}
+ 299.75n {vdd} {299.75n+tr} 0 326n 0 {326n+tr} {vdd} 349.75n {vdd} {349.75n+tr} 0 376n 0 {376n+tr}
+ {vdd} 399.75n {vdd} {399.75n+tr} 0 426n 0 {426n+tr} {vdd})
vp2db sp2db 0 pwl(0 {vdd} 26n {vdd} {26n+tr} 0 49.75n 0 {49.75n+tr} {vdd} 76n {vdd} {76n+tr} 0 99.75n
+ 0 {99.75n+tr} {vdd} 126n {vdd} {126n+tr} 0 149.75n 0 {149.75n+tr} {vdd} 176n {vdd} {176n+tr} 0
+ 199.75n 0 {199.75n+tr} {vdd} 226n {vdd} {226n+tr} 0 249.75n 0 {249.75n+tr} {vdd} 276n {vdd}
+ {276n+tr} 0 299.75n 0 {299.75n+tr} {vdd} 326n {vdd} {326n+tr} 0 349.75n 0 {349.75n+tr} {vdd} 376n
+ {vdd} {376n+tr} 0 399.75n 0 {399.75n+tr} {vdd} 426n {vdd} {426n+tr} 0)
vdn sdn 0 pwl(0 0 26n 0 {26n+tr} {vdd} 49.75n {vdd} {49.75n+tr} 0 76n 0 {76n+tr} {vdd} 99.75n {vdd}
+ {99.75n+tr} 0 426n 0 {426n+tr} {vdd})
vdnb sdnb 0 pwl(0 {vdd} 26n {vdd} {26n+tr} 0 49.75n 0 {49.75n+tr} {vdd} 76n {vdd} {76n+tr} 0 99.75n 0
+ {99.75n+tr} {vdd} 426n {vdd} {426n+tr} 0)
vdp sdp 0 pwl(0 0 126n 0 {126n+tr} {vdd} 149.75n {vdd} {149.75n+tr} 0 176n 0 {176n+tr} {vdd} 199.75n
+ {vdd} {199.75n+tr} 0 226n 0 {226n+tr} {vdd} 249.75n {vdd} {249.75n+tr} 0 276n 0 {276n+tr} {vdd}
+ 299.75n {vdd} {299.75n+tr} 0 326n 0 {326n+tr} {vdd} 349.75n {vdd} {349.75n+tr} 0 376n 0 {376n+tr}
+ {vdd} 399.75n {vdd} {399.75n+tr} 0)
vdpb sdpb 0 pwl(0 {vdd} 126n {vdd} {126n+tr} 0 149.75n 0 {149.75n+tr} {vdd} 176n {vdd} {176n+tr} 0
+ 199.75n 0 {199.75n+tr} {vdd} 226n {vdd} {226n+tr} 0 249.75n 0 {249.75n+tr} {vdd} 276n {vdd}
+ {276n+tr} 0 299.75n 0 {299.75n+tr} {vdd} 326n {vdd} {326n+tr} 0 349.75n 0 {349.75n+tr} {vdd} 376n
+ {vdd} {376n+tr} 0 399.75n 0 {399.75n+tr} {vdd})
vrst srst 0 pwl(0 {vdd} 60n {vdd} {60n+tr} 0)
xr1 sp1 p1 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr2 sp1b p1b 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr3 sp1d p1d 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr4 sp1db p1db 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr5 sp2 p2 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr6 sp2b p2b 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr7 sp2d p2d 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr8 sp2db p2db 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr9 sdp dacp 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr10 sdpb dacpb 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr11 sdn dacn 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr12 sdnb dacnb 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr13 srst rst 0 rppd w=2e-6 l=0.5e-6 m=1 b=0

* device under test at trim code 16
xdut vddi 0 inp inn vrefh vrefl p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb rst
+ 0 0 0 0 vdd ib1 outp outn int1

* int2 on the outputs, on the same phases, as in the modulator
xload vdd 0 outp outn vrefh vrefl p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb rst
+ ib2 x2p x2n int2
xcw1 outp 0 cparasitic c=5f
xcw2 outn 0 cparasitic c=5f

.save v(outp) v(outn) v(p2) v(vdd) i(vddi)
* A 0.1 ns print step leaves the step size to the truncation error. With 0.02 ns forced the
* extracted int1 took over 10 processor-minutes a run, against 3.2, for 0.01 ns of difference.
.tran 0.1n 576n

* KLU in place of Sparse. At tt, -40 C, 1.14 V it read 12.143 ns against 12.136 ns, with the
* step and the residue at the sampling instant equal to six digits, in 24.0 against 29.9
* processor-seconds. KLU breaks .noise, which this deck does not run.
.options klu

.control
echo "int1_settle: transient, reset released at 60 ns, measured phi2 from 426 ns held to 576 ns"
run

* step, fully settled value and the real sampling instant
let half = v(vdd)[0] / 2
meas tran tp2 when v(p2)=$&half rise=9
let vd = v(outp) - v(outn)
meas tran vstart find vd at=425.5n
meas tran vfinal avg vd from=566n to=576n
meas tran vdrift find vd at=526n
meas tran iavg avg i(vddi) from=350n to=400n
let vc = (v(outp) + v(outn)) / 2
meas tran cm_start find vc at=425.5n
meas tran cm_before find vc at=375.5n
let step_mv = (vfinal - vstart) * 1e3
let cm_drift_mv = (cm_start - cm_before) * 1e3
print cm_start cm_drift_mv
let tol = 0.001 * abs(vfinal - vstart)

* check that the reference itself has settled
let drift_ppm = (vfinal - vdrift) / abs(vfinal - vstart) * 1e6
print step_mv drift_ppm

* error at 15 ns and 20 ns into phi2 and at the real sampling instant, in % of the step
let t15 = tp2 + 15n
let t20 = tp2 + 20n
meas tran v15 find vd at=$&t15
meas tran v20 find vd at=$&t20
meas tran vsample find vd at=449n
let err15_pct = (v15 - vfinal) / abs(vfinal - vstart) * 100
let err20_pct = (v20 - vfinal) / abs(vfinal - vstart) * 100
let err_sample_pct = (vsample - vfinal) / abs(vfinal - vstart) * 100
print err15_pct err20_pct err_sample_pct

* last excursion beyond 0.1 % of the step
let outside = abs(vd - vfinal) gt tol
let inside = time ge tp2
let tlast = vecmax(outside * inside * time)
let settle_ns = (tlast - tp2) * 1e9

* void a small step or an unsettled reference
if abs(vfinal - vstart) lt 0.05
  echo "step too small, settling void"
  let settle_ns = 999
end
if abs(drift_ppm) gt 100
  echo "reference still moving, settling void"
  let settle_ns = 999
end
let int1_idd_ua = -iavg * 1e6
print int1_idd_ua
print settle_ns

* Report the run's processor time
shell sh $ROOT/benches/cputime.sh
.endc
.end
