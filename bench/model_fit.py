#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
SUPPLY_STEP = 1.02


class FitError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a text, as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1)] = value
    return found


def includes(header, netlist, blocks):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / (block + '.sp')}" for block in blocks]
    return "\n".join(lines)


# Every deck starts from its operating point, where BIAS has settled already, because the supply
# is steady from the start. The drift of vbn and vbp up to the measured window shows it. 5 mV on
# vbn moves a starved stage's current by about 1%.
BIAS_DRIFT = 5e-3


def bias_measures(at):
    return f"""meas tran vbn_start find v(vbn) at=10p
meas tran vbp_start find v(vbp) at=10p
meas tran vbn_then find v(vbn) at={at}
meas tran vbp_then find v(vbp) at={at}
let bias_drift_n = abs(vbn_then - vbn_start)
let bias_drift_p = abs(vbp_then - vbp_start)
echo "bias_drift_n = $&bias_drift_n"
echo "bias_drift_p = $&bias_drift_p\""""


# FINE PATH DECK
# REFBUF at 200 MHz, then picks into each half's SEL and MIX (H at 2.5 and 8.5 ns, L at
# 5.5 ns), the combiner and DRV into 50 fF, so COMB is cleared, set and cleared again whatever
# its state at power-up. SEL is timed to the first crossing of its tap, whatever its
# direction, and MIX from there to its rising output. The L half runs at codes (0, 0) and the H half at (7, 7); both
# halves are the same cells, so the two give SEL and MIX at both ends.
def fine_deck(header, netlist, vdd):
    return f"""fit of REFBUF, SEL, MIX, COMB and DRV
{includes(header, netlist, ["bias", "refbuf", "sel", "mix", "comb", "drv"])}

vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vbn vbp vdd vss bias

vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rref ref_src ckref 50
vrun run 0 {vdd}
xrefbuf ckref vdd run ck ckb clk_half gate_h gate_l vdd vss refbuf
cck ck vss 30f
cckb ckb vss 22f
chalf clk_half vss 7f
xload_h gate_h load_h vbn vbp vdd vss ring_inv
xload_l gate_l load_l vbn vbp vdd vss ring_inv

* picks from kit inverters, as the pick flop's output stage
vpl src_l 0 pulse({vdd} 0 5.5n 50p 50p 1n 20n)
vph src_h 0 pulse({vdd} 0 2.5n 50p 50p 1n 6n)
rpl src_l mid_l 50
rph src_h mid_h 50
xpl mid_l vss vss vdd vdd pick_l sky130_fd_sc_hd__inv_2
xph mid_h vss vss vdd vdd pick_h sky130_fd_sc_hd__inv_2

vcode_l code_l 0 0
vcode_h code_h 0 {vdd}
vbyp bypass 0 0

xsel_l pick_l code_l code_l code_l la lb vbn vbp vdd vss sel
xmix_l la lb code_l code_l code_l set vdd vss mix
xsel_h pick_h code_h code_h code_h ha hb vbn vbp vdd vss sel
xmix_h ha hb code_h code_h code_h clr vdd vss mix
xcomb set clr comb_out vdd vss comb
xdrv comb_out ck bypass ckdll vdd vss drv
cload ckdll vss 50f

.options method=trap
.tran 10p 12n

.control
set num_threads=1
let vh = {vdd}/2
run
meas tran sel_l trig v(pick_l) val=$&vh rise=1 targ v(la) val=$&vh cross=1 td=5n
meas tran sel_h trig v(pick_h) val=$&vh rise=1 targ v(ha) val=$&vh cross=1 td=2n
meas tran mix_l trig v(la) val=$&vh cross=1 td=5n targ v(set) val=$&vh rise=1 td=5n
meas tran mix_h trig v(ha) val=$&vh cross=1 td=2n targ v(clr) val=$&vh rise=1 td=2n
meas tran comb_set trig v(set) val=$&vh rise=1 td=5n targ v(comb_out) val=$&vh rise=1 td=5n
meas tran comb_clr trig v(clr) val=$&vh rise=1 td=8n targ v(comb_out) val=$&vh fall=1 td=8n
meas tran drv_rise trig v(comb_out) val=$&vh rise=1 td=5n targ v(ckdll) val=$&vh rise=1 td=5n
meas tran drv_fall trig v(comb_out) val=$&vh fall=1 td=8n targ v(ckdll) val=$&vh fall=1 td=8n
meas tran in_rise trig v(ckref) val=$&vh rise=1 targ v(ck) val=$&vh rise=1
meas tran in_fall trig v(ckref) val=$&vh fall=1 targ v(ck) val=$&vh fall=1
meas tran div trig v(ck) val=$&vh rise=1 targ v(clk_half) val=$&vh cross=1
meas tran gate trig v(ck) val=$&vh rise=1 targ v(gate_h) val=$&vh fall=1
{bias_measures("5n")}
echo "sel_l_0 = $&sel_l"
echo "sel_h_7 = $&sel_h"
echo "mix_l_0 = $&mix_l"
echo "mix_h_7 = $&mix_h"
echo "comb_set = $&comb_set"
echo "comb_clr = $&comb_clr"
echo "drv_rise = $&drv_rise"
echo "drv_fall = $&drv_fall"
echo "in_rise = $&in_rise"
echo "in_fall = $&in_fall"
echo "div = $&div"
echo "gate = $&gate"
.endc
.end
"""


