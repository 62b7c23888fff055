* Differential and common-mode loop gain of both integrators in both clock phases
.param lbig=1g

* supplies
* int1's copies run from vdd1 and int2's from vdd2. Every reference and held level
* follows its own supply, so a part whose supply is set to zero sits at zero.
vdd1 vdd1 0 {vdd}
erh vrefh 0 vdd1 0 {vrefh/vdd}
erl vrefl 0 vdd1 0 {vrefl/vdd}
ein vin 0 vdd1 0 0.5
* each int1 copy takes int1's output (ib1) of a bias cell of its own; ib2 of these cells
* runs into a node of its own
xbias vdd1 0 ib1 i1d_1 bias
xbias1 vdd1 0 ib2 i1d_2 bias
xbias2 vdd1 0 ib3 i1d_3 bias
xbias3 vdd1 0 ib4 i1d_4 bias

* int1 in phi2 with d = +1 at code 16, two copies a and b
xa vdd1 0 vin vin vrefh vrefl 0 vdd1 0 vdd1 vdd1 0 vdd1 0 vdd1 0 0 vdd1 0 0 0 0 0 vdd1 ib1 oap oan int1
xb vdd1 0 vin vin vrefh vrefl 0 vdd1 0 vdd1 vdd1 0 vdd1 0 vdd1 0 0 vdd1 0 0 0 0 0 vdd1 ib2 obp obn int1

* int1 in phi1, two copies c and d, each loaded by int2's sampling branch: its
* switch and Cs2 (10 units of 4.03 um) to the common mode
xc vdd1 0 vin vin vrefh vrefl vdd1 0 vdd1 0 0 vdd1 0 vdd1 0 vdd1 0 vdd1 0 0 0 0 0 vdd1 ib3 ocp ocn int1
xd vdd1 0 vin vin vrefh vrefl vdd1 0 vdd1 0 0 vdd1 0 vdd1 0 vdd1 0 vdd1 0 0 0 0 0 vdd1 ib4 odp odn int1
xscpn ocp vdd1 scp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xscpp ocp 0 scp vdd1 sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xcscp scp vcm2 cap_cmim w=4.03u l=4.03u m=10
xscnn ocn vdd1 scn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xscnp ocn 0 scn vdd1 sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xcscn scn vcm2 cap_cmim w=4.03u l=4.03u m=10
xsdpn odp vdd1 sdp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsdpp odp 0 sdp vdd1 sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xcsdp sdp vcm2 cap_cmim w=4.03u l=4.03u m=10
xsdnn odn vdd1 sdn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xsdnp odn 0 sdn vdd1 sg13_lv_pmos w=8u l=0.13u ng=1 m=1
xcsdn sdn vcm2 cap_cmim w=4.03u l=4.03u m=10

* DC fixture through 1 GH inductors, which open in AC. The summing nodes
* follow the outputs, offset by vcmx - vcm (vdd/6), and a clamped servo
* sets vcmfb.
efa1 fa1 oap vdd1 0 {1/6}
efa2 fa2 oan vdd1 0 {1/6}
efb1 fb1 obp vdd1 0 {1/6}
efb2 fb2 obn vdd1 0 {1/6}
efc1 fc1 ocp vdd1 0 {1/6}
efc2 fc2 ocn vdd1 0 {1/6}
efd1 fd1 odp vdd1 0 {1/6}
efd2 fd2 odn vdd1 0 {1/6}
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

ecm2 vcm2 0 vdd1 0 0.5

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

* Start Newton with int1's outputs at their common mode and its summing nodes at vcmx
* Without a start, int1's operating point failed in all three methods (gmin, source
* stepping, transient) at ff_hot, -40 C, 1.26 V once int1's bias was 8 % higher.
.nodeset v(oap)={vdd/2} v(oan)={vdd/2} v(obp)={vdd/2} v(obn)={vdd/2}
.nodeset v(ocp)={vdd/2} v(ocn)={vdd/2} v(odp)={vdd/2} v(odn)={vdd/2}
.nodeset v(xa.xp)={2*vdd/3} v(xa.xn)={2*vdd/3} v(xb.xp)={2*vdd/3} v(xb.xn)={2*vdd/3}
.nodeset v(xc.xp)={2*vdd/3} v(xc.xn)={2*vdd/3} v(xd.xp)={2*vdd/3} v(xd.xn)={2*vdd/3}

