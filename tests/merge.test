# Finger merge tests
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout merge_fingers.tcl]

proc case_text {} {
    set channel [open [file join $::here cases fingers.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

# Parameters of the device line that starts with a name
proc device {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

proc param {line key} {
    foreach word $line {
        if {[regexp "^$key=(.+)\$" $word -> value]} {
            return $value
        }
    }
    return {}
}

test merge-pair {two fingers in opposite orientation become one device with summed areas} -body {
    lassign [merge::netlist [case_text]] text merged
    set line [device $text X0]
    list $merged [lrange $line 1 5] [param $line w] [param $line ng] \
        [param $line ad] [param $line as] [param $line pd] [param $line ps]
} -result {1 {a g vss vss sg13_lv_nmos} 4u 2 5p 5p 14u 14u}

test merge-keep {devices on another gate or of another width stay apart} -body {
    lassign [merge::netlist [case_text]] text merged
    list [param [device $text X2] ng] [param [device $text X3] ng] [param [device $text X3] w] \
        [expr {[device $text X1] eq {}}]
} -result {1 1 4u 1}

test merge-other {resistors and capacitors pass unchanged and in order} -body {
    lassign [merge::netlist [case_text]] text merged
    lsearch -all -inline -regexp [split $text "\n"] {^(X4|C0|\.ends)}
} -result {{X4 a b vss rppd l=10u w=0.5u} {C0 a vss 1.5e-15} .ends}

test merge-order {the merged result does not depend on which finger comes first} -body {
    set text [case_text]
    set swapped [string map [list \
        "X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u" "X0 vss g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u"] $text]
    set first [device [lindex [merge::netlist $text] 0] X0]
    set second [device [lindex [merge::netlist $swapped] 0] X0]
    expr {$first eq $second}
} -result 1

test merge-missing {a MOS line without its areas fails} -body {
    merge::netlist ".subckt t a g\nX0 a g 0 0 sg13_lv_nmos w=2u l=1u\n.ends\n"
} -returnCodes error -match glob -result {*no ad*}

test merge-garbled {a garbled number fails} -body {
    merge::netlist ".subckt t a g\nX0 a g 0 0 sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=2u l=1u\n.ends\n"
} -returnCodes error -match glob -result {*not a number*}

test merge-open {a netlist that ends inside a subcircuit fails} -body {
    merge::netlist ".subckt t a g\nX0 a g 0 0 sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u\n"
} -returnCodes error -match glob -result {*ends inside*}

cleanupTests
