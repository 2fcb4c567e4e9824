"""Writes the ring half's bench deck: the schedule of reference phases, the pick targets and the measuring script."""
import argparse
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
K_PICK = 14

# MEASURING SCRIPT
# The part of the control section that does not depend on the schedule.
CONTROL_BODY = r'''
* LEVELS
let vnom = v(vdd)[length(v(vdd))-1]
let vh = vnom/2
let big = 1e9
let kpick = v(kref)[0]

* FIGURES GATHERED OVER THE WINDOWS
let a_max = -1
let p_min = big
let p_prev = -1
let p_drops = 0
let p_list_n = 0
let ovf_err = 0
let pick_n = 0
let pick_err = 0
let d_sum = 0
let d_min = big
let d_max = -1
let tosc_nom = -1
let tfirst_nom = -1
let tosc_plus = -1
let tosc_minus = -1
let idle_err = 0
let h_first = -1
let gap_err = 0
let dh_sum = 0
let dh_n = 0
let dl_sum = 0
let dl_n = 0
let lidle_n = 0
let skew_h = big
let skew_l = big
let strobe_max = -1
let strobe_margin = big

let i = 0
while i lt nwin
  let to = wopen[i]
  let tc = wclose[i]
  let kind = wkind[i]
  let tstart = to - 0.2n

  * window edges at the ring half's gate pin
  let tg = -1
  meas tran tg when v(gate)=vh fall=1 td=$&tstart
  let tgc = -1
  meas tran tgc when v(gate)=vh rise=1 td=$&tg

  * ring period and first edge
  if (kind = 1) | (kind = 2) | (kind = 3)
    let r2 = -1
    let r7 = -1
    let r1 = -1
    meas tran r1 when v(xhalf.n0)=vh rise=1 td=$&tg
    meas tran r2 when v(xhalf.n0)=vh rise=2 td=$&tg
    meas tran r7 when v(xhalf.n0)=vh rise=7 td=$&tg
    let tosc = (r7 - r2)/5
    if (r2 lt 0) | (r7 lt 0) | (r7 gt tgc)
      let tosc = -1
    end
    if (kind = 1) & (i = 1)
      let tosc_nom = tosc
      let tfirst_nom = r1 - tg
    end
    if kind = 2
      let tosc_plus = tosc
    end
    if kind = 3
      let tosc_minus = tosc
    end
  end

  * captured outputs, read just after posclk
  let tpc = -1
  meas tran tpc when v(posclk)=vh rise=1 td=$&tgc
  let ts = tpc + 0.1n
  let q0 = 0
  let q1 = 0
  let q2 = 0
  let q3 = 0
  let q4 = 0
  let n0 = 0
  let n1 = 0
  let n2 = 0
  let par = 0
  let ovf = 0
  meas tran q0 find v(count0) at=$&ts
  meas tran q1 find v(count1) at=$&ts
  meas tran q2 find v(count2) at=$&ts
  meas tran q3 find v(count3) at=$&ts
  meas tran q4 find v(count4) at=$&ts
  meas tran n0 find v(taps0) at=$&ts
  meas tran n1 find v(taps1) at=$&ts
  meas tran n2 find v(taps2) at=$&ts
  meas tran par find v(parity) at=$&ts
  meas tran ovf find v(overflow) at=$&ts
  let acount = (q0 gt vh) + 2*(q1 gt vh) + 4*(q2 gt vh) + 8*(q3 gt vh) + 16*(q4 gt vh)
  let code = 4*(n0 gt vh) + 2*(n1 gt vh) + (n2 gt vh)
  let pb = (par gt vh)
  let ovb = (ovf gt vh)

  * position from count, taps and parity
  let c = 0
  if code = 6
    let c = 1
  end
  if code = 4
    let c = 2
  end
  if code = 5
    let c = 3
  end
  if code = 1
    let c = 4
  end
  if code = 3
    let c = 5
  end
  if code = 2
    let c = 6
  end
  let pos = -1
  if (c ge 3) & (c le 5)
    let pos = 6*(acount - 1) + c
  end
  if (c = 6) | (c = 1) | (c = 2)
    let bcount = acount
    if pb ne (acount - 2*floor(acount/2))
      let bcount = acount - 1
    end
    let pos = 6*bcount + c
    if c = 6
      let pos = 6*bcount
    end
  end
  if tpc lt 0
    let pos = -1
  end
  echo "window $&i kind $&kind count $&acount taps $&code parity $&pb overflow $&ovb position $&pos"

  * counter headroom and reach
  if kind = 1
    if acount gt a_max
      let a_max = acount
    end
  end
  if (kind = 4) | (kind = 7) | (kind = 9)
    if (pos lt p_min)
      let p_min = pos
    end
  end

  * window stepped across a period boundary: the raw position must never fall
  if kind = 5
    if (p_prev ge 0) & (pos lt p_prev)
      let p_drops = p_drops + 1
    end
    let p_prev = pos
  end

  * overflow: never in range, always for the reference stopped high
  if (kind = 1) | (kind = 4) | (kind = 5) | (kind = 6) | (kind = 7) | (kind = 9) | (kind = 10)
    if ovb = 1
      let ovf_err = ovf_err + 1
    end
  end
  if kind = 8
    let tov = -1
    meas tran tov when v(overflow)=vh rise=1 td=$&tg
    if (tov lt 0) | (tov gt tgc)
      let ovf_err = ovf_err + 1
    end
  end

  * live pick off: pick_live and the live tap mux must stay still
  if kind = 9
    let lmax = 0
    meas tran lmax max v(pick_live) from=$&tg to=$&tgc
    if lmax gt 0.1*vnom
      let idle_err = idle_err + 1
      echo "live pick moved while off: window $&i"
    end
    let lclk = -1
    meas tran lclk when v(xhalf.xpl.pclk)=vh cross=1 td=$&tg
    if (lclk gt 0) & (lclk lt tgc)
      let idle_err = idle_err + 1
      echo "live tap mux toggled while off: window $&i"
    end
    let lidle_n = lidle_n + 1
  end

  * gate width against the reference phase, both halves
  if kind = 4
    let gskew = (tgc - tg) - (tc - to)
    if gskew lt skew_h
      let skew_h = gskew
    end
    let tgl = -1
    let tglc = -1
    meas tran tgl when v(gate_l)=vh fall=1 td=$&tgc
    meas tran tglc when v(gate_l)=vh rise=1 td=$&tgl
    if (tgl gt 0) & (tglc gt 0)
      let gskew = (tglc - tgl) - (wopen[i + 1] - tc)
      if gskew lt skew_l
        let skew_l = gskew
      end
    end
  end

  * a window after a 2.25 ns gated time must read as the one after a long gated time
  if kind = 10
    if h_first lt 0
      let h_first = pos
    else
      if (pos lt 0) | (abs(pos - h_first) gt 1)
        let gap_err = gap_err + 1
        echo "position after a short gated time: window $&i"
      end
    end
  end

  * strobe after the close, and its margin to the next window at 200 MHz, 55%
  if kind = 10
    let tsb = -1
    meas tran tsb when v(strobe)=vh rise=1 td=$&tgc
    let tgn = -1
    meas tran tgn when v(gate)=vh fall=1 td=$&tgc
    if (tsb gt 0) & (tgn gt 0)
      if (tsb - tgc) gt strobe_max
        let strobe_max = tsb - tgc
      end
      if (tgn - tsb) lt strobe_margin
        let strobe_margin = tgn - tsb
      end
    end
  end

  * picks: the first pick edge must follow transition t by the pick delay
  let j = 0
  while j lt 2
    let tt = theld[i]
    if j = 1
      let tt = tlive[i]
    end
    if tt gt 0
      let m = tt - 3*floor((tt - 1)/3)
      let kc = ceil(tt/3)
      let ttr = -1
      if m = 1
        meas tran ttr when v(xhalf.n0)=vh cross=$&kc td=$&tg
      end
      if m = 2
        meas tran ttr when v(xhalf.n1)=vh cross=$&kc td=$&tg
      end
      if m = 3
        meas tran ttr when v(xhalf.n2)=vh cross=$&kc td=$&tg
      end
      let tp = -1
      if j = 0
        meas tran tp when v(pick_held)=vh rise=1 td=$&tg
      end
      if j = 1
        meas tran tp when v(pick_live)=vh rise=1 td=$&tg
      end
      let dly = tp - ttr
      let pick_n = pick_n + 1
      if (ttr lt 0) | (tp lt 0) | (tp gt tgc + 0.5n) | (dly lt 0)
        let pick_err = pick_err + 1
        echo "pick miss: window $&i pick $&j target $&tt"
      else
        let dly_ps = dly*1e12
        echo "pick: window $&i pick $&j target $&tt delay_ps $&dly_ps"
        let d_sum = d_sum + dly
        if j = 0
          let dh_sum = dh_sum + dly
          let dh_n = dh_n + 1
        else
          let dl_sum = dl_sum + dly
          let dl_n = dl_n + 1
        end
        if dly lt d_min
          let d_min = dly
        end
        if dly gt d_max
          let d_max = dly
        end
      end
    end
    let j = j + 1
  end
  let i = i + 1
end

* A pick on the wrong transition moves its delay by a step or more from the mean of the others.
let d_mean = -1
let step = tosc_nom/6
let pick_far = 0
if pick_n gt pick_err
  let d_mean = d_sum/(pick_n - pick_err)
  if ((d_max - d_mean) gt 0.75*step) | ((d_mean - d_min) gt 0.75*step)
    let pick_far = 1
  end
end

* FIGURES
let t_osc_ps = tosc_nom*1e12
let t_first_ps = tfirst_nom*1e12
let step_ps = step*1e12
let pick_delay_ps = d_mean*1e12
let pick_delay_max_ps = d_max*1e12
let pick_delay_spread_ps = (d_max - d_min)*1e12
let pick_errors = pick_err + pick_far
let positions_200m45 = p_min
let periods_100m55 = a_max
let headroom_counts = 31 - a_max
let reach_counts = p_min - (kpick + 2)
let overflow_errors = ovf_err
let raw_position_drops = p_drops
if (tosc_nom gt 0) & (tfirst_nom gt 0)
  echo "t_osc_ps = $&t_osc_ps"
  echo "t_first_ps = $&t_first_ps"
  echo "step_ps = $&step_ps"
end
if (tosc_plus gt 0) & (tosc_minus gt 0)
  let supply_sensitivity = ln(tosc_plus/tosc_minus)/ln((1 + 0.02)/(1 - 0.02))
  echo "supply_sensitivity = $&supply_sensitivity"
end
if pick_n gt pick_err
  echo "pick_delay_ps = $&pick_delay_ps"
  echo "pick_delay_max_ps = $&pick_delay_max_ps"
  echo "pick_delay_spread_ps = $&pick_delay_spread_ps"
end
if (dh_n gt 0) & (dl_n gt 0)
  let pick_held_ps = dh_sum/dh_n*1e12
  let pick_live_ps = dl_sum/dl_n*1e12
  let pick_live_held_ps = pick_live_ps - pick_held_ps
  echo "pick_held_ps = $&pick_held_ps"
  echo "pick_live_ps = $&pick_live_ps"
  echo "pick_live_held_ps = $&pick_live_held_ps"
end
echo "pick_errors = $&pick_errors"
if p_min lt big
  echo "positions_200m45 = $&positions_200m45"
  echo "reach_counts = $&reach_counts"
end
if a_max ge 0
  echo "periods_100m55 = $&periods_100m55"
  echo "headroom_counts = $&headroom_counts"
end
echo "overflow_errors = $&overflow_errors"
if h_first ge 0
  let short_gap_errors = gap_err
  echo "short_gap_errors = $&short_gap_errors"
end
if lidle_n gt 0
  let live_idle_errors = idle_err
  echo "live_idle_errors = $&live_idle_errors"
end
if skew_h lt big
  let gate_skew_h_ps = skew_h*1e12
  echo "gate_skew_h_ps = $&gate_skew_h_ps"
end
if skew_l lt big
  let gate_skew_l_ps = skew_l*1e12
  echo "gate_skew_l_ps = $&gate_skew_l_ps"
end
if strobe_max gt 0
  let strobe_delay_ps = strobe_max*1e12
  let strobe_margin_ps = strobe_margin*1e12
  echo "strobe_delay_ps = $&strobe_delay_ps"
  echo "strobe_margin_ps = $&strobe_margin_ps"
end
echo "raw_position_drops = $&raw_position_drops"
.endc
.end
'''

