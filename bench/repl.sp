replica lines: REPL1 thermometer code and REPL2 successive approximation against a stepped gap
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

* The gap between the replica edge and close grows by step every 5 ns window, so the pick
* source runs at a period shorter than the reference's by that step. A short first run measures
* the replica delay and the line step, which set the start and the step of the sweep. REPL2's
* pick is REPL1's one window later, so REPL2 meets in window j the gap that REPL1 coded in
* window j - 1, with that code applied as D.
.param period=5n step=20p pick_delay=1.5n pick_width=2.2n

vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vbn vbp vdd vss bias

* REFERENCE
vref ref_src 0 pulse(0 {vdd} 2.5n 50p 50p {period/2-50p} {period})
rref ref_src ckref 50
xrefbuf ckref vss ck ckb clk_half gate_h gate_l vdd vss refbuf
cck ck vss 15f
cckb ckb vss 10f

* PICK
* Two kit inverters stand for the pick flop's output stage.
vpick pick_src 0 pulse(0 {vdd} {pick_delay} 50p 50p {pick_width} {period-step})
rpick pick_src pick_in 50
xpd1 pick_in vss vss vdd vdd pick_n sky130_fd_sc_hd__inv_1
xpd2 pick_n vss vss vdd vdd pick sky130_fd_sc_hd__inv_2

vpick2 pick2_src 0 pulse(0 {vdd} {pick_delay+period} 50p 50p {pick_width} {period-step})
rpick2 pick2_src pick2_in 50
xpe1 pick2_in vss vss vdd vdd pick2_n sky130_fd_sc_hd__inv_1
xpe2 pick2_n vss vss vdd vdd pick2 sky130_fd_sc_hd__inv_2

* REPL1, L HALF
xr1 pick ck q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vdd vss repl1
* core flops as loads
xl0 q0 vss vss vdd vdd l0 sky130_fd_sc_hd__inv_1
xl1 q1 vss vss vdd vdd l1 sky130_fd_sc_hd__inv_1
xl2 q2 vss vss vdd vdd l2 sky130_fd_sc_hd__inv_1
xl3 q3 vss vss vdd vdd l3 sky130_fd_sc_hd__inv_1
xl4 q4 vss vss vdd vdd l4 sky130_fd_sc_hd__inv_1
xl5 q5 vss vss vdd vdd l5 sky130_fd_sc_hd__inv_1
xl6 q6 vss vss vdd vdd l6 sky130_fd_sc_hd__inv_1
xl7 q7 vss vss vdd vdd l7 sky130_fd_sc_hd__inv_1

* THERMOMETER TO BINARY
* Stands for the core logic, without its bubble correction: D = count of ones, at most 7.
xn1 q1 vss vss vdd vdd q1n sky130_fd_sc_hd__inv_1
xn3 q3 vss vss vdd vdd q3n sky130_fd_sc_hd__inv_1
xn5 q5 vss vss vdd vdd q5n sky130_fd_sc_hd__inv_1
xe2 q3 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_1
xe1 q1 q3n q5 vss vss vdd vdd d1 sky130_fd_sc_hd__a21o_1
xe0a q0 q1n q2 q3n vss vss vdd vdd d0a sky130_fd_sc_hd__a22o_1
xe0b q4 q5n q6 vss vss vdd vdd d0b sky130_fd_sc_hd__a21o_1
xe0 d0a d0b vss vss vdd vdd d0 sky130_fd_sc_hd__or2_1

* REPL2, L HALF
xr2 pick2 ck d0 d1 d2 f2 f1 f0 vbn vbp vdd vss repl2
xlf2 f2 vss vss vdd vdd lf2 sky130_fd_sc_hd__inv_1
xlf1 f1 vss vss vdd vdd lf1 sky130_fd_sc_hd__inv_1
xlf0 f0 vss vss vdd vdd lf0 sky130_fd_sc_hd__inv_1

* MIXER STEP PROBE
* A copy of REPL1's SEL and MIX at F = 7 into a combiner input, from its own copy of REPL1's
* pick driver. Against REPL1's own MIX output it gives seven mixer steps.
xpp7a pick_in vss vss vdd vdd probe7_n sky130_fd_sc_hd__inv_1
xpp7b probe7_n vss vss vdd vdd probe7 sky130_fd_sc_hd__inv_2
xsp7 probe7 vss vss vss pa7 pb7 vbn vbp vdd vss sel
xmp7 pa7 pb7 vdd vdd vdd mix7 vdd vss mix
xcp7 mix7 vss comb7 vdd vss comb

.options method=trap

.control
set num_threads=1

