package require Tcl 8.6
package require zilk::spec
package require zilk::kits
package require zilk::lef
package require zilk::cache
package require zilk::pool
package provide zilk::rcx 1.0

namespace eval ::zilk::rcx {
    variable command {openroad -exit -no_init -no_splash}
    variable source [file normalize [info script]]

    # OpenROAD exits 0 after a warning, and a net that starts at no pin
    # (RCX-0114) is only a warning, so every warning line fails the run as
    # an error line does
    variable patterns {{^\[ERROR} {^\[WARNING} {^Error} {^Warning}}

    # Wires of each layer, in DEF order
    variable roles {lone left victim right}

    # Manufacturing grid of both kits
    variable grid_um 0.005

    # A rules row matches a spacing within this distance, and the two
    # couplings of the victim must agree within this share
    variable match_um 1e-6
    variable balance_share 1e-3

    # SPEF unit names and their size
    variable units {
        *C_UNIT {PF 1e-12 FF 1e-15}
        *R_UNIT {OHM 1.0 KOHM 1e3}
        *T_UNIT {NS 1e-9 PS 1e-12}
        *L_UNIT {HENRY 1.0 MH 1e-3 UH 1e-6}
    }
}

# Rules

# Rows of the table Metal INDEX OVER 0 of an OpenRCX rules file, each as a
# dict of dist_um, cc_f_per_um, fringe_f_per_um and res_ohm_per_um. The file
# gives pF/um and kohm/um. WIDTH is the layer's, which the table must be for.
proc ::zilk::rcx::rules {file index width} {
    variable match_um
    if {![file isfile $file] || ![file readable $file]} {
        error "$file: cannot read the OpenRCX rules" {} {ZILK RCX RULES}
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel

    # Table
    set title "Metal $index OVER 0"
    set start 0
    set number 0
    foreach line $lines {
        incr number
        if {[join [regexp -all -inline {\S+} $line]] ne $title} continue
        if {$start} {
            error "$file:$number: second table $title, the first on line $start" {} {ZILK RCX RULES}
        }
        set start $number
    }
    if {!$start} {
        error "$file: no table $title" {} {ZILK RCX RULES}
    }

    # Header
    set number [expr {$start + 1}]
    set header [string trim [lindex $lines $start]]
    if {![regexp {^DIST\s+count\s+([0-9]+)\s+width\s+(\S+)$} $header -> count given]
            || ![::zilk::cache::is_number $given]} {
        error "$file:$number: garbled header \"$header\" of $title" {} {ZILK RCX RULES}
    }
    if {abs($given - $width) > $match_um} {
        error "$file:$number: $title is for a width of $given um, not the layer's $width um" {} {ZILK RCX RULES}
    }

    # Rows up to END DIST
    set rows {}
    while 1 {
        incr number
        if {$number > [llength $lines]} {
            error "$file:$start: $title has no END DIST" {} {ZILK RCX RULES}
        }
        set line [string trim [lindex $lines [expr {$number - 1}]]]
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[join $words] eq "END DIST"} break
        set garbled [expr {[llength $words] != 4}]
        foreach word $words {
            if {![::zilk::cache::is_number $word] || $word < 0} { set garbled 1 }
        }
        if {$garbled} {
            error "$file:$number: garbled row \"$line\" of $title" {} {ZILK RCX RULES}
        }
        lassign $words dist cc fringe res
        if {[llength $rows] && $dist <= [dict get [lindex $rows end] dist_um]} {
            error "$file:$number: distance $dist of $title is not above the row before" {} {ZILK RCX RULES}
        }
        lappend rows [dict create dist_um [expr {double($dist)}] cc_f_per_um [expr {$cc * 1e-12}] \
            fringe_f_per_um [expr {$fringe * 1e-12}] res_ohm_per_um [expr {$res * 1e3}]]
    }
    if {[llength $rows] != $count} {
        error "$file:$number: $title gives DIST count $count but holds [llength $rows] rows" {} {ZILK RCX RULES}
    }
    if {!$count} {
        error "$file:$start: $title holds no rows" {} {ZILK RCX RULES}
    }
    return $rows
}

# The row at SPACING (um)
proc ::zilk::rcx::row {rows spacing} {
    variable match_um
    foreach row $rows {
        if {abs([dict get $row dist_um] - $spacing) <= $match_um} {
            return $row
        }
    }
    set distances [lmap row $rows {dict get $row dist_um}]
    error "no row at $spacing um, only at [join $distances {, }]" {} {ZILK RCX RULES}
}

# The no-neighbour row: the one at the largest distance, which must have
# no coupling
proc ::zilk::rcx::lone_row {rows} {
    set row [lindex $rows end]
    if {![llength $rows] || [dict get $row cc_f_per_um] != 0} {
        error "no row without coupling at the largest distance" {} {ZILK RCX RULES}
    }
    return $row
}

# The rules' Cg, Cc and lone C of a layer from the row at its spacing (NEAR)
# and the no-neighbour row (FAR), read two ways. In the edge reading a row
# holds one edge of the wire, so the wire's ground is twice the fringe; in
# the wire reading it holds the whole wire.
proc ::zilk::rcx::readings {near far} {
    set fringe [dict get $near fringe_f_per_um]
    set coupling [dict get $near cc_f_per_um]
    set open [dict get $far fringe_f_per_um]
    return [dict create \
        edge [dict create cg_f_per_um [expr {2 * $fringe}] cc_f_per_um $coupling lone_f_per_um [expr {2 * $open}]] \
        wire [dict create cg_f_per_um $fringe cc_f_per_um $coupling lone_f_per_um $open]]
}

# The lone wire must stand beyond every distance of the layer's table
proc ::zilk::rcx::check_lone {name rows lone} {
    set largest [dict get [lindex $rows end] dist_um]
    if {$lone <= $largest} {
        error "layer $name: a lone wire $lone um away is not beyond the rules' largest distance of $largest um" {} {ZILK RCX}
    }
}

# DEF

# Micrometres to database units, which must come out whole
proc ::zilk::rcx::Units {value database what} {
    set units [expr {$value * $database}]
    set whole [expr {round($units)}]
    if {abs($units - $whole) > 1e-6} {
        error "$what of $value um is no whole number of database units ($database a um)" {} {ZILK RCX DEF}
    }
    return $whole
}

proc ::zilk::rcx::OnGrid {units grid what} {
    if {$units % $grid} {
        error "$what is off the manufacturing grid" {} {ZILK RCX DEF}
    }
    return $units
}

# DEF text of the extraction. Each routing layer of LAYERS (dicts of
# ::zilk::lef::layers) gets a lone wire and three parallel ones, nets
# LAYER_lone, LAYER_left, LAYER_victim and LAYER_right, at its width and
# spacing, LENGTH um long along its direction, the lone wire LONE um from
# the nearest of the three. DATABASE is the LEF's units a micrometre.
proc ::zilk::rcx::def {layers database length lone} {
    variable grid_um
    variable roles
    if {![regexp {^[1-9][0-9]*$} $database]} {
        error "database units \"$database\" are not a positive whole number" {} {ZILK RCX DEF}
    }
    if {![llength $layers]} {
        error "no layers to lay out" {} {ZILK RCX DEF}
    }
    set grid [Units $grid_um $database "manufacturing grid"]
    foreach {what value} [list "wire length" $length "lone distance" $lone] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$what \"$value\" is not above zero" {} {ZILK RCX DEF}
        }
    }
    set long [OnGrid [Units $length $database "wire length"] $grid "wire length $length um"]
    set apart [OnGrid [Units $lone $database "lone distance"] $grid "lone distance $lone um"]

