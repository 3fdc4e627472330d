# Ideal ladder comparison tests
package require tcltest
namespace import ::tcltest::*

# Keep scratch files out of the work tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] enngmc-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. model ladder.tcl]
source [file join $here .. model ideal.tcl]

# Gain pairs {re im} from magnitudes in dB, at zero phase
proc pairs {levels} {
    lmap level $levels {list [expr {pow(10.0, $level / 20.0)}] 0.0}
}

# Write lines to a scratch file
proc scratch {name lines} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Read the case table and compare it
proc compare_file {path} {
    set table [ideal::read_table $path {ladder prototype}]
    ideal::compare [dict get $table frequency] [dict get $table ladder] [dict get $table prototype]
}

puts "ideal.test: known answers"

test known-file {0.1 dB off at 10 MHz, deepest point at 27 MHz, a negative gain read as its size} -body {
    lassign [compare_file [file join $cases ideal_ac.txt]] error at notch
    list [format %.6f $error] $at $notch
} -result {0.100000 1.0e7 2.7e7}

test known-loss {the ladder at twice the prototype reads no error} -body {
    set prototype [pairs {-6.0 -6.5 -9.0 -60.0}]
    set ladder [lmap pair $prototype {lmap x $pair {expr {2.0 * $x}}}]
    format %.9f [lindex [ideal::compare {1e6 5e6 10e6 27e6} $ladder $prototype] 0]
} -result 0.000000000

test known-no-loss {a ladder equal to the prototype reads the whole 6.02 dB} -body {
    set prototype [pairs {-6.0 -20.0}]
    format %.4f [lindex [ideal::compare {1e6 2e6} $prototype $prototype] 0]
} -result 6.0206

test known-theory {the leap-frog Gm-C equations give twice the prototype at every frequency} -body {
    set proto [ladder::prototype]
    lassign $proto c1 l2 c2
    set worst 0.0
    for {set i 0} {$i <= 400} {incr i} {
        set w [expr {0.01 * pow(500.0, $i / 400.0)}]
        set ladder [ladder::gmc_gain $proto [ladder::ideal_scales] 0 {0 0 0} {0 0 0} $w]
        set prototype [ladder::rlc_gain $c1 $l2 $c2 $c1 $w]
        set worst [expr {max($worst, abs(20.0 * log10($ladder / $prototype)))}]
    }
    expr {$worst < 1e-9}
} -result 1

puts "ideal.test: the worst is picked in either order"

# Ladder levels that stand off the prototype less its loss by the given steps
proc offsets {prototype steps} {
    lmap level $prototype step $steps {expr {$level + $ideal::loss_db + $step}}
}

test order-first {worst point first, as a step up} -body {
    set prototype {-6 -7 -8}
    set ladder [offsets $prototype {0.07 -0.03 0.0}]
    set result [ideal::compare {1e6 2e6 3e6} [pairs $ladder] [pairs $prototype]]
    list [format %.6f [lindex $result 0]] [lindex $result 1]
} -result {0.070000 1e6}

test order-last {worst point last, as a step down} -body {
    set prototype {-6 -7 -8}
    set ladder [offsets $prototype {0.03 0.0 -0.07}]
    set result [ideal::compare {1e6 2e6 3e6} [pairs $ladder] [pairs $prototype]]
    list [format %.6f [lindex $result 0]] [lindex $result 1]
} -result {0.070000 3e6}

test order-notch {deepest prototype point found wherever it lies} -body {
    set ladder [pairs {0 0 0}]
    list [lindex [ideal::compare {1e6 2e6 3e6} $ladder [pairs {-90 -20 -10}]] 2] \
        [lindex [ideal::compare {1e6 2e6 3e6} $ladder [pairs {-10 -20 -90}]] 2]
} -result {1e6 3e6}

puts "ideal.test: missing or garbled output fails"

test fail-no-file {no simulation output} -body {
    compare_file [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no simulation output *}

test fail-no-rows {a header and no data} -body {
    compare_file [scratch empty.txt [list " frequency ladder ladder prototype prototype"]]
} -cleanup {
    file delete [file join [temporaryDirectory] empty.txt]
} -returnCodes error -match glob -result {*holds no data rows}

test fail-vector {the prototype vector is missing} -body {
    compare_file [file join $cases ideal_novector.txt]
} -returnCodes error -match glob -result {*has no complex vector prototype}

test fail-nan {a nan in the prototype} -body {
    compare_file [file join $cases ideal_garbled.txt]
} -returnCodes error -match glob -result {*row 4 holds 'nan', not a finite number}

test fail-short-row {a row cut short} -body {
    compare_file [scratch short.txt [list " frequency ladder ladder prototype prototype" \
        " 1e6 1.0 0.0 0.5 0.0" " 2e6 1.0 0.0 0.5"]]
} -cleanup {
    file delete [file join [temporaryDirectory] short.txt]
} -returnCodes error -match glob -result {*row 3 has 4 fields, expected 5}

test fail-zero {a response of exactly zero has no level} -body {
    ideal::compare {1e6 2e6} [pairs {0 0}] [list {0.5 0.0} {0.0 0.0}]
} -returnCodes error -match glob -result {zero response at 2e6 Hz*}

test fail-grid-short {a sweep that stops early} -body {
    set frequencies {}
    for {set i 0} {$i < [ideal::grid_points] - 1} {incr i} {
        lappend frequencies [expr {5e3 * pow(10.0, $i / 2000.0)}]
    }
    ideal::check_grid $frequencies
} -returnCodes error -match glob -result {the sweep has 8000 points, expected 8001}

test fail-grid-end {a sweep that does not reach 50 MHz} -body {
    set frequencies {}
    for {set i 0} {$i < [ideal::grid_points]} {incr i} {
        lappend frequencies [expr {5e3 * pow(10.0, $i / 2000.0) * 0.99}]
    }
    ideal::check_grid $frequencies
} -returnCodes error -match glob -result {the sweep runs from *}

test grid-ok {the agreed grid passes} -body {
    set frequencies {}
    for {set i 0} {$i < [ideal::grid_points]} {incr i} {
        lappend frequencies [expr {5e3 * pow(10.0, $i / 2000.0)}]
    }
    ideal::check_grid $frequencies
} -result {}

test fail-ngspice {a deck that ngspice can't read fails} -body {
    set folder [file join [temporaryDirectory] broken]
    file mkdir [file join $folder netlist]
    scratch broken/netlist/lpf_ideal.spice [list "* empty"]
    scratch broken/netlist/lpf_rlc.spice [list "* empty"]
    scratch broken/header.spice [list "* empty"]
    set ideal::root $folder
    ideal::simulate $folder [file join $folder header.spice]
} -cleanup {
    set ideal::root [file dirname $here]
    file delete -force [file join [temporaryDirectory] broken]
} -returnCodes error -match glob -result {ngspice *, see *ideal.log}

test fail-environment {no header outside signoff} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    ideal::main
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_HEADER is not set; run through signoff}

cleanupTests
file delete -force $scratch
