#!/usr/bin/env python3
"""Writes bench/fine_path.sp, or the path given as its argument.

The deck spells out every measure line, because ngspice control loops cannot index vectors
reliably. The MIX figures are formed from the printed delays by bench/fine_figures.py.
"""

import os
import sys

CYCLE = 8.0   # ns
START = 8.0   # ns, first L pick, after the first ck fall has set the DRV select
# Each half's codes change 3 ns before its own pick, 3.5 ns after its previous pick has fallen. With
# a shared change 0.8 ns before the L pick, the first L pick after a change of D came 3.8 ps early at
# ss, because the SEL and MIX nodes had not settled.
CODE_LEAD = 3.0   # ns
PICK_OFFSET = {"l": 0.0, "h": 3.5}   # ns

# (D, F) per cycle; cycle 0 only sets the combiner to a known state. Codes 3, 0 and 4, 0 are each
# held for a second cycle before they are measured, because the first pick after D steps up by one
# lands late: the tristate just disabled in SEL still holds charge, which loads the new tap.
CODES = [(0, 0), (0, 0), (7, 0), (1, 0), (2, 0), (5, 0), (6, 0), (3, 0), (3, 0)] \
    + [(3, f) for f in range(1, 8)] + [(4, 0), (4, 0), (7, 7)]
INDEX = {code: n for n, code in enumerate(CODES)}

# MIX sweep: codes 0 to 7 of one tap pair and code 0 of the next
MIX_CODES = [(3, f) for f in range(8)] + [(4, 0)]

# cycles after the sweep run at D = 0, F = 0 while bypass is switched on and off again
BYPASS_CYCLES = 5
BYPASS_EDGES = 2 * BYPASS_CYCLES + 1
BYPASS_ON = START + CYCLE * (len(CODES) + 1) + 2.0
BYPASS_OFF = BYPASS_ON + 2 * CYCLE

RUN_RISE = 18.0
RUN_FALL = 46.5


def level(value):
    return "{vdd*vs}" if value else "0"


def code_pwl(bit, field, half):
    codes = CODES + [(0, 0)] * BYPASS_CYCLES
    values = [(code[field] >> bit) & 1 for code in codes]
    points = [f"0 {level(values[0])}"]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            t = START + CYCLE * n + PICK_OFFSET[half] - CODE_LEAD
            points += [f"{t:.2f}n {level(values[n - 1])}", f"{t + 0.05:.2f}n {level(values[n])}"]
    return " ".join(points)


def step_pwl(rise, fall):
    return (f"0 0 {rise:.2f}n 0 {rise + 0.05:.2f}n {{vdd*vs}} "
            f"{fall:.2f}n {{vdd*vs}} {fall + 0.05:.2f}n 0")


def pulses(offset):
    high = 1.5
    return f"pulse(0 {{vdd*vs}} {START + offset:.2f}n 50p 50p {high - 0.05:.2f}n {CYCLE:.2f}n)"


def delay_measures(cycles, prefix=""):
    lines = []
    for n in range(cycles):
        t0 = START + CYCLE * n
        for half, edge in (("l", "rise"), ("h", "fall")):
            td = t0 + PICK_OFFSET[half] - 0.3
            name = f"{prefix}d{half}{n}"
            lines.append(f"let {name} = -1")
            lines.append(f"meas tran {name} trig v(pick_{half}) val=$&vh rise=1 td={td:.2f}n "
                         f"targ v(ckdll) val=$&vh {edge}=1 td={td:.2f}n")
    return lines


def mixer_measures():
    """Pick to MIX output, loaded by COMB, over the MIX sweep."""
    lines = []
    for n in sorted(INDEX[code] for code in MIX_CODES):
        t0 = START + CYCLE * n
        for half, net in (("l", "set"), ("h", "clr")):
            td = t0 + PICK_OFFSET[half] - 0.3
            name = f"m{half}{n}"
            lines.append(f"let {name} = -1")
            lines.append(f"meas tran {name} trig v(pick_{half}) val=$&vh rise=1 td={td:.2f}n "
                         f"targ v({net}) val=$&vh rise=1 td={td:.2f}n")
    return lines


