fine path: SEL, MIX, COMB and DRV into 50 fF, REFBUF delay
* Written by bench/fine_path_deck.py; change the script, not this deck.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/refbuf.sp
.include $ROOT/spice/sel.sp
.include $ROOT/spice/mix.sp
.include $ROOT/spice/comb.sp
.include $ROOT/spice/drv.sp

.param vs=1
vsup vdd 0 {vdd*vs}
vgnd vss 0 0
xbias vbn vbp vdd vss bias

* REFERENCE AND REFBUF
* 125 MHz with 50 ps edges through 50 ohm. ck and ckb carry the pins of the core's other clock loads
* (the floorplan's wires are inside REFBUF).
vref ref_src 0 pulse(0 {vdd*vs} 0.5n 50p 50p 3.95n 8n)
rref ref_src ckref 50
xrefbuf ckref vdd run ck ckb clk_half gate_h gate_l vdd vss refbuf
cck ck vss 30f
cckb ckb vss 22f
chalf clk_half vss 7f
xgload_h gate_h gl_h vbn vbp vdd vss ring_inv
xgload_l gate_l gl_l vbn vbp vdd vss ring_inv

* CONTROL INPUTS
* run and bypass reach the core through the kit buffers of CTRL's outputs.
vrun run_src 0 pwl(0 0 18.00n 0 18.05n {vdd*vs} 46.50n {vdd*vs} 46.55n 0)
rrun run_src run_in 100
xrun run_in vss vss vdd vdd run sky130_fd_sc_hd__buf_4
cwrun run vss 17f
* bypass is switched inside a high phase of ck, so the retime flop must hold it to the next fall
vbyp bypass_src 0 pwl(0 0 170.00n 0 170.05n {vdd*vs} 186.00n {vdd*vs} 186.05n 0)
rbyp bypass_src bypass_in 100
xbyp bypass_in vss vss vdd vdd bypass sky130_fd_sc_hd__buf_2
cwbyp bypass vss 7f

* PICK DRIVERS
* Each pick comes from a kit inverter, which stands for the pick flop's output stage.
vpl pick_src_l 0 pulse(0 {vdd*vs} 8.00n 50p 50p 1.45n 8.00n)
rpl pick_src_l pick_in_l 50
xpnl pick_in_l vss vss vdd vdd pick_n_l sky130_fd_sc_hd__inv_1
xpl pick_n_l vss vss vdd vdd pick_l sky130_fd_sc_hd__inv_2
cwpl pick_l vss 9f
vph pick_src_h 0 pulse(0 {vdd*vs} 11.50n 50p 50p 1.45n 8.00n)
rph pick_src_h pick_in_h 50
xpnh pick_in_h vss vss vdd vdd pick_n_h sky130_fd_sc_hd__inv_1
xph pick_n_h vss vss vdd vdd pick_h sky130_fd_sc_hd__inv_2
cwph pick_h vss 9f

* CODES
* Each half takes its D and F through its own kit buffers, as from its bank.
vd_l0 d_l0_src 0 pwl(0 0 21.00n 0 21.05n {vdd*vs} 37.00n {vdd*vs} 37.05n 0 45.00n 0 45.05n {vdd*vs} 53.00n {vdd*vs} 53.05n 0 61.00n 0 61.05n {vdd*vs} 133.00n {vdd*vs} 133.05n 0 149.00n 0 149.05n {vdd*vs} 157.00n {vdd*vs} 157.05n 0)
rd_l0 d_l0_src d_l0_in 100
xd_l0 d_l0_in vss vss vdd vdd d_l0 sky130_fd_sc_hd__buf_1
cwd_l0 d_l0 vss 10f
vd_l1 d_l1_src 0 pwl(0 0 21.00n 0 21.05n {vdd*vs} 29.00n {vdd*vs} 29.05n 0 37.00n 0 37.05n {vdd*vs} 45.00n {vdd*vs} 45.05n 0 53.00n 0 53.05n {vdd*vs} 133.00n {vdd*vs} 133.05n 0 149.00n 0 149.05n {vdd*vs} 157.00n {vdd*vs} 157.05n 0)
rd_l1 d_l1_src d_l1_in 100
xd_l1 d_l1_in vss vss vdd vdd d_l1 sky130_fd_sc_hd__buf_1
cwd_l1 d_l1 vss 10f
vd_l2 d_l2_src 0 pwl(0 0 21.00n 0 21.05n {vdd*vs} 29.00n {vdd*vs} 29.05n 0 45.00n 0 45.05n {vdd*vs} 61.00n {vdd*vs} 61.05n 0 133.00n 0 133.05n {vdd*vs} 157.00n {vdd*vs} 157.05n 0)
rd_l2 d_l2_src d_l2_in 100
xd_l2 d_l2_in vss vss vdd vdd d_l2 sky130_fd_sc_hd__buf_1
cwd_l2 d_l2 vss 10f
vf_l0 f_l0_src 0 pwl(0 0 77.00n 0 77.05n {vdd*vs} 85.00n {vdd*vs} 85.05n 0 93.00n 0 93.05n {vdd*vs} 101.00n {vdd*vs} 101.05n 0 109.00n 0 109.05n {vdd*vs} 117.00n {vdd*vs} 117.05n 0 125.00n 0 125.05n {vdd*vs} 133.00n {vdd*vs} 133.05n 0 149.00n 0 149.05n {vdd*vs} 157.00n {vdd*vs} 157.05n 0)
rf_l0 f_l0_src f_l0_in 100
xf_l0 f_l0_in vss vss vdd vdd f_l0 sky130_fd_sc_hd__buf_1
cwf_l0 f_l0 vss 10f
vf_l1 f_l1_src 0 pwl(0 0 85.00n 0 85.05n {vdd*vs} 101.00n {vdd*vs} 101.05n 0 117.00n 0 117.05n {vdd*vs} 133.00n {vdd*vs} 133.05n 0 149.00n 0 149.05n {vdd*vs} 157.00n {vdd*vs} 157.05n 0)
rf_l1 f_l1_src f_l1_in 100
xf_l1 f_l1_in vss vss vdd vdd f_l1 sky130_fd_sc_hd__buf_1
cwf_l1 f_l1 vss 10f
vf_l2 f_l2_src 0 pwl(0 0 101.00n 0 101.05n {vdd*vs} 133.00n {vdd*vs} 133.05n 0 149.00n 0 149.05n {vdd*vs} 157.00n {vdd*vs} 157.05n 0)
rf_l2 f_l2_src f_l2_in 100
xf_l2 f_l2_in vss vss vdd vdd f_l2 sky130_fd_sc_hd__buf_1
cwf_l2 f_l2 vss 10f
vd_h0 d_h0_src 0 pwl(0 0 24.50n 0 24.55n {vdd*vs} 40.50n {vdd*vs} 40.55n 0 48.50n 0 48.55n {vdd*vs} 56.50n {vdd*vs} 56.55n 0 64.50n 0 64.55n {vdd*vs} 136.50n {vdd*vs} 136.55n 0 152.50n 0 152.55n {vdd*vs} 160.50n {vdd*vs} 160.55n 0)
rd_h0 d_h0_src d_h0_in 100
xd_h0 d_h0_in vss vss vdd vdd d_h0 sky130_fd_sc_hd__buf_1
cwd_h0 d_h0 vss 10f
vd_h1 d_h1_src 0 pwl(0 0 24.50n 0 24.55n {vdd*vs} 32.50n {vdd*vs} 32.55n 0 40.50n 0 40.55n {vdd*vs} 48.50n {vdd*vs} 48.55n 0 56.50n 0 56.55n {vdd*vs} 136.50n {vdd*vs} 136.55n 0 152.50n 0 152.55n {vdd*vs} 160.50n {vdd*vs} 160.55n 0)
rd_h1 d_h1_src d_h1_in 100
xd_h1 d_h1_in vss vss vdd vdd d_h1 sky130_fd_sc_hd__buf_1
cwd_h1 d_h1 vss 10f
vd_h2 d_h2_src 0 pwl(0 0 24.50n 0 24.55n {vdd*vs} 32.50n {vdd*vs} 32.55n 0 48.50n 0 48.55n {vdd*vs} 64.50n {vdd*vs} 64.55n 0 136.50n 0 136.55n {vdd*vs} 160.50n {vdd*vs} 160.55n 0)
rd_h2 d_h2_src d_h2_in 100
xd_h2 d_h2_in vss vss vdd vdd d_h2 sky130_fd_sc_hd__buf_1
cwd_h2 d_h2 vss 10f
vf_h0 f_h0_src 0 pwl(0 0 80.50n 0 80.55n {vdd*vs} 88.50n {vdd*vs} 88.55n 0 96.50n 0 96.55n {vdd*vs} 104.50n {vdd*vs} 104.55n 0 112.50n 0 112.55n {vdd*vs} 120.50n {vdd*vs} 120.55n 0 128.50n 0 128.55n {vdd*vs} 136.50n {vdd*vs} 136.55n 0 152.50n 0 152.55n {vdd*vs} 160.50n {vdd*vs} 160.55n 0)
rf_h0 f_h0_src f_h0_in 100
xf_h0 f_h0_in vss vss vdd vdd f_h0 sky130_fd_sc_hd__buf_1
cwf_h0 f_h0 vss 10f
vf_h1 f_h1_src 0 pwl(0 0 88.50n 0 88.55n {vdd*vs} 104.50n {vdd*vs} 104.55n 0 120.50n 0 120.55n {vdd*vs} 136.50n {vdd*vs} 136.55n 0 152.50n 0 152.55n {vdd*vs} 160.50n {vdd*vs} 160.55n 0)
rf_h1 f_h1_src f_h1_in 100
xf_h1 f_h1_in vss vss vdd vdd f_h1 sky130_fd_sc_hd__buf_1
cwf_h1 f_h1 vss 10f
vf_h2 f_h2_src 0 pwl(0 0 104.50n 0 104.55n {vdd*vs} 136.50n {vdd*vs} 136.55n 0 152.50n 0 152.55n {vdd*vs} 160.50n {vdd*vs} 160.55n 0)
rf_h2 f_h2_src f_h2_in 100
xf_h2 f_h2_in vss vss vdd vdd f_h2 sky130_fd_sc_hd__buf_1
cwf_h2 f_h2 vss 10f

* FINE PATH, BOTH HALVES
xsel_l pick_l d_l0 d_l1 d_l2 la lb vbn vbp vdd vss sel
xmix_l la lb f_l0 f_l1 f_l2 set vdd vss mix
cwset set vss 4f
xsel_h pick_h d_h0 d_h1 d_h2 ha hb vbn vbp vdd vss sel
xmix_h ha hb f_h0 f_h1 f_h2 clr vdd vss mix
cwclr clr vss 4f
xcomb set clr comb_out vdd vss comb
xdrv comb_out ck bypass ckdll vdd vss drv
cload ckdll vss 50f

.tran 5p 200n 0 10p

.control
set num_threads=1
run
let vh = mean(v(vdd))/2

* REFBUF
let t_in_r = -1
let t_in_f = -1
meas tran t_in_r trig v(ckref) val=$&vh rise=3 targ v(ck) val=$&vh rise=3
meas tran t_in_f trig v(ckref) val=$&vh fall=3 targ v(ck) val=$&vh fall=3
let t_in_ps = 1e12*t_in_r
if t_in_f > t_in_r
  let t_in_ps = 1e12*t_in_f
end
let t_in_skew_ps = 1e12*(t_in_r - t_in_f)

* RING GATES AND DIVIDER
* run rises inside a high phase and falls inside a low phase: three full H and four full L windows.
* Before the first ck edge the run latches hold their power-up state, so counting starts at 10 ns.
let gh1 = -1
meas tran gh1 trig v(gate_h) val=$&vh fall=1 td=10n targ v(gate_h) val=$&vh rise=1 td=10n
let gh2 = -1
meas tran gh2 trig v(gate_h) val=$&vh fall=2 td=10n targ v(gate_h) val=$&vh rise=2 td=10n
let gh3 = -1
meas tran gh3 trig v(gate_h) val=$&vh fall=3 td=10n targ v(gate_h) val=$&vh rise=3 td=10n
let gl1 = -1
meas tran gl1 trig v(gate_l) val=$&vh fall=1 td=10n targ v(gate_l) val=$&vh rise=1 td=10n
let gl2 = -1
meas tran gl2 trig v(gate_l) val=$&vh fall=2 td=10n targ v(gate_l) val=$&vh rise=2 td=10n
let gl3 = -1
meas tran gl3 trig v(gate_l) val=$&vh fall=3 td=10n targ v(gate_l) val=$&vh rise=3 td=10n
let gl4 = -1
meas tran gl4 trig v(gate_l) val=$&vh fall=4 td=10n targ v(gate_l) val=$&vh rise=4 td=10n
let ckh = -1
let ckl = -1
meas tran ckh trig v(ck) val=$&vh rise=4 targ v(ck) val=$&vh fall=4
meas tran ckl trig v(ck) val=$&vh fall=4 targ v(ck) val=$&vh rise=5
let gate_width_err_ps = 0
if abs(gh1 - ckh)*1e12 > gate_width_err_ps
  let gate_width_err_ps = abs(gh1 - ckh)*1e12
end
if abs(gh2 - ckh)*1e12 > gate_width_err_ps
  let gate_width_err_ps = abs(gh2 - ckh)*1e12
end
if abs(gh3 - ckh)*1e12 > gate_width_err_ps
  let gate_width_err_ps = abs(gh3 - ckh)*1e12
end
if abs(gl1 - ckl)*1e12 > gate_width_err_ps
  let gate_width_err_ps = abs(gl1 - ckl)*1e12
end
if abs(gl2 - ckl)*1e12 > gate_width_err_ps
  let gate_width_err_ps = abs(gl2 - ckl)*1e12
end
if abs(gl3 - ckl)*1e12 > gate_width_err_ps
  let gate_width_err_ps = abs(gl3 - ckl)*1e12
end
if abs(gl4 - ckl)*1e12 > gate_width_err_ps
  let gate_width_err_ps = abs(gl4 - ckl)*1e12
end
let gh_extra = -1
let gl_extra = -1
meas tran gh_extra when v(gate_h)=$&vh fall=4 td=10n
meas tran gl_extra when v(gate_l)=$&vh fall=5 td=10n
let gate_extra_windows = 0
if gh_extra > 0
  let gate_extra_windows = gate_extra_windows + 1
end
if gl_extra > 0
  let gate_extra_windows = gate_extra_windows + 1
end
let half_period_ns = -1
meas tran half_period_ns trig v(clk_half) val=$&vh rise=2 targ v(clk_half) val=$&vh rise=3
let half_period_ns = half_period_ns*1e9

* PATH DELAYS
* Every delay is printed, and bench/fine_figures.py forms the MIX figures.
let dl0 = -1
meas tran dl0 trig v(pick_l) val=$&vh rise=1 td=7.70n targ v(ckdll) val=$&vh rise=1 td=7.70n
let dh0 = -1
meas tran dh0 trig v(pick_h) val=$&vh rise=1 td=11.20n targ v(ckdll) val=$&vh fall=1 td=11.20n
let dl1 = -1
meas tran dl1 trig v(pick_l) val=$&vh rise=1 td=15.70n targ v(ckdll) val=$&vh rise=1 td=15.70n
let dh1 = -1
meas tran dh1 trig v(pick_h) val=$&vh rise=1 td=19.20n targ v(ckdll) val=$&vh fall=1 td=19.20n
let dl2 = -1
meas tran dl2 trig v(pick_l) val=$&vh rise=1 td=23.70n targ v(ckdll) val=$&vh rise=1 td=23.70n
let dh2 = -1
meas tran dh2 trig v(pick_h) val=$&vh rise=1 td=27.20n targ v(ckdll) val=$&vh fall=1 td=27.20n
let dl3 = -1
meas tran dl3 trig v(pick_l) val=$&vh rise=1 td=31.70n targ v(ckdll) val=$&vh rise=1 td=31.70n
let dh3 = -1
meas tran dh3 trig v(pick_h) val=$&vh rise=1 td=35.20n targ v(ckdll) val=$&vh fall=1 td=35.20n
let dl4 = -1
meas tran dl4 trig v(pick_l) val=$&vh rise=1 td=39.70n targ v(ckdll) val=$&vh rise=1 td=39.70n
let dh4 = -1
meas tran dh4 trig v(pick_h) val=$&vh rise=1 td=43.20n targ v(ckdll) val=$&vh fall=1 td=43.20n
let dl5 = -1
meas tran dl5 trig v(pick_l) val=$&vh rise=1 td=47.70n targ v(ckdll) val=$&vh rise=1 td=47.70n
let dh5 = -1
meas tran dh5 trig v(pick_h) val=$&vh rise=1 td=51.20n targ v(ckdll) val=$&vh fall=1 td=51.20n
let dl6 = -1
meas tran dl6 trig v(pick_l) val=$&vh rise=1 td=55.70n targ v(ckdll) val=$&vh rise=1 td=55.70n
let dh6 = -1
meas tran dh6 trig v(pick_h) val=$&vh rise=1 td=59.20n targ v(ckdll) val=$&vh fall=1 td=59.20n
let dl7 = -1
meas tran dl7 trig v(pick_l) val=$&vh rise=1 td=63.70n targ v(ckdll) val=$&vh rise=1 td=63.70n
let dh7 = -1
meas tran dh7 trig v(pick_h) val=$&vh rise=1 td=67.20n targ v(ckdll) val=$&vh fall=1 td=67.20n
let dl8 = -1
meas tran dl8 trig v(pick_l) val=$&vh rise=1 td=71.70n targ v(ckdll) val=$&vh rise=1 td=71.70n
let dh8 = -1
meas tran dh8 trig v(pick_h) val=$&vh rise=1 td=75.20n targ v(ckdll) val=$&vh fall=1 td=75.20n
let dl9 = -1
meas tran dl9 trig v(pick_l) val=$&vh rise=1 td=79.70n targ v(ckdll) val=$&vh rise=1 td=79.70n
let dh9 = -1
meas tran dh9 trig v(pick_h) val=$&vh rise=1 td=83.20n targ v(ckdll) val=$&vh fall=1 td=83.20n
let dl10 = -1
meas tran dl10 trig v(pick_l) val=$&vh rise=1 td=87.70n targ v(ckdll) val=$&vh rise=1 td=87.70n
let dh10 = -1
meas tran dh10 trig v(pick_h) val=$&vh rise=1 td=91.20n targ v(ckdll) val=$&vh fall=1 td=91.20n
let dl11 = -1
meas tran dl11 trig v(pick_l) val=$&vh rise=1 td=95.70n targ v(ckdll) val=$&vh rise=1 td=95.70n
let dh11 = -1
meas tran dh11 trig v(pick_h) val=$&vh rise=1 td=99.20n targ v(ckdll) val=$&vh fall=1 td=99.20n
let dl12 = -1
meas tran dl12 trig v(pick_l) val=$&vh rise=1 td=103.70n targ v(ckdll) val=$&vh rise=1 td=103.70n
let dh12 = -1
meas tran dh12 trig v(pick_h) val=$&vh rise=1 td=107.20n targ v(ckdll) val=$&vh fall=1 td=107.20n
let dl13 = -1
meas tran dl13 trig v(pick_l) val=$&vh rise=1 td=111.70n targ v(ckdll) val=$&vh rise=1 td=111.70n
let dh13 = -1
meas tran dh13 trig v(pick_h) val=$&vh rise=1 td=115.20n targ v(ckdll) val=$&vh fall=1 td=115.20n
let dl14 = -1
meas tran dl14 trig v(pick_l) val=$&vh rise=1 td=119.70n targ v(ckdll) val=$&vh rise=1 td=119.70n
let dh14 = -1
meas tran dh14 trig v(pick_h) val=$&vh rise=1 td=123.20n targ v(ckdll) val=$&vh fall=1 td=123.20n
let dl15 = -1
meas tran dl15 trig v(pick_l) val=$&vh rise=1 td=127.70n targ v(ckdll) val=$&vh rise=1 td=127.70n
let dh15 = -1
meas tran dh15 trig v(pick_h) val=$&vh rise=1 td=131.20n targ v(ckdll) val=$&vh fall=1 td=131.20n
let dl16 = -1
meas tran dl16 trig v(pick_l) val=$&vh rise=1 td=135.70n targ v(ckdll) val=$&vh rise=1 td=135.70n
let dh16 = -1
meas tran dh16 trig v(pick_h) val=$&vh rise=1 td=139.20n targ v(ckdll) val=$&vh fall=1 td=139.20n
let dl17 = -1
meas tran dl17 trig v(pick_l) val=$&vh rise=1 td=143.70n targ v(ckdll) val=$&vh rise=1 td=143.70n
let dh17 = -1
meas tran dh17 trig v(pick_h) val=$&vh rise=1 td=147.20n targ v(ckdll) val=$&vh fall=1 td=147.20n
let dl18 = -1
meas tran dl18 trig v(pick_l) val=$&vh rise=1 td=151.70n targ v(ckdll) val=$&vh rise=1 td=151.70n
let dh18 = -1
meas tran dh18 trig v(pick_h) val=$&vh rise=1 td=155.20n targ v(ckdll) val=$&vh fall=1 td=155.20n
let ml8 = -1
meas tran ml8 trig v(pick_l) val=$&vh rise=1 td=71.70n targ v(set) val=$&vh rise=1 td=71.70n
let mh8 = -1
meas tran mh8 trig v(pick_h) val=$&vh rise=1 td=75.20n targ v(clr) val=$&vh rise=1 td=75.20n
let ml9 = -1
meas tran ml9 trig v(pick_l) val=$&vh rise=1 td=79.70n targ v(set) val=$&vh rise=1 td=79.70n
let mh9 = -1
meas tran mh9 trig v(pick_h) val=$&vh rise=1 td=83.20n targ v(clr) val=$&vh rise=1 td=83.20n
let ml10 = -1
meas tran ml10 trig v(pick_l) val=$&vh rise=1 td=87.70n targ v(set) val=$&vh rise=1 td=87.70n
let mh10 = -1
meas tran mh10 trig v(pick_h) val=$&vh rise=1 td=91.20n targ v(clr) val=$&vh rise=1 td=91.20n
let ml11 = -1
meas tran ml11 trig v(pick_l) val=$&vh rise=1 td=95.70n targ v(set) val=$&vh rise=1 td=95.70n
let mh11 = -1
meas tran mh11 trig v(pick_h) val=$&vh rise=1 td=99.20n targ v(clr) val=$&vh rise=1 td=99.20n
let ml12 = -1
meas tran ml12 trig v(pick_l) val=$&vh rise=1 td=103.70n targ v(set) val=$&vh rise=1 td=103.70n
let mh12 = -1
meas tran mh12 trig v(pick_h) val=$&vh rise=1 td=107.20n targ v(clr) val=$&vh rise=1 td=107.20n
let ml13 = -1
meas tran ml13 trig v(pick_l) val=$&vh rise=1 td=111.70n targ v(set) val=$&vh rise=1 td=111.70n
let mh13 = -1
meas tran mh13 trig v(pick_h) val=$&vh rise=1 td=115.20n targ v(clr) val=$&vh rise=1 td=115.20n
let ml14 = -1
meas tran ml14 trig v(pick_l) val=$&vh rise=1 td=119.70n targ v(set) val=$&vh rise=1 td=119.70n
let mh14 = -1
meas tran mh14 trig v(pick_h) val=$&vh rise=1 td=123.20n targ v(clr) val=$&vh rise=1 td=123.20n
let ml15 = -1
meas tran ml15 trig v(pick_l) val=$&vh rise=1 td=127.70n targ v(set) val=$&vh rise=1 td=127.70n
let mh15 = -1
meas tran mh15 trig v(pick_h) val=$&vh rise=1 td=131.20n targ v(clr) val=$&vh rise=1 td=131.20n
let ml17 = -1
meas tran ml17 trig v(pick_l) val=$&vh rise=1 td=143.70n targ v(set) val=$&vh rise=1 td=143.70n
let mh17 = -1
meas tran mh17 trig v(pick_h) val=$&vh rise=1 td=147.20n targ v(clr) val=$&vh rise=1 td=147.20n

* BYPASS SWITCHING
* Every ckdll phase from the last combiner cycle through bypass and back is timed.
let br1 = -1
let bf1 = -1
meas tran br1 when v(ckdll)=$&vh rise=1 td=159.50n
meas tran bf1 when v(ckdll)=$&vh fall=1 td=159.50n
let br2 = -1
let bf2 = -1
meas tran br2 when v(ckdll)=$&vh rise=2 td=159.50n
meas tran bf2 when v(ckdll)=$&vh fall=2 td=159.50n
let br3 = -1
let bf3 = -1
meas tran br3 when v(ckdll)=$&vh rise=3 td=159.50n
meas tran bf3 when v(ckdll)=$&vh fall=3 td=159.50n
let br4 = -1
let bf4 = -1
meas tran br4 when v(ckdll)=$&vh rise=4 td=159.50n
meas tran bf4 when v(ckdll)=$&vh fall=4 td=159.50n
let br5 = -1
let bf5 = -1
meas tran br5 when v(ckdll)=$&vh rise=5 td=159.50n
meas tran bf5 when v(ckdll)=$&vh fall=5 td=159.50n
let br6 = -1
let bf6 = -1
meas tran br6 when v(ckdll)=$&vh rise=6 td=159.50n
meas tran bf6 when v(ckdll)=$&vh fall=6 td=159.50n
let br7 = -1
let bf7 = -1
meas tran br7 when v(ckdll)=$&vh rise=7 td=159.50n
meas tran bf7 when v(ckdll)=$&vh fall=7 td=159.50n
let br8 = -1
let bf8 = -1
meas tran br8 when v(ckdll)=$&vh rise=8 td=159.50n
meas tran bf8 when v(ckdll)=$&vh fall=8 td=159.50n
let br9 = -1
let bf9 = -1
meas tran br9 when v(ckdll)=$&vh rise=9 td=159.50n
meas tran bf9 when v(ckdll)=$&vh fall=9 td=159.50n
let br10 = -1
let bf10 = -1
meas tran br10 when v(ckdll)=$&vh rise=10 td=159.50n
meas tran bf10 when v(ckdll)=$&vh fall=10 td=159.50n
let br11 = -1
let bf11 = -1
meas tran br11 when v(ckdll)=$&vh rise=11 td=159.50n
meas tran bf11 when v(ckdll)=$&vh fall=11 td=159.50n
let bypass_min_phase_ps = 1e6
let bypass_edges = 0
if br1 > 0
  let bypass_edges = bypass_edges + 1
end
if bf1 > 0
  let bypass_edges = bypass_edges + 1
end
if br1 > 0 & bf1 > br1
  if (bf1 - br1)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf1 - br1)*1e12
  end
