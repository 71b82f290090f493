package require tcltest; namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require zilk::logic

# Helpers

# Output column of EXPRESSION over every vector of NAMES, first row first.
proc column {expression names} {
    set tree [zilk::logic::parse $expression]
    set bits ""
    foreach values [zilk::logic::vectors $names] {
        append bits [zilk::logic::evaluate $tree $values]
    }
    return $bits
}

proc onset_of {bits} {
    set onset {}
    for {set i 0} {$i < [string length $bits]} {incr i} {
        if {[string index $bits $i]} {
            lappend onset $i
        }
    }
    return $onset
}

# Sum of one full product a row, the unminimised form of ONSET.
proc reference {names onset} {
    if {[llength $onset] == 0} {
        return 0
    }
    set products {}
    foreach m $onset {
        lappend products [zilk::logic::when $names [zilk::logic::vector $names $m]]
    }
    return [join $products |]
}

proc literal_count {sum} {
    set count 0
    foreach product [split [string map {" | " |} $sum] |] {
        incr count [llength [split [string trim $product ()] &]]
    }
    return $count
}

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    if {$code != 1} {
        return "no error: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Parse trees

test logic-parse-1 {single name and constants} -body {
    list [zilk::logic::parse A] [zilk::logic::parse 0] [zilk::logic::parse " 1 "]
} -result {{var A} {const 0} {const 1}}

test logic-parse-2 {bus bits and underscores are part of a name} -body {
    zilk::logic::parse "D\[0\]&!B1_N"
} -result {and {var {D[0]}} {not {var B1_N}}}

test logic-parse-3 {AND and OR chains are flat, XOR nests to the left} -body {
    list [zilk::logic::parse "A&B*C D"] [zilk::logic::parse "A|B+C"] \
        [zilk::logic::parse "A^B^C"]
} -result {{and {var A} {var B} {var C} {var D}} {or {var A} {var B} {var C}} {xor {xor {var A} {var B}} {var C}}}

# Operators against hand truth tables

test logic-operator-1 {prefix and postfix NOT} -body {
    list [column "!A" A] [column "A'" A] [column "(A)'" A] [column "!A'" A] [column "(TE')" TE]
} -result {10 10 10 01 10}

test logic-operator-2 {AND written three ways} -body {
    list [column "A&B" {A B}] [column "A*B" {A B}] [column "A B" {A B}] [column "(A)(B)" {A B}]
} -result {0001 0001 0001 0001}

test logic-operator-3 {OR written two ways} -body {
    list [column "A|B" {A B}] [column "A+B" {A B}]
} -result {0111 0111}

test logic-operator-4 {XOR and its complement} -body {
    list [column "A^B" {A B}] [column "!(A^B)" {A B}] [column "A^B^C" {A B C}]
} -result {0110 1001 01101001}

test logic-operator-5 {constants} -body {
    list [column 0 A] [column 1 A] [column "A&1" A] [column "A|1" A] [column "A^1" A]
} -result {00 11 01 11 10}

# Precedence

test logic-precedence-1 {XOR binds tighter than AND} -body {
    list [column "A&B^C" {A B C}] [column "A&(B^C)" {A B C}] [column "(A&B)^C" {A B C}]
} -result {00000110 00000110 01010110}

test logic-precedence-2 {AND binds tighter than OR} -body {
    list [column "A|B&C" {A B C}] [column "A|(B&C)" {A B C}] [column "(A|B)&C" {A B C}]
} -result {00011111 00011111 00010101}

test logic-precedence-3 {NOT binds tighter than XOR and AND} -body {
    list [column "!A&B" {A B}] [column "!A^B" {A B}] [column "A'B" {A B}] [column "!(A&B)" {A B}]
} -result {0100 1001 0100 1110}

test logic-precedence-4 {whitespace AND sits at the AND level} -body {
    list [column "A B|C" {A B C}] [column "A B^C" {A B C}] [column "A !B" {A B}]
} -result {01010111 00000110 0010}

test logic-precedence-5 {XOR binds tighter than OR} -body {
    column "A^B|C" {A B C}
} -result 01111101

test logic-precedence-6 {parentheses override} -body {
    list [column "!(A|B)" {A B}] [column "(A|B)'" {A B}] [column "((A))" A]
} -result {1000 1000 01}

test logic-kit-1 {expressions in the form the kits write them} -body {
    list [column "(!A)" A] [column "A&!Y" {A Y}] [column "(A1&A2) | (!B1_N)" {A1 A2 B1_N}] \
        [column "!((A1*A2)+B1)" {A1 A2 B1}] [column "(!A0 * A1 * !S1)" {A0 A1 S1}]
} -result {10 0010 10101011 10101000 00100000}

test logic-kit-2 {a five-literal product is true on one row only} -body {
    set names {A1 A2 B1 C1 D1}
    set bits [column "!A1&!A2&B1&!C1&D1" $names]
    list [onset_of $bits] [zilk::logic::index $names {A1 0 A2 0 B1 1 C1 0 D1 1}]
} -result {5 5}

# Garbled expressions

test logic-garbled-1 {unbalanced open parenthesis} -body {
    failure {zilk::logic::parse "(A&B"}
} -result {{ZILK LOGIC GARBLED} {garbled boolean expression "(A&B": unbalanced "(" at character 1}}

test logic-garbled-2 {unbalanced close parenthesis} -body {
    failure {zilk::logic::parse "A&B)"}
} -result {{ZILK LOGIC GARBLED} {garbled boolean expression "A&B)": unbalanced ")" at character 4}}

test logic-garbled-3 {trailing operator} -body {
    list [failure {zilk::logic::parse "A&"}] [failure {zilk::logic::parse "A|"}] \
        [failure {zilk::logic::parse "A^"}] [failure {zilk::logic::parse "!"}]
} -result [list \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "A&": expected an operand but the expression ends at character 3}} \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "A|": expected an operand but the expression ends at character 3}} \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "A^": expected an operand but the expression ends at character 3}} \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "!": expected an operand but the expression ends at character 2}}]

