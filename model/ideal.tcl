# Ideal ladder against the RLC prototype

namespace eval ideal {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Loss of the doubly terminated prototype, 20 log10(2)
    variable loss_db [expr {20.0 * log10(2.0)}]

    # One grid for both, ending on 50 MHz. Steps of 0.12 % put a point within 0.06 % of the notch.
    variable start_hz 5e3
    variable stop_hz 50e6
    variable per_decade 2000
}

# Number of points of the logarithmic grid
proc ideal::grid_points {} {
    variable start_hz
    variable stop_hz
    variable per_decade
    expr {int(round($per_decade * log10($stop_hz / $start_hz))) + 1}
}

# Read the named complex vectors of a wrdata table written with wr_vecnames and
# wr_singlescale: a dict with the frequencies and, for each name, {re im} pairs
proc ideal::read_table {path names} {
    if {![file exists $path]} {
        error "no simulation output $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }

    # Find each vector's real and imaginary columns by name
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "frequency"} {
        error "$path does not start with a frequency column"
    }
    set columns {}
    foreach name $names {
        set where [lsearch -all -exact $header $name]
        if {[llength $where] != 2 || [lindex $where 1] != [lindex $where 0] + 1} {
            error "$path has no complex vector $name"
        }
        dict set columns $name [lindex $where 0]
    }

    # Take every row whole, or fail
    set table [dict create frequency {}]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path row $row has [llength $fields] fields, expected [llength $header]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path row $row holds '$field', not a finite number"
            }
        }
        dict lappend table frequency [lindex $fields 0]
        dict for {name index} $columns {
            dict lappend table $name [list [lindex $fields $index] [lindex $fields $index+1]]
        }
    }
    return $table
}

# Check that the frequencies are the agreed grid
proc ideal::check_grid {frequencies} {
    variable start_hz
    variable stop_hz
    set expected [grid_points]
    if {[llength $frequencies] != $expected} {
        error "the sweep has [llength $frequencies] points, expected $expected"
    }
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {abs($first / $start_hz - 1.0) > 1e-6 || abs($last / $stop_hz - 1.0) > 1e-6} {
        error "the sweep runs from $first Hz to $last Hz, expected $start_hz Hz to $stop_hz Hz"
    }
    set previous 0.0
    foreach f $frequencies {
        if {$f <= $previous} {
            error "the sweep does not rise at $f Hz"
        }
        set previous $f
    }
}

proc ideal::db {pair frequency} {
    lassign $pair re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0.0} {
        error "zero response at $frequency Hz, no gain in dB"
    }
    expr {20.0 * log10($magnitude)}
}

# Largest difference in dB between the ladder and the prototype less its loss:
# returns the error, the frequency where it occurs, and the prototype's deepest point
proc ideal::compare {frequencies ladder prototype} {
    variable loss_db
    if {[llength $ladder] != [llength $frequencies] || [llength $prototype] != [llength $frequencies]} {
        error "the vectors and the sweep differ in length"
    }
    set worst -1.0
    set worst_hz 0.0
    set deepest 1e300
    set notch_hz 0.0
    foreach f $frequencies a $ladder b $prototype {
        set reference [db $b $f]
        set error [expr {abs([db $a $f] - $reference - $loss_db)}]
        if {$error > $worst} {
            set worst $error
            set worst_hz $f
        }
        if {$reference < $deepest} {
            set deepest $reference
            set notch_hz $f
        }
    }
    list $worst $worst_hz $notch_hz
}

# Write the deck that sweeps both netlists on one grid
proc ideal::deck {header} {
    variable root
    variable start_hz
    variable stop_hz
    variable per_decade
    return [join [list \
        "* Ideal ladder against the RLC prototype" \
        ".include $header" \
        ".include [file join $root netlist lpf_ideal.spice]" \
        ".include [file join $root netlist lpf_rlc.spice]" \
        "" \
        "* Ideal Gm-C ladder, driven differentially about vcm" \
        "vdd vdd 0 dc {vdd}" \
        "vcm vcm 0 dc 0.6" \
        "vip inp vcm dc 0 ac 0.5" \
        "vin inn vcm dc 0 ac 0.5 180" \
        "xideal inp inn outp outn vcm vdd 0 lpf_ideal" \
        "" \
        "* Passive prototype" \
        "vsrc src 0 dc 0 ac 1" \
        "xrlc src out 0 lpf_rlc" \
        "" \
        ".control" \
        "ac dec $per_decade $start_hz $stop_hz" \
        "let ladder = v(outp) - v(outn)" \
        "let prototype = v(out)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata ideal_ac.txt ladder prototype" \
        ".endc" \
        ".end"] \n]
}

# Run the deck in a folder, check the log and read the sweep
proc ideal::simulate {folder header} {
    set deck [file join $folder ideal.sp]
    set log [file join $folder ideal.log]
    set output [file join $folder ideal_ac.txt]
    file delete $output
    set channel [open $deck w]
    puts $channel [deck $header]
    close $channel

    # Run in the folder, where the deck writes its table
    puts "ideal: running ngspice on $deck"
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M} $line]} {
            error "ngspice reported '[string trim $line]', see $log"
        }
    }
    return $output
}

proc ideal::main {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; run through signoff"
        }
    }
    if {![file exists $env(SIGNOFF_HEADER)]} {
        error "no header $env(SIGNOFF_HEADER)"
    }

    # The header holds the corner only. ngspice loads the OTA model from signoff's
    # start-up file, which it finds through SPICE_USERINIT_DIR.
    if {![info exists env(SPICE_USERINIT_DIR)]
            || ![file exists [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "no ngspice start-up file from signoff, so no OTA model"
    }

    set output [simulate $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER)]
    set table [read_table $output {ladder prototype}]
    set frequencies [dict get $table frequency]
    check_grid $frequencies
    lassign [compare $frequencies [dict get $table ladder] [dict get $table prototype]] error error_hz notch_hz
    puts "ideal: compared [llength $frequencies] points up to [expr {[lindex $frequencies end] / 1e6}] MHz"
    puts [format "error_db = %.3e" $error]
    puts [format "error_mhz = %.4f" [expr {$error_hz / 1e6}]]
    puts [format "notch_mhz = %.4f" [expr {$notch_hz / 1e6}]]
}

if {[info exists argv0] && [file tail $argv0] eq "ideal.tcl"} {
    if {[catch {ideal::main} message]} {
        puts stderr "ideal: $message"
        exit 1
    }
}
