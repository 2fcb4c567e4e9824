CTRL through d_cosim at 200 MHz with stand-in valid flags and a slip
.include $ROOT/spice/ctrl_io.sp
.param period=5n

vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE AND DIVIDER
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
rref ref_source ckref 50
xckb ckref vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
xck ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_2
xdivide ck clk_half_n vss vss vdd vdd clk_half clk_half_n sky130_fd_sc_hd__dfxbp_1
vreset reset_source 0 pwl(0 0 15n 0 15.05n {vdd})
rreset reset_source rst_n 50

* STAND-IN VALID FLAGS
* valid rises two (H) and three (L) ck falls after acquire ends, and acquire clears it
xacquire_n acquire vss vss vdd vdd acquire_n sky130_fd_sc_hd__inv_1
xvalid_h1 ckb run acquire_n vss vss vdd vdd valid_h1 sky130_fd_sc_hd__dfrtp_1
xvalid_h2 ckb valid_h1 acquire_n vss vss vdd vdd valid_h sky130_fd_sc_hd__dfrtp_1
xvalid_l1 ckb run acquire_n vss vss vdd vdd valid_l1 sky130_fd_sc_hd__dfrtp_1
xvalid_l2 ckb valid_l1 acquire_n vss vss vdd vdd valid_l2 sky130_fd_sc_hd__dfrtp_1
xvalid_l3 ckb valid_l2 acquire_n vss vss vdd vdd valid_l sky130_fd_sc_hd__dfrtp_1

* STAND-IN SLIP LATCH
* set once at 732 ns, while locked, and cleared by CTRL
xclear_n clear vss vss vdd vdd clear_n sky130_fd_sc_hd__inv_1
vslip slip_source 0 pwl(0 0 732n 0 732.05n {vdd} 733n {vdd} 733.05n 0)
rslip slip_source slip_event 50
xslip slip_event vdd clear_n vss vss vdd vdd slip_h sky130_fd_sc_hd__dfrtp_1

* CTRL
* The host's script writes en with mode track on clk_half edge 51, the first that CTRL takes after its
* start-up hold-off, and disables on edge 88.
xio cosim_run cosim_acquire cosim_load cosim_repl_en cosim_bypass cosim_clear cosim_preset
+ cosim_lock_flag cosim_preset_h13 cosim_preset_h12 cosim_preset_h11 cosim_preset_h10
+ cosim_preset_h9 cosim_preset_h8 cosim_preset_h7 cosim_preset_h6 cosim_preset_h5 cosim_preset_h4
+ cosim_preset_h3 cosim_preset_h2 cosim_preset_h1 cosim_preset_h0 cosim_preset_l13 cosim_preset_l12
+ cosim_preset_l11 cosim_preset_l10 cosim_preset_l9 cosim_preset_l8 cosim_preset_l7 cosim_preset_l6
+ cosim_preset_l5 cosim_preset_l4 cosim_preset_l3 cosim_preset_l2 cosim_preset_l1 cosim_preset_l0
+ run acquire load repl_en bypass clear preset preset_h13 preset_h12 preset_h11 preset_h10 preset_h9
+ preset_h8 preset_h7 preset_h6 preset_h5 preset_h4 preset_h3 preset_h2 preset_h1 preset_h0
+ preset_l13 preset_l12 preset_l11 preset_l10 preset_l9 preset_l8 preset_l7 preset_l6 preset_l5
+ preset_l4 preset_l3 preset_l2 preset_l1 preset_l0 vss lock rst_n clk_half valid_h valid_l
+ vss vss vss vss slip_h vss vss vss sense_rst_n sense_clk_half
+ sense_valid_h sense_valid_l sense_overflow_h sense_overflow_l sense_short_h sense_short_l
+ sense_slip_h sense_slip_l sense_calfail_h sense_calfail_l vdd vss ctrl_io
clock lock 0 20f

