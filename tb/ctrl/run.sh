#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${LOGIC_OUT:-$root/build/logic}

# CORE SEAM
# CTRL_CORE names the module behind CTRL and CTRL_CORE_SOURCES its files, relative to the root.
core=${CTRL_CORE:-ctrl_core_standin}
read -r -a core_sources <<< "${CTRL_CORE_SOURCES:-tb/ctrl/ctrl_core_standin.sv tb/ctrl/ctrl_standin_half.sv}"
sources=(tb/ctrl/ctrl_tb.sv "${core_sources[@]}" rtl/estrel_ctrl.sv)

fail() {
  echo "logic bench: $1 (log in $2)" >&2
  exit 1
}

figure() {
  grep -E "^$1 = [0-9]+$" "$2" | tail -n 1
}

rm -rf "$out"
mkdir -p "$out"
cd "$root" || exit 1

# VERILATOR
verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module ctrl_tb \
  +define+CTRL_CORE="$core" -Mdir "$out/verilator" -o ctrl_tb "${sources[@]}" \
  > "$out/verilator_build.log" 2>&1 || fail "Verilator build failed" "$out/verilator_build.log"
"$out/verilator/ctrl_tb" > "$out/verilator.log" 2>&1 || fail "Verilator run failed" "$out/verilator.log"
verilator_failures=$(figure failures "$out/verilator.log")
[ -n "$verilator_failures" ] || fail "Verilator printed no failure count" "$out/verilator.log"

# ICARUS
iverilog -g2012 -DCTRL_CORE="$core" -o "$out/ctrl_tb.vvp" "${sources[@]}" \
  > "$out/icarus_build.log" 2>&1 || fail "Icarus build failed" "$out/icarus_build.log"
vvp -n "$out/ctrl_tb.vvp" > "$out/icarus.log" 2>&1 || fail "Icarus run failed" "$out/icarus.log"
icarus_failures=$(figure icarus_failures "$out/icarus.log")
reset_unknowns=$(figure reset_unknowns "$out/icarus.log")
[ -n "$icarus_failures" ] && [ -n "$reset_unknowns" ] || fail "Icarus printed no figures" "$out/icarus.log"

echo "$verilator_failures"
echo "$icarus_failures"
echo "$reset_unknowns"
