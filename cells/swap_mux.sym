v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 -60 80 -60 100 {}
L 4 -30 80 -30 100 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=sel dir=in}
B 5 -32.5 97.5 -27.5 102.5 {name=selb dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=a dir=out}
B 5 117.5 37.5 122.5 42.5 {name=b dir=out}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 60 0 0 0.2 0.2 {hcenter=true}
T {inp} -95 -47 0 0 0.2 0.2 {}
T {inn} -95 33 0 0 0.2 0.2 {}
T {sel} -60 60 0 0 0.2 0.2 {hcenter=true}
T {selb} -30 60 0 0 0.2 0.2 {hcenter=true}
T {a} 95 -47 0 1 0.2 0.2 {}
T {b} 95 33 0 1 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
