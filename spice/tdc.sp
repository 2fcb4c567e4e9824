* KIT INV_2, MULTIPLIED
* The kit's own inv_2 netlist with m=1 on each device. ngspice applies an instance m to a kit
* cell only in some decks, and to a cell whose devices carry m in every deck we tried.
.subckt tdc_inv2 a y vdd vss
x0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
x1 vdd a y vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
x2 vss a y vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
x3 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
.ends

.subckt tdc in_n close_n q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss

* INPUT DRIVERS
* Both edges arrive falling, straight from the clock and from the REFBUF copy, into an inv_8,
* which brought close tap 1 about 50 ps sooner than an inv_4. The close then drives eight
* parallel copies of the line head through eight inv_2, and the replica edge drives one through
* the same inv_2 with seven dummies beside it, so both heads see the same edge. The eight close
* drivers and the seven dummies are each one instance of the kit's inv_2 netlist with m.
xdrive in_n vss vss vdd vdd x sky130_fd_sc_hd__inv_8      $ fans out to eight inv_2
xin x vss vss vdd vdd a0 sky130_fd_sc_hd__inv_2
xdummy x dummy vdd vss tdc_inv2 m=7

xcdrive close_n vss vss vdd vdd cx sky130_fd_sc_hd__inv_8
xcin cx ca0 vdd vss tdc_inv2 m=8

* REPLICA LINE
* SEL's own line, a from the driver and b from its complement. Tap k rises on a(k) for odd k
* and on b(k) for even k. Taps 2 to 9 are compared, and stage 10 loads tap 9.
xsplit a0 b0 vdd vss fine_split
xa1 a0 a1 vbn vbp vdd vss ring_inv
xa2 a1 a2 vbn vbp vdd vss ring_inv
xa3 a2 a3 vbn vbp vdd vss ring_inv
xa4 a3 a4 vbn vbp vdd vss ring_inv
xa5 a4 a5 vbn vbp vdd vss ring_inv
xa6 a5 a6 vbn vbp vdd vss ring_inv
xa7 a6 a7 vbn vbp vdd vss ring_inv
xa8 a7 a8 vbn vbp vdd vss ring_inv
xa9 a8 a9 vbn vbp vdd vss ring_inv
xa10 a9 a10 vbn vbp vdd vss ring_inv
xb1 b0 b1 vbn vbp vdd vss ring_inv
xb2 b1 b2 vbn vbp vdd vss ring_inv
xb3 b2 b3 vbn vbp vdd vss ring_inv
xb4 b3 b4 vbn vbp vdd vss ring_inv
xb5 b4 b5 vbn vbp vdd vss ring_inv
xb6 b5 b6 vbn vbp vdd vss ring_inv
xb7 b6 b7 vbn vbp vdd vss ring_inv
xb8 b7 b8 vbn vbp vdd vss ring_inv
xb9 b8 b9 vbn vbp vdd vss ring_inv
xb10 b9 b10 vbn vbp vdd vss ring_inv
xc0 a0 b0 vdd vss fine_xc
xc1 a1 b1 vdd vss fine_xc
xc2 a2 b2 vdd vss fine_xc
xc3 a3 b3 vdd vss fine_xc
xc4 a4 b4 vdd vss fine_xc
xc5 a5 b5 vdd vss fine_xc
xc6 a6 b6 vdd vss fine_xc
xc7 a7 b7 vdd vss fine_xc
xc8 a8 b8 vdd vss fine_xc
xc9 a9 b9 vdd vss fine_xc

* CLOSE LINE
* Head and first stage of the same line, eight copies in parallel because close tap 1 meets
* eight arbiters. Replica tap k wins exactly when the gap exceeds k - 1 steps.
xcsplit ca0 cb0 vdd vss fine_split m=8
xca1 ca0 ca1 vbn vbp vdd vss ring_inv m=8
xcb1 cb0 cb1 vbn vbp vdd vss ring_inv m=8
xca2 ca1 ca2 vbn vbp vdd vss ring_inv m=8
xcb2 cb1 cb2 vbn vbp vdd vss ring_inv m=8
xcc0 ca0 cb0 vdd vss fine_xc m=8
xcc1 ca1 cb1 vdd vss fine_xc m=8

* ARBITERS
xm0 b2 ca1 win0 lose0 vdd vss bbpd_mutex
xm1 a3 ca1 win1 lose1 vdd vss bbpd_mutex
xm2 b4 ca1 win2 lose2 vdd vss bbpd_mutex
xm3 a5 ca1 win3 lose3 vdd vss bbpd_mutex
xm4 b6 ca1 win4 lose4 vdd vss bbpd_mutex
xm5 a7 ca1 win5 lose5 vdd vss bbpd_mutex
xm6 b8 ca1 win6 lose6 vdd vss bbpd_mutex
xm7 a9 ca1 win7 lose7 vdd vss bbpd_mutex