VDD_STEP = 0.02
EDGE = 0.05  # reference edges at the pin, ns
# Targets are (q, c) for transition t = 6q + c, c in 1..6. They reach the half as the core logic
# sends them: the compare value v (q, or q - 1 for taps 1 and 2) and the tap word.
# A window is the high phase of ckref (gate low). Targets apply to the window they precede, and
# repl_en is the level the window opens with.
sched = []
repl_edges = []  # (time in ns, level) of repl_en at the source
t = 100.0  # power-up, ring gated while BIAS settles with every starved stage on it


def compare_value(target):
    q, c = target
    return (q - (c <= 2)) % 32


def tap_word(target):
    # bits sel0, sel1, sel2, pol, ub, pz
    q, c = target
    return (((c - 1) % 3 == 0) | ((c - 1) % 3 == 1) << 1 | ((c - 1) % 3 == 2) << 2 | (c % 2 == 1) << 3
            | (c <= 2) << 4 | (c <= 2 and q == 0) << 5)


# Reference high phases that give the gate pin the L half's windows at 160 MHz; the gate's low
# time is about 10 ps longer than the phase.
L160_HIGH = (3.10, 3.11, 3.12, 3.13)


def win(high, low, tag, held=None, live=None, vscale=1.0):
    global t
    sched.append(dict(start=t, high=high, low=low, tag=tag, held=held, live=live, vscale=vscale))
    t += high + low


