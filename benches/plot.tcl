# Datasheet plots from bench output

namespace eval plot {}

# Read ngspice wrdata columns as a list of rows of numbers; a short or garbled row is an error
proc plot::read_columns {path columns} {
    if {![file exists $path]} {
        error "plot: no file $path"
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] < $columns} {
            close $channel
            error "plot: short row '$line' in $path"
        }
        foreach value [lrange $row 0 [expr {$columns - 1}]] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                close $channel
                error "plot: not a number '$value' in $path"
            }
        }
        lappend rows [lrange $row 0 [expr {$columns - 1}]]
    }
    close $channel
    if {[llength $rows] < 2} {
        error "plot: fewer than two rows in $path"
    }
    return $rows
}

# Gain in dB against frequency from a complex wrdata file (frequency, real, imaginary)
proc plot::gain_db {path} {
    set points {}
    foreach row [read_columns $path 3] {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} {
            error "plot: zero gain at $frequency Hz in $path"
        }
        lappend points [list $frequency [expr {20.0 * log10($magnitude)}]]
    }
    return $points
}

# Density in nV per root hertz against frequency from a real wrdata file
proc plot::density_nv {path} {
    lmap row [read_columns $path 2] {
        list [lindex $row 0] [expr {[lindex $row 1] * 1e9}]
    }
}

# Draw curves into a PNG with gnuplot; each curve is {title points}
proc plot::draw {png title xlabel ylabel curves {extra {}}} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] plot[pid]]
    file mkdir $folder
    set commands [list \
        "set terminal pngcairo noenhanced size 640,400 font ',10'" \
        "set output '[file normalize $png]'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid" \
        "set logscale x" \
        "set format x '%.0s %cHz'" \
        "set key bottom left"]
    lappend commands {*}$extra
    set plots {}
    set index 0
    foreach curve $curves {
        lassign $curve name points
        set data [file join $folder curve$index.dat]
        set channel [open $data w]
        foreach point $points {
            puts $channel [join $point " "]
        }
        close $channel
        lappend plots "'$data' using 1:2 with lines linewidth 2 title '$name'"
        incr index
    }
    lappend commands "plot [join $plots {, }]"
    set script [file join $folder plot.gp]
    set channel [open $script w]
    puts $channel [join $commands "\n"]
    close $channel
    exec gnuplot $script
    file delete -force $folder
    puts "plot: wrote $png"
}

# Draw the AC response and noise density at each corner from one signoff sim folder.
# Usage: tclsh benches/plot.tcl RUNS DOC CORNER...
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh benches/plot.tcl RUNS DOC CORNER..."
        exit 2
    }
    lassign $argv runs doc
    set corners [lrange $argv 2 end]

    # Trimmed response at each corner
    set curves {}
    foreach corner $corners {
        lappend curves [list $corner [plot::gain_db [file join $runs spec ac $corner ac_trim.txt]]]
    }
    plot::draw [file join $doc ac_response.png] "Trimmed response, extracted OTA" \
        "frequency" "gain (dB)" $curves {"set yrange [-70:5]" "set xrange [1e5:2.1e8]"}

    # Output noise density at each corner
    set curves {}
    foreach corner $corners {
        lappend curves [list $corner [plot::density_nv [file join $runs spec noise $corner noise_density.txt]]]
    }
    plot::draw [file join $doc noise_density.png] "Differential output noise (.noise estimate), extracted OTA" \
        "frequency" "density (nV/rtHz)" $curves {"set key top right"}
}
