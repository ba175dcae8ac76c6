v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 300 -80 0 0 {name=p1 lab=vbe}
C {iopin.sym} -40 120 0 1 {name=p2 lab=vss}
N 120 -30 120 -80 {lab=vbe}
N 120 -80 300 -80 {lab=vbe}
N 80 0 40 0 {lab=vss}
N 40 0 40 120 {lab=vss}
N 120 30 120 120 {lab=vss}
N 40 120 120 120 {lab=vss}
N -40 120 40 120 {lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 100 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
T {3.4 um emitter, at 5 uA VBE is about 0.837,
0.730 and 0.617 V at -40, 22.5 and 85 C,
about -1.13 codes per K in 640 x VBE / vref;
the large emitter keeps the current density
and the series resistance low} 160 -20 0 0 0.2 0.2 {}
