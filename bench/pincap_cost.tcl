#!/usr/bin/env tclsh
# Where the capacitance decks spend their CPU time, and cheaper decks against today's figures.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
foreach stage {spec kits liberty netlist deck pool logic leakage capacitance storage sequential statistics report} {
    package require zilk::$stage
}

namespace eval ::study {
    variable root $::root
    variable options [dict create -root [file join $::root build study-pincap-cost] -jobs 3 \
        -kits {sky130 ihp-sg13g2} -cells {} -variants {} -define {} -growth {32 16 8 4 2 1} \
        -settle {} -doc "" -from "" -fresh 0 -bound 0.1 -compare {} -chosen "" -base "" -baseline {} -repeat {} -labels {} -reason ""]

    # Deck settings of today's method, from the spec. -baseline replaces
    # some of them, so that a study can start from an older method.
    variable today [dict create \
        copies [::zilk::spec::get pincap_copies] storage [::zilk::spec::get pincap_copies] split 1 \
        corner [::zilk::spec::get pincap_step_s] tstep "" lead [::zilk::spec::get pincap_lead_s] \
        settle [::zilk::spec::get pincap_settle_s] steps [::zilk::spec::get pincap_settle_steps] \
        option "" save 0 integral meas tag ""]

    # The levers one at a time, then the ones that held together. An empty
    # tstep follows the corner spacing, as the product's decks do.
    variable levers {
        today {}
        again {tag again}
        save {save 1}
        sparse {option sparse}
        gear {option method=gear}
        lead100 {lead 0.1e-9}
        corner4 {corner 4e-12 tstep 2e-12}
        corner10 {corner 10e-12 tstep 2e-12}
        corner20 {corner 20e-12 tstep 2e-12}
        corner50 {corner 50e-12 tstep 2e-12}
        corner100 {corner 100e-12 tstep 2e-12}
        corner10tstep {corner 10e-12}
        steps300 {steps 300}
        steps200 {steps 200}
        settle1500 {settle 1.5e-9 steps 300}
        settle1000 {settle 1e-9 steps 200}
        gear200 {option method=gear steps 200}
        trap {integral trap}
        trap200 {integral trap steps 200}
        trap100 {integral trap steps 100}
        trap50 {integral trap steps 50}
        trap100corner10 {integral trap steps 100 corner 10e-12}
        trap100corner20 {integral trap steps 100 corner 20e-12}
        trap100corner100 {integral trap steps 100 corner 100e-12}
        trap50corner20 {integral trap steps 50 corner 20e-12}
        reltol2 {option reltol=2e-3}
        reltol5 {option reltol=5e-3}
        abstol {option abstol=1e-11}
        vntol {option vntol=1e-5}
        bypass {option bypass=1}
        c4corner4 {copies 4 storage 4 split 1 corner 4e-12}
        c4corner5 {copies 4 storage 4 split 1 corner 5e-12}
        c4corner8 {copies 4 storage 4 split 1 corner 8e-12}
        c4corner10 {copies 4 storage 4 split 1 corner 10e-12}
        c8corner4 {copies 8 storage 8 split 1 corner 4e-12}
    }

    # Side-vector subsets, chosen from today's single-vector figures
    variable subsets {low high ends half}

    # ngspice's own counters and timers, as `rusage all` prints them
    variable counters {
        zilk_netload {Netlist loading time}
        zilk_expand {Subckt and Param expansion time}
        zilk_parse {Netlist parsing time}
        zilk_analysis {Total analysis time (seconds)}
        zilk_tran {Transient analysis time}
        zilk_tranload {Transient load time}
        zilk_tranfactor {Transient factor time}
        zilk_transolve {Transient solve time}
        zilk_trantrunc {Transient trunc time}
        zilk_points {Transient timepoints}
        zilk_accepted {Accepted timepoints}
        zilk_rejected {Rejected timepoints}
        zilk_iterations {Total iterations}
        zilk_traniterations {Transient iterations}
        zilk_equations {Circuit Equations}
    }
}

# Settings

proc ::study::settings {name} {
    variable today
    variable levers
    variable options
    set table [dict merge $levers [dict get $options -define]]
    if {[regexp {^copies(\d+)$} $name -> limit]} {
        return [dict merge $today [dict create copies $limit storage $limit split 1]]
    }
    if {![dict exists $table $name]} {
        error "unknown variant $name (known: [join [dict keys $table]] and copiesN)" {} {STUDY}
    }
    set overrides [dict get $table $name]
    foreach key [dict keys $overrides] {
        if {![dict exists $today $key]} {
            error "variant $name: unknown setting $key (known: [join [dict keys $today]])" {} {STUDY}
        }
    }
    return [dict merge $today $overrides]
}

# SCRIPT with the spec figures of SETTINGS in place
proc ::study::with_spec {settings script} {
    set names {pincap_copies copies pincap_step_s corner pincap_lead_s lead pincap_settle_s settle
        pincap_settle_steps steps}
    set saved {}
    foreach {spec key} $names {
        lappend saved $spec [::zilk::spec::get $spec]
        set ::zilk::spec::$spec [dict get $settings $key]
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {spec value} $saved { set ::zilk::spec::$spec $value }
    }
}

# Views and decks

proc ::study::views {kitname cells} {
    set kit [::zilk::kits::get $kitname]
    set all [concat [dict get $kit cells] [dict get $kit basis]]
    if {[llength $cells]} {
        set all [lmap cell $all {expr {$cell in $cells ? $cell : [continue]}}]
    }
    set header [::zilk::liberty::read_header [dict get $kit liberty]]
    set shipped [::zilk::liberty::read_cells [dict get $kit liberty] $header $all]
    set views [dict create]
    foreach cell $all {
        set netlist [::zilk::netlist::read [dict get $kit netlist] $cell]
        set view [::zilk::leakage::view $kit $header [dict get $shipped $cell] $netlist]
        if {[llength [::zilk::storage::loops $view]]} {
            dict set view storage [::zilk::storage::analyse $view]
        }
        dict set views $cell $view
    }
    return [list $kit $views]
}

# Inputs a storage cell holds at one level, as the audit keeps them
proc ::study::keep {view} {
    if {![dict exists $view storage]} { return {} }
    return [dict map {pin active} [dict get $view storage async] {expr {!$active}}]
}

# Form A of a cell with three-state outputs, for the vectors that leave them Z
proc ::study::form_a_table {view context} {
    set cell [dict get $view cell]
    if {[dict exists $view storage]} {
        lassign [::zilk::sequential::jobs $view $context] jobs layout
    } else {
        lassign [::zilk::leakage::jobs $view $context] jobs layout
    }
    set form_a [lmap job $jobs {expr {[dict get $job name] eq "$cell.form_a" ? $job : [continue]}}]
    set results [::zilk::pool::run $form_a]
    if {[dict exists $view storage]} {
        return [::zilk::sequential::table $view [dict get $layout states] [dict get $results $cell.form_a] $cell.form_a]
    }
    return [::zilk::leakage::table $view [dict get $results $cell.form_a] $cell.form_a]
}

