# Spectra of coherent records

namespace eval spectrum {
    variable pi [expr {acos(-1.0)}]
}

# Keep the last points of a record of time and value that span exactly one period of the
# bin width. The step must be uniform, as linearize writes it.
proc spectrum::window {samples bin_hz} {
    set count [llength $samples]
    if {$count < 3} {
        error "spectrum: the record holds $count points"
    }
    set step [expr {[lindex $samples 1 0] - [lindex $samples 0 0]}]
    if {$step <= 0.0} {
        error "spectrum: the record's time does not rise"
    }
    set points [expr {1.0 / ($bin_hz * $step)}]
    set length [expr {round($points)}]
    if {abs($points - $length) > 1e-6 * $points} {
        error "spectrum: a step of [format %g $step] s does not divide 1/[format %g $bin_hz] Hz"
    }
    if {$count < $length} {
        error "spectrum: the record holds $count points, [expr {$length}] are needed"
    }

    # Check every step, so that a record which was not linearised fails
    set previous {}
    foreach sample $samples {
        set t [lindex $sample 0]
        if {$previous ne {} && abs($t - $previous - $step) > 1e-6 * $step} {
            error "spectrum: the step changes at [format %g $t] s"
        }
        set previous $t
    }
    lmap sample [lrange $samples end-[expr {$length - 1}] end] {lindex $sample 1}
}

# Peak amplitude of one bin of a window
proc spectrum::bin {values index} {
    variable pi
    set count [llength $values]
    if {$index < 1 || 2 * $index >= $count} {
        error "spectrum: bin $index lies outside 1 to [expr {($count - 1) / 2}]"
    }
    set re 0.0
    set im 0.0
    set n 0
    foreach v $values {
        set phase [expr {2.0 * $pi * $index * $n / $count}]
        set re [expr {$re + $v * cos($phase)}]
        set im [expr {$im - $v * sin($phase)}]
        incr n
    }
    expr {2.0 * hypot($re, $im) / $count}
}

# Bin index of a frequency, which must fall on a bin
proc spectrum::index {frequency bin_hz} {
    set ratio [expr {double($frequency) / $bin_hz}]
    set index [expr {round($ratio)}]
    if {abs($ratio - $index) > 1e-9 * max(1.0, $ratio)} {
        error "spectrum: [format %g $frequency] Hz is not a multiple of the [format %g $bin_hz] Hz bin"
    }
    return $index
}

# Peak amplitude at a frequency
proc spectrum::tone {values frequency bin_hz} {
    bin $values [index $frequency $bin_hz]
}

proc spectrum::db {amplitude} {
    if {!($amplitude > 0.0)} {
        error "spectrum: no level to take in dB ($amplitude)"
    }
    expr {20.0 * log10($amplitude)}
}

# Fundamental, harmonics 2 to 10 and THD of a one-tone window
proc spectrum::harmonics {values frequency bin_hz} {
    set fundamental [tone $values $frequency $bin_hz]
    set power 0.0
    set levels {}
    for {set k 2} {$k <= 10} {incr k} {
        set amplitude [tone $values [expr {$k * $frequency}] $bin_hz]
        lappend levels $amplitude
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$fundamental * $fundamental <= $power} {
        error "spectrum: no fundamental above its harmonics at [format %g $frequency] Hz"
    }
    dict create fundamental $fundamental harmonics $levels \
        thd_dbc [expr {[db [expr {sqrt($power)}]] - [db $fundamental]}] \
        hd2_dbc [expr {[db [lindex $levels 0]] - [db $fundamental]}] \
        hd3_dbc [expr {[db [lindex $levels 1]] - [db $fundamental]}]
}

# Tones and third-order products of a two-tone window. Each product is taken against the
# tone next to it, and the worse of the two is kept.
proc spectrum::intermod {values low high bin_hz} {
    if {$low >= $high} {
        error "spectrum: the tones must be given low first"
    }
    set tone_low [tone $values $low $bin_hz]
    set tone_high [tone $values $high $bin_hz]
    set below [tone $values [expr {2 * $low - $high}] $bin_hz]
    set above [tone $values [expr {2 * $high - $low}] $bin_hz]
    if {$below >= $tone_low || $above >= $tone_high} {
        error "spectrum: a product is not below its tone"
    }
    set below_dbc [expr {[db $below] - [db $tone_low]}]
    set above_dbc [expr {[db $above] - [db $tone_high]}]
    dict create tone_low $tone_low tone_high $tone_high below $below above $above \
        below_dbc $below_dbc above_dbc $above_dbc im3_dbc [expr {max($below_dbc, $above_dbc)}]
}

# Third-order intercept from a tone and its product, in the tone's dB scale
proc spectrum::intercept {tone_db product_db} {
    if {$product_db >= $tone_db} {
        error "spectrum: the product is not below the tone"
    }
    expr {$tone_db + ($tone_db - $product_db) / 2.0}
}

# Least-squares slope of y against x
proc spectrum::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "spectrum: a slope needs two or more pairs"
    }
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    if {$sxx == 0.0} {
        error "spectrum: every level is the same"
    }
    expr {$sxy / $sxx}
}

# Intercepts extrapolated from the lowest levels of a sweep, where the product should rise
# three times as fast as the tone. Levels, tones and products are in dB, the levels at the
# input and the others at the output. Returns the input and output intercepts and the
# product's slope over those levels.
proc spectrum::extrapolate {levels tones products count} {
    if {[llength $levels] != [llength $tones] || [llength $levels] != [llength $products]} {
        error "spectrum: the sweep's lists differ in length"
    }
    if {$count < 2 || $count > [llength $levels]} {
        error "spectrum: cannot extrapolate from $count of [llength $levels] levels"
    }
    set order [lsort -real -indices $levels]
    set xs {}
    set ys {}
    set inputs 0.0
    set outputs 0.0
    foreach i [lrange $order 0 [expr {$count - 1}]] {
        set level [lindex $levels $i]
        set tone [lindex $tones $i]
        set product [lindex $products $i]
        set output [intercept $tone $product]
        set outputs [expr {$outputs + $output}]
        set inputs [expr {$inputs + $output - ($tone - $level)}]
        lappend xs $level
        lappend ys $product
    }
    list [expr {$inputs / $count}] [expr {$outputs / $count}] [slope $xs $ys]
}
