v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {bias: constant-gm beta multiplier, wide-swing cascode outputs, start-up} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=np}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=nb}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {5 uA, L 4u for low CLM} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=np}
C {lab_pin.sym} 280 -30 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 280 30 2 0 {name=l7 lab=np}
C {lab_pin.sym} 280 0 2 0 {name=l8 lab=vdd}
T {diode, 5 uA} 320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=np}
C {lab_pin.sym} 540 -30 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 540 30 2 0 {name=l11 lab=nbc}
C {lab_pin.sym} 540 0 2 0 {name=l12 lab=vdd}
T {5 uA into MN3} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=np}
C {lab_pin.sym} 800 -30 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 800 30 2 0 {name=l15 lab=nbo}
C {lab_pin.sym} 800 0 2 0 {name=l16 lab=vdd}
T {5 uA into reference} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 20 170 2 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 230 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=vss}
T {W/L 4, weak inversion at 5 uA} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN2C l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l21 lab=nbc}
C {lab_pin.sym} 280 170 2 0 {name=l22 lab=np}
C {lab_pin.sym} 280 230 2 0 {name=l23 lab=ny}
C {lab_pin.sym} 280 200 2 0 {name=l24 lab=vss}
T {fixes MN2 Vds, 0.7 %/100 mV supply} 320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MN2 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 360 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 280 330 2 0 {name=l26 lab=ny}
C {lab_pin.sym} 280 390 2 0 {name=l27 lab=nr}
C {lab_pin.sym} 280 360 2 0 {name=l28 lab=vss}
T {K = 4, units of MN1} 320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 280 520 0 0 {name=R1 w=0.5e-6 l=745e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 490 2 0 {name=l29 lab=nr}
C {lab_pin.sym} 280 550 2 0 {name=l30 lab=vss}
T {10.4 k of rsil: its +3100 ppm/K holds I = n UT ln4 / R flat in temperature. Sized for the current int1 needs to settle within 20 ns at ss and 1.26 V, cold and hot} 340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l31 lab=nbc}
C {lab_pin.sym} 540 170 2 0 {name=l32 lab=nbc}
C {lab_pin.sym} 540 230 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 540 200 2 0 {name=l34 lab=vss}
T {W/L 1/2, nbc about 0.48 V} 580 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MN5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l35 lab=nbc}
C {lab_pin.sym} 800 170 2 0 {name=l36 lab=nbo}
C {lab_pin.sym} 800 230 2 0 {name=l37 lab=nx}
C {lab_pin.sym} 800 200 2 0 {name=l38 lab=vss}
T {same unit as output cascodes} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 360 0 0 {name=MN4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 360 0 0 {name=l39 lab=nbo}
C {lab_pin.sym} 800 330 2 0 {name=l40 lab=nx}
C {lab_pin.sym} 800 390 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 800 360 2 0 {name=l42 lab=vss}
T {diode via cascode, Vds matched} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MN7 l=2u w=8.8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l43 lab=nbc}
C {lab_pin.sym} 1060 170 2 0 {name=l44 lab=ib1}
C {lab_pin.sym} 1060 230 2 0 {name=l45 lab=x1}
C {lab_pin.sym} 1060 200 2 0 {name=l46 lab=vss}
T {L 2u, 6 MOhm out} 1100 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MN6 l=4u w=4.4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 360 0 0 {name=l47 lab=nbo}
C {lab_pin.sym} 1060 330 2 0 {name=l48 lab=x1}
C {lab_pin.sym} 1060 390 2 0 {name=l49 lab=vss}
C {lab_pin.sym} 1060 360 2 0 {name=l50 lab=vss}
T {2.2 units, 11 uA: the extracted int1 settles within 20 ns at ss, 1.14 V, 85 C} 1100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN9 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l51 lab=nbc}
C {lab_pin.sym} 1320 170 2 0 {name=l52 lab=ib2}
C {lab_pin.sym} 1320 230 2 0 {name=l53 lab=x2}
C {lab_pin.sym} 1320 200 2 0 {name=l54 lab=vss}
T {L 2u, 6 MOhm out} 1360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MN8 l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 360 0 0 {name=l55 lab=nbo}
C {lab_pin.sym} 1320 330 2 0 {name=l56 lab=x2}
C {lab_pin.sym} 1320 390 2 0 {name=l57 lab=vss}
C {lab_pin.sym} 1320 360 2 0 {name=l58 lab=vss}
T {2 units, 10 uA} 1360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1580 -30 2 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1580 30 2 0 {name=l61 lab=nst}
C {lab_pin.sym} 1580 0 2 0 {name=l62 lab=vdd}
T {0.3 uA pull-up, always on} 1620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l63 lab=nbc}
C {lab_pin.sym} 1580 170 2 0 {name=l64 lab=nst}
C {lab_pin.sym} 1580 230 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 1580 200 2 0 {name=l66 lab=vss}
T {releases start-up once nbc rises} 1620 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 200 0 0 {name=l67 lab=nst}
C {lab_pin.sym} 1840 170 2 0 {name=l68 lab=np}
C {lab_pin.sym} 1840 230 2 0 {name=l69 lab=vss}
C {lab_pin.sym} 1840 200 2 0 {name=l70 lab=vss}
T {pulls np low from zero state} 1880 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 670 2 0 {name=l71 lab=nb}
C {lab_pin.sym} 0 730 2 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 700 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 380 670 2 0 {name=l73 lab=np}
C {lab_pin.sym} 380 730 2 0 {name=l74 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 520 700 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 670 2 0 {name=l75 lab=nbc}
C {lab_pin.sym} 520 730 2 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 700 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 670 2 0 {name=l77 lab=nbo}
C {lab_pin.sym} 780 730 2 0 {name=l78 lab=vss}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -160 0 0 {name=p2 lab=vss}
C {opin.sym} 200 -200 0 0 {name=p3 lab=ib1}
C {opin.sym} 200 -160 0 0 {name=p4 lab=ib2}
