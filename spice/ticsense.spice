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
+  d_plate3 d_plate2 d_plate1 d_plate0 d_reset d_eq d_store d_strobe d_done d_pd
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ready
+  d_result15 d_result14 d_result13 d_result12 d_result11 d_result10 d_result9 d_result8
+  d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0] ticsense_logic
aout [d_plate12 d_plate11 d_plate10 d_plate9 d_plate8 d_plate7 d_plate6 d_plate5 d_plate4
+     d_plate3 d_plate2 d_plate1 d_plate0 d_reset d_eq d_store d_strobe d_done d_pd
+     d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ready
+     d_result15 d_result14 d_result13 d_result12 d_result11 d_result10 d_result9 d_result8
+     d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0]
+    [l_plate12 l_plate11 l_plate10 l_plate9 l_plate8 l_plate7 l_plate6 l_plate5 l_plate4
+     l_plate3 l_plate2 l_plate1 l_plate0 l_reset l_eq l_store l_strobe l_done l_pd
+     l_code9 l_code8 l_code7 l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_ready
+     l_result15 l_result14 l_result13 l_result12 l_result11 l_result10 l_result9 l_result8
+     l_result7 l_result6 l_result5 l_result4 l_result3 l_result2 l_result1 l_result0] ticsense_from_logic

.model ticsense_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_control.vvp"]
.model ticsense_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model ticsense_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* boundary buffers
xbuf_plate12 l_plate12 vss vss vdd vdd pref sky130_fd_sc_hd__buf_2
xbuf_plate11 l_plate11 vss vss vdd vdd ptest sky130_fd_sc_hd__buf_2
xbuf_plate10 l_plate10 vss vss vdd vdd psense sky130_fd_sc_hd__buf_2
xbuf_plate9 l_plate9 vss vss vdd vdd p9 sky130_fd_sc_hd__buf_2
xbuf_plate8 l_plate8 vss vss vdd vdd p8 sky130_fd_sc_hd__buf_2
xbuf_plate7 l_plate7 vss vss vdd vdd p7 sky130_fd_sc_hd__buf_2
xbuf_plate6 l_plate6 vss vss vdd vdd p6 sky130_fd_sc_hd__buf_2
xbuf_plate5 l_plate5 vss vss vdd vdd p5 sky130_fd_sc_hd__buf_2
xbuf_plate4 l_plate4 vss vss vdd vdd p4 sky130_fd_sc_hd__buf_2
xbuf_plate3 l_plate3 vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xbuf_plate2 l_plate2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xbuf_plate1 l_plate1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xbuf_plate0 l_plate0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xbuf_reset l_reset vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_eq l_eq vss vss vdd vdd eq sky130_fd_sc_hd__buf_2
xbuf_store l_store vss vss vdd vdd store sky130_fd_sc_hd__buf_2
xbuf_strobe l_strobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xbuf_done l_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_pd l_pd vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_code9 l_code9 vss vss vdd vdd code9 sky130_fd_sc_hd__buf_2
xbuf_code8 l_code8 vss vss vdd vdd code8 sky130_fd_sc_hd__buf_2
xbuf_code7 l_code7 vss vss vdd vdd code7 sky130_fd_sc_hd__buf_2
xbuf_code6 l_code6 vss vss vdd vdd code6 sky130_fd_sc_hd__buf_2
xbuf_code5 l_code5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf_code4 l_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 l_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 l_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 l_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 l_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_ready l_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xbuf_result15 l_result15 vss vss vdd vdd result15 sky130_fd_sc_hd__buf_2
xbuf_result14 l_result14 vss vss vdd vdd result14 sky130_fd_sc_hd__buf_2
xbuf_result13 l_result13 vss vss vdd vdd result13 sky130_fd_sc_hd__buf_2
xbuf_result12 l_result12 vss vss vdd vdd result12 sky130_fd_sc_hd__buf_2
xbuf_result11 l_result11 vss vss vdd vdd result11 sky130_fd_sc_hd__buf_2
xbuf_result10 l_result10 vss vss vdd vdd result10 sky130_fd_sc_hd__buf_2
xbuf_result9 l_result9 vss vss vdd vdd result9 sky130_fd_sc_hd__buf_2
xbuf_result8 l_result8 vss vss vdd vdd result8 sky130_fd_sc_hd__buf_2
xbuf_result7 l_result7 vss vss vdd vdd result7 sky130_fd_sc_hd__buf_2
xbuf_result6 l_result6 vss vss vdd vdd result6 sky130_fd_sc_hd__buf_2
xbuf_result5 l_result5 vss vss vdd vdd result5 sky130_fd_sc_hd__buf_2
xbuf_result4 l_result4 vss vss vdd vdd result4 sky130_fd_sc_hd__buf_2
xbuf_result3 l_result3 vss vss vdd vdd result3 sky130_fd_sc_hd__buf_2
xbuf_result2 l_result2 vss vss vdd vdd result2 sky130_fd_sc_hd__buf_2
xbuf_result1 l_result1 vss vss vdd vdd result1 sky130_fd_sc_hd__buf_2
xbuf_result0 l_result0 vss vss vdd vdd result0 sky130_fd_sc_hd__buf_2

* analog
xarray p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 psense ptest pref reset sense_top hold sense_bot
+ vref vdd vss balance_array
xbias ibias pd vbn vbp vcasp vdd vss bias_mirror
xpreamp sense_top hold latp latn eq decided store vref vbn vbp vcasp vdd vss preamp
xlatch latp latn strobe decision decided vdd vss strongarm_latch

* estimated loads of the wiring between the blocks, until the channel is drawn
cw_latp latp vss 5f
cw_latn latn vss 5f
cw_decided decided vss 5f
cw_decision decision vss 5f
cw_p0 p0 vss 15f
cw_p1 p1 vss 15f
cw_p2 p2 vss 15f
cw_p3 p3 vss 15f
cw_p4 p4 vss 15f
cw_p5 p5 vss 15f
cw_p6 p6 vss 15f
cw_p7 p7 vss 15f
cw_p8 p8 vss 15f
cw_p9 p9 vss 15f
cw_psense psense vss 15f
cw_ptest ptest vss 15f
cw_pref pref vss 15f
cw_reset reset vss 20f
cw_eq eq vss 10f
cw_store store vss 10f
cw_strobe strobe vss 10f

.ends ticsense