* int2 in eight copies, four held in phi2 and four in phi1, each fed from int2's output (ib2)
* of a bias cell of its own. In each phase copy x is driven at the summing nodes,
* copy o at the outputs, copy m at the outputs in common mode and copy f at vcmfb.
vdd2 vdd2 0 {vdd}
ei2_refh i2_vrefh 0 vdd2 0 {vrefh/vdd}
ei2_refl i2_vrefl 0 vdd2 0 {vrefl/vdd}
ei2_inp i2_inp 0 vdd2 0 0.5
ei2_inn i2_inn 0 vdd2 0 0.5
xi2b_2x vdd2 0 i2d_2x i2_ib_2x bias
xi2b_2o vdd2 0 i2d_2o i2_ib_2o bias
xi2b_2m vdd2 0 i2d_2m i2_ib_2m bias
xi2b_2f vdd2 0 i2d_2f i2_ib_2f bias
xi2b_1x vdd2 0 i2d_1x i2_ib_1x bias
xi2b_1o vdd2 0 i2d_1o i2_ib_1o bias
xi2b_1m vdd2 0 i2d_1m i2_ib_1m bias
xi2b_1f vdd2 0 i2d_1f i2_ib_1f bias

* phi2 with d = +1
xi2_2x vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl 0 vdd2 0 vdd2 vdd2 0 vdd2 0 vdd2 0 0 vdd2 0
+ i2_ib_2x i2_2xp i2_2xn int2
xi2_2o vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl 0 vdd2 0 vdd2 vdd2 0 vdd2 0 vdd2 0 0 vdd2 0
+ i2_ib_2o i2_2op i2_2on int2
xi2_2m vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl 0 vdd2 0 vdd2 vdd2 0 vdd2 0 vdd2 0 0 vdd2 0
+ i2_ib_2m i2_2mp i2_2mn int2
xi2_2f vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl 0 vdd2 0 vdd2 vdd2 0 vdd2 0 vdd2 0 0 vdd2 0
+ i2_ib_2f i2_2fp i2_2fn int2

* phi1, with Ci2 alone as feedback
xi2_1x vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl vdd2 0 vdd2 0 0 vdd2 0 vdd2 0 vdd2 0 vdd2 0
+ i2_ib_1x i2_1xp i2_1xn int2
xi2_1o vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl vdd2 0 vdd2 0 0 vdd2 0 vdd2 0 vdd2 0 vdd2 0
+ i2_ib_1o i2_1op i2_1on int2
xi2_1m vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl vdd2 0 vdd2 0 0 vdd2 0 vdd2 0 vdd2 0 vdd2 0
+ i2_ib_1m i2_1mp i2_1mn int2
xi2_1f vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl vdd2 0 vdd2 0 0 vdd2 0 vdd2 0 vdd2 0 vdd2 0
+ i2_ib_1f i2_1fp i2_1fn int2

* comparator input load
xci2_2xp i2_2xp 0 cap_cmim w=3u l=3u m=1
xci2_2xn i2_2xn 0 cap_cmim w=3u l=3u m=1
xci2_2op i2_2op 0 cap_cmim w=3u l=3u m=1
xci2_2on i2_2on 0 cap_cmim w=3u l=3u m=1
xci2_2mp i2_2mp 0 cap_cmim w=3u l=3u m=1
xci2_2mn i2_2mn 0 cap_cmim w=3u l=3u m=1
xci2_2fp i2_2fp 0 cap_cmim w=3u l=3u m=1
xci2_2fn i2_2fn 0 cap_cmim w=3u l=3u m=1
xci2_1xp i2_1xp 0 cap_cmim w=3u l=3u m=1
xci2_1xn i2_1xn 0 cap_cmim w=3u l=3u m=1
xci2_1op i2_1op 0 cap_cmim w=3u l=3u m=1
xci2_1on i2_1on 0 cap_cmim w=3u l=3u m=1
xci2_1mp i2_1mp 0 cap_cmim w=3u l=3u m=1
xci2_1mn i2_1mn 0 cap_cmim w=3u l=3u m=1
xci2_1fp i2_1fp 0 cap_cmim w=3u l=3u m=1
xci2_1fn i2_1fn 0 cap_cmim w=3u l=3u m=1