    # Regions stand a wire length and a lone distance apart, beyond the
    # reach of any table of the rules
    set gap [expr {$long + $apart}]

    set pins {}
    set nets {}
    set origin 0
    set top 0
    foreach layer $layers {
        set name [dict get $layer layer]
        foreach key {width_um spacing_um direction} {
            if {![dict exists $layer $key] || [dict get $layer $key] eq ""} {
                error "layer $name has no $key" {} {ZILK RCX DEF}
            }
        }
        set direction [dict get $layer direction]
        if {$direction ni {HORIZONTAL VERTICAL}} {
            error "layer $name has direction \"$direction\", not HORIZONTAL or VERTICAL" {} {ZILK RCX DEF}
        }
        set width [Units [dict get $layer width_um] $database "width of $name"]
        if {$width % (2 * $grid)} {
            error "width of $name is not an even count of grid steps, so its centre line would be off the grid" {} {ZILK RCX DEF}
        }
        set half [expr {$width / 2}]
        set spacing [OnGrid [Units [dict get $layer spacing_um] $database "spacing of $name"] $grid "spacing of $name"]

        # Lower edges across the run: the lone wire, then the three
        set edges [list 0 [expr {$width + $apart}]]
        lappend edges [expr {[lindex $edges end] + $width + $spacing}]
        lappend edges [expr {[lindex $edges end] + $width + $spacing}]
        set across [expr {[lindex $edges end] + $width}]

        # A wire of the NETS section takes its layer's WIDTH from the LEF,
        # so the width here only places the wires. Each net starts at a pin
        # of its own, because OpenRCX warns of a net that starts at none
        # (RCX-0114).
        foreach role $roles edge $edges {
            set net ${name}_$role
            set centre [expr {$edge + $half}]
            if {$direction eq "HORIZONTAL"} {
                set start [list $origin $centre]
                set path "( $origin $centre 0 ) ( [expr {$origin + $long}] * 0 )"
                set shape "( 0 -$half ) ( $width $half )"
            } else {
                set start [list [expr {$origin + $centre}] 0]
                set path "( [expr {$origin + $centre}] 0 0 ) ( * $long 0 )"
                set shape "( -$half 0 ) ( $half $width )"
            }
            lappend pins "- $net + NET $net + DIRECTION INPUT + USE SIGNAL" \
                "  + LAYER $name $shape" \
                "  + FIXED ( [join $start] ) N ;"
            lappend nets "- $net ( PIN $net )" \
                "  + ROUTED $name $path ;"
        }

        if {$direction eq "HORIZONTAL"} {
            set extent $long
            set top [expr {max($top, $across)}]
        } else {
            set extent $across
            set top [expr {max($top, $long)}]
        }
        set origin [expr {$origin + $extent + $gap}]
    }
    set right [expr {$origin - $gap}]
    set count [expr {[llength $layers] * [llength $roles]}]

