comparator resolving 1 mV

* Power the comparator apart from its loads
Vdut vdd_dut 0 {vdd}
Vsup vdd 0 {vdd}

* Step the inputs by 1 mV of alternating sign at three common modes
.param vcm_mid=0.6 vcm_low=0.5 vcm_high=0.7 vhalf=0.5m
Vinp inp_src 0 pwl(0 {vcm_mid-vhalf} 80n {vcm_mid-vhalf}
+ 80.1n {vcm_mid+vhalf} 130n {vcm_mid+vhalf}
+ 130.1n {vcm_mid-vhalf} 180n {vcm_mid-vhalf}
+ 180.1n {vcm_mid+vhalf} 230n {vcm_mid+vhalf}
+ 230.1n {vcm_low-vhalf} 280n {vcm_low-vhalf}
+ 280.1n {vcm_low+vhalf} 330n {vcm_low+vhalf}
+ 330.1n {vcm_high-vhalf} 380n {vcm_high-vhalf}
+ 380.1n {vcm_high+vhalf})
Vinn inn_src 0 pwl(0 {vcm_mid+vhalf} 80n {vcm_mid+vhalf}
+ 80.1n {vcm_mid-vhalf} 130n {vcm_mid-vhalf}
+ 130.1n {vcm_mid+vhalf} 180n {vcm_mid+vhalf}
+ 180.1n {vcm_mid-vhalf} 230n {vcm_mid-vhalf}
+ 230.1n {vcm_low+vhalf} 280n {vcm_low+vhalf}
+ 280.1n {vcm_low-vhalf} 330n {vcm_low-vhalf}
+ 330.1n {vcm_high+vhalf} 380n {vcm_high+vhalf}
+ 380.1n {vcm_high-vhalf})

* Feed them through 1 kohm onto the 1 pF that int2 holds
XRinp inp_src inp 0 rppd w=0.5u l=1.67u m=1 b=0
XRinn inn_src inn 0 rppd w=0.5u l=1.67u m=1 b=0
XCinp inp 0 cap_cmim w=25.8u l=25.8u m=1
XCinn inn 0 cap_cmim w=25.8u l=25.8u m=1

* Clock the strobe at 20 MHz, high for 23 ns
* Keep the first edge at exactly 50 ns. A delay of 49.95 ns with the 20 ps step limit stopped the run at the second edge (timestep too small).
Vstrobe strobe_src 0 pulse(0 {vdd} 50n 100p 100p 22.9n 50n)
XRstrobe strobe_src strobe 0 rppd w=2u l=0.5u m=1 b=0

* Release reset while the strobe is low
Vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
XRrst rst_src rst 0 rppd w=2u l=0.5u m=1 b=0

Xdut vdd_dut 0 inp inn strobe rst q qb comparator

* Load q with the phases gate and dout, qb with a matching gate
Xloadq dq q vdd 0 sg13g2_inv_1
Xloadqb dqb qb vdd 0 sg13g2_inv_1
XCdout q 0 cparasitic C=10f

.save v(strobe) v(q) i(Vdut)
.tran 10p 450n 0 20p

.control
set num_threads=1
run

* Expect q to flip at every strobe
let half = vecmax(v(strobe)) / 2
let worst = 0
let failed = 0
let expect = 0 * vector(8)
let expect[1] = 1
let expect[3] = 1
let expect[5] = 1
let expect[7] = 1

* Time each decision from strobe to q, and fail any case that q misses
let k = 0
while k lt 8
  let t_rise = 50e-9 + k * 50e-9
  let t_before = t_rise - 1e-9
  let t_after = t_rise + 20e-9
  let t_from = t_rise - 2e-9
  let want = expect[k]
  let q_before = -1
  let q_after = -1
  meas tran q_before find v(q) at=$&t_before
  meas tran q_after find v(q) at=$&t_after
  let ok_before = ((want eq 1) & (q_before lt half)) | ((want eq 0) & (q_before gt half))
  let ok_after = ((want eq 1) & (q_after gt half)) | ((want eq 0) & (q_after lt half))
  if ok_before & ok_after
    let delay = 1e-6
    if want eq 1
      meas tran delay trig v(strobe) val=$&half rise=1 from=$&t_from targ v(q) val=$&half rise=1 from=$&t_from
    else
      meas tran delay trig v(strobe) val=$&half rise=1 from=$&t_from targ v(q) val=$&half fall=1 from=$&t_from
    end
    echo "case $&k: q went to $&want in $&delay s"
    if delay gt worst
      let worst = delay
    end
  else
    echo "case $&k: q wrong, $&q_before V before and $&q_after V after, expected $&want"
    let failed = 1
  end
  let k = k + 1
end

* Report a miss as 1 us
if failed
  let worst = 1e-6
end
let t_ns = worst * 1e9
echo "t_ns = $&t_ns"

* Average the supply current over eight strobes
meas tran i_avg avg i(Vdut) from=50n to=450n
let i_ua = -i_avg * 1e6
echo "i_ua = $&i_ua"

* Report the run's processor time
shell sh $ROOT/benches/cputime.sh
.endc

.end
