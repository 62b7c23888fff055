v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vrefh}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vrefl}
C {ipin.sym} -400 240 0 0 {name=p7 lab=p1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=p1b}
C {ipin.sym} -400 320 0 0 {name=p9 lab=p1d}
C {ipin.sym} -400 360 0 0 {name=p10 lab=p1db}
C {ipin.sym} -400 400 0 0 {name=p11 lab=p2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=p2b}
C {ipin.sym} -400 480 0 0 {name=p13 lab=p2d}
C {ipin.sym} -400 520 0 0 {name=p14 lab=p2db}
C {ipin.sym} -400 560 0 0 {name=p15 lab=dacp}
C {ipin.sym} -400 600 0 0 {name=p16 lab=dacpb}
C {ipin.sym} -400 640 0 0 {name=p17 lab=dacn}
C {ipin.sym} -400 680 0 0 {name=p18 lab=dacnb}
C {ipin.sym} -400 720 0 0 {name=p19 lab=rst}
C {ipin.sym} -400 760 0 0 {name=p20 lab=trim0}
C {ipin.sym} -400 800 0 0 {name=p21 lab=trim1}
C {ipin.sym} -400 840 0 0 {name=p22 lab=trim2}
C {ipin.sym} -400 880 0 0 {name=p23 lab=trim3}
C {ipin.sym} -400 920 0 0 {name=p24 lab=trim4}
C {iopin.sym} -400 960 0 0 {name=p25 lab=ib}
C {opin.sym} -400 1000 0 0 {name=p26 lab=outp}
C {opin.sym} -400 1040 0 0 {name=p27 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=1u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {PMOS unit 10/1 in 5 um fingers, two take ib} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPB1 l=1u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 380 -30 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 380 30 2 0 {name=l7 lab=vbn}
C {lab_pin.sym} 380 0 2 0 {name=l8 lab=vdd}
T {ib into the vbn diode} 420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MND l=2u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 740 -30 2 0 {name=l10 lab=vbn}
C {lab_pin.sym} 740 30 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 2 0 {name=l12 lab=vss}
T {NMOS unit 10/2, ib/2 each} 780 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPB2 l=1u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 1100 -30 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1100 30 2 0 {name=l15 lab=vbnc}
C {lab_pin.sym} 1100 0 2 0 {name=l16 lab=vdd}
T {ib into the vbnc self-cascode} 1140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNBC l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=vbnc}
C {lab_pin.sym} 1460 -30 2 0 {name=l18 lab=vbnc}
C {lab_pin.sym} 1460 30 2 0 {name=l19 lab=nrn}
C {lab_pin.sym} 1460 0 2 0 {name=l20 lab=vss}
T {vbnc diode at the density of M8} 1500 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNB3 l=2u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 1820 -30 2 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 1820 30 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 2 0 {name=l24 lab=vss}
T {ib out of the vbpc self-cascode} 1860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MPBC l=0.7u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 0 0 0 {name=l25 lab=vbpc}
C {lab_pin.sym} 2180 -30 2 0 {name=l26 lab=nrp}
C {lab_pin.sym} 2180 30 2 0 {name=l27 lab=vbpc}
C {lab_pin.sym} 2180 0 2 0 {name=l28 lab=vdd}
T {vbpc diode at the density of M6} 2220 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=R1 w=0.5e-6 l=19.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 3 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2520 30 1 0 {name=l30 lab=vcmx}
T {vcmx = 2/3 vdd, summing nodes} 2580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=R2 w=0.5e-6 l=9.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 3 0 {name=l31 lab=vcmx}
C {lab_pin.sym} 2880 30 1 0 {name=l32 lab=vcm}
T {5 k unit, 40 uA} 2940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3240 0 0 0 {name=R3 w=0.5e-6 l=28.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3240 -30 3 0 {name=l33 lab=vcm}
C {lab_pin.sym} 3240 30 1 0 {name=l34 lab=vss}
T {vcm = vdd/2, output common mode} 3300 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CCM1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 3 0 {name=l35 lab=vcmx}
C {lab_pin.sym} 0 290 1 0 {name=l36 lab=vss}
T {1 pF against switch charge} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 260 0 0 {name=CCM2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 360 230 3 0 {name=l37 lab=vcm}
C {lab_pin.sym} 360 290 1 0 {name=l38 lab=vss}
T {1 pF against switch charge} 420 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=M1 l=1u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 260 0 0 {name=l39 lab=xp}
C {lab_pin.sym} 740 230 2 0 {name=l40 lab=fp}
C {lab_pin.sym} 740 290 2 0 {name=l41 lab=tail}
C {lab_pin.sym} 740 260 2 0 {name=l42 lab=vss}
T {long channel for fold-node resistance} 780 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=M2 l=1u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 260 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 1100 230 2 0 {name=l44 lab=fn}
C {lab_pin.sym} 1100 290 2 0 {name=l45 lab=tail}
C {lab_pin.sym} 1100 260 2 0 {name=l46 lab=vss}
T {long channel for fold-node resistance} 1140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=M3 l=2u w=10u ng=2 m=52 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 260 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 1460 230 2 0 {name=l48 lab=tail}
C {lab_pin.sym} 1460 290 2 0 {name=l49 lab=vss}
C {lab_pin.sym} 1460 260 2 0 {name=l50 lab=vss}
T {26 ib tail} 1500 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M4 l=1u w=10u ng=2 m=40 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 260 0 0 {name=l51 lab=ib}
C {lab_pin.sym} 1820 230 2 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1820 290 2 0 {name=l53 lab=fp}
C {lab_pin.sym} 1820 260 2 0 {name=l54 lab=vdd}
T {20 ib; the cascode branch is kept small for headroom at 85 C} 1860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 260 0 0 {name=M5 l=1u w=10u ng=2 m=40 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 260 0 0 {name=l55 lab=ib}
C {lab_pin.sym} 2180 230 2 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2180 290 2 0 {name=l57 lab=fn}
C {lab_pin.sym} 2180 260 2 0 {name=l58 lab=vdd}
T {20 ib; the cascode branch is kept small for headroom at 85 C} 2220 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 260 0 0 {name=M6 l=0.7u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 260 0 0 {name=l59 lab=vbpc}
C {lab_pin.sym} 2540 230 2 0 {name=l60 lab=fp}
C {lab_pin.sym} 2540 290 2 0 {name=l61 lab=outp}
C {lab_pin.sym} 2540 260 2 0 {name=l62 lab=vdd}
T {cascode, low Vdsat at 1.14 V and 85 C} 2580 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 260 0 0 {name=M7 l=0.7u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 260 0 0 {name=l63 lab=vbpc}
C {lab_pin.sym} 2900 230 2 0 {name=l64 lab=fn}
C {lab_pin.sym} 2900 290 2 0 {name=l65 lab=outn}
C {lab_pin.sym} 2900 260 2 0 {name=l66 lab=vdd}
T {cascode, low Vdsat at 1.14 V and 85 C} 2940 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 260 0 0 {name=M8 l=1u w=256u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 260 0 0 {name=l67 lab=vbnc}
C {lab_pin.sym} 3260 230 2 0 {name=l68 lab=outp}
C {lab_pin.sym} 3260 290 2 0 {name=l69 lab=sp}
C {lab_pin.sym} 3260 260 2 0 {name=l70 lab=vss}
T {cascode, low Vdsat at 1.14 V and 85 C} 3300 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M9 l=1u w=256u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l71 lab=vbnc}
C {lab_pin.sym} 20 490 2 0 {name=l72 lab=outn}
C {lab_pin.sym} 20 550 2 0 {name=l73 lab=sn}
C {lab_pin.sym} 20 520 2 0 {name=l74 lab=vss}
T {cascode, low Vdsat at 1.14 V and 85 C} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=M10 l=2u w=10u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 520 0 0 {name=l75 lab=vcmfb}
C {lab_pin.sym} 380 490 2 0 {name=l76 lab=sp}
C {lab_pin.sym} 380 550 2 0 {name=l77 lab=vss}
C {lab_pin.sym} 380 520 2 0 {name=l78 lab=vss}
T {CMFB share; with M12 it sinks what M4 leaves} 420 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=M11 l=2u w=10u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 520 0 0 {name=l79 lab=vcmfb}
C {lab_pin.sym} 740 490 2 0 {name=l80 lab=sn}
C {lab_pin.sym} 740 550 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 740 520 2 0 {name=l82 lab=vss}
T {CMFB share; with M13 it sinks what M5 leaves} 780 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=M12 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 520 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 1100 490 2 0 {name=l84 lab=sp}
C {lab_pin.sym} 1100 550 2 0 {name=l85 lab=vss}
C {lab_pin.sym} 1100 520 2 0 {name=l86 lab=vss}
T {one unit at vbn} 1140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=M13 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 520 0 0 {name=l87 lab=vbn}
C {lab_pin.sym} 1460 490 2 0 {name=l88 lab=sn}
C {lab_pin.sym} 1460 550 2 0 {name=l89 lab=vss}
C {lab_pin.sym} 1460 520 2 0 {name=l90 lab=vss}
T {one unit at vbn} 1500 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 520 0 0 {name=CC1 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3240 490 3 0 {name=l99 lab=outp}
C {lab_pin.sym} 3240 550 1 0 {name=l100 lab=vcmfb}
T {120 fF} 3300 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CC2 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 3 0 {name=l101 lab=outn}
C {lab_pin.sym} 0 810 1 0 {name=l102 lab=vcmfb}
T {120 fF} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 780 0 0 {name=CR1 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 360 750 3 0 {name=l103 lab=cpt}
C {lab_pin.sym} 360 810 1 0 {name=l104 lab=cpb}
T {as CC1, so the CMFB charge settles in a few cycles} 420 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 780 0 0 {name=CR2 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 720 750 3 0 {name=l105 lab=cnt}
C {lab_pin.sym} 720 810 1 0 {name=l106 lab=cnb}
T {as CC2, so the CMFB charge settles in a few cycles} 780 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=MC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 780 0 0 {name=l107 lab=p1}
C {lab_pin.sym} 1100 750 2 0 {name=l108 lab=cpt}
C {lab_pin.sym} 1100 810 2 0 {name=l109 lab=vcm}
C {lab_pin.sym} 1100 780 2 0 {name=l110 lab=vss}
T {small, 60 fF load} 1140 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 780 0 0 {name=MC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 780 0 0 {name=l111 lab=p1b}
C {lab_pin.sym} 1460 750 2 0 {name=l112 lab=vcm}
C {lab_pin.sym} 1460 810 2 0 {name=l113 lab=cpt}
C {lab_pin.sym} 1460 780 2 0 {name=l114 lab=vdd}
T {small, 60 fF load} 1500 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 780 0 0 {name=l115 lab=p1}
C {lab_pin.sym} 1820 750 2 0 {name=l116 lab=cpb}
C {lab_pin.sym} 1820 810 2 0 {name=l117 lab=vbn}
C {lab_pin.sym} 1820 780 2 0 {name=l118 lab=vss}
T {small, 60 fF load} 1860 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 780 0 0 {name=MC3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 780 0 0 {name=l119 lab=p1}
C {lab_pin.sym} 2180 750 2 0 {name=l120 lab=cnt}
C {lab_pin.sym} 2180 810 2 0 {name=l121 lab=vcm}
C {lab_pin.sym} 2180 780 2 0 {name=l122 lab=vss}
T {small, 60 fF load} 2220 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 780 0 0 {name=MC3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 780 0 0 {name=l123 lab=p1b}
C {lab_pin.sym} 2540 750 2 0 {name=l124 lab=vcm}
C {lab_pin.sym} 2540 810 2 0 {name=l125 lab=cnt}
C {lab_pin.sym} 2540 780 2 0 {name=l126 lab=vdd}
T {small, 60 fF load} 2580 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 780 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 780 0 0 {name=l127 lab=p1}
C {lab_pin.sym} 2900 750 2 0 {name=l128 lab=cnb}
C {lab_pin.sym} 2900 810 2 0 {name=l129 lab=vbn}
C {lab_pin.sym} 2900 780 2 0 {name=l130 lab=vss}
T {small, 60 fF load} 2940 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 780 0 0 {name=MC5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 780 0 0 {name=l131 lab=p2}
C {lab_pin.sym} 3260 750 2 0 {name=l132 lab=cpt}
C {lab_pin.sym} 3260 810 2 0 {name=l133 lab=outp}
C {lab_pin.sym} 3260 780 2 0 {name=l134 lab=vss}
T {small, 60 fF load} 3300 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MC5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l135 lab=p2b}
C {lab_pin.sym} 20 1010 2 0 {name=l136 lab=outp}
C {lab_pin.sym} 20 1070 2 0 {name=l137 lab=cpt}
C {lab_pin.sym} 20 1040 2 0 {name=l138 lab=vdd}
T {small, 60 fF load} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=MC6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1040 0 0 {name=l139 lab=p2}
C {lab_pin.sym} 380 1010 2 0 {name=l140 lab=cnt}
C {lab_pin.sym} 380 1070 2 0 {name=l141 lab=outn}
C {lab_pin.sym} 380 1040 2 0 {name=l142 lab=vss}
T {small, 60 fF load} 420 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1040 0 0 {name=MC6P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1040 0 0 {name=l143 lab=p2b}
C {lab_pin.sym} 740 1010 2 0 {name=l144 lab=outn}
C {lab_pin.sym} 740 1070 2 0 {name=l145 lab=cnt}
C {lab_pin.sym} 740 1040 2 0 {name=l146 lab=vdd}
T {small, 60 fF load} 780 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=MC7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1040 0 0 {name=l147 lab=p2}
C {lab_pin.sym} 1100 1010 2 0 {name=l148 lab=cpb}
C {lab_pin.sym} 1100 1070 2 0 {name=l149 lab=vcmfb}
C {lab_pin.sym} 1100 1040 2 0 {name=l150 lab=vss}
T {small, 60 fF load} 1140 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MC8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1040 0 0 {name=l151 lab=p2}
C {lab_pin.sym} 1460 1010 2 0 {name=l152 lab=cnb}
C {lab_pin.sym} 1460 1070 2 0 {name=l153 lab=vcmfb}
C {lab_pin.sym} 1460 1040 2 0 {name=l154 lab=vss}
T {small, 60 fF load} 1500 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1040 0 0 {name=CS1 model=cap_cmim w=4.74u l=4.74u m=25 spiceprefix=X}
C {lab_pin.sym} 1800 1010 3 0 {name=l155 lab=tp}
C {lab_pin.sym} 1800 1070 1 0 {name=l156 lab=bp}
T {Cs 0.86 pF, 25 large units} 1860 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 1040 0 0 {name=CS2 model=cap_cmim w=4.74u l=4.74u m=25 spiceprefix=X}
C {lab_pin.sym} 2160 1010 3 0 {name=l157 lab=tn}
C {lab_pin.sym} 2160 1070 1 0 {name=l158 lab=bn}
T {Cs 0.86 pF, 25 large units} 2220 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1040 0 0 {name=CD1 model=cap_cmim w=4.74u l=4.74u m=24 spiceprefix=X}
C {lab_pin.sym} 2520 1010 3 0 {name=l159 lab=tp}
C {lab_pin.sym} 2520 1070 1 0 {name=l160 lab=dp}
T {fixed Cdac 384 Cu, 24 large units} 2580 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2880 1040 0 0 {name=CD2 model=cap_cmim w=4.74u l=4.74u m=24 spiceprefix=X}
C {lab_pin.sym} 2880 1010 3 0 {name=l161 lab=tn}
C {lab_pin.sym} 2880 1070 1 0 {name=l162 lab=dn}
T {fixed Cdac 384 Cu, 24 large units} 2940 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 1040 0 0 {name=CT0P model=cap_cmim w=1.145u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 3240 1010 3 0 {name=l163 lab=tp}
C {lab_pin.sym} 3240 1070 1 0 {name=l164 lab=up0}
T {1 Cu} 3300 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CT0N model=cap_cmim w=1.145u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 3 0 {name=l165 lab=tn}
C {lab_pin.sym} 0 1330 1 0 {name=l166 lab=un0}
T {1 Cu} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1300 0 0 {name=CT1P model=cap_cmim w=1.145u l=1.145u m=2 spiceprefix=X}
C {lab_pin.sym} 360 1270 3 0 {name=l167 lab=tp}
C {lab_pin.sym} 360 1330 1 0 {name=l168 lab=up1}
T {2 Cu} 420 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1300 0 0 {name=CT1N model=cap_cmim w=1.145u l=1.145u m=2 spiceprefix=X}
C {lab_pin.sym} 720 1270 3 0 {name=l169 lab=tn}
C {lab_pin.sym} 720 1330 1 0 {name=l170 lab=un1}
T {2 Cu} 780 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1300 0 0 {name=CT2P model=cap_cmim w=1.145u l=1.145u m=4 spiceprefix=X}
C {lab_pin.sym} 1080 1270 3 0 {name=l171 lab=tp}
C {lab_pin.sym} 1080 1330 1 0 {name=l172 lab=up2}
T {4 Cu} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1300 0 0 {name=CT2N model=cap_cmim w=1.145u l=1.145u m=4 spiceprefix=X}
C {lab_pin.sym} 1440 1270 3 0 {name=l173 lab=tn}
C {lab_pin.sym} 1440 1330 1 0 {name=l174 lab=un2}
T {4 Cu} 1500 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1300 0 0 {name=CT3P model=cap_cmim w=1.145u l=1.145u m=8 spiceprefix=X}
C {lab_pin.sym} 1800 1270 3 0 {name=l175 lab=tp}
C {lab_pin.sym} 1800 1330 1 0 {name=l176 lab=up3}
T {8 Cu} 1860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 1300 0 0 {name=CT3N model=cap_cmim w=1.145u l=1.145u m=8 spiceprefix=X}
C {lab_pin.sym} 2160 1270 3 0 {name=l177 lab=tn}
C {lab_pin.sym} 2160 1330 1 0 {name=l178 lab=un3}
T {8 Cu} 2220 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1300 0 0 {name=CT4P model=cap_cmim w=1.145u l=1.145u m=16 spiceprefix=X}
C {lab_pin.sym} 2520 1270 3 0 {name=l179 lab=tp}
C {lab_pin.sym} 2520 1330 1 0 {name=l180 lab=up4}
T {16 Cu} 2580 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2880 1300 0 0 {name=CT4N model=cap_cmim w=1.145u l=1.145u m=16 spiceprefix=X}
C {lab_pin.sym} 2880 1270 3 0 {name=l181 lab=tn}
C {lab_pin.sym} 2880 1330 1 0 {name=l182 lab=un4}
T {16 Cu} 2940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3240 1300 0 0 {name=CI1 model=cap_cmim w=37.8u l=37.8u m=4 spiceprefix=X}
C {lab_pin.sym} 3240 1270 3 0 {name=l183 lab=xp}
C {lab_pin.sym} 3240 1330 1 0 {name=l184 lab=outp}
T {Ci 8.6 pF} 3300 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=CI2 model=cap_cmim w=37.8u l=37.8u m=4 spiceprefix=X}
C {lab_pin.sym} 0 1530 3 0 {name=l185 lab=xn}
C {lab_pin.sym} 0 1590 1 0 {name=l186 lab=outn}
T {Ci 8.6 pF} 60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1560 0 0 {name=S1N l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1560 0 0 {name=l187 lab=p1d}
C {lab_pin.sym} 380 1530 2 0 {name=l188 lab=bp}
C {lab_pin.sym} 380 1590 2 0 {name=l189 lab=inp}
C {lab_pin.sym} 380 1560 2 0 {name=l190 lab=vss}
T {opens late, wide for a mid-rail input} 420 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1560 0 0 {name=S1P l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1560 0 0 {name=l191 lab=p1db}
C {lab_pin.sym} 740 1530 2 0 {name=l192 lab=inp}
C {lab_pin.sym} 740 1590 2 0 {name=l193 lab=bp}
C {lab_pin.sym} 740 1560 2 0 {name=l194 lab=vdd}
T {opens late, wide for a mid-rail input} 780 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1560 0 0 {name=S2N l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1560 0 0 {name=l195 lab=p1d}
C {lab_pin.sym} 1100 1530 2 0 {name=l196 lab=bn}
C {lab_pin.sym} 1100 1590 2 0 {name=l197 lab=inn}
C {lab_pin.sym} 1100 1560 2 0 {name=l198 lab=vss}
T {opens late, wide for a mid-rail input} 1140 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1560 0 0 {name=S2P l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1560 0 0 {name=l199 lab=p1db}
C {lab_pin.sym} 1460 1530 2 0 {name=l200 lab=inn}
C {lab_pin.sym} 1460 1590 2 0 {name=l201 lab=bn}
C {lab_pin.sym} 1460 1560 2 0 {name=l202 lab=vdd}
T {opens late, wide for a mid-rail input} 1500 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=S3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1560 0 0 {name=l203 lab=p1}
C {lab_pin.sym} 1820 1530 2 0 {name=l204 lab=tp}
C {lab_pin.sym} 1820 1590 2 0 {name=l205 lab=vcmx}
C {lab_pin.sym} 1820 1560 2 0 {name=l206 lab=vss}
T {top plate, opens first} 1860 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1560 0 0 {name=S3P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1560 0 0 {name=l207 lab=p1b}
C {lab_pin.sym} 2180 1530 2 0 {name=l208 lab=vcmx}
C {lab_pin.sym} 2180 1590 2 0 {name=l209 lab=tp}
C {lab_pin.sym} 2180 1560 2 0 {name=l210 lab=vdd}
T {top plate, opens first} 2220 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1560 0 0 {name=S4N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1560 0 0 {name=l211 lab=p1}
C {lab_pin.sym} 2540 1530 2 0 {name=l212 lab=tn}
C {lab_pin.sym} 2540 1590 2 0 {name=l213 lab=vcmx}
C {lab_pin.sym} 2540 1560 2 0 {name=l214 lab=vss}
T {top plate, opens first} 2580 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1560 0 0 {name=S4P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 1560 0 0 {name=l215 lab=p1b}
C {lab_pin.sym} 2900 1530 2 0 {name=l216 lab=vcmx}
C {lab_pin.sym} 2900 1590 2 0 {name=l217 lab=tn}
C {lab_pin.sym} 2900 1560 2 0 {name=l218 lab=vdd}
T {top plate, opens first} 2940 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1560 0 0 {name=S5N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1560 0 0 {name=l219 lab=p2}
C {lab_pin.sym} 3260 1530 2 0 {name=l220 lab=tp}
C {lab_pin.sym} 3260 1590 2 0 {name=l221 lab=xp}
C {lab_pin.sym} 3260 1560 2 0 {name=l222 lab=vss}
T {at 2/3 vdd, clear of the mid-rail dead zone} 3300 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=S5P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l223 lab=p2b}
C {lab_pin.sym} 20 1790 2 0 {name=l224 lab=xp}
C {lab_pin.sym} 20 1850 2 0 {name=l225 lab=tp}
C {lab_pin.sym} 20 1820 2 0 {name=l226 lab=vdd}
T {at 2/3 vdd, clear of the mid-rail dead zone} 60 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1820 0 0 {name=S6N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1820 0 0 {name=l227 lab=p2}
C {lab_pin.sym} 380 1790 2 0 {name=l228 lab=tn}
C {lab_pin.sym} 380 1850 2 0 {name=l229 lab=xn}
C {lab_pin.sym} 380 1820 2 0 {name=l230 lab=vss}
T {at 2/3 vdd, clear of the mid-rail dead zone} 420 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1820 0 0 {name=S6P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1820 0 0 {name=l231 lab=p2b}
C {lab_pin.sym} 740 1790 2 0 {name=l232 lab=xn}
C {lab_pin.sym} 740 1850 2 0 {name=l233 lab=tn}
C {lab_pin.sym} 740 1820 2 0 {name=l234 lab=vdd}
T {at 2/3 vdd, clear of the mid-rail dead zone} 780 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1820 0 0 {name=S7N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1820 0 0 {name=l235 lab=p2d}
C {lab_pin.sym} 1100 1790 2 0 {name=l236 lab=bp}
C {lab_pin.sym} 1100 1850 2 0 {name=l237 lab=vrefl}
C {lab_pin.sym} 1100 1820 2 0 {name=l238 lab=vss}
T {to vrefl in phi2, away from mid-rail} 1140 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1820 0 0 {name=S7P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1820 0 0 {name=l239 lab=p2db}
C {lab_pin.sym} 1460 1790 2 0 {name=l240 lab=vrefl}
C {lab_pin.sym} 1460 1850 2 0 {name=l241 lab=bp}
C {lab_pin.sym} 1460 1820 2 0 {name=l242 lab=vdd}
T {to vrefl in phi2, away from mid-rail} 1500 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1820 0 0 {name=S14N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1820 0 0 {name=l243 lab=p2d}
C {lab_pin.sym} 1820 1790 2 0 {name=l244 lab=bn}
C {lab_pin.sym} 1820 1850 2 0 {name=l245 lab=vrefl}
C {lab_pin.sym} 1820 1820 2 0 {name=l246 lab=vss}
T {to vrefl in phi2, away from mid-rail} 1860 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1820 0 0 {name=S14P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1820 0 0 {name=l247 lab=p2db}
C {lab_pin.sym} 2180 1790 2 0 {name=l248 lab=vrefl}
C {lab_pin.sym} 2180 1850 2 0 {name=l249 lab=bn}
C {lab_pin.sym} 2180 1820 2 0 {name=l250 lab=vdd}
T {to vrefl in phi2, away from mid-rail} 2220 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1820 0 0 {name=S8N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1820 0 0 {name=l251 lab=dacp}
C {lab_pin.sym} 2540 1790 2 0 {name=l252 lab=dp}
C {lab_pin.sym} 2540 1850 2 0 {name=l253 lab=vrefh}
C {lab_pin.sym} 2540 1820 2 0 {name=l254 lab=vss}
T {reference side, one device strong} 2580 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1820 0 0 {name=S8P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 1820 0 0 {name=l255 lab=dacpb}
C {lab_pin.sym} 2900 1790 2 0 {name=l256 lab=vrefh}
C {lab_pin.sym} 2900 1850 2 0 {name=l257 lab=dp}
C {lab_pin.sym} 2900 1820 2 0 {name=l258 lab=vdd}
T {reference side, one device strong} 2940 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1820 0 0 {name=S9N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1820 0 0 {name=l259 lab=dacn}
C {lab_pin.sym} 3260 1790 2 0 {name=l260 lab=dp}
C {lab_pin.sym} 3260 1850 2 0 {name=l261 lab=vrefl}
C {lab_pin.sym} 3260 1820 2 0 {name=l262 lab=vss}
T {reference side, one device strong} 3300 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=S9P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2080 0 0 {name=l263 lab=dacnb}
C {lab_pin.sym} 20 2050 2 0 {name=l264 lab=vrefl}
C {lab_pin.sym} 20 2110 2 0 {name=l265 lab=dp}
C {lab_pin.sym} 20 2080 2 0 {name=l266 lab=vdd}
T {reference side, one device strong} 60 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2080 0 0 {name=S10N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2080 0 0 {name=l267 lab=dacp}
C {lab_pin.sym} 380 2050 2 0 {name=l268 lab=dn}
C {lab_pin.sym} 380 2110 2 0 {name=l269 lab=vrefl}
C {lab_pin.sym} 380 2080 2 0 {name=l270 lab=vss}
T {reference side, one device strong} 420 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2080 0 0 {name=S10P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2080 0 0 {name=l271 lab=dacpb}
C {lab_pin.sym} 740 2050 2 0 {name=l272 lab=vrefl}
C {lab_pin.sym} 740 2110 2 0 {name=l273 lab=dn}
C {lab_pin.sym} 740 2080 2 0 {name=l274 lab=vdd}
T {reference side, one device strong} 780 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2080 0 0 {name=S11N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2080 0 0 {name=l275 lab=dacn}
C {lab_pin.sym} 1100 2050 2 0 {name=l276 lab=dn}
C {lab_pin.sym} 1100 2110 2 0 {name=l277 lab=vrefh}
C {lab_pin.sym} 1100 2080 2 0 {name=l278 lab=vss}
T {reference side, one device strong} 1140 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2080 0 0 {name=S11P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2080 0 0 {name=l279 lab=dacnb}
C {lab_pin.sym} 1460 2050 2 0 {name=l280 lab=vrefh}
C {lab_pin.sym} 1460 2110 2 0 {name=l281 lab=dn}
C {lab_pin.sym} 1460 2080 2 0 {name=l282 lab=vdd}
T {reference side, one device strong} 1500 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2080 0 0 {name=S12N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2080 0 0 {name=l283 lab=p1d}
C {lab_pin.sym} 1820 2050 2 0 {name=l284 lab=dp}
C {lab_pin.sym} 1820 2110 2 0 {name=l285 lab=vrefl}
C {lab_pin.sym} 1820 2080 2 0 {name=l286 lab=vss}
T {DAC plates at vrefl in phi1} 1860 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2080 0 0 {name=S12P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2080 0 0 {name=l287 lab=p1db}
C {lab_pin.sym} 2180 2050 2 0 {name=l288 lab=vrefl}
C {lab_pin.sym} 2180 2110 2 0 {name=l289 lab=dp}
C {lab_pin.sym} 2180 2080 2 0 {name=l290 lab=vdd}
T {DAC plates at vrefl in phi1} 2220 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2080 0 0 {name=S13N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 2080 0 0 {name=l291 lab=p1d}
C {lab_pin.sym} 2540 2050 2 0 {name=l292 lab=dn}
C {lab_pin.sym} 2540 2110 2 0 {name=l293 lab=vrefl}
C {lab_pin.sym} 2540 2080 2 0 {name=l294 lab=vss}
T {DAC plates at vrefl in phi1} 2580 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 2080 0 0 {name=S13P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 2080 0 0 {name=l295 lab=p1db}
C {lab_pin.sym} 2900 2050 2 0 {name=l296 lab=vrefl}
C {lab_pin.sym} 2900 2110 2 0 {name=l297 lab=dn}
C {lab_pin.sym} 2900 2080 2 0 {name=l298 lab=vdd}
T {DAC plates at vrefl in phi1} 2940 2030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3240 2080 0 0 {name=XI0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3200 2080 0 0 {name=l299 lab=trim0}
C {lab_pin.sym} 3280 2080 2 0 {name=l300 lab=trimb0}
T {trim complement} 3300 2030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2340 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2340 0 0 {name=l301 lab=trim1}
C {lab_pin.sym} 40 2340 2 0 {name=l302 lab=trimb1}
T {trim complement} 60 2290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 2340 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 320 2340 0 0 {name=l303 lab=trim2}
C {lab_pin.sym} 400 2340 2 0 {name=l304 lab=trimb2}
T {trim complement} 420 2290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 2340 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 680 2340 0 0 {name=l305 lab=trim3}
C {lab_pin.sym} 760 2340 2 0 {name=l306 lab=trimb3}
T {trim complement} 780 2290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1080 2340 0 0 {name=XI4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 2340 0 0 {name=l307 lab=trim4}
C {lab_pin.sym} 1120 2340 2 0 {name=l308 lab=trimb4}
T {trim complement} 1140 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2340 0 0 {name=ST0PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2340 0 0 {name=l309 lab=trim0}
C {lab_pin.sym} 1460 2310 2 0 {name=l310 lab=up0}
C {lab_pin.sym} 1460 2370 2 0 {name=l311 lab=dp}
C {lab_pin.sym} 1460 2340 2 0 {name=l312 lab=vss}
T {static, minimum size} 1500 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2340 0 0 {name=ST0PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2340 0 0 {name=l313 lab=trimb0}
C {lab_pin.sym} 1820 2310 2 0 {name=l314 lab=dp}
C {lab_pin.sym} 1820 2370 2 0 {name=l315 lab=up0}
C {lab_pin.sym} 1820 2340 2 0 {name=l316 lab=vdd}
T {static, minimum size} 1860 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2340 0 0 {name=SU0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2340 0 0 {name=l317 lab=trimb0}
C {lab_pin.sym} 2180 2310 2 0 {name=l318 lab=up0}
C {lab_pin.sym} 2180 2370 2 0 {name=l319 lab=vrefl}
C {lab_pin.sym} 2180 2340 2 0 {name=l320 lab=vss}
T {parks a disabled unit on vrefl, where the switch is strong} 2220 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2340 0 0 {name=ST0NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 2340 0 0 {name=l321 lab=trim0}
C {lab_pin.sym} 2540 2310 2 0 {name=l322 lab=un0}
C {lab_pin.sym} 2540 2370 2 0 {name=l323 lab=dn}
C {lab_pin.sym} 2540 2340 2 0 {name=l324 lab=vss}
T {static, minimum size} 2580 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 2340 0 0 {name=ST0NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 2340 0 0 {name=l325 lab=trimb0}
C {lab_pin.sym} 2900 2310 2 0 {name=l326 lab=dn}
C {lab_pin.sym} 2900 2370 2 0 {name=l327 lab=un0}
C {lab_pin.sym} 2900 2340 2 0 {name=l328 lab=vdd}
T {static, minimum size} 2940 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2340 0 0 {name=SU0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2340 0 0 {name=l329 lab=trimb0}
C {lab_pin.sym} 3260 2310 2 0 {name=l330 lab=un0}
C {lab_pin.sym} 3260 2370 2 0 {name=l331 lab=vrefl}
C {lab_pin.sym} 3260 2340 2 0 {name=l332 lab=vss}
T {parks a disabled unit on vrefl, where the switch is strong} 3300 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=ST1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l333 lab=trim1}
C {lab_pin.sym} 20 2570 2 0 {name=l334 lab=up1}
C {lab_pin.sym} 20 2630 2 0 {name=l335 lab=dp}
C {lab_pin.sym} 20 2600 2 0 {name=l336 lab=vss}
T {static, minimum size} 60 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2600 0 0 {name=ST1PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2600 0 0 {name=l337 lab=trimb1}
C {lab_pin.sym} 380 2570 2 0 {name=l338 lab=dp}
C {lab_pin.sym} 380 2630 2 0 {name=l339 lab=up1}
C {lab_pin.sym} 380 2600 2 0 {name=l340 lab=vdd}
T {static, minimum size} 420 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=SU1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2600 0 0 {name=l341 lab=trimb1}
C {lab_pin.sym} 740 2570 2 0 {name=l342 lab=up1}
C {lab_pin.sym} 740 2630 2 0 {name=l343 lab=vrefl}
C {lab_pin.sym} 740 2600 2 0 {name=l344 lab=vss}
T {parks a disabled unit on vrefl, where the switch is strong} 780 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2600 0 0 {name=ST1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2600 0 0 {name=l345 lab=trim1}
C {lab_pin.sym} 1100 2570 2 0 {name=l346 lab=un1}
C {lab_pin.sym} 1100 2630 2 0 {name=l347 lab=dn}
C {lab_pin.sym} 1100 2600 2 0 {name=l348 lab=vss}
T {static, minimum size} 1140 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2600 0 0 {name=ST1NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2600 0 0 {name=l349 lab=trimb1}
C {lab_pin.sym} 1460 2570 2 0 {name=l350 lab=dn}
C {lab_pin.sym} 1460 2630 2 0 {name=l351 lab=un1}
C {lab_pin.sym} 1460 2600 2 0 {name=l352 lab=vdd}
T {static, minimum size} 1500 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=SU1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2600 0 0 {name=l353 lab=trimb1}
C {lab_pin.sym} 1820 2570 2 0 {name=l354 lab=un1}
C {lab_pin.sym} 1820 2630 2 0 {name=l355 lab=vrefl}
C {lab_pin.sym} 1820 2600 2 0 {name=l356 lab=vss}
T {parks a disabled unit on vrefl, where the switch is strong} 1860 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2600 0 0 {name=ST2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2600 0 0 {name=l357 lab=trim2}
C {lab_pin.sym} 2180 2570 2 0 {name=l358 lab=up2}
C {lab_pin.sym} 2180 2630 2 0 {name=l359 lab=dp}
C {lab_pin.sym} 2180 2600 2 0 {name=l360 lab=vss}
T {static, minimum size} 2220 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2600 0 0 {name=ST2PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 2600 0 0 {name=l361 lab=trimb2}
C {lab_pin.sym} 2540 2570 2 0 {name=l362 lab=dp}
C {lab_pin.sym} 2540 2630 2 0 {name=l363 lab=up2}
C {lab_pin.sym} 2540 2600 2 0 {name=l364 lab=vdd}
T {static, minimum size} 2580 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 2600 0 0 {name=SU2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 2600 0 0 {name=l365 lab=trimb2}
C {lab_pin.sym} 2900 2570 2 0 {name=l366 lab=up2}
C {lab_pin.sym} 2900 2630 2 0 {name=l367 lab=vrefl}
C {lab_pin.sym} 2900 2600 2 0 {name=l368 lab=vss}
T {parks a disabled unit on vrefl, where the switch is strong} 2940 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2600 0 0 {name=ST2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2600 0 0 {name=l369 lab=trim2}
C {lab_pin.sym} 3260 2570 2 0 {name=l370 lab=un2}
C {lab_pin.sym} 3260 2630 2 0 {name=l371 lab=dn}
C {lab_pin.sym} 3260 2600 2 0 {name=l372 lab=vss}
T {static, minimum size} 3300 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=ST2NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2860 0 0 {name=l373 lab=trimb2}
C {lab_pin.sym} 20 2830 2 0 {name=l374 lab=dn}
C {lab_pin.sym} 20 2890 2 0 {name=l375 lab=un2}
C {lab_pin.sym} 20 2860 2 0 {name=l376 lab=vdd}
T {static, minimum size} 60 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2860 0 0 {name=SU2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2860 0 0 {name=l377 lab=trimb2}
C {lab_pin.sym} 380 2830 2 0 {name=l378 lab=un2}
C {lab_pin.sym} 380 2890 2 0 {name=l379 lab=vrefl}
C {lab_pin.sym} 380 2860 2 0 {name=l380 lab=vss}
T {parks a disabled unit on vrefl, where the switch is strong} 420 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2860 0 0 {name=ST3PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2860 0 0 {name=l381 lab=trim3}
C {lab_pin.sym} 740 2830 2 0 {name=l382 lab=up3}
C {lab_pin.sym} 740 2890 2 0 {name=l383 lab=dp}
C {lab_pin.sym} 740 2860 2 0 {name=l384 lab=vss}
T {static, minimum size} 780 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2860 0 0 {name=ST3PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2860 0 0 {name=l385 lab=trimb3}
C {lab_pin.sym} 1100 2830 2 0 {name=l386 lab=dp}
C {lab_pin.sym} 1100 2890 2 0 {name=l387 lab=up3}
C {lab_pin.sym} 1100 2860 2 0 {name=l388 lab=vdd}
T {static, minimum size} 1140 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2860 0 0 {name=SU3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2860 0 0 {name=l389 lab=trimb3}
C {lab_pin.sym} 1460 2830 2 0 {name=l390 lab=up3}
C {lab_pin.sym} 1460 2890 2 0 {name=l391 lab=vrefl}
C {lab_pin.sym} 1460 2860 2 0 {name=l392 lab=vss}
T {parks a disabled unit on vrefl, where the switch is strong} 1500 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2860 0 0 {name=ST3NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2860 0 0 {name=l393 lab=trim3}
C {lab_pin.sym} 1820 2830 2 0 {name=l394 lab=un3}
C {lab_pin.sym} 1820 2890 2 0 {name=l395 lab=dn}
C {lab_pin.sym} 1820 2860 2 0 {name=l396 lab=vss}
T {static, minimum size} 1860 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2860 0 0 {name=ST3NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2860 0 0 {name=l397 lab=trimb3}
C {lab_pin.sym} 2180 2830 2 0 {name=l398 lab=dn}
C {lab_pin.sym} 2180 2890 2 0 {name=l399 lab=un3}
C {lab_pin.sym} 2180 2860 2 0 {name=l400 lab=vdd}
T {static, minimum size} 2220 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2860 0 0 {name=SU3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 2860 0 0 {name=l401 lab=trimb3}
C {lab_pin.sym} 2540 2830 2 0 {name=l402 lab=un3}
C {lab_pin.sym} 2540 2890 2 0 {name=l403 lab=vrefl}
C {lab_pin.sym} 2540 2860 2 0 {name=l404 lab=vss}
T {parks a disabled unit on vrefl, where the switch is strong} 2580 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 2860 0 0 {name=ST4PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 2860 0 0 {name=l405 lab=trim4}
C {lab_pin.sym} 2900 2830 2 0 {name=l406 lab=up4}
C {lab_pin.sym} 2900 2890 2 0 {name=l407 lab=dp}
C {lab_pin.sym} 2900 2860 2 0 {name=l408 lab=vss}
T {static, minimum size} 2940 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 2860 0 0 {name=ST4PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2860 0 0 {name=l409 lab=trimb4}
C {lab_pin.sym} 3260 2830 2 0 {name=l410 lab=dp}
C {lab_pin.sym} 3260 2890 2 0 {name=l411 lab=up4}
C {lab_pin.sym} 3260 2860 2 0 {name=l412 lab=vdd}
T {static, minimum size} 3300 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=SU4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3120 0 0 {name=l413 lab=trimb4}
C {lab_pin.sym} 20 3090 2 0 {name=l414 lab=up4}
C {lab_pin.sym} 20 3150 2 0 {name=l415 lab=vrefl}
C {lab_pin.sym} 20 3120 2 0 {name=l416 lab=vss}
T {parks a disabled unit on vrefl, where the switch is strong} 60 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3120 0 0 {name=ST4NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3120 0 0 {name=l417 lab=trim4}
C {lab_pin.sym} 380 3090 2 0 {name=l418 lab=un4}
C {lab_pin.sym} 380 3150 2 0 {name=l419 lab=dn}
C {lab_pin.sym} 380 3120 2 0 {name=l420 lab=vss}
T {static, minimum size} 420 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3120 0 0 {name=ST4NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3120 0 0 {name=l421 lab=trimb4}
C {lab_pin.sym} 740 3090 2 0 {name=l422 lab=dn}
C {lab_pin.sym} 740 3150 2 0 {name=l423 lab=un4}
C {lab_pin.sym} 740 3120 2 0 {name=l424 lab=vdd}
T {static, minimum size} 780 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3120 0 0 {name=SU4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3120 0 0 {name=l425 lab=trimb4}
C {lab_pin.sym} 1100 3090 2 0 {name=l426 lab=un4}
C {lab_pin.sym} 1100 3150 2 0 {name=l427 lab=vrefl}
C {lab_pin.sym} 1100 3120 2 0 {name=l428 lab=vss}
T {parks a disabled unit on vrefl, where the switch is strong} 1140 3070 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 3120 0 0 {name=XI5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1400 3120 0 0 {name=l429 lab=rst}
C {lab_pin.sym} 1480 3120 2 0 {name=l430 lab=rstb}
T {reset complement} 1500 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3120 0 0 {name=SR1N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3120 0 0 {name=l431 lab=rst}
C {lab_pin.sym} 1820 3090 2 0 {name=l432 lab=xp}
C {lab_pin.sym} 1820 3150 2 0 {name=l433 lab=vcmx}
C {lab_pin.sym} 1820 3120 2 0 {name=l434 lab=vss}
T {summing nodes to vcmx} 1860 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 3120 0 0 {name=SR1P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 3120 0 0 {name=l435 lab=rstb}
C {lab_pin.sym} 2180 3090 2 0 {name=l436 lab=vcmx}
C {lab_pin.sym} 2180 3150 2 0 {name=l437 lab=xp}
C {lab_pin.sym} 2180 3120 2 0 {name=l438 lab=vdd}
T {summing nodes to vcmx} 2220 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 3120 0 0 {name=SR2N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 3120 0 0 {name=l439 lab=rst}
C {lab_pin.sym} 2540 3090 2 0 {name=l440 lab=xn}
C {lab_pin.sym} 2540 3150 2 0 {name=l441 lab=vcmx}
C {lab_pin.sym} 2540 3120 2 0 {name=l442 lab=vss}
T {summing nodes to vcmx} 2580 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 3120 0 0 {name=SR2P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 3120 0 0 {name=l443 lab=rstb}
C {lab_pin.sym} 2900 3090 2 0 {name=l444 lab=vcmx}
C {lab_pin.sym} 2900 3150 2 0 {name=l445 lab=xn}
C {lab_pin.sym} 2900 3120 2 0 {name=l446 lab=vdd}
T {summing nodes to vcmx} 2940 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 3120 0 0 {name=SR3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 3120 0 0 {name=l447 lab=rst}
C {lab_pin.sym} 3260 3090 2 0 {name=l448 lab=outp}
C {lab_pin.sym} 3260 3150 2 0 {name=l449 lab=vcm}
C {lab_pin.sym} 3260 3120 2 0 {name=l450 lab=vss}
T {outputs to vcm} 3300 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=SR3P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3380 0 0 {name=l451 lab=rstb}
C {lab_pin.sym} 20 3350 2 0 {name=l452 lab=vcm}
C {lab_pin.sym} 20 3410 2 0 {name=l453 lab=outp}
C {lab_pin.sym} 20 3380 2 0 {name=l454 lab=vdd}
T {outputs to vcm} 60 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3380 0 0 {name=SR4N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3380 0 0 {name=l455 lab=rst}
C {lab_pin.sym} 380 3350 2 0 {name=l456 lab=outn}
C {lab_pin.sym} 380 3410 2 0 {name=l457 lab=vcm}
C {lab_pin.sym} 380 3380 2 0 {name=l458 lab=vss}
T {outputs to vcm} 420 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3380 0 0 {name=SR4P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3380 0 0 {name=l459 lab=rstb}
C {lab_pin.sym} 740 3350 2 0 {name=l460 lab=vcm}
C {lab_pin.sym} 740 3410 2 0 {name=l461 lab=outn}
C {lab_pin.sym} 740 3380 2 0 {name=l462 lab=vdd}
T {outputs to vcm} 780 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3380 0 0 {name=SR5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3380 0 0 {name=l463 lab=rstb}
C {lab_pin.sym} 1100 3350 2 0 {name=l464 lab=fn}
C {lab_pin.sym} 1100 3410 2 0 {name=l465 lab=fp}
C {lab_pin.sym} 1100 3380 2 0 {name=l466 lab=vdd}
T {shorts the fold nodes in reset} 1140 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3380 0 0 {name=SR6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3380 0 0 {name=l467 lab=rst}
C {lab_pin.sym} 1460 3350 2 0 {name=l468 lab=vcmfb}
C {lab_pin.sym} 1460 3410 2 0 {name=l469 lab=vbn}
C {lab_pin.sym} 1460 3380 2 0 {name=l470 lab=vss}
T {sets the CMFB charge in reset} 1500 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3670 0 0 {name=MNBT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3670 0 0 {name=l479 lab=vbnc}
C {lab_pin.sym} 20 3640 2 0 {name=l480 lab=nrn}
C {lab_pin.sym} 20 3700 2 0 {name=l481 lab=vss}
C {lab_pin.sym} 20 3670 2 0 {name=l482 lab=vss}
T {triode foot, sets the Vds of M10 to M13} 60 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3670 0 0 {name=MPBT l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3670 0 0 {name=l483 lab=vbpc}
C {lab_pin.sym} 380 3640 2 0 {name=l484 lab=vdd}
C {lab_pin.sym} 380 3700 2 0 {name=l485 lab=nrp}
C {lab_pin.sym} 380 3670 2 0 {name=l486 lab=vdd}
T {triode foot, sets the Vds of M4 and M5} 420 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 3670 0 0 {name=CL1 w=37.8u l=37.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 3640 3 0 {name=l487 lab=lp}
C {lab_pin.sym} 720 3700 1 0 {name=l488 lab=vss}
T {phi1 load, 2.15 pF: phase margin while Ci alone feeds back} 780 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 3670 0 0 {name=CL2 w=37.8u l=37.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 3640 3 0 {name=l489 lab=ln}
C {lab_pin.sym} 1080 3700 1 0 {name=l490 lab=vss}
T {phi1 load, 2.15 pF: phase margin while Ci alone feeds back} 1140 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3670 0 0 {name=SL1N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3670 0 0 {name=l491 lab=p1}
C {lab_pin.sym} 1460 3640 2 0 {name=l492 lab=lp}
C {lab_pin.sym} 1460 3700 2 0 {name=l493 lab=outp}
C {lab_pin.sym} 1460 3670 2 0 {name=l494 lab=vss}
T {phi1 load switch} 1500 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3670 0 0 {name=SL1P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3670 0 0 {name=l495 lab=p1b}
C {lab_pin.sym} 1820 3640 2 0 {name=l496 lab=lp}
C {lab_pin.sym} 1820 3700 2 0 {name=l497 lab=outp}
C {lab_pin.sym} 1820 3670 2 0 {name=l498 lab=vdd}
T {phi1 load switch} 1860 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3670 0 0 {name=SL2N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 3670 0 0 {name=l499 lab=p1}
C {lab_pin.sym} 2180 3640 2 0 {name=l500 lab=ln}
C {lab_pin.sym} 2180 3700 2 0 {name=l501 lab=outn}
C {lab_pin.sym} 2180 3670 2 0 {name=l502 lab=vss}
T {phi1 load switch} 2220 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 3670 0 0 {name=SL2P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 3670 0 0 {name=l503 lab=p1b}
C {lab_pin.sym} 2540 3640 2 0 {name=l504 lab=ln}
C {lab_pin.sym} 2540 3700 2 0 {name=l505 lab=outn}
C {lab_pin.sym} 2540 3670 2 0 {name=l506 lab=vdd}
T {phi1 load switch} 2580 3620 0 0 0.2 0.2 {}