# RING DECK
# One ring half gated for 3.5 ns windows 2.25 ns apart, with held target t = 20 (period 3,
# tap 2) and live target t = 23 (period 3, tap 5), and the strobe line on its posclk. The held
# pick drives a SEL and the live pick REPL2's selector, as in the core. The second window is
# measured.
def ring_deck(header, netlist, vdd):
    hi, lo = "vdd", "vss"
    # compare value v, then {sel0, sel1, sel2, pol, ub, pz}: held v = 2, tap 2; live v = 3, tap 5
    held = [lo, hi, lo, lo, lo] + [lo, hi, lo, lo, hi, lo]
    live = [hi, hi, lo, lo, lo] + [lo, hi, lo, hi, lo, lo]
    outputs = "taps0 taps1 taps2 parity fired count0 count1 count2 count3 count4 overflow posclk"
    loads = "\n".join(f"c{name} {name} vss 2f" for name in outputs.split())
    return f"""fit of the ring half and the strobe line
{includes(header, netlist, ["bias", "ring_half", "half_clocks", "sel"])}

vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vbn vbp vdd vss bias

vgs gsrc 0 pulse({vdd} 0 1n 50p 50p 3.45n 5.75n)
rgs gsrc g0 50
xg1 g0 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_1
xg2 g1 vss vss vdd vdd gate sky130_fd_sc_hd__inv_2

* repl_en high, so the live pick runs
xring gate vdd {" ".join(held)} {" ".join(live)}
+ pick_held pick_live {outputs} vbn vbp vdd vss ring_half
{loads}
xclocks posclk strobe vbn vbp vdd vss half_clocks
cstrobe strobe vss 5f

* pick loads
xsel_held pick_held vss vss vss held_a held_b vbn vbp vdd vss sel
xsel_live pick_live vss vss vss live_a live_b live_0 vbn vbp vdd vss sel_repl
cwire_held pick_held vss 9f
cwire_live pick_live vss 9f
cheld_a held_a vss 5f
cheld_b held_b vss 5f
clive_a live_a vss 5f
clive_b live_b vss 5f

.options method=trap
.tran 10p 16n

.control
set num_threads=1
let vh = {vdd}/2
run
meas tran open when v(gate)=$&vh fall=2
meas tran first when v(xring.n0)=$&vh rise=1 td=6.5n
meas tran fifth when v(xring.n0)=$&vh rise=5 td=6.5n
meas tran tap20 when v(xring.n1)=$&vh fall=4 td=6.5n
meas tran tap23 when v(xring.n1)=$&vh rise=4 td=6.5n
meas tran pick when v(pick_held)=$&vh rise=1 td=6.5n
meas tran pick_l when v(pick_live)=$&vh rise=1 td=6.5n
meas tran close when v(gate)=$&vh rise=2
meas tran reset when v(pick_held)=$&vh fall=1 td=10n
meas tran posclk_at when v(posclk)=$&vh rise=1 td=10n
meas tran strobe_at when v(strobe)=$&vh rise=1 td=10n
{bias_measures("$&open")}
let step = (fifth - first)/24
let t_first = first - open
let pick_delay = pick - tap20
let pick_live_delay = pick_l - tap23
let pick_reset = reset - close
let posclk_delay = posclk_at - close
let strobe_delay = strobe_at - posclk_at
echo "step = $&step"
echo "t_first = $&t_first"
echo "pick_delay = $&pick_delay"
echo "pick_live_delay = $&pick_live_delay"
echo "pick_reset = $&pick_reset"
echo "posclk_delay = $&posclk_delay"
echo "strobe_delay = $&strobe_delay"
.endc
.end
"""


