* Filter THD at 2 MHz
.include $ROOT/benches/filter.inc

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

* Run four periods after settling
tran 0.5n 4u 2u 0.5n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata thd_out.txt vout
.endc
.end
