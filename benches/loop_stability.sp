* Differential and common-mode loop gain of both integrators in both clock phases
.param lbig=1g

* supplies
vdd vdd 0 {vdd}
vrh vrefh 0 {vrefh}
vrl vrefl 0 {vrefl}
vin vin 0 {vdd/2}
xbias vdd 0 ib1 ib2 bias
xbias1 vdd 0 ib3 ib4 bias

* int1 in phi2 with d = +1 at code 16, two copies a and b
xa vdd 0 vin vin vrefh vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 vdd ib1 oap oan int1
xb vdd 0 vin vin vrefh vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 vdd ib2 obp obn int1

* int1 in phi1, two copies c and d, each loaded by int2's sampling branch: its
* switch and Cs2 (10 units of 4.03 um) to the common mode
xc vdd 0 vin vin vrefh vrefl vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 0 0 vdd ib3 ocp ocn int1
xd vdd 0 vin vin vrefh vrefl vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 0 0 vdd ib4 odp odn int1
xscpn ocp vdd scp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xscpp ocp 0 scp vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xcscp scp vcm2 cap_cmim w=4.03u l=4.03u m=10
xscnn ocn vdd scn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xscnp ocn 0 scn vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xcscn scn vcm2 cap_cmim w=4.03u l=4.03u m=10
xsdpn odp vdd sdp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsdpp odp 0 sdp vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xcsdp sdp vcm2 cap_cmim w=4.03u l=4.03u m=10
xsdnn odn vdd sdn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsdnp odn 0 sdn vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xcsdn sdn vcm2 cap_cmim w=4.03u l=4.03u m=10

* DC fixture through 1 GH inductors, which open in AC. The summing nodes
* follow the outputs, offset by vcmx - vcm (vdd/6), and a clamped servo
* sets vcmfb.
vfa1 fa1 oap {vdd/6}
vfa2 fa2 oan {vdd/6}
vfb1 fb1 obp {vdd/6}
vfb2 fb2 obn {vdd/6}
vfc1 fc1 ocp {vdd/6}
vfc2 fc2 ocn {vdd/6}
vfd1 fd1 odp {vdd/6}
vfd2 fd2 odn {vdd/6}
lfa1 fa1 xa.xp {lbig}
lfa2 fa2 xa.xn {lbig}
lfb1 fb1 xb.xp {lbig}
lfb2 fb2 xb.xn {lbig}
lfc1 fc1 xc.xp {lbig}
lfc2 fc2 xc.xn {lbig}
lfd1 fd1 xd.xp {lbig}
lfd2 fd2 xd.xn {lbig}
bsa sa 0 v=max(0, min(0.8, v(xa.vbn)+20*(0.5*(v(oap)+v(oan))-v(xa.vcm))))
bsb sb 0 v=max(0, min(0.8, v(xb.vbn)+20*(0.5*(v(obp)+v(obn))-v(xb.vcm))))
bsc sc 0 v=max(0, min(0.8, v(xc.vbn)+20*(0.5*(v(ocp)+v(ocn))-v(xc.vcm))))
bsd sd 0 v=max(0, min(0.8, v(xd.vbn)+20*(0.5*(v(odp)+v(odn))-v(xd.vcm))))
lsa sa xa.vcmfb {lbig}
lsb sb xb.vcmfb {lbig}
lsc sc xc.vcmfb {lbig}
lsd sd xd.vcmfb {lbig}

* int1's phi1 loads float in phi2. Inductors hold them at the outputs of a and b,
* which is the charge they carry into phi2, so the operating point stays defined when cold.
lla1 oap xa.lp {lbig}
lla2 oan xa.ln {lbig}
llb1 obp xb.lp {lbig}
llb2 obn xb.ln {lbig}

vcm2 vcm2 0 {vdd/2}

* int2 wiring on the outputs of a and b
xcw1 oap 0 cparasitic c=5f
xcw2 oan 0 cparasitic c=5f
xcw3 obp 0 cparasitic c=5f
xcw4 obn 0 cparasitic c=5f
xcw5 ocp 0 cparasitic c=5f
xcw6 ocn 0 cparasitic c=5f
xcw7 odp 0 cparasitic c=5f
xcw8 odn 0 cparasitic c=5f

* current drive of copies a and c at the summing nodes and at vcmfb, of b and d
* at the outputs, differential in the first run and common mode in the second
ia1 0 xa.xp dc 0 ac 1u
ia2 xa.xn 0 dc 0 ac 1u
ia3 0 xa.vcmfb dc 0 ac 0
io1 0 obp dc 0 ac 1u
io2 obn 0 dc 0 ac 1u
io3 0 obn dc 0 ac 0
ic1 0 xc.xp dc 0 ac 1u
ic2 xc.xn 0 dc 0 ac 1u
ic3 0 xc.vcmfb dc 0 ac 0
id1 0 odp dc 0 ac 1u
id2 odn 0 dc 0 ac 1u
id3 0 odn dc 0 ac 0

.ac dec 40 1k 10g

* int2 with its own bias cell; its clock phases are sources, set per phase below

