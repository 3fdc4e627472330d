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

# HD3 of i = v - c3 v^3 - c5 v^5 at a peak, in dBc, and its sign
proc hd3_dbc {c3 c5 peak} {
    set p [expr {$c3 / 4.0}]
    set q [expr {5.0 * $c5 / 16.0}]
    set a2 [expr {$peak * $peak}]
    set h [expr {($p * $a2 + $q * $a2 * $a2) / (1.0 - 3.0 * $p * $a2 - 2.0 * $q * $a2 * $a2)}]
    list [expr {20.0 * log10(abs($h))}] [expr {$h < 0.0 ? -1.0 : 1.0}]
}

# Bench figures that an OTA with these card parameters would print
proc bench_figures {parameters} {
    set w [expr {2.0 * $card::pi * $card::probe_hz}]
    set k [expr {4.0 * $card::boltzmann * 300.0}]
    set cload 1.0e-12
    dict with parameters {
        set den [list 1.0 [expr {$w * $tp}]]
        set y [ladder::cdiv [list $gm [expr {$gm * $w * $tz}]] $den]
        set y [ladder::cadd $y [list 0.0 [expr {$w * $cf / 2.0}]]]
        set white [expr {$k * $nf * $gm}]
        set a0 [expr {$gcm / $go}]
        set block [dict create \
            gm_lf $gm \
            gm_10m [ladder::cabs $y] \
            ph_10m [expr {atan2([lindex $y 1], [lindex $y 0]) * 180.0 / $card::pi}] \
            g_10m [expr {$go / 2.0}] \
            cout_10m [expr {($co + $cf) / 2.0}] \
            cin_10m [expr {($ci + $cf) / 2.0}] \
            noise_f $nf \
            hd3_200_dbc [lindex [hd3_dbc $c3 $c5 0.1] 0] \
            hd3_200_sign [lindex [hd3_dbc $c3 $c5 0.1] 1] \
            hd3_400_dbc [lindex [hd3_dbc $c3 $c5 0.2] 0] \
            hd3_400_sign [lindex [hd3_dbc $c3 $c5 0.2] 1] \
            cm_dc_db [expr {20.0 * log10($a0)}] \
            cm_ugf_mhz [expr {sqrt($a0 * $a0 - 1.0) / (2.0 * $card::pi * $tcm) / 1e6}]]
        set extra [dict create \
            crev_ff [expr {$cf / 2.0 * 1e15}] \
            sn_10k [expr {$white + $kf / $card::flicker_hz}] \
            sn_20m [expr {$white + $kf / $card::white_hz}] \
            icm2_ua [expr {-$k2 * 0.005 * 1e6}] \
            ccm_ff [expr {($ccm + $cf) * 1e15}] \
            cload_ff [expr {$cload * 1e15}] \
            cicm_ff [expr {($cicm + $cf) * 1e15}] \
            gcc_us [expr {$gcc * 1e6}] \
            ccc_ff [expr {($ccc + $cf) * 1e15}] \
            icm2q_ua 0.0]

        # Gm's change at twice the tone, through its phase lead or lag, under 20 mV
        set w2 [expr {4.0 * $card::pi * 2e6}]
        set k [expr {$tkp > 0.0 ? [ladder::cdiv [list $kc 0.0] [list 1.0 [expr {$w2 * $tkp}]]] : [list $kc [expr {$kc * $w2 * $tkz}]]}]
        dict set extra mix1s_na 1000.0
        dict set extra mix1c_na 0.0
        dict set extra mix3s_na [expr {1000.0 * [lindex $k 0] * 0.01}]
        dict set extra mix3c_na [expr {1000.0 * [lindex $k 1] * 0.01}]

        # Free output common mode from the loop's admittance at twice the tone, turned a
        # little ahead where the loop has no lag
        set loop [dict create go $go gcm $gcm cb [expr {$cload + $ccm + $cf}] tcm $tcm tlead $tlead tlag $tlag]
        set admittance [card::loop_phasor $loop $w2]
        if {$tlag == 0.0} {
            set admittance [ladder::cmul $admittance [list [expr {cos(0.1)}] [expr {sin(0.1)}]]]
        }
        set voltage [ladder::cdiv [list [expr {-$k2 * 0.005}] 0.0] $admittance]
        dict set extra vcm2_mv [expr {[lindex $voltage 0] * 1e3}]
        dict set extra vcm2q_mv [expr {[lindex $voltage 1] * 1e3}]
    }
    list $block $extra
}

