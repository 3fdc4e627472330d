# Ladder prototype and error budget

namespace eval ladder {
    variable pi [expr {acos(-1.0)}]

    # Prototype targets
    variable ripple_db 0.5
    variable stop_db 40.0
    variable edge_db [expr {10.0 * log10(2.0)}]

    # Gm-C mapping
    variable gm 200e-6
    variable edge_hz 10e6
    variable midcode_hz 9.5e6

    # Notch window and the widest trimmed edge that the stopband row sees from 25 MHz
    variable notch_low 2.61
    variable notch_high 2.77
    variable trimmed_high_hz 10.3e6

    # Drawn OTA at tt_1v20_27C, differential, from the block bench (cout_ff, cin_ff)
    variable ota_cout 0.882e-12
    variable ota_cin 0.427e-12

    # Banks at tt_1v20_27C from the bank bench, at code 0000 (fixed part and switch drains)
    # and at code 1111, across p and n of one cell
    variable bank_c1 {0.0228e-12 2.495e-12}
    variable bank_cl {0.204e-12 2.532e-12}
    variable bank_c2 {0.697e-12 1.072e-12}

    # Code that the trim finds at tt_1v20_27C
    variable tt_code 6
}

# Complex helpers on {re im} pairs
proc ladder::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc ladder::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc ladder::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ladder::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ladder::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Solve a complex 3x3 system by Cramer's rule
proc ladder::det3 {m} {
    lassign $m r0 r1 r2
    set t1 [cmul [lindex $r0 0] [csub [cmul [lindex $r1 1] [lindex $r2 2]] [cmul [lindex $r1 2] [lindex $r2 1]]]]
    set t2 [cmul [lindex $r0 1] [csub [cmul [lindex $r1 0] [lindex $r2 2]] [cmul [lindex $r1 2] [lindex $r2 0]]]]
    set t3 [cmul [lindex $r0 2] [csub [cmul [lindex $r1 0] [lindex $r2 1]] [cmul [lindex $r1 1] [lindex $r2 0]]]]
    cadd [csub $t1 $t2] $t3
}

# Transmission 2*V3/Vin of the doubly terminated ladder with unit terminations
proc ladder::rlc_gain {c1 l2 c2 c3 w} {
    set y1 [list 1.0 [expr {$w * $c1}]]
    set y3 [list 1.0 [expr {$w * $c3}]]
    set ys [list 0.0 [expr {$w * $c2 - 1.0 / ($w * $l2)}]]
    set den [cadd [cmul $y1 $y3] [cmul $ys [cadd $y1 $y3]]]
    expr {2.0 * [cabs [cdiv $ys $den]]}
}

proc ladder::loss_db {values w} {
    lassign $values c1 l2 c2
    expr {-20.0 * log10([rlc_gain $c1 $l2 $c2 $c1 $w])}
}

# Golden-section search for the largest (sign 1) or smallest (sign -1) loss in a band
proc ladder::extreme {values low high sign} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    for {set step 0} {$step < 80} {incr step} {
        set x1 [expr {$b - $ratio * ($b - $a)}]
        set x2 [expr {$a + $ratio * ($b - $a)}]
        if {$sign * [loss_db $values $x1] > $sign * [loss_db $values $x2]} {
            set b $x2
        } else {
            set a $x1
        }
    }
    set w [expr {($a + $b) / 2.0}]
    list $w [loss_db $values $w]
}

# Passband ripple, stopband floor and edge loss of a candidate ladder
proc ladder::figures {values} {
    lassign $values c1 l2 c2
    set notch [expr {1.0 / sqrt($l2 * $c2)}]
    set peak [lindex [extreme $values 0.3 1.0 -1] 0]
    set ripple [lindex [extreme $values 0.05 $peak 1] 1]
    set floor [lindex [extreme $values [expr {$notch * 1.0001}] [expr {$notch * 20.0}] -1] 1]
    list $ripple $floor [loss_db $values 1.0]
}

