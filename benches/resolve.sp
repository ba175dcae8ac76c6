resolve time of preamp and latch for a 0.1 mV top-plate step

.param ctotal=3.2p ctrial=1p cinject=1f
.param trial={0.25*ctotal/ctrial} step={0.1m*ctotal/cinject}
.csparam supply={vdd}

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vreference ref_source 0 1.0
rreference ref_source ref_pin 10
cdecouple ref_pin 0 100n
rref_pin ref_pin vref 1
ibias vdd ibias 5u

* blocks under test
xbias ibias vss vss vbn vbp vcasp vdd vss bias_mirror
xpreamp top hold latp latn eq decided store vref vbn vbp vcasp vdd vss preamp
xlatch latp latn strobe decision decided vdd vss strongarm_latch
cdecision decision 0 20f
cdecided decided 0 5f

* top plate and hold, with the reset gates of the balance array
ctop top 0 {ctotal-ctrial-cinject}
ctrial top trial_plate {ctrial}
cinject top inject_plate {cinject}
chold hold 0 0.5p
xtop_n top reset vref vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xtop_p top reset_bar vref vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xhold_n hold reset vref vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xhold_p hold reset_bar vref vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* trial and step drives, frames 4 us apart
* frames: +0.1 mV after a -250 mV trial, -0.1 mV after +250 mV, +0.1 mV and -0.1 mV from balance
vtrial trial_source 0 pwl(0 1 3000n 1 3002n {1-trial} 3500n {1-trial} 3502n 1
+ 4100n 1 4102n {1-trial} 7000n {1-trial} 7002n 1 7500n 1 7502n {1-trial} 8100n {1-trial} 8102n 1)
rtrial trial_source trial_plate 1k
vstep step_source 0 pwl(0 0.5 3500n 0.5 3502n {0.5+step} 4100n {0.5+step} 4102n 0.5
+ 7500n 0.5 7502n {0.5-step} 8100n {0.5-step} 8102n 0.5
+ 10500n 0.5 10502n {0.5+step} 12100n {0.5+step} 12102n 0.5
+ 14500n 0.5 14502n {0.5-step} 16100n {0.5-step} 16102n 0.5)
rstep step_source inject_plate 1k

* controls
vreset reset_source 0 pulse({vdd} 0 2000n 2n 2n 1998n 4000n)
vreset_bar reset_bar_source 0 pulse(0 {vdd} 2000n 2n 2n 1998n 4000n)
vstore store_source 0 pulse({vdd} 0 2250n 2n 2n 1748n 4000n)
veq eq_source 0 pwl(0 {vdd} 2000n {vdd} 2002n 0 2750n 0 2752n {vdd} 3000n {vdd} 3002n 0
+ 4000n 0 4002n {vdd} 6000n {vdd} 6002n 0 6750n 0 6752n {vdd} 7000n {vdd} 7002n 0
+ 8000n 0 8002n {vdd} 10000n {vdd} 10002n 0 12000n 0 12002n {vdd}
+ 14000n {vdd} 14002n 0 16000n 0 16002n {vdd})
vstrobe strobe_source 0 pwl(0 0 3250n 0 3252n {vdd} 3500n {vdd} 3502n 0 3650n 0 3652n {vdd} 4000n {vdd} 4002n 0
+ 7250n 0 7252n {vdd} 7500n {vdd} 7502n 0 7650n 0 7652n {vdd} 8000n {vdd} 8002n 0
+ 10650n 0 10652n {vdd} 11000n {vdd} 11002n 0
+ 14650n 0 14652n {vdd} 15000n {vdd} 15002n 0)
rreset reset_source reset_in 50
rreset_bar reset_bar_source reset_bar_in 50
rstore store_source store_in 50
req eq_source eq_in 50
rstrobe strobe_source strobe_in 50
xbuf_reset reset_in vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_reset_bar reset_bar_in vss vss vdd vdd reset_bar sky130_fd_sc_hd__buf_2
xbuf_store store_in vss vss vdd vdd store sky130_fd_sc_hd__buf_2
xbuf_eq eq_in vss vss vdd vdd eq sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_in vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

.control
save decision
tran 0.5n 16100n 0 0.5n

* a case passes only if the decision starts on the wrong side of vdd/2,
* crosses to the right side within 450 ns of the step and stays there
let half = supply / 2
let above = v(decision) gt half
let steps = vector(4)
let steps[0] = 3500n
let steps[1] = 7500n
let steps[2] = 10500n
let steps[3] = 14500n
let signs = vector(4)
let signs[0] = 1
let signs[1] = 0
let signs[2] = 1
let signs[3] = 0
let worst = 0
let case = 0
while case < 4
  let start = steps[case]
  let right = above * signs[case] + (1 - above) * (1 - signs[case])
  let before = (time ge start - 20n) * (time le start)
  let window = (time ge start) * (time le start + 450n)
  let tail = (time ge start + 400n) * (time le start + 450n)
  let first = vecmin(window * right * time + (1 - window * right))
  let elapsed = (first - start) * 1e9
  if vecmax(before * right) > 0
    let elapsed = 1000
  end
  if vecmax(tail * (1 - right)) > 0
    let elapsed = 1000
  end
  if first >= 1
    let elapsed = 1000
  end
  if elapsed > worst
    let worst = elapsed
  end
  let case = case + 1
end
echo time_ns = $&worst
.endc

.end
