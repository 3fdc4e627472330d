# Bench measurements

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# Read a wrdata file of numeric columns; any other line is an error
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "measure: $path: expected $columns columns, got '$line'"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "measure: $path: not a number '$word'"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "measure: $path holds no data"
    }
    return $rows
}

# Turn rows of frequency, real and imaginary parts into frequency and gain in dB
proc measure::gain_db {rows} {
    set result {}
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0.0} {
            error "measure: zero response at $frequency Hz"
        }
        lappend result [list $frequency [expr {20.0 * log10($magnitude)}]]
    }
    return $result
}

# Gain at one frequency, interpolated in log frequency
proc measure::gain_at {curve frequency} {
    set previous {}
    foreach point $curve {
        lassign $point f g
        if {$f == $frequency} {
            return $g
        }
        if {$previous ne {} && $f > $frequency} {
            lassign $previous f0 g0
            set t [expr {log($frequency / $f0) / log($f / $f0)}]
            return [expr {$g0 + $t * ($g - $g0)}]
        }
        set previous $point
    }
    error "measure: $frequency Hz lies outside the sweep"
}

# Frequency where the gain first falls 3 dB below its value at the reference frequency
proc measure::edge_hz {curve reference} {
    set level [expr {[gain_at $curve $reference] - 3.0}]
    set previous {}
    foreach point $curve {
        lassign $point f g
        if {$f >= $reference && $previous ne {} && $g < $level} {
            lassign $previous f0 g0
            set t [expr {($level - $g0) / ($g - $g0)}]
            return [expr {$f0 * pow($f / $f0, $t)}]
        }
        set previous $point
    }
    error "measure: the gain never falls 3 dB below its value at $reference Hz"
}

# Highest and lowest gain over a band, band ends included
proc measure::span {curve low high} {
    set values [list [gain_at $curve $low] [gain_at $curve $high]]
    foreach point $curve {
        lassign $point f g
        if {$f > $low && $f < $high} {
            lappend values $g
        }
    }
    list [tcl::mathfunc::max {*}$values] [tcl::mathfunc::min {*}$values]
}

# Edge, ripple and attenuation of an AC sweep
proc measure::ac_figures {rows} {
    set curve [gain_db $rows]
    set reference [gain_at $curve 100e3]
    lassign [span $curve 100e3 8e6] top bottom
    lassign [span $curve 25e6 200e6] stop_top
    dict create \
        f3db_mhz [expr {[edge_hz $curve 100e3] / 1e6}] \
        ripple_db [expr {$top - $bottom}] \
        atten_db [expr {$reference - $stop_top}]
}

# Join sweeps into one curve of rising frequency, a repeated frequency kept once
proc measure::merge {args} {
    set curve {}
    set last {}
    foreach point [lsort -real -index 0 [concat {*}$args]] {
        if {$last ne {} && [lindex $point 0] == $last} continue
        lappend curve $point
        set last [lindex $point 0]
    }
    return $curve
}

# Notch place and depth. The notch is the first local minimum of the sampled gain above 1.5
# times the edge, or the lowest point up to 200 MHz where the gain has none; its depth is the
# highest gain from the notch to 200 MHz less the notch gain. The gain far above the rebound can
# fall below a sampled notch, so the lowest point of the band is not taken.
proc measure::notch_figures {curve edge} {
    set high 200e6
    set band {}
    foreach point $curve {
        lassign $point f g
        if {$f >= 1.5 * $edge && $f <= $high} {
            lappend band $point
        }
    }
    if {[llength $band] < 3} {
        error "measure: no stopband points from 1.5 times the edge to 200 MHz"
    }
    set notch {}
    for {set i 1} {$i < [llength $band] - 1} {incr i} {
        set g [lindex $band $i 1]
        if {$g <= [lindex $band [expr {$i - 1}] 1] && $g < [lindex $band [expr {$i + 1}] 1]} {
            set notch [lindex $band $i]
            set frequency [vertex {*}[lrange $band [expr {$i - 1}] [expr {$i + 1}]]]
            break
        }
    }
    if {$notch eq {}} {
        set notch [lindex [lsort -real -index 1 $band] 0]
        set frequency [lindex $notch 0]
    }
    set floor [lindex $notch 1]
    lassign [span $curve [lindex $notch 0] $high] rebound
    dict create notch_ratio [expr {$frequency / $edge}] notch_db [expr {$rebound - $floor}]
}

