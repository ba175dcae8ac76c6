bias_mirror and preamp waking from standby, time until the preamplifier current settles

.param pd_fall=2u settle_run=12u

* Trapezoidal integration rings on the current of the 0 V source from step to step,
* by about 0.7%, so this deck integrates with gear.
.options method=gear
.csparam supply={vdd}
.csparam fall_time={pd_fall}
.csparam stop_time={pd_fall + settle_run}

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

* The chip's bias generator follows pd, so the bench's 5 uA falls to zero while pd is high.
bbias vdd ibias i=5u * max(0, min(1, 1 - v(pd) / {vdd}))

* blocks under test; the preamplifier's vss pin current is its tail and its folded sinks
xbias ibias pd vbn vbp vcasp vdd vss bias_mirror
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
save v(pd) i(vpreamp_vss)
tran 5n $&stop_time 0 5n

* the final value is the mean of the last microsecond, checked against the one before it
let half = supply / 2
let final_from = stop_time - 1u
let drift_from = stop_time - 2u
let released = -1
meas tran released when v(pd)=$&half fall=1 > /dev/null
let final = 0
meas tran final avg i(vpreamp_vss) from=$&final_from to=$&stop_time > /dev/null
let before_final = 0
meas tran before_final avg i(vpreamp_vss) from=$&drift_from to=$&final_from > /dev/null

* A final current under one 5 uA mirror unit means that the preamplifier never came up,
* and 1% of it would sit in the simulator's noise, so no figure is printed.
if released > fall_time & released < fall_time + 100n & final > 5u
  if abs(before_final - final) < 0.002 * final
    let current = i(vpreamp_vss)
    let outside = abs(current - final) gt 0.01 * final
    let last_exit = vecmax(outside * time)
    if last_exit < final_from
      let time_us = (last_exit - released) * 1e6
      let final_ua = final * 1e6
      echo "final_current_ua = $&final_ua"
      echo "time_us = $&time_us"
    else
      echo "wakeup: the current leaves the 1% band within the last microsecond"
    end
  else
    echo "wakeup: the current still drifts at the end of the run"
  end
else
  echo "wakeup: no pd edge or no bias (pd fell at $&released s, final current $&final A)"
end
.endc
.end
