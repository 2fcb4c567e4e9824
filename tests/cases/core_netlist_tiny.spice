* tiny: 3 kit cells, 34 transistors
.subckt tiny clk rst_n d0 q0 vdd vss
Xbuf_clk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_1
Xc0 clk_buf d_n rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
Xc1 d0 vss vss vdd vdd d_n sky130_fd_sc_hd__inv_1
.ends tiny