end
if bf1 > 0 & br2 > bf1
  if (br2 - bf1)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (br2 - bf1)*1e12
  end
end
if br2 > 0
  let bypass_edges = bypass_edges + 1
end
if bf2 > 0
  let bypass_edges = bypass_edges + 1
end
if br2 > 0 & bf2 > br2
  if (bf2 - br2)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf2 - br2)*1e12
  end
end
if bf2 > 0 & br3 > bf2
  if (br3 - bf2)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (br3 - bf2)*1e12
  end
end
if br3 > 0
  let bypass_edges = bypass_edges + 1
end
if bf3 > 0
  let bypass_edges = bypass_edges + 1
end
if br3 > 0 & bf3 > br3
  if (bf3 - br3)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf3 - br3)*1e12
  end
end
if bf3 > 0 & br4 > bf3
  if (br4 - bf3)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (br4 - bf3)*1e12
  end
end
if br4 > 0
  let bypass_edges = bypass_edges + 1
end
if bf4 > 0
  let bypass_edges = bypass_edges + 1
end
if br4 > 0 & bf4 > br4
  if (bf4 - br4)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf4 - br4)*1e12
  end
end
if bf4 > 0 & br5 > bf4
  if (br5 - bf4)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (br5 - bf4)*1e12
  end
end
if br5 > 0
  let bypass_edges = bypass_edges + 1
