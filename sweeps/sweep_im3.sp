* Filter two-tone IM3 against level at 8 MHz and 9 MHz
.include $ROOT/benches/filter.inc

vdd vdd 0 dc {vdd}
vens ens 0 dc {vdd}
vip1 sip sip2 dc 0 ac 0.5 sin(0 0 8meg)
vip2 sip2 vcm dc 0 sin(0 0 9meg)
vin1 sin sin2 dc 0 ac 0.5 180 sin(0 0 8meg 0 0 180)
vin2 sin2 vcm dc 0 sin(0 0 9meg 0 0 180)

.options method=gear reltol=1e-4
.include $ROOT/benches/trim.inc

.control
* Run one record per differential input level of each tone in mVpp, 2 us long after 2 us of settling
save outp outn inp inn
set wr_singlescale
foreach level 25 35 50 71 100 141 200 283 400
  let amplitude = $level / 4000
  alter @vip1[sin] = [ 0 $&amplitude 8meg 0 0 0 ]
  alter @vip2[sin] = [ 0 $&amplitude 9meg 0 0 0 ]
  alter @vin1[sin] = [ 0 $&amplitude 8meg 0 0 180 ]
  alter @vin2[sin] = [ 0 $&amplitude 9meg 0 0 180 ]
  tran 0.5n 4u 2u 0.5n
  linearize v(outp) v(outn) v(inp) v(inn)
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  wrdata im3_{$level}.txt vin vout
  destroy all
end
.endc
.end
