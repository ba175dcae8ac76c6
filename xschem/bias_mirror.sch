v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 60 0 0 {name=p1 lab=ibias}
C {ipin.sym} -240 600 0 0 {name=p7 lab=pd}
C {ipin.sym} -240 800 0 0 {name=p8 lab=sleep}
C {opin.sym} 460 140 0 0 {name=p2 lab=vbn}
C {opin.sym} 860 60 0 0 {name=p3 lab=vbp}
C {opin.sym} 860 180 0 0 {name=p4 lab=vcasp}
C {iopin.sym} -240 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -240 -40 0 0 {name=p6 lab=vss}
T {reference and tail gate filter} -240 -140 0 0 0.3 0.3 {}
T {pmos bias branch} 480 -140 0 0 0.3 0.3 {}
N -240 60 -100 60 {lab=ibias}
N -100 120 -100 140 {lab=mirror}
N -100 140 20 140 {lab=mirror}
N 20 140 80 140 {lab=mirror}
N 140 140 170 140 {lab=filtered}
N 230 140 420 140 {lab=vbn}
N 420 140 460 140 {lab=vbn}
N 320 140 320 160 {lab=vbn}
N 20 140 20 240 {lab=mirror}
N 20 240 20 270 {lab=mirror}
N 20 240 -60 240 {lab=mirror}
N -60 240 -100 240 {lab=mirror}
N -60 240 -60 300 {lab=mirror}
N -60 300 -20 300 {lab=mirror}
N 20 240 540 240 {lab=mirror}
N 540 240 540 480 {lab=mirror}
N 540 480 580 480 {lab=mirror}
N 20 330 20 360 {lab=vss}
N 20 300 40 300 {lab=vss}
N 200 160 200 200 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=reference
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
C {lab_pin.sym} 20 360 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 300 0 1 {name=l2 sig_type=std_logic lab=vss}
T {unit of every nmos source,
0.1 V overdrive at 5 uA keeps
tail headroom at ss -40 C} -200 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 140 3 0 {name=filter
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 200 0 1 {name=l3 sig_type=std_logic lab=vss}
T {23 kohm, filters the tail gate,
keeps vbn apart from ibias} 140 20 0 0 0.2 0.2 {}
N 620 -50 620 -30 {lab=vdd}
N 620 0 640 0 {lab=vdd}
N 620 30 620 60 {lab=vbp}
N 620 60 540 60 {lab=vbp}
N 540 60 540 0 {lab=vbp}
N 540 0 580 0 {lab=vbp}
N 620 60 740 60 {lab=vbp}
N 740 60 860 60 {lab=vbp}
N 740 30 740 60 {lab=vbp}
N 620 60 620 90 {lab=vbp}
N 600 120 580 120 {lab=vss}
N 620 150 620 180 {lab=net1}
N 600 210 580 210 {lab=vss}
N 620 240 620 270 {lab=net2}
N 600 300 580 300 {lab=vss}
N 620 330 620 360 {lab=vcasp}
N 620 360 740 360 {lab=vcasp}
N 740 180 740 360 {lab=vcasp}
N 740 180 860 180 {lab=vcasp}
N 740 150 740 180 {lab=vcasp}
N 620 360 620 390 {lab=vcasp}
N 620 510 620 540 {lab=vss}
N 620 480 640 480 {lab=vss}
N 620 420 640 420 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=diode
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
C {lab_pin.sym} 620 -50 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {unit of every pmos source, lvt
so vbp stays above 0.7 V at ss 1.62 V} 440 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 120 0 0 {name=drop_a
L=17.65
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 120 0 0 {name=l6 sig_type=std_logic lab=vss}
T {61 kohm, 0.3 V under vbp leaves
the folding node 0.3 V below vdd,
drawn as three equal strips, 17.65 um
each with its end contact} 380 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 210 0 0 {name=drop_b
L=17.65
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 210 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 300 0 0 {name=drop_c
L=17.65
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=branch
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
C {lab_pin.sym} 620 540 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 420 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 480 0 1 {name=l53 sig_type=std_logic lab=vss}
T {copy of the 5 uA reference} 660 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=pass_branch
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 420 0 0 {name=l54 sig_type=std_logic lab=awake}
T {opens the branch in sleep, 2 um
so it drops 22 mV at ff where vcasp
sits 1.13 V up and the branch
stays saturated} 660 380 0 0 0.2 0.2 {}
T {power-down and sleep switches} -240 -60 0 0 0.3 0.3 {}
N -100 90 -80 90 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 90 0 0 {name=connect_n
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -140 90 0 0 {name=l9 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -80 90 0 1 {name=l10 sig_type=std_logic lab=vss}
T {series gate, lvt on both sides because the
mirror sits 0.77 V up at ss -40 C, 29 mV drop} -380 -20 0 0 0.2 0.2 {}
N -100 60 20 60 {lab=ibias}
N 20 120 20 140 {lab=mirror}
N 20 90 40 90 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 90 0 0 {name=connect_p
W=2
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
C {lab_pin.sym} -20 90 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 40 90 0 1 {name=l30 sig_type=std_logic lab=vdd}
N -100 270 -80 270 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 270 0 0 {name=clear_mirror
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
C {lab_pin.sym} -140 270 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} -100 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 270 0 1 {name=l13 sig_type=std_logic lab=vss}
T {minimum size, only
discharges the gates} -380 200 0 0 0.2 0.2 {}
N 320 190 340 190 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 190 0 0 {name=clear_vbn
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
C {lab_pin.sym} 280 190 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 190 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum size, hold the tail
gates off, one on pd
and one on sleep} 450 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 110 120 1 0 {name=pass_vbn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 110 100 3 0 {name=l55 sig_type=std_logic lab=awake}
C {lab_pin.sym} 110 140 1 0 {name=l56 sig_type=std_logic lab=vss}
T {lvt, as the mirror sits 0.77 V
up at ss -40 C, and open in sleep
so that vbn pulled low leaves
the reference its 5 uA} 40 160 0 0 0.2 0.2 {}
N 420 140 420 160 {lab=vbn}
N 420 190 440 190 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 190 0 0 {name=sleep_vbn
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
C {lab_pin.sym} 380 190 0 0 {name=l57 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 420 220 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 190 0 1 {name=l59 sig_type=std_logic lab=vss}
N 740 0 760 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=lift_vbp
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
C {lab_pin.sym} 700 0 0 0 {name=l17 sig_type=std_logic lab=awake}
C {lab_pin.sym} 740 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {minimum size, regular vt
leaks less than the lvt diode} 780 -30 0 0 0.2 0.2 {}
N 740 120 760 120 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=lift_vcasp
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
C {lab_pin.sym} 700 120 0 0 {name=l20 sig_type=std_logic lab=awake}
C {lab_pin.sym} 740 90 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 120 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {minimum size, cascode gates
to vdd} 780 110 0 0 0.2 0.2 {}
T {pd complement} -240 520 0 0 0.3 0.3 {}
N -240 600 -160 600 {lab=pd}
N -160 570 -160 600 {lab=pd}
N -160 600 -160 630 {lab=pd}
N -120 600 -40 600 {lab=pd_n}
N -120 570 -100 570 {lab=vdd}
N -120 630 -100 630 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -140 570 0 0 {name=invert_p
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
C {sky130_fd_pr/nfet_01v8.sym} -140 630 0 0 {name=invert_n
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
C {lab_pin.sym} -120 540 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 570 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 660 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 630 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 600 0 1 {name=l27 sig_type=std_logic lab=pd_n}
T {minimum inverter, drives
the transmission gate} -20 560 0 0 0.2 0.2 {}
T {awake, neither pd nor sleep} -240 680 0 0 0.3 0.3 {}
N -240 800 -160 800 {lab=sleep}
N -120 720 -100 720 {lab=vdd}
N -120 750 -120 770 {lab=stack}
N -120 800 -100 800 {lab=vdd}
N -120 830 -120 850 {lab=awake}
N -120 850 20 850 {lab=awake}
N 20 850 80 850 {lab=awake}
N -120 880 -100 880 {lab=vss}
N 20 880 40 880 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -140 720 0 0 {name=nor_pd_p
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
C {sky130_fd_pr/pfet_01v8.sym} -140 800 0 0 {name=nor_sleep_p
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
C {sky130_fd_pr/nfet_01v8.sym} -140 880 0 0 {name=nor_pd_n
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
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=nor_sleep_n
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
C {lab_pin.sym} -120 690 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 720 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 720 0 0 {name=l62 sig_type=std_logic lab=pd}
C {lab_pin.sym} -100 800 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 880 0 0 {name=l64 sig_type=std_logic lab=pd}
C {lab_pin.sym} -120 910 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 880 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 880 0 0 {name=l67 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 20 910 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 880 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 850 0 1 {name=l70 sig_type=std_logic lab=awake}
T {minimum nor, the series pmos
at twice the width, drives
four switch gates} 100 780 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 140 0 0 {name=l28 sig_type=std_logic lab=mirror}
T {dummies at both ends of the
branch and reference row} 100 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 330 0 0 {name=dummy_n1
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
N 160 330 180 330 {lab=vss}
C {lab_pin.sym} 160 300 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 330 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 360 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 330 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 330 0 0 {name=dummy_n2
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
N 260 330 280 330 {lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 360 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 330 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 330 0 0 {name=dummy_n3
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
N 360 330 380 330 {lab=vss}
C {lab_pin.sym} 360 300 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 330 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 360 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 330 0 1 {name=l44 sig_type=std_logic lab=vss}
T {dummies either side of the diode} 1040 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=dummy_p1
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
N 1100 0 1120 0 {lab=vdd}
C {lab_pin.sym} 1100 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 0 0 0 {name=dummy_p2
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
N 1200 0 1220 0 {lab=vdd}
C {lab_pin.sym} 1200 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
