v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {opin.sym} -400 80 0 0 {name=p3 lab=ga}
C {opin.sym} -400 120 0 0 {name=p4 lab=gb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input gate 0.225 um2 against a fine_load's 0.375 um2: tdc_trim makes up a TDC node's load to a SEL node's} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=n2}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {feedback devices wider than the inputs for faster regeneration} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNA2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=ma}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {feedback device on top, input device at the rail as in fine_tri} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ma}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPB2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=mb}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=b}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPGA W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=n2}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=ga}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {grant filter: ga rises only once n2 - n1 exceeds a threshold} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNGA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=ga}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPGB W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=gb}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNGB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=gb}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=n2}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
C {capa.sym} 800 200 0 0 {name=CW1 m=1 value=1f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 170 0 0 {name=l49 lab=n1}
C {lab_pin.sym} 800 230 0 0 {name=l50 lab=vss}
T {wire load estimate} 740 250 0 0 0.2 0.2 {}
C {capa.sym} 1000 200 0 0 {name=CW2 m=1 value=1f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1000 170 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 1000 230 0 0 {name=l52 lab=vss}
T {wire load estimate} 940 250 0 0 0.2 0.2 {}
