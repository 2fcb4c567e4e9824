.subckt ring_half gate repl_en
+ held_period0 held_period1 held_period2 held_period3 held_period4
+ held_tap0 held_tap1 held_tap2 held_tap3 held_tap4 held_tap5
+ live_period0 live_period1 live_period2 live_period3 live_period4
+ live_tap0 live_tap1 live_tap2 live_tap3 live_tap4 live_tap5
+ pick_held pick_live taps0 taps1 taps2 parity fired
+ count0 count1 count2 count3 count4 overflow posclk vbn vbp vdd vss

* RING
* The feedback enters the NOR next to its output, which gives the faster running period.
xnor n2 gate n0 vbn vbp vdd vss ring_nor
xinv1 n0 n1 vbn vbp vdd vss ring_inv
xinv2 n1 n2 vbn vbp vdd vss ring_inv
cw_n0 n0 vss 3f $ 20 um
cw_n1 n1 vss 3f $ 20 um
cw_n2 n2 vss 3f $ 20 um

* TAP BUFFERS
* Each ring node sees two inverters and one capture flop, so the three steps stay alike. t0
* clocks the Johnson stage alone and t0p the period enables.
xtb0 n0 vss vss vdd vdd t0b sky130_fd_sc_hd__inv_2
xtb1 n1 vss vss vdd vdd t1b sky130_fd_sc_hd__inv_2
xtb2 n2 vss vss vdd vdd t2b sky130_fd_sc_hd__inv_2
xtc0 n0 vss vss vdd vdd tc0b sky130_fd_sc_hd__inv_2
xck0 tc0b vss vss vdd vdd t0 sky130_fd_sc_hd__inv_4
* t0p lags t0 by two buffers: the tap path to the pick flop is slower than the enable path, and
* the lag keeps a tap-6 pick off the tap edge one period before its target. The second buffer
* is there because the compare settles about one ring period after t0 at ff.
xck1d t0b vss vss vdd vdd t0bd0 sky130_fd_sc_hd__buf_1
xck1e t0bd0 vss vss vdd vdd t0bd sky130_fd_sc_hd__buf_1
xck1 t0bd vss vss vdd vdd t0p sky130_fd_sc_hd__inv_4
xdm1 n1 vss vss vdd vdd dm1 sky130_fd_sc_hd__inv_2 $ balances the second n0 buffer
xdm2 n2 vss vss vdd vdd dm2 sky130_fd_sc_hd__inv_2 $ balances the second n0 buffer
cw_t0 t0 vss 3f $ 20 um
cw_t0p t0p vss 8f $ 60 um, both picks' period enables
cw_t0b t0b vss 7f $ 50 um to both tap muxes and the fb gate
cw_t1b t1b vss 7f $ 50 um
cw_t2b t2b vss 7f $ 50 um

* CAPTURE AT THE CLOSE
* The tap flops sample two inverters after the close. Clocked from the gate pin, their setup time
* lost the last transition before the close at ss. A kit buffer (about 150 ps at ss) was too much:
* the flops then sampled after the forced n0 fall could reach them at ff. B's parity is registered
* after the close instead, because B lags n0 by up to three steps.
* The kit flop takes a falling D up to 110 ps (tt) and 170 ps (ss) later than a rising one here,
* so with a flop on every node a missed fall beside a caught rise read 111. n1 and n2 therefore
* reach their flops inverted, through an inv_1 and out of Q_N, while n0 keeps its flop: its forced
* fall after the close must stay a falling D, which the flop never takes, because in state 100 it
* passes through 000.
xcapa gate vss vss vdd vdd capclkb sky130_fd_sc_hd__inv_2
xcapb capclkb vss vss vdd vdd capclk sky130_fd_sc_hd__inv_2
cw_cap capclk vss 3f $ 25 um
xcs1 n1 vss vss vdd vdd cs1 sky130_fd_sc_hd__inv_1
xcs2 n2 vss vss vdd vdd cs2 sky130_fd_sc_hd__inv_1
xcap0 capclk n0 vss vss vdd vdd taps0 sky130_fd_sc_hd__dfxtp_1
xcap1 capclk cs1 vss vss vdd vdd capq1 taps1 sky130_fd_sc_hd__dfxbp_1
xcap2 capclk cs2 vss vss vdd vdd capq2 taps2 sky130_fd_sc_hd__dfxbp_1
xcapf gate pickq_held vss vss vdd vdd fired sky130_fd_sc_hd__dfxtp_1

