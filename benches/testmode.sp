ticsense test mode: raw code with the test capacitor in place of the sensor

* test_mode is held high from the start and taken at cycle 14 of the first frame, so the
* second frame converts the test capacitor; the sensor sits at mid range and must not matter
.param cs=831.4f test_level={vdd}
.include $ROOT/benches/channel.spice

* the second frame's code is read 100 ns after the second rise of done (27.75 us)
.csparam supply={vdd}

.control
save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
save v(sense_top) v(xchannel.decision) v(xchannel.strobe) v(xchannel.sleep)
tran 10n 28u

* the second frame's top plate and decisions, for the datasheet; bit 0's decision is
* registered on the edge that raises sleep
wrdata conversion_wave.txt v(sense_top) v(xchannel.decision) v(xchannel.strobe) v(xchannel.sleep)
let level = 0
let code = 0
let undecided = 0
let index = 9
* a failed meas keeps the earlier value, so each level is cleared first
let done_time = -1
let half_supply = supply / 2
meas tran done_time when v(done)=$&half_supply rise=2 > /dev/null
let code_time = done_time + 100n
if done_time < 0
  let undecided = undecided + 1
  let code_time = 0
end
while index >= 0
  let level = -1
  meas tran level find v(code$&index) at=$&code_time > /dev/null
  if level > 0.8 * supply
    let code = code + 2^index
  else
    if level > 0.2 * supply
      let undecided = undecided + 1
    end
    if level < -0.5
      let undecided = undecided + 1
    end
  end
  let index = index - 1
end
let done_level = -1
meas tran done_level find v(done) at=$&code_time > /dev/null
if undecided = 0
  if done_level > 0.8 * supply
    echo "code = $&code"
  end
end
.endc
.end
