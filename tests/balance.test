# Half balance tests
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout balance.tcl]

proc case_text {} {
    set channel [open [file join $::here cases balance.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

# Row of one pair, rounded to 0.01
proc pair {rows p} {
    foreach row $rows {
        if {[lindex $row 0] eq $p} {
            return [lmap value [lrange $row 1 end] {
                expr {[string is double $value] ? round(100.0 * $value) / 100.0 : $value}
            }]
        }
    }
    return {}
}

test balance-known {totals and difference of every pair} -body {
    set rows [balance::compare [case_text]]
    list [pair $rows inp] [pair $rows outp] [pair $rows gp] [pair $rows sp]
} -result {{inn 12.0 11.6 3.39} {outn 20.0 20.5 2.47} {gn 0.5 0.5 0.0} {sn 2.0 2.04 1.98}}

test balance-order {a pair reads the same difference whichever net is larger} -body {
    set text [case_text]
    set swapped [string map {"C0 inp vss 10f" "C0 inp vss 9.6f" "C1 inn vss 9.6f" "C1 inn vss 10f"} $text]
    list [lindex [pair [balance::compare $text] inp] end] [lindex [pair [balance::compare $swapped] inp] end]
} -result {3.39 3.39}

test balance-node-order {a capacitor counts the same in either node order} -body {
    set swapped [string map {"C4 vss outn 20.5f" "C4 outn vss 20.5f"} [case_text]]
    pair [balance::compare $swapped] outp
} -result {outn 20.0 20.5 2.47}

test balance-missing {a netlist without one of the nets fails} -body {
    balance::compare [string map {"X5 xn xn sn" "X5 xq xq sn" "C11 xn vss" "C11 xq vss"} [case_text]]
} -returnCodes error -match glob -result {*no net xn*}

test balance-garbled {a garbled value fails} -body {
    balance::compare [string map {"C3 outp vss 20f" "C3 outp vss 20q"} [case_text]]
} -returnCodes error -match glob -result {*not a number*}

test balance-open {a netlist that ends inside its subcircuit fails} -body {
    balance::compare [string map {".ends" ""} [case_text]]
} -returnCodes error -match glob -result {*ends inside*}

test balance-limit {the script fails a pair 5 % apart and passes the case} -body {
    set script [file join $::here .. layout balance.tcl]
    set case [file join $::here cases balance.spice]
    set wide [makeFile [string map {"C4 vss outn 20.5f" "C4 vss outn 21.1f"} [case_text]] wide.spice]
    set good [catch {exec tclsh $script $case} output]
    set bad [catch {exec tclsh $script $wide} output]
    list $good $bad
} -result {0 1}

cleanupTests
