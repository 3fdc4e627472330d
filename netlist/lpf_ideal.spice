* Ideal Gm-C ladder, written by model/ladder.tcl
* Rebuild with make ladders (tclsh model/ladder.tcl ideal netlist/lpf_ideal.spice).
* Generated file, do not edit by hand.
*
* Each OTA drives gm times the differential input into each output wire, so a
* differential node sees Gm = gm, and a capacitor on each wire counts half.
* The input pair at 2 gm takes out the 6.02 dB loss of the doubly terminated
* prototype, so v(outp, outn) / v(inp, inn) is twice lpf_rlc's out / src.
* Design edge 10 MHz, gm 200 uS.

.subckt lpf_ideal inp inn outp outn vcm vdd vss

* Input transconductor, two unit OTAs into n1
nin1 inp inn n1p n1n vcm ib1 cm1 cm1 vdd vss lpf_ideal_ota
nin2 inp inn n1p n1n vcm ib2 cm1 cm1 vdd vss lpf_ideal_ota

* Source termination on n1
nrs n1p n1n n1n n1p vcm ib3 cm1 cm1 vdd vss lpf_ideal_ota

* Gyrators for L2
nl1 nlp nln n1n n1p vcm ib4 cm1 cm1 vdd vss lpf_ideal_ota
n1l n1p n1n nlp nln vcm ib5 cml cml vdd vss lpf_ideal_ota
n3l outp outn nln nlp vcm ib6 cml cml vdd vss lpf_ideal_ota
nl3 nlp nln outp outn vcm ib7 cm3 cm3 vdd vss lpf_ideal_ota

* Load termination on n3
nrl outp outn outn outp vcm ib8 cm3 cm3 vdd vss lpf_ideal_ota

* Integrating capacitors, twice the differential value on each wire
c1p n1p vss 1.1133124283190222e-11
c1n n1n vss 1.1133124283190222e-11
clp nlp vss 7.434220566532307e-12
cln nln vss 7.434220566532307e-12
c3p outp vss 1.1133124283190222e-11
c3n outn vss 1.1133124283190222e-11

* Notch capacitors, one per wire
c2p n1p outp 7.521445295220334e-13
c2n n1n outn 7.521445295220334e-13

.model lpf_ideal_ota lpf_ota_va gm=0.0002 go=0 co=0 ci=0 cf=0 c3=0 tp=0 tz=0
.ends lpf_ideal
