package require Tcl 8.6
package require zilk::cache
package provide zilk::pool 1.0

namespace eval ::zilk::pool {
    variable options [dict create]
    variable counters [dict create]

    # Count and wall time of the finished runs since configure, ngspice and
    # other programs apart
    variable usage [dict create ngspice {runs 0 seconds 0.0} tools {runs 0 seconds 0.0}]

    # A run fails on any output line matching one of these, without case.
    # ngspice 45 drops a bad instance line or a missing vector with only a
    # warning and exits 0, hence "is not a valid" and "is not available".
    # When gmin and source stepping both fail, it falls back to a transient
    # op and prints values that are no DC solution, hence the last two.
    variable error_patterns {
        {^\s*error}
        {error:}
        {fatal}
        {aborted}
        {doanalyses}
        {singular matrix}
        {timestep too small}
        {no such vector}
        {could not find}
        {unknown}
        {is not a valid}
        {is not available}
        {source stepping failed}
        {transient op started}
    }

    # State of the current call to run
    variable groups [dict create]
    variable queue {}
    variable active [dict create]
    variable output
    array set output {}
    variable failures {}
    variable results [dict create]
    variable tally [dict create]
    variable wake 0

    # Progress display (off, terminal or log) and the tenths a log has shown
    variable display off
    variable tenths 0
}

proc ::zilk::pool::configure {args} {
    variable options
    variable counters
    variable usage
    variable display
    if {[llength $args] % 2} {
        error "pool options come in pairs: $args" {} {ZILK POOL OPTION}
    }
    set given [dict create -jobs 2 -root build -cache "" -prefix {} \
        -command {ngspice -b} -progress 1]
    foreach {option value} $args {
        if {![dict exists $given $option]} {
            error "unknown pool option \"$option\" (known: [join [dict keys $given]])" {} {ZILK POOL OPTION}
        }
        dict set given $option $value
    }

    set jobs [dict get $given -jobs]
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        error "-jobs must be a positive integer, not \"$jobs\"" {} {ZILK POOL OPTION}
    }
    set progress [dict get $given -progress]
    if {$progress ni {0 1 terminal log}} {
        error "-progress must be 0, 1, terminal or log, not \"$progress\"" {} {ZILK POOL OPTION}
    }
    foreach option {-prefix -command} {
        if {![string is list [dict get $given $option]]} {
            error "$option must be a list" {} {ZILK POOL OPTION}
        }
    }
    if {![llength [dict get $given -command]]} {
        error "-command is empty" {} {ZILK POOL OPTION}
    }

    dict set given -root [file normalize [dict get $given -root]]
    if {[dict get $given -cache] eq ""} {
        dict set given -cache [file join [dict get $given -root] cache]
    }
    dict set given -cache [file normalize [dict get $given -cache]]
    ::zilk::cache::configure -folder [dict get $given -cache] \
        -program [lindex [dict get $given -command] 0]

    set options $given
    set counters [dict create started 0 cached 0 finished 0 failed 0]
    set usage [dict create ngspice {runs 0 seconds 0.0} tools {runs 0 seconds 0.0}]
    switch -- $progress {
        0 { set display off }
        1 { set display [expr {[Terminal stderr] ? "terminal" : "log"}] }
        default { set display $progress }
    }
    return $options
}

proc ::zilk::pool::counters {} {
    variable counters
    return $counters
}

proc ::zilk::pool::usage {} {
    variable usage
    return $usage
}

