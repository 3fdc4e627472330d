* Passive RLC prototype, written by model/ladder.tcl
* Rebuild with make ladders (tclsh model/ladder.tcl rlc netlist/lpf_rlc.spice).
* Generated file, do not edit by hand.
*
* Doubly terminated, so out / src is 0.5 at DC.
* Design edge 10 MHz, terminations 1/gm with gm 200 uS.

.subckt lpf_rlc src out ref
rs src n1 5000.0
c1 n1 ref 5.566562141595111e-12
l2 n1 out 9.292775708165382e-5
c2 n1 out 3.760722647610167e-13
c3 out ref 5.566562141595111e-12
rl out ref 5000.0
.ends lpf_rlc
