residual offset of preamp and latch at the top plate, binary search

.param amplitude=0 cinject=10f
.csparam supply={vdd}

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vreference ref_source 0 1.0
rreference ref_source ref_pin 10
cdecouple ref_pin 0 100n
rref_pin ref_pin vref 1
ibias vdd ibias 5u

* array with static plates: reference and array plates at vref, sensor and test plates at vss
xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vdd reset top hold sense_bot vref vdd vss balance_array
xbias ibias vbn vbp vcasp vdd vss bias_mirror
xpreamp top hold latp latn eq decided store vref vbn vbp vcasp vdd vss preamp
xlatch latp latn strobe decision decided vdd vss strongarm_latch
cdecision decision 0 20f
cdecided decided 0 5f

* sensor model
rsense_top top sensor_top 200
csense sensor_top sensor_bottom 1p
rsense_bottom sensor_bottom sense_bot 200
csense_top sensor_top 0 100f
csense_bottom sensor_bottom 0 300f

* trial step
vinject inject_source 0 pwl(0 0 1000n 0 1002n {amplitude})
rinject inject_source inject_plate 1k
cinject inject_plate top {cinject}

* one frame: release, store, step, equalize, strobe
vreset reset_source 0 pwl(0 {vdd} 500n {vdd} 502n 0)
vstore store_source 0 pwl(0 {vdd} 750n {vdd} 752n 0)
veq eq_source 0 pwl(0 {vdd} 500n {vdd} 502n 0 1250n 0 1252n {vdd} 1500n {vdd} 1502n 0)
vstrobe strobe_source 0 pwl(0 0 1750n 0 1752n {vdd})
rreset reset_source reset_in 50
rstore store_source store_in 50
req eq_source eq_in 50
rstrobe strobe_source strobe_in 50
xbuf_reset reset_in vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_store store_in vss vss vdd vdd store sky130_fd_sc_hd__buf_2
xbuf_eq eq_in vss vss vdd vdd eq sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_in vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

.control
save decision decided top
let low = -1
let high = 1
let faults = 0
let gain = 0
let trial = 0

* the two ends first, then ten halvings of the source amplitude
while trial < 12
  if trial = 0
    let amplitude = low
  end
  if trial = 1
    let amplitude = high
  end
  if trial > 1
    let amplitude = (low + high) / 2
  end
  alterparam amplitude = $&amplitude
  reset
  tran 0.5n 1990n 0 1n

  let late = (time ge 1960n)
  let level = vecmax(late * v(decision)) / supply
  let floor = vecmin(late * v(decision) + (1 - late) * supply) / supply
  let strobed = (time ge 1750n)
  let fired = vecmax(strobed * v(decided)) / supply
  if fired < 0.9
    let faults = faults + 1
  end
  if level - floor > 0.1
    let faults = faults + 1
  end
  if level > 0.1
    if level < 0.9
      let faults = faults + 1
    end
  end
  let decision_high = level gt 0.5

  let before = (time ge 990n) * (time le 1000n)
  let after = (time ge 1740n) * (time le 1750n)
  let moved = mean(after * v(top)) / mean(after) - mean(before * v(top)) / mean(before)

  if trial = 0
    if decision_high
      let faults = faults + 1
    end
    let gain = gain - moved
  end
  if trial = 1
    if decision_high = 0
      let faults = faults + 1
    end
    let gain = (gain + moved) / 2
  end
  if trial > 1
    if decision_high
      let high = amplitude
    else
      let low = amplitude
    end
  end
  let trial = trial + 1
end

let residual = (low + high) / 2 * gain * 1e3
if faults = 0
  echo residual_mv = $&residual
else
  echo offset search failed in $&faults checks
end
.endc

.end
