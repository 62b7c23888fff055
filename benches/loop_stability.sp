* Differential and common-mode loop gain of both integrators in phi2
.param lbig=1g

* supplies
vdd vdd 0 {vdd}
vrh vrefh 0 {vrefh}
vrl vrefl 0 {vrefl}
vin vin 0 {vdd/2}
xbias vdd 0 ib1 ib2 bias

* two copies held in phi2 with d = +1 at code 16
xa vdd 0 vin vin vrefh vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 vdd ib1 oap oan int1
xb vdd 0 vin vin vrefh vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 vdd ib2 obp obn int1

* DC fixture through 1 GH inductors, which open in AC. The summing nodes
* follow the outputs, offset by vcmx - vcm (vdd/6), and a clamped servo
* sets vcmfb.
vfa1 fa1 oap {vdd/6}
vfa2 fa2 oan {vdd/6}
vfb1 fb1 obp {vdd/6}
vfb2 fb2 obn {vdd/6}
lfa1 fa1 xa.xp {lbig}
lfa2 fa2 xa.xn {lbig}
lfb1 fb1 xb.xp {lbig}
lfb2 fb2 xb.xn {lbig}
bsa sa 0 v=max(0, min(0.8, v(xa.vbn)+20*(0.5*(v(oap)+v(oan))-v(xa.vcm))))
bsb sb 0 v=max(0, min(0.8, v(xb.vbn)+20*(0.5*(v(obp)+v(obn))-v(xb.vcm))))
lsa sa xa.vcmfb {lbig}
lsb sb xb.vcmfb {lbig}

* int2 wiring on the outputs
xcw1 oap 0 cparasitic c=5f
xcw2 oan 0 cparasitic c=5f
xcw3 obp 0 cparasitic c=5f
xcw4 obn 0 cparasitic c=5f

* current drive of copy a at the summing nodes and at vcmfb, of copy b at
* the outputs, differential in the first run and common mode in the second
ia1 0 xa.xp dc 0 ac 1u
ia2 xa.xn 0 dc 0 ac 1u
ia3 0 xa.vcmfb dc 0 ac 0
io1 0 obp dc 0 ac 1u
io2 obn 0 dc 0 ac 1u
io3 0 obn dc 0 ac 0

.ac dec 40 1k 10g

* int2, held in phi2 with its own bias cell

* Supplies and references
vi2_refh i2_vrefh 0 {vrefh}
vi2_refl i2_vrefl 0 {vrefl}
vi2_inp i2_inp 0 {vdd/2}
vi2_inn i2_inn 0 {vdd/2}

* Bias cell, ib1 into a diode load
xi2_bias vdd 0 i2_ib1 i2_ib2 bias
xmi2_ib1 i2_ib1 i2_ib1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1

* Switches held in phi2 with d = +1
xi2_dut vdd 0 i2_inp i2_inn i2_vrefh i2_vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0
+ i2_ib2 i2_outp i2_outn int2

* Comparator input load
xci2_lp i2_outp 0 cap_cmim w=3u l=3u m=1
xci2_ln i2_outn 0 cap_cmim w=3u l=3u m=1

* DC closure, open above a few hertz
* The inductors stand in for the charge that Ci2 and the CMFB caps hold in steady operation.
li2_dp i2_outp xi2_dut.xp 1e6
li2_dn i2_outn xi2_dut.xn 1e6
ei2_cmfb i2_cmfb 0 vol='(v(i2_outp)+v(i2_outn))/2-v(xi2_dut.vcm)+v(xi2_dut.vbn)'
li2_cmfb i2_cmfb xi2_dut.vcmfb 1e6

* Test currents at the summing nodes, the outputs and vcmfb
ii2_xp 0 xi2_dut.xp dc 0 ac 0
ii2_xn xi2_dut.xn 0 dc 0 ac 0
ii2_op 0 i2_outp dc 0 ac 0
ii2_on i2_outn 0 dc 0 ac 0
ii2_oc 0 i2_outn dc 0 ac 0
ii2_fb 0 xi2_dut.vcmfb dc 0 ac 0

.save v(oap) v(oan) v(obp) v(obn) v(xa.xp) v(xa.xn) v(xb.xp) v(xb.xn) v(xa.vcmfb) v(xb.vcmfb) v(xi2_dut.xp) v(xi2_dut.xn) v(i2_outp) v(i2_outn) v(xi2_dut.vcmfb)

.control
echo "loop_stability: differential drive"
run

* impedance matrix of the differential loop between summing nodes and outputs
let z11 = (v(xa.xp) - v(xa.xn)) / 1u
let z21 = (v(oap) - v(oan)) / 1u
let z12 = (v(xb.xp) - v(xb.xn)) / 1u
let z22 = (v(obp) - v(obn)) / 1u

* return ratio of the forward transconductance, taken as y21 - y12
* because the passive network around it is reciprocal
let dz = z11 * z22 - z12 * z21
let y11 = z22 / dz
let y12 = -z12 / dz
let y21 = -z21 / dz
let y22 = z11 / dz
let tdm = (y21 - y12) * (-y12) / (y11 * y22 - y12 * y12)
let pdm = 180 / pi * cph(tdm)
meas ac fdm when vdb(tdm)=0 fall=1
meas ac phdm find pdm at=fdm
meas ac tdm0 find vdb(tdm) at=1e3
let pm_deg = 180 + phdm
let fdm_mhz = fdm / 1e6
print tdm0 fdm_mhz
print pm_deg

