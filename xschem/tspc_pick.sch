v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=da}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=db}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=rst}
C {ipin.sym} -600 -240 0 0 {name=p8 lab=fb}
C {opin.sym} 800 -240 0 0 {name=p5 lab=q}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP1A W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=da}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=p1a}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=p1a}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=db}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=p1b}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1C W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=p1b}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l13 lab=p1}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l15 lab=a}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1A W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l17 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=da}
C {lab_pin.sym} 20 -70 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN1B W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l21 lab=a}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=db}
C {lab_pin.sym} 220 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l25 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=fb}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP3R W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 420 -370 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 420 -400 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 380 -300 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 420 -270 0 0 {name=l35 lab=b}
C {lab_pin.sym} 420 -300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l37 lab=b}
C {lab_pin.sym} 380 -200 0 0 {name=l38 lab=a}
C {lab_pin.sym} 420 -170 0 0 {name=l39 lab=m2}
C {lab_pin.sym} 420 -200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l41 lab=m2}
C {lab_pin.sym} 380 -100 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 420 -70 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNRB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l45 lab=b}
C {lab_pin.sym} 580 -100 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 620 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l50 lab=b}
C {lab_pin.sym} 820 -270 0 0 {name=l51 lab=c}
C {lab_pin.sym} 820 -300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MN4 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l53 lab=c}
C {lab_pin.sym} 780 -200 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 820 -170 0 0 {name=l55 lab=m3}
C {lab_pin.sym} 820 -200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN5 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l57 lab=m3}
C {lab_pin.sym} 780 -100 0 0 {name=l58 lab=b}
C {lab_pin.sym} 820 -70 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPR W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 820 -370 0 0 {name=l63 lab=c}
C {lab_pin.sym} 820 -400 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l66 lab=fb}
C {lab_pin.sym} 820 130 0 0 {name=l67 lab=c}
C {lab_pin.sym} 820 100 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNK W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l69 lab=c}
C {lab_pin.sym} 780 200 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 820 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MPO W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l74 lab=c}
C {lab_pin.sym} 1120 -270 0 0 {name=l75 lab=q}
C {lab_pin.sym} 1120 -300 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MNO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l77 lab=q}
C {lab_pin.sym} 1080 -200 0 0 {name=l78 lab=c}
C {lab_pin.sym} 1120 -170 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1120 -200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 20 130 0 0 {name=l83 lab=rstb}
C {lab_pin.sym} 20 100 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l85 lab=rstb}
C {lab_pin.sym} -20 200 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 20 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l88 lab=vss}
T {fb (q or a buffered copy of it) is fed back into the input NOR, so the flop stays set until rst} 0 -580 0 0 0.2 0.2 {}
T {rst also stops the precharge and drains b, so the clear holds with the clock high or low} 400 -480 0 0 0.2 0.2 {}
T {wide last stage and output: this flop is in the tap-to-pin delay. The keeper and the set feedback take fb, so a pick flop can take them from its buffered output and leave q with the buffer alone} 1100 -380 0 0 0.2 0.2 {}
