Estrel loop: the whole DLL at 200 MHz, analog blocks on transistors, logic by d_cosim
.include $ROOT/spice/estrel.sp
.include $ROOT/spice/estrel_core.sp
.include $ROOT/spice/lock_pin.sp
.include $ROOT/spice/refbuf.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/ring_half.sp
.include $ROOT/spice/half_clocks.sp
.include $ROOT/spice/sel.sp
.include $ROOT/spice/mix.sp
.include $ROOT/spice/comb.sp
.include $ROOT/spice/drv.sp
.include $ROOT/spice/tdc.sp
.include $ROOT/spice/repl1.sp
.include $ROOT/spice/tdu.sp
.include $ROOT/spice/bbpd.sp
.include $ROOT/spice/repl2.sp
.include $ROOT/spice/half_io.sp
.param period=5n
.param stop_time=103n

* SUPPLY AND START STATE
* The run starts from a powered DLL held in reset, every node at 0 V (uic) but the supply and
* BIAS, which starts at its operating point of the corner (a bias-only operating point at tt,
* ss and ff). The core supply starts charged, or the step through BIAS's decoupling would throw
* vbp above the rail and switch BIAS off.
* KLU cannot find the whole deck's operating point once d_cosim is in it, and BIAS alone
* takes 25 to 60 ns to start with every starved stage on it.
* The starving pfets' drains start at the supply too (build/loop_ic.sp, written by
* bench/loop_ic.py). From 0 V they would kick vbp up by 130 mV through the gates of some 220
* stages, and BIAS would take over 100 ns to work it off, through the whole acquisition.
.include $ROOT/build/loop_ic.sp
vdd vdd 0 {vdd}
.ic v(vdd_core)={vdd}
.ic v(xdll.xcore.vbn)={vdd < 1.75 ? 0.9486 : (vdd > 1.85 ? 1.1809 : 1.0058)}
.ic v(xdll.xcore.vbp)={vdd < 1.75 ? 0.3643 : (vdd > 1.85 ? 0.4842 : 0.4449)}
.ic v(xdll.xcore.xbias.vbc)={vdd < 1.75 ? 0.8947 : (vdd > 1.85 ? 1.1883 : 0.9679)}
.ic v(xdll.xcore.xbias.x)={vdd < 1.75 ? 0.3930 : (vdd > 1.85 ? 0.5651 : 0.5003)}
.ic v(xdll.xcore.xbias.rs)={vdd < 1.75 ? 0.0986 : (vdd > 1.85 ? 0.2752 : 0.1559)}
vss vss 0 0

* REFERENCE
* 50 ohm source with 50 ps edges, 50% duty, and an estimated pad and wire load at the pin
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
rref ref_source ckref 50
cpad ckref vss 20f

* RESET
vreset reset_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
rreset reset_source rst_n 50

* DLL
xdll ckref rst_n ckdll clk_half lock ref_fault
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
+ vdd_core vss estrel
cload ckdll vss 50f
clock lock vss 20f
cref_fault ref_fault vss 20f

* CORE SUPPLY
* ngspice turns a node named like a parameter (vdd) into that parameter's value in an instance
* line of about 90 nodes or more, so the DLL takes its supply through a 0 V source.
vcore vdd vdd_core 0

