.subckt ctrl_io
+ cosim_run cosim_acquire cosim_load cosim_repl_en cosim_bypass cosim_clear cosim_preset
+ cosim_lock_flag cosim_preset_h13 cosim_preset_h12 cosim_preset_h11 cosim_preset_h10
+ cosim_preset_h9 cosim_preset_h8 cosim_preset_h7 cosim_preset_h6 cosim_preset_h5 cosim_preset_h4
+ cosim_preset_h3 cosim_preset_h2 cosim_preset_h1 cosim_preset_h0 cosim_preset_l13 cosim_preset_l12
+ cosim_preset_l11 cosim_preset_l10 cosim_preset_l9 cosim_preset_l8 cosim_preset_l7 cosim_preset_l6
+ cosim_preset_l5 cosim_preset_l4 cosim_preset_l3 cosim_preset_l2 cosim_preset_l1 cosim_preset_l0
+ run acquire load repl_en bypass clear preset preset_h13 preset_h12 preset_h11 preset_h10 preset_h9
+ preset_h8 preset_h7 preset_h6 preset_h5 preset_h4 preset_h3 preset_h2 preset_h1 preset_h0
+ preset_l13 preset_l12 preset_l11 preset_l10 preset_l9 preset_l8 preset_l7 preset_l6 preset_l5
+ preset_l4 preset_l3 preset_l2 preset_l1 preset_l0 ref_fault lock rst_n clk_half valid_h valid_l
+ overflow_h overflow_l short_h short_l slip_h slip_l calfail_h calfail_l sense_rst_n sense_clk_half
+ sense_valid_h sense_valid_l sense_overflow_h sense_overflow_l sense_short_h sense_short_l
+ sense_slip_h sense_slip_l sense_calfail_h sense_calfail_l vdd vss

* CONTROLS TO THE CORE
* run and acquire fan out to both ring halves, their retiming flops and state machines
xrun cosim_run vss vss vdd vdd run sky130_fd_sc_hd__buf_4
xacquire cosim_acquire vss vss vdd vdd acquire sky130_fd_sc_hd__buf_4
xload cosim_load vss vss vdd vdd load sky130_fd_sc_hd__buf_2
xrepl_en cosim_repl_en vss vss vdd vdd repl_en sky130_fd_sc_hd__buf_2
xbypass cosim_bypass vss vss vdd vdd bypass sky130_fd_sc_hd__buf_2
xclear cosim_clear vss vss vdd vdd clear sky130_fd_sc_hd__buf_2
xpreset cosim_preset vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
cwire_run run vss 3f $ wire-load estimate
cwire_acquire acquire vss 3f $ wire-load estimate
cwire_load load vss 3f $ wire-load estimate
cwire_repl_en repl_en vss 3f $ wire-load estimate
cwire_bypass bypass vss 3f $ wire-load estimate
cwire_clear clear vss 3f $ wire-load estimate
cwire_preset preset vss 3f $ wire-load estimate

