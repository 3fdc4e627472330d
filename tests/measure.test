# Bench measurement tests
package require tcltest
namespace import ::tcltest::*

# Keep scratch files out of the work tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] enngmc-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
source [file join $here .. model ladder.tcl]

# Write rows to a scratch file
proc scratch {name rows} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Sweep the passive prototype scaled to an edge, as frequency, real and imaginary rows
proc prototype_rows {edge} {
    lassign [ladder::prototype] c1 l2 c2
    set rows {}
    for {set i 0} {$i <= 168} {incr i} {
        set f [expr {100e3 * pow(10.0, $i / 50.0)}]
        set g [ladder::rlc_gain $c1 $l2 $c2 $c1 [expr {$f / $edge}]]
        lappend rows [list $f $g 0.0]
    }
    return $rows
}

# Sample a two-column record of a sine with harmonics
proc sine_rows {frequency amplitudes} {
    set rows {}
    set step [expr {1.0 / ($frequency * 200.0)}]
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * $step}]
        set v 0.0
        set k 1
        foreach a $amplitudes {
            set v [expr {$v + $a * sin(2.0 * $measure::pi * $k * $frequency * $t + 0.3 * $k)}]
            incr k
        }
        lappend rows [list $t $v]
    }
    return $rows
}

# Probe runs of a loop with gain A(f), driver impedance zo and load capacitance cl
proc probe_rows {dc poles zo cl} {
    set voltage {}
    set current {}
    for {set i 0} {$i <= 120} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 20.0)}]
        set a [list $dc 0.0]
        foreach p $poles {
            set a [ladder::cdiv $a [list 1.0 [expr {$f / $p}]]]
        }
        set yi [list 0.0 [expr {2.0 * $measure::pi * $f * $cl}]]
        set ratio [ladder::cmul [list $zo 0.0] $yi]
        set y [ladder::cdiv {1.0 0.0} [ladder::cadd {1.0 0.0} [ladder::cadd $a $ratio]]]
        set x [ladder::csub $y {1.0 0.0}]
        lappend voltage [list $f {*}$x {*}$y]
        set admittance [ladder::cadd $yi [ladder::cdiv [ladder::cadd {1.0 0.0} $a] [list $zo 0.0]]]
        set v [ladder::cdiv {1.0 0.0} $admittance]
        lappend current [list $f {*}[ladder::cmul $v $yi]]
    }
    list $voltage $current
}

# Phase margin of the true loop gain A zi / (zi + zo), found directly
proc direct_margin {dc poles zo cl} {
    set previous {}
    for {set i 0} {$i <= 12000} {incr i} {
        set f [expr {1e3 * pow(10.0, $i / 2000.0)}]
        set t [list $dc 0.0]
        foreach p $poles {
            set t [ladder::cdiv $t [list 1.0 [expr {$f / $p}]]]
        }
        set t [ladder::cdiv $t [list 1.0 [expr {2.0 * $measure::pi * $f * $cl * $zo}]]]
        if {[ladder::cabs $t] <= 1.0} {
            set phase 0.0
            foreach p $poles {
                set phase [expr {$phase - atan($f / $p)}]
            }
            set phase [expr {$phase - atan(2.0 * $measure::pi * $f * $cl * $zo)}]
            return [expr {180.0 + $phase * 180.0 / $measure::pi}]
        }
    }
}

test ac-edge-1 {the edge of the 10 MHz prototype} -body {
    set figures [measure::ac_figures [prototype_rows 10e6]]
    format %.2f [dict get $figures f3db_mhz]
} -result 10.00

test ac-edge-2 {a prototype at twice the edge reads twice the frequency} -body {
    format %.1f [dict get [measure::ac_figures [prototype_rows 20e6]] f3db_mhz]
} -result 20.0

test ac-ripple {the prototype ripple is 0.5 dB} -body {
    format %.2f [dict get [measure::ac_figures [prototype_rows 10e6]] ripple_db]
} -result 0.50

test ac-atten {the prototype stopband floor is 40 dB from 25 MHz} -body {
    format %.1f [dict get [measure::ac_figures [prototype_rows 10e6]] atten_db]
} -result 40.0

test ac-atten-edge {at a 12 MHz edge the stopband starts inside the transition band} -body {
    expr {[dict get [measure::ac_figures [prototype_rows 12e6]] atten_db] < 35.0}
} -result 1

test ac-rising {a rising response has no edge and fails} -body {
    set rows [lmap row [prototype_rows 10e6] {
        lassign $row f g
        list $f [expr {1.0 / $g}] 0.0
    }]
    measure::ac_figures $rows
} -returnCodes error -match glob -result {*never falls 3 dB*}

