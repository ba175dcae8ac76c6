* stand-ins for the trip-point deck: the top plate as a capacitor and an ideal comparator
* whose trip point is {trip} above the stored level, tracking while strobe is high and
* holding its decision while it is low

.subckt balance_array p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 ptest psense pref reset top hold sense_bot vref vdd vss
rtop top vref 1t
ctop top 0 2200f
rhold hold vref 1t
chold hold 0 500f
rsense sense_bot 0 1g
.ends

.subckt bias_mirror ibias sink sleep vbn vbp vcasp vdd vss
rbias ibias 0 1k
.ends

.subckt preamp inp inn latp latn eq decided store vref vbn vbp vcasp vdd vss
elatp latp 0 inp vref 1
vlatn latn 0 {trip}
.ends

.subckt strongarm_latch latp latn strobe decision decided vdd vss
btrack 0 decision i = 1m * v(strobe) / 1.8 * (0.9 * (1 + tanh(1e7 * (v(latp) - v(latn)))) - v(decision))
chold decision 0 1p
rhold decision 0 1t
rdecided decided 0 1g
.ends

.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
ebuffer x 0 a 0 1
.ends