* PRESET WORDS
* static between writes, so the smallest buffer serves
xpreset_h13 cosim_preset_h13 vss vss vdd vdd preset_h13 sky130_fd_sc_hd__buf_1
xpreset_h12 cosim_preset_h12 vss vss vdd vdd preset_h12 sky130_fd_sc_hd__buf_1
xpreset_h11 cosim_preset_h11 vss vss vdd vdd preset_h11 sky130_fd_sc_hd__buf_1
xpreset_h10 cosim_preset_h10 vss vss vdd vdd preset_h10 sky130_fd_sc_hd__buf_1
xpreset_h9 cosim_preset_h9 vss vss vdd vdd preset_h9 sky130_fd_sc_hd__buf_1
xpreset_h8 cosim_preset_h8 vss vss vdd vdd preset_h8 sky130_fd_sc_hd__buf_1
xpreset_h7 cosim_preset_h7 vss vss vdd vdd preset_h7 sky130_fd_sc_hd__buf_1
xpreset_h6 cosim_preset_h6 vss vss vdd vdd preset_h6 sky130_fd_sc_hd__buf_1
xpreset_h5 cosim_preset_h5 vss vss vdd vdd preset_h5 sky130_fd_sc_hd__buf_1
xpreset_h4 cosim_preset_h4 vss vss vdd vdd preset_h4 sky130_fd_sc_hd__buf_1
xpreset_h3 cosim_preset_h3 vss vss vdd vdd preset_h3 sky130_fd_sc_hd__buf_1
xpreset_h2 cosim_preset_h2 vss vss vdd vdd preset_h2 sky130_fd_sc_hd__buf_1
xpreset_h1 cosim_preset_h1 vss vss vdd vdd preset_h1 sky130_fd_sc_hd__buf_1
xpreset_h0 cosim_preset_h0 vss vss vdd vdd preset_h0 sky130_fd_sc_hd__buf_1
xpreset_l13 cosim_preset_l13 vss vss vdd vdd preset_l13 sky130_fd_sc_hd__buf_1
xpreset_l12 cosim_preset_l12 vss vss vdd vdd preset_l12 sky130_fd_sc_hd__buf_1
xpreset_l11 cosim_preset_l11 vss vss vdd vdd preset_l11 sky130_fd_sc_hd__buf_1
xpreset_l10 cosim_preset_l10 vss vss vdd vdd preset_l10 sky130_fd_sc_hd__buf_1
xpreset_l9 cosim_preset_l9 vss vss vdd vdd preset_l9 sky130_fd_sc_hd__buf_1
xpreset_l8 cosim_preset_l8 vss vss vdd vdd preset_l8 sky130_fd_sc_hd__buf_1
xpreset_l7 cosim_preset_l7 vss vss vdd vdd preset_l7 sky130_fd_sc_hd__buf_1
xpreset_l6 cosim_preset_l6 vss vss vdd vdd preset_l6 sky130_fd_sc_hd__buf_1
xpreset_l5 cosim_preset_l5 vss vss vdd vdd preset_l5 sky130_fd_sc_hd__buf_1
xpreset_l4 cosim_preset_l4 vss vss vdd vdd preset_l4 sky130_fd_sc_hd__buf_1
xpreset_l3 cosim_preset_l3 vss vss vdd vdd preset_l3 sky130_fd_sc_hd__buf_1
xpreset_l2 cosim_preset_l2 vss vss vdd vdd preset_l2 sky130_fd_sc_hd__buf_1
xpreset_l1 cosim_preset_l1 vss vss vdd vdd preset_l1 sky130_fd_sc_hd__buf_1
xpreset_l0 cosim_preset_l0 vss vss vdd vdd preset_l0 sky130_fd_sc_hd__buf_1
cwire_preset_h13 preset_h13 vss 2f $ wire-load estimate
cwire_preset_h12 preset_h12 vss 2f $ wire-load estimate
cwire_preset_h11 preset_h11 vss 2f $ wire-load estimate
cwire_preset_h10 preset_h10 vss 2f $ wire-load estimate
cwire_preset_h9 preset_h9 vss 2f $ wire-load estimate
cwire_preset_h8 preset_h8 vss 2f $ wire-load estimate
cwire_preset_h7 preset_h7 vss 2f $ wire-load estimate
cwire_preset_h6 preset_h6 vss 2f $ wire-load estimate
cwire_preset_h5 preset_h5 vss 2f $ wire-load estimate
cwire_preset_h4 preset_h4 vss 2f $ wire-load estimate
cwire_preset_h3 preset_h3 vss 2f $ wire-load estimate
cwire_preset_h2 preset_h2 vss 2f $ wire-load estimate
cwire_preset_h1 preset_h1 vss 2f $ wire-load estimate
cwire_preset_h0 preset_h0 vss 2f $ wire-load estimate
cwire_preset_l13 preset_l13 vss 2f $ wire-load estimate
cwire_preset_l12 preset_l12 vss 2f $ wire-load estimate
cwire_preset_l11 preset_l11 vss 2f $ wire-load estimate
cwire_preset_l10 preset_l10 vss 2f $ wire-load estimate
cwire_preset_l9 preset_l9 vss 2f $ wire-load estimate
cwire_preset_l8 preset_l8 vss 2f $ wire-load estimate
cwire_preset_l7 preset_l7 vss 2f $ wire-load estimate
cwire_preset_l6 preset_l6 vss 2f $ wire-load estimate
cwire_preset_l5 preset_l5 vss 2f $ wire-load estimate
cwire_preset_l4 preset_l4 vss 2f $ wire-load estimate
cwire_preset_l3 preset_l3 vss 2f $ wire-load estimate
cwire_preset_l2 preset_l2 vss 2f $ wire-load estimate
cwire_preset_l1 preset_l1 vss 2f $ wire-load estimate
cwire_preset_l0 preset_l0 vss 2f $ wire-load estimate

