* Filter AC response
.include $ROOT/benches/filter.inc
.include $ROOT/benches/nodeset.inc

vdd vdd 0 dc {vdd}
vens ens 0 dc {vdd}
vip sip vcm dc 0 ac 0.5
vin sin vcm dc 0 ac 0.5 180

* Solve with KLU, which reads the same figures in about three quarters of the time
.options klu
.include $ROOT/benches/trim.inc

.control
* Sweep at the trimmed code
ac dec 50 100k 210meg
let vout = v(outp) - v(outn)
wrdata ac_trim.txt vout

* Resolve the notch on a fine linear sweep, 0.12 MHz steps where it can lie
ac lin 101 22meg 34meg
let vout = v(outp) - v(outn)
wrdata ac_notch.txt vout

* Sweep at mid-code 1000
alter vt3 dc = $vhigh
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
ac dec 50 100k 210meg
let vout = v(outp) - v(outn)
wrdata ac_mid.txt vout

* Ends of the trim range on the search's coarse sweep, codes 0000 and 1111
alter vt3 dc = 0
ac lin 60 100k 20meg
let vout = v(outp) - v(outn)
wrdata ac_code0.txt vout

alter vt3 dc = $vhigh
alter vt2 dc = $vhigh
alter vt1 dc = $vhigh
alter vt0 dc = $vhigh
ac lin 60 100k 20meg
let vout = v(outp) - v(outn)
wrdata ac_code15.txt vout
.endc
.end