* COUNTER A
* Two-flop Johnson stage (mod 4) on n0 rising, then a synchronous 3-bit binary stage on its wrap.
xj1 j2b t0 clr j1 j1b vdd vss tspc_dffr
xj2 j1 t0 clr j2 j2b vdd vss tspc_dffr
* kclk = j2b or clr: it rises at the start of the clear and stays high through it, so clearing j2
* cannot clock the binary stage after its own clear has ended.
xkc j2 clrb vss vss vdd vdd kclk sky130_fd_sc_hd__nand2_2
cw_kclk kclk vss 3f $ 25 um
xk0 k0b kclk clr k0 k0b vdd vss tspc_dffr
xk1x k1 k0 vss vss vdd vdd k1d sky130_fd_sc_hd__xor2_1
xk1 k1d kclk clr k1 k1b vdd vss tspc_dffr
xk2a k0 k1 vss vss vdd vdd k01 sky130_fd_sc_hd__and2_1
xk2x k2 k01 vss vss vdd vdd k2d sky130_fd_sc_hd__xor2_1
xk2 k2d kclk clr k2 k2b vdd vss tspc_dffr

* A one-hot state decode and buffered copies feed the compares, so the counter's own loop stays
* light.
xs00 j1 j2 vss vss vdd vdd s00 sky130_fd_sc_hd__nor2_2
xs10 j1b j2 vss vss vdd vdd s10 sky130_fd_sc_hd__nor2_2
xs11 j1b j2b vss vss vdd vdd s11 sky130_fd_sc_hd__nor2_2
xs01 j1 j2b vss vss vdd vdd s01 sky130_fd_sc_hd__nor2_2
xbj2 j2 vss vss vdd vdd jb2 sky130_fd_sc_hd__buf_2
xbk0 k0 vss vss vdd vdd kb0 sky130_fd_sc_hd__buf_2
xbk1 k1 vss vss vdd vdd kb1 sky130_fd_sc_hd__buf_2
xbk2 k2 vss vss vdd vdd kb2 sky130_fd_sc_hd__buf_2
* 50 um each to the compares of both picks
cw_s00 s00 vss 7f
cw_s10 s10 vss 7f
cw_s11 s11 vss 7f
cw_s01 s01 vss 7f
cw_jb2 jb2 vss 7f
cw_kb0 kb0 vss 7f
cw_kb1 kb1 vss 7f
cw_kb2 kb2 vss 7f
cw_k1d k1d vss 7f
cw_k2d k2d vss 7f

* OVERFLOW
* Set by the binary stage's wrap (A passing 31). Its clear starts one buffer after the counters'
* and lasts until 13 buffers into the next window, so the clock edge from clearing k2 always
* falls inside it. A real wrap needs 32 ring periods of the window, far later.
xovf k2b vdd ovfclrb vss vss vdd vdd overflow sky130_fd_sc_hd__dfrtp_1

* COUNTER B
* Clocked by fb = NOR(n0, gate), which also rises once as the window opens, so B is cleared to 1
* and reads 0 after that first edge. bpar is then the parity of the n0 falling edges in the window.
xgb gate vss vss vdd vdd gateb sky130_fd_sc_hd__inv_2
xfbn tc0b gateb vss vss vdd vdd fbn sky130_fd_sc_hd__nand2_1
xfb fbn vss vss vdd vdd fb sky130_fd_sc_hd__inv_2
cw_fb fb vss 3f $ 20 um
xbp bpar fb clr bq bpar vdd vss tspc_dffr

