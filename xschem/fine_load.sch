v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -900 -360 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=MN1 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -520 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} -480 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -480 -200 0 0 {name=l4 lab=vss}
T {gate load of one fine_tri input} -560 -150 0 0 0.2 0.2 {}