# Card parameters, with the loop's lead that the probe's 1 pF load sets
proc card_set {values} {
    dict with values {
        dict set values tlead [expr {(1.0e-12 + $ccm + $cf) / $go}]
    }
    return $values
}

set lagging [card_set {gm 200e-6 c3 0.5 c5 -4.0 vmax 0.2738612788 kc 0.08 tkz 12e-9 tkp 0.0 k2 4.8e-4 go 4e-6 co 1.5e-12 ccm 0.6e-12
    ci 0.3e-12 cicm 0.25e-12 cf 0.2e-12 tp 0.8e-9 tz 0.0 nf 10.0 kf 9e-18 gcm 4e-3 tcm 15e-6 tlag 8e-9
    gcc -3.6e-6 ccc 0.34e-12}]
set leading [card_set {gm 180e-6 c3 -0.1 c5 2.0 vmax 0.5758327208 kc -0.05 tkz 0.0 tkp 5e-9 k2 -2e-4 go 3e-6 co 1.7e-12 ccm 0.5e-12
    ci 0.28e-12 cicm 0.2e-12 cf 0.24e-12 tp 0.0 tz 0.5e-9 nf 12.0 kf 4e-18 gcm 1.5e-3 tcm 40e-6 tlag 0.0
    gcc 2e-6 ccc 0.3e-12}]

