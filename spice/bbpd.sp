* The arbiter is symmetric, so the detector has no systematic offset. s is high when a led b,
* and both grants see about the same load.
.subckt bbpd a b s sb vdd vss
xarb a b lead lag vdd vss bbpd_mutex
xs1 lead vss vss vdd vdd sb sky130_fd_sc_hd__inv_1
xs2 sb vss vss vdd vdd s sky130_fd_sc_hd__inv_2     $ eight mixer enables and a flop
xlag lag vss vss vdd vdd lag_n sky130_fd_sc_hd__inv_1

* WIRE LOADS (estimates)
cwsb sb vss 2f
cws s vss 3f
.ends
