v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} 40 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 140 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 180 0 0 {name=p3 lab=inp}
C {ipin.sym} 40 220 0 0 {name=p4 lab=inn}
C {ipin.sym} 40 260 0 0 {name=p5 lab=strobe}
C {ipin.sym} 40 300 0 0 {name=p6 lab=rst}
C {opin.sym} 40 340 0 0 {name=p7 lab=q}
C {opin.sym} 40 380 0 0 {name=p8 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 2 0 {name=l1 lab=tail}
C {lab_pin.sym} 580 900 0 0 {name=l2 lab=clock}
C {lab_pin.sym} 620 930 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 620 900 2 0 {name=l4 lab=vss}
T {8u: 1 ns at ss_cold with 0.5 V CM} 660 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 2 0 {name=l5 lab=dp}
C {lab_pin.sym} 380 750 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 780 2 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 750 2 0 {name=l8 lab=vss}
T {offset sigma 2.8 mV from the pair, L 0.5u keeps Vt low at 0.5 V CM} 460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 2 0 {name=l9 lab=dn}
C {lab_pin.sym} 780 750 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 780 2 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 750 2 0 {name=l12 lab=vss}
T {offset sigma 2.8 mV from the pair, L 0.5u keeps Vt low at 0.5 V CM} 860 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M3 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 2 0 {name=l13 lab=xa}
C {lab_pin.sym} 380 600 0 0 {name=l14 lab=xb}
C {lab_pin.sym} 420 630 2 0 {name=l15 lab=dp}
C {lab_pin.sym} 420 600 2 0 {name=l16 lab=vss}
T {0.26u long: adds under 1 mV sigma to the offset} 460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M4 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 2 0 {name=l17 lab=xb}
C {lab_pin.sym} 780 600 0 0 {name=l18 lab=xa}
C {lab_pin.sym} 820 630 2 0 {name=l19 lab=dn}
C {lab_pin.sym} 820 600 2 0 {name=l20 lab=vss}
T {0.26u long: adds under 1 mV sigma to the offset} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 480 2 0 {name=l21 lab=xa}
C {lab_pin.sym} 380 450 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 420 420 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 450 2 0 {name=l24 lab=vdd}
T {regeneration} 460 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 480 2 0 {name=l25 lab=xb}
C {lab_pin.sym} 780 450 0 0 {name=l26 lab=xa}
C {lab_pin.sym} 820 420 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 450 2 0 {name=l28 lab=vdd}
T {regeneration} 860 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 480 2 0 {name=l29 lab=xa}
C {lab_pin.sym} 180 450 0 0 {name=l30 lab=clock}
C {lab_pin.sym} 220 420 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 220 450 2 0 {name=l32 lab=vdd}
T {precharge in under 1 ns} 260 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 480 2 0 {name=l33 lab=xb}
C {lab_pin.sym} 980 450 0 0 {name=l34 lab=clock}
C {lab_pin.sym} 1020 420 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 450 2 0 {name=l36 lab=vdd}
T {precharge in under 1 ns} 1060 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 650 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 680 2 0 {name=l37 lab=dp}
C {lab_pin.sym} 180 650 0 0 {name=l38 lab=clock}
C {lab_pin.sym} 220 620 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 650 2 0 {name=l40 lab=vdd}
T {precharge in under 1 ns} 260 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 650 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 680 2 0 {name=l41 lab=dn}
C {lab_pin.sym} 980 650 0 0 {name=l42 lab=clock}
C {lab_pin.sym} 1020 620 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 650 2 0 {name=l44 lab=vdd}
T {precharge in under 1 ns} 1060 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 450 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 420 2 0 {name=l45 lab=xa}
C {lab_pin.sym} 1300 480 2 0 {name=l46 lab=vss}
T {wire to the inverters} 1330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 450 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 420 2 0 {name=l47 lab=xb}
C {lab_pin.sym} 1400 480 2 0 {name=l48 lab=vss}
T {wire to the inverters} 1430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 650 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 620 2 0 {name=l49 lab=dp}
C {lab_pin.sym} 1300 680 2 0 {name=l50 lab=vss}
T {short wire} 1330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 650 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 620 2 0 {name=l51 lab=dn}
C {lab_pin.sym} 1400 680 2 0 {name=l52 lab=vss}
T {short wire} 1430 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 850 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 820 2 0 {name=l53 lab=q}
C {lab_pin.sym} 1300 880 2 0 {name=l54 lab=vss}
T {wire to the output pin} 1330 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 850 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 820 2 0 {name=l55 lab=qb}
C {lab_pin.sym} 1400 880 2 0 {name=l56 lab=vss}
T {wire to the output pin} 1430 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 2 0 {name=l57 lab=sa}
C {lab_pin.sym} 1480 250 0 0 {name=l58 lab=xa}
C {lab_pin.sym} 1520 280 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 250 2 0 {name=l60 lab=vss}
T {threshold 0.35 vdd, below the losing side's dip} 1560 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 2 0 {name=l61 lab=sa}
C {lab_pin.sym} 1480 100 0 0 {name=l62 lab=xa}
C {lab_pin.sym} 1520 70 2 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 100 2 0 {name=l64 lab=vdd}
T {weak pull-up sets the low threshold} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 2 0 {name=l65 lab=sb}
C {lab_pin.sym} 1480 1000 0 0 {name=l66 lab=xb}
C {lab_pin.sym} 1520 1030 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 1520 1000 2 0 {name=l68 lab=vss}
T {threshold 0.35 vdd, below the losing side's dip} 1560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 850 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 880 2 0 {name=l69 lab=sb}
C {lab_pin.sym} 1480 850 0 0 {name=l70 lab=xb}
C {lab_pin.sym} 1520 820 2 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 850 2 0 {name=l72 lab=vdd}
T {weak pull-up sets the low threshold} 1560 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 250 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 220 2 0 {name=l73 lab=sa}
C {lab_pin.sym} 1300 280 2 0 {name=l74 lab=vss}
T {short wire} 1330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1000 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 970 2 0 {name=l75 lab=sb}
C {lab_pin.sym} 1300 1030 2 0 {name=l76 lab=vss}
T {short wire} 1330 990 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1750 270 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1690 250 0 0 {name=l77 lab=rst}
C {lab_pin.sym} 1690 290 0 0 {name=l78 lab=sa}
C {lab_pin.sym} 1810 270 2 0 {name=l79 lab=setb}
T {rst forces setb low} 1690 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 1750 980 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1690 960 0 0 {name=l80 lab=rst}
C {lab_pin.sym} 1690 1000 0 0 {name=l81 lab=sb}
C {lab_pin.sym} 1810 980 2 0 {name=l82 lab=clrb}
T {rst forces clrb high} 1690 1050 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2000 450 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1940 430 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 1940 470 0 0 {name=l84 lab=setb}
C {lab_pin.sym} 2060 450 2 0 {name=l85 lab=q}
T {x2 drive: q carries phases d and 10 fF of dout} 1940 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2000 800 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1940 780 0 0 {name=l86 lab=q}
C {lab_pin.sym} 1940 820 0 0 {name=l87 lab=clrb}
C {lab_pin.sym} 2060 800 2 0 {name=l88 lab=qb}
T {x2 drive: q carries phases d and 10 fF of dout} 1940 870 0 0 0.2 0.2 {}

C {sg13g2_stdcells/sg13g2_nor2b_2.sym} 300 1200 0 0 {name=xclock VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 1180 0 0 {name=lclock1 lab=rst}
C {lab_pin.sym} 240 1220 0 0 {name=lclock2 lab=strobe}
C {lab_pin.sym} 360 1200 2 0 {name=lclock3 lab=clock}
T {no evaluation while rst is high: a balanced input during reset would only sit metastable} 200 1250 0 0 0.2 0.2 {}
