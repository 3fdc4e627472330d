* lpf_ota model card at tt_1v20_27C, written by model/characterise.tcl
.subckt lpf_ota inp inn outp outn vcm ibias cmo cmi en vdd vss
.ends lpf_ota