* FALLING-EDGE ENABLE CLOCK
* fe = NOR(n2, gate) rises as the window opens and on every n2 falling, for the picks.
xfen t2b gateb vss vss vdd vdd fen sky130_fd_sc_hd__nand2_1
xfe fen vss vss vdd vdd fe sky130_fd_sc_hd__inv_2
cw_fe fe vss 7f $ 50 um to both picks

* COUNT REGISTER
* Kit latches, open from 2 to 10 buffers after the close. A Johnson wrap on the last n0 rise of
* a window moves the binary stage up to about 1 ns after the close at ss, and an edge-triggered
* register six buffers after the close caught it part way. The latch follows the carry until it
* closes and gives a settled count long before posclk. It is static, so it holds through a long
* gated time. The parity keeps its TSPC register.
xa0r j1 j2 vss vss vdd vdd a0r sky130_fd_sc_hd__xor2_1
xcnt0 a0r cntclk vss vss vdd vdd count0 sky130_fd_sc_hd__dlxtp_1
xcnt1 j2 cntclk vss vss vdd vdd count1 sky130_fd_sc_hd__dlxtp_1
xcnt2 k0 cntclk vss vss vdd vdd count2 sky130_fd_sc_hd__dlxtp_1
xcnt3 k1 cntclk vss vss vdd vdd count3 sky130_fd_sc_hd__dlxtp_1
xcnt4 k2 cntclk vss vss vdd vdd count4 sky130_fd_sc_hd__dlxtp_1
xcntp bpar parclk vss parity parb vdd vss tspc_dffr

