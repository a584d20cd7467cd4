v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=clk_in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=stage1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {0.6u/0.3u: light load on the clock pin} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=stage1}
C {devices/lab_pin.sym} 300 0 0 1 {name=l6 lab=clk_in}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 1 {name=l10 lab=stage1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l11 lab=stage2}
C {devices/lab_pin.sym} 20 220 0 0 {name=l12 lab=vdd}
T {2u/1u: taper of about 3.5} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 0 {name=l13 lab=stage2}
C {devices/lab_pin.sym} 300 220 0 1 {name=l14 lab=stage1}
C {devices/lab_pin.sym} 340 250 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 340 220 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 1 {name=l18 lab=stage2}
C {devices/lab_pin.sym} 20 470 0 0 {name=l19 lab=stage3}
C {devices/lab_pin.sym} 20 440 0 0 {name=l20 lab=vdd}
T {6u/3u} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 0 {name=l21 lab=stage3}
C {devices/lab_pin.sym} 300 440 0 1 {name=l22 lab=stage2}
C {devices/lab_pin.sym} 340 470 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 340 440 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 1 {name=l26 lab=stage3}
C {devices/lab_pin.sym} 20 690 0 0 {name=l27 lab=clk}
C {devices/lab_pin.sym} 20 660 0 0 {name=l28 lab=vdd}
T {16u/8u: 22 samplers, logic and 100 fF wire in 200 ps at ss} -60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 300 660 0 1 {name=l30 lab=stage3}
C {devices/lab_pin.sym} 340 690 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 340 660 0 0 {name=l32 lab=vss}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=clk_in}
C {devices/opin.sym} -300 60 0 0 {name=p4 lab=clk}
T {Estimated wire loads, removed once the cell is drawn and extracted: 0.1 fF per um of route, each stage net taken as 20 um (half the perimeter of a 10 um x 10 um cell with multi-finger gates)} -60 810 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 890 0 0 {name=CW1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 0 860 0 0 {name=l33 lab=stage1}
C {devices/lab_pin.sym} 0 920 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 160 890 0 0 {name=CW2 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 160 860 0 0 {name=l35 lab=stage2}
C {devices/lab_pin.sym} 160 920 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 320 890 0 0 {name=CW3 m=1 value=2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 320 860 0 0 {name=l37 lab=stage3}
C {devices/lab_pin.sym} 320 920 0 0 {name=l38 lab=vss}
