# lpf_ota layout

# Device table
# Widths and lengths in um, w the total width. Terminals are d g s b for MOS,
# the two ends for rppd (bulk on the substrate) and top, bottom plate for
# cap_cmim. A MOS terminal given as - is left unconnected.
# A resistor's ng column is unused: it is drawn as one rppd device folded into
# as many straight fingers as it has entries in its placement row.
set devices {
    MB0   nmos  64    4     8   ibias ibias bsrc0 vss
    MB1   nmos  64    4     8   pbc   ibias bsrc  vss
    MB1C  nmos  20    1     2   pb    vcm   pbc   vss
    MB2   nmos  64    4     8   vbpc  ibias bsrc  vss
    MET   nmos  64    4     8   et    ibias bsrc  vss
    MPB   pmos  48    1     6   pb    pb    vdd   vdd
    MPR1  pmos  10    1     1   vr    vbpc  vdd   vdd
    MPR2  pmos  42    0.45  6   vbpc  vbpc  vr    vdd
    MP2   pmos  48    1     6   nkc   pb    vdd   vdd
    MP2C  pmos  36    0.45  6   nk    vbpc  nkc   vdd
    MNK   nmos  32    2     4   nk    nk    ksrc  vss
    MQA   nmos  9     2     1   fn    inp   sa    vss
    MQD   nmos  9     2     1   xn    inn   sd    vss
    MQB   nmos  9     2     1   fp    inn   sb    vss
    MQC   nmos  9     2     1   xp    inp   sc    vss
    DQ1   nmos  9     2     1   vss   vss   vss   vss
    DQ2   nmos  9     2     1   vss   vss   vss   vss
    DQ3   nmos  9     2     1   vss   vss   vss   vss
    DQ4   nmos  9     2     1   vss   vss   vss   vss
    XRQA  rppd  1     1.5   -   sa    sn    -     -
    XRQD  rppd  1     1.5   -   sd    sn    -     -
    XRQB  rppd  1     1.5   -   sb    sp    -     -
    XRQC  rppd  1     1.5   -   sc    sp    -     -
    MSN   nmos  8     0.13  2   sn    xn    vss   vss
    MSP   nmos  8     0.13  2   sp    xp    vss   vss
    MFN   pmos  48    1     6   xn    pb    vdd   vdd
    MFP   pmos  48    1     6   xp    pb    vdd   vdd
    MSRP  pmos  360   1     45  fp    pb    vdd   vdd
    MSRN  pmos  360   1     45  fn    pb    vdd   vdd
    MCP   pmos  240   0.45  24  outp  vbpc  fp    vdd
    MCN   pmos  240   0.45  24  outn  vbpc  fn    vdd
    MNCP  nmos  60    1     6   outp  gp    dp    vss
    MNCN  nmos  60    1     6   outn  gn    dn    vss
    MGP   nmos  3     1     1   gp    dp    vss   vss
    MGN   nmos  3     1     1   gn    dn    vss   vss
    MBGP  pmos  4.8   1     1   gp    pb    vdd   vdd
    MBGN  pmos  4.8   1     1   gn    pb    vdd   vdd
    MKP   nmos  162   2     20  dp    nk    ksrc  vss
    MKN   nmos  162   2     20  dn    nk    ksrc  vss
    MMP   nmos  16    0.5   2   dp    cmy   ksrc  vss
    MMN   nmos  16    0.5   2   dn    cmy   ksrc  vss
    ME1   nmos  4     1     1   ea    sense et    vss
    ME2   nmos  4     1     1   eb    vcm   et    vss
    MLA   pmos  4     0.5   1   ea    ea    vdd   vdd
    MLB   pmos  4     0.5   1   eb    eb    vdd   vdd
    MXA   pmos  3     0.5   1   ea    ga    vdd   vdd
    MXB   pmos  3     0.5   1   eb    gb    vdd   vdd
    MO    pmos  9     0.5   1   cmx   ea    vdd   vdd
    MD    nmos  8     0.5   1   cmx   cmx   vss   vss
    XRXA  rppd  0.5   389   -   eb    ga    -     -
    XRXB  rppd  0.5   389   -   ea    gb    -     -
    XCXA  cmim  16.3  16.3  -   ea    ga    -     -
    XCXB  cmim  16.3  16.3  -   eb    gb    -     -
    XRSP  rppd  0.5   973   -   rp    sense -     -
    XRSN  rppd  0.5   973   -   rn    sense -     -
    XCSP  cmim  28.3  28.3  -   outp  sense -     -
    XCSN  cmim  28.3  28.3  -   outn  sense -     -
    XCFP  cmim  12.8  12.8  -   inp   fp    -     -
    XCFN  cmim  12.8  12.8  -   inn   fn    -     -
    MPI   pmos  2.4   0.13  1   enb   en    vdd   vdd
    MNI   nmos  2.4   0.13  1   enb   en    vss   vss
    MZI   nmos  2.4   0.5   1   ibias enb   vss   vss
    MZGP  nmos  2.4   0.5   1   gp    enb   vss   vss
    MZGN  nmos  2.4   0.5   1   gn    enb   vss   vss
    MZB   pmos  2.4   0.5   1   pb    en    vdd   vdd
    MZC   pmos  2.4   0.5   1   vbpc  en    vdd   vdd
    MTON  nmos  3     0.13  1   cmo   en    cmx   vss
    MTOP  pmos  4     0.13  1   cmo   enb   cmx   vdd
    MTIN  nmos  3     0.13  1   cmy   en    cmi   vss
    MTIP  pmos  4     0.13  1   cmy   enb   cmi   vdd
    MZM   nmos  2.4   0.5   1   cmy   enb   vss   vss
    MTSPN nmos  9     0.13  2   outp  en    rp    vss
    MTSPP pmos  12    0.13  2   outp  enb   rp    vdd
    MTSNN nmos  9     0.13  2   outn  en    rn    vss
    MTSNP pmos  12    0.13  2   outn  enb   rn    vdd
    MFT   nmos  12    0.13  3   bsrc  en    vss   vss
    MFT0  nmos  4     0.13  1   bsrc0 en    vss   vss
    MFK   nmos  48    0.13  6   ksrc  en    vss   vss
    MZEA  pmos  2.4   0.5   1   ea    en    vdd   vdd
    MZEB  pmos  2.4   0.5   1   eb    en    vdd   vdd
    MZDP  pmos  2.4   0.5   1   dp    en    vdd   vdd
    MZDN  pmos  2.4   0.5   1   dn    en    vdd   vdd
}

