# Plot reader tests
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches plot.tcl]

set scratch [file join [temporaryDirectory] plot-test-[pid]]
file mkdir $scratch

proc write_case {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test plot-gain {a gain of 0.5 reads -6.02 dB and 3+4j reads 13.98 dB} -body {
    set path [write_case gain.txt " 1.0e5 0.5 0.0\n 1.0e7 3.0 4.0\n"]
    lmap point [plot::gain_db $path] {format "%.0f %.2f" {*}$point}
} -result {{100000 -6.02} {10000000 13.98}}

test plot-density {a density of 2e-8 V per root hertz reads 20 nV} -body {
    set path [write_case density.txt " 1e5 2e-8\n 1e6 1e-8\n"]
    lmap point [plot::density_nv $path] {format "%.0f %.1f" {*}$point}
} -result {{100000 20.0} {1000000 10.0}}

test plot-missing {a missing file fails} -body {
    plot::gain_db [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no data file*}

test plot-short {a row without its imaginary part fails} -body {
    plot::gain_db [write_case short.txt " 1e5 0.5 0\n 1e6 0.5\n"]
} -returnCodes error -match glob -result {*expected 3 columns*}

test plot-garbled {a garbled number fails} -body {
    plot::gain_db [write_case garbled.txt " 1e5 0.5 0\n 1e6 nan 0\n"]
} -returnCodes error -match glob -result {*not a number*}

test plot-empty {an empty record fails} -body {
    plot::density_nv [write_case empty.txt ""]
} -returnCodes error -match glob -result {*holds no data*}

file delete -force $scratch
cleanupTests
