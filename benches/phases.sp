* phases: non-overlap of the two clock phases

* Clock with 100 ps edges
* Supply ramps up, so the non-overlap loop starts from a defined state
vsupply vdd 0 pwl(0 0 2n {vdd})
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 24.9n 50n)
rclock clock_source clk 50
vd d_source 0 pwl(0 0 10n 0 10.1n {vdd} 130n {vdd} 130.1n 0)
rd d_source d 1k

xdut vdd 0 clk d p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb strobe phases

* Switch gates of both integrators, about 150 fF a line
xl1 p1 0 cap_cmim w=10u l=10u
xl2 p1b 0 cap_cmim w=10u l=10u
xl3 p1d 0 cap_cmim w=10u l=10u
xl4 p1db 0 cap_cmim w=10u l=10u
xl5 p2 0 cap_cmim w=10u l=10u
xl6 p2b 0 cap_cmim w=10u l=10u
xl7 p2d 0 cap_cmim w=10u l=10u
xl8 p2db 0 cap_cmim w=10u l=10u
xl9 dacp 0 cap_cmim w=7u l=7u
xl10 dacpb 0 cap_cmim w=7u l=7u
xl11 dacn 0 cap_cmim w=7u l=7u
xl12 dacnb 0 cap_cmim w=7u l=7u
xl13 strobe 0 cap_cmim w=4u l=4u

.tran 10p 160n
.save v(p1) v(p1d) v(p2) v(p2d) v(dacp) v(dacn) v(strobe) v(clk)

* Measure each gap between one phase's last fall and the other's first rise
.meas tran p2d_fall when v(p2d)={vdd/2} fall=1 td=95n
.meas tran dacp_fall when v(dacp)={vdd/2} fall=1 td=95n
.meas tran p1_rise when v(p1)={vdd/2} rise=1 td=95n
.meas tran p1_fall when v(p1)={vdd/2} fall=1 td=110n
.meas tran p1d_fall when v(p1d)={vdd/2} fall=1 td=110n
.meas tran p2_rise when v(p2)={vdd/2} rise=1 td=110n
.meas tran strobe_rise when v(strobe)={vdd/2} rise=1 td=95n
.meas tran gap12 param='(p2_rise-p1d_fall)*1e9'
.meas tran gap21 param='(p1_rise-p2d_fall)*1e9'
.meas tran gap_dac param='(p1_rise-dacp_fall)*1e9'
.meas tran nonoverlap_ns param='min(min(gap12,gap21),gap_dac)'
.meas tran phi1_ns param='(p1_fall-p1_rise)*1e9'
.meas tran strobe_lead_ns param='(p1_rise-strobe_rise)*1e9'
.end
