* ticsense analog core

.subckt ticsense_core vdd vss vref ibias sense_top sense_bot
+ plate12 plate11 plate10 plate9 plate8 plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0
+ reset eq store strobe pd sleep decision

* boundary buffers
xbuf_plate12 plate12 vss vss vdd vdd pref sky130_fd_sc_hd__buf_2
xbuf_plate11 plate11 vss vss vdd vdd ptest sky130_fd_sc_hd__buf_2
xbuf_plate10 plate10 vss vss vdd vdd psense sky130_fd_sc_hd__buf_2
xbuf_plate9 plate9 vss vss vdd vdd p9 sky130_fd_sc_hd__buf_2
xbuf_plate8 plate8 vss vss vdd vdd p8 sky130_fd_sc_hd__buf_2
xbuf_plate7 plate7 vss vss vdd vdd p7 sky130_fd_sc_hd__buf_2
xbuf_plate6 plate6 vss vss vdd vdd p6 sky130_fd_sc_hd__buf_2
xbuf_plate5 plate5 vss vss vdd vdd p5 sky130_fd_sc_hd__buf_2
xbuf_plate4 plate4 vss vss vdd vdd p4 sky130_fd_sc_hd__buf_2
xbuf_plate3 plate3 vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xbuf_plate2 plate2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xbuf_plate1 plate1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xbuf_plate0 plate0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xbuf_reset reset vss vss vdd vdd reset_drive sky130_fd_sc_hd__buf_2
xbuf_eq eq vss vss vdd vdd eq_drive sky130_fd_sc_hd__buf_2
xbuf_store store vss vss vdd vdd store_drive sky130_fd_sc_hd__buf_2
xbuf_strobe strobe vss vss vdd vdd strobe_drive sky130_fd_sc_hd__buf_2
xbuf_pd pd vss vss vdd vdd pd_drive sky130_fd_sc_hd__buf_2
xbuf_sleep sleep vss vss vdd vdd sleep_drive sky130_fd_sc_hd__buf_2

* blocks
xarray p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 psense ptest pref reset_drive sense_top hold sense_bot
+ vref vdd vss balance_array
xbias ibias pd_drive sleep_drive vbn vbp vcasp vdd vss bias_mirror
xpreamp sense_top hold latp latn eq_drive decided store_drive vref vbn vbp vcasp vdd vss preamp
xlatch latp latn strobe_drive decision decided vdd vss strongarm_latch

.ends ticsense_core
