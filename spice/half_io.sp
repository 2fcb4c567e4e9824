.subckt half_io
+ logic_held_period0 logic_held_period1 logic_held_period2 logic_held_period3 logic_held_period4 logic_held_tap0
+ logic_held_tap1 logic_held_tap2 logic_held_tap3 logic_held_tap4 logic_held_tap5 logic_live_period0
+ logic_live_period1 logic_live_period2 logic_live_period3 logic_live_period4 logic_live_tap0 logic_live_tap1
+ logic_live_tap2 logic_live_tap3 logic_live_tap4 logic_live_tap5 logic_d_main0 logic_d_main1
+ logic_d_main2 logic_f_main0 logic_f_main1 logic_f_main2 logic_d_repl0 logic_d_repl1
+ logic_d_repl2
+ held_period0 held_period1 held_period2 held_period3 held_period4 held_tap0
+ held_tap1 held_tap2 held_tap3 held_tap4 held_tap5 live_period0
+ live_period1 live_period2 live_period3 live_period4 live_tap0 live_tap1
+ live_tap2 live_tap3 live_tap4 live_tap5 d_main0 d_main1
+ d_main2 f_main0 f_main1 f_main2 d_repl0 d_repl1
+ d_repl2
+ vdd vss

* BUFFERS
* Each logic output reaches the core through a kit buffer, so the core sees real edges and
* the bridge sees a real gate load.
xheld_period0 logic_held_period0 vss vss vdd vdd held_period0 sky130_fd_sc_hd__buf_1
xheld_period1 logic_held_period1 vss vss vdd vdd held_period1 sky130_fd_sc_hd__buf_1
xheld_period2 logic_held_period2 vss vss vdd vdd held_period2 sky130_fd_sc_hd__buf_1
xheld_period3 logic_held_period3 vss vss vdd vdd held_period3 sky130_fd_sc_hd__buf_1
xheld_period4 logic_held_period4 vss vss vdd vdd held_period4 sky130_fd_sc_hd__buf_1
xheld_tap0 logic_held_tap0 vss vss vdd vdd held_tap0 sky130_fd_sc_hd__buf_1
xheld_tap1 logic_held_tap1 vss vss vdd vdd held_tap1 sky130_fd_sc_hd__buf_1
xheld_tap2 logic_held_tap2 vss vss vdd vdd held_tap2 sky130_fd_sc_hd__buf_1
xheld_tap3 logic_held_tap3 vss vss vdd vdd held_tap3 sky130_fd_sc_hd__buf_1
xheld_tap4 logic_held_tap4 vss vss vdd vdd held_tap4 sky130_fd_sc_hd__buf_1
xheld_tap5 logic_held_tap5 vss vss vdd vdd held_tap5 sky130_fd_sc_hd__buf_1
xlive_period0 logic_live_period0 vss vss vdd vdd live_period0 sky130_fd_sc_hd__buf_1
xlive_period1 logic_live_period1 vss vss vdd vdd live_period1 sky130_fd_sc_hd__buf_1
xlive_period2 logic_live_period2 vss vss vdd vdd live_period2 sky130_fd_sc_hd__buf_1
xlive_period3 logic_live_period3 vss vss vdd vdd live_period3 sky130_fd_sc_hd__buf_1
xlive_period4 logic_live_period4 vss vss vdd vdd live_period4 sky130_fd_sc_hd__buf_1
xlive_tap0 logic_live_tap0 vss vss vdd vdd live_tap0 sky130_fd_sc_hd__buf_1
xlive_tap1 logic_live_tap1 vss vss vdd vdd live_tap1 sky130_fd_sc_hd__buf_1
xlive_tap2 logic_live_tap2 vss vss vdd vdd live_tap2 sky130_fd_sc_hd__buf_1
xlive_tap3 logic_live_tap3 vss vss vdd vdd live_tap3 sky130_fd_sc_hd__buf_1
xlive_tap4 logic_live_tap4 vss vss vdd vdd live_tap4 sky130_fd_sc_hd__buf_1
xlive_tap5 logic_live_tap5 vss vss vdd vdd live_tap5 sky130_fd_sc_hd__buf_1
xd_main0 logic_d_main0 vss vss vdd vdd d_main0 sky130_fd_sc_hd__buf_1
xd_main1 logic_d_main1 vss vss vdd vdd d_main1 sky130_fd_sc_hd__buf_1
xd_main2 logic_d_main2 vss vss vdd vdd d_main2 sky130_fd_sc_hd__buf_1
xf_main0 logic_f_main0 vss vss vdd vdd f_main0 sky130_fd_sc_hd__buf_1
xf_main1 logic_f_main1 vss vss vdd vdd f_main1 sky130_fd_sc_hd__buf_1
xf_main2 logic_f_main2 vss vss vdd vdd f_main2 sky130_fd_sc_hd__buf_1
xd_repl0 logic_d_repl0 vss vss vdd vdd d_repl0 sky130_fd_sc_hd__buf_1
xd_repl1 logic_d_repl1 vss vss vdd vdd d_repl1 sky130_fd_sc_hd__buf_1
xd_repl2 logic_d_repl2 vss vss vdd vdd d_repl2 sky130_fd_sc_hd__buf_1

* WIRE LOADS (estimates)
* Lengths from the floorplan (Core nets and timing, Floorplan): 150 um to the ring, 80 um to
* SEL and MIX, 170 um to REPL2.
cw_held_period0 held_period0 vss 20f
cw_held_period1 held_period1 vss 20f
cw_held_period2 held_period2 vss 20f
cw_held_period3 held_period3 vss 20f
cw_held_period4 held_period4 vss 20f
cw_held_tap0 held_tap0 vss 20f
cw_held_tap1 held_tap1 vss 20f
cw_held_tap2 held_tap2 vss 20f
cw_held_tap3 held_tap3 vss 20f
cw_held_tap4 held_tap4 vss 20f
cw_held_tap5 held_tap5 vss 20f
cw_live_period0 live_period0 vss 20f
cw_live_period1 live_period1 vss 20f
cw_live_period2 live_period2 vss 20f
cw_live_period3 live_period3 vss 20f
cw_live_period4 live_period4 vss 20f
cw_live_tap0 live_tap0 vss 20f
cw_live_tap1 live_tap1 vss 20f
cw_live_tap2 live_tap2 vss 20f
cw_live_tap3 live_tap3 vss 20f
cw_live_tap4 live_tap4 vss 20f
cw_live_tap5 live_tap5 vss 20f
cw_d_main0 d_main0 vss 10f
cw_d_main1 d_main1 vss 10f
cw_d_main2 d_main2 vss 10f
cw_f_main0 f_main0 vss 10f
cw_f_main1 f_main1 vss 10f
cw_f_main2 f_main2 vss 10f
cw_d_repl0 d_repl0 vss 22f
cw_d_repl1 d_repl1 vss 22f
cw_d_repl2 d_repl2 vss 22f
.ends
