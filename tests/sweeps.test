# Model sweep measurement tests
package require tcltest
namespace import ::tcltest::*

# Keep scratch files out of the work tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] enngmc-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set here [file dirname [file normalize [info script]]]
source [file join $here .. sweeps sweeps.tcl]
set pi [expr {acos(-1.0)}]

# Sample tones on the sweeps' grid: 4001 points at 0.5 ns, as linearize writes 2 us.
# Each tone is a frequency, peak amplitude and phase.
proc tones {tones {count 4001} {step 0.5e-9} {start 2e-6}} {
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$start + $n * $step}]
        set v 0.0
        foreach {frequency amplitude phase} $tones {
            set v [expr {$v + $amplitude * sin(2.0 * $::pi * $frequency * $t + $phase)}]
        }
        lappend rows [list $t $v]
    }
    return $rows
}

proc values {rows} {
    spectrum::window $rows 0.5e6
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Write a record of input and output columns as wrdata does with wr_singlescale
proc write_record {folder name input output} {
    set channel [open [file join $folder $name] w]
    foreach a $input b $output {
        puts $channel " [lindex $a 0] [lindex $a 1] [lindex $b 1] "
    }
    close $channel
}

# Record window
test window-length {a 2 us record gives its last 4000 points} -body {
    set rows [tones {2e6 1.0 0.0}]
    set window [values $rows]
    list [llength $window] [expr {[lindex $window end] == [lindex $rows end 1]}]
} -result {4000 1}

test window-short {a record shorter than one bin period fails} -body {
    values [tones {2e6 1.0 0.0} 3000]
} -returnCodes error -match glob -result {*holds 3000 points, 4000 are needed}

test window-step {a step that does not divide the bin period fails} -body {
    spectrum::window [tones {2e6 1.0 0.0} 4001 0.3e-9] 0.5e6
} -returnCodes error -match glob -result {*does not divide*}

test window-uneven {a record that was not linearised fails} -body {
    set rows [tones {2e6 1.0 0.0}]
    lset rows 2000 0 [expr {[lindex $rows 2000 0] + 0.1e-9}]
    values $rows
} -returnCodes error -match glob -result {*step changes*}

# Tones on bins
test tone-amplitude {a tone's peak amplitude, beside a larger one} -body {
    set window [values [tones {2e6 0.3 0.7 6e6 1.2 0.1}]]
    list [near [spectrum::tone $window 2e6 0.5e6] 0.3 1e-9] [near [spectrum::tone $window 6e6 0.5e6] 1.2 1e-9]
} -result {1 1}

test tone-off-bin {a frequency between bins fails} -body {
    spectrum::tone [values [tones {2e6 1.0 0.0}]] 2.25e6 0.5e6
} -returnCodes error -match glob -result {*not a multiple*}

test tone-above-nyquist {a bin above half the points fails} -body {
    spectrum::bin {1 2 3 4 5 6} 3
} -returnCodes error -match glob -result {*outside*}

# Harmonics: HD2 of 1 %, HD3 of 0.3 %, THD 20 log sqrt(1e-4 + 9e-6)
test harmonics-known {THD, HD2 and HD3 of a known record} -body {
    set window [values [tones {2e6 0.5 0.0 4e6 0.005 1.0 6e6 0.0015 2.0}]]
    set result [spectrum::harmonics $window 2e6 0.5e6]
    list [near [dict get $result thd_dbc] -39.626 0.001] [near [dict get $result hd2_dbc] -40.0 0.001] \
        [near [dict get $result hd3_dbc] -50.458 0.001] [near [dict get $result fundamental] 0.5 1e-9]
} -result {1 1 1 1}

test harmonics-tenth {the tenth harmonic counts and the eleventh does not} -body {
    set window [values [tones {2e6 1.0 0.0 20e6 0.01 0.0 22e6 0.1 0.0}]]
    near [dict get [spectrum::harmonics $window 2e6 0.5e6] thd_dbc] -40.0 0.001
} -result 1

test harmonics-silent {a record without a fundamental fails} -body {
    spectrum::harmonics [values [tones {6e6 0.1 0.0}]] 2e6 0.5e6
} -returnCodes error -match glob -result {*no fundamental*}

# Two-tone products: each against its neighbouring tone, the worse one kept, in both orders
test intermod-above-worse {the 10 MHz product is the worse one} -body {
    set window [values [tones {8e6 1.0 0.0 9e6 0.5 0.3 7e6 0.001 0.0 10e6 0.002 0.5}]]
    set result [spectrum::intermod $window 8e6 9e6 0.5e6]
    list [near [dict get $result below_dbc] -60.0 0.001] [near [dict get $result above_dbc] -47.959 0.001] \
        [near [dict get $result im3_dbc] -47.959 0.001]
} -result {1 1 1}

test intermod-below-worse {the 7 MHz product is the worse one} -body {
    set window [values [tones {8e6 0.5 0.0 9e6 1.0 0.3 7e6 0.002 0.0 10e6 0.001 0.5}]]
    set result [spectrum::intermod $window 8e6 9e6 0.5e6]
    list [near [dict get $result below_dbc] -47.959 0.001] [near [dict get $result above_dbc] -60.0 0.001] \
        [near [dict get $result im3_dbc] -47.959 0.001]
} -result {1 1 1}

test intermod-silent {a record without its tones fails} -body {
    spectrum::intermod [values [tones {7e6 0.01 0.0 10e6 0.01 0.0}]] 8e6 9e6 0.5e6
} -returnCodes error -match glob -result {*not below its tone}

test intermod-order {tones given high first fail} -body {
    spectrum::intermod [values [tones {8e6 1.0 0.0}]] 9e6 8e6 0.5e6
} -returnCodes error -match glob -result {*low first*}

# Intercepts
test intercept-known {a product 60 dB under a tone at -20 dBV gives +10 dBV} -body {
    spectrum::intercept -20.0 -80.0
} -result 10.0

test intercept-above {a product above its tone fails} -body {
    spectrum::intercept -20.0 -10.0
} -returnCodes error -match glob -result {*not below*}

test slope-known {a slope of 3} -body {
    near [spectrum::slope {-40 -30 -20} {-110 -80 -50}] 3.0 1e-12
} -result 1

test slope-flat {levels that are all equal fail} -body {
    spectrum::slope {-30 -30} {-80 -81}
} -returnCodes error -match glob -result {*same*}

# A cubic with IIP3 of +10 dBV and 1 dB of loss, compressed at the highest level
proc cubic_sweep {levels} {
    set tones {}
    set products {}
    foreach level $levels {
        set squeeze [expr {$level > -12 ? 2.0 : 0.0}]
        lappend tones [expr {$level - 1.0 - $squeeze}]
        lappend products [expr {3.0 * $level - 20.0 - 1.0 + $squeeze}]
    }
    list $tones $products
}

test extrapolate-rising {the three lowest levels give IIP3 +10, OIP3 +9, slope 3} -body {
    set levels {-40 -30 -20 -10}
    lassign [cubic_sweep $levels] tones products
    lassign [spectrum::extrapolate $levels $tones $products 3] input output slope
    list [near $input 10.0 1e-9] [near $output 9.0 1e-9] [near $slope 3.0 1e-9]
} -result {1 1 1}

test extrapolate-falling {levels given high first give the same intercepts} -body {
    set levels {-10 -20 -30 -40}
    lassign [cubic_sweep $levels] tones products
    lassign [spectrum::extrapolate $levels $tones $products 3] input output slope
    list [near $input 10.0 1e-9] [near $output 9.0 1e-9] [near $slope 3.0 1e-9]
} -result {1 1 1}

test extrapolate-mismatch {lists of different lengths fail} -body {
    spectrum::extrapolate {-40 -30 -20} {-41 -31} {-141 -111 -81} 2
} -returnCodes error -match glob -result {*differ*}

# Sweep records in a run folder
test sweep-thd {a THD sweep read from its records and log} -setup {
    set folder [file join [temporaryDirectory] thd]
    file mkdir $folder
    foreach level {50 200} hd3 {0.001 0.01} {
        set amplitude [expr {$level / 2000.0}]
        write_record $folder thd_$level.txt [tones [list 2e6 [expr {1.05 * $amplitude}] 0.0]] \
            [tones [list 2e6 $amplitude 0.0 6e6 [expr {$hd3 * $amplitude}] 0.4]]
    }
} -body {
    set result [sweeps::measure_thd $folder {50 200} "gain_2m = 0.95\ntrim_code = 8\n"]
    lassign [lindex [dict get $result rows] 1] level vout vin thd
    list $level [near $vout 200.0 1e-6] [near $vin 210.0 1e-6] [near $thd -40.0 1e-6] [dict get $result extra]
} -cleanup {
    file delete -force $folder
} -result {200 1 1 1 {trim_code 8 gain_2m 0.95}}

test sweep-missing {a level without its record fails} -setup {
    set folder [file join [temporaryDirectory] missing]
    file mkdir $folder
    write_record $folder thd_50.txt [tones {2e6 0.025 0.0}] [tones {2e6 0.025 0.0 6e6 0.0001 0.0}]
} -body {
    sweeps::measure_thd $folder {50 200} "gain_2m = 0.95\ntrim_code = 8\n"
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no data file*thd_200.txt}

test sweep-garbled {a garbled record fails} -setup {
    set folder [file join [temporaryDirectory] garbled]
    file mkdir $folder
    file copy [file join $here cases garbled_record.txt] [file join $folder thd_50.txt]
} -body {
    sweeps::measure_thd $folder {50} "gain_2m = 0.95\ntrim_code = 8\n"
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*not a number*}

test sweep-two-columns {a record without its input column fails} -setup {
    set folder [file join [temporaryDirectory] narrow]
    file mkdir $folder
    file copy [file join $here cases short_record.txt] [file join $folder im3_25.txt]
} -body {
    sweeps::measure_twotone $folder im3 {25} 8e6 9e6
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*expected 3 columns*}

test sweep-log {a log without the trim code fails} -body {
    sweeps::logged "gain_2m = 0.95\n" trim_code
} -returnCodes error -match glob -result {*no trim_code}

test sweep-twotone {two-tone rows: levels, IM3 and intercepts that agree} -setup {
    set folder [file join [temporaryDirectory] twotone]
    file mkdir $folder
    write_record $folder im3_100.txt [tones {8e6 0.05 0.0 9e6 0.05 0.2}] \
        [tones {8e6 0.1 0.0 9e6 0.1 0.2 7e6 0.0001 0.0 10e6 0.0002 0.1}]
} -body {
    lassign [lindex [sweeps::measure_twotone $folder im3 {100} 8e6 9e6] 0] level vin vout below above im3 iip3 oip3
    list $level [near $vin 100.0 1e-6] [near $vout 200.0 1e-6] [near $below -60.0 1e-6] [near $above -53.979 1e-3] \
        [near $im3 -53.979 1e-3] [near $oip3 [expr {-20.0 + 53.979 / 2.0}] 1e-3] [near [expr {$oip3 - $iip3}] 6.0206 1e-3]
} -cleanup {
    file delete -force $folder
} -result {100 1 1 1 1 1 1 1}

# Blockers of 25 MHz and 40 MHz with a product at 10 MHz from a cubic of 2 V input intercept,
# seen through a gain of 0.5 at 10 MHz
proc blocker_folder {name gains} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    set channel [open [file join $folder blockers_gain.txt] w]
    foreach {frequency gain} $gains {
        puts $channel "$frequency $gain 0.0"
    }
    close $channel
    foreach level {50 100 200} {
        set amplitude [expr {$level / 2000.0}]
        set product [expr {0.5 * pow($amplitude, 3) / 4.0}]
        write_record $folder blockers_$level.txt [tones [list 25e6 $amplitude 0.0 40e6 $amplitude 0.5]] \
            [tones [list 25e6 [expr {0.01 * $amplitude}] 0.0 40e6 [expr {0.01 * $amplitude}] 0.0 10e6 $product 0.2]]
    }
    return $folder
}

