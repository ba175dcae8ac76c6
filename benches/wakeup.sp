bias_mirror and preamp waking from standby and from a frame's sleep, time until the preamplifier current settles

.param pd_fall=2u settle_run=12u sleep_time=5u frame_run=3u
.param sleep_rise={pd_fall + settle_run} sleep_fall={pd_fall + settle_run + sleep_time}

* Trapezoidal integration rings on the current of the 0 V source from step to step,
* by about 0.7%, so this deck integrates with gear.
.options method=gear
.csparam supply={vdd}
.csparam fall_time={pd_fall}
.csparam rise_time={sleep_rise}
.csparam wake_time={sleep_fall}
.csparam stop_time={sleep_fall + frame_run}

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vreference ref_source 0 1.0
rreference ref_source ref_pin 10
cdecouple ref_pin 0 100n
rref_pin ref_pin vref 1

* pd from the logic through a kit buffer, high from the start
vpd pd_source 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 2n} 0)
rpd pd_source pd_in 50
xbuf_pd pd_in vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
cpd pd 0 5f

* sleep as in a frame, from cycle 14 to cycle 0, once the bias has settled after pd
vsleep sleep_source 0 pwl(0 0 {sleep_rise} 0 {sleep_rise + 2n} {vdd} {sleep_fall} {vdd} {sleep_fall + 2n} 0)
rsleep sleep_source sleep_in 50
xbuf_sleep sleep_in vss vss vdd vdd sleep sky130_fd_sc_hd__buf_2
csleep sleep 0 5f

* The chip's bias generator follows pd, so the bench's 5 uA falls to zero while pd is high.
* Its output also runs out of headroom near vdd, so a pin that no longer sinks the current
* rises and reads less than 5 uA. The smooth roll-off keeps that case from stalling the run.
bbias vdd ibias_source i=5u * max(0, min(1, 1 - v(pd) / {vdd})) * (1 - exp((v(ibias_source) - {vdd}) / 0.05))
vibias ibias_source ibias 0

* blocks under test; the preamplifier's vss pin current is its tail and its folded sinks
xbias ibias pd sleep vbn vbp vcasp vdd vss bias_mirror
xpreamp top hold latp latn eq dec store vref vbn vbp vcasp vdd preamp_vss preamp
vpreamp_vss preamp_vss vss 0

* the reset state of a parked channel: equalize and store closed, dec low
vhigh high_source 0 {vdd}
rhigh high_source high 50
vlow low_source 0 0
rlow low_source low 50
xbuf_eq high vss vss vdd vdd eq sky130_fd_sc_hd__buf_2
xbuf_store high vss vss vdd vdd store sky130_fd_sc_hd__buf_2
xbuf_dec low vss vss vdd vdd dec sky130_fd_sc_hd__buf_2
xbuf_reset high vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_reset_bar low vss vss vdd vdd reset_bar sky130_fd_sc_hd__buf_2
clatp latp 0 20f
clatn latn 0 20f

* top plate and hold at vref through the balance array's reset gates
ctop top 0 3.3p
chold hold 0 0.5p
xtop_n top reset vref vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xtop_p top reset_bar vref vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xhold_n hold reset vref vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xhold_p hold reset_bar vref vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.control
save v(pd) v(sleep) v(ibias) i(vibias) i(vpreamp_vss)
tran 5n $&stop_time 0 5n

let half = supply / 2
let released = -1
meas tran released when v(pd)=$&half fall=1 > /dev/null
let slept = -1
meas tran slept when v(sleep)=$&half rise=1 > /dev/null
let woke = -1
meas tran woke when v(sleep)=$&half fall=1 > /dev/null

* The final values are the means of the last microsecond before sleep rises and of
* the run's last microsecond, each checked against the microsecond before it.
let final_from = rise_time - 1u
let drift_from = rise_time - 2u
let final = 0
meas tran final avg i(vpreamp_vss) from=$&final_from to=$&rise_time > /dev/null
let before_final = 0
meas tran before_final avg i(vpreamp_vss) from=$&drift_from to=$&final_from > /dev/null
let frame_from = stop_time - 1u
let frame_drift_from = stop_time - 2u
let frame_final = 0
meas tran frame_final avg i(vpreamp_vss) from=$&frame_from to=$&stop_time > /dev/null
let before_frame_final = 0
meas tran before_frame_final avg i(vpreamp_vss) from=$&frame_drift_from to=$&frame_from > /dev/null

* asleep: the last microsecond before sleep falls, and the ibias pin against its level awake
let asleep_from = wake_time - 1u
let sleeping_ibias = 0
meas tran sleeping_ibias avg i(vibias) from=$&asleep_from to=$&wake_time > /dev/null
let sleeping_pin = 0
meas tran sleeping_pin avg v(ibias) from=$&asleep_from to=$&wake_time > /dev/null
let awake_pin = 0
meas tran awake_pin avg v(ibias) from=$&final_from to=$&rise_time > /dev/null

* A final current under one 5 uA mirror unit means that the preamplifier never came up,
* and 1% of it would sit in the simulator's noise, so no figure is printed.
let current = i(vpreamp_vss)
let sleeping_current = vecmax(abs(current) * (time gt asleep_from) * (time lt wake_time))
if released > fall_time & released < fall_time + 100n & final > 5u
  if abs(before_final - final) < 0.002 * final
    let outside = (abs(current - final) gt 0.01 * final) * (time lt rise_time)
    let last_exit = vecmax(outside * time)
    if last_exit < final_from
      let time_us = (last_exit - released) * 1e6
      let final_ua = final * 1e6
      echo "final_current_ua = $&final_ua"
      echo "time_us = $&time_us"
    else
      echo "wakeup: the current leaves the 1% band within the last microsecond before sleep"
    end
  else
    echo "wakeup: the current still drifts before sleep rises"
  end
else
  echo "wakeup: no pd edge or no bias (pd fell at $&released s, final current $&final A)"
end

* The sleeping figures need the bias up before sleep, and the frame's figure needs
* the preamplifier off and the reference still sinking ibias while asleep.
if slept > rise_time & slept < rise_time + 100n & woke > wake_time & woke < wake_time + 100n & final > 5u
  let sleeping_ibias_ua = sleeping_ibias * 1e6
  let sleeping_current_ua = sleeping_current * 1e6
  echo "sleeping_ibias_ua = $&sleeping_ibias_ua"
  echo "sleeping_current_ua = $&sleeping_current_ua"
  let pin_shift = abs(sleeping_pin - awake_pin)
  if sleeping_current > 0.01 * final
    echo "wakeup: asleep, the preamplifier still draws $&sleeping_current A"
  else
    if sleeping_ibias_ua < 4.95 | pin_shift > 10m
      echo "wakeup: asleep, the reference no longer sinks ibias (pin at $&sleeping_pin V, $&awake_pin V awake)"
    else
      if abs(before_frame_final - frame_final) < 0.002 * frame_final & abs(frame_final - final) < 0.01 * final
        let frame_outside = abs(current - frame_final) gt 0.01 * frame_final
        let frame_exit = vecmax(frame_outside * time)
        if frame_exit < frame_from & frame_exit > woke
          let frame_time_us = (frame_exit - woke) * 1e6
          echo "frame_time_us = $&frame_time_us"
        else
          echo "wakeup: the current leaves the 1% band within the run's last microsecond"
        end
      else
        echo "wakeup: after sleep the current drifts or settles away from its value after pd"
      end
    end
  end
else
  echo "wakeup: no sleep edges or no bias (sleep rose at $&slept s, fell at $&woke s)"
end
.endc
.end
