v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 4 -80 0 -60 0 {}
T {inp} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 4 -80 20 -60 20 {}
T {inn} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=latp dir=inout}
L 4 -80 40 -60 40 {}
T {latp} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=latn dir=inout}
L 4 -80 60 -60 60 {}
T {latn} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=eq dir=in}
L 4 -80 80 -60 80 {}
T {eq} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=dec dir=in}
L 4 -80 100 -60 100 {}
T {dec} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=store dir=in}
L 4 -80 120 -60 120 {}
T {store} -55 115 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vref dir=inout}
L 4 80 0 60 0 {}
T {vref} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vbn dir=in}
L 4 80 20 60 20 {}
T {vbn} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vbp dir=in}
L 4 80 40 60 40 {}
T {vbp} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vcasp dir=in}
L 4 80 60 60 60 {}
T {vcasp} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
L 4 80 80 60 80 {}
T {vdd} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
L 4 80 100 60 100 {}
T {vss} 55 95 0 1 0.15 0.15 {}
T {@symname} 0 165 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
