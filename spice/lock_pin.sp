.subckt lock_pin lock_flag overflow_h overflow_l short_h short_l lock ref_fault vdd vss

* REFERENCE FAULT
* Straight from the overflow latches, so a stopped reference shows without clk_half.
xfault_n overflow_h overflow_l vss vss vdd vdd ref_fault_n sky130_fd_sc_hd__nor2_1
xfault ref_fault_n vss vss vdd vdd ref_fault sky130_fd_sc_hd__inv_2

* LOCK
* CTRL's flag is gated here, outside the clocked logic, so a stopped reference or one too
* fast for CTRL's timing drops lock on its own.
xenable ref_fault short_h short_l vss vss vdd vdd lock_enable sky130_fd_sc_hd__nor3_1
xlock lock_flag lock_enable vss vss vdd vdd lock sky130_fd_sc_hd__and2_2
cw_ref_fault_n ref_fault_n vss 1f $ wire-load estimate
cw_lock_enable lock_enable vss 1f $ wire-load estimate
.ends
