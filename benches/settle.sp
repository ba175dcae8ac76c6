* settle: top-plate error 100 ns after an MSB switch, balance array with its switches

.param cs=456f

* supplies
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref_source vref_source vref_pin 10
cref_pin vref_pin 0 100n
rref_pin vref_pin vref 1

* controls, 500 ns cycles: reset opens at cycle 2, step at cycle 3, bit 9 trial
* at cycle 4, bit 9 back to vref while bit 8 falls at cycle 8
vreset_source reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vsense_source psense_source 0 pwl(0 0 1.5u 0 1.502u {vdd})
vref_plate_source pref_source 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
vtest_source ptest_source 0 0
vp9_source p9_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 4u 0 4.002u {vdd})
vp8_source p8_source 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
vp7_source p7_source 0 {vdd}
vp6_source p6_source 0 {vdd}
vp5_source p5_source 0 {vdd}
vp4_source p4_source 0 {vdd}
vp3_source p3_source 0 {vdd}
vp2_source p2_source 0 {vdd}
vp1_source p1_source 0 {vdd}
vp0_source p0_source 0 {vdd}

rreset reset_source reset_in 50
rsense psense_source psense_in 50
rref_plate pref_source pref_in 50
rtest ptest_source ptest_in 50
rp9 p9_source p9_in 50
rp8 p8_source p8_in 50
rp7 p7_source p7_in 50
rp6 p6_source p6_in 50
rp5 p5_source p5_in 50
rp4 p4_source p4_in 50
rp3 p3_source p3_in 50
rp2 p2_source p2_in 50
rp1 p1_source p1_in 50
rp0 p0_source p0_in 50

xbuffer_reset reset_in vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xbuffer_sense psense_in vss vss vdd vdd psense sky130_fd_sc_hd__buf_2
xbuffer_ref pref_in vss vss vdd vdd pref sky130_fd_sc_hd__buf_2
xbuffer_test ptest_in vss vss vdd vdd ptest sky130_fd_sc_hd__buf_2
xbuffer_p9 p9_in vss vss vdd vdd p9 sky130_fd_sc_hd__buf_2
xbuffer_p8 p8_in vss vss vdd vdd p8 sky130_fd_sc_hd__buf_2
xbuffer_p7 p7_in vss vss vdd vdd p7 sky130_fd_sc_hd__buf_2
xbuffer_p6 p6_in vss vss vdd vdd p6 sky130_fd_sc_hd__buf_2
xbuffer_p5 p5_in vss vss vdd vdd p5 sky130_fd_sc_hd__buf_2
xbuffer_p4 p4_in vss vss vdd vdd p4 sky130_fd_sc_hd__buf_2
xbuffer_p3 p3_in vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xbuffer_p2 p2_in vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xbuffer_p1 p1_in vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xbuffer_p0 p0_in vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
vss vss 0 0

xarray p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 psense ptest pref reset top hold sense_bot vref vdd vss balance_array

* sensor with its leads and parasitics
rsense_bottom sense_bot sensor_bottom 200
csensor sensor_top sensor_bottom {cs}
rsense_top sensor_top top 200
csensor_top sensor_top 0 100f
csensor_bottom sensor_bottom 0 300f

* preamplifier inputs
cpreamp_top top 0 50f
cpreamp_hold hold 0 50f

* the figure is a few microvolts on a 1 V node, and at the default reltol the
* step control leaves tens of microvolts of numerical error
.options reltol=1e-6

.control
save top
let worst = 0
let failed = 0
let case = 0
let fall_small = 0
let fall_large = 0
let return_small = 0
let return_large = 0
foreach value 456f 1193f
  alterparam cs = $value
  reset
  tran 2n 5.5u
  * each error is taken 100 ns after the source edge, against the value 1.5 us
  * after it, which still carries the slow recovery of the vref pin
  let fall_early = -1
  let fall_final = -1
  let return_early = -1
  let return_final = -1
  meas tran fall_early find v(top) at=2.1u > /dev/null
  meas tran fall_final find v(top) at=3.5u > /dev/null
  meas tran return_early find v(top) at=4.1u > /dev/null
  meas tran return_final find v(top) at=5.5u > /dev/null
  if fall_early < 0 | fall_final < 0 | return_early < 0 | return_final < 0
    let failed = 1
  end
  let fall_uv = abs(fall_early - fall_final) * 1e6
  let return_uv = abs(return_early - return_final) * 1e6
  let case = case + 1
  if case = 1
    let fall_small = fall_uv
    let return_small = return_uv
  else
    let fall_large = fall_uv
    let return_large = return_uv
  end
  if fall_uv > worst
    let worst = fall_uv
  end
  if return_uv > worst
    let worst = return_uv
  end
end

if failed = 0 & case = 2
  echo "fall_small_uv = $&fall_small"
  echo "fall_large_uv = $&fall_large"
  echo "return_small_uv = $&return_small"
  echo "return_large_uv = $&return_large"
  echo "error_uv = $&worst"
else
  echo "settle: a measurement failed, no figure"
end
.endc

.end