    set lines [list "VERSION 5.8 ;" "DIVIDERCHAR \"/\" ;" "BUSBITCHARS \"\[\]\" ;" "DESIGN zilk_rcx ;" \
        "UNITS DISTANCE MICRONS $database ;" "DIEAREA ( 0 0 ) ( $right $top ) ;" "" \
        "PINS $count ;" {*}$pins "END PINS" "" \
        "NETS $count ;" {*}$nets "END NETS" "" "END DESIGN"]
    return [join $lines \n]\n
}

# SPEF

# Nets of a SPEF as OpenROAD writes it, each as a dict of ground (F),
# resistance (ohm) and coupling (F to each other net). Every line must be
# placed, and every coupling must appear alike in both of its nets.
proc ::zilk::rcx::read_spef {path} {
    variable units
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no SPEF" {} {ZILK RCX SPEF}
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[string trim [join $lines ""]] eq ""} {
        error "$path: empty SPEF" {} {ZILK RCX SPEF}
    }

    set scale [dict create]
    set delimiter :
    set map [dict create]
    set ports {}
    set nets [dict create]
    set section start
    set net ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [lindex $words 0]
        set where "$path:$number"

        # Section lines
        set next ""
        switch -- $first {
            *SPEF { set next [Step $where $section start header] }
            *DESIGN - *DATE - *VENDOR - *PROGRAM - *VERSION - *DESIGN_FLOW - *DIVIDER - *BUS_DELIMITER {
                set next [Step $where $section header header]
            }
            *DELIMITER {
                set next [Step $where $section header header]
                if {[llength $words] != 2 || [string length [lindex $words 1]] != 1} {
                    error "$where: garbled *DELIMITER" {} {ZILK RCX SPEF}
                }
                set delimiter [lindex $words 1]
            }
            *T_UNIT - *C_UNIT - *R_UNIT - *L_UNIT {
                set next [Step $where $section header header]
                lassign $words -> count name
                set sizes [dict get $units $first]
                if {[llength $words] != 3 || ![::zilk::cache::is_number $count] || $count <= 0
                        || ![dict exists $sizes $name]} {
                    error "$where: garbled or unknown unit \"[string trim $line]\"" {} {ZILK RCX SPEF}
                }
                dict set scale $first [expr {$count * [dict get $sizes $name]}]
            }
            *NAME_MAP { set next [Step $where $section header map] }
            *PORTS { set next [Step $where $section {header map} ports] }
            *D_NET {
                set next [Step $where $section {header map ports between} dnet]
                foreach unit {*C_UNIT *R_UNIT} {
                    if {![dict exists $scale $unit]} {
                        error "$where: *D_NET before any $unit" {} {ZILK RCX SPEF}
                    }
                }
                lassign $words -> net total
                if {[llength $words] != 3 || ![::zilk::cache::is_number $total]} {
                    error "$where: garbled *D_NET \"[string trim $line]\"" {} {ZILK RCX SPEF}
                }
                set net [Expand $net $map $where]
                if {[dict exists $nets $net]} {
                    error "$where: second *D_NET of $net" {} {ZILK RCX SPEF}
                }
                dict set nets $net [dict create line $number total [expr {$total * [dict get $scale *C_UNIT]}] \
                    conn {} cap {} res {}]
            }
            *CONN { set next [Step $where $section dnet conn] }
            *CAP { set next [Step $where $section conn cap] }
            *RES { set next [Step $where $section cap res] }
            *END {
                set next [Step $where $section {cap res} between]
                set net ""
            }
        }
        if {$next ne ""} {
            set section $next
            continue
        }

        # Lines within a section
        switch -- $section {
            map {
                if {[llength $words] != 2 || ![regexp {^\*[0-9]+$} $first] || [dict exists $map $first]} {
                    error "$where: cannot place \"[string trim $line]\" in *NAME_MAP" {} {ZILK RCX SPEF}
                }
                dict set map $first [lindex $words 1]
            }
            ports {
                if {[llength $words] != 2 || [lindex $words 1] ni {I O B}} {
                    error "$where: cannot place \"[string trim $line]\" in *PORTS" {} {ZILK RCX SPEF}
                }
                lappend ports [Expand $first $map $where]
            }
            conn {
                if {$first ni {*P *I} || [llength $words] < 3 || [lindex $words 2] ni {I O B}} {
                    error "$where: cannot place \"[string trim $line]\" in *CONN of $net" {} {ZILK RCX SPEF}
                }
                set record [dict get $nets $net]
                dict lappend record conn [list $first [Expand [lindex $words 1] $map $where] $number]
                dict set nets $net $record
            }
            cap - res {
                # A capacitor to ground names one node and a coupling
                # capacitor two, and a resistor always two
                if {$section eq "cap"} {
                    set sizes {3 4}
                    set unit *C_UNIT
                } else {
                    set sizes {4}
                    set unit *R_UNIT
                }
                if {[llength $words] ni $sizes || ![regexp {^[0-9]+$} $first]
                        || ![::zilk::cache::is_number [lindex $words end]]} {
                    error "$where: cannot place \"[string trim $line]\" in *[string toupper $section] of $net" {} {ZILK RCX SPEF}
                }
                set nodes [lmap node [lrange $words 1 end-1] {Expand $node $map $where}]
                set value [expr {[lindex $words end] * [dict get $scale $unit]}]
                set record [dict get $nets $net]
                dict lappend record $section [list $number $nodes $value]
                dict set nets $net $record
            }
            default {
                error "$where: cannot place \"[string trim $line]\"" {} {ZILK RCX SPEF}
            }
        }
    }
    if {$net ne ""} {
        error "$path: *D_NET $net has no *END" {} {ZILK RCX SPEF}
    }
    if {![dict size $nets]} {
        error "$path: no *D_NET" {} {ZILK RCX SPEF}
    }

    # Ports and pins of each net
    set owners [dict create]
    dict for {name record} $nets {
        foreach entry [dict get $record conn] {
            lassign $entry kind pin at
            if {[dict exists $owners $pin]} {
                error "$path:$at: $pin is in *CONN of [dict get $owners $pin] and of $name" {} {ZILK RCX SPEF}
            }
            if {$kind eq "*P" && $pin ni $ports} {
                error "$path:$at: port $pin of $name is not in *PORTS" {} {ZILK RCX SPEF}
            }
            dict set owners $pin $name
        }
    }

    # Sums of each net
    set sums [dict create]
    dict for {name record} $nets {
        set ground 0.0
        set resistance 0.0
        set coupling [dict create]
        foreach entry [dict get $record cap] {
            lassign $entry at nodes value
            set places [lmap node $nodes {Owner $node $nets $owners $delimiter}]
            if {[llength $nodes] == 1 && [lindex $places 0] eq $name} {
                set ground [expr {$ground + $value}]
                continue
            }
            lassign $places a b
            if {[llength $nodes] == 2 && "" ni $places && $a ne $b && $name in $places} {
                set far [expr {$a eq $name ? $b : $a}]
                dict set coupling $far [expr {([dict exists $coupling $far] ? [dict get $coupling $far] : 0.0) + $value}]
                continue
            }
            error "$path:$at: cannot place the capacitor between [join $nodes { and }] in $name" {} {ZILK RCX SPEF}
        }
        foreach entry [dict get $record res] {
            lassign $entry at nodes value
            foreach node $nodes {
                if {[Owner $node $nets $owners $delimiter] ne $name} {
                    error "$path:$at: cannot place the resistor between [join $nodes { and }] in $name" {} {ZILK RCX SPEF}
                }
            }
            set resistance [expr {$resistance + $value}]
        }

        # The *D_NET total is printed to six digits
        set total [expr {$ground + [tcl::mathop::+ 0.0 {*}[dict values $coupling]]}]
        set given [dict get $record total]
        if {abs($total - $given) > 1e-4 * max(abs($total), abs($given))} {
            error "$path:[dict get $record line]: *D_NET $name gives a total of $given F but its capacitors add up to $total F" {} {ZILK RCX SPEF}
        }
        dict set sums $name [dict create ground $ground resistance $resistance coupling $coupling]
    }

    # Each coupling seen from both of its nets
    dict for {name record} $sums {
        dict for {far value} [dict get $record coupling] {
            set back [dict get $sums $far coupling]
            set other [expr {[dict exists $back $name] ? [dict get $back $name] : 0.0}]
            if {abs($value - $other) > 1e-9 * max(abs($value), abs($other))} {
                error "$path: coupling of $name to $far is $value F, but $other F seen from $far" {} {ZILK RCX SPEF}
            }
        }
    }
    return $sums
}

