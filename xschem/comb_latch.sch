v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=set_in}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=clr_in}
C {opin.sym} 700 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -900 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=MNN1 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l1 lab=sp}
C {lab_pin.sym} -520 -200 0 0 {name=l2 lab=set_in}
C {lab_pin.sym} -480 -170 0 0 {name=l3 lab=nx}
C {lab_pin.sym} -480 -200 0 0 {name=l4 lab=vss}
T {set pulse NAND: only its falling edge is timed} -560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MNN2 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l5 lab=nx}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=sdn}
C {lab_pin.sym} -280 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MPN1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -120 -200 0 0 {name=l10 lab=set_in}
C {lab_pin.sym} -80 -170 0 0 {name=l11 lab=sp}
C {lab_pin.sym} -80 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MPN2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l14 lab=sdn}
C {lab_pin.sym} 120 -170 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 120 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPD1 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=set_in}
C {lab_pin.sym} 320 -170 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 320 -200 0 0 {name=l20 lab=vdd}
T {pulse-width chain, L 0.3 to stretch the pulse} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MND1 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 480 -200 0 0 {name=l22 lab=set_in}
C {lab_pin.sym} 520 -170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 20 0 0 {name=MPD2 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -10 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -520 20 0 0 {name=l26 lab=s1}
C {lab_pin.sym} -480 50 0 0 {name=l27 lab=s2}
C {lab_pin.sym} -480 20 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 20 0 0 {name=MND2 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -10 0 0 {name=l29 lab=s2}
C {lab_pin.sym} -320 20 0 0 {name=l30 lab=s1}
C {lab_pin.sym} -280 50 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -280 20 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 20 0 0 {name=MPD3 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -10 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -120 20 0 0 {name=l34 lab=s2}
C {lab_pin.sym} -80 50 0 0 {name=l35 lab=sdn}
C {lab_pin.sym} -80 20 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=MND3 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -10 0 0 {name=l37 lab=sdn}
C {lab_pin.sym} 80 20 0 0 {name=l38 lab=s2}
C {lab_pin.sym} 120 50 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 120 20 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 20 0 0 {name=MPS W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -10 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 280 20 0 0 {name=l42 lab=sp}
C {lab_pin.sym} 320 50 0 0 {name=l43 lab=out}
C {lab_pin.sym} 320 20 0 0 {name=l44 lab=vdd}
T {single set pull-up, overpowers the keeper} 240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=MNA W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -10 0 0 {name=l45 lab=out}
C {lab_pin.sym} 480 20 0 0 {name=l46 lab=clr_in}
C {lab_pin.sym} 520 50 0 0 {name=l47 lab=nn}
C {lab_pin.sym} 520 20 0 0 {name=l48 lab=vss}
T {clear stack, overpowers the keeper} 440 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 240 0 0 {name=MNB W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 210 0 0 {name=l49 lab=nn}
C {lab_pin.sym} -520 240 0 0 {name=l50 lab=cdn}
C {lab_pin.sym} -480 270 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -480 240 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 240 0 0 {name=MPC1 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 210 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -320 240 0 0 {name=l54 lab=clr_in}
C {lab_pin.sym} -280 270 0 0 {name=l55 lab=c1}
C {lab_pin.sym} -280 240 0 0 {name=l56 lab=vdd}
T {pulse-width chain, L 0.3 to stretch the pulse} -360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 240 0 0 {name=MNC1 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 210 0 0 {name=l57 lab=c1}
C {lab_pin.sym} -120 240 0 0 {name=l58 lab=clr_in}
C {lab_pin.sym} -80 270 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -80 240 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 240 0 0 {name=MPC2 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 80 240 0 0 {name=l62 lab=c1}
C {lab_pin.sym} 120 270 0 0 {name=l63 lab=c2}
C {lab_pin.sym} 120 240 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=MNC2 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l65 lab=c2}
C {lab_pin.sym} 280 240 0 0 {name=l66 lab=c1}
C {lab_pin.sym} 320 270 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 240 0 0 {name=MPC3 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 480 240 0 0 {name=l70 lab=c2}
C {lab_pin.sym} 520 270 0 0 {name=l71 lab=cdn}
C {lab_pin.sym} 520 240 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 460 0 0 {name=MNC3 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 430 0 0 {name=l73 lab=cdn}
C {lab_pin.sym} -520 460 0 0 {name=l74 lab=c2}
C {lab_pin.sym} -480 490 0 0 {name=l75 lab=vss}
C {lab_pin.sym} -480 460 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 460 0 0 {name=MPK1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 430 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -320 460 0 0 {name=l78 lab=out}
C {lab_pin.sym} -280 490 0 0 {name=l79 lab=outb}
C {lab_pin.sym} -280 460 0 0 {name=l80 lab=vdd}
T {keeper} -360 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 460 0 0 {name=MNK1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 430 0 0 {name=l81 lab=outb}
C {lab_pin.sym} -120 460 0 0 {name=l82 lab=out}
C {lab_pin.sym} -80 490 0 0 {name=l83 lab=vss}
C {lab_pin.sym} -80 460 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 0 0 {name=MPK2 W=0.42 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 80 460 0 0 {name=l86 lab=outb}
C {lab_pin.sym} 120 490 0 0 {name=l87 lab=out}
C {lab_pin.sym} 120 460 0 0 {name=l88 lab=vdd}
T {weak keeper feedback, L 0.6} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=MNK2 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l89 lab=out}
C {lab_pin.sym} 280 460 0 0 {name=l90 lab=outb}
C {lab_pin.sym} 320 490 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 320 460 0 0 {name=l92 lab=vss}
