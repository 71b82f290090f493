# Liberty boolean expressions, input vectors and minimised sums of products

package require Tcl 8.6
package provide zilk::logic 1.0

namespace eval ::zilk::logic {
    namespace export parse variables evaluate vectors index vector when \
        minimise differences uses_any

    # Work caps for minimise, counted in implicants formed and in cover
    # search nodes. Both stop a large function with an error, never by time.
    variable implicant_limit 200000
    variable search_limit 20000
}

# Parser

proc ::zilk::logic::Garbled {expression position problem} {
    return -code error -errorcode {ZILK LOGIC GARBLED} \
        "garbled boolean expression \"$expression\": $problem at character $position"
}

# Tokens are {kind text position}, with the position counted from 1.
proc ::zilk::logic::Tokenize {expression} {
    set tokens {}
    set length [string length $expression]
    set i 0
    while {$i < $length} {
        set char [string index $expression $i]
        set position [expr {$i + 1}]

        if {[string is space $char]} {
            incr i
            continue
        }

        if {[regexp -start $i {\A[A-Za-z0-9_\[\]]+} $expression word]} {
            if {[regexp {^[A-Za-z_]} $word]} {
                lappend tokens [list name $word $position]
            } elseif {$word in {0 1}} {
                lappend tokens [list const $word $position]
            } else {
                Garbled $expression $position "bad name or constant \"$word\""
            }
            incr i [string length $word]
            continue
        }

        switch -- $char {
            ! { set kind not }
            ' { set kind postnot }
            ^ { set kind xor }
            & - * { set kind and }
            | - + { set kind or }
            ( { set kind open }
            ) { set kind close }
            default {
                Garbled $expression $position "unexpected character \"$char\""
            }
        }
        lappend tokens [list $kind $char $position]
        incr i
    }
    return $tokens
}

proc ::zilk::logic::Peek {stateName} {
    upvar 1 $stateName state
    set token [lindex [dict get $state tokens] [dict get $state next]]
    if {$token eq ""} {
        return [list end "" [expr {[string length [dict get $state text]] + 1}]]
    }
    return $token
}

proc ::zilk::logic::Take {stateName} {
    upvar 1 $stateName state
    set token [Peek state]
    dict incr state next
    return $token
}

proc ::zilk::logic::ParseOr {stateName} {
    upvar 1 $stateName state
    set operands [list [ParseAnd state]]
    while {[lindex [Peek state] 0] eq "or"} {
        Take state
        lappend operands [ParseAnd state]
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list or {*}$operands]
}

# Whitespace between two operands is an AND, so any token that can start
# an operand also continues the product.
proc ::zilk::logic::ParseAnd {stateName} {
    upvar 1 $stateName state
    set operands [list [ParseXor state]]
    while 1 {
        set kind [lindex [Peek state] 0]
        if {$kind eq "and"} {
            Take state
        } elseif {$kind ni {name const not open}} {
            break
        }
        lappend operands [ParseXor state]
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list and {*}$operands]
}

proc ::zilk::logic::ParseXor {stateName} {
    upvar 1 $stateName state
    set tree [ParseUnary state]
    while {[lindex [Peek state] 0] eq "xor"} {
        Take state
        set tree [list xor $tree [ParseUnary state]]
    }
    return $tree
}

proc ::zilk::logic::ParseUnary {stateName} {
    upvar 1 $stateName state
    if {[lindex [Peek state] 0] eq "not"} {
        Take state
        return [list not [ParseUnary state]]
    }
    set tree [ParsePrimary state]
    while {[lindex [Peek state] 0] eq "postnot"} {
        Take state
        set tree [list not $tree]
    }
    return $tree
}

proc ::zilk::logic::ParsePrimary {stateName} {
    upvar 1 $stateName state
    set expression [dict get $state text]
    lassign [Take state] kind text position
    switch -- $kind {
        name { return [list var $text] }
        const { return [list const $text] }
        open {
            set tree [ParseOr state]
            if {[lindex [Take state] 0] ne "close"} {
                Garbled $expression $position "unbalanced \"(\""
            }
            return $tree
        }
        end { Garbled $expression $position "expected an operand but the expression ends" }
        default { Garbled $expression $position "expected an operand but found \"$text\"" }
    }
}