# The next section, when the present one may lead to it
proc ::zilk::rcx::Step {where section from to} {
    if {$section ni $from} {
        error "$where: cannot place this line after the $section section" {} {ZILK RCX SPEF}
    }
    return $to
}

# A name with its *N name-map index replaced
proc ::zilk::rcx::Expand {name map where} {
    if {[regexp {^(\*[0-9]+)(.*)$} $name -> index rest]} {
        if {![dict exists $map $index]} {
            error "$where: $index is not in *NAME_MAP" {} {ZILK RCX SPEF}
        }
        return [dict get $map $index]$rest
    }
    return $name
}

# The net of a node: a port or pin in some *CONN, or NET followed by the
# delimiter and a node number. Empty when it has none.
proc ::zilk::rcx::Owner {node nets owners delimiter} {
    if {[dict exists $owners $node]} {
        return [dict get $owners $node]
    }
    set cut [string last $delimiter $node]
    if {$cut > 0} {
        set net [string range $node 0 [expr {$cut - 1}]]
        if {[dict exists $nets $net]} {
            return $net
        }
    }
    return ""
}

# Extraction

# Result names of an extraction, for each net of each layer: its ground
# capacitance, its resistance, its coupling to each other net of its layer
# and to every other layer's nets together
proc ::zilk::rcx::expects {names} {
    variable roles
    set keys {}
    foreach name $names {
        set key [string tolower $name]
        if {$key in $keys} {
            error "layers [join $names {, }] are not distinct in lower case" {} {ZILK RCX}
        }
        lappend keys $key
    }

    set expects {}
    foreach key $keys {
        foreach role $roles {
            lappend expects ${key}_${role}_ground ${key}_${role}_resistance ${key}_${role}_elsewhere
            foreach other $roles {
                if {$other ne $role} {
                    lappend expects ${key}_${role}_to_$other
                }
            }
        }
    }
    return $expects
}

