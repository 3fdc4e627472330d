# Nodeset tables from an operating point

namespace eval nodeset {}

# Read the node voltages of an ASCII raw file of one operating point, as a dict of name and value
proc nodeset::read_op {path} {
    if {![file readable $path]} {
        error "nodeset: no raw file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    # Find the variable list and the values
    set count {}
    set names {}
    set values {}
    set section {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[string match "Variables:*" $line]} {
            set section variables
            continue
        }
        if {[string match "Values:*" $line]} {
            set section values
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {}} continue
        if {$section eq "variables"} {
            lappend names [list [lindex $words 1] [lindex $words 2]]
        } elseif {$section eq "values"} {
            set value [lindex $words end]
            if {![regexp $number $value]} {
                error "nodeset: $path: not a number '$value'"
            }
            lappend values $value
        }
    }
    if {$count eq {} || [llength $names] != $count || [llength $values] != $count} {
        error "nodeset: $path holds [llength $names] names and [llength $values] values for '$count' variables"
    }

    set voltages {}
    foreach entry $names value $values {
        lassign $entry name kind
        if {$kind ne "voltage"} continue
        regexp {^v\((.*)\)$} $name -> name
        dict set voltages $name $value
    }
    return $voltages
}

# Nodeset lines for the named nets under a prefix. Device nodes (#), self-heating nodes (.dt),
# numbered nodes inside kit cells and nets that the layout names by position (net_) are left out,
# and so is every net in leave_out.
proc nodeset::lines {voltages prefix {leave_out {}}} {
    set kept {}
    dict for {name value} $voltages {
        if {![string match ${prefix}* $name]} continue
        if {[string first # $name] >= 0 || [regexp {\.(dt|\d+)$} $name] || [string first net_ $name] >= 0} continue
        if {$name in $leave_out} continue
        if {abs($value) < 5e-5} {
            set text 0
        } else {
            set text [string trimright [string trimright [format %.4f $value] 0] .]
        }
        lappend kept [list [regexp -all {\.} $name] $name $text]
    }
    if {$kept eq {}} {
        error "nodeset: no net under '$prefix'"
    }
    lmap entry [lsort -integer -index 0 [lsort -index 1 $kept]] {
        format ".nodeset v(%s)=%s" [lindex $entry 1] [lindex $entry 2]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "nodeset.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh nodeset.tcl RAW PREFIX ?LEAVE_OUT ...?"
        exit 2
    }
    if {[catch {nodeset::lines [nodeset::read_op [lindex $argv 0]] [lindex $argv 1] [lrange $argv 2 end]} result]} {
        puts stderr "Error: $result"
        exit 1
    }
    puts [join $result "\n"]
}