proc ::zilk::pool::run {jobs} {
    variable options
    variable groups
    variable queue
    variable active
    variable output
    variable failures
    variable results
    variable tally
    if {[dict size $active]} {
        error "the pool is already running" {} {ZILK POOL BUSY}
    }

    # Jobs
    set names {}
    set wanted [dict create]
    set index 0
    foreach job $jobs {
        incr index
        if {[catch {dict size $job}]} {
            error "job $index is not a dict" {} {ZILK POOL JOB}
        }
        set fields {name deck expects kit}
        if {[dict exists $job tool]} {
            set fields {name deck expects tool}
        }
        foreach field $fields {
            if {![dict exists $job $field]} {
                error "job $index has no $field" {} {ZILK POOL JOB}
            }
        }
        set name [dict get $job name]
        if {$name eq ""} {
            error "job $index has an empty name" {} {ZILK POOL JOB}
        }
        if {$name in $names} {
            error "job name $name is used twice" {} {ZILK POOL JOB}
        }
        lappend names $name
        set expects [dict get $job expects]
        if {![llength $expects]} {
            error "job $name expects no results" {} {ZILK POOL JOB}
        }
        foreach result $expects {
            if {![regexp {^[^\sA-Z={}"\\]+$} $result]} {
                error "job $name: result name \"$result\" must be lower case without spaces" {} {ZILK POOL JOB}
            }
        }
        dict set wanted $name $expects
        if {[dict exists $job forbid]} {
            foreach pattern [dict get $job forbid] {
                if {[catch {regexp -nocase -- $pattern ""} problem]} {
                    error "job $name: forbidden pattern \"$pattern\": $problem" {} {ZILK POOL JOB}
                }
            }
        }
        if {[dict exists $job tool]} {
            if {[dict exists $job kit]} {
                error "job $name: a job of another program takes no kit" {} {ZILK POOL JOB}
            }
            continue
        }
        set kit [dict get $job kit]
        foreach field {spiceinit env sourcepath} {
            if {[catch {dict exists $kit $field} present] || !$present} {
                error "job $name: kit has no $field" {} {ZILK POOL JOB}
            }
        }
        foreach variable_name [dict keys [dict get $kit env]] {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $variable_name]} {
                error "job $name: kit env name \"$variable_name\" is not a variable name" {} {ZILK POOL JOB}
            }
        }
    }

    # Tools in full
    set jobs [lmap job $jobs {
        if {[dict exists $job tool]} {
            dict set job tool [Tool [dict get $job name] [dict get $job tool]]
        }
        set job
    }]

    # Keys, one group of jobs per key
    set groups [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        if {[dict exists $job tool]} {
            set keying {::zilk::cache::tool_key [dict get $job deck] [dict get $job tool]}
        } else {
            set keying {::zilk::cache::key [dict get $job deck] [dict get $job kit]}
        }
        if {[catch $keying key details]} {
            error "job $name: $key" {} [dict get $details -errorcode]
        }
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create deck [dict get $job deck] expects {} names {} forbid {}]
            if {[dict exists $job tool]} {
                dict set groups $key tool [dict get $job tool]
            } else {
                dict set groups $key kit [dict get $job kit]
            }
        } elseif {[dict exists $job tool] && [dict get $groups $key tool] ne [dict get $job tool]} {
            set first [lindex [dict get $groups $key names] 0]
            error "job $name has the key of job $first but another tool" {} {ZILK POOL JOB}
        }
        if {[dict exists $job forbid]} {
            dict set groups $key forbid [lsort -unique [concat [dict get $groups $key forbid] [dict get $job forbid]]]
        }
        dict set groups $key names [linsert [dict get $groups $key names] end $name]
        set expects [dict get $groups $key expects]
        foreach result [dict get $job expects] {
            if {$result ni $expects} {
                lappend expects $result
            }
        }
        dict set groups $key expects $expects
    }

    # Cache
    set results [dict create]
    set failures {}
    set queue {}
    array unset output
    Tally [llength $jobs]
    dict for {key group} $groups {
        set record [::zilk::cache::get $key]
        set complete [expr {$record ne ""}]
        foreach result [dict get $group expects] {
            if {$complete && ![dict exists $record $result]} {
                set complete 0
            }
        }
        if {$complete} {
            Deliver $key $record [llength [dict get $group names]]
        } else {
            lappend queue $key
        }
    }

    # Runs
    Progress
    set workers [dict get $options -jobs]
    while 1 {
        while {[llength $queue] && ![llength $failures] && [dict size $active] < $workers} {
            set queue [lassign $queue key]
            Start [Worker] $key
        }
        if {![dict size $active]} break
        vwait [namespace current]::wake
    }
    Progress 1

    if {[llength $failures]} {
        lassign [lindex $failures 0] job message
        foreach failure [lrange $failures 1 end] {
            append message "\nalso [lindex $failure 1]"
        }
        error $message {} [list ZILK RUN $job]
    }

    set answer [dict create]
    foreach name $names {
        set record [dict get $results $name]
        set picked [dict create]
        foreach result [dict get $wanted $name] {
            dict set picked $result [dict get $record $result]
        }
        dict set answer $name $picked
    }
    return $answer
}

# The lowest worker number not in use
proc ::zilk::pool::Worker {} {
    variable active
    for {set worker 1} {[dict exists $active $worker]} {incr worker} {}
    return $worker
}

