bias start-up from a fast ramp, the product ramp and the zero-current state

* case a: 1 us supply ramp
va supa 0 pwl(0 0 1u {vdd})
rsa supa vdda 1
vida vdda vdda_cell 0
xa vdda_cell 0 ib1a ib2a bias
xla1 loada1 loada1 vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
vama loada1 ib1a 0
xla2 ib2a ib2a vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1

* case b: 10 ms supply ramp
vb supb 0 pwl(0 0 10m {vdd})
rsb supb vddb 1
xb vddb 0 ib1b ib2b bias
xlb1 loadb1 loadb1 vddb vddb sg13_lv_pmos w=2u l=1u ng=1 m=1
vamb loadb1 ib1b 0
xlb2 ib2b ib2b vddb vddb sg13_lv_pmos w=2u l=1u ng=1 m=1

* case c: full supply, loop held at zero current
vc supc 0 {vdd}
rsc supc vddc 1
xc vddc 0 ib1c ib2c bias
xlc1 loadc1 loadc1 vddc vddc sg13_lv_pmos w=2u l=1u ng=1 m=1
vamc loadc1 ib1c 0
xlc2 ib2c ib2c vddc vddc sg13_lv_pmos w=2u l=1u ng=1 m=1
.ic v(xc.nb)=0 v(xc.nbc)=0 v(xc.nbo)=0 v(xc.np)={vdd}

.control
set num_threads=1

* run cases a and c
echo "bias_startup: 1 us ramp and zero state, 20 us"
save vama#branch vamc#branch vida#branch
tran 5n 20u 0 20n
let ia = vama#branch
let ic = vamc#branch
let iend_a = ia[length(ia) - 1]
let iend_c = ic[length(ic) - 1]
let idd_end = vida#branch[length(ia) - 1]
let ib1_ua = iend_a * 1e6
let idd_ua = idd_end * 1e6

* settle time of case a from 99 % supply
* A case that never starts keeps 1000 us, and a failed meas keeps its preset of 1 s.
let t_ramp1us_us = 1000
if iend_a > 1u
  let err_a = abs(ia - iend_a) / iend_a - 0.02
  let tlast_a = 1
  meas tran tlast_a when err_a=0 cross=last
  let t_ramp1us_us = (tlast_a - 0.99u) * 1e6
  if t_ramp1us_us < 0
    let t_ramp1us_us = 0
  end
end

* settle time of case c from t = 0
let t_zero_us = 1000
if iend_c > 1u
  let err_c = abs(ic - iend_c) / iend_c - 0.02
  let tlast_c = 1
  meas tran tlast_c when err_c=0 cross=last
  let t_zero_us = tlast_c * 1e6
end

* keep the first run's figures
* Vectors of one tran plot are not visible from the next, so they are carried as variables.
set keep_a = $&t_ramp1us_us
set keep_c = $&t_zero_us
set keep_ib1 = $&ib1_ua
set keep_idd = $&idd_ua

* run case b
echo "bias_startup: 10 ms ramp"
save vamb#branch

* Start with a 0.1 us step: the first step leaves the zero-bias state, where the
* rsil model does not converge at -40 C if the step is too long or too short.
tran 0.1u 10.05m 0 2u
let ib = vamb#branch
let iend_b = ib[length(ib) - 1]
let t_ramp10ms_us = 1000
if iend_b > 1u
  let err_b = abs(ib - iend_b) / iend_b - 0.02
  let tlast_b = 1
  meas tran tlast_b when err_b=0 cross=last
  let t_ramp10ms_us = (tlast_b - 9.9m) * 1e6
  if t_ramp10ms_us < 0
    let t_ramp10ms_us = 0
  end
end

* report the slowest case
let t_ramp1us_us = $keep_a
let t_zero_us = $keep_c
let ib1_ua = $keep_ib1
let idd_ua = $keep_idd
let t_us = t_ramp1us_us
if t_ramp10ms_us > t_us
  let t_us = t_ramp10ms_us
end
if t_zero_us > t_us
  let t_us = t_zero_us
end
print t_ramp1us_us t_ramp10ms_us t_zero_us
print t_us
print ib1_ua idd_ua

* Report the run's processor time
shell sh $ROOT/benches/cputime.sh
.endc

.end
