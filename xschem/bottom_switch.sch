v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=in}
C {iopin.sym} 1960 0 0 0 {name=p2 lab=plate}
C {iopin.sym} -100 -760 0 0 {name=p3 lab=vref}
C {iopin.sym} -100 -720 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -680 0 0 {name=p5 lab=vss}

T {non-overlap driver} 0 -820 0 0 0.4 0.4 {}
T {logic devices are minimum size, the driver's current is dynamic only} 0 700 0 0 0.2 0.2 {}
T {nor pull-up stacks are 0.84 um wide to match the single nfet} 0 730 0 0 0.2 0.2 {}

N -100 0 0 0 {lab=in}
N 0 0 60 0 {lab=in}
N 0 0 0 400 {lab=in}
N 0 400 340 400 {lab=in}
N 80 -60 60 -60 {lab=in}
N 60 -60 60 0 {lab=in}
N 60 0 60 60 {lab=in}
N 60 60 80 60 {lab=in}
N 120 -90 120 -110 {lab=vdd}
C {lab_pin.sym} 120 -110 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=inputp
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
N 120 -60 140 -60 {lab=vdd}
C {lab_pin.sym} 140 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 120 -30 120 0 {lab=in_n}
N 120 0 120 30 {lab=in_n}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=inputn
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
N 120 60 140 60 {lab=vss}
C {lab_pin.sym} 140 60 0 1 {name=l3 sig_type=std_logic lab=vss}
N 120 90 120 110 {lab=vss}
C {lab_pin.sym} 120 110 0 1 {name=l4 sig_type=std_logic lab=vss}
N 120 0 200 0 {lab=in_n}
N 200 0 200 -400 {lab=in_n}
N 200 -400 340 -400 {lab=in_n}
C {lab_pin.sym} 200 0 0 1 {name=l5 sig_type=std_logic lab=in_n}

N 380 -520 340 -520 {lab=in_n}
N 340 -520 340 -400 {lab=in_n}
N 340 -400 340 -320 {lab=in_n}
N 340 -320 380 -320 {lab=in_n}
N 380 -440 360 -440 {lab=low_late}
N 360 -440 360 -240 {lab=low_late}
N 360 -240 480 -240 {lab=low_late}
N 480 -240 480 -320 {lab=low_late}
N 480 -320 500 -320 {lab=low_late}
N 420 -550 420 -570 {lab=vdd}
C {lab_pin.sym} 420 -570 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -520 0 0 {name=refnorpa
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
N 420 -520 440 -520 {lab=vdd}
C {lab_pin.sym} 440 -520 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 420 -490 420 -480 {lab=refnor_stack}
N 420 -480 420 -470 {lab=refnor_stack}
N 420 -480 440 -480 {lab=refnor_stack}
C {lab_pin.sym} 440 -480 0 1 {name=l8 sig_type=std_logic lab=refnor_stack}
C {sky130_fd_pr/pfet_01v8.sym} 400 -440 0 0 {name=refnorpb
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
N 420 -440 440 -440 {lab=vdd}
C {lab_pin.sym} 440 -440 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 420 -410 420 -380 {lab=ref_nor}
N 420 -380 420 -350 {lab=ref_nor}
N 420 -380 540 -380 {lab=ref_nor}
N 540 -380 540 -350 {lab=ref_nor}
N 540 -380 600 -380 {lab=ref_nor}
N 600 -380 660 -380 {lab=ref_nor}
C {lab_pin.sym} 600 -380 0 1 {name=l10 sig_type=std_logic lab=ref_nor}
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=refnorna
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
N 420 -320 440 -320 {lab=vss}
C {lab_pin.sym} 440 -320 0 1 {name=l11 sig_type=std_logic lab=vss}
N 420 -290 420 -270 {lab=vss}
C {lab_pin.sym} 420 -270 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -320 0 0 {name=refnornb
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
N 540 -320 560 -320 {lab=vss}
C {lab_pin.sym} 560 -320 0 1 {name=l13 sig_type=std_logic lab=vss}
N 540 -290 540 -270 {lab=vss}
C {lab_pin.sym} 540 -270 0 1 {name=l14 sig_type=std_logic lab=vss}

N 680 -440 660 -440 {lab=ref_nor}
N 660 -440 660 -380 {lab=ref_nor}
N 660 -380 660 -320 {lab=ref_nor}
N 660 -320 680 -320 {lab=ref_nor}
N 720 -470 720 -490 {lab=vdd}
C {lab_pin.sym} 720 -490 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=refbarp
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
N 720 -440 740 -440 {lab=vdd}
C {lab_pin.sym} 740 -440 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 720 -410 720 -380 {lab=ref_on_n}
N 720 -380 720 -350 {lab=ref_on_n}
C {sky130_fd_pr/nfet_01v8.sym} 700 -320 0 0 {name=refbarn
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
N 720 -320 740 -320 {lab=vss}
C {lab_pin.sym} 740 -320 0 1 {name=l17 sig_type=std_logic lab=vss}
N 720 -290 720 -270 {lab=vss}
C {lab_pin.sym} 720 -270 0 1 {name=l18 sig_type=std_logic lab=vss}
N 720 -380 780 -380 {lab=ref_on_n}
N 780 -380 860 -380 {lab=ref_on_n}
N 780 -380 780 -600 {lab=ref_on_n}
N 780 -600 1620 -600 {lab=ref_on_n}
N 1620 -600 1620 -420 {lab=ref_on_n}
N 1620 -420 1680 -420 {lab=ref_on_n}
C {lab_pin.sym} 780 -600 0 0 {name=l19 sig_type=std_logic lab=ref_on_n}

N 880 -440 860 -440 {lab=ref_on_n}
N 860 -440 860 -380 {lab=ref_on_n}
N 860 -380 860 -320 {lab=ref_on_n}
N 860 -320 880 -320 {lab=ref_on_n}
N 920 -470 920 -490 {lab=vdd}
C {lab_pin.sym} 920 -490 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -440 0 0 {name=refonp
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
N 920 -440 940 -440 {lab=vdd}
C {lab_pin.sym} 940 -440 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 920 -410 920 -380 {lab=ref_on}
N 920 -380 920 -350 {lab=ref_on}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=refonn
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
N 920 -320 940 -320 {lab=vss}
C {lab_pin.sym} 940 -320 0 1 {name=l22 sig_type=std_logic lab=vss}
N 920 -290 920 -270 {lab=vss}
C {lab_pin.sym} 920 -270 0 1 {name=l23 sig_type=std_logic lab=vss}
N 920 -380 1000 -380 {lab=ref_on}
N 1000 -380 1640 -380 {lab=ref_on}
N 1640 -380 1640 -300 {lab=ref_on}
N 1640 -300 1680 -300 {lab=ref_on}
C {lab_pin.sym} 1640 -380 0 1 {name=l24 sig_type=std_logic lab=ref_on}

T {delay: long-channel inverters set the break before make
(2.5 ns at ff 1.98 V 85 C, 5.4 ns at ss 85 C)} 1040 -40 0 0 0.2 0.2 {}
N 1000 -380 1000 -200 {lab=ref_on}
N 1000 -200 1060 -200 {lab=ref_on}
N 1080 -260 1060 -260 {lab=ref_on}
N 1060 -260 1060 -200 {lab=ref_on}
N 1060 -200 1060 -140 {lab=ref_on}
N 1060 -140 1080 -140 {lab=ref_on}
N 1120 -290 1120 -310 {lab=vdd}
C {lab_pin.sym} 1120 -310 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -260 0 0 {name=refdelay1p
W=0.42
L=2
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
N 1120 -260 1140 -260 {lab=vdd}
C {lab_pin.sym} 1140 -260 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 1120 -230 1120 -200 {lab=ref_mid}
N 1120 -200 1120 -170 {lab=ref_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -140 0 0 {name=refdelay1n
W=0.42
L=2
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
N 1120 -140 1140 -140 {lab=vss}
C {lab_pin.sym} 1140 -140 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1120 -110 1120 -90 {lab=vss}
C {lab_pin.sym} 1120 -90 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1120 -200 1190 -200 {lab=ref_mid}
N 1190 -200 1260 -200 {lab=ref_mid}
C {lab_pin.sym} 1190 -200 0 1 {name=l29 sig_type=std_logic lab=ref_mid}
N 1280 -260 1260 -260 {lab=ref_mid}
N 1260 -260 1260 -200 {lab=ref_mid}
N 1260 -200 1260 -140 {lab=ref_mid}
N 1260 -140 1280 -140 {lab=ref_mid}
N 1320 -290 1320 -310 {lab=vdd}
C {lab_pin.sym} 1320 -310 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -260 0 0 {name=refdelay2p
W=0.42
L=2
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
N 1320 -260 1340 -260 {lab=vdd}
C {lab_pin.sym} 1340 -260 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1320 -230 1320 -200 {lab=ref_late}
N 1320 -200 1320 -170 {lab=ref_late}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 0 {name=refdelay2n
W=0.42
L=2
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
N 1320 -140 1340 -140 {lab=vss}
C {lab_pin.sym} 1340 -140 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1320 -110 1320 -90 {lab=vss}
C {lab_pin.sym} 1320 -90 0 1 {name=l33 sig_type=std_logic lab=vss}

N 1320 -200 1400 -200 {lab=ref_late}
N 1400 -200 1400 -60 {lab=ref_late}
N 1400 -60 640 -60 {lab=ref_late}
N 640 -60 360 200 {lab=ref_late}
C {lab_pin.sym} 1400 -60 0 1 {name=l34 sig_type=std_logic lab=ref_late}
N 1320 200 1400 200 {lab=low_late}
N 1400 200 1400 60 {lab=low_late}
N 1400 60 640 60 {lab=low_late}
N 640 60 360 -240 {lab=low_late}
C {lab_pin.sym} 1400 60 0 1 {name=l35 sig_type=std_logic lab=low_late}

N 380 280 340 280 {lab=in}
N 340 280 340 400 {lab=in}
N 340 400 340 480 {lab=in}
N 340 480 380 480 {lab=in}
N 360 200 360 360 {lab=ref_late}
N 360 360 380 360 {lab=ref_late}
N 360 360 360 560 {lab=ref_late}
N 360 560 480 560 {lab=ref_late}
N 480 560 480 480 {lab=ref_late}
N 480 480 500 480 {lab=ref_late}
N 420 250 420 230 {lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 280 0 0 {name=lownorpa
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
N 420 280 440 280 {lab=vdd}
C {lab_pin.sym} 440 280 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 420 310 420 320 {lab=lownor_stack}
N 420 320 420 330 {lab=lownor_stack}
N 420 320 440 320 {lab=lownor_stack}
C {lab_pin.sym} 440 320 0 1 {name=l38 sig_type=std_logic lab=lownor_stack}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=lownorpb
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
N 420 360 440 360 {lab=vdd}
C {lab_pin.sym} 440 360 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 420 390 420 420 {lab=low_nor}
N 420 420 420 450 {lab=low_nor}
N 420 420 540 420 {lab=low_nor}
N 540 420 540 450 {lab=low_nor}
N 540 420 600 420 {lab=low_nor}
N 600 420 660 420 {lab=low_nor}
C {lab_pin.sym} 600 420 0 1 {name=l40 sig_type=std_logic lab=low_nor}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=lownorna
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
N 420 480 440 480 {lab=vss}
C {lab_pin.sym} 440 480 0 1 {name=l41 sig_type=std_logic lab=vss}
N 420 510 420 530 {lab=vss}
C {lab_pin.sym} 420 530 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=lownornb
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
N 540 480 560 480 {lab=vss}
C {lab_pin.sym} 560 480 0 1 {name=l43 sig_type=std_logic lab=vss}
N 540 510 540 530 {lab=vss}
C {lab_pin.sym} 540 530 0 1 {name=l44 sig_type=std_logic lab=vss}

N 680 360 660 360 {lab=low_nor}
N 660 360 660 420 {lab=low_nor}
N 660 420 660 480 {lab=low_nor}
N 660 480 680 480 {lab=low_nor}
N 720 330 720 310 {lab=vdd}
C {lab_pin.sym} 720 310 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 360 0 0 {name=lowbarp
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
N 720 360 740 360 {lab=vdd}
C {lab_pin.sym} 740 360 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 720 390 720 420 {lab=low_on_n}
N 720 420 720 450 {lab=low_on_n}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=lowbarn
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
N 720 480 740 480 {lab=vss}
C {lab_pin.sym} 740 480 0 1 {name=l47 sig_type=std_logic lab=vss}
N 720 510 720 530 {lab=vss}
C {lab_pin.sym} 720 530 0 1 {name=l48 sig_type=std_logic lab=vss}
N 720 420 780 420 {lab=low_on_n}
N 780 420 860 420 {lab=low_on_n}
N 780 420 780 620 {lab=low_on_n}
N 780 620 1620 620 {lab=low_on_n}
N 1620 620 1620 300 {lab=low_on_n}
N 1620 300 1680 300 {lab=low_on_n}
C {lab_pin.sym} 780 620 0 0 {name=l49 sig_type=std_logic lab=low_on_n}

N 880 360 860 360 {lab=low_on_n}
N 860 360 860 420 {lab=low_on_n}
N 860 420 860 480 {lab=low_on_n}
N 860 480 880 480 {lab=low_on_n}
N 920 330 920 310 {lab=vdd}
C {lab_pin.sym} 920 310 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=lowonp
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
N 920 360 940 360 {lab=vdd}
C {lab_pin.sym} 940 360 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 920 390 920 420 {lab=low_on}
N 920 420 920 450 {lab=low_on}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=lowonn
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
N 920 480 940 480 {lab=vss}
C {lab_pin.sym} 940 480 0 1 {name=l52 sig_type=std_logic lab=vss}
N 920 510 920 530 {lab=vss}
C {lab_pin.sym} 920 530 0 1 {name=l53 sig_type=std_logic lab=vss}
N 920 420 1000 420 {lab=low_on}
N 1000 420 1680 420 {lab=low_on}
C {lab_pin.sym} 1000 420 0 1 {name=l54 sig_type=std_logic lab=low_on}

N 1000 420 1000 200 {lab=low_on}
N 1000 200 1060 200 {lab=low_on}
N 1080 140 1060 140 {lab=low_on}
N 1060 140 1060 200 {lab=low_on}
N 1060 200 1060 260 {lab=low_on}
N 1060 260 1080 260 {lab=low_on}
N 1120 110 1120 90 {lab=vdd}
C {lab_pin.sym} 1120 90 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 140 0 0 {name=lowdelay1p
W=0.42
L=2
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
N 1120 140 1140 140 {lab=vdd}
C {lab_pin.sym} 1140 140 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 1120 170 1120 200 {lab=low_mid}
N 1120 200 1120 230 {lab=low_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=lowdelay1n
W=0.42
L=2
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
N 1120 260 1140 260 {lab=vss}
C {lab_pin.sym} 1140 260 0 1 {name=l57 sig_type=std_logic lab=vss}
N 1120 290 1120 310 {lab=vss}
C {lab_pin.sym} 1120 310 0 1 {name=l58 sig_type=std_logic lab=vss}
N 1120 200 1190 200 {lab=low_mid}
N 1190 200 1260 200 {lab=low_mid}
C {lab_pin.sym} 1190 200 0 1 {name=l59 sig_type=std_logic lab=low_mid}
N 1280 140 1260 140 {lab=low_mid}
N 1260 140 1260 200 {lab=low_mid}
N 1260 200 1260 260 {lab=low_mid}
N 1260 260 1280 260 {lab=low_mid}
N 1320 110 1320 90 {lab=vdd}
C {lab_pin.sym} 1320 90 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 140 0 0 {name=lowdelay2p
W=0.42
L=2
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
N 1320 140 1340 140 {lab=vdd}
C {lab_pin.sym} 1340 140 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 1320 170 1320 200 {lab=low_late}
N 1320 200 1320 230 {lab=low_late}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=lowdelay2n
W=0.42
L=2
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
N 1320 260 1340 260 {lab=vss}
C {lab_pin.sym} 1340 260 0 1 {name=l62 sig_type=std_logic lab=vss}
N 1320 290 1320 310 {lab=vss}
C {lab_pin.sym} 1320 310 0 1 {name=l63 sig_type=std_logic lab=vss}

T {plate switches} 1660 -680 0 0 0.4 0.4 {}
N 1720 -450 1720 -470 {lab=vref}
C {lab_pin.sym} 1720 -470 0 1 {name=l64 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -420 0 0 {name=refp
W=1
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
N 1720 -420 1740 -420 {lab=vdd}
C {lab_pin.sym} 1740 -420 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {lvt because the plain pfet is nearly off at ss -40 C,
18 kohm at ss 1.62 V -40 C, 4.7 ns on half the MSB (0.26 pF)} 1960 -450 0 0 0.2 0.2 {}
N 1720 -390 1720 -360 {lab=plate}
N 1720 -360 1720 -330 {lab=plate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -300 0 0 {name=refn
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
N 1720 -300 1740 -300 {lab=vss}
C {lab_pin.sym} 1740 -300 0 1 {name=l66 sig_type=std_logic lab=vss}
N 1720 -270 1720 -250 {lab=vref}
C {lab_pin.sym} 1720 -250 0 1 {name=l67 sig_type=std_logic lab=vref}
T {helps only while the plate is low, minimum width} 1960 -310 0 0 0.2 0.2 {}

N 1720 -360 1880 -360 {lab=plate}
N 1880 -360 1880 0 {lab=plate}
N 1880 0 1880 360 {lab=plate}
N 1880 360 1720 360 {lab=plate}
N 1880 0 1960 0 {lab=plate}

N 1720 270 1720 250 {lab=vss}
C {lab_pin.sym} 1720 250 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=lowp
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
N 1720 300 1740 300 {lab=vdd}
C {lab_pin.sym} 1740 300 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {helps only while the plate is high, minimum width} 1960 290 0 0 0.2 0.2 {}
N 1720 330 1720 360 {lab=plate}
N 1720 360 1720 390 {lab=plate}
C {sky130_fd_pr/nfet_01v8.sym} 1700 420 0 0 {name=lown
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
N 1720 420 1740 420 {lab=vss}
C {lab_pin.sym} 1740 420 0 1 {name=l70 sig_type=std_logic lab=vss}
N 1720 450 1720 470 {lab=vss}
C {lab_pin.sym} 1720 470 0 1 {name=l71 sig_type=std_logic lab=vss}
T {minimum width, 4.3 kohm at ss 1.62 V 85 C,
1.1 ns on half the MSB} 1960 410 0 0 0.2 0.2 {}
