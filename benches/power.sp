ticsense supply current over one whole frame at 50 kS/s

.param cs=831.4f test_level=0
.include $ROOT/benches/channel.spice

* the first frame runs from cycle 0 (0.75 us) to cycle 40 (20.75 us)
.control
save vsupply#branch
tran 10n 20.75u
let supply_avg = 1
meas tran supply_avg avg vsupply#branch from=0.75u to=20.75u > /dev/null
if supply_avg < 0
  let supply_current_ua = -supply_avg * 1e6
  echo "supply_current_ua = $&supply_current_ua"
end
.endc
.end
