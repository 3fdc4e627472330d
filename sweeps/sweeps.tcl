# Long sweeps on the model ladder

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root sweeps spectrum.tcl]
source [file join $root model card.tcl]
source [file join $root benches plot.tcl]

namespace eval sweeps {
    # Every record is 2 us at 0.5 ns, so bins are 0.5 MHz wide and every tone falls on one
    variable bin_hz 0.5e6
    variable points 4000
}

# File and plot helpers shared with the model bench and the datasheet plots
interp alias {} sweeps::slurp {} card::slurp
interp alias {} sweeps::spit {} card::spill
interp alias {} sweeps::plot {} plot::draw

# Inline a deck's includes. Cell netlists under build/ are dropped, because the run's own
# netlist and the card define the cells.
proc sweeps::flatten {path} {
    global root
    set text {}
    foreach line [split [slurp $path] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> target]} {
            set target [string map [list {$ROOT} $root] [string trim $target {"'}]]
            set target [file normalize [file join [file dirname $path] $target]]
            if {[string match [file join $root build]/* $target]} {
                append text "* cell netlist [string range $target [string length $root/] end] left to the run's netlist\n"
                continue
            }
            append text "* from [string range $target [string length $root/] end]\n"
            append text [flatten $target]
            continue
        }
        append text $line "\n"
    }
    return $text
}

proc sweeps::subckts {text name} {
    regexp -all -line -nocase "^\\s*\\.subckt\\s+$name\\s" $text
}

# Levels of a sweep deck, from its foreach line
proc sweeps::levels {deck} {
    if {![regexp -line {^foreach level ([0-9. ]+)$} [slurp $deck] -> levels]} {
        error "sweeps: $deck has no foreach level line"
    }
    return $levels
}

# Write the run's deck: the kit header, the cells and, on the model ladder, the card
proc sweeps::compose {kind ladder folder} {
    global root
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "sweeps: $name is not set; run the sweep through signoff sim sweeps/sweeps.toml"
        }
    }
    set lines [split [flatten [file join $root sweeps sweep_$kind.sp]] "\n"]
    set body [join [lrange $lines 1 end] "\n"]
    set netlist [slurp $env(SIGNOFF_NETLIST)]

    set text "[lindex $lines 0], $ladder ladder at $env(SIGNOFF_CORNER)\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    set card {}
    switch -- $ladder {
        model {
            if {![info exists env(SWEEP_CARD)] || $env(SWEEP_CARD) eq ""} {
                error "sweeps: SWEEP_CARD names no model card"
            }
            set card [file normalize $env(SWEEP_CARD)]
            set card_text [slurp $card]
            if {[subckts $card_text lpf_ota] != 1 || ![regexp {lpf_ota_va} $card_text]} {
                error "sweeps: $card is not an lpf_ota model card"
            }
            if {[subckts $netlist lpf_ota] != 0} {
                error "sweeps: the run's netlist holds lpf_ota beside the card"
            }
            append text ".include $card\n"
        }
        transistor {
            if {[subckts $netlist lpf_ota] != 1} {
                error "sweeps: the run's netlist holds no lpf_ota"
            }
        }
        default {
            error "sweeps: unknown ladder $ladder"
        }
    }
    if {[subckts $body lpf_ota] != 0} {
        error "sweeps: the deck defines lpf_ota itself"
    }
    append text $body
    set run [file join $folder run.sp]
    spit $run $text
    list $run $card
}

# Run ngspice on a deck as the model bench does, and time it
proc sweeps::simulate {deck} {
    set start [clock milliseconds]
    set text [card::spice $deck]
    list [expr {([clock milliseconds] - $start) / 1000.0}] $text
}

# Figure printed in the log as name = number
proc sweeps::logged {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "sweeps: the log gives no $name"
    }
    return $value
}

# Input and output windows of one record
proc sweeps::windows {folder name} {
    variable bin_hz
    variable points
    set rows [measure::read_table [file join $folder $name] 3]
    set input [spectrum::window [measure::pick $rows 1] $bin_hz]
    set output [spectrum::window [measure::pick $rows 2] $bin_hz]
    if {[llength $output] != $points} {
        error "sweeps: $name gives [llength $output] points, not $points"
    }
    list $input $output
}

proc sweeps::mvpp {amplitude} {
    expr {2000.0 * $amplitude}
}

# Measure each sweep from its records
proc sweeps::measure_thd {folder levels log} {
    variable bin_hz
    set table {}
    foreach level $levels {
        lassign [windows $folder thd_$level.txt] input output
        set spectrum [spectrum::harmonics $output 2e6 $bin_hz]
        lappend table [list $level \
            [mvpp [dict get $spectrum fundamental]] \
            [mvpp [spectrum::tone $input 2e6 $bin_hz]] \
            [dict get $spectrum thd_dbc] [dict get $spectrum hd2_dbc] [dict get $spectrum hd3_dbc]]
    }
    dict create columns {level_mvpp vout_mvpp vin_mvpp thd_dbc hd2_dbc hd3_dbc} rows $table \
        extra [list trim_code [logged $log trim_code] gain_2m [logged $log gain_2m]]
}

proc sweeps::measure_twotone {folder kind levels low high} {
    variable bin_hz
    set table {}
    foreach level $levels {
        lassign [windows $folder ${kind}_$level.txt] input output
        set products [spectrum::intermod $output $low $high $bin_hz]
        set vin [expr {([spectrum::tone $input $low $bin_hz] + [spectrum::tone $input $high $bin_hz]) / 2.0}]
        set tone [expr {([dict get $products tone_low] + [dict get $products tone_high]) / 2.0}]
        set tone_db [spectrum::db $tone]
        set output_intercept [spectrum::intercept $tone_db [expr {$tone_db + [dict get $products im3_dbc]}]]
        set input_intercept [expr {$output_intercept - $tone_db + [spectrum::db $vin]}]
        lappend table [list $level [mvpp $vin] [mvpp $tone] \
            [dict get $products below_dbc] [dict get $products above_dbc] [dict get $products im3_dbc] \
            $input_intercept $output_intercept]
    }
    return $table
}

proc sweeps::measure_im3 {folder levels log} {
    set table [measure_twotone $folder im3 $levels 8e6 9e6]
    set extra [list trim_code [logged $log trim_code]]
    lappend extra {*}[extrapolated $table]
    dict create columns {level_mvpp vin_mvpp vout_mvpp below_dbc above_dbc im3_dbc iip3_dbv oip3_dbv} \
        rows $table extra $extra
}

# Intercepts from the three lowest levels, in dB of a volt peak, differential
proc sweeps::extrapolated {table} {
    set levels {}
    set tones {}
    set products {}
    foreach row $table {
        lassign $row level vin vout - - im3
        lappend levels [spectrum::db [expr {$vin / 2000.0}]]
        lappend tones [spectrum::db [expr {$vout / 2000.0}]]
        lappend products [expr {[spectrum::db [expr {$vout / 2000.0}]] + $im3}]
    }
    lassign [spectrum::extrapolate $levels $tones $products 3] input output slope
    list iip3_dbv $input oip3_dbv $output im3_slope $slope
}

proc sweeps::measure_blockers {folder levels log} {
    variable bin_hz
    set gain {}
    foreach row [measure::read_table [file join $folder blockers_gain.txt] 3] {
        lassign $row frequency re im
        if {abs($frequency - 10e6) < 1.0} {
            set gain [expr {hypot($re, $im)}]
        }
    }
    if {$gain eq {}} {
        error "sweeps: blockers_gain.txt has no row at 10 MHz"
    }
    set table {}
    foreach level $levels {
        lassign [windows $folder blockers_$level.txt] input output
        set low [spectrum::tone $input 25e6 $bin_hz]
        set high [spectrum::tone $input 40e6 $bin_hz]
        set blocker [expr {sqrt($low * $high)}]
        set product [spectrum::tone $output 10e6 $bin_hz]
        set referred [expr {$product / $gain}]
        set dbc [expr {[spectrum::db $referred] - [spectrum::db $blocker]}]
        set intercept [spectrum::intercept [spectrum::db $blocker] [spectrum::db $referred]]
        lappend table [list $level [mvpp $low] [mvpp $high] [expr {1e6 * $product}] \
            [expr {1e6 * $referred}] $dbc $intercept]
    }
    set levels_db [lmap row $table {spectrum::db [expr {sqrt([lindex $row 1] * [lindex $row 2]) / 2000.0}]}]
    set products_db [lmap row $table {spectrum::db [expr {[lindex $row 4] / 1e6}]}]
    lassign [spectrum::extrapolate $levels_db $levels_db $products_db 3] input - slope
    dict create columns {level_mvpp vin25_mvpp vin40_mvpp product_out_uv product_in_uv product_dbc iip3_dbv} \
        rows $table extra [list trim_code [logged $log trim_code] gain_10m_db [spectrum::db $gain] \
            iip3_dbv $input product_slope $slope]
}

proc sweeps::measure_speed {folder levels log} {
    set table [measure_twotone $folder speed $levels 8e6 9e6]
    dict create columns {level_mvpp vin_mvpp vout_mvpp below_dbc above_dbc im3_dbc iip3_dbv oip3_dbv} \
        rows $table extra {}
}

# Run one sweep in the folder that signoff gives, and keep its result beside the records
proc sweeps::run {kind ladder} {
    global root
    variable points
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "sweeps: SIGNOFF_DIR is not set; run the sweep through signoff sim sweeps/sweeps.toml"
    }
    set folder $env(SIGNOFF_DIR)
    set levels [levels [file join $root sweeps sweep_$kind.sp]]
    lassign [compose $kind $ladder $folder] deck card
    puts "sweeps: $kind on the $ladder ladder at $env(SIGNOFF_CORNER), levels $levels"
    lassign [simulate $deck] wall log
    puts "sweeps: ngspice took [format %.1f $wall] s"
    set result [measure_$kind $folder $levels $log]

    set revision [card::revision]
    set card_model {}
    if {$card ne {}} {
        regexp -line {^\.model\s.*$} [slurp $card] card_model
    }
    dict set result kind $kind
    dict set result ladder $ladder
    dict set result corner $env(SIGNOFF_CORNER)
    dict set result revision $revision
    dict set result card [expr {$card eq {} ? {} : [string map [list $root/ {}] $card]}]
    dict set result card_title [expr {$card eq {} ? {} : [lindex [split [slurp $card] "\n"] 0]}]
    dict set result card_model $card_model
    dict set result wall_s $wall
    dict set result points $points
    spit [file join $folder result.tcl] $result

    # Print each row's figures, then the extra ones
    foreach row [dict get $result rows] {
        set level [lindex $row 0]
        foreach name [lrange [dict get $result columns] 1 end] value [lrange $row 1 end] {
            measure::say ${name}_$level $value
        }
    }
    foreach {name value} [dict get $result extra] {
        measure::say $name $value
    }
    measure::say wall_s $wall
}

# Results of every sweep run found under build/sweeps, by sweep and corner. A run that
# left no result is read from its log as a failure.
proc sweeps::collect {folder} {
    set found {}
    foreach log [lsort [glob -nocomplain -directory $folder */*.log]] {
        set corner [file tail [file dirname $log]]
        set name [file rootname [file tail $log]]
        set results [glob -nocomplain [file join $folder $corner $name spec * * result.tcl]]
        if {[llength $results] == 1} {
            set result [slurp [lindex $results 0]]
            if {[catch {dict size $result}] || ![dict exists $result rows] || ![dict exists $result wall_s]} {
                error "sweeps: [lindex $results 0] is not a sweep result"
            }
            dict set found $name $corner $result
            continue
        }
        set reason "no result and no error in its log"
        foreach line [split [slurp $log] "\n"] {
            if {[regexp {(exited with .*|Error: .*|failed.*)$} $line -> reason]} {
                break
            }
        }
        dict set found $name $corner [dict create failed $reason]
    }
    return $found
}

# Restructured text list table
proc sweeps::table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
            set first 0
        }
    }
    append text "\n"
}

