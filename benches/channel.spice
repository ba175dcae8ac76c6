* whole-channel bench environment: sensor {cs}, test_mode level {test_level}, rst_n released at 0.1 us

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

xchannel vdd vss vref ibias clk rst_n test_mode enable sense_top sense_bot
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done pd ticsense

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
