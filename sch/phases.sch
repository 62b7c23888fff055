v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 1900 0 0 {name=p01 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p02 lab=clk}
C {ipin.sym} 0 1540 0 0 {name=p03 lab=d}
C {opin.sym} 2600 300 0 0 {name=p04 lab=p1}
C {opin.sym} 2600 400 0 0 {name=p05 lab=p1b}
C {opin.sym} 2600 500 0 0 {name=p06 lab=p1d}
C {opin.sym} 2600 600 0 0 {name=p07 lab=p1db}
C {opin.sym} 2600 900 0 0 {name=p08 lab=p2}
C {opin.sym} 2600 1000 0 0 {name=p09 lab=p2b}
C {opin.sym} 2600 1100 0 0 {name=p10 lab=p2d}
C {opin.sym} 2600 1200 0 0 {name=p11 lab=p2db}
C {opin.sym} 2600 1540 0 0 {name=p12 lab=dacp}
C {opin.sym} 2600 1440 0 0 {name=p13 lab=dacpb}
C {opin.sym} 2600 1740 0 0 {name=p14 lab=dacn}
C {opin.sym} 2600 1640 0 0 {name=p15 lab=dacnb}
C {opin.sym} 2600 60 0 0 {name=p16 lab=strobe}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 280 0 0 {name=xclockb VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 600 60 0 0 {name=xstrobe VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 300 0 0 {name=xphase1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 640 300 0 0 {name=xp1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1000 400 0 0 {name=xp1b VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 1220 500 0 0 {name=xp1d VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1460 600 0 0 {name=xp1db VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 900 0 0 {name=xphase2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 640 900 0 0 {name=xp2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1000 1000 0 0 {name=xp2b VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 1220 1100 0 0 {name=xp2d VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1460 1200 0 0 {name=xp2db VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1660 0 0 {name=xdb VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1000 1540 0 0 {name=xdacpb VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1300 1540 0 0 {name=xdacp VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1000 1740 0 0 {name=xdacnb VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1300 1740 0 0 {name=xdacn VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 2000 330 0 0 {name=Cwp1 model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 430 0 0 {name=Cwp1b model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2000 530 0 0 {name=Cwp1d model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 630 0 0 {name=Cwp1db model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2000 930 0 0 {name=Cwp2 model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 1030 0 0 {name=Cwp2b model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2000 1130 0 0 {name=Cwp2d model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 1230 0 0 {name=Cwp2db model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2000 1570 0 0 {name=Cwdacp model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 1470 0 0 {name=Cwdacpb model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2000 1770 0 0 {name=Cwdacn model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 1670 0 0 {name=Cwdacnb model=cparasitic C=25f spiceprefix=X}
N 0 60 50 60 {}
N 50 60 50 880 {}
N 50 880 340 880 {}
N 50 60 560 60 {}
N 640 60 2600 60 {}
N 50 280 110 280 {}
N 460 300 600 300 {}
N 680 300 2600 300 {}
N 920 300 920 500 {}
N 920 400 960 400 {}
N 1040 400 2600 400 {}
N 1260 500 2600 500 {}
N 1340 500 1340 700 {}
N 1340 700 1380 700 {}
N 1340 600 1420 600 {}
N 1500 600 2600 600 {}
N 300 780 300 920 {}
N 300 920 340 920 {}
N 460 900 600 900 {}
N 680 900 2600 900 {}
N 920 900 920 1100 {}
N 920 1000 960 1000 {}
N 1040 1000 2600 1000 {}
N 1260 1100 2600 1100 {}
N 1340 1100 1340 1300 {}
N 1340 1300 1380 1300 {}
N 1340 1200 1420 1200 {}
N 1500 1200 2600 1200 {}
N 250 1380 250 320 {}
N 250 320 340 320 {}
N 190 280 340 280 {}
N 200 1500 900 1500 {}
N 900 1500 900 1520 {}
N 900 1520 940 1520 {}
N 900 1520 900 1720 {}
N 900 1720 940 1720 {}
N 0 1540 150 1540 {}
N 150 1540 150 1660 {}
N 150 1660 260 1660 {}
N 150 1540 880 1540 {}
N 880 1540 880 1560 {}
N 880 1560 940 1560 {}
N 340 1660 400 1660 {}
N 400 1660 400 1760 {}
N 400 1760 940 1760 {}
N 1060 1540 1260 1540 {}
N 1060 1740 1260 1740 {}
N 1120 1540 1120 1440 {}
N 1120 1740 1120 1640 {}
N 1120 1440 2600 1440 {}
N 1340 1540 2600 1540 {}
N 1120 1640 2600 1640 {}
N 1340 1740 2600 1740 {}
C {lab_pin.sym} 520 300 2 0 {name=l1 lab=p1raw}
C {lab_pin.sym} 520 900 2 0 {name=l7 lab=p2raw}
C {lab_pin.sym} 300 280 3 0 {name=l13 lab=clkb}
C {lab_pin.sym} 200 1500 0 0 {name=l14 lab=p2d}
C {lab_pin.sym} 400 1700 2 0 {name=l15 lab=db}
C {lab_pin.sym} 2000 360 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 2040 460 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 2000 560 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 2040 660 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 2000 960 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 2040 1060 2 0 {name=l21 lab=vss}
C {lab_pin.sym} 2000 1160 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 2040 1260 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 2000 1600 2 0 {name=l24 lab=vss}
C {lab_pin.sym} 2040 1500 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 2000 1800 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 2040 1700 2 0 {name=l27 lab=vss}
T {strobe from the clock edge: the comparator decides while every switch is open} 560 90 0 0 0.2 0.2 {}
T {x8: drives the TG gates of both integrators} 560 340 0 0 0.2 0.2 {}
T {wire loads: phase lines run along both integrators, about 300 um} 1880 230 0 0 0.2 0.2 {}
T {DAC select follows p2d, decided one phase earlier} 500 1400 0 0 0.2 0.2 {}
T {Two-phase non-overlapping clock, delayed phases, strobe and DAC select} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1000 500 0 0 {name=xp1delay1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1120 500 0 0 {name=xp1delay2 VDD=vdd VSS=vss prefix=sg13g2_}
N 920 500 960 500 {}
N 1040 500 1080 500 {}
N 1160 500 1180 500 {}
C {lab_pin.sym} 1060 500 2 0 {name=l1dly1 lab=p1dly1}
C {lab_pin.sym} 1170 500 2 0 {name=l1dly lab=p1dly}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1000 1100 0 0 {name=xp2delay1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1120 1100 0 0 {name=xp2delay2 VDD=vdd VSS=vss prefix=sg13g2_}
N 920 1100 960 1100 {}
N 1040 1100 1080 1100 {}
N 1160 1100 1180 1100 {}
C {lab_pin.sym} 1060 1100 2 0 {name=l2dly1 lab=p2dly1}
C {lab_pin.sym} 1170 1100 2 0 {name=l2dly lab=p2dly}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1420 700 0 0 {name=xp1late1 VDD=vdd VSS=vss prefix=sg13g2_}
N 1460 700 1500 700 {}
C {lab_pin.sym} 1480 700 2 0 {name=lp1late1 lab=p1late1}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1540 700 0 0 {name=xp1late2 VDD=vdd VSS=vss prefix=sg13g2_}
N 1580 700 1620 700 {}
C {lab_pin.sym} 1600 700 2 0 {name=lp1late2 lab=p1late2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1660 700 0 0 {name=xp1late3 VDD=vdd VSS=vss prefix=sg13g2_}
N 1700 700 1740 700 {}
C {lab_pin.sym} 1720 700 2 0 {name=lp1late3 lab=p1late3}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1780 700 0 0 {name=xp1late4 VDD=vdd VSS=vss prefix=sg13g2_}
N 1820 700 1860 700 {}
C {lab_pin.sym} 1840 700 2 0 {name=lp1late4 lab=p1late4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 700 0 0 {name=xp1late5 VDD=vdd VSS=vss prefix=sg13g2_}
N 1940 700 1980 700 {}
C {lab_pin.sym} 1960 700 2 0 {name=lp1late5 lab=p1late5}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2020 700 0 0 {name=xp1late6 VDD=vdd VSS=vss prefix=sg13g2_}
N 2060 700 2100 700 {}
C {lab_pin.sym} 2080 700 2 0 {name=lp1late6 lab=p1late6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2140 700 0 0 {name=xp1late7 VDD=vdd VSS=vss prefix=sg13g2_}
N 2180 700 2220 700 {}
C {lab_pin.sym} 2200 700 2 0 {name=lp1late7 lab=p1late7}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2260 700 0 0 {name=xp1late8 VDD=vdd VSS=vss prefix=sg13g2_}
N 2300 700 2340 700 {}
C {lab_pin.sym} 2320 700 2 0 {name=lp1late8 lab=p1late8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2380 700 0 0 {name=xp1late9 VDD=vdd VSS=vss prefix=sg13g2_}
N 2420 700 2460 700 {}
C {lab_pin.sym} 2440 700 2 0 {name=lp1late9 lab=p1late9}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2500 700 0 0 {name=xp1late10 VDD=vdd VSS=vss prefix=sg13g2_}
N 2540 700 2580 700 {}
C {lab_pin.sym} 2560 700 2 0 {name=lp1late10 lab=p1late10}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2620 700 0 0 {name=xp1late11 VDD=vdd VSS=vss prefix=sg13g2_}
N 2660 700 2700 700 {}
C {lab_pin.sym} 2680 700 2 0 {name=lp1late11 lab=p1late11}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2740 700 0 0 {name=xp1late12 VDD=vdd VSS=vss prefix=sg13g2_}
N 2780 700 2820 700 {}
C {lab_pin.sym} 2800 700 2 0 {name=lp1late12 lab=p1late12}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2860 700 0 0 {name=xp1late13 VDD=vdd VSS=vss prefix=sg13g2_}
N 2900 700 2940 700 {}
C {lab_pin.sym} 2920 700 2 0 {name=lp1late13 lab=p1late13}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2980 700 0 0 {name=xp1late14 VDD=vdd VSS=vss prefix=sg13g2_}
N 3020 700 3060 700 {}
N 3060 700 3060 780 {}
N 3060 780 300 780 {}
C {lab_pin.sym} 3060 700 2 0 {name=lp1late lab=p1late}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1420 1300 0 0 {name=xp2late1 VDD=vdd VSS=vss prefix=sg13g2_}
N 1460 1300 1500 1300 {}
C {lab_pin.sym} 1480 1300 2 0 {name=lp2late1 lab=p2late1}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1540 1300 0 0 {name=xp2late2 VDD=vdd VSS=vss prefix=sg13g2_}
N 1580 1300 1620 1300 {}
C {lab_pin.sym} 1600 1300 2 0 {name=lp2late2 lab=p2late2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1660 1300 0 0 {name=xp2late3 VDD=vdd VSS=vss prefix=sg13g2_}
N 1700 1300 1740 1300 {}
C {lab_pin.sym} 1720 1300 2 0 {name=lp2late3 lab=p2late3}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1780 1300 0 0 {name=xp2late4 VDD=vdd VSS=vss prefix=sg13g2_}
N 1820 1300 1860 1300 {}
C {lab_pin.sym} 1840 1300 2 0 {name=lp2late4 lab=p2late4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 1300 0 0 {name=xp2late5 VDD=vdd VSS=vss prefix=sg13g2_}
N 1940 1300 1980 1300 {}
C {lab_pin.sym} 1960 1300 2 0 {name=lp2late5 lab=p2late5}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2020 1300 0 0 {name=xp2late6 VDD=vdd VSS=vss prefix=sg13g2_}
N 2060 1300 2100 1300 {}
C {lab_pin.sym} 2080 1300 2 0 {name=lp2late6 lab=p2late6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2140 1300 0 0 {name=xp2late7 VDD=vdd VSS=vss prefix=sg13g2_}
N 2180 1300 2220 1300 {}
C {lab_pin.sym} 2200 1300 2 0 {name=lp2late7 lab=p2late7}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2260 1300 0 0 {name=xp2late8 VDD=vdd VSS=vss prefix=sg13g2_}
N 2300 1300 2340 1300 {}
C {lab_pin.sym} 2320 1300 2 0 {name=lp2late8 lab=p2late8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2380 1300 0 0 {name=xp2late9 VDD=vdd VSS=vss prefix=sg13g2_}
N 2420 1300 2460 1300 {}
C {lab_pin.sym} 2440 1300 2 0 {name=lp2late9 lab=p2late9}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2500 1300 0 0 {name=xp2late10 VDD=vdd VSS=vss prefix=sg13g2_}
N 2540 1300 2580 1300 {}
C {lab_pin.sym} 2560 1300 2 0 {name=lp2late10 lab=p2late10}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2620 1300 0 0 {name=xp2late11 VDD=vdd VSS=vss prefix=sg13g2_}
N 2660 1300 2700 1300 {}
C {lab_pin.sym} 2680 1300 2 0 {name=lp2late11 lab=p2late11}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2740 1300 0 0 {name=xp2late12 VDD=vdd VSS=vss prefix=sg13g2_}
N 2780 1300 2820 1300 {}
C {lab_pin.sym} 2800 1300 2 0 {name=lp2late12 lab=p2late12}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2860 1300 0 0 {name=xp2late13 VDD=vdd VSS=vss prefix=sg13g2_}
N 2900 1300 2940 1300 {}
C {lab_pin.sym} 2920 1300 2 0 {name=lp2late13 lab=p2late13}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2980 1300 0 0 {name=xp2late14 VDD=vdd VSS=vss prefix=sg13g2_}
N 3020 1300 3060 1300 {}
C {lab_pin.sym} 3040 1300 2 0 {name=lp2late14 lab=p2late14}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3100 1300 0 0 {name=xp2late15 VDD=vdd VSS=vss prefix=sg13g2_}
N 3140 1300 3180 1300 {}
C {lab_pin.sym} 3160 1300 2 0 {name=lp2late15 lab=p2late15}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 3220 1300 0 0 {name=xp2late16 VDD=vdd VSS=vss prefix=sg13g2_}
N 3260 1300 3300 1300 {}
C {lab_pin.sym} 3280 1300 2 0 {name=lp2late16 lab=p2late16}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3340 1300 0 0 {name=xp2late17 VDD=vdd VSS=vss prefix=sg13g2_}
N 3380 1300 3420 1300 {}
C {lab_pin.sym} 3400 1300 2 0 {name=lp2late17 lab=p2late17}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 3460 1300 0 0 {name=xp2late18 VDD=vdd VSS=vss prefix=sg13g2_}
N 3500 1300 3540 1300 {}
N 3540 1300 3540 1380 {}
N 3540 1380 250 1380 {}
C {lab_pin.sym} 3540 1300 2 0 {name=lp2late lab=p2late}
T {two buf_1 in place of the kit delay gate: bottom plates open 0.2 ns (ff) to 0.41 ns (ss, 1.14 V) after the top plates} 900 540 0 0 0.2 0.2 {}
T {seven inv_1 into inv_16 pairs in place of four kit delay gates, since gear stopped on the small internal nodes of those gates. 1 ns non-overlap at ff_hot} 1380 740 0 0 0.2 0.2 {}
T {nine pairs, two more than p1 has, because the DAC select falls two gates after p2d and phi1 waits for it} 1380 1240 0 0 0.2 0.2 {}