* DC closure, open above a few hertz
* The inductors stand in for the charge that Ci2 and the CMFB caps hold in steady operation.
li2_2xdp i2_2xp xi2_2x.xp 1e6
li2_2xdn i2_2xn xi2_2x.xn 1e6
ei2_2xcm i2_2xcm 0 vol='(v(i2_2xp)+v(i2_2xn))/2-v(xi2_2x.vcm)+v(xi2_2x.vbn)'
li2_2xcm i2_2xcm xi2_2x.vcmfb 1e6
li2_2odp i2_2op xi2_2o.xp 1e6
li2_2odn i2_2on xi2_2o.xn 1e6
ei2_2ocm i2_2ocm 0 vol='(v(i2_2op)+v(i2_2on))/2-v(xi2_2o.vcm)+v(xi2_2o.vbn)'
li2_2ocm i2_2ocm xi2_2o.vcmfb 1e6
li2_2mdp i2_2mp xi2_2m.xp 1e6
li2_2mdn i2_2mn xi2_2m.xn 1e6
ei2_2mcm i2_2mcm 0 vol='(v(i2_2mp)+v(i2_2mn))/2-v(xi2_2m.vcm)+v(xi2_2m.vbn)'
li2_2mcm i2_2mcm xi2_2m.vcmfb 1e6
li2_2fdp i2_2fp xi2_2f.xp 1e6
li2_2fdn i2_2fn xi2_2f.xn 1e6
ei2_2fcm i2_2fcm 0 vol='(v(i2_2fp)+v(i2_2fn))/2-v(xi2_2f.vcm)+v(xi2_2f.vbn)'
li2_2fcm i2_2fcm xi2_2f.vcmfb 1e6
li2_1xdp i2_1xp xi2_1x.xp 1e6
li2_1xdn i2_1xn xi2_1x.xn 1e6
ei2_1xcm i2_1xcm 0 vol='(v(i2_1xp)+v(i2_1xn))/2-v(xi2_1x.vcm)+v(xi2_1x.vbn)'
li2_1xcm i2_1xcm xi2_1x.vcmfb 1e6
li2_1odp i2_1op xi2_1o.xp 1e6
li2_1odn i2_1on xi2_1o.xn 1e6
ei2_1ocm i2_1ocm 0 vol='(v(i2_1op)+v(i2_1on))/2-v(xi2_1o.vcm)+v(xi2_1o.vbn)'
li2_1ocm i2_1ocm xi2_1o.vcmfb 1e6
li2_1mdp i2_1mp xi2_1m.xp 1e6
li2_1mdn i2_1mn xi2_1m.xn 1e6
ei2_1mcm i2_1mcm 0 vol='(v(i2_1mp)+v(i2_1mn))/2-v(xi2_1m.vcm)+v(xi2_1m.vbn)'
li2_1mcm i2_1mcm xi2_1m.vcmfb 1e6
li2_1fdp i2_1fp xi2_1f.xp 1e6
li2_1fdn i2_1fn xi2_1f.xn 1e6
ei2_1fcm i2_1fcm 0 vol='(v(i2_1fp)+v(i2_1fn))/2-v(xi2_1f.vcm)+v(xi2_1f.vbn)'
li2_1fcm i2_1fcm xi2_1f.vcmfb 1e6