proc ::zilk::logic::parse {expression} {
    set state [dict create text $expression tokens [Tokenize $expression] next 0]
    set tree [ParseOr state]

    # Only a stray ")" can stop the top level before the end
    lassign [Peek state] kind text position
    if {$kind ne "end"} {
        Garbled $expression $position "unbalanced \")\""
    }
    return $tree
}

# Trees

proc ::zilk::logic::CollectNames {tree namesVar} {
    upvar 1 $namesVar names
    switch -- [lindex $tree 0] {
        var { dict set names [lindex $tree 1] 1 }
        const {}
        not - xor - and - or {
            foreach operand [lrange $tree 1 end] {
                CollectNames $operand names
            }
        }
        default {
            return -code error -errorcode {ZILK LOGIC TREE} \
                "not a boolean expression tree: \"$tree\""
        }
    }
}

proc ::zilk::logic::variables {tree} {
    set names {}
    CollectNames $tree names
    return [lsort -dictionary [dict keys $names]]
}

proc ::zilk::logic::uses_any {tree names} {
    foreach name [variables $tree] {
        if {$name in $names} {
            return 1
        }
    }
    return 0
}

# Every operand is evaluated, without short cuts, so that a missing
# variable fails whatever the other inputs are.
proc ::zilk::logic::evaluate {tree values} {
    set operands [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        const {
            return [lindex $tree 1]
        }
        var {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                return -code error -errorcode {ZILK LOGIC VALUE} \
                    "no value for variable \"$name\""
            }
            set value [dict get $values $name]
            if {$value ni {0 1}} {
                return -code error -errorcode {ZILK LOGIC VALUE} \
                    "variable \"$name\" is \"$value\", not 0 or 1"
            }
            return $value
        }
        not {
            return [expr {![evaluate [lindex $operands 0] $values]}]
        }
        xor {
            return [expr {[evaluate [lindex $operands 0] $values] ^ [evaluate [lindex $operands 1] $values]}]
        }
        and {
            set result 1
            foreach operand $operands {
                set result [expr {[evaluate $operand $values] & $result}]
            }
            return $result
        }
        or {
            set result 0
            foreach operand $operands {
                set result [expr {[evaluate $operand $values] | $result}]
            }
            return $result
        }
        default {
            return -code error -errorcode {ZILK LOGIC TREE} \
                "not a boolean expression tree: \"$tree\""
        }
    }
}

# Vectors

proc ::zilk::logic::CheckNames {names} {
    set seen {}
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_\[\]]*$} $name]} {
            return -code error -errorcode {ZILK LOGIC NAMES} \
                "\"$name\" is not a pin name"
        }
        if {[dict exists $seen $name]} {
            return -code error -errorcode {ZILK LOGIC NAMES} \
                "pin \"$name\" is listed twice in \"$names\""
        }
        dict set seen $name 1
    }
}

proc ::zilk::logic::CheckMinterm {names minterm label} {
    set count [expr {1 << [llength $names]}]
    if {![regexp {^(0|[1-9][0-9]*)$} $minterm] || $minterm >= $count} {
        return -code error -errorcode {ZILK LOGIC RANGE} \
            "$label \"$minterm\" is outside 0..[expr {$count - 1}] for \"$names\""
    }
}

proc ::zilk::logic::vector {names index} {
    CheckNames $names
    CheckMinterm $names $index index
    set values {}
    set bit [llength $names]
    foreach name $names {
        incr bit -1
        dict set values $name [expr {($index >> $bit) & 1}]
    }
    return $values
}

proc ::zilk::logic::index {names values} {
    CheckNames $names
    set result 0
    foreach name $names {
        if {![dict exists $values $name]} {
            return -code error -errorcode {ZILK LOGIC VALUE} \
                "no value for variable \"$name\""
        }
        set value [dict get $values $name]
        if {$value ni {0 1}} {
            return -code error -errorcode {ZILK LOGIC VALUE} \
                "variable \"$name\" is \"$value\", not 0 or 1"
        }
        set result [expr {($result << 1) | $value}]
    }
    return $result
}

proc ::zilk::logic::vectors {names} {
    CheckNames $names
    set result {}
    for {set i 0} {$i < (1 << [llength $names])} {incr i} {
        lappend result [vector $names $i]
    }
    return $result
}

