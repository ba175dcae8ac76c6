* whole-channel bench environment: sensor {cs}, test_mode level {test_level}, osr {osr}, rst_n released at 0.1 us

.include $ROOT/spice/ticsense.spice

* KLU solves this transient in about 12% less CPU than the default sparse solver, with the same codes
.options klu

vsupply vdd 0 {vdd}
vground vss 0 0

* reference
vreference vref_source 0 {vref}
rreference_source vref_source vref_pin 10
creference_pin vref_pin 0 100n
rreference_block vref_pin vref 1

* clock, reset, mode
vclock clock_source 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.1u 0 0.102u {vdd})
rreset reset_source rst_n 50
vmode mode_source 0 {test_level}
rmode mode_source test_mode 50

* osr is 0 unless a deck sets it with a .param after including this file, because the last
* definition of a parameter holds
.param osr=0
vosr2 osr2_source 0 {vdd * floor(osr / 4)}
vosr1 osr1_source 0 {vdd * (floor(osr / 2) - 2 * floor(osr / 4))}
vosr0 osr0_source 0 {vdd * (osr - 2 * floor(osr / 2))}
rosr2 osr2_source osr2 50
rosr1 osr1_source osr1 50
rosr0 osr0_source osr0 50

* enable is held high; the standby deck gives venable its own pwl with alter
venable enable_source 0 pwl(0 {vdd} 1 {vdd})
renable enable_source enable 50

* The chip's bias generator follows pd, so the bench's 5 uA falls to zero while pd is high.
bbias vdd ibias i=5u * max(0, min(1, 1 - v(pd) / {vdd}))

* sensor
rsense_top sense_top sensor_top 200
rsense_bot sense_bot sensor_bot 200
csensor sensor_top sensor_bot {cs}
csensor_top sensor_top 0 100f
csensor_bot sensor_bot 0 300f

xchannel vdd vss vref ibias clk rst_n test_mode enable osr2 osr1 osr0 sense_top sense_bot
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done pd ready
+ result15 result14 result13 result12 result11 result10 result9 result8
+ result7 result6 result5 result4 result3 result2 result1 result0 ticsense

* next stage on the outputs
cload_done done 0 5f
cload_pd pd 0 5f
cload_code9 code9 0 5f
cload_code8 code8 0 5f
cload_code7 code7 0 5f
cload_code6 code6 0 5f
cload_code5 code5 0 5f
cload_code4 code4 0 5f
cload_code3 code3 0 5f
cload_code2 code2 0 5f
cload_code1 code1 0 5f
cload_code0 code0 0 5f
cload_ready ready 0 5f
cload_result15 result15 0 5f
cload_result14 result14 0 5f
cload_result13 result13 0 5f
cload_result12 result12 0 5f
cload_result11 result11 0 5f
cload_result10 result10 0 5f
cload_result9 result9 0 5f
cload_result8 result8 0 5f
cload_result7 result7 0 5f
cload_result6 result6 0 5f
cload_result5 result5 0 5f
cload_result4 result4 0 5f
cload_result3 result3 0 5f
cload_result2 result2 0 5f
cload_result1 result1 0 5f
cload_result0 result0 0 5f
