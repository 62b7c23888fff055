* north-pulse modulator top

.subckt northpulse vdd vss vinp vinn vrefh vrefl clk pwm test_en rst trim0 trim1 trim2 trim3 trim4 dout

* Keep this instance order. The trim bench places the same cells in the same order,
* so a mismatch seed draws the same values for int1 in both decks.
xint1 vdd vss sample_p sample_n vrefh vrefl p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ rst trim0 trim1 trim2 trim3 trim4 ib1 x1p x1n int1
xbias vdd vss ib1 ib2 bias
xswitch vdd vss vinp vinn vrefh vrefl pwm test_en sample_p sample_n pwm_switch
xphases vdd vss clk d p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb strobe phases
xint2 vdd vss x1p x1n vrefh vrefl p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ rst ib2 x2p x2n int2
xcomparator vdd vss x2p x2n strobe rst d db comparator

* Output driver
xdout dout d vdd vss sg13g2_buf_2

* Reference decoupling, 10 pF each
xdecouple_h vrefh vss cap_cmim w=80u l=80u
xdecouple_l vrefl vss cap_cmim w=80u l=80u

* Supply decoupling, 20 pF, for the phase drivers' edges
xdecouple_vdd vdd vss cap_cmim w=115u l=115u

.ends northpulse
