* OTA gain of both integrators with the output held at +-0.45 V and +-0.5 V differential
.param hold=0.225 hold2=0.25

* supplies
vdd vdd 0 {vdd}
vrh vrefh 0 {vrefh}
vrl vrefl 0 {vrefl}
vin vin 0 {vdd/2}
xbias vdd 0 ib1 ib2 bias

* two copies held in phi2 with d = +1 at code 16, output held high and low
xhi vdd 0 vin vin vrefh vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 vdd ib1 ohp ohn int1
xlo vdd 0 vin vin vrefh vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 vdd ib2 olp oln int1

* two more at +-0.5 V, the largest swing of the modulator records with margin
xbias2 vdd 0 ib3 ib4 bias
xhi2 vdd 0 vin vin vrefh vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 vdd ib3 ohp2 ohn2 int1
xlo2 vdd 0 vin vin vrefh vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 vdd ib4 olp2 oln2 int1

* DC fixture through 1 GH inductors, which open in AC. The summing nodes
* follow the outputs, offset by the held level and by vcmx - vcm (vdd/6),
* and a clamped servo sets vcmfb.
vfh1 ohp ahp {hold-vdd/6}
vfh2 ahn ohn {hold+vdd/6}
lfh1 ahp xhi.xp 1g
lfh2 ahn xhi.xn 1g
vfl1 alp olp {hold+vdd/6}
vfl2 oln aln {hold-vdd/6}
lfl1 alp xlo.xp 1g
lfl2 aln xlo.xn 1g
bsh sh 0 v=max(0, min(0.8, v(xhi.vbn)+20*(0.5*(v(ohp)+v(ohn))-v(xhi.vcm))))
bsl sl 0 v=max(0, min(0.8, v(xlo.vbn)+20*(0.5*(v(olp)+v(oln))-v(xlo.vcm))))
lsh sh xhi.vcmfb 1g
lsl sl xlo.vcmfb 1g
vgh1 ohp2 bhp {hold2-vdd/6}
vgh2 bhn ohn2 {hold2+vdd/6}
lgh1 bhp xhi2.xp 1g
lgh2 bhn xhi2.xn 1g
vgl1 blp olp2 {hold2+vdd/6}
vgl2 oln2 bln {hold2-vdd/6}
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

.ac dec 5 1 10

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

* int2's phi1 loads float in phi2, so inductors hold them at the outputs
li2_lp i2_outp xi2_dut.lp 1e6
li2_ln i2_outn xi2_dut.ln 1e6

* DC closure with the output offset by the held level
* The CMFB level follows the steady-state charge of its caps, so vcmfb sits at the output common mode less (vcm - vbn).
vi2_hp i2_outp i2_hp dc 0.225 ac 0.5
vi2_hn i2_hn i2_outn dc 0.225 ac 0.5
li2_dp i2_hp xi2_dut.xp 1e6
li2_dn i2_hn xi2_dut.xn 1e6
ei2_cmfb i2_cmfb 0 vol='(v(i2_outp)+v(i2_outn))/2-v(xi2_dut.vcm)+v(xi2_dut.vbn)'
li2_cmfb i2_cmfb xi2_dut.vcmfb 1e6

.save v(ohp) v(ohn) v(olp) v(oln) v(xhi.xp) v(xhi.xn) v(xlo.xp) v(xlo.xn) v(ohp2) v(ohn2) v(olp2) v(oln2) v(xhi2.xp) v(xhi2.xn) v(xlo2.xp) v(xlo2.xn) v(xi2_dut.xp) v(xi2_dut.xn) v(i2_outp) v(i2_outn)

.control
echo "ota_gain: operating points at +-0.45 V and +-0.5 V"
op
let out_hi_v = v(ohp) - v(ohn)
let out_lo_v = v(olp) - v(oln)
let out_hi2_v = v(ohp2) - v(ohn2)
let out_lo2_v = v(olp2) - v(oln2)
print out_hi_v out_lo_v out_hi2_v out_lo2_v
let held = abs(out_hi_v - 0.45) lt 0.01 and abs(out_lo_v + 0.45) lt 0.01 and abs(out_hi2_v - 0.5) lt 0.01 and abs(out_lo2_v + 0.5) lt 0.01
set held_ok = $&held
echo "ota_gain: AC at 1 Hz"
run

* gain at 1 Hz, the worst of the four held levels, void when an output missed its level
let a_hi_db = db(abs(v(ohp) - v(ohn))[0] / abs(v(xhi.xp) - v(xhi.xn))[0])
let a_lo_db = db(abs(v(olp) - v(oln))[0] / abs(v(xlo.xp) - v(xlo.xn))[0])
let a_hi2_db = db(abs(v(ohp2) - v(ohn2))[0] / abs(v(xhi2.xp) - v(xhi2.xn))[0])
let a_lo2_db = db(abs(v(olp2) - v(oln2))[0] / abs(v(xlo2.xp) - v(xlo2.xn))[0])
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

* Gain at 1 Hz, where the closure is a short, for each held level
* Each analysis starts from an empty plot, so a failed one leaves its entries at zero.
setplot const
let i2_gain = vector(4) * 0
let i2_vod = vector(4) * 0
let i2_index = 0
foreach i2_level 0.225 -0.225 0.25 -0.25
  alter vi2_hp dc = $i2_level
  alter vi2_hn dc = $i2_level
  setplot new
  ac lin 1 1 1
  let i2_vd = v(i2_outp) - v(i2_outn)
  let i2_vi = v(xi2_dut.xp) - v(xi2_dut.xn)
  let i2_gain[i2_index] = mag(i2_vd / i2_vi)
  setplot new
  op
  let i2_vod[i2_index] = v(i2_outp) - v(i2_outn)
  let i2_index = i2_index + 1
end

* Worst of the four, void when the output missed its level
let a0_db = 0
let i2_held = abs(i2_vod[0] - 0.45) lt 0.01 and abs(i2_vod[1] + 0.45) lt 0.01 and abs(i2_vod[2] - 0.5) lt 0.01 and abs(i2_vod[3] + 0.5) lt 0.01
if vecmin(i2_gain) gt 1 and i2_held
  let a0_db = db(vecmin(i2_gain))
end
let i2_a_db = db(i2_gain)
print i2_a_db
print a0_db
.endc
.end
