# Model card and ladder decks

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

namespace eval card {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23

    # Frequency at which the block bench reads its admittances
    variable probe_hz 1e7

    # HD3 figures of the block bench, their signs and differential input peaks
    variable hd3_levels {hd3_200_dbc hd3_200_sign 0.1 hd3_400_dbc hd3_400_sign 0.2}

    # Differential input peak of the even-order current figure of ota_card.sp
    variable icm2_peak 0.1

    # Input common-mode step of the Gm figures of ota_card.sp
    variable cm_step 0.025

    # Tone of the HD3 and even-order figures
    variable tone_hz 2e6

    # Input common mode at twice the tone in the Gm figures of ota_card.sp
    variable mix_cm 0.02

    # Noise densities of ota_card.sp, flicker and white
    variable flicker_hz 1e4
    variable white_hz 2e7

    # Sweep of each ladder run, as the ac bench
    variable sweep "ac dec 50 100k 30meg"

    # Transient of both ladders' THD: the thd bench's settling and window at a 2 ns step,
    # which moves either ladder's THD and HD3 by at most 0.03 dB against 0.5 ns, at a third
    # of the cost. A shorter settling time moved it by 0.6 dB.
    variable thd_tran "tran 2n 4u 2u 2n"
}

# Read a whole file
proc card::slurp {path} {
    if {![file readable $path]} {
        error "card: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc card::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Short revision of the tree, marked dirty only for changes outside doc/, which the
# records themselves rewrite
proc card::revision {} {
    variable root
    set revision [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no -- . :(exclude)doc] ne ""} {
        append revision -dirty
    }
    return $revision
}

# Lines of a deck or netlist without its title, .include lines and .end
proc card::body {path {keep_title 0}} {
    set lines [split [slurp $path] "\n"]
    if {!$keep_title} {
        set lines [lrange $lines 1 end]
    }
    set kept {}
    foreach line $lines {
        set word [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        if {$word eq ".include" || $word eq ".end"} continue
        lappend kept $line
    }
    join $kept "\n"
}

# Element lines of a deck, up to its first .control
proc card::elements {path} {
    set kept {}
    foreach line [split [body $path] "\n"] {
        if {[string tolower [string trim $line]] eq ".control"} break
        lappend kept $line
    }
    join $kept "\n"
}

# Netlist text with one subcircuit taken out
proc card::without_subckt {text name} {
    set kept {}
    set inside 0
    set found 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set found 1
            continue
        }
        if {$inside} {
            if {[lindex $words 0] eq ".ends"} {
                set inside 0
            }
            continue
        }
        lappend kept $line
    }
    if {!$found} {
        error "card: the netlist has no subcircuit $name"
    }
    if {$inside} {
        error "card: subcircuit $name has no .ends"
    }
    join $kept "\n"
}

# Figures printed as 'name = number' in an ngspice log; the last value of a name counts
proc card::figures {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Values of the named figures, each a finite number
proc card::need {figures names} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "card: figure $name is missing"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "card: figure $name is not a number: '$value'"
        }
        lappend values [expr {double($value)}]
    }
    return $values
}