# 100 MHz, 55 %; the first window after power-up only clears the counters
win(5.5, 4.5, 'start')
win(5.5, 4.5, 'a')
win(5.5, 4.5, 'a')
# supply at +2 % and -2 % for S (ramped in the gap before)
win(5.5, 4.5, 'sp', vscale=1 + VDD_STEP)
win(5.5, 4.5, 'sm', vscale=1 - VDD_STEP)
# 200 MHz, 45 %, with picks
for held, live in [((0, 2), (1, 6)), ((1, 3), (1, 1)), ((2, 1), (1, 4)), ((0, 6), (0, 5))]:
    win(2.25, 2.75, 'b', held, live)
# live pick off: repl_en falls inside a window that still picks, and rises inside the second
# window off, so both changes wait for the gated time
repl_edges.append((sched[-1]['start'] + 1.0, 0))
win(2.25, 2.75, 'g', (1, 2), (1, 3))
win(2.25, 2.75, 'g', (0, 4), (0, 6))
repl_edges.append((sched[-1]['start'] + 1.0, 1))
win(2.25, 2.75, 'b', (1, 1), (2, 2))
# window stepped across a period boundary
picks_c = [((1, 2), (0, 3)), ((1, 5), (0, 2)), ((1, 4), (0, 4)), ((0, 3), (1, 6)),
           ((0, 6), (1, 2)), ((1, 1), (0, 6)), ((1, 5), (1, 3)), ((2, 1), (1, 6))]
