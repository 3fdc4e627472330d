# Datasheet plots from bench output

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plot {}

# Gain in dB against frequency from a complex wrdata file (frequency, real, imaginary)
proc plot::gain_db {path} {
    measure::gain_db [measure::read_table $path 3]
}

# Density in nV per root hertz against frequency from a real wrdata file
proc plot::density_nv {path} {
    lmap row [measure::read_table $path 2] {
        list [lindex $row 0] [expr {[lindex $row 1] * 1e9}]
    }
}

# Draw curves into a PNG with gnuplot. Curves are triples of title, points and gnuplot
# style; extra holds more gnuplot lines.
proc plot::draw {png title xlabel ylabel curves {extra {}} {logx 0}} {
    if {[auto_execok gnuplot] eq ""} {
        error "plot: gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] plot[pid]]
    file mkdir $folder
    set commands [list \
        "set terminal pngcairo noenhanced size 640,400 font ',10'" \
        "set output '[file normalize $png]'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid" \
        "set key bottom right"]
    if {$logx} {
        lappend commands "set logscale x"
    }
    lappend commands $extra
    set plots {}
    set index 0
    foreach {name points style} $curves {
        set data [file join $folder curve$index.dat]
        set channel [open $data w]
        foreach point $points {
            puts $channel [join $point " "]
        }
        close $channel
        lappend plots "'$data' using 1:2 with $style title '$name'"
        incr index
    }
    lappend commands "plot [join $plots {, }]"
    set script [file join $folder plot.gp]
    set channel [open $script w]
    puts $channel [join $commands "\n"]
    close $channel
    file delete -force $png
    exec gnuplot $script
    file delete -force $folder
    if {![file exists $png] || [file size $png] == 0} {
        error "plot: gnuplot wrote no $png"
    }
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
        lappend curves $corner [plot::gain_db [file join $runs spec ac $corner ac_trim.txt]] "lines linewidth 2"
    }
    plot::draw [file join $doc ac_response.png] "Trimmed response, extracted OTA" \
        "frequency" "gain (dB)" $curves \
        "set format x '%.0s %cHz'\nset key bottom left\nset yrange \[-70:5\]\nset xrange \[1e5:2.1e8\]" 1

    # Output noise density at each corner
    set curves {}
    foreach corner $corners {
        lappend curves $corner [plot::density_nv [file join $runs spec noise $corner noise_density.txt]] "lines linewidth 2"
    }
    plot::draw [file join $doc noise_density.png] "Differential output noise (.noise estimate), extracted OTA" \
        "frequency" "density (nV/rtHz)" $curves \
        "set format x '%.0s %cHz'\nset key top right" 1
}
