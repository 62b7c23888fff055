* OTA gain of both integrators with the output held at +-0.45 V and +-0.5 V differential
.param hold=0.225 hold2=0.25

* supplies
* int1's copies run from vdd1 and int2's from vdd2, each with its own references and held levels
vdd1 vdd1 0 {vdd}
erh vrefh 0 vdd1 0 {vrefh/vdd}
erl vrefl 0 vdd1 0 {vrefl/vdd}
ein vin 0 vdd1 0 0.5
* each int1 copy takes int1's output (ib1) of a bias cell of its own; ib2 of these cells
* runs into a node of its own, as in the int2 copies below
xbias vdd1 0 ib1 i1d_1 bias
xbias1 vdd1 0 ib2 i1d_2 bias

* two copies held in phi2 with d = +1 at code 16, output held high and low
xhi vdd1 0 vin vin vrefh vrefl 0 vdd1 0 vdd1 vdd1 0 vdd1 0 vdd1 0 0 vdd1 0 0 0 0 0 vdd1 ib1 ohp ohn int1
xlo vdd1 0 vin vin vrefh vrefl 0 vdd1 0 vdd1 vdd1 0 vdd1 0 vdd1 0 0 vdd1 0 0 0 0 0 vdd1 ib2 olp oln int1

* two more at +-0.5 V, the largest swing of the modulator records with margin
xbias2 vdd1 0 ib3 i1d_3 bias
xbias3 vdd1 0 ib4 i1d_4 bias
xhi2 vdd1 0 vin vin vrefh vrefl 0 vdd1 0 vdd1 vdd1 0 vdd1 0 vdd1 0 0 vdd1 0 0 0 0 0 vdd1 ib3 ohp2 ohn2 int1
xlo2 vdd1 0 vin vin vrefh vrefl 0 vdd1 0 vdd1 vdd1 0 vdd1 0 vdd1 0 0 vdd1 0 0 0 0 0 vdd1 ib4 olp2 oln2 int1

* DC fixture through 1 GH inductors, which open in AC. The summing nodes
* follow the outputs, offset by the held level and by vcmx - vcm (vdd/6),
* and a clamped servo sets vcmfb.
efh1 ohp ahp vdd1 0 {hold/vdd-1/6}
efh2 ahn ohn vdd1 0 {hold/vdd+1/6}
lfh1 ahp xhi.xp 1g
lfh2 ahn xhi.xn 1g
efl1 alp olp vdd1 0 {hold/vdd+1/6}
efl2 oln aln vdd1 0 {hold/vdd-1/6}
lfl1 alp xlo.xp 1g
lfl2 aln xlo.xn 1g
bsh sh 0 v=max(0, min(0.8, v(xhi.vbn)+20*(0.5*(v(ohp)+v(ohn))-v(xhi.vcm))))
bsl sl 0 v=max(0, min(0.8, v(xlo.vbn)+20*(0.5*(v(olp)+v(oln))-v(xlo.vcm))))
lsh sh xhi.vcmfb 1g
lsl sl xlo.vcmfb 1g
egh1 ohp2 bhp vdd1 0 {hold2/vdd-1/6}
egh2 bhn ohn2 vdd1 0 {hold2/vdd+1/6}
lgh1 bhp xhi2.xp 1g
lgh2 bhn xhi2.xn 1g
egl1 blp olp2 vdd1 0 {hold2/vdd+1/6}
egl2 oln2 bln vdd1 0 {hold2/vdd-1/6}
lgl1 blp xlo2.xp 1g
lgl2 bln xlo2.xn 1g
bsh2 sh2 0 v=max(0, min(0.8, v(xhi2.vbn)+20*(0.5*(v(ohp2)+v(ohn2))-v(xhi2.vcm))))
bsl2 sl2 0 v=max(0, min(0.8, v(xlo2.vbn)+20*(0.5*(v(olp2)+v(oln2))-v(xlo2.vcm))))
lsh2 sh2 xhi2.vcmfb 1g
lsl2 sl2 xlo2.vcmfb 1g

* int1's phi1 loads float in phi2. Inductors hold them at the outputs, which is
* the charge they carry into phi2, so the operating point stays defined when cold.
llh1 ohp xhi.lp 1g
llh2 ohn xhi.ln 1g
lll1 olp xlo.lp 1g
lll2 oln xlo.ln 1g
llh3 ohp2 xhi2.lp 1g
llh4 ohn2 xhi2.ln 1g
lll3 olp2 xlo2.lp 1g
lll4 oln2 xlo2.ln 1g

