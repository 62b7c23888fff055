* pwm_switch: test-mode settling into int1's sampling capacitors

* Supply ramps up under reset, references and inputs through 20 ohm
vsupply vdd 0 pwl(0 0 20n {vdd})
vrefh_source refh_source 0 {vrefh}
rrefh refh_source vrefh 20
vrefl_source refl_source 0 {vrefl}
rrefl refl_source vrefl 20
vinp_source inp_source 0 {(vrefh+vrefl)/2}
rinp inp_source vinp 20
vinn_source inn_source 0 {(vrefh+vrefl)/2}
rinn inn_source vinn 20

* On-chip decoupling of the top level
xdecouple_h vrefh 0 cap_cmim w=80u l=80u
xdecouple_l vrefl 0 cap_cmim w=80u l=80u
xdecouple_vdd vdd 0 cap_cmim w=115u l=115u

* Clock with 100 ps edges, reset released at the start of the second phi2, test mode on
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
rreset reset_source rst 50
vtest test_source 0 {vdd}
rtest test_source test_en 1k

* Trim code 16
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}

* pwm changes 0.3 ns after the clock edge that opens phi1, as pwm_gen's output does, and d
* 2 ns after it, as the latch does. Eight cycles with d following pwm bring vcmx, the summing
* nodes and the CMFB to their steady state. From cycle 10 d no longer follows pwm, so the
* judged edges meet both earlier DAC states: pwm 1 0 0 1 0, d 1 0 1 0 1.
vpwm pwm_source 0 pwl(0 0 100.3n 0 100.4n {vdd} 150.3n {vdd} 150.4n 0 200.3n 0 200.4n {vdd}
+ 250.3n {vdd} 250.4n 0 300.3n 0 300.4n {vdd} 350.3n {vdd} 350.4n 0 400.3n 0 400.4n {vdd}
+ 450.3n {vdd} 450.4n 0 500.3n 0 500.4n {vdd} 550.3n {vdd} 550.4n 0 650.3n 0 650.4n {vdd}
+ 700.3n {vdd} 700.4n 0)
xpwm pwm pwm_source vdd 0 sg13g2_buf_1
vd d_source 0 pwl(0 0 102n 0 102.1n {vdd} 152n {vdd} 152.1n 0 202n 0 202.1n {vdd} 252n {vdd}
+ 252.1n 0 302n 0 302.1n {vdd} 352n {vdd} 352.1n 0 402n 0 402.1n {vdd} 452n {vdd} 452.1n 0
+ 502n 0 502.1n {vdd} 552n {vdd} 552.1n 0 602n 0 602.1n {vdd} 652n {vdd} 652.1n 0 702n 0
+ 702.1n {vdd})
xd d d_source vdd 0 sg13g2_buf_1

* The modulator's input path, int1 first as in the top
xint1 vdd 0 sample_p sample_n vrefh vrefl p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ rst trim_low trim_low trim_low trim_low trim_high ib1 x1p x1n int1
xbias vdd 0 ib1 ib2 bias
xswitch vdd 0 vinp vinn vrefh vrefl pwm test_en sample_p sample_n pwm_switch
xphases vdd 0 clk d p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb strobe phases
xint2 vdd 0 x1p x1n vrefh vrefl p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ rst ib2 x2p x2n int2
xcomparator vdd 0 x2p x2n strobe rst q qb comparator

.save v(pwm) v(p1) v(vdd) v(xint1.bp) v(xint1.tp) v(xint1.bn) v(xint1.tn)
* KLU in place of Sparse, for the extracted int1's many nodes; the deck runs no .noise
.options klu
* Hold the step to 0.1 ns: 0.5 and 1 ns moved the reading by 0.3 to 0.6 ns at tt
.tran 0.1n 728n 0 0.1n

.control
echo "pwm_switch: transient, reset released at 75 ns, judged pwm edges at 500, 550, 650 and 700 ns"
run

* Voltage across both sampling capacitors. Each half's common mode follows vcmx, which is
* still recovering from the top plates' charge when phi1 opens. The integrator rejects it,
* so the row judges the difference, which holds both halves.
let vsup = v(vdd)[length(v(vdd)) - 1]
let half = vsup / 2
let open = 0.95 * vsup
let vs = v(xint1.bp) - v(xint1.tp) - v(xint1.bn) + v(xint1.tn)

* Band of 0.01 % of the 1 V differential full-scale step
let band = 100u

* pwm edges in order: rise after d = 0, fall after d = 1, rise after d = 1, fall after d = 0
meas tran edge1 when v(pwm)=$&half rise=1 td=495n
meas tran edge2 when v(pwm)=$&half fall=1 td=495n
meas tran edge3 when v(pwm)=$&half rise=2 td=495n
meas tran edge4 when v(pwm)=$&half fall=2 td=495n

* Top plates open as p1 starts to fall
meas tran open1 when v(p1)=$&open fall=1 td=$&edge1
meas tran open2 when v(p1)=$&open fall=1 td=$&edge2
meas tran open3 when v(p1)=$&open fall=1 td=$&edge3
meas tran open4 when v(p1)=$&open fall=1 td=$&edge4

* Values held at each opening
meas tran held1 find vs at=$&open1
meas tran held2 find vs at=$&open2
meas tran held3 find vs at=$&open3
meas tran held4 find vs at=$&open4

* Last exit from the band between each edge and its opening: the last time point outside
* the band and the next, with the crossing between them interpolated, since the last point
* outside alone reads early by up to a step. A value that never enters the band reads as the
* whole phase, and one that never leaves it as zero.
let idx = vector(length(time))
foreach n 1 2 3 4
  let err = abs(vs - held$n) - band
  let outside = (time ge edge$n) * (time le open$n) * (err gt 0)
  let k = vecmax(outside * idx)
  let k1 = k + 1
  let ta = time[$&k]
  let tb = time[$&k1]
  let ea = err[$&k]
  let eb = err[$&k1]
  if vecmax(outside) eq 0
    let last$n = edge$n
  else
    if eb gt 0
      let last$n = open$n
    else
      let last$n = ta + (tb - ta) * ea / (ea - eb)
    end
  end
end
let rise_d0_ns = (last1 - edge1) * 1e9
let fall_d1_ns = (last2 - edge2) * 1e9
let rise_d1_ns = (last3 - edge3) * 1e9
let fall_d0_ns = (last4 - edge4) * 1e9

* Phase available and the step between the held values
let window_ns = (open1 - edge1) * 1e9
let step_mv = (held1 - held2) * 1e3
print rise_d0_ns fall_d1_ns rise_d1_ns fall_d0_ns window_ns step_mv
compose settles values $&rise_d0_ns $&fall_d1_ns $&rise_d1_ns $&fall_d0_ns
let settle_ns = vecmax(settles)
print settle_ns

* Report the run's processor time
shell sh $ROOT/benches/cputime.sh
.endc
.end
