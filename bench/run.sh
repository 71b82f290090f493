#!/usr/bin/env bash
# Wall time of `zilk run` on 2 workers, cold and then cached, and its ngspice starts.
# It empties build/ first, so run it in a clone.
set -euo pipefail
cd "$(dirname "$0")/.."
export OMP_NUM_THREADS=1 OMP_THREAD_LIMIT=1

measure() {
    local start end log
    log=$(mktemp)
    start=$(date +%s.%N)
    tclsh zilk run -jobs 2 >"$log" 2>&1 || { cat "$log"; exit 1; }
    end=$(date +%s.%N)
    local runs
    runs=$(grep '^ngspice:' "$log")
    rm -f "$log"
    printf '%s|%.1f|%s\n' "$1" "$(echo "$end - $start" | bc)" "$runs"
}

cells=$(tclsh <<'TCL'
lappend auto_path lib
package require zilk::kits
set count 0
foreach kit [::zilk::kits::names] {
    set record [::zilk::kits::get $kit]
    incr count [llength [concat [dict get $record cells] [dict get $record basis]]]
}
puts $count
TCL
)

rm -rf build
echo "run|wall s|ngspice runs"
measure cold
measure cached
echo "cells: $cells; a cell has one form A deck, a form B deck for every four copies (three a state where an output is three-state), an input-capacitance deck for every 32 copies, and a three-state output one more deck for its capacitance; a flip-flop has one form A deck, a form B deck for every eight states, a capture deck and an input-capacitance deck for every eight copies; each timed inv_8 has a grid deck, an unseen-points deck and a chain deck"