def may_fail():
    """Measures that search for edges that a working path does not make."""
    names = ["gh_extra", "gl_extra"]
    for k in range(1, BYPASS_EDGES + 1):
        names += [f"br{k}", f"bf{k}"]
    return names


def deck():
    out = []
    w = out.append
    w("fine path: SEL, MIX, COMB and DRV into 50 fF, REFBUF delay")
    w("* Written by bench/fine_path_deck.py; change the script, not this deck.")
    for block in ("bias", "refbuf", "sel", "mix", "comb", "drv"):
        w(f".include $ROOT/spice/{block}.sp")
    w("")
    w(".param vs=1")
    w("vsup vdd 0 {vdd*vs}")
    w("vgnd vss 0 0")
    w("xbias vbn vbp vdd vss bias")
    w("")

    w("* REFERENCE AND REFBUF")
    w("* 125 MHz with 50 ps edges through 50 ohm. ck and ckb carry the pins of the core's other clock loads")
    w("* (the floorplan's wires are inside REFBUF).")
    w("vref ref_src 0 pulse(0 {vdd*vs} 0.5n 50p 50p 3.95n 8n)")
    w("rref ref_src ckref 50")
    w("xrefbuf ckref vdd run ck ckb clk_half gate_h gate_l vdd vss refbuf")
    w("cck ck vss 30f")
    w("cckb ckb vss 22f")
    w("chalf clk_half vss 7f")
    w("xgload_h gate_h gl_h vbn vbp vdd vss ring_inv")
    w("xgload_l gate_l gl_l vbn vbp vdd vss ring_inv")
    w("")

    w("* CONTROL INPUTS")
    w("* run and bypass reach the core through the kit buffers of CTRL's outputs.")
    w(f"vrun run_src 0 pwl({step_pwl(RUN_RISE, RUN_FALL)})")
    w("rrun run_src run_in 100")
    w("xrun run_in vss vss vdd vdd run sky130_fd_sc_hd__buf_4")
    w("cwrun run vss 17f")
    w("* bypass is switched inside a high phase of ck, so the retime flop must hold it to the next fall")
    w(f"vbyp bypass_src 0 pwl({step_pwl(BYPASS_ON, BYPASS_OFF)})")
    w("rbyp bypass_src bypass_in 100")
    w("xbyp bypass_in vss vss vdd vdd bypass sky130_fd_sc_hd__buf_2")
    w("cwbyp bypass vss 7f")
    w("")

    w("* PICK DRIVERS")
    w("* Each pick comes from a kit inverter, which stands for the pick flop's output stage.")
    for half, offset in PICK_OFFSET.items():
        w(f"vp{half} pick_src_{half} 0 {pulses(offset)}")
        w(f"rp{half} pick_src_{half} pick_in_{half} 50")
        w(f"xpn{half} pick_in_{half} vss vss vdd vdd pick_n_{half} sky130_fd_sc_hd__inv_1")
        w(f"xp{half} pick_n_{half} vss vss vdd vdd pick_{half} sky130_fd_sc_hd__inv_2")
        w(f"cwp{half} pick_{half} vss 9f")
    w("")

    w("* CODES")
    w("* Each half takes its D and F through its own kit buffers, as from its bank.")
    for half in PICK_OFFSET:
        for name, field in (("d", 0), ("f", 1)):
            for bit in range(3):
                net = f"{name}_{half}{bit}"
                w(f"v{net} {net}_src 0 pwl({code_pwl(bit, field, half)})")
                w(f"r{net} {net}_src {net}_in 100")
                w(f"x{net} {net}_in vss vss vdd vdd {net} sky130_fd_sc_hd__buf_1")
                w(f"cw{net} {net} vss 10f")
    w("")

    w("* FINE PATH, BOTH HALVES")
    for half, net in (("l", "set"), ("h", "clr")):
        w(f"xsel_{half} pick_{half} d_{half}0 d_{half}1 d_{half}2 {half}a {half}b vbn vbp vdd vss sel")
        w(f"xmix_{half} {half}a {half}b f_{half}0 f_{half}1 f_{half}2 {net} vdd vss mix")
        w(f"cw{net} {net} vss 4f")
    w("xcomb set clr comb_out vdd vss comb")
    w("xdrv comb_out ck bypass ckdll vdd vss drv")
    w("cload ckdll vss 50f")
    w("")

    stop = START + CYCLE * (len(CODES) + BYPASS_CYCLES)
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
    w("* Every delay is printed, and bench/fine_figures.py forms the MIX figures.")
    out.extend(delay_measures(len(CODES)))
    out.extend(mixer_measures())
    w("")

    w("* BYPASS SWITCHING")
    w("* Every ckdll phase from the last combiner cycle through bypass and back is timed.")
    td = START + CYCLE * len(CODES) - 0.5
    for k in range(1, BYPASS_EDGES + 1):
        w(f"let br{k} = -1")
        w(f"let bf{k} = -1")
        w(f"meas tran br{k} when v(ckdll)=$&vh rise={k} td={td:.2f}n")
        w(f"meas tran bf{k} when v(ckdll)=$&vh fall={k} td={td:.2f}n")
    w("let bypass_min_phase_ps = 1e6")
    w("let bypass_edges = 0")
    for k in range(1, BYPASS_EDGES + 1):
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
        if k < BYPASS_EDGES:
            w(f"if bf{k} > 0 & br{k + 1} > bf{k}")
            w(f"  if (br{k + 1} - bf{k})*1e12 < bypass_min_phase_ps")
            w(f"    let bypass_min_phase_ps = (br{k + 1} - bf{k})*1e12")
            w("  end")
            w("end")
    w("")

    w("* FIGURES")
    d0, d7 = INDEX[(0, 0)], INDEX[(7, 0)]
    w(f"let fine_min_ps = 1e12*dl{d0}")
    w(f"if dh{d0} > dl{d0}")
    w(f"  let fine_min_ps = 1e12*dh{d0}")
    w("end")
    w(f"let fine_min_rise_ps = 1e12*dl{d0}")
    w(f"let fine_min_fall_ps = 1e12*dh{d0}")
    w(f"let sel_range_ps = 1e12*(dl{d7} + dh{d7} - dl{d0} - dh{d0})/2")
    w("let sel_step_ps = sel_range_ps/7")
    order = [INDEX[(d, 0)] for d in range(8)]
    w("let sel_dnl_ps = 0")
    for a, b in zip(order, order[1:]):
        for half in "lh":
            w(f"let step = 1e12*(d{half}{b} - d{half}{a}) - sel_step_ps")
            w("if abs(step) > sel_dnl_ps")
            w("  let sel_dnl_ps = abs(step)")
            w("end")
    last = INDEX[(7, 7)]
    w(f"let fine_range_ps = 1e12*(dl{last} + dh{last} - dl{d0} - dh{d0})/2")
    figures = ["t_in_ps", "t_in_skew_ps", "gate_width_err_ps", "gate_extra_windows", "half_period_ns",
               "fine_min_ps", "fine_min_rise_ps", "fine_min_fall_ps", "sel_step_ps", "sel_range_ps",
               "sel_dnl_ps", "fine_range_ps", "bypass_min_phase_ps", "bypass_edges"]
    for name in figures:
        w(f'echo "{name} = $&{name}"')
    w("")

    w("* SUPPLY SENSITIVITY")
    w("* Two short runs at -2% and +2% cover only the D = 0 and D = 7 cycles of the L half.")
    for tag, scale in (("lo", 0.98), ("hi", 1.02)):
        w(f"alterparam vs={scale}")
        w("reset")
        w(f"tran 5p {START + CYCLE * 3:.0f}n 0 10p")
        w("let vh = mean(v(vdd))/2")
        out.extend(line for line in delay_measures(3, prefix=f"{tag}_") if f"{tag}_dh" not in line)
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
    return "\n".join(out) + "\n"


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "fine_path.sp")
    with open(path, "w") as handle:
        handle.write(deck())


if __name__ == "__main__":
    main(sys.argv)