end
if bf5 > 0
  let bypass_edges = bypass_edges + 1
end
if br5 > 0 & bf5 > br5
  if (bf5 - br5)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf5 - br5)*1e12
  end
end
if bf5 > 0 & br6 > bf5
  if (br6 - bf5)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (br6 - bf5)*1e12
  end
end
if br6 > 0
  let bypass_edges = bypass_edges + 1
end
if bf6 > 0
  let bypass_edges = bypass_edges + 1
end
if br6 > 0 & bf6 > br6
  if (bf6 - br6)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf6 - br6)*1e12
  end
end
if bf6 > 0 & br7 > bf6
  if (br7 - bf6)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (br7 - bf6)*1e12
  end
end
if br7 > 0
  let bypass_edges = bypass_edges + 1
end
if bf7 > 0
  let bypass_edges = bypass_edges + 1
end
if br7 > 0 & bf7 > br7
  if (bf7 - br7)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf7 - br7)*1e12
  end
end
if bf7 > 0 & br8 > bf7
  if (br8 - bf7)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (br8 - bf7)*1e12
  end
end
if br8 > 0
  let bypass_edges = bypass_edges + 1
end
if bf8 > 0
  let bypass_edges = bypass_edges + 1
end
if br8 > 0 & bf8 > br8
  if (bf8 - br8)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf8 - br8)*1e12
  end