# COPIES in decks of at most LIMIT. Unless SPLIT, a deck holds whole pins,
# and a pin with more copies than the limit has a deck of its own, as the
# decks were grouped up to 2026-12-20.
proc ::study::groups {copies limit split} {
    if {$split} {
        set groups {}
        for {set first 0} {$first < [llength $copies]} {incr first $limit} {
            lappend groups [lrange $copies $first [expr {$first + $limit - 1}]]
        }
        return $groups
    }
    set pins [dict create]
    foreach copy $copies { dict lappend pins [lindex $copy 0] $copy }
    set groups {}
    set group {}
    dict for {pin mine} $pins {
        if {[llength $group] && [llength $group] + [llength $mine] > $limit} {
            lappend groups $group
            set group {}
        }
        lappend group {*}$mine
    }
    if {[llength $group]} { lappend groups $group }
    return $groups
}

# Input and output capacitance jobs of a cell under SETTINGS, and their copies
proc ::study::cap_jobs {view context table settings} {
    set cell [dict get $view cell]
    set storage [dict exists $view storage]
    set limit [dict get $settings [expr {$storage ? "storage" : "copies"}]]
    with_spec $settings {
        set jobs {}
        set layout {}
        set first 0
        set part 0
        set all [::zilk::deck::pincap_copies $view "" "" [keep $view]]
        foreach group [groups $all $limit [dict get $settings split]] {
            lassign [::zilk::deck::pincap_deck $view $group "" $first] deck expects copies
            set name $cell.pincap$part
            lappend jobs [dict create name $name deck $deck expects $expects kit $context]
            foreach copy $copies { lappend layout [dict merge $copy [dict create job $name]] }
            incr first [llength $group]
            incr part
        }
        if {$table ne ""} {
            lassign [::zilk::capacitance::zcap_jobs $view $table $context] zcap_jobs zcap_layout
            lappend jobs {*}$zcap_jobs
            lappend layout {*}$zcap_layout
        }
    }
    set jobs [lmap job $jobs {dict set job deck [rewrite [dict get $job deck] $settings]}]
    return [list $jobs $layout]
}

# The tran line's own step, solver options, saved vectors, the rule that
# integrates each charge and the counters. The trapezoid rule takes the
# charge of a window from integ(), the running integral of the current, at
# both ends of the window.
proc ::study::rewrite {deck settings} {
    set lines {}
    set trans 0
    set integrated {}
    foreach line [split $deck \n] {
        if {[dict get $settings integral] eq "trap"
                && [regexp {^meas tran (\S+) integ (\S+) from=(\S+) to=(\S+)$} $line -> name branch from to]} {
            set running zilk_[lindex [split $branch #] 0]
            if {$running ni $integrated} {
                lappend lines "let $running = integ($branch)"
                lappend integrated $running
            }
            lappend lines "meas tran ${name}_from find $running at=$from" "meas tran ${name}_to find $running at=$to" \
                "let $name = ${name}_to - ${name}_from"
            continue
        }
        if {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $line -> step stop tmax]} {
            incr trans
            if {[dict get $settings tstep] ne ""} {
                set line "tran [::zilk::deck::number [dict get $settings tstep]] $stop 0 $tmax"
            }
            if {[dict get $settings save]} {
                lappend lines "save [join [lsort [regexp -all -inline -line {^V(?:IN|OUT)_[cz]\d+} $deck]] "#branch "]#branch"
            }
            if {[dict get $settings option] ne ""} {
                lappend lines "option [dict get $settings option]"
            }
            lappend lines $line "rusage all"
            continue
        }
        lappend lines $line
    }
    if {$trans != 1} {
        error "deck has $trans tran lines" {} {STUDY}
    }
    # A tag gives the same deck another cache key, so that it runs again
    if {[dict get $settings tag] ne ""} {
        set lines [linsert $lines 1 "* study run [dict get $settings tag]"]
    }
    if {[dict get $settings integral] ni {meas trap}} {
        error "unknown integral [dict get $settings integral]" {} {STUDY}
    }
    if {[dict get $settings integral] eq "trap" && ![llength $integrated]} {
        error "deck has no charge to integrate" {} {STUDY}
    }
    return [join $lines \n]
}

# Runs

# A wrapper around each ngspice start: the CPU time of the process from
# the kernel, and ngspice's counters as name = value lines for the pool
proc ::study::wrapper {} {
    variable counters
    set awk {}
    dict for {name label} $counters {
        append awk [format {index($0, "%s =") == 1 { sub(/^[^=]*= */, ""); sub(/ +$/, ""); print "%s = " $0 }} $label $name] \n
    }
    return [string map [list @AWK@ $awk] {
/usr/bin/time -o zilk_cpu.txt -f "%U %S %e %M" "$@" > zilk_run.txt 2>&1
status=$?
cat zilk_run.txt
set -- $(tail -n 1 zilk_cpu.txt)
echo "zilk_cpu_user = $1"
echo "zilk_cpu_system = $2"
echo "zilk_wall = $3"
echo "zilk_rss_kb = $4"
awk '@AWK@' zilk_run.txt
exit $status
}]
}

proc ::study::stat_names {} {
    variable counters
    return [concat {zilk_cpu_user zilk_cpu_system zilk_wall zilk_rss_kb} [dict keys $counters]]
}

proc ::study::configure_pool {folder} {
    variable options
    if {![file executable /usr/bin/time]} {
        error "/usr/bin/time is missing, and the study needs it for the CPU time of each run" {} {STUDY}
    }
    ::zilk::pool::configure -jobs [dict get $options -jobs] -root $folder -cache [file join $folder cache] \
        -progress 0 -prefix [list sh -c [wrapper] zilk-cost]
}

# Every job of every cell under SETTINGS in one pool call, the costliest first
proc ::study::run_variant {cells settings} {
    set jobs {}
    set layouts [dict create]
    dict for {cell entry} $cells {
        dict with entry {}
        lassign [cap_jobs $view $context $table $settings] cell_jobs layout
        lappend jobs {*}$cell_jobs
        dict set layouts $cell $layout
    }
    set jobs [lmap job $jobs {dict set job expects [concat [dict get $job expects] [stat_names]]}]
    set jobs [lsort -decreasing -command {apply {{a b} {
        expr {[string length [dict get $a deck]] - [string length [dict get $b deck]]}}}} $jobs]
    set before [dict get [::zilk::pool::counters] cached]
    set results [::zilk::pool::run $jobs]
    set cached [expr {[dict get [::zilk::pool::counters] cached] - $before}]

    set decks {}
    foreach job $jobs {
        set name [dict get $job name]
        set record [dict get $results $name]
        set copies [expr {[regexp -all -line {^meas tran } [dict get $job deck]] / 2}]
        set row [dict create job $name cell [lindex [split $name .] 0] copies $copies \
            cpu [expr {[dict get $record zilk_cpu_user] + [dict get $record zilk_cpu_system]}]]
        foreach stat [stat_names] { dict set row $stat [dict get $record $stat] }
        lappend decks $row
    }
    return [dict create results $results layouts $layouts decks $decks cached $cached]
}

# Figures

proc ::study::pct {a b} {
    return [expr {100.0 * ($b - $a) / $a}]
}

# Pin figures (the mean over the side vectors, input and Z pins alike) and single vectors of each cell
proc ::study::figures {cells run} {
    set pins [dict create]
    set vectors [dict create]
    dict for {cell entry} $cells {
        set view [dict get $entry view]
        set layout [dict get $run layouts $cell]
        dict set pins $cell [::zilk::capacitance::pincaps $view $layout [dict get $run results]]
        dict set vectors $cell [::zilk::capacitance::vector_caps $view $layout [dict get $run results]]
    }
    return [dict create pins $pins vectors $vectors]
}

# Rows {cell pin edge a b diff} of every pin figure, A against B
proc ::study::pin_rows {a b} {
    set rows {}
    dict for {cell caps} [dict get $a pins] {
        dict for {pin edges} $caps {
            foreach edge {rise fall} {
                set x [dict get $edges $edge]
                set y [dict get $b pins $cell $pin $edge]
                lappend rows [list $cell $pin $edge $x $y [pct $x $y]]
            }
        }
    }
    return $rows
}

# Rows {cell pin side edge diff} of every single vector, matched by pin and side
proc ::study::vector_rows {a b} {
    set rows {}
    dict for {cell figures} [dict get $a vectors] {
        set others [dict get $b vectors $cell]
        foreach x $figures {
            set match [lsearch -inline -exact -index 1 [lmap y $others {list $y [list [dict get $y pin] [dict get $y side]]}] \
                [list [dict get $x pin] [dict get $x side]]]
            if {$match eq ""} {
                error "$cell [dict get $x pin] [dict get $x side]: no such vector in the variant" {} {STUDY}
            }
            set y [lindex $match 0]
            foreach edge {rise fall} {
                lappend rows [list $cell [dict get $x pin] [dict get $x side] $edge [pct [dict get $x $edge] [dict get $y $edge]]]
            }
        }
    }
    return $rows
}

# The row whose column INDEX is largest in size
proc ::study::worst {rows index} {
    set worst [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row $index]) > abs([lindex $worst $index])} { set worst $row }
    }
    return $worst
}

