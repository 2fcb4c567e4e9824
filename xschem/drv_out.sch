v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=b}
C {opin.sym} 700 -320 0 0 {name=p3 lab=y}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -900 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=MNA W=8.0 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l1 lab=y}
C {lab_pin.sym} -520 -200 0 0 {name=l2 lab=a}
C {lab_pin.sym} -480 -170 0 0 {name=l3 lab=nm}
C {lab_pin.sym} -480 -200 0 0 {name=l4 lab=vss}
T {50 fF load} -560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MNB W=8.0 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l5 lab=nm}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=b}
C {lab_pin.sym} -280 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MPA W=8.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -120 -200 0 0 {name=l10 lab=a}
C {lab_pin.sym} -80 -170 0 0 {name=l11 lab=y}
C {lab_pin.sym} -80 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MPB W=8.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l14 lab=b}
C {lab_pin.sym} 120 -170 0 0 {name=l15 lab=y}
C {lab_pin.sym} 120 -200 0 0 {name=l16 lab=vdd}
