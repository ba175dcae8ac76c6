ticsense supply current over one whole frame at 50 kS/s, with the bias asleep from cycle 14

.param cs=831.4f test_level=0
.include $ROOT/benches/channel.spice

* The first frame after rst_n starts with the bias already awake, so the average is taken
* over the second, from cycle 0 (20.75 us) to cycle 40 (40.75 us), which wakes from a
* sleep as every later frame does.
.control
save vsupply#branch v(ibias) v(xchannel.sleep)
tran 10n 40.75u
let supply_avg = 1
meas tran supply_avg avg vsupply#branch from=20.75u to=40.75u > /dev/null
let awake_avg = 1
meas tran awake_avg avg vsupply#branch from=20.75u to=27.75u > /dev/null
let asleep_avg = 1
meas tran asleep_avg avg vsupply#branch from=28.0u to=40.5u > /dev/null
if supply_avg < 0 & awake_avg < 0 & asleep_avg < 0
  let supply_current_ua = -supply_avg * 1e6
  let awake_current_ua = -awake_avg * 1e6
  let asleep_current_ua = -asleep_avg * 1e6
  echo "supply_current_ua = $&supply_current_ua"
  echo "awake_current_ua = $&awake_current_ua"
  echo "asleep_current_ua = $&asleep_current_ua"
end
let supply_ua = -vsupply#branch * 1e6
wrdata supply_wave.txt supply_ua v(xchannel.sleep) v(ibias)
.endc
.end
