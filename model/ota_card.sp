lpf_ota reverse admittance and flicker noise
.include build/netlist/lpf_ota.spice
.include build/netlist/lpf_bias.spice

.options method=gear reltol=1e-4

* supplies and the bias cell, en high through 1 kOhm
vss vss 0 0
vdd vdd 0 {vdd}
vens ens 0 dc {vdd}
xren ens en vss rppd w=1u l=3.62u m=1 b=0
xbias en vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lpf_bias
btk tk 0 v=temper

* Copy of vcm for the holds, as in the block bench
evcm vcmo 0 vcm 0 1

* Outputs driven, inputs held at vcm through ammeters
vrp rip vcmo 0
vrn rin vcmo 0
vyp yop vcmo dc 0 ac 0.5
vyn yon vcmo dc 0 ac -0.5
xr rip rin yop yon vcm ib1 cmr cmr vdd vdd vss lpf_ota
hn1 no1 0 vyp 0.5
hn2 no2 no1 vyn -0.5

* Park the other bias outputs on a common sink
vpark ibx vss 0
rp2 ib2 ibx 1k
rp3 ib3 ibx 1k
rp4 ib4 ibx 1k
rp5 ib5 ibx 1k
rp6 ib6 ibx 1k
rp7 ib7 ibx 1k
rp8 ib8 ibx 1k

.control
op
let tkel = v(tk) + 273.15
set tkel = "$&tkel"

* reverse admittance at 10 MHz: input current over the differential output voltage
ac lin 1 1e7 1e7
let yrev = (i(vrp) - i(vrn))/2/(v(yop) - v(yon))
let crev_ff = 1e15*imag(yrev)/(2*pi*1e7)
print crev_ff

* output noise current density at 10 kHz and 20 MHz
noise v(no2) vyp lin 2 1e4 2e7
setplot previous
let sn_10k = onoise_spectrum[0]^2
let sn_20m = onoise_spectrum[1]^2
print sn_10k sn_20m
.endc
.end