# Solve for C1 = C3, L2 and C2 by Newton's method on ripple, stopband floor and edge
proc ladder::prototype {} {
    variable ripple_db
    variable stop_db
    variable edge_db
    set values {1.7 1.2 0.12}
    set goal [list $ripple_db $stop_db $edge_db]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set now [figures $values]
        set error [lmap f $now g $goal {expr {$f - $g}}]
        if {[tcl::mathfunc::max {*}[lmap e $error {expr {abs($e)}}]] < 1e-9} {
            return $values
        }

        # Build the Jacobian by finite differences
        set jacobian {}
        foreach i {0 1 2} {
            set moved $values
            set h [expr {1e-6 * [lindex $values $i]}]
            lset moved $i [expr {[lindex $values $i] + $h}]
            lappend jacobian [lmap f [figures $moved] f0 $now {expr {($f - $f0) / $h}}]
        }
        set step [solve_real [transpose $jacobian] $error]
        set values [lmap v $values s $step {expr {$v - $s}}]
    }
    error "ladder prototype did not converge"
}

# Prototype for another stopband floor, the ripple and edge unchanged
proc ladder::prototype_for {floor_db} {
    variable stop_db
    set kept $stop_db
    set stop_db $floor_db
    try {
        return [prototype]
    } finally {
        set stop_db $kept
    }
}

proc ladder::transpose {m} {
    set t {}
    foreach j {0 1 2} {
        lappend t [lmap row $m {lindex $row $j}]
    }
    return $t
}

# Solve a real 3x3 system with the complex determinant
proc ladder::solve_real {m b} {
    set cm [lmap row $m {lmap x $row {list $x 0.0}}]
    set d [lindex [det3 $cm] 0]
    set x {}
    foreach j {0 1 2} {
        set mj $cm
        foreach i {0 1 2} {
            lset mj $i $j [list [lindex $b $i] 0.0]
        }
        lappend x [expr {[lindex [det3 $mj] 0] / $d}]
    }
    return $x
}

# Leap-frog Gm-C response, normalised to a 1 rad/s edge and unit Gm.
# scales: Gm of rs in 1L L1 L3 3L rl; phase: excess phase of every OTA at the edge in degrees;
# extra: added capacitance on n1 nL n3; leak: output conductance on n1 nL n3
proc ladder::gmc_gain {proto scales phase extra leak w} {
    variable pi
    lassign $proto c1 l2 c2
    set phi [expr {$phase * $pi / 180.0 * $w}]
    lassign [lmap k $scales {list [expr {$k * cos($phi)}] [expr {-$k * sin($phi)}]}] grs gin g1l gl1 gl3 g3l grl
    lassign $extra p1 pl p3
    lassign $leak o1 ol o3
    set s [list 0.0 $w]
    set y11 [cadd [cadd $grs [list $o1 0.0]] [cmul $s [list [expr {$c1 + $c2 + $p1}] 0.0]]]
    set y13 [cmul $s [list [expr {-$c2}] 0.0]]
    set yll [cadd [list $ol 0.0] [cmul $s [list [expr {$l2 + $pl}] 0.0]]]
    set y33 [cadd [cadd $grl [list $o3 0.0]] [cmul $s [list [expr {$c1 + $c2 + $p3}] 0.0]]]
    set m [list \
        [list $y11 $gl1 $y13] \
        [list [csub {0 0} $g1l] $yll $g3l] \
        [list $y13 [csub {0 0} $gl3] $y33]]
    set rhs [list $gin {0 0} {0 0}]
    set m3 $m
    foreach i {0 1 2} {
        lset m3 $i 2 [lindex $rhs $i]
    }
    cabs [cdiv [det3 $m3] [det3 $m]]
}

# Edge, passband ripple to 0.8 and stopband floor from 2.5 to 20 of a Gm-C variant
proc ladder::gmc_figures {proto scales phase extra leak} {
    set low [gmc_gain $proto $scales $phase $extra $leak 0.01]
    set top -1e9
    set bottom 1e9
    for {set i 0} {$i <= 400} {incr i} {
        set w [expr {0.01 + 0.79 * $i / 400.0}]
        set g [expr {20.0 * log10([gmc_gain $proto $scales $phase $extra $leak $w] / $low)}]
        set top [expr {max($top, $g)}]
        set bottom [expr {min($bottom, $g)}]
    }
    set stop -1e9
    for {set i 0} {$i <= 800} {incr i} {
        set w [expr {2.5 * pow(8.0, $i / 800.0)}]
        set stop [expr {max($stop, 20.0 * log10([gmc_gain $proto $scales $phase $extra $leak $w] / $low))}]
    }

    # Find the -3 dB edge by bisection
    set a 0.5
    set b 1.5
    variable edge_db
    set target [expr {$low * pow(10.0, -$edge_db / 20.0)}]
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {($a + $b) / 2.0}]
        if {[gmc_gain $proto $scales $phase $extra $leak $m] > $target} { set a $m } else { set b $m }
    }
    set edge [expr {($a + $b) / 2.0}]

    # Find the notch by a golden-section search
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a 2.0
    set b 3.5
    for {set i 0} {$i < 60} {incr i} {
        set x1 [expr {$b - $ratio * ($b - $a)}]
        set x2 [expr {$a + $ratio * ($b - $a)}]
        if {[gmc_gain $proto $scales $phase $extra $leak $x1] < [gmc_gain $proto $scales $phase $extra $leak $x2]} {
            set b $x2
        } else {
            set a $x1
        }
    }
    list $edge [expr {$top - $bottom}] [expr {-$stop}] [expr {($a + $b) / 2.0}]
}