end
if bf8 > 0 & br9 > bf8
  if (br9 - bf8)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (br9 - bf8)*1e12
  end
end
if br9 > 0
  let bypass_edges = bypass_edges + 1
end
if bf9 > 0
  let bypass_edges = bypass_edges + 1
end
if br9 > 0 & bf9 > br9
  if (bf9 - br9)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf9 - br9)*1e12
  end
end
if bf9 > 0 & br10 > bf9
  if (br10 - bf9)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (br10 - bf9)*1e12
  end
end
if br10 > 0
  let bypass_edges = bypass_edges + 1
end
if bf10 > 0
  let bypass_edges = bypass_edges + 1
end
if br10 > 0 & bf10 > br10
  if (bf10 - br10)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf10 - br10)*1e12
  end
end
if bf10 > 0 & br11 > bf10
  if (br11 - bf10)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (br11 - bf10)*1e12
  end
end
if br11 > 0
  let bypass_edges = bypass_edges + 1
end
if bf11 > 0
  let bypass_edges = bypass_edges + 1
end
if br11 > 0 & bf11 > br11
  if (bf11 - br11)*1e12 < bypass_min_phase_ps
    let bypass_min_phase_ps = (bf11 - br11)*1e12
  end
end

* FIGURES
let fine_min_ps = 1e12*dl1
if dh1 > dl1
  let fine_min_ps = 1e12*dh1