for i, (held, live) in enumerate(picks_c):
    win(2.0 + 0.075 * i, 2.8, 'c', held, live)
# 200 MHz, 55 %: the clears and the strobe must fit in the 2.25 ns gated time
win(2.75, 2.25, 'h')
win(2.75, 2.25, 'h')
win(2.75, 2.25, 'h')
# 160 MHz, 50 %: the L half's windows in the loop (3.11 to 3.14 ns at the gate pin), whose taps
# once read 111 in every window
for high in L160_HIGH:
    win(high, 3.125, 'l')
# 1.2 GHz
for i in range(6):
    win(0.4167, 0.4167, 'd')
# reference stopped low, then one window at 200 MHz, 45 %
t += 10.0
win(2.25, 2.75, 'e', (2, 1), (1, 5))
# reference stopped high (also the far-slow case), then the close
win(30.0, 5.0, 'f')

# COUNTER WRAPS
# Windows stepped in 15 ps across every Johnson wrap that a window in range can end on, each
# followed by a short gated time. Where the wraps fall depends on the corner, so each corner steps
# its own and the deck picks the set by its supply. The n0 rise of count n comes
# t_first + (n - 1) t_osc after the opening, from the ring bench at the corner. The ff wraps come
# about 130 and 190 ps later in the stepped windows than the 100 MHz windows predict, so ff takes
# its figures from the stepped windows themselves.
# The counter clear ends 2.7 to 3.1 ns after the close at ss, so a shorter gated time there loses
# the next window's first n0 rise and hides the carry; the ss windows take 3.3 ns (45 to 49% duty).
# The bench steps 16 windows from 30 ps after the wrap's n0 rise, which keeps ff within its minutes;
# make ring-wraps steps 36 from 90 ps after it.
WRAP_STEPS = 16
WRAP_FIRST = -0.03
WRAP_STEP = 0.015
WINDOW_RANGE = (2.25, 5.5)
# The tap capture of n1 and n2 slowed the ring by 2.4% at tt and 1.3% at ff. tt takes its new
# figures from the ring bench, ff and ss scale their stepped-window figures by the measured ratio
# (ss by the tt ratio, because ss prints no t_osc).
RING = {  # supply: t_first, t_osc and gated time in ns
    'ff': (1.89, 0.1043, 0.4417, 2.3),
    'ss': (1.71, 0.2355, 0.8672, 3.3),
    'tt': (1.80, 0.151, 0.5887, 2.3),
}


