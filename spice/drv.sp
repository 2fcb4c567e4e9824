.subckt drv comb_in ck bypass ckdll vdd vss

* BYPASS RETIME
* The select is taken on ck falling, so the multiplexer only switches while ck and the combiner are low.
xckn ck vss vss vdd vdd ckn sky130_fd_sc_hd__inv_1
xsel ckn bypass vss vss vdd vdd sel_ck sel_comb sky130_fd_sc_hd__dfxbp_1

* MULTIPLEXER AND DRIVER
xcomb_n comb_in sel_comb comb_n vdd vss drv_nand
xck_n ck sel_ck ck_n vdd vss drv_nand
xout comb_n ck_n ckdll vdd vss drv_out

* WIRE LOADS (estimates)
cwcomb comb_n vss 1f
cwck ck_n vss 1f
cwout ckdll vss 7f $ 50 um to the core's edge
.ends
