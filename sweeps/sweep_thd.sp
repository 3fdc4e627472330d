* Filter THD against output level at 2 MHz
.include $ROOT/benches/filter.inc

vdd vdd 0 dc {vdd}
vens ens 0 dc {vdd}
vip sip vcm dc 0 ac 0.5 sin(0 0 2meg)
vin sin vcm dc 0 ac 0.5 180 sin(0 0 2meg 0 0 180)

.options method=gear reltol=1e-4
.include $ROOT/benches/trim.inc

.control
* Take the 2 MHz gain at the trimmed code
ac lin 1 2meg 2meg
let sweep_gain = abs(v(outp) - v(outn))
set sweep_gain = "$&sweep_gain"
echo "gain_2m = $sweep_gain"

* Run one record per differential output level in mVpp, 2 us long after 2 us of settling
save outp outn inp inn
set wr_singlescale
foreach level 50 71 100 141 200 283 400 566 800
  let amplitude = $level / 4000 / $sweep_gain
  alter @vip[sin] = [ 0 $&amplitude 2meg 0 0 0 ]
  alter @vin[sin] = [ 0 $&amplitude 2meg 0 0 180 ]
  tran 0.5n 4u 2u 0.5n
  linearize v(outp) v(outn) v(inp) v(inn)
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  wrdata thd_{$level}.txt vin vout
  destroy all
end
.endc
.end