def wrap_windows(t_first, t_osc):
    # window lengths that end from just before the wrap's n0 rise onwards, shared among the wraps
    wraps = [t_first + (n - 1) * t_osc for n in range(4, 64, 4)]
    wraps = [edge for edge in wraps if WINDOW_RANGE[0] - 0.1 <= edge <= WINDOW_RANGE[1] + 0.1]
    lengths = []
    for number, edge in enumerate(wraps):
        steps = WRAP_STEPS // len(wraps) + (number < WRAP_STEPS % len(wraps))
        lengths += [round(edge + WRAP_FIRST + WRAP_STEP * step, 4) for step in range(steps)]
    assert len(lengths) == WRAP_STEPS, 'no wrap in range'
    return lengths


def wrap_schedule():
    global wrap_lengths, t_end
    wrap_lengths = {corner: wrap_windows(first, period) for corner, (_, first, period, _) in RING.items()}
    t_end = wrap_start + max(sum(length + RING[corner][3] for length in lengths)
                             for corner, lengths in wrap_lengths.items())


wrap_start = t
wrap_schedule()

# TAP STEPPING
# make ring-taps: after the start window, the L half's 160 MHz windows, then windows stepped
# across one whole ring period so that the close meets every phase of the ring. The period
# differs by corner, so each corner has its own deck.
TAP_FIRST = 3.05
TAP_STEP = 0.015
TAP_GATED = 3.125
TAP_PERIOD = {'tt': 0.575, 'ss': 0.860, 'ff': 0.434}


def taps_schedule(corner):
    global t
    sched.clear()
    repl_edges.clear()
    t = 100.0
    win(5.5, 4.5, 'start')
    for high in L160_HIGH:
        win(high, TAP_GATED, 'l')
    steps = math.ceil(TAP_PERIOD[corner] / TAP_STEP) + 1
    for step in range(steps):
        win(round(TAP_FIRST + TAP_STEP * step, 4), TAP_GATED, 'p')
    return [window['tag'] for window in sched]


