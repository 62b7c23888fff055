v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {Input mux: vin in normal mode, vrefh/vrefl crossed by pwm in test mode} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -40 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 -10 0 0 {name=p1 lab=vss}
C {ipin.sym} 100 -40 0 0 {name=p2 lab=vinp}
C {ipin.sym} 100 -10 0 0 {name=p3 lab=vinn}
C {ipin.sym} 200 -40 0 0 {name=p4 lab=vrefh}
C {ipin.sym} 200 -10 0 0 {name=p5 lab=vrefl}
C {ipin.sym} 300 -40 0 0 {name=p6 lab=pwm}
C {ipin.sym} 300 -10 0 0 {name=p7 lab=test_en}
C {opin.sym} 400 -40 0 0 {name=p8 lab=outp}
C {opin.sym} 400 -10 0 0 {name=p9 lab=outn}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=Mn_normal_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 2 0 {name=l1 lab=vinp}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=teb}
C {lab_pin.sym} 120 230 2 0 {name=l3 lab=outp}
C {lab_pin.sym} 120 200 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=Mp_normal_p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 2 0 {name=l5 lab=vinp}
C {lab_pin.sym} 230 200 0 0 {name=l6 lab=te}
C {lab_pin.sym} 270 230 2 0 {name=l7 lab=outp}
C {lab_pin.sym} 270 200 2 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=Mn_normal_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 2 0 {name=l9 lab=vinn}
C {lab_pin.sym} 480 200 0 0 {name=l10 lab=teb}
C {lab_pin.sym} 520 230 2 0 {name=l11 lab=outn}
C {lab_pin.sym} 520 200 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 200 0 0 {name=Mp_normal_n l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 170 2 0 {name=l13 lab=vinn}
C {lab_pin.sym} 630 200 0 0 {name=l14 lab=te}
C {lab_pin.sym} 670 230 2 0 {name=l15 lab=outn}
C {lab_pin.sym} 670 200 2 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=Mn_high_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 2 0 {name=l17 lab=vrefh}
C {lab_pin.sym} 80 400 0 0 {name=l18 lab=h}
C {lab_pin.sym} 120 430 2 0 {name=l19 lab=outp}
C {lab_pin.sym} 120 400 2 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 400 0 0 {name=Mp_high_p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 370 2 0 {name=l21 lab=vrefh}
C {lab_pin.sym} 230 400 0 0 {name=l22 lab=hb}
C {lab_pin.sym} 270 430 2 0 {name=l23 lab=outp}
C {lab_pin.sym} 270 400 2 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=Mn_high_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 2 0 {name=l25 lab=vrefl}
C {lab_pin.sym} 480 400 0 0 {name=l26 lab=h}
C {lab_pin.sym} 520 430 2 0 {name=l27 lab=outn}
C {lab_pin.sym} 520 400 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 400 0 0 {name=Mp_high_n l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 370 2 0 {name=l29 lab=vrefl}
C {lab_pin.sym} 630 400 0 0 {name=l30 lab=hb}
C {lab_pin.sym} 670 430 2 0 {name=l31 lab=outn}
C {lab_pin.sym} 670 400 2 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=Mn_low_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 2 0 {name=l33 lab=vrefl}
C {lab_pin.sym} 80 600 0 0 {name=l34 lab=l}
C {lab_pin.sym} 120 630 2 0 {name=l35 lab=outp}
C {lab_pin.sym} 120 600 2 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=Mp_low_p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 570 2 0 {name=l37 lab=vrefl}
C {lab_pin.sym} 230 600 0 0 {name=l38 lab=lb}
C {lab_pin.sym} 270 630 2 0 {name=l39 lab=outp}
C {lab_pin.sym} 270 600 2 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=Mn_low_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 2 0 {name=l41 lab=vrefh}
C {lab_pin.sym} 480 600 0 0 {name=l42 lab=l}
C {lab_pin.sym} 520 630 2 0 {name=l43 lab=outn}
C {lab_pin.sym} 520 600 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 600 0 0 {name=Mp_low_n l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 570 2 0 {name=l45 lab=vrefh}
C {lab_pin.sym} 630 600 0 0 {name=l46 lab=lb}
C {lab_pin.sym} 670 630 2 0 {name=l47 lab=outn}
C {lab_pin.sym} 670 600 2 0 {name=l48 lab=vdd}
T {TGs: 150 ohm with the 20 ohm source into 0.86 pF settles 0.01 % in under 3 ns} 100 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 200 0 0 {name=xteb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 200 0 0 {name=l49 lab=test_en}
C {lab_pin.sym} 1140 200 2 0 {name=l50 lab=teb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 300 0 0 {name=xte VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 300 0 0 {name=l51 lab=teb}
C {lab_pin.sym} 1140 300 2 0 {name=l52 lab=te}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 400 0 0 {name=xhb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 380 0 0 {name=l53 lab=test_en}
C {lab_pin.sym} 1040 420 0 0 {name=l54 lab=pwm}
C {lab_pin.sym} 1160 400 2 0 {name=l55 lab=hb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 500 0 0 {name=xh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 500 0 0 {name=l56 lab=hb}
C {lab_pin.sym} 1140 500 2 0 {name=l57 lab=h}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 600 0 0 {name=xpwmb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 600 0 0 {name=l58 lab=pwm}
C {lab_pin.sym} 1140 600 2 0 {name=l59 lab=pwmb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 700 0 0 {name=xlb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 680 0 0 {name=l60 lab=test_en}
C {lab_pin.sym} 1040 720 0 0 {name=l61 lab=pwmb}
C {lab_pin.sym} 1160 700 2 0 {name=l62 lab=lb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 800 0 0 {name=xl VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 800 0 0 {name=l63 lab=lb}
C {lab_pin.sym} 1140 800 2 0 {name=l64 lab=l}
T {select gates from kit cells, complements one inverter apart} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=Cwoutp model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1500 230 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=Cwoutn model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 1600 230 0 0 {name=l68 lab=vss}
T {wire to int1, about 150 um} 1450 260 0 0 0.2 0.2 {}
