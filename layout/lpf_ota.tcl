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
    MQA   nmos  9     2     2   fn    inp   sa    vss
    MQD   nmos  9     2     2   xn    inn   sd    vss
    MQB   nmos  9     2     2   fp    inn   sb    vss
    MQC   nmos  9     2     2   xp    inp   sc    vss
    DQ1   nmos  4.5   2     1   vss   vss   vss   vss
    DQ2   nmos  4.5   2     1   vss   vss   vss   vss
    DQ3   nmos  4.5   2     1   vss   vss   vss   vss
    DQ4   nmos  4.5   2     1   vss   vss   vss   vss
    XRQA  rppd  1     1.5   -   sa    sn    -     -
    XRQD  rppd  1     1.5   -   sd    sn    -     -
    XRQB  rppd  1     1.5   -   sb    sp    -     -
    XRQC  rppd  1     1.5   -   sc    sp    -     -
    MSN   nmos  10    0.13  2   sn    xn    vss   vss
    MSP   nmos  10    0.13  2   sp    xp    vss   vss
    MFN   pmos  48    1     6   xn    pb    vdd   vdd
    MFP   pmos  48    1     6   xp    pb    vdd   vdd
    MSRP  pmos  306   1     45  fp    pb    vdd   vdd
    MSRN  pmos  306   1     45  fn    pb    vdd   vdd
    MQE   nmos  4.5   2     1   cx    inp   se    vss
    MQF   nmos  4.5   2     1   cx    inn   sf    vss
    XRQE  rppd  1     3     -   se    sn    -     -
    XRQF  rppd  1     3     -   sf    sp    -     -
    MPD   pmos  64    0.9   8   cd    cd    vdd   vdd
    MPCP  pmos  68    0.9   8   fp    cd    vdd   vdd
    MPCN  pmos  68    0.9   8   fn    cd    vdd   vdd
    MTD   pmos  24    0.26  4   cx    enb   cd    cd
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
    MMP   nmos  32    1     4   dp    cmy   ksrc  vss
    MMN   nmos  32    1     4   dn    cmy   ksrc  vss
    ME1   nmos  4     2     1   ea    sense et    vss
    ME2   nmos  4     2     1   eb    vcm   et    vss
    MLA   pmos  4     0.5   1   ea    ea    vdd   vdd
    MLB   pmos  4     0.5   1   eb    eb    vdd   vdd
    MXA   pmos  3     0.5   1   ea    ga    vdd   vdd
    MXB   pmos  3     0.5   1   eb    gb    vdd   vdd
    MO    pmos  9     0.5   1   cmx   ea    vdd   vdd
    MD    nmos  16    1     2   cmx   cmx   vss   vss
    XRXA  rppd  0.5   389   -   eb    ga    -     -
    XRXB  rppd  0.5   389   -   ea    gb    -     -
    XCXA  cmim  16.3  16.3  -   ea    ga    -     -
    XCXB  cmim  16.3  16.3  -   eb    gb    -     -
    XRSP  rppd  0.5   973   -   rp    sense -     -
    XRSN  rppd  0.5   973   -   rn    sense -     -
    XCSP  cmim  28.3  28.3  -   outp  sense -     -
    XCSN  cmim  28.3  28.3  -   outn  sense -     -
    XCFP  cmim  15.6  15.6  -   inp   fp    -     -
    XCFN  cmim  15.6  15.6  -   inn   fn    -     -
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

# Mirror partners
# The two halves are mirror images about x = 0. A device's partner is the
# device whose terminals are its own with every net below swapped, and the
# pairs listed in partners are partners by name. Those of the power-down
# switches pair two shared devices of one size on nets of neither half.
set mirror_nets {inp inn outp outn fp fn dp dn gp gn xp xn sp sn sa sb sc sd se sf ea eb ga gb rp rn}
set partners {ME1 ME2 DQ1 DQ2 DQ3 DQ4 MZB MZC MTOP MTIP MZI MZM MTON MTIN}