end
let fine_min_rise_ps = 1e12*dl1
let fine_min_fall_ps = 1e12*dh1
let sel_range_ps = 1e12*(dl2 + dh2 - dl1 - dh1)/2
let sel_step_ps = sel_range_ps/7
let sel_dnl_ps = 0
let step = 1e12*(dl3 - dl1) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dh3 - dh1) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dl4 - dl3) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dh4 - dh3) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dl8 - dl4) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dh8 - dh4) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dl17 - dl8) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dh17 - dh8) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dl5 - dl17) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dh5 - dh17) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dl6 - dl5) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dh6 - dh5) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dl2 - dl6) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let step = 1e12*(dh2 - dh6) - sel_step_ps
if abs(step) > sel_dnl_ps
  let sel_dnl_ps = abs(step)
end
let fine_range_ps = 1e12*(dl18 + dh18 - dl1 - dh1)/2
echo "t_in_ps = $&t_in_ps"
echo "t_in_skew_ps = $&t_in_skew_ps"
echo "gate_width_err_ps = $&gate_width_err_ps"
echo "gate_extra_windows = $&gate_extra_windows"
echo "half_period_ns = $&half_period_ns"
echo "fine_min_ps = $&fine_min_ps"
echo "fine_min_rise_ps = $&fine_min_rise_ps"
echo "fine_min_fall_ps = $&fine_min_fall_ps"
echo "sel_step_ps = $&sel_step_ps"
echo "sel_range_ps = $&sel_range_ps"
echo "sel_dnl_ps = $&sel_dnl_ps"
echo "fine_range_ps = $&fine_range_ps"
echo "bypass_min_phase_ps = $&bypass_min_phase_ps"
echo "bypass_edges = $&bypass_edges"