proc ::zilk::logic::when {names values} {
    if {[llength $names] == 0} {
        return -code error -errorcode {ZILK LOGIC NAMES} \
            "a when condition needs at least one pin"
    }
    # Check values
    index $names $values

    set literals {}
    foreach name $names {
        lappend literals [expr {[dict get $values $name] ? $name : "!$name"}]
    }
    return [join $literals &]
}

# Minimisation

proc ::zilk::logic::CheckSet {names minterms label} {
    foreach minterm $minterms {
        CheckMinterm $names $minterm "$label minterm"
    }
    set members {}
    foreach minterm [lsort -integer -unique $minterms] {
        dict set members $minterm 1
    }
    return $members
}

# Quine-McCluskey merging. An implicant is {value mask}, and mask bits are
# the inputs it does not depend on. Only implicants that touch an onset
# minterm come back.
proc ::zilk::logic::PrimeImplicants {width onset dcset} {
    variable implicant_limit
    set level {}
    foreach minterm [concat [dict keys $onset] [dict keys $dcset]] {
        dict set level [list $minterm 0] 1
    }
    set formed [dict size $level]
    set primes {}

    while {[dict size $level]} {
        set next {}
        set merged {}
        foreach implicant [dict keys $level] {
            lassign $implicant value mask
            for {set b 0} {$b < $width} {incr b} {
                set bit [expr {1 << $b}]
                if {($mask & $bit) || ($value & $bit)} {
                    continue
                }
                set partner [list [expr {$value | $bit}] $mask]
                if {![dict exists $level $partner]} {
                    continue
                }
                dict set merged $implicant 1
                dict set merged $partner 1
                set wider [list $value [expr {$mask | $bit}]]
                if {![dict exists $next $wider]} {
                    dict set next $wider 1
                    if {[incr formed] > $implicant_limit} {
                        return -code error -errorcode {ZILK LOGIC LIMIT} \
                            "minimise over $width inputs formed more than $implicant_limit implicants (zilk::logic::implicant_limit)"
                    }
                }
            }
        }
        foreach implicant [dict keys $level] {
            if {![dict exists $merged $implicant]} {
                lappend primes $implicant
            }
        }
        set level $next
    }

    set useful {}
    foreach prime $primes {
        if {[llength [Covered $prime $onset]]} {
            lappend useful $prime
        }
    }
    return $useful
}

proc ::zilk::logic::Covered {implicant onset} {
    lassign $implicant value mask
    set result {}
    set sub $mask
    while 1 {
        set minterm [expr {$value | $sub}]
        if {[dict exists $onset $minterm]} {
            lappend result $minterm
        }
        if {$sub == 0} {
            break
        }
        set sub [expr {($sub - 1) & $mask}]
    }
    return $result
}

# The key has one character per input in NAMES order, 0 for a negated
# literal, 1 for a plain one and 2 for an absent input. Products are
# printed in key order.
proc ::zilk::logic::ProductKey {width implicant} {
    lassign $implicant value mask
    set key ""
    for {set b [expr {$width - 1}]} {$b >= 0} {incr b -1} {
        if {($mask >> $b) & 1} {
            append key 2
        } else {
            append key [expr {($value >> $b) & 1}]
        }
    }
    return $key
}

# Cost is {products literals}, compared in that order.
proc ::zilk::logic::Better {cost best} {
    lassign $cost products literals
    lassign $best bestProducts bestLiterals
    if {$products != $bestProducts} {
        return [expr {$products < $bestProducts}]
    }
    return [expr {$literals < $bestLiterals}]
}

# Take every prime that is the only one left for some minterm. Returns 0
# when a minterm has no prime left, which ends that branch.
proc ::zilk::logic::TakeEssentials {tableName uncoveredName availableName chosenName} {
    upvar 1 $tableName table $uncoveredName uncovered \
        $availableName available $chosenName chosen
    set changed 1
    while {$changed} {
        set changed 0
        foreach minterm [dict keys $uncovered] {
            if {![dict exists $uncovered $minterm]} {
                continue
            }
            set left {}
            foreach prime [dict get $table covering $minterm] {
                if {[dict exists $available $prime]} {
                    lappend left $prime
                }
            }
            if {[llength $left] == 0} {
                return 0
            }
            if {[llength $left] == 1} {
                Choose table uncovered available chosen [lindex $left 0]
                set changed 1
            }
        }
    }
    return 1
}

