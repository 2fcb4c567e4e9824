.subckt estrel_core ckref rst_n ckdll clk_half run bypass repl_en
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
+ vdd vss

* REFERENCE AND BIAS
xrefbuf ckref rst_n run ck ckb clk_half gate_h gate_l vdd vss refbuf
xbias vbn vbp vdd vss bias

* H HALF
* Traces the high phase, and its pick clears the output.
xring_h gate_h repl_en
+ held_period_h0 held_period_h1 held_period_h2 held_period_h3 held_period_h4
+ held_tap_h0 held_tap_h1 held_tap_h2 held_tap_h3 held_tap_h4 held_tap_h5
+ live_period_h0 live_period_h1 live_period_h2 live_period_h3 live_period_h4
+ live_tap_h0 live_tap_h1 live_tap_h2 live_tap_h3 live_tap_h4 live_tap_h5
+ pick_held_h pick_live_h taps_h0 taps_h1 taps_h2 parity_h fired_h
+ count_h0 count_h1 count_h2 count_h3 count_h4 overflow_h posclk_h vbn vbp vdd vss ring_half
xclocks_h posclk_h strobe_h vbn vbp vdd vss half_clocks
xsel_h pick_held_h d_main_h0 d_main_h1 d_main_h2 tap_a_h tap_b_h vbn vbp vdd vss sel
xmix_h tap_a_h tap_b_h f_main_h0 f_main_h1 f_main_h2 path_h vdd vss mix
xrepl1_h ret_h tap0_h ck tdc_h0 tdc_h1 tdc_h2 tdc_h3 tdc_h4 tdc_h5 tdc_h6 tdc_h7 vbn vbp vdd vss repl1_h
xrepl2_h pick_live_h ckb d_repl_h0 d_repl_h1 d_repl_h2 sar_h2 sar_h1 sar_h0 tap0_h ret_h vbn vbp vdd vss repl2_h

* L HALF
* Traces the low phase, and its pick sets the output.
xring_l gate_l repl_en
+ held_period_l0 held_period_l1 held_period_l2 held_period_l3 held_period_l4
+ held_tap_l0 held_tap_l1 held_tap_l2 held_tap_l3 held_tap_l4 held_tap_l5
+ live_period_l0 live_period_l1 live_period_l2 live_period_l3 live_period_l4
+ live_tap_l0 live_tap_l1 live_tap_l2 live_tap_l3 live_tap_l4 live_tap_l5
+ pick_held_l pick_live_l taps_l0 taps_l1 taps_l2 parity_l fired_l
+ count_l0 count_l1 count_l2 count_l3 count_l4 overflow_l posclk_l vbn vbp vdd vss ring_half
xclocks_l posclk_l strobe_l vbn vbp vdd vss half_clocks
xsel_l pick_held_l d_main_l0 d_main_l1 d_main_l2 tap_a_l tap_b_l vbn vbp vdd vss sel
xmix_l tap_a_l tap_b_l f_main_l0 f_main_l1 f_main_l2 path_l vdd vss mix
xrepl1_l ret_l tap0_l ckb tdc_l0 tdc_l1 tdc_l2 tdc_l3 tdc_l4 tdc_l5 tdc_l6 tdc_l7 vbn vbp vdd vss repl1
xrepl2_l pick_live_l ck d_repl_l0 d_repl_l1 d_repl_l2 sar_l2 sar_l1 sar_l0 tap0_l ret_l vbn vbp vdd vss repl2

* COMBINER AND OUTPUT
xcomb path_l path_h comb_out vdd vss comb
xdrv comb_out ck bypass ckdll vdd vss drv

* WIRE LOADS (estimates)
* Lengths from the floorplan (Core nets and timing, Floorplan), at 0.13 fF/um for a minimum
* met1 or met2 wire with one neighbour at minimum space. The live pick is routed to the held pick's length, because any skew
* between the two picks reaches the output in full.
cwire_pick_h pick_held_h vss 9f $ 70 um
cwire_pick_l pick_held_l vss 9f $ 70 um
cwire_live_h pick_live_h vss 9f $ 70 um
cwire_live_l pick_live_l vss 9f $ 70 um
cwire_path_h path_h vss 4f $ 30 um, MIX beside COMB
cwire_path_l path_l vss 4f $ 30 um, MIX beside COMB
cwire_bias_n vbn vss 130f $ 940 um at 1 um wide
cwire_bias_p vbp vss 130f $ 940 um at 1 um wide

* Outputs to the logic, about 150 um from each ring half and 170 um from the replica lines
* (Core nets and timing, Floorplan)
cwire_posclk_h posclk_h vss 20f
cwire_strobe_h strobe_h vss 20f
cwire_taps_h0 taps_h0 vss 20f
cwire_taps_h1 taps_h1 vss 20f
cwire_taps_h2 taps_h2 vss 20f
cwire_parity_h parity_h vss 20f
cwire_count_h0 count_h0 vss 20f
cwire_count_h1 count_h1 vss 20f
cwire_count_h2 count_h2 vss 20f
cwire_count_h3 count_h3 vss 20f
cwire_count_h4 count_h4 vss 20f
cwire_overflow_h overflow_h vss 20f
cwire_fired_h fired_h vss 20f
cwire_tdc_h0 tdc_h0 vss 22f
cwire_tdc_h1 tdc_h1 vss 22f
cwire_tdc_h2 tdc_h2 vss 22f
cwire_tdc_h3 tdc_h3 vss 22f
cwire_tdc_h4 tdc_h4 vss 22f
cwire_tdc_h5 tdc_h5 vss 22f
cwire_tdc_h6 tdc_h6 vss 22f
cwire_tdc_h7 tdc_h7 vss 22f
cwire_sar_h0 sar_h0 vss 22f
cwire_sar_h1 sar_h1 vss 22f
cwire_sar_h2 sar_h2 vss 22f
cwire_posclk_l posclk_l vss 20f
cwire_strobe_l strobe_l vss 20f
cwire_taps_l0 taps_l0 vss 20f
cwire_taps_l1 taps_l1 vss 20f
cwire_taps_l2 taps_l2 vss 20f
cwire_parity_l parity_l vss 20f
cwire_count_l0 count_l0 vss 20f
cwire_count_l1 count_l1 vss 20f
cwire_count_l2 count_l2 vss 20f
cwire_count_l3 count_l3 vss 20f
cwire_count_l4 count_l4 vss 20f
cwire_overflow_l overflow_l vss 20f
cwire_fired_l fired_l vss 20f
cwire_tdc_l0 tdc_l0 vss 22f
cwire_tdc_l1 tdc_l1 vss 22f
cwire_tdc_l2 tdc_l2 vss 22f
cwire_tdc_l3 tdc_l3 vss 22f
cwire_tdc_l4 tdc_l4 vss 22f
cwire_tdc_l5 tdc_l5 vss 22f
cwire_tdc_l6 tdc_l6 vss 22f
cwire_tdc_l7 tdc_l7 vss 22f
cwire_sar_l0 sar_l0 vss 22f
cwire_sar_l1 sar_l1 vss 22f
cwire_sar_l2 sar_l2 vss 22f
.ends