# SUPPLY DECK
# The bare ring (gating NOR2 and two starved inverters, each node loaded as in the ring half)
# runs free at vdd and 2% above it, for the supply sensitivity of the starved stages.
def supply_deck(header, netlist, vdd):
    return f"""fit of the starved stages' supply sensitivity
{includes(header, netlist, ["bias"])}

vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vbn vbp vdd vss bias
vgate gate 0 pulse({vdd} 0 1n 50p 50p 10n 20n)
xnor n2 gate n0 vbn vbp vdd vss ring_nor
xinv1 n0 n1 vbn vbp vdd vss ring_inv
xinv2 n1 n2 vbn vbp vdd vss ring_inv
xt0 n0 vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
xt1 n1 vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
xt2 n2 vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
cw0 n0 vss 4f
cw1 n1 vss 4f
cw2 n2 vss 4f

.options method=trap
.tran 5p 6n

.control
set num_threads=1
let vh = {vdd}/2
run
meas tran early when v(n0)=$&vh rise=3
meas tran late when v(n0)=$&vh rise=8
let period = (late - early)/5
echo "period = $&period"
{bias_measures("$&early")}
alter vsup dc = {vdd * SUPPLY_STEP:.6f}
let vh = {vdd * SUPPLY_STEP:.6f}/2
run
meas tran early when v(n0)=$&vh rise=3
meas tran late when v(n0)=$&vh rise=8
let period_up = (late - early)/5
echo "period_up = $&period_up"
.endc
.end
"""


# REPLICA DECKS
# One deck a half. REFBUF at 200 MHz from 50 ohm with 50 ps edges and a 20 fF pad, as in the
# fine bench. One pick source drives the ring's two pick buffers, the held pick into the main
# path (SEL and MIX at code 0, COMB, DRV into 50 fF) and the live pick into REPL2, whose selector
# gives REPL1 its tap 0, both at D = 0. The other COMB input takes kit-inverter pulses, and the
# other half's replica closes hang on the clocks they take. REPL1 compares on the clock that
# falls at its close, REPL2 on the one that rises. Picks come twice, 5 ns apart, so every
# combiner is in a known state before the second pick, which is measured with the TDC's line taps,
# its close copy and the first SAR unit.
TDC_TAPS = ["b2", "a3", "b4", "a5", "b6", "a7", "b8", "a9"]   # compared with ca1 for bits 0 to 7