# Placement rows, bottom to top
# Every row reads the same from both ends with each entry replaced by its
# partner, and a middle entry without a partner sits on the axis. A MOS name
# listed k times is split into k units of ng/k fingers, and units right of
# the axis are drawn mirrored. A single-finger resistor is placed over the
# one unit below that carries its first net, and a row of folded resistors
# has both ends of each at the top, next to its channel.
# In the capacitor row, resistors before the first capacitor hang as a column
# left of every row and those after the last one as its mirror on the right,
# first ends at the top. Draw every resistor as a single device, because even
# two rppd segments in series make the filter's operating point fail gmin
# stepping.
set rows {}
lappend rows {MB0 MB1 MFT0 MB1 MB0}
lappend rows {MB2 MB1C MNK MET ME1 MD ME2 MET MNK MB1C MB2}
lappend rows {MZI MTON MFK MFT MFK MTIN MZM}
lappend rows {MZEA MLA MXA MO MXB MLB MZEB}
lappend rows {MZDP MTOP MZB MPB MP2 MP2C MPR2 MBGP MPR1 MBGN MPR2 MP2C MP2 MPB MZC MTIP MZDN}
lappend rows {MKP MKN MKN MKP MNI MKN MKP MKP MKN}
lappend rows {MZGP MGP MMP MMN MNCP MNCN MNCN MNCP MNCP MNCN MMP MMN MGN MZGN}
lappend rows {MSRN MSRP MPCN MPD MPCP MSRN MSRP}
lappend rows {MSRP MSRN MSRP MSRN MSRP MSRN}
lappend rows {MFP MFN MCP MCN MCN MCP MCN MCP MCP MCN MFP MFN}
lappend rows {MSP MSN DQ3 MQE MQD MQB MQA MQC MQF DQ4 MSP MSN}
lappend rows {XRQE XRQD XRQB XRQA XRQC XRQF}
lappend rows {DQ1 MQC MQA MQB MQD DQ2}
lappend rows {XCXA XCSP XCFP XCFN XCSN XCXB}
lappend rows {MTSPN MTD MTSNN}
lappend rows {MTSPP MPI MTSNP}
lappend rows {XRXA XRXA XRXA XRXA XRXA XRXA XRSP XRSP XRSP XRSP XRSP XRSP XRSP XRSP XRSP XRSP XRSP XRSP XRSP XRSP XRSN XRSN XRSN XRSN XRSN XRSN XRSN XRSN XRSN XRSN XRSN XRSN XRSN XRSN XRXB XRXB XRXB XRXB XRXB XRXB}

# Ports, in the schematic's order
set ports {inp inn outp outn vcm ibias cmo cmi en vdd vss}

# Wire width and pitches (um)
set wire 0.3
set pitch 0.8
set unit_gap 1.0
set unit_half_min 1.8
set res_space 0.9
set snake_space 0.48
set bend_length 0.58
set res_gap 3.0
set spine_gap 2.0
set strap_reach 2.6

# Nets kept a double pitch from their neighbours in the spines and in every
# channel, because their coupling adds excess phase or loads the outputs
set quiet {fn fp outp outn}

# Order of the spines from the rows outward, and of the tracks in every
# channel. The inputs and the regulated cascode gates are kept apart from the
# error amplifier and the common-mode nets by vss and the bias nets, and a
# channel that holds both gets a vss track between them as a shield.
set order {outp outn fp fn xp xn sp sn sa sb sc sd se sf cx cd dp dn gp gn inp inn
    vss pb vbpc nk nkc pbc ibias vr et vcm vdd en enb bsrc bsrc0 ksrc rp rn
    sense ea eb ga gb cmo cmi cmx cmy}
set sensitive {inp inn gp gn}
set aggressors {ea eb ga gb cmo cmi cmx cmy sense}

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

