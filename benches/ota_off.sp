lpf_ota powered-down testbench
.include build/netlist/lpf_ota.spice
.include build/netlist/lpf_bias.spice

.options method=gear reltol=1e-4

* supplies and the bias cell, en high through 1 kOhm
vss vss 0 0
vdd vdd 0 {vdd}
vens ens 0 dc {vdd}
xren ens en vss rppd w=1u l=3.62u m=1 b=0
xbias en vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lpf_bias
evcm vcmo 0 vcm 0 1

* running copy: output admittance, inputs at vcm
vyp yop vcmo dc 0 ac 0.5
vyn yon vcmo dc 0 ac -0.5
xy vcmo vcmo yop yon vcm ib2 cmy cmy vdd vdd vss lpf_ota

* copy with en low on its own supply, on the running copy's common-mode net as on a live
* node. Its bias output stays connected, because the cell takes that current to vss.
vddz vddz 0 {vdd}
vzi ib1 ibz 0
vzp zop vcmo dc 0 ac 0.5
vzn zon vcmo dc 0 ac -0.5
xz vcmo vcmo zop zon vcm ibz cmy cmy vss vddz vss lpf_ota

.control
* supply current of the stopped copy
op
let idd_off_ua = -i(vddz)*1e6
let ibias_off_ua = i(vzi)*1e6
let vcm_v = v(vcm)
print idd_off_ua ibias_off_ua vcm_v

* output conductance of both copies at 10 MHz
ac dec 10 1e6 1e8
let yon_real = real((i(vyn) - i(vyp))/2/(v(yop) - v(yon)))
let yoff_real = real((i(vzn) - i(vzp))/2/(v(zop) - v(zon)))
meas ac g_on find yon_real at=1e7
meas ac g_off find yoff_real at=1e7
let g_on_us = g_on*1e6
let g_off_us = g_off*1e6
let off_gout_pct = 100*g_off/g_on
print g_on_us g_off_us off_gout_pct
.endc
.end