# Sweep the prototype on a linear grid, as the fine notch sweep and the trim-range sweeps do
proc linear_rows {edge low high points} {
    lassign [ladder::prototype] c1 l2 c2
    set rows {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$low + ($high - $low) * $i / ($points - 1.0)}]
        set g [ladder::rlc_gain $c1 $l2 $c2 $c1 [expr {$f / $edge}]]
        lappend rows [list $f $g 0.0]
    }
    return $rows
}

# A stopband as frequency and gain in dB, with two dips and two peaks
proc stopband_curve {first_dip second_dip first_peak second_peak} {
    list {1e5 0.0} {10e6 -3.0} {20e6 -30.0} [list 27e6 $first_dip] {40e6 -48.0} \
        [list 50e6 $first_peak] [list 70e6 $second_dip] [list 100e6 $second_peak] {210e6 -60.0}
}

test notch-prototype {the prototype notch lies at 2.69 times its edge on the fine sweep} -body {
    set curve [measure::merge [measure::gain_db [prototype_rows 10e6]] \
        [measure::gain_db [linear_rows 10e6 22e6 34e6 101]]]
    format %.2f [dict get [measure::notch_figures $curve 10e6] notch_ratio]
} -result 2.69

test notch-edge {the ratio is taken to the edge given, not to 10 MHz} -body {
    set curve [measure::merge [measure::gain_db [prototype_rows 11e6]] \
        [measure::gain_db [linear_rows 11e6 22e6 34e6 101]]]
    format %.2f [dict get [measure::notch_figures $curve 11e6] notch_ratio]
} -result 2.69

test notch-between-points {the notch between two points of the fine sweep is placed by the parabola} -body {
    set curve [measure::merge [measure::gain_db [prototype_rows 10.03e6]] \
        [measure::gain_db [linear_rows 10.03e6 22e6 34e6 101]]]
    lassign [ladder::prototype] c1 l2 c2
    set exact [expr {1.0 / sqrt($l2 * $c2)}]
    set ratio [dict get [measure::notch_figures $curve 10.03e6] notch_ratio]
    list [format %.4f $exact] [expr {abs($ratio - $exact) < 2e-4}]
} -result {2.6922 1}

test notch-vertex-known {a power parabola's vertex is found from three unequally spaced points} -body {
    set points {}
    foreach f {26.90e6 27.00e6 27.15e6} {
        set power [expr {1e-4 * pow(($f - 26.97e6) / 1e6, 2) + 1e-8}]
        lappend points [list $f [expr {10.0 * log10($power)}]]
    }
    format %.4f [expr {[measure::vertex {*}$points] / 1e6}]
} -result 26.9700

test notch-vertex-coarse {points more than 1 % apart leave the lowest sample} -body {
    measure::vertex {20e6 -30.0} {27e6 -70.0} {40e6 -48.0}
} -result 27e6

test notch-known {depth is the highest gain above the notch less the notch} -body {
    set figures [measure::notch_figures [stopband_curve -70.0 -60.0 -42.0 -48.0] 10e6]
    list [format %.2f [dict get $figures notch_ratio]] [format %.1f [dict get $figures notch_db]]
} -result {2.70 28.0}

test notch-first-dip {the first dip is the notch, though the second is deeper} -body {
    set figures [measure::notch_figures [stopband_curve -60.0 -70.0 -42.0 -48.0] 10e6]
    list [format %.2f [dict get $figures notch_ratio]] [format %.1f [dict get $figures notch_db]]
} -result {2.70 18.0}

test notch-tail {a tail that falls below the notch is not the notch} -body {
    set curve [list {1e5 0.0} {10e6 -3.0} {20e6 -30.0} {27e6 -60.0} {30e6 -50.0} {50e6 -41.0} \
        {100e6 -52.0} {190e6 -62.0} {200e6 -63.0} {210e6 -64.0}]
    set figures [measure::notch_figures $curve 10e6]
    list [format %.2f [dict get $figures notch_ratio]] [format %.1f [dict get $figures notch_db]]
} -result {2.70 19.0}

test notch-none {a gain that falls all the way has its notch at 200 MHz, no depth} -body {
    set curve [list {1e5 0.0} {10e6 -3.0} {20e6 -30.0} {50e6 -45.0} {100e6 -52.0} {200e6 -60.0} {210e6 -61.0}]
    set figures [measure::notch_figures $curve 10e6]
    list [format %.1f [dict get $figures notch_ratio]] [format %.1f [dict get $figures notch_db]]
} -result {20.0 0.0}

test notch-rebound-order {the higher rebound counts, in either order} -body {
    set figures [measure::notch_figures [stopband_curve -70.0 -60.0 -48.0 -42.0] 10e6]
    format %.1f [dict get $figures notch_db]
} -result 28.0

