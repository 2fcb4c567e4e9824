v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=in}
C {opin.sym} 700 -360 0 0 {name=p2 lab=out}
C {opin.sym} 700 -320 0 0 {name=p3 lab=outb}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -900 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -520 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} -480 -170 0 0 {name=l3 lab=mid}
C {lab_pin.sym} -480 -200 0 0 {name=l4 lab=vdd}
T {input stage: standard-Vt pfet, pin load near a kit inv_2} -560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} -280 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MP2 W=8.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -120 -200 0 0 {name=l10 lab=mid}
C {lab_pin.sym} -80 -170 0 0 {name=l11 lab=out}
C {lab_pin.sym} -80 -200 0 0 {name=l12 lab=vdd}
T {ck carries about 90 fF in the core: 55 fF of clock pins, 35 fF of wire} -160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN2 W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l13 lab=out}
C {lab_pin.sym} 80 -200 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 120 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP3 W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=out}
C {lab_pin.sym} 320 -170 0 0 {name=l19 lab=outb}
C {lab_pin.sym} 320 -200 0 0 {name=l20 lab=vdd}
T {ckb} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MN3 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l21 lab=outb}
C {lab_pin.sym} 480 -200 0 0 {name=l22 lab=out}
C {lab_pin.sym} 520 -170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l24 lab=vss}
