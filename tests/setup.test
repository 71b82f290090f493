package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
set here [file dirname [file normalize [info script]]]
set project [file normalize [file join $here ..]]

set source_line {source [file join [file dirname [file normalize [info script]]] setup.tcl]}

# Files that make a cache of their own, and why
set own_cache {
    pool.test {each test needs an empty cache and zeroed counters for its counts of started and cached runs}
    setup.test {it points its children at fresh folders on purpose}
}

# The simulating file that the children run: four ngspice runs, about 5 s cold
set cheap threestate.test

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

proc test_files {} {
    lsort [glob -tails -directory $::here *.test]
}

# Every configure call of the pool in TEXT with its arguments, continuation
# lines joined
proc calls {text} {
    regexp -all -inline -line {zilk::pool::configure[^\n]*} [string map [list \\\n " "] $text]
}

# A copy of the tree without build/, as a fresh checkout has it
proc tree_copy {name} {
    set copy [file join [temporaryDirectory] $name]
    file delete -force $copy
    file mkdir $copy
    foreach item {zilk lib decks signoff yosys sta tests} {
        file copy [file join $::project $item] $copy
    }
    return $copy
}

# Exit status and output of a tclsh child running ARGS. Every ZILK_
# variable is taken out of its environment, then those of SETTINGS are set.
proc child {settings args} {
    set saved [array get ::env]
    try {
        foreach name [array names ::env ZILK_*] {
            unset ::env($name)
        }
        dict for {name value} $settings {
            set ::env($name) $value
        }
        set status 0
        if {[catch {exec [info nameofexecutable] {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
            regsub {\nchild process exited abnormally$} $output {} output
        }
    } finally {
        foreach name [array names ::env] {
            if {![dict exists $saved $name]} {
                unset ::env($name)
            }
        }
        array set ::env $saved
    }
    list $status $output
}

proc summary_of {output} {
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        return "no tcltest summary"
    }
    list [expr {$total > 0}] $failed
}

proc listing {folder} {
    lsort [glob -nocomplain -tails -directory $folder * .zilk-tests]
}

# Static scan of the test files

test setup-1 {every test file sources setup.tcl before anything else but tcltest} {
    set late {}
    foreach name [test_files] {
        set head [lrange [split [slurp [file join $here $name]] \n] 0 2]
        if {$source_line ni $head} {
            lappend late $name
        }
    }
    list [expr {[llength [test_files]] > 1}] $late
} {1 {}}

test setup-2 {no file sets the cache but through setup.tcl, bar those that need their own} {
    set found {}
    foreach name [test_files] {
        if {[dict exists $own_cache $name]} continue
        set text [slurp [file join $here $name]]
        foreach line [split $text \n] {
            if {[regexp {ZILK_CACHE|cache::configure} $line]} {
                lappend found "$name: $line"
            }
        }
        foreach call [calls $text] {
            if {![regexp {\s-cache \$::zilk::test::cache(\s|$)} $call]} {
                lappend found "$name: $call"
            }
        }
    }
    set found
} {}

test setup-3 {no file names the checkout's build folder or a scratch outside its own} {
    set found {}
    foreach name [test_files] {
        if {$name eq "setup.test"} continue
        foreach line [split [slurp [file join $here $name]] \n] {
            if {[regexp {(\.\.|\$project|\$::project|\$here|\$::here|\[file dirname \$here\]|\[pwd\])\s+build\M} $line]
                    || [regexp {\mbuild/(tests|cache|runs)\M|\mbuild tests\M} $line]
                    || [regexp -- {-root\s+(build\M|\[file join build\M)} $line]
                    || [regexp {file tempfile|/tmp\M} $line]} {
                lappend found "$name: [string trim $line]"
            }
        }
    }
    set found
} {}

test setup-4 {the files listed with a cache of their own exist} {
    lmap name [dict keys $own_cache] {
        list $name [file exists [file join $here $name]]
    }
} {{pool.test 1} {setup.test 1}}

# This file's own settings

test setup-5 {this file's scratch is in the root, outside the checkout, and the pool and children use the one cache} {
    set options $::zilk::pool::options
    list [expr {[temporaryDirectory] eq [file join $::zilk::test::root setup]}] \
        [::zilk::test::inside [temporaryDirectory] $project] \
        [expr {$::env(ZILK_CACHE) eq $::zilk::test::cache}] \
        [expr {[dict get $options -cache] eq $::zilk::test::cache}] \
        [::zilk::test::inside [dict get $options -root] [temporaryDirectory]]
} {1 0 1 1 1}

# The cheap file in a copy of the tree, its root and cache given

set given [tree_copy given]
set given_root [file join [temporaryDirectory] given-root]
set given_cache [file join [temporaryDirectory] given-cache]
lassign [child [list ZILK_TEST_ROOT $given_root ZILK_TEST_CACHE $given_cache] \
    [file join $given tests $cheap]] given_status given_output

test setup-6 {with root and cache given, every pool run of the file leaves its record in that cache} {
    set runs [string trim [slurp [file join $given_root [file rootname $cheap].runs]]]
    list $given_status [summary_of $given_output] [expr {$runs > 0}] [expr {[::zilk::test::records $given_cache] == $runs}] \
        [listing $given_root] [file exists [file join $given build]]
} [list 0 {1 0} 1 1 [list .zilk-tests [file rootname $cheap].runs] 0]

test setup-7 {a suite on that cache starts no ngspice for those decks and removes its own root} {
    set empty [file join [temporaryDirectory] suite-tmp]
    file mkdir $empty
    set held [::zilk::test::records $given_cache]
    lassign [child [list ZILK_TEST_CACHE $given_cache TMPDIR $empty] [file join $given tests all.tcl] $cheap] status output
    set lines [split [string trim $output] \n]
    list $status [expr {"tests: cache $given_cache gained 0 records ($held held), 0 pool runs started" in $lines}] \
        [regexp {^[1-9][0-9]* passed, 0 failed$} [lindex $lines end]] [listing $empty]
} {0 1 1 {}}

# The cheap file alone in a fresh copy of the tree, with nothing set

set alone [tree_copy alone]
set alone_tmp [file join [temporaryDirectory] alone-tmp]
file mkdir $alone_tmp
lassign [child [list TMPDIR $alone_tmp] [file join $alone tests $cheap]] alone_status alone_output

# The child removes its root, so its runs are counted here in a root of our
# own, where the count of this file's runs finds them
set alone_runs [file join [temporaryDirectory] alone-runs]
file mkdir $alone_runs
spit [file join $alone_runs .zilk-tests] ""
spit [file join $alone_runs [file rootname $cheap].runs] \
    [lindex [regexp -inline -line {^tests: cache .*, (\d+) pool runs started$} $alone_output] 1]\n

test setup-8 {a file run alone with no build passes cold, starting ngspice, and leaves nothing behind} {
    set line [regexp -inline -line {^tests: cache .* gained (\d+) records \((\d+) held\), (\d+) pool runs started$} $alone_output]
    lassign $line -> gained held runs
    list $alone_status [summary_of $alone_output] [expr {$gained > 0 && $gained == $held && $runs == $gained}] \
        [string match "tests: scratch in $alone_tmp/*" $alone_output] [listing $alone_tmp] [file exists [file join $alone build]]
} {0 {1 0} 1 1 {} 0}

test setup-9 {a failed test keeps a root made for the file alone, and names it} {
    set failing [file join $alone tests failing.test]
    spit $failing "package require tcltest\nnamespace import ::tcltest::*\n$source_line\ntest failing-1 {} {expr 1} 2\ncleanupTests\n"
    lassign [child [list TMPDIR $alone_tmp] $failing] status output
    file delete $failing
    set kept [lindex [regexp -inline -line {^tests: 1 failed, scratch kept in (\S+)$} $output] 1]
    set result [list $status [summary_of $output] [expr {$kept ne "" && [string match $alone_tmp/* $kept]}] \
        [file isdirectory [file join $kept failing]] [file exists [file join $kept failing.runs]]]
    file delete -force $kept
    set result
} {0 {1 1} 1 1 1}

# Settings that cannot be used fail before any test

# A refused setting leaves no root behind in TMPDIR either
proc refused {settings} {
    set empty [file join [temporaryDirectory] refused-tmp]
    file delete -force $empty
    file mkdir $empty
    lassign [child [dict merge [list TMPDIR $empty] $settings] [file join $::alone tests leakage.test]] status output
    if {[llength [listing $empty]]} {
        return "a root was left in $empty"
    }
    list $status [string trim $output]
}

set plain_file [file join [temporaryDirectory] plain-file]
spit $plain_file "not a folder\n"

test setup-10 {a cache that is a file fails} {
    refused [list ZILK_TEST_CACHE $plain_file]
} [list 1 "tests: ZILK_TEST_CACHE $plain_file is not a folder"]

test setup-11 {a cache set but empty fails} {
    refused [list ZILK_TEST_CACHE " "]
} {1 {tests: ZILK_TEST_CACHE is set but empty: unset it or give a folder}}

test setup-12 {a cache folder that holds more than records fails} {
    set path [file join [temporaryDirectory] build-like]
    file mkdir [file join $path runs]
    refused [list ZILK_TEST_CACHE $path]
} [list 1 "tests: ZILK_TEST_CACHE [file join [temporaryDirectory] build-like] holds runs, which is no cache record: is it the cache folder?"]

test setup-13 {a cache that cannot be made fails} {
    refused [list ZILK_TEST_CACHE [file join $plain_file cache]]
} [list 1 "tests: ZILK_TEST_CACHE [file join $plain_file cache] cannot be made: can't create directory \"$plain_file\": file already exists"]

test setup-14 {a root that is a file fails} {
    refused [list ZILK_TEST_ROOT $plain_file]
} [list 1 "tests: ZILK_TEST_ROOT $plain_file is not a folder"]

test setup-15 {a root inside the checkout fails, and nothing is made there} {
    list {*}[refused [list ZILK_TEST_ROOT [file join $alone build tests]]] [file exists [file join $alone build]]
} [list 1 "tests: ZILK_TEST_ROOT [file join $alone build tests] is inside the checkout $alone: the tests' scratch must be outside it" 0]

test setup-16 {a root that holds files the tests did not make fails, and they stay} {
    set path [file join [temporaryDirectory] somebody]
    file mkdir [file join $path leakage]
    spit [file join $path notes.txt] "keep\n"
    list {*}[refused [list ZILK_TEST_ROOT $path]] [listing $path]
} [list 1 "tests: ZILK_TEST_ROOT [file join [temporaryDirectory] somebody] holds leakage and was not made by the tests: give an empty folder" {leakage notes.txt}]

test setup-17 {all.tcl fails on a cache that is a file before it makes a root or runs any file} {
    set empty [file join [temporaryDirectory] refused-tmp]
    file mkdir $empty
    lassign [child [list ZILK_TEST_CACHE $plain_file TMPDIR $empty] [file join $alone tests all.tcl] leakage.test] status output
    list $status [string trim $output] [listing $empty]
} [list 1 "tests: ZILK_TEST_CACHE $plain_file is not a folder" {}]

cleanupTests
