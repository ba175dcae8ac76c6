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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=in}
L 4 -80 0 -60 0 {}
T {ibias} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pd dir=in}
L 4 -80 20 -60 20 {}
T {pd} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sleep dir=in}
L 4 -80 40 -60 40 {}
T {sleep} -55 35 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbn dir=out}
L 4 80 0 60 0 {}
T {vbn} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vbp dir=out}
L 4 80 20 60 20 {}
T {vbp} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vcasp dir=out}
L 4 80 40 60 40 {}
T {vcasp} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vdd dir=inout}
L 4 80 60 60 60 {}
T {vdd} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
L 4 80 80 60 80 {}
T {vss} 55 75 0 1 0.15 0.15 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