test sweep-blockers {the product referred to the input through the 10 MHz gain} -setup {
    set folder [blocker_folder blockers {9e6 0.8 10e6 0.5 11e6 0.3}]
} -body {
    set result [sweeps::measure_blockers $folder {50 100 200} "trim_code = 8\n"]
    lassign [lindex [dict get $result rows] 1] level low high out referred dbc intercept
    set extra [dict get $result extra]
    list $level [near $low 100.0 1e-6] [near $high 100.0 1e-6] [near $out 15.625 1e-6] [near $referred 31.25 1e-6] \
        [near $dbc -64.0824 1e-3] [near $intercept 6.0206 1e-3] [near [dict get $extra gain_10m_db] -6.0206 1e-3] \
        [near [dict get $extra iip3_dbv] 6.0206 1e-3] [near [dict get $extra product_slope] 3.0 1e-6]
} -cleanup {
    file delete -force $folder
} -result {100 1 1 1 1 1 1 1 1 1}

test sweep-blockers-gain {a gain file without 10 MHz fails} -setup {
    set folder [blocker_folder nogain {9e6 0.8 11e6 0.3}]
} -body {
    sweeps::measure_blockers $folder {50 100 200} "trim_code = 8\n"
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*no row at 10 MHz}

# Deck composition
test flatten-cells {the flattened THD deck holds the ladder but no cell netlist} -body {
    set text [sweeps::flatten [file join $here .. sweeps sweep_thd.sp]]
    list [sweeps::subckts $text lpf_core] [sweeps::subckts $text lpf_top] [sweeps::subckts $text lpf_ota] \
        [sweeps::subckts $text lpf_bias] [regexp {\.include} $text]
} -result {1 1 0 0 0}