# Placement rows, bottom to top
# A MOS name listed k times is split into k units of ng/k fingers, placed in
# the order given, so matched devices interleave by the order of their units.
# A resistor row is centred on the units below it that share its nets.
# Resistors listed in a capacitor row hang from it as a column to the right of
# every row, with their first ends at the top. Draw every resistor as a single
# device, because even two rppd segments in series make the filter's operating
# point fail gmin stepping.
set rows {}
lappend rows {MB0 MB1 MB1 MB0}
lappend rows {MB2 MET MET MB2}
lappend rows {MKP MKN MKN MKP MKP MKN MKN MKP}
lappend rows {MNCP MNCN MNCN MNCP MMP MMN MMN MMP MGP MGN MNK MD MB1C}
lappend rows {DQ3 MQC MQD DQ4 ME1 ME2}
lappend rows {XRQC XRQA XRQD XRQB}
lappend rows {DQ1 MQA MQB DQ2 MSN MSP MSP MSN}
lappend rows {MSRP MSRN MSRN MSRP MSRP}
lappend rows {MSRN MSRP MSRP MSRN MSRN}
lappend rows {MCP MCN MCN MCP MCP MCN MCN MCP MFN MFP MFP MFN MPB MP2 MP2C}
lappend rows {MPR1 MPR2 MBGP MBGN MLA MXA MXB MLB MO}
lappend rows {MNI MZI MZGP MZGN MTON MTIN MZM MTSPN MTSNN MFT MFT0 MFK}
lappend rows {MPI MZB MZC MTOP MTIP MTSPP MTSNP MZEA MZEB MZDP MZDN}
lappend rows {XCFP XCSP XCSN XCFN XCXA XCXB XRSP XRSP XRSP XRSP XRSP XRSN XRSN XRSN XRSN XRSN XRXA XRXA XRXA XRXA XRXA XRXB XRXB XRXB XRXB XRXB}

