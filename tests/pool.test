package require tcltest; namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require zilk::pool
package require zilk::spec

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases pool]
set scratch [file join [temporaryDirectory] roots]
file delete -force $scratch
file mkdir $scratch

set plain {spiceinit "" env {} sourcepath {}}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc case {name} {
    return [slurp [file join $::cases $name]]
}

proc divider {r1 r2} {
    return [string map [list {{R1}} $r1 {{R2}} $r2] [case divider.sp]]
}

proc job {name deck expects {kit ""}} {
    if {$kit eq ""} {
        set kit $::plain
    }
    return [dict create name $name deck $deck expects $expects kit $kit]
}

# A fresh root for each test, so counters and cache start empty
proc fresh {name args} {
    set root [file join $::scratch $name]
    file delete -force $root
    zilk::pool::configure -root $root -progress 0 {*}$args
    return $root
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-6 * abs($expected)}]
}

# Resistor pairs and their hand figures at 1.8 V
set pairs {1k 1k 1k 2k 2k 1k 1k 3k 3k 1k}
set dividers {}
set figures {}
set index 0
foreach {r1 r2} $pairs {
    incr index
    set ohms1 [expr {[string trimright $r1 k] * 1e3}]
    set ohms2 [expr {[string trimright $r2 k] * 1e3}]
    lappend dividers [job divider$index [divider $r1 $r2] {vout supply}]
    dict set figures divider$index [list \
        [expr {1.8 * $ohms2 / ($ohms1 + $ohms2)}] [expr {-1.8 / ($ohms1 + $ohms2)}]]
}

proc matches {results} {
    set wrong {}
    dict for {name figure} $::figures {
        lassign $figure vout supply
        set got [dict get $results $name]
        if {![near [dict get $got vout] $vout] || ![near [dict get $got supply] $supply]} {
            lappend wrong "$name $got"
        }
    }
    return $wrong
}

# Puts the environment back as SAVED. Unsetting the whole env array would
# cut its link to the environment of child processes, so only the names
# added since are unset.
proc restore_env {saved} {
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved
}

proc failure {script} {
    set status [catch {uplevel 1 $script} message details]
    return [list $status $message [dict get $details -errorcode]]
}

# Deck path quoted in a failure message
proc kept {message} {
    regexp {deck kept at (\S+):} $message -> path
    return $path
}

# Stderr capture

namespace eval capture {
    variable text ""
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle bytes} {
        variable text
        append text $bytes
        return ""
    }
    namespace export initialize finalize write
    namespace ensemble create
}

# Stderr of a script, and the progress of TOTAL jobs stepped by hand
proc logged {script} {
    set capture::text ""
    chan push stderr capture
    try {
        uplevel 1 $script
    } finally {
        chan pop stderr
    }
    return $capture::text
}

proc stepped {display total finished {cached 0}} {
    fresh stepped -progress $display
    zilk::pool::Tally $total
    return [logged {
        for {set i 0} {$i < $cached} {incr i} {
            zilk::pool::Count cached
            zilk::pool::Progress
        }
        for {set i 0} {$i < $finished} {incr i} {
            zilk::pool::Count started
            zilk::pool::Count finished
            zilk::pool::Progress
        }
    }]
}

# A stand-in for ngspice that prints its deck, so progress tests run no
# simulator. Each deck prints the value it promises.
set standin [file join $scratch standin.sh]
spit $standin "#!/bin/sh\nif \[ \"\$1\" = -v \]; then echo ngspice-45-standin; exit 0; fi\ncat \"\$2\"\n"
file attributes $standin -permissions 0755
set echoes {}
for {set index 1} {$index <= 20} {incr index} {
    lappend echoes [job echo$index "* echo $index\nvout = $index\n.end\n" {vout}]
}

# Pool runs

test pool-1.1 {two workers run five dividers to their hand figures} -body {
    fresh five -jobs 2
    set results [zilk::pool::run $dividers]
    list [lsort [dict keys $results]] [matches $results] [zilk::pool::counters]
} -result {{divider1 divider2 divider3 divider4 divider5} {} {started 5 cached 0 finished 5 failed 0}}

test pool-1.2 {a second run of the same jobs finds every result in the cache} -body {
    set root [fresh again -jobs 2]
    set first [zilk::pool::run $dividers]
    zilk::pool::configure -root $root -progress 0
    set second [zilk::pool::run $dividers]
    list [expr {$first eq $second}] [matches $second] [zilk::pool::counters]
} -result {1 {} {started 0 cached 5 finished 0 failed 0}}

test pool-1.3 {two jobs with the same deck share one run} -body {
    fresh twins
    set deck [divider 4k 5k]
    set results [zilk::pool::run [list [job left $deck {vout}] [job right $deck {vout supply}]]]
    list [near [dict get $results left vout] 1.0] [dict keys [dict get $results left]] \
        [near [dict get $results right supply] -2e-4] [zilk::pool::counters]
} -result {1 vout 1 {started 1 cached 1 finished 1 failed 0}}

