# Liberty reader for the library header and single cells, and a writer

package require Tcl 8.6
package provide zilk::liberty 1.0

namespace eval ::zilk::liberty {
    namespace export read_header read_cells cell_names write write_library si unit_scale \
        leakage_in_unit cap_in_unit table_si

    # One match per token. Comments and backslash-newline continuations are
    # matched so they can be dropped. The short forms of a comment and a
    # string only win when the full form cannot match, which marks them as
    # unterminated.
    variable TokenPattern [join {
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {/\*}
        {"(?:[^"\\\n]|\\\r?\n|\\.)*"}
        {"[^"\n]*}
        {\\\r?\n}
        {(?:[^\s(){}:;,"/\\]|/(?!\*))+}
        {[(){}:;,]}
        {\S}
    } |]

    variable Exponent {f -15 p -12 n -9 u -6 m -3 {} 0 k 3}
    variable Symbol {time s voltage V current A leakage_power W resistance ohm}

    variable UnitNames {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit}
    variable Thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable NomNames {nom_process nom_temperature nom_voltage}

    # Table kinds of a timing group that are read and written, in the
    # order they are written
    variable TableKinds {cell_rise rise_transition cell_fall fall_transition}

    # Template variables and the quantity each one indexes. A
    # normalized_voltage index is a share of the supply and has no unit.
    variable Variables {
        input_net_transition time
        related_pin_transition time
        constrained_pin_transition time
        total_output_net_capacitance capacitance
        normalized_voltage {}
    }

    # A number of a table as Liberty writes it. Tcl alone would also take
    # hex, Inf and NaN.
    variable Decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Statements that belong inside a cell; one of them at library level
    # after a cell means a brace closed that cell too early.
    variable CellBody {
        pin pg_pin bus bundle leakage_power ff latch statetable test_cell
        area cell_footprint cell_leakage_power timing internal_power
    }

    # Characters tokenized since the package was loaded
    variable Scanned 0

    # Parser state for the text being parsed
    variable File ""
    variable Tokens {}
    variable Index 0
    variable Count 0
    variable Newlines {}
    variable BaseLine 1
    variable RegionEnd 0
    variable AtEnd 1
    variable FullText ""
    variable FullOffset 0
    variable Open {}
}

# Units

proc ::zilk::liberty::unit_scale {quantity text} {
    variable Exponent
    variable Symbol

    if {$quantity eq "capacitance"} {
        if {[llength $text] != 2} {
            error "bad capacitive_load_unit \"$text\": expected a multiplier and ff or pf" {} \
                {ZILK LIBERTY UNIT}
        }
        lassign $text multiplier name
        if {![string is double -strict $multiplier]
                || !($multiplier == 1 || $multiplier == 10 || $multiplier == 100)} {
            error "bad capacitive_load_unit \"$text\": the multiplier must be 1, 10 or 100" {} \
                {ZILK LIBERTY UNIT}
        }
        switch -- [string tolower $name] {
            ff { set exponent -15 }
            pf { set exponent -12 }
            default {
                error "bad capacitive_load_unit \"$text\": the unit must be ff or pf" {} \
                    {ZILK LIBERTY UNIT}
            }
        }
        return [expr {double("[expr {int($multiplier)}]e$exponent")}]
    }

    if {![dict exists $Symbol $quantity]} {
        error "unknown quantity \"$quantity\"" {} {ZILK LIBERTY QUANTITY}
    }
    set symbol [dict get $Symbol $quantity]
    set prefixes [expr {$quantity eq "resistance" ? {k {}} : {f p n u m {}}}]
    if {![regexp "^(1|10|100)(\[a-z\]?)$symbol\$" $text -> multiplier prefix]
            || $prefix ni $prefixes} {
        error "bad ${quantity}_unit \"$text\": expected 1, 10 or 100, a prefix\
            ([join [lmap p $prefixes {expr {$p eq "" ? "none" : $p}}] {, }]) and $symbol" {} \
            {ZILK LIBERTY UNIT}
    }
    return [expr {double("${multiplier}e[dict get $Exponent $prefix]")}]
}

proc ::zilk::liberty::si {header quantity value} {
    if {![dict exists $header scale $quantity]} {
        error "[dict get $header file]:[dict get $header line]: library [dict get $header library]\
            gives no $quantity unit" {} {ZILK LIBERTY UNIT}
    }
    if {![string is double -strict $value]} {
        error "\"$value\" is not a number" {} {ZILK LIBERTY NUMBER}
    }
    return [expr {$value * [dict get $header scale $quantity]}]
}

proc ::zilk::liberty::leakage_in_unit {header watts} {
    return [expr {$watts / [dict get $header scale leakage_power]}]
}

proc ::zilk::liberty::cap_in_unit {header farads} {
    return [expr {$farads / [dict get $header scale capacitance]}]
}

# Tokens

proc ::zilk::liberty::Tokenize {text} {
    variable TokenPattern
    set tokens {}
    foreach match [regexp -all -inline -indices $TokenPattern $text] {
        lassign $match start end
        set first [string index $text $start]
        switch -- $first {
            ( - ) - \{ - \} - : - \; - , {
                lappend tokens P $first $start $end
            }
            \" {
                if {$end > $start && [string index $text $end] eq "\""} {
                    set value [string range $text $start+1 $end-1]
                    if {[string first \\ $value] >= 0} {
                        regsub -all {\\\r?\n} $value {} value
                    }
                    lappend tokens S $value $start $end
                } else {
                    lappend tokens ES {} $start $end
                }
            }
            / {
                if {[string index $text $start+1] ne "*"} {
                    lappend tokens W [string range $text $start $end] $start $end
                } elseif {$end - $start < 3 || [string range $text $end-1 $end] ne "*/"} {
                    lappend tokens EC {} $start $end
                }
            }
            \\ {
                if {$end == $start} {
                    lappend tokens EX \\ $start $end
                }
            }
            default {
                lappend tokens W [string range $text $start $end] $start $end
            }
        }
    }
    return $tokens
}