* int2 wiring on the outputs
xcw1 ohp 0 cparasitic c=5f
xcw2 ohn 0 cparasitic c=5f
xcw3 olp 0 cparasitic c=5f
xcw4 oln 0 cparasitic c=5f
xcw5 ohp2 0 cparasitic c=5f
xcw6 ohn2 0 cparasitic c=5f
xcw7 olp2 0 cparasitic c=5f
xcw8 oln2 0 cparasitic c=5f

* differential AC drive of the summing nodes
vac acp 0 dc 0 ac 0.5
eac acn 0 acp 0 -1
cih1 acp xhi.xp 1
cih2 acn xhi.xn 1
cil1 acp xlo.xp 1
cil2 acn xlo.xn 1
cih3 acp xhi2.xp 1
cih4 acn xhi2.xn 1
cil3 acp xlo2.xp 1
cil4 acn xlo2.xn 1

* int2, four copies held in phi2 with d = +1, each with its own bias cell
vdd2 vdd2 0 {vdd}
ei2_refh i2_vrefh 0 vdd2 0 {vrefh/vdd}
ei2_refl i2_vrefl 0 vdd2 0 {vrefl/vdd}
ei2_inp i2_inp 0 vdd2 0 0.5
ei2_inn i2_inn 0 vdd2 0 0.5
xi2b_hi vdd2 0 i2d_hi i2_ib_hi bias
xi2b_lo vdd2 0 i2d_lo i2_ib_lo bias
xi2b_hi2 vdd2 0 i2d_hi2 i2_ib_hi2 bias
xi2b_lo2 vdd2 0 i2d_lo2 i2_ib_lo2 bias
xmi2d_hi i2d_hi i2d_hi vdd2 vdd2 sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xmi2d_lo i2d_lo i2d_lo vdd2 vdd2 sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xmi2d_hi2 i2d_hi2 i2d_hi2 vdd2 vdd2 sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xmi2d_lo2 i2d_lo2 i2d_lo2 vdd2 vdd2 sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xi2_hi vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl 0 vdd2 0 vdd2 vdd2 0 vdd2 0 vdd2 0 0 vdd2 0
+ i2_ib_hi i2_hp i2_hn int2
xi2_lo vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl 0 vdd2 0 vdd2 vdd2 0 vdd2 0 vdd2 0 0 vdd2 0
+ i2_ib_lo i2_lp i2_ln int2
xi2_hi2 vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl 0 vdd2 0 vdd2 vdd2 0 vdd2 0 vdd2 0 0 vdd2 0
+ i2_ib_hi2 i2_hp2 i2_hn2 int2
xi2_lo2 vdd2 0 i2_inp i2_inn i2_vrefh i2_vrefl 0 vdd2 0 vdd2 vdd2 0 vdd2 0 vdd2 0 0 vdd2 0
+ i2_ib_lo2 i2_lp2 i2_ln2 int2

* comparator input load
xci2_1 i2_hp 0 cap_cmim w=3u l=3u m=1
xci2_2 i2_hn 0 cap_cmim w=3u l=3u m=1
xci2_3 i2_lp 0 cap_cmim w=3u l=3u m=1
xci2_4 i2_ln 0 cap_cmim w=3u l=3u m=1
xci2_5 i2_hp2 0 cap_cmim w=3u l=3u m=1
xci2_6 i2_hn2 0 cap_cmim w=3u l=3u m=1
xci2_7 i2_lp2 0 cap_cmim w=3u l=3u m=1
xci2_8 i2_ln2 0 cap_cmim w=3u l=3u m=1

* int2's phi1 loads float in phi2, so inductors hold them at the outputs
li2_l1 i2_hp xi2_hi.lp 1e6
li2_l2 i2_hn xi2_hi.ln 1e6
li2_l3 i2_lp xi2_lo.lp 1e6
li2_l4 i2_ln xi2_lo.ln 1e6
li2_l5 i2_hp2 xi2_hi2.lp 1e6
li2_l6 i2_hn2 xi2_hi2.ln 1e6
li2_l7 i2_lp2 xi2_lo2.lp 1e6
li2_l8 i2_ln2 xi2_lo2.ln 1e6

