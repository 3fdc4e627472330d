# Model card and sweep tests
package require tcltest
namespace import ::tcltest::*

# Keep scratch files out of the work tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] enngmc-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
source [file join $here .. model card.tcl]
source [file join $here .. sweeps sweep_codes.tcl]
source [file join $here .. model ladder.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Bench figures that an OTA with these card parameters would print
proc bench_figures {parameters} {
    set w [expr {2.0 * $card::pi * $card::probe_hz}]
    set k [expr {4.0 * $card::boltzmann * 300.0}]
    dict with parameters {
        set a $card::hd3_peak
        set cubic [expr {$c3 * $a * $a / 4.0}]
        set den [list 1.0 [expr {$w * $tp}]]
        set y [ladder::cdiv [list $gm [expr {$gm * $w * $tz}]] $den]
        set y [ladder::cadd $y [list 0.0 [expr {$w * $cf / 2.0}]]]
        set white [expr {$k * $nf * $gm}]
        set block [dict create \
            gm_lf $gm \
            gm_10m [ladder::cabs $y] \
            ph_10m [expr {atan2([lindex $y 1], [lindex $y 0]) * 180.0 / $card::pi}] \
            g_10m [expr {$go / 2.0}] \
            cout_10m [expr {($co + $cf) / 2.0}] \
            cin_10m [expr {($ci + $cf) / 2.0}] \
            noise_f $nf \
            hd3_200_dbc [expr {20.0 * log10($cubic / (1.0 - 3.0 * $cubic))}]]
        set extra [dict create \
            crev_ff [expr {$cf / 2.0 * 1e15}] \
            sn_10k [expr {$white + $kf / $card::flicker_hz}] \
            sn_20m [expr {$white + $kf / $card::white_hz}]]
    }
    list $block $extra
}

set lagging {gm 200e-6 c3 0.5 go 4e-6 co 1.5e-12 ci 0.3e-12 cf 0.2e-12 tp 0.8e-9 tz 0.0 nf 10.0 kf 9e-18}
set leading {gm 180e-6 c3 0.1 go 3e-6 co 1.7e-12 ci 0.28e-12 cf 0.24e-12 tp 0.0 tz 0.5e-9 nf 12.0 kf 4e-18}

# Compare every parameter within a relative tolerance, or absolutely for a zero
proc same_parameters {found expected} {
    set wrong {}
    foreach name {gm c3 go co ci cf tp tz nf kf} {
        set value [dict get $found $name]
        set target [dict get $expected $name]
        if {$target == 0.0 ? abs($value) > 1e-15 : ![near $value $target 1e-6]} {
            lappend wrong "$name $value, not $target"
        }
    }
    return $wrong
}

# Parameter extraction
test params-lag {a lagging OTA's figures give back its parameters} -body {
    same_parameters [card::parameters {*}[bench_figures $lagging]] $lagging
} -result {}

test params-lead {a leading OTA's figures give back its parameters, lead as a zero} -body {
    same_parameters [card::parameters {*}[bench_figures $leading]] $leading
} -result {}

test params-bench {figures of the extracted OTA at tt give the card written there} -body {
    set block {gm_lf 2.047489e-04 gm_10m 2.045382e-04 ph_10m -9.288350e-01 g_10m 1.760770e-06
        cout_10m 9.038790e-13 cin_10m 2.636290e-13 noise_f 1.3322747584e+01 hd3_200_dbc -5.896687126e+01}
    set extra {crev_ff 1.0931246876e+02 sn_10k 9.4486144649e-22 sn_20m 4.5216672822e-23}
    set found [card::parameters $block $extra]
    list [format %.4g [expr {[dict get $found go] * 1e6}]] [format %.4g [expr {[dict get $found co] * 1e15}]] \
        [format %.4g [expr {[dict get $found ci] * 1e15}]] [format %.4g [expr {[dict get $found cf] * 1e15}]] \
        [format %.4g [expr {[dict get $found tp] * 1e12}]] [dict get $found tz] [format %.4g [dict get $found c3]]
} -result {3.522 1589 308.6 218.6 792.5 0.0 0.449}

test params-c3 {HD3 of -60 dBc at 0.1 V is a cubic term of about 4e-3 / 0.01} -body {
    set block [lindex [bench_figures $lagging] 0]
    dict set block hd3_200_dbc -60.0
    format %.4f [dict get [card::parameters $block [lindex [bench_figures $lagging] 1]] c3]
} -result 0.3988

test params-missing {a missing bench figure fails} -body {
    lassign [bench_figures $lagging] block extra
    card::parameters [dict remove $block g_10m] $extra
} -returnCodes error -match glob -result {*figure g_10m is missing*}

test params-garbled {a garbled bench figure fails} -body {
    lassign [bench_figures $lagging] block extra
    dict set extra crev_ff 1.2.3
    card::parameters $block $extra
} -returnCodes error -match glob -result {*crev_ff is not a number*}

test params-nan {a figure that ngspice printed as nan fails} -body {
    lassign [bench_figures $lagging] block extra
    dict set block noise_f nan
    card::parameters $block $extra
} -returnCodes error -match glob -result {*noise_f is not a number*}

test params-negative {a reverse capacitance of the wrong sign fails} -body {
    lassign [bench_figures $lagging] block extra
    dict set extra crev_ff -100.0
    card::parameters $block $extra
} -returnCodes error -match glob -result {*cf comes out negative*}

test params-output {an output capacitance under the feed-through fails} -body {
    lassign [bench_figures $lagging] block extra
    dict set block cout_10m 50e-15
    card::parameters $block $extra
} -returnCodes error -match glob -result {*co comes out negative*}

test params-flicker {noise at 10 kHz under the white floor fails} -body {
    lassign [bench_figures $lagging] block extra
    dict set extra sn_10k [expr {[dict get $extra sn_20m] / 2.0}]
    card::parameters $block $extra
} -returnCodes error -match glob -result {*below the white floor*}

# Card text
test card-text {the card wraps one behavioural OTA in lpf_ota and names its corner} -body {
    set path [file join [temporaryDirectory] card.spice]
    card::spill $path [card::text ss_1v08_105C $lagging]
    set lines [split [card::slurp $path] "\n"]
    list [card::corner_of $path] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4]
} -result {ss_1v08_105C {.subckt lpf_ota inp inn outp outn vcm ibias cmo cmi en vdd vss} {nota inp inn outp outn vcm ibias cmo cmi vdd vss lpf_ota_card} {.model lpf_ota_card lpf_ota_va gm=0.0002 c3=0.5 go=4e-06 co=1.5e-12 ci=3e-13 cf=2e-13 tp=8e-10 tz=0 nf=10 kf=9e-18} {.ends lpf_ota}}

