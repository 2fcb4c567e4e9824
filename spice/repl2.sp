* SUCCESSIVE APPROXIMATION
* The first unit always delays the replica by four mixer steps, so its detector tells whether
* the residual exceeds four steps. Each decision then steers the next unit through its flop: the
* unit follows the stored bit (f2 or f1) and its complement from an inv_1, never the detector
* itself. A near tie that is still unresolved when the flop samples, and resolves the other way
* later, then changes nothing downstream, so the stored code is always the code the units
* followed (doc/failures/repl-sar-bench-codes.md). The slow delays ahead of units 2 and 3 hold
* the unit's buses until the flop ahead of it has sampled and its output and complement have
* settled, except for the replica path's bus with a residual of seven steps or more (it falls
* first by the residual it carries) or after a slow sample, where a late enable costs the unit
* about 1 ps (doc/repl.md).
.subckt repl2_sar edge_n close_n f2 f1 f0 vbn vbp vdd vss
xo0 edge_n vss vss vdd vdd o0 sky130_fd_sc_hd__inv_1
xr0 close_n vss vss vdd vdd r0 sky130_fd_sc_hd__inv_1
xu4 o0 r0 o1 r1 vdd vss vbn vbp vdd vss tdu4
xd4 o1 r1 s4 s4b vdd vss bbpd
xwait2o o1 o1_late vdd vss slow_delay size=5.25
xwait2r r1 r1_late vdd vss slow_delay size=5.25
xu2 o1_late r1_late o2 r2 f2 f2b vbn vbp vdd vss tdu2
xd2 o2 r2 s2 s2b vdd vss bbpd
xwait1o o2 o2_late vdd vss slow_delay size=5.25
xwait1r r2 r2_late vdd vss slow_delay size=5.25
xu1 o2_late r2_late o3 r3 f1 f1b vbn vbp vdd vss tdu1
xd1 o3 r3 s1 s1b vdd vss bbpd

* RETIMING
* Each decision is taken a slow delay after its own close-path edge, which leaves a near tie
* time to resolve (a detector takes about 0.4 ns after its later input for a 3 ps lead at tt, and
* an unresolved detector reads 0), and long before the replica's fall can reach that detector and
* hand the grant to the close. The replica outputs carry the same loads as the close outputs.
xsample4 r1 sample4 vdd vss slow_delay size=6
xsample2 r2 sample2 vdd vss slow_delay size=6
xsample1 r3 sample1 vdd vss slow_delay size=6
xo1_load o1 vss vss vdd vdd o1_load sky130_fd_sc_hd__inv_1    $ as xsample4 on r1
xo2_load o2 vss vss vdd vdd o2_load sky130_fd_sc_hd__inv_1
xo3_load o3 vss vss vdd vdd o3_load sky130_fd_sc_hd__inv_1
* f2 and f1 also drive four mixer enables each in units 2 and 3, and their complements the
* other four.
xf2 sample4 s4 vss vss vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xf2b f2 vss vss vdd vdd f2b sky130_fd_sc_hd__inv_1
xf1 sample2 s2 vss vss vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xf1b f1 vss vss vdd vdd f1b sky130_fd_sc_hd__inv_1
xf0 sample1 s1 vss vss vdd vdd f0 sky130_fd_sc_hd__dfxtp_1

* WIRE LOADS (estimates)
cwo1 o1 vss 2f
cwr1 r1 vss 2f
cwo2 o2 vss 2f
cwr2 r2 vss 2f
cwo3 o3 vss 2f
cwr3 r3 vss 2f
cwf2 f2 vss 2f
cwf2b f2b vss 2f
cwf1 f1 vss 2f
cwf1b f1b vss 2f
.ends

* REPL2
* close is ck for the L half and ckb for the H half, and its only load here is one inv_1. The
* selector also serves REPL1, so the live pick drives one selector, as the held pick does. MIX
* runs at F = 0, so its B input stays high as in REPL1 and the selector has no tap_b. ret
* returns both replicas' combiner copies a slow delay after the close. Taking it from the pick
* would load the live pick with an inv_1 more than the held pick, and the skew between the two
* picks reaches the output in full.
.subckt repl2 pick close d0 d1 d2 f2 f1 f0 tap0 ret vbn vbp vdd vss
xclose close vss vss vdd vdd close_n sky130_fd_sc_hd__inv_1
xsel pick d0 d1 d2 tap_a tap0 vbn vbp vdd vss sel_repl_a
xret_wait close_n ret_n vdd vss slow_delay size=5
xret ret_n vss vss vdd vdd ret sky130_fd_sc_hd__inv_1
xret_match edge_n vss vss vdd vdd edge_n_load sky130_fd_sc_hd__inv_1    $ as xret_wait on close_n
cwret ret vss 8f    $ 60 um to REPL1
xpath tap_a vdd ret close_n edge_n vdd vss repl_path_l
xsar edge_n close_n f2 f1 f0 vbn vbp vdd vss repl2_sar
.ends

.subckt repl2_h pick close d0 d1 d2 f2 f1 f0 tap0 ret vbn vbp vdd vss
xclose close vss vss vdd vdd close_n sky130_fd_sc_hd__inv_1
xsel pick d0 d1 d2 tap_a tap0 vbn vbp vdd vss sel_repl_a
xret_wait close_n ret_n vdd vss slow_delay size=5
xret ret_n vss vss vdd vdd ret sky130_fd_sc_hd__inv_1
xret_match edge_n vss vss vdd vdd edge_n_load sky130_fd_sc_hd__inv_1    $ as xret_wait on close_n
cwret ret vss 8f    $ 60 um to REPL1
xpath tap_a vdd ret close_n edge_n vdd vss repl_path_h
xsar edge_n close_n f2 f1 f0 vbn vbp vdd vss repl2_sar
.ends
