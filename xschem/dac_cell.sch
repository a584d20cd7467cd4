v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DAC element} 60 -240 0 0 0.4 0.4 {}
T {sel high puts the element at vref} 60 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 -160 0 0 {name=p1 lab=vref}
C {devices/ipin.sym} -100 -140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 -120 0 0 {name=p3 lab=sel}
C {devices/iopin.sym} -100 -100 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {scaled with the switch, so selb keeps its edge} 130 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l3 lab=selb}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l4 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 lab=selb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 120 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10u: on-resistance under 0.1% of the element from 0.9 V gate drive, also with ss MOS and bcs rppd} 330 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l9 lab=vref}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=selb}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l11 lab=drive}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l12 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3.5u: about the same on-resistance as the PMOS side} 330 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=drive}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=selb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1 w=0.5e-6 l=1046.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {27 x Rin: 1046.7u fits 531.7k against 19.69k at 38.5u} 520 40 0 0 0.2 0.2 {}
T {0.5u wide keeps the control node light} 520 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l17 lab=drive}
C {devices/lab_pin.sym} 500 30 0 0 {name=l18 lab=out}