* NODE LOADS
* From stage 1 on, every node of both lines carries an arbiter input and a fine_load, as each
* copy of the close line's stage 1 does. Nodes that are not compared get an arbiter with its
* other input held low. Node 0 carries two fine_loads, as SEL's input does.
xla0 a0 vss fine_load m=2
xlb0 b0 vss fine_load m=2
xla1 a1 vss fine_load
xlb1 b1 vss fine_load
xla2 a2 vss fine_load
xlb2 b2 vss fine_load
xla3 a3 vss fine_load
xlb3 b3 vss fine_load
xla4 a4 vss fine_load
xlb4 b4 vss fine_load
xla5 a5 vss fine_load
xlb5 b5 vss fine_load
xla6 a6 vss fine_load
xlb6 b6 vss fine_load
xla7 a7 vss fine_load
xlb7 b7 vss fine_load
xla8 a8 vss fine_load
xlb8 b8 vss fine_load
xla9 a9 vss fine_load
xlb9 b9 vss fine_load
xd1a a1 vss dwin1a dlose1a vdd vss bbpd_mutex
xd1b b1 vss dwin1b dlose1b vdd vss bbpd_mutex
xd2 a2 vss dwin2 dlose2 vdd vss bbpd_mutex
xd3 b3 vss dwin3 dlose3 vdd vss bbpd_mutex
xd4 a4 vss dwin4 dlose4 vdd vss bbpd_mutex
xd5 b5 vss dwin5 dlose5 vdd vss bbpd_mutex
xd6 a6 vss dwin6 dlose6 vdd vss bbpd_mutex
xd7 b7 vss dwin7 dlose7 vdd vss bbpd_mutex
xd8 a8 vss dwin8 dlose8 vdd vss bbpd_mutex
xd9 b9 vss dwin9 dlose9 vdd vss bbpd_mutex
xlca0 ca0 vss fine_load m=16
xlcb0 cb0 vss fine_load m=16
xlca1 ca1 vss fine_load m=8
xlcb1 cb1 vss fine_load m=8
xdcb1 cb1 vss cdwin cdlose vdd vss bbpd_mutex m=8

* LOAD TRIM
* An arbiter input loads a node about 1.9 fF less than SEL's two tristate inputs, so every
* node from stage 1 on gets a trim capacitor to keep the TDC step equal to SEL's. Redo the trim
* whenever SEL's node load changes.
xta1 a1 vss tdc_trim
xta2 a2 vss tdc_trim
xta3 a3 vss tdc_trim
xta4 a4 vss tdc_trim
xta5 a5 vss tdc_trim
xta6 a6 vss tdc_trim
xta7 a7 vss tdc_trim
xta8 a8 vss tdc_trim
xta9 a9 vss tdc_trim
xta10 a10 vss tdc_trim
xtb1 b1 vss tdc_trim
xtb2 b2 vss tdc_trim
xtb3 b3 vss tdc_trim
xtb4 b4 vss tdc_trim
xtb5 b5 vss tdc_trim
xtb6 b6 vss tdc_trim
xtb7 b7 vss tdc_trim
xtb8 b8 vss tdc_trim
xtb9 b9 vss tdc_trim
xtb10 b10 vss tdc_trim
xtca1 ca1 vss tdc_trim m=8
xtcb1 cb1 vss tdc_trim m=8

* RETIMING
* The flops must take the grants after a close call has resolved and before the replica edge
* falls, which would hand every grant to the close. The losers carry the flop input load too.
* The wait puts the sample about 250 ps after close tap 1 at tt (320 ps at ss, 225 ps at ff),
* where a tie within 0.3 ps took 190 to 210 ps to resolve. A longer wait leaves the word too
* late for posclk.
xwait cb2 wait vdd vss slow_delay size=1.5
xsample wait vss vss vdd vdd sample sky130_fd_sc_hd__buf_2    $ eight flop clocks
xf0 sample win0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xf1 sample win1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xf2 sample win2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xf3 sample win3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xf4 sample win4 vss vss vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xf5 sample win5 vss vss vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
xf6 sample win6 vss vss vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
xf7 sample win7 vss vss vdd vdd q7 sky130_fd_sc_hd__dfxtp_1
xlose0 lose0 vss vss vdd vdd lose_load0 sky130_fd_sc_hd__inv_1
xlose1 lose1 vss vss vdd vdd lose_load1 sky130_fd_sc_hd__inv_1
xlose2 lose2 vss vss vdd vdd lose_load2 sky130_fd_sc_hd__inv_1
xlose3 lose3 vss vss vdd vdd lose_load3 sky130_fd_sc_hd__inv_1
xlose4 lose4 vss vss vdd vdd lose_load4 sky130_fd_sc_hd__inv_1
xlose5 lose5 vss vss vdd vdd lose_load5 sky130_fd_sc_hd__inv_1
xlose6 lose6 vss vss vdd vdd lose_load6 sky130_fd_sc_hd__inv_1
xlose7 lose7 vss vss vdd vdd lose_load7 sky130_fd_sc_hd__inv_1

* WIRE LOADS (estimates)
cwx x vss 2f
cwcx cx vss 2f
cwa0 a0 vss 1f
cwa1 a1 vss 1f
cwa2 a2 vss 1f
cwa3 a3 vss 1f
cwa4 a4 vss 1f
cwa5 a5 vss 1f
cwa6 a6 vss 1f
cwa7 a7 vss 1f
cwa8 a8 vss 1f
cwa9 a9 vss 1f
cwa10 a10 vss 1f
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
cwb10 b10 vss 1f
cwca0 ca0 vss 8f    $ eight copies, 1 fF each
cwcb0 cb0 vss 8f
cwca1 ca1 vss 8f
cwcb1 cb1 vss 8f
cwsample sample vss 3f
cwq0 q0 vss 5f    $ route to the core logic and its two pins, dfrtp_1 D and inv_1
cwq1 q1 vss 5f
cwq2 q2 vss 5f
cwq3 q3 vss 5f
cwq4 q4 vss 5f
cwq5 q5 vss 5f
cwq6 q6 vss 5f
cwq7 q7 vss 5f
.ends