# Results of the pool job from extract.spef in FOLDER, for the layers NAMES
proc ::zilk::rcx::collect {names folder} {
    variable roles
    set path [file join $folder extract.spef]
    set nets [read_spef $path]

    set owners [dict create]
    foreach name $names {
        foreach role $roles {
            dict set owners ${name}_$role [list $name $role]
        }
    }
    foreach net [dict keys $nets] {
        if {![dict exists $owners $net]} {
            error "$path: net $net is not in the design" {} {ZILK RCX SPEF}
        }
    }

    set results [dict create]
    dict for {net owner} $owners {
        lassign $owner name role
        if {![dict exists $nets $net]} {
            error "$path: no net $net" {} {ZILK RCX SPEF}
        }
        set record [dict get $nets $net]
        set prefix [string tolower $name]_$role
        dict set results ${prefix}_ground [dict get $record ground]
        dict set results ${prefix}_resistance [dict get $record resistance]
        foreach other $roles {
            if {$other ne $role} {
                dict set results ${prefix}_to_$other 0.0
            }
        }
        set elsewhere 0.0
        dict for {far value} [dict get $record coupling] {
            lassign [dict get $owners $far] far_name far_role
            if {$far_name eq $name} {
                dict set results ${prefix}_to_$far_role $value
            } else {
                set elsewhere [expr {$elsewhere + $value}]
            }
        }
        dict set results ${prefix}_elsewhere $elsewhere
    }
    return $results
}

