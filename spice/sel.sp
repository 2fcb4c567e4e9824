.subckt sel_line in d0 d1 d2 tap_a tap_b vbn vbp vdd vss

* LINE A
* The ring's own starved stage, so the step tracks the ring. Line a starts at the pick itself
* to keep D = 0 lean. Stage 9 is a dummy that loads tap 8 like the others.
xa1 in a1 vbn vbp vdd vss ring_inv
xa2 a1 a2 vbn vbp vdd vss ring_inv
xa3 a2 a3 vbn vbp vdd vss ring_inv
xa4 a3 a4 vbn vbp vdd vss ring_inv
xa5 a4 a5 vbn vbp vdd vss ring_inv
xa6 a5 a6 vbn vbp vdd vss ring_inv
xa7 a6 a7 vbn vbp vdd vss ring_inv
xa8 a7 a8 vbn vbp vdd vss ring_inv
xa9 a8 a9 vbn vbp vdd vss ring_inv

* LINE B
* Antiphase copy of line a, so that every tap has a rising edge one step after the one before.
xsplit in b0 vdd vss fine_split
xb1 b0 b1 vbn vbp vdd vss ring_inv
xb2 b1 b2 vbn vbp vdd vss ring_inv
xb3 b2 b3 vbn vbp vdd vss ring_inv
xb4 b3 b4 vbn vbp vdd vss ring_inv
xb5 b4 b5 vbn vbp vdd vss ring_inv
xb6 b5 b6 vbn vbp vdd vss ring_inv
xb7 b6 b7 vbn vbp vdd vss ring_inv
xb8 b7 b8 vbn vbp vdd vss ring_inv
xb9 b8 b9 vbn vbp vdd vss ring_inv

* CROSS-COUPLERS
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
* Unit-size gates. tap_a and tap_b take separate copies, because a shared enable is dragged
* down by the tap_a tristate as it switches and made tap_b about 9 ps late at tt.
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
xf0 d0 d1 d2 vss vss vdd vdd f0 sky130_fd_sc_hd__nor3_1
xf1 dn0 d1 d2 vss vss vdd vdd f1 sky130_fd_sc_hd__nor3_1
xf2 d0 dn1 d2 vss vss vdd vdd f2 sky130_fd_sc_hd__nor3_1
xf3 dn0 dn1 d2 vss vss vdd vdd f3 sky130_fd_sc_hd__nor3_1
xf4 d0 d1 dn2 vss vss vdd vdd f4 sky130_fd_sc_hd__nor3_1
xf5 dn0 d1 dn2 vss vss vdd vdd f5 sky130_fd_sc_hd__nor3_1
xf6 d0 dn1 dn2 vss vss vdd vdd f6 sky130_fd_sc_hd__nor3_1
xf7 dn0 dn1 dn2 vss vss vdd vdd f7 sky130_fd_sc_hd__nor3_1

* BUS RESTORE
* Only the falling edge of each bus is timed. The buses are restored while the pick is low.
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

* TAP D + 1 TO TAP_B
xtb1 b1 f0 tap_b vss fine_tri
xtb2 a2 f1 tap_b vss fine_tri
xtb3 b3 f2 tap_b vss fine_tri
xtb4 a4 f3 tap_b vss fine_tri
xtb5 b5 f4 tap_b vss fine_tri
xtb6 a6 f5 tap_b vss fine_tri
xtb7 b7 f6 tap_b vss fine_tri
xtb8 a8 f7 tap_b vss fine_tri

* DUMMY TAP LOADS
* Two tristate inputs on every line node, real or dummy, so both lines step alike. The second
* one on the input is added by sel or sel_repl.
xla1 a1 vss fine_load m=2
xla3 a3 vss fine_load m=2
xla5 a5 vss fine_load m=2
xla7 a7 vss fine_load m=2
xla8 a8 vss fine_load
xlb0 b0 vss fine_load m=2
xlb2 b2 vss fine_load m=2
xlb4 b4 vss fine_load m=2
xlb6 b6 vss fine_load m=2
xlb8 b8 vss fine_load m=2

* WIRE LOADS (estimates)
cwin in vss 1f      $ 10 um stage to stage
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
cwtap_a tap_a vss 3f    $ bus along eight taps
cwtap_b tap_b vss 3f
.ends

.subckt sel in d0 d1 d2 tap_a tap_b vbn vbp vdd vss
xsel in d0 d1 d2 tap_a tap_b vbn vbp vdd vss sel_line
xlin in vss fine_load
.ends

* SEL WITH THE REPL1 BUS
* REPL2's selector also serves REPL1, so the live pick drives one selector as the held pick
* does. Taps D and D + 1 go to REPL2 as in sel, and tap 0 goes to REPL1 on its own bus. The tap-0
* tristate stands where sel has the dummy on its input, so the line is loaded exactly as sel's.
* Keep it in step with sel.
.subckt sel_repl in d0 d1 d2 tap_a tap_b tap0 vbn vbp vdd vss
xsel in d0 d1 d2 tap_a tap_b vbn vbp vdd vss sel_line