proc ::zilk::pool::Start {worker key} {
    variable options
    variable groups
    set group [dict get $groups $key]
    set folder [file join [dict get $options -root] runs w$worker]
    if {[dict exists $group tool]} {
        StartTool $worker $key $folder
        return
    }
    set kit [dict get $group kit]
    set deck [file join $folder deck.sp]

    try {
        file mkdir $folder
        foreach name {deck.sp deck.log .spiceinit} {
            file delete -force [file join $folder $name]
        }
        Write $deck [dict get $group deck]

        # An empty .spiceinit keeps ngspice from falling back to ~/.spiceinit,
        # which the key does not cover.
        if {[dict get $kit spiceinit] eq ""} {
            Write [file join $folder .spiceinit] ""
        } else {
            file copy -force [dict get $kit spiceinit] [file join $folder .spiceinit]
        }

        set command [concat [dict get $options -prefix] [dict get $options -command] [list $deck]]
        # ngspice sets its own OpenMP thread count at circuit setup (two by
        # default), which overrides OMP_NUM_THREADS, and the PSP models of
        # ihp-sg13g2 then run on two threads. The thread limit holds it at one.
        set channel [Launch $command $folder [dict merge [dict get $kit env] {OMP_NUM_THREADS 1 OMP_THREAD_LIMIT 1}]]
    } on error {message} {
        Count started
        Count finished
        Fail $key $deck "could not be started: $message"
        return
    }

    Watch $worker $channel $key $folder $deck
}

# A job of another program: a clean run folder with the script and its
# inputs, and no .spiceinit
proc ::zilk::pool::StartTool {worker key folder} {
    variable options
    variable groups
    set group [dict get $groups $key]
    set tool [dict get $group tool]
    set deck [file join $folder [dict get $tool script]]

    # Cleared whole, so that an output left by an earlier run can never be
    # collected for this one
    try {
        file delete -force $folder
        file mkdir $folder
        Write $deck [dict get $group deck]
        dict for {name text} [dict get $tool inputs] {
            Write [file join $folder $name] $text
        }

        set command [concat [dict get $options -prefix] [dict get $tool command] [list $deck]]
        set channel [Launch $command $folder {OMP_NUM_THREADS 1 OMP_THREAD_LIMIT 1}]
    } on error {message} {
        Count started
        Count finished
        Fail $key $deck "could not be started: $message"
        return
    }

    Watch $worker $channel $key $folder $deck
}

# COMMAND started in FOLDER with the variables of ENVIRONMENT set, its
# output and errors on the channel returned. open | starts the child in our
# own working folder, so we step into the run folder for the open and
# straight back out. Stdin is /dev/null so a run can never wait on the
# terminal.
proc ::zilk::pool::Launch {command folder environment} {
    set saved [Swap $environment]
    set here [pwd]
    try {
        cd $folder
        return [open |[concat $command [list < /dev/null 2>@1]] r]
    } finally {
        cd $here
        Restore $saved
    }
}

proc ::zilk::pool::Watch {worker channel key folder deck} {
    variable active
    variable output
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::Collect $worker]
    set output($worker) ""
    dict set active $worker [dict create channel $channel key $key folder $folder deck $deck \
        started [clock milliseconds]]
    Count started
    Progress
}

# A tool dict with every field present and checked. JOB names the job in
# the messages.
proc ::zilk::pool::Tool {job tool} {
    if {[catch {dict size $tool}]} {
        error "job $job: its tool is not a dict" {} {ZILK POOL JOB}
    }
    set known {command version script inputs files patterns collect}
    foreach field [dict keys $tool] {
        if {$field ni $known} {
            error "job $job: unknown tool field \"$field\" (known: [join $known])" {} {ZILK POOL JOB}
        }
    }
    foreach field {command version script collect} {
        if {![dict exists $tool $field]} {
            error "job $job: its tool has no $field" {} {ZILK POOL JOB}
        }
    }
    set tool [dict merge {inputs {} files {} patterns {}} $tool]

    foreach field {command collect files patterns} {
        if {![string is list [dict get $tool $field]]} {
            error "job $job: tool $field must be a list" {} {ZILK POOL JOB}
        }
    }
    foreach field {command collect} {
        if {![llength [dict get $tool $field]]} {
            error "job $job: tool $field is empty" {} {ZILK POOL JOB}
        }
    }
    if {[string trim [dict get $tool version]] eq ""} {
        error "job $job: tool version is empty" {} {ZILK POOL JOB}
    }
    if {[catch {dict size [dict get $tool inputs]}]} {
        error "job $job: tool inputs must be a dict of file name and text" {} {ZILK POOL JOB}
    }
    set script [dict get $tool script]
    set taken [list $script $script.log]
    foreach name [concat [list $script] [dict keys [dict get $tool inputs]]] {
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $name]} {
            error "job $job: \"$name\" is not a plain file name" {} {ZILK POOL JOB}
        }
    }
    foreach name [dict keys [dict get $tool inputs]] {
        if {$name in $taken} {
            error "job $job: input $name would overwrite the script or its log" {} {ZILK POOL JOB}
        }
    }
    foreach pattern [dict get $tool patterns] {
        if {[catch {regexp -nocase -- $pattern ""} problem]} {
            error "job $job: tool pattern \"$pattern\": $problem" {} {ZILK POOL JOB}
        }
    }
    return $tool
}

