v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 140 0 0 {name=p1 lab=ibias}
C {opin.sym} 360 140 0 0 {name=p2 lab=vbn}
C {opin.sym} 860 60 0 0 {name=p3 lab=vbp}
C {opin.sym} 860 180 0 0 {name=p4 lab=vcasp}
C {iopin.sym} -240 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -240 -40 0 0 {name=p6 lab=vss}
T {reference and tail gate filter} -240 40 0 0 0.3 0.3 {}
T {pmos bias branch} 480 -140 0 0 0.3 0.3 {}
N -240 140 20 140 {lab=ibias}
N 20 140 170 140 {lab=ibias}
N 230 140 360 140 {lab=vbn}
N 20 140 20 240 {lab=ibias}
N 20 240 20 270 {lab=ibias}
N 20 240 -60 240 {lab=ibias}
N -60 240 -60 300 {lab=ibias}
N -60 300 -20 300 {lab=ibias}
N 20 240 580 240 {lab=ibias}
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
keeps vbn apart from ibias} 140 60 0 0 0.2 0.2 {}
N 620 -50 620 -30 {lab=vdd}
N 620 0 640 0 {lab=vdd}
N 620 30 620 60 {lab=vbp}
N 620 60 540 60 {lab=vbp}
N 540 60 540 0 {lab=vbp}
N 540 0 580 0 {lab=vbp}
N 620 60 860 60 {lab=vbp}
N 620 60 620 90 {lab=vbp}
N 600 120 580 120 {lab=vss}
N 620 150 620 180 {lab=vcasp}
N 620 180 860 180 {lab=vcasp}
N 620 180 620 210 {lab=vcasp}
N 620 270 620 300 {lab=vss}
N 620 240 640 240 {lab=vss}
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
so vbp stays above 0.7 V at ss 1.62 V} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 120 0 0 {name=drop
L=54
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 120 0 0 {name=l6 sig_type=std_logic lab=vss}
T {61 kohm, 0.3 V under vbp leaves
the folding node 0.3 V below vdd} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=branch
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
C {lab_pin.sym} 620 300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 240 0 1 {name=l8 sig_type=std_logic lab=vss}
T {copy of the 5 uA reference} 760 230 0 0 0.2 0.2 {}