# Load TEXT for parsing. It starts at line BASELINE; AT_END says that
# nothing of the file follows it, so a token that touches its end is whole.
proc ::zilk::liberty::Load {file text baseLine atEnd fullText fullOffset} {
    variable Scanned
    variable File $file
    variable Tokens [Tokenize $text]
    incr Scanned [string length $text]
    variable Index 0
    variable Count [llength $Tokens]
    variable BaseLine $baseLine
    variable RegionEnd [expr {[string length $text] - 1}]
    variable AtEnd $atEnd
    variable FullText $fullText
    variable FullOffset $fullOffset
    variable Open {}
    variable Newlines [lmap pair [regexp -all -inline -indices \n $text] {lindex $pair 0}]
}

proc ::zilk::liberty::LineAt {offset} {
    variable Newlines
    variable BaseLine
    return [expr {$BaseLine + [lsearch -sorted -integer -bisect $Newlines $offset] + 1}]
}

proc ::zilk::liberty::Fail {offset message {code SYNTAX}} {
    variable File
    error "$File:[LineAt $offset]: $message" {} [list ZILK LIBERTY $code]
}

# Raised when the text runs out; the caller reads more or reports it
proc ::zilk::liberty::OutOfText {what offset} {
    error "out of text" {} [list ZILK LIBERTY EOF $what $offset]
}

proc ::zilk::liberty::Next {what offset} {
    variable Tokens
    variable Index
    variable Count
    variable RegionEnd
    variable AtEnd
    variable FullText
    variable FullOffset

    if {$Index >= $Count} {
        OutOfText $what $offset
    }
    set token [lrange $Tokens $Index [expr {$Index + 3}]]
    lassign $token kind value start end
    if {!$AtEnd && $end >= $RegionEnd} {
        OutOfText more $offset
    }
    switch -- $kind {
        EC {
            if {!$AtEnd && [string first */ $FullText [expr {$FullOffset + $start}]] >= 0} {
                OutOfText more $offset
            }
            Fail $start "unterminated comment"
        }
        ES {
            # A string continued with backslash-newline can run past the text
            set at [expr {$FullOffset + $start}]
            if {!$AtEnd && [regexp -start $at -indices {"(?:[^"\\\n]|\\\r?\n|\\.)*"} \
                    $FullText match] && [lindex $match 0] == $at} {
                OutOfText more $offset
            }
            Fail $start "unterminated string"
        }
        EX { Fail $start "unexpected character '$value'" }
    }
    incr Index 4
    return $token
}

proc ::zilk::liberty::Peek {} {
    variable Tokens
    variable Index
    variable Count
    if {$Index >= $Count} {
        return {}
    }
    return [lrange $Tokens $Index [expr {$Index + 3}]]
}

# Statements until a closing brace or the end of the text. A node is
# {kind name value line children}: kind attr has a raw value, kind complex
# and group have an argument list. A complex node holds the line of each
# argument in place of children, because a values row often sits on a
# continuation line.
proc ::zilk::liberty::ParseBody {} {
    set nodes {}
    while 1 {
        set token [Peek]
        if {$token eq ""} {
            return $nodes
        }
        lassign $token kind value start
        if {$kind eq "P" && $value eq "\}"} {
            return $nodes
        }
        if {$kind eq "P" && $value eq ";"} {
            Next statement $start
            continue
        }
        lappend nodes [ParseStatement]
    }
}

proc ::zilk::liberty::ParseStatement {} {
    variable Open

    lassign [Next statement 0] kind name start
    if {$kind ne "W"} {
        Fail $start "expected an attribute or group name, found '$name'"
    }
    set line [LineAt $start]

    lassign [Next statement $start] kind value at
    if {$kind eq "P" && $value eq ":"} {
        lassign [Next statement $start] kind value at
        if {$kind ni {W S}} {
            Fail $start "attribute $name has no value"
        }
        lassign [Next statement $start] kind end at
        if {$kind ne "P" || $end ne ";"} {
            Fail $start "missing ';' after attribute $name"
        }
        return [list attr $name $value $line {}]
    }
    if {$kind ne "P" || $value ne "("} {
        Fail $start "expected ':' or '(' after $name"
    }

    set arguments {}
    set argumentLines {}
    set expectValue 1
    while 1 {
        lassign [Next statement $start] kind value at
        if {$kind eq "P" && $value eq ")"} {
            break
        }
        if {$kind in {W S} && $expectValue} {
            lappend arguments $value
            lappend argumentLines [LineAt $at]
            set expectValue 0
        } elseif {$kind eq "P" && $value eq "," && !$expectValue} {
            set expectValue 1
        } else {
            Fail $at "unexpected '$value' in the arguments of $name"
        }
    }

    lassign [Next statement $start] kind value at
    if {$kind eq "P" && $value eq ";"} {
        return [list complex $name $arguments $line $argumentLines]
    }
    if {$kind ne "P" || $value ne "\{"} {
        Fail $start "missing ';' after $name ([join $arguments {, }])"
    }

    if {$name eq "cell" && [llength $Open]} {
        lassign [lindex $Open 0] outerName outerArguments outerLine outerStart
        Fail $outerStart "unbalanced brace: $outerName ([join $outerArguments {, }]) is still\
            open at cell ([join $arguments {, }]) on line $line" BRACE
    }
    lappend Open [list $name $arguments $line $start]
    set children [ParseBody]
    lassign [Next group $start] kind value at
    set Open [lrange $Open 0 end-1]
    return [list group $name $arguments $line $children]
}

proc ::zilk::liberty::UnclosedMessage {where} {
    variable Open
    lassign [lindex $Open 0] name arguments line start
    set message "unbalanced brace: $name ([join $arguments {, }]) is not closed $where"
    if {[llength $Open] > 1} {
        lassign [lindex $Open end] name arguments line
        append message " (innermost open group: $name ([join $arguments {, }]) on line $line)"
    }
    Fail $start $message BRACE
}

# File access

proc ::zilk::liberty::OpenFile {file} {
    if {![file isfile $file]} {
        error "$file:0: no such Liberty file" {} {ZILK LIBERTY FILE}
    }
    if {[catch {open $file r} channel]} {
        error "$file:0: cannot open: $channel" {} {ZILK LIBERTY FILE}
    }
    fconfigure $channel -translation auto -encoding utf-8
    return $channel
}

proc ::zilk::liberty::InComment {text offset} {
    return [expr {[string last /* $text $offset] > [string last */ $text $offset]}]
}

