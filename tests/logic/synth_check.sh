#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# synth_check.sh    flat Yosys synthesis of pll_ctrl, no latches
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

rtl_dir=${RTL_DIR:-rtl}
build=${SYNTH_BUILD:-build/synth-check}
mkdir -p "$build"

command -v yosys > /dev/null || { echo "synth-check: yosys not found" >&2; exit 1; }
sources=("$rtl_dir"/*.sv)
[ -e "${sources[0]}" ] || { echo "synth-check: no sources in $rtl_dir" >&2; exit 1; }

# Latches are checked after proc and again on the mapped cells.
yosys -q -l "$build/yosys.log" > /dev/null -p "
    read_slang ${sources[*]} --top pll_ctrl
    hierarchy -check -top pll_ctrl
    proc
    select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr
    synth -top pll_ctrl -flatten
    select -assert-none t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$dlatch t:\$adlatch
    select -assert-none t:pll_*
    check -assert
    tee -o $build/stat.txt stat
" || { echo "synth-check: failed, see $build/yosys.log" >&2; tail -5 "$build/yosys.log" >&2; exit 1; }

cells=$(awk '/cells$/ {print $1; exit}' "$build/stat.txt")
echo "synth-check: pll_ctrl flat, no latches, ${cells:-?} cells"
