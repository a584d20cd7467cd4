v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ngate}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=ngate}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {8u/2u: weak inversion at 1 uA, unit of the 1:8 pair} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=drain2}
C {devices/lab_pin.sym} 300 0 0 1 {name=l6 lab=ngate}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=degen}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {8 x 8u/2u: ratio K = 8 sets n UT ln K across R1} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=cascode}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=cascode}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=ngate}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {2u/2u: cascode diode, holds M2 drain near M1 drain} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 940 0 0 1 {name=l14 lab=cascode}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=drain2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {2u/2u: cascode, cuts supply pull through M2 DIBL} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R1 w=0.5u l=122u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l17 lab=degen}
C {devices/lab_pin.sym} 0 250 0 0 {name=l18 lab=vss}
T {122u/0.5u (63 kOhm): 1.0 uA per branch at tt} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 300 220 0 1 {name=l20 lab=pgate}
C {devices/lab_pin.sym} 340 250 0 0 {name=l21 lab=pgate}
C {devices/lab_pin.sym} 340 220 0 0 {name=l22 lab=vdd}
T {2u/4u: mirror unit, long for output resistance} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 220 0 1 {name=l24 lab=pgate}
C {devices/lab_pin.sym} 660 250 0 0 {name=l25 lab=cascode}
C {devices/lab_pin.sym} 660 220 0 0 {name=l26 lab=vdd}
T {2u/4u: mirror unit} 580 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=M7 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 940 220 0 1 {name=l28 lab=pgate}
C {devices/lab_pin.sym} 980 250 0 0 {name=l29 lab=ibias}
C {devices/lab_pin.sym} 980 220 0 0 {name=l30 lab=vdd}
T {2 x 2u/4u: 2 uA output} 900 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M8 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 1 {name=l32 lab=ngate}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=pullup}
C {devices/lab_pin.sym} 20 440 0 0 {name=l34 lab=vdd}
T {0.15u/30u stacked twice: weak start-up pull-up, about 50 nA} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 440 0 0 {name=M9 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 0 {name=l35 lab=pullup}
C {devices/lab_pin.sym} 300 440 0 1 {name=l36 lab=ngate}
C {devices/lab_pin.sym} 340 470 0 0 {name=l37 lab=startup}
C {devices/lab_pin.sym} 340 440 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 0 {name=l39 lab=startup}
C {devices/lab_pin.sym} 620 440 0 1 {name=l40 lab=ngate}
C {devices/lab_pin.sym} 660 470 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 660 440 0 0 {name=l42 lab=vss}
T {8u/1u: overpowers pull-up once ngate is up} 580 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=M11 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 0 {name=l43 lab=pgate}
C {devices/lab_pin.sym} 940 440 0 1 {name=l44 lab=startup}
C {devices/lab_pin.sym} 980 470 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 980 440 0 0 {name=l46 lab=vss}
T {0.5u/2u: start-up kick, long to keep its leakage low} 900 490 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=ibias}
