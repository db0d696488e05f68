#!/usr/bin/env bash
# benches/dem_logic.sh [RTL]: default rtl/dem_gen.sv, run in $SIGNOFF_DIR or build/dem_logic
set -euo pipefail

rtl="${1:-rtl/dem_gen.sv}"
here="$(cd "$(dirname "$0")" && pwd)"
out="${SIGNOFF_DIR:-build/dem_logic}"
mkdir -p "$out"

fail() { echo "dem_logic: $*" >&2; exit 1; }

[ -f "$rtl" ] || fail "no RTL file $rtl"

# one testbench: compile, run, keep its log, and check it ran to its figure
run() {
    local top="$1" figure="$2"
    rm -f "$out/$top.vvp" "$out/$top.log"
    iverilog -g2012 -o "$out/$top.vvp" -s "$top" "$here/$top.sv" "$rtl" \
        || fail "$top did not compile"
    vvp -n "$out/$top.vvp" > "$out/$top.log" \
        || { grep -v " = " "$out/$top.log" >&2; fail "$top stopped"; }
    grep -v "^$figure = " "$out/$top.log" >&2 || true
    [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$top.log")" = 1 ] \
        || fail "$top printed no single $figure"
}

run dem_logic_tb failures
run dem_reset_tb unknown_outputs

grep -h "^failures = \|^unknown_outputs = " "$out/dem_logic_tb.log" "$out/dem_reset_tb.log"
