v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=ibias_gainp}
C {iopin.sym} -300 -210 0 0 {name=p3 lab=ibias_gainn}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=ibias_comparator}
C {iopin.sym} -300 -150 0 0 {name=p5 lab=ibias_shifter}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
T {L=4u: mirror output resistance} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l105 lab=pbias}
C {lab_pin.sym} 270 30 0 1 {name=l106 lab=nbias}
C {lab_pin.sym} 270 0 0 1 {name=l107 lab=vdd}
T {same as MP2, 1:1 loop} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN2 l=4u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l108 lab=pbias}
C {lab_pin.sym} -20 200 0 0 {name=l109 lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l110 lab=nsrc}
C {lab_pin.sym} 20 200 0 1 {name=l111 lab=vss}
T {K=4 against MN1 sets gm = 1/R} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 200 0 0 {name=MN1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l112 lab=nbias}
C {lab_pin.sym} 230 200 0 0 {name=l113 lab=nbias}
C {lab_pin.sym} 270 230 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 270 200 0 1 {name=l115 lab=vss}
T {W/L=5: 0.17 V overdrive at 10 uA} 290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=2e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l116 lab=nsrc}
C {lab_pin.sym} 0 430 0 1 {name=l117 lab=vss}
T {about 10 kohm: Iref 10 uA at typical} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 520 30 0 1 {name=l120 lab=st}
C {lab_pin.sym} 520 0 0 1 {name=l121 lab=vdd}
T {long and weak: about 1 uA pull-up} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l122 lab=st}
C {lab_pin.sym} 480 200 0 0 {name=l123 lab=nbias}
C {lab_pin.sym} 520 230 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l125 lab=vss}
T {pulls st low once nbias is up} 540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 100 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l126 lab=pbias}
C {lab_pin.sym} 730 100 0 0 {name=l127 lab=st}
C {lab_pin.sym} 770 130 0 1 {name=l128 lab=nbias}
C {lab_pin.sym} 770 100 0 1 {name=l129 lab=vss}
T {start-up: kicks the loop off zero} 790 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MO1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l130 lab=ibias_gainp}
C {lab_pin.sym} 980 200 0 0 {name=l131 lab=nbias}
C {lab_pin.sym} 1020 230 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l133 lab=vss}
T {10 uA sink, copy of MN1} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 200 0 0 {name=MO2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l134 lab=ibias_gainn}
C {lab_pin.sym} 1230 200 0 0 {name=l135 lab=nbias}
C {lab_pin.sym} 1270 230 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1270 200 0 1 {name=l137 lab=vss}
T {10 uA sink, copy of MN1} 1290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MO3 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l138 lab=ibias_comparator}
C {lab_pin.sym} 1480 200 0 0 {name=l139 lab=nbias}
C {lab_pin.sym} 1520 230 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l141 lab=vss}
T {10 uA sink, copy of MN1} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 200 0 0 {name=MO4 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l142 lab=ibias_shifter}
C {lab_pin.sym} 1730 200 0 0 {name=l143 lab=nbias}
C {lab_pin.sym} 1770 230 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1770 200 0 1 {name=l145 lab=vss}
T {10 uA sink, copy of MN1} 1790 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l146 lab=nbias}
C {lab_pin.sym} 2000 230 0 1 {name=l147 lab=vss}
T {wire load, nbias runs to every sink} 2020 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2150 200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2150 170 0 1 {name=l148 lab=pbias}
C {lab_pin.sym} 2150 230 0 1 {name=l149 lab=vss}
T {wire load, pbias runs to every sink} 2170 250 0 0 0.2 0.2 {}