# Frequency of a notch between three samples around the lowest. Near a zero the power gain
# is a parabola in frequency, so the vertex of the parabola through the three powers places
# the zero between the points of the fine sweep. Points more than 1 % apart are too far for
# the parabola to hold, and the lowest sample stands. The depth stays on the sampled floor.
proc measure::vertex {before lowest after} {
    lassign $before f0 g0
    lassign $lowest f1 g1
    lassign $after f2 g2
    if {$f1 - $f0 > 0.01 * $f1 || $f2 - $f1 > 0.01 * $f1} {
        return $f1
    }
    set p0 [expr {pow(10.0, $g0 / 10.0)}]
    set p1 [expr {pow(10.0, $g1 / 10.0)}]
    set p2 [expr {pow(10.0, $g2 / 10.0)}]
    set slope_low [expr {($p1 - $p0) / ($f1 - $f0)}]
    set slope_high [expr {($p2 - $p1) / ($f2 - $f1)}]
    set curvature [expr {($slope_high - $slope_low) / ($f2 - $f0)}]
    if {$curvature <= 0.0} {
        return $f1
    }
    set frequency [expr {($f0 + $f1) / 2.0 - $slope_low / (2.0 * $curvature)}]
    expr {min(max($frequency, $f0), $f2)}
}

# Amplitude of one tone over a whole number of its periods ending at the last sample
proc measure::tone {samples frequency periods} {
    variable pi
    set stop [lindex $samples end 0]
    set start [expr {$stop - $periods / $frequency}]
    if {$start < [lindex $samples 0 0]} {
        error "measure: the record is shorter than $periods periods of $frequency Hz"
    }

    # Integrate by the trapezoid rule over the window
    set re 0.0
    set im 0.0
    set previous {}
    foreach sample $samples {
        lassign $sample t v
        if {$t < $start} continue
        set phase [expr {2.0 * $pi * $frequency * $t}]
        set c [expr {$v * cos($phase)}]
        set s [expr {$v * sin($phase)}]
        if {$previous ne {}} {
            lassign $previous t0 c0 s0
            set re [expr {$re + 0.5 * ($c + $c0) * ($t - $t0)}]
            set im [expr {$im + 0.5 * ($s + $s0) * ($t - $t0)}]
        }
        set previous [list $t $c $s]
    }
    set window [expr {$stop - $start}]
    expr {2.0 * hypot($re, $im) / $window}
}

# Total harmonic distortion from the second to the tenth harmonic
proc measure::thd {samples frequency periods} {
    set fundamental [tone $samples $frequency $periods]
    set power 0.0
    for {set k 2} {$k <= 10} {incr k} {
        set power [expr {$power + pow([tone $samples [expr {$k * $frequency}] [expr {$k * $periods}]], 2)}]
    }
    if {$power <= 0.0} {
        error "measure: no harmonic content at all"
    }
    list [expr {10.0 * log10($power) - 20.0 * log10($fundamental)}] $fundamental
}

# One harmonic against the fundamental, in dBc
proc measure::harmonic_dbc {samples frequency periods order} {
    set fundamental [tone $samples $frequency $periods]
    set harmonic [tone $samples [expr {$order * $frequency}] [expr {$order * $periods}]]
    if {$fundamental <= 0.0 || $harmonic <= 0.0} {
        error "measure: no tone at harmonic $order of $frequency Hz"
    }
    expr {20.0 * log10($harmonic / $fundamental)}
}

