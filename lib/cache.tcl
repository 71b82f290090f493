package require Tcl 8.6
package provide zilk::cache 1.0

namespace eval ::zilk::cache {
    variable folder [file normalize [file join build cache]]
    variable program ngspice
    variable versions [dict create]

    # Per path: size, mtime, stamp (clock seconds before the stat), references, hash
    variable memo [dict create]
    variable counts [dict create read 0 hashed 0]

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::zilk::cache::configure {args} {
    variable folder
    variable program
    if {[llength $args] % 2} {
        error "cache options come in pairs: $args" {} {ZILK CACHE OPTION}
    }
    foreach {option value} $args {
        switch -- $option {
            -folder { set folder [file normalize $value] }
            -program { set program $value }
            default {
                error "unknown cache option \"$option\" (known: -folder -program)" {} {ZILK CACHE OPTION}
            }
        }
    }
    return [dict create -folder $folder -program $program]
}

proc ::zilk::cache::counters {} {
    variable counts
    return $counts
}

proc ::zilk::cache::is_number {value} {
    variable number
    return [regexp $number $value]
}

# ngspice version

proc ::zilk::cache::ngspice_version {{name ""}} {
    variable program
    variable versions
    if {$name eq ""} {
        set name $program
    }
    if {[dict exists $versions $name]} {
        return [dict get $versions $name]
    }

    if {[catch {exec -- $name -v 2>@1} output]} {
        error "cannot read the ngspice version with \"$name -v\": $output" {} {ZILK NGSPICE}
    }
    set lines {}
    foreach line [split $output \n] {
        set line [string trim $line "* \t\r"]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    if {![regexp {ngspice-\S+} $lines]} {
        error "\"$name -v\" printed no ngspice version: $output" {} {ZILK NGSPICE}
    }

    set version [join $lines \n]
    dict set versions $name $version
    return $version
}

# Version of another program, from COMMAND (say openroad -version), read
# once a session
proc ::zilk::cache::tool_version {command} {
    variable versions
    if {![llength $command]} {
        error "no command to read a version with" {} {ZILK TOOL}
    }
    set memo [list tool $command]
    if {[dict exists $versions $memo]} {
        return [dict get $versions $memo]
    }

    if {[catch {exec -- {*}$command < /dev/null 2>@1} output]} {
        error "cannot read the version with \"[join $command]\": $output" {} {ZILK TOOL}
    }
    set version [string trim $output]
    if {$version eq ""} {
        error "\"[join $command]\" printed no version" {} {ZILK TOOL}
    }
    dict set versions $memo $version
    return $version
}

# Keys

proc ::zilk::cache::key {deck kit} {
    lassign [Reach $deck $kit] files roles
    set hashes [Hash $files]

    set manifest "zilk cache 1\n[ngspice_version]\n"
    foreach name [lsort [dict keys [dict get $kit env]]] {
        append manifest "env $name [dict get $kit env $name]\n"
    }
    foreach path $files {
        append manifest "[dict get $roles $path] $path [dict get $hashes $path]\n"
    }
    append manifest "deck [string length $deck]\n$deck"

    if {[catch {exec sha256sum << $manifest} output]} {
        error "sha256sum failed: $output" {} {ZILK CACHE HASH}
    }
    return [lindex $output 0]
}

# Key of a job of another program: its version, the files it reads from
# outside the run folder by their hash, the inputs written beside the
# script, and the script itself
proc ::zilk::cache::tool_key {deck tool} {
    set files [dict get $tool files]
    foreach path $files {
        if {![file isfile $path]} {
            error "tool file $path does not exist" {} {ZILK CACHE TOOL}
        }
    }
    set files [lmap path $files {file normalize $path}]
    set hashes [Hash $files]

    set version [dict get $tool version]
    set manifest "zilk cache 1\ntool\nversion [string length $version]\n$version\n"
    foreach path $files {
        append manifest "file $path [dict get $hashes $path]\n"
    }
    set inputs [dict get $tool inputs]
    foreach name [lsort [dict keys $inputs]] {
        set text [dict get $inputs $name]
        append manifest "input $name [string length $text]\n$text\n"
    }
    append manifest "deck [string length $deck]\n$deck"

    if {[catch {exec sha256sum << $manifest} output]} {
        error "sha256sum failed: $output" {} {ZILK CACHE HASH}
    }
    return [lindex $output 0]
}

proc ::zilk::cache::files {deck kit} {
    return [lindex [Reach $deck $kit] 0]
}

# Every file the deck and the kit's spiceinit reach, in the order found, and
# the role of each (include, spiceinit, osdi)
proc ::zilk::cache::Reach {deck kit} {
    foreach field {spiceinit env sourcepath} {
        if {![dict exists $kit $field]} {
            error "kit record has no $field" {} {ZILK CACHE KIT}
        }
    }
    set environment [dict merge [array get ::env] [dict get $kit env]]
    set sourcepath [dict get $kit sourcepath]
    set files {}
    set roles [dict create]

    # Includes, breadth first
    set pending [list [list deck {} [References $deck]]]
    while {[llength $pending]} {
        set pending [lassign $pending item]
        lassign $item where folder references
        foreach reference $references {
            lassign $reference line kind name
            if {$kind eq "osdi"} continue
            set name [expand $name $environment $where $line]
            set path [resolve $name [concat $folder $sourcepath]]
            if {$path eq ""} {
                error "$where line $line: $kind file \"$name\" was not found" {} {ZILK CACHE INCLUDE}
            }
            if {[dict exists $roles $path]} continue
            dict set roles $path include
            lappend files $path
            lappend pending [list $path [list [file dirname $path]] [Memo $path references]]
        }
    }

    # Spiceinit and the OSDI models it loads
    set spiceinit [dict get $kit spiceinit]
    if {$spiceinit ne ""} {
        set spiceinit [file normalize $spiceinit]
        if {![file isfile $spiceinit]} {
            error "spiceinit $spiceinit does not exist" {} {ZILK CACHE SPICEINIT}
        }
        if {![dict exists $roles $spiceinit]} {
            lappend files $spiceinit
        }
        dict set roles $spiceinit spiceinit

        # The copy in the run folder is what ngspice reads, so a relative name
        # can only be found through the sourcepath.
        foreach reference [Memo $spiceinit references] {
            lassign $reference line kind name
            if {$kind ne "osdi"} continue
            set name [expand $name $environment $spiceinit $line]
            set path [resolve $name $sourcepath]
            if {$path eq ""} {
                error "$spiceinit line $line: osdi file \"$name\" was not found" {} {ZILK CACHE INCLUDE}
            }
            if {[dict exists $roles $path]} continue
            dict set roles $path osdi
            lappend files $path
        }
    }
    return [list $files $roles]
}

# .include/.inc/.lib FILE SECTION and osdi lines, as {line kind name}
proc ::zilk::cache::References {text} {
    set found {}
    set line 1
    set from 0
    set pattern {^[ \t]*(\.inc[a-z]*|\.lib|osdi)[ \t]+[^\n]*}
    foreach match [regexp -all -inline -indices -line -nocase $pattern $text] {
        lassign $match start end
        incr line [regexp -all {\n} [string range $text $from $start]]
        set from [expr {$start + 1}]

        set reference [reference [string range $text $start $end]]
        if {$reference eq ""} continue
        lassign $reference kind name
        lappend found [list $line $kind $name]
    }
    return $found
}

# One .include, .lib or osdi statement as {kind name rest}, kind being
# .include, .lib or osdi and rest the words after the file name with any
# comment cut. A .lib with a lone bare word opens a section and gives "".
proc ::zilk::cache::reference {statement} {
    set statement [string trim $statement]
    if {![regexp -nocase {^(\.inc[a-z]*|\.lib|osdi)\s+(.*)$} $statement -> keyword rest]} {
        return ""
    }
    set keyword [string tolower $keyword]
    if {[regexp {^"([^"]*)"\s*(.*)$} $rest -> name tail]
            || [regexp {^'([^']*)'\s*(.*)$} $rest -> name tail]} {
        set quoted 1
    } else {
        regexp {^(\S+)\s*(.*)$} $rest -> name tail
        set quoted 0
    }
    regsub {(^|\s)[;$].*$} $tail {} tail
    set tail [string trim $tail]

    switch -- $keyword {
        .lib {
            if {!$quoted && $tail eq ""} { return "" }
            set kind .lib
        }
        osdi { set kind osdi }
        default { set kind .include }
    }
    return [list $kind $name $tail]
}

proc ::zilk::cache::expand {name environment where line} {
    set expanded ""
    set from 0
    foreach {whole variable} [regexp -all -inline -indices {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $name] {
        set variable [string range $name {*}$variable]
        if {![dict exists $environment $variable]} {
            error "$where line $line: \$$variable in \"$name\" is not set" {} {ZILK CACHE INCLUDE}
        }
        append expanded [string range $name $from [expr {[lindex $whole 0] - 1}]]
        append expanded [dict get $environment $variable]
        set from [expr {[lindex $whole 1] + 1}]
    }
    return $expanded[string range $name $from end]
}

proc ::zilk::cache::resolve {name folders} {
    if {[file pathtype $name] eq "absolute"} {
        set candidates [list $name]
    } else {
        set candidates {}
        foreach folder $folders {
            lappend candidates [file join $folder $name]
        }
    }
    foreach candidate $candidates {
        if {[file isfile $candidate]} {
            return [file normalize $candidate]
        }
    }
    return ""
}

# File memo

# An entry is trusted while size and mtime match and the file was last
# written before the second we stat'ed it. A file written in that same second
# could change again without moving its mtime, so it is read again next time.
proc ::zilk::cache::Memo {path field} {
    variable memo
    variable counts
    set stamp [clock seconds]
    file stat $path status
    set fresh 1
    if {[dict exists $memo $path]} {
        set entry [dict get $memo $path]
        set fresh [expr {[dict get $entry size] != $status(size)
            || [dict get $entry mtime] != $status(mtime)
            || [dict get $entry mtime] >= [dict get $entry stamp]}]
    }
    if {$fresh} {
        set entry [dict create size $status(size) mtime $status(mtime) stamp $stamp]
    }

    if {$field eq "references" && ![dict exists $entry references]} {
        set channel [open $path rb]
        set text [read $channel]
        close $channel
        dict incr counts read
        dict set entry references [References $text]
    }
    dict set memo $path $entry
    if {[dict exists $entry $field]} {
        return [dict get $entry $field]
    }
    return ""
}

# One sha256sum for every file without a trusted hash. Its output lines come
# in argument order; a line starts with a backslash when the name was escaped.
proc ::zilk::cache::Hash {files} {
    variable memo
    variable counts
    set hashes [dict create]
    set missing {}
    foreach path $files {
        set hash [Memo $path hash]
        if {$hash eq ""} {
            lappend missing $path
        } else {
            dict set hashes $path $hash
        }
    }

    for {set first 0} {$first < [llength $missing]} {incr first 200} {
        set chunk [lrange $missing $first [expr {$first + 199}]]
        if {[catch {exec sha256sum -- {*}$chunk} output]} {
            error "sha256sum failed: $output" {} {ZILK CACHE HASH}
        }
        set lines [split [string trimright $output \n] \n]
        if {[llength $lines] != [llength $chunk]} {
            error "sha256sum gave [llength $lines] lines for [llength $chunk] files" {} {ZILK CACHE HASH}
        }
        foreach path $chunk line $lines {
            if {![regexp {^\\?([0-9a-f]{64}) } $line -> hash]} {
                error "sha256sum printed \"$line\" for $path" {} {ZILK CACHE HASH}
            }
            dict set memo $path hash $hash
            dict set hashes $path $hash
            dict incr counts hashed
        }
    }
    return $hashes
}

# Records

proc ::zilk::cache::Path {key} {
    variable folder
    if {![regexp {^[0-9a-f]{64}$} $key]} {
        error "\"$key\" is not a cache key" {} {ZILK CACHE KEY}
    }
    return [file join $folder $key]
}

# The results stored under KEY, or an empty string when there are none
proc ::zilk::cache::get {key} {
    set path [Path $key]
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set results [dict create]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[catch {llength $line} count] || $count != 2
                || ![is_number [lindex $line 1]]} {
            error "$path line $number: \"$line\" is not a result name and a number" {} {ZILK CACHE RECORD}
        }
        lassign $line name value
        if {[dict exists $results $name]} {
            error "$path line $number: $name appears twice" {} {ZILK CACHE RECORD}
        }
        dict set results $name $value
    }
    if {![dict size $results]} {
        error "$path holds no results" {} {ZILK CACHE RECORD}
    }
    return $results
}

proc ::zilk::cache::put {key results} {
    set path [Path $key]
    if {[catch {dict size $results} size] || $size == 0} {
        error "cache record for $key must be a non-empty dict of results" {} {ZILK CACHE RECORD}
    }
    set text ""
    dict for {name value} $results {
        if {![regexp {^[^\s{}"\\]+$} $name] || ![is_number $value]} {
            error "cache record for $key: \"$name = $value\" is not a result name and a number" {} {ZILK CACHE RECORD}
        }
        append text "$name $value\n"
    }

    # Written beside the record and renamed, so a reader never sees half of it
    file mkdir [file dirname $path]
    set partial $path.[pid].part
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
    return $path
}
