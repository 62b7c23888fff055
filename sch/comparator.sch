v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 720 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 480 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 660 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 580 0 0 {name=p5 lab=strobe}
C {ipin.sym} -200 540 0 0 {name=p6 lab=rst}
C {opin.sym} 2160 200 0 0 {name=p7 lab=q}
C {opin.sym} 2160 480 0 0 {name=p8 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 560 0 0 {name=M0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 1 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M3 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 1 {name=M4 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 1 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1190 230 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1190 610 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 280 410 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 920 410 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2080 260 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2080 540 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 620 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 480 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 230 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 610 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 150 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 1600 530 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1900 200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1900 480 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2b_2.sym} 100 560 0 0 {name=xclock VDD=vdd VSS=vss prefix=sg13g2_}
N -200 0 2140 0 {}
N -200 720 2140 720 {}
N -200 540 40 540 {}
N -200 580 40 580 {}
N 160 560 510 560 {}
N 220 90 220 0 {}
N 880 90 880 0 {}
N 120 270 120 0 {}
N 980 270 980 0 {}
N 220 150 220 165 {}
N 220 165 420 165 {}
N 880 150 880 165 {}
N 880 165 680 165 {}
N 120 330 120 350 {}
N 120 350 420 350 {}
N 980 330 980 350 {}
N 980 350 680 350 {}
N 420 90 420 0 {}
N 680 90 680 0 {}
N 420 150 420 230 {}
N 680 150 680 230 {}
N 380 120 360 120 {}
N 360 120 360 260 {}
N 360 260 380 260 {}
N 720 120 740 120 {}
N 740 120 740 260 {}
N 740 260 720 260 {}
N 420 190 740 190 {}
N 680 210 360 210 {}
N 420 290 420 390 {}
N 680 290 680 390 {}
N -200 480 360 480 {}
N 360 480 360 420 {}
N 360 420 380 420 {}
N -200 660 760 660 {}
N 760 660 760 420 {}
N 760 420 720 420 {}
N 420 450 420 480 {}
N 420 480 680 480 {}
N 680 480 680 450 {}
N 550 480 550 530 {}
N 550 590 550 720 {}
N 280 380 280 350 {}
N 920 380 920 350 {}
N 1320 70 1320 0 {}
N 1320 650 1320 720 {}
N 1320 130 1320 210 {}
N 1280 100 1260 100 {}
N 1260 100 1260 240 {}
N 1260 240 1280 240 {}
N 1140 170 1260 170 {}
N 1320 170 1540 170 {}
N 1320 510 1320 590 {}
N 1280 480 1260 480 {}
N 1260 480 1260 620 {}
N 1260 620 1280 620 {}
N 1140 550 1260 550 {}
N 1320 550 1540 550 {}
N 1190 200 1190 170 {}
N 1190 580 1190 550 {}
N 1440 200 1440 170 {}
N 1440 580 1440 550 {}
N 1660 150 1760 150 {}
N 1760 150 1760 220 {}
N 1760 220 1840 220 {}
N 1660 530 1760 530 {}
N 1760 530 1760 500 {}
N 1760 500 1840 500 {}
N 1960 200 2160 200 {}
N 1960 480 2160 480 {}
N 2000 200 2000 320 {}
N 2000 320 1800 320 {}
N 1800 320 1800 460 {}
N 1800 460 1840 460 {}
N 2020 480 2020 360 {}
N 2020 360 1820 360 {}
N 1820 360 1820 180 {}
N 1820 180 1840 180 {}
N 2080 230 2080 200 {}
N 2080 510 2080 480 {}
C {lab_pin.sym} 300 560 2 0 {name=l1 lab=clock}
C {lab_pin.sym} 420 178 0 0 {name=l2 lab=xa}
C {lab_pin.sym} 680 178 2 0 {name=l3 lab=xb}
C {lab_pin.sym} 420 320 0 0 {name=l4 lab=dp}
C {lab_pin.sym} 680 320 2 0 {name=l5 lab=dn}
C {lab_pin.sym} 550 500 2 0 {name=l6 lab=tail}
C {lab_pin.sym} 1140 170 0 0 {name=l7 lab=xa}
C {lab_pin.sym} 1140 550 0 0 {name=l8 lab=xb}
C {lab_pin.sym} 1320 150 2 0 {name=l9 lab=sa}
C {lab_pin.sym} 1320 530 2 0 {name=l10 lab=sb}
C {lab_pin.sym} 1720 150 2 0 {name=l11 lab=setb}
C {lab_pin.sym} 1720 530 2 0 {name=l12 lab=clrb}
C {lab_pin.sym} 550 560 2 0 {name=l13 lab=vss}
C {lab_pin.sym} 420 420 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 680 420 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 260 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 680 260 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 120 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 680 120 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 180 120 0 0 {name=l20 lab=clock}
C {lab_pin.sym} 220 120 2 0 {name=l21 lab=vdd}
C {lab_pin.sym} 920 120 2 0 {name=l22 lab=clock}
C {lab_pin.sym} 880 120 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l24 lab=clock}
C {lab_pin.sym} 120 300 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 300 2 0 {name=l26 lab=clock}
C {lab_pin.sym} 980 300 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1190 260 2 0 {name=l28 lab=vss}
C {lab_pin.sym} 1190 640 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 280 440 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 920 440 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 2080 290 2 0 {name=l32 lab=vss}
C {lab_pin.sym} 2080 570 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 1320 270 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 1320 240 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 1320 100 2 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1320 620 2 0 {name=l37 lab=vss}
C {lab_pin.sym} 1320 450 2 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1320 480 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1440 260 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 1440 640 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 1540 130 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 1540 510 0 0 {name=l43 lab=rst}
T {no evaluation while rst is high: a balanced
input during reset would only sit metastable} -190 605 0 0 0.2 0.2 {}
T {precharge in
under 1 ns} 180 47 0 0 0.2 0.2 {}
T {precharge in
under 1 ns} 80 227 0 0 0.2 0.2 {}
T {precharge in
under 1 ns} 1000 55 0 0 0.2 0.2 {}
T {regeneration} 500 40 0 0 0.2 0.2 {}
T {0.26u long:
adds under 1 mV sigma to the offset} 760 245 0 0 0.2 0.2 {}
T {offset sigma 2.8 mV from the pair,
L 0.5u keeps Vt low at 0.5 V CM} 780 590 0 0 0.2 0.2 {}
T {8u: 1 ns at ss_cold
with 0.5 V CM} 610 545 0 0 0.2 0.2 {}
T {short wire} 260 450 0 0 0.2 0.2 {}
T {short wire} 900 450 0 0 0.2 0.2 {}
T {weak pull-up sets
the low threshold} 1380 60 0 0 0.2 0.2 {}
T {threshold 0.35 vdd,
below the losing side's dip} 1380 330 0 0 0.2 0.2 {}
T {wire to
the inverters} 1130 275 0 0 0.2 0.2 {}
T {wire to
the inverters} 1130 655 0 0 0.2 0.2 {}
T {short wire} 1420 270 0 0 0.2 0.2 {}
T {short wire} 1420 650 0 0 0.2 0.2 {}
T {rst forces setb low} 1580 90 0 0 0.2 0.2 {}
T {rst forces clrb high} 1580 570 0 0 0.2 0.2 {}
T {x2 drive:
q carries phases d and 10 fF of dout} 1860 90 0 0 0.2 0.2 {}
T {wire to the
output pin} 2060 300 0 0 0.2 0.2 {}
T {wire to the
output pin} 2060 580 0 0 0.2 0.2 {}
T {comparator: StrongARM latch, SR output latch} -200 -120 0 0 0.4 0.4 {}
