* KIT INV_1, MULTIPLIED
* The kit's own inv_1 netlist with m=1 on each device. ngspice applies an instance m to a kit
* cell only in some decks, and to a cell whose devices carry m in every deck we tried.
.subckt repl_inv1 a y vdd vss
x0 vss a y vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
x1 vdd a y vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
.ends

* KIT NAND2_4, MERGED
* The kit's nand2_4 netlist, whose four fingers are alike, as one finger with m=4 on each device.
* It stands for REFBUF's ring gates on ck and ckb, with B held high.
.subckt repl_nand2_4 a b y vdd vss
x0 y a mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
x1 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
x2 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
x3 y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
.ends

* DRV AT BYPASS LOW
* DRV with its select held: the combiner NAND enabled and the ck NAND blocked. The retiming flop
* is left out, and an inv_1 stands for its clock pin on DRV's ck inverter. Keep it in step with drv.
.subckt drv_fixed comb_in ck ckdll vdd vss
xckn ck vss vss vdd vdd ckn sky130_fd_sc_hd__inv_1
xclk_pin ckn vss vss vdd vdd clk_pin sky130_fd_sc_hd__inv_1
xcomb_n comb_in vdd comb_n vdd vss drv_nand
xck_n ck vss ck_n vdd vss drv_nand
xout comb_n ck_n ckdll vdd vss drv_out
cwcomb comb_n vss 1f
cwck ck_n vss 1f
cwout ckdll vss 7f
.ends

* REFBUF COPY BUFFER
* fine_ckbuf with a wider first stage. The copy is driven by the replica's pin, whose edge DRV
* makes into 50 fF (79 ps from 20% to 80% at tt), while REFBUF sees the reference pin (30 ps),
* and the first stage's delay grows with its input's transition time. Its nfet, which times the
* rising pin of the L path, is 1.45 um against 1 um, and its pfet, which times the falling pin of
* the H path, 2.5 um against 2 um. That brings both replica offsets within 2 ps at tt. Stages 2
* and 3 are fine_ckbuf's.
.subckt repl_ckbuf in out outb vdd vss
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 m=1
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0.2 nrs=0.2 m=1
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 m=1
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 m=1
xmp3 outb out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 m=1
xmn3 outb out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
.ends

* REFBUF COPY
* repl_ckbuf with every load that REFBUF's ck and ckb carry in the core, less the one gate that
* the replica itself hangs on the edge it uses. repl_ref_core leaves the two TDC heads of REPL1
* to the paths, and repl_ref adds them for the paths whose own gate is an inv_1. Keep these
* lists equal to the loads of ck and ckb in estrel_core.
.subckt repl_ref_core pin ck ckb vdd vss
xbuf pin ck ckb vdd vss repl_ckbuf

* CK
* An inv_1 stands for each clock pin (2.3 fF against 1.8 fF in the Liberty tables): REFBUF's
* divider and two latches, DRV's ck inverter and REPL2's inv_1. Their outputs go nowhere, so the
* five are one instance. The sixth, for the ck inverter of REPL1_H's DRV copy, is on the path.
xpins ck pins_n vdd vss repl_inv1 m=5
xgate_h ck vdd gate_h vdd vss repl_nand2_4
xdrv_nand ck vss drv_ck_n vdd vss drv_nand
xdrv_copy_nand ck vss drv_copy_ck_n vdd vss drv_nand    $ REPL1_H's DRV copy
cwck ck vss 35f

* CKB
* REPL2_H's inv_1 here, and REPL1's DRV copy clock inverter on the path.
xgate_l ckb vdd gate_l vdd vss repl_nand2_4
xckb_pin ckb vss vss vdd vdd ckb_pin sky130_fd_sc_hd__inv_1
cwckb ckb vss 35f
.ends

.subckt repl_ref pin ck ckb vdd vss
xcore pin ck ckb vdd vss repl_ref_core
xhead_h ck vss vss vdd vdd head_h_n sky130_fd_sc_hd__inv_8    $ REPL1_H's TDC head
xhead_l ckb vss vss vdd vdd head_l_n sky130_fd_sc_hd__inv_8   $ REPL1's TDC head
.ends

* REPLICA PATHS
* From SEL's buses through MIX at F = 0, COMB, DRV into 50 fF and the REFBUF copy. In REPL2's
* paths the copy's edge is inverted by the same inv_1 as the close, so edge_n and close_n
* compare directly. The L
* path sets the combiner copy and the H path clears it. The other combiner input is ret, which
* rises a slow delay after the close and returns the copy.
.subckt repl_path_l tap_a tap_b ret close_n edge_n vdd vss
xmix tap_a tap_b mixed vdd vss mix_f0
cwmixed mixed vss 4f    $ as the core's wire from MIX to COMB
xcomb mixed ret comb_out vdd vss comb
xck close_n vss vss vdd vdd ck_copy sky130_fd_sc_hd__inv_1
xdrv comb_out ck_copy pin vdd vss drv_fixed
xcpin pin vss sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56    $ 44.6 fF (2 fF/um2, 0.19 fF/um), with the copy's 5.4 fF as ckdll's 50 fF
xref pin edge edge_b vdd vss repl_ref
xedge edge vss vss vdd vdd edge_n sky130_fd_sc_hd__inv_1
xedge_b edge_b vss vss vdd vdd edge_b_load sky130_fd_sc_hd__inv_1
xmatch edge_n vss vss vdd vdd edge_n_load sky130_fd_sc_hd__inv_1    $ as xck on close_n
.ends

