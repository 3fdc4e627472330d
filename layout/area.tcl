# Area estimate from device sizes

source [file join [file dirname [file normalize [info script]]] merge_fingers.tcl]

namespace eval area {
    # Allowances around each drawn device, in metres
    variable diffusion 0.5e-6
    variable mim_border 0.6e-6
    variable resistor_head 0.8e-6
    variable resistor_side 0.2e-6
}

# SPICE numbers are read as the finger merge reads them
interp alias {} area::number {} merge::number

# Split a netlist into subcircuits, each a list of device lines
proc area::subcircuits {text} {
    set cells {}
    set current {}
    foreach line [merge::logical_lines $text] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* $}} {
            continue
        }
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            set current [lindex $line 1]
            dict set cells $current {}
        } elseif {$word eq ".ends"} {
            set current {}
        } elseif {$current ne "" && ($word eq ".param" || [string index $word 0] ne ".")} {
            dict lappend cells $current $line
        }
    }
    return $cells
}

# Named parameters of a device line as a dict of numbers, braced expressions
# evaluated with the subcircuit's .param values
proc area::parameters {line {known {}}} {
    set values {}
    foreach word $line {
        if {![regexp {^([A-Za-z_]+)=(.+)$} $word -> key value]} {
            continue
        }
        if {[regexp {^\{(.*)\}$} $value -> body]} {
            set value [evaluate $body $known]
        } else {
            set value [number $value]
        }
        dict set values [string tolower $key] $value
    }
    return $values
}

# Evaluate a braced parameter expression of numbers, names and + - * / ( )
proc area::evaluate {body known} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*|[0-9.]+(?:e[-+]?[0-9]+)?[a-z]*|[-+*/()]|\S} $body]
    set expression {}
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $known $token]} {
                error "area: unknown parameter '$token' in '$body'"
            }
            append expression [dict get $known $token]
        } elseif {[regexp {^[-+*/()]$} $token]} {
            append expression $token
        } else {
            append expression [number $token]
        }
    }
    expr "double($expression)"
}

# The .param values of a subcircuit
proc area::known {lines} {
    set known {}
    foreach line $lines {
        if {[string tolower [lindex $line 0]] eq ".param"} {
            foreach {key value} [parameters [lrange $line 1 end] $known] {
                dict set known $key $value
            }
        }
    }
    return $known
}

# Model or subcircuit name: the last word before the parameters
proc area::model {line} {
    set name {}
    foreach word [lrange $line 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set name $word
    }
    return $name
}

# Drawn area of one kit device in um2
proc area::device {line {known {}}} {
    variable diffusion
    variable mim_border
    variable resistor_head
    variable resistor_side
    set model [model $line]
    set values [parameters $line $known]
    set multiplier [expr {[dict exists $values m] ? [dict get $values m] : 1.0}]
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            foreach key {w l} {
                if {![dict exists $values $key]} {
                    error "area: $model without $key in '$line'"
                }
            }
            set fingers [expr {[dict exists $values ng] ? int([dict get $values ng]) : 1}]
            set width [expr {[dict get $values w] / $fingers}]
            set length [expr {$fingers * [dict get $values l] + ($fingers + 1) * $diffusion}]
        }
        cap_cmim - rppd {
            foreach key {w l} {
                if {![dict exists $values $key]} {
                    error "area: $model without $key in '$line'"
                }
            }
            if {$model eq "cap_cmim"} {
                set width [expr {[dict get $values w] + 2 * $mim_border}]
                set length [expr {[dict get $values l] + 2 * $mim_border}]
            } else {
                set width [expr {[dict get $values w] + 2 * $resistor_side}]
                set length [expr {[dict get $values l] + 2 * $resistor_head}]
            }
        }
        default {
            error "area: unknown device '$model' in '$line'"
        }
    }
    expr {$multiplier * $width * $length * 1e12}
}

# Area of a subcircuit in um2: kit devices summed, instances recursed, fixed areas taken as given.
# Ideal capacitors stand for wire loads and take no area.
proc area::cell {cells name {fixed {}}} {
    if {[dict exists $fixed $name]} {
        return [dict get $fixed $name]
    }
    if {![dict exists $cells $name]} {
        error "area: no subcircuit $name"
    }
    set lines [dict get $cells $name]
    set known [known $lines]
    set total 0.0
    foreach line $lines {
        set kind [string tolower [string index [lindex $line 0] 0]]
        if {$kind eq "c" || $kind eq "."} {
            continue
        }
        if {$kind ne "x"} {
            error "area: unexpected element '$line' in $name"
        }
        set model [model $line]
        if {[dict exists $cells $model] || [dict exists $fixed $model]} {
            set total [expr {$total + [cell $cells $model $fixed]}]
        } else {
            set total [expr {$total + [device $line $known]}]
        }
    }
    return $total
}

# Count the instances of each subcircuit below a cell
proc area::instances {cells name} {
    set counts {}
    foreach line [dict get $cells $name] {
        if {[string tolower [string index [lindex $line 0] 0]] ne "x"} {
            continue
        }
        set model [model $line]
        if {[dict exists $cells $model]} {
            dict incr counts $model
        }
    }
    return $counts
}

# Print the area of lpf_core: the drawn OTA as given, the other blocks as device area
# with no allowance for wiring. Usage: tclsh layout/area.tcl OTA_AREA_UM2 NETLIST...
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh layout/area.tcl OTA_AREA_UM2 NETLIST..."
        exit 2
    }
    set drawn [area::number [lindex $argv 0]]
    set text {}
    foreach path [lrange $argv 1 end] {
        set channel [open $path r]
        append text [read $channel] "\n"
        close $channel
    }
    set cells [area::subcircuits $text]

    # Compare the drawn OTA with its own device area
    set devices [area::cell $cells lpf_ota]
    puts [format "lpf_ota drawn %.0f um2, device area %.0f um2, ratio %.2f" $drawn $devices [expr {$drawn / $devices}]]

    # Sum the blocks of lpf_core
    set total 0.0
    dict for {name count} [area::instances $cells lpf_core] {
        if {$name eq "lpf_ota"} {
            set each $drawn
            set source drawn
        } else {
            set each [area::cell $cells $name]
            set source "device area"
        }
        set total [expr {$total + $count * $each}]
        puts [format "%-14s %2d x %8.0f um2  %s" $name $count $each $source]
    }
    set own [expr {[area::cell $cells lpf_core [dict create lpf_ota 0.0 lpf_bias 0.0 \
        lpf_cbank_c1 0.0 lpf_cbank_cl 0.0 lpf_cbank_c2 0.0]]}]
    set total [expr {$total + $own}]
    puts [format "%-14s      %8.0f um2  device area" "lpf_core own" $own]
    puts [format "total %.0f um2 (%.3f mm2)" $total [expr {$total * 1e-6}]]
}
