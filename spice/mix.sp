.subckt mix a b f0 f1 f2 out vdd vss

* THERMOMETER DECODER
* t(j) is high for F > j; it turns B cell j on and A cell j off.
xt0n f0 f1 f2 vss vss vdd vdd tb0 sky130_fd_sc_hd__nor3_1
xt1n f1 f2 vss vss vdd vdd tb1 sky130_fd_sc_hd__nor2_1
xt2n f1 f0 f2 vss vss vdd vdd tb2 sky130_fd_sc_hd__a21oi_1
xt3n f2 vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_1
xt4n f1 f0 f2 vss vss vdd vdd tb4 sky130_fd_sc_hd__o21ai_1
xt5n f2 f1 vss vss vdd vdd tb5 sky130_fd_sc_hd__nand2_1
xt6n f2 f1 f0 vss vss vdd vdd tb6 sky130_fd_sc_hd__nand3_1
xt0 tb0 vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
xt1 tb1 vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
xt2 tb2 vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xt3 tb3 vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
xt4 tb4 vss vss vdd vdd t4 sky130_fd_sc_hd__inv_1
xt5 tb5 vss vss vdd vdd t5 sky130_fd_sc_hd__inv_1
xt6 tb6 vss vss vdd vdd t6 sky130_fd_sc_hd__inv_1

* A SIDE
* The dummy cell is always on, so F = 7 still leaves one A cell and F = 0 is pure A.
xad a vss out vdd mix_cell
xa0 a t0 out vdd mix_cell
xa1 a t1 out vdd mix_cell
xa2 a t2 out vdd mix_cell
xa3 a t3 out vdd mix_cell
xa4 a t4 out vdd mix_cell
xa5 a t5 out vdd mix_cell
xa6 a t6 out vdd mix_cell

* B SIDE
* The dummy cell is always off and only matches the load on b to that on a.
xb0 b tb0 out vdd mix_cell
xb1 b tb1 out vdd mix_cell
xb2 b tb2 out vdd mix_cell
xb3 b tb3 out vdd mix_cell
xb4 b tb4 out vdd mix_cell
xb5 b tb5 out vdd mix_cell
xb6 b tb6 out vdd mix_cell
xbd b vdd out vdd mix_cell

* RESTORE
* The cells only pull up. The output is restored while both inputs are high, and the restore
* turns off as a falls, so no cell fights it while the two edges are mixed.
xreset a b out vss mix_reset

* WIRE LOADS (estimates)
cwout out vss 2f
.ends

* MIX AT F = 0 FOR THE REPLICAS
* With F held at zero the decoder outputs are constants, so the eight A cells are always on and
* the eight B cells always off. Each group is one instance with m, with the same loads on a, b
* and out as mix. Keep it in step with mix.
.subckt mix_f0 a b out vdd vss
xa_on a vss out vdd mix_cell m=8
xb_off b vdd out vdd mix_cell m=8
xreset a b out vss mix_reset
cwout out vss 2f
.ends
