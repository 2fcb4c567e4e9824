.subckt estrel ckref rst_n ckdll clk_half lock ref_fault
+ logic_run logic_bypass logic_repl_en logic_lock_flag
+ logic_overflow_h logic_overflow_l logic_short_h logic_short_l
+ posclk_h strobe_h taps_h0 taps_h1 taps_h2 parity_h count_h0 count_h1 count_h2 count_h3 count_h4
+ overflow_h fired_h tdc_h0 tdc_h1 tdc_h2 tdc_h3 tdc_h4 tdc_h5 tdc_h6 tdc_h7 sar_h0 sar_h1 sar_h2
+ posclk_l strobe_l taps_l0 taps_l1 taps_l2 parity_l count_l0 count_l1 count_l2 count_l3 count_l4
+ overflow_l fired_l tdc_l0 tdc_l1 tdc_l2 tdc_l3 tdc_l4 tdc_l5 tdc_l6 tdc_l7 sar_l0 sar_l1 sar_l2
+ logic_held_period_h0 logic_held_period_h1 logic_held_period_h2 logic_held_period_h3 logic_held_period_h4
+ logic_held_tap_h0 logic_held_tap_h1 logic_held_tap_h2 logic_held_tap_h3 logic_held_tap_h4 logic_held_tap_h5
+ logic_live_period_h0 logic_live_period_h1 logic_live_period_h2 logic_live_period_h3 logic_live_period_h4
+ logic_live_tap_h0 logic_live_tap_h1 logic_live_tap_h2 logic_live_tap_h3 logic_live_tap_h4 logic_live_tap_h5
+ logic_d_main_h0 logic_d_main_h1 logic_d_main_h2 logic_f_main_h0 logic_f_main_h1 logic_f_main_h2
+ logic_d_repl_h0 logic_d_repl_h1 logic_d_repl_h2
+ logic_held_period_l0 logic_held_period_l1 logic_held_period_l2 logic_held_period_l3 logic_held_period_l4
+ logic_held_tap_l0 logic_held_tap_l1 logic_held_tap_l2 logic_held_tap_l3 logic_held_tap_l4 logic_held_tap_l5
+ logic_live_period_l0 logic_live_period_l1 logic_live_period_l2 logic_live_period_l3 logic_live_period_l4
+ logic_live_tap_l0 logic_live_tap_l1 logic_live_tap_l2 logic_live_tap_l3 logic_live_tap_l4 logic_live_tap_l5
+ logic_d_main_l0 logic_d_main_l1 logic_d_main_l2 logic_f_main_l0 logic_f_main_l1 logic_f_main_l2
+ logic_d_repl_l0 logic_d_repl_l1 logic_d_repl_l2
+ vpwr vss

* ANALOG CORE
* The supply is named vpwr here because ngspice turns a node named like a parameter (vdd) into
* that parameter's value in an instance line of about 90 nodes or more, which would leave the
* core unpowered.
xcore ckref rst_n ckdll clk_half run bypass repl_en
+ posclk_h strobe_h taps_h0 taps_h1 taps_h2 parity_h count_h0 count_h1 count_h2 count_h3 count_h4
+ overflow_h fired_h tdc_h0 tdc_h1 tdc_h2 tdc_h3 tdc_h4 tdc_h5 tdc_h6 tdc_h7 sar_h0 sar_h1 sar_h2
+ held_period_h0 held_period_h1 held_period_h2 held_period_h3 held_period_h4
+ held_tap_h0 held_tap_h1 held_tap_h2 held_tap_h3 held_tap_h4 held_tap_h5
+ live_period_h0 live_period_h1 live_period_h2 live_period_h3 live_period_h4
+ live_tap_h0 live_tap_h1 live_tap_h2 live_tap_h3 live_tap_h4 live_tap_h5
+ d_main_h0 d_main_h1 d_main_h2 f_main_h0 f_main_h1 f_main_h2 d_repl_h0 d_repl_h1 d_repl_h2
+ posclk_l strobe_l taps_l0 taps_l1 taps_l2 parity_l count_l0 count_l1 count_l2 count_l3 count_l4
+ overflow_l fired_l tdc_l0 tdc_l1 tdc_l2 tdc_l3 tdc_l4 tdc_l5 tdc_l6 tdc_l7 sar_l0 sar_l1 sar_l2
+ held_period_l0 held_period_l1 held_period_l2 held_period_l3 held_period_l4
+ held_tap_l0 held_tap_l1 held_tap_l2 held_tap_l3 held_tap_l4 held_tap_l5
+ live_period_l0 live_period_l1 live_period_l2 live_period_l3 live_period_l4
+ live_tap_l0 live_tap_l1 live_tap_l2 live_tap_l3 live_tap_l4 live_tap_l5
+ d_main_l0 d_main_l1 d_main_l2 f_main_l0 f_main_l1 f_main_l2 d_repl_l0 d_repl_l1 d_repl_l2
+ vpwr vss estrel_core