proc ladder::ideal_scales {} { list 1.0 2.0 1.0 1.0 1.0 1.0 1.0 }

# Frequency where the loss first passes a level, by bisection between two points
proc ladder::crossing {values level low high} {
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {($low + $high) / 2.0}]
        if {[loss_db $values $m] < $level} { set low $m } else { set high $m }
    }
    expr {($low + $high) / 2.0}
}

# Capacitance in farads of a normalised element at an edge frequency
proc ladder::farads {x edge} {
    variable gm
    variable pi
    expr {$x * $gm / (2.0 * $pi * $edge)}
}

# Budget rows: name, Gm scales, excess phase, added capacitance, output conductance
proc ladder::budget_cases {proto} {
    set ideal [ideal_scales]
    set rows {}
    lappend rows [list "ideal Gm-C" $ideal 0 {0 0 0} {0 0 0}]
    lappend rows [list "every Gm +4 %" [lmap k $ideal {expr {$k * 1.04}}] 0 {0 0 0} {0 0 0}]

    # Take the worst single-OTA Gm error of 1 % in either direction
    set names {rs in 1L L1 L3 3L rl}
    foreach i {0 1 2 3 4 5 6} {
        foreach sign {1 -1} {
            set scales $ideal
            lset scales $i [expr {[lindex $ideal $i] * (1.0 + 0.01 * $sign)}]
            set label [format "OTA %s Gm %+d %%" [lindex $names $i] $sign]
            lappend rows [list $label $scales 0 {0 0 0} {0 0 0}]
        }
    }

    # Add 1.5 % parasitic capacitance on each node, then on all of them
    lassign $proto c1 l2 c2
    foreach i {0 1 2} name {n1 nL n3} base [list [expr {$c1 + $c2}] $l2 [expr {$c1 + $c2}]] {
        set extra {0 0 0}
        lset extra $i [expr {0.015 * $base}]
        lappend rows [list "parasitic +1.5 % on $name" $ideal 0 $extra {0 0 0}]
    }
    lappend rows [list "parasitic +1.5 % on every node" $ideal 0 \
        [list [expr {0.015 * ($c1 + $c2)}] [expr {0.015 * $l2}] [expr {0.015 * ($c1 + $c2)}]] {0 0 0}]

    # Load every OTA output with Gm/A
    foreach gain {50 100 200} {
        set leak [list [expr {4.0 / $gain}] [expr {2.0 / $gain}] [expr {2.0 / $gain}]]
        lappend rows [list "Gm Rout = $gain" $ideal 0 {0 0 0} $leak]
    }

    # Excess phase of every OTA at the edge
    foreach phase {-0.6 0.7 1.5} {
        lappend rows [list [format "excess phase %+.1f deg" $phase] $ideal $phase {0 0 0} {0 0 0}]
    }

    # Net phase error of the budget: A = 100 with its compensating excess phase
    lappend rows [list "Gm Rout = 100, excess phase +0.57 deg" $ideal 0.573 {0 0 0} {0.04 0.02 0.02}]
    return $rows
}