test notch-merge {merged sweeps keep rising frequency and each frequency once} -body {
    measure::merge {{3 -1} {1 -3}} {{2 -2} {3 -1}}
} -result {{1 -3} {2 -2} {3 -1}}

test notch-no-stopband {a sweep that stops short of 1.5 times the edge fails} -body {
    measure::notch_figures {{1e5 0.0} {10e6 -3.0} {12e6 -8.0}} 10e6
} -returnCodes error -match glob -result {*no stopband points*}

# Write the five sweeps of the ac bench into a folder, the trim-range ends at their own edges
proc ac_folder {name low_edge high_edge} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    scratch $name/ac_trim.txt [prototype_rows 10e6]
    scratch $name/ac_notch.txt [linear_rows 10e6 22e6 34e6 101]
    scratch $name/ac_mid.txt [prototype_rows 9.5e6]
    scratch $name/ac_code0.txt [linear_rows $low_edge 100e3 20e6 60]
    scratch $name/ac_code15.txt [linear_rows $high_edge 100e3 20e6 60]
    return $folder
}

# Figures that the ac entry point prints, as a dict
proc ac_bench {folder} {
    set figures {}
    foreach line [split [exec tclsh [file join $::here .. benches measure.tcl] ac $folder] "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test ac-bench-range {the bench prints both ends of the trim range, each from its own sweep} -body {
    set figures [ac_bench [ac_folder range 12e6 8e6]]
    lmap key {f3db_code0_mhz f3db_code15_mhz f3db_mid_mhz notch_ratio} {format %.1f [dict get $figures $key]}
} -cleanup {
    file delete -force [file join [temporaryDirectory] range]
} -result {12.0 8.0 9.5 2.7}

test ac-bench-range-swapped {swapped ends read swapped} -body {
    set figures [ac_bench [ac_folder swapped 8e6 12e6]]
    lmap key {f3db_code0_mhz f3db_code15_mhz} {format %.1f [dict get $figures $key]}
} -cleanup {
    file delete -force [file join [temporaryDirectory] swapped]
} -result {8.0 12.0}

test ac-bench-no-notch {the bench fails without its fine notch sweep} -body {
    set folder [ac_folder no_notch 12e6 8e6]
    file delete [file join $folder ac_notch.txt]
    exec tclsh [file join $::here .. benches measure.tcl] ac $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] no_notch]
} -returnCodes error -match glob -result {*no data file*ac_notch.txt*}

test ac-bench-garbled-range {the bench fails on a garbled trim-range sweep} -body {
    set folder [ac_folder garbled_range 12e6 8e6]
    file copy -force [file join $here cases garbled_ac.txt] [file join $folder ac_code15.txt]
    exec tclsh [file join $::here .. benches measure.tcl] ac $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] garbled_range]
} -returnCodes error -match glob -result {*not a number*}

test thd-known {1 % of third harmonic is -40 dBc} -body {
    lassign [measure::thd [sine_rows 2e6 {0.1 0.0 0.001}] 2e6 4] value amplitude
    list [format %.2f $value] [format %.4f $amplitude]
} -result {-40.00 0.1000}

test thd-sum {1 % each of second and third harmonic is -36.99 dBc} -body {
    format %.2f [lindex [measure::thd [sine_rows 2e6 {0.1 0.001 0.001}] 2e6 4] 0]
} -result -36.99

test thd-short {a record shorter than the window fails} -body {
    measure::thd [lrange [sine_rows 2e6 {0.1 0.0 0.001}] 0 300] 2e6 4
} -returnCodes error -match glob -result {*shorter than*}

test harmonic-known {second and third harmonic read apart, each in its own place} -body {
    set rows [sine_rows 2e6 {0.1 0.001 0.0001}]
    list [format %.2f [measure::harmonic_dbc $rows 2e6 4 2]] [format %.2f [measure::harmonic_dbc $rows 2e6 4 3]]
} -result {-40.00 -60.00}

test harmonic-swapped {the same levels the other way round} -body {
    set rows [sine_rows 2e6 {0.1 0.0001 0.001}]
    list [format %.2f [measure::harmonic_dbc $rows 2e6 4 2]] [format %.2f [measure::harmonic_dbc $rows 2e6 4 3]]
} -result {-60.00 -40.00}

test harmonic-short {a record shorter than the window fails} -body {
    measure::harmonic_dbc [lrange [sine_rows 2e6 {0.1 0.001}] 0 300] 2e6 4 2
} -returnCodes error -match glob -result {*shorter than*}