# Compare every parameter within a relative tolerance, or absolutely for a zero
proc same_parameters {found expected} {
    set wrong {}
    foreach name {gm c3 c5 vmax kc tkz tkp k2 go co ccm ci cicm cf tp tz nf kf gcm tcm tlead tlag gcc ccc} {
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
    set block {gm_lf 2.025973e-04 gm_10m 2.025382e-04 ph_10m -5.666487e-01 g_10m 1.711555e-06
        cout_10m 8.824076e-13 cin_10m 3.359510e-13 noise_f 1.3333410689e+01 hd3_200_dbc -5.872419987e+01
        hd3_400_dbc -5.027399340e+01 hd3_200_sign 1.0 hd3_400_sign 1.0 cm_dc_db 6.0865900000e+01 cm_ugf_mhz 1.1177020000e+01}
    set extra {crev_ff 1.6024123154e+00 sn_10k 7.5232259804e-22 sn_20m 4.4777172496e-23
        icm2_ua -2.404509058e+00 icm2q_ua 1.1574172497e-01 vcm2_mv -2.186949039e+01 vcm2q_mv -2.204749754e+00
        mix1s_na 4.0393673999e+03 mix1c_na -8.945450539e+00 mix3s_na 3.6538919122e+00 mix3c_na 1.3132015153e+00
        ccm_ff 6.0262270508e+02 cload_ff 1.0025880000e+03 cicm_ff 4.8839011191e+02 gcc_us -3.641897718e+00
        ccc_ff 3.4192685479e+02}
    set found [card::parameters $block $extra]
    lmap {name scale} {go 1e6 co 1e15 ccm 1e15 cicm 1e15 cf 1e15 tp 1e12 c3 1 c5 1 vmax 1e3 kc 1 tkz 1e9 k2 1e6
        gcm 1e6 tcm 1e6 tlead 1e9 tlag 1e9 gcc 1e6 ccc 1e15} {
        format %.4g [expr {[dict get $found $name] * $scale}]
    }
} -result {3.423 1762 599.4 485.2 3.205 165.3 0.5145 -4.231 270.1 0.09038 14.4 480.9 3782 15.73 468.9 20.77 -3.642 338.7}

test odd-cubic {a pure cubic of 0.4 at two levels, computed by hand, gives c3 back and no c5} -body {
    # p = c3/4 = 0.1: HD3 = 0.1 * 0.01 / 0.997 at 0.1 V and 0.1 * 0.04 / 0.988 at 0.2 V
    lassign [card::odd_terms {0.1 -59.973903 1 0.2 -47.853939 1}] c3 c5
    list [format %.4f $c3] [expr {abs($c5) < 1e-3}]
} -result {0.4000 1}

test odd-fifth {a cubic of 0.5 against a fifth-order term of -4, computed by hand} -body {
    # p = 0.125, q = -1.25: (1.25e-3 - 1.25e-4) / 0.9965 at 0.1 V and (5e-3 - 2e-3) / 0.989 at 0.2 V
    lassign [card::odd_terms {0.1 -58.946496 1 0.2 -50.361501 1}] c3 c5
    list [format %.4f $c3] [format %.3f $c5]
} -result {0.5000 -4.000}

test odd-order {the levels give the same terms in either order} -body {
    list [format %.4f [lindex [card::odd_terms {0.2 -50.361501 1 0.1 -58.946496 1}] 1]] \
        [format %.4f [lindex [card::odd_terms {0.1 -58.946496 1 0.2 -50.361501 1}] 1]]
} -result {-4.0000 -4.0000}

test odd-three {three levels of one polynomial fit it exactly} -body {
    set levels {}
    foreach peak {0.1 0.15 0.2} {
        lappend levels $peak {*}[hd3_dbc 0.3 1.5 $peak]
    }
    lassign [card::odd_terms $levels] c3 c5
    list [format %.4f $c3] [format %.4f $c5]
} -result {0.3000 1.5000}

test odd-one {HD3 at one level fails} -body {
    card::odd_terms {0.1 -59.0 1 0.1 -59.0 1}
} -returnCodes error -match glob -result {*cannot give a cubic and a fifth-order term*}

test odd-garbled {a garbled HD3 fails} -body {
    card::odd_terms {0.1 -59.0 1 0.2 -5x 1}
} -returnCodes error -match glob -result {*is not a number*}

test odd-sign {an HD3 that changes sign between the levels, computed by hand, is fitted with it} -body {
    # c3 = 0.2, c5 = -10: p = 0.05, q = -3.125
    # 0.1 V: (5e-4 - 3.125e-4) / (1 - 1.5e-3 + 6.25e-4) = 1.87664e-4, compressing
    # 0.2 V: (2e-3 - 5e-3) / (1 - 6e-3 + 0.01) = -2.98805e-3, expanding
    lassign [card::odd_terms {0.1 -74.532371 1 0.2 -50.492249 -1}] c3 c5
    list [format %.4f $c3] [format %.3f $c5]
} -result {0.2000 -10.000}

test odd-flipped {the same levels with both signs flipped give the opposite terms} -body {
    lassign [card::odd_terms {0.1 -74.532371 -1 0.2 -50.492249 1}] c3 c5
    list [expr {$c3 < -0.19}] [expr {$c5 > 9.0}]
} -result {1 1}

test odd-nosign {an HD3 sign that is not +1 or -1 fails} -body {
    card::odd_terms {0.1 -59.0 1 0.2 -50.0 nan}
} -returnCodes error -match glob -result {*is not +1 or -1*}

test flat-known {the flat input at the cubic's peak, the first peak, and where the slope is one again} -body {
    # 1/sqrt(1.5); 1 - 1.5 u - 10 u^2 = 0 at u = 0.25; slope one at u = 1.5 / 20 and 1.5 / 2.5;
    # 1 - 6 u + 5 u^2 = 0 at u = 0.2 before the slope is one again at u = 1.2
    list [format %.4f [card::flat_input 0.5 0.0 0.2]] [format %.4f [card::flat_input 0.5 2.0 0.2]] \
        [format %.4f [card::flat_input 0.5 -4.0 0.2]] [format %.4f [card::flat_input 0.5 -0.5 0.2]] \
        [format %.4f [card::flat_input 2.0 -1.0 0.2]]
} -result {0.8165 0.5000 0.2739 0.7746 0.4472}

test flat-floor {a limit under the largest characterised peak, or none, gives that peak} -body {
    # slope one again at u = 0.9 / 50 = 0.018, under 0.2 V; no limit at all for an expanding pair
    list [format %.4f [card::flat_input 0.3 -10.0 0.2]] [format %.4f [card::flat_input -0.3 -1.0 0.2]]
} -result {0.2000 0.2000}

test flat-expanding {an expanding cubic held by a compressing fifth-order term peaks there} -body {
    # 1 + 0.3 u - 5 u^2 = 0 at u = (0.3 + sqrt(20.09)) / 10 = 0.47822
    format %.4f [card::flat_input -0.1 1.0 0.2]
} -result 0.6915

test cm-sign {a current sourced at the peaks of vid^2 is a negative draw, and the reverse} -body {
    lassign [bench_figures $lagging] block extra
    set drawn [dict get [card::common_mode $block [dict replace $extra icm2_ua -2.4] 4e-6 1.5e-12 0.3e-12 0.2e-12] k2]
    set flipped [dict replace $extra icm2_ua 2.4 vcm2_mv [expr {-[dict get $extra vcm2_mv]}] \
        vcm2q_mv [expr {-[dict get $extra vcm2q_mv]}]]
    set sourced [dict get [card::common_mode $block $flipped 4e-6 1.5e-12 0.3e-12 0.2e-12] k2]
    list [format %.3g $drawn] [format %.3g $sourced]
} -result {0.00048 -0.00048}

test cm-slope {Gm rising and falling with input common mode, in both orders} -body {
    # 2 (4 / 1000) / 0.02 per volt
    lassign [bench_figures $lagging] block extra
    set rising [dict replace $extra mix1s_na 1000.0 mix1c_na 0.0 mix3s_na 4.0 mix3c_na 0.0]
    set falling [dict replace $extra mix1s_na 1000.0 mix1c_na 0.0 mix3s_na -4.0 mix3c_na 0.0]
    list [format %.3f [dict get [card::common_mode $block $rising 4e-6 1.5e-12 0.3e-12 0.2e-12] kc]] \
        [format %.3f [dict get [card::common_mode $block $falling 4e-6 1.5e-12 0.3e-12 0.2e-12] kc]]
} -result {0.400 -0.400}

test cm-phase {a change 45 degrees ahead is a lead, one 45 degrees behind a lag of twice the gain} -body {
    # 1 / (2 pi 4 MHz) = 39.79 ns; 0.8 / |1 + j| = 0.4 |1 + j|
    lassign [bench_figures $lagging] block extra
    set ahead [card::common_mode $block [dict replace $extra mix1s_na 1000.0 mix1c_na 0.0 mix3s_na 4.0 mix3c_na 4.0] \
        4e-6 1.5e-12 0.3e-12 0.2e-12]
    set behind [card::common_mode $block [dict replace $extra mix1s_na 1000.0 mix1c_na 0.0 mix3s_na 4.0 mix3c_na -4.0] \
        4e-6 1.5e-12 0.3e-12 0.2e-12]
    list [format %.3f [dict get $ahead kc]] [format %.2f [expr {[dict get $ahead tkz] * 1e9}]] [dict get $ahead tkp] \
        [format %.3f [dict get $behind kc]] [dict get $behind tkz] [format %.2f [expr {[dict get $behind tkp] * 1e9}]]
} -result {0.400 39.79 0.0 0.800 0.0 39.79}

test cm-loop {60 dB and 10 MHz give a pole of 15.92 us, 1000 go at DC and a lead of C over go} -body {
    lassign [bench_figures $lagging] block extra
    set block [dict replace $block cm_dc_db 60.0 cm_ugf_mhz 10.0]
    set extra [dict replace $extra ccm_ff 800.0 cload_ff 1000.0]
    set loop [card::common_mode $block $extra 4e-6 1.5e-12 0.3e-12 0.2e-12]
    list [format %.4g [expr {[dict get $loop tcm] * 1e6}]] [format %.4g [expr {[dict get $loop gcm] * 1e6}]] \
        [format %.4g [expr {[dict get $loop tlead] * 1e9}]] [format %.4g [expr {[dict get $loop ccm] * 1e15}]]
} -result {15.92 4000 450 600}

test cm-admittance {admittance of a loop without poles, and of one with a lag pole at w} -body {
    # go + gcm + j w cb: hypot(105, 100) uS; then gcm / (1 + j) = 50 - 50j uS: hypot(55, 50) uS
    set w 1e7
    set loop [dict create go 5e-6 gcm 100e-6 cb 10e-12 tcm 0.0 tlead 0.0 tlag 0.0]
    set plain [card::loop_admittance $loop $w]
    dict set loop tlag 1e-7
    list [format %.4g $plain] [format %.4g [card::loop_admittance $loop $w]]
} -result {0.000145 7.433e-05}

test cm-lag {a free common mode turned further behind its current gives more lag} -body {
    lassign [bench_figures $lagging] block extra
    set voltage [list [dict get $extra vcm2_mv] [dict get $extra vcm2q_mv]]
    set turned [ladder::cmul $voltage [list [expr {cos(0.1)}] [expr {sin(0.1)}]]]
    set more [card::common_mode $block [dict replace $extra vcm2_mv [lindex $turned 0] vcm2q_mv [lindex $turned 1]] \
        4e-6 1.5e-12 0.3e-12 0.2e-12]
    set less [card::common_mode $block $extra 4e-6 1.5e-12 0.3e-12 0.2e-12]
    list [format %.2f [expr {[dict get $less tlag] * 1e9}]] [expr {[dict get $more tlag] > 1.2 * [dict get $less tlag]}]
} -result {8.00 1}

test cm-nolag {a free common mode ahead of the loop's own phase gives no lag} -body {
    lassign [bench_figures $leading] block extra
    expr {[dict get [card::common_mode $block $extra 3e-6 1.7e-12 0.28e-12 0.24e-12] tlag] < 1e-15}
} -result 1

test cm-vcm2 {a missing or garbled free output common mode fails} -body {
    lassign [bench_figures $lagging] block extra
    list [catch {card::parameters $block [dict remove $extra vcm2_mv]} one] $one \
        [catch {card::parameters $block [dict replace $extra vcm2_mv 2x]} two] $two
} -result {1 {card: figure vcm2_mv is missing} 1 {card: figure vcm2_mv is not a number: '2x'}}

test cm-mix {a missing or garbled Gm figure at twice the tone fails} -body {
    lassign [bench_figures $lagging] block extra
    list [catch {card::parameters $block [dict remove $extra mix3c_na]} one] $one \
        [catch {card::parameters $block [dict replace $extra mix1s_na 1e3x]} two] $two
} -result {1 {card: figure mix3c_na is missing} 1 {card: figure mix1s_na is not a number: '1e3x'}}

test cm-opposed {a free common mode opposing its current, a swapped sign, fails} -body {
    lassign [bench_figures $lagging] block extra
    card::parameters $block [dict replace $extra vcm2_mv [expr {-[dict get $extra vcm2_mv]}] \
        vcm2q_mv [expr {-[dict get $extra vcm2q_mv]}]]
} -returnCodes error -match glob -result {*common mode turns*degrees from its current*}

test cm-input {an input common-mode capacitance under the feed-through fails} -body {
    lassign [bench_figures $lagging] block extra
    card::parameters $block [dict replace $extra cicm_ff 100.0]
} -returnCodes error -match glob -result {*common-mode input capacitance*lies outside 0 to ci*}

# The model compiled for ngspice, built by make model
set osdi [file join $here .. build model lpf_ota.osdi]
testConstraint osdi [file exists $osdi]

test cm-model {the card's draw of -2.4 uA, run in the model as ota_card.sp measures it, gives -2.4 uA} -constraints osdi -body {
    lassign [bench_figures $lagging] block extra
    set k2 [dict get [card::common_mode $block [dict replace $extra icm2_ua -2.4] 4e-6 1.5e-12 0.3e-12 0.2e-12] k2]
    set deck [file join [temporaryDirectory] even.sp]
    card::spill $deck [join [list "* even-order current of the model" \
        ".control" "pre_osdi [file normalize $osdi]" ".endc" \
        "vcm vcm 0 0.6" "vss vss 0 0" \
        "vp sp vcm dc 0 sin(0 50m 2meg)" "vn sn vcm dc 0 sin(0 -50m 2meg)" \
        "nota sp sn op on vcm ib cmo cmi vss vss test_ota" \
        ".model test_ota lpf_ota_va gm=200e-6 go=4e-6 k2=$k2" \
        "vhp op vcm 0" "vhn on vcm 0" "rb ib 0 1k" \
        ".control" "tran 2n 1.5u 0.5u" "linearize" "let npts = length(time)" "let wt = unitvec(npts)" \
        "let wt\[0\] = 0.5" "let wt\[npts-1\] = 0.5" "let icm = (i(vhp) + i(vhn))/2" \
        "let icm2_ua = -2e6*mean(icm*cos(2*pi*4e6*time)*wt)" "print icm2_ua" ".endc" ".end" ""] "\n"]
    format %.2f [dict get [card::figures [card::spice $deck]] icm2_ua]
} -result -2.39

test cm-missing {a missing even-order figure fails} -body {
    lassign [bench_figures $lagging] block extra
    card::parameters $block [dict remove $extra icm2_ua]
} -returnCodes error -match glob -result {*figure icm2_ua is missing*}

test cm-garbled {a garbled loop figure fails} -body {
    lassign [bench_figures $lagging] block extra
    card::parameters [dict replace $block cm_ugf_mhz 11.2.3] $extra
} -returnCodes error -match glob -result {*cm_ugf_mhz is not a number*}

test cm-noloop {a loop without gain at DC fails} -body {
    lassign [bench_figures $lagging] block extra
    card::parameters [dict replace $block cm_dc_db -3.0] $extra
} -returnCodes error -match glob -result {*gives no loop*}

test cm-capacitance {a common-mode capacitance above the differential one fails} -body {
    lassign [bench_figures $lagging] block extra
    card::parameters $block [dict replace $extra ccm_ff 2500.0]
} -returnCodes error -match glob -result {*lies outside 0 to co*}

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
} -result {ss_1v08_105C {.subckt lpf_ota inp inn outp outn vcm ibias cmo cmi en vdd vss} {nota inp inn outp outn vcm ibias cmo cmi vdd vss lpf_ota_card} {.model lpf_ota_card lpf_ota_va gm=0.0002 c3=0.5 c5=-4 vmax=0.273861 kc=0.08 tkz=1.2e-08 tkp=0 k2=0.00048 go=4e-06 co=1.5e-12 ccm=6e-13 ci=3e-13 cicm=2.5e-13 cf=2e-13 tp=8e-10 tz=0 nf=10 kf=9e-18 gcm=0.004 tcm=1.5e-05 tlead=4.5e-07 tlag=8e-09 gcc=-3.6e-06 ccc=3.4e-13} {.ends lpf_ota}}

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

