#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
bench=(tb/ctrl/ctrl_tb.sv tb/ctrl/ctrl_core_standin.sv tb/ctrl/ctrl_standin_half.sv)
passed=0
failed=0

pass() { passed=$((passed + 1)); echo "pass: $1"; }
miss() { failed=$((failed + 1)); echo "FAIL: $1"; }

cd "$root" || exit 1

# PLANTED BUGS
# Each must raise the Icarus failure count above zero.
for patch_file in tests/cases/ctrl_mutants/*.patch; do
  name=$(basename "$patch_file" .patch)
  rm -rf "$work/tree"
  mkdir -p "$work/tree/rtl"
  cp rtl/estrel_ctrl.sv "$work/tree/rtl/"
  if ! patch -s -p1 -F0 -d "$work/tree" < "$patch_file" > "$work/$name.patch.log" 2>&1; then
    miss "$name does not apply"
    continue
  fi
  if ! iverilog -g2012 -o "$work/$name.vvp" "${bench[@]}" "$work/tree/rtl/estrel_ctrl.sv" > "$work/$name.build.log" 2>&1; then
    miss "$name does not build"
    continue
  fi
  count=$(vvp -n "$work/$name.vvp" 2>&1 | grep -E '^icarus_failures = [0-9]+$' | tail -n 1 | cut -d' ' -f3)
  if [ -z "$count" ]; then
    miss "$name printed no failure count"
  elif [ "$count" -gt 0 ]; then
    pass "$name caught ($count failures)"
  else
    miss "$name not caught"
  fi
done

# UNCHANGED DESIGN
count=$(iverilog -g2012 -o "$work/clean.vvp" "${bench[@]}" rtl/estrel_ctrl.sv 2>&1 && vvp -n "$work/clean.vvp" 2>&1 | grep -E '^icarus_failures = [0-9]+$' | cut -d' ' -f3)
if [ "$count" = "0" ]; then pass "unchanged design"; else miss "unchanged design gave '${count}'"; fi

# MISSING CORE
# The bench command must fail, and print no figure, when a source is missing.
if output=$(LOGIC_OUT="$work/missing" CTRL_CORE_SOURCES="tb/ctrl/no_such_core.sv" bash tb/ctrl/run.sh 2>/dev/null); then
  miss "missing core source still exited 0"
elif echo "$output" | grep -q ' = '; then
  miss "missing core source printed a figure"
else
  pass "missing core source"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