# Ports, in the schematic's order
set ports {inp inn outp outn vcm ibias cmo cmi en vdd vss}

# Wire width and pitches (um)
set wire 0.3
set pitch 0.8
set unit_gap 1.0
set unit_half_min 1.8
set res_space 0.9
set snake_space 0.48
set res_gap 3.0
set spine_x0 -2.0
set strap_reach 2.6

# Nets kept a double pitch from their neighbours in the spine and in every
# channel, because their coupling adds excess phase or loads the outputs
set quiet {fn fp outp outn}

set output [lindex $argv end]
if {![string match *.gds $output]} {set output build/layout/lpf_ota.gds}
puts "lpf_ota: writing $output"

# Helpers
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pad {layer x y half_w {half_h ""}} {
    if {$half_h eq ""} {set half_h $half_w}
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] \
        [expr {$x + $half_w}] [expr {$y + $half_h}]
}

proc via {level x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um

    # Draw with the kit's via procedure, which measures in internal units
    set saved [units]
    units internal
    sg13g2::via${level}_draw
    units {*}$saved
}

proc hwire {layer x1 x2 y} {
    global wire
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 [expr {$y - $wire / 2}] $x2 [expr {$y + $wire / 2}]
}

proc vwire {layer x y1 y2} {
    global wire
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $wire / 2}] $y1 [expr {$x + $wire / 2}] $y2
}

# Make one generator cell, once for each set of parameters. Clear the box
# first, because the snake resistor is drawn off centre from any other box,
# and keep the units, which the snake generator leaves internal.
proc make_cell {device args} {
    global cell_cache
    set key [list $device {*}$args]
    if {![info exists cell_cache($key)]} {
        set saved [units]
        box values 0 0 0 0
        set cell_cache($key) [magic::gencell_makecell sg13g2::$device {*}$args]
        units {*}$saved
    }
    return $cell_cache($key)
}

# Shorten the source and drain vias so that their Metal2 clears the gate
# contacts' Metal2 by 0.25 um, which the generator's full coverage does not.
# On wide fingers, anchor them at the bottom, where the straps are, and cut
# them to the straps' reach to keep the source and drain Metal2 apart.
proc mos_cell {type w l nf} {
    global strap_reach
    set via_h [expr {$l < 0.42 ? $w - 0.36 : $w - 0.15}]
    set coverage [expr {int(floor(100.0 * ($w - 0.4) / $via_h))}]
    set reach [expr {int(ceil(100.0 * $strap_reach / $via_h))}]
    if {$reach < $coverage} {set coverage +$reach}
    return [make_cell sg13_lv_$type w $w l $l nf $nf guard 1 conn_gates 1 \
        viasrc $coverage viadrn $coverage]
}

proc cell_bbox {cell} {
    load $cell
    select top cell
    set bbox [select bbox]
    load lpf_ota
    return $bbox
}

proc place {cell instance x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
    identify $instance
    select clear
}

# Record a riser of the current row as {net x y}
proc riser {net x y} {
    global risers
    lappend risers [list $net [snap $x] [snap $y]]
}

