BIAS start-up: BIAS from rest under every starved stage's gate load, supply ramped in 10 ns
.include $ROOT/spice/bias.sp
.include $ROOT/build/bias/bias_load.sp

* SUPPLY
* Every node starts at 0 V (uic), and the supply rises from 1 ns to 11 ns.
vsup vdd 0 pwl(0 0 1n 0 11n {vdd})
vgnd vss 0 0

* BIAS AND ITS LOAD
* bias_load holds every starved stage of estrel_core but xring_h's ring, which runs below. The
* wire loads are those of vbn and vbp in estrel_core.
xbias vbn vbp vdd vss bias
xload vbn vbp vdd vss bias_load
cwire_bias_n vbn vss 130f
cwire_bias_p vbp vss 130f

* RUNNING RING
* xring_h's ring with its gate held low, so it runs from power-up. Each node carries what it
* carries in ring_half: two inv_2, a capture flop's D input and 2 fF of wire.
xnor n2 vss n0 vbn vbp vdd vss ring_nor
xinv1 n0 n1 vbn vbp vdd vss ring_inv
xinv2 n1 n2 vbn vbp vdd vss ring_inv
xtb0 n0 vss vss vdd vdd t0b sky130_fd_sc_hd__inv_2
xtc0 n0 vss vss vdd vdd tc0b sky130_fd_sc_hd__inv_2
xcap0 vss n0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xtb1 n1 vss vss vdd vdd t1b sky130_fd_sc_hd__inv_2
xdm1 n1 vss vss vdd vdd dm1 sky130_fd_sc_hd__inv_2
xcap1 vss n1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xtb2 n2 vss vss vdd vdd t2b sky130_fd_sc_hd__inv_2
xdm2 n2 vss vss vdd vdd dm2 sky130_fd_sc_hd__inv_2
xcap2 vss n2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
cw_n0 n0 vss 2f
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f

* RUN
* Largest step 8 ps, 50 points a ring period at ff (394 ps).
.param stop=600n
.save v(vdd) v(vbn) v(vbp) v(n0)
.tran 8p {stop} 0 8p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata bias_wave.txt v(vdd) v(vbn) v(vbp) v(n0)
.endc
.end
