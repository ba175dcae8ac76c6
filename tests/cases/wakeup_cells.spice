* stand-ins for the wakeup deck: the preamplifier draws 50 uA times v(vbn) times v(vbp),
* vbn follows awake with 50 ns and vbp follows pd low with 200 ns, and the reference is
* 160 kohm on ibias, its conductance times reference_in_sleep while asleep; follows_sleep,
* reference_in_sleep and bias come from the header

.subckt bias_mirror ibias pd sleep vbn vbp vcasp vdd vss
bawake awake 0 v = {bias} * (v(pd) < {vdd / 2} ? 1 : 0) * (1 - {follows_sleep} * (v(sleep) > {vdd / 2} ? 1 : 0))
rawake awake vbn 50k
cawake vbn 0 1p
bwarm warm 0 v = {bias} * (v(pd) < {vdd / 2} ? 1 : 0)
rwarm warm vbp 200k
cwarm vbp 0 1p
rvcasp vcasp 0 1meg
breference ibias vss i = v(ibias) / 160k * (1 + ({reference_in_sleep} - 1) * v(sleep) / {vdd})
rleak ibias vss 10meg
.ends

.subckt preamp inp inn latp latn eq dec store vref vbn vbp vcasp vdd vss
bload vdd vss i = 50u * v(vbn) * v(vbp)
rinp inp vref 1meg
rinn inn vref 1meg
rlatp latp 0 1meg
rlatn latn 0 1meg
.ends

.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
ebuffer x 0 a 0 1
.ends

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
rchannel d s 1meg
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
rchannel d s 1meg
.ends
