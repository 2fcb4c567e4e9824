v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=b}
C {opin.sym} 800 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=vbn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vbp}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPS W=16 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=ps}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPB W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=ps}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=b}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=pm}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=pm}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=ns}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=out}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=b}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=ns}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNS W=8 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=ns}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
T {starve pair as in ring_inv, so the NOR step matches the inverter step} 100 -330 0 0 0.2 0.2 {}
T {series pull-up at twice the inverter width to match its rise} 100 -210 0 0 0.2 0.2 {}
T {a sits next to the output: while gated pm is held at the supply, which speeds the first edge} 100 -110 0 0 0.2 0.2 {}
