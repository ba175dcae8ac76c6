v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=p0}
C {ipin.sym} -700 40 0 0 {name=p2 lab=p1}
C {ipin.sym} -700 80 0 0 {name=p3 lab=p2}
C {ipin.sym} -700 120 0 0 {name=p4 lab=p3}
C {ipin.sym} -700 160 0 0 {name=p5 lab=p4}
C {ipin.sym} -700 200 0 0 {name=p6 lab=p5}
C {ipin.sym} -700 240 0 0 {name=p7 lab=p6}
C {ipin.sym} -700 280 0 0 {name=p8 lab=p7}
C {ipin.sym} -700 320 0 0 {name=p9 lab=p8}
C {ipin.sym} -700 360 0 0 {name=p10 lab=p9}
C {ipin.sym} -700 400 0 0 {name=p11 lab=psense}
C {ipin.sym} -700 440 0 0 {name=p12 lab=ptest}
C {ipin.sym} -700 480 0 0 {name=p13 lab=pref}
C {ipin.sym} -700 520 0 0 {name=p14 lab=reset}
C {iopin.sym} -700 560 0 0 {name=p15 lab=top}
C {iopin.sym} -700 600 0 0 {name=p16 lab=hold}
C {iopin.sym} -700 640 0 0 {name=p17 lab=sense_bot}
C {iopin.sym} -700 680 0 0 {name=p18 lab=vref}
C {iopin.sym} -700 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} -700 760 0 0 {name=p20 lab=vss}

T {bottom-plate switches, one unit per 8 Cu of effective plate load (0.30 pF at cap high)} -200 -160 0 0 0.3 0.3 {}
T {units on each plate: bit 9 two (16 Cu, 0.52 pF effective), reference two (12 Cu), test three (20 Cu), sensor four (up to 1.19 pF and 0.3 pF of lead parasitic), one elsewhere} -200 -120 0 0 0.2 0.2 {}
T {array units: cap_mim_m3_1 3.74 um square, so that the unit extracts to 32.0 fF at tt with its contact and routing (37.1 fF at cap high, 27.4 fF at cap low)} -200 380 0 0 0.3 0.3 {}

