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
C {ipin.sym} -300 -320 0 0 {name=p5 lab=sel}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=selb}
C {opin.sym} -300 -280 0 0 {name=p7 lab=a}
C {opin.sym} -300 -260 0 0 {name=p8 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {10u/0.5u: Ron under 1k at ss, 1.65 V} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=selb}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=a}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vdd}
T {10u: equal to NMOS, overlaps cancel} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=b}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
T {10u/0.5u: Ron under 1k at ss, 1.65 V} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=selb}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=b}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=vdd}
T {10u: equal to NMOS, overlaps cancel} 960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=inn}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=selb}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=a}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
T {10u/0.5u: Ron under 1k at ss, 1.65 V} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 lab=inn}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=sel}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=a}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=vdd}
T {10u: equal to NMOS, overlaps cancel} 1560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN4 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=inp}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=selb}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=b}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {10u/0.5u: Ron under 1k at ss, 1.65 V} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MP4 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=inp}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=sel}
C {lab_pin.sym} 320 230 0 1 {name=l39 lab=b}
C {lab_pin.sym} 320 200 0 1 {name=l40 lab=vdd}
T {10u: equal to NMOS, overlaps cancel} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l41 lab=a}
C {lab_pin.sym} 600 230 0 1 {name=l42 lab=vss}
T {20f: wire to the level shifter} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l43 lab=b}
C {lab_pin.sym} 900 230 0 1 {name=l44 lab=vss}
T {20f: wire to the level shifter} 960 140 0 0 0.2 0.2 {}