proc sweeps::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n\n"
}

proc sweeps::number {value {digits 3}} {
    format %.${digits}g $value
}

# Trim code as its four pins, t3 first
proc sweeps::code {value} {
    format %04b $value
}

proc sweeps::fixed {value {places 1}} {
    format %.${places}f $value
}

# One line a run: the command, corner, revision, card and time
proc sweeps::runs_table {found} {
    set rows {}
    foreach name [lsort [dict keys $found]] {
        dict for {corner result} [dict get $found $name] {
            set target [string map {_model {} _transistor {}} $name]
            set command "``make sweep-$target CORNER=$corner``"
            if {[dict exists $result failed]} {
                lappend rows [list $command $corner - - "failed: [dict get $result failed]"]
                continue
            }
            lappend rows [list $command $corner [dict get $result revision] \
                "[dict get $result ladder] ladder" "[fixed [dict get $result wall_s]] s"]
        }
    }
    table {Target Corner Revision Netlist {ngspice wall time}} $rows
}

proc sweeps::cards_table {found} {
    set cards {}
    foreach name [dict keys $found] {
        dict for {corner result} [dict get $found $name] {
            if {[dict exists $result card] && [dict get $result card] ne {}} {
                dict set cards $corner [list [dict get $result card] [dict get $result card_title] [dict get $result card_model]]
            }
        }
    }
    set rows {}
    dict for {corner card} $cards {
        lassign $card path title model
        set kind [expr {[string match *characterise.tcl* $title] ? "characterised" : "written by hand, first cut"}]
        if {[string match /* $path]} {
            set path "outside the tree"
        }
        lappend rows [list $corner $path $kind "``[string trimleft $title {* }]``" "``$model``"]
    }
    table {Corner Card Origin {Title line} {Parameters}} $rows
}

# Write the document and its plots
proc sweeps::record {output} {
    set found [collect [file join build sweeps]]
    set picture [file rootname $output]
    set text [heading "Model sweeps" =]
    append text ".. Generated by sweeps/sweeps.tcl (make sweep-thd, sweep-im3, sweep-blockers, sweep-speed) from the\n"
    append text "   runs under build/sweeps; do not edit.\n\n"
    append text "These sweeps run on the model ladder: lpf_top with a model card's lpf_ota in all eight places, and\n"
    append text "lpf_bias and the capacitor banks from their schematics at the same corner. The filter sits in the ac\n"
    append text "bench's fixture (1 kOhm rppd sources per wire, 0.5 pF cap_cmim loads) and is trimmed by the same\n"
    append text "search. Every figure here comes from the model ladder, except the transistor record of the run-time\n"
    append text "comparison, which uses the extracted lpf_ota.\n\n"
    append text "Each record is 2 us long after 2 us of settling, linearised at 0.5 ns to 4000 points, so the FFT\n"
    append text "bins are 0.5 MHz wide with no window. Every tone and product falls exactly on a bin: 2 MHz on bin 4\n"
    append text "with harmonics 2 to 10 on bins 8 to 40, the tones 8 MHz and 9 MHz on bins 16 and 18 with their\n"
    append text "products 7 MHz and 10 MHz on bins 14 and 20, and the blockers 25 MHz and 40 MHz on bins 50 and 80\n"
    append text "with their product on bin 20. Levels are differential, in mVpp. A level in dBV is the differential\n"
    append text "peak amplitude in dB of 1 V.\n\n"

    append text [heading "Runs" -]
    append text "Each target runs ``signoff sim sweeps/sweeps.toml`` on its command bench at one corner. Pass the\n"
    append text "card with ``CARD=``, which defaults to build/model/cards/CORNER.spice.\n\n"
    append text [runs_table $found]
    append text "The model cards used are listed below. A card that model/characterise.tcl did not write is a first\n"
    append text "cut, and its figures stand only until the sweeps are rerun with the characterised card.\n\n"
    append text [cards_table $found]

    # THD
    append text [heading "THD against output level" -]
    append text "A 2 MHz tone is set from the 2 MHz gain of the trimmed filter for each differential output level, as\n"
    append text "in the thd bench. THD counts harmonics 2 to 10. The specification asks for at most -40 dBc at\n"
    append text "200 mVpp (stretch -46 dBc). The model OTA is odd-symmetric, so HD2 on the model ladder comes only\n"
    append text "from the banks and the bias cell, and from numerical error.\n\n"
    set curves {}
    if {[dict exists $found thd]} {
        dict for {corner result} [dict get $found thd] {
            append text [heading $corner ~]
            if {[dict exists $result failed]} {
                append text "The sweep failed: [dict get $result failed]\n\n"
                continue
            }
            set rows {}
            set points {}
            foreach row [dict get $result rows] {
                lassign $row level vout vin thd hd2 hd3
                lappend rows [list $level [fixed $vout] [fixed $vin] [fixed $thd] [fixed $hd2] [fixed $hd3]]
                lappend points [list $vout $thd]
                if {$level == 200} {
                    set verdict [expr {$thd <= -46.0 ? "meets the limit and the stretch" : ($thd <= -40.0 ? "meets the limit, not the stretch" : "misses the limit")}]
                    append text "At 200 mVpp the THD is [fixed $thd] dBc, which $verdict."
                    append text " The trim code is [code [dict get $result extra trim_code]] and the 2 MHz gain [fixed [dict get $result extra gain_2m] 3].\n\n"
                }
            }
            append text [table {{Level (mVpp)} {Output (mVpp)} {Input (mVpp)} {THD (dBc)} {HD2 (dBc)} {HD3 (dBc)}} $rows]
            lappend curves $corner $points linespoints
        }
        if {$curves ne {}} {
            plot $picture\_thd.png "THD at 2 MHz, model ladder" "differential output (mVpp)" "THD (dBc)" $curves \
                "set arrow from graph 0, first -40 to graph 1, first -40 nohead dt 2\nset arrow from graph 0, first -46 to graph 1, first -46 nohead dt 3\nset arrow from 200, graph 0 to 200, graph 1 nohead dt 2\nset label 'limit -40 dBc' at graph 0.02, first -39\nset label 'stretch -46 dBc' at graph 0.02, first -45\nset label 'specification point 200 mVpp' at 210, graph 0.95\nset xrange \[40:1000\]\nset xtics (50, 100, 200, 400, 800)\n" 1
            append text ".. image:: [file tail $picture]_thd.png\n\n"
        }
    } else {
        append text "Not run.\n\n"
    }

    # IM3
    append text [heading "Two-tone IM3" -]
    append text "Two tones of equal level at 8 MHz and 9 MHz put their third-order products at 7 MHz and 10 MHz.\n"
    append text "Each product is taken in dBc against the tone next to it, and the worse one is listed as IM3. The\n"
    append text "intercepts are extrapolated from the three lowest levels, with the mean output tone and the worse\n"
    append text "product. The level is each tone's at the source, the input and output columns each tone's mean\n"
    append text "level at the filter's pins.\n\n"
    set curves {}
    if {[dict exists $found im3]} {
        dict for {corner result} [dict get $found im3] {
            append text [heading $corner ~]
            if {[dict exists $result failed]} {
                append text "The sweep failed: [dict get $result failed]\n\n"
                continue
            }
            set extra [dict get $result extra]
            append text "The extrapolated input intercept is [fixed [dict get $extra iip3_dbv]] dBV and the output intercept is [fixed [dict get $extra oip3_dbv]] dBV."
            append text " The product rises [number [dict get $extra im3_slope]] dB per dB over the three lowest levels, at trim code [code [dict get $extra trim_code]].\n\n"
            set rows {}
            set tone {}
            set product {}
            foreach row [dict get $result rows] {
                lassign $row level vin vout below above im3 iip3 oip3
                lappend rows [list $level [fixed $vin] [fixed $vout] [fixed $below] [fixed $above] [fixed $im3] [fixed $iip3] [fixed $oip3]]
                set x [spectrum::db [expr {$vin / 2000.0}]]
                lappend tone [list $x [spectrum::db [expr {$vout / 2000.0}]]]
                lappend product [list $x [expr {[spectrum::db [expr {$vout / 2000.0}]] + $im3}]]
            }
            append text [table {{Level (mVpp)} {Input (mVpp)} {Output (mVpp)} {7 MHz (dBc)} {10 MHz (dBc)} {IM3 (dBc)} {IIP3 (dBV)} {OIP3 (dBV)}} $rows]
            lappend curves "$corner tone" $tone linespoints "$corner product" $product linespoints
            set iip3 [dict get $extra iip3_dbv]
            set oip3 [dict get $extra oip3_dbv]
            lappend curves "$corner slope 1" [list [list -40 [expr {$oip3 - $iip3 - 40}]] [list $iip3 $oip3]] "lines dt 2"
            lappend curves "$corner slope 3" [list [list -40 [expr {$oip3 - 3.0 * ($iip3 + 40)}]] [list $iip3 $oip3]] "lines dt 2"
        }
        if {$curves ne {}} {
            plot $picture\_im3.png "Two-tone IM3 at 8 MHz and 9 MHz, model ladder" "input per tone (dBV)" "output (dBV)" $curves "set key top left\n"
            append text ".. image:: [file tail $picture]_im3.png\n\n"
        }
    } else {
        append text "Not run.\n\n"
    }

    # Blockers
    append text [heading "Out-of-band blockers" -]
    append text "Two blockers of equal level at 25 MHz and 40 MHz put their product 2 x 25 MHz - 40 MHz at 10 MHz,\n"
    append text "in band. The product at the output is referred to the input through the filter's small-signal gain\n"
    append text "at 10 MHz, as a wanted signal there would be, and taken in dBc against the blockers' geometric\n"
    append text "mean level at the input pins. The input intercept is extrapolated from the three lowest levels.\n"
    append text "The level is each blocker's at the source.\n\n"
    set curves {}
    if {[dict exists $found blockers]} {
        dict for {corner result} [dict get $found blockers] {
            append text [heading $corner ~]
            if {[dict exists $result failed]} {
                append text "The sweep failed: [dict get $result failed]\n\n"
                continue
            }
            set extra [dict get $result extra]
            append text "The gain at 10 MHz is [fixed [dict get $extra gain_10m_db] 2] dB at trim code [code [dict get $extra trim_code]]."
            append text " The extrapolated input intercept is [fixed [dict get $extra iip3_dbv]] dBV, and the product rises [number [dict get $extra product_slope]] dB per dB over the three lowest levels.\n\n"
            set rows {}
            set points {}
            foreach row [dict get $result rows] {
                lassign $row level low high out referred dbc iip3
                lappend rows [list $level [fixed $low] [fixed $high] [fixed $out 2] [fixed $referred 2] [fixed $dbc] [fixed $iip3]]
                lappend points [list [spectrum::db [expr {sqrt($low * $high) / 2000.0}]] [spectrum::db [expr {$referred / 1e6}]]]
            }
            append text [table {{Level (mVpp)} {25 MHz in (mVpp)} {40 MHz in (mVpp)} {Product out (uV)} {Product at input (uV)} {Product (dBc)} {IIP3 (dBV)}} $rows]
            lappend curves "$corner product" $points linespoints
            set iip3 [dict get $extra iip3_dbv]
            lappend curves "$corner slope 3" [list [list -30 [expr {$iip3 - 3.0 * ($iip3 + 30)}]] [list $iip3 $iip3]] "lines dt 2"
            lappend curves "$corner blocker" [list [list -30 -30] [list $iip3 $iip3]] "lines dt 3"
        }
        if {$curves ne {}} {
            plot $picture\_blockers.png "10 MHz product of 25 MHz and 40 MHz blockers, model ladder" "blocker level per tone (dBV)" "product at the input (dBV)" $curves "set key top left\n"
            append text ".. image:: [file tail $picture]_blockers.png\n\n"
        }
    } else {
        append text "Not run.\n\n"
    }

    # Run time
    append text [heading "Run time" -]
    append text "One two-tone record (8 MHz and 9 MHz, 100 mVpp per tone, the record length and step above) runs at\n"
    append text "mid-code 1000, without the trim search, once on the model ladder and once on the transistor ladder\n"
    append text "with the extracted lpf_ota. The wall time is that of the whole ngspice run, one thread each, taken\n"
    append text "from one run of each on a shared machine, so it is a rough ratio.\n\n"
    set corners {}
    foreach name {speed_model speed_transistor} {
        if {[dict exists $found $name]} {
            foreach corner [dict keys [dict get $found $name]] {
                if {$corner ni $corners} {
                    lappend corners $corner
                }
            }
        }
    }
    if {$corners eq {}} {
        append text "Not run.\n\n"
    }
    foreach corner $corners {
        append text [heading $corner ~]
        set rows {}
        set walls {}
        foreach name {speed_model speed_transistor} {
            set ladder [string range $name 6 end]
            if {![dict exists $found $name $corner]} {
                lappend rows [list $ladder "not run" - - -]
                continue
            }
            set result [dict get $found $name $corner]
            if {[dict exists $result failed]} {
                lappend rows [list $ladder "failed: [dict get $result failed]" - - -]
                continue
            }
            lassign [lindex [dict get $result rows] 0] level vin vout below above im3
            lappend rows [list $ladder [fixed [dict get $result wall_s]] [fixed $vout] [fixed $im3] [dict get $result points]]
            dict set walls $ladder [dict get $result wall_s]
        }
        append text [table {Ladder {Wall time (s)} {Output per tone (mVpp)} {IM3 (dBc)} {Points}} $rows]
        if {[dict size $walls] == 2} {
            append text "The transistor ladder takes [fixed [expr {[dict get $walls transistor] / [dict get $walls model]}]] times as long as the model ladder.\n\n"
        }
    }

    spit $output $text
    puts "sweeps: wrote $output"
}

if {[info exists argv0] && [file tail $argv0] eq "sweeps.tcl"} {
    set command [lindex $argv 0]
    if {$command eq "run" && [llength $argv] == 3} {
        set status [catch {sweeps::run [lindex $argv 1] [lindex $argv 2]} message]
    } elseif {$command eq "record" && [llength $argv] == 2} {
        set status [catch {sweeps::record [lindex $argv 1]} message]
    } else {
        puts stderr "usage: tclsh sweeps/sweeps.tcl run thd|im3|blockers|speed model|transistor"
        puts stderr "       tclsh sweeps/sweeps.tcl record OUTPUT"
        exit 2
    }
    if {$status} {
        puts "Error: $message"
        exit 1
    }
}