# A pin figure from a subset of its side vectors against the mean over all
# of them, from today's single vectors. Three-state outputs keep every Z vector.
proc ::study::subset_rows {cells figures subset} {
    set rows {}
    set kept 0
    set total 0
    dict for {cell entry} $cells {
        set view [dict get $entry view]
        set by [dict create]
        foreach figure [dict get $figures vectors $cell] {
            dict lappend by [dict get $figure pin] $figure
        }
        dict for {pin list} $by {
            set count [llength $list]
            if {$pin ni [dict get $view inputs]} {
                set chosen $list
            } else {
                switch -- $subset {
                    low { set chosen [lrange $list 0 0] }
                    high { set chosen [lrange $list end end] }
                    ends { set chosen [lsort -unique [list [lindex $list 0] [lindex $list end]]] }
                    half { set chosen [lmap figure $list index [lsearch -all $list *] {expr {$index % 2 ? [continue] : $figure}}] }
                    default { error "unknown subset $subset" {} {STUDY} }
                }
                incr kept [llength $chosen]
                incr total $count
            }
            foreach edge {rise fall} {
                set all [::zilk::statistics::mean [lmap figure $list {dict get $figure $edge}]]
                set part [::zilk::statistics::mean [lmap figure $chosen {dict get $figure $edge}]]
                lappend rows [list $cell $pin $edge $all $part [pct $all $part]]
            }
        }
    }
    return [list $rows $kept $total]
}

# Move of every pin figure from the normal to twice the settling time
proc ::study::settle_rows {normal long} {
    return [lmap row [pin_rows $long $normal] {lreplace $row 5 5 [expr {-[lindex $row 5]}]}]
}

# Costs

proc ::study::kit_of {cell} {
    return [expr {[string match sky130_* $cell] ? "sky130" : "ihp-sg13g2"}]
}

proc ::study::sum {decks field {kit ""}} {
    set total 0.0
    foreach deck $decks {
        if {$kit ne "" && [kit_of [dict get $deck cell]] ne $kit} continue
        set total [expr {$total + [dict get $deck $field]}]
    }
    return $total
}

# Newton iterations times equations, summed over DECKS
proc ::study::work {decks} {
    set total 0.0
    foreach deck $decks {
        set total [expr {$total + double([dict get $deck zilk_traniterations]) * [dict get $deck zilk_equations]}]
    }
    return $total
}

proc ::study::count {decks {kit ""}} {
    return [llength [lmap deck $decks {expr {$kit eq "" || [kit_of [dict get $deck cell]] eq $kit ? 1 : [continue]}}]]
}

# Written Liberty

# Every written pin capacitance of the whole library of each kit in two
# build folders: rows {kit cell pin attribute a b diff}
proc ::study::compare_liberty {first second} {
    set rows {}
    foreach kitname [::zilk::kits::names] {
        set kit [::zilk::kits::get $kitname]
        set name zilk_${kitname}_[dict get $kit corner].lib
        set folder [dict get $kit name]-[dict get $kit corner]
        set libraries {}
        foreach build [list $first $second] {
            set path [file join $build $folder liberty $name]
            if {![file readable $path]} {
                error "no written Liberty $path" {} {STUDY}
            }
            set channel [open $path]
            set cells [regexp -all -inline {\ycell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} [read $channel]]
            close $channel
            set cells [lmap {- cell} $cells {set cell}]
            set header [::zilk::liberty::read_header $path]
            lappend libraries [dict create cells $cells pins [::zilk::liberty::read_cells $path $header $cells]]
        }
        lassign $libraries a b
        if {[lsort [dict get $a cells]] ne [lsort [dict get $b cells]]} {
            error "$kitname: the two libraries hold other cells" {} {STUDY}
        }
        foreach cell [dict get $a cells] {
            set theirs [dict create]
            foreach pin [dict get $b pins $cell pins] { dict set theirs [dict get $pin name] $pin }
            foreach pin [dict get $a pins $cell pins] {
                set pinname [dict get $pin name]
                foreach attribute {rise_capacitance fall_capacitance capacitance} {
                    set x [dict get $pin $attribute]
                    if {$x eq "" || [dict get $pin direction] eq "output" && [dict get $pin rise_capacitance] eq ""} continue
                    if {![dict exists $theirs $pinname] || [dict get $theirs $pinname $attribute] eq ""} {
                        error "$kitname $cell pin $pinname: $attribute is written in one library only" {} {STUDY}
                    }
                    set y [dict get $theirs $pinname $attribute]
                    foreach value [list $x $y] {
                        if {![::zilk::statistics::finite $value] || $value <= 0} {
                            error "$kitname $cell pin $pinname: $attribute \"$value\" is not a positive number" {} {STUDY}
                        }
                    }
                    lappend rows [list $kitname $cell $pinname $attribute $x $y [pct $x $y]]
                }
            }
        }
    }
    return $rows
}