C {bottom_switch.sym} 0 0 0 0 {name=x9[1:0]}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=p9}
C {lab_pin.sym} -80 40 0 0 {name=l2 sig_type=std_logic lab=vref}
C {lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 20 0 1 {name=l4 sig_type=std_logic lab=vss}
N -80 20 -120 20 {lab=plate9}
N -120 20 -120 170 {lab=plate9}
C {lab_pin.sym} -120 20 0 0 {name=l5 sig_type=std_logic lab=plate9}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 200 2 0 {name=Cmsb9[15:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N -120 230 -120 260 {lab=top}

C {bottom_switch.sym} 300 0 0 0 {name=x8}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=p8}
C {lab_pin.sym} 220 40 0 0 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 20 0 1 {name=l9 sig_type=std_logic lab=vss}
N 220 20 180 20 {lab=plate8}
N 180 20 180 170 {lab=plate8}
C {lab_pin.sym} 180 20 0 0 {name=l10 sig_type=std_logic lab=plate8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 200 2 0 {name=Cmsb8[7:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 180 230 180 260 {lab=top}

C {bottom_switch.sym} 600 0 0 0 {name=x7}
C {lab_pin.sym} 520 0 0 0 {name=l11 sig_type=std_logic lab=p7}
C {lab_pin.sym} 520 40 0 0 {name=l12 sig_type=std_logic lab=vref}
C {lab_pin.sym} 680 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 20 0 1 {name=l14 sig_type=std_logic lab=vss}
N 520 20 480 20 {lab=plate7}
N 480 20 480 170 {lab=plate7}
C {lab_pin.sym} 480 20 0 0 {name=l15 sig_type=std_logic lab=plate7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 2 0 {name=Cmsb7[3:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 480 230 480 260 {lab=top}

C {bottom_switch.sym} 900 0 0 0 {name=x6}
C {lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=p6}
C {lab_pin.sym} 820 40 0 0 {name=l17 sig_type=std_logic lab=vref}
C {lab_pin.sym} 980 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 20 0 1 {name=l19 sig_type=std_logic lab=vss}
N 820 20 780 20 {lab=plate6}
N 780 20 780 170 {lab=plate6}
C {lab_pin.sym} 780 20 0 0 {name=l20 sig_type=std_logic lab=plate6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 2 0 {name=Cmsb6[1:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 780 230 780 260 {lab=top}

C {bottom_switch.sym} 1200 0 0 0 {name=x5}
C {lab_pin.sym} 1120 0 0 0 {name=l21 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1120 40 0 0 {name=l22 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 20 0 1 {name=l24 sig_type=std_logic lab=vss}
N 1120 20 1080 20 {lab=plate5}
N 1080 20 1080 170 {lab=plate5}
C {lab_pin.sym} 1080 20 0 0 {name=l25 sig_type=std_logic lab=plate5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 200 2 0 {name=Cmsb5 model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 1080 230 1080 260 {lab=top}

C {bottom_switch.sym} 1500 0 0 0 {name=xref[1:0]}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1420 40 0 0 {name=l27 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 20 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1420 20 1380 20 {lab=plate_ref}
N 1380 20 1380 170 {lab=plate_ref}
C {lab_pin.sym} 1380 20 0 0 {name=l30 sig_type=std_logic lab=plate_ref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 200 2 0 {name=Cref[11:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 1380 230 1380 260 {lab=top}

C {bottom_switch.sym} 1800 0 0 0 {name=xtest[2:0]}
C {lab_pin.sym} 1720 0 0 0 {name=l31 sig_type=std_logic lab=ptest}
C {lab_pin.sym} 1720 40 0 0 {name=l32 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1880 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 20 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1720 20 1680 20 {lab=plate_test}
N 1680 20 1680 170 {lab=plate_test}
C {lab_pin.sym} 1680 20 0 0 {name=l35 sig_type=std_logic lab=plate_test}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 200 2 0 {name=Ctest[19:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 1680 230 1680 260 {lab=top}

N -120 260 180 260 {lab=top}
N 180 260 480 260 {lab=top}
N 480 260 780 260 {lab=top}
N 780 260 1080 260 {lab=top}
N 1080 260 1380 260 {lab=top}
N 1380 260 1680 260 {lab=top}
N 1680 260 2100 260 {lab=top}
C {lab_pin.sym} -120 260 0 0 {name=l36 sig_type=std_logic lab=top}

T {bridge: 1 Cu and 0.57 fF for the 17.1 fF bridge-node parasitic over 31, 3.78 um square,
bottom plate on top so that its substrate parasitic stays off the bridge node} 1960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=Cbridge model=cap_mim_m3_1 W=3.78 L=3.78 MF=1 spiceprefix=X}
N 2100 230 2100 260 {lab=top}
N 2100 170 2100 140 {lab=bridge}
N 2100 140 2200 140 {lab=bridge}
N 2200 140 2200 260 {lab=bridge}

C {bottom_switch.sym} 2500 0 0 0 {name=x4}
C {lab_pin.sym} 2420 0 0 0 {name=l37 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2420 40 0 0 {name=l38 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2580 0 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 20 0 1 {name=l40 sig_type=std_logic lab=vss}
N 2420 20 2380 20 {lab=plate4}
N 2380 20 2380 170 {lab=plate4}
C {lab_pin.sym} 2380 20 0 0 {name=l41 sig_type=std_logic lab=plate4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 200 2 0 {name=Clsb4[15:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 2380 230 2380 260 {lab=bridge}

C {bottom_switch.sym} 2800 0 0 0 {name=x3}
C {lab_pin.sym} 2720 0 0 0 {name=l42 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2720 40 0 0 {name=l43 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2880 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 20 0 1 {name=l45 sig_type=std_logic lab=vss}
N 2720 20 2680 20 {lab=plate3}
N 2680 20 2680 170 {lab=plate3}
C {lab_pin.sym} 2680 20 0 0 {name=l46 sig_type=std_logic lab=plate3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 200 2 0 {name=Clsb3[7:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 2680 230 2680 260 {lab=bridge}

C {bottom_switch.sym} 3100 0 0 0 {name=x2}
C {lab_pin.sym} 3020 0 0 0 {name=l47 sig_type=std_logic lab=p2}
C {lab_pin.sym} 3020 40 0 0 {name=l48 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3180 0 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 20 0 1 {name=l50 sig_type=std_logic lab=vss}
N 3020 20 2980 20 {lab=plate2}
N 2980 20 2980 170 {lab=plate2}
C {lab_pin.sym} 2980 20 0 0 {name=l51 sig_type=std_logic lab=plate2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 200 2 0 {name=Clsb2[3:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 2980 230 2980 260 {lab=bridge}

C {bottom_switch.sym} 3400 0 0 0 {name=x1}
C {lab_pin.sym} 3320 0 0 0 {name=l52 sig_type=std_logic lab=p1}
C {lab_pin.sym} 3320 40 0 0 {name=l53 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3480 0 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 20 0 1 {name=l55 sig_type=std_logic lab=vss}
N 3320 20 3280 20 {lab=plate1}
N 3280 20 3280 170 {lab=plate1}
C {lab_pin.sym} 3280 20 0 0 {name=l56 sig_type=std_logic lab=plate1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 200 2 0 {name=Clsb1[1:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 3280 230 3280 260 {lab=bridge}

C {bottom_switch.sym} 3700 0 0 0 {name=x0}
C {lab_pin.sym} 3620 0 0 0 {name=l57 sig_type=std_logic lab=p0}
C {lab_pin.sym} 3620 40 0 0 {name=l58 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3780 0 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 20 0 1 {name=l60 sig_type=std_logic lab=vss}
N 3620 20 3580 20 {lab=plate0}
N 3580 20 3580 170 {lab=plate0}
C {lab_pin.sym} 3580 20 0 0 {name=l61 sig_type=std_logic lab=plate0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 200 2 0 {name=Clsb0 model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
N 3580 230 3580 260 {lab=bridge}

N 2200 260 2380 260 {lab=bridge}
N 2380 260 2680 260 {lab=bridge}
N 2680 260 2980 260 {lab=bridge}
N 2980 260 3280 260 {lab=bridge}
N 3280 260 3580 260 {lab=bridge}
C {lab_pin.sym} 3580 260 0 1 {name=l62 sig_type=std_logic lab=bridge}

C {bottom_switch.sym} 4100 0 0 0 {name=xsense[3:0]}
C {lab_pin.sym} 4020 0 0 0 {name=l63 sig_type=std_logic lab=psense}
C {lab_pin.sym} 4020 20 0 0 {name=l64 sig_type=std_logic lab=sense_bot}
C {lab_pin.sym} 4020 40 0 0 {name=l65 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4180 0 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 20 0 1 {name=l67 sig_type=std_logic lab=vss}
T {sensor plate: the MEMS capacitor outside the block} 3940 60 0 0 0.2 0.2 {}

T {hold: 16 Cu, the preamplifier's reference input} -200 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Chold[15:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l68 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 630 0 1 {name=l69 sig_type=std_logic lab=vss}

T {dummies as drawn: 98 units, both plates on vss. The ring around the array, the row between the array and hold, the two columns between the top-plate group and Cb, the rest of the Cb column, the four corners of the bridge group and the site at the end of the hold row} 400 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=Cdummy[97:0] model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 630 0 1 {name=l71 sig_type=std_logic lab=vss}

T {grounded shields drawn in the layout, each on vss with no device:} -200 720 0 0 0.3 0.3 {}
T {metal4 strap between the dummy row and the hold units, behind the dummies that face the switched plates} -200 760 0 0 0.2 0.2 {}
T {metal4 strip in every column gap of the top-plate group, between each unit's bottom-plate contact and the next unit's top plate} -200 790 0 0 0.2 0.2 {}
T {metal4 strips between the top and bridge routes above the reset gates, and on both sides of that zone towards the plate risers; a metal4 plate over the bridge route where hold crosses it} -200 820 0 0 0.2 0.2 {}
T {metal4 piece between the ends of the top and bridge straps above Cb} -200 910 0 0 0.2 0.2 {}
T {the Cb column's dummies joined into a metal4 wall between the top and bridge channels} -200 850 0 0 0.2 0.2 {}
T {the two dummy columns under the hold route joined into a metal4 floor} -200 880 0 0 0.2 0.2 {}

T {reset gates to vref} 0 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=resetbarp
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=resetbarn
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
N -20 1040 -20 1090 {lab=reset}
N -20 1090 -20 1140 {lab=reset}
N -60 1090 -20 1090 {lab=reset}
C {lab_pin.sym} -60 1090 0 0 {name=l72 sig_type=std_logic lab=reset}
N 20 1070 20 1090 {lab=reset_n}
N 20 1090 20 1110 {lab=reset_n}
N 20 1090 80 1090 {lab=reset_n}
C {lab_pin.sym} 80 1090 0 1 {name=l73 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 20 1010 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1170 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1140 0 1 {name=l77 sig_type=std_logic lab=vss}
T {minimum size, drives three gates} -60 1210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1040 0 0 {name=resettopn
W=1
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1140 0 0 {name=resettopp
W=1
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
N 320 1010 400 1010 {lab=top}
N 400 1010 400 1170 {lab=top}
N 400 1170 320 1170 {lab=top}
C {lab_pin.sym} 400 1010 0 1 {name=l78 sig_type=std_logic lab=top}
N 320 1070 320 1090 {lab=vref}
N 320 1090 320 1110 {lab=vref}
C {lab_pin.sym} 320 1090 0 0 {name=l79 sig_type=std_logic lab=vref}
C {lab_pin.sym} 280 1040 0 0 {name=l80 sig_type=std_logic lab=reset}
C {lab_pin.sym} 280 1140 0 0 {name=l81 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 320 1040 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1140 0 1 {name=l83 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1040 0 0 {name=resetbridgen
W=1
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1140 0 0 {name=resetbridgep
W=1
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
N 620 1010 700 1010 {lab=bridge}
N 700 1010 700 1170 {lab=bridge}
N 700 1170 620 1170 {lab=bridge}
C {lab_pin.sym} 700 1010 0 1 {name=l84 sig_type=std_logic lab=bridge}
N 620 1070 620 1090 {lab=vref}
N 620 1090 620 1110 {lab=vref}
C {lab_pin.sym} 620 1090 0 0 {name=l85 sig_type=std_logic lab=vref}
C {lab_pin.sym} 580 1040 0 0 {name=l86 sig_type=std_logic lab=reset}
C {lab_pin.sym} 580 1140 0 0 {name=l87 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 620 1040 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1140 0 1 {name=l89 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1040 0 0 {name=resetholdn
W=1
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1140 0 0 {name=resetholdp
W=1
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
N 920 1010 1000 1010 {lab=hold}
N 1000 1010 1000 1170 {lab=hold}
N 1000 1170 920 1170 {lab=hold}
C {lab_pin.sym} 1000 1010 0 1 {name=l90 sig_type=std_logic lab=hold}
N 920 1070 920 1090 {lab=vref}
N 920 1090 920 1110 {lab=vref}
C {lab_pin.sym} 920 1090 0 0 {name=l91 sig_type=std_logic lab=vref}
C {lab_pin.sym} 880 1040 0 0 {name=l92 sig_type=std_logic lab=reset}
C {lab_pin.sym} 880 1140 0 0 {name=l93 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 920 1040 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1140 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {W=1 L=0.5: 26 kohm at ss -40 C, 0.1 us on 3.8 pF, so the two reset cycles after rst_n settle top from 1 V off to under 0.1 mV. 0.46 pA junction leakage at ff 85 C, 1 uV on top and 5 uV on hold in 7 us. lvt so that the pfet still conducts at ss -40 C} 300 1230 0 0 0.2 0.2 {}

T {layout: every switched plate must couple less than 0.03 fF to the hold net} -200 1320 0 0 0.3 0.3 {}
T {layout: bridge-to-top coupling less than 0.1 fF (each fF moves the LSB group by about 0.9 LSB)} -200 1350 0 0 0.3 0.3 {}
T {layout: Cb on the edge of the bridge group facing the top-plate group, with dummies between Cb and every LSB unit, so that no LSB plate faces the top net} -200 1380 0 0 0.3 0.3 {}
