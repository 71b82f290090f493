#!/usr/bin/env bash
# Wall time of `zilk run` on 2 workers, cold and then cached, with the time
# of each stage and where the cold run's ngspice time went.
# It empties build/ first, so run it in a clone.
set -euo pipefail
cd "$(dirname "$0")/.."
export OMP_NUM_THREADS=1 OMP_THREAD_LIMIT=1
unset ZILK_CACHE

measure() {
    local start end log
    log=build/bench-$1.log
    start=$(date +%s.%N)
    tclsh zilk run -jobs 2 >"$log" 2>&1 || { cat "$log"; exit 1; }
    end=$(date +%s.%N)
    printf '%s|%.1f|%s\n' "$1" "$(echo "$end - $start" | bc)" "$(grep '^pool:' "$log")"
}

rm -rf build
mkdir -p build
echo "run|wall s|pool"
measure cold
cp build/runs/times.csv build/cold-times.csv
measure cached

echo "cold run, time of each stage:"
sed -n '/^time of each stage:/,/^| all |/p' build/bench-cold.log | tail -n +2
echo "cached run, time of each stage:"
sed -n '/^time of each stage:/,/^| all |/p' build/bench-cached.log | tail -n +2

# Starts and ngspice time of each kit and kind of deck, from the cold run's
# runs/times.csv (one line a finished run)
tclsh <<'TCL'
set channel [open build/cold-times.csv]
set lines [lrange [split [string trim [read $channel]] \n] 1 end]
close $channel
set kinds {
    capacitance {*.pincap* *.zcap*}
    leakage {*.form_a *.form_b* *.capture}
    timing {*.grid *.unseen *.chain}
    wires {*.search *.wires *.doubled *.r0}
    extraction {*.rcx}
}
array set starts {}
array set seconds {}
set total 0.0
foreach line $lines {
    lassign [split $line ,] job time
    if {[string match sky130* $job]} {
        set kit sky130
    } elseif {[string match sg13g2_* $job] || [string match ihp-sg13g2.* $job]} {
        set kit ihp-sg13g2
    } else {
        error "times.csv: job $job belongs to no kit"
    }
    set kind ""
    dict for {name patterns} $kinds {
        foreach pattern $patterns {
            if {[string match $pattern $job]} { set kind $name }
        }
    }
    if {$kind eq ""} { error "times.csv: job $job is of no known kind" }
    foreach index [list $kit,$kind $kit,all all,$kind all,all] {
        if {![info exists starts($index)]} { set starts($index) 0; set seconds($index) 0.0 }
        incr starts($index)
        set seconds($index) [expr {$seconds($index) + $time}]
    }
}
puts "| Kit | Decks | Starts | Time (s) | Share of the run's time | Mean a start (s) |"
puts "|---|---|---|---|---|---|"
foreach kit {sky130 ihp-sg13g2 all} {
    foreach kind [concat [dict keys $kinds] all] {
        if {![info exists starts($kit,$kind)]} continue
        puts [format "| %s | %s | %d | %.1f | %.0f %% | %.2f |" $kit $kind $starts($kit,$kind) $seconds($kit,$kind) \
            [expr {100 * $seconds($kit,$kind) / $seconds(all,all)}] [expr {$seconds($kit,$kind) / $starts($kit,$kind)}]]
    }
}
TCL
