v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=en}
C {opin.sym} 700 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=MN2 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l1 lab=out}
C {lab_pin.sym} -520 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} -480 -170 0 0 {name=l3 lab=nm}
C {lab_pin.sym} -480 -200 0 0 {name=l4 lab=vss}
T {enable next to the bus, so a disabled input is hidden} -560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MN1 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l5 lab=nm}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} -280 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -200 0 0 {name=l8 lab=vss}
T {Wn 2.5 stacked: the timed edge at tap_a falls, into 8 MIX inputs} -360 -150 0 0 0.2 0.2 {}
