"""Write a standalone deck of repl2_sar that checks its stored code against its units.

The replica edge leads the close by a listed gap in each window, both through 50 ohm, a
fine_ckbuf and the replica's inv_1 as in REPL2. For every window the deck prints one line:

    res K gap G sk1 A sk2 B sk3 C u2 X u3 Y followed F2 F1 stored F agree 1|0 margin2 M2 margin3 M3

sk1 to sk3 are the close-path minus replica-path skews at the outputs of units 1 to 3 (positive:
replica ahead), u2 and u3 the change each of units 2 and 3 made to that skew, and `followed` the
decisions the units acted on (1 where a unit added its steps to the replica path, u < 0). agree is
1 when the stored f2 and f1 equal them. margin2 and margin3 (ps, 9999 where the bit did not change)
run from the held bit and its complement reaching 90% of their swing to the next unit's first bus
reaching 80% of the supply; negative is late. A first window at a 40 ps gap only warms the SAR up.

    python3 tests/cases/sar_ties.py OUT.sp GAPS_PS [--period NS] [--sar FILE] [--no-margins]

GAPS_PS is a comma list. --sar includes another copy of repl2_sar (the previous revision's, for
instance, with --no-margins since it has no complement nodes). Run the deck as a [[bench]] of a
scratch copy of signoff/estrel.toml with `signoff sim CONFIG BENCH --corner NAME`; the runs in
doc/repl.md used 0.1 ps steps across each switching point at tt, 5 ns windows at tt and ff and
10 ns at ss, and take a few minutes each.
"""
import argparse


def pwl(times):
    points = ["0.0p 0"]
    for rise, fall in times:
        points += [f"{rise*1000:.3f}p 0", f"{rise*1000+50:.3f}p {{vdd}}",
                   f"{fall*1000:.3f}p {{vdd}}", f"{fall*1000+50:.3f}p 0"]
    return " ".join(points)


