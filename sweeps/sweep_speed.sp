* Filter two-tone record for run time, at mid-code
.include $ROOT/benches/filter.inc

vdd vdd 0 dc {vdd}
vens ens 0 dc {vdd}
vip1 sip sip2 dc 0 sin(0 25m 8meg)
vip2 sip2 vcm dc 0 sin(0 25m 9meg)
vin1 sin sin2 dc 0 sin(0 25m 8meg 0 0 180)
vin2 sin2 vcm dc 0 sin(0 25m 9meg 0 0 180)

.options method=gear reltol=1e-4

.control
* Record 2 us after 2 us of settling, 100 mVpp differential input per tone
save outp outn inp inn
set wr_singlescale
foreach level 100
  tran 0.5n 4u 2u 0.5n
  linearize v(outp) v(outn) v(inp) v(inn)
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  wrdata speed_{$level}.txt vin vout
end
.endc
.end
