ticsense standby: park after the frame in progress, standby current, first code after the wake

* enable falls in cycle 6 of the first frame, so that frame converts with enable low and the
* channel parks at its cycle 14 (7.75 us); enable rises again at 18.8 us
.param cs=831.4f test_level=0
.param enable_fall=3.9u enable_rise=18.8u
.param window_start=13.75u window_end=18.75u
.include $ROOT/benches/channel.spice

.csparam supply={vdd}
.csparam fall_time={enable_fall}
.csparam rise_time={enable_rise}
.csparam window_from={window_start}
.csparam window_to={window_end}
.csparam stop_time={enable_rise + 22u}

.control
let fall_end = fall_time + 2n
let rise_end = rise_time + 2n
alter @venable[pwl] = [ 0 $&supply $&fall_time $&supply $&fall_end 0 $&rise_time 0 $&rise_end $&supply ]
save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(done) v(pd) vsupply#branch vreference#branch
tran 10n $&stop_time

let half = supply / 2

* done of the frame before the park and of the first frame after it
let done_before = -1
let done_after = -1
meas tran done_before when v(done)=$&half rise=1 > /dev/null
meas tran done_after when v(done)=$&half rise=2 > /dev/null

* the park must hold through the window: pd high, done low
let pd_low = -1
let done_high = 2 * supply
meas tran pd_low min v(pd) from=$&window_from to=$&window_to > /dev/null
meas tran done_high max v(done) from=$&window_from to=$&window_to > /dev/null
let parked = 0
if done_before > fall_time & done_before < window_from
  if pd_low > 0.8 * supply & done_high < 0.2 * supply
    let parked = 1
  end
end

* both currents are averaged over the window and drawn from their sources
if parked = 1
  let supply_avg = 1
  meas tran supply_avg avg vsupply#branch from=$&window_from to=$&window_to > /dev/null
  let reference_avg = 1
  meas tran reference_avg avg vreference#branch from=$&window_from to=$&window_to > /dev/null
  if supply_avg < 1 & reference_avg < 1
    let standby_ua = (abs(supply_avg) + abs(reference_avg)) * 1e6
    let supply_ua = -supply_avg * 1e6
    let reference_ua = -reference_avg * 1e6
    echo "supply_standby_ua = $&supply_ua"
    echo "reference_standby_ua = $&reference_ua"
    echo "standby_ua = $&standby_ua"
  end
else
  echo "standby: the channel did not park through the averaging window"
end

* the park is left on the fourth rising edge after enable rises, and the first frame after
* the wake takes 39 cycles from that edge
let woke = 0
if done_after > rise_time + 20.5u & done_after < rise_time + 21.7u
  let woke = 1
end

* codes are read 200 ns after each done rise; a failed meas keeps the earlier value,
* so each level is cleared first
let undecided = 0
let code_before = 0
let code_after = 0
let read_before = done_before + 200n
let read_after = done_after + 200n
let index = 9
while index >= 0
  let level = -1
  meas tran level find v(code$&index) at=$&read_before > /dev/null
  if level > 0.8 * supply
    let code_before = code_before + 2^index
  else
    if level > 0.2 * supply | level < -0.5
      let undecided = undecided + 1
    end
  end
  let level = -1
  meas tran level find v(code$&index) at=$&read_after > /dev/null
  if level > 0.8 * supply
    let code_after = code_after + 2^index
  else
    if level > 0.2 * supply | level < -0.5
      let undecided = undecided + 1
    end
  end
  let index = index - 1
end

if parked = 1 & woke = 1 & undecided = 0
  let wakeup_code_lsb = code_after - code_before
  echo "code_before_park = $&code_before"
  echo "code_after_park = $&code_after"
  echo "wakeup_code_lsb = $&wakeup_code_lsb"
else
  echo "standby: no code pair (parked $&parked, woke $&woke, undecided bits $&undecided)"
end
.endc
.end