* Supplies and references
vi2_refh i2_vrefh 0 {vrefh}
vi2_refl i2_vrefl 0 {vrefl}
vi2_inp i2_inp 0 {vdd/2}
vi2_inn i2_inn 0 {vdd/2}
.param ph2=1
vi2_p1 i2_p1 0 {vdd*(1-ph2)}
vi2_p1b i2_p1b 0 {vdd*ph2}
vi2_p2 i2_p2 0 {vdd*ph2}
vi2_p2b i2_p2b 0 {vdd*(1-ph2)}

* Bias cell, ib1 into a diode load
xi2_bias vdd 0 i2_ib1 i2_ib2 bias
xmi2_ib1 i2_ib1 i2_ib1 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1

* Switches held in one phase with d = +1
xi2_dut vdd 0 i2_inp i2_inn i2_vrefh i2_vrefl i2_p1 i2_p1b i2_p1 i2_p1b i2_p2 i2_p2b i2_p2 i2_p2b
+ i2_p2 i2_p2b 0 vdd 0 i2_ib2 i2_outp i2_outn int2

* Comparator input load
xci2_lp i2_outp 0 cap_cmim w=3u l=3u m=1
xci2_ln i2_outn 0 cap_cmim w=3u l=3u m=1

* DC closure, open above a few hertz
* The inductors stand in for the charge that Ci2 and the CMFB caps hold in steady operation.
li2_dp i2_outp xi2_dut.xp 1e6
li2_dn i2_outn xi2_dut.xn 1e6
ei2_cmfb i2_cmfb 0 vol='(v(i2_outp)+v(i2_outn))/2-v(xi2_dut.vcm)+v(xi2_dut.vbn)'
li2_cmfb i2_cmfb xi2_dut.vcmfb 1e6

* int2's phi1 loads float in phi2, so inductors hold them at the outputs
li2_lp i2_outp xi2_dut.lp 1e6
li2_ln i2_outn xi2_dut.ln 1e6

* Test currents at the summing nodes, the outputs and vcmfb
ii2_xp 0 xi2_dut.xp dc 0 ac 0
ii2_xn xi2_dut.xn 0 dc 0 ac 0
ii2_op 0 i2_outp dc 0 ac 0
ii2_on i2_outn 0 dc 0 ac 0
ii2_oc 0 i2_outn dc 0 ac 0
ii2_fb 0 xi2_dut.vcmfb dc 0 ac 0

.save v(oap) v(oan) v(obp) v(obn) v(xa.xp) v(xa.xn) v(xb.xp) v(xb.xn) v(xa.vcmfb) v(xb.vcmfb)
+ v(ocp) v(ocn) v(odp) v(odn) v(xc.xp) v(xc.xn) v(xd.xp) v(xd.xn) v(xc.vcmfb) v(xd.vcmfb)
+ v(xi2_dut.xp) v(xi2_dut.xn) v(i2_outp) v(i2_outn) v(xi2_dut.vcmfb)

.control

* Every margin starts void and is set only by an analysis that ran.
* Vectors of one plot are not visible from the next, so margins are carried as variables.
set pm_i1p2 = 0
set pm_i1p1 = 0
set pm_i2p2 = 0
set pm_i2p1 = 0
set cm_i1p2 = 0
set cm_i1p1 = 0
set cm_i2p2 = 0
set cm_i2p1 = 0

echo "loop_stability: int1, differential drive, phi2 (a, b) and phi1 (c, d)"
setplot new
run

* return ratio of the forward transconductance, taken as y21 - y12
* because the passive network around it is reciprocal
foreach pair 1 2
  if $pair = 1
    let z11 = (v(xa.xp) - v(xa.xn)) / 1u
    let z21 = (v(oap) - v(oan)) / 1u
    let z12 = (v(xb.xp) - v(xb.xn)) / 1u
    let z22 = (v(obp) - v(obn)) / 1u
  else
    let z11 = (v(xc.xp) - v(xc.xn)) / 1u
    let z21 = (v(ocp) - v(ocn)) / 1u
    let z12 = (v(xd.xp) - v(xd.xn)) / 1u
    let z22 = (v(odp) - v(odn)) / 1u
  end
  let dz = z11 * z22 - z12 * z21
  let y11 = z22 / dz
  let y12 = -z12 / dz
  let y21 = -z21 / dz
  let y22 = z11 / dz
  let tl = (y21 - y12) * (-y12) / (y11 * y22 - y12 * y12)
  let tmag = mag(tl)
  let tph = cph(tl) * 180 / pi
  let k = mean(tmag ge 1) * length(tmag) - 1
  let pm = 0
  if k ge 0 and k lt length(tmag) - 1
    let a = ln(tmag[$&k])
    let b = ln(tmag[$&k + 1])
    let ph = tph[$&k] + (tph[$&k + 1] - tph[$&k]) * a / (a - b)
    let pm = 180 + ph - 360 * floor((180 + ph) / 360)
  end
  let t0_db = db(tmag[0])
  print t0_db
  if $pair = 1
    set pm_i1p2 = $&pm
  else
    set pm_i1p1 = $&pm
  end
end