* CALIBRATION RUN
* Window 2 closes at about 7.6 ns and its pick comes 1.5 ns before. The pick of window 1
* only clears the combiner copies, which may start in either state, so every measure starts
* after 5 ns.
alterparam pick_delay=1.1n
alterparam step=0
reset
tran 2p 10n 0 20p
let vh = mean(v(vdd))/2
meas tran t_close when v(ck)=$&vh rise=1 td=5n
meas tran d_repl trig v(pick) val=$&vh rise=1 td=5n targ v(xr1.edge) val=$&vh rise=1 td=5n
meas tran d_source trig v(pick_src) val=$&vh rise=1 td=5n targ v(xr1.edge) val=$&vh rise=1 td=5n
meas tran t_a2 when v(xr1.xpath.xsel.a2)=$&vh rise=1 td=5n
meas tran t_a8 when v(xr1.xpath.xsel.a8)=$&vh rise=1 td=5n
meas tran t_b2 when v(xr1.xtdc.b2)=$&vh rise=1 td=5n
meas tran t_b8 when v(xr1.xtdc.b8)=$&vh rise=1 td=5n
meas tran t_mix0 when v(xr1.xpath.mixed)=$&vh rise=1 td=5n
meas tran t_mix7 when v(mix7)=$&vh rise=1 td=5n
let tau = (t_a8 - t_a2)/6
let tau_tdc = (t_b8 - t_b2)/6
let mix_step = (t_mix7 - t_mix0)/7
let mix_step_ps = mix_step*1e12
echo "mix_step_ps = $&mix_step_ps"
let tau_ps = tau*1e12
let tau_tdc_ps = tau_tdc*1e12
let d_repl_ps = d_repl*1e12
echo "tau_ps = $&tau_ps"
echo "tau_tdc_ps = $&tau_tdc_ps"
echo "d_repl_ps = $&d_repl_ps"

* SWEEP
* Window j pairs pick j - 1 with close j. The gap starts at -tau and grows by tau/4 a window;
* windows 1 and 2 only settle the latches.
let sweep_step = tau/4
let first = t_close - 5n - d_source + tau
let width = d_source + 8*tau + 0.1n
let windows = 34
let stop = first + windows*5n + 3n
set keep_tau = "$&tau"
set keep_step = "$&mix_step"
set keep_close = "$&t_close"
set keep_windows = "$&windows"
alterparam step=$&sweep_step
alterparam pick_delay=$&first
alterparam pick_width=$&width
reset
tran 2p $&stop 0 20p
let vh = mean(v(vdd))/2
let tau = $keep_tau
let mix_step = $keep_step
let t_close = $keep_close
let windows = $keep_windows

let errors = 0
let bubbles = 0
let sar_worst = 0
let sar_windows = 0
let worst_low = 1
let worst_high = -1
let j = 3
while j <= windows
  let t_start = t_close + (j - 2)*5n - 2.5n
  let t_read = t_start + 4n
  meas tran gap trig v(xr1.edge) val=$&vh rise=1 td=$&t_start targ v(ck) val=$&vh rise=1 td=$&t_start
  let count = 0
  let word = 0
  let seen_zero = 0
  let bubble = 0
  let k = 0
  foreach node q0 q1 q2 q3 q4 q5 q6 q7
    meas tran level find v($node) at=$&t_read
    if level > vh
      let count = count + 1
      let word = word + 2^k
      if seen_zero > 0
        let bubble = 1
      end
    else
      let seen_zero = 1
    end
    let k = k + 1
  end
  let ideal = floor(gap/tau)
  if ideal < 0
    let ideal = 0
  end
  if ideal > 8
    let ideal = 8
  end
  if abs(count - ideal) > 1
    let errors = errors + 1
  end
  let bubbles = bubbles + bubble
  let residual = gap - count*tau
  if gap > 0
    if gap < 8*tau
      if residual < worst_low
        let worst_low = residual
      end
      if residual > worst_high
        let worst_high = residual
      end
    end
  end
  echo "window $&j gap_ps $&gap word $&word count $&count ideal $&ideal"

  * REPL2's replica already runs through SEL at D, so its gap is what is left for F.
  if j > 3
    let t_code = t_start + 2.2n
    let t_fine = t_start + 4.5n
    meas tran gap2 trig v(xr2.o0) val=$&vh rise=1 td=$&t_start targ v(ck) val=$&vh rise=1 td=$&t_start
    let code_d = 0
    let weight = 1
    foreach node d0 d1 d2
      meas tran level find v($node) at=$&t_code
      if level > vh
        let code_d = code_d + weight
      end
      let weight = 2*weight
    end
    let code_f = 0
    let weight = 4
    foreach node f2 f1 f0
      meas tran level find v($node) at=$&t_fine
      if level > vh
        let code_f = code_f + weight
      end
      let weight = weight/2
    end
    let sar_residual = gap2 - code_f*mix_step
    let gap_total = gap2 + code_d*tau
    if gap_total >= 0
      if gap_total <= 6.875*tau
        let sar_windows = sar_windows + 1
        if abs(sar_residual) > sar_worst
          let sar_worst = abs(sar_residual)
        end
      end
    end
    let sar_residual_ps = sar_residual*1e12
    echo "window $&j gap2_ps $&gap2 D $&code_d F $&code_f residual_ps $&sar_residual_ps"
  end
  let j = j + 1
end

let tdc_code_errors = errors
let tdc_residual_min_ps = worst_low*1e12
let tdc_residual_max_ps = worst_high*1e12
let sar_worst_error_ps = sar_worst*1e12
echo "tdc_code_errors = $&tdc_code_errors"
echo "sar_worst_error_ps = $&sar_worst_error_ps"
echo "sar_windows = $&sar_windows"
echo "bubbles = $&bubbles"
echo "tdc_residual_min_ps = $&tdc_residual_min_ps"
echo "tdc_residual_max_ps = $&tdc_residual_max_ps"
.endc
.end
