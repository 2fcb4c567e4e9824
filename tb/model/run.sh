#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

usage() {
    echo "usage: tb/model/run.sh [--sim both|icarus|verilator] [--out DIR] [--k N] [+name=value ...]" >&2
    exit 2
}

sim=both
out=build/model
k=14
plusargs=()
while [ $# -gt 0 ]; do
    case "$1" in
        --sim) sim="${2:-}"; shift 2 ;;
        --out) out="${2:-}"; shift 2 ;;
        --k) k="${2:-}"; shift 2 ;;
        +*) plusargs+=("$1"); shift ;;
        *) usage ;;
    esac
done
case "$sim" in both|icarus|verilator) ;; *) usage ;; esac
case "$k" in ''|*[!0-9]*) usage ;; esac

# SOURCES
# The package goes first; the core logic and CTRL are the real RTL.
sources=(
    model/estrel_model_pkg.sv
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
    rtl/core/half_logic.sv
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
# a crash or a missing line is a failure too.
status=0
run() {
    local name="$1"; shift
    local code=0
    { "$@" +selftest && "$@" "${plusargs[@]}"; } >"$out/$name.log" 2>&1 || code=$?
    grep -E '^[a-z_0-9]+ = ' "$out/$name.log" >"$out/$name.figures" || true
    if ! grep -qx 'failures = 0' "$out/$name.figures" || [ "$code" -ne 0 ]; then
        grep -E 'ASSERTION FAILED|SELF-TEST FAILED' "$out/$name.log" | sed "s/^/$name: /" >&2 || true
        grep -qE '^failures = ' "$out/$name.figures" || tail -n 20 "$out/$name.log" >&2
        status=1
    fi
}
[ "$sim" != verilator ] && run icarus vvp -n "$out/icarus.vvp"
[ "$sim" != icarus ] && run verilator "$out/verilator/model_tb"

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
