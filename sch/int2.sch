v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {int2: second integrator} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=vrefh}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=vrefl}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=p1}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=p1b}
C {ipin.sym} -600 20 0 0 {name=p9 lab=p1d}
C {ipin.sym} -600 60 0 0 {name=p10 lab=p1db}
C {ipin.sym} -600 100 0 0 {name=p11 lab=p2}
C {ipin.sym} -600 140 0 0 {name=p12 lab=p2b}
C {ipin.sym} -600 180 0 0 {name=p13 lab=p2d}
C {ipin.sym} -600 220 0 0 {name=p14 lab=p2db}
C {ipin.sym} -600 260 0 0 {name=p15 lab=dacp}
C {ipin.sym} -600 300 0 0 {name=p16 lab=dacpb}
C {ipin.sym} -600 340 0 0 {name=p17 lab=dacn}
C {ipin.sym} -600 380 0 0 {name=p18 lab=dacnb}
C {ipin.sym} -600 420 0 0 {name=p19 lab=rst}
C {iopin.sym} -600 460 0 0 {name=p20 lab=ib}
C {opin.sym} -600 500 0 0 {name=p21 lab=outp}
C {opin.sym} -600 540 0 0 {name=p22 lab=outn}
T {bias and references} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=1u w=16u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {diode for ib2, 10 uA, unit 2.5 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB1 l=1u w=16u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 30 2 0 {name=l6 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 420 0 2 0 {name=l8 lab=vdd}
T {5 uA into MNB} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MNB l=2u w=17u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 2 0 {name=l9 lab=vbn}
C {lab_pin.sym} 420 290 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 420 260 2 0 {name=l12 lab=vss}
T {unit 6 % wide, since MPB1 drain sits higher than MPD} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB2 l=1u w=16u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 820 30 2 0 {name=l14 lab=vbnc}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 820 0 2 0 {name=l16 lab=vdd}
T {5 uA} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MNBC l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 2 0 {name=l17 lab=vbnc}
C {lab_pin.sym} 820 290 2 0 {name=l18 lab=nrn}
C {lab_pin.sym} 780 260 0 0 {name=l19 lab=vbnc}
C {lab_pin.sym} 820 260 2 0 {name=l20 lab=vss}
T {density of M8, so sp sits at the MNBT drop} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=MNBT l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 2 0 {name=l21 lab=nrn}
C {lab_pin.sym} 2420 290 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 2380 260 0 0 {name=l23 lab=vbnc}
C {lab_pin.sym} 2420 260 2 0 {name=l24 lab=vss}
T {triode, sets the sink drain at 1.14 V and 85 C, where the cascode needs the room} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNBP l=2u w=16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 2 0 {name=l25 lab=vbpc}
C {lab_pin.sym} 1220 290 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1180 260 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 1220 260 2 0 {name=l28 lab=vss}
T {5 uA} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPBC l=0.5u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l29 lab=nrp}
C {lab_pin.sym} 1220 30 2 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 1180 0 0 0 {name=l31 lab=vbpc}
C {lab_pin.sym} 1220 0 2 0 {name=l32 lab=vdd}
T {density of M6, so fp sits one MPBT drop below vdd} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPBT l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 2420 30 2 0 {name=l34 lab=nrp}
C {lab_pin.sym} 2380 0 0 0 {name=l35 lab=vbpc}
C {lab_pin.sym} 2420 0 2 0 {name=l36 lab=vdd}
T {triode, sets the source drain at 1.14 V and 85 C, where the cascode needs the room} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=RCM1 w=0.5e-6 l=11e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1600 30 2 0 {name=l38 lab=vcm}
T {vcm = vdd/2, 18 uA, 16 kOhm source} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 260 0 0 {name=RCM2 w=0.5e-6 l=11e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 2 0 {name=l39 lab=vcm}
C {lab_pin.sym} 1600 290 2 0 {name=l40 lab=vss}
T {matched half} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CCM model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 2 0 {name=l41 lab=vcm}
C {lab_pin.sym} 2000 30 2 0 {name=l42 lab=vss}
T {0.6 pF, steadies vcm against plate kicks} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 260 0 0 {name=CBN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 230 2 0 {name=l43 lab=vbn}
C {lab_pin.sym} 2000 290 2 0 {name=l44 lab=vss}
T {0.1 pF, absorbs CMFB refresh kicks} 2060 240 0 0 0.2 0.2 {}
T {folded-cascode OTA, NMOS input} 0 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l45 lab=fp}
C {lab_pin.sym} 20 810 2 0 {name=l46 lab=tail}
C {lab_pin.sym} -20 780 0 0 {name=l47 lab=xp}
C {lab_pin.sym} 20 780 2 0 {name=l48 lab=vss}
T {15 uA, weak inversion, gm 0.3 mS, L 1u for gain} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 2 0 {name=l49 lab=fn}
C {lab_pin.sym} 420 810 2 0 {name=l50 lab=tail}
C {lab_pin.sym} 380 780 0 0 {name=l51 lab=xn}
C {lab_pin.sym} 420 780 2 0 {name=l52 lab=vss}
T {15 uA, weak inversion, gm 0.3 mS, L 1u for gain} 460 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M3 l=2u w=16u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 2 0 {name=l53 lab=tail}
C {lab_pin.sym} 820 810 2 0 {name=l54 lab=vss}
C {lab_pin.sym} 780 780 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 820 780 2 0 {name=l56 lab=vss}
T {tail 30 uA, slew of the phi2 charge dump} 860 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M4 l=1u w=16u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 550 2 0 {name=l58 lab=fp}
C {lab_pin.sym} -20 520 0 0 {name=l59 lab=ib}
C {lab_pin.sym} 20 520 2 0 {name=l60 lab=vdd}
T {22.5 uA, input 15 uA plus cascode 7.5 uA. L 1u, as its whole mirror, keeps it in saturation with +-0.5 V out at 1.14 V and 85 C} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M5 l=1u w=16u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 420 550 2 0 {name=l62 lab=fn}
C {lab_pin.sym} 380 520 0 0 {name=l63 lab=ib}
C {lab_pin.sym} 420 520 2 0 {name=l64 lab=vdd}
T {22.5 uA, input 15 uA plus cascode 7.5 uA. L 1u, as its whole mirror, keeps it in saturation with +-0.5 V out at 1.14 V and 85 C} 460 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=M6 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 2 0 {name=l65 lab=fp}
C {lab_pin.sym} 820 550 2 0 {name=l66 lab=outp}
C {lab_pin.sym} 780 520 0 0 {name=l67 lab=vbpc}
C {lab_pin.sym} 820 520 2 0 {name=l68 lab=vdd}
T {7.5 uA, sets the slew current of its side, 64u wide for a low saturation voltage at 85 C} 860 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M7 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 2 0 {name=l69 lab=fn}
C {lab_pin.sym} 1220 550 2 0 {name=l70 lab=outn}
C {lab_pin.sym} 1180 520 0 0 {name=l71 lab=vbpc}
C {lab_pin.sym} 1220 520 2 0 {name=l72 lab=vdd}
T {7.5 uA, sets the slew current of its side, 64u wide for a low saturation voltage at 85 C} 1260 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M8 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 2 0 {name=l73 lab=outp}
C {lab_pin.sym} 1220 810 2 0 {name=l74 lab=sp}
C {lab_pin.sym} 1180 780 0 0 {name=l75 lab=vbnc}
C {lab_pin.sym} 1220 780 2 0 {name=l76 lab=vss}
T {7.5 uA, sets the slew current of its side, 32u wide for a low saturation voltage at 85 C} 1260 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M9 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 2 0 {name=l77 lab=outn}
C {lab_pin.sym} 1620 810 2 0 {name=l78 lab=sn}
C {lab_pin.sym} 1580 780 0 0 {name=l79 lab=vbnc}
C {lab_pin.sym} 1620 780 2 0 {name=l80 lab=vss}
T {7.5 uA, sets the slew current of its side, 32u wide for a low saturation voltage at 85 C} 1660 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 780 0 0 {name=M10 l=2u w=16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 750 2 0 {name=l81 lab=sp}
C {lab_pin.sym} 2020 810 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 1980 780 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 2020 780 2 0 {name=l84 lab=vss}
T {fixed 5 uA of the sink, following the 7.5 uA cascode current. L 2u, as the whole vbn mirror, for headroom at 1.14 V and 85 C} 2060 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=M12 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 2 0 {name=l85 lab=sp}
C {lab_pin.sym} 2020 550 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 1980 520 0 0 {name=l87 lab=vcmfb}
C {lab_pin.sym} 2020 520 2 0 {name=l88 lab=vss}
T {2.5 uA at vcmfb = vbn, one unit} 2060 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 780 0 0 {name=M11 l=2u w=16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 750 2 0 {name=l89 lab=sn}
C {lab_pin.sym} 2420 810 2 0 {name=l90 lab=vss}
C {lab_pin.sym} 2380 780 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 2420 780 2 0 {name=l92 lab=vss}
T {fixed 5 uA of the sink, following the 7.5 uA cascode current. L 2u, as the whole vbn mirror, for headroom at 1.14 V and 85 C} 2460 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=M13 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 2 0 {name=l93 lab=sn}
C {lab_pin.sym} 2420 550 2 0 {name=l94 lab=vss}
C {lab_pin.sym} 2380 520 0 0 {name=l95 lab=vcmfb}
C {lab_pin.sym} 2420 520 2 0 {name=l96 lab=vss}
T {2.5 uA at vcmfb = vbn, one unit} 2460 500 0 0 0.2 0.2 {}
T {switched-capacitor CMFB, refreshed in phi1} 0 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CC1 model=cap_cmim w=4.03u l=4.03u m=6 spiceprefix=X}
C {lab_pin.sym} 0 1010 2 0 {name=l97 lab=outp}
C {lab_pin.sym} 0 1070 2 0 {name=l98 lab=vcmfb}
T {150 fF sense cap: against the 0.7 pF of the M12/M13 gates it keeps the common-mode loop gain above 2 in phi1} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1040 0 0 {name=CC2 model=cap_cmim w=4.03u l=4.03u m=6 spiceprefix=X}
C {lab_pin.sym} 400 1010 2 0 {name=l99 lab=outn}
C {lab_pin.sym} 400 1070 2 0 {name=l100 lab=vcmfb}
T {150 fF sense cap: against the 0.7 pF of the M12/M13 gates it keeps the common-mode loop gain above 2 in phi1} 460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1040 0 0 {name=CR1 model=cap_cmim w=4.03u l=4.03u m=3 spiceprefix=X}
C {lab_pin.sym} 800 1010 2 0 {name=l101 lab=cpt}
C {lab_pin.sym} 800 1070 2 0 {name=l102 lab=cpb}
T {75 fF refresh cap, half of CC as before} 860 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1040 0 0 {name=CR2 model=cap_cmim w=4.03u l=4.03u m=3 spiceprefix=X}
C {lab_pin.sym} 1200 1010 2 0 {name=l103 lab=cnt}
C {lab_pin.sym} 1200 1070 2 0 {name=l104 lab=cnb}
T {75 fF refresh cap, half of CC as before} 1260 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 2 0 {name=l105 lab=cpt}
C {lab_pin.sym} 20 1330 2 0 {name=l106 lab=vcm}
C {lab_pin.sym} -20 1300 0 0 {name=l107 lab=p1}
C {lab_pin.sym} 20 1300 2 0 {name=l108 lab=vss}
T {TG: NMOS alone is off at vcm at ss_cold} 60 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=MC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 2 0 {name=l109 lab=vcm}
C {lab_pin.sym} 2420 1070 2 0 {name=l110 lab=cpt}
C {lab_pin.sym} 2380 1040 0 0 {name=l111 lab=p1b}
C {lab_pin.sym} 2420 1040 2 0 {name=l112 lab=vdd}
T {1u, twice the NMOS for mid-rail} 2460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 2 0 {name=l113 lab=cpb}
C {lab_pin.sym} 420 1330 2 0 {name=l114 lab=vbn}
C {lab_pin.sym} 380 1300 0 0 {name=l115 lab=p1}
C {lab_pin.sym} 420 1300 2 0 {name=l116 lab=vss}
T {low side, NMOS alone} 460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 2 0 {name=l117 lab=cnt}
C {lab_pin.sym} 820 1330 2 0 {name=l118 lab=vcm}
C {lab_pin.sym} 780 1300 0 0 {name=l119 lab=p1}
C {lab_pin.sym} 820 1300 2 0 {name=l120 lab=vss}
T {as MC1} 860 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1040 0 0 {name=MC3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1010 2 0 {name=l121 lab=vcm}
C {lab_pin.sym} 2820 1070 2 0 {name=l122 lab=cnt}
C {lab_pin.sym} 2780 1040 0 0 {name=l123 lab=p1b}
C {lab_pin.sym} 2820 1040 2 0 {name=l124 lab=vdd}
T {as MC1P} 2860 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MC4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 2 0 {name=l125 lab=cnb}
C {lab_pin.sym} 1220 1330 2 0 {name=l126 lab=vbn}
C {lab_pin.sym} 1180 1300 0 0 {name=l127 lab=p1}
C {lab_pin.sym} 1220 1300 2 0 {name=l128 lab=vss}
T {as MC2} 1260 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MC5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 2 0 {name=l129 lab=cpt}
C {lab_pin.sym} 1620 1330 2 0 {name=l130 lab=outp}
C {lab_pin.sym} 1580 1300 0 0 {name=l131 lab=p2}
C {lab_pin.sym} 1620 1300 2 0 {name=l132 lab=vss}
T {output swings, TG} 1660 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=MC5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 2 0 {name=l133 lab=outp}
C {lab_pin.sym} 2020 1330 2 0 {name=l134 lab=cpt}
C {lab_pin.sym} 1980 1300 0 0 {name=l135 lab=p2b}
C {lab_pin.sym} 2020 1300 2 0 {name=l136 lab=vdd}
T {1u, twice the NMOS} 2060 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MC6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 2 0 {name=l137 lab=cnt}
C {lab_pin.sym} 2420 1330 2 0 {name=l138 lab=outn}
C {lab_pin.sym} 2380 1300 0 0 {name=l139 lab=p2}
C {lab_pin.sym} 2420 1300 2 0 {name=l140 lab=vss}
T {as MC5N} 2460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1300 0 0 {name=MC6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 2 0 {name=l141 lab=outn}
C {lab_pin.sym} 2820 1330 2 0 {name=l142 lab=cnt}
C {lab_pin.sym} 2780 1300 0 0 {name=l143 lab=p2b}
C {lab_pin.sym} 2820 1300 2 0 {name=l144 lab=vdd}
T {as MC5P} 2860 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MC7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 2 0 {name=l145 lab=cpb}
C {lab_pin.sym} 1620 1070 2 0 {name=l146 lab=vcmfb}
C {lab_pin.sym} 1580 1040 0 0 {name=l147 lab=p2}
C {lab_pin.sym} 1620 1040 2 0 {name=l148 lab=vss}
T {vcmfb near 0.2 V, NMOS alone, 25 fF load} 1660 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=MC8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 2 0 {name=l149 lab=cnb}
C {lab_pin.sym} 2020 1070 2 0 {name=l150 lab=vcmfb}
C {lab_pin.sym} 1980 1040 0 0 {name=l151 lab=p2}
C {lab_pin.sym} 2020 1040 2 0 {name=l152 lab=vss}
T {as MC7} 2060 1020 0 0 0.2 0.2 {}
T {Cs2 250 fF, Cdac2 75 fF, Ci2 1 pF, all from one 25 fF unit} 0 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=CS1 model=cap_cmim w=4.03u l=4.03u m=10 spiceprefix=X}
C {lab_pin.sym} 0 1530 2 0 {name=l153 lab=tp}
C {lab_pin.sym} 0 1590 2 0 {name=l154 lab=bp}
T {Cs2, 10 units} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1560 0 0 {name=CS2 model=cap_cmim w=4.03u l=4.03u m=10 spiceprefix=X}
C {lab_pin.sym} 400 1530 2 0 {name=l155 lab=tn}
C {lab_pin.sym} 400 1590 2 0 {name=l156 lab=bn}
T {Cs2, 10 units} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1560 0 0 {name=CD1 model=cap_cmim w=4.03u l=4.03u m=3 spiceprefix=X}
C {lab_pin.sym} 800 1530 2 0 {name=l157 lab=tp}
C {lab_pin.sym} 800 1590 2 0 {name=l158 lab=dp}
T {Cdac2, 3 units} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1560 0 0 {name=CD2 model=cap_cmim w=4.03u l=4.03u m=3 spiceprefix=X}
C {lab_pin.sym} 1200 1530 2 0 {name=l159 lab=tn}
C {lab_pin.sym} 1200 1590 2 0 {name=l160 lab=dn}
T {Cdac2, 3 units} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1560 0 0 {name=CI1 model=cap_cmim w=4.03u l=4.03u m=40 spiceprefix=X}
C {lab_pin.sym} 1600 1530 2 0 {name=l161 lab=xp}
C {lab_pin.sym} 1600 1590 2 0 {name=l162 lab=outp}
T {Ci2, 40 units, bottom plate on the output} 1660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1560 0 0 {name=CI2 model=cap_cmim w=4.03u l=4.03u m=40 spiceprefix=X}
C {lab_pin.sym} 2000 1530 2 0 {name=l163 lab=xn}
C {lab_pin.sym} 2000 1590 2 0 {name=l164 lab=outn}
T {Ci2, 40 units, bottom plate on the output} 2060 1540 0 0 0.2 0.2 {}
T {bottom-plate sampling and transfer switches} 0 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=S1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 2 0 {name=l165 lab=bp}
C {lab_pin.sym} 20 1850 2 0 {name=l166 lab=inp}
C {lab_pin.sym} -20 1820 0 0 {name=l167 lab=p1d}
C {lab_pin.sym} 20 1820 2 0 {name=l168 lab=vss}
T {TG, 13 kOhm mid-rail at ss_cold, 3 ns with Cs2} 60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1820 0 0 {name=S1P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1790 2 0 {name=l169 lab=inp}
C {lab_pin.sym} 420 1850 2 0 {name=l170 lab=bp}
C {lab_pin.sym} 380 1820 0 0 {name=l171 lab=p1db}
C {lab_pin.sym} 420 1820 2 0 {name=l172 lab=vdd}
T {twice the NMOS width} 460 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1820 0 0 {name=S2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 2 0 {name=l173 lab=bn}
C {lab_pin.sym} 820 1850 2 0 {name=l174 lab=inn}
C {lab_pin.sym} 780 1820 0 0 {name=l175 lab=p1d}
C {lab_pin.sym} 820 1820 2 0 {name=l176 lab=vss}
T {as S1N} 860 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=S2P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 2 0 {name=l177 lab=inn}
C {lab_pin.sym} 1220 1850 2 0 {name=l178 lab=bn}
C {lab_pin.sym} 1180 1820 0 0 {name=l179 lab=p1db}
C {lab_pin.sym} 1220 1820 2 0 {name=l180 lab=vdd}
T {as S1P} 1260 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=S3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 2 0 {name=l181 lab=tp}
C {lab_pin.sym} 1620 1850 2 0 {name=l182 lab=vcm}
C {lab_pin.sym} 1580 1820 0 0 {name=l183 lab=p1}
C {lab_pin.sym} 1620 1820 2 0 {name=l184 lab=vss}
T {top plate, opens first. 8u: at 2u the plate was still 10 mV off vcm when phi1 ended at ss_cold} 1660 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1820 0 0 {name=S3P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 2 0 {name=l185 lab=vcm}
C {lab_pin.sym} 2020 1850 2 0 {name=l186 lab=tp}
C {lab_pin.sym} 1980 1820 0 0 {name=l187 lab=p1b}
C {lab_pin.sym} 2020 1820 2 0 {name=l188 lab=vdd}
T {TG: NMOS alone fails at vcm at ss_cold. 16u, twice the NMOS, since both halves are near threshold there} 2060 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1820 0 0 {name=S4N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1790 2 0 {name=l189 lab=tn}
C {lab_pin.sym} 2420 1850 2 0 {name=l190 lab=vcm}
C {lab_pin.sym} 2380 1820 0 0 {name=l191 lab=p1}
C {lab_pin.sym} 2420 1820 2 0 {name=l192 lab=vss}
T {as S3N} 2460 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1820 0 0 {name=S4P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1790 2 0 {name=l193 lab=vcm}
C {lab_pin.sym} 2820 1850 2 0 {name=l194 lab=tn}
C {lab_pin.sym} 2780 1820 0 0 {name=l195 lab=p1b}
C {lab_pin.sym} 2820 1820 2 0 {name=l196 lab=vdd}
T {as S3P} 2860 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=S5N l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 2 0 {name=l197 lab=tp}
C {lab_pin.sym} 20 2110 2 0 {name=l198 lab=xp}
C {lab_pin.sym} -20 2080 0 0 {name=l199 lab=p2}
C {lab_pin.sym} 20 2080 2 0 {name=l200 lab=vss}
T {in series with Cs2 in phi2, 5 kOhm at ss_cold} 60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2080 0 0 {name=S5P l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2050 2 0 {name=l201 lab=xp}
C {lab_pin.sym} 420 2110 2 0 {name=l202 lab=tp}
C {lab_pin.sym} 380 2080 0 0 {name=l203 lab=p2b}
C {lab_pin.sym} 420 2080 2 0 {name=l204 lab=vdd}
T {twice the NMOS width} 460 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=S6N l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 2 0 {name=l205 lab=tn}
C {lab_pin.sym} 820 2110 2 0 {name=l206 lab=xn}
C {lab_pin.sym} 780 2080 0 0 {name=l207 lab=p2}
C {lab_pin.sym} 820 2080 2 0 {name=l208 lab=vss}
T {as S5N} 860 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=S6P l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 2 0 {name=l209 lab=xn}
C {lab_pin.sym} 1220 2110 2 0 {name=l210 lab=tn}
C {lab_pin.sym} 1180 2080 0 0 {name=l211 lab=p2b}
C {lab_pin.sym} 1220 2080 2 0 {name=l212 lab=vdd}
T {as S5P} 1260 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=S7N l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 2 0 {name=l213 lab=bp}
C {lab_pin.sym} 1620 2110 2 0 {name=l214 lab=bn}
C {lab_pin.sym} 1580 2080 0 0 {name=l215 lab=p2d}
C {lab_pin.sym} 1620 2080 2 0 {name=l216 lab=vss}
T {bottom plates shorted in phi2, wide like S5} 1660 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2080 0 0 {name=S7P l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2050 2 0 {name=l217 lab=bn}
C {lab_pin.sym} 2020 2110 2 0 {name=l218 lab=bp}
C {lab_pin.sym} 1980 2080 0 0 {name=l219 lab=p2db}
C {lab_pin.sym} 2020 2080 2 0 {name=l220 lab=vdd}
T {twice the NMOS width} 2060 2060 0 0 0.2 0.2 {}
T {DAC switches} 0 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=S8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 2 0 {name=l221 lab=vrefh}
C {lab_pin.sym} 20 2370 2 0 {name=l222 lab=dp}
C {lab_pin.sym} -20 2340 0 0 {name=l223 lab=dacpb}
C {lab_pin.sym} 20 2340 2 0 {name=l224 lab=vdd}
T {vrefh 0.85 V, PMOS alone} 60 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2340 0 0 {name=S9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2310 2 0 {name=l225 lab=dp}
C {lab_pin.sym} 420 2370 2 0 {name=l226 lab=vrefl}
C {lab_pin.sym} 380 2340 0 0 {name=l227 lab=dacn}
C {lab_pin.sym} 420 2340 2 0 {name=l228 lab=vss}
T {vrefl 0.35 V, NMOS alone} 460 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=S10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 2 0 {name=l229 lab=dn}
C {lab_pin.sym} 820 2370 2 0 {name=l230 lab=vrefl}
C {lab_pin.sym} 780 2340 0 0 {name=l231 lab=dacp}
C {lab_pin.sym} 820 2340 2 0 {name=l232 lab=vss}
T {as S9} 860 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=S11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 2 0 {name=l233 lab=vrefh}
C {lab_pin.sym} 1220 2370 2 0 {name=l234 lab=dn}
C {lab_pin.sym} 1180 2340 0 0 {name=l235 lab=dacnb}
C {lab_pin.sym} 1220 2340 2 0 {name=l236 lab=vdd}
T {as S8} 1260 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=S12N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 2 0 {name=l237 lab=dp}
C {lab_pin.sym} 1620 2370 2 0 {name=l238 lab=vcm}
C {lab_pin.sym} 1580 2340 0 0 {name=l239 lab=p1d}
C {lab_pin.sym} 1620 2340 2 0 {name=l240 lab=vss}
T {DAC plates at vcm in phi1. 2u: at 0.5u a plate coming up from vrefl kept 25 mV at ss_cold, a memory of the last decision} 1660 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2340 0 0 {name=S12P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2310 2 0 {name=l241 lab=vcm}
C {lab_pin.sym} 2020 2370 2 0 {name=l242 lab=dp}
C {lab_pin.sym} 1980 2340 0 0 {name=l243 lab=p1db}
C {lab_pin.sym} 2020 2340 2 0 {name=l244 lab=vdd}
T {twice the NMOS width} 2060 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2340 0 0 {name=S13N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2310 2 0 {name=l245 lab=dn}
C {lab_pin.sym} 2420 2370 2 0 {name=l246 lab=vcm}
C {lab_pin.sym} 2380 2340 0 0 {name=l247 lab=p1d}
C {lab_pin.sym} 2420 2340 2 0 {name=l248 lab=vss}
T {as S12N} 2460 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2340 0 0 {name=S13P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2310 2 0 {name=l249 lab=vcm}
C {lab_pin.sym} 2820 2370 2 0 {name=l250 lab=dn}
C {lab_pin.sym} 2780 2340 0 0 {name=l251 lab=p1db}
C {lab_pin.sym} 2820 2340 2 0 {name=l252 lab=vdd}
T {as S12P} 2860 2320 0 0 0.2 0.2 {}
T {reset} 0 2480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2600 0 0 {name=XRST VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 2600 0 0 {name=l253 lab=rst}
C {lab_pin.sym} 40 2600 2 0 {name=l254 lab=rstb}
T {rstb for the reset TGs} 60 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=SR1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 2 0 {name=l255 lab=xp}
C {lab_pin.sym} 420 2630 2 0 {name=l256 lab=outp}
C {lab_pin.sym} 380 2600 0 0 {name=l257 lab=rst}
C {lab_pin.sym} 420 2600 2 0 {name=l258 lab=vss}
T {shorts Ci2} 460 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=SR1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2570 2 0 {name=l259 lab=outp}
C {lab_pin.sym} 820 2630 2 0 {name=l260 lab=xp}
C {lab_pin.sym} 780 2600 0 0 {name=l261 lab=rstb}
C {lab_pin.sym} 820 2600 2 0 {name=l262 lab=vdd}
T {static, slow is fine} 860 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=SR2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 2 0 {name=l263 lab=xn}
C {lab_pin.sym} 1220 2630 2 0 {name=l264 lab=outn}
C {lab_pin.sym} 1180 2600 0 0 {name=l265 lab=rst}
C {lab_pin.sym} 1220 2600 2 0 {name=l266 lab=vss}
T {as SR1N} 1260 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2600 0 0 {name=SR2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 2 0 {name=l267 lab=outn}
C {lab_pin.sym} 1620 2630 2 0 {name=l268 lab=xn}
C {lab_pin.sym} 1580 2600 0 0 {name=l269 lab=rstb}
C {lab_pin.sym} 1620 2600 2 0 {name=l270 lab=vdd}
T {as SR1P} 1660 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=SR3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2570 2 0 {name=l271 lab=xp}
C {lab_pin.sym} 2020 2630 2 0 {name=l272 lab=vcm}
C {lab_pin.sym} 1980 2600 0 0 {name=l273 lab=rst}
C {lab_pin.sym} 2020 2600 2 0 {name=l274 lab=vss}
T {holds the common mode in reset, TG for ss_cold} 2060 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2860 0 0 {name=SR3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 2 0 {name=l275 lab=vcm}
C {lab_pin.sym} 1220 2890 2 0 {name=l276 lab=xp}
C {lab_pin.sym} 1180 2860 0 0 {name=l277 lab=rstb}
C {lab_pin.sym} 1220 2860 2 0 {name=l278 lab=vdd}
T {twice the NMOS width} 1260 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2600 0 0 {name=SR4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2570 2 0 {name=l279 lab=xn}
C {lab_pin.sym} 2420 2630 2 0 {name=l280 lab=vcm}
C {lab_pin.sym} 2380 2600 0 0 {name=l281 lab=rst}
C {lab_pin.sym} 2420 2600 2 0 {name=l282 lab=vss}
T {as SR3N} 2460 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2860 0 0 {name=SR4P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 2 0 {name=l283 lab=vcm}
C {lab_pin.sym} 1620 2890 2 0 {name=l284 lab=xn}
C {lab_pin.sym} 1580 2860 0 0 {name=l285 lab=rstb}
C {lab_pin.sym} 1620 2860 2 0 {name=l286 lab=vdd}
T {as SR3P} 1660 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=SR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2570 2 0 {name=l287 lab=vcmfb}
C {lab_pin.sym} 2820 2630 2 0 {name=l288 lab=vbn}
C {lab_pin.sym} 2780 2600 0 0 {name=l289 lab=rst}
C {lab_pin.sym} 2820 2600 2 0 {name=l290 lab=vss}
T {defines vcmfb at DC and in reset} 2860 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=SR6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2830 2 0 {name=l291 lab=bp}
C {lab_pin.sym} 420 2890 2 0 {name=l292 lab=vcm}
C {lab_pin.sym} 380 2860 0 0 {name=l293 lab=rst}
C {lab_pin.sym} 420 2860 2 0 {name=l294 lab=vss}
T {bottom plates float in phi2, DC level in reset} 460 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2860 0 0 {name=SR7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2830 2 0 {name=l295 lab=bn}
C {lab_pin.sym} 820 2890 2 0 {name=l296 lab=vcm}
C {lab_pin.sym} 780 2860 0 0 {name=l297 lab=rst}
C {lab_pin.sym} 820 2860 2 0 {name=l298 lab=vss}
T {as SR6} 860 2840 0 0 0.2 0.2 {}
T {estimated wire loads} 0 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3120 0 0 {name=CWxp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3090 2 0 {name=l299 lab=xp}
C {lab_pin.sym} 0 3150 2 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 3120 0 0 {name=CWxn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 3090 2 0 {name=l301 lab=xn}
C {lab_pin.sym} 400 3150 2 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3120 0 0 {name=CWtp model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 800 3090 2 0 {name=l303 lab=tp}
C {lab_pin.sym} 800 3150 2 0 {name=l304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3120 0 0 {name=CWtn model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1200 3090 2 0 {name=l305 lab=tn}
C {lab_pin.sym} 1200 3150 2 0 {name=l306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3120 0 0 {name=CWoutp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 3090 2 0 {name=l307 lab=outp}
C {lab_pin.sym} 1600 3150 2 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 3120 0 0 {name=CWoutn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 3090 2 0 {name=l309 lab=outn}
C {lab_pin.sym} 2000 3150 2 0 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 3120 0 0 {name=CWfp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 3090 2 0 {name=l311 lab=fp}
C {lab_pin.sym} 2400 3150 2 0 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 3120 0 0 {name=CWfn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 3090 2 0 {name=l313 lab=fn}
C {lab_pin.sym} 2800 3150 2 0 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 3120 0 0 {name=CWvcmfb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 3090 2 0 {name=l315 lab=vcmfb}
C {lab_pin.sym} 3200 3150 2 0 {name=l316 lab=vss}
T {phi1 loads} 0 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=CL1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 2 0 {name=l901 lab=lp}
C {lab_pin.sym} 0 3430 2 0 {name=l902 lab=vss}
T {phi1 load, 0.3 pF: phase margin while Ci2 alone feeds back and the comparator loads the output} 60 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3400 0 0 {name=CL2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 400 3370 2 0 {name=l903 lab=ln}
C {lab_pin.sym} 400 3430 2 0 {name=l904 lab=vss}
T {phi1 load, 0.3 pF: phase margin while Ci2 alone feeds back and the comparator loads the output} 460 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3400 0 0 {name=SL1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3400 0 0 {name=l905 lab=p1}
C {lab_pin.sym} 820 3370 2 0 {name=l906 lab=lp}
C {lab_pin.sym} 820 3430 2 0 {name=l907 lab=outp}
C {lab_pin.sym} 820 3400 2 0 {name=l908 lab=vss}
T {phi1 load switch} 860 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3400 0 0 {name=SL1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3400 0 0 {name=l909 lab=p1b}
C {lab_pin.sym} 1220 3370 2 0 {name=l910 lab=lp}
C {lab_pin.sym} 1220 3430 2 0 {name=l911 lab=outp}
C {lab_pin.sym} 1220 3400 2 0 {name=l912 lab=vdd}
T {phi1 load switch} 1260 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3400 0 0 {name=SL2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3400 0 0 {name=l913 lab=p1}
C {lab_pin.sym} 1620 3370 2 0 {name=l914 lab=ln}
C {lab_pin.sym} 1620 3430 2 0 {name=l915 lab=outn}
C {lab_pin.sym} 1620 3400 2 0 {name=l916 lab=vss}
T {phi1 load switch} 1660 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3400 0 0 {name=SL2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3400 0 0 {name=l917 lab=p1b}
C {lab_pin.sym} 2020 3370 2 0 {name=l918 lab=ln}
C {lab_pin.sym} 2020 3430 2 0 {name=l919 lab=outn}
C {lab_pin.sym} 2020 3400 2 0 {name=l920 lab=vdd}
T {phi1 load switch} 2060 3350 0 0 0.2 0.2 {}
