* KIT INV_1, MULTIPLIED
* The kit's own inv_1 netlist with m=1 on each device. ngspice applies an instance m to a kit
* cell only in some decks, and to a cell whose devices carry m in every deck we tried.
.subckt repl_inv1 a y vdd vss
x0 vss a y vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
x1 vdd a y vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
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
cwout ckdll vss 3f
.ends

* REFBUF COPY
* fine_ckbuf with every load that REFBUF's ck and ckb carry in the core, less the one inv_1
* that the replica itself hangs on the edge it uses. Each path adds that inv_1 and a dummy for
* the other output. Keep this list equal to the loads of ck and ckb in estrel_core.
.subckt repl_ref pin ck ckb vdd vss
xbuf pin ck ckb vdd vss fine_ckbuf

* CK
* An inv_1 stands for each clock pin (2.3 fF against 1.8 fF in the Liberty tables): REFBUF's
* divider and two latches, DRV's ck inverter and the other replica of the half. Their outputs
* go nowhere, so the five are one instance.
xpins ck pins_n vdd vss repl_inv1 m=5
xgate_h ck vdd vss vss vdd vdd gate_h sky130_fd_sc_hd__nand2_2
xdrv_nand ck vss drv_ck_n vdd vss drv_nand
cwck ck vss 2f

* CKB
xgate_l ckb vdd vss vss vdd vdd gate_l sky130_fd_sc_hd__nand2_2
xckb_other ckb vss vss vdd vdd ckb_other sky130_fd_sc_hd__inv_1
cwckb ckb vss 2f
.ends

* REPLICA PATHS
* From SEL's buses through MIX at F = 0, COMB, DRV into 50 fF and the REFBUF copy. The copy's
* edge is inverted by the same inv_1 as the close, so edge_n and close_n compare directly. The L
* path sets the combiner copy and the H path clears it. The other combiner input is ret, which
* rises a slow delay after the close and returns the copy.
.subckt repl_path_l tap_a tap_b ret close_n edge_n vdd vss
xmix tap_a tap_b mixed vdd vss mix_f0
cwmixed mixed vss 3f    $ as the core's wire from MIX to COMB
xcomb mixed ret comb_out vdd vss comb
xck close_n vss vss vdd vdd ck_copy sky130_fd_sc_hd__inv_1
xdrv comb_out ck_copy pin vdd vss drv_fixed
cpin pin vss 46f    $ ckdll carries 50 fF, and the REFBUF copy input here adds about 4 fF
xref pin edge edge_b vdd vss repl_ref
xedge edge vss vss vdd vdd edge_n sky130_fd_sc_hd__inv_1
xedge_b edge_b vss vss vdd vdd edge_b_load sky130_fd_sc_hd__inv_1
xmatch edge_n vss vss vdd vdd edge_n_load sky130_fd_sc_hd__inv_1    $ as xck on close_n
.ends

.subckt repl_path_h tap_a tap_b ret close_n edge_n vdd vss
xmix tap_a tap_b mixed vdd vss mix_f0
cwmixed mixed vss 3f    $ as the core's wire from MIX to COMB
xcomb ret mixed comb_out vdd vss comb
* close_n has the polarity of ck, so DRV sees ck high at the H edge as in the main path
xdrv comb_out close_n pin vdd vss drv_fixed
cpin pin vss 46f    $ ckdll carries 50 fF, and the REFBUF copy input here adds about 4 fF
xref pin edge_ck edge vdd vss repl_ref
xedge edge vss vss vdd vdd edge_n sky130_fd_sc_hd__inv_1
xedge_ck edge_ck vss vss vdd vdd edge_ck_load sky130_fd_sc_hd__inv_1
xmatch_ckn edge_n vss vss vdd vdd edge_n_load sky130_fd_sc_hd__inv_1    $ as DRV's ck input
xmatch_nand edge_n vss edge_n_nand vdd vss drv_nand                     $ on close_n
.ends

* REPL1
* close is ck for the L half and ckb for the H half, and its only load here is one inv_1. tap0 is
* tap 0 of REPL2's selector and ret REPL2's return, so REPL1 puts no load on the pick.
* MIX's B input stays high: at F = 0 its cells are off, and tap 1 would fall only after the A
* input has turned the restore off.
.subckt repl1 ret tap0 close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss
xclose close vss vss vdd vdd close_n sky130_fd_sc_hd__inv_1
xpath tap0 vdd ret close_n edge_n vdd vss repl_path_l
xtdc edge_n close_n q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss tdc
.ends

.subckt repl1_h ret tap0 close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss
xclose close vss vss vdd vdd close_n sky130_fd_sc_hd__inv_1
xpath tap0 vdd ret close_n edge_n vdd vss repl_path_h
xtdc edge_n close_n q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss tdc
.ends
