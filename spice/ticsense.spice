* ticsense top level

.subckt ticsense vdd vss vref ibias clk rst_n test_mode enable osr2 osr1 osr0 sense_top sense_bot
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done pd ready
+ result15 result14 result13 result12 result11 result10 result9 result8
+ result7 result6 result5 result4 result3 result2 result1 result0

* logic
aclock_in [clk rst_n test_mode enable decision osr2 osr1 osr0]
+ [d_clk d_rst_n d_test_mode d_enable d_decision d_osr2 d_osr1 d_osr0] ticsense_to_logic
aboundary [d_clk d_rst_n d_test_mode d_enable d_decision d_osr2 d_osr1 d_osr0]
+ [d_plate12 d_plate11 d_plate10 d_plate9 d_plate8 d_plate7 d_plate6 d_plate5 d_plate4
+  d_plate3 d_plate2 d_plate1 d_plate0 d_reset d_eq d_store d_strobe d_done d_pd d_sleep
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ready
+  d_result15 d_result14 d_result13 d_result12 d_result11 d_result10 d_result9 d_result8
+  d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0] ticsense_logic
aout [d_plate12 d_plate11 d_plate10 d_plate9 d_plate8 d_plate7 d_plate6 d_plate5 d_plate4
+     d_plate3 d_plate2 d_plate1 d_plate0 d_reset d_eq d_store d_strobe d_done d_pd d_sleep
+     d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ready
+     d_result15 d_result14 d_result13 d_result12 d_result11 d_result10 d_result9 d_result8
+     d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0]
+    [plate12 plate11 plate10 plate9 plate8 plate7 plate6 plate5 plate4
+     plate3 plate2 plate1 plate0 reset eq store strobe done pd sleep
+     code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ready
+     result15 result14 result13 result12 result11 result10 result9 result8
+     result7 result6 result5 result4 result3 result2 result1 result0] ticsense_from_logic

.model ticsense_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_control.vvp"]
.model ticsense_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model ticsense_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* analog core
xcore vdd vss vref ibias sense_top sense_bot
+ plate12 plate11 plate10 plate9 plate8 plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0
+ reset eq store strobe pd sleep decision ticsense_core

.ends ticsense