test transient-known {the one transient line of a control block is replaced} -body {
    card::with_transient "ac lin 1 2meg 2meg\n  tran 0.5n 4u 2u 0.5n\nlinearize v(outp)" "tran 1n 4u 2u 1n"
} -result "ac lin 1 2meg 2meg\ntran 1n 4u 2u 1n\nlinearize v(outp)"

test transient-none {a control block without a transient fails} -body {
    card::with_transient "ac lin 1 2meg 2meg\ntransfer x" "tran 1n 4u 2u 1n"
} -returnCodes error -match glob -result {*holds 0 transient analyses*}

test transient-two {a control block with two transients fails} -body {
    card::with_transient "tran 1n 1u\ntran 1n 4u 2u 1n" "tran 1n 4u 2u 1n"
} -returnCodes error -match glob -result {*holds 2 transient analyses*}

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

test spice-notes {notes on standard error go to their own file and leave the figure lines whole} -body {
    set deck [file join [temporaryDirectory] notes.sp]
    card::spill $deck "* notes\nv1 a 0 1\nr1 a 0 1k\n.nodeset v(nowhere)=1\n.control\nop\nlet current_ma = -i(v1)*1e3\nprint current_ma\n.endc\n.end\n"
    set text [card::spice $deck]
    list [format %.3f [dict get [card::figures $text] current_ma]] [string match *nowhere* $text] \
        [string match *nowhere* [card::slurp [file join [temporaryDirectory] notes.err]]]
} -result {1.000 0 1}

