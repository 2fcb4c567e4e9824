v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=clk}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=set}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=rst}
C {opin.sym} 800 -240 0 0 {name=p5 lab=q}
C {opin.sym} 800 -200 0 0 {name=p6 lab=qb}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=p1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=p1}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP3R W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 320 -370 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 320 -400 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 320 -270 0 0 {name=l19 lab=b}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l21 lab=b}
C {lab_pin.sym} 280 -200 0 0 {name=l22 lab=a}
C {lab_pin.sym} 320 -170 0 0 {name=l23 lab=m2}
C {lab_pin.sym} 320 -200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -100 0 0 {name=MNRB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -130 0 0 {name=l25 lab=b}
C {lab_pin.sym} 430 -100 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 470 -70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 470 -100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l29 lab=m2}
C {lab_pin.sym} 280 -100 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 320 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l34 lab=b}
C {lab_pin.sym} 620 -270 0 0 {name=l35 lab=c}
C {lab_pin.sym} 620 -300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN4 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l37 lab=c}
C {lab_pin.sym} 580 -200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 620 -170 0 0 {name=l39 lab=m3}
C {lab_pin.sym} 620 -200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN5 W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l41 lab=m3}
C {lab_pin.sym} 580 -100 0 0 {name=l42 lab=b}
C {lab_pin.sym} 620 -70 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MP6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l46 lab=c}
C {lab_pin.sym} 920 -270 0 0 {name=l47 lab=q}
C {lab_pin.sym} 920 -300 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l49 lab=q}
C {lab_pin.sym} 880 -200 0 0 {name=l50 lab=c}
C {lab_pin.sym} 920 -170 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l54 lab=q}
C {lab_pin.sym} 920 30 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 920 0 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 880 100 0 0 {name=l58 lab=q}
C {lab_pin.sym} 920 130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l62 lab=q}
C {lab_pin.sym} 620 130 0 0 {name=l63 lab=c}
C {lab_pin.sym} 620 100 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNK W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l65 lab=c}
C {lab_pin.sym} 580 200 0 0 {name=l66 lab=q}
C {lab_pin.sym} 620 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 20 130 0 0 {name=l71 lab=rstb}
C {lab_pin.sym} 20 100 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l73 lab=rstb}
C {lab_pin.sym} -20 200 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 20 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPR W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l78 lab=rstb}
C {lab_pin.sym} 320 130 0 0 {name=l79 lab=c}
C {lab_pin.sym} 320 100 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l81 lab=c}
C {lab_pin.sym} 280 300 0 0 {name=l82 lab=set}
C {lab_pin.sym} 320 330 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l84 lab=vss}
T {minimum length, and wide enough that q settles within half a ring period at every corner} 0 -380 0 0 0.2 0.2 {}
T {keeper at L = 1 so the clocked stage overrides it} 600 260 0 0 0.2 0.2 {}
T {clear drains b and holds with clk high or low; set must only be asserted while clk is low} 0 360 0 0 0.2 0.2 {}