# Draw one MOS unit centred at x, y and record its risers
proc draw_mos {instance type w l nf nets x y} {
    lassign $nets drain gate source bulk
    set cell [mos_cell $type $w $l $nf]
    place $cell $instance $x $y
    load $cell
    set ring [property FIXED_BBOX]
    load lpf_ota
    set ring_x [expr {$x + [lindex $ring 0]}]

    # Assign one strap height to each source, drain or bulk net
    set straps [dict create]
    set level 0
    foreach net [list $drain $source $bulk] {
        if {$net ne "-" && ![dict exists $straps $net]} {
            dict set straps $net [expr {$y - $w / 2.0 + 0.6 + 0.8 * $level}]
            incr level
        }
    }
    if {0.8 * $level + 0.5 > $w} {
        error "$instance: a $w um finger has no room for $level straps"
    }

    # Assign riser columns, the gate net over the gate contacts
    set columns [dict create $gate $x]
    set slots {-0.7 0.7 -1.4 1.4}
    foreach net [list $drain $source $bulk] {
        if {$net ne "-" && ![dict exists $columns $net]} {
            dict set columns $net [expr {$x + [lindex $slots 0]}]
            set slots [lrange $slots 1 end]
        }
    }

    # Strap the diffusion strips, drains on even strips
    set strip_pitch [expr {$l + 0.38}]
    set left [expr {$x - $nf * $strip_pitch / 2.0}]
    dict for {net strap_y} $straps {
        set xs [list [dict get $columns $net]]
        for {set i 0} {$i <= $nf} {incr i} {
            set strip_net [expr {$i % 2 == 0 ? $drain : $source}]
            if {$strip_net eq $net} {
                set strip_x [expr {$left + $i * $strip_pitch}]
                via 2 $strip_x $strap_y
                lappend xs $strip_x
            }
        }
        if {$net eq $bulk} {
            set stack_x [expr {$ring_x - 0.1}]
            pad m1 $stack_x $strap_y 0.15 0.25
            via 1 $stack_x $strap_y
            pad m2 $stack_x $strap_y 0.2
            via 2 $stack_x $strap_y
            lappend xs $stack_x
        }
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.2, $x - 0.5)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x + 0.5)}]
        hwire m3 $x1 $x2 $strap_y
        if {[dict exists $columns $net]} {
            via 3 [dict get $columns $net] $strap_y
            riser $net [dict get $columns $net] $strap_y
        }
    }

    # Lift the gate to its riser. With an even finger count the riser sits
    # over a strip, so bridge the gate vias on either side to leave no notch.
    # Widen both gate contacts of a single short finger, for the Metal2 area.
    if {$gate eq "-"} return
    set gate_y [expr {$y + $w / 2.0 + 0.22}]
    set gate_via [expr {max(0.1, ($l - 0.22) / 2.0)}]
    if {$nf % 2 == 0} {
        pad m2 $x $gate_y [expr {$strip_pitch / 2.0 + $gate_via}] 0.145
    } elseif {$nf == 1 && $l < 0.42} {
        pad m2 $x $gate_y 0.3 0.145
        pad m2 $x [expr {$y - $w / 2.0 - 0.22}] 0.3 0.145
    }
    via 2 $x $gate_y
    pad m3 $x $gate_y 0.2
    via 3 $x $gate_y
    riser $gate $x $gate_y
}

