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

    # Sweeps in the order of the record, each run in a folder of its own under build/sweeps
    variable names {thd im3 blockers speed_model speed_transistor}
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

# Card of a corner, as make model-card left it: the card itself and, beside it, the revision
# and bench run that wrote it. SWEEP_CARDS can name another folder of cards.
proc sweeps::card_for {corner} {
    global root
    global env
    set folder [file join $root build model cards]
    if {[info exists env(SWEEP_CARDS)] && $env(SWEEP_CARDS) ne ""} {
        set folder [file normalize $env(SWEEP_CARDS)]
    }
    set path [file join $folder $corner.spice]
    if {![file exists $path]} {
        error "sweeps: no model card [relative $path]; run make model-card CORNER=$corner"
    }
    set written [card::corner_of $path]
    if {$written ne $corner} {
        error "sweeps: [relative $path] was written at $written, not $corner"
    }
    set stamp [file rootname $path].run
    if {![file exists $stamp]} {
        error "sweeps: [relative $path] has no [file tail $stamp] beside it; run make model-card CORNER=$corner"
    }
    if {[file mtime $stamp] < [file mtime $path]} {
        error "sweeps: [relative $path] was rewritten after make model-card; run it again"
    }
    set source [card_source $stamp]
    if {[dict get $source corner] ne $corner} {
        error "sweeps: [relative $stamp] names corner [dict get $source corner], not $corner"
    }
    dict create path $path title [string trimleft [lindex [split [slurp $path] "\n"] 0] {* }] source $source
}

# Lines of a name and a value, as make model-card writes them beside a card
proc sweeps::card_source {path} {
    set source {}
    foreach line [split [slurp $path] "\n"] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^([a-z]+) (\S.*)$} $line -> name value]} {
            error "sweeps: [relative $path]: garbled line '$line'"
        }
        dict set source $name $value
    }
    foreach name {revision corner command run} {
        if {![dict exists $source $name]} {
            error "sweeps: [relative $path] gives no $name"
        }
    }
    return $source
}