# Today's figures against the tables of an audit run: rows {cell pin edge
# table study diff}. pincap.csv and zcap.csv keep six digits.
proc ::study::compare_tables {build cells figures} {
    set rows {}
    foreach kitname [::zilk::kits::names] {
        set kit [::zilk::kits::get $kitname]
        set folder [file join $build $kitname-[dict get $kit corner] audit]
        set means [dict create]
        foreach row [::zilk::report::read_csv [file join $folder pincap.csv]] {
            foreach edge {rise fall} { dict set means [dict get $row cell] [dict get $row pin] $edge [dict get $row ${edge}_f] }
        }
        set zs [dict create]
        foreach row [::zilk::report::read_csv [file join $folder zcap.csv]] {
            foreach edge {rise fall} { dict lappend zs [list [dict get $row cell] [dict get $row pin] $edge] [dict get $row ${edge}_f] }
        }
        dict for {key values} $zs {
            lassign $key cell pin edge
            dict set means $cell $pin $edge [::zilk::statistics::mean $values]
        }
        dict for {cell pins} $means {
            if {$cell ni $cells} continue
            dict for {pin edges} $pins {
                foreach edge {rise fall} {
                    set x [dict get $edges $edge]
                    if {![dict exists $figures pins $cell $pin $edge]} {
                        error "$cell pin $pin: no $edge figure in the study" {} {STUDY}
                    }
                    set y [dict get $figures pins $cell $pin $edge]
                    lappend rows [list $cell $pin $edge $x $y [pct $x $y]]
                }
            }
        }
    }
    if {![llength $rows]} {
        error "no figure of the studied cells in the tables under $build" {} {STUDY}
    }
    return $rows
}

# Main

proc ::study::tree {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "an unknown tree"
    }
    set changed [expr {[catch {exec git -C $root status --porcelain --untracked-files=no} status] ? 1 : [string length $status] > 0}]
    return [expr {$changed ? "$commit with uncommitted changes" : $commit}]
}

proc ::study::main {arguments} {
    variable options
    variable levers
    variable today
    foreach {flag value} $arguments {
        if {![dict exists $options $flag]} {
            error "unknown option $flag (known: [join [dict keys $options]])" {} {STUDY}
        }
        dict set options $flag $value
    }
    if {[llength $arguments] % 2} {
        error "options come in pairs" {} {STUDY}
    }
    dict for {key value} [dict get $options -baseline] {
        if {![dict exists $today $key]} {
            error "-baseline: unknown setting $key (known: [join [dict keys $today]])" {} {STUDY}
        }
        dict set today $key $value
    }
    if {[dict get $options -from] ne ""} {
        set channel [open [dict get $options -from]]
        set saved [read $channel]
        close $channel
        if {[llength [dict get $options -compare]]} {
            dict set saved liberty [dict create folders [dict get $options -compare] \
                date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] \
                rows [compare_liberty {*}[dict get $options -compare]]]
        }
        set changed [llength [dict get $options -compare]]
        if {[dict get $options -chosen] ne ""} {
            dict set saved chosen [dict get $options -chosen]
            set changed 1
        }
        foreach flag {-labels -reason} {
            if {[llength [dict get $options $flag]]} {
                dict set saved options $flag [dict get $options $flag]
                set changed 1
            }
        }
        if {$changed} {
            set channel [open [dict get $options -from] w]
            puts $channel $saved
            close $channel
        }
        report $saved
        if {[dict get $options -doc] ne ""} { write_doc [dict get $options -doc] $saved }
        return
    }

    set folder [file normalize [dict get $options -root]]
    if {[dict get $options -fresh]} {
        file delete -force [file join $folder cache]
    }
    file mkdir $folder
    configure_pool $folder
    set variants [dict get $options -variants]
    if {![llength $variants]} { set variants [dict keys [dict merge $levers [dict get $options -define]]] }
    if {"today" ni $variants} { set variants [linsert $variants 0 today] }
    set settings [dict create]
    foreach name $variants { dict set settings $name [settings $name] }
    foreach limit [dict get $options -growth] { dict set settings copies$limit [settings copies$limit] }

    # Cells, their views and the Z vectors of each three-state output
    set cells [dict create]
    foreach kitname [dict get $options -kits] {
        lassign [views $kitname [dict get $options -cells]] kit views
        set context [::zilk::kits::run_context $kit]
        dict for {cell view} $views {
            set table [expr {[llength [::zilk::deck::held_outputs $view]] ? [form_a_table $view $context] : ""}]
            dict set cells $cell [dict create view $view context $context table $table]
        }
    }
    if {![dict size $cells]} {
        error "no cell to study" {} {STUDY}
    }

    # Each variant, the copy sweep and the longer settling time
    set runs [dict create]
    set names {}
    foreach name [concat $variants [lmap limit [dict get $options -growth] {string cat copies $limit}]] {
        if {$name ni $names} { lappend names $name }
    }
    foreach name $names {
        set start [clock milliseconds]
        dict set runs $name [run_variant $cells [dict get $settings $name]]
        puts stderr [format "%-14s %3d decks %8.1f s CPU %6.1f s wall%s" $name [llength [dict get $runs $name decks]] \
            [sum [dict get $runs $name decks] cpu] [expr {([clock milliseconds] - $start) / 1000.0}] \
            [expr {[dict get $runs $name cached] ? " ([dict get $runs $name cached] cached)" : ""}]]
    }
    # Variants run twice more, in turn and then in the reverse order, so
    # that a drift in the machine's load falls on all of them alike
    set repeat [dict get $options -repeat]
    foreach round {1 2} {
        foreach name [expr {$round == 1 ? $repeat : [lreverse $repeat]}] {
            set tagged [dict get $settings $name]
            dict set tagged tag t$round
            dict set runs $name@t$round [run_variant $cells $tagged]
            puts stderr [format "%-14s round %d %8.1f s CPU" $name $round [sum [dict get $runs $name@t$round decks] cpu]]
        }
    }

    set long [dict create]
    foreach name [dict get $options -settle] {
        if {![dict exists $settings $name]} { dict set settings $name [settings $name] }
        set doubled [dict get $settings $name]
        dict set doubled settle [expr {2 * [dict get $doubled settle]}]
        if {![dict exists $runs $name]} { dict set runs $name [run_variant $cells [dict get $settings $name]] }
        dict set long $name [run_variant $cells $doubled]
        puts stderr [format "%-14s x2 settling %8.1f s CPU" $name [sum [dict get $long $name decks] cpu]]
    }

    # What the document needs, kept so it can be written again without ngspice
    set base [figures $cells [dict get $runs today]]
    set saved [dict create date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] tree [tree] \
        options $options today $today settings $settings cells [dict keys $cells] \
        kits [lsort -unique [lmap cell [dict keys $cells] {kit_of $cell}]]]
    dict for {name run} $runs {
        set mine [figures $cells $run]
        dict set saved runs $name [dict create decks [dict get $run decks] cached [dict get $run cached] \
            pins [pin_rows $base $mine] vectors [vector_rows $base $mine]]
    }
    dict for {name run} $long {
        dict set saved long $name [dict create decks [dict get $run decks] \
            moves [settle_rows [figures $cells [dict get $runs $name]] [figures $cells $run]]]
    }
    foreach subset [set ::study::subsets] {
        lassign [subset_rows $cells $base $subset] rows kept total
        dict set saved subsets $subset [dict create rows $rows kept $kept total $total]
    }
    if {[dict get $options -base] ne ""} {
        dict set saved base [dict create folder [dict get $options -base] \
            rows [compare_tables [dict get $options -base] [dict keys $cells] $base]]
    }
    if {[dict get $options -chosen] ne ""} {
        if {![dict exists $runs [dict get $options -chosen]]} {
            error "-chosen [dict get $options -chosen] is no variant of this study" {} {STUDY}
        }
        dict set saved chosen [dict get $options -chosen]
    }
    if {[llength [dict get $options -compare]]} {
        dict set saved liberty [dict create folders [dict get $options -compare] \
            date [dict get $saved date] rows [compare_liberty {*}[dict get $options -compare]]]
    }
    set channel [open [file join $folder results.tcl] w]
    puts $channel $saved
    close $channel

    report $saved
    if {[dict get $options -doc] ne ""} { write_doc [dict get $options -doc] $saved }
}