# Draw a row of resistors. A resistor listed k times is one rppd device
# folded into k straight fingers by the kit's snake geometry, so its entries
# must be adjacent. Its first end is at the bottom of its first finger, or at
# the top when ends is top, and shorter resistors are moved to that side.
# Returns the row's right edge.
proc draw_res_row {names x0 y {ends bottom}} {
    global devices_by_name res_space snake_space extblock
    set longest [longest_segment $names]
    set side [expr {$ends eq "top" ? 1 : -1}]
    set covers {}

    # Position the fingers, the kit's snake pitch within a resistor
    set order {}
    set positions [dict create]
    set x $x0
    set previous ""
    foreach name $names {
        set w [lindex [dict get $devices_by_name $name] 1]
        if {$previous eq $name} {
            set x [expr {$x + $w + $snake_space}]
        } elseif {$previous ne ""} {
            if {[lsearch $order $name] >= 0} {error "$name: fingers must be adjacent"}
            set previous_w [lindex [dict get $devices_by_name $previous] 1]
            set x [expr {$x + ($previous_w + $w) / 2.0 + $res_space}]
        }
        if {[lsearch $order $name] < 0} {lappend order $name}
        dict lappend positions $name $x
        set previous $name
    }
    set right [expr {$x + [lindex [dict get $devices_by_name $previous] 1] / 2.0}]

    foreach name $order {
        lassign [dict get $devices_by_name $name] type w l ng first second
        set xs [dict get $positions $name]
        set count [llength $xs]
        set seg_l [snap [expr {$l / double($count)}]]
        if {$count > 1} {
            set cell [make_cell rppd w $w l $seg_l nx $count snake 1 bar 0 guard 0]
            set reach [expr {$count % 2 == 0 ? 0.165 : 0.48}]
        } else {
            set cell [make_cell rppd w $w l $seg_l bar 0 guard 0]
            set reach 0.28
        }
        set center_x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set center_y [expr {$y + $side * ($longest - $seg_l) / 2.0}]
        set near [expr {$center_y + $side * ($seg_l / 2.0 + $reach)}]
        set far [expr {$center_y - $side * ($seg_l / 2.0 + $reach)}]
        set margin [expr {$w / 2.0 + 0.35}]
        lappend covers [list [expr {[lindex $xs 0] - $margin}] [expr {min($near, $far) - 0.6}] \
            [expr {[lindex $xs end] + $margin}] [expr {max($near, $far) + 0.6}]]

        # Turn the device over when its first end goes at the top
        place $cell $name $center_x $center_y
        if {$ends eq "top"} {
            select cell $name
            upsidedown
            select clear
        }

        # The generator leaves 0.13 um of poly out between a snake's last
        # finger and its second contact. Flatten it and fill the gap.
        set second_y [expr {$count % 2 == 0 ? $near : $far}]
        if {$count > 1} {
            flatten -nolabels -doinplace $name
            set inward [expr {$second_y == $near ? -$side : $side}]
            rect poly [expr {[lindex $xs end] - $w / 2.0}] [expr {$second_y + 0.15 * $inward}] \
                [expr {[lindex $xs end] + $w / 2.0}] [expr {$second_y + 0.28 * $inward}]
        }

        # Lift both ends, the second at the near end after an even finger count
        foreach net [list $first $second] end_x [list [lindex $xs 0] [lindex $xs end]] \
            end_y [list $near $second_y] offset {-0.35 0.35} {
            set via_x [expr {$end_x + $offset}]
            hwire m2 $end_x [expr {$via_x + ($offset > 0 ? 0.2 : -0.2)}] $end_y
            via 2 $via_x $end_y
            pad m3 $via_x $end_y 0.2
            via 3 $via_x $end_y
            riser $net $via_x $end_y
        }
    }

    # Cover the whole row with one EXTBlock area, to avoid notches
    foreach side {0 1 2 3} pick {min min max max} {
        set values {}
        foreach area $covers {lappend values [lindex $area $side]}
        lappend extblock [snap [tcl::mathfunc::$pick {*}$values]]
    }
    return $right
}

# Longest segment of the resistors in a row
proc longest_segment {names} {
    global devices_by_name units
    set longest 0
    foreach name [lsort -unique $names] {
        lassign [dict get $devices_by_name $name] type w l
        set seg_l [expr {$l / double([dict get $units $name])}]
        if {$seg_l > $longest} {set longest $seg_l}
    }
    return $longest
}

# Draw one MIM capacitor with its top plate taken out on TopMetal1
proc draw_cap {instance w l nets x y} {
    lassign $nets top bottom
    set cell [make_cell cap_cmim w $w l $l]
    place $cell $instance $x $y
    set plate_top [expr {$y + $l / 2.0 + 0.6}]
    set via_y [expr {$plate_top + 1.6}]
    rect m6 [expr {$x - 0.9}] [expr {$y}] [expr {$x + 0.9}] [expr {$via_y + 0.9}]
    pad via5 $x $via_y 0.4
    pad m5 $x $via_y 0.6
    via 4 $x $via_y
    riser $top $x $via_y
    set bottom_x [expr {$x + $w / 2.0 - 0.7}]
    set bottom_y [expr {$plate_top - 1.0}]
    via 4 $bottom_x $bottom_y
    riser $bottom $bottom_x $bottom_y
}