# Common mode of each ladder node at twice the tone, in mV of amplitude, and the largest.
# The rows hold time and the common mode of n1, nL and n3 (the outputs).
proc measure::cm2_figures {rows frequency periods} {
    set figures {}
    set largest {}
    foreach name {n1 nl out} index {1 2 3} {
        set amplitude [expr {1e3 * [tone [pick $rows $index] [expr {2.0 * $frequency}] [expr {2 * $periods}]]}]
        dict set figures cm2_${name}_mv $amplitude
        if {$largest eq {} || $amplitude > $largest} {
            set largest $amplitude
        }
    }
    dict set figures cm2_max_mv $largest
    return $figures
}

# Common-mode current per wire at twice the tone and differential current at the tone,
# from rows of time and the two output currents
proc measure::common_mode_current {rows frequency periods} {
    set common {}
    set differential {}
    foreach row $rows {
        lassign $row t ip in
        lappend common [list $t [expr {0.5 * ($ip + $in)}]]
        lappend differential [list $t [expr {0.5 * ($ip - $in)}]]
    }
    set fundamental [tone $differential $frequency $periods]
    if {$fundamental <= 0.0} {
        error "measure: no differential current at $frequency Hz"
    }
    list [tone $common [expr {2.0 * $frequency}] [expr {2 * $periods}]] $fundamental
}

# Loop gain by Middlebrook's double injection from the two probe runs
proc measure::loop_gain {voltage_rows current_rows} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "measure: the two probe runs differ in length"
    }
    set result {}
    foreach v $voltage_rows c $current_rows {
        lassign $v f xr xi yr yi
        lassign $c fc ir ii
        if {$f != $fc} {
            error "measure: the probe runs have different frequencies"
        }

        # Voltage injection: Tv = -vx / vy
        set d [expr {$yr * $yr + $yi * $yi}]
        if {$d == 0.0} {
            error "measure: the voltage probe run gives no response at $f Hz"
        }
        set tvr [expr {-($xr * $yr + $xi * $yi) / $d}]
        set tvi [expr {-($xi * $yr - $xr * $yi) / $d}]

        # Current injection of 1 A: iy flows into the loop input, ix = 1 - iy; Ti = ix / iy
        set d [expr {$ir * $ir + $ii * $ii}]
        if {$d == 0.0} {
            error "measure: the current probe run gives no response at $f Hz"
        }
        set xr2 [expr {1.0 - $ir}]
        set xi2 [expr {-$ii}]
        set tir [expr {($xr2 * $ir + $xi2 * $ii) / $d}]
        set tii [expr {($xi2 * $ir - $xr2 * $ii) / $d}]

        # Combine: T = (Tv Ti - 1) / (Tv + Ti + 2)
        set nr [expr {$tvr * $tir - $tvi * $tii - 1.0}]
        set ni [expr {$tvr * $tii + $tvi * $tir}]
        set dr [expr {$tvr + $tir + 2.0}]
        set di [expr {$tvi + $tii}]
        set d [expr {$dr * $dr + $di * $di}]
        lappend result [list $f [expr {($nr * $dr + $ni * $di) / $d}] [expr {($ni * $dr - $nr * $di) / $d}]]
    }
    return $result
}

# Phase margin at the lowest unity-gain crossing of a loop gain that is positive at DC
proc measure::phase_margin {loop} {
    variable pi
    lassign [lindex $loop 0] f re im
    if {$re <= 0.0 || hypot($re, $im) <= 1.0} {
        error "measure: the loop gain is not above one and positive at [format %g $f] Hz"
    }
    set previous {}
    set unwrapped 0.0
    foreach point $loop {
        lassign $point f re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne {}} {
            lassign $previous f0 m0 p0
            set phase [expr {$phase + 360.0 * round(($p0 - $phase) / 360.0)}]
            if {$magnitude <= 1.0} {
                set t [expr {log($m0) / (log($m0) - log($magnitude))}]
                return [expr {180.0 + $p0 + $t * ($phase - $p0)}]
            }
        }
        set previous [list $f $magnitude $phase]
    }
    error "measure: the loop gain never falls to one"
}