# Console

proc ::study::report {saved} {
    dict for {name run} [dict get $saved runs] {
        set decks [dict get $run decks]
        set line [format "%-14s" $name]
        foreach kit [dict get $saved kits] {
            append line [format "  %s %3d decks %7.1f s" $kit [count $decks $kit] [sum $decks cpu $kit]]
        }
        if {$name ne "today"} {
            lassign [worst [dict get $run pins] 5] cell pin edge - - diff
            append line [format "  worst %s %s %s %+.4f %%" $cell $pin $edge $diff]
        }
        puts $line
    }
    if {[dict exists $saved long]} {
        dict for {name run} [dict get $saved long] {
            lassign [worst [dict get $run moves] 5] cell pin edge - - move
            puts [format "%-14s x2 settling: largest move %s %s %s %+.4f %%" $name $cell $pin $edge $move]
        }
    }
    dict for {subset entry} [dict get $saved subsets] {
        lassign [worst [dict get $entry rows] 5] cell pin edge - - diff
        puts [format "subset %-6s %d of %d input copies, worst %s %s %s %+.4f %%" $subset \
            [dict get $entry kept] [dict get $entry total] $cell $pin $edge $diff]
    }
}

# Document

proc ::study::seconds {value} {
    return [format %.1f $value]
}

# What a variant changes against today's decks, in words
proc ::study::describe {saved name} {
    set today [dict get $saved today]
    set settings [dict get $saved settings $name]
    set parts {}
    dict for {key value} $settings {
        if {$value eq [dict get $today $key]} continue
        switch -- $key {
            copies { lappend parts "$value copies a deck" }
            storage { if {$value != [dict get $settings copies]} { lappend parts "$value copies a flip-flop deck" } }
            split { lappend parts [expr {$value ? "pins split across decks" : "whole pins"}] }
            corner { lappend parts "a ramp corner every [picoseconds $value] ps" }
            tstep { lappend parts "tran step [picoseconds $value] ps" }
            lead { lappend parts "[picoseconds $value] ps lead" }
            settle { lappend parts "[format %g [expr {$value * 1e9}]] ns settling" }
            steps { lappend parts "$value steps a window" }
            option { lappend parts "option $value" }
            save { lappend parts "only the ramp currents saved" }
            integral { lappend parts [expr {$value eq "trap" ? "trapezoid charge" : "meas integ"}] }
            tag { lappend parts "run again" }
        }
    }
    return [expr {[llength $parts] ? [join $parts ", "] : "today's decks"}]
}

proc ::study::picoseconds {seconds} {
    return [format %g [expr {$seconds * 1e12}]]
}

# Deck rows of one run, summed by kit
proc ::study::kit_sums {decks kit} {
    set sums [dict create decks [count $decks $kit]]
    foreach field {copies cpu zilk_netload zilk_expand zilk_parse zilk_analysis zilk_tran zilk_tranload
            zilk_tranfactor zilk_transolve zilk_trantrunc zilk_points zilk_iterations zilk_traniterations zilk_rejected} {
        dict set sums $field [sum $decks $field $kit]
    }
    return $sums
}

proc ::study::share {part whole} {
    return [expr {$whole > 0 ? 100.0 * $part / $whole : 0.0}]
}

proc ::study::worst_text {rows index} {
    if {![llength $rows]} { return [list "" 0.0] }
    set row [worst $rows $index]
    return [list "[lindex $row 0] [lindex $row 1] [lindex $row 2]" [lindex $row $index]]
}

# A single vector's row as cell, pin, edge and side vector
proc ::study::vector_text {row} {
    if {![llength $row]} { return "" }
    lassign $row cell pin side edge
    set text "$cell $pin $edge"
    if {[dict size $side]} { append text " ([::zilk::deck::label $side])" }
    return $text
}

# Largest size of a variant's worst written figure against today's, or ""
proc ::study::miss {runs name} {
    if {![dict exists $runs $name]} { return "" }
    return [expr {abs([lindex [worst [dict get $runs $name pins] 5] 5])}]
}