def deck(gaps, period, sar, margins):
    t0 = 3.0
    allg = [40.0] + gaps
    edge = [(t0 + period*k - g/1000, t0 + period*k + 1.0) for k, g in enumerate(allg)]
    close = [(t0 + period*k, t0 + period*k + period/2) for k, _ in enumerate(allg)]
    stop = t0 + period*len(allg) + 0.5
    lines = [
        f"SAR near-tie check: repl2_sar alone, {len(gaps)} gaps",
        ".include $ROOT/spice/bias.sp", ".include $ROOT/spice/tdu.sp", ".include $ROOT/spice/bbpd.sp",
        f".include {sar}",
        "vsup vdd 0 {vdd}", "vgnd vss 0 0", "xbias vbn vbp vdd vss bias",
        f"vedge edge_src 0 pwl({pwl(edge)})",
        "redge edge_src edge_in 50", "xedge_buf edge_in edge edge_b vdd vss fine_ckbuf", "cedge edge vss 20f",
        "xedge_n edge vss vss vdd vdd edge_n sky130_fd_sc_hd__inv_1",
        f"vclose close_src 0 pwl({pwl(close)})",
        "rclose close_src close_in 50", "xclose_buf close_in close close_b vdd vss fine_ckbuf", "cclose close vss 20f",
        "xclose_n close vss vss vdd vdd close_n sky130_fd_sc_hd__inv_1",
        "xl1 edge_n vss vss vdd vdd l1 sky130_fd_sc_hd__inv_1", "xl2 edge_n vss vss vdd vdd l2 sky130_fd_sc_hd__inv_1",
        "xl3 close_n vss vss vdd vdd l3 sky130_fd_sc_hd__inv_1", "xl4 close_n vss vss vdd vdd l4 sky130_fd_sc_hd__inv_1",
        "xsar edge_n close_n f2 f1 f0 vbn vbp vdd vss repl2_sar",
        "cf2 f2 vss 3f", "cf1 f1 vss 3f", "cf0 f0 vss 3f",
        ".options method=trap", ".control", "set num_threads=1",
        "save v(vdd) v(edge) v(close) v(f2) v(f1) v(f0) v(xsar.o1) v(xsar.r1) v(xsar.o2) v(xsar.r2)"
        " v(xsar.o3) v(xsar.r3) v(xsar.sample4) v(xsar.sample2) v(xsar.sample1)"
        " v(xsar.xu2.oa) v(xsar.xu2.ra) v(xsar.xu1.oa) v(xsar.xu1.ra)"
        + (" v(xsar.f2b) v(xsar.f1b)" if margins else ""),
        f"tran 2p {stop}n 0 10p",
        "let vh = mean(v(vdd))/2", "let vhi = 0.9*2*vh", "let vlo = 0.1*2*vh", "let vbus = 0.8*2*vh",
    ]
    for k, _ in enumerate(allg):
        tc = t0 + period*k
        td = f"{tc-0.3:.3f}n"
        end = f"{tc+period-0.4:.3f}n"
        lines += [f"meas tran te when v(edge)=$&vh rise=1 td={td}",
                  f"meas tran tc when v(close)=$&vh rise=1 td={td}"]
        for n in ("o1", "r1", "o2", "r2", "o3", "r3", "sample4", "sample2", "sample1"):
            lines.append(f"meas tran t{n} when v(xsar.{n})=$&vh rise=1 td={td}")
        lines += [
            f"meas tran f2_end find v(f2) at={end}", f"meas tran f1_end find v(f1) at={end}",
            f"meas tran f0_end find v(f0) at={end}",
            "let fol2 = (tr2 - to2) - (tr1 - to1)", "let fol1 = (tr3 - to3) - (tr2 - to2)",
            "let gap = (tc - te)*1e12", "let sk1 = (tr1 - to1)*1e12", "let sk2 = (tr2 - to2)*1e12",
            "let sk3 = (tr3 - to3)*1e12", "let u2 = fol2*1e12", "let u3 = fol1*1e12",
            "let fo2 = fol2 lt 0", "let fo1 = fol1 lt 0",
            "let cf = 4*(f2_end gt vh) + 2*(f1_end gt vh) + (f0_end gt vh)",
            "let ok = (fo2 eq (f2_end gt vh)) and (fo1 eq (f1_end gt vh))",
            "let mg2 = 9999", "let mg3 = 9999",
        ]
        if margins:
            for unit, bit, samp, tb in (("xu2", "f2", "tsample4", "mg2"), ("xu1", "f1", "tsample2", "mg3")):
                lines += [
                    f"meas tran tbo when v(xsar.{unit}.oa)=$&vbus fall=1 td=$&tc",
                    f"meas tran tbr when v(xsar.{unit}.ra)=$&vbus fall=1 td=$&tc",
                    f"meas tran pre find v({bit}) at=$&{samp}",
                    f"if (pre gt vh) ne ({bit}_end gt vh)",
                    f"  if {bit}_end gt vh",
                    f"    meas tran ta when v({bit})=$&vhi rise=1 td=$&{samp}",
                    f"    meas tran tb when v(xsar.{bit}b)=$&vlo fall=1 td=$&{samp}",
                    "  else",
                    f"    meas tran ta when v({bit})=$&vlo fall=1 td=$&{samp}",
                    f"    meas tran tb when v(xsar.{bit}b)=$&vhi rise=1 td=$&{samp}",
                    "  end",
                    f"  let {tb} = (min(tbo, tbr) - max(ta, tb))*1e12",
                    "end",
                ]
        lines.append(f'echo "res {k} gap $&gap sk1 $&sk1 sk2 $&sk2 sk3 $&sk3 u2 $&u2 u3 $&u3 followed $&fo2 $&fo1'
                     f' stored $&cf agree $&ok margin2 $&mg2 margin3 $&mg3"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("gaps", help="gaps in ps, comma separated")
    parser.add_argument("--period", type=float, default=5.0, help="window spacing in ns")
    parser.add_argument("--sar", default="$ROOT/spice/repl2.sp", help="file holding repl2_sar")
    parser.add_argument("--no-margins", action="store_true", help="for a SAR without f2b and f1b")
    args = parser.parse_args()
    gaps = [float(g) for g in args.gaps.split(",")]
    with open(args.out, "w") as handle:
        handle.write(deck(gaps, args.period, args.sar, not args.no_margins))


if __name__ == "__main__":
    main()
