ticsense supply current over two whole frames at 50 kS/s

.param cs=831.4f test_level=0
.include $ROOT/benches/channel.spice

* frames start at cycle 0 (0.75 us) and cycle 40 (20.75 us)
.tran 2n 40.75u
.save i(vsupply)
.meas tran supply_avg avg i(vsupply) from=0.75u to=40.75u

.control
run
let supply_current_ua = -supply_avg * 1e6
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