# Path inside the tree without the tree's own part
proc sweeps::relative {path} {
    global root
    if {[string match $root/* $path]} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Write the run's deck: the kit header, the cells and, on the model ladder, the card file
proc sweeps::compose {kind ladder folder card} {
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
    switch -- $ladder {
        model {
            if {$card eq ""} {
                error "sweeps: the model ladder needs a card"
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
    return $run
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

# Run one sweep in the folder that signoff gives, and keep its result beside the records. A
# sweep that fails leaves a result that says why, for the record.
proc sweeps::run {kind ladder} {
    global root
    variable points
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "sweeps: $name is not set; run the sweep through signoff sim sweeps/sweeps.toml"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set result [dict create kind $kind ladder $ladder corner $corner revision [card::revision] card {}]

    set status [catch {
        set card {}
        if {$ladder eq "model"} {
            set card [card_for $corner]
            dict set result card [dict create path [relative [dict get $card path]] \
                title [dict get $card title] source [dict get $card source]]
            set card [dict get $card path]
        }
        set levels [levels [file join $root sweeps sweep_$kind.sp]]
        set deck [compose $kind $ladder $folder $card]
        puts "sweeps: $kind on the $ladder ladder at $corner, levels $levels"
        lassign [simulate $deck] wall log
        puts "sweeps: ngspice took [format %.1f $wall] s"
        set result [dict merge $result [measure_$kind $folder $levels $log]]
        dict set result wall_s $wall
        dict set result points $points
    } message]
    if {$status} {
        dict set result failed $message
        spit [file join $folder result.tcl] $result
        error $message
    }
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
    measure::say wall_s [dict get $result wall_s]
}

# Check a result read back from its file. A failed run needs only its reason.
proc sweeps::checked {path name corner} {
    set result [slurp $path]
    if {[catch {dict size $result}]} {
        error "sweeps: [relative $path] is not a sweep result"
    }
    foreach key {kind ladder corner revision} {
        if {![dict exists $result $key]} {
            error "sweeps: [relative $path] gives no $key"
        }
    }
    if {[dict get $result corner] ne $corner} {
        error "sweeps: [relative $path] was run at [dict get $result corner], not $corner"
    }
    if {$name ni [list [dict get $result kind] "[dict get $result kind]_[dict get $result ladder]"]} {
        error "sweeps: [relative $path] holds sweep [dict get $result kind], not $name"
    }
    if {[dict exists $result failed]} {
        return $result
    }
    foreach key {columns rows extra wall_s points card} {
        if {![dict exists $result $key]} {
            error "sweeps: [relative $path] gives no $key"
        }
    }
    set width [llength [dict get $result columns]]
    if {[llength [dict get $result rows]] == 0} {
        error "sweeps: [relative $path] holds no rows"
    }
    foreach row [dict get $result rows] {
        if {[llength $row] != $width} {
            error "sweeps: [relative $path]: a row of [llength $row] values, not $width"
        }
        foreach value $row {
            finite $path $value
        }
    }
    foreach value [list [dict get $result wall_s] {*}[dict values [dict get $result extra]]] {
        finite $path $value
    }
    if {[dict get $result ladder] eq "model"} {
        foreach key {path title source} {
            if {![dict exists $result card $key]} {
                error "sweeps: [relative $path] gives no card $key"
            }
        }
    }
    return $result
}

# Tcl reads nan and inf as doubles, so they are refused by name
proc sweeps::finite {path value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "sweeps: [relative $path]: '$value' is not a number"
    }
}

# Reason for a failed run, from the first error line of its log
proc sweeps::reason {log} {
    set lines [split [slurp $log] "\n"]
    foreach pattern {{Error: (.*)$} {(exited with .*|timed out.*|failed.*)$}} {
        foreach line $lines {
            if {[regexp $pattern [string trim $line] -> reason]} {
                return $reason
            }
        }
    }
    return "no result and no error in [relative $log]"
}

# Results of every sweep run found in a folder, by sweep and corner. A corner of a sweep runs
# in NAME/CORNER with its log in NAME/CORNER.log; a run that left no result is read from its
# log as a failure, and a corner without a log was not run.
proc sweeps::collect {folder corners} {
    variable names
    set found {}
    foreach name $names {
        foreach corner $corners {
            set log [file join $folder $name $corner.log]
            if {![file exists $log]} continue
            set results [glob -nocomplain [file join $folder $name $corner spec * * result.tcl]]
            if {[llength $results] > 1} {
                error "sweeps: [llength $results] results for $name at $corner"
            }
            if {[llength $results] == 1} {
                dict set found $name $corner [checked [lindex $results 0] $name $corner]
                continue
            }
            dict set found $name $corner [dict create failed [reason $log]]
        }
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

# Where a run's card came from
proc sweeps::card_origin {card} {
    set source [dict get $card source]
    return "``[dict get $source command]`` on revision [dict get $source revision] (bench run [dict get $source run])"
}

# One sentence on a run: its revision, card and ngspice time
proc sweeps::provenance {result} {
    set text "Run on revision [dict get $result revision]"
    if {[dict get $result card] ne {}} {
        set card [dict get $result card]
        append text " with the card [dict get $card path], written by [card_origin $card]"
    } else {
        append text " with the extracted lpf_ota"
    }
    return "$text. ngspice took [fixed [dict get $result wall_s]] s.\n\n"
}

# Make target of a sweep
proc sweeps::target {name} {
    return "``make sweep-[string map {_model {} _transistor {}} $name]``"
}

# One line a run: the sweep, corner, revision, card and time, or the reason it failed
proc sweeps::runs_table {found corners} {
    variable names
    set rows {}
    foreach name $names {
        foreach corner $corners {
            if {![dict exists $found $name $corner]} {
                continue
            }
            set result [dict get $found $name $corner]
            set sweep "[target $name] ([expr {[string match *_transistor $name] ? "transistor" : "model"}] ladder)"
            if {[dict exists $result failed]} {
                set revision [expr {[dict exists $result revision] ? [dict get $result revision] : "-"}]
                lappend rows [list $sweep $corner $revision - "failed: [dict get $result failed]"]
                continue
            }
            set card [expr {[dict get $result card] eq {} ? "extracted lpf_ota" : [dict get $result card path]}]
            lappend rows [list $sweep $corner [dict get $result revision] $card "[fixed [dict get $result wall_s]] s"]
        }
    }
    if {$rows eq {}} {
        return "No sweep has been run.\n\n"
    }
    table {Sweep Corner Revision Card {ngspice wall time}} $rows
}

# One line a card: the corner, the card and the model bench run that wrote it
proc sweeps::cards_table {found corners} {
    set rows {}
    foreach corner $corners {
        dict for {name results} $found {
            if {![dict exists $results $corner card]} {
                continue
            }
            set card [dict get $results $corner card]
            if {$card eq {}} {
                continue
            }
            set source [dict get $card source]
            set row [list $corner [dict get $card path] "``[dict get $card title]``" \
                "``[dict get $source command]`` (bench run [dict get $source run])" [dict get $source revision]]
            if {$row ni $rows} {
                lappend rows $row
            }
        }
    }
    if {$rows eq {}} {
        return {}
    }
    table {Corner Card {Title line} {Model bench} Revision} $rows
}

# A figure of a result by its level, or what stands in its place
proc sweeps::at_level {found name corner level column} {
    if {![dict exists $found $name $corner]} {
        return "not run"
    }
    set result [dict get $found $name $corner]
    if {[dict exists $result failed]} {
        return "failed"
    }
    set index [lsearch -exact [dict get $result columns] $column]
    foreach row [dict get $result rows] {
        if {[lindex $row 0] == $level} {
            return [fixed [lindex $row $index]]
        }
    }
    return "-"
}

proc sweeps::extra_of {found name corner key} {
    if {![dict exists $found $name $corner]} {
        return "not run"
    }
    set result [dict get $found $name $corner]
    if {[dict exists $result failed]} {
        return "failed"
    }
    fixed [dict get $result extra $key]
}

proc sweeps::summary_table {found corners} {
    set rows {}
    foreach corner $corners {
        set ratio -
        if {[dict exists $found speed_model $corner wall_s] && [dict exists $found speed_transistor $corner wall_s]} {
            set ratio [fixed [expr {[dict get $found speed_transistor $corner wall_s] / [dict get $found speed_model $corner wall_s]}]]
        }
        lappend rows [list $corner \
            [at_level $found thd $corner 200 thd_dbc] \
            [at_level $found im3 $corner 100 im3_dbc] \
            [extra_of $found im3 $corner iip3_dbv] \
            [at_level $found blockers $corner 100 product_dbc] \
            [extra_of $found blockers $corner iip3_dbv] \
            $ratio]
    }
    table {Corner {THD at 200 mVpp (dBc)} {IM3 at 100 mVpp a tone (dBc)} {Two-tone IIP3 (dBV)} {Blocker product at 100 mVpp (dBc)} {Blocker IIP3 (dBV)} {Transistor over model run time}} $rows
}

# Heading of a corner, and the sentence that stands for a run that failed or was not run.
# Returns the text and whether the corner has figures.
proc sweeps::corner_head {found name corner} {
    set text [heading $corner ~]
    if {![dict exists $found $name $corner]} {
        return [list "${text}Not run at this corner.\n\n" 0]
    }
    set result [dict get $found $name $corner]
    if {[dict exists $result failed]} {
        return [list "${text}The sweep failed: [dict get $result failed]\n\n" 0]
    }
    list "$text[provenance $result]" 1
}

proc sweeps::thd_section {found corners picture} {
    set text [heading "THD against output level" -]
    append text "A 2 MHz tone is set from the 2 MHz gain of the trimmed filter for each differential output level, as\n"
    append text "in the thd bench. THD counts harmonics 2 to 10. The specification asks for at most -40 dBc at\n"
    append text "200 mVpp (stretch -46 dBc). HD2 on the model ladder comes from the card's even-order terms, if it\n"
    append text "has any, from the banks and the bias cell, and from numerical error.\n\n"
    set curves {}
    foreach corner $corners {
        lassign [corner_head $found thd $corner] head ran
        append text $head
        if {!$ran} continue
        set result [dict get $found thd $corner]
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
            [join [list \
                "set arrow from graph 0, first -40 to graph 1, first -40 nohead dt 2" \
                "set arrow from graph 0, first -46 to graph 1, first -46 nohead dt 3" \
                "set arrow from 200, graph 0 to 200, graph 1 nohead dt 2" \
                "set label 'limit -40 dBc' at graph 0.02, first -39" \
                "set label 'stretch -46 dBc' at graph 0.02, first -45" \
                "set label 'specification point 200 mVpp' at 210, graph 0.95" \
                "set xrange \[40:1000\]" \
                "set xtics (50, 100, 200, 400, 800)"] "\n"] 1
        append text ".. image:: [file tail $picture]_thd.png\n\n"
    }
    return $text
}

proc sweeps::im3_section {found corners picture} {
    set text [heading "Two-tone IM3" -]
    append text "Two tones of equal level at 8 MHz and 9 MHz put their third-order products at 7 MHz and 10 MHz.\n"
    append text "Each product is taken in dBc against the tone next to it, and the worse one is listed as IM3. The\n"
    append text "intercepts are extrapolated from the three lowest levels, with the mean output tone and the worse\n"
    append text "product. The level is each tone's at the source, the input and output columns each tone's mean\n"
    append text "level at the filter's pins. The plot gives the worse product at the output against each tone's\n"
    append text "level at the input pins, one curve a corner.\n\n"
    set curves {}
    foreach corner $corners {
        lassign [corner_head $found im3 $corner] head ran
        append text $head
        if {!$ran} continue
        set result [dict get $found im3 $corner]
        set extra [dict get $result extra]
        append text "The extrapolated input intercept is [fixed [dict get $extra iip3_dbv]] dBV and the output intercept is [fixed [dict get $extra oip3_dbv]] dBV."
        append text " The product rises [number [dict get $extra im3_slope]] dB per dB over the three lowest levels, at trim code [code [dict get $extra trim_code]].\n\n"
        set rows {}
        set product {}
        foreach row [dict get $result rows] {
            lassign $row level vin vout below above im3 iip3 oip3
            lappend rows [list $level [fixed $vin] [fixed $vout] [fixed $below] [fixed $above] [fixed $im3] [fixed $iip3] [fixed $oip3]]
            set tone_db [spectrum::db [expr {$vout / 2000.0}]]
            lappend product [list [spectrum::db [expr {$vin / 2000.0}]] [expr {$tone_db + $im3}]]
        }
        append text [table {{Level (mVpp)} {Input (mVpp)} {Output (mVpp)} {7 MHz (dBc)} {10 MHz (dBc)} {IM3 (dBc)} {IIP3 (dBV)} {OIP3 (dBV)}} $rows]
        lappend curves "$corner, IIP3 [fixed [dict get $extra iip3_dbv]] dBV" $product linespoints
    }
    if {$curves ne {}} {
        plot $picture\_im3.png "Two-tone IM3 at 8 MHz and 9 MHz, model ladder" "input per tone (dBV)" \
            "worse product at the output (dBV)" $curves "set key top left\n"
        append text ".. image:: [file tail $picture]_im3.png\n\n"
    }
    return $text
}

proc sweeps::blockers_section {found corners picture} {
    set text [heading "Out-of-band blockers" -]
    append text "Two blockers of equal level at 25 MHz and 40 MHz put their product 2 x 25 MHz - 40 MHz at 10 MHz,\n"
    append text "in band. The product at the output is referred to the input through the filter's small-signal gain\n"
    append text "at 10 MHz, as a wanted signal there would be, and taken in dBc against the blockers' geometric\n"
    append text "mean level at the input pins. The input intercept is extrapolated from the three lowest levels.\n"
    append text "The level is each blocker's at the source. The plot gives the product at the input against the\n"
    append text "blockers' level at the input pins, one curve a corner.\n\n"
    set curves {}
    foreach corner $corners {
        lassign [corner_head $found blockers $corner] head ran
        append text $head
        if {!$ran} continue
        set result [dict get $found blockers $corner]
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
        lappend curves "$corner, IIP3 [fixed [dict get $extra iip3_dbv]] dBV" $points linespoints
    }
    if {$curves ne {}} {
        plot $picture\_blockers.png "10 MHz product of 25 MHz and 40 MHz blockers, model ladder" \
            "blocker level per tone (dBV)" "product at the input (dBV)" $curves "set key top left\n"
        append text ".. image:: [file tail $picture]_blockers.png\n\n"
    }
    return $text
}

proc sweeps::speed_section {found corners} {
    set text [heading "Run time" -]
    append text "One two-tone record (8 MHz and 9 MHz, 100 mVpp per tone, the record length and step above) runs at\n"
    append text "mid-code 1000, without the trim search, once on the model ladder and once on the transistor ladder\n"
    append text "with the extracted lpf_ota. The wall time is that of the whole ngspice run, one thread each, taken\n"
    append text "from one run of each on a shared machine with two runs at once, so it is a rough ratio.\n\n"
    foreach corner $corners {
        append text [heading $corner ~]
        set rows {}
        set walls {}
        foreach name {speed_model speed_transistor} {
            set ladder [string range $name 6 end]
            if {![dict exists $found $name $corner]} {
                lappend rows [list $ladder - "not run" - - -]
                continue
            }
            set result [dict get $found $name $corner]
            if {[dict exists $result failed]} {
                lappend rows [list $ladder - "failed: [dict get $result failed]" - - -]
                continue
            }
            lassign [lindex [dict get $result rows] 0] level vin vout below above im3
            lappend rows [list $ladder [dict get $result revision] [fixed [dict get $result wall_s]] [fixed $vout] [fixed $im3] [dict get $result points]]
            dict set walls $ladder [dict get $result wall_s]
            if {$ladder eq "model"} {
                append text "The model ladder ran with the card [dict get $result card path], written by [card_origin [dict get $result card]].\n\n"
            }
        }
        append text [table {Ladder Revision {Wall time (s)} {Output per tone (mVpp)} {IM3 (dBc)} {Points}} $rows]
        if {[dict size $walls] == 2} {
            append text "The transistor ladder takes [fixed [expr {[dict get $walls transistor] / [dict get $walls model]}]] times as long as the model ladder.\n\n"
        }
    }
    return $text
}

# Write the document and its plots from the runs in a folder, corner by corner
proc sweeps::record {output folder corners} {
    if {$corners eq {}} {
        error "sweeps: the record needs its corners"
    }
    set found [collect $folder $corners]
    file mkdir [file dirname $output]
    set picture [file rootname $output]
    set text [heading "Model sweeps" =]
    append text ".. Generated by sweeps/sweeps.tcl (make sweeps, or make sweep-thd, sweep-im3, sweep-blockers and\n"
    append text "   sweep-speed) from the runs under build/sweeps; do not edit.\n\n"
    append text "These sweeps run on the model ladder: lpf_top with a model card's lpf_ota in all eight places, and\n"
    append text "lpf_bias and the capacitor banks from their schematics at the same corner. The filter sits in the ac\n"
    append text "bench's fixture (1 kOhm rppd sources per wire, 0.5 pF cap_cmim loads) and is trimmed by the same\n"
    append text "search. Every figure here comes from the model ladder, except the transistor record of the run-time\n"
    append text "comparison, which uses the extracted lpf_ota. Each sweep runs at the corners\n"
    append text "[join $corners {, }].\n\n"
    append text "Each record is 2 us long after 2 us of settling, linearised at 0.5 ns to 4000 points, so the FFT\n"
    append text "bins are 0.5 MHz wide with no window. Every tone and product falls exactly on a bin: 2 MHz on bin 4\n"
    append text "with harmonics 2 to 10 on bins 8 to 40, the tones 8 MHz and 9 MHz on bins 16 and 18 with their\n"
    append text "products 7 MHz and 10 MHz on bins 14 and 20, and the blockers 25 MHz and 40 MHz on bins 50 and 80\n"
    append text "with their product on bin 20. Levels are differential, in mVpp. A level in dBV is the differential\n"
    append text "peak amplitude in dB of 1 V.\n\n"

    append text [heading "Summary" -]
    append text "The table gives the main figure of each sweep on the model ladder at each corner, taken from the\n"
    append text "sections below, and the ratio of the two ladders' run times.\n\n"
    append text [summary_table $found $corners]

    append text [heading "Runs" -]
    append text "Each target runs ``signoff sim sweeps/sweeps.toml`` on its command bench at every corner, two\n"
    append text "corners at a time. A corner's model ladder takes the card that ``make model-card CORNER=...``\n"
    append text "wrote for it (build/model/cards/CORNER.spice), with the revision and the model bench run that\n"
    append text "the target wrote beside it (CORNER.run). A run that fails is listed with its reason, and its\n"
    append text "target then fails.\n\n"
    append text [runs_table $found $corners]
    set cards [cards_table $found $corners]
    if {$cards ne {}} {
        append text "The cards were written by the model bench from the extracted lpf_ota at each corner.\n\n"
        append text $cards
    }

    append text [thd_section $found $corners $picture]
    append text [im3_section $found $corners $picture]
    append text [blockers_section $found $corners $picture]
    append text [speed_section $found $corners]

    spit $output $text
    puts "sweeps: wrote $output"
}

if {[info exists argv0] && [file tail $argv0] eq "sweeps.tcl"} {
    set command [lindex $argv 0]
    if {$command eq "run" && [llength $argv] == 3} {
        set status [catch {sweeps::run [lindex $argv 1] [lindex $argv 2]} message]
    } elseif {$command eq "record" && [llength $argv] >= 3} {
        set status [catch {sweeps::record [lindex $argv 1] [file join $root build sweeps] [lrange $argv 2 end]} message]
    } else {
        puts stderr "usage: tclsh sweeps/sweeps.tcl run thd|im3|blockers|speed model|transistor"
        puts stderr "       tclsh sweeps/sweeps.tcl record OUTPUT CORNER..."
        exit 2
    }
    if {$status} {
        puts "Error: $message"
        exit 1
    }
}