test pool-1.4 {on a terminal the progress line is rewritten and ends with a newline} -body {
    fresh progress -progress terminal
    set capture::text ""
    chan push stderr capture
    try {
        zilk::pool::run [lrange $dividers 0 1]
    } finally {
        chan pop stderr
    }
    list [string index $capture::text 0] [lindex [split $capture::text \r] end]
} -result [list \r "runs: 2 started, 0 cached, 2 finished of 2\n"]

test pool-1.5 {the log is written beside the deck in the worker folder} -body {
    set root [fresh log -jobs 1]
    zilk::pool::run [lrange $dividers 0 0]
    set folder [file join $root runs w1]
    list [expr {[slurp [file join $folder deck.sp]] eq [divider 1k 1k]}] \
        [regexp {vout = 9\.0+e-01} [slurp [file join $folder deck.log]]]
} -result {1 1}

test pool-1.6 {each run's wall time is written under the first name of its group, and a cached run adds none} -body {
    set root [fresh times -jobs 2]
    set deck [divider 4k 5k]
    zilk::pool::run [list [job left $deck {vout}] [job right $deck {vout supply}] [lindex $dividers 0]]
    zilk::pool::configure -root $root -progress 0
    zilk::pool::run [lrange $dividers 0 0]
    set lines [split [string trim [slurp [file join $root runs times.csv]]] \n]
    list [lindex $lines 0] [lsort [lmap line [lrange $lines 1 end] {lindex [split $line ,] 0}]] \
        [lsearch -all -inline -not -regexp [lmap line [lrange $lines 1 end] {lindex [split $line ,] 1}] {^[0-9]+\.[0-9]{3}$}]
} -result {job,seconds {divider1 left} {}}

# Keys

test pool-2.1 {the key follows includes and every file a library names} -body {
    set kit [dict create spiceinit "" env {} sourcepath [list $cases]]
    set files [zilk::cache::files [case nested.sp] $kit]
    lmap path $files {file tail $path}
} -result {outer.inc inner.inc parts.lib spare.inc}

# Copies of the nested files, so the test can edit them
proc nested_kit {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach name {outer.inc inner.inc parts.lib spare.inc} {
        file copy [file join $::cases $name] $folder
    }
    set spiceinit [file join $folder spiceinit]
    spit $spiceinit "setcs sourcepath = ( \$sourcepath $folder )\n"
    return [dict create spiceinit $spiceinit env {} sourcepath [list $folder]]
}

test pool-2.2 {editing the inner include or the spiceinit changes the key} -body {
    set folder [file join $scratch models]
    set kit [nested_kit $folder]
    set deck [case nested.sp]
    set inner [file join $folder inner.inc]
    set original [zilk::cache::key $deck $kit]
    set unchanged [zilk::cache::key $deck $kit]

    # Same size, and usually the same second, so only the content tells them apart
    spit $inner "R2 out 0 3k\n"
    set edited [zilk::cache::key $deck $kit]
    spit $inner "R2 out 0 2k\n"
    set restored [zilk::cache::key $deck $kit]

    spit [dict get $kit spiceinit] "[slurp [dict get $kit spiceinit]]set ngbehavior=hsa\n"
    set respiced [zilk::cache::key $deck $kit]
    list [regexp {^[0-9a-f]{64}$} $original] [expr {$unchanged eq $original}] \
        [expr {$edited ne $original}] [expr {$restored eq $original}] \
        [expr {$respiced ne $original}]
} -result {1 1 1 1 1}

test pool-2.3 {ngspice finds the nested files the way the key does} -body {
    fresh nested
    set kit [nested_kit [file join $scratch nestedmodels]]
    set results [zilk::pool::run [list [job nested [case nested.sp] {vout} $kit]]]
    near [dict get $results nested vout] 0.9
} -result 1

test pool-2.4 {a missing include in the deck fails the key with its line} -body {
    failure {zilk::cache::key [case missing_include.sp] $plain}
} -result {1 {deck line 3: .include file "absent.inc" was not found} {ZILK CACHE INCLUDE}}

test pool-2.5 {a missing include in an included file names that file and line} -body {
    set kit [dict create spiceinit "" env {} sourcepath [list $cases]]
    failure {zilk::cache::key "broken include\n.include broken.inc\n.end\n" $kit}
} -result [list 1 "[file join $cases broken.inc] line 2: .include file \"absent_inner.inc\" was not found" {ZILK CACHE INCLUDE}]

test pool-2.6 {an unset variable in an include name fails the key} -body {
    unset -nocomplain ::env(ZILK_NO_SUCH_FOLDER)
    failure {zilk::cache::key "title\n\n.include \$ZILK_NO_SUCH_FOLDER/a.inc\n" $plain}
} -result {1 {deck line 3: $ZILK_NO_SUCH_FOLDER in "$ZILK_NO_SUCH_FOLDER/a.inc" is not set} {ZILK CACHE INCLUDE}}