def replica_deck(header, netlist, vdd, half):
    if half == "l":
        start, other, close, far, out_edge, ref_edge, suffix, comb, stop = \
            1.45, 4.0, "ck", "ckb", "rise", "rise", "", "path other", 11.0
    else:
        start, other, close, far, out_edge, ref_edge, suffix, comb, stop = \
            3.9, 1.2, "ckb", "ck", "fall", "fall", "_h", "other path", 12.5
    after = start + 3.5
    outputs = " ".join(f"q{i}" for i in range(8))
    loads = "\n".join(f"xlq{i} q{i} vss vss vdd vdd lq{i} sky130_fd_sc_hd__inv_1" for i in range(8))
    measures = []
    for bit, tap in enumerate(TDC_TAPS):
        measures += [
            f"meas tran tap{bit} when v(xr1.xtdc.{tap})=$&vh rise=1 td={after}n",
            f"let tdc_{half}_{bit} = (tap{bit} - edge) - (copy - pin)",
            f'echo "tdc_{half}_{bit} = $&tdc_{half}_{bit}"',
        ]
    measure_text = "\n".join(measures)
    return f"""fit of the {half.upper()} replica paths and TDC thresholds
{includes(header, netlist, ["bias", "refbuf", "sel", "mix", "comb", "drv", "tdc", "repl1", "tdu", "bbpd", "repl2"])}

vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vbn vbp vdd vss bias

vref ref_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rref ref_src ckref 50
cpad ckref vss 20f
xrefbuf ckref vdd vss ck ckb clk_half gate_h gate_l vdd vss refbuf

* the other half's replica closes: its REPL2 on the other clock, its REPL1's TDC head on this one
xfar1 {far} vss vss vdd vdd far1 sky130_fd_sc_hd__inv_1
xfar2 {close} vss vss vdd vdd far2 sky130_fd_sc_hd__inv_8

* PICKS
* Both buffers as at the ring's pick outputs, each from its own kit inverter as from its flop.
* The picks fall just after the close, as the ring clears them.
vpick src 0 pulse({vdd} 0 {start}n 50p 50p 1.3n 5n)
rpick src mid 50
xheld_q mid vss vss vdd vdd held_q sky130_fd_sc_hd__inv_2
xlive_q mid vss vss vdd vdd live_q sky130_fd_sc_hd__inv_2
xheld held_q vss vss vdd vdd pick_held sky130_fd_sc_hd__clkbuf_8
xlive live_q vss vss vdd vdd pick_live sky130_fd_sc_hd__clkbuf_16
xfired vss pick_held vss vss vdd vdd fired sky130_fd_sc_hd__dfxtp_1    $ the ring's fired flop
cwire_held pick_held vss 9f
cwire_live pick_live vss 9f

* MAIN PATH
xsel pick_held vss vss vss tap_a tap_b vbn vbp vdd vss sel
xmix tap_a tap_b vss vss vss path vdd vss mix
cwire_path path vss 4f
vother other_src 0 pulse(0 {vdd} {other}n 50p 50p 1n 5n)
rother other_src other_in 50
xother1 other_in vss vss vdd vdd other_n sky130_fd_sc_hd__inv_1
xother2 other_n vss vss vdd vdd other sky130_fd_sc_hd__inv_2
xcomb {comb} comb_out vdd vss comb
xdrv comb_out ck vss ckdll vdd vss drv
cload ckdll vss 50f

* REPLICAS
xr1 ret tap0 {far} {outputs} vbn vbp vdd vss repl1{suffix}
xr2 pick_live {close} vss vss vss f2 f1 f0 tap0 ret vbn vbp vdd vss repl2{suffix}
{loads}
xlf2 f2 vss vss vdd vdd lf2 sky130_fd_sc_hd__inv_1
xlf1 f1 vss vss vdd vdd lf1 sky130_fd_sc_hd__inv_1
xlf0 f0 vss vss vdd vdd lf0 sky130_fd_sc_hd__inv_1

.options method=trap
.tran 5p {stop}n 0 50p

.control
set num_threads=1
let vh = {vdd}/2
run
meas tran close trig v(ckref) val=$&vh {ref_edge}=2 targ v({close}) val=$&vh rise=2
meas tran main trig v(mid) val=$&vh fall=1 td={after}n targ v(ckdll) val=$&vh {out_edge}=1 td={after}n
meas tran repl trig v(mid) val=$&vh fall=1 td={after}n targ v(xr1.xpath.edge) val=$&vh rise=1 td={after}n
meas tran repl2 trig v(mid) val=$&vh fall=1 td={after}n targ v(xr2.xpath.edge) val=$&vh rise=1 td={after}n
meas tran held_at when v(pick_held)=$&vh rise=1 td={after}n
meas tran live_at when v(pick_live)=$&vh rise=1 td={after}n
meas tran edge when v(xr1.xpath.edge)=$&vh rise=1 td={after}n
meas tran edge2 when v(xr2.xpath.edge)=$&vh rise=1 td={after}n
meas tran pin when v({close})=$&vh rise=1 td={after}n
meas tran copy when v(xr1.xtdc.ca1)=$&vh rise=1 td={after}n
meas tran unit_o when v(xr2.xsar.o1)=$&vh cross=1 td=$&edge2
meas tran unit_r when v(xr2.xsar.r1)=$&vh cross=1 td=$&pin
{bias_measures("$&pin")}
let pick_skew = live_at - held_at
let sar_4 = (unit_o - edge2) - (unit_r - pin)
echo "close_{half} = $&close"
echo "main_{half} = $&main"
echo "repl_{half} = $&repl"
echo "repl2_{half} = $&repl2"
echo "pick_skew_{half} = $&pick_skew"
echo "sar_{half}_4 = $&sar_4"
{measure_text}
.endc
.end
"""


