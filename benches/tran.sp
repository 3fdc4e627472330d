* Filter start-up and two-tone response
.include $ROOT/benches/filter.inc

* Supply ramp of 1 us with en following it
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vens ens 0 dc {vdd} pwl(0 0 1u {vdd})

* Wanted tone at 1 MHz and blocker at 40 MHz, 100 mVpp differential each, from 11 us
vwp swp vcm dc 0 ac 0.5 sin(0 25m 1meg 11u)
vbp sip swp dc 0 sin(0 25m 40meg 11u)
vwn swn vcm dc 0 ac 0.5 180 sin(0 -25m 1meg 11u)
vbn sin swn dc 0 sin(0 -25m 40meg 11u)

.options method=gear reltol=1e-4
.include $ROOT/benches/trim.inc

.control
* Start from zero with the supply ramp
* The deck takes none of the filter's nodesets, because ngspice would start a uic transient
* from them.
* Steps of up to 10 ns read gain and rejection within 0.06 dB, settle_us within 1 ns and
* cm_dev_mv within 0.3 mV of steps of 1 ns at the four corners, in a third of the time.
tran 1n 14u 0 10n uic
linearize v(sip) v(sin) v(outp) v(outn) v(xdut.xcore.n1p) v(xdut.xcore.n1n) v(xdut.xcore.nlp) v(xdut.xcore.nln)
set wr_singlescale
let vin = v(sip) - v(sin)
let vout = v(outp) - v(outn)
wrdata tran_out.txt vin vout
let cm1 = (v(xdut.xcore.n1p) + v(xdut.xcore.n1n)) / 2
let cml = (v(xdut.xcore.nlp) + v(xdut.xcore.nln)) / 2
let cm3 = (v(outp) + v(outn)) / 2
wrdata tran_cm.txt cm1 cml cm3

* Hand the ramp end and tone start to the measurement
* The times go in a plot of their own, because wrdata would print them against the transient's time scale.
unset wr_singlescale
setplot new
compose tran_times values 1u 11u
wrdata tran_times.txt tran_times
.endc
.end