# Largest excursion of any column from its value at the start of a window
proc measure::deviation {rows start} {
    set base {}
    set worst 0.0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $start} continue
        if {$base eq {}} {
            set base [lrange $row 1 end]
        }
        foreach value [lrange $row 1 end] first $base {
            set worst [expr {max($worst, abs($value - $first))}]
        }
    }
    if {$base eq {}} {
        error "measure: no samples after [format %g $start] s"
    }
    return $worst
}

# Last time any column lies farther than a band from its final value, measured from a start time
proc measure::settle {rows band start stop} {
    set final {}
    foreach row $rows {
        if {[lindex $row 0] <= $stop} {
            set final [lrange $row 1 end]
        }
    }
    if {$final eq {}} {
        error "measure: no samples before [format %g $stop] s"
    }
    set last $start
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $start || $t > $stop} continue
        foreach value [lrange $row 1 end] target $final {
            if {abs($value - $target) > $band} {
                set last $t
            }
        }
    }
    expr {$last - $start}
}

# Excess phase and loss of one integrator of a gyrator, in degrees, lag positive
# Each row holds frequency and the complex voltages of nodes a and b. The integrator
# runs from column pair "from" to "to"; sign is -1 where its outputs are swapped.
# The node capacitor holds the integrator at unity gain near 10 MHz only at tt, so the
# phase error is fitted from 0.7 to 1.4 times the frequency as an excess phase growing
# with frequency less a loss growing with the integrator's gain, and both are returned
# at the frequency with unity gain, as in a trimmed ladder.
proc measure::integrator_error {rows from to sign frequency} {
    variable pi
    set low [expr {0.7 * $frequency}]
    set high [expr {1.4 * $frequency}]
    if {[lindex $rows 0 0] > $low || [lindex $rows end 0] < $high} {
        error "measure: [format %g $low] Hz to [format %g $high] Hz lies outside the sweep"
    }
    set sxx 0.0
    set sxm 0.0
    set smm 0.0
    set sxe 0.0
    set sme 0.0
    set count 0
    foreach row $rows {
        set f [lindex $row 0]
        lassign [lrange $row [expr {2 * $from + 1}] [expr {2 * $from + 2}]] xr xi
        lassign [lrange $row [expr {2 * $to + 1}] [expr {2 * $to + 2}]] yr yi
        set d [expr {$xr * $xr + $xi * $xi}]
        if {$d == 0.0} {
            error "measure: no drive on the integrator input at $f Hz"
        }

        # Ideal integration gives -90 degrees; the error is the phase beyond it
        set phase [expr {atan2($sign * ($yi * $xr - $yr * $xi), $sign * ($yr * $xr + $yi * $xi)) * 180.0 / $pi}]
        set error [expr {-$phase - 90.0}]
        set error [expr {$error - 360.0 * round($error / 360.0)}]
        if {abs($error) > 45.0} {
            error "measure: the gyrator does not integrate at $f Hz (phase error [format %.1f $error] degrees)"
        }
        if {$f < $low || $f > $high} continue

        # Least squares of error = excess x - loss gain
        set x [expr {$f / $frequency}]
        set gain [expr {sqrt(($yr * $yr + $yi * $yi) / $d)}]
        set sxx [expr {$sxx + $x * $x}]
        set sxm [expr {$sxm + $x * $gain}]
        set smm [expr {$smm + $gain * $gain}]
        set sxe [expr {$sxe + $x * $error}]
        set sme [expr {$sme + $gain * $error}]
        incr count
    }
    set det [expr {$sxm * $sxm - $sxx * $smm}]
    if {$count < 3 || $det == 0.0} {
        error "measure: too few points from [format %g $low] Hz to [format %g $high] Hz"
    }
    set excess [expr {($sxm * $sme - $smm * $sxe) / $det}]
    set loss [expr {($sxx * $sme - $sxm * $sxe) / $det}]
    list [expr {$excess - $loss}] $excess $loss
}