echo "loop_stability: int1, common-mode drive, phi2 (a, b) and phi1 (c, d)"
alter @ia1[acmag] = 0
alter @ia2[acmag] = 0
alter @ia3[acmag] = 1u
alter @io2[acmag] = 0
alter @io3[acmag] = 1u
alter @ic1[acmag] = 0
alter @ic2[acmag] = 0
alter @ic3[acmag] = 1u
alter @id2[acmag] = 0
alter @id3[acmag] = 1u
setplot new
run

* impedance matrix of the common-mode loop between vcmfb and the outputs
foreach pair 1 2
  if $pair = 1
    let z11 = v(xa.vcmfb) / 1u
    let z21 = (v(oap) + v(oan)) / 2 / 1u
    let z12 = v(xb.vcmfb) / 2u
    let z22 = (v(obp) + v(obn)) / 2 / 2u
  else
    let z11 = v(xc.vcmfb) / 1u
    let z21 = (v(ocp) + v(ocn)) / 2 / 1u
    let z12 = v(xd.vcmfb) / 2u
    let z22 = (v(odp) + v(odn)) / 2 / 2u
  end
  let dz = z11 * z22 - z12 * z21
  let y11 = z22 / dz
  let y12 = -z12 / dz
  let y21 = -z21 / dz
  let y22 = z11 / dz
  let tl = (y21 - y12) * (-y12) / (y11 * y22 - y12 * y12)
  let tmag = mag(tl)
  let tph = cph(tl) * 180 / pi
  let k = mean(tmag ge 1) * length(tmag) - 1
  let pm = 0
  if k ge 0 and k lt length(tmag) - 1
    let a = ln(tmag[$&k])
    let b = ln(tmag[$&k + 1])
    let ph = tph[$&k] + (tph[$&k + 1] - tph[$&k]) * a / (a - b)
    let pm = 180 + ph - 360 * floor((180 + ph) / 360)
  end
  if $pair = 1
    set cm_i1p2 = $&pm
  else
    set cm_i1p1 = $&pm
  end
end

* int2: phi2, then phi1 with Ci2 alone as feedback
foreach phase 2 1
  echo "loop_stability: int2, phi$phase"
  if $phase = 1
    alterparam ph2=0
    reset
  end

  * Differential drive at the summing nodes, then at the outputs
  alter ii2_xp acmag=0.5
  alter ii2_xn acmag=0.5
  alter ii2_op acmag=0
  alter ii2_on acmag=0
  alter ii2_oc acmag=0
  alter ii2_fb acmag=0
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
  let pm = 0
  let cm = 0
  let i2_k = mean(i2_tmag ge 1) * length(i2_tmag) - 1
  if i2_k ge 0 and i2_k lt length(i2_tmag) - 1
    let i2_a = ln(i2_tmag[$&i2_k])
    let i2_b = ln(i2_tmag[$&i2_k + 1])
    let i2_ph = i2_tph[$&i2_k] + (i2_tph[$&i2_k + 1] - i2_tph[$&i2_k]) * i2_a / (i2_a - i2_b)
    let pm = 180 + i2_ph - 360 * floor((180 + i2_ph) / 360)
  end
  let i2_k = mean(i2_cmag ge 1) * length(i2_cmag) - 1
  if i2_k ge 0 and i2_k lt length(i2_cmag) - 1
    let i2_a = ln(i2_cmag[$&i2_k])
    let i2_b = ln(i2_cmag[$&i2_k + 1])
    let i2_ph = i2_cph[$&i2_k] + (i2_cph[$&i2_k + 1] - i2_cph[$&i2_k]) * i2_a / (i2_a - i2_b)
    let cm = 180 + i2_ph - 360 * floor((180 + i2_ph) / 360)
  end
  if $phase = 2
    set pm_i2p2 = $&pm
    set cm_i2p2 = $&cm
  else
    set pm_i2p1 = $&pm
    set cm_i2p1 = $&cm
  end
end

* every margin, then the worst of each kind
let pm_int1_phi2 = $pm_i1p2
let pm_int1_phi1 = $pm_i1p1
let pm_int2_phi2 = $pm_i2p2
let pm_int2_phi1 = $pm_i2p1
let cm_int1_phi2 = $cm_i1p2
let cm_int1_phi1 = $cm_i1p1
let cm_int2_phi2 = $cm_i2p2
let cm_int2_phi1 = $cm_i2p1
print pm_int1_phi2 pm_int1_phi1 pm_int2_phi2 pm_int2_phi1
print cm_int1_phi2 cm_int1_phi1 cm_int2_phi2 cm_int2_phi1
let pm_all = vector(4)
let pm_all[0] = pm_int1_phi2
let pm_all[1] = pm_int1_phi1
let pm_all[2] = pm_int2_phi2
let pm_all[3] = pm_int2_phi1
let cm_all = vector(4)
let cm_all[0] = cm_int1_phi2
let cm_all[1] = cm_int1_phi1
let cm_all[2] = cm_int2_phi2
let cm_all[3] = cm_int2_phi1
let pm_deg = vecmin(pm_all)
let cm_pm_deg = vecmin(cm_all)
print pm_deg
print cm_pm_deg
.endc
.end