def ck_pwl(wraps=True):
    pts = ['0 0']
    for w in sched:
        pts.append('%.4fn 0' % w['start'])
        pts.append('%.4fn {vdd}' % (w['start'] + EDGE))
        pts.append('%.4fn {vdd}' % (w['start'] + w['high']))
        pts.append('%.4fn 0' % (w['start'] + w['high'] + EDGE))
    if not wraps:
        return pts
    times = {}
    for corner, lengths in wrap_lengths.items():
        start = wrap_start
        times[corner] = []
        for length in lengths:
            times[corner] += [start, start + EDGE, start + length, start + length + EDGE]
            start += length + RING[corner][3]
    levels = ['0', '{vdd}', '{vdd}', '0']
    for index in range(len(times['tt'])):
        when = '{wrap_set == 2 ? %.4fe-9 : wrap_set == 1 ? %.4fe-9 : %.4fe-9}' % tuple(
            times[corner][index] for corner in ('ff', 'ss', 'tt'))
        pts.append('%s %s' % (when, levels[index % 4]))
    return pts


def vdd_pwl():
    pts = ['0 0', '1n {vdd}']
    cur = 1.0
    for w in sched:
        if w['vscale'] != cur:
            a = w['start'] - 4.0
            pts.append('%.3fn {%g*vdd}' % (a, cur))
            pts.append('%.3fn {%g*vdd}' % (a + 2.0, w['vscale']))
            cur = w['vscale']
    return pts


def level(val):
    return '{vdd}' if val else '0'


def target_pwl(which, bit_of):
    # value of a target bit for each window, switched 1 ns before the window opens
    pts = ['0 0']
    cur = 0
    for w in sched:
        tgt = w[which]
        if tgt is None:
            continue
        val = bit_of(tgt)
        if val != cur:
            a = w['start'] - 1.0
            pts.append('%.3fn %s' % (a, level(cur)))
            pts.append('%.3fn %s' % (a + 0.05, level(val)))
            cur = val
    return pts


def repl_pwl():
    pts = ['0 0', '5n 0', '5.05n {vdd}']
    cur = 1
    for a, val in repl_edges:
        pts.append('%.3fn %s' % (a, level(cur)))
        pts.append('%.3fn %s' % (a + 0.05, level(val)))
        cur = val
    return pts


def wrap(name, nodes, pts):
    out = []
    line = '%s %s pwl(' % (name, nodes)
    for p in pts:
        if len(line) + len(p) > 100:
            out.append(line)
            line = '+'
        line += p if line.endswith('(') else ' ' + p
    out.append(line + ')')
    return '\n'.join(out)


def driven(name, pts, lines, wire=20):
    # a logic output: source, series resistance, kit buffer and wire, as in half_io
    lines.append(wrap('v%s' % name, '%s_src 0' % name, pts))
    lines.append('r%s %s_src %s_in 200' % (name, name, name))
    lines.append('xb%s %s_in vss vss vdd vdd %s sky130_fd_sc_hd__buf_1' % (name, name, name))
    lines.append('cw%s %s vss %df' % (name, name, wire))


HALF_PORTS = '''xhalf gate repl_en held_period0 held_period1 held_period2 held_period3 held_period4
+ held_tap0 held_tap1 held_tap2 held_tap3 held_tap4 held_tap5
+ live_period0 live_period1 live_period2 live_period3 live_period4
+ live_tap0 live_tap1 live_tap2 live_tap3 live_tap4 live_tap5
+ pick_held pick_live taps0 taps1 taps2 parity fired
+ count0 count1 count2 count3 count4 overflow posclk vbn vbp vdd vss ring_half'''


