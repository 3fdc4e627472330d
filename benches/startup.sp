* lpf_bias start-up
.include build/netlist/lpf_bias.spice
.include build/netlist/lpf_ota.spice
.options method=gear reltol=1e-4

* case shape, changed between runs by alterparam
* v0: supply at t = 0 over vdd, t1: end of the supply ramp
* ea .. ed: en level over vdd before t1, to t2, to t3 and after t3
.param v0=1 t1=1u ea=1 eb=1 t2=2u ec=1 t3=3u ed=1

* supply, and en from a 1 ns edge through 1 kOhm
vsup vdd 0 pwl(0 {v0*vdd} {t1} {vdd})
ven ens 0 pwl(0 {ea*vdd} {t1} {eb*vdd} {t2} {eb*vdd} {t2+1n} {ec*vdd} {t3} {ec*vdd} {t3+1n} {ed*vdd})
xren ens en 0 rppd w=1u l=3.6u m=1 b=0

xdut en vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 lpf_bias

* Eight OTAs as the loads, each wired as a termination, reference current read through vref
vref ib1 load1 0
xo1 a1p a1n a1n a1p vcm load1 c1 c1 vdd vdd 0 lpf_ota
xo2 a2p a2n a2n a2p vcm ib2 c2 c2 vdd vdd 0 lpf_ota
xo3 a3p a3n a3n a3p vcm ib3 c3 c3 vdd vdd 0 lpf_ota
xo4 a4p a4n a4n a4p vcm ib4 c4 c4 vdd vdd 0 lpf_ota
xo5 a5p a5n a5n a5p vcm ib5 c5 c5 vdd vdd 0 lpf_ota
xo6 a6p a6n a6n a6p vcm ib6 c6 c6 vdd vdd 0 lpf_ota
xo7 a7p a7n a7n a7p vcm ib7 c7 c7 vdd vdd 0 lpf_ota
xo8 a8p a8n a8n a8p vcm ib8 c8 c8 vdd vdd 0 lpf_ota

.control
save i(vref) i(vsup) v(vcm)

* leak_pct (injector XMS and sense pull-up XMSP) and iref_ua read device
* states inside the cell at the end of a run, since ngspice keeps no transient
* vector of them. Every other figure is seen from the bench.

* run from the operating point at full supply
echo "case op: operating point at full supply, en high"
tran 10n 4u
let last = length(time) - 1
let iop = i(vref)[last]
echo "case op: ib1 $&iop A"
if iop < 1u
  echo "Error: ib1 is $&iop A in the run started at the operating point, under 1 uA, so the core is stuck at zero"
  quit 1
end
set iop = $&iop
let value = 1e6 * @n.xdut.xm1.nsg13_lv_nmos[ids]
set iref = $&value
let value = 1e6 * iop
set ib = $&value
let value = v(vcm)[last]
set vcm = $&value
let value = -1e6 * i(vsup)[last]
set idd = $&value
let value = 100 * (abs(@n.xdut.xms.nsg13_lv_nmos[ids]) + abs(@n.xdut.xmsp.nsg13_lv_pmos[ids])) / iop
set leak = $&value
set ratio = 1

* ramp the supply in 1 us with en high
* Let the step grow to 50 ns here and in the two en cases. The ratio and the start-up leg read the
* same as with steps of 10 ns.
echo "case ramp_1us: supply ramp of 1 us, en high"
alterparam v0=0
alterparam ea=1
alterparam eb=1
alterparam ec=1
alterparam ed=1
reset
tran 10n 20u 0 50n uic
let last = length(time) - 1
let value = i(vref)[last] / $iop
let leak = 100 * (abs(@n.xdut.xms.nsg13_lv_nmos[ids]) + abs(@n.xdut.xmsp.nsg13_lv_pmos[ids])) / $iop
echo "case ramp_1us: ratio $&value, start-up leg $&leak %"
if abs(value - 1) > abs($ratio - 1)
  set ratio = $&value
end
if leak > $leak
  set leak = $&leak
end

* ramp the supply in 1 ms with en high, coarse step
echo "case ramp_1ms: supply ramp of 1 ms, en high"
alterparam t1=1m
alterparam t2=1.001m
alterparam t3=1.002m
reset
tran 1u 1.02m 0 0.5u uic
let last = length(time) - 1
let value = i(vref)[last] / $iop
let leak = 100 * (abs(@n.xdut.xms.nsg13_lv_nmos[ids]) + abs(@n.xdut.xmsp.nsg13_lv_pmos[ids])) / $iop
echo "case ramp_1ms: ratio $&value, start-up leg $&leak %"
if abs(value - 1) > abs($ratio - 1)
  set ratio = $&value
end
if leak > $leak
  set leak = $&leak
end

* raise en 5 us after a 1 us ramp
echo "case en_late: en raised 5 us after a 1 us ramp"
alterparam t1=1u
alterparam t2=6u
alterparam t3=7u
alterparam ea=0
alterparam eb=0
reset
tran 10n 25u 0 50n uic
let last = length(time) - 1
let value = i(vref)[last] / $iop
let early = 1e6 * vecmax(abs(i(vref)) * (time lt 5.9u))
let leak = 100 * (abs(@n.xdut.xms.nsg13_lv_nmos[ids]) + abs(@n.xdut.xmsp.nsg13_lv_pmos[ids])) / $iop
echo "case en_late: ib1 at most $&early uA before en rises, ratio $&value, start-up leg $&leak %"
if abs(value - 1) > abs($ratio - 1)
  set ratio = $&value
end
if leak > $leak
  set leak = $&leak
end

* drop en at 2 us and raise it at 12 us, full supply
echo "case en_toggle: en low from 2 us to 12 us, full supply"
alterparam v0=1
alterparam t2=2u
alterparam t3=12u
alterparam ea=1
alterparam eb=1
alterparam ec=0
reset
tran 10n 30u 0 50n
let last = length(time) - 1
let value = i(vref)[last] / $iop
let early = 1e6 * vecmax(abs(i(vref)) * (time gt 11u) * (time lt 11.9u))
let leak = 100 * (abs(@n.xdut.xms.nsg13_lv_nmos[ids]) + abs(@n.xdut.xmsp.nsg13_lv_pmos[ids])) / $iop
let off_current = 1e6 * vecmax(-i(vsup) * (time gt 11u) * (time lt 11.9u))
set idd_off = $&off_current
echo "case en_toggle: ib1 at most $&early uA before en rises, ratio $&value, start-up leg $&leak %"
if abs(value - 1) > abs($ratio - 1)
  set ratio = $&value
end
if leak > $leak
  set leak = $&leak
end

* print the figures
let iref_ua = $iref
let ib_ua = $ib
let vcm_v = $vcm
let idd_ua = $idd
let idd_off_ua = $idd_off
print iref_ua ib_ua vcm_v idd_ua idd_off_ua
let start_ratio = $ratio
let leak_pct = $leak
print start_ratio leak_pct
.endc
.end
