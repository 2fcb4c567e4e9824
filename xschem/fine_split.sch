v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=in}
C {opin.sym} 700 -360 0 0 {name=p2 lab=c}
C {iopin.sym} -900 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -520 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} -480 -170 0 0 {name=l3 lab=c}
C {lab_pin.sym} -480 -200 0 0 {name=l4 lab=vdd}
T {complement inverter, sized so b0 falls close to a0 rising} -560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MN1 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l5 lab=c}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} -280 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -200 0 0 {name=l8 lab=vss}
