v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 240 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 1140 0 0 {name=p4 lab=inn}
C {ipin.sym} -700 -820 0 0 {name=p5 lab=vrefh}
C {ipin.sym} -700 -780 0 0 {name=p6 lab=vrefl}
C {ipin.sym} -700 -740 0 0 {name=p7 lab=p1}
C {ipin.sym} -700 -700 0 0 {name=p8 lab=p1b}
C {ipin.sym} -700 -660 0 0 {name=p9 lab=p1d}
C {ipin.sym} -700 -620 0 0 {name=p10 lab=p1db}
C {ipin.sym} -700 -580 0 0 {name=p11 lab=p2}
C {ipin.sym} -700 -540 0 0 {name=p12 lab=p2b}
C {ipin.sym} -700 -500 0 0 {name=p13 lab=p2d}
C {ipin.sym} -700 -460 0 0 {name=p14 lab=p2db}
C {ipin.sym} -700 -420 0 0 {name=p15 lab=dacp}
C {ipin.sym} -700 -380 0 0 {name=p16 lab=dacpb}
C {ipin.sym} -700 -340 0 0 {name=p17 lab=dacn}
C {ipin.sym} -700 -300 0 0 {name=p18 lab=dacnb}
C {ipin.sym} -700 -260 0 0 {name=p19 lab=rst}
C {iopin.sym} 5050 -1170 0 0 {name=p20 lab=ib}
C {opin.sym} 5580 460 0 0 {name=p21 lab=outp}
C {opin.sym} 5250 1360 0 0 {name=p22 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 -1250 0 0 {name=MPD l=1u w=16u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 -1250 0 0 {name=MPB1 l=1u w=16u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5580 -650 0 0 {name=MNB l=2u w=17u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 -1250 0 0 {name=MPB2 l=1u w=16u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 -800 0 0 {name=MNBC l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5880 -650 0 0 {name=MNBT l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6180 -650 0 0 {name=MNBP l=2u w=16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6180 -1100 0 0 {name=MPBC l=0.5u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6180 -1250 0 0 {name=MPBT l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 6550 -1300 0 0 {name=RCM1 w=0.5e-6 l=11e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6550 -600 0 0 {name=RCM2 w=0.5e-6 l=11e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 7150 -920 0 1 {name=CCM model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5720 -530 0 0 {name=CBN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 600 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 600 0 1 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5730 760 0 0 {name=M3 l=2u w=16u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6280 -150 0 0 {name=M4 l=1u w=16u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6830 -150 0 0 {name=M5 l=1u w=16u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6280 30 0 0 {name=M6 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6830 30 0 0 {name=M7 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6280 560 0 0 {name=M8 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6830 560 0 0 {name=M9 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6280 760 0 0 {name=M10 l=2u w=16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 760 0 0 {name=M12 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6830 760 0 0 {name=M11 l=2u w=16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7030 760 0 0 {name=M13 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8300 2030 0 0 {name=CC1 model=cap_cmim w=4.03u l=4.03u m=6 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8700 2030 0 0 {name=CC2 model=cap_cmim w=4.03u l=4.03u m=6 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6100 1730 0 0 {name=CR1 model=cap_cmim w=4.03u l=4.03u m=3 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7550 1730 0 0 {name=CR2 model=cap_cmim w=4.03u l=4.03u m=3 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1780 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 1780 2 0 {name=MC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 1820 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6850 1780 0 0 {name=MC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7030 1780 2 0 {name=MC3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7650 1820 0 0 {name=MC4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 1780 0 0 {name=MC5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 1780 2 0 {name=MC5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7170 1780 0 0 {name=MC6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7350 1780 2 0 {name=MC6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6450 1820 0 0 {name=MC7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7900 1820 0 0 {name=MC8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 30 0 0 {name=CS1 model=cap_cmim w=4.03u l=4.03u m=10 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 830 930 0 0 {name=CS2 model=cap_cmim w=4.03u l=4.03u m=10 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2060 30 0 0 {name=CD1 model=cap_cmim w=4.03u l=4.03u m=3 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1730 930 0 0 {name=CD2 model=cap_cmim w=4.03u l=4.03u m=3 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4180 290 0 1 {name=CI1 model=cap_cmim w=4.03u l=4.03u m=40 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3850 1190 0 1 {name=CI2 model=cap_cmim w=4.03u l=4.03u m=40 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=S1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 140 2 0 {name=S1P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1040 0 0 {name=S2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1040 2 0 {name=S2P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 80 0 0 {name=S3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 80 2 0 {name=S3P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 980 0 0 {name=S4N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 980 2 0 {name=S4P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 80 0 0 {name=S5N l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 80 2 0 {name=S5P l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2610 980 0 0 {name=S6N l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2790 980 2 0 {name=S6P l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 140 0 0 {name=S7N l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 610 140 2 0 {name=S7P l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 120 2 0 {name=S8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 120 0 0 {name=S9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 1020 0 0 {name=S10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 1020 2 0 {name=S11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 140 0 0 {name=S12N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 140 2 0 {name=S12P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 1040 0 0 {name=S13N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2410 1040 2 0 {name=S13P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -1100 0 0 {name=XRST VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 340 0 0 {name=SR1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3930 340 2 0 {name=SR1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 1240 0 0 {name=SR2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1240 2 0 {name=SR2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 340 0 0 {name=SR3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 340 2 0 {name=SR3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3090 1240 0 0 {name=SR4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3270 1240 2 0 {name=SR4P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7050 2120 0 0 {name=SR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 120 0 0 {name=SR6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 1020 0 0 {name=SR7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3270 290 0 0 {name=CWxp model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2940 1190 0 0 {name=CWxn model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1310 30 0 0 {name=CWtp model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 980 930 0 0 {name=CWtn model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5330 490 0 0 {name=CWoutp model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5000 1390 0 0 {name=CWoutn model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6420 -30 0 0 {name=CWfp model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6970 -10 0 0 {name=CWfn model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6900 2090 0 0 {name=CWvcmfb model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4950 330 0 1 {name=CL1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4620 1230 0 1 {name=CL2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4530 380 0 0 {name=SL1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4710 380 0 1 {name=SL1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1280 0 0 {name=SL2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 1280 0 1 {name=SL2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 110 120 90 {}
N 120 90 260 90 {}
N 260 90 260 110 {}
N 120 170 120 190 {}
N 120 190 260 190 {}
N 260 190 260 170 {}
N 190 90 190 60 {}
N 190 190 190 240 {}
N -300 240 190 240 {}
N 450 110 450 90 {}
N 450 90 590 90 {}
N 590 90 590 110 {}
N 450 170 450 190 {}
N 450 190 590 190 {}
N 590 190 590 170 {}
N 520 90 520 60 {}
N 520 190 520 230 {}
N 780 90 780 60 {}
N 190 60 1160 60 {}
N 1500 50 1500 30 {}
N 1500 30 1640 30 {}
N 1640 30 1640 50 {}
N 1500 110 1500 130 {}
N 1500 130 1640 130 {}
N 1640 130 1640 110 {}
N 1570 30 1570 0 {}
N 1570 130 1570 170 {}
N 2140 90 2140 60 {}
N 2380 90 2380 60 {}
N 2580 110 2580 90 {}
N 2580 90 2720 90 {}
N 2720 90 2720 110 {}
N 2580 170 2580 190 {}
N 2580 190 2720 190 {}
N 2720 190 2720 170 {}
N 2650 90 2650 60 {}
N 2650 190 2650 230 {}
N 2060 60 2650 60 {}
N 2960 50 2960 30 {}
N 2960 30 3100 30 {}
N 3100 30 3100 50 {}
N 2960 110 2960 130 {}
N 2960 130 3100 130 {}
N 3100 130 3100 110 {}
N 3030 30 3030 0 {}
N 3030 130 3030 260 {}
N 1160 0 3030 0 {}
N 3440 310 3440 290 {}
N 3440 290 3580 290 {}
N 3580 290 3580 310 {}
N 3440 370 3440 390 {}
N 3440 390 3580 390 {}
N 3580 390 3580 370 {}
N 3510 290 3510 260 {}
N 3510 390 3510 430 {}
N 3770 310 3770 290 {}
N 3770 290 3910 290 {}
N 3910 290 3910 310 {}
N 3770 370 3770 390 {}
N 3770 390 3910 390 {}
N 3910 390 3910 370 {}
N 3840 290 3840 260 {}
N 3840 390 3840 460 {}
N 4180 320 4180 460 {}
N 3030 260 4180 260 {}
N 4550 350 4550 330 {}
N 4550 330 4690 330 {}
N 4690 330 4690 350 {}
N 4550 410 4550 430 {}
N 4550 430 4690 430 {}
N 4690 430 4690 410 {}
N 4620 330 4620 300 {}
N 4620 430 4620 460 {}
N 4620 300 4950 300 {}
N 3840 460 5480 460 {}
N 5480 460 5580 460 {}
N 120 1010 120 990 {}
N 120 990 260 990 {}
N 260 990 260 1010 {}
N 120 1070 120 1090 {}
N 120 1090 260 1090 {}
N 260 1090 260 1070 {}
N 190 990 190 960 {}
N 190 1090 190 1140 {}
N -300 1140 190 1140 {}
N 450 990 450 960 {}
N 190 960 830 960 {}
N 1170 950 1170 930 {}
N 1170 930 1310 930 {}
N 1310 930 1310 950 {}
N 1170 1010 1170 1030 {}
N 1170 1030 1310 1030 {}
N 1310 1030 1310 1010 {}
N 1240 930 1240 900 {}
N 1240 1030 1240 1070 {}
N 1850 990 1850 960 {}
N 2010 990 2010 960 {}
N 2250 1010 2250 990 {}
N 2250 990 2390 990 {}
N 2390 990 2390 1010 {}
N 2250 1070 2250 1090 {}
N 2250 1090 2390 1090 {}
N 2390 1090 2390 1070 {}
N 2320 990 2320 960 {}
N 2320 1090 2320 1130 {}
N 1730 960 2320 960 {}
N 2630 950 2630 930 {}
N 2630 930 2770 930 {}
N 2770 930 2770 950 {}
N 2630 1010 2630 1030 {}
N 2630 1030 2770 1030 {}
N 2770 1030 2770 1010 {}
N 2700 930 2700 900 {}
N 2700 1030 2700 1160 {}
N 830 900 2700 900 {}
N 3110 1210 3110 1190 {}
N 3110 1190 3250 1190 {}
N 3250 1190 3250 1210 {}
N 3110 1270 3110 1290 {}
N 3110 1290 3250 1290 {}
N 3250 1290 3250 1270 {}
N 3180 1190 3180 1160 {}
N 3180 1290 3180 1330 {}
N 3440 1210 3440 1190 {}
N 3440 1190 3580 1190 {}
N 3580 1190 3580 1210 {}
N 3440 1270 3440 1290 {}
N 3440 1290 3580 1290 {}
N 3580 1290 3580 1270 {}
N 3510 1190 3510 1160 {}
N 3510 1290 3510 1360 {}
N 3850 1220 3850 1360 {}
N 2700 1160 3850 1160 {}
N 4220 1250 4220 1230 {}
N 4220 1230 4360 1230 {}
N 4360 1230 4360 1250 {}
N 4220 1310 4220 1330 {}
N 4220 1330 4360 1330 {}
N 4360 1330 4360 1310 {}
N 4290 1230 4290 1200 {}
N 4290 1330 4290 1360 {}
N 4290 1200 4620 1200 {}
N 3510 1360 5150 1360 {}
N 5150 1360 5250 1360 {}
N 5400 -300 7500 -300 {}
N 5400 1000 7500 1000 {}
N 5620 630 5620 680 {}
N 5620 680 5880 680 {}
N 5880 680 5880 630 {}
N 5750 680 5750 730 {}
N 5750 790 5750 1000 {}
N 5580 600 5500 600 {}
N 5920 600 6000 600 {}
N 6300 -180 6300 -300 {}
N 6850 -180 6850 -300 {}
N 6260 -150 6240 -150 {}
N 6240 -150 6240 -240 {}
N 6240 -240 6790 -240 {}
N 6790 -240 6790 -150 {}
N 6790 -150 6810 -150 {}
N 6240 -240 6140 -240 {}
N 6300 -120 6300 0 {}
N 6850 -120 6850 0 {}
N 6260 30 6240 30 {}
N 6240 30 6240 70 {}
N 6240 70 6790 70 {}
N 6790 70 6790 30 {}
N 6790 30 6810 30 {}
N 6240 70 6140 70 {}
N 5620 570 5620 -60 {}
N 5620 -60 6300 -60 {}
N 5880 570 5880 -40 {}
N 5880 -40 6850 -40 {}
N 6300 60 6300 530 {}
N 6850 60 6850 530 {}
N 6260 560 6240 560 {}
N 6240 560 6240 490 {}
N 6240 490 6790 490 {}
N 6790 490 6790 560 {}
N 6790 560 6810 560 {}
N 6240 490 6140 490 {}
N 6300 460 6460 460 {}
N 6850 460 7010 460 {}
N 6300 590 6300 680 {}
N 6300 680 6500 680 {}
N 6500 680 6500 730 {}
N 6300 680 6300 730 {}
N 6300 790 6300 1000 {}
N 6500 790 6500 1000 {}
N 6850 590 6850 680 {}
N 6850 680 7050 680 {}
N 7050 680 7050 730 {}
N 6850 680 6850 730 {}
N 6850 790 6850 1000 {}
N 7050 790 7050 1000 {}
N 6300 -60 6420 -60 {}
N 6850 -40 6970 -40 {}
N 5420 1750 5420 1730 {}
N 5420 1730 5560 1730 {}
N 5560 1730 5560 1750 {}
N 5420 1810 5420 1830 {}
N 5420 1830 5560 1830 {}
N 5560 1830 5560 1810 {}
N 5490 1730 5490 1700 {}
N 5490 1830 5490 1870 {}
N 5740 1750 5740 1730 {}
N 5740 1730 5880 1730 {}
N 5880 1730 5880 1750 {}
N 5740 1810 5740 1830 {}
N 5740 1830 5880 1830 {}
N 5880 1830 5880 1810 {}
N 5810 1730 5810 1700 {}
N 5810 1830 5810 1870 {}
N 5490 1700 6100 1700 {}
N 6220 1790 6220 1760 {}
N 6470 1790 6470 1760 {}
N 6470 1850 6470 2060 {}
N 6100 1760 6470 1760 {}
N 6870 1750 6870 1730 {}
N 6870 1730 7010 1730 {}
N 7010 1730 7010 1750 {}
N 6870 1810 6870 1830 {}
N 6870 1830 7010 1830 {}
N 7010 1830 7010 1810 {}
N 6940 1730 6940 1700 {}
N 6940 1830 6940 1870 {}
N 7190 1750 7190 1730 {}
N 7190 1730 7330 1730 {}
N 7330 1730 7330 1750 {}
N 7190 1810 7190 1830 {}
N 7190 1830 7330 1830 {}
N 7330 1830 7330 1810 {}
N 7260 1730 7260 1700 {}
N 7260 1830 7260 1870 {}
N 6940 1700 7550 1700 {}
N 7670 1790 7670 1760 {}
N 7920 1790 7920 1760 {}
N 7920 1850 7920 2060 {}
N 7550 1760 7920 1760 {}
N 6470 2060 8900 2060 {}
N 8300 2000 8300 1970 {}
N 8700 2000 8700 1970 {}
N 7070 2090 7070 2060 {}
N 5000 -1400 7000 -1400 {}
N 5000 -500 7000 -500 {}
N 5300 -1280 5300 -1400 {}
N 5260 -1250 5240 -1250 {}
N 5240 -1250 5240 -1320 {}
N 5600 -1280 5600 -1400 {}
N 5560 -1250 5540 -1250 {}
N 5540 -1250 5540 -1320 {}
N 5900 -1280 5900 -1400 {}
N 5860 -1250 5840 -1250 {}
N 5840 -1250 5840 -1320 {}
N 5240 -1320 5840 -1320 {}
N 5300 -1220 5300 -1170 {}
N 5300 -1170 5240 -1170 {}
N 5240 -1170 5240 -1250 {}
N 5050 -1170 5240 -1170 {}
N 5600 -1220 5600 -680 {}
N 5600 -620 5600 -500 {}
N 5560 -650 5540 -650 {}
N 5540 -650 5540 -710 {}
N 5540 -710 5600 -710 {}
N 5540 -650 5540 -560 {}
N 5540 -560 6140 -560 {}
N 5900 -1220 5900 -830 {}
N 5900 -770 5900 -680 {}
N 5900 -620 5900 -500 {}
N 5860 -650 5840 -650 {}
N 5840 -650 5840 -800 {}
N 5840 -800 5860 -800 {}
N 5840 -800 5840 -860 {}
N 5840 -860 5900 -860 {}
N 6200 -1280 6200 -1400 {}
N 6200 -1220 6200 -1130 {}
N 6200 -1070 6200 -680 {}
N 6200 -620 6200 -500 {}
N 6160 -1250 6140 -1250 {}
N 6140 -1250 6140 -1100 {}
N 6140 -1100 6160 -1100 {}
N 6140 -1100 6140 -1030 {}
N 6140 -1030 6200 -1030 {}
N 6160 -650 6140 -650 {}
N 6140 -650 6140 -560 {}
N 6550 -1330 6550 -1400 {}
N 6550 -570 6550 -500 {}
N 6550 -1270 6550 -630 {}
N 6550 -950 7150 -950 {}
C {lab_pin.sym} 520 230 2 0 {name=l1 lab=bn}
C {lab_pin.sym} 250 60 2 0 {name=l2 lab=bp}
C {lab_pin.sym} 1570 170 2 0 {name=l3 lab=vcm}
C {lab_pin.sym} 2650 230 2 0 {name=l4 lab=vcm}
C {lab_pin.sym} 2120 60 2 0 {name=l5 lab=dp}
C {lab_pin.sym} 1220 0 2 0 {name=l6 lab=tp}
C {lab_pin.sym} 3510 430 2 0 {name=l7 lab=vcm}
C {lab_pin.sym} 3090 260 2 0 {name=l8 lab=xp}
C {lab_pin.sym} 4830 300 2 0 {name=l9 lab=lp}
C {lab_pin.sym} 250 960 2 0 {name=l10 lab=bn}
C {lab_pin.sym} 1240 1070 2 0 {name=l11 lab=vcm}
C {lab_pin.sym} 2320 1130 2 0 {name=l12 lab=vcm}
C {lab_pin.sym} 1790 960 2 0 {name=l13 lab=dn}
C {lab_pin.sym} 890 900 2 0 {name=l14 lab=tn}
C {lab_pin.sym} 3180 1330 2 0 {name=l15 lab=vcm}
C {lab_pin.sym} 2760 1160 2 0 {name=l16 lab=xn}
C {lab_pin.sym} 4500 1200 2 0 {name=l17 lab=ln}
C {lab_pin.sym} 5400 -300 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 5400 1000 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 5750 700 2 0 {name=l20 lab=tail}
C {lab_pin.sym} 5500 600 0 0 {name=l21 lab=xp}
C {lab_pin.sym} 6000 600 2 0 {name=l22 lab=xn}
C {lab_pin.sym} 6140 -240 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 6140 70 0 0 {name=l24 lab=vbpc}
C {lab_pin.sym} 6300 -85 2 0 {name=l25 lab=fp}
C {lab_pin.sym} 6850 -85 2 0 {name=l26 lab=fn}
C {lab_pin.sym} 6140 490 0 0 {name=l27 lab=vbnc}
C {lab_pin.sym} 6460 460 2 0 {name=l28 lab=outp}
C {lab_pin.sym} 7010 460 2 0 {name=l29 lab=outn}
C {lab_pin.sym} 6300 650 2 0 {name=l30 lab=sp}
C {lab_pin.sym} 6850 650 2 0 {name=l31 lab=sn}
C {lab_pin.sym} 5490 1870 2 0 {name=l32 lab=vcm}
C {lab_pin.sym} 5810 1870 2 0 {name=l33 lab=outp}
C {lab_pin.sym} 6100 1700 3 0 {name=l34 lab=cpt}
C {lab_pin.sym} 6470 1760 2 0 {name=l35 lab=cpb}
C {lab_pin.sym} 6940 1870 2 0 {name=l36 lab=vcm}
C {lab_pin.sym} 7260 1870 2 0 {name=l37 lab=outn}
C {lab_pin.sym} 7550 1700 3 0 {name=l38 lab=cnt}
C {lab_pin.sym} 7920 1760 2 0 {name=l39 lab=cnb}
C {lab_pin.sym} 8300 1970 2 0 {name=l40 lab=outp}
C {lab_pin.sym} 8700 1970 2 0 {name=l41 lab=outn}
C {lab_pin.sym} 8900 2060 2 0 {name=l42 lab=vcmfb}
C {lab_pin.sym} 5000 -1400 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 5000 -500 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 5600 -760 2 0 {name=l45 lab=vbn}
C {lab_pin.sym} 5900 -900 2 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 5900 -725 2 0 {name=l47 lab=nrn}
C {lab_pin.sym} 6200 -990 2 0 {name=l48 lab=vbpc}
C {lab_pin.sym} 6200 -1175 2 0 {name=l49 lab=nrp}
C {lab_pin.sym} 6610 -950 2 0 {name=l50 lab=vcm}
C {lab_pin.sym} 5300 -1250 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 5600 -1250 2 0 {name=l52 lab=vdd}
C {lab_pin.sym} 5600 -650 2 0 {name=l53 lab=vss}
C {lab_pin.sym} 5900 -1250 2 0 {name=l54 lab=vdd}
C {lab_pin.sym} 5900 -800 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 5900 -650 2 0 {name=l56 lab=vss}
C {lab_pin.sym} 6200 -650 2 0 {name=l57 lab=vss}
C {lab_pin.sym} 6200 -1100 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 6200 -1250 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 7150 -890 2 0 {name=l60 lab=vss}
C {lab_pin.sym} 5620 600 2 0 {name=l61 lab=vss}
C {lab_pin.sym} 5880 600 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 5710 760 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 5750 760 2 0 {name=l64 lab=vss}
C {lab_pin.sym} 6300 -150 2 0 {name=l65 lab=vdd}
C {lab_pin.sym} 6850 -150 2 0 {name=l66 lab=vdd}
C {lab_pin.sym} 6300 30 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 6850 30 2 0 {name=l68 lab=vdd}
C {lab_pin.sym} 6300 560 2 0 {name=l69 lab=vss}
C {lab_pin.sym} 6850 560 2 0 {name=l70 lab=vss}
C {lab_pin.sym} 6260 760 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} 6300 760 2 0 {name=l72 lab=vss}
C {lab_pin.sym} 6460 760 0 0 {name=l73 lab=vcmfb}
C {lab_pin.sym} 6500 760 2 0 {name=l74 lab=vss}
C {lab_pin.sym} 6810 760 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 6850 760 2 0 {name=l76 lab=vss}
C {lab_pin.sym} 7010 760 0 0 {name=l77 lab=vcmfb}
C {lab_pin.sym} 7050 760 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 5380 1780 0 0 {name=l79 lab=p1}
C {lab_pin.sym} 5420 1780 2 0 {name=l80 lab=vss}
C {lab_pin.sym} 5600 1780 2 0 {name=l81 lab=p1b}
C {lab_pin.sym} 5560 1780 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 6180 1820 0 0 {name=l83 lab=p1}
C {lab_pin.sym} 6220 1850 2 0 {name=l84 lab=vbn}
C {lab_pin.sym} 6220 1820 2 0 {name=l85 lab=vss}
C {lab_pin.sym} 6830 1780 0 0 {name=l86 lab=p1}
C {lab_pin.sym} 6870 1780 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 7050 1780 2 0 {name=l88 lab=p1b}
C {lab_pin.sym} 7010 1780 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 7630 1820 0 0 {name=l90 lab=p1}
C {lab_pin.sym} 7670 1850 2 0 {name=l91 lab=vbn}
C {lab_pin.sym} 7670 1820 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 5700 1780 0 0 {name=l93 lab=p2}
C {lab_pin.sym} 5740 1780 2 0 {name=l94 lab=vss}
C {lab_pin.sym} 5920 1780 2 0 {name=l95 lab=p2b}
C {lab_pin.sym} 5880 1780 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 7150 1780 0 0 {name=l97 lab=p2}
C {lab_pin.sym} 7190 1780 2 0 {name=l98 lab=vss}
C {lab_pin.sym} 7370 1780 2 0 {name=l99 lab=p2b}
C {lab_pin.sym} 7330 1780 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 6430 1820 0 0 {name=l101 lab=p2}
C {lab_pin.sym} 6470 1820 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 7880 1820 0 0 {name=l103 lab=p2}
C {lab_pin.sym} 7920 1820 2 0 {name=l104 lab=vss}
C {lab_pin.sym} 80 140 0 0 {name=l105 lab=p1d}
C {lab_pin.sym} 120 140 2 0 {name=l106 lab=vss}
C {lab_pin.sym} 300 140 2 0 {name=l107 lab=p1db}
C {lab_pin.sym} 260 140 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 80 1040 0 0 {name=l109 lab=p1d}
C {lab_pin.sym} 120 1040 2 0 {name=l110 lab=vss}
C {lab_pin.sym} 300 1040 2 0 {name=l111 lab=p1db}
C {lab_pin.sym} 260 1040 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1460 80 0 0 {name=l113 lab=p1}
C {lab_pin.sym} 1500 80 2 0 {name=l114 lab=vss}
C {lab_pin.sym} 1680 80 2 0 {name=l115 lab=p1b}
C {lab_pin.sym} 1640 80 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1130 980 0 0 {name=l117 lab=p1}
C {lab_pin.sym} 1170 980 2 0 {name=l118 lab=vss}
C {lab_pin.sym} 1350 980 2 0 {name=l119 lab=p1b}
C {lab_pin.sym} 1310 980 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 2920 80 0 0 {name=l121 lab=p2}
C {lab_pin.sym} 2960 80 2 0 {name=l122 lab=vss}
C {lab_pin.sym} 3140 80 2 0 {name=l123 lab=p2b}
C {lab_pin.sym} 3100 80 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 2590 980 0 0 {name=l125 lab=p2}
C {lab_pin.sym} 2630 980 2 0 {name=l126 lab=vss}
C {lab_pin.sym} 2810 980 2 0 {name=l127 lab=p2b}
C {lab_pin.sym} 2770 980 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 410 140 0 0 {name=l129 lab=p2d}
C {lab_pin.sym} 450 140 2 0 {name=l130 lab=vss}
C {lab_pin.sym} 630 140 2 0 {name=l131 lab=p2db}
C {lab_pin.sym} 590 140 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 2140 150 0 0 {name=l133 lab=vrefh}
C {lab_pin.sym} 2180 120 2 0 {name=l134 lab=dacpb}
C {lab_pin.sym} 2140 120 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2340 120 0 0 {name=l136 lab=dacn}
C {lab_pin.sym} 2380 150 2 0 {name=l137 lab=vrefl}
C {lab_pin.sym} 2380 120 2 0 {name=l138 lab=vss}
C {lab_pin.sym} 1810 1020 0 0 {name=l139 lab=dacp}
C {lab_pin.sym} 1850 1050 2 0 {name=l140 lab=vrefl}
C {lab_pin.sym} 1850 1020 2 0 {name=l141 lab=vss}
C {lab_pin.sym} 2010 1050 0 0 {name=l142 lab=vrefh}
C {lab_pin.sym} 2050 1020 2 0 {name=l143 lab=dacnb}
C {lab_pin.sym} 2010 1020 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 2540 140 0 0 {name=l145 lab=p1d}
C {lab_pin.sym} 2580 140 2 0 {name=l146 lab=vss}
C {lab_pin.sym} 2760 140 2 0 {name=l147 lab=p1db}
C {lab_pin.sym} 2720 140 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 2210 1040 0 0 {name=l149 lab=p1d}
C {lab_pin.sym} 2250 1040 2 0 {name=l150 lab=vss}
C {lab_pin.sym} 2430 1040 2 0 {name=l151 lab=p1db}
C {lab_pin.sym} 2390 1040 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} -440 -1100 0 0 {name=l153 lab=rst}
C {lab_pin.sym} -360 -1100 2 0 {name=l154 lab=rstb}
C {lab_pin.sym} 3730 340 0 0 {name=l155 lab=rst}
C {lab_pin.sym} 3770 340 2 0 {name=l156 lab=vss}
C {lab_pin.sym} 3950 340 2 0 {name=l157 lab=rstb}
C {lab_pin.sym} 3910 340 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 3400 1240 0 0 {name=l159 lab=rst}
C {lab_pin.sym} 3440 1240 2 0 {name=l160 lab=vss}
C {lab_pin.sym} 3620 1240 2 0 {name=l161 lab=rstb}
C {lab_pin.sym} 3580 1240 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 3400 340 0 0 {name=l163 lab=rst}
C {lab_pin.sym} 3440 340 2 0 {name=l164 lab=vss}
C {lab_pin.sym} 3620 340 2 0 {name=l165 lab=rstb}
C {lab_pin.sym} 3580 340 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 3070 1240 0 0 {name=l167 lab=rst}
C {lab_pin.sym} 3110 1240 2 0 {name=l168 lab=vss}
C {lab_pin.sym} 3290 1240 2 0 {name=l169 lab=rstb}
C {lab_pin.sym} 3250 1240 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 7030 2120 0 0 {name=l171 lab=rst}
C {lab_pin.sym} 7070 2150 2 0 {name=l172 lab=vbn}
C {lab_pin.sym} 7070 2120 2 0 {name=l173 lab=vss}
C {lab_pin.sym} 740 120 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 780 150 2 0 {name=l175 lab=vcm}
C {lab_pin.sym} 780 120 2 0 {name=l176 lab=vss}
C {lab_pin.sym} 410 1020 0 0 {name=l177 lab=rst}
C {lab_pin.sym} 450 1050 2 0 {name=l178 lab=vcm}
C {lab_pin.sym} 450 1020 2 0 {name=l179 lab=vss}
C {lab_pin.sym} 3270 320 2 0 {name=l180 lab=vss}
C {lab_pin.sym} 2940 1220 2 0 {name=l181 lab=vss}
C {lab_pin.sym} 1310 60 2 0 {name=l182 lab=vss}
C {lab_pin.sym} 980 960 2 0 {name=l183 lab=vss}
C {lab_pin.sym} 5330 520 2 0 {name=l184 lab=vss}
C {lab_pin.sym} 5000 1420 2 0 {name=l185 lab=vss}
C {lab_pin.sym} 6420 0 2 0 {name=l186 lab=vss}
C {lab_pin.sym} 6970 20 2 0 {name=l187 lab=vss}
C {lab_pin.sym} 6900 2120 2 0 {name=l188 lab=vss}
C {lab_pin.sym} 4950 360 2 0 {name=l189 lab=vss}
C {lab_pin.sym} 4620 1260 2 0 {name=l190 lab=vss}
C {lab_pin.sym} 4510 380 0 0 {name=l191 lab=p1}
C {lab_pin.sym} 4550 380 2 0 {name=l192 lab=vss}
C {lab_pin.sym} 4730 380 2 0 {name=l193 lab=p1b}
C {lab_pin.sym} 4690 380 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 4180 1280 0 0 {name=l195 lab=p1}
C {lab_pin.sym} 4220 1280 2 0 {name=l196 lab=vss}
C {lab_pin.sym} 4400 1280 2 0 {name=l197 lab=p1b}
C {lab_pin.sym} 4360 1280 0 0 {name=l198 lab=vdd}
T {TG, 13 kOhm mid-rail at ss_cold, 3
ns with Cs2
twice the NMOS width} 80 255 0 0 0.2 0.2 {}
T {bottom plates shorted in phi2,
wide like S5
twice the NMOS width} 410 255 0 0 0.2 0.2 {}
T {bottom plates float in
phi2, DC level in reset} 730 175 0 0 0.2 0.2 {}
T {Cs2, 10 units} 960 -45 0 0 0.2 0.2 {}
T {top plate, opens first. 8u: at 2u
the plate was still 10 mV off vcm
when phi1 ended at ss_cold
TG: NMOS alone fails at vcm at
ss_cold. 16u, twice the NMOS,
since both halves are near
threshold there} 1460 195 0 0 0.2 0.2 {}
T {Cdac2, 3 units} 1810 -45 0 0 0.2 0.2 {}
T {vrefh 0.85 V, PMOS alone} 2130 175 0 0 0.2 0.2 {}
T {vrefl 0.35 V, NMOS alone} 2330 175 0 0 0.2 0.2 {}
T {DAC plates at vcm in phi1. 2u: at
0.5u a plate coming up from vrefl
kept 25 mV at ss_cold, a memory of
the last decision
twice the NMOS width} 2540 255 0 0 0.2 0.2 {}
T {in series with Cs2 in phi2, 5 kOhm
at ss_cold
twice the NMOS width} 2920 195 0 0 0.2 0.2 {}
T {holds the common mode in reset, TG
for ss_cold
twice the NMOS width} 3400 455 0 0 0.2 0.2 {}
T {shorts Ci2
static, slow is fine} 3730 455 0 0 0.2 0.2 {}
T {Ci2, 40 units, bottom plate on
the output} 4210 200 0 0 0.2 0.2 {}
T {phi1 load switch} 4510 495 0 0 0.2 0.2 {}
T {phi1 load, 0.3 pF: phase
margin while Ci2 alone feeds
back and the comparator loads
the output} 4970 380 0 0 0.2 0.2 {}
T {as S1N
as S1P} 80 1155 0 0 0.2 0.2 {}
T {as SR6} 400 1075 0 0 0.2 0.2 {}
T {Cs2, 10 units} 630 855 0 0 0.2 0.2 {}
T {as S3N
as S3P} 1130 1095 0 0 0.2 0.2 {}
T {Cdac2, 3 units} 1480 855 0 0 0.2 0.2 {}
T {as S9} 1800 1075 0 0 0.2 0.2 {}
T {as S8} 2000 1075 0 0 0.2 0.2 {}
T {as S12N
as S12P} 2210 1155 0 0 0.2 0.2 {}
T {as S5N
as S5P} 2590 1095 0 0 0.2 0.2 {}
T {as SR3N
as SR3P} 3070 1355 0 0 0.2 0.2 {}
T {as SR1N
as SR1P} 3400 1355 0 0 0.2 0.2 {}
T {Ci2, 40 units, bottom plate on
the output} 3880 1100 0 0 0.2 0.2 {}
T {phi1 load switch} 4180 1395 0 0 0.2 0.2 {}
T {phi1 load, 0.3 pF: phase
margin while Ci2 alone feeds
back and the comparator loads
the output} 4640 1280 0 0 0.2 0.2 {}
T {rstb for the reset TGs} -430 -1060 0 0 0.2 0.2 {}
T {15 uA, weak inversion,
gm 0.3 mS, L 1u for gain} 5420 680 0 0 0.2 0.2 {}
T {tail 30 uA, slew of
the phi2 charge dump} 5800 800 0 0 0.2 0.2 {}
T {22.5 uA, input 15 uA plus cascode
7.5 uA. L 1u, as its whole mirror,
keeps it in saturation with +-0.5 V
out at 1.14 V and 85 C} 6360 -205 0 0 0.2 0.2 {}
T {7.5 uA, sets the slew current of its
side, 64u wide for a low saturation
voltage at 85 C} 6910 0 0 0 0.2 0.2 {}
T {7.5 uA, sets the slew current of its
side, 32u wide for a low saturation
voltage at 85 C} 6910 530 0 0 0.2 0.2 {}
T {fixed 5 uA of the
sink, following the
7.5 uA cascode
current. L 2u, as the
whole vbn mirror, for
headroom at 1.14 V and
85 C} 6150 830 0 0 0.2 0.2 {}
T {2.5 uA at vcmfb = vbn,
one unit} 6530 830 0 0 0.2 0.2 {}
T {fixed 5 uA of the
sink, following the
7.5 uA cascode
current. L 2u, as the
whole vbn mirror, for
headroom at 1.14 V and
85 C} 6910 830 0 0 0.2 0.2 {}
T {2.5 uA at vcmfb = vbn,
one unit} 7110 830 0 0 0.2 0.2 {}
T {TG: NMOS alone is off at vcm at
ss_cold
1u, twice the NMOS for mid-rail} 5380 1895 0 0 0.2 0.2 {}
T {output swings, TG
1u, twice the NMOS} 5700 1895 0 0 0.2 0.2 {}
T {75 fF refresh cap,
half of CC as before} 5960 1800 0 0 0.2 0.2 {}
T {low side, NMOS alone} 6170 1875 0 0 0.2 0.2 {}
T {vcmfb near 0.2 V, NMOS
alone, 25 fF load} 6420 1875 0 0 0.2 0.2 {}
T {as MC1P} 6830 1895 0 0 0.2 0.2 {}
T {as MC5N
as MC5P} 7150 1895 0 0 0.2 0.2 {}
T {75 fF refresh cap,
half of CC as before} 7410 1800 0 0 0.2 0.2 {}
T {as MC2} 7620 1875 0 0 0.2 0.2 {}
T {as MC7} 7870 1875 0 0 0.2 0.2 {}
T {150 fF sense cap: against the 0.7 pF
of the M12/M13 gates it keeps the
common-mode loop gain above 2 in
phi1} 7900 1860 0 0 0.2 0.2 {}
T {defines vcmfb at DC and in
reset} 7020 2175 0 0 0.2 0.2 {}
T {diode for ib2, 10 uA,
unit 2.5 uA} 5260 -1380 0 0 0.2 0.2 {}
T {5 uA into MNB} 5620 -1380 0 0 0.2 0.2 {}
T {5 uA} 5920 -1380 0 0 0.2 0.2 {}
T {triode, sets the source
drain at 1.14 V and 85 C,
where the cascode needs
the room} 6260 -1290 0 0 0.2 0.2 {}
T {density of M6, so fp sits
one MPBT drop below vdd} 6260 -1120 0 0 0.2 0.2 {}
T {unit 6 % wide, since
MPB1 drain sits higher
than MPD} 5620 -620 0 0 0.2 0.2 {}
T {density of M8, so sp
sits at the MNBT
drop} 5960 -830 0 0 0.2 0.2 {}
T {triode, sets the sink
drain at 1.14 V and 85
C, where the cascode
needs the room} 5960 -620 0 0 0.2 0.2 {}
T {5 uA} 6260 -620 0 0 0.2 0.2 {}
T {0.1 pF, absorbs
CMFB refresh kicks} 5730 -700 0 0 0.2 0.2 {}
T {vcm = vdd/2, 18 uA, 16
kOhm source} 6640 -1340 0 0 0.2 0.2 {}
T {matched half} 6640 -640 0 0 0.2 0.2 {}
T {0.6 pF, steadies
vcm against plate
kicks} 7170 -875 0 0 0.2 0.2 {}
T {bias and references} 5000 -1550 0 0 0.3 0.3 {}
T {folded-cascode OTA, NMOS input} 5400 -400 0 0 0.3 0.3 {}
T {switched-capacitor CMFB, refreshed in phi1} 5400 1550 0 0 0.3 0.3 {}
T {bottom-plate sampling and transfer switches} 100 -250 0 0 0.3 0.3 {}
T {Cs2 250 fF, Cdac2 75 fF, Ci2 1 pF, all from one 25 fF unit} 100 -200 0 0 0.2 0.2 {}
T {DAC switches} 2100 -10 0 0 0.3 0.3 {}
T {reset} -440 -1180 0 0 0.3 0.3 {}
T {estimated wire loads} 1270 -40 0 0 0.2 0.2 {}
T {phi1 loads} 4530 230 0 0 0.3 0.3 {}
T {int2: second integrator} -700 -1700 0 0 0.4 0.4 {}
