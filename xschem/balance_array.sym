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
L 4 -60 220 60 220 {}
L 4 -60 -20 -60 220 {}
L 4 60 -20 60 220 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=p0 dir=in}
L 4 -80 0 -60 0 {}
T {p0} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=p1 dir=in}
L 4 -80 20 -60 20 {}
T {p1} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p2 dir=in}
L 4 -80 40 -60 40 {}
T {p2} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=p3 dir=in}
L 4 -80 60 -60 60 {}
T {p3} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=p4 dir=in}
L 4 -80 80 -60 80 {}
T {p4} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=p5 dir=in}
L 4 -80 100 -60 100 {}
T {p5} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=p6 dir=in}
L 4 -80 120 -60 120 {}
T {p6} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=p7 dir=in}
L 4 -80 140 -60 140 {}
T {p7} -55 135 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=p8 dir=in}
L 4 -80 160 -60 160 {}
T {p8} -55 155 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=p9 dir=in}
L 4 -80 180 -60 180 {}
T {p9} -55 175 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=psense dir=in}
L 4 80 0 60 0 {}
T {psense} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=ptest dir=in}
L 4 80 20 60 20 {}
T {ptest} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=pref dir=in}
L 4 80 40 60 40 {}
T {pref} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=reset dir=in}
L 4 80 60 60 60 {}
T {reset} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=top dir=inout}
L 4 80 80 60 80 {}
T {top} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=hold dir=inout}
L 4 80 100 60 100 {}
T {hold} 55 95 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=sense_bot dir=inout}
L 4 80 120 60 120 {}
T {sense_bot} 55 115 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=vref dir=inout}
L 4 80 140 60 140 {}
T {vref} 55 135 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=vdd dir=inout}
L 4 80 160 60 160 {}
T {vdd} 55 155 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=vss dir=inout}
L 4 80 180 60 180 {}
T {vss} 55 175 0 1 0.15 0.15 {}
T {@symname} 0 225 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