* LOGIC
* CTRL with its scripted host and both halves' logic run as RTL in one Icarus process. The host
* writes CTRL with en and mode track on the first clk_half edge that CTRL accepts, the third after reset.
aadc [clk_half rst_n
+ posclk_h strobe_h taps_h2 taps_h1 taps_h0 parity_h count_h4 count_h3 count_h2 count_h1 count_h0
+ overflow_h fired_h tdc_h7 tdc_h6 tdc_h5 tdc_h4 tdc_h3 tdc_h2 tdc_h1 tdc_h0 sar_h2 sar_h1 sar_h0
+ posclk_l strobe_l taps_l2 taps_l1 taps_l0 parity_l count_l4 count_l3 count_l2 count_l1 count_l0
+ overflow_l fired_l tdc_l7 tdc_l6 tdc_l5 tdc_l4 tdc_l3 tdc_l2 tdc_l1 tdc_l0 sar_l2 sar_l1 sar_l0]
+ [d_clk_half d_rst_n
+ d_posclk_h d_strobe_h d_taps_h2 d_taps_h1 d_taps_h0 d_parity_h d_count_h4 d_count_h3 d_count_h2 d_count_h1 d_count_h0
+ d_overflow_h d_fired_h d_tdc_h7 d_tdc_h6 d_tdc_h5 d_tdc_h4 d_tdc_h3 d_tdc_h2 d_tdc_h1 d_tdc_h0 d_sar_h2 d_sar_h1 d_sar_h0
+ d_posclk_l d_strobe_l d_taps_l2 d_taps_l1 d_taps_l0 d_parity_l d_count_l4 d_count_l3 d_count_l2 d_count_l1 d_count_l0
+ d_overflow_l d_fired_l d_tdc_l7 d_tdc_l6 d_tdc_l5 d_tdc_l4 d_tdc_l3 d_tdc_l2 d_tdc_l1 d_tdc_l0 d_sar_l2 d_sar_l1 d_sar_l0]
+ logic_in
alogic [d_clk_half d_rst_n
+ d_posclk_h d_strobe_h d_taps_h2 d_taps_h1 d_taps_h0 d_parity_h d_count_h4 d_count_h3 d_count_h2 d_count_h1 d_count_h0
+ d_overflow_h d_fired_h d_tdc_h7 d_tdc_h6 d_tdc_h5 d_tdc_h4 d_tdc_h3 d_tdc_h2 d_tdc_h1 d_tdc_h0 d_sar_h2 d_sar_h1 d_sar_h0
+ d_posclk_l d_strobe_l d_taps_l2 d_taps_l1 d_taps_l0 d_parity_l d_count_l4 d_count_l3 d_count_l2 d_count_l1 d_count_l0
+ d_overflow_l d_fired_l d_tdc_l7 d_tdc_l6 d_tdc_l5 d_tdc_l4 d_tdc_l3 d_tdc_l2 d_tdc_l1 d_tdc_l0 d_sar_l2 d_sar_l1 d_sar_l0]
+ [o_run o_acquire o_load o_repl_en o_bypass o_clear o_preset o_lock_flag
+ o_hp_h4 o_hp_h3 o_hp_h2 o_hp_h1 o_hp_h0 o_ht_h5 o_ht_h4 o_ht_h3 o_ht_h2 o_ht_h1 o_ht_h0
+ o_lp_h4 o_lp_h3 o_lp_h2 o_lp_h1 o_lp_h0 o_lt_h5 o_lt_h4 o_lt_h3 o_lt_h2 o_lt_h1 o_lt_h0
+ o_dm_h2 o_dm_h1 o_dm_h0 o_fm_h2 o_fm_h1 o_fm_h0
+ o_dr_h2 o_dr_h1 o_dr_h0 o_valid_h o_short_h o_slip_h o_overflow_h o_calfail_h
+ o_hp_l4 o_hp_l3 o_hp_l2 o_hp_l1 o_hp_l0 o_ht_l5 o_ht_l4 o_ht_l3 o_ht_l2 o_ht_l1 o_ht_l0
+ o_lp_l4 o_lp_l3 o_lp_l2 o_lp_l1 o_lp_l0 o_lt_l5 o_lt_l4 o_lt_l3 o_lt_l2 o_lt_l1 o_lt_l0
+ o_dm_l2 o_dm_l1 o_dm_l0 o_fm_l2 o_fm_l1 o_fm_l0
+ o_dr_l2 o_dr_l1 o_dr_l0 o_valid_l o_short_l o_slip_l o_overflow_l o_calfail_l]
+ logic_model
* CLOCK-TO-OUTPUT TIMES
* Each group of logic outputs takes the latest clock-to-output time that STA gives for it at the
* run's corner (flow/core/cosim_delay.txt, latest figures), as the co-simulation's own 120 ps plus
* a digital buffer of the rest. tests/test_loop_delays.py holds the sums equal to the table. The
* three corners differ in supply. d_buffer takes one bit an instance.
arun o_run q_run delay_ctrl
arepl_en o_repl_en q_repl_en delay_ctrl
alock_flag o_lock_flag q_lock_flag delay_bypass
abypass o_bypass q_bypass delay_bypass
ahp_h4 o_hp_h4 q_hp_h4 delay_bank
ahp_h3 o_hp_h3 q_hp_h3 delay_bank
ahp_h2 o_hp_h2 q_hp_h2 delay_bank
ahp_h1 o_hp_h1 q_hp_h1 delay_bank
ahp_h0 o_hp_h0 q_hp_h0 delay_bank
aht_h5 o_ht_h5 q_ht_h5 delay_bank
aht_h4 o_ht_h4 q_ht_h4 delay_bank
aht_h3 o_ht_h3 q_ht_h3 delay_bank
aht_h2 o_ht_h2 q_ht_h2 delay_bank
aht_h1 o_ht_h1 q_ht_h1 delay_bank
aht_h0 o_ht_h0 q_ht_h0 delay_bank
adm_h2 o_dm_h2 q_dm_h2 delay_bank
adm_h1 o_dm_h1 q_dm_h1 delay_bank
adm_h0 o_dm_h0 q_dm_h0 delay_bank
afm_h2 o_fm_h2 q_fm_h2 delay_bank
afm_h1 o_fm_h1 q_fm_h1 delay_bank
afm_h0 o_fm_h0 q_fm_h0 delay_bank
alp_h4 o_lp_h4 q_lp_h4 delay_live
alp_h3 o_lp_h3 q_lp_h3 delay_live
alp_h2 o_lp_h2 q_lp_h2 delay_live
alp_h1 o_lp_h1 q_lp_h1 delay_live
alp_h0 o_lp_h0 q_lp_h0 delay_live
alt_h5 o_lt_h5 q_lt_h5 delay_live
alt_h4 o_lt_h4 q_lt_h4 delay_live
alt_h3 o_lt_h3 q_lt_h3 delay_live
alt_h2 o_lt_h2 q_lt_h2 delay_live
alt_h1 o_lt_h1 q_lt_h1 delay_live
alt_h0 o_lt_h0 q_lt_h0 delay_live
adr_h2 o_dr_h2 q_dr_h2 delay_repl
adr_h1 o_dr_h1 q_dr_h1 delay_repl
adr_h0 o_dr_h0 q_dr_h0 delay_repl
avalid_h o_valid_h q_valid_h delay_flags
ashort_h o_short_h q_short_h delay_flags
aoverflow_h o_overflow_h q_overflow_h delay_flags
ahp_l4 o_hp_l4 q_hp_l4 delay_bank
ahp_l3 o_hp_l3 q_hp_l3 delay_bank
ahp_l2 o_hp_l2 q_hp_l2 delay_bank
ahp_l1 o_hp_l1 q_hp_l1 delay_bank
ahp_l0 o_hp_l0 q_hp_l0 delay_bank
aht_l5 o_ht_l5 q_ht_l5 delay_bank
aht_l4 o_ht_l4 q_ht_l4 delay_bank
aht_l3 o_ht_l3 q_ht_l3 delay_bank
aht_l2 o_ht_l2 q_ht_l2 delay_bank
aht_l1 o_ht_l1 q_ht_l1 delay_bank
aht_l0 o_ht_l0 q_ht_l0 delay_bank
adm_l2 o_dm_l2 q_dm_l2 delay_bank
adm_l1 o_dm_l1 q_dm_l1 delay_bank
adm_l0 o_dm_l0 q_dm_l0 delay_bank
afm_l2 o_fm_l2 q_fm_l2 delay_bank
afm_l1 o_fm_l1 q_fm_l1 delay_bank
afm_l0 o_fm_l0 q_fm_l0 delay_bank
alp_l4 o_lp_l4 q_lp_l4 delay_live
alp_l3 o_lp_l3 q_lp_l3 delay_live
alp_l2 o_lp_l2 q_lp_l2 delay_live
alp_l1 o_lp_l1 q_lp_l1 delay_live
alp_l0 o_lp_l0 q_lp_l0 delay_live
alt_l5 o_lt_l5 q_lt_l5 delay_live
alt_l4 o_lt_l4 q_lt_l4 delay_live
alt_l3 o_lt_l3 q_lt_l3 delay_live
alt_l2 o_lt_l2 q_lt_l2 delay_live
alt_l1 o_lt_l1 q_lt_l1 delay_live
alt_l0 o_lt_l0 q_lt_l0 delay_live
adr_l2 o_dr_l2 q_dr_l2 delay_repl
adr_l1 o_dr_l1 q_dr_l1 delay_repl
adr_l0 o_dr_l0 q_dr_l0 delay_repl
avalid_l o_valid_l q_valid_l delay_flags
ashort_l o_short_l q_short_l delay_flags
aoverflow_l o_overflow_l q_overflow_l delay_flags
.model delay_live d_buffer(rise_delay={vdd < 1.75 ? 0.726n : (vdd > 1.85 ? 0.163n : 0.294n)}
+ fall_delay={vdd < 1.75 ? 0.726n : (vdd > 1.85 ? 0.163n : 0.294n)})
.model delay_repl d_buffer(rise_delay={vdd < 1.75 ? 1.557n : (vdd > 1.85 ? 0.409n : 0.673n)}
+ fall_delay={vdd < 1.75 ? 1.557n : (vdd > 1.85 ? 0.409n : 0.673n)})
.model delay_flags d_buffer(rise_delay={vdd < 1.75 ? 1.642n : (vdd > 1.85 ? 0.438n : 0.719n)}
+ fall_delay={vdd < 1.75 ? 1.642n : (vdd > 1.85 ? 0.438n : 0.719n)})
.model delay_bank d_buffer(rise_delay={vdd < 1.75 ? 0.697n : (vdd > 1.85 ? 0.146n : 0.274n)}
+ fall_delay={vdd < 1.75 ? 0.697n : (vdd > 1.85 ? 0.146n : 0.274n)})
.model delay_ctrl d_buffer(rise_delay={vdd < 1.75 ? 1.267n : (vdd > 1.85 ? 0.316n : 0.536n)}
+ fall_delay={vdd < 1.75 ? 1.267n : (vdd > 1.85 ? 0.316n : 0.536n)})
.model delay_bypass d_buffer(rise_delay={vdd < 1.75 ? 1.978n : (vdd > 1.85 ? 0.432n : 0.768n)}
+ fall_delay={vdd < 1.75 ? 1.978n : (vdd > 1.85 ? 0.432n : 0.768n)})

