* Filter third-order product of 25 MHz and 40 MHz blockers at 10 MHz
.include $ROOT/benches/filter.inc

vdd vdd 0 dc {vdd}
vens ens 0 dc {vdd}
vip1 sip sip2 dc 0 ac 0.5 sin(0 0 25meg)
vip2 sip2 vcm dc 0 sin(0 0 40meg)
vin1 sin sin2 dc 0 ac 0.5 180 sin(0 0 25meg 0 0 180)
vin2 sin2 vcm dc 0 sin(0 0 40meg 0 0 180)

.options method=gear reltol=1e-4
.include $ROOT/benches/trim.inc

.control
* Take the wanted gain at 10 MHz, where the product falls
ac lin 3 9meg 11meg
let vout = v(outp) - v(outn)
wrdata blockers_gain.txt vout

* Run one record per differential input level of each blocker in mVpp, 2 us long after 2 us of settling
save outp outn inp inn
set wr_singlescale
foreach level 50 71 100 141 200 283 400 566 800
  let amplitude = $level / 4000
  alter @vip1[sin] = [ 0 $&amplitude 25meg 0 0 0 ]
  alter @vip2[sin] = [ 0 $&amplitude 40meg 0 0 0 ]
  alter @vin1[sin] = [ 0 $&amplitude 25meg 0 0 180 ]
  alter @vin2[sin] = [ 0 $&amplitude 40meg 0 0 180 ]
  tran 0.5n 4u 2u 0.5n
  linearize v(outp) v(outn) v(inp) v(inn)
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  wrdata blockers_{$level}.txt vin vout
  destroy all
end
.endc
.end
