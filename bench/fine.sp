fine path: L half's SEL, MIX, COMB and DRV with its replicas setting the codes, picked edge swept
.include $ROOT/spice/bias.sp
.include $ROOT/spice/refbuf.sp
.include $ROOT/spice/sel.sp
.include $ROOT/spice/mix.sp
.include $ROOT/spice/comb.sp
.include $ROOT/spice/drv.sp
.include $ROOT/spice/tdc.sp
.include $ROOT/spice/repl1.sp
.include $ROOT/spice/tdu.sp
.include $ROOT/spice/bbpd.sp
.include $ROOT/spice/repl2.sp

* Each lead from the pick to the reference edge is held for two windows: REPL1 codes D in the
* first, REPL2 codes F with that D in the second, and the bank loads both after it. The held
* pick runs two windows behind the live pick, so the main path meets each lead with its own
* codes in the window after. A short first run with the codes held at zero measures the fine
* path's minimum and the SEL step, which place the leads across the fine path's whole window.
.param period=5n lead0=1n lead_step=0 first=1 held_shift=0 release=1
.param source_delay=0.2n pick_width=0.2n load_after=2.9n

vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vbn vbp vdd vss bias

* REFERENCE
* 50 ohm source with 50 ps edges and an estimated pad and wire load, rising at 2.5 ns + n*period
vref ref_src 0 pulse(0 {vdd} 2.5n 50p 50p {period/2-50p} {period})
rref ref_src ckref 50
cpad ckref vss 20f
xrefbuf ckref vdd vss ck ckb clk_half gate_h gate_l vdd vss refbuf

* H HALF
* The inputs of the H half's two replicas: REPL1_H's TDC head and DRV copy on ck, REPL2_H's
* inv_1 on ckb.
xh1_head ck vss vss vdd vdd h1_head_n sky130_fd_sc_hd__inv_8
xh1_drv ck vss vss vdd vdd h1_drv_n sky130_fd_sc_hd__inv_1
xh1_nand ck vss h1_nand_n vdd vss drv_nand
xh2 ckb vss vss vdd vdd h2_close_n sky130_fd_sc_hd__inv_1

* PICK FLOPS
* A kit flop with its output stage stands for each pick flop. It fires on the picked edge and is
* cleared from just after the close until ck falls, as the ring's picks are. Trains a and b fire
* in alternate windows with the same lead, which steps every second window.
va live_a 0 pulse(0 {vdd} {2.5n + first*period - lead0 - source_delay} 50p 50p {pick_width} {2*period - lead_step})
vb live_b 0 pulse(0 {vdd} {2.5n + (first + 1)*period - lead0 - source_delay} 50p 50p {pick_width} {2*period - lead_step})
vc held_a 0 pulse(0 {vdd} {2.5n + first*period + held_shift - lead0 - source_delay} 50p 50p {pick_width} {2*period - lead_step})
vd held_b 0 pulse(0 {vdd} {2.5n + (first + 1)*period + held_shift - lead0 - source_delay} 50p 50p {pick_width} {2*period - lead_step})
vclear clear_src 0 pulse({vdd} 0 2.6n 50p 50p 2.3n {period})
rclear clear_src clear_in 50
xclear1 clear_in vss vss vdd vdd clear_n sky130_fd_sc_hd__inv_1
xclear2 clear_n vss vss vdd vdd clear_b sky130_fd_sc_hd__inv_2

xlive_or live_a live_b vss vss vdd vdd live_nor sky130_fd_sc_hd__nor2_1
xlive_clk live_nor vss vss vdd vdd live_clk sky130_fd_sc_hd__inv_1
xlive_ff live_clk vdd clear_b vss vss vdd vdd live_q sky130_fd_sc_hd__dfrtp_1
xlive_n live_q vss vss vdd vdd live_qn sky130_fd_sc_hd__inv_1
xlive live_qn vss vss vdd vdd pick_live sky130_fd_sc_hd__inv_2
cwire_live pick_live vss 9f