# The pool job of one extraction of the layers NAMES: OpenROAD reads the tech
# LEF and the DEF text, extracts with the rules and writes extract.spef
proc ::zilk::rcx::job {jobname techlef rules text names} {
    variable command
    variable patterns
    variable source

    # The default threshold of 0.1 fF grounds every smaller coupling
    # capacitor, so it is set to 0
    set deck [join [list \
        [list read_lef $techlef] \
        [list read_def design.def] \
        [list extract_parasitics -ext_model_file $rules -coupling_threshold 0] \
        [list write_spef extract.spef]] \n]\n

    # The results are our reader's sums, so its own file enters the key
    set version [::zilk::cache::tool_version [list [lindex $command 0] -version]]
    set tool [dict create command $command version $version script extract.tcl \
        inputs [dict create design.def $text] files [list $rules $techlef $source] \
        patterns $patterns collect [list [namespace current]::collect $names]]
    return [dict create name $jobname deck $deck expects [expects $names] tool $tool]
}

# Figures of one layer from the results of an extraction of wires LENGTH um
# long, against the rules' rows NEAR (at the layer's spacing) and FAR (no
# neighbour). A reading is supported when its Cg, Cc and lone C are each
# within PCT of the extraction.
proc ::zilk::rcx::figures {name results length near far pct} {
    variable balance_share
    set key [string tolower $name]
    foreach result [expects [list $name]] {
        if {![dict exists $results $result]} {
            error "layer $name: the extraction gave no $result" {} {ZILK RCX}
        }
    }

    # Couplings
    set lone_coupling 0.0
    foreach what {to_left to_victim to_right elsewhere} {
        set lone_coupling [expr {$lone_coupling + [dict get $results ${key}_lone_$what]}]
    }
    if {$lone_coupling != 0} {
        error "layer $name: the lone wire couples [Femto $lone_coupling] fF to other wires" {} {ZILK RCX}
    }
    foreach role {left victim right} {
        set elsewhere [dict get $results ${key}_${role}_elsewhere]
        if {$elsewhere != 0} {
            error "layer $name: its $role wire couples [Femto $elsewhere] fF to another layer's wires" {} {ZILK RCX}
        }
    }
    set left [dict get $results ${key}_victim_to_left]
    set right [dict get $results ${key}_victim_to_right]
    set folded [expr {$left == 0 && $right == 0}]
    if {!$folded && abs($left - $right) > $balance_share * max(abs($left), abs($right))} {
        error "layer $name: the victim couples [Femto $left] fF to its left and [Femto $right] fF to its right neighbour, more than [expr {100 * $balance_share}] % apart" {} {ZILK RCX}
    }

    # Per micrometre
    set victim [expr {[dict get $results ${key}_victim_ground] / $length}]
    set lone [expr {[dict get $results ${key}_lone_ground] / $length}]
    set figures [dict create \
        cg_f_per_um $victim \
        cc_f_per_um [expr {($left + $right) / 2.0 / $length}] \
        lone_f_per_um $lone \
        r_ohm_per_um [expr {[dict get $results ${key}_lone_resistance] / $length}] \
        left_f_per_um [expr {$left / $length}] \
        right_f_per_um [expr {$right / $length}] \
        folded $folded \
        spacing_um [dict get $near dist_um]]

    # With no coupling the neighbours still lift the victim's ground, and
    # half that rise over the lone wire stands for each coupling. The rules'
    # readings are folded the same way, so that like is set against like.
    set readings [readings $near $far]
    if {$folded} {
        dict set figures cg_f_per_um $lone
        dict set figures cc_f_per_um [expr {($victim - $lone) / 2.0}]
        foreach reading {edge wire} {
            set ground [dict get $readings $reading cg_f_per_um]
            set open [dict get $readings $reading lone_f_per_um]
            dict set readings $reading cg_f_per_um $open
            dict set readings $reading cc_f_per_um [expr {($ground - $open) / 2.0}]
        }
    }
    foreach what {cg cc lone} {
        if {[dict get $figures ${what}_f_per_um] <= 0} {
            error "layer $name: extracted $what of [Femto [dict get $figures ${what}_f_per_um]] fF/um is not above zero" {} {ZILK RCX}
        }
    }

    # Errors of each reading, and the one the extraction supports. The two
    # readings lie a factor of 2 apart on Cg, so at most one is within PCT.
    set supported none
    foreach reading {edge wire} {
        set worst 0.0
        foreach what {cg cc lone} {
            set rules [dict get $readings $reading ${what}_f_per_um]
            set extracted [dict get $figures ${what}_f_per_um]
            set deviation [expr {100.0 * ($rules - $extracted) / $extracted}]
            dict set readings $reading ${what}_pct $deviation
            set worst [expr {max($worst, abs($deviation))}]
        }
        if {$worst <= $pct} {
            set supported $reading
        }
    }
    return [dict merge $figures $readings [dict create reading $supported]]
}