def simulate(name, text, workdir):
    deck = workdir / f"fit_{name}.sp"
    deck.write_text(text)
    log = workdir / f"fit_{name}.log"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = re.findall(r"^\s*error.*$", result.stdout + result.stderr, re.I | re.M)
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"ngspice exited with {result.returncode}"
        raise FitError(f"{name} deck failed ({first}), see {log}")
    return figures(result.stdout)


def need(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{deck} deck gave no {', '.join(missing)}")
    return [found[name] for name in names]


def ps(seconds):
    return seconds * 1e12


def fit(header, netlist, vdd, workdir):
    """Block figures at the corner as model plusargs in ps, and the replica errors."""
    decks = {
        "ring": ring_deck(header, netlist, vdd),
        "replica_l": replica_deck(header, netlist, vdd, "l"),
        "replica_h": replica_deck(header, netlist, vdd, "h"),
        "fine": fine_deck(header, netlist, vdd),
        "supply": supply_deck(header, netlist, vdd),
    }
    # Two decks at a time, each on one thread.
    with ThreadPoolExecutor(max_workers=2) as pool:
        running = {name: pool.submit(simulate, name, text, workdir) for name, text in decks.items()}
        done = {name: job.result() for name, job in running.items()}
    for name, found in done.items():
        drift = max(need(found, ["bias_drift_n", "bias_drift_p"], name))
        if drift > BIAS_DRIFT:
            raise FitError(f"{name} deck: BIAS drifts {drift * 1e3:.1f} mV before the measured window")
    fine, ring, supply = done["fine"], done["ring"], done["supply"]
    replica = {**done["replica_l"], **done["replica_h"]}
    values = {}

    sel0, sel7, mix0, mix7 = need(fine, ["sel_l_0", "sel_h_7", "mix_l_0", "mix_h_7"], "fine")
    values["sel_min_ps"] = ps(sel0)
    values["sel_step_ps"] = ps(sel7 - sel0) / 7
    values["mix_min_ps"] = ps(mix0)
    values["mix_step_ps"] = ps(mix7 - mix0) / 7

    comb_set, comb_clr, drv_rise, drv_fall, in_rise, in_fall, div, gate = need(
        fine, ["comb_set", "comb_clr", "drv_rise", "drv_fall", "in_rise", "in_fall", "div", "gate"], "fine")
    values["t_comb_set_ps"] = ps(comb_set)
    values["t_comb_clear_ps"] = ps(comb_clr)
    values["t_drv_rise_ps"] = ps(drv_rise)
    values["t_drv_fall_ps"] = ps(drv_fall)
    values["t_in_ps"] = ps(in_rise)
    values["t_in_skew_ps"] = ps(in_fall - in_rise)
    values["t_div_ps"] = ps(div)
    values["t_gate_ps"] = ps(gate)

    step, first, pick, reset, posclk, strobe = need(
        ring, ["step", "t_first", "pick_delay", "pick_reset", "posclk_delay", "strobe_delay"], "ring")
    low, high = need(supply, ["period", "period_up"], "supply")
    values["s_ps"] = ps(step)
    values["t_first_ps"] = ps(first)
    values["supply_sensitivity"] = -math.log(high / low) / math.log(SUPPLY_STEP)
    values["t_pick_ps"] = ps(pick)
    live_pick, = need(ring, ["pick_live_delay"], "ring")
    values["t_pick_reset_ps"] = ps(reset)
    values["t_posclk_ps"] = ps(posclk)
    values["t_capture_ps"] = ps(posclk) / 2
    values["t_strobe_ps"] = ps(strobe)

    for name, value in values.items():
        if not math.isfinite(value) or (name != "t_in_skew_ps" and name != "supply_sensitivity" and value <= 0):
            raise FitError(f"fitted {name} = {value} is not a delay")

    # Replica offset: replica delay less the main path's and REFBUF's from the pin to the close,
    # so a positive offset puts the output edge early. Both are timed from the common pick source,
    # so the skew of the two pick buffers counts in the offset.
    # The model gives both picks t_pick, so the ring's own skew between them is only reported.
    errors = {"ring_pick_skew_ps": ps(live_pick - pick)}
    for half in ("l", "h"):
        close, main, repl1, repl2, sar_4 = need(
            replica, [f"close_{half}", f"main_{half}", f"repl_{half}", f"repl2_{half}", f"sar_{half}_4"], "replica")
        values[f"repl1_offset_{half}_ps"] = ps(repl1 - main - close)
        values[f"repl2_offset_{half}_ps"] = ps(repl2 - main - close)
        errors[f"repl_offset_{half}_ps"] = values[f"repl1_offset_{half}_ps"]
        errors[f"repl2_offset_{half}_ps"] = values[f"repl2_offset_{half}_ps"]
        thresholds = need(replica, [f"tdc_{half}_{bit}" for bit in range(8)], "replica")
        worst = 0.0
        for bit, threshold in enumerate(thresholds):
            values[f"tdc_threshold_{bit}_{half}_ps"] = ps(threshold)
            error = ps(threshold) - (bit + 1) * values["sel_step_ps"]
            if bit < 7 and abs(error) > abs(worst):
                worst = error
        errors[f"tdc_threshold_error_{half}_ps"] = worst
        # Only the first SAR unit is timed, so the thresholds of the other codes keep K*mix_step.
        values[f"sar_threshold_4_{half}_ps"] = ps(sar_4)
        errors[f"sar_threshold_error_4_{half}_ps"] = ps(sar_4) - 4 * values["mix_step_ps"]
    for name, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"fitted {name} = {value} is not a number")
    return values, errors


