* Filter THD at 2 MHz
.include $ROOT/benches/filter.inc
.include $ROOT/benches/nodeset.inc

vdd vdd 0 dc {vdd}
vens ens 0 dc {vdd}
vip sip vcm dc 0 ac 0.5 sin(0 0 2meg)
vin sin vcm dc 0 ac 0.5 180 sin(0 0 2meg 0 0 180)

.options method=gear reltol=1e-4 klu
.include $ROOT/benches/trim.inc

.control
* Set the input for 200 mVpp differential at the output
ac lin 1 2meg 2meg
let thd_gain = abs(v(outp) - v(outn))
let thd_amplitude = 0.05 / thd_gain
print thd_gain thd_amplitude
alter @vip[sin] = [ 0 $&thd_amplitude 2meg 0 0 0 ]
alter @vin[sin] = [ 0 $&thd_amplitude 2meg 0 0 180 ]

* Run four periods after 1.5 us of settling
* Steps of 2.5 ns move THD, HD2 and HD3 by under 0.03 dB from steps of 0.5 ns on the worst cold
* mismatch sample. Settling of 1 us moved HD3 by 0.5 dB.
tran 2.5n 3.5u 1.5u 2.5n
linearize v(outp) v(outn) v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(xdut.xcore.nlp) v(xdut.xcore.nln)
let vout = v(outp) - v(outn)
wrdata thd_out.txt vout

* Keep the common mode of n1, nL and n3 for its tone at 4 MHz
set wr_singlescale
let cm1 = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n)) / 2
let cml = (v(xdut.xcore.nlp) + v(xdut.xcore.nln)) / 2
let cm3 = (v(outp) + v(outn)) / 2
wrdata thd_cm.txt cm1 cml cm3
.endc
.end
