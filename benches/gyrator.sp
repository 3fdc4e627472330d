lpf_ota gyrator testbench
.include build/netlist/lpf_ota.spice
.include build/netlist/lpf_bias.spice

.options method=gear reltol=1e-4

* supplies and the bias cell, en high through 1 kOhm
* The six bias outputs left over are tied to vdd, where their mirrors carry nothing.
vss vss 0 0
vdd vdd 0 {vdd}
vens ens 0 dc {vdd}
xren ens en vss rppd w=1u l=3.62u m=1 b=0
xbias en vcm ib1 ib2 vdd vdd vdd vdd vdd vdd vdd vss lpf_bias

* gyrator as x1l and xl1 in lpf_core, each node with its own common-mode loop
x1 ap an bp bn vcm ib1 cmb cmb vdd vdd vss lpf_ota
x2 bp bn an ap vcm ib2 cma cma vdd vdd vss lpf_ota

* node capacitors, two plates swapped per node
* With the OTAs' own capacitance each node holds Gm/(2 pi 10 MHz) at tt_1v20_27C.
xcap ap an cap_cmim w=27.4e-6 l=27.4e-6 m=1
xcan an ap cap_cmim w=27.4e-6 l=27.4e-6 m=1
xcbp bp bn cap_cmim w=27.4e-6 l=27.4e-6 m=1
xcbn bn bp cap_cmim w=27.4e-6 l=27.4e-6 m=1

.include $ROOT/benches/nodeset_gyrator.inc

* differential test currents into each node
iia an ap dc 0 ac 1u
iib bn bp dc 0 ac 0

.control
op
let vcm_v = v(vcm)
let cma_mv = 1e3*((v(ap) + v(an))/2 - v(vcm))
let cmb_mv = 1e3*((v(bp) + v(bn))/2 - v(vcm))
print vcm_v cma_mv cmb_mv
set wr_singlescale

* current into node a, then into node b
* The 10 MHz point lies on the grid.
ac lin 301 5meg 20meg
let va = v(ap) - v(an)
let vb = v(bp) - v(bn)
wrdata gyrator_a.txt va vb

alter iia ac = 0
alter iib ac = 1u
ac lin 301 5meg 20meg
let va = v(ap) - v(an)
let vb = v(bp) - v(bn)
wrdata gyrator_b.txt va vb
.endc
.end