# Sample the common mode of n1, nL and n3 at vcm with a tone and its second harmonic on each
proc cm_rows {frequency amplitudes} {
    set rows {}
    set step [expr {1.0 / ($frequency * 200.0)}]
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * $step}]
        set row [list $t]
        foreach a $amplitudes {
            set fundamental [expr {0.003 * sin(2.0 * $measure::pi * $frequency * $t)}]
            set second [expr {$a * sin(2.0 * $measure::pi * 2.0 * $frequency * $t + 0.7)}]
            lappend row [expr {0.6 + $fundamental + $second}]
        }
        lappend rows $row
    }
    return $rows
}

test cm2-known {each node reads its own common mode at twice the tone, in mV} -body {
    set figures [measure::cm2_figures [cm_rows 2e6 {0.055 0.020 0.004}] 2e6 4]
    lmap key {cm2_n1_mv cm2_nl_mv cm2_out_mv cm2_max_mv} {format %.3f [dict get $figures $key]}
} -result {55.000 20.000 4.000 55.000}

test cm2-worst-last {the largest is kept when it lies on the output} -body {
    set figures [measure::cm2_figures [cm_rows 2e6 {0.004 0.020 0.055}] 2e6 4]
    lmap key {cm2_n1_mv cm2_out_mv cm2_max_mv} {format %.3f [dict get $figures $key]}
} -result {4.000 55.000 55.000}

test cm2-short {a record shorter than the window fails} -body {
    measure::cm2_figures [lrange [cm_rows 2e6 {0.01 0.01 0.01}] 0 300] 2e6 4
} -returnCodes error -match glob -result {*shorter than*}

test thd-bench-harmonics {the thd bench prints HD2 and HD3 beside THD} -body {
    set folder [file join [temporaryDirectory] thd-bench]
    file mkdir $folder
    file copy -force [scratch thd_out.txt [sine_rows 2e6 {0.1 0.002 0.0005}]] [file join $folder thd_out.txt]
    file copy -force [scratch thd_cm.txt [cm_rows 2e6 {0.005 0.006 0.007}]] [file join $folder thd_cm.txt]
    set printed [exec tclsh [file join $::here .. benches measure.tcl] thd $folder]
    list [regexp {hd2_dbc = -33\.97} $printed] [regexp {hd3_dbc = -46\.02} $printed]
} -result {1 1}

test thd-bench-common-mode {the thd bench prints every node's common mode and the largest} -body {
    set folder [file join [temporaryDirectory] thd-bench-cm]
    file mkdir $folder
    file copy -force [scratch thd_out.txt [sine_rows 2e6 {0.1 0.002 0.0005}]] [file join $folder thd_out.txt]
    file copy -force [scratch thd_cm.txt [cm_rows 2e6 {0.012 0.031 0.008}]] [file join $folder thd_cm.txt]
    set printed [exec tclsh [file join $::here .. benches measure.tcl] thd $folder]
    lmap name {n1 nl out max} {
        regexp "cm2_${name}_mv = (\\S+)" $printed -> value
        format %.2f $value
    }
} -result {12.00 31.00 8.00 31.00}

test thd-bench-no-common-mode {the thd bench fails without its common-mode record} -body {
    set folder [file join [temporaryDirectory] thd-no-cm]
    file mkdir $folder
    file copy -force [scratch thd_out.txt [sine_rows 2e6 {0.1 0.002 0.0005}]] [file join $folder thd_out.txt]
    catch {exec tclsh [file join $::here .. benches measure.tcl] thd $folder} out
    set out
} -match glob -result {*Error:*thd_cm.txt*}

test thd-bench-garbled-common-mode {the thd bench fails on a garbled common-mode record} -body {
    set folder [file join [temporaryDirectory] thd-garbled-cm]
    file mkdir $folder
    file copy -force [scratch thd_out.txt [sine_rows 2e6 {0.1 0.002 0.0005}]] [file join $folder thd_out.txt]
    file copy -force [file join $::here cases garbled_cm.txt] [file join $folder thd_cm.txt]
    catch {exec tclsh [file join $::here .. benches measure.tcl] thd $folder} out
    set out
} -match glob -result {*Error:*not a number*}

test thd-bench-missing {the thd bench fails without its record} -body {
    set folder [file join [temporaryDirectory] thd-empty]
    file mkdir $folder
    catch {exec tclsh [file join $::here .. benches measure.tcl] thd $folder} out
    set out
} -match glob -result {*Error:*}

test tone-other {a tone at another frequency reads near zero} -body {
    expr {[measure::tone [sine_rows 2e6 {0.1}] 4e6 8] < 1e-4}
} -result 1