# What the variants table shows, for the variants this study ran
proc ::study::findings {runs} {
    set text {}
    set steps [lmap name {steps300 steps200 settle1500 settle1000} {miss $runs $name}]
    if {[llength [lsearch -all -inline -not -exact $steps ""]] == 4} {
        lappend text [format "Fewer steps a window, or a shorter window, moved written figures by %.2f to %.2f %%." \
            [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps]]
    }
    set traps [lmap name {trap trap200 trap100 trap50} {miss $runs $name}]
    if {[llength [lsearch -all -inline -not -exact $traps ""]] == 4} {
        lappend text [format "Taking the charge by the trapezoid rule made it nearly independent of the step count: from\
            400 to 50 steps a window the worst figure stayed between %.3f and %.3f %% from today's. That offset is\
            meas integ's own, which applies Simpson's rules wherever neighbouring steps are equal, on today's\
            points. The bar is today's figure, so no trapezoid variant holds, and with coarser corners they missed\
            further." [tcl::mathfunc::min {*}$traps] [tcl::mathfunc::max {*}$traps]]
    }
    set corners {}
    foreach spacing {4 5 8 10 20 50 100} {
        foreach name [list corner$spacing c4corner$spacing] {
            set value [miss $runs $name]
            if {$value ne ""} { dict set corners $spacing $value; break }
        }
    }
    if {[dict size $corners] > 2} {
        set held [dict keys [dict filter $corners script {key value} {expr {$value <= 0.1}}]]
        set missed [dict keys [dict filter $corners script {key value} {expr {$value > 0.1}}]]
        lappend text "Coarser ramp corners cut the time points of every deck, but the figures move with where the\
            points fall rather than steadily with the spacing: corners every [join $held {, }] ps held, and every\
            [join $missed {, }] ps missed."
    }
    set lead [miss $runs lead100]
    if {$lead ne ""} {
        lappend text [format "A shorter lead only shifts the points, and it moved a figure by %.2f %%." $lead]
    }
    set options [lmap name {gear bypass} {miss $runs $name}]
    if {[llength [lsearch -all -inline -not -exact $options ""]] == 2} {
        lappend text [format "Gear integration and device bypass moved figures by %.2f and %.2f %%. Looser Newton\
            tolerances kept the figures within the bar but saved at most a few percent of the equation-iterations,\
            and saving only the ramp currents or the sparse solver in place of KLU gave the same figures at the\
            same cost." {*}$options]
    }
    if {![llength $text]} { return {} }
    return [list "" [join $text " "]]
}

