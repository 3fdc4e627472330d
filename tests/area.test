# Area estimate tests
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout area.tcl]

proc case_cells {} {
    set channel [open [file join $::here cases area.spice] r]
    set text [read $channel]
    close $channel
    area::subcircuits $text
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-6 * abs($expected)}
}

# Two-finger 2 um NMOS: 1 um by (2 um + 3 x 0.5 um); MIM 11.2 um square; rppd 1.4 um by 11.6 um
test area-leaf {device areas of one leaf, with a braced width} -body {
    near [area::cell [case_cells] leaf] [expr {3.5 + 125.44 + 16.24}]
} -result 1

test area-top {two leaves and a 5 um square MIM} -body {
    near [area::cell [case_cells] top] [expr {2 * (3.5 + 125.44 + 16.24) + 25.0}]
} -result 1

test area-fixed {a cell given a fixed area is not recursed} -body {
    near [area::cell [case_cells] top {leaf 100.0}] 225.0
} -result 1

test area-count {instances of each subcircuit} -body {
    area::instances [case_cells] top
} -result {leaf 2}

test area-unknown-device {an unknown device fails} -body {
    area::device {XQ1 a b c npn13g2 w=1u l=1u}
} -returnCodes error -match glob -result {*unknown device*}

test area-missing-width {a MOS without w fails} -body {
    area::device {XM1 a b c d sg13_lv_nmos l=1u}
} -returnCodes error -match glob -result {*without w*}

test area-garbled-number {a garbled size fails} -body {
    area::device {XC1 a b cap_cmim w=1x0u l=10u}
} -returnCodes error -match glob -result {*not a number*}

test area-unknown-parameter {a braced name with no .param fails} -body {
    area::device {XM1 a b c d sg13_lv_nmos w={3*wy} l=1u}
} -returnCodes error -match glob -result {*unknown parameter*}

test area-missing-cell {an instance of no known subcircuit and no kit device fails} -body {
    area::cell [dict create top {{x1 a b nothing}}] top
} -returnCodes error -match glob -result {*unknown device*}

cleanupTests
