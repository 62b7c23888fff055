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
C {iopin.sym} 6750 1930 0 0 {name=p25 lab=ib}
C {opin.sym} 4480 460 0 0 {name=p26 lab=outp}
C {opin.sym} 4480 2160 0 0 {name=p27 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 6980 1850 0 0 {name=MPD l=1u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 1850 0 0 {name=MPB1 l=1u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 2450 0 0 {name=MND l=2u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7580 1850 0 0 {name=MPB2 l=1u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7580 2300 0 0 {name=MNBC l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7880 2450 0 0 {name=MNB3 l=2u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7880 2000 0 0 {name=MPBC l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 8250 1800 0 0 {name=R1 w=0.5e-6 l=19.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 8250 2150 0 0 {name=R2 w=0.5e-6 l=9.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 8250 2500 0 0 {name=R3 w=0.5e-6 l=28.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 8850 2005 0 1 {name=CCM1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 9000 2355 0 1 {name=CCM2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 600 0 0 {name=M1 l=1u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 600 0 1 {name=M2 l=1u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6930 760 0 0 {name=M3 l=2u w=10u ng=2 m=52 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7480 -150 0 0 {name=M4 l=1u w=10u ng=2 m=40 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8030 -150 0 0 {name=M5 l=1u w=10u ng=2 m=40 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7480 30 0 0 {name=M6 l=0.5u w=280u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8030 30 0 0 {name=M7 l=0.5u w=280u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7480 560 0 0 {name=M8 l=1u w=256u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8030 560 0 0 {name=M9 l=1u w=256u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7680 760 0 0 {name=M10 l=2u w=10u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8230 760 0 0 {name=M11 l=2u w=10u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7480 760 0 0 {name=M12 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8030 760 0 0 {name=M13 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 3480 0 0 {name=CC1 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4000 3480 0 0 {name=CC2 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 3180 0 0 {name=CR1 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2850 3180 0 0 {name=CR2 model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3230 0 0 {name=MC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3230 2 0 {name=MC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3270 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 3230 0 0 {name=MC3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 3230 2 0 {name=MC3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 3270 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 3230 0 0 {name=MC5N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3230 2 0 {name=MC5P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2470 3230 0 0 {name=MC6N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 3230 2 0 {name=MC6P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 3270 0 0 {name=MC7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3270 0 0 {name=MC8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 30 0 0 {name=CS1 model=cap_cmim w=4.74u l=4.74u m=25 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 1730 0 0 {name=CS2 model=cap_cmim w=4.74u l=4.74u m=25 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1690 30 0 0 {name=CD1 model=cap_cmim w=4.74u l=4.74u m=24 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1690 1730 0 0 {name=CD2 model=cap_cmim w=4.74u l=4.74u m=24 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2990 830 0 0 {name=CT0P model=cap_cmim w=1.145u l=1.145u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2990 2530 0 0 {name=CT0N model=cap_cmim w=1.145u l=1.145u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3590 830 0 0 {name=CT1P model=cap_cmim w=1.145u l=1.145u m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3590 2530 0 0 {name=CT1N model=cap_cmim w=1.145u l=1.145u m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4190 830 0 0 {name=CT2P model=cap_cmim w=1.145u l=1.145u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4190 2530 0 0 {name=CT2N model=cap_cmim w=1.145u l=1.145u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4790 830 0 0 {name=CT3P model=cap_cmim w=1.145u l=1.145u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4790 2530 0 0 {name=CT3N model=cap_cmim w=1.145u l=1.145u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5390 830 0 0 {name=CT4P model=cap_cmim w=1.145u l=1.145u m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5390 2530 0 0 {name=CT4N model=cap_cmim w=1.145u l=1.145u m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 290 0 1 {name=CI1 model=cap_cmim w=37.8u l=37.8u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 1990 0 1 {name=CI2 model=cap_cmim w=37.8u l=37.8u m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=S1N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 140 2 0 {name=S1P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1840 0 0 {name=S2N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1840 2 0 {name=S2P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 80 0 0 {name=S3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 80 2 0 {name=S3P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 1780 0 0 {name=S4N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 1780 2 0 {name=S4P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 80 0 0 {name=S5N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2170 80 2 0 {name=S5P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 1780 0 0 {name=S6N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2170 1780 2 0 {name=S6P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 3390 920 0 0 {name=SU0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3030 2640 0 0 {name=ST0NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3210 2640 2 0 {name=ST0NP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3390 2620 0 0 {name=SU0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3630 940 0 0 {name=ST1PN l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3810 940 2 0 {name=ST1PP l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3990 920 0 0 {name=SU1P l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3630 2640 0 0 {name=ST1NN l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3810 2640 2 0 {name=ST1NP l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3990 2620 0 0 {name=SU1N l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4230 940 0 0 {name=ST2PN l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4410 940 2 0 {name=ST2PP l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4590 920 0 0 {name=SU2P l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4230 2640 0 0 {name=ST2NN l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4410 2640 2 0 {name=ST2NP l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4590 2620 0 0 {name=SU2N l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4830 940 0 0 {name=ST3PN l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5010 940 2 0 {name=ST3PP l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5190 920 0 0 {name=SU3P l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4830 2640 0 0 {name=ST3NN l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5010 2640 2 0 {name=ST3NP l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5190 2620 0 0 {name=SU3N l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5430 940 0 0 {name=ST4PN l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5610 940 2 0 {name=ST4PP l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5790 920 0 0 {name=SU4P l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5430 2640 0 0 {name=ST4NN l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5610 2640 2 0 {name=ST4NP l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5790 2620 0 0 {name=SU4N l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 3550 0 0 {name=XI5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 340 0 0 {name=SR1N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 340 2 0 {name=SR1P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2040 0 0 {name=SR2N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2040 2 0 {name=SR2P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 540 0 0 {name=SR3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3430 540 2 0 {name=SR3P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 2240 0 0 {name=SR4N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3430 2240 2 0 {name=SR4P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8450 -60 0 0 {name=SR5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 3570 0 0 {name=SR6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7580 2450 0 0 {name=MNBT l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7880 1850 0 0 {name=MPBT l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4000 330 0 1 {name=CL1 w=37.8u l=37.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4000 2030 0 1 {name=CL2 w=37.8u l=37.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 380 0 0 {name=SL1N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 380 0 1 {name=SL1P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 2080 0 0 {name=SL2N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 2080 0 1 {name=SL2P l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5940 830 0 0 {name=CK1 model=cap_cmim w=1.145u l=1.145u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5940 2530 0 0 {name=CK2 model=cap_cmim w=1.145u l=1.145u m=1 spiceprefix=X}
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
N 2010 50 2010 30 {}
N 2010 30 2150 30 {}
N 2150 30 2150 50 {}
N 2010 110 2010 130 {}
N 2010 130 2150 130 {}
N 2150 130 2150 110 {}
N 2080 30 2080 0 {}
N 2080 130 2080 260 {}
N 960 0 2080 0 {}
N 2340 310 2340 290 {}
N 2340 290 2480 290 {}
N 2480 290 2480 310 {}
N 2340 370 2340 390 {}
N 2340 390 2480 390 {}
N 2480 390 2480 370 {}
N 2410 290 2410 260 {}
N 2410 390 2410 430 {}
N 2900 320 2900 460 {}
N 2080 260 2900 260 {}
N 3270 510 3270 490 {}
N 3270 490 3410 490 {}
N 3410 490 3410 510 {}
N 3270 570 3270 590 {}
N 3270 590 3410 590 {}
N 3410 590 3410 570 {}
N 3340 490 3340 460 {}
N 3340 590 3340 630 {}
N 3600 350 3600 330 {}
N 3600 330 3740 330 {}
N 3740 330 3740 350 {}
N 3600 410 3600 430 {}
N 3600 430 3740 430 {}
N 3740 430 3740 410 {}
N 3670 330 3670 300 {}
N 3670 430 3670 460 {}
N 3670 300 4000 300 {}
N 2900 460 4380 460 {}
N 4380 460 4480 460 {}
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
N 3410 890 3410 860 {}
N 2990 860 3410 860 {}
N 3650 910 3650 890 {}
N 3650 890 3790 890 {}
N 3790 890 3790 910 {}
N 3650 970 3650 990 {}
N 3650 990 3790 990 {}
N 3790 990 3790 970 {}
N 3720 890 3720 860 {}
N 3720 990 3720 1070 {}
N 4010 890 4010 860 {}
N 3590 860 4010 860 {}
N 4250 910 4250 890 {}
N 4250 890 4390 890 {}
N 4390 890 4390 910 {}
N 4250 970 4250 990 {}
N 4250 990 4390 990 {}
N 4390 990 4390 970 {}
N 4320 890 4320 860 {}
N 4320 990 4320 1070 {}
N 4610 890 4610 860 {}
N 4190 860 4610 860 {}
N 4850 910 4850 890 {}
N 4850 890 4990 890 {}
N 4990 890 4990 910 {}
N 4850 970 4850 990 {}
N 4850 990 4990 990 {}
N 4990 990 4990 970 {}
N 4920 890 4920 860 {}
N 4920 990 4920 1070 {}
N 5210 890 5210 860 {}
N 4790 860 5210 860 {}
N 5450 910 5450 890 {}
N 5450 890 5590 890 {}
N 5590 890 5590 910 {}
N 5450 970 5450 990 {}
N 5450 990 5590 990 {}
N 5590 990 5590 970 {}
N 5520 890 5520 860 {}
N 5520 990 5520 1070 {}
N 5810 890 5810 860 {}
N 5390 860 5810 860 {}
N 2840 800 5940 800 {}
N 1690 1070 5520 1070 {}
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
N 2010 1750 2010 1730 {}
N 2010 1730 2150 1730 {}
N 2150 1730 2150 1750 {}
N 2010 1810 2010 1830 {}
N 2010 1830 2150 1830 {}
N 2150 1830 2150 1810 {}
N 2080 1730 2080 1700 {}
N 2080 1830 2080 1960 {}
N 960 1700 2080 1700 {}
N 2340 2010 2340 1990 {}
N 2340 1990 2480 1990 {}
N 2480 1990 2480 2010 {}
N 2340 2070 2340 2090 {}
N 2340 2090 2480 2090 {}
N 2480 2090 2480 2070 {}
N 2410 1990 2410 1960 {}
N 2410 2090 2410 2130 {}
N 2900 2020 2900 2160 {}
N 2080 1960 2900 1960 {}
N 3270 2210 3270 2190 {}
N 3270 2190 3410 2190 {}
N 3410 2190 3410 2210 {}
N 3270 2270 3270 2290 {}
N 3270 2290 3410 2290 {}
N 3410 2290 3410 2270 {}
N 3340 2190 3340 2160 {}
N 3340 2290 3340 2330 {}
N 3600 2050 3600 2030 {}
N 3600 2030 3740 2030 {}
N 3740 2030 3740 2050 {}
N 3600 2110 3600 2130 {}
N 3600 2130 3740 2130 {}
N 3740 2130 3740 2110 {}
N 3670 2030 3670 2000 {}
N 3670 2130 3670 2160 {}
N 3670 2000 4000 2000 {}
N 2900 2160 4380 2160 {}
N 4380 2160 4480 2160 {}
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
N 3410 2590 3410 2560 {}
N 2990 2560 3410 2560 {}
N 3650 2610 3650 2590 {}
N 3650 2590 3790 2590 {}
N 3790 2590 3790 2610 {}
N 3650 2670 3650 2690 {}
N 3650 2690 3790 2690 {}
N 3790 2690 3790 2670 {}
N 3720 2590 3720 2560 {}
N 3720 2690 3720 2770 {}
N 4010 2590 4010 2560 {}
N 3590 2560 4010 2560 {}
N 4250 2610 4250 2590 {}
N 4250 2590 4390 2590 {}
N 4390 2590 4390 2610 {}
N 4250 2670 4250 2690 {}
N 4250 2690 4390 2690 {}
N 4390 2690 4390 2670 {}
N 4320 2590 4320 2560 {}
N 4320 2690 4320 2770 {}
N 4610 2590 4610 2560 {}
N 4190 2560 4610 2560 {}
N 4850 2610 4850 2590 {}
N 4850 2590 4990 2590 {}
N 4990 2590 4990 2610 {}
N 4850 2670 4850 2690 {}
N 4850 2690 4990 2690 {}
N 4990 2690 4990 2670 {}
N 4920 2590 4920 2560 {}
N 4920 2690 4920 2770 {}
N 5210 2590 5210 2560 {}
N 4790 2560 5210 2560 {}
N 5450 2610 5450 2590 {}
N 5450 2590 5590 2590 {}
N 5590 2590 5590 2610 {}
N 5450 2670 5450 2690 {}
N 5450 2690 5590 2690 {}
N 5590 2690 5590 2670 {}
N 5520 2590 5520 2560 {}
N 5520 2690 5520 2770 {}
N 5810 2590 5810 2560 {}
N 5390 2560 5810 2560 {}
N 2840 2500 5940 2500 {}
N 1690 2770 5520 2770 {}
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
N 6600 -300 8700 -300 {}
N 6600 1000 8700 1000 {}
N 6820 630 6820 680 {}
N 6820 680 7080 680 {}
N 7080 680 7080 630 {}
N 6950 680 6950 730 {}
N 6950 790 6950 1000 {}
N 6780 600 6700 600 {}
N 7120 600 7200 600 {}
N 7500 -180 7500 -300 {}
N 8050 -180 8050 -300 {}
N 7460 -150 7440 -150 {}
N 7440 -150 7440 -240 {}
N 7440 -240 7990 -240 {}
N 7990 -240 7990 -150 {}
N 7990 -150 8010 -150 {}
N 7440 -240 7340 -240 {}
N 7500 -120 7500 0 {}
N 8050 -120 8050 0 {}
N 7460 30 7440 30 {}
N 7440 30 7440 70 {}
N 7440 70 7990 70 {}
N 7990 70 7990 30 {}
N 7990 30 8010 30 {}
N 7440 70 7340 70 {}
N 6820 570 6820 -60 {}
N 6820 -60 7500 -60 {}
N 7080 570 7080 -40 {}
N 7080 -40 8050 -40 {}
N 7500 60 7500 530 {}
N 8050 60 8050 530 {}
N 7460 560 7440 560 {}
N 7440 560 7440 490 {}
N 7440 490 7990 490 {}
N 7990 490 7990 560 {}
N 7990 560 8010 560 {}
N 7440 490 7340 490 {}
N 7500 460 7660 460 {}
N 8050 460 8210 460 {}
N 7500 590 7500 680 {}
N 7500 680 7700 680 {}
N 7700 680 7700 730 {}
N 7500 680 7500 730 {}
N 7500 790 7500 1000 {}
N 7700 790 7700 1000 {}
N 8050 590 8050 680 {}
N 8050 680 8250 680 {}
N 8250 680 8250 730 {}
N 8050 680 8050 730 {}
N 8050 790 8050 1000 {}
N 8250 790 8250 1000 {}
N 720 3200 720 3180 {}
N 720 3180 860 3180 {}
N 860 3180 860 3200 {}
N 720 3260 720 3280 {}
N 720 3280 860 3280 {}
N 860 3280 860 3260 {}
N 790 3180 790 3150 {}
N 790 3280 790 3320 {}
N 1040 3200 1040 3180 {}
N 1040 3180 1180 3180 {}
N 1180 3180 1180 3200 {}
N 1040 3260 1040 3280 {}
N 1040 3280 1180 3280 {}
N 1180 3280 1180 3260 {}
N 1110 3180 1110 3150 {}
N 1110 3280 1110 3320 {}
N 790 3150 1400 3150 {}
N 1520 3240 1520 3210 {}
N 1770 3240 1770 3210 {}
N 1770 3300 1770 3510 {}
N 1400 3210 1770 3210 {}
N 2170 3200 2170 3180 {}
N 2170 3180 2310 3180 {}
N 2310 3180 2310 3200 {}
N 2170 3260 2170 3280 {}
N 2170 3280 2310 3280 {}
N 2310 3280 2310 3260 {}
N 2240 3180 2240 3150 {}
N 2240 3280 2240 3320 {}
N 2490 3200 2490 3180 {}
N 2490 3180 2630 3180 {}
N 2630 3180 2630 3200 {}
N 2490 3260 2490 3280 {}
N 2490 3280 2630 3280 {}
N 2630 3280 2630 3260 {}
N 2560 3180 2560 3150 {}
N 2560 3280 2560 3320 {}
N 2240 3150 2850 3150 {}
N 2970 3240 2970 3210 {}
N 3220 3240 3220 3210 {}
N 3220 3300 3220 3510 {}
N 2850 3210 3220 3210 {}
N 1770 3510 4200 3510 {}
N 3600 3450 3600 3420 {}
N 4000 3450 4000 3420 {}
N 2370 3540 2370 3510 {}
N 6700 1700 8700 1700 {}
N 6700 2600 8700 2600 {}
N 7000 1820 7000 1700 {}
N 6960 1850 6940 1850 {}
N 6940 1850 6940 1780 {}
N 7300 1820 7300 1700 {}
N 7260 1850 7240 1850 {}
N 7240 1850 7240 1780 {}
N 7600 1820 7600 1700 {}
N 7560 1850 7540 1850 {}
N 7540 1850 7540 1780 {}
N 6940 1780 7540 1780 {}
N 7000 1880 7000 1930 {}
N 7000 1930 6940 1930 {}
N 6940 1930 6940 1850 {}
N 6750 1930 6940 1930 {}
N 7300 1880 7300 2420 {}
N 7300 2480 7300 2600 {}
N 7260 2450 7240 2450 {}
N 7240 2450 7240 2390 {}
N 7240 2390 7300 2390 {}
N 7240 2450 7240 2540 {}
N 7240 2540 7840 2540 {}
N 7600 1880 7600 2270 {}
N 7600 2330 7600 2420 {}
N 7600 2480 7600 2600 {}
N 7560 2450 7540 2450 {}
N 7540 2450 7540 2300 {}
N 7540 2300 7560 2300 {}
N 7540 2300 7540 2240 {}
N 7540 2240 7600 2240 {}
N 7900 1820 7900 1700 {}
N 7900 1880 7900 1970 {}
N 7900 2030 7900 2420 {}
N 7900 2480 7900 2600 {}
N 7860 1850 7840 1850 {}
N 7840 1850 7840 2000 {}
N 7840 2000 7860 2000 {}
N 7840 2000 7840 2070 {}
N 7840 2070 7900 2070 {}
N 7860 2450 7840 2450 {}
N 7840 2450 7840 2540 {}
N 8250 1770 8250 1700 {}
N 8250 2530 8250 2600 {}
N 8250 1830 8250 2120 {}
N 8250 2180 8250 2470 {}
N 8250 1975 8850 1975 {}
N 8250 2325 9000 2325 {}
C {lab_pin.sym} 520 230 2 0 {name=l1 lab=vrefl}
C {lab_pin.sym} 250 60 2 0 {name=l2 lab=bp}
C {lab_pin.sym} 1200 170 2 0 {name=l3 lab=vcmx}
C {lab_pin.sym} 1020 0 2 0 {name=l4 lab=tp}
C {lab_pin.sym} 2410 430 2 0 {name=l5 lab=vcmx}
C {lab_pin.sym} 2140 260 2 0 {name=l6 lab=xp}
C {lab_pin.sym} 3340 630 2 0 {name=l7 lab=vcm}
C {lab_pin.sym} 3880 300 2 0 {name=l8 lab=lp}
C {lab_pin.sym} 2960 460 2 0 {name=l9 lab=outp}
C {lab_pin.sym} 1840 1240 2 0 {name=l10 lab=vrefh}
C {lab_pin.sym} 2170 1240 2 0 {name=l11 lab=vrefl}
C {lab_pin.sym} 2500 1240 2 0 {name=l12 lab=vrefl}
C {lab_pin.sym} 1690 1010 2 0 {name=l13 lab=dp}
C {lab_pin.sym} 2840 650 2 0 {name=l14 lab=tp}
C {lab_pin.sym} 3190 860 2 0 {name=l15 lab=up0}
C {lab_pin.sym} 3790 860 2 0 {name=l16 lab=up1}
C {lab_pin.sym} 4390 860 2 0 {name=l17 lab=up2}
C {lab_pin.sym} 4990 860 2 0 {name=l18 lab=up3}
C {lab_pin.sym} 5590 860 2 0 {name=l19 lab=up4}
C {lab_pin.sym} 520 1930 2 0 {name=l20 lab=vrefl}
C {lab_pin.sym} 250 1760 2 0 {name=l21 lab=bn}
C {lab_pin.sym} 1200 1870 2 0 {name=l22 lab=vcmx}
C {lab_pin.sym} 1020 1700 2 0 {name=l23 lab=tn}
C {lab_pin.sym} 2410 2130 2 0 {name=l24 lab=vcmx}
C {lab_pin.sym} 2140 1960 2 0 {name=l25 lab=xn}
C {lab_pin.sym} 3340 2330 2 0 {name=l26 lab=vcm}
C {lab_pin.sym} 3880 2000 2 0 {name=l27 lab=ln}
C {lab_pin.sym} 2960 2160 2 0 {name=l28 lab=outn}
C {lab_pin.sym} 1840 2940 2 0 {name=l29 lab=vrefl}
C {lab_pin.sym} 2170 2940 2 0 {name=l30 lab=vrefh}
C {lab_pin.sym} 2500 2940 2 0 {name=l31 lab=vrefl}
C {lab_pin.sym} 1690 2710 2 0 {name=l32 lab=dn}
C {lab_pin.sym} 2840 2350 2 0 {name=l33 lab=tn}
C {lab_pin.sym} 3190 2560 2 0 {name=l34 lab=un0}
C {lab_pin.sym} 3790 2560 2 0 {name=l35 lab=un1}
C {lab_pin.sym} 4390 2560 2 0 {name=l36 lab=un2}
C {lab_pin.sym} 4990 2560 2 0 {name=l37 lab=un3}
C {lab_pin.sym} 5590 2560 2 0 {name=l38 lab=un4}
C {lab_pin.sym} 200 3100 2 0 {name=l39 lab=trimb0}
C {lab_pin.sym} 200 3180 2 0 {name=l40 lab=trimb1}
C {lab_pin.sym} 200 3260 2 0 {name=l41 lab=trimb2}
C {lab_pin.sym} 200 3340 2 0 {name=l42 lab=trimb3}
C {lab_pin.sym} 200 3420 2 0 {name=l43 lab=trimb4}
C {lab_pin.sym} 200 3550 2 0 {name=l44 lab=rstb}
C {lab_pin.sym} 6600 -300 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 6600 1000 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 6950 700 2 0 {name=l47 lab=tail}
C {lab_pin.sym} 6700 600 0 0 {name=l48 lab=xp}
C {lab_pin.sym} 7200 600 2 0 {name=l49 lab=xn}
C {lab_pin.sym} 7340 -240 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 7340 70 0 0 {name=l51 lab=vbpc}
C {lab_pin.sym} 7500 -85 2 0 {name=l52 lab=fp}
C {lab_pin.sym} 8050 -85 2 0 {name=l53 lab=fn}
C {lab_pin.sym} 7340 490 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} 7660 460 2 0 {name=l55 lab=outp}
C {lab_pin.sym} 8210 460 2 0 {name=l56 lab=outn}
C {lab_pin.sym} 7500 650 2 0 {name=l57 lab=sp}
C {lab_pin.sym} 8050 650 2 0 {name=l58 lab=sn}
C {lab_pin.sym} 790 3320 2 0 {name=l59 lab=vcm}
C {lab_pin.sym} 1110 3320 2 0 {name=l60 lab=outp}
C {lab_pin.sym} 1400 3150 3 0 {name=l61 lab=cpt}
C {lab_pin.sym} 1770 3210 2 0 {name=l62 lab=cpb}
C {lab_pin.sym} 2240 3320 2 0 {name=l63 lab=vcm}
C {lab_pin.sym} 2560 3320 2 0 {name=l64 lab=outn}
C {lab_pin.sym} 2850 3150 3 0 {name=l65 lab=cnt}
C {lab_pin.sym} 3220 3210 2 0 {name=l66 lab=cnb}
C {lab_pin.sym} 3600 3420 2 0 {name=l67 lab=outp}
C {lab_pin.sym} 4000 3420 2 0 {name=l68 lab=outn}
C {lab_pin.sym} 4200 3510 2 0 {name=l69 lab=vcmfb}
C {lab_pin.sym} 6700 1700 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 6700 2600 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 7300 2340 2 0 {name=l72 lab=vbn}
C {lab_pin.sym} 7600 2200 2 0 {name=l73 lab=vbnc}
C {lab_pin.sym} 7600 2375 2 0 {name=l74 lab=nrn}
C {lab_pin.sym} 7900 2110 2 0 {name=l75 lab=vbpc}
C {lab_pin.sym} 7900 1925 2 0 {name=l76 lab=nrp}
C {lab_pin.sym} 8310 1975 2 0 {name=l77 lab=vcmx}
C {lab_pin.sym} 8310 2325 2 0 {name=l78 lab=vcm}
C {lab_pin.sym} 7000 1850 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 7300 1850 2 0 {name=l80 lab=vdd}
C {lab_pin.sym} 7300 2450 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 7600 1850 2 0 {name=l82 lab=vdd}
C {lab_pin.sym} 7600 2300 2 0 {name=l83 lab=vss}
C {lab_pin.sym} 7900 2450 2 0 {name=l84 lab=vss}
C {lab_pin.sym} 7900 2000 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 8850 2035 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 9000 2385 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 6820 600 2 0 {name=l88 lab=vss}
C {lab_pin.sym} 7080 600 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 6910 760 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 6950 760 2 0 {name=l91 lab=vss}
C {lab_pin.sym} 7500 -150 2 0 {name=l92 lab=vdd}
C {lab_pin.sym} 8050 -150 2 0 {name=l93 lab=vdd}
C {lab_pin.sym} 7500 30 2 0 {name=l94 lab=vdd}
C {lab_pin.sym} 8050 30 2 0 {name=l95 lab=vdd}
C {lab_pin.sym} 7500 560 2 0 {name=l96 lab=vss}
C {lab_pin.sym} 8050 560 2 0 {name=l97 lab=vss}
C {lab_pin.sym} 7660 760 0 0 {name=l98 lab=vcmfb}
C {lab_pin.sym} 7700 760 2 0 {name=l99 lab=vss}
C {lab_pin.sym} 8210 760 0 0 {name=l100 lab=vcmfb}
C {lab_pin.sym} 8250 760 2 0 {name=l101 lab=vss}
C {lab_pin.sym} 7460 760 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 7500 760 2 0 {name=l103 lab=vss}
C {lab_pin.sym} 8010 760 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 8050 760 2 0 {name=l105 lab=vss}
C {lab_pin.sym} 680 3230 0 0 {name=l106 lab=p1}
C {lab_pin.sym} 720 3230 2 0 {name=l107 lab=vss}
C {lab_pin.sym} 900 3230 2 0 {name=l108 lab=p1b}
C {lab_pin.sym} 860 3230 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1480 3270 0 0 {name=l110 lab=p1}
C {lab_pin.sym} 1520 3300 2 0 {name=l111 lab=vbn}
C {lab_pin.sym} 1520 3270 2 0 {name=l112 lab=vss}
C {lab_pin.sym} 2130 3230 0 0 {name=l113 lab=p1}
C {lab_pin.sym} 2170 3230 2 0 {name=l114 lab=vss}
C {lab_pin.sym} 2350 3230 2 0 {name=l115 lab=p1b}
C {lab_pin.sym} 2310 3230 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2930 3270 0 0 {name=l117 lab=p1}
C {lab_pin.sym} 2970 3300 2 0 {name=l118 lab=vbn}
C {lab_pin.sym} 2970 3270 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 1000 3230 0 0 {name=l120 lab=p2}
C {lab_pin.sym} 1040 3230 2 0 {name=l121 lab=vss}
C {lab_pin.sym} 1220 3230 2 0 {name=l122 lab=p2b}
C {lab_pin.sym} 1180 3230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2450 3230 0 0 {name=l124 lab=p2}
C {lab_pin.sym} 2490 3230 2 0 {name=l125 lab=vss}
C {lab_pin.sym} 2670 3230 2 0 {name=l126 lab=p2b}
C {lab_pin.sym} 2630 3230 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1730 3270 0 0 {name=l128 lab=p2}
C {lab_pin.sym} 1770 3270 2 0 {name=l129 lab=vss}
C {lab_pin.sym} 3180 3270 0 0 {name=l130 lab=p2}
C {lab_pin.sym} 3220 3270 2 0 {name=l131 lab=vss}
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
C {lab_pin.sym} 1970 80 0 0 {name=l148 lab=p2}
C {lab_pin.sym} 2010 80 2 0 {name=l149 lab=vss}
C {lab_pin.sym} 2190 80 2 0 {name=l150 lab=p2b}
C {lab_pin.sym} 2150 80 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1970 1780 0 0 {name=l152 lab=p2}
C {lab_pin.sym} 2010 1780 2 0 {name=l153 lab=vss}
C {lab_pin.sym} 2190 1780 2 0 {name=l154 lab=p2b}
C {lab_pin.sym} 2150 1780 0 0 {name=l155 lab=vdd}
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
C {lab_pin.sym} 3370 920 0 0 {name=l192 lab=trimb0}
C {lab_pin.sym} 3410 950 2 0 {name=l193 lab=vrefl}
C {lab_pin.sym} 3410 920 2 0 {name=l194 lab=vss}
C {lab_pin.sym} 3010 2640 0 0 {name=l195 lab=trim0}
C {lab_pin.sym} 3050 2640 2 0 {name=l196 lab=vss}
C {lab_pin.sym} 3230 2640 2 0 {name=l197 lab=trimb0}
C {lab_pin.sym} 3190 2640 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 3370 2620 0 0 {name=l199 lab=trimb0}
C {lab_pin.sym} 3410 2650 2 0 {name=l200 lab=vrefl}
C {lab_pin.sym} 3410 2620 2 0 {name=l201 lab=vss}
C {lab_pin.sym} 3610 940 0 0 {name=l202 lab=trim1}
C {lab_pin.sym} 3650 940 2 0 {name=l203 lab=vss}
C {lab_pin.sym} 3830 940 2 0 {name=l204 lab=trimb1}
C {lab_pin.sym} 3790 940 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 3970 920 0 0 {name=l206 lab=trimb1}
C {lab_pin.sym} 4010 950 2 0 {name=l207 lab=vrefl}
C {lab_pin.sym} 4010 920 2 0 {name=l208 lab=vss}
C {lab_pin.sym} 3610 2640 0 0 {name=l209 lab=trim1}
C {lab_pin.sym} 3650 2640 2 0 {name=l210 lab=vss}
C {lab_pin.sym} 3830 2640 2 0 {name=l211 lab=trimb1}
C {lab_pin.sym} 3790 2640 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 3970 2620 0 0 {name=l213 lab=trimb1}
C {lab_pin.sym} 4010 2650 2 0 {name=l214 lab=vrefl}
C {lab_pin.sym} 4010 2620 2 0 {name=l215 lab=vss}
C {lab_pin.sym} 4210 940 0 0 {name=l216 lab=trim2}
C {lab_pin.sym} 4250 940 2 0 {name=l217 lab=vss}
C {lab_pin.sym} 4430 940 2 0 {name=l218 lab=trimb2}
C {lab_pin.sym} 4390 940 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 4570 920 0 0 {name=l220 lab=trimb2}
C {lab_pin.sym} 4610 950 2 0 {name=l221 lab=vrefl}
C {lab_pin.sym} 4610 920 2 0 {name=l222 lab=vss}
C {lab_pin.sym} 4210 2640 0 0 {name=l223 lab=trim2}
C {lab_pin.sym} 4250 2640 2 0 {name=l224 lab=vss}
C {lab_pin.sym} 4430 2640 2 0 {name=l225 lab=trimb2}
C {lab_pin.sym} 4390 2640 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 4570 2620 0 0 {name=l227 lab=trimb2}
C {lab_pin.sym} 4610 2650 2 0 {name=l228 lab=vrefl}
C {lab_pin.sym} 4610 2620 2 0 {name=l229 lab=vss}
C {lab_pin.sym} 4810 940 0 0 {name=l230 lab=trim3}
C {lab_pin.sym} 4850 940 2 0 {name=l231 lab=vss}
C {lab_pin.sym} 5030 940 2 0 {name=l232 lab=trimb3}
C {lab_pin.sym} 4990 940 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 5170 920 0 0 {name=l234 lab=trimb3}
C {lab_pin.sym} 5210 950 2 0 {name=l235 lab=vrefl}
C {lab_pin.sym} 5210 920 2 0 {name=l236 lab=vss}
C {lab_pin.sym} 4810 2640 0 0 {name=l237 lab=trim3}
C {lab_pin.sym} 4850 2640 2 0 {name=l238 lab=vss}
C {lab_pin.sym} 5030 2640 2 0 {name=l239 lab=trimb3}
C {lab_pin.sym} 4990 2640 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 5170 2620 0 0 {name=l241 lab=trimb3}
C {lab_pin.sym} 5210 2650 2 0 {name=l242 lab=vrefl}
C {lab_pin.sym} 5210 2620 2 0 {name=l243 lab=vss}
C {lab_pin.sym} 5410 940 0 0 {name=l244 lab=trim4}
C {lab_pin.sym} 5450 940 2 0 {name=l245 lab=vss}
C {lab_pin.sym} 5630 940 2 0 {name=l246 lab=trimb4}
C {lab_pin.sym} 5590 940 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 5770 920 0 0 {name=l248 lab=trimb4}
C {lab_pin.sym} 5810 950 2 0 {name=l249 lab=vrefl}
C {lab_pin.sym} 5810 920 2 0 {name=l250 lab=vss}
C {lab_pin.sym} 5410 2640 0 0 {name=l251 lab=trim4}
C {lab_pin.sym} 5450 2640 2 0 {name=l252 lab=vss}
C {lab_pin.sym} 5630 2640 2 0 {name=l253 lab=trimb4}
C {lab_pin.sym} 5590 2640 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 5770 2620 0 0 {name=l255 lab=trimb4}
C {lab_pin.sym} 5810 2650 2 0 {name=l256 lab=vrefl}
C {lab_pin.sym} 5810 2620 2 0 {name=l257 lab=vss}
C {lab_pin.sym} -40 3550 0 0 {name=l258 lab=rst}
C {lab_pin.sym} 2300 340 0 0 {name=l259 lab=rst}
C {lab_pin.sym} 2340 340 2 0 {name=l260 lab=vss}
C {lab_pin.sym} 2520 340 2 0 {name=l261 lab=rstb}
C {lab_pin.sym} 2480 340 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 2300 2040 0 0 {name=l263 lab=rst}
C {lab_pin.sym} 2340 2040 2 0 {name=l264 lab=vss}
C {lab_pin.sym} 2520 2040 2 0 {name=l265 lab=rstb}
C {lab_pin.sym} 2480 2040 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 3230 540 0 0 {name=l267 lab=rst}
C {lab_pin.sym} 3270 540 2 0 {name=l268 lab=vss}
C {lab_pin.sym} 3450 540 2 0 {name=l269 lab=rstb}
C {lab_pin.sym} 3410 540 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 3230 2240 0 0 {name=l271 lab=rst}
C {lab_pin.sym} 3270 2240 2 0 {name=l272 lab=vss}
C {lab_pin.sym} 3450 2240 2 0 {name=l273 lab=rstb}
C {lab_pin.sym} 3410 2240 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 8470 -90 2 0 {name=l275 lab=fn}
C {lab_pin.sym} 8430 -60 0 0 {name=l276 lab=rstb}
C {lab_pin.sym} 8470 -30 2 0 {name=l277 lab=fp}
C {lab_pin.sym} 8470 -60 2 0 {name=l278 lab=vdd}
C {lab_pin.sym} 2330 3570 0 0 {name=l279 lab=rst}
C {lab_pin.sym} 2370 3600 2 0 {name=l280 lab=vbn}
C {lab_pin.sym} 2370 3570 2 0 {name=l281 lab=vss}
C {lab_pin.sym} 7600 2450 2 0 {name=l282 lab=vss}
C {lab_pin.sym} 7900 1850 2 0 {name=l283 lab=vdd}
C {lab_pin.sym} 4000 360 2 0 {name=l284 lab=vss}
C {lab_pin.sym} 4000 2060 2 0 {name=l285 lab=vss}
C {lab_pin.sym} 3560 380 0 0 {name=l286 lab=p1}
C {lab_pin.sym} 3600 380 2 0 {name=l287 lab=vss}
C {lab_pin.sym} 3780 380 2 0 {name=l288 lab=p1b}
C {lab_pin.sym} 3740 380 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 3560 2080 0 0 {name=l290 lab=p1}
C {lab_pin.sym} 3600 2080 2 0 {name=l291 lab=vss}
C {lab_pin.sym} 3780 2080 2 0 {name=l292 lab=p1b}
C {lab_pin.sym} 3740 2080 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 5940 860 2 0 {name=l294 lab=vss}
C {lab_pin.sym} 5940 2560 2 0 {name=l295 lab=vss}
T {opens late, wide for a mid-rail
input; 8 um fingers, where the
model holds} 80 255 0 0 0.2 0.2 {}
T {to vrefl in phi2, away from
mid-rail; 8 um fingers, where the
model holds} 410 255 0 0 0.2 0.2 {}
T {Cs 0.86 pF, 25 large units} 760 -45 0 0 0.2 0.2 {}
T {top plate, opens first; 8 um
fingers, where the model holds} 1090 195 0 0 0.2 0.2 {}
T {fixed Cdac 384 Cu, 24 large
units} 1440 -45 0 0 0.2 0.2 {}
T {at 2/3 vdd, clear of the mid-rail
dead zone
charge transfer of Cs and Cdac
well inside the settling time} 1970 195 0 0 0.2 0.2 {}
T {summing nodes to vcmx; 8 um
fingers, where the model holds} 2300 455 0 0 0.2 0.2 {}
T {Ci 8.6 pF} 2930 200 0 0 0.2 0.2 {}
T {outputs to vcm; 8 um fingers,
where the model holds} 3230 655 0 0 0.2 0.2 {}
T {phi1 load switch, two 8 um
fingers: wide, so that CL and not
the switch sets the phi1 crossover
phi1 load switch; four 8 um
fingers, where the model holds} 3560 495 0 0 0.2 0.2 {}
T {phi1 load, 2.15 pF: phase
margin while Ci alone feeds
back} 4020 380 0 0 0.2 0.2 {}
T {reference side, one device strong;
8 um fingers, where the model
holds} 1730 1265 0 0 0.2 0.2 {}
T {reference side, one device strong;
8 um fingers, where the model
holds} 2060 1265 0 0 0.2 0.2 {}
T {DAC plates at vrefl in phi1; 8 um
fingers, where the model holds} 2390 1265 0 0 0.2 0.2 {}
T {bit 0} 2980 715 0 0 0.3 0.3 {}
T {bit 1} 3580 715 0 0 0.3 0.3 {}
T {bit 2} 4180 715 0 0 0.3 0.3 {}
T {bit 3} 4780 715 0 0 0.3 0.3 {}
T {bit 4} 5380 715 0 0 0.3 0.3 {}
T {parked minimum unit
that fills the trim
rows, little load on
tp} 5960 880 0 0 0.2 0.2 {}
T {static, one minimum switch a unit
parks a disabled unit on vrefl, one
minimum switch a unit} 2990 1110 0 0 0.2 0.2 {}
T {1 Cu, one minimum unit} 2980 755 0 0 0.2 0.2 {}
T {2 Cu in two minimum units} 3580 755 0 0 0.2 0.2 {}
T {4 Cu in four minimum units} 4180 755 0 0 0.2 0.2 {}
T {8 Cu in eight minimum units} 4780 755 0 0 0.2 0.2 {}
T {16 Cu in sixteen minimum units} 5380 755 0 0 0.2 0.2 {}
T {opens late, wide for a mid-rail
input; 8 um fingers, where the
model holds} 80 1955 0 0 0.2 0.2 {}
T {to vrefl in phi2, away from
mid-rail; 8 um fingers, where the
model holds} 410 1955 0 0 0.2 0.2 {}
T {Cs 0.86 pF, 25 large units} 760 1655 0 0 0.2 0.2 {}
T {top plate, opens first; 8 um
fingers, where the model holds} 1090 1895 0 0 0.2 0.2 {}
T {fixed Cdac 384 Cu, 24 large
units} 1440 1655 0 0 0.2 0.2 {}
T {at 2/3 vdd, clear of the mid-rail
dead zone
charge transfer of Cs and Cdac
well inside the settling time} 1970 1895 0 0 0.2 0.2 {}
T {summing nodes to vcmx; 8 um
fingers, where the model holds} 2300 2155 0 0 0.2 0.2 {}
T {Ci 8.6 pF} 2930 1900 0 0 0.2 0.2 {}
T {outputs to vcm; 8 um fingers,
where the model holds} 3230 2355 0 0 0.2 0.2 {}
T {phi1 load switch, two 8 um
fingers: wide, so that CL and not
the switch sets the phi1 crossover
phi1 load switch; four 8 um
fingers, where the model holds} 3560 2195 0 0 0.2 0.2 {}
T {phi1 load, 2.15 pF: phase
margin while Ci alone feeds
back} 4020 2080 0 0 0.2 0.2 {}
T {reference side, one device strong;
8 um fingers, where the model
holds} 1730 2965 0 0 0.2 0.2 {}
T {reference side, one device strong;
8 um fingers, where the model
holds} 2060 2965 0 0 0.2 0.2 {}
T {DAC plates at vrefl in phi1; 8 um
fingers, where the model holds} 2390 2965 0 0 0.2 0.2 {}
T {bit 0} 2980 2415 0 0 0.3 0.3 {}
T {bit 1} 3580 2415 0 0 0.3 0.3 {}
T {bit 2} 4180 2415 0 0 0.3 0.3 {}
T {bit 3} 4780 2415 0 0 0.3 0.3 {}
T {bit 4} 5380 2415 0 0 0.3 0.3 {}
T {parked minimum unit
that fills the trim
rows, little load on
tp} 5960 2580 0 0 0.2 0.2 {}
T {static, one minimum switch a unit
parks a disabled unit on vrefl, one
minimum switch a unit} 2990 2810 0 0 0.2 0.2 {}
T {1 Cu, one minimum unit} 2980 2455 0 0 0.2 0.2 {}
T {2 Cu in two minimum units} 3580 2455 0 0 0.2 0.2 {}
T {4 Cu in four minimum units} 4180 2455 0 0 0.2 0.2 {}
T {8 Cu in eight minimum units} 4780 2455 0 0 0.2 0.2 {}
T {16 Cu in sixteen minimum units} 5380 2455 0 0 0.2 0.2 {}
T {trim complement} -300 3040 0 0 0.2 0.2 {}
T {reset complement} -300 3500 0 0 0.2 0.2 {}
T {long channel for
fold-node resistance} 6620 680 0 0 0.2 0.2 {}
T {26 ib tail} 7000 800 0 0 0.2 0.2 {}
T {20 ib; the cascode branch is kept
small for headroom at 85 C} 7560 -205 0 0 0.2 0.2 {}
T {cascode at 0.5 um: small fold-node
capacitance for phase margin} 8110 0 0 0 0.2 0.2 {}
T {cascode, low Vdsat at 1.14 V and 85
C} 8110 530 0 0 0.2 0.2 {}
T {one unit at vbn} 7350 830 0 0 0.2 0.2 {}
T {CMFB share; with M12
it sinks what M4
leaves} 7730 830 0 0 0.2 0.2 {}
T {one unit at vbn} 8110 830 0 0 0.2 0.2 {}
T {CMFB share; with M13
it sinks what M5
leaves} 8310 830 0 0 0.2 0.2 {}
T {shorts the fold
nodes in reset} 8530 -100 0 0 0.2 0.2 {}
T {small, 60 fF load} 680 3345 0 0 0.2 0.2 {}
T {4x minimum: CR follows the output
within phi2 at mid-rail} 1000 3345 0 0 0.2 0.2 {}
T {as CC1, so the CMFB
charge settles in a
few cycles} 1260 3250 0 0 0.2 0.2 {}
T {small, 60 fF load} 1470 3325 0 0 0.2 0.2 {}
T {4x minimum, as MC5N} 1720 3325 0 0 0.2 0.2 {}
T {small, 60 fF load} 2130 3345 0 0 0.2 0.2 {}
T {4x minimum: CR follows the output
within phi2 at mid-rail} 2450 3345 0 0 0.2 0.2 {}
T {as CC2, so the CMFB
charge settles in a
few cycles} 2710 3250 0 0 0.2 0.2 {}
T {small, 60 fF load} 2920 3325 0 0 0.2 0.2 {}
T {4x minimum, as MC6N} 3170 3325 0 0 0.2 0.2 {}
T {120 fF} 3200 3310 0 0 0.2 0.2 {}
T {sets the CMFB charge in
reset} 2320 3625 0 0 0.2 0.2 {}
T {PMOS unit 10/1 in 5 um
fingers, two take ib} 6960 1720 0 0 0.2 0.2 {}
T {ib into the vbn diode} 7320 1720 0 0 0.2 0.2 {}
T {ib into the vbnc
self-cascode} 7620 1720 0 0 0.2 0.2 {}
T {triode foot, sets the Vds
of M4 and M5} 7960 1810 0 0 0.2 0.2 {}
T {vbpc diode at the density
of M6} 7960 1980 0 0 0.2 0.2 {}
T {NMOS unit 10/2, ib/2
each} 7320 2480 0 0 0.2 0.2 {}
T {vbnc diode at the
density of M8} 7660 2270 0 0 0.2 0.2 {}
T {triode foot, sets the
Vds of M10 to M13, low
enough for M8 and M9 at
85 C} 7660 2480 0 0 0.2 0.2 {}
T {ib out of the vbpc
self-cascode} 7960 2480 0 0 0.2 0.2 {}
T {vcmx = 2/3 vdd, summing
nodes} 8340 1760 0 0 0.2 0.2 {}
T {5 k unit, 40 uA} 8340 2110 0 0 0.2 0.2 {}
T {vcm = vdd/2, output common
mode} 8340 2460 0 0 0.2 0.2 {}
T {1 pF against
switch charge} 8870 2050 0 0 0.2 0.2 {}
T {1 pF against
switch charge} 9020 2400 0 0 0.2 0.2 {}
T {bias} 6700 1550 0 0 0.3 0.3 {}
T {folded-cascode OTA, NMOS input} 6600 -400 0 0 0.3 0.3 {}
T {switched-capacitor CMFB, refreshed in phi1} 700 3000 0 0 0.3 0.3 {}
T {sampling network, positive half} 100 -130 0 0 0.3 0.3 {}
T {sampling network, negative half} 100 1570 0 0 0.3 0.3 {}
T {trim and reset complements} -300 2980 0 0 0.3 0.3 {}
T {int1: first integrator with the trimmed DAC} -700 -700 0 0 0.4 0.4 {}
