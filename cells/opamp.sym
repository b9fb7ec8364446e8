v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 -80 100 {}
L 4 -80 -100 120 0 {}
L 4 -80 100 120 0 {}
L 4 20 -100 20 -50 {}
L 4 20 50 20 100 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 40 -80 40 {}
L 4 120 0 160 0 {}
L 4 -40 80 -40 100 {}
L 4 -70 -40 -60 -40 {}
L 4 -65 -45 -65 -35 {}
L 4 -70 40 -60 40 {}
B 5 17.5 -102.5 22.5 -97.5 {name=vdd dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=out dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=ibias dir=inout}
T {vdd} 25 -95 0 0 0.2 0.2 {}
T {vss} 25 80 0 0 0.2 0.2 {}
T {inp} -115 -57 0 0 0.2 0.2 {}
T {inn} -115 23 0 0 0.2 0.2 {}
T {out} 125 -17 0 0 0.2 0.2 {}
T {ibias} -35 83 0 0 0.2 0.2 {}
T {@symname} -50 -6 0 0 0.25 0.25 {}
T {@name} 40 -60 0 0 0.2 0.2 {}
