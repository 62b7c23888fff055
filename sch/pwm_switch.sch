v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} 0 -60 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 940 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 40 0 0 {name=p2 lab=vinp}
C {ipin.sym} 0 100 0 0 {name=p3 lab=vinn}
C {ipin.sym} 0 60 0 0 {name=p4 lab=vrefh}
C {ipin.sym} 0 80 0 0 {name=p5 lab=vrefl}
C {ipin.sym} 0 880 0 0 {name=p6 lab=pwm}
C {ipin.sym} 0 500 0 0 {name=p7 lab=test_en}
C {opin.sym} 2300 360 0 0 {name=p8 lab=outp}
C {opin.sym} 2300 440 0 0 {name=p9 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=Mn_normal_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 200 0 1 {name=Mp_normal_p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 200 0 0 {name=Mn_normal_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1470 200 0 1 {name=Mp_normal_n l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 200 0 0 {name=Mn_high_p l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 790 200 0 1 {name=Mp_high_p l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 200 0 0 {name=Mn_high_n l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1810 200 0 1 {name=Mp_high_n l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 200 0 0 {name=Mn_low_p l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 200 0 1 {name=Mp_low_p l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 200 0 0 {name=Mn_low_n l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 200 0 1 {name=Mp_low_n l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 560 0 0 {name=xteb VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 450 560 0 0 {name=xte VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 270 660 0 0 {name=xhb VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 450 660 0 0 {name=xh VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 800 0 0 {name=xpwmb VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 470 780 0 0 {name=xlb VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 650 780 0 0 {name=xl VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 2050 400 0 0 {name=Cwoutp model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2200 480 0 0 {name=Cwoutn model=cparasitic C=15f spiceprefix=X}
N 0 940 2300 940 {}
N 270 170 270 150 {}
N 270 150 430 150 {}
N 430 150 430 170 {}
N 270 230 270 250 {}
N 270 250 430 250 {}
N 430 250 430 230 {}
N 350 40 350 150 {}
N 350 250 350 360 {}
N 610 170 610 150 {}
N 610 150 770 150 {}
N 770 150 770 170 {}
N 610 230 610 250 {}
N 610 250 770 250 {}
N 770 250 770 230 {}
N 690 60 690 150 {}
N 690 250 690 360 {}
N 950 170 950 150 {}
N 950 150 1110 150 {}
N 1110 150 1110 170 {}
N 950 230 950 250 {}
N 950 250 1110 250 {}
N 1110 250 1110 230 {}
N 1030 80 1030 150 {}
N 1030 250 1030 360 {}
N 1290 170 1290 150 {}
N 1290 150 1450 150 {}
N 1450 150 1450 170 {}
N 1290 230 1290 250 {}
N 1290 250 1450 250 {}
N 1450 250 1450 230 {}
N 1370 100 1370 150 {}
N 1370 250 1370 320 {}
N 1630 170 1630 150 {}
N 1630 150 1790 150 {}
N 1790 150 1790 170 {}
N 1630 230 1630 250 {}
N 1630 250 1790 250 {}
N 1790 250 1790 230 {}
N 1710 80 1710 150 {}
N 1710 250 1710 320 {}
N 1970 170 1970 150 {}
N 1970 150 2130 150 {}
N 2130 150 2130 170 {}
N 1970 230 1970 250 {}
N 1970 250 2130 250 {}
N 2130 250 2130 230 {}
N 2050 60 2050 150 {}
N 2050 250 2050 320 {}
N 0 40 350 40 {}
N 0 60 2050 60 {}
N 0 80 1710 80 {}
N 0 100 1370 100 {}
N 350 360 2300 360 {}
N 1370 320 2100 320 {}
N 2100 320 2100 440 {}
N 2100 440 2300 440 {}
N 2050 370 2050 360 {}
N 2050 430 2050 940 {}
N 2200 450 2200 440 {}
N 2200 510 2200 940 {}
N 0 500 150 500 {}
N 150 500 150 760 {}
N 150 760 410 760 {}
N 150 560 210 560 {}
N 150 640 210 640 {}
N 0 880 120 880 {}
N 120 880 120 680 {}
N 120 680 210 680 {}
N 120 800 210 800 {}
N 290 560 410 560 {}
N 330 660 410 660 {}
N 290 800 410 800 {}
N 530 780 610 780 {}
N 350 560 350 540 {}
N 350 540 760 540 {}
N 490 560 760 560 {}
N 490 660 760 660 {}
N 370 660 370 620 {}
N 370 620 760 620 {}
N 690 780 760 780 {}
N 570 780 570 720 {}
N 570 720 760 720 {}
C {lab_pin.sym} 2000 320 2 0 {name=l1 lab=outn}
C {lab_pin.sym} 760 540 2 0 {name=l2 lab=teb}
C {lab_pin.sym} 760 560 2 0 {name=l3 lab=te}
C {lab_pin.sym} 760 620 2 0 {name=l4 lab=hb}
C {lab_pin.sym} 760 660 2 0 {name=l5 lab=h}
C {lab_pin.sym} 760 720 2 0 {name=l6 lab=lb}
C {lab_pin.sym} 760 780 2 0 {name=l7 lab=l}
C {lab_pin.sym} 330 800 2 0 {name=l8 lab=pwmb}
C {lab_pin.sym} 230 200 0 0 {name=l9 lab=teb}
C {lab_pin.sym} 270 200 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 470 200 2 0 {name=l11 lab=te}
C {lab_pin.sym} 430 200 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1250 200 0 0 {name=l13 lab=teb}
C {lab_pin.sym} 1290 200 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 1490 200 2 0 {name=l15 lab=te}
C {lab_pin.sym} 1450 200 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 570 200 0 0 {name=l17 lab=h}
C {lab_pin.sym} 610 200 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 810 200 2 0 {name=l19 lab=hb}
C {lab_pin.sym} 770 200 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1590 200 0 0 {name=l21 lab=h}
C {lab_pin.sym} 1630 200 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 1830 200 2 0 {name=l23 lab=hb}
C {lab_pin.sym} 1790 200 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 910 200 0 0 {name=l25 lab=l}
C {lab_pin.sym} 950 200 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1150 200 2 0 {name=l27 lab=lb}
C {lab_pin.sym} 1110 200 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1930 200 0 0 {name=l29 lab=l}
C {lab_pin.sym} 1970 200 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 2170 200 2 0 {name=l31 lab=lb}
C {lab_pin.sym} 2130 200 0 0 {name=l32 lab=vdd}
T {test-mode TGs five times wider: in series with int1's top-plate switches they set the settling at ss, 1.14 V, -40 C} 400 385 0 0 0.2 0.2 {}
T {normal: vinp} 250 280 0 0 0.2 0.2 {}
T {test, pwm high: vrefh} 590 280 0 0 0.2 0.2 {}
T {test, pwm low: vrefl} 930 280 0 0 0.2 0.2 {}
T {normal: vinn} 1270 280 0 0 0.2 0.2 {}
T {test, pwm high: vrefl} 1610 280 0 0 0.2 0.2 {}
T {test, pwm low: vrefh} 1950 280 0 0 0.2 0.2 {}
T {wire to int1, about 150 um} 2060 540 0 0 0.2 0.2 {}
T {select gates from kit cells, complements one inverter apart} 210 460 0 0 0.2 0.2 {}
T {Input mux: vin in normal mode, vrefh/vrefl crossed by pwm in test mode} 0 -200 0 0 0.4 0.4 {}