* CONTROLS FROM THE LOGIC
* run fans out to REFBUF's two retiming latches and the ring halves
xrun logic_run vss vss vpwr vpwr run sky130_fd_sc_hd__buf_4
xbypass logic_bypass vss vss vpwr vpwr bypass sky130_fd_sc_hd__buf_2
xrepl_en logic_repl_en vss vss vpwr vpwr repl_en sky130_fd_sc_hd__buf_2

* WIRE LOADS (estimates)
* Lengths from the floorplan (Core nets and timing, Floorplan), with the logic below the core on
* the side of DRV.
cw_run run vss 17f $ 130 um to REFBUF
cw_bypass bypass vss 7f $ 50 um to DRV
cw_repl_en repl_en vss 33f $ 250 um to both rings
cw_rst_n rst_n vss 17f $ 130 um to REFBUF's divider

* CODES FROM THE LOGIC
xio_h logic_held_period_h0 logic_held_period_h1 logic_held_period_h2 logic_held_period_h3 logic_held_period_h4
+ logic_held_tap_h0 logic_held_tap_h1 logic_held_tap_h2 logic_held_tap_h3 logic_held_tap_h4 logic_held_tap_h5
+ logic_live_period_h0 logic_live_period_h1 logic_live_period_h2 logic_live_period_h3 logic_live_period_h4
+ logic_live_tap_h0 logic_live_tap_h1 logic_live_tap_h2 logic_live_tap_h3 logic_live_tap_h4 logic_live_tap_h5
+ logic_d_main_h0 logic_d_main_h1 logic_d_main_h2 logic_f_main_h0 logic_f_main_h1 logic_f_main_h2
+ logic_d_repl_h0 logic_d_repl_h1 logic_d_repl_h2
+ held_period_h0 held_period_h1 held_period_h2 held_period_h3 held_period_h4
+ held_tap_h0 held_tap_h1 held_tap_h2 held_tap_h3 held_tap_h4 held_tap_h5
+ live_period_h0 live_period_h1 live_period_h2 live_period_h3 live_period_h4
+ live_tap_h0 live_tap_h1 live_tap_h2 live_tap_h3 live_tap_h4 live_tap_h5
+ d_main_h0 d_main_h1 d_main_h2 f_main_h0 f_main_h1 f_main_h2 d_repl_h0 d_repl_h1 d_repl_h2
+ vpwr vss half_io
xio_l logic_held_period_l0 logic_held_period_l1 logic_held_period_l2 logic_held_period_l3 logic_held_period_l4
+ logic_held_tap_l0 logic_held_tap_l1 logic_held_tap_l2 logic_held_tap_l3 logic_held_tap_l4 logic_held_tap_l5
+ logic_live_period_l0 logic_live_period_l1 logic_live_period_l2 logic_live_period_l3 logic_live_period_l4
+ logic_live_tap_l0 logic_live_tap_l1 logic_live_tap_l2 logic_live_tap_l3 logic_live_tap_l4 logic_live_tap_l5
+ logic_d_main_l0 logic_d_main_l1 logic_d_main_l2 logic_f_main_l0 logic_f_main_l1 logic_f_main_l2
+ logic_d_repl_l0 logic_d_repl_l1 logic_d_repl_l2
+ held_period_l0 held_period_l1 held_period_l2 held_period_l3 held_period_l4
+ held_tap_l0 held_tap_l1 held_tap_l2 held_tap_l3 held_tap_l4 held_tap_l5
+ live_period_l0 live_period_l1 live_period_l2 live_period_l3 live_period_l4
+ live_tap_l0 live_tap_l1 live_tap_l2 live_tap_l3 live_tap_l4 live_tap_l5
+ d_main_l0 d_main_l1 d_main_l2 f_main_l0 f_main_l1 f_main_l2 d_repl_l0 d_repl_l1 d_repl_l2
+ vpwr vss half_io

* LOCK AND REFERENCE FAULT PINS
xpins logic_lock_flag logic_overflow_h logic_overflow_l logic_short_h logic_short_l lock ref_fault
+ vpwr vss lock_pin
.ends
