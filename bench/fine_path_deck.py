#!/usr/bin/env python3
"""Writes bench/fine_path.sp, with explicit measure lines, because ngspice control loops cannot
index vectors reliably."""

CYCLE = 8.0   # ns
START = 8.0   # ns, first L pick, after the first ck fall has set the DRV select
# (D, F) per cycle
CODES = [(0, 0), (0, 0), (7, 0), (1, 0), (2, 0), (3, 0), (4, 0), (5, 0), (6, 0)] \
    + [(3, f) for f in range(1, 8)] + [(7, 7)]
# cycles after the sweep run at D = 0, F = 0 while bypass is switched on and off again
BYPASS_CYCLES = 5
# cycle index of each code; cycle 0 only sets the combiner to a known state
INDEX = {code: n for n, code in enumerate(CODES)}


def pwl(bit, field):
    codes = CODES + ([] if SHORT else [(0, 0)] * BYPASS_CYCLES)
    values = [(code[field] >> bit) & 1 for code in codes]
    level = lambda v: "{vdd*vs}" if v else "0"
    points = [f"0 {level(values[0])}"]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            t = START + CYCLE * n - 0.8
            points += [f"{t:.2f}n {level(values[n - 1])}", f"{t + 0.05:.2f}n {level(values[n])}"]
    return " ".join(points)


def pulses(offset):
    high = 1.5
    return (f"pulse(0 {{vdd*vs}} {START + offset:.2f}n 50p 50p {high - 0.05:.2f}n {CYCLE:.2f}n)")


def measures(cycles):
    lines = []
    for n in range(cycles):
        t0 = START + CYCLE * n
        for half, pick, edge, offset in (("l", "pick_l", "rise", 0.0), ("h", "pick_h", "fall", 3.5)):
            td = t0 + offset - 0.3
            name = f"d{half}{n}"
            lines.append(f"let {name} = -1")
            lines.append(f"meas tran {name} trig v(xpl_{half}.in_node) val=$&vh rise=1 td={td:.2f}n "
                         f"targ v(ckdll) val=$&vh {edge}=1 td={td:.2f}n")
    return lines


import os
SHORT = os.environ.get("SHORT")
if SHORT:
    CODES = CODES[:int(SHORT) + 1]
    INDEX = {code: n for n, code in enumerate(CODES)}


