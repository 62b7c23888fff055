* int1 OTA gain with the output held at +-0.45 V differential
.param hold=0.225

* supplies
vdd vdd 0 {vdd}
vrh vrefh 0 {vrefh}
vrl vrefl 0 {vrefl}
vin vin 0 {vdd/2}
xbias vdd 0 ib1 ib2 bias

* two copies held in phi2 with d = +1 at code 16, output held high and low
xhi vdd 0 vin vin vrefh vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 vdd ib1 ohp ohn int1
xlo vdd 0 vin vin vrefh vrefl 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 vdd ib2 olp oln int1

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

* int2 wiring on the outputs
xcw1 ohp 0 cparasitic c=5f
xcw2 ohn 0 cparasitic c=5f
xcw3 olp 0 cparasitic c=5f
xcw4 oln 0 cparasitic c=5f

* differential AC drive of the summing nodes
vac acp 0 dc 0 ac 0.5
eac acn 0 acp 0 -1
cih1 acp xhi.xp 1
cih2 acn xhi.xn 1
cil1 acp xlo.xp 1
cil2 acn xlo.xn 1

.save v(ohp) v(ohn) v(olp) v(oln) v(xhi.xp) v(xhi.xn) v(xlo.xp) v(xlo.xn)
.ac dec 5 1 10

.control
echo "ota_gain: operating points at +-0.45 V"
op
let out_hi_v = v(ohp) - v(ohn)
let out_lo_v = v(olp) - v(oln)
print out_hi_v out_lo_v
echo "ota_gain: AC at 1 Hz"
run

* gain at 1 Hz, the worse of the two held levels
let a_hi_db = db(abs(v(ohp) - v(ohn))[0] / abs(v(xhi.xp) - v(xhi.xn))[0])
let a_lo_db = db(abs(v(olp) - v(oln))[0] / abs(v(xlo.xp) - v(xlo.xn))[0])
let a0_db = a_hi_db
if a_lo_db lt a_hi_db
  let a0_db = a_lo_db
end
print a_hi_db a_lo_db
print a0_db
.endc
.end