xheld_or held_a held_b vss vss vdd vdd held_nor sky130_fd_sc_hd__nor2_1
xheld_clk held_nor vss vss vdd vdd held_clk sky130_fd_sc_hd__inv_1
xheld_ff held_clk vdd clear_b vss vss vdd vdd held_q sky130_fd_sc_hd__dfrtp_1
xheld_n held_q vss vss vdd vdd held_qn sky130_fd_sc_hd__inv_1
xheld held_qn vss vss vdd vdd pick_held sky130_fd_sc_hd__inv_2
cwire_held pick_held vss 9f
xfired vss pick_held vss vss vdd vdd fired sky130_fd_sc_hd__dfxtp_1    $ the ring's fired flop

* MAIN PATH
* Not named xsel: signoff rewrites xsel.xsel.a2 to xsel.xsel_a2 in every probe, because DRV
* holds a kit flop named xsel, and the SEL taps would then go unmeasured.
xselector pick_held dm0 dm1 dm2 tap_a tap_b vbn vbp vdd vss sel
xmix tap_a tap_b fm0 fm1 fm2 path_l vdd vss mix
cwire_path path_l vss 4f
xcomb path_l path_h comb_out vdd vss comb
xdrv comb_out ck vss ckdll vdd vss drv
cckdll ckdll vss 50f

* H PATH STAND-IN
* Clears the combiner 1.5 ns after each reference edge, inside the high phase.
vh_path h_src 0 pulse(0 {vdd} 4n 50p 50p 1n {period})
rh_path h_src h_in 50
xh_path1 h_in vss vss vdd vdd h_n sky130_fd_sc_hd__inv_1
xh_path2 h_n vss vss vdd vdd path_h sky130_fd_sc_hd__inv_2

* REPLICAS
xr1 ret tap0 ckb q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss repl1
xr2 pick_live ck dr0 dr1 dr2 f2 f1 f0 tap0 ret vbn vbp vdd vss repl2
* TDC word and SAR bits to the logic, 170 um each
cwire_q0 q0 vss 22f
cwire_q1 q1 vss 22f
cwire_q2 q2 vss 22f
cwire_q3 q3 vss 22f
cwire_q4 q4 vss 22f
cwire_q5 q5 vss 22f
cwire_q6 q6 vss 22f
cwire_q7 q7 vss 22f
cwire_f0 f0 vss 22f
cwire_f1 f1 vss 22f
cwire_f2 f2 vss 22f

* THERMOMETER TO BINARY
* Count of ones, at most 7, without the core logic's bubble correction.
xn1 q1 vss vss vdd vdd q1n sky130_fd_sc_hd__inv_1
xn3 q3 vss vss vdd vdd q3n sky130_fd_sc_hd__inv_1
xn5 q5 vss vss vdd vdd q5n sky130_fd_sc_hd__inv_1
xe2 q3 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_1
xe1 q1 q3n q5 vss vss vdd vdd d1 sky130_fd_sc_hd__a21o_1
xe0a q0 q1n q2 q3n vss vss vdd vdd d0a sky130_fd_sc_hd__a22o_1
xe0b q4 q5n q6 vss vss vdd vdd d0b sky130_fd_sc_hd__a21o_1
xe0 d0a d0b vss vss vdd vdd d0 sky130_fd_sc_hd__or2_1
xq0 q0 vss vss vdd vdd q0_load sky130_fd_sc_hd__inv_1
xq2 q2 vss vss vdd vdd q2_load sky130_fd_sc_hd__inv_1
xq4 q4 vss vss vdd vdd q4_load sky130_fd_sc_hd__inv_1
xq6 q6 vss vss vdd vdd q6_load sky130_fd_sc_hd__inv_1
xq7 q7 vss vss vdd vdd q7_load sky130_fd_sc_hd__inv_1