proc ::zilk::pool::Collect {worker} {
    variable active
    variable output
    variable wake
    set run [dict get $active $worker]
    set channel [dict get $run channel]
    try {
        append output($worker) [read $channel]
        if {![eof $channel]} return

        # Blocking again, so close waits for the child and reports its status
        fileevent $channel readable {}
        fconfigure $channel -blocking 1
        set status 0
        if {[catch {close $channel} message details]} {
            set code [dict get $details -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS { set status "exit status [lindex $code 2]" }
                CHILDKILLED { set status "killed by [lindex $code 2]" }
                default { set status $message }
            }
        }
        Count finished
        Times $run
        Finish $run $output($worker) $status
    } on error {message} {
        catch {close $channel}
        Fail [dict get $run key] [dict get $run deck] "could not be collected: $message"
    }

    dict unset active $worker
    unset output($worker)
    set wake 1
}

proc ::zilk::pool::Finish {run text status} {
    variable groups
    set key [dict get $run key]
    if {[dict exists $groups $key tool]} {
        Write [dict get $run deck].log $text
        set verdict [ToolVerdict [dict get $groups $key tool] [dict get $run folder] $text \
            [dict get $groups $key expects] $status [dict get $groups $key forbid]]
    } else {
        Write [file join [dict get $run folder] deck.log] $text
        set verdict [Verdict $text [dict get $groups $key expects] $status [dict get $groups $key forbid]]
    }
    if {[lindex $verdict 0] eq "failed"} {
        Fail $key [dict get $run deck] [lindex $verdict 1]
        return
    }
    ::zilk::cache::put $key [lindex $verdict 1]
    Deliver $key [lindex $verdict 1] [expr {[llength [dict get $groups $key names]] - 1}]
}

# Wall time of each run, one line a run in runs/times.csv for the
# benchmark's figures, and summed by program for the stage table
proc ::zilk::pool::Times {run} {
    variable options
    variable groups
    variable usage
    set elapsed [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]
    set key [dict get $run key]
    set program [expr {[dict exists $groups $key tool] ? "tools" : "ngspice"}]
    dict with usage $program {
        incr runs
        set seconds [expr {$seconds + $elapsed}]
    }
    set path [file join [dict get $options -root] runs times.csv]
    set fresh [expr {![file exists $path]}]
    set channel [open $path a]
    if {$fresh} { puts $channel "job,seconds" }
    puts $channel "[lindex [dict get $groups $key names] 0],[format %.3f $elapsed]"
    close $channel
}

# {ok RESULTS} or {failed REASON} for one run's output and exit status
# FORBID adds patterns of the job's own.
proc ::zilk::pool::Verdict {text expects status {forbid {}}} {
    variable error_patterns
    set screen [Screen $text $status [concat $error_patterns $forbid]]
    if {[llength $screen]} {
        return $screen
    }

    set results [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {$name ni $expects} continue
        if {![::zilk::cache::is_number $value]} {
            return [list failed "\"[string trim $line]\" is not a number"]
        }
        if {[dict exists $results $name] && [dict get $results $name] != $value} {
            return [list failed "$name is printed twice, as [dict get $results $name] and $value"]
        }
        dict set results $name $value
    }
    foreach name $expects {
        if {![dict exists $results $name]} {
            return [list failed "no value printed for $name"]
        }
    }
    return [list ok $results]
}

