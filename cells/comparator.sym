v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 40 -80 40 {}
L 4 80 -40 120 -40 {}
L 4 80 40 120 40 {}
L 4 0 -120 0 -80 {}
L 4 -40 80 -40 120 {}
L 4 40 80 40 120 {}
L 4 -70 -40 -60 -40 {}
L 4 -65 -45 -65 -35 {}
L 4 -70 40 -60 40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=sel dir=out}
B 5 117.5 37.5 122.5 42.5 {name=selb dir=out}
B 5 37.5 117.5 42.5 122.5 {name=ibias dir=in}
T {vdd} -10 -75 0 0 0.2 0.2 {}
T {vss} -50 60 0 0 0.2 0.2 {}
T {ibias} 25 60 0 0 0.2 0.2 {}
T {inp} -55 -47 0 0 0.2 0.2 {}
T {inn} -55 33 0 0 0.2 0.2 {}
T {sel} 75 -47 0 1 0.2 0.2 {}
T {selb} 75 33 0 1 0.2 0.2 {}
T {@symname} -45 -20 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