# Sample the two held output currents: a differential tone, and a second
# harmonic of its own size and sign on each wire, over a small bias
proc output_rows {frequency differential second_p second_n} {
    set rows {}
    set step [expr {1.0 / ($frequency * 200.0)}]
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {2.0 * $measure::pi * $frequency * $t}]
        set ip [expr {-2e-7 + $differential * sin($phase) + $second_p * cos(2.0 * $phase + 0.4)}]
        set in [expr {-2e-7 - $differential * sin($phase) + $second_n * cos(2.0 * $phase + 0.4)}]
        lappend rows [list $t $ip $in]
    }
    return $rows
}

test cm-current-known {common-mode current at twice the tone is the mean of the wires} -body {
    lassign [measure::common_mode_current [output_rows 2e6 20e-6 3e-6 1e-6] 2e6 2] common differential
    list [expr {abs($common / 2e-6 - 1.0) < 0.01}] [expr {abs($differential / 20e-6 - 1.0) < 0.01}]
} -result {1 1}

test cm-current-differential {a second harmonic of opposite sign on the wires is no common mode} -body {
    lassign [measure::common_mode_current [output_rows 2e6 20e-6 1e-6 -1e-6] 2e6 2] common
    expr {$common < 1e-9}
} -result 1

test cm-current-short {a record shorter than two periods fails} -body {
    measure::common_mode_current [lrange [output_rows 2e6 20e-6 1e-6 1e-6] 0 300] 2e6 2
} -returnCodes error -match glob -result {*shorter than*}

test cm-current-no-tone {no differential tone fails} -body {
    measure::common_mode_current [output_rows 2e6 0.0 1e-6 1e-6] 2e6 2
} -returnCodes error -match glob -result {*no differential current*}

test ota-cm-bench {the ota_cm bench prints the common-mode current in uA} -body {
    set folder [file join [temporaryDirectory] ota-cm-bench]
    file mkdir $folder
    file copy -force [scratch ota_cm_out.txt [output_rows 2e6 18e-6 0.5e-6 0.2e-6]] [file join $folder ota_cm_out.txt]
    set printed [exec tclsh [file join $::here .. benches measure.tcl] ota_cm $folder]
    regexp {cm_2f_ua = (\S+)} $printed -> common
    regexp {diff_1f_ua = (\S+)} $printed -> differential
    list [expr {abs($common / 0.35 - 1.0) < 0.01}] [expr {abs($differential / 18.0 - 1.0) < 0.01}]
} -result {1 1}

test ota-cm-bench-missing {the ota_cm bench fails without its record} -body {
    set folder [file join [temporaryDirectory] ota-cm-empty]
    file mkdir $folder
    catch {exec tclsh [file join $::here .. benches measure.tcl] ota_cm $folder} out
    set out
} -match glob -result {*Error:*no data file*}

test ota-cm-bench-garbled {the ota_cm bench fails on a garbled record} -body {
    set folder [file join [temporaryDirectory] ota-cm-garbled]
    file mkdir $folder
    file copy -force [file join $here cases garbled_ota_cm.txt] [file join $folder ota_cm_out.txt]
    catch {exec tclsh [file join $::here .. benches measure.tcl] ota_cm $folder} out
    set out
} -match glob -result {*Error:*not a number*}

test loop-margin {double injection recovers the margin of a two-pole loop with a loaded probe} -body {
    lassign [probe_rows 300.0 {1e5 3e7} 2e3 1e-12] voltage current
    set measured [measure::phase_margin [measure::loop_gain $voltage $current]]
    set expected [direct_margin 300.0 {1e5 3e7} 2e3 1e-12]
    expr {abs($measured - $expected) < 0.5}
} -result 1

test loop-margin-low {a third pole lowers the margin} -body {
    lassign [probe_rows 300.0 {1e5 3e7 6e7} 2e3 1e-12] voltage current
    set measured [measure::phase_margin [measure::loop_gain $voltage $current]]
    expr {$measured < 30.0 && abs($measured - [direct_margin 300.0 {1e5 3e7 6e7} 2e3 1e-12]) < 0.5}
} -result 1

test loop-sign {a loop gain that starts negative fails} -body {
    lassign [probe_rows -300.0 {1e5 3e7} 2e3 1e-12] voltage current
    measure::phase_margin [measure::loop_gain $voltage $current]
} -returnCodes error -match glob -result {*not above one*}

