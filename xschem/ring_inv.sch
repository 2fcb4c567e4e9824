v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} 800 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=vbn}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=vbp}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPS W=16 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ps}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=ps}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=ns}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNS W=8 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=ns}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {starve pair at twice minimum length for flicker; ratio to the bias diodes sets the stage current} 100 -230 0 0 0.2 0.2 {}
T {switches at minimum length to keep the step short, 94.6 ps at tt on the ring bench} 100 -110 0 0 0.2 0.2 {}
T {p:n of 2 keeps rise and fall steps equal within the starved current} 100 90 0 0 0.2 0.2 {}