echo "loop_stability: common-mode drive"
alter @ia1[acmag] = 0
alter @ia2[acmag] = 0
alter @ia3[acmag] = 1u
alter @io2[acmag] = 0
alter @io3[acmag] = 1u
run

* impedance matrix of the common-mode loop between vcmfb and the outputs
let z11 = v(xa.vcmfb) / 1u
let z21 = (v(oap) + v(oan)) / 2 / 1u
let z12 = v(xb.vcmfb) / 2u
let z22 = (v(obp) + v(obn)) / 2 / 2u
let dz = z11 * z22 - z12 * z21
let y11 = z22 / dz
let y12 = -z12 / dz
let y21 = -z21 / dz
let y22 = z11 / dz
let tcm = (y21 - y12) * (-y12) / (y11 * y22 - y12 * y12)
let pcm = 180 / pi * cph(tcm)
meas ac fcm when vdb(tcm)=0 fall=1
meas ac phcm find pcm at=fcm
meas ac tcm0 find vdb(tcm) at=1e3
let cm_pm_deg = 180 + phcm
let fcm_mhz = fcm / 1e6
print tcm0 fcm_mhz
print cm_pm_deg

echo "int2"

* Differential drive at the summing nodes, then at the outputs
* Each analysis starts from an empty plot, so a failed one leaves no vectors behind and voids the figures.
alter ii2_xp acmag=0.5
alter ii2_xn acmag=0.5
setplot new
ac dec 40 10k 10g
set i2_run1 = $curplot
let i2_xx = v(xi2_dut.xp) - v(xi2_dut.xn)
let i2_ox = v(i2_outp) - v(i2_outn)
alter ii2_xp acmag=0
alter ii2_xn acmag=0
alter ii2_op acmag=0.5
alter ii2_on acmag=0.5
setplot new
ac dec 40 10k 10g
set i2_run2 = $curplot
let i2_xo = v(xi2_dut.xp) - v(xi2_dut.xn)
let i2_oo = v(i2_outp) - v(i2_outn)

* Common-mode drive at the outputs, then at vcmfb
alter ii2_on acmag=0
alter ii2_oc acmag=0.5
setplot new
ac dec 40 10k 10g
set i2_run3 = $curplot
let i2_mm = (v(i2_outp) + v(i2_outn)) / 2
let i2_fm = v(xi2_dut.vcmfb)
alter ii2_op acmag=0
alter ii2_oc acmag=0
alter ii2_fb acmag=1
setplot new
ac dec 40 10k 10g
let i2_mf = (v(i2_outp) + v(i2_outn)) / 2
let i2_ff = v(xi2_dut.vcmfb)

* Return ratio of the non-reciprocal coupling between the two nodes
* The capacitors couple both ways alike, so the excess of one transfer over the other is the OTA's own.
let i2_xo = {$i2_run2}.i2_xo
let i2_t = (i2_xo - {$i2_run1}.i2_ox) * i2_xo / ({$i2_run1}.i2_xx * {$i2_run2}.i2_oo - i2_xo * i2_xo)
let i2_fm = {$i2_run3}.i2_fm
let i2_tcm = (i2_fm - i2_mf) * i2_fm / (i2_ff * {$i2_run3}.i2_mm - i2_fm * i2_fm)
let i2_tmag = mag(i2_t)
let i2_tph = cph(i2_t) * 180 / pi
let i2_cmag = mag(i2_tcm)
let i2_cph = cph(i2_tcm) * 180 / pi

* Phase margins at the last point above unity loop gain, interpolated in log magnitude
let pm_deg = 0
let cm_pm_deg = 0
let i2_k = mean(i2_tmag ge 1) * length(i2_tmag) - 1
if i2_k ge 0 and i2_k lt length(i2_tmag) - 1
  let i2_a = ln(i2_tmag[$&i2_k])
  let i2_b = ln(i2_tmag[$&i2_k + 1])
  let i2_ph = i2_tph[$&i2_k] + (i2_tph[$&i2_k + 1] - i2_tph[$&i2_k]) * i2_a / (i2_a - i2_b)
  let pm_deg = 180 + i2_ph - 360 * floor((180 + i2_ph) / 360)
end
let i2_k = mean(i2_cmag ge 1) * length(i2_cmag) - 1
if i2_k ge 0 and i2_k lt length(i2_cmag) - 1
  let i2_a = ln(i2_cmag[$&i2_k])
  let i2_b = ln(i2_cmag[$&i2_k + 1])
  let i2_ph = i2_cph[$&i2_k] + (i2_cph[$&i2_k + 1] - i2_cph[$&i2_k]) * i2_a / (i2_a - i2_b)
  let cm_pm_deg = 180 + i2_ph - 360 * floor((180 + i2_ph) / 360)
end
print pm_deg
print cm_pm_deg
.endc
.end