# Cubic and fifth-order terms of i = gm (v - c3 v^3 - c5 v^5) from HD3 at two or more
# input peaks, each given as peak in V, HD3 in dBc and its sign (+1 where the third
# harmonic compresses, -1 where it expands). With p = c3/4, q = 5 c5/16 and h the signed
# ratio, h = (p A^2 + q A^4) / (1 - 3 p A^2 - 2 q A^4), which is linear in p and q once
# multiplied out, so more than two levels are fitted by least squares.
proc card::odd_terms {levels} {
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sah 0.0
    set sbh 0.0
    set peaks {}
    foreach {peak hd3_dbc sign} $levels {
        if {![string is double -strict $peak] || $peak <= 0.0} {
            error "card: input peak '$peak' is not a positive voltage"
        }
        if {![string is double -strict $hd3_dbc]} {
            error "card: HD3 '$hd3_dbc' is not a number"
        }
        if {$sign ni {1 -1 1.0 -1.0}} {
            error "card: HD3 sign '$sign' is not +1 or -1"
        }
        set h [expr {$sign * pow(10.0, $hd3_dbc / 20.0)}]
        set a [expr {$peak * $peak * (1.0 + 3.0 * $h)}]
        set b [expr {pow($peak, 4) * (1.0 + 2.0 * $h)}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sah [expr {$sah + $a * $h}]
        set sbh [expr {$sbh + $b * $h}]
        lappend peaks $peak
    }
    set count [llength [lsort -unique -real $peaks]]
    if {$count < 2} {
        error "card: HD3 at $count input level(s) cannot give a cubic and a fifth-order term"
    }
    set det [expr {$saa * $sbb - $sab * $sab}]
    set p [expr {($sah * $sbb - $sbh * $sab) / $det}]
    set q [expr {($saa * $sbh - $sab * $sah) / $det}]
    list [expr {4.0 * $p}] [expr {16.0 * $q / 5.0}]
}

# Differential input at which the model holds its current flat: the first peak of
# v - c3 v^3 - c5 v^5, or where a negative c5 brings its slope back to one, beyond
# which the fifth-order term would expand it past a linear OTA, but never under the
# largest characterised peak
proc card::flat_input {c3 c5 largest} {
    set limits {}
    if {$c5 == 0.0 && $c3 > 0.0} {
        lappend limits [expr {1.0 / sqrt(3.0 * $c3)}]
    }

    # Roots in u = v^2 of the slope 1 - 3 c3 u - 5 c5 u^2
    if {$c5 != 0.0} {
        set discriminant [expr {9.0 * $c3 * $c3 + 20.0 * $c5}]
        if {$discriminant >= 0.0} {
            foreach sign {-1.0 1.0} {
                set u [expr {(-3.0 * $c3 + $sign * sqrt($discriminant)) / (10.0 * $c5)}]
                if {$u > 0.0} {
                    lappend limits [expr {sqrt($u)}]
                }
            }
        }
        if {$c5 < 0.0 && $c3 > 0.0} {
            lappend limits [expr {sqrt(-3.0 * $c3 / (5.0 * $c5))}]
        }
    }
    if {$limits eq {}} {
        return $largest
    }
    expr {max($largest, [tcl::mathfunc::min {*}$limits])}
}

# Common-mode admittance per wire of a model OTA at angular frequency w, its outputs on
# cb each, as real and imaginary parts in S
proc card::loop_phasor {loop w} {
    dict with loop {
        set re 1.0
        set im [expr {$w * $tlead}]
        foreach time [list $tcm $tlag] {
            set d [expr {1.0 + $w * $w * $time * $time}]
            set next_re [expr {($re + $im * $w * $time) / $d}]
            set im [expr {($im - $re * $w * $time) / $d}]
            set re $next_re
        }
        set re [expr {$go + $gcm * $re}]
        set im [expr {$w * $cb + $gcm * $im}]
    }
    list $re $im
}

# The same as a magnitude
proc card::loop_admittance {loop w} {
    tcl::mathfunc::hypot {*}[loop_phasor $loop $w]
}

# Quotient of two complex numbers, each a list of real and imaginary parts
proc card::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "card: division by a zero phasor"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Even-order and common-mode parameters from the figures of ota_card.sp and the block
# bench's common-mode loop. On the probe's load cb per wire (1 pF and the OTA's own), the
# loop gcm (1 + s tlead) / ((1 + s tcm)(1 + s tlag)) against go + s cb reads the bench's
# DC gain and, as one pole, its unity-gain frequency. Its lag tlag then turns the
# admittance at twice the tone to the phase of the even-order current over the free OTA's
# output common mode. Gm's change with input common mode at twice the tone, with its phase,
# becomes kc through a lead tkz or a lag tkp.
proc card::common_mode {block extra go co ci cf} {
    variable pi
    variable icm2_peak
    variable cm_step
    variable tone_hz
    variable mix_cm

    lassign [need $block {cm_dc_db cm_ugf_mhz}] loop_db ugf_mhz
    lassign [need $extra {icm2_ua icm2q_ua vcm2_mv vcm2q_mv ccm_ff cload_ff cicm_ff gcc_us ccc_ff
        mix1s_na mix1c_na mix3s_na mix3c_na}] \
        icm2 icm2q vcm2 vcm2q ccm_total cload cicm_total gcc ccc_total mix1s mix1c mix3s mix3c
    set w2 [expr {4.0 * $pi * $tone_hz}]

    # Current drawn per square volt; its AC part is the figure over A^2/2
    set k2 [expr {-2.0 * $icm2 * 1e-6 / ($icm2_peak * $icm2_peak)}]

    # Gm's change per volt of input common mode as a phasor, 2 (third / first) / Vc
    lassign [cdiv [list $mix3s $mix3c] [list $mix1s $mix1c]] ratio_re ratio_im
    set k_re [expr {2.0 * $ratio_re / $mix_cm}]
    set k_im [expr {2.0 * $ratio_im / $mix_cm}]
    if {$k_re == 0.0} {
        error "card: Gm does not move with input common mode in phase at all"
    }
    set slope [expr {$k_im / $k_re}]
    if {$slope >= 0.0} {
        set kc $k_re
        set tkz [expr {$slope / $w2}]
        set tkp 0.0
    } else {
        set kc [expr {($k_re * $k_re + $k_im * $k_im) / $k_re}]
        set tkz 0.0
        set tkp [expr {-$slope / $w2}]
    }

    # Common-mode capacitances, less the feed-through cf that the model adds to each
    set ccm [expr {$ccm_total * 1e-15 - $cf}]
    if {$ccm < 0.0 || $ccm > $co} {
        error "card: common-mode output capacitance [format %.4g $ccm] F lies outside 0 to co"
    }
    set cicm [expr {$cicm_total * 1e-15 - $cf}]
    if {$cicm < 0.0 || $cicm > $ci} {
        error "card: common-mode input capacitance [format %.4g $cicm] F lies outside 0 to ci"
    }

    # Loop of gain a0 with one pole, unity gain at ugf
    set a0 [expr {pow(10.0, $loop_db / 20.0)}]
    if {$a0 <= 1.0 || $ugf_mhz <= 0.0} {
        error "card: the common-mode loop gain of $loop_db dB and [format %g $ugf_mhz] MHz gives no loop"
    }
    if {$go <= 0.0} {
        error "card: no output conductance to set the common-mode loop's DC gain"
    }
    set w [expr {2.0 * $pi * $ugf_mhz * 1e6}]
    set cb [expr {($cload + $ccm_total) * 1e-15}]
    set loop [dict create go $go gcm [expr {$a0 * $go}] cb $cb \
        tcm [expr {sqrt($a0 * $a0 - 1.0) / $w}] tlead [expr {$cb / $go}] tlag 0.0]

    # Lag by bisection on the phase, none where the loop alone already lags enough. The
    # phase falls with the lag only until the load's capacitance takes over, so the search
    # stops at the lag of least phase, which is kept where the target lies beyond it.
    if {hypot($vcm2, $vcm2q) == 0.0} {
        error "card: the free OTA shows no output common mode"
    }
    lassign [cdiv [list [expr {$icm2 * 1e-6}] [expr {$icm2q * 1e-6}]] \
        [list [expr {$vcm2 * 1e-3}] [expr {$vcm2q * 1e-3}]]] target_re target_im
    set target [expr {atan2($target_im, $target_re)}]
    if {abs($target) >= $pi / 2.0} {
        error "card: the free OTA's common mode turns [format %.1f [expr {$target * 180.0 / $pi}]] degrees from its current"
    }
    set high 0.0
    set least [phase_of [loop_phasor $loop $w2]]
    for {set step 1} {$step <= 100} {incr step} {
        dict set loop tlag [expr {$step * 0.02 / $w2}]
        set phase [phase_of [loop_phasor $loop $w2]]
        if {$phase < $least} {
            set least $phase
            set high [dict get $loop tlag]
        }
    }
    dict set loop tlag $high
    if {$least < $target} {
        set low 0.0
        for {set step 0} {$step < 60} {incr step} {
            dict set loop tlag [expr {0.5 * ($low + $high)}]
            if {[phase_of [loop_phasor $loop $w2]] > $target} {
                set low [dict get $loop tlag]
            } else {
                set high [dict get $loop tlag]
            }
        }
    }

    dict create kc $kc tkz $tkz tkp $tkp k2 $k2 ccm $ccm cicm $cicm gcc [expr {$gcc * 1e-6}] \
        ccc [expr {$ccc_total * 1e-15 - $cf}] \
        gcm [dict get $loop gcm] tcm [dict get $loop tcm] tlead [dict get $loop tlead] tlag [dict get $loop tlag]
}

# Angle of a complex number given as real and imaginary parts
proc card::phase_of {value} {
    lassign $value re im
    expr {atan2($im, $re)}
}

# Model parameters from the block bench's figures and those of ota_card.sp
proc card::parameters {block extra} {
    variable pi
    variable probe_hz
    variable hd3_levels
    variable flicker_hz
    variable white_hz

    lassign [need $block {gm_lf gm_10m ph_10m g_10m cout_10m cin_10m noise_f}] \
        gm gm_probe phase_deg g_probe cout cin noise_f
    set levels {}
    foreach {name sign peak} $hd3_levels {
        lappend levels $peak {*}[need $block [list $name $sign]]
    }
    lassign [need $extra {crev_ff sn_10k sn_20m}] crev_ff flicker_density white_density
    set w [expr {2.0 * $pi * $probe_hz}]

    # Admittances per wire from the differential figures
    if {$gm <= 0.0} {
        error "card: Gm of $gm S is not positive"
    }
    set cf [expr {2.0 * $crev_ff * 1e-15}]
    set go [expr {2.0 * $g_probe}]
    set co [expr {2.0 * $cout - $cf}]
    set ci [expr {2.0 * $cin - $cf}]
    foreach {name value} [list cf $cf go $go co $co ci $ci] {
        if {$value < 0.0} {
            error "card: $name comes out negative ([format %.4g $value])"
        }
    }

    # Excess phase of the forward path once the feed-through of cf is taken off
    set phase [expr {$phase_deg * $pi / 180.0}]
    set re [expr {$gm_probe * cos($phase)}]
    set im [expr {$gm_probe * sin($phase) - $w * $cf / 2.0}]
    set excess [expr {atan2($im, $re)}]
    if {abs($excess) >= $pi / 4.0} {
        error "card: the forward path turns [format %.1f [expr {$excess * 180.0 / $pi}]] degrees at $probe_hz Hz"
    }
    set tp [expr {$excess < 0.0 ? tan(-$excess) / $w : 0.0}]
    set tz [expr {$excess > 0.0 ? tan($excess) / $w : 0.0}]

    # Odd terms and the input at which the current is held flat
    lassign [odd_terms $levels] c3 c5
    set vmax [flat_input $c3 $c5 [tcl::mathfunc::max {*}[lmap {peak dbc sign} $levels {set peak}]]]

    # Flicker density at 1 Hz from S(f) = white + kf / f at two frequencies
    if {$noise_f <= 0.0} {
        error "card: noise factor $noise_f is not positive"
    }
    if {$white_density <= 0.0 || $flicker_density < $white_density} {
        error "card: the noise at $flicker_hz Hz lies below the white floor"
    }
    set kf [expr {($flicker_density - $white_density) / (1.0 / $flicker_hz - 1.0 / $white_hz)}]

    set result [dict create gm $gm c3 $c3 c5 $c5 vmax $vmax go $go co $co ci $ci cf $cf \
        tp $tp tz $tz nf $noise_f kf $kf]
    dict merge $result [common_mode $block $extra $go $co $ci $cf]
}

# Card text: a subcircuit lpf_ota around one behavioural OTA. The model has no
# power-down and leaves en open, because every OTA of the ladder ties it on.
proc card::text {corner parameters} {
    set values {}
    foreach name {gm c3 c5 vmax kc tkz tkp k2 go co ccm ci cicm cf tp tz nf kf gcm tcm tlead tlag gcc ccc} {
        if {![dict exists $parameters $name]} {
            error "card: parameter $name is missing"
        }
        lappend values "$name=[format %.6g [dict get $parameters $name]]"
    }
    return [join [list \
        "* lpf_ota model card at $corner, written by model/characterise.tcl" \
        ".subckt lpf_ota inp inn outp outn vcm ibias cmo cmi en vdd vss" \
        "nota inp inn outp outn vcm ibias cmo cmi vdd vss lpf_ota_card" \
        ".model lpf_ota_card lpf_ota_va [join $values]" \
        ".ends lpf_ota" ""] "\n"]
}

# Corner named in a card's first line
proc card::corner_of {path} {
    set first [lindex [split [slurp $path] "\n"] 0]
    if {![regexp {^\* lpf_ota model card at (\S+),} $first -> corner]} {
        error "card: $path is not a model card"
    }
    return $corner
}

# Edge of a ladder sweep written by wrdata, in Hz, 3 dB under the 100 kHz gain
proc card::edge_hz {path} {
    measure::edge_hz [measure::gain_db [measure::read_table $path 3]] 100e3
}

# Error of the model's edge against the transistors', in percent of the transistors'
proc card::edge_error_pct {model transistor} {
    foreach value [list $model $transistor] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "card: edge '$value' is not a positive frequency"
        }
    }
    expr {100.0 * abs($model - $transistor) / $transistor}
}

