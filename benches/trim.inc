* Trim search

.control
* Take the pin high level from the supply
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
set target_hz = 10e6

* Note the output offset of this sample at mid-code, from the fixture's pins
let trim_offset = v(outp) - v(outn)
set offset_first = "$&trim_offset"

* Run a successive approximation over the four bits (pass 1), then weigh the code found
* (pass 2) against the one above it (pass 3). Pass 1 has swept both unless the code is 0000,
* so their edges come from its last trials above and below the target. A variable keeps only
* six digits, so each edge is kept as whole kHz and the rest.
set code = 0
set weight = 8
set best = 0
set best_error = 1e99
set above_code = -1
set below_code = -1
foreach pass 1 1 1 1 2 3
  if $pass = 1
    let trial = $code + $weight
  else
    if $pass = 2
      let trial = $code
    else
      let trial = $code + 1
    end
  end
  if trial > 15
    let trial = 15
  end
  set trial = "$&trial"

  set known = 0
  if $trial = $above_code
    let trim_edge = 1e3 * $above_khz + $above_rest
    set known = 1
  end
  if $trial = $below_code
    let trim_edge = 1e3 * $below_khz + $below_rest
    set known = 1
  end
  if $known = 0

* Apply the trial code to the pins
    let bit3 = floor($trial / 8)
    let bit2 = floor($trial / 4) - 2 * bit3
    let bit1 = floor($trial / 2) - 4 * bit3 - 2 * bit2
    let bit0 = $trial - 8 * bit3 - 4 * bit2 - 2 * bit1
    alter vt3 dc = $&bit3 * $vhigh
    alter vt2 dc = $&bit2 * $vhigh
    alter vt1 dc = $&bit1 * $vhigh
    alter vt0 dc = $&bit0 * $vhigh

* Measure the edge on a coarse sweep
    ac lin 60 100k 20meg
    let trim_gain = db(v(outp) - v(outn))
    meas ac trim_ref find trim_gain at=100k
    let trim_level = trim_ref - 3
    meas ac trim_edge when trim_gain = $&trim_level fall=1
  end
  echo "trim step $pass code $trial edge $&trim_edge"

  if $pass = 1
    if trim_edge > $target_hz
      set code = $trial
      set above_code = $trial
      let edge_khz = floor(trim_edge / 1e3)
      let edge_rest = trim_edge - 1e3 * edge_khz
      set above_khz = "$&edge_khz"
      set above_rest = "$&edge_rest"
    else
      set below_code = $trial
      let edge_khz = floor(trim_edge / 1e3)
      let edge_rest = trim_edge - 1e3 * edge_khz
      set below_khz = "$&edge_khz"
      set below_rest = "$&edge_rest"
    end
    let weight = $weight / 2
    set weight = "$&weight"
  else
    let trim_error = abs(trim_edge - $target_hz)
    if trim_error < $best_error
      set best_error = "$&trim_error"
      set best = $trial
    end
  end
end

* Check that the search kept the sample: the same offset at mid-code again
alter vt3 dc = $vhigh
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let trim_drift_uv = abs(v(outp) - v(outn) - $offset_first) * 1e6
echo "trim_drift_uv = $&trim_drift_uv"
if trim_drift_uv > 20
  echo "Error: the trim search changed the mismatch sample, offset moved by $&trim_drift_uv uV"
end

* Leave the pins at the chosen code
let bit3 = floor($best / 8)
let bit2 = floor($best / 4) - 2 * bit3
let bit1 = floor($best / 2) - 4 * bit3 - 2 * bit2
let bit0 = $best - 8 * bit3 - 4 * bit2 - 2 * bit1
alter vt3 dc = $&bit3 * $vhigh
alter vt2 dc = $&bit2 * $vhigh
alter vt1 dc = $&bit1 * $vhigh
alter vt0 dc = $&bit0 * $vhigh
echo "trim_code = $best"
.endc
