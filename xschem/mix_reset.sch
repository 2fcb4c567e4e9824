v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=b}
C {opin.sym} 700 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l1 lab=out}
C {lab_pin.sym} -520 -200 0 0 {name=l2 lab=a}
C {lab_pin.sym} -480 -170 0 0 {name=l3 lab=nm}
C {lab_pin.sym} -480 -200 0 0 {name=l4 lab=vss}
T {L 0.5: still on early in the fall of a, so it must stay weak against one cell} -560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MN2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l5 lab=nm}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=b}
C {lab_pin.sym} -280 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -200 0 0 {name=l8 lab=vss}