* BANK
* Loaded 0.6 ns after REPL2's last sample, which covers its flop delay at ss, while both replicas
* and the main path are idle. REPL2's D shifts into the main bank with REPL2's F on one edge.
vload load_src 0 pulse(0 {vdd} {2.5n + load_after} 50p 50p 1n {period})
rload load_src load_in 50
xload1 load_in vss vss vdd vdd load_n sky130_fd_sc_hd__inv_1
xload2 load_n vss vss vdd vdd load sky130_fd_sc_hd__inv_4
vrst rst_src 0 pwl(0 0 {release} 0 {release + 50p} {vdd})
rrst rst_src rst_in 50
xrst1 rst_in vss vss vdd vdd rst_n_n sky130_fd_sc_hd__inv_1
xrst2 rst_n_n vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_2
xdr0 load d0 rst_n vss vss vdd vdd dr0 sky130_fd_sc_hd__dfrtp_1
xdr1 load d1 rst_n vss vss vdd vdd dr1 sky130_fd_sc_hd__dfrtp_1
xdr2 load d2 rst_n vss vss vdd vdd dr2 sky130_fd_sc_hd__dfrtp_1
xdm0 load dr0 rst_n vss vss vdd vdd dm0 sky130_fd_sc_hd__dfrtp_1
xdm1 load dr1 rst_n vss vss vdd vdd dm1 sky130_fd_sc_hd__dfrtp_1
xdm2 load dr2 rst_n vss vss vdd vdd dm2 sky130_fd_sc_hd__dfrtp_1
xfm0 load f0 rst_n vss vss vdd vdd fm0 sky130_fd_sc_hd__dfrtp_1
xfm1 load f1 rst_n vss vss vdd vdd fm1 sky130_fd_sc_hd__dfrtp_1
xfm2 load f2 rst_n vss vss vdd vdd fm2 sky130_fd_sc_hd__dfrtp_1

* A 10 ps maximum step keeps every calibration figure within 0.6 ps of a 5 ps step. With 50 ps
* the path delays came out up to 22 ps long and moved with unrelated breakpoints.
.options method=trap klu

.control
set num_threads=1
save v(vdd) v(ckref) v(ck) v(ckdll) v(pick_live) v(pick_held) v(live_b) v(xr1.xpath.edge) v(xr1.xpath.pin)
save v(xr2.xsar.sample4) v(xr2.xsar.o1) v(xr1.xtdc.sample) v(xr1.xtdc.ca1) v(xr2.xsar.sample1) v(xr2.xsar.r3) v(xr2.xsar.o3)
save v(xr1.xtdc.b2) v(xr1.xtdc.a3) v(xr1.xtdc.b4) v(xr1.xtdc.a5) v(xr1.xtdc.b6) v(xr1.xtdc.a7) v(xr1.xtdc.b8) v(xr1.xtdc.a9)
save v(xselector.xsel.b1) v(xselector.xsel.a2) v(xselector.xsel.b3) v(xselector.xsel.a4) v(xselector.xsel.b5) v(xselector.xsel.a6) v(xselector.xsel.b7) v(xselector.xsel.a8)
save v(f2) v(f1) v(f0) v(xr2.xsar.s4) v(xr2.xsar.s2) v(xr2.xsar.s1) v(xr2.xsar.sample4) v(xr2.xsar.sample1)
save v(xr2.xpath.edge) v(xselector.xsel.a2) v(xselector.xsel.a8) v(dm0) v(dm1) v(dm2) v(fm0) v(fm1) v(fm2) v(dr0) v(dr1) v(dr2)

