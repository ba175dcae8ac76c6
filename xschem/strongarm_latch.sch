v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -260 -20 0 0 {name=p_inp lab=inp}
C {ipin.sym} 260 -20 0 1 {name=p_inn lab=inn}
C {ipin.sym} -600 -960 0 0 {name=p_strobe lab=strobe}
C {opin.sym} 2040 -740 0 0 {name=p_decision lab=decision}
C {opin.sym} 1260 -340 0 0 {name=p_decided lab=decided}
C {iopin.sym} -600 -920 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -880 0 0 {name=p_vss lab=vss}

T {strongarm} -220 -560 0 0 0.4 0.4 {}
T {cross-coupled pairs: L 0.3 for matching, speed to spare} -220 -500 0 0 0.2 0.2 {}
T {small, precharge lasts 250 ns} -640 -360 0 0 0.2 0.2 {}
T {clears the last decision} -640 -160 0 0 0.2 0.2 {}
N -280 -400 -100 -400 {lab=vdd}
N -100 -400 0 -400 {lab=vdd}
N 0 -400 100 -400 {lab=vdd}
N 100 -400 280 -400 {lab=vdd}
N 0 -400 0 -420 {lab=vdd}
C {lab_pin.sym} 0 -420 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -280 -370 -280 -400 {lab=vdd}
N -100 -370 -100 -400 {lab=vdd}
N 100 -370 100 -400 {lab=vdd}
N 280 -370 280 -400 {lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} -300 -340 0 0 {name=M_pre_lo
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -320 -340 -340 -340 {lab=strobe}
C {lab_pin.sym} -340 -340 0 0 {name=l2 sig_type=std_logic lab=strobe}
N -280 -340 -260 -340 {lab=vdd}
C {lab_pin.sym} -260 -340 0 1 {name=l3 sig_type=std_logic lab=vdd}
N -280 -310 -280 -280 {lab=left_out}
N -280 -280 -100 -280 {lab=left_out}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 1 {name=M_pre_ro
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 -340 340 -340 {lab=strobe}
C {lab_pin.sym} 340 -340 0 1 {name=l4 sig_type=std_logic lab=strobe}
N 280 -340 260 -340 {lab=vdd}
C {lab_pin.sym} 260 -340 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 280 -310 280 -280 {lab=right_out}
N 280 -280 100 -280 {lab=right_out}

C {sky130_fd_pr/pfet_01v8.sym} -80 -340 0 1 {name=M_left_p
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -100 -340 -120 -340 {lab=vdd}
C {lab_pin.sym} -120 -340 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 80 -340 0 0 {name=M_right_p
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 100 -340 120 -340 {lab=vdd}
C {lab_pin.sym} 120 -340 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -80 -140 0 1 {name=M_left_n
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -100 -140 -120 -140 {lab=vss}
C {lab_pin.sym} -120 -140 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -140 0 0 {name=M_right_n
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 100 -140 120 -140 {lab=vss}
C {lab_pin.sym} 120 -140 0 1 {name=l9 sig_type=std_logic lab=vss}
N -100 -310 -100 -280 {lab=left_out}
N -100 -280 -100 -240 {lab=left_out}
N -100 -240 -100 -200 {lab=left_out}
N -100 -200 -100 -170 {lab=left_out}
N 100 -310 100 -280 {lab=right_out}
N 100 -280 100 -240 {lab=right_out}
N 100 -240 100 -200 {lab=right_out}
N 100 -200 100 -170 {lab=right_out}
N -60 -340 100 -280 {lab=right_out}
N 60 -340 -100 -280 {lab=left_out}
N -60 -140 100 -200 {lab=right_out}
N 60 -140 -100 -200 {lab=left_out}
N -100 -240 -240 -240 {lab=left_out}
N -240 -240 -440 -240 {lab=left_out}
C {lab_pin.sym} -240 -240 0 0 {name=l10 sig_type=std_logic lab=left_out}
N 100 -240 240 -240 {lab=right_out}
N 240 -240 400 -240 {lab=right_out}
C {lab_pin.sym} 240 -240 0 1 {name=l11 sig_type=std_logic lab=right_out}

C {sky130_fd_pr/pfet_01v8.sym} -300 -140 0 0 {name=M_pre_ld
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -320 -140 -340 -140 {lab=strobe}
C {lab_pin.sym} -340 -140 0 0 {name=l12 sig_type=std_logic lab=strobe}
N -280 -140 -260 -140 {lab=vdd}
C {lab_pin.sym} -260 -140 0 1 {name=l13 sig_type=std_logic lab=vdd}
N -280 -170 -280 -190 {lab=vdd}
C {lab_pin.sym} -280 -190 0 1 {name=l14 sig_type=std_logic lab=vdd}
N -280 -110 -280 -80 {lab=left_drain}
N -280 -80 -100 -80 {lab=left_drain}
C {lab_pin.sym} -280 -80 0 0 {name=l15 sig_type=std_logic lab=left_drain}
N -100 -110 -100 -80 {lab=left_drain}
N -100 -80 -100 -50 {lab=left_drain}
C {sky130_fd_pr/pfet_01v8.sym} 300 -140 0 1 {name=M_pre_rd
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 -140 340 -140 {lab=strobe}
C {lab_pin.sym} 340 -140 0 1 {name=l16 sig_type=std_logic lab=strobe}
N 280 -140 260 -140 {lab=vdd}
C {lab_pin.sym} 260 -140 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 280 -170 280 -190 {lab=vdd}
C {lab_pin.sym} 280 -190 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 280 -110 280 -80 {lab=right_drain}
N 280 -80 100 -80 {lab=right_drain}
C {lab_pin.sym} 280 -80 0 1 {name=l19 sig_type=std_logic lab=right_drain}
N 100 -110 100 -80 {lab=right_drain}
N 100 -80 100 -50 {lab=right_drain}

T {offset sigma 3.7 mV at tt, about
11 fF against the 95 fF Cos} -400 40 0 0 0.2 0.2 {}
N -260 -20 -140 -20 {lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} -120 -20 0 0 {name=M_inp
W=4
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -100 -20 -80 -20 {lab=vss}
C {lab_pin.sym} -80 -20 0 1 {name=l20 sig_type=std_logic lab=vss}
N 260 -20 140 -20 {lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 120 -20 0 1 {name=M_inn
W=4
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 100 -20 80 -20 {lab=vss}
C {lab_pin.sym} 80 -20 0 0 {name=l21 sig_type=std_logic lab=vss}
N -100 10 -100 40 {lab=tail}
N 100 10 100 40 {lab=tail}
N -100 40 0 40 {lab=tail}
N 0 40 100 40 {lab=tail}
C {lab_pin.sym} -100 40 0 0 {name=l22 sig_type=std_logic lab=tail}
N -100 40 -100 70 {lab=tail}
N 100 40 100 70 {lab=tail}
T {tail in two equal units, one each side of the axis} -300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 100 0 0 {name=M_tail_left
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -140 100 -160 100 {lab=strobe}
C {lab_pin.sym} -160 100 0 0 {name=l23 sig_type=std_logic lab=strobe}
N -100 100 -80 100 {lab=vss}
C {lab_pin.sym} -80 100 0 1 {name=l24 sig_type=std_logic lab=vss}
N -100 130 -100 150 {lab=vss}
C {lab_pin.sym} -100 150 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 1 {name=M_tail_right
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 140 100 160 100 {lab=strobe}
C {lab_pin.sym} 160 100 0 1 {name=l91 sig_type=std_logic lab=strobe}
N 100 100 80 100 {lab=vss}
C {lab_pin.sym} 80 100 0 0 {name=l92 sig_type=std_logic lab=vss}
N 100 130 100 150 {lab=vss}
C {lab_pin.sym} 100 150 0 1 {name=l93 sig_type=std_logic lab=vss}
T {2 mV resolves in 1.3 ns at ss} 180 140 0 0 0.2 0.2 {}

N -440 -240 -440 -700 {lab=left_out}
N -440 -700 560 -700 {lab=left_out}
N 400 -240 400 -100 {lab=right_out}
N 400 -100 560 -100 {lab=right_out}

T {hit inverters skewed low,
so decided waits for a clear low} 480 60 0 0 0.2 0.2 {}
N 580 -760 560 -760 {lab=left_out}
N 560 -760 560 -700 {lab=left_out}
N 560 -700 560 -640 {lab=left_out}
N 560 -640 580 -640 {lab=left_out}
N 620 -790 620 -810 {lab=vdd}
C {lab_pin.sym} 620 -810 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -760 0 0 {name=M_left_hit_p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 -760 640 -760 {lab=vdd}
C {lab_pin.sym} 640 -760 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 620 -730 620 -700 {lab=left_hit}
N 620 -700 620 -670 {lab=left_hit}
C {sky130_fd_pr/nfet_01v8.sym} 600 -640 0 0 {name=M_left_hit_n
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -640 640 -640 {lab=vss}
C {lab_pin.sym} 640 -640 0 1 {name=l28 sig_type=std_logic lab=vss}
N 620 -610 620 -590 {lab=vss}
C {lab_pin.sym} 620 -590 0 1 {name=l29 sig_type=std_logic lab=vss}
N 620 -700 680 -700 {lab=left_hit}
N 680 -700 800 -700 {lab=left_hit}
C {lab_pin.sym} 680 -700 0 1 {name=l30 sig_type=std_logic lab=left_hit}

N 580 -160 560 -160 {lab=right_out}
N 560 -160 560 -100 {lab=right_out}
N 560 -100 560 -40 {lab=right_out}
N 560 -40 580 -40 {lab=right_out}
N 620 -190 620 -210 {lab=vdd}
C {lab_pin.sym} 620 -210 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=M_right_hit_p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 -160 640 -160 {lab=vdd}
C {lab_pin.sym} 640 -160 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 620 -130 620 -100 {lab=right_hit}
N 620 -100 620 -70 {lab=right_hit}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=M_right_hit_n
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -40 640 -40 {lab=vss}
C {lab_pin.sym} 640 -40 0 1 {name=l33 sig_type=std_logic lab=vss}
N 620 -10 620 10 {lab=vss}
C {lab_pin.sym} 620 10 0 1 {name=l34 sig_type=std_logic lab=vss}
N 620 -100 720 -100 {lab=right_hit}
N 720 -100 800 -100 {lab=right_hit}
C {lab_pin.sym} 760 -100 0 1 {name=l35 sig_type=std_logic lab=right_hit}

T {small, restores polarity} 780 60 0 0 0.2 0.2 {}
N 820 -760 800 -760 {lab=left_hit}
N 800 -760 800 -700 {lab=left_hit}
N 800 -700 800 -640 {lab=left_hit}
N 800 -640 820 -640 {lab=left_hit}
N 860 -790 860 -810 {lab=vdd}
C {lab_pin.sym} 860 -810 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 -760 0 0 {name=M_set_inv_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 860 -760 880 -760 {lab=vdd}
C {lab_pin.sym} 880 -760 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 860 -730 860 -700 {lab=set_bar}
N 860 -700 860 -670 {lab=set_bar}
C {sky130_fd_pr/nfet_01v8.sym} 840 -640 0 0 {name=M_set_inv_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 860 -640 880 -640 {lab=vss}
C {lab_pin.sym} 880 -640 0 1 {name=l38 sig_type=std_logic lab=vss}
N 860 -610 860 -590 {lab=vss}
C {lab_pin.sym} 860 -590 0 1 {name=l39 sig_type=std_logic lab=vss}
N 860 -700 1060 -700 {lab=set_bar}
N 1060 -700 1240 -700 {lab=set_bar}
C {lab_pin.sym} 1060 -700 0 1 {name=l40 sig_type=std_logic lab=set_bar}

N 820 -160 800 -160 {lab=right_hit}
N 800 -160 800 -100 {lab=right_hit}
N 800 -100 800 -40 {lab=right_hit}
N 800 -40 820 -40 {lab=right_hit}
N 860 -190 860 -210 {lab=vdd}
C {lab_pin.sym} 860 -210 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 -160 0 0 {name=M_clear_inv_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 860 -160 880 -160 {lab=vdd}
C {lab_pin.sym} 880 -160 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 860 -130 860 -100 {lab=clear_bar}
N 860 -100 860 -70 {lab=clear_bar}
C {sky130_fd_pr/nfet_01v8.sym} 840 -40 0 0 {name=M_clear_inv_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 860 -40 880 -40 {lab=vss}
C {lab_pin.sym} 880 -40 0 1 {name=l43 sig_type=std_logic lab=vss}
N 860 -10 860 10 {lab=vss}
C {lab_pin.sym} 860 10 0 1 {name=l44 sig_type=std_logic lab=vss}
N 860 -100 1060 -100 {lab=clear_bar}
N 1060 -100 1240 -100 {lab=clear_bar}
C {lab_pin.sym} 1060 -100 0 1 {name=l45 sig_type=std_logic lab=clear_bar}

T {nor} 740 -580 0 0 0.3 0.3 {}
T {series pair doubled} 850 -430 0 0 0.2 0.2 {}
T {nor pull-downs minimum} 960 -212 0 0 0.2 0.2 {}
N 680 -700 680 -500 {lab=left_hit}
N 680 -500 740 -500 {lab=left_hit}
N 680 -500 680 -300 {lab=left_hit}
N 680 -300 740 -300 {lab=left_hit}
N 720 -100 720 -220 {lab=right_hit}
N 720 -220 720 -400 {lab=right_hit}
N 720 -400 740 -400 {lab=right_hit}
N 720 -220 940 -220 {lab=right_hit}
N 940 -220 940 -300 {lab=right_hit}
N 940 -300 960 -300 {lab=right_hit}
N 780 -530 780 -550 {lab=vdd}
C {lab_pin.sym} 780 -550 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 -500 0 0 {name=M_nor_pa
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 780 -500 800 -500 {lab=vdd}
C {lab_pin.sym} 800 -500 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 780 -470 780 -450 {lab=nor_stack}
N 780 -450 780 -430 {lab=nor_stack}
N 780 -450 800 -450 {lab=nor_stack}
C {lab_pin.sym} 800 -450 0 1 {name=l48 sig_type=std_logic lab=nor_stack}
C {sky130_fd_pr/pfet_01v8.sym} 760 -400 0 0 {name=M_nor_pb
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 780 -400 800 -400 {lab=vdd}
C {lab_pin.sym} 800 -400 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 780 -370 780 -340 {lab=decided_bar}
N 780 -340 780 -330 {lab=decided_bar}
N 780 -340 1000 -340 {lab=decided_bar}
N 1000 -340 1000 -330 {lab=decided_bar}
N 1000 -340 1100 -340 {lab=decided_bar}
C {sky130_fd_pr/nfet_01v8.sym} 760 -300 0 0 {name=M_nor_na
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 780 -300 800 -300 {lab=vss}
C {lab_pin.sym} 800 -300 0 1 {name=l50 sig_type=std_logic lab=vss}
N 780 -270 780 -250 {lab=vss}
C {lab_pin.sym} 780 -250 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=M_nor_nb
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1000 -300 1020 -300 {lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=l52 sig_type=std_logic lab=vss}
N 1000 -270 1000 -250 {lab=vss}
C {lab_pin.sym} 1000 -250 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 -340 0 1 {name=l54 sig_type=std_logic lab=decided_bar}

T {drives the preamp dec switches} 1060 -490 0 0 0.2 0.2 {}
N 1120 -400 1100 -400 {lab=decided_bar}
N 1100 -400 1100 -340 {lab=decided_bar}
N 1100 -340 1100 -280 {lab=decided_bar}
N 1100 -280 1120 -280 {lab=decided_bar}
N 1160 -430 1160 -450 {lab=vdd}
C {lab_pin.sym} 1160 -450 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -400 0 0 {name=M_decided_p
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1160 -400 1180 -400 {lab=vdd}
C {lab_pin.sym} 1180 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 1160 -370 1160 -340 {lab=decided}
N 1160 -340 1160 -310 {lab=decided}
N 1160 -340 1260 -340 {lab=decided}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -280 0 0 {name=M_decided_n
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1160 -280 1180 -280 {lab=vss}
C {lab_pin.sym} 1180 -280 0 1 {name=l57 sig_type=std_logic lab=vss}
N 1160 -250 1160 -230 {lab=vss}
C {lab_pin.sym} 1160 -230 0 1 {name=l58 sig_type=std_logic lab=vss}

T {set-reset latch} 1280 -960 0 0 0.3 0.3 {}
T {small, only holds through precharge} 1260 100 0 0 0.2 0.2 {}
N 1240 -700 1280 -700 {lab=set_bar}
N 1240 -700 1240 -800 {lab=set_bar}
N 1240 -800 1280 -800 {lab=set_bar}
N 1320 -830 1320 -850 {lab=vdd}
C {lab_pin.sym} 1320 -850 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=M_set_pa
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1320 -800 1340 -800 {lab=vdd}
C {lab_pin.sym} 1340 -800 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 1460 -830 1460 -850 {lab=vdd}
C {lab_pin.sym} 1460 -850 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -800 0 0 {name=M_set_pb
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1460 -800 1480 -800 {lab=vdd}
C {lab_pin.sym} 1480 -800 0 1 {name=l62 sig_type=std_logic lab=vdd}
N 1320 -770 1320 -740 {lab=held}
N 1320 -740 1320 -730 {lab=held}
N 1320 -740 1460 -740 {lab=held}
N 1460 -770 1460 -740 {lab=held}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -700 0 0 {name=M_set_na
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 -700 1340 -700 {lab=vss}
C {lab_pin.sym} 1340 -700 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1320 -670 1320 -650 {lab=set_stack}
N 1320 -650 1320 -630 {lab=set_stack}
N 1320 -650 1300 -650 {lab=set_stack}
C {lab_pin.sym} 1300 -650 0 0 {name=l64 sig_type=std_logic lab=set_stack}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -600 0 1 {name=M_set_nb
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 -600 1300 -600 {lab=vss}
C {lab_pin.sym} 1300 -600 0 0 {name=l65 sig_type=std_logic lab=vss}
N 1320 -570 1320 -550 {lab=vss}
C {lab_pin.sym} 1320 -550 0 1 {name=l66 sig_type=std_logic lab=vss}
N 1380 -520 1380 -600 {lab=held_bar}
N 1380 -600 1380 -800 {lab=held_bar}
N 1380 -600 1360 -600 {lab=held_bar}
N 1380 -800 1420 -800 {lab=held_bar}

N 1240 -100 1280 -100 {lab=clear_bar}
N 1240 -100 1240 -200 {lab=clear_bar}
N 1240 -200 1280 -200 {lab=clear_bar}
N 1320 -230 1320 -250 {lab=vdd}
C {lab_pin.sym} 1320 -250 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M_clear_pa
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1320 -200 1340 -200 {lab=vdd}
C {lab_pin.sym} 1340 -200 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 1460 -230 1460 -250 {lab=vdd}
C {lab_pin.sym} 1460 -250 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -200 0 0 {name=M_clear_pb
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1460 -200 1480 -200 {lab=vdd}
C {lab_pin.sym} 1480 -200 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 1320 -170 1320 -140 {lab=held_bar}
N 1320 -140 1320 -130 {lab=held_bar}
N 1320 -140 1460 -140 {lab=held_bar}
N 1460 -170 1460 -140 {lab=held_bar}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M_clear_na
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 -100 1340 -100 {lab=vss}
C {lab_pin.sym} 1340 -100 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1320 -70 1320 -50 {lab=clear_stack}
N 1320 -50 1320 -30 {lab=clear_stack}
N 1320 -50 1300 -50 {lab=clear_stack}
C {lab_pin.sym} 1300 -50 0 0 {name=l72 sig_type=std_logic lab=clear_stack}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 1 {name=M_clear_nb
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 0 1300 0 {lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l73 sig_type=std_logic lab=vss}
N 1320 30 1320 50 {lab=vss}
C {lab_pin.sym} 1320 50 0 1 {name=l74 sig_type=std_logic lab=vss}
N 1380 -280 1380 -200 {lab=held}
N 1380 -200 1380 0 {lab=held}
N 1380 -200 1420 -200 {lab=held}
N 1380 0 1360 0 {lab=held}

N 1460 -740 1550 -740 {lab=held}
N 1550 -740 1650 -740 {lab=held}
C {lab_pin.sym} 1550 -740 0 1 {name=l75 sig_type=std_logic lab=held}
N 1650 -740 1650 -520 {lab=held}
N 1650 -520 1500 -280 {lab=held}
N 1500 -280 1380 -280 {lab=held}
N 1460 -140 1550 -140 {lab=held_bar}
N 1550 -140 1650 -140 {lab=held_bar}
C {lab_pin.sym} 1550 -140 0 1 {name=l76 sig_type=std_logic lab=held_bar}
N 1650 -140 1650 -280 {lab=held_bar}
N 1650 -280 1500 -520 {lab=held_bar}
N 1500 -520 1380 -520 {lab=held_bar}

T {output buffers} 1740 -960 0 0 0.3 0.3 {}
T {fanout 2 from the latch} 1700 -600 0 0 0.2 0.2 {}
T {20 fF, strobe to decision
1.25 ns at ss} 1880 -600 0 0 0.2 0.2 {}
N 1650 -740 1720 -740 {lab=held}
N 1740 -800 1720 -800 {lab=held}
N 1720 -800 1720 -740 {lab=held}
N 1720 -740 1720 -680 {lab=held}
N 1720 -680 1740 -680 {lab=held}
N 1780 -830 1780 -850 {lab=vdd}
C {lab_pin.sym} 1780 -850 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -800 0 0 {name=M_out_first_p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1780 -800 1800 -800 {lab=vdd}
C {lab_pin.sym} 1800 -800 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 1780 -770 1780 -740 {lab=decision_bar}
N 1780 -740 1780 -710 {lab=decision_bar}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -680 0 0 {name=M_out_first_n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1780 -680 1800 -680 {lab=vss}
C {lab_pin.sym} 1800 -680 0 1 {name=l79 sig_type=std_logic lab=vss}
N 1780 -650 1780 -630 {lab=vss}
C {lab_pin.sym} 1780 -630 0 1 {name=l80 sig_type=std_logic lab=vss}
N 1780 -740 1830 -740 {lab=decision_bar}
N 1830 -740 1880 -740 {lab=decision_bar}
C {lab_pin.sym} 1830 -740 0 1 {name=l81 sig_type=std_logic lab=decision_bar}
N 1900 -800 1880 -800 {lab=decision_bar}
N 1880 -800 1880 -740 {lab=decision_bar}
N 1880 -740 1880 -680 {lab=decision_bar}
N 1880 -680 1900 -680 {lab=decision_bar}
N 1940 -830 1940 -850 {lab=vdd}
C {lab_pin.sym} 1940 -850 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -800 0 0 {name=M_out_p
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1940 -800 1960 -800 {lab=vdd}
C {lab_pin.sym} 1960 -800 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 1940 -770 1940 -740 {lab=decision}
N 1940 -740 1940 -710 {lab=decision}
N 1940 -740 2040 -740 {lab=decision}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -680 0 0 {name=M_out_n
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1940 -680 1960 -680 {lab=vss}
C {lab_pin.sym} 1960 -680 0 1 {name=l84 sig_type=std_logic lab=vss}
N 1940 -650 1940 -630 {lab=vss}
C {lab_pin.sym} 1940 -630 0 1 {name=l85 sig_type=std_logic lab=vss}

T {same load on held_bar as on held} 1700 0 0 0 0.2 0.2 {}
N 1650 -140 1720 -140 {lab=held_bar}
N 1740 -200 1720 -200 {lab=held_bar}
N 1720 -200 1720 -140 {lab=held_bar}
N 1720 -140 1720 -80 {lab=held_bar}
N 1720 -80 1740 -80 {lab=held_bar}
N 1780 -230 1780 -250 {lab=vdd}
C {lab_pin.sym} 1780 -250 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -200 0 0 {name=M_dummy_p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1780 -200 1800 -200 {lab=vdd}
C {lab_pin.sym} 1800 -200 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 1780 -170 1780 -140 {lab=spare}
N 1780 -140 1780 -110 {lab=spare}
N 1780 -140 1840 -140 {lab=spare}
C {lab_pin.sym} 1840 -140 0 1 {name=l88 sig_type=std_logic lab=spare}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -80 0 0 {name=M_dummy_n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1780 -80 1800 -80 {lab=vss}
C {lab_pin.sym} 1800 -80 0 1 {name=l89 sig_type=std_logic lab=vss}
N 1780 -50 1780 -30 {lab=vss}
C {lab_pin.sym} 1780 -30 0 1 {name=l90 sig_type=std_logic lab=vss}