* DC closure with the output offset by the held level, and the AC drive
* The CMFB level follows the steady-state charge of its caps, so vcmfb sits at the output common mode less (vcm - vbn).
ei2_h1 i2_hp i2_gh1 vdd2 0 {hold/vdd}
vi2_h1 i2_gh1 i2_fh1 dc 0 ac 0.5
ei2_h2 i2_fh2 i2_gh2 vdd2 0 {hold/vdd}
vi2_h2 i2_gh2 i2_hn dc 0 ac 0.5
li2_h1 i2_fh1 xi2_hi.xp 1e6
li2_h2 i2_fh2 xi2_hi.xn 1e6
ei2_cmh i2_sh 0 vol='(v(i2_hp)+v(i2_hn))/2-v(xi2_hi.vcm)+v(xi2_hi.vbn)'
li2_cmh i2_sh xi2_hi.vcmfb 1e6
ei2_l1 i2_lp i2_gl1 vdd2 0 {-hold/vdd}
vi2_l1 i2_gl1 i2_fl1 dc 0 ac 0.5
ei2_l2 i2_fl2 i2_gl2 vdd2 0 {-hold/vdd}
vi2_l2 i2_gl2 i2_ln dc 0 ac 0.5
li2_l1f i2_fl1 xi2_lo.xp 1e6
li2_l2f i2_fl2 xi2_lo.xn 1e6
ei2_cml i2_sl 0 vol='(v(i2_lp)+v(i2_ln))/2-v(xi2_lo.vcm)+v(xi2_lo.vbn)'
li2_cml i2_sl xi2_lo.vcmfb 1e6
ei2_h3 i2_hp2 i2_gh3 vdd2 0 {hold2/vdd}
vi2_h3 i2_gh3 i2_fh3 dc 0 ac 0.5
ei2_h4 i2_fh4 i2_gh4 vdd2 0 {hold2/vdd}
vi2_h4 i2_gh4 i2_hn2 dc 0 ac 0.5
li2_h3 i2_fh3 xi2_hi2.xp 1e6
li2_h4 i2_fh4 xi2_hi2.xn 1e6
ei2_cmh2 i2_sh2 0 vol='(v(i2_hp2)+v(i2_hn2))/2-v(xi2_hi2.vcm)+v(xi2_hi2.vbn)'
li2_cmh2 i2_sh2 xi2_hi2.vcmfb 1e6
ei2_l3 i2_lp2 i2_gl3 vdd2 0 {-hold2/vdd}
vi2_l3 i2_gl3 i2_fl3 dc 0 ac 0.5
ei2_l4 i2_fl4 i2_gl4 vdd2 0 {-hold2/vdd}
vi2_l4 i2_gl4 i2_ln2 dc 0 ac 0.5
li2_l3f i2_fl3 xi2_lo2.xp 1e6
li2_l4f i2_fl4 xi2_lo2.xn 1e6
ei2_cml2 i2_sl2 0 vol='(v(i2_lp2)+v(i2_ln2))/2-v(xi2_lo2.vcm)+v(xi2_lo2.vbn)'
li2_cml2 i2_sl2 xi2_lo2.vcmfb 1e6

* Start Newton at the held levels of both integrators
* Without a start int1's operating point fell back to a transient one at ff_hot, -40 C, 1.14 V,
* which never ends with 1 GH in the loop.
.nodeset v(ohp)={vdd/2+hold} v(ohn)={vdd/2-hold} v(olp)={vdd/2-hold} v(oln)={vdd/2+hold}
.nodeset v(ohp2)={vdd/2+hold2} v(ohn2)={vdd/2-hold2} v(olp2)={vdd/2-hold2} v(oln2)={vdd/2+hold2}
.nodeset v(xhi.xp)={2*vdd/3} v(xhi.xn)={2*vdd/3} v(xlo.xp)={2*vdd/3} v(xlo.xn)={2*vdd/3}
.nodeset v(xhi2.xp)={2*vdd/3} v(xhi2.xn)={2*vdd/3} v(xlo2.xp)={2*vdd/3} v(xlo2.xn)={2*vdd/3}
.nodeset v(i2_hp)={vdd/2+hold} v(i2_hn)={vdd/2-hold} v(i2_lp)={vdd/2-hold} v(i2_ln)={vdd/2+hold}
.nodeset v(i2_hp2)={vdd/2+hold2} v(i2_hn2)={vdd/2-hold2} v(i2_lp2)={vdd/2-hold2} v(i2_ln2)={vdd/2+hold2}
.nodeset v(xi2_hi.xp)={vdd/2} v(xi2_hi.xn)={vdd/2} v(xi2_lo.xp)={vdd/2} v(xi2_lo.xn)={vdd/2}
.nodeset v(xi2_hi2.xp)={vdd/2} v(xi2_hi2.xn)={vdd/2} v(xi2_lo2.xp)={vdd/2} v(xi2_lo2.xn)={vdd/2}

.save v(ohp) v(ohn) v(olp) v(oln) v(xhi.xp) v(xhi.xn) v(xlo.xp) v(xlo.xn) v(ohp2) v(ohn2) v(olp2) v(oln2)
+ v(xhi2.xp) v(xhi2.xn) v(xlo2.xp) v(xlo2.xn) v(i2_hp) v(i2_hn) v(i2_lp) v(i2_ln) v(i2_hp2) v(i2_hn2)
+ v(i2_lp2) v(i2_ln2) v(xi2_hi.xp) v(xi2_hi.xn) v(xi2_lo.xp) v(xi2_lo.xn) v(xi2_hi2.xp) v(xi2_hi2.xn)
+ v(xi2_lo2.xp) v(xi2_lo2.xn)

