# Ladder prototype tests
package require tcltest
namespace import ::tcltest::*

# Keep scratch files out of the work tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] enngmc-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
source [file join $here .. model ladder.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test proto-values {the prototype matches the plan's values within 0.2 %} -body {
    lassign [ladder::prototype] c1 l2 c2
    list [near $c1 1.747 0.002] [near $l2 1.168 0.002] [near $c2 0.1181 0.002]
} -result {1 1 1}

test proto-edges {passband edge 0.868, stopband edge 2.353 and notch 26.9 MHz} -body {
    set proto [ladder::prototype]
    lassign $proto c1 l2 c2
    list [near [ladder::crossing $proto 0.5000001 0.7 0.99] 0.868 0.002] \
        [near [ladder::crossing $proto 40.0 1.5 2.69] 2.353 0.002] \
        [near [expr {1.0 / sqrt($l2 * $c2)}] 2.69 0.002]
} -result {1 1 1}

test gmc-ideal {the ideal Gm-C ladder has the prototype's edge, ripple and floor} -body {
    set proto [ladder::prototype]
    lassign [ladder::gmc_figures $proto [ladder::ideal_scales] 0 {0 0 0} {0 0 0}] edge ripple stop
    list [format %.4f $edge] [format %.3f $ripple] [format %.2f $stop]
} -result {1.0000 0.500 40.00}

test gmc-scale {Gm 4 % high moves the edge 4 % up} -body {
    set proto [ladder::prototype]
    set scales [lmap k [ladder::ideal_scales] {expr {$k * 1.04}}]
    format %.4f [lindex [ladder::gmc_figures $proto $scales 0 {0 0 0} {0 0 0}] 0]
} -result 1.0400

test gmc-load {added capacitance lowers the edge} -body {
    set proto [ladder::prototype]
    expr {[lindex [ladder::gmc_figures $proto [ladder::ideal_scales] 0 {0.1 0.1 0.1} {0 0 0}] 0] < 0.99}
} -result 1

test farads {C1 at a 9.5 MHz edge with 200 uS} -body {
    format %.3f [expr {[ladder::farads 1.747 9.5e6] * 1e12}]
} -result 5.854

test placement-prototype {the prototype's own notch place keeps C2 and gives its 40 dB floor} -body {
    lassign [ladder::placement [ladder::prototype] 2.6922] scale ripple loss floor attenuation
    list [format %.3f $scale] [format %.2f $ripple] [format %.1f $floor] [format %.1f $attenuation] [expr {$loss > $floor}]
} -result {1.000 0.50 40.0 40.0 1}

test placement-low {a lower notch needs more C2, gains at 25 MHz and loses rebound} -body {
    set proto [ladder::prototype]
    lassign [ladder::placement $proto 2.61] low_scale - low_loss low_floor
    lassign [ladder::placement $proto 2.77] high_scale - high_loss high_floor
    list [expr {$low_scale > 1.0 && $high_scale < 1.0}] [expr {$low_loss > $high_loss}] [expr {$low_floor < $high_floor}]
} -result {1 1 1}

test prototype-floor {a prototype with a 42 dB floor puts its notch further out} -body {
    set wide [ladder::prototype_for 42.0]
    lassign $wide c1 l2 c2
    list [format %.1f [lindex [ladder::figures $wide] 1]] [format %.2f [expr {1.0 / sqrt($l2 * $c2)}]] \
        [format %.1f $ladder::stop_db]
} -result {42.0 2.89 40.0}

test mim-known {a 10 um kit MIM square is 151.6 fF} -body {
    format %.1f [expr {[ladder::mim 10.0] * 1e15}]
} -result 151.6

test node-total {a node sums its parts and one bank step a code} -body {
    set parts [dict create outputs 1.0 inputs 2.0 common 3.0 balance 4.0 load 5.0 bank 6.0 wires 7.0 step 0.5]
    list [ladder::node_total $parts 0] [ladder::node_total $parts 4]
} -result {28.0 30.0}

test node-missing {a node without its bank fails} -body {
    ladder::node_total [dict create outputs 1.0 inputs 2.0 common 3.0 balance 4.0 load 5.0 wires 7.0 step 0.5] 0
} -returnCodes error -match glob -result {*bank*}

test nodes-balance {C3 comes to C1 at every code, and C2 counts half of each wire's bank} -body {
    set nodes [ladder::nodes]
    set c1 [ladder::node_total [dict get $nodes C1] 6]
    set c3 [ladder::node_total [dict get $nodes C3] 6]
    list [expr {abs($c3 / $c1 - 1.0) < 0.01}] \
        [format %.3f [expr {[dict get $nodes C2 bank] / [lindex $ladder::bank_c2 0]}]]
} -result {1 0.500}

# Element values of a written netlist, by instance name, and its model line
proc written {what} {
    set path [file join [temporaryDirectory] $what.spice]
    set channel [open $path w]
    ladder::write_$what $channel
    close $channel
    set channel [open $path r]
    set values {}
    set model ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^([crl]\w*) \S+ \S+ (\S+)$} $line -> name value]} {
            dict set values $name $value
        } elseif {[string match .model* $line]} {
            set model $line
        }
    }
    close $channel
    file delete $path
    list $values $model
}

test netlist-ideal {ideal ladder capacitors per wire are twice the unrounded differential values} -body {
    lassign [ladder::prototype] c1 l2 c2
    set values [lindex [written ideal] 0]
    list [expr {[dict get $values c1p] == 2.0 * [ladder::farads $c1 10e6]}] \
        [expr {[dict get $values c3n] == [dict get $values c1p]}] \
        [expr {[dict get $values cln] == 2.0 * [ladder::farads $l2 10e6]}] \
        [expr {[dict get $values c2p] == 2.0 * [ladder::farads $c2 10e6]}] \
        [format %.4f [expr {[dict get $values c1p] * 1e12}]]
} -result {1 1 1 1 11.1331}

test netlist-model {ideal OTAs at exactly 200 uS with no parasitic or excess phase} -body {
    lindex [written ideal] 1
} -result {.model lpf_ideal_ota lpf_ota_va gm=0.0002 go=0 co=0 ci=0 cf=0 c3=0 tp=0 tz=0}

test netlist-rlc {prototype at 10 MHz with 1/gm terminations, the same values as the ladder} -body {
    set rlc [lindex [written rlc] 0]
    set ideal [lindex [written ideal] 0]
    list [dict get $rlc rs] [dict get $rlc rl] \
        [expr {2.0 * [dict get $rlc c1] == [dict get $ideal c1p]}] \
        [expr {2.0 * [dict get $rlc c2] == [dict get $ideal c2n]}] \
        [expr {abs(2.0 * [dict get $rlc l2] * 200e-6 * 200e-6 / [dict get $ideal clp] - 1.0) < 1e-14}] \
        [format %.3f [expr {1.0 / (2.0 * acos(-1.0) * sqrt([dict get $rlc l2] * [dict get $rlc c2])) / 1e6}]]
} -result {5000.0 5000.0 1 1 1 26.922}

cleanupTests
file delete -force $scratch