test logic-garbled-4 {empty and blank strings} -body {
    list [failure {zilk::logic::parse ""}] [failure {zilk::logic::parse "   "}]
} -result [list \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "": expected an operand but the expression ends at character 1}} \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "   ": expected an operand but the expression ends at character 4}}]

test logic-garbled-5 {unknown character} -body {
    failure {zilk::logic::parse "A#B"}
} -result {{ZILK LOGIC GARBLED} {garbled boolean expression "A#B": unexpected character "#" at character 2}}

test logic-garbled-6 {repeated operators} -body {
    list [failure {zilk::logic::parse "A&&&B"}] [failure {zilk::logic::parse "&&&"}]
} -result [list \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "A&&&B": expected an operand but found "&" at character 3}} \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "&&&": expected an operand but found "&" at character 1}}]

test logic-garbled-7 {empty parentheses and a number that is not 0 or 1} -body {
    list [failure {zilk::logic::parse "()"}] [failure {zilk::logic::parse "A&2"}] \
        [failure {zilk::logic::parse "(A B"}]
} -result [list \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "()": expected an operand but found ")" at character 2}} \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "A&2": bad name or constant "2" at character 3}} \
    {{ZILK LOGIC GARBLED} {garbled boolean expression "(A B": unbalanced "(" at character 1}}]

test logic-garbled-8 {postfix NOT with nothing before it} -body {
    failure {zilk::logic::parse "'A"}
} -result {{ZILK LOGIC GARBLED} {garbled boolean expression "'A": expected an operand but found "'" at character 1}}

# Variables and evaluation

test logic-variables-1 {sorted and unique} -body {
    zilk::logic::variables [zilk::logic::parse "B&A | !B&C\[1\] | A10 | A2"]
} -result {A A2 A10 B {C[1]}}

test logic-variables-2 {constants have none} -body {
    zilk::logic::variables [zilk::logic::parse "1|0"]
} -result {}

test logic-evaluate-1 {missing variable is named} -body {
    failure {zilk::logic::evaluate [zilk::logic::parse "A&B"] {A 1}}
} -result {{ZILK LOGIC VALUE} {no value for variable "B"}}

test logic-evaluate-2 {missing variable fails even when the result is decided} -body {
    failure {zilk::logic::evaluate [zilk::logic::parse "A&B"] {A 0}}
} -result {{ZILK LOGIC VALUE} {no value for variable "B"}}

