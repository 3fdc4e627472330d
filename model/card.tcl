# Model card and ladder decks

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

namespace eval card {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23

    # Frequency at which the block bench reads its admittances
    variable probe_hz 1e7

    # Differential input peak of the block bench's 200 mVpp HD3 case
    variable hd3_peak 0.1

    # Noise densities of ota_card.sp, flicker and white
    variable flicker_hz 1e4
    variable white_hz 2e7

    # Sweep of each ladder run, as the ac bench
    variable sweep "ac dec 50 100k 30meg"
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

# Model parameters from the block bench's figures and those of ota_card.sp
proc card::parameters {block extra} {
    variable pi
    variable probe_hz
    variable hd3_peak
    variable flicker_hz
    variable white_hz

    lassign [need $block {gm_lf gm_10m ph_10m g_10m cout_10m cin_10m noise_f hd3_200_dbc}] \
        gm gm_probe phase_deg g_probe cout cin noise_f hd3_dbc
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

    # Cubic term from HD3 = (c3 A^2 / 4) / (1 - 3 c3 A^2 / 4)
    set h3 [expr {pow(10.0, $hd3_dbc / 20.0)}]
    set c3 [expr {4.0 * $h3 / ($hd3_peak * $hd3_peak * (1.0 + 3.0 * $h3))}]

    # Flicker density at 1 Hz from S(f) = white + kf / f at two frequencies
    if {$noise_f <= 0.0} {
        error "card: noise factor $noise_f is not positive"
    }
    if {$white_density <= 0.0 || $flicker_density < $white_density} {
        error "card: the noise at $flicker_hz Hz lies below the white floor"
    }
    set kf [expr {($flicker_density - $white_density) / (1.0 / $flicker_hz - 1.0 / $white_hz)}]

    dict create gm $gm c3 $c3 go $go co $co ci $ci cf $cf tp $tp tz $tz nf $noise_f kf $kf
}

# Card text: a subcircuit lpf_ota around one behavioural OTA. The model has no
# power-down and leaves en open, because every OTA of the ladder ties it on.
proc card::text {corner parameters} {
    set values {}
    foreach name {gm c3 go co ci cf tp tz nf kf} {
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

# Ladder deck in the ac bench's fixture. The cells file holds the bias and banks, and
# lpf_ota unless a card is given. Control is the deck's .control text.
proc card::ladder_deck {title header cells card control} {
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
        [elements [file join $root benches ac.sp]] \
        $control ".end" ""
    join $parts "\n"
}

# Run one deck in its folder; a non-zero exit or an error line fails
proc card::spice {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    set text [expr {[file exists $log] ? [slurp $log] : ""}]
    if {$status} {
        error "card: ngspice failed on [file tail $deck]: $message"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\y|aborted|timestep too small|no such vector|not available|failed!} $line]} {
            error "card: [file tail $deck]: [string trim $line]"
        }
    }
    return $text
}