* LOCK PIN
* The flag is gated here by ref_fault and the short latches, outside the clocked logic, so a
* stopped reference, or one too fast for CTRL's timing, drops lock without clk_half.
xlock_enable ref_fault short_h short_l vss vss vdd vdd lock_enable sky130_fd_sc_hd__nor3_1
xlock cosim_lock_flag lock_enable vss vss vdd vdd lock sky130_fd_sc_hd__and2_2
cwire_ref_fault ref_fault vss 2f $ wire-load estimate

* CTRL INPUT PINS
* one flop D pin of load each, as the synthesized block presents
xsense_rst_n rst_n vss vss vdd vdd sense_rst_n sky130_fd_sc_hd__buf_1
xsense_clk_half clk_half vss vss vdd vdd sense_clk_half sky130_fd_sc_hd__buf_1
xsense_valid_h valid_h vss vss vdd vdd sense_valid_h sky130_fd_sc_hd__buf_1
xsense_valid_l valid_l vss vss vdd vdd sense_valid_l sky130_fd_sc_hd__buf_1
xsense_overflow_h overflow_h vss vss vdd vdd sense_overflow_h sky130_fd_sc_hd__buf_1
xsense_overflow_l overflow_l vss vss vdd vdd sense_overflow_l sky130_fd_sc_hd__buf_1
xsense_short_h short_h vss vss vdd vdd sense_short_h sky130_fd_sc_hd__buf_1
xsense_short_l short_l vss vss vdd vdd sense_short_l sky130_fd_sc_hd__buf_1
xsense_slip_h slip_h vss vss vdd vdd sense_slip_h sky130_fd_sc_hd__buf_1
xsense_slip_l slip_l vss vss vdd vdd sense_slip_l sky130_fd_sc_hd__buf_1
xsense_calfail_h calfail_h vss vss vdd vdd sense_calfail_h sky130_fd_sc_hd__buf_1
xsense_calfail_l calfail_l vss vss vdd vdd sense_calfail_l sky130_fd_sc_hd__buf_1
cwire_rst_n rst_n vss 2f $ wire-load estimate
cwire_clk_half clk_half vss 2f $ wire-load estimate
cwire_valid_h valid_h vss 2f $ wire-load estimate
cwire_valid_l valid_l vss 2f $ wire-load estimate
cwire_overflow_h overflow_h vss 2f $ wire-load estimate
cwire_overflow_l overflow_l vss 2f $ wire-load estimate
cwire_short_h short_h vss 2f $ wire-load estimate
cwire_short_l short_l vss 2f $ wire-load estimate
cwire_slip_h slip_h vss 2f $ wire-load estimate
cwire_slip_l slip_l vss 2f $ wire-load estimate
cwire_calfail_h calfail_h vss 2f $ wire-load estimate
cwire_calfail_l calfail_l vss 2f $ wire-load estimate
.ends