test card-incomplete {a card with a parameter missing is not written} -body {
    card::text tt_1v20_27C [dict remove $lagging kf]
} -returnCodes error -match glob -result {*parameter kf is missing*}

test card-other {a file that is not a card fails} -body {
    card::corner_of [file join $here cases fingers.spice]
} -returnCodes error -match glob -result {*is not a model card*}

# Netlist handling
test subckt-out {lpf_ota is taken out and the other cells stay} -body {
    set text ".subckt lpf_ota a b\nm1 a b\n.ends lpf_ota\n* lpf_bias\n.subckt lpf_bias c\nr1 c 0 1\n.ends"
    card::without_subckt $text lpf_ota
} -result "* lpf_bias\n.subckt lpf_bias c\nr1 c 0 1\n.ends"

test subckt-absent {a netlist without lpf_ota fails} -body {
    card::without_subckt ".subckt lpf_bias c\n.ends" lpf_ota
} -returnCodes error -match glob -result {*no subcircuit lpf_ota*}

test subckt-open {an lpf_ota without .ends fails} -body {
    card::without_subckt ".subckt lpf_ota a b\nm1 a b" lpf_ota
} -returnCodes error -match glob -result {*has no .ends*}

test figures-log {figures from print and meas lines, the last value of a name} -body {
    set log "Doing analysis\ngm_lf               =  2.047489e-04\ngm_us = 2.0474890000e+02\nv(a) = 1\ntrim_code = 8\ntrim_code = 9"
    card::figures $log
} -result {gm_lf 2.047489e-04 gm_us 2.0474890000e+02 trim_code 9}

test pins-code {code 1001 drives t3 and t0 from the supply} -body {
    card::pins 9 1.08
} -result "alter vt3 dc = 1.08\nalter vt2 dc = 0\nalter vt1 dc = 0\nalter vt0 dc = 1.08"

test pins-range {a code beyond 1111 fails} -body {
    card::pins 16 1.2
} -returnCodes error -match glob -result {*is not 0 to 15*}

test bits-order {codes print with the MSB first} -body {
    list [card::bits 1] [card::bits 8] [card::bits 12]
} -result {0001 1000 1100}

# Edge and error
proc prototype_file {name edge} {
    lassign [ladder::prototype] c1 l2 c2
    set lines {}
    for {set i 0} {$i <= 124} {incr i} {
        set f [expr {100e3 * pow(10.0, $i / 50.0)}]
        lappend lines "$f [ladder::rlc_gain $c1 $l2 $c2 $c1 [expr {$f / $edge}]] 0.0"
    }
    set path [file join [temporaryDirectory] $name]
    card::spill $path "[join $lines \n]\n"
    return $path
}

