#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# reset_test.sh    Icarus reset test, prints unknown_outputs
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

rtl_dir=${RTL_DIR:-rtl}
build=${RESET_BUILD:-build/reset-test}
mkdir -p "$build"

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "reset test: $tool not found" >&2; exit 1; }
done
sources=("$rtl_dir"/*.sv)
[ -e "${sources[0]}" ] || { echo "reset test: no sources in $rtl_dir" >&2; exit 1; }

iverilog -g2012 -o "$build/reset.vvp" "${sources[@]}" tests/logic/reset_tb.sv
vvp -n "$build/reset.vvp" > "$build/reset.log"

# The figure counts only when the bench finished and printed it once.
line=$(grep -E '^unknown_outputs' "$build/reset.log") || {
    echo "reset test: no unknown_outputs line in $build/reset.log" >&2
    exit 1
}
[[ "$line" =~ ^unknown_outputs\ =\ [0-9]+$ ]] || {
    echo "reset test: unparsed unknown_outputs line in $build/reset.log: $line" >&2
    exit 1
}
echo "$line"