* int2's phi1 loads float in phi2, so inductors hold them at the outputs
li2_2xlp i2_2xp xi2_2x.lp 1e6
li2_2xln i2_2xn xi2_2x.ln 1e6
li2_2olp i2_2op xi2_2o.lp 1e6
li2_2oln i2_2on xi2_2o.ln 1e6
li2_2mlp i2_2mp xi2_2m.lp 1e6
li2_2mln i2_2mn xi2_2m.ln 1e6
li2_2flp i2_2fp xi2_2f.lp 1e6
li2_2fln i2_2fn xi2_2f.ln 1e6
li2_1xlp i2_1xp xi2_1x.lp 1e6
li2_1xln i2_1xn xi2_1x.ln 1e6
li2_1olp i2_1op xi2_1o.lp 1e6
li2_1oln i2_1on xi2_1o.ln 1e6
li2_1mlp i2_1mp xi2_1m.lp 1e6
li2_1mln i2_1mn xi2_1m.ln 1e6
li2_1flp i2_1fp xi2_1f.lp 1e6
li2_1fln i2_1fn xi2_1f.ln 1e6

* test currents at the summing nodes, the outputs, the outputs in common mode and vcmfb
ii2_2xp 0 xi2_2x.xp dc 0 ac 0.5
ii2_2xn xi2_2x.xn 0 dc 0 ac 0.5
ii2_2op 0 i2_2op dc 0 ac 0.5
ii2_2on i2_2on 0 dc 0 ac 0.5
ii2_2mp 0 i2_2mp dc 0 ac 0.5
ii2_2mn 0 i2_2mn dc 0 ac 0.5
ii2_2ff 0 xi2_2f.vcmfb dc 0 ac 1
ii2_1xp 0 xi2_1x.xp dc 0 ac 0.5
ii2_1xn xi2_1x.xn 0 dc 0 ac 0.5
ii2_1op 0 i2_1op dc 0 ac 0.5
ii2_1on i2_1on 0 dc 0 ac 0.5
ii2_1mp 0 i2_1mp dc 0 ac 0.5
ii2_1mn 0 i2_1mn dc 0 ac 0.5
ii2_1ff 0 xi2_1f.vcmfb dc 0 ac 1

.save v(vdd1) v(oap) v(oan) v(obp) v(obn) v(xa.xp) v(xa.xn) v(xb.xp) v(xb.xn) v(xa.vcmfb) v(xb.vcmfb)
+ v(ocp) v(ocn) v(odp) v(odn) v(xc.xp) v(xc.xn) v(xd.xp) v(xd.xn) v(xc.vcmfb) v(xd.vcmfb)
+ v(xi2_2x.xp) v(xi2_2x.xn) v(i2_2xp) v(i2_2xn) v(xi2_2o.xp) v(xi2_2o.xn) v(i2_2op) v(i2_2on)
+ v(i2_2mp) v(i2_2mn) v(xi2_2m.vcmfb) v(i2_2fp) v(i2_2fn) v(xi2_2f.vcmfb)
+ v(xi2_1x.xp) v(xi2_1x.xn) v(i2_1xp) v(i2_1xn) v(xi2_1o.xp) v(xi2_1o.xn) v(i2_1op) v(i2_1on)
+ v(i2_1mp) v(i2_1mn) v(xi2_1m.vcmfb) v(i2_1fp) v(i2_1fn) v(xi2_1f.vcmfb)
+ v(xa.vcm) v(xb.vcm) v(xc.vcm) v(xd.vcm)
+ v(xi2_2x.vcm) v(xi2_2o.vcm) v(xi2_2m.vcm) v(xi2_2f.vcm) v(xi2_1x.vcm) v(xi2_1o.vcm) v(xi2_1m.vcm) v(xi2_1f.vcm)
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

* int1 alone, with int2 unpowered
* Both in one circuit made each operating point several times slower than the two apart,
* since gmin stepping then walks the whole matrix. An unpowered part solves at once.
* Each AC analysis keeps its operating point as a plot of its own, which the checks read.
option keepopinfo
alter vdd2 dc = 0
echo "loop_stability: int1, differential drive, phi2 (a, b) and phi1 (c, d)"
setplot new
run
set dm_plot = $curplot

* Find the operating point of this analysis, the plot made just before it
set prev = none
set op_plot = none
foreach plot_name $plots
  strcmp same $plot_name $curplot
  if $same = 0
    set op_plot = $prev
  end
  set prev = $plot_name
end