proc ::zilk::logic::Choose {tableName uncoveredName availableName chosenName prime} {
    upvar 1 $tableName table $uncoveredName uncovered \
        $availableName available $chosenName chosen
    lappend chosen $prime
    dict unset available $prime
    foreach minterm [dict get $table covers $prime] {
        dict unset uncovered $minterm
    }
}

# Drop a prime when another available prime of lower rank covers all of
# its uncovered minterms. Swapping one for the other never makes a cover
# costlier, so the minimum is kept.
proc ::zilk::logic::DropDominated {tableName uncoveredName availableName} {
    upvar 1 $tableName table $uncoveredName uncovered $availableName available
    set reach {}
    foreach prime [dict keys $available] {
        set mine {}
        foreach minterm [dict get $table covers $prime] {
            if {[dict exists $uncovered $minterm]} {
                lappend mine $minterm
            }
        }
        if {[llength $mine] == 0} {
            dict unset available $prime
        } else {
            dict set reach $prime $mine
        }
    }

    foreach prime [dict keys $reach] {
        set mine [dict get $reach $prime]
        set rank [dict get $table rank $prime]
        set rivals {}
        foreach other [dict get $table covering [lindex $mine 0]] {
            if {$other != $prime && [dict exists $reach $other]
                    && [dict get $table rank $other] < $rank} {
                lappend rivals $other
            }
        }
        foreach other $rivals {
            set theirs [dict get $reach $other]
            set inside 1
            foreach minterm $mine {
                if {$minterm ni $theirs} {
                    set inside 0
                    break
                }
            }
            if {$inside} {
                dict unset reach $prime
                dict unset available $prime
                break
            }
        }
    }
}

# A lower bound from minterms that share no available prime, picked
# greedily with the most constrained minterm first. Each needs a prime of
# its own, with at least its cheapest literal count.
proc ::zilk::logic::LowerBound {tableName options} {
    upvar 1 $tableName table
    set sizes {}
    dict for {minterm left} $options {
        lappend sizes [list $minterm [llength $left]]
    }
    set used {}
    set products 0
    set literals 0
    foreach entry [lsort -integer -index 1 $sizes] {
        set left [dict get $options [lindex $entry 0]]
        set clash 0
        foreach prime $left {
            if {[dict exists $used $prime]} {
                set clash 1
                break
            }
        }
        if {$clash} {
            continue
        }
        set cheapest ""
        foreach prime $left {
            dict set used $prime 1
            set count [dict get $table literals $prime]
            if {$cheapest eq "" || $count < $cheapest} {
                set cheapest $count
            }
        }
        incr products
        incr literals $cheapest
    }
    return [list $products $literals]
}

proc ::zilk::logic::CostOf {tableName chosen} {
    upvar 1 $tableName table
    set literals 0
    foreach prime $chosen {
        incr literals [dict get $table literals $prime]
    }
    return [list [llength $chosen] $literals]
}

proc ::zilk::logic::Search {tableName uncovered available chosen bestName} {
    upvar 1 $tableName table $bestName best
    variable search_limit

    dict incr table nodes
    if {[dict get $table nodes] > $search_limit} {
        return -code error -errorcode {ZILK LOGIC LIMIT} \
            "minimise over [dict get $table width] inputs passed the limit of $search_limit cover search nodes (zilk::logic::search_limit)"
    }

    if {![TakeEssentials table uncovered available chosen]} {
        return
    }
    DropDominated table uncovered available
    if {![TakeEssentials table uncovered available chosen]} {
        return
    }
    if {[dict size $uncovered] == 0} {
        set cost [CostOf table $chosen]
        if {$best eq "" || [Better $cost $best]} {
            set best $cost
            dict set table cover $chosen
        }
        return
    }

    set options {}
    foreach minterm [dict keys $uncovered] {
        set left {}
        foreach prime [dict get $table covering $minterm] {
            if {[dict exists $available $prime]} {
                lappend left $prime
            }
        }
        dict set options $minterm $left
    }

    # Prune
    if {$best ne ""} {
        lassign [CostOf table $chosen] products literals
        lassign [LowerBound table $options] moreProducts moreLiterals
        lassign $best bestProducts bestLiterals
        incr products $moreProducts
        incr literals $moreLiterals
        if {$products > $bestProducts
                || ($products == $bestProducts && $literals >= $bestLiterals)} {
            return
        }
    }

    # Branch on the minterm with fewest primes left
    set fewest ""
    dict for {minterm left} $options {
        if {$fewest eq "" || [llength $left] < [llength $fewest]} {
            set fewest $left
        }
    }
    set ranked {}
    foreach prime $fewest {
        lappend ranked [list $prime [dict get $table rank $prime]]
    }

    # Branch i takes prime i and rules out the primes tried before it.
    # Primes go in rank order (fewest literals, then key) and a cover
    # replaces the best only when strictly cheaper, so ties go to the first
    # cover found in that order.
    foreach entry [lsort -integer -index 1 $ranked] {
        set prime [lindex $entry 0]
        set branchUncovered $uncovered
        set branchAvailable $available
        set branchChosen $chosen
        Choose table branchUncovered branchAvailable branchChosen $prime
        Search table $branchUncovered $branchAvailable $branchChosen best
        dict unset available $prime
    }
}