test levels-deck {the levels come from the deck's foreach line} -body {
    sweeps::levels [file join $here .. sweeps sweep_thd.sp]
} -result {50 71 100 141 200 283 400 566 800}

test levels-none {a deck without a level loop fails} -body {
    sweeps::levels [file join $here cases trim_rc.sp]
} -returnCodes error -match glob -result {*no foreach level line}

test compose-no-card {the model ladder without a card fails} -setup {
    set saved [array get env]
    set env(SIGNOFF_HEADER) [file join $here cases short_record.txt]
    set env(SIGNOFF_NETLIST) [file join $here cases short_record.txt]
    set env(SIGNOFF_CORNER) tt_1v20_27C
    file mkdir [file join [temporaryDirectory] compose]
} -body {
    sweeps::compose thd model [file join [temporaryDirectory] compose] ""
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
    file delete -force [file join [temporaryDirectory] compose]
} -returnCodes error -match glob -result {*needs a card}

# Cards as make model-card leaves them, in a folder named by SWEEP_CARDS
proc card_folder {name {card sweep_card.spice} {stamp sweep_card.run}} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    if {$card ne ""} {
        file copy -force [file join $::here cases $card] [file join $folder tt_1v20_27C.spice]
    }
    if {$stamp ne ""} {
        file copy -force [file join $::here cases $stamp] [file join $folder tt_1v20_27C.run]
    }
    set ::env(SWEEP_CARDS) $folder
    return $folder
}

