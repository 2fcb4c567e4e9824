* UNIT FRONT
* Kit buffer into the head of SEL, with taps 1 and 2 on the buses, so the buses fall one SEL
* step apart with the shape that MIX sees in the main path. Taps 0 and 1 would give SEL's first
* step, which is about half as long again as the others because b0 trails the input, and REPL2
* would then resolve in steps that are too long for D of 1 and above. Every node up to stage 2
* carries two tristate inputs as in sel, stage 3 loads tap 2, and seven idle tristates sit on
* each bus. Keep it in step with sel.
.subckt tdu_front in in_n tap_a tap_b vbn vbp vdd vss
xbuf1 in vss vss vdd vdd in_n sky130_fd_sc_hd__inv_1
xbuf2 in_n vss vss vdd vdd a0 sky130_fd_sc_hd__inv_2      $ drives the pick load of one SEL

* SEL HEAD
xa1 a0 a1 vbn vbp vdd vss ring_inv
xa2 a1 a2 vbn vbp vdd vss ring_inv
xa3 a2 a3 vbn vbp vdd vss ring_inv
xsplit a0 b0 vdd vss fine_split
xb1 b0 b1 vbn vbp vdd vss ring_inv
xb2 b1 b2 vbn vbp vdd vss ring_inv
xb3 b2 b3 vbn vbp vdd vss ring_inv
xc0 a0 b0 vdd vss fine_xc
xc1 a1 b1 vdd vss fine_xc
xc2 a2 b2 vdd vss fine_xc
xra a0 tap_a vdd fine_reset
xrb a0 tap_b vdd fine_reset
xta1 b1 vdd tap_a vss fine_tri
xtb2 a2 vdd tap_b vss fine_tri
xta_idle vss vss tap_a vss fine_tri m=7
xtb_idle vss vss tap_b vss fine_tri m=7
xla0 a0 vss fine_load m=2
xla1 a1 vss fine_load m=2
xla2 a2 vss fine_load
xlb0 b0 vss fine_load m=2
xlb1 b1 vss fine_load
xlb2 b2 vss fine_load m=2

* WIRE LOADS (estimates)
cwin_n in_n vss 1f
cwa0 a0 vss 1f
cwa1 a1 vss 1f
cwa2 a2 vss 1f
cwa3 a3 vss 1f
cwb0 b0 vss 1f
cwb1 b1 vss 1f
cwb2 b2 vss 1f
cwb3 b3 vss 1f
cwtap_a tap_a vss 3f
cwtap_b tap_b vss 3f
.ends

* MIXER COPIES
* MIX's own cells at code 0 or, with up high, at code U (cells 0 to U - 1 move from a to b).
* The always-on A cells include MIX's A dummy, the always-off B cells its B dummy.
.subckt tdu_mix4 a b up upb out vdd vss
xa_on a vss out vdd mix_cell m=4
xa_up a up out vdd mix_cell m=4
xb_up b upb out vdd mix_cell m=4
xb_off b vdd out vdd mix_cell m=4
xreset a b out vss mix_reset
cwout out vss 2f
.ends

.subckt tdu_mix2 a b up upb out vdd vss
xa_on a vss out vdd mix_cell m=6
xa_up a up out vdd mix_cell m=2
xb_up b upb out vdd mix_cell m=2
xb_off b vdd out vdd mix_cell m=6
xreset a b out vss mix_reset
cwout out vss 2f
.ends

.subckt tdu_mix1 a b up upb out vdd vss
xa_on a vss out vdd mix_cell m=7
xa_up a up out vdd mix_cell
xb_up b upb out vdd mix_cell
xb_off b vdd out vdd mix_cell m=7
xreset a b out vss mix_reset
cwout out vss 2f
.ends

* TUNABLE DELAY UNITS
* With s high the O path gets U mixer steps more than the R path, with s low the R path does.
* MIX's weak restore alone takes about 1 ns a unit, too slow for three units in series within
* the half period at 200 MHz. Both outputs are therefore also cleared by an nfet stack on the two
* fronts' inverted inputs, which only conducts once both inputs have fallen: the replica's early
* fall must not reach a detector while the close is still high.
.subckt tdu4 in_o in_r out_o out_r s sb vbn vbp vdd vss
xfo in_o o_n oa ob vbn vbp vdd vss tdu_front
xmo oa ob s sb out_o vdd vss tdu_mix4
xfr in_r r_n ra rb vbn vbp vdd vss tdu_front
xmr ra rb sb s out_r vdd vss tdu_mix4
xco1 out_o o_n co vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ beats the mixer pull-ups still on
xco2 co r_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr1 out_r r_n cr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr2 cr o_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt tdu2 in_o in_r out_o out_r s sb vbn vbp vdd vss
xfo in_o o_n oa ob vbn vbp vdd vss tdu_front
xmo oa ob s sb out_o vdd vss tdu_mix2
xfr in_r r_n ra rb vbn vbp vdd vss tdu_front
xmr ra rb sb s out_r vdd vss tdu_mix2
xco1 out_o o_n co vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ beats the mixer pull-ups still on
xco2 co r_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr1 out_r r_n cr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr2 cr o_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt tdu1 in_o in_r out_o out_r s sb vbn vbp vdd vss
xfo in_o o_n oa ob vbn vbp vdd vss tdu_front
xmo oa ob s sb out_o vdd vss tdu_mix1
xfr in_r r_n ra rb vbn vbp vdd vss tdu_front
xmr ra rb sb s out_r vdd vss tdu_mix1
xco1 out_o o_n co vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ beats the mixer pull-ups still on
xco2 co r_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr1 out_r r_n cr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr2 cr o_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* SLOW DELAY
* Non-inverting, for timing that only needs to be late enough: a unit inverter into a MIM
* capacitor costs four devices where a chain of kit inverters costs twenty. size is the side
* of the square capacitor in um, 2 fF/um2 (size = 4 gives about 35 fF and 0.25 ns at tt).
.subckt slow_delay in out vdd vss size=4
xi1 in vss vss vdd vdd mid sky130_fd_sc_hd__inv_1
xcap mid vss sky130_fd_pr__cap_mim_m3_1 w={size} l={size}
xi2 mid vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends
