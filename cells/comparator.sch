v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 20 -300 2 0 {name=p1 lab=vdd}
C {iopin.sym} 20 240 2 0 {name=p2 lab=vss}
C {ipin.sym} 20 0 0 0 {name=p3 lab=inp}
C {ipin.sym} 20 -70 0 0 {name=p4 lab=inn}
C {lab_pin.sym} 2970 80 3 0 {name=l1 lab=vss}
C {lab_pin.sym} 2970 180 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 2930 -40 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 2930 10 0 0 {name=l4 lab=vdd}
C {opin.sym} 3730 -160 0 0 {name=p5 lab=sel}
C {opin.sym} 3730 130 0 0 {name=p6 lab=selb}
C {ipin.sym} 20 -130 0 0 {name=p7 lab=ibias}
C {lab_wire.sym} 380 -30 0 0 {name=l5 lab=pt}
C {lab_wire.sym} 370 70 0 0 {name=l6 lab=pa}
C {lab_wire.sym} 630 50 0 0 {name=l7 lab=pb}
C {lab_wire.sym} 1080 -30 0 0 {name=l8 lab=pu}
C {lab_wire.sym} 1070 70 0 0 {name=l9 lab=pc}
C {lab_wire.sym} 1330 50 0 0 {name=l10 lab=pd}
C {lab_wire.sym} 1780 -30 0 0 {name=l11 lab=tail}
C {lab_wire.sym} 1760 100 0 0 {name=l12 lab=dia}
C {lab_wire.sym} 2040 70 0 0 {name=l13 lab=x}
C {lab_wire.sym} 2400 20 0 0 {name=l14 lab=y}
C {lab_wire.sym} 2790 -10 0 0 {name=l15 lab=n0}
C {lab_wire.sym} 3230 -160 0 0 {name=l16 lab=n1}
C {lab_wire.sym} 3230 130 0 0 {name=l17 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -180 0 0 {name=MP0 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -180 0 0 {name=MPT l=1u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPA l=3u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 0 0 1 {name=MPB l=3u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 160 0 1 {name=RA w=2e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 160 0 0 {name=RB w=2e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 400 160 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 740 160 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -180 0 0 {name=MPU l=1u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPC l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 1 {name=MPD l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 160 0 1 {name=RC w=2e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1260 160 0 0 {name=RD w=2e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1100 160 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 160 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -180 0 0 {name=MP7 l=1u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MP1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 0 0 1 {name=MP2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 160 0 1 {name=MN3 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 160 0 0 {name=MN4 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 160 0 0 {name=MN5 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -180 0 0 {name=MP6 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2120 160 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2520 160 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2690 -180 0 0 {name=MP8 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2690 160 0 0 {name=MN8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 -220 0 0 {name=MP9 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2950 -100 0 0 {name=MN9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3310 -220 0 0 {name=MP11 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3310 -100 0 0 {name=MN11 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3310 70 0 0 {name=MP12 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3310 190 0 0 {name=MN12 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2970 60 3 1 {name=MN10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2970 200 1 1 {name=MP10 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 3590 -100 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3590 190 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
T {10 uA diode, Vov 0.27 V} 190 -140 0 0 0.2 0.2 {}
T {6 fingers of MP0: 60 uA} 510 -200 0 0 0.2 0.2 {}
T {600 um2: 0.3 mV sigma} 150 10 0 0 0.2 0.2 {}
T {600 um2: 0.3 mV sigma} 630 10 0 0 0.2 0.2 {}
T {25k: 0.75 V common mode} 170 207 0 0 0.2 0.2 {}
T {25k: 0.75 V common mode} 575 207 0 0 0.2 0.2 {}
T {10f: wire estimate} 415 185 0 0 0.2 0.2 {}
T {10f: wire estimate} 755 185 0 0 0.2 0.2 {}
T {6 fingers of MP0: 60 uA} 1210 -200 0 0 0.2 0.2 {}
T {L=1u against dL mismatch} 850 10 0 0 0.2 0.2 {}
T {L=1u against dL mismatch} 1330 10 0 0 0.2 0.2 {}
T {25k: 0.75 V common mode} 870 207 0 0 0.2 0.2 {}
T {25k: 0.75 V common mode} 1275 207 0 0 0.2 0.2 {}
T {10f: wire estimate} 1115 185 0 0 0.2 0.2 {}
T {10f: wire estimate} 1455 185 0 0 0.2 0.2 {}
T {6 fingers of MP0: 60 uA} 1910 -200 0 0 0.2 0.2 {}
T {40u/0.5u: fast decision} 1550 10 0 0 0.2 0.2 {}
T {40u/0.5u: fast decision} 2030 10 0 0 0.2 0.2 {}
T {short L keeps x light} 1570 200 0 0 0.2 0.2 {}
T {short L keeps x light} 1975 200 0 0 0.2 0.2 {}
T {4 fingers of MP0: 40 uA load} 2370 -200 0 0 0.2 0.2 {}
T {10f: wire estimate} 2135 185 0 0 0.2 0.2 {}
T {4/3 of MN4, no systematic offset} 2310 200 0 0 0.2 0.2 {}
T {10f: wire estimate} 2535 185 0 0 0.2 0.2 {}
T {light load on y} 2720 -140 0 0 0.2 0.2 {}
T {light load on y} 2720 200 0 0 0.2 0.2 {}
T {delay matches MN10/MP10} 3040 -240 0 0 0.2 0.2 {}
T {delay matches MN10/MP10} 3040 -120 0 0 0.2 0.2 {}
T {1.2u/3u: equal rise and fall} 3400 -240 0 0 0.2 0.2 {}
T {1.2u/3u: equal rise and fall} 3400 -120 0 0 0.2 0.2 {}
T {1.2u/3u: equal rise and fall} 3400 50 0 0 0.2 0.2 {}
T {1.2u/3u: equal rise and fall} 3400 170 0 0 0.2 0.2 {}
T {MN10 1u/0.5u} 3050 60 0 0 0.2 0.2 {}
T {MP10 3u/0.5u} 3050 190 0 0 0.2 0.2 {}
T {always on, delay matches MN9/MP9} 3050 150 0 0 0.2 0.2 {}
T {30f: wire to the mux} 3605 -75 0 0 0.2 0.2 {}
T {30f: wire to the mux} 3605 215 0 0 0.2 0.2 {}
N 140 -210 140 -180 {lab=vdd}
N 140 -300 140 -210 {lab=vdd}
N 100 -250 100 -180 {lab=ibias}
N 100 -180 100 -130 {lab=ibias}
N 140 -150 140 -130 {lab=ibias}
N 100 -130 140 -130 {lab=ibias}
N 20 -130 100 -130 {lab=ibias}
N 440 -210 440 -180 {lab=vdd}
N 440 -300 440 -210 {lab=vdd}
N 400 -250 400 -180 {lab=ibias}
N 440 -150 440 -30 {lab=pt}
N 320 -30 380 -30 {lab=pt}
N 380 -30 440 -30 {lab=pt}
N 440 -30 560 -30 {lab=pt}
N 320 -30 320 0 {lab=pt}
N 560 -30 560 0 {lab=pt}
N 20 0 280 0 {lab=inp}
N 20 -70 620 -70 {lab=inn}
N 620 -70 620 0 {lab=inn}
N 600 0 620 0 {lab=inn}
N 320 30 320 70 {lab=pa}
N 320 70 320 130 {lab=pa}
N 560 30 560 50 {lab=pb}
N 560 50 560 130 {lab=pb}
N 320 190 320 240 {lab=vss}
N 560 190 560 240 {lab=vss}
N 400 70 400 130 {lab=pa}
N 740 50 740 130 {lab=pb}
N 400 190 400 240 {lab=vss}
N 740 190 740 240 {lab=vss}
N 320 70 370 70 {lab=pa}
N 370 70 400 70 {lab=pa}
N 400 70 840 70 {lab=pa}
N 840 0 840 70 {lab=pa}
N 840 0 980 0 {lab=pa}
N 560 50 630 50 {lab=pb}
N 630 50 740 50 {lab=pb}
N 740 50 800 50 {lab=pb}
N 800 -70 800 50 {lab=pb}
N 800 -70 1320 -70 {lab=pb}
N 1320 -70 1320 0 {lab=pb}
N 1300 0 1320 0 {lab=pb}
N 1140 -210 1140 -180 {lab=vdd}
N 1140 -300 1140 -210 {lab=vdd}
N 1100 -250 1100 -180 {lab=ibias}
N 1140 -150 1140 -30 {lab=pu}
N 1020 -30 1080 -30 {lab=pu}
N 1080 -30 1140 -30 {lab=pu}
N 1140 -30 1260 -30 {lab=pu}
N 1020 -30 1020 0 {lab=pu}
N 1260 -30 1260 0 {lab=pu}
N 1020 30 1020 70 {lab=pc}
N 1020 70 1020 130 {lab=pc}
N 1260 30 1260 50 {lab=pd}
N 1260 50 1260 130 {lab=pd}
N 1020 190 1020 240 {lab=vss}
N 1260 190 1260 240 {lab=vss}
N 1100 70 1100 130 {lab=pc}
N 1440 50 1440 130 {lab=pd}
N 1100 190 1100 240 {lab=vss}
N 1440 190 1440 240 {lab=vss}
N 1020 70 1070 70 {lab=pc}
N 1070 70 1100 70 {lab=pc}
N 1100 70 1540 70 {lab=pc}
N 1540 0 1540 70 {lab=pc}
N 1540 0 1680 0 {lab=pc}
N 1260 50 1330 50 {lab=pd}
N 1330 50 1440 50 {lab=pd}
N 1440 50 1500 50 {lab=pd}
N 1500 -70 1500 50 {lab=pd}
N 1500 -70 2020 -70 {lab=pd}
N 2020 -70 2020 0 {lab=pd}
N 2000 0 2020 0 {lab=pd}
N 1840 -210 1840 -180 {lab=vdd}
N 1840 -300 1840 -210 {lab=vdd}
N 1800 -250 1800 -180 {lab=ibias}
N 1840 -150 1840 -30 {lab=tail}
N 1720 -30 1780 -30 {lab=tail}
N 1780 -30 1840 -30 {lab=tail}
N 1840 -30 1960 -30 {lab=tail}
N 1720 -30 1720 0 {lab=tail}
N 1960 -30 1960 0 {lab=tail}
N 100 -250 400 -250 {lab=ibias}
N 400 -250 1100 -250 {lab=ibias}
N 1100 -250 1800 -250 {lab=ibias}
N 1800 -250 2260 -250 {lab=ibias}
N 1720 30 1720 100 {lab=dia}
N 1720 100 1720 130 {lab=dia}
N 1720 100 1760 100 {lab=dia}
N 1760 100 1800 100 {lab=dia}
N 1800 100 1800 160 {lab=dia}
N 1760 160 1800 160 {lab=dia}
N 1800 160 1920 160 {lab=dia}
N 1960 30 1960 70 {lab=x}
N 1960 70 1960 130 {lab=x}
N 1720 160 1720 190 {lab=vss}
N 1720 190 1720 240 {lab=vss}
N 1960 160 1960 190 {lab=vss}
N 1960 190 1960 240 {lab=vss}
N 2300 -210 2300 -180 {lab=vdd}
N 2300 -300 2300 -210 {lab=vdd}
N 2260 -250 2260 -180 {lab=ibias}
N 2300 160 2300 190 {lab=vss}
N 2300 190 2300 240 {lab=vss}
N 1960 70 2040 70 {lab=x}
N 2040 70 2120 70 {lab=x}
N 2120 70 2240 70 {lab=x}
N 2240 70 2240 160 {lab=x}
N 2240 160 2260 160 {lab=x}
N 2300 -150 2300 20 {lab=y}
N 2300 20 2300 130 {lab=y}
N 2120 70 2120 130 {lab=x}
N 2120 190 2120 240 {lab=vss}
N 2300 20 2400 20 {lab=y}
N 2400 20 2520 20 {lab=y}
N 2520 20 2650 20 {lab=y}
N 2520 20 2520 130 {lab=y}
N 2520 190 2520 240 {lab=vss}
N 2710 -210 2710 -180 {lab=vdd}
N 2710 -300 2710 -210 {lab=vdd}
N 2710 160 2710 190 {lab=vss}
N 2710 190 2710 240 {lab=vss}
N 2650 -180 2670 -180 {lab=y}
N 2650 -180 2650 20 {lab=y}
N 2650 20 2650 160 {lab=y}
N 2650 160 2670 160 {lab=y}
N 2710 -150 2710 -10 {lab=n0}
N 2710 -10 2710 130 {lab=n0}
N 2710 -10 2790 -10 {lab=n0}
N 2790 -10 2830 -10 {lab=n0}
N 2830 -160 2830 -10 {lab=n0}
N 2830 -10 2830 130 {lab=n0}
N 2830 -160 2910 -160 {lab=n0}
N 2830 130 2910 130 {lab=n0}
N 2970 -250 2970 -220 {lab=vdd}
N 2970 -300 2970 -250 {lab=vdd}
N 2970 -100 2970 -70 {lab=vss}
N 2970 -70 2970 -40 {lab=vss}
N 2910 -220 2930 -220 {lab=n0}
N 2910 -220 2910 -160 {lab=n0}
N 2910 -160 2910 -100 {lab=n0}
N 2910 -100 2930 -100 {lab=n0}
N 2970 -190 2970 -160 {lab=n1}
N 2970 -160 2970 -130 {lab=n1}
N 2970 -160 3230 -160 {lab=n1}
N 3230 -160 3270 -160 {lab=n1}
N 3330 -250 3330 -220 {lab=vdd}
N 3330 -300 3330 -250 {lab=vdd}
N 3330 -100 3330 -70 {lab=vss}
N 3330 -70 3330 -40 {lab=vss}
N 3270 -220 3290 -220 {lab=n1}
N 3270 -220 3270 -160 {lab=n1}
N 3270 -160 3270 -100 {lab=n1}
N 3270 -100 3290 -100 {lab=n1}
N 3330 -190 3330 -160 {lab=sel}
N 3330 -160 3330 -130 {lab=sel}
N 3330 -160 3590 -160 {lab=sel}
N 3590 -160 3730 -160 {lab=sel}
N 3330 40 3330 70 {lab=vdd}
N 3330 10 3330 40 {lab=vdd}
N 3330 190 3330 220 {lab=vss}
N 3330 220 3330 240 {lab=vss}
N 3270 70 3290 70 {lab=n2}
N 3270 70 3270 130 {lab=n2}
N 3270 130 3270 190 {lab=n2}
N 3270 190 3290 190 {lab=n2}
N 3330 100 3330 130 {lab=selb}
N 3330 130 3330 160 {lab=selb}
N 3330 130 3590 130 {lab=selb}
N 3590 130 3730 130 {lab=selb}
N 2970 10 2970 40 {lab=vdd}
N 2970 220 2970 240 {lab=vss}
N 2910 80 2910 130 {lab=n0}
N 2910 80 2940 80 {lab=n0}
N 2910 130 2910 180 {lab=n0}
N 2910 180 2940 180 {lab=n0}
N 3000 80 3030 80 {lab=n2}
N 3030 80 3030 130 {lab=n2}
N 3030 130 3030 180 {lab=n2}
N 3000 180 3030 180 {lab=n2}
N 3030 130 3230 130 {lab=n2}
N 3230 130 3270 130 {lab=n2}
N 2930 -40 2970 -40 {lab=vss}
N 2970 -40 3330 -40 {lab=vss}
N 3330 -40 3590 -40 {lab=vss}
N 2930 10 2970 10 {lab=vdd}
N 2970 10 3330 10 {lab=vdd}
N 3590 -160 3590 -130 {lab=sel}
N 3590 -70 3590 -40 {lab=vss}
N 3590 130 3590 160 {lab=selb}
N 3590 220 3590 240 {lab=vss}
N 20 -300 140 -300 {lab=vdd}
N 140 -300 440 -300 {lab=vdd}
N 440 -300 1140 -300 {lab=vdd}
N 1140 -300 1840 -300 {lab=vdd}
N 1840 -300 2300 -300 {lab=vdd}
N 2300 -300 2710 -300 {lab=vdd}
N 2710 -300 2970 -300 {lab=vdd}
N 2970 -300 3330 -300 {lab=vdd}
N 20 240 320 240 {lab=vss}
N 320 240 400 240 {lab=vss}
N 400 240 560 240 {lab=vss}
N 560 240 740 240 {lab=vss}
N 740 240 1020 240 {lab=vss}
N 1020 240 1100 240 {lab=vss}
N 1100 240 1260 240 {lab=vss}
N 1260 240 1440 240 {lab=vss}
N 1440 240 1720 240 {lab=vss}
N 1720 240 1960 240 {lab=vss}
N 1960 240 2120 240 {lab=vss}
N 2120 240 2300 240 {lab=vss}
N 2300 240 2520 240 {lab=vss}
N 2520 240 2710 240 {lab=vss}
N 2710 240 2970 240 {lab=vss}
N 2970 240 3330 240 {lab=vss}
N 3330 240 3590 240 {lab=vss}