# Offset of the first cell group outside comments, or -1
proc ::zilk::liberty::FirstCell {text} {
    set start 0
    while {[regexp -start $start -indices {\mcell\s*\(} $text match]} {
        set at [lindex $match 0]
        if {![InComment $text $at]} {
            return $at
        }
        set start [expr {[lindex $match 1] + 1}]
    }
    return -1
}

# Name and offset of every cell group outside comments, in file order.
# One pass over the whole text serves any number of cells.
proc ::zilk::liberty::CellStarts {text} {
    set comments {}
    foreach span [regexp -all -inline -indices {/\*(?:[^*]|\*+[^*/])*\*+/} $text] {
        lappend comments {*}$span
    }
    set starts {}
    foreach {match name} [regexp -all -inline -indices \
            {\mcell\s*\(\s*"?([^"()\s,]*)"?\s*\)} $text] {
        set at [lindex $match 0]
        # An even index falls between the start and the end of a comment
        set index [lsearch -sorted -integer -bisect $comments $at]
        if {$index >= 0 && $index % 2 == 0} continue
        lappend starts [string range $text {*}$name] $at
    }
    return $starts
}

proc ::zilk::liberty::CountLines {text from to} {
    if {$to <= $from} {
        return 0
    }
    return [regexp -all \n [string range $text $from [expr {$to - 1}]]]
}

# Header

proc ::zilk::liberty::read_header {file} {
    variable Tokens
    variable UnitNames
    variable Thresholds
    variable NomNames

    # Read only until the first cell
    set channel [OpenFile $file]
    set text ""
    set cellAt -1
    while {![eof $channel]} {
        append text [read $channel 65536]
        set cellAt [FirstCell $text]
        if {$cellAt >= 0} break
    }
    close $channel
    if {$cellAt >= 0} {
        set text [string range $text 0 [expr {$cellAt - 1}]]
    }

    Load $file $text 1 1 $text 0
    set opening {}
    try {
        foreach expected {library ( name ) \{} {
            lassign [Next statement 0] kind value start
            lappend opening $value
            if {$expected eq "name" ? $kind ni {W S} : $value ne $expected} break
        }
    } trap {ZILK LIBERTY EOF} {} {}
    if {[llength $opening] != 5 || [lindex $opening 4] ne "\{"} {
        Fail [expr {[llength $opening] ? $start : 0}] "expected a library group,\
            found '[join $opening { }]'"
    }
    set library [lindex $opening 2]
    set start [lindex [lrange $Tokens 0 3] 2]
    set line [LineAt $start]

    # The text ends at the first cell, so running out inside a header
    # statement or group is an error here.
    set cellLine [LineAt [string length $text]]
    try {
        set body [ParseBody]
    } trap {ZILK LIBERTY EOF} {message options} {
        lassign [dict get $options -errorcode] - - - what at
        if {$what eq "statement"} {
            Fail $at "missing ';' at the end of the statement"
        }
        UnclosedMessage [expr {$cellAt >= 0 ? "before the first cell on line $cellLine" :
            "at the end of the file"}]
    }
    if {[Peek] ne "" && $cellAt >= 0} {
        Fail $start "unbalanced brace: library ($library) is closed before its first cell\
            on line $cellLine" BRACE
    }
    if {[Peek] eq "" && $cellAt < 0} {
        Fail $start "unbalanced brace: library ($library) is not closed at the end of the file" BRACE
    }

    set header [dict create file $file library $library line $line]
    set where "$file:$line"

    # Simple attributes and their lines
    set attributes {}
    set lines {}
    set conditions {}
    set voltageMap {}
    set capacitiveUnit ""
    set templates {}
    foreach node $body {
        lassign $node kind name value nodeLine children
        switch -- $kind {
            attr {
                dict set attributes $name $value
                dict set lines $name $nodeLine
            }
            complex {
                switch -- $name {
                    capacitive_load_unit {
                        set capacitiveUnit $value
                        dict set lines $name $nodeLine
                    }
                    voltage_map {
                        if {[llength $value] != 2 || ![string is double -strict [lindex $value 1]]} {
                            error "$file:$nodeLine: voltage_map needs a name and a voltage,\
                                found ([join $value {, }])" {} {ZILK LIBERTY HEADER}
                        }
                        dict set voltageMap {*}$value
                    }
                }
            }
            group {
                if {$name eq "lu_table_template"} {
                    set template [Template $file $node]
                    set templateName [lindex $value 0]
                    if {[dict exists $templates $templateName]} {
                        error "$file:$nodeLine: lu_table_template ($templateName) is defined twice,\
                            first on line [dict get $templates $templateName line]" {} \
                            {ZILK LIBERTY TEMPLATE}
                    }
                    dict set templates $templateName $template
                    continue
                }
                if {$name ne "operating_conditions"} continue
                if {[llength $value] != 1} {
                    error "$file:$nodeLine: operating_conditions needs one name" {} \
                        {ZILK LIBERTY HEADER}
                }
                set condition {}
                foreach child $children {
                    lassign $child childKind childName childValue childLine
                    if {$childKind eq "attr" && $childName in {process voltage temperature}} {
                        if {![string is double -strict $childValue]} {
                            error "$file:$childLine: $childName \"$childValue\" is not a number" {} \
                                {ZILK LIBERTY HEADER}
                        }
                        dict set condition $childName $childValue
                    }
                }
                foreach item {process voltage temperature} {
                    if {![dict exists $condition $item]} {
                        error "$file:$nodeLine: operating_conditions ([lindex $value 0]) has no $item" \
                            {} {ZILK LIBERTY HEADER}
                    }
                }
                dict set conditions [lindex $value 0] \
                    [dict create {*}[concat {*}[lmap item {process voltage temperature} {
                        list $item [dict get $condition $item]
                    }]]]
            }
        }
    }

    # Units
    set units {}
    set scale {}
    foreach {name quantity required} {
        time_unit time 1 voltage_unit voltage 1 current_unit current 1
        leakage_power_unit leakage_power 1 pulling_resistance_unit resistance 0
    } {
        if {![dict exists $attributes $name]} {
            if {$required} {
                error "$where: library $library has no $name" {} {ZILK LIBERTY HEADER}
            }
            dict set units $name ""
            continue
        }
        set raw [dict get $attributes $name]
        dict set units $name $raw
        if {[catch {unit_scale $quantity $raw} value]} {
            error "$file:[dict get $lines $name]: $value" {} {ZILK LIBERTY UNIT}
        }
        dict set scale $quantity $value
    }
    if {$capacitiveUnit eq ""} {
        error "$where: library $library has no capacitive_load_unit" {} {ZILK LIBERTY HEADER}
    }
    if {[catch {unit_scale capacitance $capacitiveUnit} value]} {
        error "$file:[dict get $lines capacitive_load_unit]: $value" {} {ZILK LIBERTY UNIT}
    }
    dict set scale capacitance $value
    dict set units capacitive_load_unit \
        [list [expr {int([lindex $capacitiveUnit 0])}] [lindex $capacitiveUnit 1]]
    dict set header units $units
    dict set header scale $scale

    # Required numbers
    foreach {key names} [list thresholds $Thresholds nom $NomNames] {
        set group {}
        foreach name $names {
            dict set group $name [RequiredNumber $attributes $lines $name $file $line $library]
        }
        dict set header $key $group
    }

    # Operating conditions
    dict set header operating_conditions $conditions
    if {[dict exists $attributes default_operating_conditions]} {
        set default [dict get $attributes default_operating_conditions]
        if {![dict exists $conditions $default]} {
            error "$file:[dict get $lines default_operating_conditions]: default_operating_conditions\
                names $default, which has no operating_conditions group" {} {ZILK LIBERTY HEADER}
        }
    } elseif {[dict size $conditions] == 1} {
        set default [lindex [dict keys $conditions] 0]
    } else {
        error "$where: library $library has no default_operating_conditions and\
            [dict size $conditions] operating_conditions groups" {} {ZILK LIBERTY HEADER}
    }
    dict set header default_operating_conditions $default
    dict set header voltage_map $voltageMap
    dict set header default_max_transition \
        [RequiredNumber $attributes $lines default_max_transition $file $line $library]
    dict set header delay_model [Get $attributes delay_model]
    dict set header templates $templates

    set other {}
    set taken [concat $UnitNames $Thresholds $NomNames \
        {default_operating_conditions default_max_transition delay_model}]
    dict for {name value} $attributes {
        if {$name ni $taken} {
            dict set other $name $value
        }
    }
    dict set header other $other
    return $header
}

# One lu_table_template group: its variables and any index it gives, in
# library units
proc ::zilk::liberty::Template {file node} {
    variable Variables

    lassign $node - - arguments line children
    if {[llength $arguments] != 1} {
        error "$file:$line: lu_table_template needs one name, found ([join $arguments {, }])" {} \
            {ZILK LIBERTY TEMPLATE}
    }
    set name [lindex $arguments 0]
    set template [dict create variable_1 "" variable_2 "" index_1 {} index_2 {} line $line]
    set given {}
    foreach child $children {
        lassign $child childKind childName childValue childLine
        switch -glob -- $childKind/$childName {
            attr/variable_1 - attr/variable_2 {
                if {![dict exists $Variables $childValue]} {
                    error "$file:$childLine: lu_table_template ($name) has an unknown $childName\
                        \"$childValue\"" {} {ZILK LIBERTY TEMPLATE}
                }
                dict set template $childName $childValue
            }
            attr/variable_* - complex/index_* {
                if {$childName ni {index_1 index_2}} {
                    error "$file:$childLine: lu_table_template ($name) has $childName, only tables\
                        on one or two variables are read" {} {ZILK LIBERTY TEMPLATE}
                }
                if {$childName in $given} {
                    error "$file:$childLine: lu_table_template ($name) gives $childName twice" {} \
                        {ZILK LIBERTY TEMPLATE}
                }
                lappend given $childName
                dict set template $childName \
                    [Numbers $file $childLine "lu_table_template ($name) $childName" $childValue]
            }
        }
    }
    if {[dict get $template variable_1] eq ""} {
        error "$file:$line: lu_table_template ($name) has no variable_1" {} {ZILK LIBERTY TEMPLATE}
    }
    foreach number {1 2} {
        if {[llength [dict get $template index_$number]]
                && [dict get $template variable_$number] eq ""} {
            error "$file:$line: lu_table_template ($name) gives index_$number but no\
                variable_$number" {} {ZILK LIBERTY TEMPLATE}
        }
    }
    return $template
}

# The numbers of the strings of an index or a values row, as written
proc ::zilk::liberty::Numbers {file line what strings} {
    variable Decimal
    set numbers {}
    foreach item [split [join $strings ,] ,] {
        set item [string trim $item]
        if {$item eq ""} {
            error "$file:$line: $what has an empty entry" {} {ZILK LIBERTY NUMBER}
        }
        if {![regexp $Decimal $item]} {
            error "$file:$line: $what holds \"$item\", which is not a number" {} {ZILK LIBERTY NUMBER}
        }
        lappend numbers $item
    }
    return $numbers
}

proc ::zilk::liberty::RequiredNumber {attributes lines name file line library} {
    if {![dict exists $attributes $name]} {
        error "$file:$line: library $library has no $name" {} {ZILK LIBERTY HEADER}
    }
    set value [dict get $attributes $name]
    if {![string is double -strict $value]} {
        error "$file:[dict get $lines $name]: $name \"$value\" is not a number" {} \
            {ZILK LIBERTY HEADER}
    }
    return $value
}

# Cells

proc ::zilk::liberty::read_cells {file header cells} {
    set channel [OpenFile $file]
    set text [read $channel]
    close $channel
    set library [dict get $header library]

    # Locate every cell first so lines are counted in one pass
    set starts [CellStarts $text]
    set offsets {}
    foreach {name at} $starts {
        dict lappend offsets $name $at
    }
    set places {}
    foreach name $cells {
        if {[dict exists $places $name]} continue
        if {![dict exists $offsets $name]} {
            error "$file:[dict get $header line]: cell $name is not in library $library" {} \
                {ZILK LIBERTY CELL}
        }
        set found [dict get $offsets $name]
        if {[llength $found] > 1} {
            set first [expr {1 + [CountLines $text 0 [lindex $found 0]]}]
            set second [expr {$first + [CountLines $text [lindex $found 0] [lindex $found 1]]}]
            error "$file:$second: cell $name is defined twice, first on line $first" {} \
                {ZILK LIBERTY CELL}
        }
        dict set places $name [lindex $found 0]
    }
    set lineOf {}
    set line 1
    set from 0
    foreach {name at} [lsort -integer -stride 2 -index 1 $places] {
        incr line [CountLines $text $from $at]
        set from $at
        dict set lineOf $name $line
    }

    # Each cell is expected to end before the next one starts
    set ends {}
    set previous ""
    foreach {name at} $starts {
        if {$previous ne ""} {
            dict set ends $previous $at
        }
        set previous $at
    }

    set templates [Get $header templates]
    set result {}
    dict for {name at} $places {
        set guess [expr {[dict exists $ends $at] ? [dict get $ends $at] - $at + 256 : 65536}]
        dict set result $name [ReadCell $file $text $at [dict get $lineOf $name] $name $guess \
            $templates]
    }
    return $result
}

proc ::zilk::liberty::cell_names {file} {
    set channel [OpenFile $file]
    set text [read $channel]
    close $channel
    return [lmap {name at} [CellStarts $text] {set name}]
}

proc ::zilk::liberty::ReadCell {file text at line name size templates} {
    variable CellBody

    set length [string length $text]
    while 1 {
        set end [expr {min($at + $size, $length)}]
        set atEnd [expr {$end >= $length}]
        Load $file [string range $text $at [expr {$end - 1}]] $line $atEnd $text $at
        try {
            set node [ParseStatement]
            set after [Peek]
            if {$after eq ""} {
                if {!$atEnd} {
                    OutOfText more 0
                }
                Fail 0 "unbalanced brace: cell ($name) is not closed before the end of the library" BRACE
            }
            variable RegionEnd
            lassign $after kind value start stop
            if {!$atEnd && $stop >= $RegionEnd} {
                OutOfText more 0
            }
            if {$kind eq "W" && $value in $CellBody} {
                Fail $start "unbalanced brace: cell ($name) is closed before this $value statement" BRACE
            }
            break
        } trap {ZILK LIBERTY EOF} {message options} {
            lassign [dict get $options -errorcode] - - - what offset
            if {!$atEnd} {
                set size [expr {$size * 2}]
                continue
            }
            if {$what eq "statement"} {
                Fail $offset "missing ';' at the end of the file"
            }
            UnclosedMessage "at the end of the file"
        }
    }
    return [CellFromNode $file $node $templates]
}

# A value or "" without going through expr, which would rewrite the number
proc ::zilk::liberty::Get {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return ""
}

proc ::zilk::liberty::Attributes {children} {
    set attributes {}
    foreach child $children {
        lassign $child kind name value
        if {$kind eq "attr"} {
            dict set attributes $name $value
        }
    }
    return $attributes
}

proc ::zilk::liberty::Pick {attributes names {numbers {}} {file ""} {line 0}} {
    set picked {}
    foreach name $names {
        set value [Get $attributes $name]
        if {$name in $numbers && $value ne "" && ![string is double -strict $value]} {
            error "$file:$line: $name \"$value\" is not a number" {} {ZILK LIBERTY NUMBER}
        }
        dict set picked $name $value
    }
    return $picked
}

proc ::zilk::liberty::CellFromNode {file node templates} {
    lassign $node kind - arguments line children
    set name [lindex $arguments 0]
    set attributes [Attributes $children]
    if {![dict exists $attributes area]} {
        error "$file:$line: cell $name has no area" {} {ZILK LIBERTY CELL}
    }
    set cell [dict create name $name line $line]
    dict set cell area [dict get [Pick $attributes area area $file $line] area]
    set cell [dict merge $cell [Pick $attributes {cell_leakage_power cell_footprint} \
        cell_leakage_power $file $line]]

    set leakage {}
    set pgPins {}
    set pins {}
    set ff ""
    foreach child $children {
        lassign $child kind childName childArguments childLine grandchildren
        if {$kind ne "group"} continue
        set childAttributes [Attributes $grandchildren]
        switch -- $childName {
            leakage_power {
                if {![dict exists $childAttributes value]} {
                    error "$file:$childLine: leakage_power of cell $name has no value" {} \
                        {ZILK LIBERTY CELL}
                }
                set entry [Pick $childAttributes {when value related_pg_pin} value $file $childLine]
                dict set entry line $childLine
                lappend leakage $entry
            }
            pg_pin {
                foreach pinName $childArguments {
                    lappend pgPins [dict merge [dict create name $pinName] \
                        [Pick $childAttributes {pg_type voltage_name}]]
                }
            }
            pin {
                set numbers {capacitance rise_capacitance fall_capacitance max_capacitance
                    min_capacitance max_transition}
                set timing {}
                foreach grandchild $grandchildren {
                    if {[lindex $grandchild 0] eq "group" && [lindex $grandchild 1] eq "timing"} {
                        lappend timing [Timing $file $grandchild $templates \
                            "pin [join $childArguments {, }] of cell $name"]
                    }
                }
                foreach pinName $childArguments {
                    set entry [dict create name $pinName]
                    set entry [dict merge $entry [Pick $childAttributes \
                        [concat {direction function three_state} $numbers] $numbers $file $childLine]]
                    dict set entry line $childLine
                    dict set entry timing $timing
                    lappend pins $entry
                }
            }
            ff {
                if {$ff ne ""} {
                    error "$file:$childLine: cell $name has a second ff group" {} {ZILK LIBERTY CELL}
                }
                set ff [dict merge [dict create variables $childArguments] [Pick $childAttributes \
                    {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2}]]
            }
        }
    }
    dict set cell leakage $leakage
    dict set cell pg_pins $pgPins
    dict set cell pins $pins
    dict set cell ff $ff
    return $cell
}

# Timing

# One timing group with the tables of the kinds that are read
proc ::zilk::liberty::Timing {file node templates where} {
    variable TableKinds

    lassign $node - - - line children
    set attributes [Attributes $children]
    if {[Get $attributes related_pin] eq ""} {
        error "$file:$line: timing group of $where has no related_pin" {} {ZILK LIBERTY TIMING}
    }
    set timing [Pick $attributes {related_pin timing_sense timing_type when}]
    dict set timing line $line
    set tables {}
    foreach child $children {
        lassign $child kind kindName - childLine
        if {$kind ne "group" || $kindName ni $TableKinds} continue
        if {[dict exists $tables $kindName]} {
            error "$file:$childLine: timing group of $where has a second $kindName, the first\
                on line [dict get $tables $kindName line]" {} {ZILK LIBERTY TIMING}
        }
        dict set tables $kindName [Table $file $child $templates $where]
    }
    dict set timing tables $tables
    return $timing
}

# One table in library units. Where the table gives no index, its
# template's applies. The predefined template scalar holds one value, read
# as no index and one row of one value.
proc ::zilk::liberty::Table {file node templates where} {
    lassign $node - kind arguments line children
    if {[llength $arguments] != 1} {
        error "$file:$line: $kind of $where needs one template name, found\
            ([join $arguments {, }])" {} {ZILK LIBERTY TABLE}
    }
    set name [lindex $arguments 0]
    if {[dict exists $templates $name]} {
        set template [dict get $templates $name]
    } elseif {$name eq "scalar"} {
        set template {variable_1 "" variable_2 "" index_1 {} index_2 {}}
    } else {
        error "$file:$line: $kind of $where uses template $name, which the library does\
            not define" {} {ZILK LIBERTY TABLE}
    }
    set what "$kind ($name) of $where"
    set table [dict create template $name index_1 [dict get $template index_1] \
        index_2 [dict get $template index_2]]
    set given {}
    set rows {}
    set rowLines {}
    foreach child $children {
        lassign $child childKind childName childArguments childLine argumentLines
        if {$childKind ne "complex" || $childName ni {index_1 index_2 index_3 values}} continue
        if {$childName in $given} {
            error "$file:$childLine: $what gives $childName twice" {} {ZILK LIBERTY TABLE}
        }
        lappend given $childName
        switch -- $childName {
            index_3 {
                error "$file:$childLine: $what has index_3, only tables on one or two variables\
                    are read" {} {ZILK LIBERTY TABLE}
            }
            values {
                set valuesLine $childLine
                foreach argument $childArguments argumentLine $argumentLines {
                    lappend rows [Numbers $file $argumentLine \
                        "$what values row [expr {[llength $rows] + 1}]" [list $argument]]
                    lappend rowLines $argumentLine
                }
            }
            default {
                dict set table $childName \
                    [Numbers $file $childLine "$what $childName" $childArguments]
            }
        }
    }
    if {"values" ni $given} {
        error "$file:$line: $what has no values" {} {ZILK LIBERTY TABLE}
    }

    # Shape against the template's variables
    set variables 0
    foreach number {1 2} {
        set index [dict get $table index_$number]
        if {[dict get $template variable_$number] eq ""} {
            if {[llength $index]} {
                error "$file:$line: $what has index_$number, but its template has no\
                    variable_$number" {} {ZILK LIBERTY TABLE}
            }
            continue
        }
        incr variables
        if {![llength $index]} {
            error "$file:$line: $what has no index_$number, and its template gives none" {} \
                {ZILK LIBERTY TABLE}
        }
    }
    switch -- $variables {
        0 { set shape {1 1} }
        1 { set shape [list 1 [llength [dict get $table index_1]]] }
        2 { set shape [list [llength [dict get $table index_1]] [llength [dict get $table index_2]]] }
    }
    lassign $shape rowCount rowLength
    if {[llength $rows] != $rowCount} {
        error "$file:$valuesLine: $what has [llength $rows] values rows,\
            [ShapeText $variables $rowCount $rowLength]" {} {ZILK LIBERTY TABLE}
    }
    set number 0
    foreach row $rows rowLine $rowLines {
        incr number
        if {[llength $row] != $rowLength} {
            error "$file:$rowLine: $what values row $number has [llength $row] values,\
                [ShapeText $variables $rowCount $rowLength]" {} {ZILK LIBERTY TABLE}
        }
    }
    dict set table values $rows
    dict set table line $line
    return $table
}

proc ::zilk::liberty::ShapeText {variables rowCount rowLength} {
    switch -- $variables {
        0 { return "a scalar table takes one row of one value" }
        1 { return "a table on one variable takes one row of $rowLength (index_1)" }
        2 { return "the index takes $rowCount rows (index_1) of $rowLength (index_2)" }
    }
}

# A table read from the library with index and values in SI, and its
# template's variables
proc ::zilk::liberty::table_si {header table kind} {
    variable TableKinds
    variable Variables

    if {$kind ni $TableKinds} {
        error "unknown table kind \"$kind\": expected one of [join $TableKinds {, }]" {} \
            {ZILK LIBERTY TABLE}
    }
    set name [dict get $table template]
    set templates [Get $header templates]
    if {[dict exists $templates $name]} {
        set template [dict get $templates $name]
    } elseif {$name eq "scalar"} {
        set template {variable_1 "" variable_2 ""}
    } else {
        error "[dict get $header file]:[dict get $table line]: $kind uses template $name, which\
            library [dict get $header library] does not define" {} {ZILK LIBERTY TABLE}
    }
    set variables {}
    foreach number {1 2} {
        set variable [dict get $template variable_$number]
        set index [dict get $table index_$number]
        if {$variable eq ""} {
            if {[llength $index]} {
                error "[dict get $header file]:[dict get $table line]: $kind ($name) has\
                    index_$number, but its template has no variable_$number" {} {ZILK LIBERTY TABLE}
            }
            continue
        }
        lappend variables $variable
        set quantity [expr {[dict exists $Variables $variable] ? [dict get $Variables $variable] : ""}]
        if {$quantity eq ""} {
            error "[dict get $header file]:[dict get $table line]: $kind ($name) is indexed by\
                $variable, which has no SI conversion" {} {ZILK LIBERTY TABLE}
        }
        dict set table index_$number [lmap value $index {si $header $quantity $value}]
    }
    dict set table values [lmap row [dict get $table values] {
        lmap value $row {si $header time $value}
    }]
    dict set table variables $variables
    return $table
}

# Writer

proc ::zilk::liberty::Number {value} {
    return [format %.9g $value]
}

proc ::zilk::liberty::Quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc ::zilk::liberty::write {file header libname cell} {
    return [write_library $file $header $libname [list $cell] [Get $cell comment]]
}

# Several cells under one header, each defined once
proc ::zilk::liberty::write_library {file header libname cells {comment ""}} {
    variable Thresholds
    variable NomNames

    set names {}
    foreach cell $cells {
        set name [dict get $cell name]
        if {$name in $names} {
            error "library $libname: cell $name is given twice" {} {ZILK LIBERTY WRITE}
        }
        lappend names $name
    }
    set voltageMap [dict get $header voltage_map]
    foreach cell $cells {
        foreach pin [dict get $cell pg_pins] {
            set voltage [dict get $pin voltage_name]
            if {![dict exists $voltageMap $voltage]} {
                error "cell [dict get $cell name]: pg_pin [dict get $pin name] uses voltage\
                    $voltage, which the voltage_map of [dict get $header library] does not have" {} \
                    {ZILK LIBERTY WRITE}
            }
        }
    }
    set templates [Templates $header $cells]

    set lines {}
    if {$comment ne ""} {
        lappend lines "/* [string map {*/ {* /}} $comment] */"
    }
    lappend lines "library ([Quote $libname]) \{"
    lappend lines "  delay_model : table_lookup;"

    # Units as the shipped library gives them
    set units [dict get $header units]
    foreach name {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        if {[dict get $units $name] ne ""} {
            lappend lines "  $name : [Quote [dict get $units $name]];"
        }
    }
    lassign [dict get $units capacitive_load_unit] multiplier unit
    lappend lines "  capacitive_load_unit ([Number $multiplier], $unit);"

    foreach name $Thresholds {
        lappend lines "  $name : [dict get $header thresholds $name];"
    }
    foreach name $NomNames {
        lappend lines "  $name : [dict get $header nom $name];"
    }
    lappend lines "  default_max_transition : [dict get $header default_max_transition];"
    dict for {name volts} $voltageMap {
        lappend lines "  voltage_map ([Quote $name], $volts);"
    }
    dict for {name condition} [dict get $header operating_conditions] {
        lappend lines "  operating_conditions ([Quote $name]) \{"
        foreach item {process voltage temperature} {
            lappend lines "    $item : [dict get $condition $item];"
        }
        lappend lines "  \}"
    }
    lappend lines "  default_operating_conditions :\
        [Quote [dict get $header default_operating_conditions]];"
    dict for {name template} $templates {
        lappend lines "  lu_table_template ([Quote $name]) \{"
        set number 0
        foreach variable [dict get $template variables] {
            lappend lines "    variable_[incr number] : $variable;"
        }
        foreach key {index_1 index_2} {
            if {[llength [dict get $template $key]]} {
                lappend lines "    $key ([Quote [join [dict get $template $key] {, }]]);"
            }
        }
        lappend lines "  \}"
    }

    foreach cell $cells {
        lappend lines {*}[CellLines $header $cell]
    }
    lappend lines "\}"

    set channel [open $file w]
    fconfigure $channel -translation lf -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
    return $file
}

proc ::zilk::liberty::CellLines {header cell} {
    set lines {}
    lappend lines "  cell ([Quote [dict get $cell name]]) \{"
    lappend lines "    area : [Number [dict get $cell area]];"
    set leakage [dict get $cell leakage]
    if {[llength $leakage]} {
        set total [Get $cell cell_leakage_power]
        if {$total ne ""} {
            lappend lines "    cell_leakage_power : [Number [leakage_in_unit $header $total]];"
        }
        foreach state $leakage {
            lappend lines "    leakage_power () \{"
            if {[Get $state when] ne ""} {
                lappend lines "      when : [Quote [dict get $state when]];"
            }
            if {[Get $state related_pg_pin] ne ""} {
                lappend lines "      related_pg_pin : [Quote [dict get $state related_pg_pin]];"
            }
            lappend lines "      value : [Number [leakage_in_unit $header [dict get $state power]]];"
            lappend lines "    \}"
        }
    }
    set ff [Get $cell ff]
    if {$ff ne ""} {
        lappend lines "    ff ([join [lmap variable [dict get $ff variables] {Quote $variable}] ,]) \{"
        foreach key {clocked_on next_state clear preset} {
            if {[Get $ff $key] ne ""} {
                lappend lines "      $key : [Quote [dict get $ff $key]];"
            }
        }
        foreach key {clear_preset_var1 clear_preset_var2} {
            if {[Get $ff $key] ne ""} {
                lappend lines "      $key : [dict get $ff $key];"
            }
        }
        lappend lines "    \}"
    }
    foreach pin [dict get $cell pg_pins] {
        lappend lines "    pg_pin ([Quote [dict get $pin name]]) \{"
        lappend lines "      pg_type : [dict get $pin pg_type];"
        lappend lines "      voltage_name : [Quote [dict get $pin voltage_name]];"
        lappend lines "    \}"
    }
    foreach pin [dict get $cell pins] {
        lappend lines "    pin ([Quote [dict get $pin name]]) \{"
        foreach key {direction capacitance rise_capacitance fall_capacitance max_capacitance function
                three_state related_power_pin related_ground_pin} {
            set value [Get $pin $key]
            if {$value eq ""} continue
            if {$key in {capacitance rise_capacitance fall_capacitance max_capacitance}} {
                set value [Number [cap_in_unit $header $value]]
            } elseif {$key ne "direction"} {
                set value [Quote $value]
            }
            lappend lines "      $key : $value;"
        }
        foreach timing [Get $pin timing] {
            lappend lines {*}[TimingLines $header $timing]
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

proc ::zilk::liberty::TimingLines {header timing} {
    variable TableKinds
    set lines {}
    lappend lines "      timing () \{"
    lappend lines "        related_pin : [Quote [dict get $timing related_pin]];"
    foreach key {timing_sense timing_type} {
        if {[Get $timing $key] ne ""} {
            lappend lines "        $key : [dict get $timing $key];"
        }
    }
    if {[Get $timing when] ne ""} {
        lappend lines "        when : [Quote [dict get $timing when]];"
    }
    set tables [dict get $timing tables]
    foreach kind $TableKinds {
        if {![dict exists $tables $kind]} continue
        set table [LibraryTable $header [dict get $tables $kind] $kind $kind]
        lappend lines "        $kind ([Quote [dict get $table template]]) \{"
        foreach key {index_1 index_2} {
            if {[llength [dict get $table $key]]} {
                lappend lines "          $key ([Quote [join [dict get $table $key] {, }]]);"
            }
        }
        set rows [lmap row [dict get $table values] {Quote [join $row {, }]}]
        if {[llength $rows] == 1} {
            lappend lines "          values ([lindex $rows 0]);"
        } else {
            lappend lines "          values ([lindex $rows 0], \\"
            foreach row [lrange $rows 1 end-1] {
                lappend lines "            $row, \\"
            }
            lappend lines "            [lindex $rows end]);"
        }
        lappend lines "        \}"
    }
    lappend lines "      \}"
    return $lines
}

# Check every timing group of CELLS and gather one template for each name
# a table uses, with the index of the first table that names it
proc ::zilk::liberty::Templates {header cells} {
    variable TableKinds
    set templates {}
    foreach cell $cells {
        set cellName [dict get $cell name]
        set pinNames [lmap pin [dict get $cell pins] {dict get $pin name}]
        foreach pin [dict get $cell pins] {
            foreach timing [Get $pin timing] {
                set where "cell $cellName pin [dict get $pin name] timing"
                set related [Get $timing related_pin]
                if {$related eq ""} {
                    error "$where: no related_pin" {} {ZILK LIBERTY WRITE}
                }
                append where " from $related"
                foreach name [regexp -all -inline {\S+} $related] {
                    if {$name ni $pinNames} {
                        error "$where: related_pin $name is not a pin of the cell" {} \
                            {ZILK LIBERTY WRITE}
                    }
                }
                set sense [Get $timing timing_sense]
                if {$sense ni {"" positive_unate negative_unate non_unate}} {
                    error "$where: timing_sense \"$sense\" is not positive_unate, negative_unate\
                        or non_unate" {} {ZILK LIBERTY WRITE}
                }
                if {![regexp {^[a-z_]*$} [Get $timing timing_type]]} {
                    error "$where: timing_type \"[dict get $timing timing_type]\" is not a Liberty\
                        word" {} {ZILK LIBERTY WRITE}
                }
                set tables [Get $timing tables]
                if {![dict size $tables]} {
                    error "$where: no tables" {} {ZILK LIBERTY WRITE}
                }
                foreach kind [dict keys $tables] {
                    if {$kind ni $TableKinds} {
                        error "$where: unknown table kind \"$kind\", expected one of\
                            [join $TableKinds {, }]" {} {ZILK LIBERTY WRITE}
                    }
                }
                foreach kind $TableKinds {
                    if {![dict exists $tables $kind]} continue
                    set table [LibraryTable $header [dict get $tables $kind] $kind "$where $kind"]
                    set name [dict get $table template]
                    if {![dict exists $templates $name]} {
                        dict set templates $name [dict merge [dict filter $table key variables \
                            index_1 index_2] [dict create where "$where $kind"]]
                    } elseif {[dict get $templates $name variables] ne [dict get $table variables]} {
                        error "$where $kind: template $name has the variables\
                            [join [dict get $table variables] {, }], but\
                            [dict get $templates $name where] gave it\
                            [join [dict get $templates $name variables] {, }]" {} {ZILK LIBERTY WRITE}
                    }
                }

                # OpenSTA warns of a delay table without its transition
                # table and of a transition table alone
                foreach edge {rise fall} {
                    set delay [dict exists $tables cell_$edge]
                    if {$delay != [dict exists $tables ${edge}_transition]} {
                        lassign [expr {$delay ? [list cell_$edge ${edge}_transition] :
                            [list ${edge}_transition cell_$edge]}] present missing
                        error "$where: $present without $missing" {} {ZILK LIBERTY WRITE}
                    }
                }
            }
        }
    }
    return $templates
}

# An SI table checked and converted to the header's units, each number
# formatted for writing
proc ::zilk::liberty::LibraryTable {header table kind where} {
    variable Variables
    variable Decimal

    foreach key {template variables index_1 values} {
        if {![dict exists $table $key]} {
            error "$where: the table has no $key" {} {ZILK LIBERTY WRITE}
        }
    }
    set name [dict get $table template]
    if {$name eq "" || $name eq "scalar"} {
        error "$where: the table needs a template name other than \"$name\"" {} \
            {ZILK LIBERTY WRITE}
    }
    set variables [dict get $table variables]
    if {[llength $variables] ni {1 2}} {
        error "$where: the table has [llength $variables] variables, one or two are written" {} \
            {ZILK LIBERTY WRITE}
    }
    if {[llength $variables] == 2 && [lindex $variables 0] eq [lindex $variables 1]} {
        error "$where: both variables are [lindex $variables 0]" {} {ZILK LIBERTY WRITE}
    }
    set out [dict create template $name variables $variables index_1 {} index_2 {}]
    foreach number {1 2} {
        set key index_$number
        set index [Get $table $key]
        if {$number > [llength $variables]} {
            if {[llength $index]} {
                error "$where: $key is given for a table on one variable" {} {ZILK LIBERTY WRITE}
            }
            continue
        }
        set variable [lindex $variables $number-1]
        if {![dict exists $Variables $variable] || [dict get $Variables $variable] eq ""} {
            error "$where: variable \"$variable\" has no unit to write" {} {ZILK LIBERTY WRITE}
        }
        if {![llength $index]} {
            error "$where: $key is empty" {} {ZILK LIBERTY WRITE}
        }
        set scale [dict get $header scale [dict get $Variables $variable]]

        # Rising is checked on the written figures, which two close points
        # can share
        set previous ""
        foreach point $index {
            if {![regexp $Decimal $point]} {
                error "$where: $key point \"$point\" is not a number" {} {ZILK LIBERTY WRITE}
            }
            set written [Number [expr {$point / $scale}]]
            if {$previous ne "" && $written <= $previous} {
                error "$where: $key does not rise at $point" {} {ZILK LIBERTY WRITE}
            }
            dict lappend out $key $written
            set previous $written
        }
    }

    set rows [dict get $table values]
    if {[llength $variables] == 1} {
        set rowCount 1
        set rowLength [llength [dict get $out index_1]]
    } else {
        set rowCount [llength [dict get $out index_1]]
        set rowLength [llength [dict get $out index_2]]
    }
    if {[llength $rows] != $rowCount} {
        error "$where: [llength $rows] values rows,\
            [ShapeText [llength $variables] $rowCount $rowLength]" {} {ZILK LIBERTY WRITE}
    }
    set scale [dict get $header scale time]
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != $rowLength} {
            error "$where: values row $number has [llength $row] values,\
                [ShapeText [llength $variables] $rowCount $rowLength]" {} {ZILK LIBERTY WRITE}
        }
        foreach value $row {
            if {![regexp $Decimal $value]} {
                error "$where: values row $number holds \"$value\", which is not a number" {} \
                    {ZILK LIBERTY WRITE}
            }
        }
        dict lappend out values [lmap value $row {Number [expr {$value / $scale}]}]
    }
    return $out
}