# Ladder with C2 scaled alone so that the notch sits at a ratio to the -3 dB edge.
# Returns the scale, the ripple, the loss at 25 MHz for the widest trimmed edge, the
# rebound floor above the notch and the attenuation from 25 MHz (the lesser of the two).
proc ladder::placement {proto ratio} {
    variable edge_db
    variable trimmed_high_hz
    lassign $proto c1 l2 c2
    set scale 1.0
    for {set i 0} {$i < 60} {incr i} {
        set values [list $c1 $l2 [expr {$c2 * $scale}]]
        set edge [crossing $values $edge_db 0.5 1.5]
        set notch [expr {1.0 / sqrt($l2 * $c2 * $scale)}]
        set scale [expr {$scale * pow($notch / $edge / $ratio, 2)}]
    }
    set values [list $c1 $l2 [expr {$c2 * $scale}]]
    set edge [crossing $values $edge_db 0.5 1.5]
    lassign [figures $values] ripple floor
    set loss [loss_db $values [expr {$edge * 25e6 / $trimmed_high_hz}]]
    list $scale $ripple $loss $floor [expr {min($loss, $floor)}]
}

# Kit MIM capacitor of a square side in um, typical: 1.5 fF/um2 and 0.04 fF/um of edge
proc ladder::mim {side} {
    expr {(1.5 * $side * $side + 0.16 * $side) * 1e-15}
}

# Differential capacitance of each node as built, by part, at code 0000, and the bank step.
# A capacitor from each wire to vss counts half, one across the node counts whole, and
# C2 counts half of the capacitance of each wire's bank.
proc ladder::nodes {} {
    variable ota_cout
    variable ota_cin
    variable bank_c1
    variable bank_cl
    variable bank_c2
    set common [expr {[mim 25.8] / 2.0}]
    set balance [expr {2.0 * [mim 22.4]}]
    set load [expr {[mim 18.2] / 2.0}]
    lassign $bank_c1 c1_zero c1_full
    lassign $bank_cl cl_zero cl_full
    lassign $bank_c2 c2_zero c2_full
    dict create \
        C1 [dict create outputs [expr {4 * $ota_cout}] inputs [expr {2 * $ota_cin}] common $common \
            balance 0.0 load 0.0 bank $c1_zero wires 10e-15 step [expr {($c1_full - $c1_zero) / 15.0}]] \
        CL [dict create outputs [expr {2 * $ota_cout}] inputs [expr {2 * $ota_cin}] common 0.0 \
            balance 0.0 load 0.0 bank $cl_zero wires 7.5e-15 step [expr {($cl_full - $cl_zero) / 15.0}]] \
        C3 [dict create outputs [expr {2 * $ota_cout}] inputs [expr {2 * $ota_cin}] common $common \
            balance $balance load $load bank $c1_zero wires 10e-15 step [expr {($c1_full - $c1_zero) / 15.0}]] \
        C2 [dict create outputs 0.0 inputs 0.0 common 0.0 balance 0.0 load 0.0 \
            bank [expr {$c2_zero / 2.0}] wires 0.0 step [expr {($c2_full - $c2_zero) / 30.0}]]
}

# Node capacitance at a code, with C1 and C3 less the C2 that the node also carries
proc ladder::node_total {parts code} {
    set total [expr {$code * [dict get $parts step]}]
    foreach part {outputs inputs common balance load bank wires} {
        set total [expr {$total + [dict get $parts $part]}]
    }
    return $total
}

# Write the reStructuredText report
proc ladder::report {channel} {
    variable gm
    variable edge_hz
    variable midcode_hz
    set proto [prototype]
    lassign $proto c1 l2 c2
    set notch [expr {1.0 / sqrt($l2 * $c2)}]
    set passband [crossing $proto 0.5000001 0.7 0.99]
    set stopband [crossing $proto 40.0 1.5 $notch]

    puts $channel "Ladder prototype and error budget"
    puts $channel "================================="
    puts $channel ""
    puts $channel ".. Generated by model/ladder.tcl (make budget). Do not edit by hand."
    puts $channel ""
    puts $channel "The prototype is the third-order elliptic ladder with 0.5 dB ripple and 40 dB stopband,"
    puts $channel "unit terminations, and its -3 dB edge at 1 rad/s. The script solves the element values"
    puts $channel "by Newton's method on the ripple, the stopband floor and the edge loss."
    puts $channel ""
    puts $channel "Prototype"
    puts $channel "---------"
    puts $channel ""
    puts $channel "=========================== ========== ================================"
    puts $channel "Element                     Normalised At a 10 MHz edge, Gm = 200 uS"
    puts $channel "=========================== ========== ================================"
    puts $channel [format "%-27s %-10.4f %.3f pF differential" "C1 = C3 (shunt)" $c1 [expr {[farads $c1 $edge_hz] * 1e12}]]
    puts $channel [format "%-27s %-10.4f %.3f pF differential (CL)" "L2 (series)" $l2 [expr {[farads $l2 $edge_hz] * 1e12}]]
    puts $channel [format "%-27s %-10.4f %.3f pF differential" "C2 (across L2)" $c2 [expr {[farads $c2 $edge_hz] * 1e12}]]
    puts $channel [format "%-27s %-10.4f %.2f MHz" "Notch" $notch [expr {$notch * $edge_hz / 1e6}]]
    puts $channel [format "%-27s %-10.4f %.2f MHz" "0.5 dB passband edge" $passband [expr {$passband * $edge_hz / 1e6}]]
    puts $channel [format "%-27s %-10.4f %.2f MHz" "40 dB stopband edge" $stopband [expr {$stopband * $edge_hz / 1e6}]]
    puts $channel "=========================== ========== ================================"
    puts $channel ""
    puts $channel "Capacitors at the mid-code edge"
    puts $channel "-------------------------------"
    puts $channel ""
    puts $channel [format "The mid-code edge is placed at %.1f MHz. Every capacitor follows C(code) = C(8) (0.68 + 0.04 code)," [expr {$midcode_hz / 1e6}]]
    puts $channel "so a step is 4 % of C(8). A grounded capacitor on each wire counts half as a differential one,"
    puts $channel "and each wire of C2 carries twice its differential value."
    puts $channel ""
    puts $channel "====== ============== =============== ================= ======================="
    puts $channel "Node   C(8) diff (pF) C(0) diff (pF)  LSB per wire (fF) Realisation"
    puts $channel "====== ============== =============== ================= ======================="
    foreach name {C1 CL C2} x [list $c1 $l2 $c2] how {"bank grounded" "bank grounded" "series pairs, per wire"} {
        set c8 [expr {[farads $x $midcode_hz] * 1e12}]
        set lsb [expr {$c8 * 0.04 * 2.0 * 1e3}]
        puts $channel [format "%-6s %-14.3f %-15.3f %-17.1f %s" $name $c8 [expr {0.68 * $c8}] $lsb $how]
    }
    puts $channel "====== ============== =============== ================= ======================="
    puts $channel ""
    report_nodes $channel $proto
    report_placement $channel $proto
    puts $channel "Error budget"
    puts $channel "------------"
    puts $channel ""
    puts $channel "Each row perturbs the ideal leap-frog Gm-C ladder (unit Gm, the input OTA pair at twice that)."
    puts $channel "The edge is the -3 dB point, ripple the spread of the gain from 0.01 to 0.8 of the design edge"
    puts $channel "(100 kHz to 8 MHz), the stopband the least attenuation from 2.5 to 20 (25 MHz to 200 MHz),"
    puts $channel "and the notch the deepest point, all scaled to a 10 MHz design edge. Every figure here"
    puts $channel "comes from this script's model of the ladder, not from transistor simulation."
    puts $channel ""
    puts $channel "======================================== ========= =========== ============= ==========="
    puts $channel "Case                                     Edge (%)  Ripple (dB) Stopband (dB) Notch (MHz)"
    puts $channel "======================================== ========= =========== ============= ==========="
    foreach row [budget_cases $proto] {
        lassign $row label scales phase extra leak
        lassign [gmc_figures $proto $scales $phase $extra $leak] edge ripple stop notch
        puts $channel [format "%-40s %+-9.2f %-11.3f %-13.2f %.2f" $label [expr {($edge - 1.0) * 100.0}] $ripple $stop [expr {$notch * $edge_hz / 1e6}]]
    }
    puts $channel "======================================== ========= =========== ============= ==========="
}

# Node capacitance as built against the prototype's ratios
proc ladder::report_nodes {channel proto} {
    variable midcode_hz
    variable tt_code
    lassign $proto c1 l2 c2
    set nodes [nodes]
    set plan [dict create C1 $c1 CL $l2 C3 $c1 C2 $c2]
    set cl_now [node_total [dict get $nodes CL] $tt_code]
    set code [format %04b $tt_code]
    puts $channel "Node capacitance as built"
    puts $channel "-------------------------"
    puts $channel ""
    puts $channel "Each node carries the drawn OTAs' output and input capacitance, the common-mode capacitors of"
    puts $channel "n1 and n3 (1 pF per wire), on n3 the balance pair and the 0.5 pF load per wire, and its bank,"
    puts $channel "whose value at code 0000 holds the fixed part and the drains of the off switches. The OTA"
    puts $channel "figures come from the block bench and the banks from the bank bench, both at tt_1v20_27C on"
    puts $channel "the drawn OTA and the bank schematics, and the other capacitors from the kit's typical MIM."
    puts $channel "Values are differential in pF. C1 and C3 leave out C2, which the table counts on its own."
    puts $channel ""
    puts $channel "====== ======= ====== =========== ======== ====== ========== ====== ====== ========= ============="
    puts $channel "Node   Outputs Inputs Common mode Balance, Bank   Total 0000 Plan   Step   At [format %-6s $code] Against CL"
    puts $channel "                                  load     0000              C(0)                    and prototype"
    puts $channel "====== ======= ====== =========== ======== ====== ========== ====== ====== ========= ============="
    foreach name {C1 CL C3 C2} {
        set parts [dict get $nodes $name]
        set zero [node_total $parts 0]
        set now [node_total $parts $tt_code]
        set planned [expr {0.68 * [farads [dict get $plan $name] $midcode_hz]}]
        set error [expr {100.0 * (($now / $cl_now) / ([dict get $plan $name] / $l2) - 1.0)}]
        puts $channel [format "%-6s %-7.3f %-6.3f %-11.3f %-8.3f %-6.3f %-10.3f %-6.3f %-6.4f %-9.3f %+.1f %%" $name \
            [expr {[dict get $parts outputs] * 1e12}] [expr {[dict get $parts inputs] * 1e12}] \
            [expr {[dict get $parts common] * 1e12}] \
            [expr {([dict get $parts balance] + [dict get $parts load]) * 1e12}] \
            [expr {[dict get $parts bank] * 1e12}] [expr {$zero * 1e12}] [expr {$planned * 1e12}] \
            [expr {[dict get $parts step] * 1e12}] [expr {$now * 1e12}] $error]
    }
    puts $channel "====== ======= ====== =========== ======== ====== ========== ====== ====== ========= ============="
    puts $channel ""
    set over [expr {100.0 * ([node_total [dict get $nodes C1] 0] / (0.68 * [farads $c1 $midcode_hz]) - 1.0)}]
    puts $channel [format "At code 0000 the OTAs and common-mode capacitors alone take C1 and C3 %.0f %% over C(0) of the plan," $over]
    puts $channel "so the ratios cannot hold at every code, and the fixed parts set them at the code that the trim"
    puts $channel "finds at tt_1v20_27C. C1 has no fixed part, and the n3 balance pair brings C3 to C1 against the"
    puts $channel "two input OTAs on n1. CL's fixed part is as small as the trim range allows: a larger CL would"
    puts $channel "bring C1 and C3 nearer their ratio to it, but it lowers the edge at code 0000, which must reach"
    puts $channel "9.5 MHz at ss_1v08_105C_wcs, where the untrimmed edge is lowest. The C1 and C3 step is smaller"
    puts $channel "than the plan's, so that code 1000 sits nearer code 0000 and the mid-code edge stays above 7 MHz"
    puts $channel "there. C2 holds no OTA capacitance, so its fixed part carries its whole floor, and it is sized"
    puts $channel "against CL for the notch's place, which the OTAs' excess phase also moves. The transistor"
    puts $channel "ladder places the notch at 2.64 to 2.74 times the trimmed edge over the four corners (ac bench"
    puts $channel "on the drawn OTA, revision 056d116)."
    puts $channel ""
}

# Attenuation from 25 MHz against the notch's place, in the ideal ladder
proc ladder::report_placement {channel proto} {
    variable notch_low
    variable notch_high
    variable trimmed_high_hz
    variable stop_db
    puts $channel "Notch placement"
    puts $channel "---------------"
    puts $channel ""
    puts $channel [format "C2 alone is scaled to put the notch at each ratio to the -3 dB edge. The loss at 25 MHz is taken for"]
    puts $channel [format "a trimmed edge of %.1f MHz, the widest that the trim leaves, and the attenuation from 25 MHz is the" [expr {$trimmed_high_hz / 1e6}]]
    puts $channel "lesser of that loss and the rebound floor above the notch."
    puts $channel ""
    puts $channel "============ ======== =========== ================ ============= ================="
    puts $channel "Notch / edge C2 (%)   Ripple (dB) 25 MHz loss (dB) Rebound (dB)  From 25 MHz (dB)"
    puts $channel "============ ======== =========== ================ ============= ================="
    set ratios {}
    for {set ratio $notch_low} {$ratio < $notch_high + 1e-9} {set ratio [expr {$ratio + 0.04}]} {
        lappend ratios $ratio
    }

    # Find where the loss at 25 MHz meets the rebound by bisection
    set low $notch_high
    set high 3.2
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        lassign [placement $proto $middle] scale ripple loss floor
        if {$loss > $floor} { set low $middle } else { set high $middle }
    }
    set best [expr {($low + $high) / 2.0}]
    lappend ratios $best
    foreach ratio $ratios {
        lassign [placement $proto $ratio] scale ripple loss floor attenuation
        puts $channel [format "%-12.3f %+-8.1f %-11.3f %-16.2f %-13.2f %.2f" $ratio [expr {100.0 * ($scale - 1.0)}] $ripple $loss $floor $attenuation]
    }
    puts $channel "============ ======== =========== ================ ============= ================="
    puts $channel ""
    set top [lindex [placement $proto $notch_high] 4]
    set best_attenuation [lindex [placement $proto $best] 4]
    set goal [expr {$stop_db + 2.0}]
    set wide [prototype_for $goal]
    lassign $wide w1 w2 w3
    set wide_edge [crossing $wide $ladder::edge_db 0.5 1.5]
    set wide_notch [expr {1.0 / sqrt($w2 * $w3) / $wide_edge}]
    set wide_loss [loss_db $wide [expr {$wide_edge * 25e6 / $trimmed_high_hz}]]
    puts $channel [format "Inside the window the rebound sets the attenuation from 25 MHz, and it rises with the notch's place"]
    puts $channel [format "to %.2f dB at %.2f. The loss at 25 MHz meets the rebound at %.3f, just outside, with %.2f dB." $top $notch_high $best $best_attenuation]
    puts $channel [format "A prototype with a %.0f dB floor places its notch at %.3f times the edge, where 25 MHz is only" $goal $wide_notch]
    puts $channel [format "%.2f dB down. %.0f dB from 25 MHz is therefore out of reach in the window, by %.2f dB at its top in" $wide_loss $goal [expr {$goal - $top}]]
    puts $channel "the ideal ladder, and the notch is placed as high in the window as the spread over the corners allows."
    puts $channel ""
}

# Element values at the design edge, unrounded: prototype in ohms, farads and henries,
# Gm-C capacitors per wire in farads
proc ladder::elements {proto} {
    variable gm
    variable edge_hz
    variable pi
    lassign $proto c1 l2 c2
    set w [expr {2.0 * $pi * $edge_hz}]
    dict create \
        r [expr {1.0 / $gm}] \
        c1 [farads $c1 $edge_hz] \
        l2 [expr {$l2 / ($gm * $w)}] \
        c2 [farads $c2 $edge_hz] \
        c1_wire [expr {2.0 * [farads $c1 $edge_hz]}] \
        cl_wire [expr {2.0 * [farads $l2 $edge_hz]}] \
        c2_wire [expr {2.0 * [farads $c2 $edge_hz]}]
}

proc ladder::netlist_head {channel title name} {
    puts $channel "* $title, written by model/ladder.tcl"
    puts $channel "* Rebuild with make ladders (tclsh model/ladder.tcl $name netlist/lpf_$name.spice)."
    puts $channel "* Generated file, do not edit by hand."
}

# Write the ideal Gm-C ladder: lpf_core's topology with exact model OTAs and plain capacitors
proc ladder::write_ideal {channel} {
    variable gm
    variable edge_hz
    set values [elements [prototype]]
    netlist_head $channel "Ideal Gm-C ladder" ideal
    puts $channel "*"
    puts $channel "* Each OTA drives gm times the differential input into each output wire, so a"
    puts $channel "* differential node sees Gm = gm, and a capacitor on each wire counts half."
    puts $channel "* The input pair at 2 gm takes out the 6.02 dB loss of the doubly terminated"
    puts $channel "* prototype, so v(outp, outn) / v(inp, inn) is twice lpf_rlc's out / src."
    puts $channel [format "* Design edge %g MHz, gm %g uS." [expr {$edge_hz / 1e6}] [expr {$gm * 1e6}]]
    puts $channel ""
    puts $channel ".subckt lpf_ideal inp inn outp outn vcm vdd vss"
    puts $channel ""
    puts $channel "* Input transconductor, two unit OTAs into n1"
    puts $channel "nin1 inp inn n1p n1n vcm ib1 cm1 cm1 vdd vss lpf_ideal_ota"
    puts $channel "nin2 inp inn n1p n1n vcm ib2 cm1 cm1 vdd vss lpf_ideal_ota"
    puts $channel ""
    puts $channel "* Source termination on n1"
    puts $channel "nrs n1p n1n n1n n1p vcm ib3 cm1 cm1 vdd vss lpf_ideal_ota"
    puts $channel ""
    puts $channel "* Gyrators for L2"
    puts $channel "nl1 nlp nln n1n n1p vcm ib4 cm1 cm1 vdd vss lpf_ideal_ota"
    puts $channel "n1l n1p n1n nlp nln vcm ib5 cml cml vdd vss lpf_ideal_ota"
    puts $channel "n3l outp outn nln nlp vcm ib6 cml cml vdd vss lpf_ideal_ota"
    puts $channel "nl3 nlp nln outp outn vcm ib7 cm3 cm3 vdd vss lpf_ideal_ota"
    puts $channel ""
    puts $channel "* Load termination on n3"
    puts $channel "nrl outp outn outn outp vcm ib8 cm3 cm3 vdd vss lpf_ideal_ota"
    puts $channel ""
    puts $channel "* Integrating capacitors, twice the differential value on each wire"
    foreach {name plus minus key} {c1 n1p n1n c1_wire cl nlp nln cl_wire c3 outp outn c1_wire} {
        puts $channel "${name}p $plus vss [dict get $values $key]"
        puts $channel "${name}n $minus vss [dict get $values $key]"
    }
    puts $channel ""
    puts $channel "* Notch capacitors, one per wire"
    puts $channel "c2p n1p outp [dict get $values c2_wire]"
    puts $channel "c2n n1n outn [dict get $values c2_wire]"
    puts $channel ""
    puts $channel ".model lpf_ideal_ota lpf_ota_va gm=[expr {double($gm)}] go=0 co=0 ci=0 cf=0 c3=0 tp=0 tz=0"
    puts $channel ".ends lpf_ideal"
}

# Write the doubly terminated RLC prototype with 1/gm terminations
proc ladder::write_rlc {channel} {
    variable gm
    variable edge_hz
    set values [elements [prototype]]
    netlist_head $channel "Passive RLC prototype" rlc
    puts $channel "*"
    puts $channel "* Doubly terminated, so out / src is 0.5 at DC."
    puts $channel [format "* Design edge %g MHz, terminations 1/gm with gm %g uS." [expr {$edge_hz / 1e6}] [expr {$gm * 1e6}]]
    puts $channel ""
    puts $channel ".subckt lpf_rlc src out ref"
    puts $channel "rs src n1 [dict get $values r]"
    puts $channel "c1 n1 ref [dict get $values c1]"
    puts $channel "l2 n1 out [dict get $values l2]"
    puts $channel "c2 n1 out [dict get $values c2]"
    puts $channel "c3 out ref [dict get $values c1]"
    puts $channel "rl out ref [dict get $values r]"
    puts $channel ".ends lpf_rlc"
}

# Budget to stdout or a file; a netlist (ideal or rlc) to a file
if {[info exists argv0] && [file tail $argv0] eq "ladder.tcl"} {
    switch [llength $argv] {
        0 {
            ladder::report stdout
        }
        1 {
            set channel [open [lindex $argv 0] w]
            ladder::report $channel
            close $channel
            puts "ladder: wrote [lindex $argv 0]"
        }
        2 {
            lassign $argv what path
            if {$what ni {ideal rlc}} {
                puts stderr "ladder: unknown netlist $what, expected ideal or rlc"
                exit 1
            }
            set channel [open $path w]
            ladder::write_$what $channel
            close $channel
            puts "ladder: wrote $path"
        }
        default {
            puts stderr "usage: tclsh model/ladder.tcl ?budget.rst? | ideal|rlc FILE"
            exit 1
        }
    }
}
