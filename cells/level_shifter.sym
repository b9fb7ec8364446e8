v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 0 -100 0 -80 {}
L 4 -90 80 -90 100 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 30 -120 30 {}
L 4 120 0 140 0 {}
L 4 -30 80 -30 100 {}
L 4 30 80 30 100 {}
L 4 90 80 90 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -92.5 97.5 -87.5 102.5 {name=vss dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=a dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=b dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out}
B 5 -32.5 97.5 -27.5 102.5 {name=ibias dir=inout}
B 5 27.5 97.5 32.5 102.5 {name=sel dir=in}
B 5 87.5 97.5 92.5 102.5 {name=selb dir=in}
T {vdd} 0 -74 0 0 0.2 0.2 {hcenter=true}
T {a} -112 -38 0 0 0.2 0.2 {}
T {b} -112 22 0 0 0.2 0.2 {}
T {out} 112 -7 0 1 0.2 0.2 {}
T {vss} -90 60 0 0 0.2 0.2 {hcenter=true}
T {ibias} -30 60 0 0 0.2 0.2 {hcenter=true}
T {sel} 30 60 0 0 0.2 0.2 {hcenter=true}
T {selb} 90 60 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -105 0 0 0.2 0.2 {}
