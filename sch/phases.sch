v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {Two-phase non-overlapping clock, delayed phases, strobe and DAC select} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -40 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 -10 0 0 {name=p01 lab=vss}
C {ipin.sym} 100 -40 0 0 {name=p02 lab=clk}
C {ipin.sym} 100 -10 0 0 {name=p03 lab=d}
C {opin.sym} 300 -40 0 0 {name=p04 lab=p1}
C {opin.sym} 300 -10 0 0 {name=p05 lab=p1b}
C {opin.sym} 300 20 0 0 {name=p06 lab=p1d}
C {opin.sym} 300 50 0 0 {name=p07 lab=p1db}
C {opin.sym} 400 -40 0 0 {name=p08 lab=p2}
C {opin.sym} 400 -10 0 0 {name=p09 lab=p2b}
C {opin.sym} 400 20 0 0 {name=p10 lab=p2d}
C {opin.sym} 400 50 0 0 {name=p11 lab=p2db}
C {opin.sym} 500 -40 0 0 {name=p12 lab=dacp}
C {opin.sym} 500 -10 0 0 {name=p13 lab=dacpb}
C {opin.sym} 500 20 0 0 {name=p14 lab=dacn}
C {opin.sym} 500 50 0 0 {name=p15 lab=dacnb}
C {opin.sym} 600 -40 0 0 {name=p16 lab=strobe}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 200 0 0 {name=xclockb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 140 200 2 0 {name=l2 lab=clkb}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 300 200 0 0 {name=xstrobe VDD=vdd VSS=vss prefix=sg13g2_}
T {strobe from the clock edge: the comparator decides while every switch is open} 260 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 200 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 340 200 2 0 {name=l4 lab=strobe}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 400 0 0 {name=xphase1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 380 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 40 420 0 0 {name=l6 lab=p2late}
C {lab_pin.sym} 160 400 2 0 {name=l7 lab=p1raw}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 300 400 0 0 {name=xp1 VDD=vdd VSS=vss prefix=sg13g2_}
T {x8: drives the TG gates of both integrators} 260 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 400 0 0 {name=l8 lab=p1raw}
C {lab_pin.sym} 340 400 2 0 {name=l9 lab=p1}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 500 400 0 0 {name=xp1b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 400 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 540 400 2 0 {name=l11 lab=p1b}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 700 400 0 0 {name=xp1delay VDD=vdd VSS=vss prefix=sg13g2_}
T {bottom-plate switches open 0.1 to 0.3 ns after the top plates} 660 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 400 0 0 {name=l12 lab=p1}
C {lab_pin.sym} 740 400 2 0 {name=l13 lab=p1dly}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 900 400 0 0 {name=xp1d VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 400 0 0 {name=l14 lab=p1dly}
C {lab_pin.sym} 940 400 2 0 {name=l15 lab=p1d}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1100 400 0 0 {name=xp1db VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 400 0 0 {name=l16 lab=p1d}
C {lab_pin.sym} 1140 400 2 0 {name=l17 lab=p1db}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 500 0 0 {name=xp1late1 VDD=vdd VSS=vss prefix=sg13g2_}
T {four sd3 gates: 1 ns non-overlap at ff_hot} 60 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 500 0 0 {name=l18 lab=p1d}
C {lab_pin.sym} 140 500 2 0 {name=l19 lab=p1late1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 500 0 0 {name=xp1late2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 500 0 0 {name=l20 lab=p1late1}
C {lab_pin.sym} 340 500 2 0 {name=l21 lab=p1late2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 500 0 0 {name=xp1late3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 500 0 0 {name=l22 lab=p1late2}
C {lab_pin.sym} 540 500 2 0 {name=l23 lab=p1late3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 700 500 0 0 {name=xp1late4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 500 0 0 {name=l24 lab=p1late3}
C {lab_pin.sym} 740 500 2 0 {name=l25 lab=p1late}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 700 0 0 {name=xphase2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 40 680 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 40 720 0 0 {name=l27 lab=p1late}
C {lab_pin.sym} 160 700 2 0 {name=l28 lab=p2raw}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 300 700 0 0 {name=xp2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 700 0 0 {name=l29 lab=p2raw}
C {lab_pin.sym} 340 700 2 0 {name=l30 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 500 700 0 0 {name=xp2b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 700 0 0 {name=l31 lab=p2}
C {lab_pin.sym} 540 700 2 0 {name=l32 lab=p2b}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 700 700 0 0 {name=xp2delay VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 700 0 0 {name=l33 lab=p2}
C {lab_pin.sym} 740 700 2 0 {name=l34 lab=p2dly}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 900 700 0 0 {name=xp2d VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 700 0 0 {name=l35 lab=p2dly}
C {lab_pin.sym} 940 700 2 0 {name=l36 lab=p2d}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1100 700 0 0 {name=xp2db VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 700 0 0 {name=l37 lab=p2d}
C {lab_pin.sym} 1140 700 2 0 {name=l38 lab=p2db}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 800 0 0 {name=xp2late1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 800 0 0 {name=l39 lab=p2d}
C {lab_pin.sym} 140 800 2 0 {name=l40 lab=p2late1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 800 0 0 {name=xp2late2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 800 0 0 {name=l41 lab=p2late1}
C {lab_pin.sym} 340 800 2 0 {name=l42 lab=p2late2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 800 0 0 {name=xp2late3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 800 0 0 {name=l43 lab=p2late2}
C {lab_pin.sym} 540 800 2 0 {name=l44 lab=p2late3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 700 800 0 0 {name=xp2late4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 800 0 0 {name=l45 lab=p2late3}
C {lab_pin.sym} 740 800 2 0 {name=l46 lab=p2late}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 1000 0 0 {name=xdb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 60 1000 0 0 {name=l47 lab=d}
C {lab_pin.sym} 140 1000 2 0 {name=l48 lab=db}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 1000 0 0 {name=xdacpb VDD=vdd VSS=vss prefix=sg13g2_}
T {DAC select follows p2d, decided one phase earlier} 240 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 980 0 0 {name=l49 lab=p2d}
C {lab_pin.sym} 240 1020 0 0 {name=l50 lab=d}
C {lab_pin.sym} 360 1000 2 0 {name=l51 lab=dacpb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 1000 0 0 {name=xdacp VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1000 0 0 {name=l52 lab=dacpb}
C {lab_pin.sym} 540 1000 2 0 {name=l53 lab=dacp}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 1100 0 0 {name=xdacnb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 1080 0 0 {name=l54 lab=p2d}
C {lab_pin.sym} 240 1120 0 0 {name=l55 lab=db}
C {lab_pin.sym} 360 1100 2 0 {name=l56 lab=dacnb}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 1100 0 0 {name=xdacn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1100 0 0 {name=l57 lab=dacnb}
C {lab_pin.sym} 540 1100 2 0 {name=l58 lab=dacn}
T {wire loads: phase lines run along both integrators, about 300 um} 1300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=Cwp1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=lwp1 lab=p1}
C {lab_pin.sym} 1300 230 0 0 {name=lgp1 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 200 0 0 {name=Cwp1b model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=lwp1b lab=p1b}
C {lab_pin.sym} 1400 230 0 0 {name=lgp1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=Cwp1d model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=lwp1d lab=p1d}
C {lab_pin.sym} 1500 230 0 0 {name=lgp1d lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=Cwp1db model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=lwp1db lab=p1db}
C {lab_pin.sym} 1600 230 0 0 {name=lgp1db lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 200 0 0 {name=Cwp2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=lwp2 lab=p2}
C {lab_pin.sym} 1700 230 0 0 {name=lgp2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=Cwp2b model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=lwp2b lab=p2b}
C {lab_pin.sym} 1800 230 0 0 {name=lgp2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=Cwp2d model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=lwp2d lab=p2d}
C {lab_pin.sym} 1300 430 0 0 {name=lgp2d lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=Cwp2db model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=lwp2db lab=p2db}
C {lab_pin.sym} 1400 430 0 0 {name=lgp2db lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=Cwdacp model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=lwdacp lab=dacp}
C {lab_pin.sym} 1500 430 0 0 {name=lgdacp lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=Cwdacpb model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=lwdacpb lab=dacpb}
C {lab_pin.sym} 1600 430 0 0 {name=lgdacpb lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=Cwdacn model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=lwdacn lab=dacn}
C {lab_pin.sym} 1700 430 0 0 {name=lgdacn lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=Cwdacnb model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=lwdacnb lab=dacnb}
C {lab_pin.sym} 1800 430 0 0 {name=lgdacnb lab=vss}
