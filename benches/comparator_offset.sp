comparator input offset by bisection

* Power the comparator apart from its loads
Vdut vdd_dut 0 {vdd}
Vsup vdd 0 {vdd}

* Differential input around 0.6 V, set by the search
.param vcm=0.6 vin=0
Vinp inp_src 0 {vcm+vin/2}
Vinn inn_src 0 {vcm-vin/2}

* Feed them through 1 kohm onto the 1 pF that int2 holds
XRinp inp_src inp 0 rppd w=0.5u l=1.67u m=1 b=0
XRinn inn_src inn 0 rppd w=0.5u l=1.67u m=1 b=0
XCinp inp 0 cap_cmim w=25.8u l=25.8u m=1
XCinn inn 0 cap_cmim w=25.8u l=25.8u m=1

* One strobe at 50 ns, after reset, as in the comparator bench
Vstrobe strobe_src 0 pulse(0 {vdd} 50n 100p 100p 22.9n 50n)
XRstrobe strobe_src strobe 0 rppd w=2u l=0.5u m=1 b=0
Vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
XRrst rst_src rst 0 rppd w=2u l=0.5u m=1 b=0

Xdut vdd_dut 0 inp inn strobe rst q qb comparator

* Load q with the phases gate and dout, qb with a matching gate
Xloadq dq q vdd 0 sg13g2_inv_1
Xloadqb dqb qb vdd 0 sg13g2_inv_1
XCdout q 0 cparasitic C=10f

.save v(q) v(strobe)

.control
set num_threads=1

* Halve the window around the offset ten times, from +-20 mV
let low = -20e-3
let high = 20e-3
let step = 0
while step lt 10
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 10p 72n 0 20p
  let half = vecmax(v(strobe)) / 2
  meas tran q_after find v(q) at=70n
  if q_after gt half
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: $&middle V in, q at $&q_after V"
  let step = step + 1
end

* Report the middle of the last window, or 1 V for a search that ended at either limit
let offset_mv = (low + high) / 2 * 1e3
if (low le -19.9e-3) | (high ge 19.9e-3)
  echo "comparator offset beyond +-20 mV"
  let offset_mv = 1e3
end
let window_mv = (high - low) * 1e3
echo "offset_mv = $&offset_mv"
echo "window_mv = $&window_mv"

* Report the run's processor time
shell sh $ROOT/benches/cputime.sh
.endc

.end