.subckt repl_path_h tap_a tap_b ret close_n edge_n vdd vss
xmix tap_a tap_b mixed vdd vss mix_f0
cwmixed mixed vss 4f    $ as the core's wire from MIX to COMB
xcomb ret mixed comb_out vdd vss comb
* close_n has the polarity of ck, so DRV sees ck high at the H edge as in the main path
xdrv comb_out close_n pin vdd vss drv_fixed
xcpin pin vss sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56    $ 44.6 fF (2 fF/um2, 0.19 fF/um), with the copy's 5.4 fF as ckdll's 50 fF
xref pin edge_ck edge vdd vss repl_ref
xedge edge vss vss vdd vdd edge_n sky130_fd_sc_hd__inv_1
xedge_ck edge_ck vss vss vdd vdd edge_ck_load sky130_fd_sc_hd__inv_1
xmatch_ckn edge_n vss vss vdd vdd edge_n_load sky130_fd_sc_hd__inv_1    $ as DRV's ck input
xmatch_nand edge_n vss edge_n_nand vdd vss drv_nand                     $ on close_n
.ends

* REPL1 PATHS
* REPL1 compares on the clock that falls at its half's close, ckb for the L half and ck for the
* H half, and its TDC head takes that edge and the copy's edge directly. The ring's gate closes
* on the same edge, and through an inverter the word settled too late for posclk. Each path hangs
* the other half's TDC head and the missing clock pins on the copy.
.subckt repl_path_lk tap_a tap_b ret close edge_b vdd vss
xmix tap_a tap_b mixed vdd vss mix_f0
cwmixed mixed vss 4f    $ as the core's wire from MIX to COMB
xcomb mixed ret comb_out vdd vss comb
xck close vss vss vdd vdd ck_copy sky130_fd_sc_hd__inv_1
xdrv comb_out ck_copy pin vdd vss drv_fixed
xcpin pin vss sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56    $ 44.6 fF (2 fF/um2, 0.19 fF/um), with the copy's 5.4 fF as ckdll's 50 fF
xref pin edge edge_b vdd vss repl_ref_core
xck_pin edge vss vss vdd vdd edge_pin sky130_fd_sc_hd__inv_1           $ REPL1_H's DRV copy
xhead_h edge vss vss vdd vdd edge_head_n sky130_fd_sc_hd__inv_8        $ REPL1_H's TDC head
xck_match edge_b vss vss vdd vdd edge_b_pin sky130_fd_sc_hd__inv_1     $ as xck on close
.ends

.subckt repl_path_hk tap_a tap_b ret close edge_ck vdd vss
xmix tap_a tap_b mixed vdd vss mix_f0
cwmixed mixed vss 4f    $ as the core's wire from MIX to COMB
xcomb ret mixed comb_out vdd vss comb
xdrv comb_out close pin vdd vss drv_fixed
xcpin pin vss sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56    $ 44.6 fF (2 fF/um2, 0.19 fF/um), with the copy's 5.4 fF as ckdll's 50 fF
xref pin edge_ck edge vdd vss repl_ref_core
xck_pin edge_ck vss vss vdd vdd edge_ck_pin sky130_fd_sc_hd__inv_1     $ as xdrv's ck inverter
xhead_l edge vss vss vdd vdd edge_head_n sky130_fd_sc_hd__inv_8        $ REPL1's TDC head
xckb_pin edge vss vss vdd vdd edge_pin sky130_fd_sc_hd__inv_1          $ REPL1's DRV copy clock
.ends

* REPL1
* close is ckb for the L half and ck for the H half. It carries the TDC head's inv_8 and the DRV
* copy's clock input. tap0 is tap 0 of REPL2's selector and ret REPL2's return, so REPL1 puts
* no load on the pick.
* MIX's B input stays high: at F = 0 its cells are off, and tap 1 would fall only after the A
* input has turned the restore off.
.subckt repl1 ret tap0 close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss
xpath tap0 vdd ret close edge_b vdd vss repl_path_lk
xtdc edge_b close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss tdc
.ends

.subckt repl1_h ret tap0 close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss
xpath tap0 vdd ret close edge_ck vdd vss repl_path_hk
xtdc edge_ck close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss tdc
.ends
