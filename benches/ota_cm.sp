lpf_ota common-mode output current at twice the tone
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

* 200 mVpp differential at 2 MHz through 1 kOhm per input
vsp sp vcmo dc 0 sin(0 50m 2meg)
vsn sn vcmo dc 0 sin(0 -50m 2meg)
xrsp sp ip vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xrsn sn in vss rppd w=1e-6 l=3.6e-6 b=0 m=1

* Hold both outputs at vcm, so the OTA's own common-mode loop sees no error and
* the current in each hold source is what the stage puts on a node.
vop op vcmo 0
von on vcmo 0
xdut ip in op on vcm ib1 cm cm vdd vdd vss lpf_ota

.control
* Run two periods after one settling period
tran 2n 1.5u 0.5u
linearize i(vop) i(von)
set wr_singlescale
wrdata ota_cm_out.txt i(vop) i(von)
.endc
.end