test cmfb-worst {the worst case is printed, in both orders of the files} -body {
    set folder [file join [temporaryDirectory] cmfb_worst]
    file delete -force $folder
    file mkdir $folder
    lassign [probe_rows 300.0 {1e5 3e7 6e7} 2e3 1e-12] voltage current
    scratch cmfb_worst/cmfb_n1_c0_l0_v.txt $voltage
    scratch cmfb_worst/cmfb_n1_c0_l0_i.txt $current
    lassign [probe_rows 300.0 {1e5 3e7} 2e3 1e-12] voltage current
    scratch cmfb_worst/cmfb_n3_c0_l0_v.txt $voltage
    scratch cmfb_worst/cmfb_n3_c0_l0_i.txt $current
    set first [measure::phase_margin [measure::loop_gain {*}[probe_rows 300.0 {1e5 3e7 6e7} 2e3 1e-12]]]
    set out [exec tclsh [file join $::here .. benches measure.tcl] cmfb $folder]
    regexp {pm_deg = (\S+)} $out -> worst

    # Swap the cases between the nodes
    file rename -force $folder/cmfb_n1_c0_l0_v.txt $folder/hold_v
    file rename -force $folder/cmfb_n1_c0_l0_i.txt $folder/hold_i
    file rename -force $folder/cmfb_n3_c0_l0_v.txt $folder/cmfb_n1_c0_l0_v.txt
    file rename -force $folder/cmfb_n3_c0_l0_i.txt $folder/cmfb_n1_c0_l0_i.txt
    file rename -force $folder/hold_v $folder/cmfb_n3_c0_l0_v.txt
    file rename -force $folder/hold_i $folder/cmfb_n3_c0_l0_i.txt
    set out [exec tclsh [file join $::here .. benches measure.tcl] cmfb $folder]
    regexp {pm_deg = (\S+)} $out -> swapped
    file delete -force $folder
    list [expr {abs($worst - $first) < 0.01}] [expr {abs($swapped - $first) < 0.01}]
} -result {1 1}

test cmfb-broken {a case with a negative loop gain fails the bench and is named} -body {
    set folder [file join [temporaryDirectory] cmfb_broken]
    file delete -force $folder
    file mkdir $folder
    lassign [probe_rows 300.0 {1e5 3e7} 2e3 1e-12] voltage current
    scratch cmfb_broken/cmfb_n1_c0_l0_v.txt $voltage
    scratch cmfb_broken/cmfb_n1_c0_l0_i.txt $current
    lassign [probe_rows -300.0 {1e5 3e7} 2e3 1e-12] voltage current
    scratch cmfb_broken/cmfb_nl_c0_l0_v.txt $voltage
    scratch cmfb_broken/cmfb_nl_c0_l0_i.txt $current
    try {
        exec tclsh [file join $::here .. benches measure.tcl] cmfb $folder
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {*pm_n1_c0_l0_deg = *no phase margin for nl_c0_l0*}

test cmfb-dc {each case prints its own DC loop gain, a negative one too} -body {
    set folder [file join [temporaryDirectory] cmfb_dc]
    file delete -force $folder
    file mkdir $folder
    foreach {case dc} {n1_c0_l0 300.0 n3_c15_l1 120.0 nl_c0_l0 -41.0} {
        lassign [probe_rows $dc {1e5 3e7} 2e3 1e-12] voltage current
        scratch cmfb_dc/cmfb_${case}_v.txt $voltage
        scratch cmfb_dc/cmfb_${case}_i.txt $current
    }
    catch {exec tclsh [file join $::here .. benches measure.tcl] cmfb $folder} out
    file delete -force $folder
    set result {}
    foreach case {n1_c0_l0 n3_c15_l1 nl_c0_l0} {
        regexp "loop_dc_${case} = (\\S+)" $out -> value
        lappend result [format %.0f $value]
    }
    set result
} -result {300 120 -41}

test settle-known {a step that decays to its band at 3 us settles 2 us after the start} -body {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-9}]
        set v [expr {$t < 4e-6 ? 0.1 * (1.0 - $t / 4e-6) : 0.0}]
        lappend rows [list $t $v 0.0]
    }
    format %.1f [expr {1e6 * [measure::settle $rows 0.025 1e-6 9e-6]}]
} -result 2.0

test deviation-known {the largest excursion after the start, in either column} -body {
    set rows {}
    for {set i 0} {$i <= 100} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend rows [list $t [expr {0.6 + ($t > 5e-7 ? 0.004 : 0.0)}] [expr {0.6 - ($t > 8e-7 ? 0.007 : 0.0)}]]
    }
    format %.4f [measure::deviation $rows 1e-7]
} -result 0.0070

test read-missing {a missing file fails} -body {
    measure::read_table [file join [temporaryDirectory] absent.txt] 3
} -returnCodes error -match glob -result {*no data file*}

test read-garbled {a garbled line fails} -body {
    measure::read_table [file join $here cases garbled_ac.txt] 3
} -returnCodes error -match glob -result {*not a number*}

