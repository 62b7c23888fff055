* phases: non-overlap of the two clock phases

* Clock with 100 ps edges
* Supply ramps up, so the non-overlap loop starts from a defined state
vsupply vdd 0 pwl(0 0 2n {vdd})
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 24.9n 50n)
rclock clock_source clk 50
* d changes 2 ns into phi1, as the latch does after the strobe: dacn, dacp, dacn
vd d_source 0 pwl(0 0 54n 0 54.1n {vdd} 104n {vdd} 104.1n 0)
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

.tran 10p 170n
.save v(vdd) v(p1) v(p1d) v(p2) v(p2d) v(dacp) v(dacn) v(strobe) v(clk)

.control
echo "phases: transient, d changes 2 ns into phi1 at 54 and 104 ns"
run

* Threshold at half the settled supply
let vsup = v(vdd)[length(v(vdd)) - 1]
let half = vsup / 2

* Measure each gap between one phase's last fall and the other's first rise
* phi2 to phi1 with dacp, then phi1 to phi2, then phi2 to phi1 with dacn
meas tran p1d_fall0 when v(p1d)=$&half fall=1 td=60n
meas tran dacp_rise when v(dacp)=$&half rise=1 td=60n
meas tran p2_fall when v(p2)=$&half fall=1 td=95n
meas tran p2d_fall when v(p2d)=$&half fall=1 td=95n
meas tran dacp_fall when v(dacp)=$&half fall=1 td=95n
meas tran p1_rise when v(p1)=$&half rise=1 td=95n
meas tran p1_fall when v(p1)=$&half fall=1 td=110n
meas tran p1d_fall when v(p1d)=$&half fall=1 td=110n
meas tran p2_rise when v(p2)=$&half rise=1 td=110n
meas tran dacn_rise when v(dacn)=$&half rise=1 td=110n
meas tran p2d_fall2 when v(p2d)=$&half fall=1 td=145n
meas tran dacn_fall when v(dacn)=$&half fall=1 td=145n
meas tran p1_rise2 when v(p1)=$&half rise=1 td=145n
meas tran strobe_rise when v(strobe)=$&half rise=1 td=95n

let gap12 = (p2_rise - p1d_fall) * 1e9
let gap21a = (p1_rise - p2d_fall) * 1e9
let gap21b = (p1_rise2 - p2d_fall2) * 1e9
let gap_dacp_a = (p1_rise - dacp_fall) * 1e9
let gap_dacp_b = (dacp_rise - p1d_fall0) * 1e9
let gap_dacn_a = (p1_rise2 - dacn_fall) * 1e9
let gap_dacn_b = (dacn_rise - p1d_fall) * 1e9
compose gaps values $&gap12 $&gap21a $&gap21b $&gap_dacp_a $&gap_dacp_b $&gap_dacn_a $&gap_dacn_b
let nonoverlap_ns = vecmin(gaps)
let phi1_ns = (p1_fall - p1_rise) * 1e9
let strobe_lead_ns = (p1_rise - strobe_rise) * 1e9

* DAC select opens after the top plates, as the bottom plates do
let dac_lag_ns = (dacp_fall - p2_fall) * 1e9
let bottom_lag_ns = (p2d_fall - p2_fall) * 1e9
print gap12 gap21a gap21b gap_dacp_a gap_dacp_b gap_dacn_a gap_dacn_b
print nonoverlap_ns phi1_ns strobe_lead_ns dac_lag_ns bottom_lag_ns

* Report the run's processor time
shell sh $ROOT/benches/cputime.sh
.endc
.end