# Cell and device lookup
drc off
cellname create lpf_ota
load lpf_ota
set devices_by_name [dict create]
foreach {name type w l ng t1 t2 t3 t4} $devices {
    dict set devices_by_name $name [list $type $w $l $ng $t1 $t2 $t3 $t4]
}

# Net order for the spine, quiet nets nearest the rows, then ports
set nets $quiet
foreach net $ports {
    if {[lsearch $nets $net] < 0} {lappend nets $net}
}
foreach {name type w l ng t1 t2 t3 t4} $devices {
    foreach net [list $t1 $t2 $t3 $t4] {
        if {$net ne "-" && [lsearch $nets $net] < 0} {lappend nets $net}
    }
}

# Offsets of a list of nets at one pitch, a double pitch around quiet nets
proc spaced {names} {
    global quiet pitch
    set offsets [dict create]
    set offset 0.0
    set previous_quiet 0
    foreach net $names {
        set is_quiet [expr {[lsearch $quiet $net] >= 0}]
        if {[dict size $offsets] > 0 && ($is_quiet || $previous_quiet)} {
            set offset [expr {$offset + $pitch}]
        }
        dict set offsets $net $offset
        set offset [expr {$offset + $pitch}]
        set previous_quiet $is_quiet
    }
    return $offsets
}

# Spine column of each net
set spine_x [dict create]
dict for {net offset} [spaced $nets] {
    dict set spine_x $net [expr {$spine_x0 - $offset}]
}

# Count the units of each device, segments for a resistor
set units [dict create]
foreach row $rows {
    foreach name $row {dict incr units $name}
}

