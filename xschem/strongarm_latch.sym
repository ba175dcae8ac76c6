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
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 4 -80 0 -60 0 {}
T {inp} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 4 -80 20 -60 20 {}
T {inn} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=strobe dir=in}
L 4 -80 40 -60 40 {}
T {strobe} -55 35 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=decision dir=out}
L 4 80 0 60 0 {}
T {decision} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=decided dir=out}
L 4 80 20 60 20 {}
T {decided} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 4 80 40 60 40 {}
T {vdd} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 80 60 60 60 {}
T {vss} 55 55 0 1 0.15 0.15 {}
T {@symname} 0 85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