proc card_cleanup {folder} {
    unset -nocomplain ::env(SWEEP_CARDS)
    file delete -force $folder
}

test card-found {a card with its model bench run} -setup {
    set folder [card_folder cards]
} -body {
    set card [sweeps::card_for tt_1v20_27C]
    list [file tail [dict get $card path]] [dict get $card title] [dict get $card source revision] \
        [dict get $card source command] [dict get $card source run]
} -cleanup {
    card_cleanup $folder
} -result {tt_1v20_27C.spice {lpf_ota model card at tt_1v20_27C, written by model/characterise.tcl} 1a2b3c4 {make model-card CORNER=tt_1v20_27C} build/model/runs/tt_1v20_27C}

test card-missing {a corner without a card fails} -setup {
    set folder [card_folder nocard ""]
} -body {
    sweeps::card_for tt_1v20_27C
} -cleanup {
    card_cleanup $folder
} -returnCodes error -match glob -result {*no model card*run make model-card CORNER=tt_1v20_27C}

test card-corner {a card written at another corner fails} -setup {
    set folder [card_folder othercorner]
    file copy [file join $folder tt_1v20_27C.spice] [file join $folder ff_1v32_105C.spice]
    file copy [file join $folder tt_1v20_27C.run] [file join $folder ff_1v32_105C.run]
} -body {
    sweeps::card_for ff_1v32_105C
} -cleanup {
    card_cleanup $folder
} -returnCodes error -match glob -result {*written at tt_1v20_27C, not ff_1v32_105C}

test card-no-run {a card without its model bench run fails} -setup {
    set folder [card_folder norun sweep_card.spice ""]
} -body {
    sweeps::card_for tt_1v20_27C
} -cleanup {
    card_cleanup $folder
} -returnCodes error -match glob -result {*has no tt_1v20_27C.run beside it*}

test card-rewritten {a card newer than its model bench run fails} -setup {
    set folder [card_folder rewritten]
    file mtime [file join $folder tt_1v20_27C.run] [expr {[file mtime [file join $folder tt_1v20_27C.spice]] - 60}]
} -body {
    sweeps::card_for tt_1v20_27C
} -cleanup {
    card_cleanup $folder
} -returnCodes error -match glob -result {*rewritten after make model-card*}