aadc [sense_clk_half sense_rst_n sense_valid_h sense_valid_l sense_overflow_h sense_overflow_l
+ sense_short_h sense_short_l sense_slip_h sense_slip_l sense_calfail_h sense_calfail_l]
+ [d_clk_half d_rst_n d_valid_h d_valid_l d_overflow_h d_overflow_l d_short_h d_short_l d_slip_h d_slip_l
+ d_calfail_h d_calfail_l] cosim_in
actrl [d_clk_half d_rst_n d_valid_h d_valid_l d_overflow_h d_overflow_l d_short_h d_short_l d_slip_h
+ d_slip_l d_calfail_h d_calfail_l]
+ [d_run d_acquire d_load d_repl_en d_bypass d_clear d_preset d_lock_flag
+ d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0
+ d_pl13 d_pl12 d_pl11 d_pl10 d_pl9 d_pl8 d_pl7 d_pl6 d_pl5 d_pl4 d_pl3 d_pl2 d_pl1 d_pl0] ctrl_sim
adac [d_run d_acquire d_load d_repl_en d_bypass d_clear d_preset d_lock_flag
+ d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0
+ d_pl13 d_pl12 d_pl11 d_pl10 d_pl9 d_pl8 d_pl7 d_pl6 d_pl5 d_pl4 d_pl3 d_pl2 d_pl1 d_pl0]
+ [cosim_run cosim_acquire cosim_load cosim_repl_en cosim_bypass cosim_clear cosim_preset cosim_lock_flag
+ cosim_preset_h13 cosim_preset_h12 cosim_preset_h11 cosim_preset_h10 cosim_preset_h9 cosim_preset_h8
+ cosim_preset_h7 cosim_preset_h6 cosim_preset_h5 cosim_preset_h4 cosim_preset_h3 cosim_preset_h2
+ cosim_preset_h1 cosim_preset_h0 cosim_preset_l13 cosim_preset_l12 cosim_preset_l11 cosim_preset_l10
+ cosim_preset_l9 cosim_preset_l8 cosim_preset_l7 cosim_preset_l6 cosim_preset_l5 cosim_preset_l4
+ cosim_preset_l3 cosim_preset_l2 cosim_preset_l1 cosim_preset_l0] cosim_out

* d_cosim's own output delay stands for CTRL's clock insertion and clock-to-output time. The input
* bridge has one threshold because Verilog takes 0 to x as a rising edge, so a band of unknown between
* two thresholds would clock CTRL twice.
.model cosim_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model cosim_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model ctrl_sim d_cosim delay=300p simulation="ivlng" sim_args=["$ROOT/build/cosim/estrel_ctrl_cosim.vvp"]

.options method=trap
.tran 10p 930n 0 50p

.control
set num_threads=1
run

* ENABLE
meas tran t_reset when v(rst_n)=0.9 rise=1
meas tran t_run when v(run)=0.9 rise=1
meas tran t_next_edge when v(clk_half)=0.9 rise=1 td=t_run
meas tran t_first_edge when v(clk_half)=0.9 rise=1 td=t_reset
let t_write_edge = t_next_edge - 2*5n
let run_delay_ps = (t_run - t_write_edge)*1e12
let write_edge = (t_write_edge - t_first_edge)/10n + 1
echo "run_delay_ps = $&run_delay_ps"
echo "write_edge = $&write_edge"

* LOCK AND BYPASS
meas tran t_lock when v(lock)=0.9 rise=1
let lock_ref_cycles = (t_lock - t_run)/5n
echo "lock_ref_cycles = $&lock_ref_cycles"
meas tran t_bypass_low when v(bypass)=0.9 fall=1
let bypass_ref_cycles = (t_bypass_low - t_run)/5n
echo "bypass_ref_cycles = $&bypass_ref_cycles"

* SLIP AND RELOCK
meas tran t_slip_drop when v(lock)=0.9 fall=1
meas tran t_relock when v(lock)=0.9 rise=2
let relock_ref_cycles = (t_relock - t_slip_drop)/5n
echo "relock_ref_cycles = $&relock_ref_cycles"

* TRACK REFRESH
meas tran t_load1 when v(load)=0.9 rise=1
meas tran t_load2 when v(load)=0.9 rise=2
let load_spacing_ref_cycles = (t_load2 - t_load1)/5n
echo "load_spacing_ref_cycles = $&load_spacing_ref_cycles"

* DISABLE
* run falls one clk_half edge after the write that clears en
meas tran t_run_off when v(run)=0.9 fall=1
let run_off_edge = (t_run_off - (t_run - t_write_edge) - t_first_edge)/10n + 1
echo "run_off_edge = $&run_off_edge"
.endc
.end