test read-columns {a line with missing columns fails} -body {
    measure::read_table [file join $here cases short_ac.txt] 3
} -returnCodes error -match glob -result {*expected 3 columns*}

test bench-missing {the ac entry point fails in a folder with no sweeps} -body {
    set folder [file join [temporaryDirectory] empty]
    file mkdir $folder
    try {
        exec tclsh [file join $::here .. benches measure.tcl] ac $folder
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {*no data file*}

# Node voltages of a gyrator at 200 uS with node capacitors for a resonance, as the gyrator bench writes them
# Each OTA has an excess delay giving lag1 or lag2 degrees at 10 MHz, and each node a conductance
# of loss_b or loss_a degrees times Gm; swap is -1 for OTA 2 wired as in the ladder.
proc gyrator_rows {lag1 loss_b lag2 loss_a {swap -1} {low 5e6} {resonance 10e6}} {
    set pi $measure::pi
    set gm 200e-6
    set c [expr {$gm / (2.0 * $pi * $resonance)}]
    set ga [expr {$gm * tan($loss_a * $pi / 180.0)}]
    set gb [expr {$gm * tan($loss_b * $pi / 180.0)}]
    set rows_a {}
    set rows_b {}
    for {set i 0} {$i <= 300} {incr i} {
        set f [expr {$low + $i * (20e6 - $low) / 300.0}]
        set w [expr {2.0 * $pi * $f}]
        set t1 [expr {$lag1 * $pi / 180.0 * $f / 10e6}]
        set t2 [expr {$lag2 * $pi / 180.0 * $f / 10e6}]
        set g1 [list [expr {$gm * cos($t1)}] [expr {-$gm * sin($t1)}]]
        set g2 [list [expr {$swap * $gm * cos($t2)}] [expr {-$swap * $gm * sin($t2)}]]
        set ya [list $ga [expr {$w * $c}]]
        set yb [list $gb [expr {$w * $c}]]
        set loop [ladder::cmul $g1 $g2]

        # Current into node a: ya va = i + g2 vb, yb vb = g1 va
        set va [ladder::cdiv {1e-6 0.0} [ladder::csub $ya [ladder::cdiv $loop $yb]]]
        set vb [ladder::cdiv [ladder::cmul $g1 $va] $yb]
        lappend rows_a [list $f {*}$va {*}$vb]

        # Current into node b
        set vb [ladder::cdiv {1e-6 0.0} [ladder::csub $yb [ladder::cdiv $loop $ya]]]
        set va [ladder::cdiv [ladder::cmul $g2 $vb] $ya]
        lappend rows_b [list $f {*}$va {*}$vb]
    }
    list $rows_a $rows_b
}

# Gyrator figures rounded for comparison
proc gyrator_result {args} {
    set figures [measure::gyrator_figures {*}[gyrator_rows {*}$args] 10e6]
    lmap key {forward_deg back_deg worst_deg} {format %.3f [dict get $figures $key]}
}

test gyrator-lossless {a lossless gyrator without excess phase reads zero and resonates at 10 MHz} -body {
    set figures [measure::gyrator_figures {*}[gyrator_rows 0.0 0.0 0.0 0.0] 10e6]
    list [expr {abs([dict get $figures worst_deg]) < 1e-9}] \
        [expr {abs([dict get $figures inverse_q]) < 1e-9}] \
        [format %.4f [expr {[dict get $figures f0_hz] / 1e6}]]
} -result {1 1 10.0000}

test gyrator-lag {a lag of 0.5 degrees in each OTA reads +0.5} -body {
    gyrator_result 0.5 0.0 0.5 0.0
} -result {0.500 0.500 0.500}

test gyrator-lead {a lead of 0.4 degrees in each OTA reads -0.4} -body {
    gyrator_result -0.4 0.0 -0.4 0.0
} -result {-0.400 -0.400 -0.400}

test gyrator-loss {a node loss of 0.3 degrees reads -0.3 and gives the resonator positive damping} -body {
    set figures [measure::gyrator_figures {*}[gyrator_rows 0.0 0.3 0.0 0.3] 10e6]
    list [format %.3f [dict get $figures worst_deg]] \
        [expr {abs([dict get $figures loop_error_deg] + 0.3) < 0.005}] \
        [expr {abs(1.0 / [dict get $figures inverse_q] - 95.5) < 1.0}]
} -result {-0.300 1 1}

test gyrator-net {a lag of 0.8 degrees against a loss of 0.5 degrees reads +0.3} -body {
    set figures [measure::gyrator_figures {*}[gyrator_rows 0.8 0.5 0.8 0.5] 10e6]
    list [format %.3f [dict get $figures worst_deg]] \
        [expr {abs([dict get $figures loop_error_deg] - 0.3) < 0.01}] \
        [expr {[dict get $figures inverse_q] < 0.0}]
} -result {0.300 1 1}

test gyrator-sides {each integrator reads its own OTA and the node it drives} -body {
    list [gyrator_result 0.4 0.3 -0.2 0.1] [gyrator_result 0.0 0.0 0.6 0.0]
} -result {{0.100 -0.300 -0.300} {0.000 0.600 0.600}}

test gyrator-worst {the larger error is kept with its sign, in both orders} -body {
    list [lindex [gyrator_result 0.1 0.0 -0.3 0.0] 2] [lindex [gyrator_result -0.3 0.0 0.1 0.0] 2] \
        [lindex [gyrator_result 0.3 0.0 -0.1 0.0] 2] [lindex [gyrator_result -0.1 0.0 0.3 0.0] 2]
} -result {-0.300 -0.300 0.300 0.300}

test gyrator-detuned {node capacitors for 8 MHz still read the loss at unity gain} -body {
    set figures [measure::gyrator_figures {*}[gyrator_rows 0.5 0.3 0.5 0.3 -1 5e6 8e6] 10e6]
    list [format %.3f [dict get $figures worst_deg]] [format %.3f [dict get $figures excess_deg]] \
        [format %.3f [dict get $figures loss_deg]] [format %.2f [expr {[dict get $figures f0_hz] / 1e6}]]
} -result {0.200 0.500 0.300 8.00}

test gyrator-unswapped {a gyrator with OTA 2's outputs not swapped fails} -body {
    measure::gyrator_figures {*}[gyrator_rows 0.0 0.1 0.0 0.1 1] 10e6
} -returnCodes error -match glob -result {*does not integrate*}

test gyrator-reversed {a reversed test current fails} -body {
    lassign [gyrator_rows 0.0 0.1 0.0 0.1] rows_a rows_b
    set rows_a [lmap row $rows_a {
        lassign $row f ar ai br bi
        list $f [expr {-$ar}] [expr {-$ai}] [expr {-$br}] [expr {-$bi}]
    }]
    measure::gyrator_figures $rows_a $rows_b 10e6
} -returnCodes error -match glob -result {*reversed*}

test gyrator-outside {a sweep that starts above 7 MHz fails} -body {
    measure::gyrator_figures {*}[gyrator_rows 0.0 0.1 0.0 0.1 -1 7.5e6] 10e6
} -returnCodes error -match glob -result {*outside the sweep*}

test gyrator-bench {the bench entry point prints the worst error, in both orders of the files} -body {
    set folder [file join [temporaryDirectory] gyrator]
    file delete -force $folder
    file mkdir $folder
    set result {}
    foreach {lag1 lag2} {0.15 -0.25 -0.25 0.15} {
        lassign [gyrator_rows $lag1 0.0 $lag2 0.0] rows_a rows_b
        scratch gyrator/gyrator_a.txt $rows_a
        scratch gyrator/gyrator_b.txt $rows_b
        set out [exec tclsh [file join $::here .. benches measure.tcl] gyrator $folder]
        regexp {gyr_phase_err_deg = (\S+)} $out -> worst
        regexp {gyr_err_ab_deg = (\S+)} $out -> forward
        lappend result [format %.3f $worst] [format %.3f $forward]
    }
    file delete -force $folder
    set result
} -result {-0.250 0.150 -0.250 -0.250}

test gyrator-missing {the gyrator entry point fails without the second run} -body {
    set folder [file join [temporaryDirectory] gyrator_missing]
    file delete -force $folder
    file mkdir $folder
    scratch gyrator_missing/gyrator_a.txt [lindex [gyrator_rows 0.0 0.1 0.0 0.1] 0]
    try {
        exec tclsh [file join $::here .. benches measure.tcl] gyrator $folder
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {*no data file*gyrator_b.txt*}

test gyrator-garbled {the gyrator entry point fails on a garbled run} -body {
    set folder [file join [temporaryDirectory] gyrator_garbled]
    file delete -force $folder
    file mkdir $folder
    lassign [gyrator_rows 0.0 0.1 0.0 0.1] rows_a rows_b
    scratch gyrator_garbled/gyrator_b.txt $rows_b
    file copy [file join $here cases garbled_gyrator.txt] [file join $folder gyrator_a.txt]
    try {
        exec tclsh [file join $::here .. benches measure.tcl] gyrator $folder
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {*not a number '-inf'*}

test gyrator-columns {a gyrator run with one node missing fails} -body {
    measure::read_table [file join $here cases short_gyrator.txt] 5
} -returnCodes error -match glob -result {*expected 5 columns*}

cleanupTests
file delete -force $scratch
