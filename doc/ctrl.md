# CTRL

CTRL is the DLL's control logic (rtl/estrel_ctrl.sv), clocked by clk_half, the buffered reference divided by two. It holds the register block, the start-up sequencer, the modes, the lock flag and the sampling of the core's flags. Acquisition itself runs in the core. CTRL starts it, watches it, decides when the output may leave bypass and asks for the track refreshes.

The reset pin rst_n is asynchronous and is released through two flops, so every other flop leaves reset on a clk_half edge.

## Start-up timing

Edges are rising edges of clk_half, counted from the release of rst_n. A release closer to an edge than the synchronizer flop's recovery time may count one edge later, so a host that cannot align its release to clk_half should wait one edge more.

After the synchronizer, CTRL holds off writes for 48 edges (parameter HOLDOFF), so that BIAS has settled before a write can start the rings. Reads are taken through the hold-off, and STATUS bit 7 (ready) reads 1 from the first edge that takes a write. A write made earlier is dropped without a trace. A host must therefore wait for ready, or count 51 edges from the release, before its first write. The lock time is counted from the enabling write and does not include the hold-off.

| Event | clk_half edge |
|---|---|
| rst_n rises | 0 |
| synchronizer, registers still in reset: a write is ignored and CTRL reads back zero | 1 and 2 |
| hold-off: a read is taken, a write is ignored, STATUS reads ready = 0 | 3 to 50 |
| first edge that accepts a write, STATUS reads ready = 1 | 51 |
| run and acquire, with a write of en and mode lock or track on that edge | 51 |
| clear held high, and overflow ignored, after a write that starts the rings | clear until 52, overflow ignored on 52 to 54 |
| bypass falls, model at 200 MHz | 54, or the falling edge before it when valid comes early enough |
| lock_flag, model at 200 MHz | the falling edge after 54, which is 7 reference cycles after the write (8 by the loop's count) |

clk_half comes from REFBUF's divider, which rst_n resets, so edge 1 comes with the first ck rise after the release. Edge 51 therefore comes at least 50 clk_half periods after the release.

| Reference | clk_half period | Edge 51 after the release, at least |
|---|---|---|
| 200 MHz | 10 ns | 500 ns |
| 100 MHz | 20 ns | 1.0 µs |

The length rests on the `bias_start` bench (Core nets and timing, section Start-up), schematic runs with the kit cells extracted. Counted from the start of a 10 ns supply ramp, vbp came within 1% of its final value at 264.5 ns (tt), 363.6 ns (ss, -40 °C, 1.71 V) and 184.8 ns (ff, 125 °C, 1.89 V), and the ring step at 217.4, 341.0 and 128.7 ns. The hold-off is sized for 364 ns at the fastest reference, where its edges are shortest, and leaves 136 ns over at 200 MHz. rst_n may be released at the start of a supply ramp of up to about 150 ns. With a slower ramp, hold rst_n low until the supply is within 1.71 to 1.89 V.

bench/cosim/ctrl_host.sv writes on the edges that its wrapper gives it. The CTRL deck's wrapper (bench/cosim/estrel_ctrl_cosim.sv) writes en with mode track on edge 51 and disables on edge 88, and the host prints a line for any scripted write before the first edge that CTRL takes. The loop bench starts BIAS at its operating point, so its shim (bench/cosim/loop_logic_cosim.sv) forces CTRL's hold-off count to its end from time zero, and its host keeps the defaults, en on edge 3 and a disable on edge 40. A force is used because the synchronized reset would clear a preset count on edges 1 and 2.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk_half | in | ck ÷ 2 from REFBUF, rising with ck |
| rst_n | in | asynchronous reset, active low |
| reg_en, reg_we, reg_addr[1:0], reg_wdata[15:0] | in | register port, sampled on the rising edge of clk_half |
| reg_rdata[15:0] | out | read data, registered on the edge that takes the read |
| run | out | rings enabled |
| acquire | out | one clk_half cycle: both halves start a new acquisition |
| load | out | one clk_half cycle: track refresh request |
| repl_en | out | replicas and code generators on |
| bypass | out | output multiplexer on the reference |
| clear | out | clears the core's overflow, short and slip latches while high |
| preset | out | one clk_half cycle: load preset_h and preset_l into the banks |
| preset_h[13:0], preset_l[13:0] | out | preset sets {F[2:0], D[2:0], position[7:0]} from CODE_H and CODE_L |
| lock_flag | out | CTRL's lock flag, gated outside the clocked logic to make the lock pin; rises on either edge of clk_half, falls on rising edges |
| valid_h, valid_l | in | the half's bank holds a set loaded since the last acquire or preset, whose held pick fires |
| overflow_h, overflow_l | in | overflow latches (reference too slow or stopped) |
| short_h, short_l | in | short-count latches (reference too fast) |
| slip_h, slip_l | in | slip latches |
| calfail_h, calfail_l | in | a code generator ran off its range |
| held_h[13:0], held_l[13:0] | in | the banks' held sets, read back as CODE_H and CODE_L |

## Registers

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 en, 2:1 mode, 3 preset (write 1), 4 clear (write 1), 11:8 track |
| 1 | STATUS | 0 lock, 1 range_lo_h, 2 range_lo_l, 3 range_hi_h, 4 range_hi_l, 5 slip, 6 cal_fail, 7 ready, 15:8 lock_cycles |
| 2 | CODE_H | a write sets the H preset {F, D, position} in bits 13:0, a read gives the H bank's held set |
| 3 | CODE_L | as CODE_H for the L bank |

Mode encoding is 0 bypass, 1 lock, 2 hold, 3 track. Preset and clear read back as 0. ready is 0 in reset and through the start-up hold-off, and 1 after it. The range and slip bits hold from the edge that sees the flag until the next lock or a clear write. range_lo and range_hi mark a reference that the rings cannot serve, not the edges of the 100 to 200 MHz range. range_lo rises when counter A passes 31 in a window and range_hi when P < k + 2, and both points move with PVT. At tt a 50 MHz and a 250 MHz reference raise neither. cal_fail holds until a clear write. lock_cycles counts reference cycles from the edge that started the latest acquisition (the enabling write, or the flag that restarted it) to the edge that set lock, two per clk_half cycle and one for the last half cycle when lock rose on a falling edge, and saturates at 255.

## Operation

Writing en = 1 with mode lock or track raises run and acquire on the very clk_half edge that takes the write, because run is the en register itself (design review R11). The core's windows then give live positions, D, F and the bank loads, and each half raises valid.

- bypass falls on the first edge, rising or falling, that sees valid_h and valid_l with no flag, but never before the first rising edge after an acquire or a preset, because the core may keep a stale valid for that one cycle. After an acquire or a preset, CTRL also waits until it has seen each half's valid low on a rising edge. A half whose rings were stopped (a second enable) keeps its old set until its first windows have run, which takes up to two clk_half cycles, an acquire held over several edges by a persisting flag starts the core only once, and the core drops valid after a preset until a window has fired the preset set. The falling edge of clk_half is also a rising edge of ck, so the core keeps its status away from it as well. In hold, bypass falls on the first edge that sees both preset sets valid.
- bypass rises when the mode leaves (en = 0, mode bypass, or reset), on every edge that raises or holds acquire, and on every rising edge that sees either half's valid low. The core raises valid only on a set whose held pick fires, and COMB has no edges from a half without one. A relock after a slip therefore runs on the reference, and the output returns to COMB when the new sets have fired, as after an enable. In hold, a held pick that stops firing takes the output back to the reference with no acquisition, and COMB takes it again once the pick fires. bypass rises on rising edges only: a falling-edge release that came before the loss is dropped on the rising edge that sees it.
- lock_flag is set on the first edge that sees valid_h and valid_l with bypass already low, so DRV has taken the select on a ck falling edge before lock rises. When bypass fell on a rising edge, that is the falling edge after it, provided valid was also seen on that rising edge. When bypass fell on a falling edge (valid in the second half of a clk_half cycle), it is the rising edge after it. Either way lock follows bypass by one reference cycle, and taking valid on both edges saves one clk_half cycle wherever the core's valid arrives. A relock with bypass already low sets lock on the first rising edge that sees valid, as before, because a falling-edge lock there came before the new codes had reached both output edges in the model (period-boundary case).
- lock_flag is the XOR of a rising-edge flop and a falling-edge flop. In steady state neither toggles, and every change of lock toggles exactly one of them, so the pin cannot glitch. lock falls on rising edges only.
- repl_en is high from acquire until the first rising edge at or after lock. In track it is also high for the three clk_half cycles that end with each load.
- load pulses every 8·(1 + track) clk_half cycles, which is 16·(1 + track) reference cycles, while locked in track. The count restarts at each lock, so two loads are never closer than 16 reference cycles.
- clear is high while CTRL is disabled or in bypass, for the one clk_half cycle after any flag is seen, and for the first clk_half cycle after the rings start. Reset also holds it high.
- Disabling keeps run high one more clk_half cycle after the write that clears en, so the output multiplexer reaches the reference in a low phase before the rings stop (design review S2). Enabling is not delayed, and bypass stays high after a second enable until both halves hold fresh sets. COMB itself must be held cleared while run is low, so that a second enable starts from a cleared latch. That clear is on the analog side (from run, through a kit gate), not in CTRL.

A flag seen in lock or track drops lock_flag, pulses clear and restarts acquisition on the same edge. Flags are read only while CTRL is enabled and out of bypass.

| Mode | run | acquire | repl_en | load | lock_flag |
|---|---|---|---|---|---|
| bypass | en | never | 0 | 0 | 0 |
| lock | 1 | on entry and on each flag | until lock | 0 | set after acquisition |
| hold | 1 | never | 0 | 0 | kept from lock or track, 0 after a preset, dropped by a flag |
| track | 1 | on entry and on each flag | until lock, then before each load | every 16·(1 + track) reference cycles | set after acquisition |

In lock and hold the codes are not refreshed after lock, so the edges follow supply and temperature drift, and lock stays high until the position moves by the slip threshold. Only track keeps the edges aligned as supply and temperature move.

Entering lock or track from hold with lock_flag set does not acquire, so a locked DLL can be held and released without a relock. A preset write takes effect only when the same write leaves CTRL in hold.

### Stale overflow at enable

The overflow flags that CTRL sees when the rings start are not the reference's. The ring's overflow latch can come up set at power-up, and in the transistor loop at tt the core's sticky copy took it on a posclk pulse of the power-up transient that came after rst_n was released. The core also keeps its overflow flags while the rings are stopped, so after a disable they hold whatever the last windows left. None of them can clear before the ring has closed a window, which needs run. Taken at face value, such a flag restarts acquisition two clk_half cycles after the enable and costs about two reference cycles (design-failure note on stale overflow flags at enable).

On the edge that starts the rings (en written while run is low, after reset or after a disable that has let run fall), CTRL therefore keeps clear high for one more clk_half cycle and ignores overflow_h and overflow_l on the next three rising edges. With the enabling edge at time 0 and T the reference period:

| Event | Time |
|---|---|
| first window, L half (opens on ck falling) | T/2 to T |
| first window, H half (run comes after the ck rising edge at 0) | T to 1.5T |
| each half's first posclk, which takes clear | T and 1.5T, plus t_posclk |
| clear falls | 2T, plus CTRL's clock-to-output |
| a stale flag drops, at each half's second posclk at the latest | 2.5T, plus t_posclk and the flag's delay (3.1 ns at ss) |
| first clean sample (second rising edge after the enable) | 4T |
| that sample in the second flop (third rising edge), read by a lock on the falling edge after it, acted on by the flag logic (fourth rising edge) | 6T, 7T, 8T |

A flag that the ring latch held at its first posclk is taken into the core's sticky flag there and is cleared only at the second posclk, so the sample on the first edge after the enable (2T) may still be stale, and three ignored edges is the smallest safe blank. Two would leave that sample in. Lock from an idle enable comes at the earliest on the falling edge after the third rising edge (7T), which already reads overflow, so the blank costs no cycle. A real overflow is set-dominant in the core and held until a posclk that sees clear, and clear falls at 2T, so a reference that is stopped or too slow for the counter at enable is still flagged, from the fourth rising edge after the enable on, at most two edges later than without the blank. Only a real overflow in the first window of a ring whose latch came up set merges with the stale one, and it is seen again only if the next window overflows too. Enabling while run is still high (within one clk_half cycle of a disable) is not a ring start, because the flags are then fresh.

## Timing contract with the core

CTRL reads every input on the rising edge of clk_half, which is also a rising edge of ck. The core keeps its status away from that edge.

| Input | Changes | CTRL reads it |
|---|---|---|
| valid, short, slip, calfail (H) | after ck falls, when the H window closes | directly |
| valid, short, slip, calfail (L) | retimed by the core to ck falling | directly |
| valid (both), for bypass and lock | as above | also on the falling edge of clk_half |
| overflow (both) | at any time in a long window | through two flops |
| held words | on each bank load | directly, on a read |

- After an acquire or a preset, valid must drop and stay low for at least one clk_half cycle before the new set is valid. The core logic keeps it low for three windows at least.
- valid must be high only while the half's held pick fires, because CTRL keeps the output on COMB on nothing else.
- calfail must hold from the failed measurement until the next acquire, because CTRL may sample only every other reference cycle.
- A flag set while clear is high is lost. Every clear follows a flag that has already dropped lock and restarted acquisition, so a persisting fault is seen again two reference cycles later. The overflow latch is set-dominant in the core, so a reference that stops during clear still raises ref_fault (design review S4).
- An overflow sampled before its latch was cleared is seen on two edges in a row and restarts acquisition twice.
- When the rings start, each half must drop a stale overflow flag by its second posclk once clear has been high at its first (see Stale overflow at enable). The core logic does this with its sticky flag, which is cleared at a posclk whose clear_now (clear taken at the posclk before) is high.
- The held words are not synchronized, so a read that coincides with a bank load can mix two sets.

The lock pin is formed in spice/ctrl_io.sp as lock_flag AND NOT (ref_fault OR short_h OR short_l), with kit gates outside the clocked logic. A stopped reference drops the pin with clk_half stopped (design review R6), and a reference far above range drops it without relying on CTRL's timing (design review S3).

## Co-simulation with ngspice

The loop bench runs CTRL in ngspice through XSPICE d_cosim. The wrapper bench/cosim/estrel_ctrl_cosim.sv holds CTRL and a scripted register host (bench/cosim/ctrl_host.sv). Its ports are one input vector and two output vectors.

| Vector | Bits, first SPICE node first |
|---|---|
| core_in[11:0] | clk_half, rst_n, valid_h, valid_l, overflow_h, overflow_l, short_h, short_l, slip_h, slip_l, calfail_h, calfail_l |
| control[7:0] | run, acquire, load, repl_en, bypass, clear, preset, lock_flag |
| code[27:0] | preset_h[13:0], then preset_l[13:0], most significant bit first |

Both shims map the first node of a bracket list to the most significant bit of the first port. Icarus takes ports in declaration order. The Verilator shim takes them by width class, byte-wide before word-wide, so control must stay narrower than code and come first. Neither shim handles a port wider than 32 bits. CODE_H and CODE_L read back zero through the wrapper, because the held words are not in the input vector.

- `make cosim` builds build/cosim/estrel_ctrl_cosim.vvp for `.model NAME d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/estrel_ctrl_cosim.vvp"]`.
- `make cosim-verilator` builds build/cosim/estrel_ctrl_cosim.so with ngspice's vlnggen script, for `simulation="$ROOT/build/cosim/estrel_ctrl_cosim.so"`. That model is two-state and takes no plusargs.
- The host writes eight scripted slots, each {clk_half edge[15:0], address[3:0], data[15:0]} in hex. Its parameter FIRST_WRITE (3 by default, 51 in the CTRL deck's wrapper) sets the default edges, en with mode track on FIRST_WRITE and a disable 37 edges later, and the edge before which a scripted write is reported as ignored. Under Icarus a slot is replaced by a plusarg in sim_args, for example `+write0=003300007`. Under Verilator the parameters WRITE0 to WRITE7 are set at build time.
- The adc_bridge has one threshold at 0.9 V. Verilog takes a change from 0 to x as a rising edge, so a band between two thresholds clocks CTRL twice.
- d_cosim's delay (300 ps) stands for CTRL's clock insertion and clock-to-output time. The adc_bridge delay is 10 ps and the dac_bridge edges are 50 ps. XSPICE defaults all three to 1 ns.
- spice/ctrl_io.sp puts kit buffers between the dac_bridge nodes and the core (buf_4 on run and acquire, buf_2 on the other controls, buf_1 on the preset words), a buf_1 input load on every core net that CTRL reads, the lock-pin gates, and a 2 to 3 fF wire-load estimate on each net that crosses to the core.

bench/cosim/ctrl_cosim.sp shows the hook on its own: a 200 MHz reference through 50 Ω and kit inverters, a kit flop dividing to clk_half, kit flops standing in for the valid flags, and one slip.

## Logic bench

tb/ctrl/ctrl_tb.sv checks CTRL around a behavioural stand-in of the core (tb/ctrl/ctrl_core_standin.sv and ctrl_standin_half.sv). Each half opens a window on its phase of ck when run is set, counts a ring of 450 ps period into positions of T_osc/6, raises short below k + 2 = 13 positions and overflow after 32 periods (even in a window that never ends), runs five windows per acquisition (live position, the window that still runs the old live target, D, F and the bank load), as the core logic does (the model and the transistor loop both load the bank four posclks after the one that takes acquire), and applies the plan's slip rules to the held position. Its status lands 600 ps after ck falls, and valid drops only with the third window after acquire, as in a core whose rings were stopped. An overflowed window is not used. Overflow follows the ring and the core logic: the ring's latch comes up set at power-up and is cleared just after each posclk (800 ps after the close), a toggle catches each rise, and a sticky flag holds it until a posclk whose clear, taken at the posclk before, is high. CTRL's outputs reach it 300 ps after the clk_half edge. A knob (slow_load) adds one window before the bank load, as the earlier core logic had, so that valid comes in the other half of the clk_half cycle. A preset drops valid with the next window and raises it with the third, as the core logic does once a window has fired the preset set.

The real-number model of the core can replace the stand-in without editing the bench. The bench instantiates the module named by CTRL_CORE, built from the files in CTRL_CORE_SOURCES (relative to the project root), for example `CTRL_CORE=estrel_core_model CTRL_CORE_SOURCES="model/..." make -s logic-bench`. That module needs the stand-in's ports: the nets to and from CTRL, ckref, rst_n, ck and ckdll, the preset words, four knobs (cal_limit makes every calibration fail, a rising slip_inject makes the next H window a slip, slow_load adds a window before each bank load, fire_stop makes every locked H window a slip with valid low, as a held pick that stops firing) and the bank reload counts loads_h and loads_l.

| Case | Checked |
|---|---|
| first write | a write held on every edge from 1 to 50 after the release is ignored (run, acquire low, bypass high, CTRL reads zero), and on edge 51 it raises run and acquire and locks in 4 to 8 cycles with one acquisition; also with a single write on edge 51 alone, the first allowed edge. The first run starts from power-up with both overflow flags high at the enable, and the bench fails if they are not |
| write in the hold-off | STATUS read on edge 48 gives zero (ready low), single writes of CODE_H on edge 49 and of en with track on edge 50 change nothing, STATUS on edge 51 reads 0x0080 (ready), run stays low and CTRL reads back zero on edge 52 |
| second enable (S2) | disable gives bypass high with run still on, run low a cycle later; a second enable after 0, 1 and 4 idle clk_half cycles raises run and acquire with bypass still on, bypass does not fall on the next edge, lock in 4 to 8 cycles with one acquisition |
| stale flags after a disable | a 10 MHz reference raises both overflow flags, CTRL is disabled, the reference returns to 200 MHz and both flags are still high with run low; after a clear write, the enable sets no range flag on the next three edges and locks in 4 to 8 cycles with one acquisition |
| reference at 10 MHz from the enable on | after 12 reference cycles (6 clk_half cycles, past the blank) STATUS shows range_lo in both halves, lock and bypass have not moved; relock at 200 MHz |
| reference stopped at enable, from reset and after a disable | the high phase after the enabling edge's own (the H half's first window) stretches to 1 µs: ref_fault and the lock pin act, and once the reference returns CTRL acquires again before any lock, STATUS shows range_lo_h, and it relocks in 4 to 8 cycles |
| enable at 200 MHz (45%, 55%) and 100 MHz (45%, 55%), lock and track | run and acquire on the writing edge, lock in 4 to 8 reference cycles with one acquisition, lock_cycles equal to the measured count, bypass off after lock and repl_en off by the next rising edge, CTRL read back |
| slow bank load | with one more window, bypass falls on a falling edge and lock rises on the rising edge after it, never on a falling edge, in 4 to 8 cycles |
| track refresh | loads every 16 reference cycles with track 0 and every 64 with track 3, never closer than 16, only when locked with repl_en on, bank reloads in both halves |
| slip | lock drops, STATUS shows the slip, relock in 4 to 8 cycles, slip bit cleared by the relock |
| calibration that cannot succeed | lock and bypass never move in 60 cycles, cal_fail set, lock once calibration succeeds, cal_fail held until a clear write |
| reference at 1.2 GHz and at 10 MHz | lock pin drops through the latches alone, lock_flag drops, range flags in both halves, relock at 200 MHz clears them |
| reference stopped high and low, 1 µs, both clk_half parities | lock pin drops with clk_half stopped, lock_flag drops once the reference returns, relock |
| reference stopped during clear | clear stays high through the stop, ref_fault and the lock pin still act, relock |
| hold with preset, then track, hold and bypass | preset pulse, bypass falls on valid presets with lock low, CODE_H reads the held set, the H held pick stops firing (fire_stop) and bypass rises with no acquisition, then falls again once it fires, acquisition from an unlocked hold, hold from lock keeps lock quietly, lock from bypass mode on the falling edge after bypass falls, disable (run one cycle longer) |
| reset | all outputs known and at their reset values just after rst_n falls, in reset and after release (unknown bits counted under Icarus). Every case that resets waits out the hold-off, so its first write lands on edge 51 |

A monitor on every clk_half edge, rising and falling, also fails the bench if bypass falls or lock_flag rises without both halves valid, lock rises on the edge that drops bypass, bypass rises or lock falls on a falling edge, bypass rises with both halves valid and no acquire or write that leaves the mode, bypass is low after a rising edge that saw a half without valid or that raised or held acquire, or a load comes outside track, unlocked, without repl_en, or longer than one cycle.

`make -s logic-bench` runs tb/ctrl/run.sh, which builds and runs the bench under Verilator (--binary, no -march option) and Icarus (-g2012), keeps the logs in build/logic, and prints exactly three lines: `failures = N` (Verilator), `icarus_failures = N` and `reset_unknowns = N` (Icarus). A tool that fails to build or run, or prints no count, makes it exit non-zero with no figure for that tool.

tests/cases/ctrl_mutants holds planted bugs in CTRL, each a patch whose first line says that it is a deliberate test bug. Its run.sh applies each to a copy, runs the Icarus bench and requires a non-zero failure count. It also requires zero failures from the unchanged design, and a non-zero exit with no figure from the bench command when a core source is missing. It closes with a line `N passed, N failed`.

## Results

Logic bench, run by `make -s logic-bench` (Verilator 5.046, Icarus 13.0) on the stand-in core of five windows, on this revision:

| Figure | Value |
|---|---|
| failures (Verilator) | 0 |
| icarus_failures | 0 |
| reset_unknowns | 0 |
| lock from the enabling edge, 100 and 200 MHz, 45% and 55% | 7 reference cycles (8 with slow_load) |
| planted bugs caught (tests/cases/ctrl_mutants) | 18 of 18 |

The bench took 46 s on this revision (two cores, 0.33 GB), most of it the Verilator build, and 42 µs of simulated time. The planted bug added with this revision, a hold-off of zero edges, is caught with 61 failures, among them every check of the write in the hold-off case. The one-flop synchronizer is still caught (6 failures), now because it takes the held write on edge 50. The patches of the other planted bugs and of tests/faults/ctrl_run_late.patch had their context and line numbers refreshed for the hold-off, with the same changes. The bypass kept low through an acquisition (23 failures) and bypass kept low when a half loses valid (4 failures) are still caught, and so are the earlier additions (a blank of two edges, no clear at the ring start, overflow ignored until lock, lock on the falling edge that drops bypass) are still caught. A falling-edge lock in a relock is not caught here, because the stand-in has no output edges to misalign; the model bench catches it. With the CTRL of the revision before the ring-start blank, the bench gives 5 failures under Icarus: the power-up case restarts acquisition and locks in 12 cycles, stale flags after a disable set range flags on two edges, and lock from bypass mode waits for a rising edge.

The model bench's host now reads STATUS after the release until ready is set and writes on the second edge after that read, edge 53, 542 ns into the run against 42 ns before. On this revision `make model` printed the same figures as the revision before the hold-off, line for line (both run here, Icarus and Verilator). The real-number model (`make model`, default parameters) locks 7 reference cycles after the enabling edge, 8 by the loop's count, with failures = 0 and 8 for every jitter seed. The fired check costs no lock cycle, because the F window's held pick already runs the set's target. A relock now runs on the reference (relock_cycles 9, relock_down_cycles and boundary_relock_cycles 10 against 9 on the revision before, preset_relock_cycles 7 against 4), and a count read high in the H half keeps bypass high and lock low for the 30 cycles of its case (doc/model.md). With the rising-edge lock of the revision before, it took 8, or 9 by the loop's count. Per-corner figures are in doc/model.md. With the earlier core logic, whose live target was combinational, the falling-edge bypass alone brought the model's lock from 8 to 6 cycles. The registered live target costs that window back (doc/core_logic.md).

bench/cosim/ctrl_cosim.sp, schematic kit cells, one run per corner (`signoff sim` with a copy of the configuration that adds the deck as a bench, about 3.5 CPU-minutes each). With the start-up hold-off the deck writes on edge 51, sets its slip at 732 ns and runs 930 ns. Its tt run on this revision took 9.1 minutes of wall time and 0.58 GB on a loaded machine and is the first column below. The other columns come from the deck before the hold-off, which wrote on edge 3, set the slip at 252 ns and stopped at 450 ns. The hold-off moved every event by 48 edges and the intervals between them by 0.01 reference cycle at most. run_delay_ps rose from 474.5 to 534.4 ps at tt between the two runs. CTRL's own delay here is d_cosim's fixed 300 ps, so the change comes from the analog side of the deck, and its cause is not traced. The earlier tt run was repeated on the revision with the ring-start blank and the falling-edge lock, and gave the same figures to the printed digits, because the deck's stand-in valid flags bring bypass down on a falling edge, where lock keeps the rising-edge rule. The ss and ff columns are from the revision before the blank. The deck's overflow inputs stay low. The lock, bypass and relock times are set by the stand-in flops, so they show CTRL's sequencing and not the DLL's lock time. bypass now falls on a falling edge of clk_half, one reference cycle before lock.

| Figure | tt_025C_1v80, this revision | tt_025C_1v80, before | ss_n40C_1v71, before | ff_125C_1v89, before |
|---|---|---|---|---|
| run_delay_ps (clk_half edge to run at the core) | 534.4 | 474.5 | 515.1 | 440.3 |
| write_edge (scripted 51, before 3) | 51 | 3.00 | 3.00 | 3.00 |
| lock_ref_cycles | 6.02 | 6.01 | 6.03 | 6.02 |
| bypass_ref_cycles | 5.00 | 5.00 | 5.00 | 5.00 |
| relock_ref_cycles after the slip | 5.99 | 6.00 | 5.99 | 6.00 |
| load_spacing_ref_cycles | 16.0 | 16.0 | 16.0 | 16.0 |
| run_off_edge (disable scripted on 88, before 40) | 89.00 | 41.00 | 41.00 | 41.00 |

The same deck with the Verilator library (`make cosim-verilator`) gave the same figures at tt to the printed digits on the earlier revision. Neither deck has been run on the revision that returns to bypass on an acquisition, where the relock after the deck's slip runs on the reference, and the library was not rebuilt.

`make core-logic` maps CTRL to kit cells with yosys and sizes it with OpenROAD's repair_design and repair_timing (36 buffers inserted on this revision, 480 cells before sizing against 463 without the hold-off), for static timing only. With `clk_half` at 10 ns, a 5% derate and the falling-edge bypass flop, `make core-logic-sta` gives these slacks on this revision, with the start-up hold-off:

| Slack (ns) | ss_n40C_1v60 | ss_n40C_1v76 | ff_100C_1v95 |
|---|---|---|---|
| setup | 1.076 | 2.158 | 3.941 |
| hold | 0.090 | 0.084 | 0.029 |

The revision before the hold-off gave 0.594, 1.828 and 3.788 ns of setup slack and the same hold slacks, run here from the same flow. The hold-off adds a gate to the write decode only, and the change in setup slack comes from different sizing by repair_design, not from a shorter path. The worst setup path at ss_n40C_1v60 still starts at the falling-edge lock flop and runs through lock_flag into the rising-edge flops, with half a cycle. It had 1.277 ns before the return to bypass on an acquisition, 1.791 ns before the ring-start blank and 1.632 ns with the blank alone. lock_flag is timed with bypass from either edge. Its latest clock-to-output time, through the XOR, is 0.888, 2.098 and 0.552 ns at tt, ss and ff (`make core-logic-timing`, against 0.835, 1.779 and 0.552 ns before the hold-off), and the other outputs from the rising edge take 0.656, 1.387 and 0.436 ns. flow/core/cosim_delay.txt still holds older times (0.796, 1.692 and 0.526 ns for bypass), because the loop deck's delays are held equal to it, so the loop deck's bypass and lock_flag at ss are now 0.41 ns earlier than STA gives.

The worst hold path at ff runs from the overflow inputs into their first synchronizer flop, with the input taken as changing on the clock edge itself. Overflow is asynchronous and goes through two flops anyway. The kit's stock OpenROAD flow (placement and routing) has not been run on CTRL here.
