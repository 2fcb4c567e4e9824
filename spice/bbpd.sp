* The arbiter is symmetric, so the detector has no systematic offset. s is high when a led b,
* and both grants see about the same load. The mixer outputs rise slowly, and an arbiter fed
* two slow edges a few ps apart stayed near mid-supply for over 250 ps, so each input is first
* sharpened by a kit buffer.
.subckt bbpd a b s sb vdd vss
xbuf_a a vss vss vdd vdd a_fast sky130_fd_sc_hd__buf_2
xbuf_b b vss vss vdd vdd b_fast sky130_fd_sc_hd__buf_2
xarb a_fast b_fast lead lag vdd vss bbpd_mutex
xs1 lead vss vss vdd vdd sb sky130_fd_sc_hd__inv_1
xs2 sb vss vss vdd vdd s sky130_fd_sc_hd__inv_2     $ now only the retiming flop
xlag lag vss vss vdd vdd lag_n sky130_fd_sc_hd__inv_1

* WIRE LOADS (estimates)
cwsb sb vss 2f
cws s vss 3f
.ends
