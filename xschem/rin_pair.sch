v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ctrl_p}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R2 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 lab=ctrl_n}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -200 -60 0 0 {name=p3 lab=ctrl_p}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=ctrl_n}
C {devices/iopin.sym} -200 -20 0 0 {name=p5 lab=vss}
