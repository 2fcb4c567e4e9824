v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -900 -360 0 0 {name=p2 lab=b}
C {iopin.sym} -900 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -520 -200 0 0 {name=l2 lab=a}
C {lab_pin.sym} -480 -170 0 0 {name=l3 lab=b}
C {lab_pin.sym} -480 -200 0 0 {name=l4 lab=vdd}
T {minimum: holds the lines complementary without slowing them} -560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l5 lab=b}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=a}
C {lab_pin.sym} -280 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -120 -200 0 0 {name=l10 lab=b}
C {lab_pin.sym} -80 -170 0 0 {name=l11 lab=a}
C {lab_pin.sym} -80 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l13 lab=a}
C {lab_pin.sym} 80 -200 0 0 {name=l14 lab=b}
C {lab_pin.sym} 120 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 -200 0 0 {name=l16 lab=vss}