* REPL1 BUS
xr0 in tap0 vdd fine_reset
xt0 in vdd tap0 vss fine_tri
xt0_idle vss vss tap0 vss fine_tri m=7
cwtap0 tap0 vss 3f
.ends

* SEL LINE FOR REPL2
* REPL2 runs MIX at F = 0, whose B cells are off, so its selector needs no tap_b. The tap_b
* tristates and their decoder are left out, and each tristate input is replaced by a fine_load,
* which loads the line node as an idle tristate does. Only tap D + 1 differs from sel_line, whose
* tristate is enabled there. Keep it in step with sel_line.
.subckt sel_line_a in d0 d1 d2 tap_a vbn vbp vdd vss

* LINE A
* The ring's own starved stage, so the step tracks the ring. Line a starts at the pick itself
* to keep D = 0 lean. Stage 9 is a dummy that loads tap 8 like the others.
xa1 in a1 vbn vbp vdd vss ring_inv
xa2 a1 a2 vbn vbp vdd vss ring_inv
xa3 a2 a3 vbn vbp vdd vss ring_inv
xa4 a3 a4 vbn vbp vdd vss ring_inv
xa5 a4 a5 vbn vbp vdd vss ring_inv
xa6 a5 a6 vbn vbp vdd vss ring_inv
xa7 a6 a7 vbn vbp vdd vss ring_inv
xa8 a7 a8 vbn vbp vdd vss ring_inv
xa9 a8 a9 vbn vbp vdd vss ring_inv

* LINE B
* Antiphase copy of line a, so that every tap has a rising edge one step after the one before.
xsplit in b0 vdd vss fine_split
xb1 b0 b1 vbn vbp vdd vss ring_inv
xb2 b1 b2 vbn vbp vdd vss ring_inv
xb3 b2 b3 vbn vbp vdd vss ring_inv
xb4 b3 b4 vbn vbp vdd vss ring_inv
xb5 b4 b5 vbn vbp vdd vss ring_inv
xb6 b5 b6 vbn vbp vdd vss ring_inv
xb7 b6 b7 vbn vbp vdd vss ring_inv
xb8 b7 b8 vbn vbp vdd vss ring_inv
xb9 b8 b9 vbn vbp vdd vss ring_inv

* CROSS-COUPLERS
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
* Only the falling edge of each bus is timed. The buses are restored while the pick is low. The
* tap_b restore stays on an idle bus, because its gate loads the pick.
xra in tap_a vdd fine_reset
xrb in tap_b_idle vdd fine_reset

* TAP D TO TAP_A
xta0 in e0 tap_a vss fine_tri
xta1 b1 e1 tap_a vss fine_tri
xta2 a2 e2 tap_a vss fine_tri
xta3 b3 e3 tap_a vss fine_tri
xta4 a4 e4 tap_a vss fine_tri
xta5 b5 e5 tap_a vss fine_tri
xta6 a6 e6 tap_a vss fine_tri
xta7 b7 e7 tap_a vss fine_tri

* TAP D + 1 LOADS
* The tap_b tristates stand idle here, and a fine_load has the gate load of one. The one on a8
* is with the dummies below.
xlb1_tri b1 vss fine_load
xla2_tri a2 vss fine_load
xlb3_tri b3 vss fine_load
xla4_tri a4 vss fine_load
xlb5_tri b5 vss fine_load
xla6_tri a6 vss fine_load
xlb7_tri b7 vss fine_load

* DUMMY TAP LOADS
* Two tristate inputs on every line node, real or dummy, so both lines step alike. The second
* one on the input is added by sel or sel_repl.
xla1 a1 vss fine_load m=2
xla3 a3 vss fine_load m=2
xla5 a5 vss fine_load m=2
xla7 a7 vss fine_load m=2
xla8 a8 vss fine_load m=2
xlb0 b0 vss fine_load m=2
xlb2 b2 vss fine_load m=2
xlb4 b4 vss fine_load m=2
xlb6 b6 vss fine_load m=2
xlb8 b8 vss fine_load m=2

* WIRE LOADS (estimates)
cwin in vss 1f      $ 10 um stage to stage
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
cwtap_a tap_a vss 3f    $ bus along eight taps
cwtap_b tap_b_idle vss 3f
.ends

* SEL WITH THE REPL1 BUS, TAP_A ONLY
* sel_repl on sel_line_a, for REPL2.
.subckt sel_repl_a in d0 d1 d2 tap_a tap0 vbn vbp vdd vss
xsel in d0 d1 d2 tap_a vbn vbp vdd vss sel_line_a

* REPL1 BUS
xr0 in tap0 vdd fine_reset
xt0 in vdd tap0 vss fine_tri
xt0_idle vss vss tap0 vss fine_tri m=7
cwtap0 tap0 vss 3f
.ends
