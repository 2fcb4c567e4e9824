* Written by spice/tdu_netlist.py; change the script, not this file.
.subckt repl2 pick close d0 d1 d2 f2 f1 f0 vbn vbp vdd vss

* REPLICA AND SUCCESSIVE APPROXIMATION
* The first unit always delays the replica by four mixer steps, so its detector tells
* whether the residual exceeds four steps. Each decision then steers the next unit.
xpath pick d0 d1 d2 o0 close vbn vbp vdd vss repl_path_l
xu4 o0 close o1 r1 vdd vss vbn vbp vdd vss tdu4
xd4 o1 r1 s4 s4b vdd vss bbpd
xu2 o1 r1 o2 r2 s4 s4b vbn vbp vdd vss tdu2
xd2 o2 r2 s2 s2b vdd vss bbpd
xu1 o2 r2 o3 r3 s2 s2b vbn vbp vdd vss tdu1
xd1 o3 r3 s1 s1b vdd vss bbpd

* RETIMING
* Taken after the last detector has settled and before the replica edge falls, which would
* hand every grant to the close. The last units' outputs load like a next unit.
xk1 r3 vss vss vdd vdd k1 sky130_fd_sc_hd__inv_1
xk2 k1 vss vss vdd vdd k2 sky130_fd_sc_hd__inv_1
xk3 k2 vss vss vdd vdd k3 sky130_fd_sc_hd__inv_1
xk4 k3 vss vss vdd vdd k4 sky130_fd_sc_hd__inv_1
xk5 k4 vss vss vdd vdd k5 sky130_fd_sc_hd__inv_1
xk6 k5 vss vss vdd vdd k6 sky130_fd_sc_hd__inv_1
xk7 k6 vss vss vdd vdd k7 sky130_fd_sc_hd__inv_1
xk8 k7 vss vss vdd vdd k8 sky130_fd_sc_hd__inv_1
xk9 k8 vss vss vdd vdd k9 sky130_fd_sc_hd__inv_1
xk10 k9 vss vss vdd vdd k10 sky130_fd_sc_hd__inv_1
xk11 k10 vss vss vdd vdd k11 sky130_fd_sc_hd__inv_1
xk12 k11 vss vss vdd vdd k12 sky130_fd_sc_hd__inv_1
xk13 k12 vss vss vdd vdd k13 sky130_fd_sc_hd__inv_1
xk14 k13 vss vss vdd vdd sample sky130_fd_sc_hd__inv_2
xko o3 vss vss vdd vdd o3_load sky130_fd_sc_hd__inv_1
xf2 sample s4 vss vss vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xf1 sample s2 vss vss vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xf0 sample s1 vss vss vdd vdd f0 sky130_fd_sc_hd__dfxtp_1

* WIRE LOADS (estimates)
cwo1 o1 vss 2f
cwr1 r1 vss 2f
cwo2 o2 vss 2f
cwr2 r2 vss 2f
cwo3 o3 vss 2f
cwr3 r3 vss 2f
cwsample sample vss 3f
.ends

.subckt repl2_h pick close d0 d1 d2 f2 f1 f0 vbn vbp vdd vss

* REPLICA AND SUCCESSIVE APPROXIMATION
* The first unit always delays the replica by four mixer steps, so its detector tells
* whether the residual exceeds four steps. Each decision then steers the next unit.
xpath pick d0 d1 d2 o0 close vbn vbp vdd vss repl_path_h
xu4 o0 close o1 r1 vdd vss vbn vbp vdd vss tdu4
xd4 o1 r1 s4 s4b vdd vss bbpd
xu2 o1 r1 o2 r2 s4 s4b vbn vbp vdd vss tdu2
xd2 o2 r2 s2 s2b vdd vss bbpd
xu1 o2 r2 o3 r3 s2 s2b vbn vbp vdd vss tdu1
xd1 o3 r3 s1 s1b vdd vss bbpd

* RETIMING
* Taken after the last detector has settled and before the replica edge falls, which would
* hand every grant to the close. The last units' outputs load like a next unit.
xk1 r3 vss vss vdd vdd k1 sky130_fd_sc_hd__inv_1
xk2 k1 vss vss vdd vdd k2 sky130_fd_sc_hd__inv_1
xk3 k2 vss vss vdd vdd k3 sky130_fd_sc_hd__inv_1
xk4 k3 vss vss vdd vdd k4 sky130_fd_sc_hd__inv_1
xk5 k4 vss vss vdd vdd k5 sky130_fd_sc_hd__inv_1
xk6 k5 vss vss vdd vdd k6 sky130_fd_sc_hd__inv_1
xk7 k6 vss vss vdd vdd k7 sky130_fd_sc_hd__inv_1
xk8 k7 vss vss vdd vdd k8 sky130_fd_sc_hd__inv_1
xk9 k8 vss vss vdd vdd k9 sky130_fd_sc_hd__inv_1
xk10 k9 vss vss vdd vdd k10 sky130_fd_sc_hd__inv_1
xk11 k10 vss vss vdd vdd k11 sky130_fd_sc_hd__inv_1
xk12 k11 vss vss vdd vdd k12 sky130_fd_sc_hd__inv_1
xk13 k12 vss vss vdd vdd k13 sky130_fd_sc_hd__inv_1
xk14 k13 vss vss vdd vdd sample sky130_fd_sc_hd__inv_2
xko o3 vss vss vdd vdd o3_load sky130_fd_sc_hd__inv_1
xf2 sample s4 vss vss vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xf1 sample s2 vss vss vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xf0 sample s1 vss vss vdd vdd f0 sky130_fd_sc_hd__dfxtp_1

* WIRE LOADS (estimates)
cwo1 o1 vss 2f
cwr1 r1 vss 2f
cwo2 o2 vss 2f
cwr2 r2 vss 2f
cwo3 o3 vss 2f
cwr3 r3 vss 2f
cwsample sample vss 3f
.ends
