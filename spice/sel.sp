* Written by spice/sel_netlist.py; change the script, not this file.
.subckt sel in d0 d1 d2 tap_a tap_b vbn vbp vdd vss

* COMPLEMENTARY LINES
* Two lines of the ring's own stage run in antiphase, so every tap has a rising copy one stage
* (one ring step) after the one before. Line a starts at the input itself to keep D = 0 lean.
* Stage 9 of each line is a dummy load for tap 8.
xsplit in b0 vdd vss fine_split
xa1 in a1 vbn vbp vdd vss ring_inv
xa2 a1 a2 vbn vbp vdd vss ring_inv
xa3 a2 a3 vbn vbp vdd vss ring_inv
xa4 a3 a4 vbn vbp vdd vss ring_inv
xa5 a4 a5 vbn vbp vdd vss ring_inv
xa6 a5 a6 vbn vbp vdd vss ring_inv
xa7 a6 a7 vbn vbp vdd vss ring_inv
xa8 a7 a8 vbn vbp vdd vss ring_inv
xa9 a8 a9 vbn vbp vdd vss ring_inv
xb1 b0 b1 vbn vbp vdd vss ring_inv
xb2 b1 b2 vbn vbp vdd vss ring_inv
xb3 b2 b3 vbn vbp vdd vss ring_inv
xb4 b3 b4 vbn vbp vdd vss ring_inv
xb5 b4 b5 vbn vbp vdd vss ring_inv
xb6 b5 b6 vbn vbp vdd vss ring_inv
xb7 b6 b7 vbn vbp vdd vss ring_inv
xb8 b7 b8 vbn vbp vdd vss ring_inv
xb9 b8 b9 vbn vbp vdd vss ring_inv
xc0 in b0 vdd vss fine_xc
xc1 a1 b1 vdd vss fine_xc
xc2 a2 b2 vdd vss fine_xc
xc3 a3 b3 vdd vss fine_xc
xc4 a4 b4 vdd vss fine_xc
xc5 a5 b5 vdd vss fine_xc
xc6 a6 b6 vdd vss fine_xc
xc7 a7 b7 vdd vss fine_xc
xc8 a8 b8 vdd vss fine_xc

* TAP DECODER
xdn0 d0 vss vss vdd vdd dn0 sky130_fd_sc_hd__inv_1
xdn1 d1 vss vss vdd vdd dn1 sky130_fd_sc_hd__inv_1
xdn2 d2 vss vss vdd vdd dn2 sky130_fd_sc_hd__inv_1
xe0 d0 d1 d2 vss vss vdd vdd e0 sky130_fd_sc_hd__nor3_1
xe1 dn0 d1 d2 vss vss vdd vdd e1 sky130_fd_sc_hd__nor3_1
xe2 d0 dn1 d2 vss vss vdd vdd e2 sky130_fd_sc_hd__nor3_1
xe3 dn0 dn1 d2 vss vss vdd vdd e3 sky130_fd_sc_hd__nor3_1
xe4 d0 d1 dn2 vss vss vdd vdd e4 sky130_fd_sc_hd__nor3_1
xe5 dn0 d1 dn2 vss vss vdd vdd e5 sky130_fd_sc_hd__nor3_1
xe6 d0 dn1 dn2 vss vss vdd vdd e6 sky130_fd_sc_hd__nor3_1
xe7 dn0 dn1 dn2 vss vss vdd vdd e7 sky130_fd_sc_hd__nor3_1

* BUS RESTORE
* The buses are pulled down by the selected tap and restored while the pick is low, so only
* the falling edge at tap_a and tap_b is timed.
xra in tap_a vdd fine_reset
xrb in tap_b vdd fine_reset

* TAP D TO TAP_A
xta0 in e0 tap_a vss fine_tri
xta1 b1 e1 tap_a vss fine_tri
xta2 a2 e2 tap_a vss fine_tri
xta3 b3 e3 tap_a vss fine_tri
xta4 a4 e4 tap_a vss fine_tri
xta5 b5 e5 tap_a vss fine_tri
xta6 a6 e6 tap_a vss fine_tri
xta7 b7 e7 tap_a vss fine_tri

* TAP D+1 TO TAP_B
xtb1 b1 e0 tap_b vss fine_tri
xtb2 a2 e1 tap_b vss fine_tri
xtb3 b3 e2 tap_b vss fine_tri
xtb4 a4 e3 tap_b vss fine_tri
xtb5 b5 e4 tap_b vss fine_tri
xtb6 a6 e5 tap_b vss fine_tri
xtb7 b7 e6 tap_b vss fine_tri
xtb8 a8 e7 tap_b vss fine_tri

* DUMMY TAP LOADS
* Every line node carries two tristate inputs, so both lines see the same load at every stage.
xd_in_0 in vss fine_load
xd_a1_0 a1 vss fine_load
xd_a1_1 a1 vss fine_load
xd_a3_0 a3 vss fine_load
xd_a3_1 a3 vss fine_load
xd_a5_0 a5 vss fine_load
xd_a5_1 a5 vss fine_load
xd_a7_0 a7 vss fine_load
xd_a7_1 a7 vss fine_load
xd_a8_0 a8 vss fine_load
xd_b0_0 b0 vss fine_load
xd_b0_1 b0 vss fine_load
xd_b2_0 b2 vss fine_load
xd_b2_1 b2 vss fine_load
xd_b4_0 b4 vss fine_load
xd_b4_1 b4 vss fine_load
xd_b6_0 b6 vss fine_load
xd_b6_1 b6 vss fine_load
xd_b8_0 b8 vss fine_load
xd_b8_1 b8 vss fine_load

* WIRE LOADS (estimates)
cwa1 a1 vss 1f
cwa2 a2 vss 1f
cwa3 a3 vss 1f
cwa4 a4 vss 1f
cwa5 a5 vss 1f
cwa6 a6 vss 1f
cwa7 a7 vss 1f
cwa8 a8 vss 1f
cwa9 a9 vss 1f
cwb0 b0 vss 1f
cwb1 b1 vss 1f
cwb2 b2 vss 1f
cwb3 b3 vss 1f
cwb4 b4 vss 1f
cwb5 b5 vss 1f
cwb6 b6 vss 1f
cwb7 b7 vss 1f
cwb8 b8 vss 1f
cwb9 b9 vss 1f
cwin in vss 1f
cwtapa tap_a vss 3f
cwtapb tap_b vss 3f
.ends