.control

* Solve both integrators in one operating point from their start values
* Solved apart, with the other part's supply at zero, the start values of the unpowered part
* held int2 off its levels at ss_cold, -40 C, 1.14 V, or int1 at the same point once int2 had
* start values too. The AC analysis keeps its operating point as a plot of its own, which the
* checks read.
option keepopinfo

* An analysis that fails leaves no plot, so each gain starts void in the constant plot.
setplot const
let a0_db = 0
echo "ota_gain: int1 and int2 at +-0.45 V and +-0.5 V, AC at 1 Hz"
setplot new
ac lin 1 1 1
set ac_plot = $curplot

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

* Check the held levels
setplot $op_plot
let out_hi_v = v(ohp) - v(ohn)
let out_lo_v = v(olp) - v(oln)
let out_hi2_v = v(ohp2) - v(ohn2)
let out_lo2_v = v(olp2) - v(oln2)
print out_hi_v out_lo_v out_hi2_v out_lo2_v
let held = abs(out_hi_v - 0.45) lt 0.01 and abs(out_lo_v + 0.45) lt 0.01 and abs(out_hi2_v - 0.5) lt 0.01 and abs(out_lo2_v + 0.5) lt 0.01
set held_ok = $&held

* gain of int1, the worst of the four held levels, void when an output missed its level
setplot $ac_plot
let a_hi_db = db(abs(v(ohp) - v(ohn)) / abs(v(xhi.xp) - v(xhi.xn)))
let a_lo_db = db(abs(v(olp) - v(oln)) / abs(v(xlo.xp) - v(xlo.xn)))
let a_hi2_db = db(abs(v(ohp2) - v(ohn2)) / abs(v(xhi2.xp) - v(xhi2.xn)))
let a_lo2_db = db(abs(v(olp2) - v(oln2)) / abs(v(xlo2.xp) - v(xlo2.xn)))
let a0_db = a_hi_db
if a_lo_db lt a0_db
  let a0_db = a_lo_db
end
if a_hi2_db lt a0_db
  let a0_db = a_hi2_db
end
if a_lo2_db lt a0_db
  let a0_db = a_lo2_db
end
if $held_ok = 0
  echo "int1 output missed its held level, gain void"
  let a0_db = 0
end
print a_hi_db a_lo_db a_hi2_db a_lo2_db
print a0_db

echo "int2"
echo "ota_gain: int2 at +-0.45 V and +-0.5 V, from the same analysis"

* Check the held levels
setplot $op_plot
let i2_hi_v = v(i2_hp) - v(i2_hn)
let i2_lo_v = v(i2_lp) - v(i2_ln)
let i2_hi2_v = v(i2_hp2) - v(i2_hn2)
let i2_lo2_v = v(i2_lp2) - v(i2_ln2)
print i2_hi_v i2_lo_v i2_hi2_v i2_lo2_v
let i2_held = abs(i2_hi_v - 0.45) lt 0.01 and abs(i2_lo_v + 0.45) lt 0.01 and abs(i2_hi2_v - 0.5) lt 0.01 and abs(i2_lo2_v + 0.5) lt 0.01
set i2_held_ok = $&i2_held

* gain of int2, the worst of the four held levels, void when an output missed its level
setplot $ac_plot
let i2_gain = vector(4)
let i2_gain[0] = mag((v(i2_hp) - v(i2_hn)) / (v(xi2_hi.xp) - v(xi2_hi.xn)))
let i2_gain[1] = mag((v(i2_lp) - v(i2_ln)) / (v(xi2_lo.xp) - v(xi2_lo.xn)))
let i2_gain[2] = mag((v(i2_hp2) - v(i2_hn2)) / (v(xi2_hi2.xp) - v(xi2_hi2.xn)))
let i2_gain[3] = mag((v(i2_lp2) - v(i2_ln2)) / (v(xi2_lo2.xp) - v(xi2_lo2.xn)))
let a0_db = 0
if vecmin(i2_gain) gt 1 and $i2_held_ok
  let a0_db = db(vecmin(i2_gain))
end
if $i2_held_ok = 0
  echo "int2 output missed its held level, gain void"
end
let i2_a_db = db(i2_gain)
print i2_a_db
print a0_db

* Report the run's processor time
shell sh $ROOT/benches/cputime.sh
.endc
.end