* CALIBRATION RUN
* Codes held at zero, both picks in windows 0 and 1 with a 1 ns lead. The picks of window 0
* only clear the combiners, which may start in either state.
alterparam release=1
alterparam first=0
alterparam held_shift=0
reset
tran 2p 14n 0 10p
let vh = mean(v(vdd))/2
meas tran t_ref when v(ckref)=$&vh rise=1 td=6n
meas tran t_ck when v(ck)=$&vh rise=1 td=6n
meas tran t_live when v(pick_live)=$&vh rise=1 td=5n
meas tran t_held when v(pick_held)=$&vh rise=1 td=5n
meas tran t_source when v(live_b)=$&vh rise=1 td=5n
meas tran t_edge when v(xr1.xpath.edge)=$&vh rise=1 td=5n
meas tran t_pin when v(xr1.xpath.pin)=$&vh rise=1 td=5n
meas tran t_dll when v(ckdll)=$&vh rise=1 td=5n
meas tran t_a2 when v(xselector.xsel.a2)=$&vh rise=1 td=5n
meas tran t_a8 when v(xselector.xsel.a8)=$&vh rise=1 td=5n
let t_in = t_ck - t_ref
let fine_min = t_dll - t_held
let tau = (t_a8 - t_a2)/6
let source_to_pick = t_live - t_source
let replica_offset = (t_edge - t_live) - t_in - fine_min
let path_offset_ps = ((t_pin - t_live) - fine_min)*1e12
let refbuf_offset_ps = ((t_edge - t_pin) - t_in)*1e12
let pick_skew_ps = (t_live - t_held)*1e12
echo "path_offset_ps = $&path_offset_ps"
echo "refbuf_offset_ps = $&refbuf_offset_ps"
echo "pick_skew_ps = $&pick_skew_ps"
let t_in_ps = t_in*1e12
let fine_min_ps = fine_min*1e12
let tau_ps = tau*1e12
let source_to_pick_ps = source_to_pick*1e12
let replica_offset_ps = replica_offset*1e12
echo "t_in_ps = $&t_in_ps"
echo "fine_min_ps = $&fine_min_ps"
echo "tau_ps = $&tau_ps"
echo "source_to_pick_ps = $&source_to_pick_ps"
echo "replica_offset_ps = $&replica_offset_ps"

* TDC THRESHOLDS
* Replica tap j + 2 and close tap 1 meet at arbiter j when the gap equals the difference of
* their delays from the replica edge and from ck. The ideal threshold is SEL's own tap j + 1,
* from the main SEL at D = 0, whose tap 0 is its input. Positive is late.
meas tran t_ca1 when v(xr1.xtdc.ca1)=$&vh rise=1 td=5n
meas tran t_tdc0 when v(xr1.xtdc.b2)=$&vh rise=1 td=5n
meas tran t_sel1 when v(xselector.xsel.b1)=$&vh rise=1 td=5n
meas tran t_tdc1 when v(xr1.xtdc.a3)=$&vh rise=1 td=5n
meas tran t_sel2 when v(xselector.xsel.a2)=$&vh rise=1 td=5n
meas tran t_tdc2 when v(xr1.xtdc.b4)=$&vh rise=1 td=5n
meas tran t_sel3 when v(xselector.xsel.b3)=$&vh rise=1 td=5n
meas tran t_tdc3 when v(xr1.xtdc.a5)=$&vh rise=1 td=5n
meas tran t_sel4 when v(xselector.xsel.a4)=$&vh rise=1 td=5n
meas tran t_tdc4 when v(xr1.xtdc.b6)=$&vh rise=1 td=5n
meas tran t_sel5 when v(xselector.xsel.b5)=$&vh rise=1 td=5n
meas tran t_tdc5 when v(xr1.xtdc.a7)=$&vh rise=1 td=5n
meas tran t_sel6 when v(xselector.xsel.a6)=$&vh rise=1 td=5n
meas tran t_tdc6 when v(xr1.xtdc.b8)=$&vh rise=1 td=5n
meas tran t_sel7 when v(xselector.xsel.b7)=$&vh rise=1 td=5n
meas tran t_tdc7 when v(xr1.xtdc.a9)=$&vh rise=1 td=5n
meas tran t_sel8 when v(xselector.xsel.a8)=$&vh rise=1 td=5n
let late0 = t_tdc0 - t_edge - (t_ca1 - t_ck) - (t_sel1 - t_held)
let late1 = t_tdc1 - t_edge - (t_ca1 - t_ck) - (t_sel2 - t_held)
let late2 = t_tdc2 - t_edge - (t_ca1 - t_ck) - (t_sel3 - t_held)
let late3 = t_tdc3 - t_edge - (t_ca1 - t_ck) - (t_sel4 - t_held)
let late4 = t_tdc4 - t_edge - (t_ca1 - t_ck) - (t_sel5 - t_held)
let late5 = t_tdc5 - t_edge - (t_ca1 - t_ck) - (t_sel6 - t_held)
let late6 = t_tdc6 - t_edge - (t_ca1 - t_ck) - (t_sel7 - t_held)
let late7 = t_tdc7 - t_edge - (t_ca1 - t_ck) - (t_sel8 - t_held)
let late_min = late0
let late_max = late0
if late1 < late_min
  let late_min = late1
