v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2C l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MN2 l=2u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 220 480 0 0 {name=R1 w=0.5e-6 l=745e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=MN4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN7 l=2u w=8.8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=MN6 l=4u w=4.4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN9 l=2u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 340 0 0 {name=MN8 l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 340 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -100 480 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 60 2 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 480 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 480 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {iopin.sym} -700 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 620 0 0 {name=p2 lab=vss}
C {opin.sym} 1500 100 0 0 {name=p3 lab=ib1}
C {opin.sym} 1500 140 0 0 {name=p4 lab=ib2}
N -700 -120 1300 -120 {}
N -700 620 1300 620 {}
N -480 -30 -480 -120 {}
N -480 230 -480 620 {}
N -280 370 -280 620 {}
N -480 30 -480 170 {}
N -520 0 -560 0 {}
N -480 100 -360 100 {}
N -360 100 -360 340 {}
N -360 340 -320 340 {}
N 20 -30 20 -120 {}
N 220 -30 220 -120 {}
N 420 -30 420 -120 {}
N 620 -30 620 -120 {}
N -20 0 -40 0 {}
N -40 0 -40 -50 {}
N -40 -50 580 -50 {}
N 580 -50 580 0 {}
N 180 0 180 -50 {}
N 380 0 380 -50 {}
N 220 30 220 60 {}
N 220 60 160 60 {}
N 160 60 160 -50 {}
N 20 30 20 310 {}
N -20 340 -40 340 {}
N -40 340 -40 290 {}
N -40 290 20 290 {}
N 20 370 20 620 {}
N 220 30 220 170 {}
N 220 230 220 310 {}
N 220 370 220 450 {}
N 220 510 220 620 {}
N -40 340 -40 400 {}
N -40 400 160 400 {}
N 160 400 160 340 {}
N 160 340 180 340 {}
N -280 310 -280 130 {}
N -280 130 220 130 {}
N 420 30 420 310 {}
N 380 340 360 340 {}
N 360 340 360 290 {}
N 360 290 420 290 {}
N 420 370 420 620 {}
N 360 290 360 250 {}
N 360 250 -540 250 {}
N -540 250 -540 200 {}
N -540 200 -520 200 {}
N 180 200 160 200 {}
N 160 200 160 250 {}
N 620 30 620 170 {}
N 620 230 620 310 {}
N 620 370 620 620 {}
N 580 200 560 200 {}
N 560 200 560 250 {}
N 560 250 360 250 {}
N 580 340 560 340 {}
N 560 340 560 290 {}
N 560 290 540 290 {}
N 540 290 540 100 {}
N 540 100 620 100 {}
N 920 230 920 310 {}
N 920 370 920 620 {}
N 920 170 920 100 {}
N 920 100 1500 100 {}
N 1220 230 1220 310 {}
N 1220 370 1220 620 {}
N 1220 170 1220 140 {}
N 1220 140 1500 140 {}
N 560 250 860 250 {}
N 860 250 860 200 {}
N 860 200 880 200 {}
N 860 250 1160 250 {}
N 1160 250 1160 200 {}
N 1160 200 1180 200 {}
N 540 290 840 290 {}
N 840 290 840 340 {}
N 840 340 880 340 {}
N 840 290 1140 290 {}
N 1140 290 1140 340 {}
N 1140 340 1180 340 {}
N -100 450 -100 160 {}
N -100 160 20 160 {}
N -100 510 -100 620 {}
N 320 30 320 -120 {}
N 320 90 320 110 {}
N 320 110 220 110 {}
N 480 450 480 160 {}
N 480 160 420 160 {}
N 480 510 480 620 {}
N 700 450 700 60 {}
N 700 60 620 60 {}
N 700 510 700 620 {}
C {lab_pin.sym} -560 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -420 100 2 0 {name=l2 lab=nst}
C {lab_pin.sym} 20 160 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 220 130 2 0 {name=l4 lab=np}
C {lab_pin.sym} 220 270 2 0 {name=l5 lab=ny}
C {lab_pin.sym} 220 430 2 0 {name=l6 lab=nr}
C {lab_pin.sym} 420 160 2 0 {name=l7 lab=nbc}
C {lab_pin.sym} 620 270 2 0 {name=l8 lab=nx}
C {lab_pin.sym} 620 60 2 0 {name=l9 lab=nbo}
C {lab_pin.sym} 920 270 2 0 {name=l10 lab=x1}
C {lab_pin.sym} 1220 270 2 0 {name=l11 lab=x2}
C {lab_pin.sym} 20 0 2 0 {name=l12 lab=vdd}
C {lab_pin.sym} 220 0 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 0 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 340 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 220 200 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 340 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 420 340 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 200 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 620 340 2 0 {name=l21 lab=vss}
C {lab_pin.sym} 920 200 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 920 340 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 200 2 0 {name=l24 lab=vss}
C {lab_pin.sym} 1220 340 2 0 {name=l25 lab=vss}
C {lab_pin.sym} -480 0 2 0 {name=l26 lab=vdd}
C {lab_pin.sym} -480 200 2 0 {name=l27 lab=vss}
C {lab_pin.sym} -280 340 2 0 {name=l28 lab=vss}
T {0.3 uA pull-up, always on} -520 -60 0 0 0.2 0.2 {}
T {releases start-up
once nbc rises} -644.0 172 0 0 0.2 0.2 {}
T {pulls np low from zero
state} -320 380 0 0 0.2 0.2 {}
T {5 uA, L 4u for low CLM} -20 -60 0 0 0.2 0.2 {}
T {diode, 5 uA} 180 -60 0 0 0.2 0.2 {}
T {5 uA into MN3} 380 -60 0 0 0.2 0.2 {}
T {5 uA into reference} 580 -60 0 0 0.2 0.2 {}
T {W/L 4, weak
inversion at 5 uA} -20 380 0 0 0.2 0.2 {}
T {fixes MN2 Vds, 0.7
%/100 mV supply} 290 172 0 0 0.2 0.2 {}
T {K = 4, units of
MN1} 290 312 0 0 0.2 0.2 {}
T {10.4 k of rsil: its +3100 ppm/K
holds I = n UT ln4 / R flat in
temperature. Sized for the current
int1 needs to settle within 20 ns
at ss and 1.26 V, cold and hot} 250 520 0 0 0.2 0.2 {}
T {W/L 1/2, nbc about
0.48 V} 380 380 0 0 0.2 0.2 {}
T {same unit as
output cascodes} 690 172 0 0 0.2 0.2 {}
T {diode via
cascode, Vds
matched} 690 312 0 0 0.2 0.2 {}
T {L 2u, 6 MOhm
out} 990 172 0 0 0.2 0.2 {}
T {2.2 units, 11 uA: the
extracted int1 settles
within 20 ns at ss, 1.14
V, 85 C} 880 380 0 0 0.2 0.2 {}
T {L 2u, 6 MOhm
out} 1290 172 0 0 0.2 0.2 {}
T {2 units, 10
uA} 1180 380 0 0 0.2 0.2 {}
T {bias: constant-gm beta multiplier, wide-swing cascode outputs, start-up} -700 -250 0 0 0.4 0.4 {}