# Place rows and their channels, bottom to top
set row_y 0.0
set tracks {}
set extblock {}
set row_index 0
set right_edge 0.0
set placed_units [dict create]
foreach row $rows {
    set risers {}
    set kind [lindex [dict get $devices_by_name [lindex $row 0]] 0]
    puts "lpf_ota: row $row_index ($kind) from y = [snap $row_y] um: [lsort -unique $row]"

    if {$kind eq "rppd"} {
        set longest [longest_segment $row]
        set center_y [expr {$row_y + $longest / 2.0 + 1.0}]

        # Centre the row on the units below that share a net with it
        set served {}
        set widest 0
        foreach name $row {
            lassign [dict get $devices_by_name $name] type w l ng first second
            lappend served $first $second
            set widest [expr {max($widest, $w)}]
        }
        set xs {}
        dict for {instance unit} $placed_units {
            lassign $unit x unit_nets
            foreach net [lrange $unit_nets 0 2] {
                if {[lsearch $served $net] >= 0} {lappend xs $x; break}
            }
        }
        set x0 1.0
        if {$xs ne ""} {
            set span [expr {([llength $row] - 1) * ($widest + $res_space)}]
            set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            set x0 [expr {max(1.0, $middle - $span / 2.0)}]
        }
        set x [draw_res_row $row $x0 $center_y]
        set row_top [expr {$center_y + $longest / 2.0 + 1.0}]
        set right_edge [expr {max($right_edge, $x)}]
    } elseif {$kind eq "cmim"} {
        set caps {}
        set column {}
        foreach name $row {
            if {[lindex [dict get $devices_by_name $name] 0] eq "rppd"} {
                lappend column $name
            } else {
                lappend caps $name
            }
        }
        set height 0
        foreach name $caps {
            lassign [dict get $devices_by_name $name] type w l
            if {$l > $height} {set height $l}
        }
        set center_y [expr {$row_y + $height / 2.0 + 0.6}]
        set x 0.0
        foreach name $caps {
            lassign [dict get $devices_by_name $name] type w l ng t1 t2
            set x [expr {$x + $w / 2.0 + 0.6}]
            draw_cap $name $w $l [list $t1 $t2] $x [expr {$center_y - ($height - $l) / 2.0}]
            set x [expr {$x + $w / 2.0 + 0.6 + 2.0}]
        }
        set right_edge [expr {max($right_edge, $x)}]

        # Hang the resistor column from the plate tops, beside all rows below
        if {$column ne ""} {
            set longest [longest_segment $column]
            set res_top [expr {$center_y + $height / 2.0 + 1.2}]
            set res_y [expr {$res_top - $longest / 2.0 - 0.28}]
            draw_res_row $column [expr {$right_edge + $res_gap}] $res_y top
        }
        set row_top [expr {$center_y + $height / 2.0 + 0.6 + 2.6}]
    } else {
        # Size each unit, then centre the row on its tallest unit
        set seen [dict create]
        set unit_list {}
        set height 0
        foreach name $row {
            lassign [dict get $devices_by_name $name] type w l ng d g s b
            set parts [dict get $units $name]
            if {$ng % $parts != 0} {error "$name: $ng fingers do not split into $parts units"}
            set nf [expr {$ng / $parts}]
            set finger_w [snap [expr {$w / double($ng)}]]
            set cell [mos_cell $type $finger_w $l $nf]
            lassign [cell_bbox $cell] bx1 by1 bx2 by2
            set half [expr {max(-$bx1, $bx2, $unit_half_min)}]
            set unit_h [expr {$by2 - $by1}]
            if {$unit_h > $height} {set height $unit_h}
            dict incr seen $name
            lappend unit_list [list ${name}_[dict get $seen $name] $type $finger_w $l $nf [list $d $g $s $b] $half]
        }
        set center_y [expr {$row_y + $height / 2.0}]
        set x 0.0
        foreach unit $unit_list {
            lassign $unit instance type finger_w l nf unit_nets half
            set x [expr {$x + $half}]
            draw_mos $instance $type $finger_w $l $nf $unit_nets $x $center_y
            dict set placed_units $instance [list $x $unit_nets]
            set x [expr {$x + $half + $unit_gap}]
        }
        set right_edge [expr {max($right_edge, $x)}]
        set row_top [expr {$row_y + $height + 0.6}]
        puts "lpf_ota: row $row_index ends at x = [snap $x] um"
    }

    # Channel above the row, one track for each net that the row lifts
    set row_nets {}
    foreach item $risers {
        set net [lindex $item 0]
        if {[lsearch $row_nets $net] < 0} {lappend row_nets $net}
    }
    set offsets [spaced $row_nets]
    set track_y [expr {$row_top + 0.8 - $pitch}]
    foreach net $row_nets {
        set track_y [snap [expr {$row_top + 0.8 + [dict get $offsets $net]}]]
        set xs {}
        foreach item $risers {
            lassign $item riser_net x y
            if {$riser_net ne $net} continue
            vwire m4 $x [expr {min($y - 0.2, $track_y - 0.6)}] [expr {$track_y + 0.2}]
            via 4 $x $track_y
            lappend xs $x
        }
        set spine [dict get $spine_x $net]
        via 4 $spine $track_y
        hwire m5 [expr {$spine - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $track_y
        lappend tracks [list $net $track_y]
    }
    set row_y [expr {$track_y + $pitch + 1.2}]
    incr row_index
}

# Spine, one vertical wire for each net joining its tracks
foreach net $nets {
    set ys {}
    foreach item $tracks {
        if {[lindex $item 0] eq $net} {lappend ys [lindex $item 1]}
    }
    if {$ys eq ""} continue
    set spine [dict get $spine_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    vwire m4 $spine $y1 $y2

    # Label every net on its spine, ports as ports
    box values [snap [expr {$spine - 0.1}]]um [snap $y1]um [snap [expr {$spine + 0.1}]]um [snap [expr {$y1 + 0.3}]]um
    label $net c m4
    if {[lsearch $ports $net] >= 0} {
        select area label
        port make
        select clear
    }
}

# Cover the resistor rows with EXTBlock as mask hints, which Magic writes to
# 111/0 and would otherwise leave out for rppd. The values are in um.
load lpf_ota
property MASKHINTS_EXTBLOCK $extblock

# Write the GDS
select top cell
puts "lpf_ota: bounding box [select bbox] um"
file mkdir [file dirname $output]
gds write $output
puts "lpf_ota: done"
quit -noprompt