test logic-evaluate-3 {value other than 0 or 1} -body {
    failure {zilk::logic::evaluate [zilk::logic::parse "A"] {A 2}}
} -result {{ZILK LOGIC VALUE} {variable "A" is "2", not 0 or 1}}

test logic-evaluate-4 {a list that is not a tree} -body {
    failure {zilk::logic::evaluate {nand {var A}} {A 1}}
} -result {{ZILK LOGIC TREE} {not a boolean expression tree: "nand {var A}"}}

test logic-uses-1 {uses_any} -body {
    set tree [zilk::logic::parse "A&!TE_B"]
    list [zilk::logic::uses_any $tree TE_B] [zilk::logic::uses_any $tree {X A}] \
        [zilk::logic::uses_any $tree {B TE}] [zilk::logic::uses_any $tree {}] \
        [zilk::logic::uses_any [zilk::logic::parse 1] A]
} -result {1 1 0 0 0}

# Vectors

test logic-vectors-1 {binary counting order, first name most significant} -body {
    zilk::logic::vectors {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test logic-vectors-2 {no names gives one empty vector} -body {
    zilk::logic::vectors {}
} -result {{}}

test logic-vectors-3 {a name listed twice} -body {
    failure {zilk::logic::vectors {A B A}}
} -result {{ZILK LOGIC NAMES} {pin "A" is listed twice in "A B A"}}

test logic-index-1 {index and vector are inverse} -body {
    set names {S1 A B}
    set result {}
    for {set i 0} {$i < 8} {incr i} {
        lappend result [zilk::logic::index $names [zilk::logic::vector $names $i]]
    }
    list $result [zilk::logic::index {A B} {B 0 A 1}] [zilk::logic::vector {A B C} 6]
} -result {{0 1 2 3 4 5 6 7} 2 {A 1 B 1 C 0}}

test logic-index-2 {vector index just past each end} -body {
    list [failure {zilk::logic::vector {A B} 4}] [failure {zilk::logic::vector {A B} -1}] \
        [failure {zilk::logic::vector {A B} x}] [zilk::logic::vector {A B} 3]
} -result [list \
    {{ZILK LOGIC RANGE} {index "4" is outside 0..3 for "A B"}} \
    {{ZILK LOGIC RANGE} {index "-1" is outside 0..3 for "A B"}} \
    {{ZILK LOGIC RANGE} {index "x" is outside 0..3 for "A B"}} \
    {A 1 B 1}]

test logic-index-3 {index with a missing or bad value} -body {
    list [failure {zilk::logic::index {A B} {A 1}}] [failure {zilk::logic::index {A B} {A 1 B x}}]
} -result [list \
    {{ZILK LOGIC VALUE} {no value for variable "B"}} \
    {{ZILK LOGIC VALUE} {variable "B" is "x", not 0 or 1}}]

test logic-when-1 {when string follows the order of NAMES} -body {
    list [zilk::logic::when {A B} {A 1 B 0}] [zilk::logic::when {B A} {A 1 B 0}] \
        [zilk::logic::when {A} {A 0}] [zilk::logic::when {A1 A2 B1} {A1 0 A2 0 B1 1 C 1}]
} -result {A&!B !B&A !A !A1&!A2&B1}

test logic-when-2 {when string parses back to the same single row} -body {
    set names {A B C}
    set values {A 1 B 0 C 1}
    onset_of [column [zilk::logic::when $names $values] $names]
} -result 5

test logic-when-3 {missing value, bad value, no names} -body {
    list [failure {zilk::logic::when {A B} {A 1}}] [failure {zilk::logic::when {A} {A 1.0}}] \
        [failure {zilk::logic::when {} {}}]
} -result [list \
    {{ZILK LOGIC VALUE} {no value for variable "B"}} \
    {{ZILK LOGIC VALUE} {variable "A" is "1.0", not 0 or 1}} \
    {{ZILK LOGIC NAMES} {a when condition needs at least one pin}}]

# Minimisation

test logic-minimise-1 {inverter and buffer} -body {
    list [zilk::logic::minimise A {0} {}] [zilk::logic::minimise A {1} {}]
} -result {!A A}

test logic-minimise-2 {xnor2} -body {
    set sum [zilk::logic::minimise {A B} {0 3} {}]
    list $sum [column $sum {A B}]
} -result {{(!A&!B) | (A&B)} 1001}

test logic-minimise-3 {and3, or2, nand2} -body {
    list [zilk::logic::minimise {A B C} {7} {}] [zilk::logic::minimise {A B} {1 2 3} {}] \
        [zilk::logic::minimise {A B} {0 1 2} {}]
} -result {A&B&C {(A) | (B)} {(!A) | (!B)}}

test logic-minimise-4 {constants} -body {
    list [zilk::logic::minimise {A B} {} {}] [zilk::logic::minimise {A B} {0 1 2 3} {}] \
        [zilk::logic::minimise {A B} {0 3} {1 2}] [zilk::logic::minimise {A B} {} {0 1 2 3}] \
        [zilk::logic::minimise {} {0} {}] [zilk::logic::minimise {} {} {}]
} -result {0 1 1 0 1 0}

test logic-minimise-5 {three-state enable, TE_B rows are don't-care} -body {
    zilk::logic::minimise {A TE_B} {2} {1 3}
} -result A

test logic-minimise-6 {don't-cares are needed for the minimum} -body {
    set names {A B C D}
    set with [zilk::logic::minimise $names {1 3 7 11 15} {0 2 5}]
    set without [zilk::logic::minimise $names {1 3 7 11 15} {}]
    list $with [literal_count $with] [literal_count $without] \
        [zilk::logic::differences $with [reference $names {1 3 7 11 15}] $names {0 2 5}] \
        [onset_of [column $without $names]]
} -result {{(!A&!B) | (C&D)} 4 5 {} {1 3 7 11 15}}

test logic-minimise-7 {cyclic cover, the tie goes to the earlier key} -body {
    set sum [zilk::logic::minimise {A B C} {0 1 2 5 6 7} {}]
    list $sum [literal_count $sum] [onset_of [column $sum {A B C}]]
} -result {{(!A&!B) | (A&C) | (B&!C)} 6 {0 1 2 5 6 7}}

test logic-minimise-8 {the order and repeats of minterms do not matter} -body {
    list [zilk::logic::minimise {A B C} {7 6 5 2 1 0} {}] \
        [zilk::logic::minimise {A B C} {0 0 1 2 5 6 7} {}]
} -result {{(!A&!B) | (A&C) | (B&!C)} {(!A&!B) | (A&C) | (B&!C)}}

test logic-minimise-9 {literals follow NAMES order} -body {
    list [zilk::logic::minimise {B A} {1} {}] [zilk::logic::minimise {A B} {2} {}]
} -result {!B&A A&!B}

test logic-minimise-10 {onset and dcset overlap} -body {
    failure {zilk::logic::minimise {A B} {0 3} {3}}
} -result {{ZILK LOGIC OVERLAP} {minterm 3 of "A B" is in both the onset and the dcset}}

test logic-minimise-11 {minterm just past the range, negative, not a number} -body {
    list [failure {zilk::logic::minimise {A B} {4} {}}] [failure {zilk::logic::minimise {A B} {} {4}}] \
        [failure {zilk::logic::minimise {A B} {-1} {}}] [failure {zilk::logic::minimise {A B} {01} {}}] \
        [zilk::logic::minimise {A B} {3} {}]
} -result [list \
    {{ZILK LOGIC RANGE} {onset minterm "4" is outside 0..3 for "A B"}} \
    {{ZILK LOGIC RANGE} {dcset minterm "4" is outside 0..3 for "A B"}} \
    {{ZILK LOGIC RANGE} {onset minterm "-1" is outside 0..3 for "A B"}} \
    {{ZILK LOGIC RANGE} {onset minterm "01" is outside 0..3 for "A B"}} \
    A&B]

test logic-minimise-12 {bad names} -body {
    list [failure {zilk::logic::minimise {A A} {0} {}}] [failure {zilk::logic::minimise {A B&C} {0} {}}]
} -result [list \
    {{ZILK LOGIC NAMES} {pin "A" is listed twice in "A A"}} \
    {{ZILK LOGIC NAMES} {"B&C" is not a pin name}}]

test logic-minimise-13 {every 3-input function keeps its truth table} -body {
    set names {A B C}
    set wrong {}
    for {set function 0} {$function < 256} {incr function} {
        set onset {}
        for {set m 0} {$m < 8} {incr m} {
            if {($function >> $m) & 1} {
                lappend onset $m
            }
        }
        set sum [zilk::logic::minimise $names $onset {}]
        if {[llength [zilk::logic::differences $sum [reference $names $onset] $names]]} {
            lappend wrong $function
        }
    }
    set wrong
} -result {}

# Work limits

test logic-limit-1 {implicant limit, at and just past} -setup {
    set saved $zilk::logic::implicant_limit
} -body {
    set zilk::logic::implicant_limit 5
    set passed [zilk::logic::minimise {A B} {0 1 2} {}]
    set zilk::logic::implicant_limit 4
    list $passed [failure {zilk::logic::minimise {A B} {0 1 2} {}}]
} -cleanup {
    set zilk::logic::implicant_limit $saved
} -result [list {(!A) | (!B)} \
    {{ZILK LOGIC LIMIT} {minimise over 2 inputs formed more than 4 implicants (zilk::logic::implicant_limit)}}]

test logic-limit-2 {search limit, at and just past} -setup {
    set saved $zilk::logic::search_limit
} -body {
    set zilk::logic::search_limit 5
    set passed [zilk::logic::minimise {A B C} {0 1 2 5 6 7} {}]
    set zilk::logic::search_limit 4
    list $passed [failure {zilk::logic::minimise {A B C} {0 1 2 5 6 7} {}}]
} -cleanup {
    set zilk::logic::search_limit $saved
} -result [list {(!A&!B) | (A&C) | (B&!C)} \
    {{ZILK LOGIC LIMIT} {minimise over 3 inputs passed the limit of 4 cover search nodes (zilk::logic::search_limit)}}]

test logic-limit-3 {random 11-input function ends by result or by the search limit} -body {
    expr {srand(1)}
    set names {A B C D E F G H I J K}
    set onset {}
    for {set m 0} {$m < 2048} {incr m} {
        if {rand() < 0.5} {
            lappend onset $m
        }
    }
    if {[catch {zilk::logic::minimise $names $onset {}} sum options]} {
        list [dict get $options -errorcode] \
            [regexp {^minimise over 11 inputs (passed the limit of \d+ cover search nodes|formed more than \d+ implicants)} $sum]
    } else {
        list finished [expr {[onset_of [column $sum $names]] eq $onset}]
    }
} -match regexp -result {^(finished 1|\{ZILK LOGIC LIMIT\} 1)$}

# Differences

test logic-differences-1 {unequal expressions in both orders} -body {
    list [zilk::logic::differences "A&B" "A|B" {A B}] [zilk::logic::differences "A|B" "A&B" {A B}]
} -result {{1 2} {1 2}}

test logic-differences-2 {dcset rows are ignored} -body {
    list [zilk::logic::differences "A&B" "A|B" {A B} {1}] \
        [zilk::logic::differences "A|B" "A&B" {A B} {1 2}] \
        [zilk::logic::differences "A" "A&!TE_B" {A TE_B} {1 3}]
} -result {2 {} {}}

test logic-differences-3 {equal functions written differently} -body {
    list [zilk::logic::differences "!(A&B)" "!A|!B" {A B}] \
        [zilk::logic::differences "!(A^B)" "(!A&!B) | (A&B)" {A B}] \
        [zilk::logic::differences "A" "A" {A B C}]
} -result {{} {} {}}

test logic-differences-4 {a variable outside NAMES is named} -body {
    list [failure {zilk::logic::differences "A&C" "A" {A B}}] \
        [failure {zilk::logic::differences "A" "A|X1" {A B}}]
} -result [list \
    {{ZILK LOGIC NAMES} {"A&C" uses "C", which is not in "A B"}} \
    {{ZILK LOGIC NAMES} {"A|X1" uses "X1", which is not in "A B"}}]

test logic-differences-5 {garbled expression and bad dcset} -body {
    list [lindex [failure {zilk::logic::differences "A&" "A" {A}}] 0] \
        [failure {zilk::logic::differences "A" "!A" {A} {2}}]
} -result [list {ZILK LOGIC GARBLED} {{ZILK LOGIC RANGE} {dcset minterm "2" is outside 0..1 for "A"}}]

cleanupTests