# Frequency 3 dB under the prototype's 100 kHz gain, by bisection
proc prototype_edge {edge} {
    lassign [ladder::prototype] c1 l2 c2
    set level [expr {20.0 * log10([ladder::rlc_gain $c1 $l2 $c2 $c1 [expr {100e3 / $edge}]]) - 3.0}]
    set low [expr {0.8 * $edge}]
    set high [expr {1.2 * $edge}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {20.0 * log10([ladder::rlc_gain $c1 $l2 $c2 $c1 [expr {$middle / $edge}]]) > $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

test edge-known {the prototype swept at 50 points a decade reads its edge within 0.2 %} -body {
    list [near [card::edge_hz [prototype_file edge.txt 9.8e6]] [prototype_edge 9.8e6] 0.002] \
        [near [card::edge_hz [prototype_file edge.txt 12e6]] [prototype_edge 12e6] 0.002] \
        [format %.1f [expr {[card::edge_hz [prototype_file edge.txt 12e6]] / 1e6}]]
} -result {1 1 12.0}

test edge-garbled {a garbled sweep fails} -body {
    card::edge_hz [file join $here cases garbled_ac.txt]
} -returnCodes error -match glob -result {*not a number*}

test edge-missing {a missing sweep fails} -body {
    card::edge_hz [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*no data file*}

test error-both {the error is taken against the transistors' edge, in both orders} -body {
    list [format %.4f [card::edge_error_pct 10.4e6 10e6]] [format %.4f [card::edge_error_pct 10e6 10.4e6]]
} -result {4.0000 3.8462}

test error-zero {an edge of zero fails} -body {
    card::edge_error_pct 10e6 0.0
} -returnCodes error -match glob -result {*not a positive frequency*}

test error-garbled {an edge that is not a number fails} -body {
    card::edge_error_pct abc 10e6
} -returnCodes error -match glob -result {*not a positive frequency*}

# ngspice runs
test spice-error {an error line in the log fails the run} -body {
    set deck [file join [temporaryDirectory] failing.sp]
    card::spill $deck "* failing\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(b)\n.endc\n.end\n"
    card::spice $deck
} -returnCodes error -match glob -result {*failing.sp*}

test spice-clean {a clean run gives its figures} -body {
    set deck [file join [temporaryDirectory] clean.sp]
    card::spill $deck "* clean\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet current_ma = -i(v1)*1e3\nprint current_ma\n.endc\n.end\n"
    format %.3f [dict get [card::figures [card::spice $deck]] current_ma]
} -result 1.000

test bench-outside {the model bench fails outside signoff} -body {
    exec env -u SIGNOFF_CORNER tclsh [file join $here .. model characterise.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_CORNER is not set*}

# Sweep record
proc edges_file {name pairs} {
    set path [file join [temporaryDirectory] $name]
    set lines {}
    foreach {code edge} $pairs {
        lappend lines "$code $edge"
    }
    card::spill $path "[join $lines \n]\n"
    return $path
}

proc falling_edges {scale} {
    set pairs {}
    for {set code 0} {$code < 16} {incr code} {
        lappend pairs $code [expr {$scale / (0.68 + 0.04 * $code)}]
    }
    return $pairs
}

test nearest-known {the code nearest 10 MHz, with the nearer one above or below} -body {
    list [sweep::nearest [sweep::read_edges [edges_file a.txt [falling_edges 9.5]]] 10.0] \
        [sweep::nearest [sweep::read_edges [edges_file b.txt [falling_edges 7.57]]] 10.0]
} -result {7 2}

test nearest-order {the same code whatever order the lines come in} -body {
    set pairs [falling_edges 9.5]
    set reversed {}
    foreach {code edge} $pairs {
        set reversed [linsert $reversed 0 $code $edge]
    }
    list [sweep::nearest [sweep::read_edges [edges_file c.txt $pairs]] 10.0] \
        [sweep::nearest [sweep::read_edges [edges_file d.txt $reversed]] 10.0]
} -result {7 7}

test sweep-short {a record with a code missing fails} -body {
    sweep::read_edges [edges_file e.txt [lrange [falling_edges 9.5] 0 end-2]]
} -returnCodes error -match glob -result {*holds 15 codes*}

test sweep-twice {a record with a code twice fails} -body {
    set pairs [falling_edges 9.5]
    lset pairs 2 0
    sweep::read_edges [edges_file f.txt $pairs]
} -returnCodes error -match glob -result {*code 0 appears twice*}

test sweep-garbled {a record with a garbled edge fails} -body {
    set pairs [falling_edges 9.5]
    lset pairs 5 9.x
    sweep::read_edges [edges_file g.txt $pairs]
} -returnCodes error -match glob -result {*not a number*}

# Remove the scratch files before the count
foreach path [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
