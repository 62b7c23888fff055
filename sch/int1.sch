v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 240 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 1940 0 0 {name=p4 lab=inn}
C {ipin.sym} -700 -420 0 0 {name=p5 lab=vrefh}
C {ipin.sym} -700 -380 0 0 {name=p6 lab=vrefl}
C {ipin.sym} -700 -340 0 0 {name=p7 lab=p1}
C {ipin.sym} -700 -300 0 0 {name=p8 lab=p1b}
C {ipin.sym} -700 -260 0 0 {name=p9 lab=p1d}
C {ipin.sym} -700 -220 0 0 {name=p10 lab=p1db}
C {ipin.sym} -700 -180 0 0 {name=p11 lab=p2}
C {ipin.sym} -700 -140 0 0 {name=p12 lab=p2b}
C {ipin.sym} -700 -100 0 0 {name=p13 lab=p2d}
C {ipin.sym} -700 -60 0 0 {name=p14 lab=p2db}
C {ipin.sym} -700 -20 0 0 {name=p15 lab=dacp}
C {ipin.sym} -700 20 0 0 {name=p16 lab=dacpb}
C {ipin.sym} -700 60 0 0 {name=p17 lab=dacn}
C {ipin.sym} -700 100 0 0 {name=p18 lab=dacnb}
C {ipin.sym} -700 140 0 0 {name=p19 lab=rst}
C {ipin.sym} -300 3100 0 0 {name=p20 lab=trim0}
C {ipin.sym} -300 3180 0 0 {name=p21 lab=trim1}
C {ipin.sym} -300 3260 0 0 {name=p22 lab=trim2}
C {ipin.sym} -300 3340 0 0 {name=p23 lab=trim3}
C {ipin.sym} -300 3420 0 0 {name=p24 lab=trim4}
C {iopin.sym} 5950 2530 0 0 {name=p25 lab=ib}
C {opin.sym} 4380 460 0 0 {name=p26 lab=outp}
C {opin.sym} 4380 2160 0 0 {name=p27 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 6180 2450 0 0 {name=MPD l=1u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6480 2450 0 0 {name=MPB1 l=1u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 3050 0 0 {name=MND l=2u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6780 2450 0 0 {name=MPB2 l=1u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6780 2900 0 0 {name=MNBC l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7080 3050 0 0 {name=MNB3 l=2u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7080 2600 0 0 {name=MPBC l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7450 2400 0 0 {name=R1 w=0.5e-6 l=19.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7450 2750 0 0 {name=R2 w=0.5e-6 l=9.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7450 3100 0 0 {name=R3 w=0.5e-6 l=28.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 7300 2605 0 1 {name=CCM1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7150 2955 0 1 {name=CCM2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 600 0 0 {name=M1 l=1u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 600 0 1 {name=M2 l=1u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6330 760 0 0 {name=M3 l=2u w=10u ng=2 m=52 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6880 -150 0 0 {name=M4 l=1u w=10u ng=2 m=40 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7430 -150 0 0 {name=M5 l=1u w=10u ng=2 m=40 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6880 30 0 0 {name=M6 l=0.5u w=280u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7430 30 0 0 {name=M7 l=0.5u w=280u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6880 560 0 0 {name=M8 l=1u w=256u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7430 560 0 0 {name=M9 l=1u w=256u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7080 760 0 0 {name=M10 l=2u w=10u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7630 760 0 0 {name=M11 l=2u w=10u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6880 760 0 0 {name=M12 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7430 760 0 0 {name=M13 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8800 1830 0 0 {name=CC1 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 9050 1830 0 0 {name=CC2 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6600 1530 0 0 {name=CR1 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 8050 1530 0 0 {name=CR2 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 1580 0 0 {name=MC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 1580 2 0 {name=MC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 1620 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7350 1580 0 0 {name=MC3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7530 1580 2 0 {name=MC3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8150 1620 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6220 1580 0 0 {name=MC5N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 1580 2 0 {name=MC5P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7670 1580 0 0 {name=MC6N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7850 1580 2 0 {name=MC6P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6950 1620 0 0 {name=MC7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1620 0 0 {name=MC8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 30 0 0 {name=CS1 model=cap_cmim w=4.74u l=4.74u m=25 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 1730 0 0 {name=CS2 model=cap_cmim w=4.74u l=4.74u m=25 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1690 30 0 0 {name=CD1 model=cap_cmim w=4.74u l=4.74u m=24 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1690 1730 0 0 {name=CD2 model=cap_cmim w=4.74u l=4.74u m=24 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2990 830 0 0 {name=CT0P model=cap_cmim w=1.145u l=1.145u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2990 2530 0 0 {name=CT0N model=cap_cmim w=1.145u l=1.145u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3550 830 0 0 {name=CT1P model=cap_cmim w=1.145u l=1.145u m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3550 2530 0 0 {name=CT1N model=cap_cmim w=1.145u l=1.145u m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4110 830 0 0 {name=CT2P model=cap_cmim w=1.145u l=1.145u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4110 2530 0 0 {name=CT2N model=cap_cmim w=1.145u l=1.145u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4670 830 0 0 {name=CT3P model=cap_cmim w=1.145u l=1.145u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4670 2530 0 0 {name=CT3N model=cap_cmim w=1.145u l=1.145u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5230 830 0 0 {name=CT4P model=cap_cmim w=1.145u l=1.145u m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5230 2530 0 0 {name=CT4N model=cap_cmim w=1.145u l=1.145u m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 290 0 1 {name=CI1 model=cap_cmim w=37.8u l=37.8u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 1990 0 1 {name=CI2 model=cap_cmim w=37.8u l=37.8u m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=S1N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 140 2 0 {name=S1P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1840 0 0 {name=S2N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1840 2 0 {name=S2P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 80 0 0 {name=S3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 80 2 0 {name=S3P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 1780 0 0 {name=S4N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 1780 2 0 {name=S4P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1890 80 0 0 {name=S5N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2070 80 2 0 {name=S5P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1890 1780 0 0 {name=S6N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2070 1780 2 0 {name=S6P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 140 0 0 {name=S7N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 610 140 2 0 {name=S7P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 1840 0 0 {name=S14N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 610 1840 2 0 {name=S14P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1150 0 0 {name=S8N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1930 1150 2 0 {name=S8P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1150 0 0 {name=S9N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1150 2 0 {name=S9P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2850 0 0 {name=S10N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1930 2850 2 0 {name=S10P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2850 0 0 {name=S11N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 2850 2 0 {name=S11P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2410 1150 0 0 {name=S12N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2590 1150 2 0 {name=S12P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2410 2850 0 0 {name=S13N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2590 2850 2 0 {name=S13P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 3100 0 0 {name=XI0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 3180 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 3260 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 3340 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 3420 0 0 {name=XI4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_nmos.sym} 3030 940 0 0 {name=ST0PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3210 940 2 0 {name=ST0PP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3310 920 0 0 {name=SU0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3030 2640 0 0 {name=ST0NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3210 2640 2 0 {name=ST0NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3310 2620 0 0 {name=SU0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3590 940 0 0 {name=ST1PN l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3770 940 2 0 {name=ST1PP l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3870 920 0 0 {name=SU1P l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3590 2640 0 0 {name=ST1NN l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3770 2640 2 0 {name=ST1NP l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3870 2620 0 0 {name=SU1N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 940 0 0 {name=ST2PN l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4330 940 2 0 {name=ST2PP l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4430 920 0 0 {name=SU2P l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 2640 0 0 {name=ST2NN l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4330 2640 2 0 {name=ST2NP l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4430 2620 0 0 {name=SU2N l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4710 940 0 0 {name=ST3PN l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4890 940 2 0 {name=ST3PP l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4990 920 0 0 {name=SU3P l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4710 2640 0 0 {name=ST3NN l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4890 2640 2 0 {name=ST3NP l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4990 2620 0 0 {name=SU3N l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5270 940 0 0 {name=ST4PN l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 940 2 0 {name=ST4PP l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5550 920 0 0 {name=SU4P l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5270 2640 0 0 {name=ST4NN l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 2640 2 0 {name=ST4NP l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5550 2620 0 0 {name=SU4N l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 3550 0 0 {name=XI5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 340 0 0 {name=SR1N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 340 2 0 {name=SR1P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 2040 0 0 {name=SR2N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2040 2 0 {name=SR2P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 540 0 0 {name=SR3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3330 540 2 0 {name=SR3P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 2240 0 0 {name=SR4N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3330 2240 2 0 {name=SR4P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7850 -60 0 0 {name=SR5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7550 1920 0 0 {name=SR6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6780 3050 0 0 {name=MNBT l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7080 2450 0 0 {name=MPBT l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3900 330 0 0 {name=CL1 w=37.8u l=37.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3900 2030 0 0 {name=CL2 w=37.8u l=37.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 380 0 0 {name=SL1N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 380 0 1 {name=SL1P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 2080 0 0 {name=SL2N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 2080 0 1 {name=SL2P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5780 830 0 0 {name=CK1 model=cap_cmim w=1.145u l=1.145u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5780 2530 0 0 {name=CK2 model=cap_cmim w=1.145u l=1.145u m=1 spiceprefix=X}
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
N 190 60 960 60 {}
N 1130 50 1130 30 {}
N 1130 30 1270 30 {}
N 1270 30 1270 50 {}
N 1130 110 1130 130 {}
N 1130 130 1270 130 {}
N 1270 130 1270 110 {}
N 1200 30 1200 0 {}
N 1200 130 1200 170 {}
N 1910 50 1910 30 {}
N 1910 30 2050 30 {}
N 2050 30 2050 50 {}
N 1910 110 1910 130 {}
N 1910 130 2050 130 {}
N 2050 130 2050 110 {}
N 1980 30 1980 0 {}
N 1980 130 1980 260 {}
N 960 0 1980 0 {}
N 2240 310 2240 290 {}
N 2240 290 2380 290 {}
N 2380 290 2380 310 {}
N 2240 370 2240 390 {}
N 2240 390 2380 390 {}
N 2380 390 2380 370 {}
N 2310 290 2310 260 {}
N 2310 390 2310 430 {}
N 2800 320 2800 460 {}
N 1980 260 2800 260 {}
N 3170 510 3170 490 {}
N 3170 490 3310 490 {}
N 3310 490 3310 510 {}
N 3170 570 3170 590 {}
N 3170 590 3310 590 {}
N 3310 590 3310 570 {}
N 3240 490 3240 460 {}
N 3240 590 3240 630 {}
N 3500 350 3500 330 {}
N 3500 330 3640 330 {}
N 3640 330 3640 350 {}
N 3500 410 3500 430 {}
N 3500 430 3640 430 {}
N 3640 430 3640 410 {}
N 3570 330 3570 300 {}
N 3570 430 3570 460 {}
N 3570 300 3900 300 {}
N 2800 460 4280 460 {}
N 4280 460 4380 460 {}
N 1690 60 1690 1070 {}
N 1770 1120 1770 1100 {}
N 1770 1100 1910 1100 {}
N 1910 1100 1910 1120 {}
N 1770 1180 1770 1200 {}
N 1770 1200 1910 1200 {}
N 1910 1200 1910 1180 {}
N 1840 1100 1840 1070 {}
N 1840 1200 1840 1240 {}
N 2100 1120 2100 1100 {}
N 2100 1100 2240 1100 {}
N 2240 1100 2240 1120 {}
N 2100 1180 2100 1200 {}
N 2100 1200 2240 1200 {}
N 2240 1200 2240 1180 {}
N 2170 1100 2170 1070 {}
N 2170 1200 2170 1240 {}
N 2430 1120 2430 1100 {}
N 2430 1100 2570 1100 {}
N 2570 1100 2570 1120 {}
N 2430 1180 2430 1200 {}
N 2430 1200 2570 1200 {}
N 2570 1200 2570 1180 {}
N 2500 1100 2500 1070 {}
N 2500 1200 2500 1240 {}
N 2840 0 2840 800 {}
N 3050 910 3050 890 {}
N 3050 890 3190 890 {}
N 3190 890 3190 910 {}
N 3050 970 3050 990 {}
N 3050 990 3190 990 {}
N 3190 990 3190 970 {}
N 3120 890 3120 860 {}
N 3120 990 3120 1070 {}
N 3330 890 3330 860 {}
N 2990 860 3330 860 {}
N 3610 910 3610 890 {}
N 3610 890 3750 890 {}
N 3750 890 3750 910 {}
N 3610 970 3610 990 {}
N 3610 990 3750 990 {}
N 3750 990 3750 970 {}
N 3680 890 3680 860 {}
N 3680 990 3680 1070 {}
N 3890 890 3890 860 {}
N 3550 860 3890 860 {}
N 4170 910 4170 890 {}
N 4170 890 4310 890 {}
N 4310 890 4310 910 {}
N 4170 970 4170 990 {}
N 4170 990 4310 990 {}
N 4310 990 4310 970 {}
N 4240 890 4240 860 {}
N 4240 990 4240 1070 {}
N 4450 890 4450 860 {}
N 4110 860 4450 860 {}
N 4730 910 4730 890 {}
N 4730 890 4870 890 {}
N 4870 890 4870 910 {}
N 4730 970 4730 990 {}
N 4730 990 4870 990 {}
N 4870 990 4870 970 {}
N 4800 890 4800 860 {}
N 4800 990 4800 1070 {}
N 5010 890 5010 860 {}
N 4670 860 5010 860 {}
N 5290 910 5290 890 {}
N 5290 890 5430 890 {}
N 5430 890 5430 910 {}
N 5290 970 5290 990 {}
N 5290 990 5430 990 {}
N 5430 990 5430 970 {}
N 5360 890 5360 860 {}
N 5360 990 5360 1070 {}
N 5570 890 5570 860 {}
N 5230 860 5570 860 {}
N 2840 800 5780 800 {}
N 1690 1070 5360 1070 {}
N 120 1810 120 1790 {}
N 120 1790 260 1790 {}
N 260 1790 260 1810 {}
N 120 1870 120 1890 {}
N 120 1890 260 1890 {}
N 260 1890 260 1870 {}
N 190 1790 190 1760 {}
N 190 1890 190 1940 {}
N -300 1940 190 1940 {}
N 450 1810 450 1790 {}
N 450 1790 590 1790 {}
N 590 1790 590 1810 {}
N 450 1870 450 1890 {}
N 450 1890 590 1890 {}
N 590 1890 590 1870 {}
N 520 1790 520 1760 {}
N 520 1890 520 1930 {}
N 190 1760 960 1760 {}
N 1130 1750 1130 1730 {}
N 1130 1730 1270 1730 {}
N 1270 1730 1270 1750 {}
N 1130 1810 1130 1830 {}
N 1130 1830 1270 1830 {}
N 1270 1830 1270 1810 {}
N 1200 1730 1200 1700 {}
N 1200 1830 1200 1870 {}
N 1910 1750 1910 1730 {}
N 1910 1730 2050 1730 {}
N 2050 1730 2050 1750 {}
N 1910 1810 1910 1830 {}
N 1910 1830 2050 1830 {}
N 2050 1830 2050 1810 {}
N 1980 1730 1980 1700 {}
N 1980 1830 1980 1960 {}
N 960 1700 1980 1700 {}
N 2240 2010 2240 1990 {}
N 2240 1990 2380 1990 {}
N 2380 1990 2380 2010 {}
N 2240 2070 2240 2090 {}
N 2240 2090 2380 2090 {}
N 2380 2090 2380 2070 {}
N 2310 1990 2310 1960 {}
N 2310 2090 2310 2130 {}
N 2800 2020 2800 2160 {}
N 1980 1960 2800 1960 {}
N 3170 2210 3170 2190 {}
N 3170 2190 3310 2190 {}
N 3310 2190 3310 2210 {}
N 3170 2270 3170 2290 {}
N 3170 2290 3310 2290 {}
N 3310 2290 3310 2270 {}
N 3240 2190 3240 2160 {}
N 3240 2290 3240 2330 {}
N 3500 2050 3500 2030 {}
N 3500 2030 3640 2030 {}
N 3640 2030 3640 2050 {}
N 3500 2110 3500 2130 {}
N 3500 2130 3640 2130 {}
N 3640 2130 3640 2110 {}
N 3570 2030 3570 2000 {}
N 3570 2130 3570 2160 {}
N 3570 2000 3900 2000 {}
N 2800 2160 4280 2160 {}
N 4280 2160 4380 2160 {}
N 1690 1760 1690 2770 {}
N 1770 2820 1770 2800 {}
N 1770 2800 1910 2800 {}
N 1910 2800 1910 2820 {}
N 1770 2880 1770 2900 {}
N 1770 2900 1910 2900 {}
N 1910 2900 1910 2880 {}
N 1840 2800 1840 2770 {}
N 1840 2900 1840 2940 {}
N 2100 2820 2100 2800 {}
N 2100 2800 2240 2800 {}
N 2240 2800 2240 2820 {}
N 2100 2880 2100 2900 {}
N 2100 2900 2240 2900 {}
N 2240 2900 2240 2880 {}
N 2170 2800 2170 2770 {}
N 2170 2900 2170 2940 {}
N 2430 2820 2430 2800 {}
N 2430 2800 2570 2800 {}
N 2570 2800 2570 2820 {}
N 2430 2880 2430 2900 {}
N 2430 2900 2570 2900 {}
N 2570 2900 2570 2880 {}
N 2500 2800 2500 2770 {}
N 2500 2900 2500 2940 {}
N 2840 1700 2840 2500 {}
N 3050 2610 3050 2590 {}
N 3050 2590 3190 2590 {}
N 3190 2590 3190 2610 {}
N 3050 2670 3050 2690 {}
N 3050 2690 3190 2690 {}
N 3190 2690 3190 2670 {}
N 3120 2590 3120 2560 {}
N 3120 2690 3120 2770 {}
N 3330 2590 3330 2560 {}
N 2990 2560 3330 2560 {}
N 3610 2610 3610 2590 {}
N 3610 2590 3750 2590 {}
N 3750 2590 3750 2610 {}
N 3610 2670 3610 2690 {}
N 3610 2690 3750 2690 {}
N 3750 2690 3750 2670 {}
N 3680 2590 3680 2560 {}
N 3680 2690 3680 2770 {}
N 3890 2590 3890 2560 {}
N 3550 2560 3890 2560 {}
N 4170 2610 4170 2590 {}
N 4170 2590 4310 2590 {}
N 4310 2590 4310 2610 {}
N 4170 2670 4170 2690 {}
N 4170 2690 4310 2690 {}
N 4310 2690 4310 2670 {}
N 4240 2590 4240 2560 {}
N 4240 2690 4240 2770 {}
N 4450 2590 4450 2560 {}
N 4110 2560 4450 2560 {}
N 4730 2610 4730 2590 {}
N 4730 2590 4870 2590 {}
N 4870 2590 4870 2610 {}
N 4730 2670 4730 2690 {}
N 4730 2690 4870 2690 {}
N 4870 2690 4870 2670 {}
N 4800 2590 4800 2560 {}
N 4800 2690 4800 2770 {}
N 5010 2590 5010 2560 {}
N 4670 2560 5010 2560 {}
N 5290 2610 5290 2590 {}
N 5290 2590 5430 2590 {}
N 5430 2590 5430 2610 {}
N 5290 2670 5290 2690 {}
N 5290 2690 5430 2690 {}
N 5430 2690 5430 2670 {}
N 5360 2590 5360 2560 {}
N 5360 2690 5360 2770 {}
N 5570 2590 5570 2560 {}
N 5230 2560 5570 2560 {}
N 2840 2500 5780 2500 {}
N 1690 2770 5360 2770 {}
N -300 3100 -40 3100 {}
N 40 3100 200 3100 {}
N -300 3180 -40 3180 {}
N 40 3180 200 3180 {}
N -300 3260 -40 3260 {}
N 40 3260 200 3260 {}
N -300 3340 -40 3340 {}
N 40 3340 200 3340 {}
N -300 3420 -40 3420 {}
N 40 3420 200 3420 {}
N 40 3550 200 3550 {}
N 6000 -300 8100 -300 {}
N 6000 1000 8100 1000 {}
N 6220 630 6220 680 {}
N 6220 680 6480 680 {}
N 6480 680 6480 630 {}
N 6350 680 6350 730 {}
N 6350 790 6350 1000 {}
N 6180 600 6100 600 {}
N 6520 600 6600 600 {}
N 6900 -180 6900 -300 {}
N 7450 -180 7450 -300 {}
N 6860 -150 6840 -150 {}
N 6840 -150 6840 -240 {}
N 6840 -240 7390 -240 {}
N 7390 -240 7390 -150 {}
N 7390 -150 7410 -150 {}
N 6840 -240 6740 -240 {}
N 6900 -120 6900 0 {}
N 7450 -120 7450 0 {}
N 6860 30 6840 30 {}
N 6840 30 6840 70 {}
N 6840 70 7390 70 {}
N 7390 70 7390 30 {}
N 7390 30 7410 30 {}
N 6840 70 6740 70 {}
N 6220 570 6220 -60 {}
N 6220 -60 6900 -60 {}
N 6480 570 6480 -40 {}
N 6480 -40 7450 -40 {}
N 6900 60 6900 530 {}
N 7450 60 7450 530 {}
N 6860 560 6840 560 {}
N 6840 560 6840 490 {}
N 6840 490 7390 490 {}
N 7390 490 7390 560 {}
N 7390 560 7410 560 {}
N 6840 490 6740 490 {}
N 6900 460 7060 460 {}
N 7450 460 7610 460 {}
N 6900 590 6900 680 {}
N 6900 680 7100 680 {}
N 7100 680 7100 730 {}
N 6900 680 6900 730 {}
N 6900 790 6900 1000 {}
N 7100 790 7100 1000 {}
N 7450 590 7450 680 {}
N 7450 680 7650 680 {}
N 7650 680 7650 730 {}
N 7450 680 7450 730 {}
N 7450 790 7450 1000 {}
N 7650 790 7650 1000 {}
N 5920 1550 5920 1530 {}
N 5920 1530 6060 1530 {}
N 6060 1530 6060 1550 {}
N 5920 1610 5920 1630 {}
N 5920 1630 6060 1630 {}
N 6060 1630 6060 1610 {}
N 5990 1530 5990 1500 {}
N 5990 1630 5990 1670 {}
N 6240 1550 6240 1530 {}
N 6240 1530 6380 1530 {}
N 6380 1530 6380 1550 {}
N 6240 1610 6240 1630 {}
N 6240 1630 6380 1630 {}
N 6380 1630 6380 1610 {}
N 6310 1530 6310 1500 {}
N 6310 1630 6310 1670 {}
N 5990 1500 6600 1500 {}
N 6720 1590 6720 1560 {}
N 6970 1590 6970 1560 {}
N 6970 1650 6970 1860 {}
N 6600 1560 6970 1560 {}
N 7370 1550 7370 1530 {}
N 7370 1530 7510 1530 {}
N 7510 1530 7510 1550 {}
N 7370 1610 7370 1630 {}
N 7370 1630 7510 1630 {}
N 7510 1630 7510 1610 {}
N 7440 1530 7440 1500 {}
N 7440 1630 7440 1670 {}
N 7690 1550 7690 1530 {}
N 7690 1530 7830 1530 {}
N 7830 1530 7830 1550 {}
N 7690 1610 7690 1630 {}
N 7690 1630 7830 1630 {}
N 7830 1630 7830 1610 {}
N 7760 1530 7760 1500 {}
N 7760 1630 7760 1670 {}
N 7440 1500 8050 1500 {}
N 8170 1590 8170 1560 {}
N 8420 1590 8420 1560 {}
N 8420 1650 8420 1860 {}
N 8050 1560 8420 1560 {}
N 6970 1860 9200 1860 {}
N 8800 1800 8800 1770 {}
N 9050 1800 9050 1770 {}
N 7570 1890 7570 1860 {}
N 5900 2300 7900 2300 {}
N 5900 3200 7900 3200 {}
N 6200 2420 6200 2300 {}
N 6160 2450 6140 2450 {}
N 6140 2450 6140 2380 {}
N 6500 2420 6500 2300 {}
N 6460 2450 6440 2450 {}
N 6440 2450 6440 2380 {}
N 6800 2420 6800 2300 {}
N 6760 2450 6740 2450 {}
N 6740 2450 6740 2380 {}
N 6140 2380 6740 2380 {}
N 6200 2480 6200 2530 {}
N 6200 2530 6140 2530 {}
N 6140 2530 6140 2450 {}
N 5950 2530 6140 2530 {}
N 6500 2480 6500 3020 {}
N 6500 3080 6500 3200 {}
N 6460 3050 6440 3050 {}
N 6440 3050 6440 2990 {}
N 6440 2990 6500 2990 {}
N 6440 3050 6440 3140 {}
N 6440 3140 7040 3140 {}
N 6800 2480 6800 2870 {}
N 6800 2930 6800 3020 {}
N 6800 3080 6800 3200 {}
N 6760 3050 6740 3050 {}
N 6740 3050 6740 2900 {}
N 6740 2900 6760 2900 {}
N 6740 2900 6740 2840 {}
N 6740 2840 6800 2840 {}
N 7100 2420 7100 2300 {}
N 7100 2480 7100 2570 {}
N 7100 2630 7100 3020 {}
N 7100 3080 7100 3200 {}
N 7060 2450 7040 2450 {}
N 7040 2450 7040 2600 {}
N 7040 2600 7060 2600 {}
N 7040 2600 7040 2670 {}
N 7040 2670 7100 2670 {}
N 7060 3050 7040 3050 {}
N 7040 3050 7040 3140 {}
N 7450 2370 7450 2300 {}
N 7450 3130 7450 3200 {}
N 7450 2430 7450 2720 {}
N 7450 2780 7450 3070 {}
N 7450 2575 7300 2575 {}
N 7450 2925 7150 2925 {}
C {lab_pin.sym} 520 230 2 0 {name=l1 lab=vrefl}
C {lab_pin.sym} 250 60 2 0 {name=l2 lab=bp}
C {lab_pin.sym} 1200 170 2 0 {name=l3 lab=vcmx}
C {lab_pin.sym} 1020 0 2 0 {name=l4 lab=tp}
C {lab_pin.sym} 2310 430 2 0 {name=l5 lab=vcmx}
C {lab_pin.sym} 2040 260 2 0 {name=l6 lab=xp}
C {lab_pin.sym} 3240 630 2 0 {name=l7 lab=vcm}
C {lab_pin.sym} 3780 300 2 0 {name=l8 lab=lp}
C {lab_pin.sym} 2860 460 2 0 {name=l9 lab=outp}
C {lab_pin.sym} 1840 1240 2 0 {name=l10 lab=vrefh}
C {lab_pin.sym} 2170 1240 2 0 {name=l11 lab=vrefl}
C {lab_pin.sym} 2500 1240 2 0 {name=l12 lab=vrefl}
C {lab_pin.sym} 1690 1010 2 0 {name=l13 lab=dp}
C {lab_pin.sym} 2840 650 2 0 {name=l14 lab=tp}
C {lab_pin.sym} 3190 860 2 0 {name=l15 lab=up0}
C {lab_pin.sym} 3750 860 2 0 {name=l16 lab=up1}
C {lab_pin.sym} 4310 860 2 0 {name=l17 lab=up2}
C {lab_pin.sym} 4870 860 2 0 {name=l18 lab=up3}
C {lab_pin.sym} 5430 860 2 0 {name=l19 lab=up4}
C {lab_pin.sym} 520 1930 2 0 {name=l20 lab=vrefl}
C {lab_pin.sym} 250 1760 2 0 {name=l21 lab=bn}
C {lab_pin.sym} 1200 1870 2 0 {name=l22 lab=vcmx}
C {lab_pin.sym} 1020 1700 2 0 {name=l23 lab=tn}
C {lab_pin.sym} 2310 2130 2 0 {name=l24 lab=vcmx}
C {lab_pin.sym} 2040 1960 2 0 {name=l25 lab=xn}
C {lab_pin.sym} 3240 2330 2 0 {name=l26 lab=vcm}
C {lab_pin.sym} 3780 2000 2 0 {name=l27 lab=ln}
C {lab_pin.sym} 2860 2160 2 0 {name=l28 lab=outn}
C {lab_pin.sym} 1840 2940 2 0 {name=l29 lab=vrefl}
C {lab_pin.sym} 2170 2940 2 0 {name=l30 lab=vrefh}
C {lab_pin.sym} 2500 2940 2 0 {name=l31 lab=vrefl}
C {lab_pin.sym} 1690 2710 2 0 {name=l32 lab=dn}
C {lab_pin.sym} 2840 2350 2 0 {name=l33 lab=tn}
C {lab_pin.sym} 3190 2560 2 0 {name=l34 lab=un0}
C {lab_pin.sym} 3750 2560 2 0 {name=l35 lab=un1}
C {lab_pin.sym} 4310 2560 2 0 {name=l36 lab=un2}
C {lab_pin.sym} 4870 2560 2 0 {name=l37 lab=un3}
C {lab_pin.sym} 5430 2560 2 0 {name=l38 lab=un4}
C {lab_pin.sym} 200 3100 2 0 {name=l39 lab=trimb0}
C {lab_pin.sym} 200 3180 2 0 {name=l40 lab=trimb1}
C {lab_pin.sym} 200 3260 2 0 {name=l41 lab=trimb2}
C {lab_pin.sym} 200 3340 2 0 {name=l42 lab=trimb3}
C {lab_pin.sym} 200 3420 2 0 {name=l43 lab=trimb4}
C {lab_pin.sym} 200 3550 2 0 {name=l44 lab=rstb}
C {lab_pin.sym} 6000 -300 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 6000 1000 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 6350 700 2 0 {name=l47 lab=tail}
C {lab_pin.sym} 6100 600 0 0 {name=l48 lab=xp}
C {lab_pin.sym} 6600 600 2 0 {name=l49 lab=xn}
C {lab_pin.sym} 6740 -240 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 6740 70 0 0 {name=l51 lab=vbpc}
C {lab_pin.sym} 6900 -85 2 0 {name=l52 lab=fp}
C {lab_pin.sym} 7450 -85 2 0 {name=l53 lab=fn}
C {lab_pin.sym} 6740 490 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} 7060 460 2 0 {name=l55 lab=outp}
C {lab_pin.sym} 7610 460 2 0 {name=l56 lab=outn}
C {lab_pin.sym} 6900 650 2 0 {name=l57 lab=sp}
C {lab_pin.sym} 7450 650 2 0 {name=l58 lab=sn}
C {lab_pin.sym} 5990 1670 2 0 {name=l59 lab=vcm}
C {lab_pin.sym} 6310 1670 2 0 {name=l60 lab=outp}
C {lab_pin.sym} 6600 1500 3 0 {name=l61 lab=cpt}
C {lab_pin.sym} 6970 1560 2 0 {name=l62 lab=cpb}
C {lab_pin.sym} 7440 1670 2 0 {name=l63 lab=vcm}
C {lab_pin.sym} 7760 1670 2 0 {name=l64 lab=outn}
C {lab_pin.sym} 8050 1500 3 0 {name=l65 lab=cnt}
C {lab_pin.sym} 8420 1560 2 0 {name=l66 lab=cnb}
C {lab_pin.sym} 8800 1770 3 0 {name=l67 lab=outp}
C {lab_pin.sym} 9050 1770 3 0 {name=l68 lab=outn}
C {lab_pin.sym} 9200 1860 2 0 {name=l69 lab=vcmfb}
C {lab_pin.sym} 5900 2300 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 5900 3200 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 6500 2940 2 0 {name=l72 lab=vbn}
C {lab_pin.sym} 6800 2800 2 0 {name=l73 lab=vbnc}
C {lab_pin.sym} 6800 2975 2 0 {name=l74 lab=nrn}
C {lab_pin.sym} 7100 2710 2 0 {name=l75 lab=vbpc}
C {lab_pin.sym} 7100 2525 2 0 {name=l76 lab=nrp}
C {lab_pin.sym} 7450 2575 2 0 {name=l77 lab=vcmx}
C {lab_pin.sym} 7450 2925 2 0 {name=l78 lab=vcm}
C {lab_pin.sym} 6200 2450 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 6500 2450 2 0 {name=l80 lab=vdd}
C {lab_pin.sym} 6500 3050 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 6800 2450 2 0 {name=l82 lab=vdd}
C {lab_pin.sym} 6800 2900 2 0 {name=l83 lab=vss}
C {lab_pin.sym} 7100 3050 2 0 {name=l84 lab=vss}
C {lab_pin.sym} 7100 2600 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 7300 2635 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 7150 2985 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 6220 600 2 0 {name=l88 lab=vss}
C {lab_pin.sym} 6480 600 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 6310 760 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 6350 760 2 0 {name=l91 lab=vss}
C {lab_pin.sym} 6900 -150 2 0 {name=l92 lab=vdd}
C {lab_pin.sym} 7450 -150 2 0 {name=l93 lab=vdd}
C {lab_pin.sym} 6900 30 2 0 {name=l94 lab=vdd}
C {lab_pin.sym} 7450 30 2 0 {name=l95 lab=vdd}
C {lab_pin.sym} 6900 560 2 0 {name=l96 lab=vss}
C {lab_pin.sym} 7450 560 2 0 {name=l97 lab=vss}
C {lab_pin.sym} 7060 760 0 0 {name=l98 lab=vcmfb}
C {lab_pin.sym} 7100 760 2 0 {name=l99 lab=vss}
C {lab_pin.sym} 7610 760 0 0 {name=l100 lab=vcmfb}
C {lab_pin.sym} 7650 760 2 0 {name=l101 lab=vss}
C {lab_pin.sym} 6860 760 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 6900 760 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 7410 760 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 7450 760 2 0 {name=l105 lab=vss}
C {lab_pin.sym} 5880 1580 0 0 {name=l106 lab=p1}
C {lab_pin.sym} 5920 1580 2 0 {name=l107 lab=vss}
C {lab_pin.sym} 6100 1580 2 0 {name=l108 lab=p1b}
C {lab_pin.sym} 6060 1580 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 6680 1620 0 0 {name=l110 lab=p1}
C {lab_pin.sym} 6720 1650 2 0 {name=l111 lab=vbn}
C {lab_pin.sym} 6720 1620 2 0 {name=l112 lab=vss}
C {lab_pin.sym} 7330 1580 0 0 {name=l113 lab=p1}
C {lab_pin.sym} 7370 1580 2 0 {name=l114 lab=vss}
C {lab_pin.sym} 7550 1580 2 0 {name=l115 lab=p1b}
C {lab_pin.sym} 7510 1580 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 8130 1620 0 0 {name=l117 lab=p1}
C {lab_pin.sym} 8170 1650 2 0 {name=l118 lab=vbn}
C {lab_pin.sym} 8170 1620 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 6200 1580 0 0 {name=l120 lab=p2}
C {lab_pin.sym} 6240 1580 2 0 {name=l121 lab=vss}
C {lab_pin.sym} 6420 1580 2 0 {name=l122 lab=p2b}
C {lab_pin.sym} 6380 1580 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 7650 1580 0 0 {name=l124 lab=p2}
C {lab_pin.sym} 7690 1580 2 0 {name=l125 lab=vss}
C {lab_pin.sym} 7870 1580 2 0 {name=l126 lab=p2b}
C {lab_pin.sym} 7830 1580 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 6930 1620 0 0 {name=l128 lab=p2}
C {lab_pin.sym} 6970 1620 2 0 {name=l129 lab=vss}
C {lab_pin.sym} 8380 1620 0 0 {name=l130 lab=p2}
C {lab_pin.sym} 8420 1620 2 0 {name=l131 lab=vss}
C {lab_pin.sym} 80 140 0 0 {name=l132 lab=p1d}
C {lab_pin.sym} 120 140 2 0 {name=l133 lab=vss}
C {lab_pin.sym} 300 140 2 0 {name=l134 lab=p1db}
C {lab_pin.sym} 260 140 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 80 1840 0 0 {name=l136 lab=p1d}
C {lab_pin.sym} 120 1840 2 0 {name=l137 lab=vss}
C {lab_pin.sym} 300 1840 2 0 {name=l138 lab=p1db}
C {lab_pin.sym} 260 1840 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1090 80 0 0 {name=l140 lab=p1}
C {lab_pin.sym} 1130 80 2 0 {name=l141 lab=vss}
C {lab_pin.sym} 1310 80 2 0 {name=l142 lab=p1b}
C {lab_pin.sym} 1270 80 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1090 1780 0 0 {name=l144 lab=p1}
C {lab_pin.sym} 1130 1780 2 0 {name=l145 lab=vss}
C {lab_pin.sym} 1310 1780 2 0 {name=l146 lab=p1b}
C {lab_pin.sym} 1270 1780 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1870 80 0 0 {name=l148 lab=p2}
C {lab_pin.sym} 1910 80 2 0 {name=l149 lab=vss}
C {lab_pin.sym} 2090 80 2 0 {name=l150 lab=p2b}
C {lab_pin.sym} 2050 80 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1870 1780 0 0 {name=l152 lab=p2}
C {lab_pin.sym} 1910 1780 2 0 {name=l153 lab=vss}
C {lab_pin.sym} 2090 1780 2 0 {name=l154 lab=p2b}
C {lab_pin.sym} 2050 1780 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 410 140 0 0 {name=l156 lab=p2d}
C {lab_pin.sym} 450 140 2 0 {name=l157 lab=vss}
C {lab_pin.sym} 630 140 2 0 {name=l158 lab=p2db}
C {lab_pin.sym} 590 140 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 410 1840 0 0 {name=l160 lab=p2d}
C {lab_pin.sym} 450 1840 2 0 {name=l161 lab=vss}
C {lab_pin.sym} 630 1840 2 0 {name=l162 lab=p2db}
C {lab_pin.sym} 590 1840 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1730 1150 0 0 {name=l164 lab=dacp}
C {lab_pin.sym} 1770 1150 2 0 {name=l165 lab=vss}
C {lab_pin.sym} 1950 1150 2 0 {name=l166 lab=dacpb}
C {lab_pin.sym} 1910 1150 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2060 1150 0 0 {name=l168 lab=dacn}
C {lab_pin.sym} 2100 1150 2 0 {name=l169 lab=vss}
C {lab_pin.sym} 2280 1150 2 0 {name=l170 lab=dacnb}
C {lab_pin.sym} 2240 1150 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1730 2850 0 0 {name=l172 lab=dacp}
C {lab_pin.sym} 1770 2850 2 0 {name=l173 lab=vss}
C {lab_pin.sym} 1950 2850 2 0 {name=l174 lab=dacpb}
C {lab_pin.sym} 1910 2850 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2060 2850 0 0 {name=l176 lab=dacn}
C {lab_pin.sym} 2100 2850 2 0 {name=l177 lab=vss}
C {lab_pin.sym} 2280 2850 2 0 {name=l178 lab=dacnb}
C {lab_pin.sym} 2240 2850 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2390 1150 0 0 {name=l180 lab=p1d}
C {lab_pin.sym} 2430 1150 2 0 {name=l181 lab=vss}
C {lab_pin.sym} 2610 1150 2 0 {name=l182 lab=p1db}
C {lab_pin.sym} 2570 1150 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2390 2850 0 0 {name=l184 lab=p1d}
C {lab_pin.sym} 2430 2850 2 0 {name=l185 lab=vss}
C {lab_pin.sym} 2610 2850 2 0 {name=l186 lab=p1db}
C {lab_pin.sym} 2570 2850 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 3010 940 0 0 {name=l188 lab=trim0}
C {lab_pin.sym} 3050 940 2 0 {name=l189 lab=vss}
C {lab_pin.sym} 3230 940 2 0 {name=l190 lab=trimb0}
C {lab_pin.sym} 3190 940 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 3290 920 0 0 {name=l192 lab=trimb0}
C {lab_pin.sym} 3330 950 2 0 {name=l193 lab=vrefl}
C {lab_pin.sym} 3330 920 2 0 {name=l194 lab=vss}
C {lab_pin.sym} 3010 2640 0 0 {name=l195 lab=trim0}
C {lab_pin.sym} 3050 2640 2 0 {name=l196 lab=vss}
C {lab_pin.sym} 3230 2640 2 0 {name=l197 lab=trimb0}
C {lab_pin.sym} 3190 2640 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 3290 2620 0 0 {name=l199 lab=trimb0}
C {lab_pin.sym} 3330 2650 2 0 {name=l200 lab=vrefl}
C {lab_pin.sym} 3330 2620 2 0 {name=l201 lab=vss}
C {lab_pin.sym} 3570 940 0 0 {name=l202 lab=trim1}
C {lab_pin.sym} 3610 940 2 0 {name=l203 lab=vss}
C {lab_pin.sym} 3790 940 2 0 {name=l204 lab=trimb1}
C {lab_pin.sym} 3750 940 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 3850 920 0 0 {name=l206 lab=trimb1}
C {lab_pin.sym} 3890 950 2 0 {name=l207 lab=vrefl}
C {lab_pin.sym} 3890 920 2 0 {name=l208 lab=vss}
C {lab_pin.sym} 3570 2640 0 0 {name=l209 lab=trim1}
C {lab_pin.sym} 3610 2640 2 0 {name=l210 lab=vss}
C {lab_pin.sym} 3790 2640 2 0 {name=l211 lab=trimb1}
C {lab_pin.sym} 3750 2640 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 3850 2620 0 0 {name=l213 lab=trimb1}
C {lab_pin.sym} 3890 2650 2 0 {name=l214 lab=vrefl}
C {lab_pin.sym} 3890 2620 2 0 {name=l215 lab=vss}
C {lab_pin.sym} 4130 940 0 0 {name=l216 lab=trim2}
C {lab_pin.sym} 4170 940 2 0 {name=l217 lab=vss}
C {lab_pin.sym} 4350 940 2 0 {name=l218 lab=trimb2}
C {lab_pin.sym} 4310 940 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 4410 920 0 0 {name=l220 lab=trimb2}
C {lab_pin.sym} 4450 950 2 0 {name=l221 lab=vrefl}
C {lab_pin.sym} 4450 920 2 0 {name=l222 lab=vss}
C {lab_pin.sym} 4130 2640 0 0 {name=l223 lab=trim2}
C {lab_pin.sym} 4170 2640 2 0 {name=l224 lab=vss}
C {lab_pin.sym} 4350 2640 2 0 {name=l225 lab=trimb2}
C {lab_pin.sym} 4310 2640 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 4410 2620 0 0 {name=l227 lab=trimb2}
C {lab_pin.sym} 4450 2650 2 0 {name=l228 lab=vrefl}
C {lab_pin.sym} 4450 2620 2 0 {name=l229 lab=vss}
C {lab_pin.sym} 4690 940 0 0 {name=l230 lab=trim3}
C {lab_pin.sym} 4730 940 2 0 {name=l231 lab=vss}
C {lab_pin.sym} 4910 940 2 0 {name=l232 lab=trimb3}
C {lab_pin.sym} 4870 940 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 4970 920 0 0 {name=l234 lab=trimb3}
C {lab_pin.sym} 5010 950 2 0 {name=l235 lab=vrefl}
C {lab_pin.sym} 5010 920 2 0 {name=l236 lab=vss}
C {lab_pin.sym} 4690 2640 0 0 {name=l237 lab=trim3}
C {lab_pin.sym} 4730 2640 2 0 {name=l238 lab=vss}
C {lab_pin.sym} 4910 2640 2 0 {name=l239 lab=trimb3}
C {lab_pin.sym} 4870 2640 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 4970 2620 0 0 {name=l241 lab=trimb3}
C {lab_pin.sym} 5010 2650 2 0 {name=l242 lab=vrefl}
C {lab_pin.sym} 5010 2620 2 0 {name=l243 lab=vss}
C {lab_pin.sym} 5250 940 0 0 {name=l244 lab=trim4}
C {lab_pin.sym} 5290 940 2 0 {name=l245 lab=vss}
C {lab_pin.sym} 5470 940 2 0 {name=l246 lab=trimb4}
C {lab_pin.sym} 5430 940 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 5530 920 0 0 {name=l248 lab=trimb4}
C {lab_pin.sym} 5570 950 2 0 {name=l249 lab=vrefl}
C {lab_pin.sym} 5570 920 2 0 {name=l250 lab=vss}
C {lab_pin.sym} 5250 2640 0 0 {name=l251 lab=trim4}
C {lab_pin.sym} 5290 2640 2 0 {name=l252 lab=vss}
C {lab_pin.sym} 5470 2640 2 0 {name=l253 lab=trimb4}
C {lab_pin.sym} 5430 2640 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 5530 2620 0 0 {name=l255 lab=trimb4}
C {lab_pin.sym} 5570 2650 2 0 {name=l256 lab=vrefl}
C {lab_pin.sym} 5570 2620 2 0 {name=l257 lab=vss}
C {lab_pin.sym} -40 3550 0 0 {name=l258 lab=rst}
C {lab_pin.sym} 2200 340 0 0 {name=l259 lab=rst}
C {lab_pin.sym} 2240 340 2 0 {name=l260 lab=vss}
C {lab_pin.sym} 2420 340 2 0 {name=l261 lab=rstb}
C {lab_pin.sym} 2380 340 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 2200 2040 0 0 {name=l263 lab=rst}
C {lab_pin.sym} 2240 2040 2 0 {name=l264 lab=vss}
C {lab_pin.sym} 2420 2040 2 0 {name=l265 lab=rstb}
C {lab_pin.sym} 2380 2040 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 3130 540 0 0 {name=l267 lab=rst}
C {lab_pin.sym} 3170 540 2 0 {name=l268 lab=vss}
C {lab_pin.sym} 3350 540 2 0 {name=l269 lab=rstb}
C {lab_pin.sym} 3310 540 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 3130 2240 0 0 {name=l271 lab=rst}
C {lab_pin.sym} 3170 2240 2 0 {name=l272 lab=vss}
C {lab_pin.sym} 3350 2240 2 0 {name=l273 lab=rstb}
C {lab_pin.sym} 3310 2240 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 7870 -90 2 0 {name=l275 lab=fn}
C {lab_pin.sym} 7830 -60 0 0 {name=l276 lab=rstb}
C {lab_pin.sym} 7870 -30 2 0 {name=l277 lab=fp}
C {lab_pin.sym} 7870 -60 2 0 {name=l278 lab=vdd}
C {lab_pin.sym} 7530 1920 0 0 {name=l279 lab=rst}
C {lab_pin.sym} 7570 1950 2 0 {name=l280 lab=vbn}
C {lab_pin.sym} 7570 1920 2 0 {name=l281 lab=vss}
C {lab_pin.sym} 6800 3050 2 0 {name=l282 lab=vss}
C {lab_pin.sym} 7100 2450 2 0 {name=l283 lab=vdd}
C {lab_pin.sym} 3900 360 2 0 {name=l284 lab=vss}
C {lab_pin.sym} 3900 2060 2 0 {name=l285 lab=vss}
C {lab_pin.sym} 3460 380 0 0 {name=l286 lab=p1}
C {lab_pin.sym} 3500 380 2 0 {name=l287 lab=vss}
C {lab_pin.sym} 3680 380 2 0 {name=l288 lab=p1b}
C {lab_pin.sym} 3640 380 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 3460 2080 0 0 {name=l290 lab=p1}
C {lab_pin.sym} 3500 2080 2 0 {name=l291 lab=vss}
C {lab_pin.sym} 3680 2080 2 0 {name=l292 lab=p1b}
C {lab_pin.sym} 3640 2080 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 5780 860 2 0 {name=l294 lab=vss}
C {lab_pin.sym} 5780 2560 2 0 {name=l295 lab=vss}
T {opens late, wide for a mid-rail
input; 8 um fingers, where the
model holds
opens late, wide for a mid-rail
input; 8 um fingers, where the
model holds} 80 255 0 0 0.2 0.2 {}
T {to vrefl in phi2, away from mid-
rail
to vrefl in phi2, away from mid-
rail; 8 um fingers, where the
model holds} 410 255 0 0 0.2 0.2 {}
T {Cs 0.86 pF, 25 large units} 980 75 0 0 0.2 0.2 {}
T {top plate, opens first
top plate, opens first; 8 um
fingers, where the model holds} 1090 195 0 0 0.2 0.2 {}
T {fixed Cdac 384 Cu, 24 large
units} 1710 75 0 0 0.2 0.2 {}
T {at 2/3 vdd, clear of the mid-rail
dead zone
charge transfer of Cs and Cdac
well inside the settling time} 1870 195 0 0 0.2 0.2 {}
T {summing nodes to vcmx
summing nodes to vcmx; 8 um
fingers, where the model holds} 2200 455 0 0 0.2 0.2 {}
T {Ci 8.6 pF} 2830 200 0 0 0.2 0.2 {}
T {outputs to vcm
outputs to vcm; 8 um fingers,
where the model holds} 3130 655 0 0 0.2 0.2 {}
T {phi1 load switch, two 8 um
fingers: wide, so that CL and not
the switch sets the phi1 crossover
phi1 load switch; four 8 um
fingers, where the model holds} 3460 495 0 0 0.2 0.2 {}
T {phi1 load, 2.15 pF: phase
margin while Ci alone feeds
back} 3920 380 0 0 0.2 0.2 {}
T {reference side, one device strong
reference side, one device strong;
8 um fingers, where the model
holds} 1730 1265 0 0 0.2 0.2 {}
T {reference side, one device strong
reference side, one device strong;
8 um fingers, where the model
holds} 2060 1265 0 0 0.2 0.2 {}
T {DAC plates at vrefl in phi1
DAC plates at vrefl in phi1; 8 um
fingers, where the model holds} 2390 1265 0 0 0.2 0.2 {}
T {bit 0} 2980 715 0 0 0.3 0.3 {}
T {bit 1} 3540 715 0 0 0.3 0.3 {}
T {bit 2} 4100 715 0 0 0.3 0.3 {}
T {bit 3} 4660 715 0 0 0.3 0.3 {}
T {bit 4} 5220 715 0 0 0.3 0.3 {}
T {parked minimum unit
that fills the trim
rows, little load on
tp} 5800 880 0 0 0.2 0.2 {}
T {static, one minimum switch a unit
parks a disabled unit on vrefl, one
minimum switch a unit} 2990 1110 0 0 0.2 0.2 {}
T {1 Cu, one minimum unit} 2980 755 0 0 0.2 0.2 {}
T {2 Cu in two minimum units} 3540 755 0 0 0.2 0.2 {}
T {4 Cu in four minimum units} 4100 755 0 0 0.2 0.2 {}
T {8 Cu in eight minimum units} 4660 755 0 0 0.2 0.2 {}
T {16 Cu in sixteen minimum units} 5220 755 0 0 0.2 0.2 {}
T {opens late, wide for a mid-rail
input; 8 um fingers, where the
model holds
opens late, wide for a mid-rail
input; 8 um fingers, where the
model holds} 80 1955 0 0 0.2 0.2 {}
T {to vrefl in phi2, away from mid-
rail
to vrefl in phi2, away from mid-
rail; 8 um fingers, where the
model holds} 410 1955 0 0 0.2 0.2 {}
T {Cs 0.86 pF, 25 large units} 980 1775 0 0 0.2 0.2 {}
T {top plate, opens first
top plate, opens first; 8 um
fingers, where the model holds} 1090 1895 0 0 0.2 0.2 {}
T {fixed Cdac 384 Cu, 24 large
units} 1710 1775 0 0 0.2 0.2 {}
T {at 2/3 vdd, clear of the mid-rail
dead zone
charge transfer of Cs and Cdac
well inside the settling time} 1870 1895 0 0 0.2 0.2 {}
T {summing nodes to vcmx
summing nodes to vcmx; 8 um
fingers, where the model holds} 2200 2155 0 0 0.2 0.2 {}
T {Ci 8.6 pF} 2830 1900 0 0 0.2 0.2 {}
T {outputs to vcm
outputs to vcm; 8 um fingers,
where the model holds} 3130 2355 0 0 0.2 0.2 {}
T {phi1 load switch, two 8 um
fingers: wide, so that CL and not
the switch sets the phi1 crossover
phi1 load switch; four 8 um
fingers, where the model holds} 3460 2195 0 0 0.2 0.2 {}
T {phi1 load, 2.15 pF: phase
margin while Ci alone feeds
back} 3920 2080 0 0 0.2 0.2 {}
T {reference side, one device strong
reference side, one device strong;
8 um fingers, where the model
holds} 1730 2965 0 0 0.2 0.2 {}
T {reference side, one device strong
reference side, one device strong;
8 um fingers, where the model
holds} 2060 2965 0 0 0.2 0.2 {}
T {DAC plates at vrefl in phi1
DAC plates at vrefl in phi1; 8 um
fingers, where the model holds} 2390 2965 0 0 0.2 0.2 {}
T {bit 0} 2980 2415 0 0 0.3 0.3 {}
T {bit 1} 3540 2415 0 0 0.3 0.3 {}
T {bit 2} 4100 2415 0 0 0.3 0.3 {}
T {bit 3} 4660 2415 0 0 0.3 0.3 {}
T {bit 4} 5220 2415 0 0 0.3 0.3 {}
T {parked minimum unit
that fills the trim
rows, little load on
tp} 5800 2580 0 0 0.2 0.2 {}
T {static, one minimum switch a unit
parks a disabled unit on vrefl, one
minimum switch a unit} 2990 2810 0 0 0.2 0.2 {}
T {1 Cu, one minimum unit} 2980 2455 0 0 0.2 0.2 {}
T {2 Cu in two minimum units} 3540 2455 0 0 0.2 0.2 {}
T {4 Cu in four minimum units} 4100 2455 0 0 0.2 0.2 {}
T {8 Cu in eight minimum units} 4660 2455 0 0 0.2 0.2 {}
T {16 Cu in sixteen minimum units} 5220 2455 0 0 0.2 0.2 {}
T {trim complement} -300 3040 0 0 0.2 0.2 {}
T {reset complement} -300 3500 0 0 0.2 0.2 {}
T {long channel for fold-
node resistance} 6020 680 0 0 0.2 0.2 {}
T {26 ib tail} 6400 800 0 0 0.2 0.2 {}
T {20 ib; the cascode branch is kept
small for headroom at 85 C} 6960 -205 0 0 0.2 0.2 {}
T {cascode at 0.5 um: small fold-node
capacitance for phase margin} 7510 0 0 0 0.2 0.2 {}
T {cascode, low Vdsat at 1.14 V and 85
C} 7510 530 0 0 0.2 0.2 {}
T {one unit at vbn} 6750 830 0 0 0.2 0.2 {}
T {CMFB share; with M12
it sinks what M4
leaves} 7130 830 0 0 0.2 0.2 {}
T {one unit at vbn} 7510 830 0 0 0.2 0.2 {}
T {CMFB share; with M13
it sinks what M5
leaves} 7710 830 0 0 0.2 0.2 {}
T {shorts the fold
nodes in reset} 7930 -100 0 0 0.2 0.2 {}
T {small, 60 fF load
small, 60 fF load} 5880 1695 0 0 0.2 0.2 {}
T {4x minimum: CR follows the output
within phi2 at mid-rail
4x minimum: CR follows the output
within phi2 at mid-rail} 6200 1695 0 0 0.2 0.2 {}
T {as CC1, so the CMFB
charge settles in a
few cycles} 6460 1600 0 0 0.2 0.2 {}
T {small, 60 fF load} 6670 1675 0 0 0.2 0.2 {}
T {4x minimum, as MC5N} 6920 1675 0 0 0.2 0.2 {}
T {small, 60 fF load
small, 60 fF load} 7330 1695 0 0 0.2 0.2 {}
T {4x minimum: CR follows the output
within phi2 at mid-rail
4x minimum: CR follows the output
within phi2 at mid-rail} 7650 1695 0 0 0.2 0.2 {}
T {as CC2, so the CMFB
charge settles in a
few cycles} 7910 1600 0 0 0.2 0.2 {}
T {small, 60 fF load} 8120 1675 0 0 0.2 0.2 {}
T {4x minimum, as MC6N} 8370 1675 0 0 0.2 0.2 {}
T {120 fF} 8700 1700 0 0 0.2 0.2 {}
T {sets the CMFB charge in
reset} 7520 1975 0 0 0.2 0.2 {}
T {PMOS unit 10/1 in 5 um
fingers, two take ib} 6160 2320 0 0 0.2 0.2 {}
T {ib into the vbn diode} 6520 2320 0 0 0.2 0.2 {}
T {ib into the vbnc self-
cascode} 6820 2320 0 0 0.2 0.2 {}
T {triode foot, sets the Vds
of M4 and M5} 7160 2410 0 0 0.2 0.2 {}
T {vbpc diode at the density
of M6} 7160 2580 0 0 0.2 0.2 {}
T {NMOS unit 10/2, ib/2
each} 6520 3080 0 0 0.2 0.2 {}
T {vbnc diode at the
density of M8} 6860 2870 0 0 0.2 0.2 {}
T {triode foot, sets the
Vds of M10 to M13, low
enough for M8 and M9 at
85 C} 6860 3080 0 0 0.2 0.2 {}
T {ib out of the vbpc self-
cascode} 7160 3080 0 0 0.2 0.2 {}
T {vcmx = 2/3 vdd, summing
nodes} 7540 2360 0 0 0.2 0.2 {}
T {5 k unit, 40 uA} 7540 2710 0 0 0.2 0.2 {}
T {vcm = vdd/2, output common
mode} 7540 3060 0 0 0.2 0.2 {}
T {1 pF against
switch charge} 7170 2650 0 0 0.2 0.2 {}
T {1 pF against
switch charge} 7020 3000 0 0 0.2 0.2 {}
T {int1: first integrator with the trimmed DAC} -700 -700 0 0 0.4 0.4 {}