adac [q_run q_bypass q_repl_en q_lock_flag
+ q_hp_h4 q_hp_h3 q_hp_h2 q_hp_h1 q_hp_h0 q_ht_h5 q_ht_h4 q_ht_h3 q_ht_h2 q_ht_h1 q_ht_h0
+ q_lp_h4 q_lp_h3 q_lp_h2 q_lp_h1 q_lp_h0 q_lt_h5 q_lt_h4 q_lt_h3 q_lt_h2 q_lt_h1 q_lt_h0
+ q_dm_h2 q_dm_h1 q_dm_h0 q_fm_h2 q_fm_h1 q_fm_h0 q_dr_h2 q_dr_h1 q_dr_h0 q_valid_h q_short_h q_overflow_h
+ q_hp_l4 q_hp_l3 q_hp_l2 q_hp_l1 q_hp_l0 q_ht_l5 q_ht_l4 q_ht_l3 q_ht_l2 q_ht_l1 q_ht_l0
+ q_lp_l4 q_lp_l3 q_lp_l2 q_lp_l1 q_lp_l0 q_lt_l5 q_lt_l4 q_lt_l3 q_lt_l2 q_lt_l1 q_lt_l0
+ q_dm_l2 q_dm_l1 q_dm_l0 q_fm_l2 q_fm_l1 q_fm_l0 q_dr_l2 q_dr_l1 q_dr_l0 q_valid_l q_short_l q_overflow_l]
+ [logic_run logic_bypass logic_repl_en logic_lock_flag
+ logic_held_period_h4 logic_held_period_h3 logic_held_period_h2 logic_held_period_h1 logic_held_period_h0
+ logic_held_tap_h5 logic_held_tap_h4 logic_held_tap_h3 logic_held_tap_h2 logic_held_tap_h1 logic_held_tap_h0
+ logic_live_period_h4 logic_live_period_h3 logic_live_period_h2 logic_live_period_h1 logic_live_period_h0
+ logic_live_tap_h5 logic_live_tap_h4 logic_live_tap_h3 logic_live_tap_h2 logic_live_tap_h1 logic_live_tap_h0
+ logic_d_main_h2 logic_d_main_h1 logic_d_main_h0 logic_f_main_h2 logic_f_main_h1 logic_f_main_h0
+ logic_d_repl_h2 logic_d_repl_h1 logic_d_repl_h0 valid_h logic_short_h logic_overflow_h
+ logic_held_period_l4 logic_held_period_l3 logic_held_period_l2 logic_held_period_l1 logic_held_period_l0
+ logic_held_tap_l5 logic_held_tap_l4 logic_held_tap_l3 logic_held_tap_l2 logic_held_tap_l1 logic_held_tap_l0
+ logic_live_period_l4 logic_live_period_l3 logic_live_period_l2 logic_live_period_l1 logic_live_period_l0
+ logic_live_tap_l5 logic_live_tap_l4 logic_live_tap_l3 logic_live_tap_l2 logic_live_tap_l1 logic_live_tap_l0
+ logic_d_main_l2 logic_d_main_l1 logic_d_main_l0 logic_f_main_l2 logic_f_main_l1 logic_f_main_l0
+ logic_d_repl_l2 logic_d_repl_l1 logic_d_repl_l0 valid_l logic_short_l logic_overflow_l]
+ logic_out

