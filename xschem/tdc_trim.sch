v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=node}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=0.8 L=0.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {about 1.9 fF: brings a TDC node to the load of a SEL node, so both steps agree (measured at tt)} -120 60 0 0 0.2 0.2 {}
