.subckt refbuf ckref rst_n run ck ckb clk_half gate_h gate_l vdd vss

* INPUT BUFFER
xin ckref ck ckb vdd vss fine_ckbuf

* DIVIDE BY TWO
* Reset from the DLL's rst_n, so that clk_half starts low and rises on the first ck rise after
* the reset. dfrtp_1, the one reset flop among the characterised cells, has no Q_N, so an inv_1
* closes the loop. clk_half rises 41 ps and falls 68 ps later than from the former dfxbp_1 (tt).
xdiv ck half_n rst_n vss vss vdd vdd clk_half sky130_fd_sc_hd__dfrtp_1
xdivn clk_half vss vss vdd vdd half_n sky130_fd_sc_hd__inv_1

* RING GATES
* Each half takes run through a latch that is open only while that half is gated, so a change
* of run can never shorten a window.
xrunh run ck vss vss vdd vdd run_h sky130_fd_sc_hd__dlxtn_1
xrunl run ck vss vss vdd vdd run_l sky130_fd_sc_hd__dlxtp_1
* nand2_4: each gate carries about 35 fF, and a slow close lets the ring run on for several
* steps after the capture, which the counters then count.
xgh ck run_h vss vss vdd vdd gate_h sky130_fd_sc_hd__nand2_4
xgl ckb run_l vss vss vdd vdd gate_l sky130_fd_sc_hd__nand2_4

* WIRE LOADS (estimates)
* Lengths from the floorplan (Core nets and timing, Floorplan). ck and ckb reach both halves.
cwck ck vss 35f $ 270 um: DRV, REPL1_H's TDC head and DRV copy, REPL2_L
cwckb ckb vss 35f $ 270 um: REPL1_L's TDC head and DRV copy, REPL2_H
cwrh run_h vss 1f
cwrl run_l vss 1f
cwgh gate_h vss 8f $ 60 um to the H ring and its gate fan-out
cwgl gate_l vss 8f $ 60 um to the L ring and its gate fan-out
cwhalf clk_half vss 17f $ 130 um to the logic's clock root
.ends
