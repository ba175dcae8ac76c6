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
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=plate dir=inout}
L 4 -80 20 -60 20 {}
T {plate} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vref dir=inout}
L 4 -80 40 -60 40 {}
T {vref} -55 35 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 4 80 0 60 0 {}
T {vdd} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 80 20 60 20 {}
T {vss} 55 15 0 1 0.15 0.15 {}
T {@symname} 0 85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
