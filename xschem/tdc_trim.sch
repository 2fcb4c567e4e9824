v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=node}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=MN1 W=1.15 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -520 -200 0 0 {name=l2 lab=node}
C {lab_pin.sym} -480 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -480 -200 0 0 {name=l4 lab=vss}
T {gate trim: brings a TDC node to the load of a SEL node, so both steps agree (W from a sweep at tt). A gate, not a MIM capacitor, so it tracks SEL's gate loads over process and temperature} -560 -150 0 0 0.2 0.2 {}