proc ::zilk::logic::FormatProduct {names implicant} {
    lassign $implicant value mask
    set width [llength $names]
    set literals {}
    set b $width
    foreach name $names {
        incr b -1
        if {($mask >> $b) & 1} {
            continue
        }
        lappend literals [expr {($value >> $b) & 1 ? $name : "!$name"}]
    }
    return [join $literals &]
}

proc ::zilk::logic::minimise {names onset dcset} {
    CheckNames $names
    set width [llength $names]
    set onset [CheckSet $names $onset onset]
    set dcset [CheckSet $names $dcset dcset]
    foreach minterm [dict keys $onset] {
        if {[dict exists $dcset $minterm]} {
            return -code error -errorcode {ZILK LOGIC OVERLAP} \
                "minterm $minterm of \"$names\" is in both the onset and the dcset"
        }
    }

    if {[dict size $onset] == 0} {
        return 0
    }
    if {[dict size $onset] + [dict size $dcset] == (1 << $width)} {
        return 1
    }

    # Cover table
    set primes [PrimeImplicants $width $onset $dcset]
    set table [dict create width $width nodes 0 cover {}]
    set order {}
    set p 0
    foreach prime $primes {
        set key [ProductKey $width $prime]
        set literals [string length [string map {2 {}} $key]]
        dict set table implicant $p $prime
        dict set table key $p $key
        dict set table literals $p $literals
        dict set table covers $p [Covered $prime $onset]
        lappend order [list $p $literals $key]
        incr p
    }
    set order [lsort -index 2 $order]
    set order [lsort -integer -index 1 $order]
    set rank 0
    foreach entry $order {
        dict set table rank [lindex $entry 0] $rank
        incr rank
    }
    set covering {}
    foreach entry $order {
        set prime [lindex $entry 0]
        foreach minterm [dict get $table covers $prime] {
            dict lappend covering $minterm $prime
        }
    }
    dict set table covering $covering

    # Exact cover
    set available {}
    foreach entry $order {
        dict set available [lindex $entry 0] 1
    }
    set best ""
    Search table $onset $available {} best

    set products {}
    foreach prime [dict get $table cover] {
        lappend products [list [dict get $table key $prime] \
            [FormatProduct $names [dict get $table implicant $prime]]]
    }
    set products [lsort -index 0 $products]
    if {[llength $products] == 1} {
        return [lindex $products 0 1]
    }
    set terms {}
    foreach product $products {
        lappend terms "([lindex $product 1])"
    }
    return [join $terms " | "]
}

# Comparison

proc ::zilk::logic::differences {expressionA expressionB names {dcset {}}} {
    CheckNames $names
    set trees {}
    foreach expression [list $expressionA $expressionB] {
        set tree [parse $expression]
        foreach name [variables $tree] {
            if {$name ni $names} {
                return -code error -errorcode {ZILK LOGIC NAMES} \
                    "\"$expression\" uses \"$name\", which is not in \"$names\""
            }
        }
        lappend trees $tree
    }
    set ignore [CheckSet $names $dcset dcset]

    set result {}
    for {set i 0} {$i < (1 << [llength $names])} {incr i} {
        if {[dict exists $ignore $i]} {
            continue
        }
        set values [vector $names $i]
        if {[evaluate [lindex $trees 0] $values] != [evaluate [lindex $trees 1] $values]} {
            lappend result $i
        }
    }
    return $result
}
