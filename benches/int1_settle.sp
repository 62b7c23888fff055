* int1 settling of a full-scale step
.param tr=0.15n per=50n

* supplies
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
vrh vrefh 0 {vrefh}
vrl vrefl 0 {vrefl}

* bias cell, with a diode like int2's on ib2
xbias vdd 0 ib1 ib2 bias
xmib2 ib2 ib2 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1

* input at +FS through 20 ohm
vip sip 0 {vrefh}
vin sin 0 {vrefl}
xrip sip inp 0 rppd w=10e-6 l=0.5e-6 m=1 b=0
xrin sin inn 0 rppd w=10e-6 l=0.5e-6 m=1 b=0

* phases through 100 ohm, phi1 at t = 0, d = -1 in every phi2
vp1 sp1 0 pulse({vdd} 0 23.85n {tr} {tr} 26.85n {per})
vp1b sp1b 0 pulse(0 {vdd} 23.85n {tr} {tr} 26.85n {per})
vp1d sp1d 0 pulse({vdd} 0 24.6n {tr} {tr} 26.1n {per})
vp1db sp1db 0 pulse(0 {vdd} 24.6n {tr} {tr} 26.1n {per})
vp2 sp2 0 pulse(0 {vdd} 26n {tr} {tr} 22.85n {per})
vp2b sp2b 0 pulse({vdd} 0 26n {tr} {tr} 22.85n {per})
vp2d sp2d 0 pulse(0 {vdd} 26n {tr} {tr} 23.6n {per})
vp2db sp2db 0 pulse({vdd} 0 26n {tr} {tr} 23.6n {per})
vdn sdn 0 pulse(0 {vdd} 26n {tr} {tr} 23.6n {per})
vdnb sdnb 0 pulse({vdd} 0 26n {tr} {tr} 23.6n {per})
vdp sdp 0 0
vdpb sdpb 0 {vdd}
vrst srst 0 pwl(0 {vdd} 60n {vdd} {60n+tr} 0)
xr1 sp1 p1 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr2 sp1b p1b 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr3 sp1d p1d 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr4 sp1db p1db 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr5 sp2 p2 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr6 sp2b p2b 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr7 sp2d p2d 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr8 sp2db p2db 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr9 sdp dacp 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr10 sdpb dacpb 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr11 sdn dacn 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr12 sdnb dacnb 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xr13 srst rst 0 rppd w=2e-6 l=0.5e-6 m=1 b=0

* device under test at trim code 16
xdut vddi 0 inp inn vrefh vrefl p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb rst
+ 0 0 0 0 vdd ib1 outp outn int1

* int2 sampling input, connected in phi1 only
vcm2 scm2 0 {vdd/2}
xrcm2 scm2 cm2 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xml1 outp p1d l1 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xml2 outp p1db l1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xml3 outn p1d l2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xml4 outn p1db l2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xml5 l1 p2d l2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xml6 l1 p2db l2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xcl1 cm2 l1 cap_cmim w=12.6u l=12.6u m=1
xcl2 cm2 l2 cap_cmim w=12.6u l=12.6u m=1
xcc2 cm2 0 cap_cmim w=25.8u l=25.8u m=1
xcw1 outp 0 cparasitic c=5f
xcw2 outn 0 cparasitic c=5f

.save v(outp) v(outn) v(p2) v(vdd) i(vddi)
.tran 0.02n 126n 0 0.02n

.control
echo "int1_settle: transient, reset released at 60 ns"
run

* step and settling window of the first phi2 after reset
let half = v(vdd)[0] / 2
meas tran tp2 when v(p2)=$&half rise=2
let vd = v(outp) - v(outn)
meas tran vstart find vd at=76n
meas tran vfinal find vd at=98.8n
meas tran iavg avg i(vddi) from=76n to=126n

* last excursion beyond 0.1 % of the step
let tol = 0.001 * abs(vfinal - vstart)
let inside = (time ge tp2) * (time le 98.8e-9)
let outside = abs(vd - vfinal) gt tol
let tlast = vecmax(outside * inside * time)
let settle_ns = (tlast - tp2) * 1e9
if abs(vfinal - vstart) lt 0.05
  echo "step too small, settling void"
  let settle_ns = 999
end
let step_mv = (vfinal - vstart) * 1e3
let int1_idd_ua = -iavg * 1e6
print step_mv int1_idd_ua
print settle_ns
.endc
.end
