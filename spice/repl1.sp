* REPLICA PATHS
* pick through copies of SEL at D, MIX at F = 0, COMB, DRV into 50 fF and REFBUF. The output
* edge rises where the pin edge of the half would fall, later by REFBUF's own delay, so it
* compares directly with close. The L path sets the combiner copy and the H path clears it; the
* other combiner input is the inverted pick, which returns the copy when the pick drops after
* the close.
.subckt repl_path_l pick d0 d1 d2 edge close vbn vbp vdd vss
xsel pick d0 d1 d2 tap_a tap_b vbn vbp vdd vss sel
xmix tap_a tap_b vss vss vss mixed vdd vss mix
xret pick vss vss vdd vdd ret sky130_fd_sc_hd__inv_1
xcomb mixed ret comb_out vdd vss comb
xdrv comb_out close vss pin vdd vss drv
cpin pin vss 50f
xref pin vss edge edge_n half gate_h gate_l vdd vss refbuf
* same clock load as the core's ck and ckb (estimate)
cedge edge vss 15f
cedge_n edge_n vss 10f
.ends

.subckt repl_path_h pick d0 d1 d2 edge close vbn vbp vdd vss
xsel pick d0 d1 d2 tap_a tap_b vbn vbp vdd vss sel
xmix tap_a tap_b vss vss vss mixed vdd vss mix
xret pick vss vss vdd vdd ret sky130_fd_sc_hd__inv_1
xcomb ret mixed comb_out vdd vss comb
* DRV sees ck high at the H edge, as in the main path
xck close vss vss vdd vdd ck_copy sky130_fd_sc_hd__inv_1
xdrv comb_out ck_copy vss pin vdd vss drv
cpin pin vss 50f
xref pin vss edge_p edge half gate_h gate_l vdd vss refbuf
cedge_p edge_p vss 15f
cedge edge vss 10f
.ends

* REPL1
* close is ck for the L half and ckb for the H half.
.subckt repl1 pick close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss
xpath pick vss vss vss edge close vbn vbp vdd vss repl_path_l
xtdc edge close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss tdc
.ends

.subckt repl1_h pick close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss
xpath pick vss vss vss edge close vbn vbp vdd vss repl_path_h
xtdc edge close q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss tdc
.ends