def run_model(values, workdir, k, extra):
    plusargs = [f"+{name}={value:.4f}" for name, value in values.items()] + extra
    command = [str(ROOT / "tb" / "model" / "run.sh"), "--out", str(workdir / "model"), "--k", str(k)] + plusargs
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (workdir / "model.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.returncode, result.stdout, result.stderr


def main():
    parser = argparse.ArgumentParser(description="Fit the model's blocks at a corner, then run the model.")
    parser.add_argument("what", choices=["fit", "model"])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--k", type=int, default=14, help="K_PICK of the core logic")
    parser.add_argument("plusargs", nargs="*", help="more model plusargs, +name=value")
    args = parser.parse_args()
    if not args.header or not args.netlist or not args.dir or not math.isfinite(args.vdd):
        parser.error("needs the corner's header, netlist, vdd and a work folder (SIGNOFF_* or options)")
    for plusarg in args.plusargs:
        if not plusarg.startswith("+"):
            parser.error(f"{plusarg} is not a plusarg")

    workdir = Path(args.dir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        values, errors = fit(Path(args.header).resolve(), Path(args.netlist).resolve(), args.vdd, workdir)
    except FitError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"fit_{name} = {value:.4f}")
    for name, value in errors.items():
        print(f"{name} = {value:.2f}")
    if args.what == "fit":
        return 0

    code, out, err = run_model(values, workdir, args.k, args.plusargs + [f"+vdd={args.vdd}"])
    sys.stdout.write(out)
    sys.stderr.write(err)
    return code


if __name__ == "__main__":
    sys.exit(main())