def main():
    out = []
    w = out.append
    w("fine path: SEL, MIX, COMB and DRV into 50 fF, REFBUF delay")
    w(".include $ROOT/spice/bias.sp")
    w(".include $ROOT/spice/refbuf.sp")
    w(".include $ROOT/spice/sel.sp")
    w(".include $ROOT/spice/mix.sp")
    w(".include $ROOT/spice/comb.sp")
    w(".include $ROOT/spice/drv.sp")
    w("")
    w(".param vs=1")
    w("vsup vdd 0 {vdd*vs}")
    w("vgnd vss 0 0")
    w("xbias vbn vbp vdd vss bias")
    w("")
    w("* REFERENCE AND REFBUF")
    w("* 125 MHz with 50 ps edges through 50 ohm. ck and ckb carry an estimate of the core's clock load.")
    w("vref ref_src 0 pulse(0 {vdd*vs} 0.5n 50p 50p 3.95n 8n)")
    w("rref ref_src ckref 50")
    w("vrun run 0 pwl(0 0 18n 0 18.05n {vdd*vs} 46.5n {vdd*vs} 46.55n 0)")
    w("xrefbuf ckref run ck ckb clk_half gate_h gate_l vdd vss refbuf")
    w("cck ck vss 15f")
    w("cckb ckb vss 10f")
    w("chalf clk_half vss 5f")
    w("xgload_h gate_h gl_h vbn vbp vdd vss ring_inv")
    w("xgload_l gate_l gl_l vbn vbp vdd vss ring_inv")
    w("")
    w("* PICK DRIVERS")
    w("* Each pick comes from a kit inverter, which stands for the pick flop's output stage.")
    w(".subckt pick_driver src in_node vdd vss")
    w("rsrc src mid 50")
    w("xinv mid vss vss vdd vdd in_node sky130_fd_sc_hd__inv_2")
    w(".ends")
    w(f"vpl src_l 0 {pulses(0.0)}")
    w(f"vph src_h 0 {pulses(3.5)}")
    w("* the drivers invert, so the sources are inverted copies")
    w("xnl src_l vss vss vdd vdd srcn_l sky130_fd_sc_hd__inv_1")
    w("xnh src_h vss vss vdd vdd srcn_h sky130_fd_sc_hd__inv_1")
    w("xpl_l srcn_l pick_l vdd vss pick_driver")
    w("xpl_h srcn_h pick_h vdd vss pick_driver")
    w("")
    w("* CODES")
    for bit in range(3):
        w(f"vd{bit} d{bit} 0 pwl({pwl(bit, 0)})")
    for bit in range(3):
        w(f"vf{bit} f{bit} 0 pwl({pwl(bit, 1)})")
    if SHORT:
        w("vbyp bypass 0 0")
    else:
        on = START + CYCLE * (len(CODES) + 1) + 2.0
        off = on + 2 * CYCLE
        w("* bypass is switched inside a high phase of ck, so the retime flop must hold it to the next fall")
        w(f"vbyp bypass 0 pwl(0 0 {on:.2f}n 0 {on + 0.05:.2f}n {{vdd*vs}} {off:.2f}n {{vdd*vs}} {off + 0.05:.2f}n 0)")
    w("")
    w("* FINE PATH, BOTH HALVES")
    w("xsel_l pick_l d0 d1 d2 la lb vbn vbp vdd vss sel")
    w("xmix_l la lb f0 f1 f2 set vdd vss mix")
    w("xsel_h pick_h d0 d1 d2 ha hb vbn vbp vdd vss sel")
    w("xmix_h ha hb f0 f1 f2 clr vdd vss mix")
    w("xcomb set clr comb_out vdd vss comb")
    w("xdrv comb_out ck bypass ckdll vdd vss drv")
    w("cload ckdll vss 50f")
    w("")
    stop = START + CYCLE * (len(CODES) + (0 if SHORT else BYPASS_CYCLES))
    w(f".tran 5p {stop:.0f}n 0 10p")
    w("")
    w(".control")
    w("set num_threads=1")
    w("run")
    w("let vh = mean(v(vdd))/2")
    w("")
    w("* REFBUF")
    w("let t_in_r = -1")
    w("let t_in_f = -1")
    w("meas tran t_in_r trig v(ckref) val=$&vh rise=3 targ v(ck) val=$&vh rise=3")
    w("meas tran t_in_f trig v(ckref) val=$&vh fall=3 targ v(ck) val=$&vh fall=3")
    w("let t_in_ps = 1e12*t_in_r")
    w("if t_in_f > t_in_r")
    w("  let t_in_ps = 1e12*t_in_f")
    w("end")
    w("let t_in_skew_ps = 1e12*(t_in_r - t_in_f)")
    w("")
    w("* RING GATES AND DIVIDER")
    w("* run rises inside a high phase and falls inside a low phase: three full H and four full L windows.")
    w("* Before the first ck edge the run latches hold their power-up state, so counting starts at 10 ns.")
    for n in range(1, 4):
        w(f"let gh{n} = -1")
        w(f"meas tran gh{n} trig v(gate_h) val=$&vh fall={n} td=10n targ v(gate_h) val=$&vh rise={n} td=10n")
    for n in range(1, 5):
        w(f"let gl{n} = -1")
        w(f"meas tran gl{n} trig v(gate_l) val=$&vh fall={n} td=10n targ v(gate_l) val=$&vh rise={n} td=10n")
    w("let ckh = -1")
    w("let ckl = -1")
    w("meas tran ckh trig v(ck) val=$&vh rise=4 targ v(ck) val=$&vh fall=4")
    w("meas tran ckl trig v(ck) val=$&vh fall=4 targ v(ck) val=$&vh rise=5")
    w("let gate_width_err_ps = 0")
    for half, count, ref in (("gh", 3, "ckh"), ("gl", 4, "ckl")):
        for n in range(1, count + 1):
            w(f"if abs({half}{n} - {ref})*1e12 > gate_width_err_ps")
            w(f"  let gate_width_err_ps = abs({half}{n} - {ref})*1e12")
            w("end")
    w("let gh_extra = -1")
    w("let gl_extra = -1")
    w("meas tran gh_extra when v(gate_h)=$&vh fall=4 td=10n")
    w("meas tran gl_extra when v(gate_l)=$&vh fall=5 td=10n")
    w("let gate_extra_windows = 0")
    w("if gh_extra > 0")
    w("  let gate_extra_windows = gate_extra_windows + 1")
    w("end")
    w("if gl_extra > 0")
    w("  let gate_extra_windows = gate_extra_windows + 1")
    w("end")
    w("let half_period_ns = -1")
    w("meas tran half_period_ns trig v(clk_half) val=$&vh rise=2 targ v(clk_half) val=$&vh rise=3")
    w("let half_period_ns = half_period_ns*1e9")
    w("")
    w("* PATH DELAYS")
    out.extend(measures(len(CODES)))
    w("")
    # figures
    d0, d7 = INDEX[(0, 0)], INDEX[(7, 0)]
    if not SHORT:
        w("* BYPASS SWITCHING")
        w("* Every ckdll phase from the last combiner cycle through bypass and back is timed.")
        td = START + CYCLE * len(CODES) - 0.5
        edges = 2 * BYPASS_CYCLES + 1
        for k in range(1, edges + 1):
            w(f"let br{k} = -1")
            w(f"let bf{k} = -1")
            w(f"meas tran br{k} when v(ckdll)=$&vh rise={k} td={td:.2f}n")
            w(f"meas tran bf{k} when v(ckdll)=$&vh fall={k} td={td:.2f}n")
        w("let bypass_min_phase_ps = 1e6")
        w("let bypass_edges = 0")
        for k in range(1, edges + 1):
            w(f"if br{k} > 0")
            w("  let bypass_edges = bypass_edges + 1")
            w("end")
            w(f"if bf{k} > 0")
            w("  let bypass_edges = bypass_edges + 1")
            w("end")
            w(f"if br{k} > 0 & bf{k} > br{k}")
            w(f"  if (bf{k} - br{k})*1e12 < bypass_min_phase_ps")
            w(f"    let bypass_min_phase_ps = (bf{k} - br{k})*1e12")
            w("  end")
            w("end")
            if k < edges:
                w(f"if bf{k} > 0 & br{k + 1} > bf{k}")
                w(f"  if (br{k + 1} - bf{k})*1e12 < bypass_min_phase_ps")
                w(f"    let bypass_min_phase_ps = (br{k + 1} - bf{k})*1e12")
                w("  end")
                w("end")
        w("")
    w("* FIGURES")
    w(f"let fine_min_ps = 1e12*dl{d0}")
    w(f"if dh{d0} > dl{d0}")
    w(f"  let fine_min_ps = 1e12*dh{d0}")
    w("end")
    w(f"let fine_min_rise_ps = 1e12*dl{d0}")
    w(f"let fine_min_fall_ps = 1e12*dh{d0}")
    w(f"let sel_range_ps = 1e12*(dl{d7} + dh{d7} - dl{d0} - dh{d0})/2")
    w("let sel_step_ps = sel_range_ps/7")
    # SEL dnl
    if not SHORT:
        order = [INDEX[(d, 0)] for d in range(8)]
        w("let sel_dnl_ps = 0")
        for a, b in zip(order, order[1:]):
            for half in "lh":
                w(f"let step = 1e12*(d{half}{b} - d{half}{a}) - sel_step_ps")
                w("if abs(step) > sel_dnl_ps")
                w("  let sel_dnl_ps = abs(step)")
                w("end")
        mixorder = [INDEX[(3, f)] for f in range(8)] + [INDEX[(4, 0)]]
        w(f"let mix_step_ps = 1e12*(dl{mixorder[-1]} + dh{mixorder[-1]} - dl{mixorder[0]} - dh{mixorder[0]})/16")
        w("let mix_dnl_ps = 0")
        for a, b in zip(mixorder, mixorder[1:]):
            for half in "lh":
                w(f"let step = 1e12*(d{half}{b} - d{half}{a}) - mix_step_ps")
                w("if abs(step) > mix_dnl_ps")
                w("  let mix_dnl_ps = abs(step)")
                w("end")
        last = INDEX[(7, 7)]
        w(f"let fine_range_ps = 1e12*(dl{last} + dh{last} - dl{d0} - dh{d0})/2")

    figures = ["t_in_ps", "t_in_skew_ps", "gate_width_err_ps", "gate_extra_windows", "half_period_ns", "fine_min_ps", "fine_min_rise_ps", "fine_min_fall_ps",
               "sel_step_ps", "sel_range_ps", "sel_dnl_ps", "mix_step_ps", "mix_dnl_ps",
               "fine_range_ps", "bypass_min_phase_ps", "bypass_edges"]
    for name in figures:
        w(f'echo "{name} = $&{name}"')
    w("")
    w("* SUPPLY SENSITIVITY")
    w("* Two short runs at -2% and +2% cover only the D = 0 and D = 7 cycles.")
    w(f"let tau7 = (dl{d7} - dl{d0})")
    for tag, scale in (("lo", 0.98), ("hi", 1.02)):
        w(f"alterparam vs={scale}")
        w("reset")
        w(f"tran 5p {START + CYCLE * 3:.0f}n 0 10p")
        w("let vh = mean(v(vdd))/2")
        out.extend(l.replace(" dl", f" {tag}_dl") for l in measures(3) if "_h" not in l and " dh" not in l)
        if tag == "lo":
            w("* each run makes a new plot, so the low-supply results are carried in variables")
            w("let lo_tau_value = lo_dl2 - lo_dl1")
            w('set lo_tau = "$&lo_tau_value"')
            w('set lo_min = "$&lo_dl1"')
    w("let sel_supply_sens = ln((hi_dl2 - hi_dl1)/$lo_tau)/ln(1.02/0.98)")
    w("let fine_supply_sens = ln(hi_dl1/$lo_min)/ln(1.02/0.98)")
    w('echo "sel_supply_sens = $&sel_supply_sens"')
    w('echo "fine_supply_sens = $&fine_supply_sens"')
    w("")
    w(".endc")
    w(".end")
    text = "\n".join(out) + "\n"
    text = text.replace("xpl_l.in_node", "pick_l").replace("xpl_h.in_node", "pick_h")
    if SHORT:
        text = "\n".join(l for l in text.split("\n") if not (l.startswith("echo") and ("mix" in l or "fine_range" in l or "sel_dnl" in l or "bypass" in l)))
    title, rest = text.split("\n", 1)
    text = title + "\n* Written by bench/fine_path_deck.py; change the script, not this deck.\n" + rest
    open(os.environ.get("OUT", os.path.join(os.path.dirname(os.path.abspath(__file__)), "fine_path.sp")), "w").write(text)


main()
