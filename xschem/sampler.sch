v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {0.3u/0.13u: clocked tail} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 300 0 0 1 {name=l6 lab=inp}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {0.15u/0.13u: decides at high common mode; minimum gate, so the kick stays under 5 mV without compensation devices} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=xn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=inn}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {0.15u/0.13u: matches M2} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=xp}
C {devices/lab_pin.sym} 940 0 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {0.15u/2u: bypass, discharges xp while M2 is off at low common mode; a 10u device lifted xp 0.8 V above vdd at the rising clock} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 lab=xn}
C {devices/lab_pin.sym} -20 220 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 300 220 0 1 {name=l22 lab=outn}
C {devices/lab_pin.sym} 340 250 0 0 {name=l23 lab=xp}
C {devices/lab_pin.sym} 340 220 0 0 {name=l24 lab=vss}
T {0.3u/0.13u: latch pair} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 620 220 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} 660 250 0 0 {name=l27 lab=xn}
C {devices/lab_pin.sym} 660 220 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=M8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 940 220 0 1 {name=l30 lab=outn}
C {devices/lab_pin.sym} 980 250 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 980 220 0 0 {name=l32 lab=vdd}
T {0.3u/0.5u: latch pair, low threshold} 900 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 1 {name=l34 lab=outp}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 440 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 300 440 0 1 {name=l38 lab=clk}
C {devices/lab_pin.sym} 340 470 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 340 440 0 0 {name=l40 lab=vdd}
T {minimum: precharge} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 440 0 1 {name=l42 lab=clk}
C {devices/lab_pin.sym} 660 470 0 0 {name=l43 lab=outn}
C {devices/lab_pin.sym} 660 440 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 940 440 0 1 {name=l46 lab=clk}
C {devices/lab_pin.sym} 980 470 0 0 {name=l47 lab=xp}
C {devices/lab_pin.sym} 980 440 0 0 {name=l48 lab=vdd}
T {minimum: precharge of the pair drains, same start every cycle} 900 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 1 {name=l50 lab=clk}
C {devices/lab_pin.sym} 20 690 0 0 {name=l51 lab=xn}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 660 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 0 {name=l53 lab=ptail}
C {devices/lab_pin.sym} 300 660 0 1 {name=l54 lab=inp}
C {devices/lab_pin.sym} 340 690 0 0 {name=l55 lab=xp}
C {devices/lab_pin.sym} 340 660 0 0 {name=l56 lab=vdd}
T {0.15u/0.13u: PMOS pair, decides at low common mode where M2 is off; inp above inn charges xp less} 260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 660 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 0 {name=l57 lab=ptail}
C {devices/lab_pin.sym} 620 660 0 1 {name=l58 lab=inn}
C {devices/lab_pin.sym} 660 690 0 0 {name=l59 lab=xn}
C {devices/lab_pin.sym} 660 660 0 0 {name=l60 lab=vdd}
T {0.15u/0.13u: matches M14} 580 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 660 0 0 {name=M16 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 940 660 0 1 {name=l62 lab=outp}
C {devices/lab_pin.sym} 980 690 0 0 {name=l63 lab=setp}
C {devices/lab_pin.sym} 980 660 0 0 {name=l64 lab=vdd}
T {0.15u/1u over 0.3u/0.5u: trips low, stays off while outp and outn droop together} 900 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l65 lab=setp}
C {devices/lab_pin.sym} -20 880 0 1 {name=l66 lab=outp}
C {devices/lab_pin.sym} 20 910 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 880 0 0 {name=M18 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 850 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 300 880 0 1 {name=l70 lab=outn}
C {devices/lab_pin.sym} 340 910 0 0 {name=l71 lab=setn}
C {devices/lab_pin.sym} 340 880 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 880 0 0 {name=M19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 850 0 0 {name=l73 lab=setn}
C {devices/lab_pin.sym} 620 880 0 1 {name=l74 lab=outn}
C {devices/lab_pin.sym} 660 910 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 660 880 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 850 0 0 {name=l77 lab=qb}
C {devices/lab_pin.sym} 940 880 0 1 {name=l78 lab=setp}
C {devices/lab_pin.sym} 980 910 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 980 880 0 0 {name=l80 lab=vss}
T {0.3u/0.13u: set, overrides M24} 900 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l82 lab=setn}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l84 lab=vss}
T {0.3u/0.13u: reset, overrides M22} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1100 0 0 {name=M22 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 300 1100 0 1 {name=l86 lab=qb}
C {devices/lab_pin.sym} 340 1130 0 0 {name=l87 lab=q}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l88 lab=vdd}
T {0.15u/0.5u: weak keeper pull-up} 260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1070 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l90 lab=qb}
C {devices/lab_pin.sym} 660 1130 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1100 0 0 {name=M24 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1070 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 940 1100 0 1 {name=l94 lab=q}
C {devices/lab_pin.sym} 980 1130 0 0 {name=l95 lab=qb}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l97 lab=qb}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l98 lab=q}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1320 0 0 {name=M26 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1290 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 300 1320 0 1 {name=l118 lab=setp}
C {devices/lab_pin.sym} 340 1350 0 0 {name=l119 lab=pmid}
C {devices/lab_pin.sym} 340 1320 0 0 {name=l120 lab=vdd}
T {0.15u/1u: long, sets the current of the PMOS pair; opens once setp rises} 260 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1320 0 0 {name=M27 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1290 0 0 {name=l121 lab=pmid}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l122 lab=setn}
C {devices/lab_pin.sym} 660 1350 0 0 {name=l123 lab=ptail}
C {devices/lab_pin.sym} 660 1320 0 0 {name=l124 lab=vdd}
T {0.15u/1u: opens once setn rises, so the pair draws no current after the decision} 580 1370 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=q}
T {Estimated wire loads, removed once the cell is drawn and extracted: 0.1 fF per um of route, each internal net taken as 10 um (half the perimeter of a 12 um x 8 um cell), except pmid, which is diffusion shared by M26 and M27} -60 1470 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1550 0 0 {name=CW1 m=1 value=1f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 0 1520 0 0 {name=l101 lab=tail}
C {devices/lab_pin.sym} 0 1580 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 160 1550 0 0 {name=CW2 m=1 value=1f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 160 1520 0 0 {name=l103 lab=xp}
C {devices/lab_pin.sym} 160 1580 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 320 1550 0 0 {name=CW3 m=1 value=1f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 320 1520 0 0 {name=l105 lab=xn}
C {devices/lab_pin.sym} 320 1580 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 480 1550 0 0 {name=CW4 m=1 value=1f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 480 1520 0 0 {name=l107 lab=outp}
C {devices/lab_pin.sym} 480 1580 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 640 1550 0 0 {name=CW5 m=1 value=1f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 640 1520 0 0 {name=l109 lab=outn}
C {devices/lab_pin.sym} 640 1580 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 800 1550 0 0 {name=CW6 m=1 value=1f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 800 1520 0 0 {name=l111 lab=setp}
C {devices/lab_pin.sym} 800 1580 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 960 1550 0 0 {name=CW7 m=1 value=1f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 960 1520 0 0 {name=l113 lab=setn}
C {devices/lab_pin.sym} 960 1580 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 1120 1550 0 0 {name=CW8 m=1 value=1f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1120 1520 0 0 {name=l115 lab=qb}
C {devices/lab_pin.sym} 1120 1580 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 1280 1550 0 0 {name=CW9 m=1 value=1f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 1280 1520 0 0 {name=l125 lab=ptail}
C {devices/lab_pin.sym} 1280 1580 0 0 {name=l126 lab=vss}