* CLOSE SEQUENCE
* A chain of kit buffers times the sequence, because what it waits for is kit and TSPC logic:
* count latches open from 2 to 10 buffers after the close, parity register clocked 8 buffers
* after it (pulse to 12), posclk at 11, counter clear from 12 to 16 and overflow clear from 13 on.
* The count latches close two buffers before the clear. The parity waits, because an n0 fall
* that comes with the close can clip fb, and B then needs time to settle. overflow is still high
* two buffers after posclk, for the core logic, and the counter clear must end within the
* shortest gated time (2.25 ns less REFBUF's skew) at the slow corner. The parity and clear
* pulses span four buffers, because the gates that form them take a buffer off each.
xdl1 gate vss vss vdd vdd b1 sky130_fd_sc_hd__buf_1
xdl2 b1 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_1
xdl3 b2 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_1
xdl4 b3 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_1
xdl5 b4 vss vss vdd vdd b5 sky130_fd_sc_hd__buf_1
xdl6 b5 vss vss vdd vdd b6 sky130_fd_sc_hd__buf_1
xdl7 b6 vss vss vdd vdd b7 sky130_fd_sc_hd__buf_1
xdl8 b7 vss vss vdd vdd b8 sky130_fd_sc_hd__buf_1
xdl9 b8 vss vss vdd vdd b9 sky130_fd_sc_hd__buf_1
xdl10 b9 vss vss vdd vdd b10 sky130_fd_sc_hd__buf_1
xdl11 b10 vss vss vdd vdd b11 sky130_fd_sc_hd__buf_1
xdl12 b11 vss vss vdd vdd b12 sky130_fd_sc_hd__buf_1
xdl13 b12 vss vss vdd vdd b13 sky130_fd_sc_hd__buf_1
xdl14 b13 vss vss vdd vdd b14 sky130_fd_sc_hd__buf_1
xdl15 b14 vss vss vdd vdd b15 sky130_fd_sc_hd__buf_1
xdl16 b15 vss vss vdd vdd b16 sky130_fd_sc_hd__buf_1
xcp b10 b2 vss vss vdd vdd cntp sky130_fd_sc_hd__and2b_1
xcc cntp vss vss vdd vdd cntclk sky130_fd_sc_hd__buf_8 $ kept from the TSPC register, so the latches close where measured
xpp b12 b8 vss vss vdd vdd parp sky130_fd_sc_hd__and2b_1
xpc parp vss vss vdd vdd parclk sky130_fd_sc_hd__buf_2
cw_par parclk vss 3f $ 20 um
xpos b11 vss vss vdd vdd posclk sky130_fd_sc_hd__buf_2
xc16 b16 vss vss vdd vdd b16b sky130_fd_sc_hd__inv_1
xclrb b12 b16b vss vss vdd vdd clrb sky130_fd_sc_hd__nand2_4
xclr clrb vss vss vdd vdd clr sky130_fd_sc_hd__inv_8 $ six TSPC clears; the picks take clrb
xovfr b13 vss vss vdd vdd ovfclrb sky130_fd_sc_hd__inv_1
cw_clr clr vss 7f $ 50 um
cw_clrb clrb vss 7f $ 50 um, both picks and kclk
cw_pickrst pickrst vss 7f $ 50 um
cw_cnt cntclk vss 5f $ 40 um, five count latches

* PICK CLEAR
* The picks clear two buffers after the close so that fired catches pick_held first, and
* release as soon as the window opens.
xprst gate b2 vss vss vdd vdd pickrst sky130_fd_sc_hd__and2_1

* LIVE PICK ENABLE
* repl_en is latched while the picks are held clear, so a change during a window waits for the
* next gated time and can never cut or start a live pick part-way. A low enable deselects every
* live tap and holds the live enables clear, so the tap mux and the flops stay still.
xenl repl_en pickrst vss vss vdd vdd en_live sky130_fd_sc_hd__dlxtp_1
xlrun clrb en_live vss vss vdd vdd run_live sky130_fd_sc_hd__and2_1
xls0 live_tap0 en_live vss vss vdd vdd lsel0 sky130_fd_sc_hd__and2_1
xls1 live_tap1 en_live vss vss vdd vdd lsel1 sky130_fd_sc_hd__and2_1
xls2 live_tap2 en_live vss vss vdd vdd lsel2 sky130_fd_sc_hd__and2_1

* HELD PICK
* Targets come decoded from the core logic: the period word is the compare value v and the tap
* word is (sel0, sel1, sel2, pol, ub, pz).
xph held_period0 held_period1 held_period2 held_period3 held_period4
+ held_tap0 held_tap1 held_tap2 held_tap3 held_tap4 held_tap5
+ s00 s10 s11 s01 jb2 kb0 kb1 kb2 k1d k2d t0p fe t0b t1b t2b pickrst clrb pickq_held pick_held vdd vss
+ ring_pick

* LIVE PICK
xpl live_period0 live_period1 live_period2 live_period3 live_period4
+ lsel0 lsel1 lsel2 live_tap3 live_tap4 live_tap5
+ s00 s10 s11 s01 jb2 kb0 kb1 kb2 k1d k2d t0p fe t0b t1b t2b pickrst run_live pickq_live pick_live vdd vss
+ ring_pick

* PICK DRIVERS
* The pick flop is far too weak for a selector input, so each pick leaves through a kit clock
* buffer. The held pick drives the main SEL and the live pick REPL2's copy of it. The live pick's
* clkbuf_16 was sized when it also drove REPL1's SEL and two return inverters.
xdph pickq_held vss vss vdd vdd pick_held sky130_fd_sc_hd__clkbuf_8
xdpl pickq_live vss vss vdd vdd pick_live sky130_fd_sc_hd__clkbuf_16

.ends ring_half


.subckt ring_pick v0 v1 v2 v3 v4 sel0 sel1 sel2 pol ub pz
+ s00 s10 s11 s01 j2 k0 k1 k2 kn1 kn2 t0 fe t0b t1b t2b pickrst run pick pickfb vdd vss

* ENABLE CLEARS
* run is low during the counter clear and while the pick is off. Taps 1 and 2 (ub) take the
* falling-edge enable, the others the rising one, and the unused enable is held clear.
xua ub vss vss vdd vdd ua sky130_fd_sc_hd__inv_1
xrsta run ua vss vss vdd vdd rsta sky130_fd_sc_hd__nand2_1
xrstf run ub vss vss vdd vdd rstf sky130_fd_sc_hd__nand2_1

* HIGH PART
* khit serves the states 10, 11 and 01, two or more periods after k moves. The state 00 comes one
* period after the wrap, too soon for a compare of the new k, so it takes kreg = [k + 1 == v_hi]
* caught on j2 rising in the group before, preset to [v_hi == 0] while gated. k + 1 is the binary
* stage's own next state (k0 inverted, k1d, k2d). The preset holds until the window opens, so a
* target that changes after the clear still takes it.
xk0 k0 v2 vss vss vdd vdd kq0 sky130_fd_sc_hd__xnor2_1
xk1 k1 v3 vss vss vdd vdd kq1 sky130_fd_sc_hd__xnor2_1
xk2 k2 v4 vss vss vdd vdd kq2 sky130_fd_sc_hd__xnor2_1
xkh kq0 kq1 kq2 vss vss vdd vdd khit sky130_fd_sc_hd__and3_1
xl0 k0 v2 vss vss vdd vdd lq0 sky130_fd_sc_hd__xor2_1
xl1 kn1 v3 vss vss vdd vdd lq1 sky130_fd_sc_hd__xnor2_1
xl2 kn2 v4 vss vss vdd vdd lq2 sky130_fd_sc_hd__xnor2_1
xkm lq0 lq1 lq2 vss vss vdd vdd knext sky130_fd_sc_hd__and3_1
xzh v2 v3 v4 vss vss vdd vdd zhi sky130_fd_sc_hd__nor3_1
xks pickrst zhi vss vss vdd vdd kset sky130_fd_sc_hd__and2_1
xkr zhi pickrst vss vss vdd vdd kclr sky130_fd_sc_hd__and2b_1
xkreg knext j2 kset kclr kreg kregb vdd vss tspc_dffsr

* COMPARE
* One nand4 per Johnson state, with the state on the input next to the output and the low part
* of v as static gating.
xnv0 v0 vss vss vdd vdd nv0 sky130_fd_sc_hd__inv_1
xnv1 v1 vss vss vdd vdd nv1 sky130_fd_sc_hd__inv_1
xt00 s00 kreg nv0 nv1 vss vss vdd vdd t00 sky130_fd_sc_hd__nand4_1
xt10 s10 khit v0 nv1 vss vss vdd vdd t10 sky130_fd_sc_hd__nand4_1
xt11 s11 khit nv0 v1 vss vss vdd vdd t11 sky130_fd_sc_hd__nand4_1
xt01 s01 khit v0 v1 vss vss vdd vdd t01 sky130_fd_sc_hd__nand4_1
xeq t00 t10 t11 t01 vss vss vdd vdd eq sky130_fd_sc_hd__nand4_1

* PERIOD ENABLES
* The enables only rise within a window, and the pick is the first selected tap edge after its
* enable. era = [A == v] caught on n0 rising serves taps 3 to 6. ef follows erb on n2 falling
* for taps 1 and 2, and the window-open edge of fe sets it at once for a target in period 0 (pz).
xera eq vss t0 rsta era era vdd vss tspc_pick
xerb eq vss t0 rstf erb erb vdd vss tspc_pick
xef erb pz fe rstf ef ef vdd vss tspc_pick

* TAP MUX
* The selected input rises on its tap edge, and so does pclk.
xx0 t0b pol vss vss vdd vdd x0 sky130_fd_sc_hd__xor2_1
xx1 t1b pol vss vss vdd vdd x1 sky130_fd_sc_hd__xor2_1
xx2 t2b pol vss vss vdd vdd x2 sky130_fd_sc_hd__xor2_1
xy0 x0 sel0 vss vss vdd vdd y0 sky130_fd_sc_hd__nand2_1
xy1 x1 sel1 vss vss vdd vdd y1 sky130_fd_sc_hd__nand2_1
xy2 x2 sel2 vss vss vdd vdd y2 sky130_fd_sc_hd__nand2_1
xmux y0 y1 y2 vss vss vdd vdd pclk sky130_fd_sc_hd__nand3_1
cw_pclk pclk vss 1f $ 10 um

* PICK FLOP
* The keeper and the set feedback come from the buffered pick, which leaves q with the buffer
* input alone and shortens the flop's clock-to-output time.
xpf era ef pclk pickrst pickfb pick vdd vss tspc_pick

.ends ring_pick