proc ::study::write_doc {path saved} {
    set options [dict get $saved options]
    set bound [dict get $options -bound]
    set kits [dict get $saved kits]
    set runs [dict get $saved runs]
    set today [dict get $runs today decks]
    set lines {}
    lappend lines "Written by bench/pincap_cost.tcl on [dict get $saved date], on the tree of [dict get $saved tree],\
        with [dict get $options -jobs] ngspice workers."
    lappend lines "" "# CPU time of the capacitance decks" ""
    set base [dict get $saved today]
    set held [expr {[dict get $base split]
        ? "[dict get $base copies] copies in pin order"
        : "whole pins up to [dict get $base copies] copies ([dict get $base storage] for a flip-flop)"}]
    lappend lines "An input-capacitance deck holds one copy of the cell for each input pin and each vector of the\
        other inputs, $held, and ramps every copy's pin at once. Each ramp has a corner every\
        [picoseconds [dict get $base corner]] ps or less, and while the cell settles the step is at most the\
        window over [dict get $base steps]. [expr {[dict exists $options -baseline] && [dict size [dict get $options -baseline]]
            ? "These were the product's decks when the study began, and the tables call them today's decks."
            : "These are the product's decks, today's decks below."}] A three-state output's deck\
        holds one copy for each vector that leaves the output Z. Each ngspice run of this study went through the\
        job pool with a cache of its own. Its\
        CPU time is the user and system time of the ngspice process, which /usr/bin/time reads from the kernel,\
        and `rusage all` after the transient gives ngspice's own timers and counts. Other work shared the\
        machine, so the CPU time of one deck can vary by some percent between runs. Time points and iterations\
        are exact counts. Where the cache answered a deck, its record keeps the CPU time and counts of the run\
        that made it. The cache key covers the deck text, every model file it reaches and the ngspice version."
    lappend lines "" "Every variant is run on the [llength [dict get $saved cells]] cells of [join $kits { and }]. A written\
        figure is the rise or fall capacitance of an input pin, the mean over its side vectors, or of a\
        three-state output, the mean over its Z vectors. A variant holds when every such figure is within\
        $bound % of today's decks in the same study."

    # Build folders by their role, BASE and CUT, since their paths belong to
    # the machine that ran the study
    set places [dict create]
    if {[dict exists $saved liberty]} {
        lassign [dict get $saved liberty folders] first second
        dict set places $first BASE
        dict set places $second CUT
    }
    if {[dict exists $saved base] && ![dict exists $places [dict get $saved base folder]]} {
        dict set places [dict get $saved base folder] BASE
    }
    set labels [expr {[dict exists $saved options -labels] ? [dict get $saved options -labels] : {}}]

    if {[dict exists $saved base]} {
        set rows [dict get $saved base rows]
        lassign [worst_text $rows 5] where diff
        lappend lines "" [format "Today's decks in this study gave the written figures of the audit tables under %s\
            (pincap.csv and zcap.csv, %d figures at the six digits they keep) within %.4f %% (%s)." \
            [dict get $places [dict get $saved base folder]] [llength $rows] [expr {abs($diff)}] $where]
    }

    # Where the time goes
    lappend lines "" "## Where the time goes" ""
    lappend lines "| Kit | Decks | Copies | CPU (s) | Outside the analysis (s) | Reading the deck and models (s) | Subcircuit expansion (s) | Operating point (s) | Transient (s) | Device evaluation (s) | Factor and solve (s) | Time points | Iterations |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach kit $kits {
        set sums [kit_sums $today $kit]
        dict with sums {}
        lappend lines [format "| %s | %d | %d | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %d | %d |" $kit $decks \
            [expr {int($copies)}] $cpu [expr {$cpu - $zilk_analysis}] $zilk_netload $zilk_expand \
            [expr {$zilk_analysis - $zilk_tran}] $zilk_tran \
            $zilk_tranload [expr {$zilk_tranfactor + $zilk_transolve}] [expr {int($zilk_points)}] [expr {int($zilk_iterations)}]]
    }
    set all [kit_sums $today ""]
    set points [lmap deck $today {dict get $deck zilk_points}]
    lappend lines "" [format "Of the %.1f s of CPU time, %.0f %% is the transient, %.0f %% the operating point and\
        %.0f %% is spent outside ngspice's analysis time, nearly all of it expanding the subcircuits of the copies (%.1f s by ngspice's\
        own timer, which includes parsing). Reading the deck and its model files takes %.1f s over all decks,\
        because each deck includes only the model files its cell needs. Inside the transient, evaluating the\
        devices takes %.0f %%, and factoring and solving the matrix %.0f %%. Every deck takes %s time points,\
        whatever its cell, because the step is never cut by the truncation error: it is set by the\
        ramp corners and the largest step alone. A deck's cost is then its copies, the devices of each copy and\
        the Newton iterations of each point (%.2f a point over all decks)." \
        [dict get $all cpu] [share [dict get $all zilk_tran] [dict get $all cpu]] \
        [share [expr {[dict get $all zilk_analysis] - [dict get $all zilk_tran]}] [dict get $all cpu]] \
        [share [expr {[dict get $all cpu] - [dict get $all zilk_analysis]}] [dict get $all cpu]] \
        [dict get $all zilk_expand] [dict get $all zilk_netload] \
        [share [dict get $all zilk_tranload] [dict get $all zilk_tran]] \
        [share [expr {[dict get $all zilk_tranfactor] + [dict get $all zilk_transolve]}] [dict get $all zilk_tran]] \
        [expr {[tcl::mathfunc::min {*}$points] == [tcl::mathfunc::max {*}$points]
            ? "exactly [expr {int([lindex $points 0])}]"
            : "between [expr {int([tcl::mathfunc::min {*}$points])}] and [expr {int([tcl::mathfunc::max {*}$points])}]"}] \
        [expr {[dict get $all zilk_traniterations] / [dict get $all zilk_points]}]]
    lappend lines "" "| Deck | Copies | Equations | CPU (s) | Outside the analysis (s) | Transient (s) | Time points | Iterations | Rejected | CPU a copy (s) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach deck [lsort -command {apply {{a b} {string compare [dict get $a job] [dict get $b job]}}} $today] {
        dict with deck {}
        lappend lines [format "| %s | %d | %d | %.2f | %.2f | %.2f | %d | %d | %d | %.3f |" $job $copies \
            [expr {int($zilk_equations)}] $cpu [expr {$cpu - $zilk_analysis}] $zilk_tran [expr {int($zilk_points)}] \
            [expr {int($zilk_iterations)}] [expr {int($zilk_rejected)}] [expr {$cpu / $copies}]]
    }

    # Copies a deck
    set limits [lsort -integer -decreasing [lmap name [dict keys $runs] {
        expr {[regexp {^copies(\d+)$} $name -> limit] ? $limit : [continue]}}]]
    if {[llength $limits]} {
        lappend lines "" "## Copies a deck" ""
        lappend lines "Here every cell's copies are dealt out in the product's order, pins split across decks\
            where a limit falls inside one, and the limit holds for flip-flops too. Each deck is one more pool job,\
            so smaller decks also spread over the workers."
        set header "| Copies a deck |"
        set rule "|---|"
        foreach kit $kits {
            append header " $kit decks | $kit CPU (s) |"
            append rule "---|---|"
        }
        append header " Time points | Iterations | Equation-iterations (millions) | CPU a million (s) | Worst pin figure | Diff (%) |"
        append rule "---|---|---|---|---|---|"
        lappend lines "" $header $rule
        foreach limit $limits {
            set run [dict get $runs copies$limit]
            set line "| $limit |"
            foreach kit $kits {
                append line [format " %d | %.1f |" [count [dict get $run decks] $kit] [sum [dict get $run decks] cpu $kit]]
            }
            lassign [worst_text [dict get $run pins] 5] where diff
            set work [work [dict get $run decks]]
            append line [format " %d | %d | %.1f | %.2f | %s | %+.4f |" [expr {int([sum [dict get $run decks] zilk_points])}] \
                [expr {int([sum [dict get $run decks] zilk_iterations])}] [expr {$work / 1e6}] \
                [expr {[sum [dict get $run decks] cpu] / $work * 1e6}] $where $diff]
            lappend lines $line
        }
        lappend lines "" "An equation-iteration is one Newton iteration of one equation of a deck's matrix, summed\
            over the decks. It changes by a few percent at most with the deck size, so the CPU time a million\
            shows what the size of a deck costs."
        lappend lines "" "CPU time of each cell's decks:" ""
        lappend lines "| Cell | Copies |[join [lmap limit $limits {string cat " $limit a deck (s) "}] |] |"
        lappend lines "|---|---|[string repeat ---| [llength $limits]]"
        foreach cell [dict get $saved cells] {
            set copies [expr {int([sum [lmap deck $today {expr {[dict get $deck cell] eq $cell && [string match *.pincap* [dict get $deck job]] ? $deck : [continue]}}] copies])}]
            set line "| $cell | $copies |"
            foreach limit $limits {
                set mine [lmap deck [dict get $runs copies$limit decks] {expr {[dict get $deck cell] eq $cell ? $deck : [continue]}}]
                append line [format " %.2f |" [sum $mine cpu]]
            }
            lappend lines $line
        }
    }

    # Levers
    lappend lines "" "## Variants" ""
    lappend lines "Each variant changes today's decks as its row says and keeps the rest. The worst single vector is\
        one side vector's figure, given beside the bar but not part of it."
    set header "| Variant | Change |"
    set rule "|---|---|"
    foreach kit $kits {
        append header " $kit CPU (s) |"
        append rule "---|"
    }
    append header " Time points | Equation-iterations (millions) | Worst written figure | Diff (%) | Worst single vector | Diff (%) | Holds |"
    append rule "---|---|---|---|---|---|---|"
    lappend lines "" $header $rule
    dict for {name run} $runs {
        if {[regexp {^copies\d+$|@} $name]} continue
        set line "| $name | [describe $saved $name] |"
        foreach kit $kits {
            append line [format " %.1f |" [sum [dict get $run decks] cpu $kit]]
        }
        lassign [worst_text [dict get $run pins] 5] where diff
        set vector [worst [dict get $run vectors] 4]
        append line [format " %d | %.1f | %s | %+.4f | %s | %+.4f | %s |" [expr {int([sum [dict get $run decks] zilk_points])}] \
            [expr {[work [dict get $run decks]] / 1e6}] $where $diff \
            [vector_text $vector] \
            [expr {[llength $vector] ? [lindex $vector 4] : 0.0}] [expr {abs($diff) <= $bound ? "yes" : "no"}]]
        lappend lines $line
    }

    lappend lines {*}[findings $runs]

    # Side vectors
    lappend lines "" "## Side vectors" ""
    lappend lines "A pin figure from fewer side vectors changes what is written. These figures come from today's\
        single vectors, without another run: low keeps the vector with every other input low, high the one with\
        every other input high, ends both, and half every other vector in the product's order. The CPU time would\
        shrink about as the copies do."
    lappend lines "" "| Subset | Input copies | Worst written figure | Diff (%) |" "|---|---|---|---|"
    dict for {subset entry} [dict get $saved subsets] {
        lassign [worst_text [dict get $entry rows] 5] where diff
        lappend lines [format "| %s | %d of %d | %s | %+.2f |" $subset [dict get $entry kept] [dict get $entry total] $where $diff]
    }

    # Settling
    if {[dict exists $saved long]} {
        lappend lines "" "## Settling check" ""
        lappend lines "The settling check runs the decks again with twice the settling time and the same step count,\
            and no written figure may move by more than [::zilk::spec::get pincap_settle_pct] %."
        lappend lines "" "| Variant | CPU at twice the settling time (s) | Largest move | Move (%) |" "|---|---|---|---|"
        dict for {name entry} [dict get $saved long] {
            lassign [worst_text [dict get $entry moves] 5] where move
            lappend lines [format "| %s | %.1f | %s | %+.4f |" $name [sum [dict get $entry decks] cpu] $where $move]
        }
    }

    # Repeated runs
    set repeated [expr {[dict exists $options -repeat] ? [dict get $options -repeat] : {}}]
    set means [dict create]
    if {[llength $repeated]} {
        lappend lines "" "## Repeated runs" ""
        lappend lines "Runs made one after another drift with the load of the machine. These variants were run\
            twice more, in turn and then in the reverse order, each time as decks of their own that the cache\
            could not answer."
        set header "| Variant | Change |"
        set rule "|---|---|"
        foreach kit $kits {
            append header " $kit CPU, first and second (s) |"
            append rule "---|"
        }
        append header " Mean (s) | Against today |"
        append rule "---|---|"
        lappend lines "" $header $rule
        foreach name $repeated {
            set mean [expr {([sum [dict get $runs $name@t1 decks] cpu] + [sum [dict get $runs $name@t2 decks] cpu]) / 2.0}]
            dict set means $name $mean
        }
        foreach name $repeated {
            set line "| $name | [describe $saved $name] |"
            foreach kit $kits {
                append line [format " %.1f, %.1f |" [sum [dict get $runs $name@t1 decks] cpu $kit] \
                    [sum [dict get $runs $name@t2 decks] cpu $kit]]
            }
            set against [expr {[dict exists $means today] ? [format "%+.0f %%" [expr {100.0 * ([dict get $means $name] - [dict get $means today]) / [dict get $means today]}]] : ""}]
            append line [format " %.1f | %s |" [dict get $means $name] $against]
            lappend lines $line
        }
        if {"today" in $repeated} {
            set first [sum [dict get $runs today@t1 decks] cpu]
            set second [sum [dict get $runs today@t2 decks] cpu]
            lappend lines "" [format "Today's decks took %.1f and %.1f s in the two rounds, which shows the size of the\
                drift." $first $second]
        }
    }

    # The cut and the second simulation
    if {[dict exists $saved chosen] && [dict get $saved chosen] ne ""} {
        set name [dict get $saved chosen]
        set run [dict get $runs $name]
        lappend lines "" "## The cut" ""
        if {[dict exists $means $name] && [dict exists $means today]} {
            set before [dict get $means today]
            set after [dict get $means $name]
            set how "in the mean of the repeated runs"
        } else {
            set before [sum $today cpu]
            set after [sum [dict get $run decks] cpu]
            set how "in this study"
        }
        lassign [worst_text [dict get $run pins] 5] where diff
        set decks [llength [dict get $run decks]]
        set moves ""
        if {[dict exists $saved long $name]} {
            lassign [worst_text [dict get $saved long $name moves] 5] moved move
            set moves [format " At twice the settling time no written figure moved by more than %.2f %% (%s)." [expr {abs($move)}] $moved]
        }
        lappend lines [format "The product now builds the decks of %s (%s), %d decks in place of %d. %s they took\
            %.1f s of CPU time against %.1f s for today's decks (%.0f %% less), and the written figure furthest from\
            today's was %s, %+.4f %%.%s" $name [describe $saved $name] $decks [llength $today] \
            [string totitle $how] $after $before [expr {100.0 * ($before - $after) / $before}] $where $diff $moves]
        if {[dict exists $options -reason] && [dict get $options -reason] ne ""} {
            lappend lines "" [dict get $options -reason]
        }
    }
    if {[dict exists $saved liberty]} {
        set entry [dict get $saved liberty]
        lassign [dict get $entry folders] first second
        set first [dict get $places $first]
        set second [dict get $places $second]
        if {[llength $labels] == 2} {
            lassign $labels first_label second_label
            set first "$first ($first_label)"
            set second "$second ($second_label)"
        }
        set rows [dict get $entry rows]
        lassign [worst_text $rows 6] - diff
        set row [worst $rows 6]
        lappend lines "" "## Second simulation" ""
        lappend lines [format "On %s we compared every pin capacitance written to the whole library of each kit\
            (%d values, rise, fall and their mean, of input pins and three-state outputs) in %s with the ones in\
            %s. The furthest was %s %s %s %s, %+.4f %%, and %s by more than %s %%." \
            [dict get $entry date] [llength $rows] $second $first [lindex $row 0] [lindex $row 1] [lindex $row 2] \
            [lindex $row 3] [lindex $row 6] [apply {{count} {expr {$count ? "$count values differ" : "no value differs"}}} \
            [llength [lmap r $rows {expr {abs([lindex $r 6]) > $bound ? 1 : [continue]}}]]] $bound]
    }

    # How to run it again
    set given {}
    foreach flag {-baseline -variants -growth -settle -repeat -base -compare -chosen -jobs} {
        if {![dict exists $options $flag]} continue
        set value [dict get $options $flag]
        if {$value eq "" || ($flag eq "-jobs" && $value == 3) || ($flag eq "-growth" && $value eq {32 16 8 4 2 1})} continue
        if {$flag in {-base -compare}} {
            set value [lmap folder $value {expr {[dict exists $places $folder] ? [dict get $places $folder] : $folder}}]
        }
        lappend given $flag [list $value]
    }
    lappend lines "" "## Running the study" ""
    lappend lines "The tables come from `tclsh bench/pincap_cost.tcl [join $given]`, with every built-in variant.\
        Its runs and its cache are under build/study-pincap-cost, and `-from build/study-pincap-cost/results.tcl\
        -doc doc/pincap-cost.md` writes this document again without ngspice."
    if {[dict size $places]} {
        lappend lines "" "BASE and CUT stand for the build folders that were compared[expr {[llength $labels] == 2 ? ", [lindex $labels 0] and [lindex $labels 1]" : ""}]."
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::study::main $argv} message details]} {
        puts stderr "pincap_cost: $message"
        if {[lindex [dict get $details -errorcode] 0] ne "STUDY"} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
}