* SUPPLY SENSITIVITY
* Two short runs at -2% and +2% cover only the D = 0 and D = 7 cycles of the L half.
alterparam vs=0.98
reset
tran 5p 32n 0 10p
let vh = mean(v(vdd))/2
let lo_dl0 = -1
meas tran lo_dl0 trig v(pick_l) val=$&vh rise=1 td=7.70n targ v(ckdll) val=$&vh rise=1 td=7.70n
let lo_dl1 = -1
meas tran lo_dl1 trig v(pick_l) val=$&vh rise=1 td=15.70n targ v(ckdll) val=$&vh rise=1 td=15.70n
let lo_dl2 = -1
meas tran lo_dl2 trig v(pick_l) val=$&vh rise=1 td=23.70n targ v(ckdll) val=$&vh rise=1 td=23.70n
* each run makes a new plot, so the low-supply results are carried in variables
let lo_tau_value = lo_dl2 - lo_dl1
set lo_tau = "$&lo_tau_value"
set lo_min = "$&lo_dl1"
alterparam vs=1.02
reset
tran 5p 32n 0 10p
let vh = mean(v(vdd))/2
let hi_dl0 = -1
meas tran hi_dl0 trig v(pick_l) val=$&vh rise=1 td=7.70n targ v(ckdll) val=$&vh rise=1 td=7.70n
let hi_dl1 = -1
meas tran hi_dl1 trig v(pick_l) val=$&vh rise=1 td=15.70n targ v(ckdll) val=$&vh rise=1 td=15.70n
let hi_dl2 = -1
meas tran hi_dl2 trig v(pick_l) val=$&vh rise=1 td=23.70n targ v(ckdll) val=$&vh rise=1 td=23.70n
let sel_supply_sens = ln((hi_dl2 - hi_dl1)/$lo_tau)/ln(1.02/0.98)
let fine_supply_sens = ln(hi_dl1/$lo_min)/ln(1.02/0.98)
echo "sel_supply_sens = $&sel_supply_sens"
echo "fine_supply_sens = $&fine_supply_sens"

.endc
.end
