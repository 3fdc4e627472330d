* Channel filter ladder

.include ../build/netlist/lpf_ota.spice
.include ../build/netlist/lpf_bias.spice
.include ../build/netlist/lpf_cbank_c1.spice
.include ../build/netlist/lpf_cbank_cl.spice
.include ../build/netlist/lpf_cbank_c2.spice

.subckt lpf_core vdd vss inp inn outp outn vcm en t3 t2 t1 t0 cmo1 cmi1 cmol cmil cmo3 cmi3

* Bias and common-mode reference
xbias en vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lpf_bias

* Input transconductor, two unit OTAs into n1
xin1 inp inn n1p n1n vcm ib1 cmo1 cmi1 vdd vdd vss lpf_ota
xin2 inp inn n1p n1n vcm ib2 cmo1 cmi1 vdd vdd vss lpf_ota

* Source termination on n1
xrs n1p n1n n1n n1p vcm ib3 cmo1 cmi1 vdd vdd vss lpf_ota

* Gyrator for L2 between n1 and nL
xl1 nlp nln n1n n1p vcm ib4 cmo1 cmi1 vdd vdd vss lpf_ota
x1l n1p n1n nlp nln vcm ib5 cmol cmil vdd vdd vss lpf_ota

* Gyrator for L2 between nL and n3
x3l outp outn nln nlp vcm ib6 cmol cmil vdd vdd vss lpf_ota
xl3 nlp nln outp outn vcm ib7 cmo3 cmi3 vdd vdd vss lpf_ota

* Load termination on n3
xrl outp outn outn outp vcm ib8 cmo3 cmi3 vdd vdd vss lpf_ota

* Integrating capacitors with their banks
xc1 n1p n1n t3 t2 t1 t0 vdd vss lpf_cbank_c1
xcl nlp nln t3 t2 t1 t0 vdd vss lpf_cbank_cl
xc3 outp outn t3 t2 t1 t0 vdd vss lpf_cbank_c1

* Balance n3 against n1, which carries the two input OTAs (1.76 pF differential) where n3
* carries the 0.5 pF load per wire, so C3 equals C1 at every code
xb3p outp outn cap_cmim w=22.4u l=22.4u m=1
xb3n outn outp cap_cmim w=22.4u l=22.4u m=1

* Floating capacitors of the notch, one per wire
xc2p n1p outp t3 t2 t1 t0 vdd vss lpf_cbank_c2
xc2n n1n outn t3 t2 t1 t0 vdd vss lpf_cbank_c2

* Common-mode load on n1 and n3, 1 pF per wire
* The node loops on n1 and n3 run fastest at code 0000, where the banks add no common-mode
* capacitance, and kept under 45 degrees of margin with the drawn OTA without it.
xgn1p n1p vss cap_cmim w=25.8u l=25.8u m=1
xgn1n n1n vss cap_cmim w=25.8u l=25.8u m=1
xgoutp outp vss cap_cmim w=25.8u l=25.8u m=1
xgoutn outn vss cap_cmim w=25.8u l=25.8u m=1

* Estimated wire loads of the long nets
cw1p n1p vss 20f
cw1n n1n vss 20f
cwlp nlp vss 15f
cwln nln vss 15f
cwop outp vss 20f
cwon outn vss 20f
cwcm vcm vss 30f
cwo1 cmo1 vss 10f
cwol cmol vss 6f
cwo3 cmo3 vss 6f
.ends lpf_core