# Resonance frequency and inverse Q of the node that the current drives
# The node admittance is the test current over the node voltage; its imaginary part
# rises through zero at resonance, and Q is f dIm/df over twice the real part there.
proc measure::resonance {rows node} {
    set previous {}
    foreach row $rows {
        set f [lindex $row 0]
        lassign [lrange $row [expr {2 * $node + 1}] [expr {2 * $node + 2}]] vr vi
        set d [expr {$vr * $vr + $vi * $vi}]
        if {$d == 0.0} {
            error "measure: no response on the driven node at $f Hz"
        }
        set yr [expr {$vr / $d}]
        set yi [expr {-$vi / $d}]
        if {$previous ne {}} {
            lassign $previous f0 yr0 yi0
            if {$yi0 > 0.0 && $yi <= 0.0} {
                error "measure: the node admittance falls through zero at [format %g $f] Hz, so a source or a wire is reversed"
            }
            if {$yi0 <= 0.0 && $yi > 0.0} {
                set t [expr {-$yi0 / ($yi - $yi0)}]
                set resonance [expr {$f0 + $t * ($f - $f0)}]
                set real [expr {$yr0 + $t * ($yr - $yr0)}]
                set slope [expr {($yi - $yi0) / ($f - $f0)}]
                return [list $resonance [expr {2.0 * $real / ($resonance * $slope)}]]
            }
        }
        set previous [list $f $yr $yi]
    }
    error "measure: no resonance inside the sweep"
}

# Gyrator figures from the runs with the current into node a and into node b
proc measure::gyrator_figures {rows_a rows_b frequency} {
    variable pi
    lassign [integrator_error $rows_a 0 1 1 $frequency] forward forward_excess forward_loss
    lassign [integrator_error $rows_b 1 0 -1 $frequency] back back_excess back_loss
    lassign [resonance $rows_a 0] resonance inverse_q
    set worst [expr {abs($back) > abs($forward) ? $back : $forward}]
    dict create \
        f0_hz $resonance \
        inverse_q $inverse_q \
        loop_error_deg [expr {-0.5 * $inverse_q * 180.0 / $pi}] \
        excess_deg [expr {0.5 * ($forward_excess + $back_excess)}] \
        loss_deg [expr {0.5 * ($forward_loss + $back_loss)}] \
        forward_deg $forward \
        back_deg $back \
        worst_deg $worst
}

# Keep two columns, time and one value, of a table
proc measure::pick {rows index} {
    lmap row $rows {list [lindex $row 0] [lindex $row $index]}
}