end
if late1 > late_max
  let late_max = late1
end
if late2 < late_min
  let late_min = late2
end
if late2 > late_max
  let late_max = late2
end
if late3 < late_min
  let late_min = late3
end
if late3 > late_max
  let late_max = late3
end
if late4 < late_min
  let late_min = late4
end
if late4 > late_max
  let late_max = late4
end
if late5 < late_min
  let late_min = late5
end
if late5 > late_max
  let late_max = late5
end
if late6 < late_min
  let late_min = late6
end
if late6 > late_max
  let late_max = late6
end
if late7 < late_min
  let late_min = late7
end
if late7 > late_max
  let late_max = late7
end
let late0_ps = late0*1e12
let late1_ps = late1*1e12
let late2_ps = late2*1e12
let late3_ps = late3*1e12
let late4_ps = late4*1e12
let late5_ps = late5*1e12
let late6_ps = late6*1e12
let late7_ps = late7*1e12
echo "tdc_late_each_ps $&late0_ps $&late1_ps $&late2_ps $&late3_ps $&late4_ps $&late5_ps $&late6_ps $&late7_ps"
let tdc_late_min_ps = late_min*1e12
let tdc_late_max_ps = late_max*1e12
echo "tdc_late_min_ps = $&tdc_late_min_ps"
echo "tdc_late_max_ps = $&tdc_late_max_ps"

* RETIMING MARGINS
* From the close (ck rising) to the TDC's sample and to the fall of REPL1's edge, from REPL2's
* last close-path edge to its sample, and from the first decision's sample to the fall of the
* replica input of that detector, which must come later.
meas tran t_tdc_sample when v(xr1.xtdc.sample)=$&vh rise=1 td=$&t_ck
meas tran t_edge_fall when v(xr1.xpath.edge)=$&vh fall=1 td=$&t_ck
meas tran t_r3 when v(xr2.xsar.r3)=$&vh rise=1 td=$&t_ck
meas tran t_sar_sample when v(xr2.xsar.sample1)=$&vh rise=1 td=$&t_r3
meas tran t_sample4 when v(xr2.xsar.sample4)=$&vh rise=1 td=$&t_ck
meas tran t_o1_fall when v(xr2.xsar.o1)=$&vh fall=1 td=$&t_ck
let tdc_sample_ps = (t_tdc_sample - t_ck)*1e12
let repl1_fall_ps = (t_edge_fall - t_ck)*1e12
let sar_sample_ps = (t_sar_sample - t_r3)*1e12
let sar_done_ps = (t_sar_sample - t_ck)*1e12
let sar_margin_ps = (t_o1_fall - t_sample4)*1e12
echo "tdc_sample_ps = $&tdc_sample_ps"
echo "repl1_fall_ps = $&repl1_fall_ps"
echo "sar_sample_ps = $&sar_sample_ps"
echo "sar_done_ps = $&sar_done_ps"
echo "sar_margin_ps = $&sar_margin_ps"
let load_after = t_sar_sample - t_ref + 0.6n
set keep_load = "$&load_after"

