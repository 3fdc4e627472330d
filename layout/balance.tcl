# Half balance of the extracted OTA

namespace eval balance {
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable pairs {inp inn outp outn fp fn dp dn gp gn xp xn sp sn}
    variable limit_pct 5.0
}

# Read a SPICE number with its scale suffix; anything else is an error
proc balance::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "balance: not a number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa * [dict get $scale [string tolower $suffix]]}
}

# Total capacitance on every net, from the capacitors of the first subcircuit
proc balance::totals {text} {
    set totals [dict create]
    set inside 0
    set closed 0
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && $lines ne {}} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $words 0]]
        if {$word eq ".subckt"} {
            if {$inside || $closed} {error "balance: more than one subcircuit"}
            set inside 1
            foreach net [lrange $words 2 end] {dict set totals $net 0.0}
            continue
        }
        if {$word eq ".ends"} {
            if {!$inside} {error "balance: .ends without .subckt"}
            set inside 0
            set closed 1
            continue
        }
        if {!$inside || $word eq "" || [string index $word 0] eq "*"} continue

        # Count a capacitor on both its nets, and list every device's nets
        if {[string index $word 0] eq "c"} {
            if {[llength $words] < 4} {error "balance: cannot read '$line'"}
            lassign $words name first second value
            set farads [number $value]
            foreach net [list $first $second] {
                if {$first eq $second} continue
                if {![dict exists $totals $net]} {dict set totals $net 0.0}
                dict set totals $net [expr {[dict get $totals $net] + $farads}]
            }
        } else {
            foreach net [lrange $words 1 end] {
                if {[string first = $net] >= 0} break
                if {![dict exists $totals $net]} {dict set totals $net 0.0}
            }
        }
    }
    if {$inside} {error "balance: the netlist ends inside a subcircuit"}
    if {!$closed} {error "balance: no subcircuit"}
    return $totals
}

# Compare each p net with its n net: {p n p_ff n_ff difference_pct}
proc balance::compare {text} {
    variable pairs
    set totals [totals $text]
    set rows {}
    foreach {p n} $pairs {
        foreach net [list $p $n] {
            if {![dict exists $totals $net]} {error "balance: no net $net"}
        }
        set cp [expr {1e15 * [dict get $totals $p]}]
        set cn [expr {1e15 * [dict get $totals $n]}]
        set mean [expr {($cp + $cn) / 2.0}]
        if {$mean <= 0.0} {error "balance: no capacitance on $p or $n"}
        lappend rows [list $p $n $cp $cn [expr {100.0 * abs($cp - $cn) / $mean}]]
    }
    return $rows
}

if {[info exists argv0] && [file tail $argv0] eq "balance.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh balance.tcl NETLIST"
        exit 2
    }
    if {[catch {
        set channel [open [lindex $argv 0] r]
        set text [read $channel]
        close $channel
        set rows [balance::compare $text]
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
    set worst 0.0
    puts [format "%-6s %-6s %10s %10s %8s" p n p_ff n_ff diff_pct]
    foreach row $rows {
        lassign $row p n cp cn difference
        puts [format "%-6s %-6s %10.2f %10.2f %8.2f" $p $n $cp $cn $difference]
        set worst [expr {max($worst, $difference)}]
    }
    if {$worst >= $balance::limit_pct} {
        puts "balance: FAIL, a pair differs by [format %.2f $worst] % (limit $balance::limit_pct %)"
        exit 1
    }
    puts "balance: pass, worst pair [format %.2f $worst] % (limit $balance::limit_pct %)"
}
