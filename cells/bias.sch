v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -320 80 -320 {lab=vdd}
N 80 -320 280 -320 {lab=vdd}
N 280 -320 600 -320 {lab=vdd}
N 80 -320 80 -270 {lab=vdd}
N 80 -270 80 -250 {lab=vdd}
N 280 -320 280 -270 {lab=vdd}
N 280 -270 280 -250 {lab=vdd}
N 80 -220 70 -220 {lab=vdd}
N 70 -220 70 -270 {lab=vdd}
N 70 -270 80 -270 {lab=vdd}
N 280 -220 290 -220 {lab=vdd}
N 290 -220 290 -270 {lab=vdd}
N 290 -270 280 -270 {lab=vdd}
N 80 -190 80 -160 {lab=pbias}
N 80 -160 80 -70 {lab=pbias}
N 80 -70 80 10 {lab=pbias}
N 80 -160 180 -160 {lab=pbias}
N 180 -160 180 -220 {lab=pbias}
N 120 -220 180 -220 {lab=pbias}
N 180 -220 240 -220 {lab=pbias}
N 280 -190 280 -100 {lab=nbias}
N 280 -100 280 -40 {lab=nbias}
N 280 -40 280 10 {lab=nbias}
N 280 -100 180 -100 {lab=nbias}
N 180 -100 180 40 {lab=nbias}
N 120 40 180 40 {lab=nbias}
N 180 40 240 40 {lab=nbias}
N 80 70 80 90 {lab=nsrc}
N 80 90 80 110 {lab=nsrc}
N 80 170 80 200 {lab=vss}
N 0 200 80 200 {lab=vss}
N 80 200 280 200 {lab=vss}
N 280 200 600 200 {lab=vss}
N 600 200 820 200 {lab=vss}
N 820 200 1020 200 {lab=vss}
N 1020 200 1220 200 {lab=vss}
N 1220 200 1420 200 {lab=vss}
N 1420 200 1620 200 {lab=vss}
N 280 70 280 100 {lab=vss}
N 280 100 280 200 {lab=vss}
N 280 40 290 40 {lab=vss}
N 290 40 290 100 {lab=vss}
N 290 100 280 100 {lab=vss}
N 80 -70 40 -70 {lab=pbias}
N 80 40 70 40 {lab=vss}
N 70 40 70 -10 {lab=vss}
N 70 -10 40 -10 {lab=vss}
N 40 -10 -20 -10 {lab=vss}
N 180 -160 260 -160 {lab=pbias}
N 260 -160 460 -160 {lab=pbias}
N 460 -160 460 -150 {lab=pbias}
N 600 -320 600 -270 {lab=vdd}
N 600 -270 600 -250 {lab=vdd}
N 600 -220 610 -220 {lab=vdd}
N 610 -220 610 -270 {lab=vdd}
N 610 -270 600 -270 {lab=vdd}
N 560 -220 540 -220 {lab=vss}
N 600 -190 600 -120 {lab=st}
N 600 -120 600 10 {lab=st}
N 600 -120 560 -120 {lab=st}
N 560 -120 500 -120 {lab=st}
N 460 -120 450 -120 {lab=vss}
N 450 -120 450 -70 {lab=vss}
N 450 -70 420 -70 {lab=vss}
N 460 -90 460 -40 {lab=nbias}
N 280 -40 460 -40 {lab=nbias}
N 460 -40 540 -40 {lab=nbias}
N 540 -40 820 -40 {lab=nbias}
N 820 -40 900 -40 {lab=nbias}
N 900 -40 960 -40 {lab=nbias}
N 960 -40 1160 -40 {lab=nbias}
N 1160 -40 1360 -40 {lab=nbias}
N 1360 -40 1560 -40 {lab=nbias}
N 540 -40 540 40 {lab=nbias}
N 540 40 560 40 {lab=nbias}
N 600 70 600 100 {lab=vss}
N 600 100 600 200 {lab=vss}
N 600 40 610 40 {lab=vss}
N 610 40 610 100 {lab=vss}
N 610 100 600 100 {lab=vss}
N 820 -40 820 10 {lab=nbias}
N 820 70 820 200 {lab=vss}
N 960 -40 960 40 {lab=nbias}
N 960 40 980 40 {lab=nbias}
N 1020 10 1020 -270 {lab=ibias_gainp}
N 1020 -270 1740 -270 {lab=ibias_gainp}
N 1020 70 1020 100 {lab=vss}
N 1020 100 1020 200 {lab=vss}
N 1020 40 1030 40 {lab=vss}
N 1030 40 1030 100 {lab=vss}
N 1030 100 1020 100 {lab=vss}
N 1160 -40 1160 40 {lab=nbias}
N 1160 40 1180 40 {lab=nbias}
N 1220 10 1220 -230 {lab=ibias_gainn}
N 1220 -230 1740 -230 {lab=ibias_gainn}
N 1220 70 1220 100 {lab=vss}
N 1220 100 1220 200 {lab=vss}
N 1220 40 1230 40 {lab=vss}
N 1230 40 1230 100 {lab=vss}
N 1230 100 1220 100 {lab=vss}
N 1360 -40 1360 40 {lab=nbias}
N 1360 40 1380 40 {lab=nbias}
N 1420 10 1420 -190 {lab=ibias_comparator}
N 1420 -190 1740 -190 {lab=ibias_comparator}
N 1420 70 1420 100 {lab=vss}
N 1420 100 1420 200 {lab=vss}
N 1420 40 1430 40 {lab=vss}
N 1430 40 1430 100 {lab=vss}
N 1430 100 1420 100 {lab=vss}
N 1560 -40 1560 40 {lab=nbias}
N 1560 40 1580 40 {lab=nbias}
N 1620 10 1620 -150 {lab=ibias_shifter}
N 1620 -150 1740 -150 {lab=ibias_shifter}
N 1620 70 1620 100 {lab=vss}
N 1620 100 1620 200 {lab=vss}
N 1620 40 1630 40 {lab=vss}
N 1630 40 1630 100 {lab=vss}
N 1630 100 1620 100 {lab=vss}
C {iopin.sym} 0 -320 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 200 0 1 {name=p1 lab=vss}
C {opin.sym} 1740 -270 0 0 {name=p2 lab=ibias_gainp}
C {opin.sym} 1740 -230 0 0 {name=p3 lab=ibias_gainn}
C {opin.sym} 1740 -190 0 0 {name=p4 lab=ibias_comparator}
C {opin.sym} 1740 -150 0 0 {name=p5 lab=ibias_shifter}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 1 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -220 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 40 0 1 {name=MN2 l=4u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 40 0 0 {name=MN1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 80 140 0 1 {name=R1 w=2e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 40 -40 0 1 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -20 -10 0 0 {name=l1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -120 0 1 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -220 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 40 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -220 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 420 -70 0 0 {name=l3 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 40 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MO1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 40 0 0 {name=MO2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 40 0 0 {name=MO3 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 40 0 0 {name=MO4 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 260 -160 0 0 {name=l4 lab=pbias}
C {lab_wire.sym} 900 -40 0 0 {name=l5 lab=nbias}
C {lab_wire.sym} 80 90 0 1 {name=l6 lab=nsrc}
C {lab_wire.sym} 560 -120 0 0 {name=l7 lab=st}
T {10 uA sink, copy of MN1} 1040 80 0 0 0.2 0.2 {}
T {10 uA sink, copy of MN1} 1240 80 0 0 0.2 0.2 {}
T {10 uA sink, copy of MN1} 1440 80 0 0 0.2 0.2 {}
T {10 uA sink, copy of MN1} 1640 80 0 0 0.2 0.2 {}
T {L=4u: mirror output resistance} 0 -250 0 1 0.2 0.2 {}
T {same as MP2, 1:1 loop} 300 -300 0 0 0.2 0.2 {}
T {K=4 against MN1 sets gm = 1/R} 0 20 0 1 0.2 0.2 {}
T {W/L=5: 0.17 V overdrive at 10 uA} 300 120 0 0 0.2 0.2 {}
T {about 10 kohm:
Iref 10 uA at typical} 120 120 0 0 0.2 0.2 {}
T {long and weak: about 1 uA pull-up} 620 -300 0 0 0.2 0.2 {}
T {pulls st low once nbias is up} 620 120 0 0 0.2 0.2 {}
T {start-up: kicks the loop off zero} 380 -200 0 0 0.2 0.2 {}
T {wire load, nbias runs
to every sink} 840 80 0 0 0.2 0.2 {}
T {wire load, pbias to MP1, MP2 and MS3} -60 -60 0 1 0.2 0.2 {}