test pool-2.7 {the kit env expands an include name} -body {
    set kit [dict create spiceinit "" env [list ZILK_CASES $cases] sourcepath {}]
    lmap path [zilk::cache::files "title\n.include \$ZILK_CASES/inner.inc\n" $kit] {file tail $path}
} -result inner.inc

test pool-2.8 {a missing include fails the run before any ngspice starts} -body {
    fresh missing
    lappend result {*}[failure {zilk::pool::run [list [job lost [case missing_include.sp] {vout}]]}]
    lappend result [zilk::pool::counters]
} -cleanup {
    unset result
} -result {1 {job lost: deck line 3: .include file "absent.inc" was not found} {ZILK CACHE INCLUDE} {started 0 cached 0 finished 0 failed 0}}

test pool-2.9 {the ngspice version names ngspice} -body {
    regexp {ngspice-[0-9]+} [zilk::cache::ngspice_version]
} -result 1

# Failed runs

test pool-3.1 {an ngspice error fails the run, keeps the deck and caches nothing} -body {
    set root [fresh error -jobs 1]
    set bad [job bad [case unknown_subckt.sp] {vout}]
    lassign [failure {zilk::pool::run [list $bad]}] status message code
    set deck [kept $message]
    set key [zilk::cache::key [dict get $bad deck] $plain]
    set again [lindex [failure {zilk::pool::run [list $bad]}] 0]
    list $status $code [regexp {^job bad failed, deck kept at .*: .*"Error: unknown subckt} $message] \
        [expr {$deck eq [file join $root runs w1 deck.sp]}] \
        [expr {[slurp $deck] eq [dict get $bad deck]}] [zilk::cache::get $key] \
        $again [zilk::pool::counters]
} -result {1 {ZILK RUN bad} 1 1 1 {} 1 {started 2 cached 0 finished 2 failed 2}}

test pool-3.2 {a deck that does not print a promised value fails} -body {
    fresh silent -jobs 1
    set quiet [job quiet [divider 7k 2k] {vout supply leakage}]
    lassign [failure {zilk::pool::run [list $quiet]}] status message code
    set key [zilk::cache::key [dict get $quiet deck] $plain]
    set again [lindex [failure {zilk::pool::run [list $quiet]}] 0]
    list $status $code [string match "*: no value printed for leakage" $message] \
        [file exists [kept $message]] [zilk::cache::get $key] $again [zilk::pool::counters]
} -result {1 {ZILK RUN quiet} 1 1 {} 1 {started 2 cached 0 finished 2 failed 2}}

test pool-3.3 {a value printed twice unchanged passes} -body {
    fresh same
    set results [zilk::pool::run [list [job same [case repeat_same.sp] {vout}]]]
    near [dict get $results same vout] 1.5
} -result 1

test pool-3.4 {a value printed twice with different values fails} -body {
    fresh changed
    lassign [failure {zilk::pool::run [list [job changed [case repeat_changed.sp] {vout}]]}] status message
    list $status [string match "*: vout is printed twice, as 1.500000e+00 and 3.000000e+00" $message]
} -result {1 1}

test pool-3.5 {a value that is not a number fails} -body {
    fresh word
    lassign [failure {zilk::pool::run [list [job word [case text_value.sp] {vout}]]}] status message
    list $status [string match {*: "vout = high" is not a number} $message]
} -result {1 1}

test pool-3.6 {a non-zero exit fails a run whose output is clean} -body {
    fresh exit -command [list [file join $cases exit3.sh] -b]
    lassign [failure {zilk::pool::run [lrange $dividers 0 0]}] status message
    list $status [string match "*: exit status 3" $message] [zilk::pool::counters]
} -result {1 1 {started 1 cached 0 finished 1 failed 1}}

test pool-3.7 {after a failure no new job starts} -body {
    fresh stop -jobs 1
    set jobs [linsert [lrange $dividers 0 1] 0 [job bad [case unknown_subckt.sp] {vout}]]
    lassign [failure {zilk::pool::run $jobs}] status
    set keys [lmap job [lrange $dividers 0 1] {zilk::cache::get [zilk::cache::key [dict get $job deck] $plain]}]
    list $status $keys [zilk::pool::counters]
} -result {1 {{} {}} {started 1 cached 0 finished 1 failed 1}}

test pool-3.8 {every error pattern fails an otherwise good output} -body {
    set lines {
        {Error: incomplete or empty netlist}
        {warning, error: bad value}
        {Fatal problem}
        {op simulation(s) aborted}
        {doAnalyses: OP:  Timestep too small; cause unrecorded.}
        {Warning: singular matrix:  check node v1#branch}
        {Error: Transient op failed, timestep too small}
        {no such vector vout}
        {could not find a valid modelname}
        {Error: unknown subckt: x1 in out nosub}
        {Warning: 'r1 in out' is not a valid resistor instance line, ignored!}
        {Warning from checkvalid: vector out is not available or has zero length.}
        {Warning: source stepping failed}
        {Note: Transient op started}
    }
    set passed {}
    foreach line $lines {
        set verdict [zilk::pool::Verdict "$line\nvout = 1.0\n" {vout} 0]
        if {[lindex $verdict 0] ne "failed"} {
            lappend passed $line
        }
    }
    list [llength $lines] [llength $zilk::pool::error_patterns] $passed \
        [zilk::pool::Verdict "Note: No compatibility mode selected!\nvout = 1.0\n" {vout} 0] \
        [zilk::pool::Verdict "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\nvout = 1.0\n" {vout} 0]
} -result {14 14 {} {ok {vout 1.0}} {ok {vout 1.0}}}

test pool-3.10 {a job's own patterns fail a stepped operating point that the common ones pass} -body {
    set stepped "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nvout = 1.0\n"
    set forbid [::zilk::spec::get stepping_patterns]
    list [zilk::pool::Verdict $stepped {vout} 0] [zilk::pool::Verdict $stepped {vout} 0 $forbid] \
        [zilk::pool::Verdict "Note: Starting source stepping\nvout = 1.0\n" {vout} 0 $forbid] \
        [zilk::pool::Verdict "vout = 1.0\n" {vout} 0 $forbid]
} -result {{ok {vout 1.0}} {failed {error line "Note: Starting dynamic gmin stepping"}} {failed {error line "Note: Starting source stepping"}} {ok {vout 1.0}}}

test pool-3.11 {a job with a garbled pattern is refused} -body {
    fresh garbled
    set job [lindex $dividers 0]
    dict set job name bad
    dict set job forbid {{gmin (}}
    lindex [failure {zilk::pool::run [list $job]}] 1
} -match glob -result {job bad: forbidden pattern "gmin (": *}

test pool-3.9 {the first error line is the one quoted} -body {
    zilk::pool::Verdict "fine\nError: first\nError: second\n" {vout} 0
} -result {failed {error line "Error: first"}}

# Options and jobs

test pool-4.1 {a missing ngspice fails the run} -body {
    fresh absent -command {no_such_ngspice -b}
    lassign [failure {zilk::pool::run [lrange $dividers 0 0]}] status message code
    list $status [string match "job divider1: cannot read the ngspice version*" $message] \
        $code [zilk::pool::counters]
} -result {1 1 {ZILK NGSPICE} {started 0 cached 0 finished 0 failed 0}}

test pool-4.2 {-jobs must be a positive integer} -body {
    set outcome {}
    foreach jobs {0 x -1 1.5 {}} {
        lappend outcome [lindex [failure {zilk::pool::configure -jobs $jobs}] 0]
    }
    lappend outcome [dict get [zilk::pool::configure -jobs 1 -progress 0] -jobs]
} -result {1 1 1 1 1 1}

test pool-4.3 {an unknown option or a bad -progress fails} -body {
    list [failure {zilk::pool::configure -threads 2}] \
        [lindex [failure {zilk::pool::configure -progress 2}] 0] \
        [lindex [failure {zilk::pool::configure -command {}}] 0] \
        [lindex [failure {zilk::pool::configure -jobs}] 0]
} -result {{1 {unknown pool option "-threads" (known: -jobs -root -cache -prefix -command -progress)} {ZILK POOL OPTION}} 1 1 1}

test pool-4.6 {-progress takes 0, 1, terminal or log and nothing else} -body {
    set outcome {}
    foreach value {0 1 terminal log} {
        lappend outcome [dict get [zilk::pool::configure -progress $value] -progress]
    }
    foreach value {2 yes auto tty Terminal {}} {
        lappend outcome [lrange [failure {zilk::pool::configure -progress $value}] 0 1]
    }
    zilk::pool::configure -progress 0
    set outcome
} -result {0 1 terminal log {1 {-progress must be 0, 1, terminal or log, not "2"}} {1 {-progress must be 0, 1, terminal or log, not "yes"}} {1 {-progress must be 0, 1, terminal or log, not "auto"}} {1 {-progress must be 0, 1, terminal or log, not "tty"}} {1 {-progress must be 0, 1, terminal or log, not "Terminal"}} {1 {-progress must be 0, 1, terminal or log, not ""}}}

test pool-4.4 {the defaults} -body {
    set options [zilk::pool::configure]
    list [dict get $options -jobs] [dict get $options -prefix] [dict get $options -command] \
        [dict get $options -progress] [file tail [dict get $options -root]] \
        [expr {[dict get $options -cache] eq [file join [dict get $options -root] cache]}]
} -result {2 {} {ngspice -b} 1 build 1}

test pool-4.5 {malformed jobs fail before anything runs} -body {
    fresh malformed
    set deck [divider 1k 1k]
    list \
        [failure {zilk::pool::run [list [job twin $deck {vout}] [job twin $deck {vout}]]}] \
        [failure {zilk::pool::run [list [dict create name lone deck $deck kit $plain]]}] \
        [failure {zilk::pool::run [list [job empty $deck {}]]}] \
        [failure {zilk::pool::run [list [job upper $deck {Vout}]]}] \
        [failure {zilk::pool::run [list [job nokit $deck {vout} {env {} sourcepath {}}]]}] \
        [zilk::pool::counters]
} -result {{1 {job name twin is used twice} {ZILK POOL JOB}} {1 {job 1 has no expects} {ZILK POOL JOB}} {1 {job empty expects no results} {ZILK POOL JOB}} {1 {job upper: result name "Vout" must be lower case without spaces} {ZILK POOL JOB}} {1 {job nokit: kit has no spiceinit} {ZILK POOL JOB}} {started 0 cached 0 finished 0 failed 0}}

# Run environment

test pool-5.1 {a run sees one OpenMP thread, the kit env and the spiceinit} -setup {
    set saved [array get ::env]
    set ::env(OMP_NUM_THREADS) 4
    set ::env(OMP_THREAD_LIMIT) 4
    unset -nocomplain ::env(ZILK_PROBE)
} -body {
    set root [fresh probe -jobs 1]
    set spiceinit [file join $cases probe.spiceinit]
    set kit [dict create spiceinit $spiceinit env {ZILK_PROBE 42} sourcepath {}]
    set results [zilk::pool::run [list [job probe [case probe.sp] {vout omp_num_threads omp_thread_limit zilk_probe mark} $kit]]]
    set copy [file join $root runs w1 .spiceinit]
    list [dict get $results probe omp_num_threads] [dict get $results probe omp_thread_limit] \
        [dict get $results probe zilk_probe] \
        [dict get $results probe mark] [expr {[slurp $copy] eq [slurp $spiceinit]}] \
        $::env(OMP_NUM_THREADS) [info exists ::env(ZILK_PROBE)]
} -cleanup {
    restore_env $saved
} -result {1 1 42 7 1 4 0}

test pool-5.2 {without a kit spiceinit the worker folder gets an empty one} -body {
    set root [fresh nospiceinit -jobs 1]
    zilk::pool::run [lrange $dividers 0 0]
    set copy [file join $root runs w1 .spiceinit]
    list [file exists $copy] [file size $copy]
} -result {1 0}

# Cache records

test pool-6.1 {a record reads back as it was put} -body {
    fresh records
    set key [string repeat ab 32]
    zilk::cache::put $key {vout 1.5 supply -3.0e-04}
    zilk::cache::get $key
} -result {vout 1.5 supply -3.0e-04}

test pool-6.2 {a garbled record fails with its file and line} -body {
    set root [fresh garbled]
    set key [string repeat cd 32]
    zilk::cache::put $key {vout 1.5 supply 2}
    set path [file join $root cache $key]
    spit $path "vout 1.5\nsupply two\n"
    failure {zilk::cache::get $key}
} -result [list 1 "[file join $scratch garbled cache [string repeat cd 32]] line 2: \"supply two\" is not a result name and a number" {ZILK CACHE RECORD}]

test pool-6.3 {a bad key or a value that is not a number is refused} -body {
    fresh refused
    list [lindex [failure {zilk::cache::get ../outside}] 2] \
        [lindex [failure {zilk::cache::put [string repeat ef 32] {vout nan}}] 2] \
        [lindex [failure {zilk::cache::put [string repeat ef 32] {}}] 2] \
        [zilk::cache::get [string repeat ef 32]]
} -result {{ZILK CACHE KEY} {ZILK CACHE RECORD} {ZILK CACHE RECORD} {}}

# Progress

test pool-8.1 {on a terminal 1000 runs redraw one line, with a newline only at the end} -body {
    set text [stepped terminal 1000 1000]
    append text [logged {zilk::pool::Progress 1}]
    list [regexp -all \r $text] [regexp -all \n $text] [string index $text end] \
        [lindex [split $text \r] end]
} -result [list 1001 1 \n "runs: 1000 started, 0 cached, 1000 finished of 1000\n"]

test pool-8.2 {in a log 1000 runs write nine plain lines and a last one with the counts} -body {
    set text [stepped log 1000 1000]
    append text [logged {zilk::pool::Progress 1}]
    set lines [split [string trimright $text \n] \n]
    list [regexp -all \r $text] [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {0 10 {runs: 100 started, 0 cached, 100 finished of 1000} {runs: 1000 started, 0 cached, 1000 finished of 1000}}

test pool-8.3 {a log line comes at the 100th of 1000 runs done and not at the 99th} -body {
    list [stepped log 1000 99] [stepped log 1000 100] [stepped log 1000 40 59] [stepped log 1000 40 60]
} -result [list {} "runs: 100 started, 0 cached, 100 finished of 1000\n" {} "runs: 40 started, 60 cached, 40 finished of 1000\n"]

test pool-8.4 {in a log a pool run writes one line a tenth, cached or run, without a carriage return} -body {
    set root [fresh standin -jobs 2 -command [list $standin -b] -progress log]
    set first [logged {zilk::pool::run $echoes}]
    zilk::pool::configure -root $root -command [list $standin -b] -progress log
    set second [logged {zilk::pool::run $echoes}]
    set outcome {}
    foreach text [list $first $second] {
        set lines [split [string trimright $text \n] \n]
        lappend outcome [regexp -all \r $text] [llength $lines] [lindex $lines end]
    }
    lappend outcome [zilk::pool::counters]
} -result {0 10 {runs: 20 started, 0 cached, 20 finished of 20} 0 10 {runs: 0 started, 20 cached, 0 finished of 20} {started 0 cached 20 finished 0 failed 0}}

test pool-8.5 {on a terminal a pool run redraws its line and ends it once} -body {
    fresh terminal -jobs 2 -command [list $standin -b] -progress terminal
    set text [logged {zilk::pool::run $echoes}]
    list [string index $text 0] [regexp -all \n $text] [lindex [split $text \r] end]
} -result [list \r 1 "runs: 20 started, 0 cached, 20 finished of 20\n"]

test pool-8.6 {-progress 1 redraws on a terminal and writes a log elsewhere} -body {
    set probe [file join $scratch display.tcl]
    spit $probe [string map [list @lib [file join [file dirname $here] lib] @root [file join $scratch display]] {
        lappend auto_path {@lib}
        package require zilk::pool
        foreach value {1 0 terminal log} {
            zilk::pool::configure -root {@root} -progress $value
            lappend shown $::zilk::pool::display
        }
        puts $shown
    }]
    set file [file join $scratch display.err]
    list [string trim [exec script -qec "[info nameofexecutable] $probe" /dev/null < /dev/null]] \
        [exec [info nameofexecutable] $probe 2> $file] \
        [exec [info nameofexecutable] $probe 2>@1]
} -result {{terminal off terminal log} {log off terminal log} {log off terminal log}}

# Jobs of another program

set faketool [file join $cases tool.sh]
set openroad_patterns {{^\[ERROR} {^\[WARNING} {^Error} {^Warning}}

# A job of the stand-in tool: its deck is a shell script run in the run
# folder, and collect reads the "name value" lines it leaves in values.txt
proc tool_job {name deck expects args} {
    set tool [dict create command [list $::faketool] version "faketool 1.0" script run.sh \
        collect [list collect_values] {*}$args]
    return [dict create name $name deck $deck expects $expects tool $tool]
}

proc collect_values {folder} {
    set path [file join $folder values.txt]
    if {![file exists $path]} {
        error "no values.txt in $folder"
    }
    return [string trim [slurp $path]]
}

test pool-9.1 {a tool job runs its script beside its inputs with one OpenMP thread and no .spiceinit, and its second run is cached} -setup {
    set saved [array get ::env]
    set ::env(OMP_NUM_THREADS) 4
    set ::env(OMP_THREAD_LIMIT) 4
} -body {
    set root [fresh tool -jobs 1]
    zilk::pool::run [lrange $dividers 0 0]
    set before [file exists [file join $root runs w1 .spiceinit]]
    set deck "cat given.txt > values.txt\necho omp \$OMP_NUM_THREADS >> values.txt\necho limit \$OMP_THREAD_LIMIT >> values.txt\n"
    set job [tool_job probe $deck {vout omp limit} inputs [dict create given.txt "vout 1.5\n"]]
    set first [zilk::pool::run [list $job]]
    set folder [lsort [glob -tails -directory [file join $root runs w1] *]]
    zilk::pool::configure -root $root -progress 0
    set second [zilk::pool::run [list $job]]
    list $before $first $folder [expr {$first eq $second}] [zilk::pool::counters] $::env(OMP_NUM_THREADS)
} -cleanup {
    restore_env $saved
} -result {1 {probe {vout 1.5 omp 1 limit 1}} {given.txt run.sh run.sh.log values.txt} 1 {started 0 cached 1 finished 0 failed 0} 4}

test pool-9.2 {the key of a tool job follows an input's text, a file's content and the version, and a second run of each is cached} -body {
    set root [fresh toolkey -jobs 1]
    set file [file join $root rules.txt]
    file mkdir $root
    spit $file "rules one\n"
    set deck "cat given.txt > values.txt\n"
    set base [tool_job keyed $deck {vout} inputs {given.txt "vout 1\n"} files [list $file]]
    set changed_input [dict replace $base tool [dict replace [dict get $base tool] inputs {given.txt "vout 2\n"}]]
    set changed_version [dict replace $base tool [dict replace [dict get $base tool] version "faketool 1.1"]]
    set outcome {}
    foreach job [list $base $base $changed_input $changed_input $changed_version] {
        zilk::pool::configure -root $root -progress 0
        set results [zilk::pool::run [list $job]]
        lappend outcome [dict get $results keyed vout] [dict get [zilk::pool::counters] started]
    }
    spit $file "rules two, longer\n"
    foreach job [list $base $base] {
        zilk::pool::configure -root $root -progress 0
        zilk::pool::run [list $job]
        lappend outcome [dict get [zilk::pool::counters] started]
    }
    set outcome
} -result {1 1 1 0 2 1 2 0 1 1 1 0}

test pool-9.3 {the key of a tool job leaves out its command, patterns and collect} -body {
    fresh toolparts
    set job [tool_job parts "echo\n" {vout}]
    set tool [zilk::pool::Tool parts [dict get $job tool]]
    set other [dict merge $tool [dict create command {sh -c true} patterns {{^x}} collect {list}]]
    list [expr {[zilk::cache::tool_key "echo\n" $tool] eq [zilk::cache::tool_key "echo\n" $other]}] \
        [expr {[zilk::cache::tool_key "echo\n" $tool] eq [zilk::cache::tool_key "echo 2\n" $tool]}]
} -result {1 0}

test pool-9.4 {each forbidden log line fails a tool job that exits 0} -body {
    set outcome {}
    foreach line {{[ERROR RCX-0001] no rules} {[WARNING RCX-0114] Net 1 a does not start from an iterm or a bterm.} {Error: extract.tcl, 2 ODB-0421} {Warning: no tracks}} {
        set root [fresh toolline -jobs 1]
        set deck "echo '$line'\necho vout 1 > values.txt\n"
        lassign [failure {zilk::pool::run [list [tool_job forbidden $deck {vout} patterns $openroad_patterns]]}] status message
        lappend outcome $status [string equal $message \
            "job forbidden failed, deck kept at [file join $root runs w1 run.sh]: error line \"$line\""]
    }
    set outcome
} -result {1 1 1 1 1 1 1 1}

test pool-9.5 {ngspice's patterns do not apply to a tool job, nor its patterns to lines that only contain the words} -body {
    fresh toolclean -jobs 1
    set deck "echo '\[INFO RCX-0440\] Coupling threshhold is 0.0000 fF, unknown aborted error: no'\necho 'rcx Error'\necho vout 1 > values.txt\n"
    zilk::pool::run [list [tool_job clean $deck {vout} patterns $openroad_patterns]]
} -result {clean {vout 1}}

test pool-9.6 {a non-zero exit fails a tool job, whatever it left behind} -body {
    fresh toolexit -jobs 1
    lassign [failure {zilk::pool::run [list [tool_job exit "echo vout 1 > values.txt\nexit 3\n" {vout}]]}] status message
    list $status [string match "job exit failed, deck kept at *run.sh: exit status 3" $message] [zilk::pool::counters]
} -result {1 1 {started 1 cached 0 finished 1 failed 1}}

test pool-9.7 {a collect that raises fails the job with its message, and finds nothing left by an earlier run} -body {
    set root [fresh toolcollect -jobs 1]
    zilk::pool::run [list [tool_job writes "echo vout 1 > values.txt\n" {vout}]]
    lassign [failure {zilk::pool::run [list [tool_job silent "echo nothing\n" {vout}]]}] status message code
    list $status [string match "job silent failed, deck kept at *: collect: no values.txt in [file join $root runs w1]" $message] $code
} -result {1 1 {ZILK RUN silent}}

test pool-9.8 {a collect without an expected result, or with one that is not a number, fails} -body {
    fresh toolvalues -jobs 1
    list [lindex [failure {zilk::pool::run [list [tool_job short "echo vout 1 > values.txt\n" {vout supply}]]}] 1] \
        [lindex [failure {zilk::pool::run [list [tool_job word "echo vout high > values.txt\n" {vout}]]}] 1] \
        [lindex [failure {zilk::pool::run [list [tool_job upper "echo Vout 1 > values.txt\n" {vout}]]}] 1]
} -match glob -result {{*: collect gave no value for supply} {*: collect gave vout = "high", which is not a number} {*: collect gave result name "Vout", which is not lower case without spaces}}

test pool-9.9 {malformed tool jobs fail before anything runs} -body {
    fresh toolmalformed
    set job [tool_job bad "echo\n" {vout}]
    set outcome {}
    foreach {what change} {
        script {dict unset tool script}
        version {dict set tool version ""}
        command {dict set tool command {}}
        collect {dict unset tool collect}
        field {dict set tool env {}}
        slash {dict set tool inputs {../design.def x}}
        clash {dict set tool inputs {run.sh x}}
        log {dict set tool inputs {run.sh.log x}}
        pattern {dict set tool patterns {{^\[ERROR (}}}
        file {dict set tool files [list [file join $cases no_such.rules]]}
    } {
        set tool [dict get $job tool]
        eval $change
        lappend outcome $what [lindex [failure {zilk::pool::run [list [dict replace $job tool $tool]]}] 1]
    }
    lappend outcome kit [lindex [failure {zilk::pool::run [list [dict replace $job kit $plain]]}] 1]
    lappend outcome counters [zilk::pool::counters]
} -result [list script {job bad: its tool has no script} version {job bad: tool version is empty} \
    command {job bad: tool command is empty} collect {job bad: its tool has no collect} \
    field {job bad: unknown tool field "env" (known: command version script inputs files patterns collect)} \
    slash {job bad: "../design.def" is not a plain file name} \
    clash {job bad: input run.sh would overwrite the script or its log} \
    log {job bad: input run.sh.log would overwrite the script or its log} \
    pattern {job bad: tool pattern "^\[ERROR (": couldn't compile regular expression pattern: parentheses () not balanced} \
    file "job bad: tool file [file join $cases no_such.rules] does not exist" \
    kit {job bad: a job of another program takes no kit} counters {started 0 cached 0 finished 0 failed 0}]

test pool-9.10 {two tool jobs with one key but different tools are refused} -body {
    fresh tooltwins
    set first [tool_job first "echo\n" {vout}]
    set second [tool_job second "echo\n" {vout} patterns {{^x}}]
    failure {zilk::pool::run [list $first $second]}
} -result {1 {job second has the key of job first but another tool} {ZILK POOL JOB}}

test pool-9.11 {a tool version is read once a session, and a missing program fails} -body {
    set first [zilk::cache::tool_version [list $faketool -version]]
    set memo [dict exists $::zilk::cache::versions [list tool [list $faketool -version]]]
    lassign [failure {zilk::cache::tool_version {no_such_openroad -version}}] status message code
    list $first $memo $status [string match {cannot read the version with "no_such_openroad -version": *} $message] $code
} -result {{faketool 1.0} 1 1 1 {ZILK TOOL}}

test pool-9.12 {the run time of ngspice and of other programs is summed apart, equals runs/times.csv, and a cached run adds none} -body {
    set root [fresh usage -jobs 2]
    set slow [tool_job slow "sleep 0.3\necho vout 1 > values.txt\n" {vout}]
    zilk::pool::run [list [lindex $dividers 0] $slow]
    set first [zilk::pool::usage]
    zilk::pool::run [list [lindex $dividers 0] $slow]
    set again [zilk::pool::usage]
    set times [dict create]
    foreach line [lrange [split [string trim [slurp [file join $root runs times.csv]]] \n] 1 end] {
        lassign [split $line ,] name seconds
        dict set times $name $seconds
    }
    zilk::pool::configure -root $root -progress 0
    list [dict get $first ngspice runs] [dict get $first tools runs] \
        [expr {abs([dict get $first ngspice seconds] - [dict get $times divider1]) <= 5e-4}] \
        [expr {abs([dict get $first tools seconds] - [dict get $times slow]) <= 5e-4}] \
        [expr {[dict get $first tools seconds] >= 0.3}] [expr {$again eq $first}] [zilk::pool::usage]
} -result {1 1 1 1 1 1 {ngspice {runs 0 seconds 0.0} tools {runs 0 seconds 0.0}}}

# Real kits

test pool-7.1 {the sky130 combined library key follows its corners, and a second key reads nothing} -body {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck "sky130 models\n.lib \"$library\" tt\n.end\n"
    set before [zilk::cache::counters]
    set cold [lindex [time {set files [zilk::cache::files $deck $plain]; zilk::cache::key $deck $plain}] 0]
    set middle [zilk::cache::counters]
    set warm [lindex [time {zilk::cache::key $deck $plain}] 0]
    set after [zilk::cache::counters]
    puts "sky130 combined tt: [llength $files] files, key [format %.3f [expr {$cold / 1e6}]] s cold, [format %.3f [expr {$warm / 1e6}]] s memoised"
    set combined [file dirname $library]
    list [expr {[file join $combined continuous models_fet.spice] in $files}] \
        [expr {[file join $combined corners tt.spice] in $files}] \
        [expr {[dict get $middle hashed] - [dict get $before hashed] == [llength $files]}] \
        [expr {[dict get $after read] - [dict get $middle read]}] \
        [expr {[dict get $after hashed] - [dict get $middle hashed]}]
} -result {1 1 1 0 0}

test pool-7.2 {the ihp-sg13g2 spiceinit brings in its OSDI models} -setup {
    set saved [array get ::env]
    unset -nocomplain ::env(PDK)
} -body {
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set spiceinit [file join $folder .spiceinit]
    set kit [dict create spiceinit $spiceinit env {PDK ihp-sg13g2} sourcepath [list [file join $folder models]]]
    set files [zilk::cache::files "ihp models\n.lib cornerMOSlv.lib mos_tt\n.end\n" $kit]
    set osdi [lmap path $files {expr {[file extension $path] eq ".osdi" ? [file tail $path] : [continue]}}]
    dict set kit env {}
    lassign [failure {zilk::cache::key "ihp\n.end\n" $kit}] status message
    list [expr {$spiceinit in $files}] [lsort $osdi] $status \
        [string match "$spiceinit line *: \$PDK in *is not set" $message]
} -cleanup {
    restore_env $saved
} -result {1 {mosvar.osdi psp103.osdi psp103_nqs.osdi r3_cmc.osdi} 1 1}

cleanupTests