# Operating points as nodesets
test nodeset-known {node voltages become nodesets, branch currents and device nodes are left out} -body {
    card::nodeset_lines "vdd#branch = -1.2e-03\nvdd = 1.2\nxg.pb = 6.2962674737e-01\n\nn.xg.x0.nsg13_lv_pmos#gp = 0.63\nxg.x22.dt = 0\n"
} -result ".nodeset v(vdd)=1.2\n.nodeset v(xg.pb)=6.2962674737e-01\n.nodeset v(xg.x22.dt)=0"

test nodeset-garbled {a node voltage that is not a number fails} -body {
    card::nodeset_lines "vdd = 1.2\nxg.pb = nan\n"
} -returnCodes error -match glob -result {*node xg.pb has no voltage*}

test nodeset-line {a line that is not 'name = value' fails} -body {
    card::nodeset_lines "vdd = 1.2\nxg.pb 0.63\n"
} -returnCodes error -match glob -result {*is not 'name = value'*}

test nodeset-empty {a table without node voltages fails} -body {
    card::nodeset_lines "vdd#branch = -1.2e-03\n"
} -returnCodes error -match glob -result {*gives no node voltage*}

test operating-point {a divider's nodes come back at 1 V and 0.25 V} -body {
    set folder [temporaryDirectory]
    card::spill [file join $folder empty.spice] "* nothing\n"
    set empty [file join $folder empty.spice]
    card::operating_point $folder divider $empty $empty "v1 a 0 1\nr1 a b 3k\nr2 b 0 1k"
} -match regexp -result {^\.nodeset v\(a\)=1\.0+e\+00\n\.nodeset v\(b\)=2\.50*e-01$}

test bench-outside {the model bench fails outside signoff} -body {
    exec env -u SIGNOFF_CORNER tclsh [file join $here .. model characterise.tcl] edge
} -returnCodes error -match glob -result {*SIGNOFF_CORNER is not set*}

test bench-comparison {the model bench fails on a missing or unknown comparison} -body {
    list [catch {exec tclsh [file join $here .. model characterise.tcl]} missing] $missing \
        [catch {exec tclsh [file join $here .. model characterise.tcl] noise} unknown] $unknown
} -match glob -result {1 {*compare 'edge' or 'thd', not ''*} 1 {*compare 'edge' or 'thd', not 'noise'*}}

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
