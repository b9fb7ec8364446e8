v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -320 0 0 {name=p5 lab=sel}
C {opin.sym} -300 -300 0 0 {name=p6 lab=selb}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP0 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vdd}
T {6u/1u: 10 uA diode, Vov 0.27 V} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP7 l=1u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=vdd}
T {6 fingers of MP0: 60 uA tail} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP6 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=y}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vdd}
T {4 fingers of MP0: 40 uA load} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l20 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 920 30 0 1 {name=l22 lab=dia}
C {lab_pin.sym} 920 0 0 1 {name=l23 lab=tail}
T {40u/0.5u: gm for 10 mV, well on tail} 960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 1220 30 0 1 {name=l26 lab=x}
C {lab_pin.sym} 1220 0 0 1 {name=l27 lab=tail}
T {40u/0.5u: gm for 10 mV, well on tail} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN3 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l28 lab=dia}
C {lab_pin.sym} 1480 0 0 0 {name=l29 lab=dia}
C {lab_pin.sym} 1520 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l31 lab=vss}
T {6u/0.5u: short L keeps x light} 1560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN4 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l32 lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=dia}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=vss}
T {6u/0.5u: short L keeps x light} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN5 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l36 lab=y}
C {lab_pin.sym} 280 200 0 0 {name=l37 lab=x}
C {lab_pin.sym} 320 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l39 lab=vss}
T {8u: 4/3 of MN4, no systematic offset} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l40 lab=n0}
C {lab_pin.sym} 580 200 0 0 {name=l41 lab=y}
C {lab_pin.sym} 620 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l43 lab=vss}
T {1u/3u: light load on y} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MP8 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l45 lab=y}
C {lab_pin.sym} 920 230 0 1 {name=l46 lab=n0}
C {lab_pin.sym} 920 200 0 1 {name=l47 lab=vdd}
T {1u/3u: light load on y} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l48 lab=n1}
C {lab_pin.sym} 1180 200 0 0 {name=l49 lab=n0}
C {lab_pin.sym} 1220 230 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l51 lab=vss}
T {1u/3u: delay matches MN10/MP10} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MP9 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l53 lab=n0}
C {lab_pin.sym} 1520 230 0 1 {name=l54 lab=n1}
C {lab_pin.sym} 1520 200 0 1 {name=l55 lab=vdd}
T {1u/3u: delay matches MN10/MP10} 1560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l56 lab=n0}
C {lab_pin.sym} -20 400 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l58 lab=n2}
C {lab_pin.sym} 20 400 0 1 {name=l59 lab=vss}
T {always on: delay matches MN9/MP9} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MP10 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l60 lab=n0}
C {lab_pin.sym} 280 400 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 320 430 0 1 {name=l62 lab=n2}
C {lab_pin.sym} 320 400 0 1 {name=l63 lab=vdd}
T {always on: delay matches MN9/MP9} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MN11 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l64 lab=sel}
C {lab_pin.sym} 580 400 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 620 430 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l67 lab=vss}
T {0.7u/3u: slow fall trims mux glitch} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MP11 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l69 lab=n1}
C {lab_pin.sym} 920 430 0 1 {name=l70 lab=sel}
C {lab_pin.sym} 920 400 0 1 {name=l71 lab=vdd}
T {0.7u/3u: slow fall trims mux glitch} 960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN12 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l72 lab=selb}
C {lab_pin.sym} 1180 400 0 0 {name=l73 lab=n2}
C {lab_pin.sym} 1220 430 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l75 lab=vss}
T {0.7u/3u: slow fall trims mux glitch} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MP12 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l77 lab=n2}
C {lab_pin.sym} 1520 430 0 1 {name=l78 lab=selb}
C {lab_pin.sym} 1520 400 0 1 {name=l79 lab=vdd}
T {0.7u/3u: slow fall trims mux glitch} 1560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l80 lab=x}
C {lab_pin.sym} 0 630 0 1 {name=l81 lab=vss}
T {10f: wire estimate} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l82 lab=y}
C {lab_pin.sym} 300 630 0 1 {name=l83 lab=vss}
T {10f: wire estimate} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l84 lab=sel}
C {lab_pin.sym} 600 630 0 1 {name=l85 lab=vss}
T {30f: wire to the mux} 660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l86 lab=selb}
C {lab_pin.sym} 900 630 0 1 {name=l87 lab=vss}
T {30f: wire to the mux} 960 540 0 0 0.2 0.2 {}