def deck(max_step=0.2, stop=None, wraps=True):
    lines = []
    lines.append('Estrel ring half: BIAS from power-up, windows, picks and flags')
    lines.append('* Written by bench/ring_deck.py; change the script, not this deck.')
    for inc in ('bias', 'refbuf', 'ring_half', 'half_clocks', 'sel'):
        lines.append('.include $ROOT/spice/%s.sp' % inc)
    lines.append('.options method=trap')
    lines.append('.param k=%d' % K_PICK)
    lines.append('.param wrap_set={vdd > %g ? 2 : vdd < %g ? 1 : 0}' % (
        (RING['ff'][0] + RING['tt'][0]) / 2, (RING['ss'][0] + RING['tt'][0]) / 2))
    lines.append('vk kref 0 {k}')
    lines.append('')
    lines.append('* SUPPLY')
    lines.append(wrap('vdd', 'vdd 0', vdd_pwl()))
    lines.append('vss vss 0 0')
    lines.append('xbias vbn vbp vdd vss bias')
    lines.append('')
    lines.append('* REFERENCE')
    lines.append('* A 50 ohm source with 50 ps edges and a 20 fF pad drives REFBUF, whose gate_h gates the ring.')
    lines.append(wrap('vck', 'ck0 0', ck_pwl(wraps)))
    lines.append('rck ck0 ckref 50')
    lines.append('cpad ckref 0 20f')
    driven('run', ['0 0', '5n 0', '5.05n {vdd}'], lines, wire=17)
    lines.append('xref ckref vdd run ck ckb clk_half gate gate_l vdd vss refbuf')
    lines.append('* REFBUF holds the clock wires. ck carries about 41 fF of other pins (TDC heads, main DRV,')
    lines.append('* DRV copies) and ckb about 22 fF, as kit inverter inputs of the same capacitance. gate_l')
    lines.append('* carries the L half gate pin load.')
    lines.append('xlck1 ck vss vss vdd vdd lck1 sky130_fd_sc_hd__inv_16')
    lines.append('xlck2 ck vss vss vdd vdd lck2 sky130_fd_sc_hd__inv_4')
    lines.append('xlckb1 ckb vss vss vdd vdd lckb1 sky130_fd_sc_hd__inv_8')
    lines.append('xlckb2 ckb vss vss vdd vdd lckb2 sky130_fd_sc_hd__inv_2')
    lines.append('xlgl1 gate_l vss vss vdd vdd lgl1 sky130_fd_sc_hd__inv_8')
    lines.append('xlgl2 gate_l vss vss vdd vdd lgl2 sky130_fd_sc_hd__inv_4')
    lines.append('xlclk clk_half vss vss vdd vdd lclk sky130_fd_sc_hd__clkbuf_16')
    lines.append('')
    lines.append('* TARGETS AND LIVE PICK ENABLE')
    for which in ('held', 'live'):
        for b in range(5):
            driven('%s_period%d' % (which, b), target_pwl(which, lambda tg, b=b: (compare_value(tg) >> b) & 1), lines)
        for j in range(6):
            driven('%s_tap%d' % (which, j), target_pwl(which, lambda tg, j=j: (tap_word(tg) >> j) & 1), lines)
    driven('repl_en', repl_pwl(), lines, wire=33)
    lines.append('')
    lines.append('* RING HALF')
    lines.append(HALF_PORTS)
    lines.append('xclocks posclk strobe vbn vbp vdd vss half_clocks')
    lines.append('')
    lines.append('* NEXT STAGES')
    lines.append('* The held pick drives the main SEL and the live pick REPL2\'s SEL copy, each at D = 0 from')
    lines.append('* a kit buffer, over 70 um of wire.')
    lines.append('xdlo vss vss vss vdd vdd dlo sky130_fd_sc_hd__buf_1')
    lines.append('cw_pick_held pick_held vss 9f')
    lines.append('cw_pick_live pick_live vss 9f')
    lines.append('xsh pick_held dlo dlo dlo tah tbh vbn vbp vdd vss sel')
    lines.append('xsl1 pick_live dlo dlo dlo tal1 tbl1 vbn vbp vdd vss sel_repl_a')
    for n in ['tah', 'tbh', 'tal1', 'tbl1']:
        lines.append('c_%s %s 0 5f' % (n, n))
    lines.append('* posclk and strobe enter the core logic through a clkbuf_16 and a clkbuf_8.')
    lines.append('xlpos posclk vss vss vdd vdd lpos sky130_fd_sc_hd__clkbuf_16')
    lines.append('xlstb strobe vss vss vdd vdd lstb sky130_fd_sc_hd__clkbuf_8')
    lines.append('* Every output to the core logic runs about 150 um (20 fF), as in estrel_core.')
    for n in ['posclk', 'strobe', 'taps0', 'taps1', 'taps2', 'parity', 'fired',
              'count0', 'count1', 'count2', 'count3', 'count4', 'overflow']:
        lines.append('cw_%s %s vss 20f' % (n, n))
    lines.append('')
    lines.append('.save v(kref) v(vdd) v(gate) v(gate_l) v(xhalf.n0) v(xhalf.n1) v(xhalf.n2) v(pick_held) v(pick_live)')
    lines.append('+ v(posclk) v(strobe) v(xhalf.xpl.pclk) v(taps0) v(taps1) v(taps2) v(parity) v(fired) v(overflow)')
    lines.append('+ v(count0) v(count1) v(count2) v(count3) v(count4) v(vbn) v(vbp) v(xhalf.capclk)')
    lines.append('.tran 20p %gn 0 %gn' % (stop or t_end, max_step))
    lines.append('')

    c = []
    c.append('.control')
    c.append('option klu')
    c.append('run')
    c.append('set wr_singlescale')
    c.append('set wr_vecnames')
    c.append('wrdata ring_wave.txt v(vdd) v(gate) v(xhalf.n0) v(posclk) v(count0) v(count1) v(count2) v(count3) v(count4)'
              ' v(taps0) v(taps1) v(taps2) v(xhalf.n1) v(xhalf.n2) v(xhalf.capclk) v(parity)')
    c.append('')
    c.append('* SCHEDULE')
    c.append('compose wopen values ' + ' '.join('%.4fn' % (w['start'] + EDGE) for w in sched))
    c.append('compose wclose values ' + ' '.join('%.4fn' % (w['start'] + w['high'] + EDGE) for w in sched))
    kinds = {'start': 0, 'a': 1, 'sp': 2, 'sm': 3, 'b': 4, 'c': 5, 'd': 6, 'e': 7, 'f': 8, 'g': 9, 'h': 10,
             'l': 11, 'p': 12}
    c.append('compose wkind values ' + ' '.join(str(kinds[w['tag']]) for w in sched))

    def enc(tg):
        return 0 if tg is None else 6 * tg[0] + tg[1]
    c.append('* target transition of each pick, 0 where none or where the live pick is off')
    c.append('compose theld values ' + ' '.join(str(enc(w['held'])) for w in sched))
    c.append('compose tlive values ' + ' '.join(str(0 if w['tag'] == 'g' else enc(w['live'])) for w in sched))
    c.append('let nwin = %d' % len(sched))
    return '\n'.join(lines) + '\n' + '\n'.join(c) + '\n' + CONTROL_BODY


if __name__ == '__main__':
    # numerical error check: a smaller largest step, ending before the stepped windows
    parser = argparse.ArgumentParser()
    parser.add_argument('deck', nargs='?', default=str(ROOT / 'bench' / 'ring.sp'))
    parser.add_argument('--max-step', type=float, default=0.2, help='largest time step, ns')
    parser.add_argument('--no-wraps', action='store_true', help='end the run before the stepped windows')
    parser.add_argument('--wrap-steps', type=int, default=WRAP_STEPS, help='stepped windows a corner')
    parser.add_argument('--wrap-first', type=float, default=WRAP_FIRST, help='first lead of the close, ns')
    parser.add_argument('--taps', choices=sorted(TAP_PERIOD), help='the tap stepping deck of one corner')
    args = parser.parse_args()
    if args.taps:
        taps_schedule(args.taps)
        Path(args.deck).write_text(deck(args.max_step, t, wraps=False))
    else:
        WRAP_STEPS, WRAP_FIRST = args.wrap_steps, args.wrap_first
        wrap_schedule()
        Path(args.deck).write_text(deck(args.max_step, wrap_start if args.no_wraps else None))