* Void the margins when an output or the common-mode loop left its place
setplot $op_plot
set supply = $&v(vdd1)
let oc_i1 = vector(4)
let oc_i1[0] = (v(oap) + v(oan)) / 2 - v(xa.vcm)
let oc_i1[1] = (v(obp) + v(obn)) / 2 - v(xb.vcm)
let oc_i1[2] = (v(ocp) + v(ocn)) / 2 - v(xc.vcm)
let oc_i1[3] = (v(odp) + v(odn)) / 2 - v(xd.vcm)
let od_i1 = vector(4)
let od_i1[0] = v(oap) - v(oan)
let od_i1[1] = v(obp) - v(obn)
let od_i1[2] = v(ocp) - v(ocn)
let od_i1[3] = v(odp) - v(odn)
let oc_worst_mv = 1e3 * vecmax(abs(oc_i1))
let od_worst_mv = 1e3 * vecmax(abs(od_i1))
print oc_worst_mv od_worst_mv
let i1_placed = oc_worst_mv lt 50 and od_worst_mv lt 10
set i1_ok = $&i1_placed
setplot $dm_plot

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

if $i1_ok = 0
  echo "int1 output left its common mode, margins void"
  set pm_i1p2 = 0
  set pm_i1p1 = 0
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

if $i1_ok = 0
  set cm_i1p2 = 0
  set cm_i1p1 = 0
end

* int2 alone, with int1 unpowered
alter vdd1 dc = 0
alter vdd2 dc = $supply
echo "loop_stability: int2, AC"
setplot new
ac dec 40 10k 10g
set i2_plot = $curplot
set prev = none
set op_plot = none
foreach plot_name $plots
  strcmp same $plot_name $curplot
  if $same = 0
    set op_plot = $prev
  end
  set prev = $plot_name
end
setplot $op_plot
let oc_i2 = vector(8)
let od_i2 = vector(8)
let i2_index = 0
foreach i2_copy 2x 2o 2m 2f 1x 1o 1m 1f
  let oc_i2[i2_index] = (v(i2_{$i2_copy}p) + v(i2_{$i2_copy}n)) / 2 - v(xi2_{$i2_copy}.vcm)
  let od_i2[i2_index] = v(i2_{$i2_copy}p) - v(i2_{$i2_copy}n)
  let i2_index = i2_index + 1
end
let i2_oc_worst_mv = 1e3 * vecmax(abs(oc_i2))
let i2_od_worst_mv = 1e3 * vecmax(abs(od_i2))
print i2_oc_worst_mv i2_od_worst_mv
let i2_placed = i2_oc_worst_mv lt 100 and i2_od_worst_mv lt 10
set i2_ok = $&i2_placed
setplot $i2_plot

* Return ratio of the non-reciprocal coupling between the two nodes
* The capacitors couple both ways alike, so the excess of one transfer over the other is the OTA's own.
foreach phase 2 1
  echo "loop_stability: int2, phi$phase"
  let i2_xx = v(xi2_{$phase}x.xp) - v(xi2_{$phase}x.xn)
  let i2_ox = v(i2_{$phase}xp) - v(i2_{$phase}xn)
  let i2_xo = v(xi2_{$phase}o.xp) - v(xi2_{$phase}o.xn)
  let i2_oo = v(i2_{$phase}op) - v(i2_{$phase}on)
  let i2_mm = (v(i2_{$phase}mp) + v(i2_{$phase}mn)) / 2
  let i2_fm = v(xi2_{$phase}m.vcmfb)
  let i2_mf = (v(i2_{$phase}fp) + v(i2_{$phase}fn)) / 2
  let i2_ff = v(xi2_{$phase}f.vcmfb)
  let i2_t = (i2_xo - i2_ox) * i2_xo / (i2_xx * i2_oo - i2_xo * i2_xo)
  let i2_tcm = (i2_fm - i2_mf) * i2_fm / (i2_ff * i2_mm - i2_fm * i2_fm)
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
  if $i2_ok = 0
    echo "int2 output left its common mode, margins void"
    let pm = 0
    let cm = 0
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

* Report the run's processor time
shell sh $ROOT/benches/cputime.sh
.endc
.end
