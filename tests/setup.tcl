# Scratch folder and ngspice cache of a test file, sourced first by every tests/*.test
package require Tcl 8.6
package require tcltest

namespace eval ::zilk::test {
    variable project [file normalize [file join [file dirname [info script]] ..]]
    variable marker .zilk-tests
    variable root ""
    variable scratch ""
    variable cache ""
    variable made 0
    variable before 0
    variable failed 0
    variable runs 0
}

# Value of the environment variable NAME, or "" when it is unset. A variable
# that is set but blank is an error, so that a slip in a CI script does not
# quietly give the default.
proc ::zilk::test::setting {name} {
    if {![info exists ::env($name)]} {
        return ""
    }
    if {[string trim $::env($name)] eq ""} {
        error "$name is set but empty: unset it or give a folder"
    }
    return [file normalize $::env($name)]
}

# PATH as a writable folder, made when missing. NAME says where it came from.
proc ::zilk::test::folder {name path} {
    if {[file exists $path] && ![file isdirectory $path]} {
        error "$name $path is not a folder"
    }
    if {[catch {file mkdir $path} message]} {
        error "$name $path cannot be made: $message"
    }
    if {![file writable $path]} {
        error "$name $path is not writable"
    }
    return $path
}

proc ::zilk::test::inside {path folder} {
    expr {$path eq $folder || [string first $folder/ $path/] == 0}
}

# The scratch root. A root we are given must be outside the checkout and
# hold nothing but an earlier suite's folders, because each test file clears
# its own folder in it.
proc ::zilk::test::check_root {name path} {
    variable project
    variable marker
    if {[inside $path $project]} {
        error "$name $path is inside the checkout $project: the tests' scratch must be outside it"
    }
    folder $name $path
    set entries [glob -nocomplain -tails -directory $path * .*]
    set entries [lsearch -all -inline -not -regexp $entries {^\.\.?$}]
    if {[llength $entries] && $marker ni $entries} {
        error "$name $path holds [lindex [lsort $entries] 0] and was not made by the tests: give an empty folder"
    }
    close [open [file join $path $marker] a]
    return $path
}

# The ngspice cache, which holds only records named by their key
proc ::zilk::test::check_cache {name path} {
    folder $name $path
    foreach entry [glob -nocomplain -tails -directory $path * .*] {
        if {$entry in {. ..} || [regexp {^[0-9a-f]{64}(\.[0-9]+\.part)?$} $entry]} continue
        error "$name $path holds $entry, which is no cache record: is it the cache folder?"
    }
    return $path
}

# A root of our own in TMPDIR, or /tmp
proc ::zilk::test::make_root {} {
    variable marker
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    close [file tempfile path [file join $base zilk-tests]]
    file delete $path
    file mkdir $path
    close [open [file join $path $marker] w]
    return $path
}

proc ::zilk::test::records {path} {
    llength [lsearch -all -regexp [glob -nocomplain -tails -directory $path *] {^[0-9a-f]{64}$}]
}

# Pool runs under FOLDERS: each pool root writes runs/times.csv, a header
# and one line a finished run. A root of the tests nested in them (one that
# setup.test gives a child) holds the counts of its files in NAME.runs.
proc ::zilk::test::runs {folders} {
    variable marker
    set count 0
    set pending $folders
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        set paths [glob -nocomplain -types f -directory [file join $folder runs] times.csv]
        if {[file exists [file join $folder $marker]]} {
            lappend paths {*}[glob -nocomplain -types f -directory $folder *.runs]
        }
        foreach path $paths {
            set channel [open $path]
            set lines [split [string trim [read $channel]] \n]
            close $channel
            if {[file extension $path] eq ".runs"} {
                incr count [lindex $lines 0]
            } else {
                incr count [expr {[llength $lines] - 1}]
            }
        }
        foreach path [glob -nocomplain -types d -directory $folder *] {
            if {[file type $path] eq "directory"} {
                lappend pending $path
            }
        }
    }
    return $count
}

# Root and cache from ZILK_TEST_ROOT and ZILK_TEST_CACHE, each checked, or
# a root of our own with the cache in it: {root cache made}. A setting that
# can't be used ends the process, before anything is made.
proc ::zilk::test::place {} {
    try {
        set root [setting ZILK_TEST_ROOT]
        if {$root ne ""} {
            check_root ZILK_TEST_ROOT $root
        }
        set cache [setting ZILK_TEST_CACHE]
        if {$cache ne ""} {
            check_cache ZILK_TEST_CACHE $cache
        }
    } on error {message} {
        puts stderr "tests: $message"
        exit 1
    }
    set made [expr {$root eq ""}]
    if {$made} {
        set root [make_root]
    }
    if {$cache eq ""} {
        set cache [file join $root cache]
        file mkdir $cache
    }
    return [list $root $cache $made]
}

proc ::zilk::test::summary {cache before runs} {
    set held [records $cache]
    return "tests: cache $cache gained [expr {$held - $before}] records ($held held), $runs pool runs started"
}

# all.tcl takes the procs above and nothing else
if {[info exists ::zilk::test::library]} return

# Root and cache
lassign [::zilk::test::place] ::zilk::test::root ::zilk::test::cache ::zilk::test::made
if {$::zilk::test::made} {
    puts "tests: scratch in $::zilk::test::root, removed at the end unless a test fails"
}
set ::zilk::test::before [::zilk::test::records $::zilk::test::cache]

# Scratch of this file, cleared, and the count of its pool runs beside it
set ::zilk::test::scratch [file join $::zilk::test::root [file rootname [file tail $::argv0]]]
file delete -force $::zilk::test::scratch $::zilk::test::scratch.runs
file mkdir $::zilk::test::scratch
::tcltest::configure -tmpdir $::zilk::test::scratch

# Children (zilk in a copy of the tree) take the cache from ZILK_CACHE. The
# pool is set up here as well, so a file that runs ngspice without its own
# configure call still stays in its scratch and uses the shared cache.
set ::env(ZILK_CACHE) $::zilk::test::cache
lappend auto_path [file join $::zilk::test::project lib]
package require zilk::pool
::zilk::pool::configure -root [file join $::zilk::test::scratch pool] -cache $::zilk::test::cache -progress 0

# At the end the pool runs of this file are counted into NAME.runs for
# all.tcl, and its scratch goes unless a test failed, as does a root made
# here. cleanupTests zeroes the counts before it returns, so they are read
# on entry, and the scratch goes then, before tcltest lists what was left.
proc ::zilk::test::finish {args} {
    variable failed
    variable made
    variable root
    variable scratch
    variable cache
    variable before
    variable runs
    if {[lindex $args end] eq "enter"} {
        set failed $::tcltest::numTests(Failed)
        set runs [runs [list $scratch]]
        set channel [open $scratch.runs w]
        puts $channel $runs
        close $channel
        if {!$failed} {
            file delete -force $scratch
        }
        return
    }
    if {!$made} return
    puts [summary $cache $before $runs]
    if {$failed} {
        puts "tests: $failed failed, scratch kept in $root"
    } else {
        file delete -force $root
    }
}
trace add execution ::tcltest::cleanupTests {enter leave} ::zilk::test::finish
