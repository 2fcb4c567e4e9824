* Written by spice/tdu_netlist.py; change the script, not this file.
* SEL FRONT AT D = 0
* A copy of SEL's line head, buses and loads with tap 0 and tap 1 selected, so the buses fall
* one ring step apart with the shape that MIX sees in the main path. A kit buffer ahead of it
* gives the detector before it time to steer the mixer that follows.
.subckt tdu_front in tap_a tap_b vbn vbp vdd vss
xbuf1 in vss vss vdd vdd in_n sky130_fd_sc_hd__inv_1
xbuf2 in_n vss vss vdd vdd a0 sky130_fd_sc_hd__inv_2
xsplit a0 b0 vdd vss fine_split
xa1 a0 a1 vbn vbp vdd vss ring_inv
xa2 a1 a2 vbn vbp vdd vss ring_inv
xb1 b0 b1 vbn vbp vdd vss ring_inv
xb2 b1 b2 vbn vbp vdd vss ring_inv
xc0 a0 b0 vdd vss fine_xc
xc1 a1 b1 vdd vss fine_xc
xra a0 tap_a vdd fine_reset
xrb a0 tap_b vdd fine_reset
xta a0 vdd tap_a vss fine_tri
xtb b1 vdd tap_b vss fine_tri
* the seven idle drivers on each bus
xtad vss vss tap_a vss fine_tri m=7
xtbd vss vss tap_b vss fine_tri m=7
xla0 a0 vss fine_load
xlb0 b0 vss fine_load m=2
xla1 a1 vss fine_load m=2
xlb1 b1 vss fine_load
xla2 a2 vss fine_load m=2
xlb2 b2 vss fine_load m=2

* WIRE LOADS (estimates)
cwin_n in_n vss 1f
cwa0 a0 vss 1f
cwb0 b0 vss 1f
cwa1 a1 vss 1f
cwb1 b1 vss 1f
cwa2 a2 vss 1f
cwb2 b2 vss 1f
cwtap_a tap_a vss 3f
cwtap_b tap_b vss 3f
.ends

* MIXER COPY
* MIX's own cells at code 0 or at code U: with up high, cells 0 to U-1 move from a to b.
.subckt tdu_mix4 a b up upb out vdd vss
xad a vss out vdd mix_cell
xa0 a up out vdd mix_cell
xb0 b upb out vdd mix_cell
xa1 a up out vdd mix_cell
xb1 b upb out vdd mix_cell
xa2 a up out vdd mix_cell
xb2 b upb out vdd mix_cell
xa3 a up out vdd mix_cell
xb3 b upb out vdd mix_cell
xa4 a vss out vdd mix_cell
xb4 b vdd out vdd mix_cell
xa5 a vss out vdd mix_cell
xb5 b vdd out vdd mix_cell
xa6 a vss out vdd mix_cell
xb6 b vdd out vdd mix_cell
xbd b vdd out vdd mix_cell
xreset a b out vss mix_reset

* WIRE LOADS (estimates)
cwout out vss 2f
.ends

.subckt tdu_mix2 a b up upb out vdd vss
xad a vss out vdd mix_cell
xa0 a up out vdd mix_cell
xb0 b upb out vdd mix_cell
xa1 a up out vdd mix_cell
xb1 b upb out vdd mix_cell
xa2 a vss out vdd mix_cell
xb2 b vdd out vdd mix_cell
xa3 a vss out vdd mix_cell
xb3 b vdd out vdd mix_cell
xa4 a vss out vdd mix_cell
xb4 b vdd out vdd mix_cell
xa5 a vss out vdd mix_cell
xb5 b vdd out vdd mix_cell
xa6 a vss out vdd mix_cell
xb6 b vdd out vdd mix_cell
xbd b vdd out vdd mix_cell
xreset a b out vss mix_reset

* WIRE LOADS (estimates)
cwout out vss 2f
.ends

.subckt tdu_mix1 a b up upb out vdd vss
xad a vss out vdd mix_cell
xa0 a up out vdd mix_cell
xb0 b upb out vdd mix_cell
xa1 a vss out vdd mix_cell
xb1 b vdd out vdd mix_cell
xa2 a vss out vdd mix_cell
xb2 b vdd out vdd mix_cell
xa3 a vss out vdd mix_cell
xb3 b vdd out vdd mix_cell
xa4 a vss out vdd mix_cell
xb4 b vdd out vdd mix_cell
xa5 a vss out vdd mix_cell
xb5 b vdd out vdd mix_cell
xa6 a vss out vdd mix_cell
xb6 b vdd out vdd mix_cell
xbd b vdd out vdd mix_cell
xreset a b out vss mix_reset

* WIRE LOADS (estimates)
cwout out vss 2f
.ends

* TUNABLE DELAY UNITS
* With s high the O path gets U mixer steps more than the R path, with s low the R path does.
.subckt tdu4 in_o in_r out_o out_r s sb vbn vbp vdd vss
xfo in_o oa ob vbn vbp vdd vss tdu_front
xmo oa ob s sb out_o vdd vss tdu_mix4
xfr in_r ra rb vbn vbp vdd vss tdu_front
xmr ra rb sb s out_r vdd vss tdu_mix4
.ends

.subckt tdu2 in_o in_r out_o out_r s sb vbn vbp vdd vss
xfo in_o oa ob vbn vbp vdd vss tdu_front
xmo oa ob s sb out_o vdd vss tdu_mix2
xfr in_r ra rb vbn vbp vdd vss tdu_front
xmr ra rb sb s out_r vdd vss tdu_mix2
.ends

.subckt tdu1 in_o in_r out_o out_r s sb vbn vbp vdd vss
xfo in_o oa ob vbn vbp vdd vss tdu_front
xmo oa ob s sb out_o vdd vss tdu_mix1
xfr in_r ra rb vbn vbp vdd vss tdu_front
xmr ra rb sb s out_r vdd vss tdu_mix1
.ends
