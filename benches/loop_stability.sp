* int1 differential and common-mode loop gain in phi2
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

.save v(oap) v(oan) v(obp) v(obn) v(xa.xp) v(xa.xn) v(xb.xp) v(xb.xn) v(xa.vcmfb) v(xb.vcmfb)
.ac dec 40 1k 10g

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
.endc
.end
