* pwm_switch: settling of a test-mode transition into int1's sampling capacitors

* Supply, references and inputs through 20 ohm
vsupply vdd 0 {vdd}
vrefh_source refh_source 0 {vrefh}
rrefh refh_source vrefh 20
vrefl_source refl_source 0 {vrefl}
rrefl refl_source vrefl 20
vinp_source inp_source 0 {(vrefh+vrefl)/2}
rinp inp_source vinp 20
vinn_source inn_source 0 {(vrefh+vrefl)/2}
rinn inn_source vinn 20

* pwm toggles with 100 ps edges through a kit buffer, test mode on
vpwm pwm_source 0 pulse(0 {vdd} 10n 100p 100p 50n 100n)
xpwm pwm pwm_source vdd 0 sg13g2_buf_1
vtest test_en 0 {vdd}

xdut vdd 0 vinp vinn vrefh vrefl pwm test_en outp outn pwm_switch

* int1's sampling capacitors and their bottom-plate switches
xcsp outp 0 cap_cmim w=23.9u l=23.9u
xcsn outn 0 cap_cmim w=23.9u l=23.9u

.tran 10p 110n
.save v(outp) v(outn) v(pwm)

* Settle to 0.01 % of the 1 V differential step, 50 uV a side, after each pwm edge
.meas tran rise_edge when v(pwm)={vdd/2} rise=1
.meas tran fall_edge when v(pwm)={vdd/2} fall=1
.meas tran p_high when v(outp)={vrefh-50u} rise=1
.meas tran n_low when v(outn)={vrefl+50u} fall=1
.meas tran p_low when v(outp)={vrefl+50u} fall=1 td=55n
.meas tran n_high when v(outn)={vrefh-50u} rise=1 td=55n
.meas tran settle_ns param='max(max(p_high,n_low)-rise_edge,max(p_low,n_high)-fall_edge)*1e9'
.end