# Trim pins at a code, 0 to 15, from the supply
proc card::pins {code vdd} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "card: trim code '$code' is not 0 to 15"
    }
    set lines {}
    foreach bit {3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        lappend lines "alter vt$bit dc = $level"
    }
    join $lines "\n"
}

# Code as four binary digits
proc card::bits {code} {
    format %d%d%d%d [expr {($code >> 3) & 1}] [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]
}

# Control block of a deck, from .control to .endc, without those lines
proc card::control {path} {
    set kept {}
    set inside 0
    foreach line [split [slurp $path] "\n"] {
        set word [string tolower [string trim $line]]
        if {$word eq ".control"} {
            set inside 1
            continue
        }
        if {$word eq ".endc" && $inside} {
            return [join $kept "\n"]
        }
        if {$inside} {
            lappend kept $line
        }
    }
    error "card: $path has no complete .control block"
}

# Control text with its one transient analysis replaced
proc card::with_transient {control tran} {
    set lines [split $control "\n"]
    set found [lsearch -all -regexp $lines {^\s*tran\s}]
    if {[llength $found] != 1} {
        error "card: the control block holds [llength $found] transient analyses, not one"
    }
    join [lreplace $lines $found $found $tran] "\n"
}

# Ladder deck in the fixture of a filter bench, the ac bench unless named. The cells file
# holds the bias and banks, and lpf_ota unless a card is given. Control is the deck's
# .control text.
proc card::ladder_deck {title header cells card control {bench ac.sp}} {
    variable root
    set parts [list $title ".include $header" ".include $cells"]
    if {$card ne ""} {
        lappend parts ".include $card"
    }
    lappend parts \
        [body [file join $root netlist lpf_core.spice] 1] \
        [body [file join $root netlist lpf_top.spice] 1] \
        [body [file join $root benches fixture.inc] 1] \
        [body [file join $root benches filter.inc] 1] \
        [elements [file join $root benches $bench]] \
        $control ".end" ""
    join $parts "\n"
}