test card-run-garbled {a garbled line beside the card fails} -setup {
    set folder [card_folder garbledrun sweep_card.spice sweep_card_garbled.run]
} -body {
    sweeps::card_for tt_1v20_27C
} -cleanup {
    card_cleanup $folder
} -returnCodes error -match glob -result {*garbled line 'command: make*}

test card-run-short {a model bench run without its revision fails} -setup {
    set folder [card_folder shortrun sweep_card.spice sweep_card_short.run]
} -body {
    sweeps::card_for tt_1v20_27C
} -cleanup {
    card_cleanup $folder
} -returnCodes error -match glob -result {*gives no revision}

test run-failed {a sweep that fails leaves a result with its reason} -setup {
    set folder [card_folder runfailed ""]
    set saved [array get env]
    set env(SIGNOFF_DIR) [file join $folder run]
    set env(SIGNOFF_CORNER) tt_1v20_27C
    file mkdir $env(SIGNOFF_DIR)
} -body {
    set status [catch {sweeps::run thd model} message]
    set result [sweeps::slurp [file join $folder run result.tcl]]
    list $status [dict get $result kind] [dict get $result corner] \
        [string match "*no model card*" [dict get $result failed]] [expr {[dict get $result failed] eq $message}]
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
    card_cleanup $folder
} -result {1 thd tt_1v20_27C 1 1}

# Records of runs laid out as the sweep targets leave them: NAME/CORNER.log beside the
# signoff folder NAME/CORNER, whose command bench keeps result.tcl
set corners {tt_1v20_27C ss_1v08_m40C ss_1v08_105C ff_1v32_105C}

proc sweep_run {folder name corner result {log {}}} {
    file mkdir [file join $folder $name]
    set channel [open [file join $folder $name $corner.log] w]
    puts -nonewline $channel [expr {$log eq {} ? "sweep_$name $corner: done\n" : $log}]
    close $channel
    if {$result ne {}} {
        set bench [file join $folder $name $corner spec sweep_$name $corner]
        file mkdir $bench
        set channel [open [file join $bench result.tcl] w]
        puts -nonewline $channel $result
        close $channel
    }
}

proc thd_result {corner thd} {
    string map [list @CORNER@ $corner @THD@ $thd] [sweeps::slurp [file join $::here cases sweep_thd_result.tcl]]
}

# Rows of a list table that start with a name, as lists of cells
proc table_row {text name} {
    set cells {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            if {$inside} break
            set inside [expr {$cell eq $name}]
            if {$inside} {
                lappend cells $cell
            }
        } elseif {$inside && [regexp {^     - (.*)$} $line -> cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

# Text of one subsection of a section
proc subsection {text section corner} {
    set start [string first "$section\n" $text]
    set start [string first "\n$corner\n~" $text $start]
    set end [string first "\n~" $text [expr {$start + [string length $corner] + 3}]]
    set end [expr {$end < 0 ? [string length $text] : [string last "\n\n" $text $end]}]
    string range $text $start $end
}

test record-four-corners {one THD record a corner, in the order given, with its plot} -setup {
    set folder [file join [temporaryDirectory] four]
    foreach corner $corners thd {-50.0 -38.0 -52.0 -44.0} {
        sweep_run $folder thd $corner [thd_result $corner $thd]
    }
} -body {
    sweeps::record [file join $folder doc sweeps.rst] $folder $corners
    set text [sweeps::slurp [file join $folder doc sweeps.rst]]
    set order [lmap corner $corners {string first "\n$corner\n~" $text [string first "THD against output level" $text]}]
    list [expr {$order eq [lsort -integer $order]}] \
        [lmap corner $corners {lindex [table_row $text $corner] 1}] \
        [string match "*At 200 mVpp the THD is -44.0 dBc, which meets the limit, not the stretch*" [subsection $text "THD against output level" ff_1v32_105C]] \
        [string match "*At 200 mVpp the THD is -38.0 dBc, which misses the limit*" [subsection $text "THD against output level" ss_1v08_m40C]] \
        [string match "*Run on revision 1a2b3c4 with the card build/model/cards/ss_1v08_105C.spice, written by ``make model-card CORNER=ss_1v08_105C`` on revision 5d6e7f8*" [subsection $text "THD against output level" ss_1v08_105C]] \
        [regexp -all {Not run at this corner} $text] \
        [expr {[file size [file join $folder doc sweeps_thd.png]] > 0}] [file exists [file join $folder doc sweeps_im3.png]]
} -cleanup {
    file delete -force $folder
} -result {1 {-50.0 -38.0 -52.0 -44.0} 1 1 1 8 1 0}

test record-failed-corner {a corner that failed is recorded with its reason, from its result or its log} -setup {
    set folder [file join [temporaryDirectory] failed]
    sweep_run $folder thd tt_1v20_27C [thd_result tt_1v20_27C -50.0]
    sweep_run $folder thd ss_1v08_m40C "kind thd ladder model corner ss_1v08_m40C revision 1a2b3c4 card {} failed {sweeps: no model card build/model/cards/ss_1v08_m40C.spice}"
    sweep_run $folder thd ss_1v08_105C {} [sweeps::slurp [file join $here cases sweep_failed.log]]
    sweep_run $folder thd ff_1v32_105C [thd_result ff_1v32_105C -44.0]
} -body {
    sweeps::record [file join $folder sweeps.rst] $folder $corners
    set text [sweeps::slurp [file join $folder sweeps.rst]]
    list [lmap corner $corners {lindex [table_row $text $corner] 1}] \
        [string match "*The sweep failed: sweeps: no model card build/model/cards/ss_1v08_m40C.spice*" [subsection $text "THD against output level" ss_1v08_m40C]] \
        [string match "*The sweep failed: card: run.sp: doAnalyses: TRAN:  Timestep too small;*" [subsection $text "THD against output level" ss_1v08_105C]] \
        [regexp -all -line {^     - failed: } $text]
} -cleanup {
    file delete -force $folder
} -result {{-50.0 failed failed -44.0} 1 1 2}

test record-speed {the run time ratio of the transistor ladder over the model ladder} -setup {
    set folder [file join [temporaryDirectory] speed]
    foreach name {speed_model speed_transistor} ladder {model transistor} wall {10.0 70.0} {
        set card [expr {$ladder eq "model" ? [dict get [thd_result tt_1v20_27C -50.0] card] : {}}]
        sweep_run $folder $name tt_1v20_27C [dict create kind speed ladder $ladder corner tt_1v20_27C revision 1a2b3c4 \
            card $card columns {level_mvpp vin_mvpp vout_mvpp below_dbc above_dbc im3_dbc iip3_dbv oip3_dbv} \
            rows {{100 99.8 80.2 -46.3 -44.4 -44.4 -3.8 -5.7}} extra {} wall_s $wall points 4000]
    }
} -body {
    sweeps::record [file join $folder sweeps.rst] $folder $corners
    set text [sweeps::slurp [file join $folder sweeps.rst]]
    list [lindex [table_row $text tt_1v20_27C] end] [lindex [table_row $text ss_1v08_m40C] end] \
        [string match "*The transistor ladder takes 7.0 times as long as the model ladder.*" $text]
} -cleanup {
    file delete -force $folder
} -result {7.0 - 1}

test record-garbled {a garbled result fails the record} -setup {
    set folder [file join [temporaryDirectory] garbled]
    sweep_run $folder thd tt_1v20_27C [sweeps::slurp [file join $here cases sweep_garbled_result.tcl]]
} -body {
    sweeps::record [file join $folder sweeps.rst] $folder $corners
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*'nan' is not a number}

test record-not-a-result {a result that is not a dictionary fails the record} -setup {
    set folder [file join [temporaryDirectory] notdict]
    sweep_run $folder thd tt_1v20_27C "kind thd ladder"
} -body {
    sweeps::record [file join $folder sweeps.rst] $folder $corners
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*is not a sweep result}

test record-wrong-corner {a result filed under another corner fails the record} -setup {
    set folder [file join [temporaryDirectory] wrongcorner]
    sweep_run $folder thd tt_1v20_27C [thd_result ss_1v08_m40C -47.0]
} -body {
    sweeps::record [file join $folder sweeps.rst] $folder $corners
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*was run at ss_1v08_m40C, not tt_1v20_27C}

test record-wrong-sweep {an IM3 result filed as THD fails the record} -setup {
    set folder [file join [temporaryDirectory] wrongsweep]
    sweep_run $folder thd tt_1v20_27C [string map {{kind thd} {kind im3}} [thd_result tt_1v20_27C -50.0]]
} -body {
    sweeps::record [file join $folder sweeps.rst] $folder $corners
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*holds sweep im3, not thd}

cleanupTests
file delete -force $scratch