proc ::zilk::rcx::Femto {farads} {
    return [format %.6g [expr {$farads * 1e15}]]
}

# Ground and coupling capacitance of each layer of LAYERS (dicts of
# ::zilk::lef::layers of the kit's tech LEF) from one OpenRCX extraction,
# against the kit's rules. Returns a dict of figures for each layer name.
proc ::zilk::rcx::extract {kit layers} {
    set rules [::zilk::kits::rcx_rules $kit]
    set techlef [dict get $kit techlef]
    set routing [lmap layer [::zilk::lef::layers $techlef] {dict get $layer layer}]
    set database [::zilk::lef::database $techlef]
    set length [::zilk::spec::get rcx_length_um]
    set lone [::zilk::spec::get rcx_lone_um]
    set pct [::zilk::spec::get rcx_rules_pct]
    if {![llength $layers]} {
        error "no layers to extract" {} {ZILK RCX}
    }
    set names [lmap layer $layers {dict get $layer layer}]

    # Result names, which must stay distinct in lower case
    expects $names

    # Rows of each layer: its table is Metal N OVER 0, N being its place
    # among the routing layers
    set rows [dict create]
    foreach layer $layers {
        set name [dict get $layer layer]
        set index [expr {[lsearch -exact $routing $name] + 1}]
        if {!$index} {
            error "layer $name is not a routing layer of $techlef" {} {ZILK RCX}
        }
        set table [rules $rules $index [dict get $layer width_um]]
        if {[dict get $layer spacing_um] eq ""} {
            error "layer $name has no spacing in $techlef" {} {ZILK RCX}
        }
        if {[catch {list [row $table [dict get $layer spacing_um]] [lone_row $table]} pair]} {
            error "$rules: Metal $index OVER 0 of layer $name: $pair" {} {ZILK RCX RULES}
        }
        check_lone $name $table $lone
        dict set rows $name $pair
    }

    # DEF
    set text [def $layers $database $length $lone]
    set folder [file join [::zilk::kits::build_dir $kit] rcx]
    file mkdir $folder
    set channel [open [file join $folder design.def] w]
    puts -nonewline $channel $text
    close $channel

    # Extraction
    set jobname [dict get $kit name].rcx
    set results [dict get [::zilk::pool::run [list [job $jobname $techlef $rules $text $names]]] $jobname]

    set figures [dict create]
    foreach name $names {
        lassign [dict get $rows $name] near far
        dict set figures $name [figures $name $results $length $near $far $pct]
    }
    return $figures
}