# {failed REASON} for a non-zero exit or a line matching one of PATTERNS,
# or an empty list
proc ::zilk::pool::Screen {text status patterns} {
    set first ""
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                set first [string trim $line]
                break
            }
        }
        if {$first ne ""} break
    }
    if {$status ne "0"} {
        if {$first ne ""} {
            return [list failed "$status, first error line \"$first\""]
        }
        return [list failed $status]
    }
    if {$first ne ""} {
        return [list failed "error line \"$first\""]
    }
    return {}
}

# The verdict of a run of another program: its own patterns in place of
# ngspice's, then the results of its collect command on the run folder
proc ::zilk::pool::ToolVerdict {tool folder text expects status {forbid {}}} {
    set screen [Screen $text $status [concat [dict get $tool patterns] $forbid]]
    if {[llength $screen]} {
        return $screen
    }

    if {[catch {uplevel #0 [linsert [dict get $tool collect] end $folder]} results]} {
        return [list failed "collect: $results"]
    }
    if {[catch {dict size $results}]} {
        return [list failed "collect gave no dict of results"]
    }
    dict for {name value} $results {
        if {![regexp {^[^\sA-Z={}"\\]+$} $name]} {
            return [list failed "collect gave result name \"$name\", which is not lower case without spaces"]
        }
        if {![::zilk::cache::is_number $value]} {
            return [list failed "collect gave $name = \"$value\", which is not a number"]
        }
    }
    foreach name $expects {
        if {![dict exists $results $name]} {
            return [list failed "collect gave no value for $name"]
        }
    }
    return [list ok $results]
}

proc ::zilk::pool::Fail {key deck reason} {
    variable groups
    variable failures
    set job [lindex [dict get $groups $key names] 0]
    Count failed
    lappend failures [list $job "job $job failed, deck kept at $deck: $reason"]
}

# Hands a run's or a record's results to every job of its group.
# COUNT is how many of those jobs to count as cached.
proc ::zilk::pool::Deliver {key record count} {
    variable groups
    variable results
    foreach name [dict get $groups $key names] {
        dict set results $name $record
    }
    for {set i 0} {$i < $count} {incr i} {
        Count cached
    }
    Progress
}

proc ::zilk::pool::Count {name} {
    variable counters
    variable tally
    dict incr counters $name
    if {[dict exists $tally $name]} {
        dict incr tally $name
    }
}

# Counts of one call to run, for the progress line
proc ::zilk::pool::Tally {total} {
    variable tally
    variable tenths
    set tally [dict create started 0 cached 0 finished 0 total $total]
    set tenths 0
}

# On a terminal the line is redrawn in place. In a log a line is written
# each time another tenth of the jobs is done (cached or finished), and a
# last one at the end, so a run of any size writes at most ten lines.
proc ::zilk::pool::Progress {{last 0}} {
    variable display
    variable tally
    variable tenths
    if {$display eq "off"} return
    set line [format "runs: %d started, %d cached, %d finished of %d" \
        [dict get $tally started] [dict get $tally cached] \
        [dict get $tally finished] [dict get $tally total]]

    if {$display eq "terminal"} {
        puts -nonewline stderr \r$line
        if {$last} {
            puts stderr ""
        }
    } else {
        set total [dict get $tally total]
        set done [expr {[dict get $tally cached] + [dict get $tally finished]}]
        set tenth [expr {$total ? 10 * $done / $total : 0}]
        if {$last || ($tenth > $tenths && $done < $total)} {
            puts stderr $line
            set tenths $tenth
        }
    }
    flush stderr
}

# Tcl has no isatty. A channel on a terminal is a serial one, and only a
# serial channel reports -mode among its options.
proc ::zilk::pool::Terminal {channel} {
    if {[catch {fconfigure $channel} settings]} {
        return 0
    }
    return [dict exists $settings -mode]
}

# Sets the given environment variables and returns what Restore needs
proc ::zilk::pool::Swap {values} {
    set saved [dict create]
    dict for {name value} $values {
        if {[info exists ::env($name)]} {
            dict set saved $name [list 1 $::env($name)]
        } else {
            dict set saved $name [list 0 ""]
        }
        set ::env($name) $value
    }
    return $saved
}

proc ::zilk::pool::Restore {saved} {
    dict for {name entry} $saved {
        lassign $entry present value
        if {$present} {
            set ::env($name) $value
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

proc ::zilk::pool::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

::zilk::pool::configure
