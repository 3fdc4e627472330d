# Parallel finger merge of an extracted netlist

namespace eval merge {
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Read a SPICE number with its scale suffix; anything else is an error
proc merge::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "merge: not a number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa * [dict get $scale [string tolower $suffix]]}
}

# Join continuation lines
proc merge::logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && $lines ne {}} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Split a MOS line into name, drain, gate, source, bulk, model and parameters, or return {}
proc merge::parse_mos {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[string toupper [string index [lindex $words 0] 0]] ne "X"} {
        return {}
    }
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params] == 0} {
            lappend nodes $word
        } else {
            error "merge: cannot read '$line'"
        }
    }
    set model [lindex $nodes end]
    if {![regexp {^sg13_\w+_[np]mos$} $model] || [llength $nodes] != 5} {
        return {}
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            error "merge: no $key in '$line'"
        }
        number [dict get $params $key]
    }
    list [lindex $words 0] {*}[lrange $nodes 0 3] $model $params
}

# Merge MOS fingers that share gate, bulk, model, length and finger width, and whose
# drain and source are the same two nets in either order, into one device with ng fingers
proc merge::netlist {text} {
    set output {}
    set groups [dict create]
    set inside 0
    set merged 0
    foreach line [logical_lines $text] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".subckt"} {
            set inside 1
        } elseif {$word eq ".ends"} {
            set inside 0
        }
        set device [expr {$inside ? [parse_mos $line] : {}}]
        if {$device eq {}} {
            lappend output [list line $line]
            continue
        }
        lassign $device name drain gate source bulk model params
        if {[dict exists $params ng] && [dict get $params ng] != 1} {
            error "merge: $name already has several fingers"
        }

        # Put the pair in one order and swap the areas with it
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            foreach {a b} {ad as pd ps} {
                set held [dict get $params $a]
                dict set params $a [dict get $params $b]
                dict set params $b $held
            }
        }
        set width [number [dict get $params w]]
        set key [list $model $gate $drain $source $bulk [number [dict get $params l]] [format %.4g $width]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name params $params count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend output [list device $key]
        } else {
            incr merged
        }
        set group [dict get $groups $key]
        dict incr group count
        foreach area {ad as pd ps} {
            dict set group $area [expr {[dict get $group $area] + [number [dict get $params $area]]}]
        }
        dict set groups $key $group
    }
    if {$inside} {
        error "merge: the netlist ends inside a subcircuit"
    }

    # Write the merged devices where their first finger stood
    set lines {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        lassign $value model gate drain source bulk length width
        set group [dict get $groups $value]
        set params [dict get $group params]
        set count [dict get $group count]
        dict set params w [format %.6gu [expr {1e6 * $width * $count}]]
        dict set params ng $count
        foreach area {ad as} {
            dict set params $area [format %.6gp [expr {1e12 * [dict get $group $area]}]]
        }
        foreach perimeter {pd ps} {
            dict set params $perimeter [format %.6gu [expr {1e6 * [dict get $group $perimeter]}]]
        }
        set words [list [dict get $group name] $drain $gate $source $bulk $model]
        dict for {key text} $params {
            lappend words $key=$text
        }
        lappend lines [join $words " "]
    }
    list [join $lines "\n"] $merged
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv input output
    if {[catch {
        set channel [open $input r]
        set text [read $channel]
        close $channel
        lassign [merge::netlist $text] result merged
        set channel [open $output w]
        puts -nonewline $channel $result
        close $channel
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
    puts "merge: $merged fingers merged into their neighbours, wrote $output"
}
