* Filter supply power
.include $ROOT/benches/filter.inc
.include $ROOT/benches/nodeset.inc

vdd vdd 0 dc {vdd}
vens ens 0 dc {vdd}
vip sip vcm dc 0
vin sin vcm dc 0

.options method=gear reltol=1e-4
.tran 2n 3u
.meas tran supply_a avg i(vdd) from=2u to=3u
.meas tran total_mw param='-supply_a * vdd * 1e3'
.meas tran vcm_v avg v(vcm) from=2u to=3u
.end