# Run one deck in its folder; a non-zero exit or an error line fails. Standard output
# goes to the log and standard error to its own file, because ngspice's notes on
# standard error otherwise land inside the figure lines and garble them. Returns the log.
proc card::spice {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set notes [file rootname $deck].err
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] > $log 2> $notes} message]
    cd $here
    set text [expr {[file exists $log] ? [slurp $log] : ""}]
    set noted [expr {[file exists $notes] ? [slurp $notes] : ""}]
    if {$status} {
        error "card: ngspice failed on [file tail $deck]: $message"
    }
    foreach line [split "$text\n$noted" "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\y|aborted|timestep too small|no such vector|not available|failed!} $line]} {
            error "card: [file tail $deck]: [string trim $line]"
        }
    }
    return $text
}

# Nodesets from a table of 'name = value' lines, as ngspice's print all writes it at an
# operating point. Branch currents and the devices' own internal nodes, whose names hold
# a '#', take no nodeset and are left out.
proc card::nodeset_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "card: operating-point line '[string trim $line]' is not 'name = value'"
        }
        if {[string first # $name] >= 0} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "card: node $name has no voltage: '$value'"
        }
        lappend lines ".nodeset v($name)=$value"
    }
    if {$lines eq {}} {
        error "card: the operating point gives no node voltage"
    }
    join $lines "\n"
}

# Operating point of a deck's elements as nodesets, found once by a transient from
# power-up. Every later analysis of the deck then starts from it and converges in a few
# Newton steps, where the gmin and source stepping that ngspice tries first can fail
# on the whole bench, for example with the bias mirrors at half width, and spend minutes
# before its own transient fallback finds the same point.
proc card::operating_point {folder name header netlist elements} {
    set deck [file join $folder $name.sp]
    spill $deck [join [list "* operating point of $name" ".include $header" ".include $netlist" $elements \
        ".control" "optran 0 0 0 100n 10u 0" "op" "print all > $name.txt" ".endc" ".end" ""] "\n"]
    spice $deck
    nodeset_lines [slurp [file join $folder $name.txt]]
}
