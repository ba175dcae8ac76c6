v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -320 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} 320 -300 0 1 {name=p2 lab=inn}
C {iopin.sym} 1800 40 0 0 {name=p3 lab=latp}
C {iopin.sym} 1800 300 0 0 {name=p4 lab=latn}
C {ipin.sym} -1700 -720 0 0 {name=p5 lab=eq}
C {ipin.sym} -1700 -680 0 0 {name=p6 lab=dec}
C {ipin.sym} 1480 620 0 0 {name=p7 lab=store}
C {iopin.sym} -1700 -640 0 0 {name=p8 lab=vref}
C {ipin.sym} -1700 -600 0 0 {name=p9 lab=vbn}
C {ipin.sym} -1700 -560 0 0 {name=p10 lab=vbp}
C {ipin.sym} -1700 -520 0 0 {name=p11 lab=vcasp}
C {iopin.sym} -1700 -480 0 0 {name=p12 lab=vdd}
C {iopin.sym} -1700 -440 0 0 {name=p13 lab=vss}

T {folding sources and cascodes} -780 -760 0 0 0.3 0.3 {}
T {seven reference units give 35 uA,
the pair's 30 uA and the 5 uA fold} -1380 -720 0 0 0.2 0.2 {}
T {seven reference units give 35 uA,
the pair's 30 uA and the 5 uA fold} 1380 -720 0 1 0.2 0.2 {}
N -1360 -620 -1160 -620 {lab=vdd}
N -1160 -620 -960 -620 {lab=vdd}
N -960 -620 -760 -620 {lab=vdd}
N 760 -620 960 -620 {lab=vdd}
N 960 -620 1160 -620 {lab=vdd}
N 1160 -620 1360 -620 {lab=vdd}
N -1360 -590 -1360 -620 {lab=vdd}
N -1160 -590 -1160 -620 {lab=vdd}
N -960 -590 -960 -620 {lab=vdd}
N 960 -590 960 -620 {lab=vdd}
N 1160 -590 1160 -620 {lab=vdd}
N 1360 -590 1360 -620 {lab=vdd}
N -760 -620 -560 -620 {lab=vdd}
N -560 -620 -360 -620 {lab=vdd}
N -360 -620 -160 -620 {lab=vdd}
N -160 -620 0 -620 {lab=vdd}
N 0 -620 160 -620 {lab=vdd}
N 160 -620 360 -620 {lab=vdd}
N 360 -620 560 -620 {lab=vdd}
N 560 -620 760 -620 {lab=vdd}
N 0 -620 0 -650 {lab=vdd}
C {lab_pin.sym} 0 -650 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -760 -590 -760 -620 {lab=vdd}
N -560 -590 -560 -620 {lab=vdd}
N -360 -590 -360 -620 {lab=vdd}
N -160 -590 -160 -620 {lab=vdd}
N 160 -590 160 -620 {lab=vdd}
N 360 -590 360 -620 {lab=vdd}
N 560 -590 560 -620 {lab=vdd}
N 760 -590 760 -620 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -780 -560 0 0 {name=source_n1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -800 -560 -820 -560 {lab=vbp}
C {lab_pin.sym} -820 -560 0 0 {name=l2 sig_type=std_logic lab=vbp}
N -760 -560 -740 -560 {lab=vdd}
C {lab_pin.sym} -740 -560 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -580 -560 0 0 {name=source_n2
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -600 -560 -620 -560 {lab=vbp}
C {lab_pin.sym} -620 -560 0 0 {name=l4 sig_type=std_logic lab=vbp}
N -560 -560 -540 -560 {lab=vdd}
C {lab_pin.sym} -540 -560 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -560 0 0 {name=source_n3
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -400 -560 -420 -560 {lab=vbp}
C {lab_pin.sym} -420 -560 0 0 {name=l6 sig_type=std_logic lab=vbp}
N -360 -560 -340 -560 {lab=vdd}
C {lab_pin.sym} -340 -560 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -560 0 0 {name=source_n4
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -200 -560 -220 -560 {lab=vbp}
C {lab_pin.sym} -220 -560 0 0 {name=l8 sig_type=std_logic lab=vbp}
N -160 -560 -140 -560 {lab=vdd}
C {lab_pin.sym} -140 -560 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -980 -560 0 0 {name=source_n5
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -1000 -560 -1020 -560 {lab=vbp}
C {lab_pin.sym} -1020 -560 0 0 {name=l73 sig_type=std_logic lab=vbp}
N -960 -560 -940 -560 {lab=vdd}
C {lab_pin.sym} -940 -560 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1180 -560 0 0 {name=source_n6
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -1200 -560 -1220 -560 {lab=vbp}
C {lab_pin.sym} -1220 -560 0 0 {name=l75 sig_type=std_logic lab=vbp}
N -1160 -560 -1140 -560 {lab=vdd}
C {lab_pin.sym} -1140 -560 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1380 -560 0 0 {name=source_n7
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -1400 -560 -1420 -560 {lab=vbp}
C {lab_pin.sym} -1420 -560 0 0 {name=l77 sig_type=std_logic lab=vbp}
N -1360 -560 -1340 -560 {lab=vdd}
C {lab_pin.sym} -1340 -560 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -560 0 1 {name=source_p1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 800 -560 820 -560 {lab=vbp}
C {lab_pin.sym} 820 -560 0 1 {name=l10 sig_type=std_logic lab=vbp}
N 760 -560 740 -560 {lab=vdd}
C {lab_pin.sym} 740 -560 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -560 0 1 {name=source_p2
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 600 -560 620 -560 {lab=vbp}
C {lab_pin.sym} 620 -560 0 1 {name=l12 sig_type=std_logic lab=vbp}
N 560 -560 540 -560 {lab=vdd}
C {lab_pin.sym} 540 -560 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -560 0 1 {name=source_p3
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 400 -560 420 -560 {lab=vbp}
C {lab_pin.sym} 420 -560 0 1 {name=l14 sig_type=std_logic lab=vbp}
N 360 -560 340 -560 {lab=vdd}
C {lab_pin.sym} 340 -560 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -560 0 1 {name=source_p4
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 200 -560 220 -560 {lab=vbp}
C {lab_pin.sym} 220 -560 0 1 {name=l16 sig_type=std_logic lab=vbp}
N 160 -560 140 -560 {lab=vdd}
C {lab_pin.sym} 140 -560 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -560 0 1 {name=source_p5
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1000 -560 1020 -560 {lab=vbp}
C {lab_pin.sym} 1020 -560 0 1 {name=l79 sig_type=std_logic lab=vbp}
N 960 -560 940 -560 {lab=vdd}
C {lab_pin.sym} 940 -560 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -560 0 1 {name=source_p6
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1200 -560 1220 -560 {lab=vbp}
C {lab_pin.sym} 1220 -560 0 1 {name=l81 sig_type=std_logic lab=vbp}
N 1160 -560 1140 -560 {lab=vdd}
C {lab_pin.sym} 1140 -560 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -560 0 1 {name=source_p7
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1400 -560 1420 -560 {lab=vbp}
C {lab_pin.sym} 1420 -560 0 1 {name=l83 sig_type=std_logic lab=vbp}
N 1360 -560 1340 -560 {lab=vdd}
C {lab_pin.sym} 1340 -560 0 0 {name=l84 sig_type=std_logic lab=vdd}

N -1360 -530 -1360 -480 {lab=foldn}
N -1160 -530 -1160 -480 {lab=foldn}
N -960 -530 -960 -480 {lab=foldn}
N -1360 -480 -1160 -480 {lab=foldn}
N -1160 -480 -960 -480 {lab=foldn}
N -960 -480 -760 -480 {lab=foldn}
N -760 -530 -760 -480 {lab=foldn}
N -560 -530 -560 -480 {lab=foldn}
N -360 -530 -360 -480 {lab=foldn}
N -160 -530 -160 -480 {lab=foldn}
N -760 -480 -560 -480 {lab=foldn}
N -560 -480 -360 -480 {lab=foldn}
N -360 -480 -160 -480 {lab=foldn}
C {lab_pin.sym} -360 -480 0 1 {name=l18 sig_type=std_logic lab=foldn}
N 1360 -530 1360 -480 {lab=foldp}
N 1160 -530 1160 -480 {lab=foldp}
N 960 -530 960 -480 {lab=foldp}
N 1360 -480 1160 -480 {lab=foldp}
N 1160 -480 960 -480 {lab=foldp}
N 960 -480 760 -480 {lab=foldp}
N 760 -530 760 -480 {lab=foldp}
N 560 -530 560 -480 {lab=foldp}
N 360 -530 360 -480 {lab=foldp}
N 160 -530 160 -480 {lab=foldp}
N 760 -480 560 -480 {lab=foldp}
N 560 -480 360 -480 {lab=foldp}
N 360 -480 160 -480 {lab=foldp}
C {lab_pin.sym} 360 -480 0 0 {name=l19 sig_type=std_logic lab=foldp}

N -760 -480 -760 -430 {lab=foldn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -780 -400 0 0 {name=cascode_n
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -800 -400 -820 -400 {lab=vcasp}
C {lab_pin.sym} -820 -400 0 0 {name=l20 sig_type=std_logic lab=vcasp}
N -760 -400 -740 -400 {lab=vdd}
C {lab_pin.sym} -740 -400 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {5 uA, short and wide to keep
the folding node pole far out} -740 -350 0 0 0.2 0.2 {}
N 760 -480 760 -430 {lab=foldp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -400 0 1 {name=cascode_p
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 800 -400 820 -400 {lab=vcasp}
C {lab_pin.sym} 820 -400 0 1 {name=l22 sig_type=std_logic lab=vcasp}
N 760 -400 740 -400 {lab=vdd}
C {lab_pin.sym} 740 -400 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {matches cascode_n} 740 -350 0 1 0.2 0.2 {}

T {input pair and tail} -120 -460 0 0 0.3 0.3 {}
T {W/L 125 keeps 30 uA near weak inversion,
gm 0.61 mS, twice the noise gm at 15 uA.
20 um2 as before, so 1/f and offset hold,
cgg 88 fF on the top plate. Each side is
two 25 um halves, placed A B B A} -120 -420 0 0 0.2 0.2 {}
N -160 -480 -160 -330 {lab=foldn}
N -320 -300 -200 -300 {lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} -180 -300 0 0 {name=input_p[1:0]
W=25
L=0.4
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
N -160 -300 -140 -300 {lab=vss}
C {lab_pin.sym} -140 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
N 160 -480 160 -330 {lab=foldp}
N 320 -300 200 -300 {lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 1 {name=input_n[1:0]
W=25
L=0.4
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
N 160 -300 140 -300 {lab=vss}
C {lab_pin.sym} 140 -300 0 0 {name=l25 sig_type=std_logic lab=vss}
T {matches input_p} 220 -260 0 0 0.2 0.2 {}

N -160 -270 -160 -220 {lab=tail}
N 160 -270 160 -220 {lab=tail}
N -160 -220 0 -220 {lab=tail}
N 0 -220 160 -220 {lab=tail}
N 0 -220 0 -160 {lab=tail}
C {lab_pin.sym} -160 -220 0 0 {name=l26 sig_type=std_logic lab=tail}
N -500 -160 -400 -160 {lab=tail}
N -400 -160 -300 -160 {lab=tail}
N -300 -160 -200 -160 {lab=tail}
N -200 -160 -100 -160 {lab=tail}
N -100 -160 0 -160 {lab=tail}
N 0 -160 100 -160 {lab=tail}
N 100 -160 200 -160 {lab=tail}
N 200 -160 300 -160 {lab=tail}
N 300 -160 400 -160 {lab=tail}
N 400 -160 500 -160 {lab=tail}
N 500 -160 600 -160 {lab=tail}
N -500 -130 -500 -160 {lab=tail}
N -400 -130 -400 -160 {lab=tail}
N -300 -130 -300 -160 {lab=tail}
N -200 -130 -200 -160 {lab=tail}
N -100 -130 -100 -160 {lab=tail}
N 0 -130 0 -160 {lab=tail}
N 100 -130 100 -160 {lab=tail}
N 200 -130 200 -160 {lab=tail}
N 300 -130 300 -160 {lab=tail}
N 400 -130 400 -160 {lab=tail}
N 500 -130 500 -160 {lab=tail}
N 600 -130 600 -160 {lab=tail}
N -500 -70 -500 -40 {lab=vss}
N -400 -70 -400 -40 {lab=vss}
N -300 -70 -300 -40 {lab=vss}
N -200 -70 -200 -40 {lab=vss}
N -100 -70 -100 -40 {lab=vss}
N 0 -70 0 -40 {lab=vss}
N 100 -70 100 -40 {lab=vss}
N 200 -70 200 -40 {lab=vss}
N 300 -70 300 -40 {lab=vss}
N 400 -70 400 -40 {lab=vss}
N 500 -70 500 -40 {lab=vss}
N 600 -70 600 -40 {lab=vss}
N -500 -40 -400 -40 {lab=vss}
N -400 -40 -300 -40 {lab=vss}
N -300 -40 -200 -40 {lab=vss}
N -200 -40 -100 -40 {lab=vss}
N -100 -40 0 -40 {lab=vss}
N 0 -40 100 -40 {lab=vss}
N 100 -40 200 -40 {lab=vss}
N 200 -40 300 -40 {lab=vss}
N 300 -40 400 -40 {lab=vss}
N 400 -40 500 -40 {lab=vss}
N 500 -40 600 -40 {lab=vss}
N 0 -40 0 -10 {lab=vss}
C {lab_pin.sym} 0 -10 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -520 -100 0 0 {name=tail1
W=2
L=1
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
N -540 -100 -560 -100 {lab=vbn}
C {lab_pin.sym} -560 -100 0 0 {name=l28 sig_type=std_logic lab=vbn}
N -500 -100 -480 -100 {lab=vss}
C {lab_pin.sym} -480 -100 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -320 -100 0 0 {name=tail2
W=2
L=1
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
N -340 -100 -360 -100 {lab=vbn}
C {lab_pin.sym} -360 -100 0 0 {name=l30 sig_type=std_logic lab=vbn}
N -300 -100 -280 -100 {lab=vss}
C {lab_pin.sym} -280 -100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 -100 0 0 {name=tail3
W=2
L=1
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
N -140 -100 -160 -100 {lab=vbn}
C {lab_pin.sym} -160 -100 0 0 {name=l32 sig_type=std_logic lab=vbn}
N -100 -100 -80 -100 {lab=vss}
C {lab_pin.sym} -80 -100 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -100 0 0 {name=tail4
W=2
L=1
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
N 60 -100 40 -100 {lab=vbn}
C {lab_pin.sym} 40 -100 0 0 {name=l34 sig_type=std_logic lab=vbn}
N 100 -100 120 -100 {lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 -100 0 0 {name=tail5
W=2
L=1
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
N 260 -100 240 -100 {lab=vbn}
C {lab_pin.sym} 240 -100 0 0 {name=l36 sig_type=std_logic lab=vbn}
N 300 -100 320 -100 {lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=tail6
W=2
L=1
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
N 460 -100 440 -100 {lab=vbn}
C {lab_pin.sym} 440 -100 0 0 {name=l38 sig_type=std_logic lab=vbn}
N 500 -100 520 -100 {lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -420 -100 0 0 {name=tail7
W=2
L=1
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
N -440 -100 -460 -100 {lab=vbn}
C {lab_pin.sym} -460 -100 0 0 {name=l85 sig_type=std_logic lab=vbn}
N -400 -100 -380 -100 {lab=vss}
C {lab_pin.sym} -380 -100 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -220 -100 0 0 {name=tail8
W=2
L=1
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
N -240 -100 -260 -100 {lab=vbn}
C {lab_pin.sym} -260 -100 0 0 {name=l87 sig_type=std_logic lab=vbn}
N -200 -100 -180 -100 {lab=vss}
C {lab_pin.sym} -180 -100 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -100 0 0 {name=tail9
W=2
L=1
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
N -40 -100 -60 -100 {lab=vbn}
C {lab_pin.sym} -60 -100 0 0 {name=l89 sig_type=std_logic lab=vbn}
N 0 -100 20 -100 {lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -100 0 0 {name=tail10
W=2
L=1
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
N 160 -100 140 -100 {lab=vbn}
C {lab_pin.sym} 140 -100 0 0 {name=l91 sig_type=std_logic lab=vbn}
N 200 -100 220 -100 {lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=tail11
W=2
L=1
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
N 360 -100 340 -100 {lab=vbn}
C {lab_pin.sym} 340 -100 0 0 {name=l93 sig_type=std_logic lab=vbn}
N 400 -100 420 -100 {lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 0 {name=tail12
W=2
L=1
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
N 560 -100 540 -100 {lab=vbn}
C {lab_pin.sym} 540 -100 0 0 {name=l95 sig_type=std_logic lab=vbn}
N 600 -100 620 -100 {lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l96 sig_type=std_logic lab=vss}
T {twelve reference units give 60 uA,
twice the pair's first current for twice its gm} 120 0 0 0 0.2 0.2 {}

T {loads and common-mode feedback} -660 480 0 0 0.3 0.3 {}
N -760 -370 -760 40 {lab=outn}
N -760 40 -760 230 {lab=outn}
N -760 40 -560 40 {lab=outn}
N -560 40 -420 40 {lab=outn}
C {lab_pin.sym} -560 70 0 0 {name=l115 sig_type=std_logic lab=outn,load_n_tap[8:0]}
N -420 40 -420 70 {lab=outn}
C {lab_pin.sym} -760 40 0 0 {name=l40 sig_type=std_logic lab=outn}
N 760 -370 760 40 {lab=outp}
N 760 40 760 230 {lab=outp}
N 760 40 560 40 {lab=outp}
N 560 40 420 40 {lab=outp}
C {lab_pin.sym} 560 70 0 1 {name=l116 sig_type=std_logic lab=outp,load_p_tap[8:0]}
N 420 40 420 70 {lab=outp}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 100 0 0 {name=load_n[9:0]
L=27.52
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -580 100 -600 100 {lab=vss}
C {lab_pin.sym} -600 100 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 100 0 0 {name=lead_n model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 100 0 1 {name=load_p[9:0]
L=27.52
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 580 100 600 100 {lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 100 0 1 {name=lead_p model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} -560 130 0 0 {name=l117 sig_type=std_logic lab=load_n_tap[8:0],cm}
N -420 130 -420 160 {lab=cm}
C {lab_pin.sym} 560 130 0 1 {name=l118 sig_type=std_logic lab=load_p_tap[8:0],cm}
N 420 130 420 160 {lab=cm}
N -680 160 -560 160 {lab=cm}
N -560 160 -420 160 {lab=cm}
N -420 160 0 160 {lab=cm}
N 0 160 420 160 {lab=cm}
N 420 160 560 160 {lab=cm}
N 560 160 680 160 {lab=cm}
C {lab_pin.sym} 0 160 0 1 {name=l43 sig_type=std_logic lab=cm}
T {load_n and lead_n match load_p and lead_p} -640 180 0 0 0.2 0.2 {}
T {315 kohm senses the output common
mode, shunt_p and shunt_n set the gain.
Each is ten 27.52 um segments in series,
the resistance of one 280 um strip with
its nine extra contacts} 640 180 0 1 0.2 0.2 {}
T {9.5 fF lead across load_p lifts the
common-mode phase margin above 60 deg} 320 60 0 1 0.2 0.2 {}

N -720 260 -680 260 {lab=cm}
N -680 260 -680 160 {lab=cm}
C {sky130_fd_pr/nfet_01v8.sym} -740 260 0 1 {name=sink_n
W=2
L=1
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
N -760 260 -780 260 {lab=vss}
C {lab_pin.sym} -780 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {5 uA, its gate sets the output
common mode near 0.85 V} -640 240 0 0 0.2 0.2 {}
N -760 290 -760 320 {lab=degenerate_n}
N -760 320 -760 350 {lab=degenerate_n}
C {lab_pin.sym} -760 320 0 1 {name=l45 sig_type=std_logic lab=degenerate_n}
C {sky130_fd_pr/res_high_po_0p35.sym} -760 380 0 0 {name=degeneration_n
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -780 380 -800 380 {lab=vss}
C {lab_pin.sym} -800 380 0 0 {name=l46 sig_type=std_logic lab=vss}
N -760 410 -760 440 {lab=vss}
C {lab_pin.sym} -760 440 0 1 {name=l47 sig_type=std_logic lab=vss}
T {28 kohm lowers the common-mode
loop gain and the sink noise} -640 360 0 0 0.2 0.2 {}
N 720 260 680 260 {lab=cm}
N 680 260 680 160 {lab=cm}
C {sky130_fd_pr/nfet_01v8.sym} 740 260 0 0 {name=sink_p
W=2
L=1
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
N 760 260 780 260 {lab=vss}
C {lab_pin.sym} 780 260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matches sink_n} 640 240 0 1 0.2 0.2 {}
N 760 290 760 320 {lab=degenerate_p}
N 760 320 760 350 {lab=degenerate_p}
C {lab_pin.sym} 760 320 0 0 {name=l49 sig_type=std_logic lab=degenerate_p}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 380 0 1 {name=degeneration_p
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 780 380 800 380 {lab=vss}
C {lab_pin.sym} 800 380 0 1 {name=l50 sig_type=std_logic lab=vss}
N 760 410 760 440 {lab=vss}
C {lab_pin.sym} 760 440 0 0 {name=l51 sig_type=std_logic lab=vss}
T {matches degeneration_n} 640 360 0 1 0.2 0.2 {}

N -760 40 -880 40 {lab=outn}
N -880 40 -880 520 {lab=outn}
N -880 520 900 520 {lab=outn}
N 900 520 900 300 {lab=outn}
N 900 300 920 300 {lab=outn}
N 920 300 1010 300 {lab=outn}
N 1010 300 1100 300 {lab=outn}
N 1100 300 1210 300 {lab=outn}
N 1210 300 1320 300 {lab=outn}
N 1320 300 1450 300 {lab=outn}
N 760 40 900 40 {lab=outp}
N 900 40 920 40 {lab=outp}
N 920 40 1010 40 {lab=outp}
N 1010 40 1100 40 {lab=outp}
N 1100 40 1210 40 {lab=outp}
N 1210 40 1320 40 {lab=outp}
N 1320 40 1450 40 {lab=outp}
C {lab_pin.sym} 900 40 0 0 {name=l52 sig_type=std_logic lab=outp}

T {band limit} 880 70 0 0 0.3 0.3 {}
N 920 40 920 140 {lab=outp}
N 920 200 920 300 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 170 0 0 {name=band_p model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 170 2 0 {name=band_n model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 140 0 0 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 200 0 0 {name=l152 sig_type=std_logic lab=outn}
T {103 fF across the outputs
narrows the noise band, and
the drawn outputs add about
20 fF of their own, so the
store-phase time constant
stays at 57 ns at ss. Two
halves in anti-parallel put
one bottom plate on each
output} 900 340 0 0 0.2 0.2 {}

C {lab_pin.sym} 1010 80 0 1 {name=l119 sig_type=std_logic lab=outp,shunt_p_tap[8:0]}
C {sky130_fd_pr/res_high_po_0p35.sym} 1010 110 0 0 {name=shunt_p[9:0]
L=27.52
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 990 110 970 110 {lab=vss}
C {lab_pin.sym} 970 110 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 140 0 1 {name=l120 sig_type=std_logic lab=shunt_p_tap[8:0],shunt_mid}
C {lab_pin.sym} 1010 200 0 1 {name=l121 sig_type=std_logic lab=shunt_mid,shunt_n_tap[8:0]}
C {sky130_fd_pr/res_high_po_0p35.sym} 1010 230 0 0 {name=shunt_n[9:0]
L=27.52
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 990 230 970 230 {lab=vss}
C {lab_pin.sym} 970 230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 260 0 1 {name=l122 sig_type=std_logic lab=shunt_n_tap[8:0],outn}
T {two load units in series across
the outputs halve the differential
load, so the gain stays near 50 at
twice the gm. The common mode
never sees them, so the loop and
its lead capacitors are unchanged} 620 580 0 0 0.2 0.2 {}

T {equalize} 1080 70 0 0 0.3 0.3 {}
N 1100 40 1100 140 {lab=outp}
N 1100 200 1100 300 {lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1080 170 0 0 {name=equalize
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
N 1060 170 1040 170 {lab=eq}
C {lab_pin.sym} 1040 170 0 0 {name=l53 sig_type=std_logic lab=eq}
N 1100 170 1120 170 {lab=vss}
C {lab_pin.sym} 1120 170 0 1 {name=l54 sig_type=std_logic lab=vss}
T {minimum, 10 kohm class at tt,
off near the 0.85 V common
mode at ss, -40 C} 1060 340 0 0 0.2 0.2 {}
N 1210 40 1210 140 {lab=outp}
N 1210 200 1210 300 {lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1190 170 0 0 {name=equalize_pmos
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1170 170 1150 170 {lab=equalize_b}
C {lab_pin.sym} 1150 170 0 0 {name=l100 sig_type=std_logic lab=equalize_b}
N 1210 170 1230 170 {lab=vdd}
C {lab_pin.sym} 1230 170 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {4 um lvt, pulls a clipped trial
together within the equalize window
at ss, -40 C, where the nmos are off.
The 43 ns open time constant needs it} 1140 460 0 0 0.2 0.2 {}

T {equalize drive} 1060 600 0 0 0.3 0.3 {}
N 1120 670 1120 650 {lab=vdd}
C {lab_pin.sym} 1120 650 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=drive_eq_p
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
N 1080 700 1060 700 {lab=eq}
C {lab_pin.sym} 1060 700 0 0 {name=l103 sig_type=std_logic lab=eq}
N 1120 700 1140 700 {lab=vdd}
C {lab_pin.sym} 1140 700 0 1 {name=l104 sig_type=std_logic lab=vdd}
N 1120 730 1120 750 {lab=drive_mid}
N 1120 750 1120 770 {lab=drive_mid}
C {lab_pin.sym} 1120 750 0 1 {name=l114 sig_type=std_logic lab=drive_mid}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=drive_dec_p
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
N 1080 800 1060 800 {lab=dec}
C {lab_pin.sym} 1060 800 0 0 {name=l105 sig_type=std_logic lab=dec}
N 1120 800 1140 800 {lab=vdd}
C {lab_pin.sym} 1140 800 0 1 {name=l106 sig_type=std_logic lab=vdd}
N 1120 830 1120 860 {lab=equalize_b}
N 1120 860 1120 890 {lab=equalize_b}
N 1120 860 1280 860 {lab=equalize_b}
N 1280 860 1280 890 {lab=equalize_b}
C {lab_pin.sym} 1280 860 0 1 {name=l107 sig_type=std_logic lab=equalize_b}
C {sky130_fd_pr/nfet_01v8.sym} 1100 920 0 0 {name=drive_eq_n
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
N 1080 920 1060 920 {lab=eq}
C {lab_pin.sym} 1060 920 0 0 {name=l108 sig_type=std_logic lab=eq}
N 1120 920 1140 920 {lab=vss}
C {lab_pin.sym} 1140 920 0 1 {name=l109 sig_type=std_logic lab=vss}
N 1120 950 1120 970 {lab=vss}
C {lab_pin.sym} 1120 970 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 920 0 0 {name=drive_dec_n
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
N 1240 920 1220 920 {lab=dec}
C {lab_pin.sym} 1220 920 0 0 {name=l111 sig_type=std_logic lab=dec}
N 1280 920 1300 920 {lab=vss}
C {lab_pin.sym} 1300 920 0 1 {name=l112 sig_type=std_logic lab=vss}
N 1280 950 1280 970 {lab=vss}
C {lab_pin.sym} 1280 970 0 1 {name=l113 sig_type=std_logic lab=vss}
T {minimum nor, equalize_b low while
eq or dec is high, series pmos
at twice the inverter width} 1340 760 0 0 0.2 0.2 {}
N 1320 40 1320 140 {lab=outp}
N 1320 200 1320 300 {lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1300 170 0 0 {name=equalize_decided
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
N 1280 170 1260 170 {lab=dec}
C {lab_pin.sym} 1260 170 0 0 {name=l55 sig_type=std_logic lab=dec}
N 1320 170 1340 170 {lab=vss}
C {lab_pin.sym} 1340 170 0 1 {name=l56 sig_type=std_logic lab=vss}
T {minimum, in parallel
with equalize} 1260 400 0 0 0.2 0.2 {}

T {offset storage} 1440 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 40 3 0 {name=storage_p model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 300 3 0 {name=storage_n model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
T {100 fF, stores the
preamplifier offset} 1420 -80 0 0 0.2 0.2 {}
T {matches storage_p} 1400 400 0 0 0.2 0.2 {}
N 1510 40 1640 40 {lab=latp}
N 1640 40 1800 40 {lab=latp}
N 1510 300 1640 300 {lab=latn}
N 1640 300 1800 300 {lab=latn}

N 1640 -50 1640 -70 {lab=vref}
C {lab_pin.sym} 1640 -70 0 1 {name=l57 sig_type=std_logic lab=vref}
N 1640 10 1640 40 {lab=latp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -20 0 0 {name=store_pp
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1600 -20 1580 -20 {lab=store_b}
C {lab_pin.sym} 1580 -20 0 0 {name=l58 sig_type=std_logic lab=store_b}
N 1640 -20 1660 -20 {lab=vdd}
C {lab_pin.sym} 1660 -20 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {minimum lvt length,
carries the switch at 1.0 V} 1740 -60 0 0 0.2 0.2 {}
N 1640 40 1640 70 {lab=latp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 100 0 0 {name=store_np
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 1600 100 1580 100 {lab=store}
C {lab_pin.sym} 1580 100 0 0 {name=l60 sig_type=std_logic lab=store}
N 1640 100 1660 100 {lab=vss}
C {lab_pin.sym} 1660 100 0 1 {name=l61 sig_type=std_logic lab=vss}
T {lvt so it conducts
at 1.0 V from 1.62 V} 1740 80 0 0 0.2 0.2 {}
N 1640 130 1640 170 {lab=vref}
N 1640 170 1640 200 {lab=vref}
N 1640 170 1680 170 {lab=vref}
C {lab_pin.sym} 1680 170 0 1 {name=l62 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 230 0 0 {name=store_pn
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1600 230 1580 230 {lab=store_b}
C {lab_pin.sym} 1580 230 0 0 {name=l63 sig_type=std_logic lab=store_b}
N 1640 230 1660 230 {lab=vdd}
C {lab_pin.sym} 1660 230 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {matches store_pp} 1740 210 0 0 0.2 0.2 {}
N 1640 260 1640 300 {lab=latn}
N 1640 300 1640 330 {lab=latn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 360 0 0 {name=store_nn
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 1600 360 1580 360 {lab=store}
C {lab_pin.sym} 1580 360 0 0 {name=l65 sig_type=std_logic lab=store}
N 1640 360 1660 360 {lab=vss}
C {lab_pin.sym} 1660 360 0 1 {name=l66 sig_type=std_logic lab=vss}
T {matches store_np} 1740 340 0 0 0.2 0.2 {}
N 1640 390 1640 420 {lab=vref}
C {lab_pin.sym} 1640 420 0 1 {name=l67 sig_type=std_logic lab=vref}

T {store inverter} 1480 480 0 0 0.3 0.3 {}
N 1480 620 1560 620 {lab=store}
N 1560 620 1560 560 {lab=store}
N 1560 560 1600 560 {lab=store}
N 1560 620 1560 680 {lab=store}
N 1560 680 1600 680 {lab=store}
N 1640 530 1640 510 {lab=vdd}
C {lab_pin.sym} 1640 510 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 560 0 0 {name=invert_p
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
N 1640 560 1660 560 {lab=vdd}
C {lab_pin.sym} 1660 560 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {minimum inverter,
twice the nmos width} 1740 540 0 0 0.2 0.2 {}
N 1640 590 1640 620 {lab=store_b}
N 1640 620 1640 650 {lab=store_b}
N 1640 620 1780 620 {lab=store_b}
C {lab_pin.sym} 1780 620 0 1 {name=l70 sig_type=std_logic lab=store_b}
C {sky130_fd_pr/nfet_01v8.sym} 1620 680 0 0 {name=invert_n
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
N 1640 680 1660 680 {lab=vss}
C {lab_pin.sym} 1660 680 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1640 710 1640 730 {lab=vss}
C {lab_pin.sym} 1640 730 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum inverter} 1740 680 0 0 0.2 0.2 {}

T {dummies at both ends of every matched row} -1700 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1580 -560 0 0 {name=source_dummy[1:0]
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -1600 -560 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1560 -560 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1560 -590 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1560 -530 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -980 -400 0 0 {name=cascode_dummy[1:0]
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -1000 -400 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -960 -400 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -960 -430 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -960 -370 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -420 -300 0 0 {name=input_dummy[1:0]
W=25
L=0.4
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
C {lab_pin.sym} -440 -300 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -300 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -330 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -270 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -720 -100 0 0 {name=tail_dummy[1:0]
W=2
L=1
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
C {lab_pin.sym} -740 -100 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 -100 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 -130 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 -70 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 260 0 0 {name=sink_dummy[1:0]
W=2
L=1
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
C {lab_pin.sym} -1020 260 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 260 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 230 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 290 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 100 0 0 {name=load_dummy[1:0]
L=27.52
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -1000 70 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 130 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 100 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 420 0 0 {name=degeneration_dummy[1:0]
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -1000 390 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 450 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 420 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -300 0 0 {name=storage_dummy[1:0] model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -270 0 1 {name=l150 sig_type=std_logic lab=vss}