* A single input threshold, because Verilog takes 0 to x as a rising edge.
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
* d_cosim cannot take back a step that the logic has already run, so its output delay is longer
* than the largest time step (100 ps). Output then never cuts the analog step short, and a step
* rejected after such a cut can no longer send the logic back in time.
.model logic_model d_cosim delay=120p simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/loop_logic_cosim.vvp"]

.options method=trap
* XSPICE elements cut trtol to 1 unless xtrtol keeps it at the usual 7. bypass skips the model
* evaluation of a device whose terminals have not moved beyond the tolerances, which most of the
* deck's idle stages are at any time point: the run at tt fell from 1,002 to 619 s.
.options xtrtol=7 klu bypass=1
.tran 5p {stop_time} 0 100p uic
.save v(ckref) v(ckdll) v(lock) i(vdd) v(vdd) v(xdll.run) v(clk_half) v(posclk_h) v(posclk_l) v(valid_h) v(valid_l) v(xdll.bypass)
* for reading the lock transient
.save v(xdll.xcore.pick_held_h) v(xdll.xcore.pick_held_l) v(xdll.xcore.pick_live_h) v(xdll.xcore.pick_live_l) v(xdll.xcore.path_h) v(xdll.xcore.path_l) v(xdll.xcore.gate_h) v(xdll.xcore.gate_l) v(logic_lock_flag) v(logic_short_h) v(logic_short_l) v(logic_overflow_h) v(logic_overflow_l) v(logic_repl_en) v(strobe_h) v(strobe_l)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata loop_wave.txt v(ckref) v(ckdll) v(lock) i(vdd) v(vdd) v(xdll.run) v(clk_half) v(posclk_h) v(posclk_l) v(valid_h) v(valid_l) v(xdll.bypass)
wrdata loop_detail.txt v(xdll.xcore.pick_held_h) v(xdll.xcore.pick_held_l) v(xdll.xcore.pick_live_h) v(xdll.xcore.pick_live_l) v(xdll.xcore.path_h) v(xdll.xcore.path_l) v(xdll.xcore.gate_h) v(xdll.xcore.gate_l) v(logic_lock_flag) v(logic_short_h) v(logic_short_l) v(logic_overflow_h) v(logic_overflow_l) v(logic_repl_en) v(strobe_h) v(strobe_l)

* ENABLE EDGE
* run follows the clk_half edge that writes en by the logic's output delay, so the enabling edge
* is the last clk_half rise in the 4 ns before run rises. The search skips the supply ramp, and
* a run that never rises fails the measure and with it the run.
meas tran t_run when v(xdll.run)=0.9 rise=1 td=5n
let t_look = t_run - 4n
meas tran t_enable when v(clk_half)=0.9 rise=1 td=$&t_look
shell python3 $ROOT/bench/loop_figures.py loop_wave.txt --enable-time $&t_enable --cycles 16 --ckref "v(ckref)" --ckdll "v(ckdll)" --lock "v(lock)" --current "i(vdd)" --vdd-column "v(vdd)"
.endc
.end