* SWEEP
* Leads from the pick to the reference pin at fine_min + (m + 1/2)*(6 + 7/8)*tau/8, m = 0..7.
* The run takes lead_count of them, lead_from and every lead_stride-th after it, and its n-th
* lead is live in windows 2 + 2n and 3 + 2n and held in window 4 + 2n, where it is measured.
* Windows 0 and 1 carry the lead before the first, only to clear the combiner copies. The bank
* must load after REPL2's last sample and before the next pick. Where REPL2 is too slow for
* that at 200 MHz, the sweep runs at 100 MHz and says so in period_ns.
set lead_from = 5
set lead_count = 3
set lead_stride = 1
let leads = 8
let step = 6.875*tau/leads
let lead_first = fine_min + step/2 + $lead_from*step
let lead_last = fine_min + 6.875*tau
let sweep_period = 5n
if load_after + 0.4n > 5n - lead_last
  let sweep_period = 10n
end
let period_ns = sweep_period*1e9
echo "period_ns = $&period_ns"
let held_shift = 2*sweep_period
* The run stops 2 ns into the last measured window, which still finds an output edge 2 ns late.
let stop = 2.5n + (2 + 2*$lead_count)*sweep_period + 2n
set keep_period = "$&sweep_period"

let step = $lead_stride*step
set keep_step = "$&step"
set keep_tau = "$&tau"
set keep_first = "$&lead_first"
let lead_clear = lead_first - step
alterparam lead0=$&lead_clear
alterparam lead_step=$&step
alterparam first=0
alterparam held_shift=$&held_shift
alterparam period=$&sweep_period
alterparam source_delay=$&source_to_pick
alterparam pick_width=0.2n
alterparam load_after=$keep_load
alterparam release=5n
reset
tran 2p $&stop 0 10p
let vh = mean(v(vdd))/2
let step = $keep_step
let lead_first = $keep_first
let worst = 0
let sar_low = 1
let sar_high = -1
let tau = $keep_tau
let sweep_period = $keep_period
let m = 0
while m < $lead_count
  let t_window = 2.5n + (4 + 2*m)*sweep_period
  let t_from = t_window - 1n
  meas tran t_ref when v(ckref)=$&vh rise=1 td=$&t_from
  meas tran t_dll when v(ckdll)=$&vh rise=1 td=$&t_from
  let t_from = t_window - 2.5n
  meas tran t_pick when v(pick_held)=$&vh rise=1 td=$&t_from
  let t_code = t_window - 0.5n
  let code_d = 0
  let weight = 1
  foreach node dm0 dm1 dm2
    meas tran level find v($node) at=$&t_code
    if level > vh
      let code_d = code_d + weight
    end
    let weight = 2*weight
  end
  let code_f = 0
  let weight = 1
  foreach node fm0 fm1 fm2
    meas tran level find v($node) at=$&t_code
    if level > vh
      let code_f = code_f + weight
    end
    let weight = 2*weight
  end
  let t_from = t_window - sweep_period - 2.5n
  meas tran t_ck2 when v(ck)=$&vh rise=1 td=$&t_from
  meas tran t_edge2 when v(xr2.xpath.edge)=$&vh rise=1 td=$&t_from
  let sar_residual = (t_ck2 - t_edge2) - code_f*tau/8
  if sar_residual < sar_low
    let sar_low = sar_residual
  end
  if sar_residual > sar_high
    let sar_high = sar_residual
  end
  let sar_residual_ps = sar_residual*1e12
  let error = t_dll - t_ref
  let lead = t_ref - t_pick
  if abs(error) > worst
    let worst = abs(error)
  end
  let error_ps = error*1e12
  let lead_ps = lead*1e12
  let lead_index = $lead_from + $lead_stride*m
  echo "lead $&lead_index lead_ps $&lead_ps D $&code_d F $&code_f sar_residual_ps $&sar_residual_ps error_ps $&error_ps"
  let m = m + 1
end
let worst_error_ps = worst*1e12
let sar_residual_min_ps = sar_low*1e12
let sar_residual_max_ps = sar_high*1e12
echo "sar_residual_min_ps = $&sar_residual_min_ps"
echo "sar_residual_max_ps = $&sar_residual_max_ps"
echo "worst_error_ps = $&worst_error_ps"
.endc
.end