proc measure::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Bench entry points: each reads the run folder that signoff gives
proc measure::bench {name folder} {
    switch -- $name {
        ac {
            set sweep [read_table [file join $folder ac_trim.txt] 3]
            set trimmed [ac_figures $sweep]
            set middle [ac_figures [read_table [file join $folder ac_mid.txt] 3]]
            set lowest [gain_db [read_table [file join $folder ac_code0.txt] 3]]
            set highest [gain_db [read_table [file join $folder ac_code15.txt] 3]]
            dict for {key value} $trimmed {
                say $key $value
            }
            say f3db_mid_mhz [dict get $middle f3db_mhz]
            say ripple_mid_db [dict get $middle ripple_db]
            say atten_mid_db [dict get $middle atten_db]

            # Notch on the trimmed sweep with its fine stopband points
            set curve [merge [gain_db $sweep] [gain_db [read_table [file join $folder ac_notch.txt] 3]]]
            set notch [notch_figures $curve [expr {[dict get $trimmed f3db_mhz] * 1e6}]]
            say notch_db [dict get $notch notch_db]
            say notch_ratio [dict get $notch notch_ratio]

            # Ends of the trim range
            say f3db_code0_mhz [expr {[edge_hz $lowest 100e3] / 1e6}]
            say f3db_code15_mhz [expr {[edge_hz $highest 100e3] / 1e6}]
        }
        thd {
            set rows [read_table [file join $folder thd_out.txt] 2]
            lassign [thd $rows 2e6 4] value amplitude
            say thd_dbc $value
            say hd2_dbc [harmonic_dbc $rows 2e6 4 2]
            say hd3_dbc [harmonic_dbc $rows 2e6 4 3]
            say vout_mvpp [expr {2000.0 * $amplitude}]
            set common [read_table [file join $folder thd_cm.txt] 4]
            dict for {key value} [cm2_figures $common 2e6 4] {
                say $key $value
            }
        }
        tran {
            set output [read_table [file join $folder tran_out.txt] 3]
            set common [read_table [file join $folder tran_cm.txt] 4]
            set timing [read_table [file join $folder tran_times.txt] 2]
            set ramp_end [lindex $timing 0 1]
            set tone_start [lindex $timing 1 1]
            set wanted_in [tone [pick $output 1] 1e6 2]
            set wanted_out [tone [pick $output 2] 1e6 2]
            set blocker_in [tone [pick $output 1] 40e6 80]
            set blocker_out [tone [pick $output 2] 40e6 80]
            set gain [expr {20.0 * log10($wanted_out / $wanted_in)}]
            set blocker_gain [expr {20.0 * log10($blocker_out / $blocker_in)}]
            say gain_db $gain
            say rejection_db [expr {$gain - $blocker_gain}]
            say settle_us [expr {1e6 * [settle $common 5e-3 $ramp_end $tone_start]}]
            say cm_dev_mv [expr {1e3 * [deviation $common $tone_start]}]
        }
        cmfb {
            set worst {}
            set broken {}
            set paths [lsort [glob -nocomplain -directory $folder cmfb_*_v.txt]]
            if {$paths eq {}} {
                error "measure: no loop-gain runs in $folder"
            }

            # Report every case, then fail on any that gives no margin
            foreach path $paths {
                set case [string range [file tail $path] 5 end-6]
                set voltage [read_table $path 5]
                set current [read_table [file join $folder cmfb_${case}_i.txt] 3]
                set loop [loop_gain $voltage $current]
                say loop_dc_${case} [lindex $loop 0 1]
                if {[catch {phase_margin $loop} margin]} {
                    puts "case $case: $margin"
                    lappend broken $case
                    continue
                }
                say pm_${case}_deg $margin
                if {$worst eq {} || $margin < $worst} {
                    set worst $margin
                }
            }
            if {$broken ne {}} {
                error "measure: no phase margin for [join $broken {, }]"
            }
            say pm_deg $worst
        }
        gyrator {
            set figures [gyrator_figures \
                [read_table [file join $folder gyrator_a.txt] 5] \
                [read_table [file join $folder gyrator_b.txt] 5] 10e6]
            say gyr_f0_mhz [expr {[dict get $figures f0_hz] / 1e6}]
            if {[dict get $figures inverse_q] != 0.0} {
                say gyr_q [expr {1.0 / [dict get $figures inverse_q]}]
            }
            say gyr_loop_err_deg [dict get $figures loop_error_deg]
            say gyr_excess_deg [dict get $figures excess_deg]
            say gyr_loss_deg [dict get $figures loss_deg]
            say gyr_err_ab_deg [dict get $figures forward_deg]
            say gyr_err_ba_deg [dict get $figures back_deg]
            say gyr_phase_err_deg [dict get $figures worst_deg]
        }
        ota_cm {
            lassign [common_mode_current [read_table [file join $folder ota_cm_out.txt] 3] 2e6 2] \
                common differential
            say cm_2f_ua [expr {1e6 * $common}]
            say diff_1f_ua [expr {1e6 * $differential}]
        }
        default {
            error "measure: unknown bench $name"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh measure.tcl BENCH ?FOLDER?"
        exit 2
    }
    set folder [expr {[llength $argv] == 2 ? [lindex $argv 1] : $env(SIGNOFF_DIR)}]
    if {[catch {measure::bench [lindex $argv 0] $folder} message]} {
        puts "Error: $message"
        exit 1
    }
}
