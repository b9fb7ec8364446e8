v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=ibias_gainp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=ibias_gainn dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ibias_comparator dir=out}
B 5 117.5 57.5 122.5 62.5 {name=ibias_shifter dir=out}
T {vdd} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 80 0 0 0.2 0.2 {hcenter=true}
T {ibias_gainp} 95 -67 0 1 0.2 0.2 {}
T {ibias_gainn} 95 -27 0 1 0.2 0.2 {}
T {ibias_comparator} 95 13 0 1 0.2 0.2 {}
T {ibias_shifter} 95 53 0 1 0.2 0.2 {}
T {@symname} -55 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -120 0 0 0.2 0.2 {}
