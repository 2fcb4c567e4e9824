#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

usage() {
    echo "usage: tb/model/run.sh [--sim both|icarus|verilator] [--out DIR] [--k N]" \
         "[--jitter-seeds N] [--jitter-rms PS] [--half-logic FILE] [+name=value ...]" >&2
    exit 2
}

sim=both
out=build/model
k=14
seeds=10
rms=3
half_logic=rtl/core/half_logic.sv
plusargs=()
while [ $# -gt 0 ]; do
    case "$1" in
        --sim) sim="${2:-}"; shift 2 ;;
        --out) out="${2:-}"; shift 2 ;;
        --k) k="${2:-}"; shift 2 ;;
        --jitter-seeds) seeds="${2:-}"; shift 2 ;;
        --jitter-rms) rms="${2:-}"; shift 2 ;;
        --half-logic) half_logic="${2:-}"; shift 2 ;;
        +*) plusargs+=("$1"); shift ;;
        *) usage ;;
    esac
done
case "$sim" in both|icarus|verilator) ;; *) usage ;; esac
case "$k" in ''|*[!0-9]*) usage ;; esac
case "$seeds" in ''|*[!0-9]*) usage ;; esac
case "$rms" in ''|*[!0-9.]*) usage ;; esac

# SOURCES
# The package goes first; the core logic and CTRL are the real RTL. --half-logic takes a planted
# copy of the core logic instead.
sources=(
    model/estrel_model_pkg.sv
    model/pick_word_pkg.sv
    model/refbuf_model.sv
    model/ring_half_model.sv
    model/half_clocks_model.sv
    model/sel_model.sv
    model/mix_model.sv
    model/comb_model.sv
    model/drv_model.sv
    model/repl1_model.sv
    model/repl2_model.sv
    model/estrel_core_model.sv
    model/estrel_model.sv
    "$half_logic"
    rtl/estrel_ctrl.sv
    tb/model/model_tb.sv
)
for file in "${sources[@]}"; do
    [ -f "$file" ] || { echo "model: missing $file" >&2; exit 1; }
done
mkdir -p "$out"

fail() {
    echo "model: $1" >&2
    [ -f "$2" ] && tail -n 30 "$2" >&2
    exit 1
}

# BUILD
if [ "$sim" != verilator ]; then
    iverilog -g2012 -s model_tb -Pmodel_tb.K_PICK="$k" -o "$out/icarus.vvp" "${sources[@]}" >"$out/icarus_build.log" 2>&1 \
        || fail "Icarus build failed" "$out/icarus_build.log"
fi
if [ "$sim" != icarus ]; then
    rm -rf "$out/verilator"
    verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --timescale 1ps/1fs \
        --top-module model_tb -GK_PICK="$k" -Mdir "$out/verilator" -o model_tb "${sources[@]}" \
        >"$out/verilator_build.log" 2>&1 || fail "Verilator build failed" "$out/verilator_build.log"
fi

# RUN
# The edge analysis checks itself on known edges first. Each run must end with failures = 0;
# a crash or a missing line is a failure too. lock_cycles is counted from the run's edge file
# by the loop's own measurement (bench/edges.py).
status=0
run() {
    local name="$1"; shift
    local code=0
    rm -f "$out/$name.edges"
    { "$@" +selftest && "$@" "${plusargs[@]}" +edges="$out/$name.edges"; } >"$out/$name.log" 2>&1 || code=$?
    grep -E '^[a-z_0-9]+ = ' "$out/$name.log" >"$out/$name.figures" || true
    if ! grep -qx 'failures = 0' "$out/$name.figures" || [ "$code" -ne 0 ]; then
        grep -E 'ASSERTION FAILED|SELF-TEST FAILED' "$out/$name.log" | sed "s/^/$name: /" >&2 || true
        grep -qE '^failures = ' "$out/$name.figures" || tail -n 20 "$out/$name.log" >&2
        status=1
    fi
    python3 tb/model/lock_count.py "$out/$name.edges" >>"$out/$name.figures" || status=1
}

# JITTER
# Lock alone, with jitter_rms_ps of Gaussian reference jitter, once for each fixed seed. These
# runs measure: a run whose edges leave 40 ps after lock gives a lock count of its window plus
# one, and its assertions are listed and counted in jitter_failures. A crash or a run without
# its figures fails the bench.
jitter() {
    local name="$1"; shift
    local counts=() seed code figure misses=0 found
    for seed in $(seq 1 "$seeds"); do
        code=0
        rm -f "$out/$name.jitter$seed.edges"
        "$@" "${plusargs[@]}" +lock_only +jitter_rms_ps="$rms" +jitter_seed="$seed" \
            +edges="$out/$name.jitter$seed.edges" >"$out/$name.jitter$seed.log" 2>&1 || code=$?
        found=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$name.jitter$seed.log")
        if [ -z "$found" ]; then
            tail -n 20 "$out/$name.jitter$seed.log" >&2
            status=1
        elif [ "$found" -ne 0 ]; then
            grep -E 'ASSERTION FAILED' "$out/$name.jitter$seed.log" | sed "s/^/$name, jitter seed $seed: /" >&2 || true
            misses=$((misses + found))
        elif [ "$code" -ne 0 ]; then
            status=1
        fi
        figure=$(python3 tb/model/lock_count.py "$out/$name.jitter$seed.edges") || { status=1; continue; }
        counts+=("${figure##* = }")
        echo "jitter_seed_${seed}_lock_cycles = ${figure##* = }" >>"$out/$name.figures"
    done
    if [ "${#counts[@]}" -eq "$seeds" ]; then
        printf '%s\n' "${counts[@]}" | sort -n | awk -v rms="$rms" '
            { value[NR] = $1 }
            END {
                printf "jitter_rms_ps = %s\n", rms
                printf "jitter_lock_cycles_min = %d\n", value[1]
                printf "jitter_lock_cycles_median = %d\n", value[int((NR + 1) / 2)]
                printf "jitter_lock_cycles_max = %d\n", value[NR]
            }' >>"$out/$name.figures"
    fi
    echo "jitter_failures = $misses" >>"$out/$name.figures"
}

if [ "$sim" != verilator ]; then
    run icarus vvp -n "$out/icarus.vvp"
    [ "$seeds" -gt 0 ] && jitter icarus vvp -n "$out/icarus.vvp"
fi
if [ "$sim" != icarus ]; then
    run verilator "$out/verilator/model_tb"
    [ "$seeds" -gt 0 ] && jitter verilator "$out/verilator/model_tb"
fi

# FIGURES
# Both simulators run the same seeded model, so their figures must match line for line.
if [ "$sim" = both ]; then
    if ! diff -q "$out/icarus.figures" "$out/verilator.figures" >/dev/null; then
        echo "model: Icarus and Verilator disagree:" >&2
        diff "$out/icarus.figures" "$out/verilator.figures" >&2 || true
        status=1
    fi
    cat "$out/icarus.figures"
else
    cat "$out/$sim.figures"
fi
exit $status