# Draw one MOS unit centred at x, y and record its risers. A mirrored unit
# (side -1) is turned sideways, with its straps and risers mirrored too.
proc draw_mos {instance type w l nf nets x y side} {
    lassign $nets drain gate source bulk
    set cell [mos_cell $type $w $l $nf]
    place $cell $instance $x $y
    if {$side < 0} {
        select cell $instance
        sideways
        select clear
    }
    load $cell
    set ring [property FIXED_BBOX]
    load lpf_ota
    set ring_x [expr {$x + $side * [lindex $ring 0]}]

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
            dict set columns $net [expr {$x + $side * [lindex $slots 0]}]
            set slots [lrange $slots 1 end]
        }
    }

    # Strap the diffusion strips, drains on even strips
    set strip_pitch [expr {$l + 0.38}]
    set first_strip [expr {$x - $side * $nf * $strip_pitch / 2.0}]
    dict for {net strap_y} $straps {
        set xs [list [dict get $columns $net]]
        for {set i 0} {$i <= $nf} {incr i} {
            set strip_net [expr {$i % 2 == 0 ? $drain : $source}]
            if {$strip_net eq $net} {
                set strip_x [expr {$first_strip + $side * $i * $strip_pitch}]
                via 2 $strip_x $strap_y
                lappend xs $strip_x
            }
        }
        if {$net eq $bulk} {
            set stack_x [expr {$ring_x - $side * 0.1}]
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

# Width of a resistor row from its first finger's centre to its last
proc res_row_span {names} {
    global devices_by_name res_space snake_space
    set span 0.0
    set previous ""
    foreach name $names {
        set w [lindex [dict get $devices_by_name $name] 1]
        if {$previous eq $name} {
            set span [expr {$span + $w + $snake_space}]
        } elseif {$previous ne ""} {
            set previous_w [lindex [dict get $devices_by_name $previous] 1]
            set span [expr {$span + ($previous_w + $w) / 2.0 + $res_space}]
        }
        set previous $name
    }
    return $span
}

# Draw a row of resistors. A resistor listed k times is one rppd device
# folded into k straight fingers by the kit's snake geometry, so its entries
# must be adjacent. Its first end is at the bottom of its first finger, or at
# the top when ends is top, and shorter resistors are moved to that side.
# Resistors right of the axis are mirrored, first end on their right finger.
# Positions, when given, hold the first finger's centre of each resistor.
# Returns the row's right edge.
proc draw_res_row {names x0 y {ends bottom} {positions {}}} {
    global devices_by_name res_space snake_space extblock
    set longest [longest_segment $names]
    set side [expr {$ends eq "top" ? 1 : -1}]
    set covers {}

    # Position the fingers, the kit's snake pitch within a resistor
    set order {}
    set fingers [dict create]
    set x $x0
    set previous ""
    foreach name $names {
        set w [lindex [dict get $devices_by_name $name] 1]
        if {$previous eq $name} {
            set x [expr {$x + $w + $snake_space}]
        } else {
            if {[lsearch $order $name] >= 0} {error "$name: fingers must be adjacent"}
            if {[dict exists $positions $name]} {
                set x [dict get $positions $name]
            } elseif {$previous ne ""} {
                set previous_w [lindex [dict get $devices_by_name $previous] 1]
                set x [expr {$x + ($previous_w + $w) / 2.0 + $res_space}]
            }
        }
        if {[lsearch $order $name] < 0} {lappend order $name}
        dict lappend fingers $name $x
        set previous $name
    }
    set right [expr {$x + [lindex [dict get $devices_by_name $previous] 1] / 2.0}]

    foreach name $order {
        lassign [dict get $devices_by_name $name] type w l ng first second
        set xs [dict get $fingers $name]
        set count [llength $xs]
        set seg_l [segment_length $name]
        if {$count > 1} {
            set cell [make_cell rppd w $w l $seg_l nx $count snake 1 bar 0 guard 0]
            set reach [expr {$count % 2 == 0 ? 0.165 : 0.48}]
        } else {
            set cell [make_cell rppd w $w l $seg_l bar 0 guard 0]
            set reach 0.28
        }
        set center_x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set mirrored [expr {$center_x > 0.0}]
        set center_y [expr {$y + $side * ($longest - $seg_l) / 2.0}]
        set near [expr {$center_y + $side * ($seg_l / 2.0 + $reach)}]
        set far [expr {$center_y - $side * ($seg_l / 2.0 + $reach)}]
        set margin [expr {$w / 2.0 + 0.35}]
        lappend covers [list [expr {[lindex $xs 0] - $margin}] [expr {min($near, $far) - 0.6}] \
            [expr {[lindex $xs end] + $margin}] [expr {max($near, $far) + 0.6}]]

        # Turn the device over when its first end goes at the top, and
        # sideways right of the axis
        place $cell $name $center_x $center_y
        if {$ends eq "top" || $mirrored} {
            select cell $name
            if {$ends eq "top"} {upsidedown}
            if {$mirrored} {sideways}
            select clear
        }
        set outward -0.35
        if {$mirrored} {
            set xs [lreverse $xs]
            set outward 0.35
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
            end_y [list $near $second_y] offset [list $outward [expr {-$outward}]] {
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

# Straight length of each finger of a resistor. Magic measures every bend of
# a snake 0.58 um long, so the fingers are drawn that much shorter in all.
proc segment_length {name} {
    global devices_by_name units bend_length
    lassign [dict get $devices_by_name $name] type w l
    set count [dict get $units $name]
    snap [expr {($l - $bend_length * ($count - 1)) / double($count)}]
}

# Longest segment of the resistors in a row
proc longest_segment {names} {
    set longest 0
    foreach name [lsort -unique $names] {
        set seg_l [segment_length $name]
        if {$seg_l > $longest} {set longest $seg_l}
    }
    return $longest
}

# Draw one MIM capacitor with its top plate taken out on TopMetal1, the
# bottom plate's riser at the outer corner
proc draw_cap {instance w l nets x y side} {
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
    set bottom_x [expr {$x + $side * ($w / 2.0 - 0.7)}]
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

# Mirror of a net, and partner of a device
set net_mirror [dict create]
foreach {p n} $mirror_nets {
    dict set net_mirror $p $n
    dict set net_mirror $n $p
}
proc mirror {net} {
    global net_mirror
    if {[dict exists $net_mirror $net]} {return [dict get $net_mirror $net]}
    return $net
}

set partner [dict create]
foreach {a b} $partners {
    dict set partner $a $b
    dict set partner $b $a
}
dict for {name device} $devices_by_name {
    if {[dict exists $partner $name]} continue
    lassign $device type w l ng t1 t2 t3 t4
    set image [list $type $w $l $ng]
    foreach net [list $t1 $t2 $t3 $t4] {lappend image [mirror $net]}
    dict for {other candidate} $devices_by_name {
        if {$candidate eq $image} {
            dict set partner $name $other
            break
        }
    }
}
dict for {a b} $partner {
    if {[lrange [dict get $devices_by_name $a] 0 3] ne [lrange [dict get $devices_by_name $b] 0 3]} {
        error "$a and $b are partners of different size"
    }
}

# Check that every row is its own mirror image
foreach row $rows {
    set count [llength $row]
    for {set i 0} {$i < $count / 2} {incr i} {
        set left [lindex $row $i]
        set right [lindex $row end-$i]
        if {![dict exists $partner $left] || [dict get $partner $left] ne $right} {
            error "row {$row}: $left and $right do not mirror"
        }
    }
}

# Spine and track order: the order list first, then the other nets
set nets {}
foreach net [concat $order $ports] {
    if {[lsearch $nets $net] < 0} {lappend nets $net}
}
foreach {name type w l ng t1 t2 t3 t4} $devices {
    foreach net [list $t1 $t2 $t3 $t4] {
        if {$net ne "-" && [lsearch $nets $net] < 0} {lappend nets $net}
    }
}
proc by_order {names} {
    global nets
    lsort -command [list apply {{nets a b} {
        expr {[lsearch $nets $a] - [lsearch $nets $b]}}} $nets] $names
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

# Add a vss shield to a channel that holds both input or gate nets and
# error amplifier or common-mode nets
proc shielded {names} {
    global sensitive aggressors
    set has_sensitive 0
    set has_aggressor 0
    foreach net $names {
        if {[lsearch $sensitive $net] >= 0} {set has_sensitive 1}
        if {[lsearch $aggressors $net] >= 0} {set has_aggressor 1}
    }
    if {$has_sensitive && $has_aggressor && [lsearch $names vss] < 0} {
        lappend names vss
    }
    by_order $names
}

# Count the units of each device, fingers for a resistor
set units [dict create]
foreach row $rows {
    foreach name $row {dict incr units $name}
}

# Size every MOS unit of a row: {instance type finger_w l nf nets half}
proc mos_units {row} {
    global devices_by_name units unit_half_min
    set seen [dict create]
    set unit_list {}
    foreach name $row {
        lassign [dict get $devices_by_name $name] type w l ng d g s b
        set parts [dict get $units $name]
        if {$ng % $parts != 0} {error "$name: $ng fingers do not split into $parts units"}
        set nf [expr {$ng / $parts}]
        set finger_w [snap [expr {$w / double($ng)}]]
        set cell [mos_cell $type $finger_w $l $nf]
        lassign [cell_bbox $cell] bx1 by1 bx2 by2
        set half [expr {max(-$bx1, $bx2, $unit_half_min)}]
        dict incr seen $name
        lappend unit_list [list ${name}_[dict get $seen $name] $type $finger_w $l $nf \
            [list $d $g $s $b] $half [expr {$by2 - $by1}]]
    }
    return $unit_list
}

# Half width of the widest MOS or capacitor row
set row_half 0.0
foreach row $rows {
    set kind [lindex [dict get $devices_by_name [lindex $row 0]] 0]
    foreach name $row {
        if {[lindex [dict get $devices_by_name $name] 0] eq "cmim"} {set kind cmim}
    }
    set width 0.0
    if {$kind in {nmos pmos}} {
        foreach unit [mos_units $row] {
            set width [expr {$width + 2.0 * [lindex $unit 6] + $unit_gap}]
        }
        set width [expr {$width - $unit_gap}]
    } elseif {$kind eq "cmim"} {
        foreach name $row {
            lassign [dict get $devices_by_name $name] type w
            if {$type eq "cmim"} {set width [expr {$width + $w + 3.2}]}
        }
        set width [expr {$width - 2.0}]
    }
    set row_half [expr {max($row_half, $width / 2.0)}]
}

# Sides of the axis on which each net is lifted, and the top row of each
# net, whose channel takes the track that joins the net's two spines
set presence [dict create]
set top_row [dict create]
set row_index 0
foreach row $rows {
    set count [llength $row]
    for {set i 0} {$i < $count} {incr i} {
        lassign [dict get $devices_by_name [lindex $row $i]] type w l ng t1 t2 t3 t4
        set sides [expr {2 * $i + 1 < $count ? "-1" : (2 * $i + 1 > $count ? "1" : "-1 1")}]
        foreach net [list $t1 $t2 $t3 $t4] {
            if {$net eq "-"} continue
            dict set top_row $net $row_index
            foreach side $sides {dict set presence [list $net $side] 1}
        }
    }
    incr row_index
}

# Tracks that join the two spines of the nets whose top row this is.
# Partners take neighbouring tracks, and vss shields separate each pair or
# single net from the next and from the row's own tracks, so both partners
# see the same neighbours.
proc crossings {row_index} {
    global nets top_row presence net_mirror
    set groups {}
    foreach net $nets {
        if {![dict exists $top_row $net] || [dict get $top_row $net] != $row_index} continue
        if {![dict exists $presence [list $net -1]] || ![dict exists $presence [list $net 1]]} continue
        if {[dict exists $net_mirror $net]} {
            set pair [lsort [list $net [mirror $net]]]
            if {[lsearch $groups $pair] < 0} {lappend groups $pair}
        } else {
            lappend groups [list $net]
        }
    }
    if {$groups eq ""} {return {}}
    set entries {}
    foreach group $groups {
        if {[lindex $entries end] ne "vss" && $group ne "vss"} {
            lappend entries vss
        }
        lappend entries {*}[by_order $group]
    }
    if {[lindex $entries end] ne "vss"} {lappend entries vss}
    return $entries
}

# Place rows and their channels, bottom to top. Tracks are drawn after the
# spines are placed, each as {net side y inner_x}, and the crossings that
# join two spines as {net y}.
set crossing {}
set row_index 0
set row_y 0.0
set tracks {}
set extblock {}
set outer_edge $row_half
set placed_units [dict create]
set extents {}
foreach row $rows {
    set risers {}
    set row_bottom $row_y
    set kinds {}
    foreach name $row {lappend kinds [lindex [dict get $devices_by_name $name] 0]}
    set kind [expr {"cmim" in $kinds ? "cmim" : [lindex $kinds 0]}]
    puts "lpf_ota: row $row_index ($kind) from y = [snap $row_y] um: [lsort -unique $row]"

    if {$kind eq "rppd"} {
        set longest [longest_segment $row]
        set center_y [expr {$row_y + $longest / 2.0 + 1.0}]

        # Put each single-finger resistor over the one unit below on its
        # first net, or else centre the row on the axis
        set positions [dict create]
        foreach name [lsort -unique $row] {
            if {[dict get $units $name] != 1} continue
            set first [lindex [dict get $devices_by_name $name] 4]
            set xs {}
            dict for {instance unit} $placed_units {
                lassign $unit x unit_nets
                if {[lsearch [lrange $unit_nets 0 2] $first] >= 0} {lappend xs $x}
            }
            if {[llength $xs] == 1} {dict set positions $name [lindex $xs 0]}
        }
        set x0 [expr {-[res_row_span $row] / 2.0}]
        set ends bottom
        foreach name $row {
            if {[dict get $units $name] > 1} {set ends top}
        }
        set here [expr {[draw_res_row $row $x0 $center_y $ends $positions] + 0.6}]
        set row_top [expr {$center_y + $longest / 2.0 + 1.0}]
        set placed_units [dict create]
    } elseif {$kind eq "cmim"} {
        set caps {}
        set left_column {}
        set right_column {}
        foreach name $row {
            if {[lindex [dict get $devices_by_name $name] 0] eq "rppd"} {
                if {$caps eq ""} {lappend left_column $name} else {lappend right_column $name}
            } else {
                lappend caps $name
            }
        }
        set height 0
        set width -2.0
        foreach name $caps {
            lassign [dict get $devices_by_name $name] type w l
            if {$l > $height} {set height $l}
            set width [expr {$width + $w + 3.2}]
        }
        set center_y [expr {$row_y + $height / 2.0 + 0.6}]
        set x [expr {-$width / 2.0 - 0.6}]
        foreach name $caps {
            lassign [dict get $devices_by_name $name] type w l ng t1 t2
            set x [expr {$x + $w / 2.0 + 0.6}]
            set side [expr {$x > 0.0 ? 1 : -1}]
            draw_cap $name $w $l [list $t1 $t2] $x [expr {$center_y - ($height - $l) / 2.0}] $side
            set x [expr {$x + $w / 2.0 + 0.6 + 2.0}]
        }

        set here [expr {$width / 2.0 + 0.6}]

        # Hang the resistor columns from the plate tops, beside all rows below
        set res_top [expr {$center_y + $height / 2.0 + 1.2}]
        if {$left_column ne ""} {
            set longest [longest_segment $left_column]
            set res_y [expr {$res_top - $longest / 2.0 - 0.28}]
            set span [res_row_span $left_column]
            set right_x [expr {-$row_half - $res_gap}]
            draw_res_row $left_column [expr {$right_x - $span}] $res_y top
            set first_w [lindex [dict get $devices_by_name [lindex $left_column 0]] 1]
            set outer_edge [expr {max($outer_edge, $span - $right_x + $first_w / 2.0)}]
        }
        if {$right_column ne ""} {
            set longest [longest_segment $right_column]
            set res_y [expr {$res_top - $longest / 2.0 - 0.28}]
            set span [res_row_span $right_column]
            set edge [draw_res_row $right_column [expr {$row_half + $res_gap}] $res_y top]
            set outer_edge [expr {max($outer_edge, $edge)}]
        }
        if {$left_column ne "" || $right_column ne ""} {
            lappend extents [list 0.0 $res_top [expr {$outer_edge + 0.6}]]
        }
        set row_top [expr {$center_y + $height / 2.0 + 0.6 + 2.6}]
    } else {
        # Centre the row on the axis and on its tallest unit
        set unit_list [mos_units $row]
        set height 0
        set width [expr {-$unit_gap}]
        foreach unit $unit_list {
            set height [expr {max($height, [lindex $unit 7])}]
            set width [expr {$width + 2.0 * [lindex $unit 6] + $unit_gap}]
        }
        set center_y [expr {$row_y + $height / 2.0}]
        set x [expr {-$width / 2.0}]
        set placed_units [dict create]
        foreach unit $unit_list {
            lassign $unit instance type finger_w l nf unit_nets half
            set x [expr {$x + $half}]
            set side [expr {$x > 0.001 ? -1 : 1}]
            draw_mos $instance $type $finger_w $l $nf $unit_nets $x $center_y $side
            dict set placed_units $instance [list $x $unit_nets]
            set x [expr {$x + $half + $unit_gap}]
        }
        set row_top [expr {$row_y + $height + 0.6}]
        set here [expr {$width / 2.0}]
    }

    # Channel above the row. A net lifted left of the axis takes the slot of
    # its name, one lifted right of it the slot of its mirror, so the two
    # halves of a channel are mirror images.
    set slots {}
    set lifted [dict create]
    foreach item $risers {
        lassign $item net x y
        set half [expr {$x > 0.001 ? "right" : "left"}]
        set slot_net [expr {$half eq "right" ? [mirror $net] : $net}]
        if {[lsearch $slots $slot_net] < 0} {lappend slots $slot_net}
        dict lappend lifted [list $net $half] $x $y
    }
    set slots [shielded $slots]
    set offsets [spaced $slots]
    set track_y [expr {$row_top + 0.8 - $pitch}]
    set slot_y [dict create]
    foreach net $slots {
        set track_y [snap [expr {$row_top + 0.8 + [dict get $offsets $net]}]]
        dict set slot_y $net $track_y
    }
    dict for {key coordinates} $lifted {
        lassign $key net half
        set y [dict get $slot_y [expr {$half eq "right" ? [mirror $net] : $net}]]
        set xs {}
        foreach {x riser_y} $coordinates {
            vwire m4 $x [expr {min($riser_y - 0.2, $y - 0.6)}] [expr {$y + 0.2}]
            via 4 $x $y
            lappend xs $x
        }
        if {$half eq "left"} {
            lappend tracks [list $net -1 $y [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
        } else {
            lappend tracks [list $net 1 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]]
        }
    }

    # Shield tracks without risers run from the spines to the axis
    foreach net $slots {
        if {![dict exists $lifted [list $net left]] && ![dict exists $lifted [list [mirror $net] right]]} {
            lappend tracks [list $net -1 [dict get $slot_y $net] -0.5]
            lappend tracks [list [mirror $net] 1 [dict get $slot_y $net] 0.5]
        }
    }

    # Crossings above the row's own tracks
    set joined [crossings $row_index]
    if {$joined ne ""} {puts "lpf_ota: row $row_index joins the spines of $joined"}
    foreach net $joined {
        set track_y [snap [expr {$track_y + $pitch}]]
        lappend crossing [list $net $track_y]
    }
    lappend extents [list $row_bottom [expr {$track_y + 0.2}] $here]
    set row_y [expr {$track_y + $pitch + 1.2}]
    incr row_index
}

# Vertical reach of each spine, {net side}, from its tracks and crossings
set spine_ys [dict create]
foreach item $tracks {
    lassign $item net side y
    dict lappend spine_ys [list $net $side] $y
}
foreach item $crossing {
    lassign $item net y
    dict lappend spine_ys [list $net -1] $y
    dict lappend spine_ys [list $net 1] $y
}

# Spines, mirrored pairs of vertical wires. A net's left spine sits at the
# offset of its name, its right spine at the offset of its mirror, so each
# name takes the reach of both. Each name, in spine order, takes the place
# nearest the axis that clears every row it passes and every spine placed
# before it that it overlaps, a double pitch from quiet nets.
set reach [dict create]
dict for {key ys} $spine_ys {
    lassign $key net side
    set name [expr {$side < 0 ? $net : [mirror $net]}]
    if {[dict exists $reach $name]} {lappend ys {*}[dict get $reach $name]}
    dict set reach $name [list [expr {[tcl::mathfunc::min {*}$ys] - 0.6}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
}
set spine_place [dict create]
foreach name $nets {
    if {![dict exists $reach $name]} continue
    lassign [dict get $reach $name] y1 y2
    set start 0.0
    foreach extent $extents {
        lassign $extent bottom top half
        if {$bottom < $y2 + 0.5 && $top > $y1 - 0.5} {set start [expr {max($start, $half)}]}
    }
    set start [expr {$start + $spine_gap}]
    set blocked {}
    set candidates [list $start]
    dict for {other x} $spine_place {
        lassign [dict get $reach $other] other_y1 other_y2
        if {$other_y1 > $y2 + 1.0 || $other_y2 < $y1 - 1.0} continue
        set separation $pitch
        if {[lsearch $quiet $name] >= 0 || [lsearch $quiet $other] >= 0} {
            set separation [expr {2 * $pitch}]
        }
        lappend blocked [list $x $separation]
        lappend candidates [expr {$x + $separation}]
    }
    foreach candidate [lsort -real $candidates] {
        if {$candidate < $start} continue
        set free 1
        foreach item $blocked {
            lassign $item x separation
            if {abs($candidate - $x) < $separation - 0.001} {set free 0; break}
        }
        if {$free} break
    }
    dict set spine_place $name [snap $candidate]
}
proc spine_x {net side} {
    global spine_place
    set name [expr {$side < 0 ? $net : [mirror $net]}]
    expr {$side * [dict get $spine_place $name]}
}

# Draw the row tracks out to their spines
foreach item $tracks {
    lassign $item net side y inner
    set x [spine_x $net $side]
    via 4 $x $y
    hwire m5 [expr {$x + $side * 0.2}] $inner $y
}

# Join the two spines of every net that has both
foreach item $crossing {
    lassign $item net y
    set left [spine_x $net -1]
    set right [spine_x $net 1]
    via 4 $left $y
    via 4 $right $y
    hwire m5 [expr {$left - 0.2}] [expr {$right + 0.2}] $y
}

# Draw the spines and label each net once, on its left spine if it has one,
# ports as ports
foreach net $nets {
    set labelled 0
    foreach side {-1 1} {
        if {![dict exists $spine_ys [list $net $side]]} continue
        set ys [dict get $spine_ys [list $net $side]]
        set x [spine_x $net $side]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        vwire m4 $x $y1 $y2
        if {$labelled} continue
        set labelled 1
        box values [snap [expr {$x - 0.1}]]um [snap $y1]um [snap [expr {$x + 0.1}]]um [snap [expr {$y1 + 0.3}]]um
        label $net c m4
        if {[lsearch $ports $net] >= 0} {
            select area label
            port make
            select clear
        }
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
