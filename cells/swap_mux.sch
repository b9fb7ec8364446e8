v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -440 680 0 1 {name=p2 lab=vss}
C {ipin.sym} -440 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} -440 420 0 0 {name=p4 lab=inn}
C {ipin.sym} -440 580 0 0 {name=p5 lab=sel}
C {ipin.sym} -440 620 0 0 {name=p6 lab=selb}
C {opin.sym} 560 -280 0 0 {name=p7 lab=a}
C {opin.sym} 560 280 0 0 {name=p8 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -350 3 0 {name=MN1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -490 3 1 {name=MP1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 0 -470 3 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 1 0 {name=l2 lab=vss}
C {lab_pin.sym} 0 -530 0 1 {name=l3 lab=selb}
C {lab_pin.sym} 0 -310 0 1 {name=l4 lab=sel}
T {MP1 10u/0.5u} -130 -520 0 0 0.25 0.25 {}
T {MN1 10u/0.5u} -130 -340 0 0 0.25 0.25 {}
T {10u: equal to NMOS, overlaps cancel} 50 -510 0 0 0.2 0.2 {}
T {10u/0.5u: Ron under 1k at ss, 1.65 V} 50 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 490 3 0 {name=MN2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 350 3 1 {name=MP2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 0 370 3 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 470 1 0 {name=l6 lab=vss}
C {lab_pin.sym} 0 310 0 1 {name=l7 lab=selb}
C {lab_pin.sym} 0 530 0 1 {name=l8 lab=sel}
T {MP2 10u/0.5u} -130 320 0 0 0.25 0.25 {}
T {MN2 10u/0.5u} -130 500 0 0 0.25 0.25 {}
T {10u: equal to NMOS, overlaps cancel} 50 330 0 0 0.2 0.2 {}
T {10u/0.5u: Ron under 1k at ss, 1.65 V} 50 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -70 3 0 {name=MN3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -210 3 1 {name=MP3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 0 -190 3 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 -90 1 0 {name=l10 lab=vss}
C {lab_pin.sym} 0 -250 0 1 {name=l11 lab=sel}
C {lab_pin.sym} 0 -30 0 1 {name=l12 lab=selb}
T {MP3 10u/0.5u} -130 -240 0 0 0.25 0.25 {}
T {MN3 10u/0.5u} -130 -60 0 0 0.25 0.25 {}
T {10u: equal to NMOS, overlaps cancel} 50 -230 0 0 0.2 0.2 {}
T {10u/0.5u: Ron under 1k at ss, 1.65 V} 50 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 210 3 0 {name=MN4 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 70 3 1 {name=MP4 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 0 90 3 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 190 1 0 {name=l14 lab=vss}
C {lab_pin.sym} 0 30 0 1 {name=l15 lab=sel}
C {lab_pin.sym} 0 250 0 1 {name=l16 lab=selb}
T {MP4 10u/0.5u} -130 40 0 0 0.25 0.25 {}
T {MN4 10u/0.5u} -130 220 0 0 0.25 0.25 {}
T {10u: equal to NMOS, overlaps cancel} 50 50 0 0 0.2 0.2 {}
T {10u/0.5u: Ron under 1k at ss, 1.65 V} 50 215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -250 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 -220 0 0 {name=l17 lab=vss}
T {20f: wire to the level shifter} 420 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 310 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 340 0 0 {name=l18 lab=vss}
T {20f: wire to the level shifter} 420 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 580 0 1 {name=l19 lab=sel}
C {lab_pin.sym} 200 620 0 1 {name=l20 lab=selb}
C {lab_pin.sym} -300 -600 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -300 680 0 1 {name=l22 lab=vss}
N -30 -470 -30 -420 {lab=inp}
N -30 -420 -30 -370 {lab=inp}
N 30 -470 30 -420 {lab=a}
N 30 -420 30 -370 {lab=a}
N 0 -510 0 -530 {lab=selb}
N 0 -330 0 -310 {lab=sel}
N -30 370 -30 420 {lab=inn}
N -30 420 -30 470 {lab=inn}
N 30 370 30 420 {lab=b}
N 30 420 30 470 {lab=b}
N 0 330 0 310 {lab=selb}
N 0 510 0 530 {lab=sel}
N -30 -190 -30 -140 {lab=inn}
N -30 -140 -30 -90 {lab=inn}
N 30 -190 30 -140 {lab=a}
N 30 -140 30 -90 {lab=a}
N 0 -230 0 -250 {lab=sel}
N 0 -50 0 -30 {lab=selb}
N -30 90 -30 140 {lab=inp}
N -30 140 -30 190 {lab=inp}
N 30 90 30 140 {lab=b}
N 30 140 30 190 {lab=b}
N 0 50 0 30 {lab=sel}
N 0 230 0 250 {lab=selb}
N -440 -420 -280 -420 {lab=inp}
N -280 -420 -30 -420 {lab=inp}
N -280 -420 -280 140 {lab=inp}
N -280 140 -30 140 {lab=inp}
N -440 420 -200 420 {lab=inn}
N -200 420 -30 420 {lab=inn}
N -200 420 -200 -140 {lab=inn}
N -200 -140 -30 -140 {lab=inn}
N 30 -420 300 -420 {lab=a}
N 300 -420 300 -280 {lab=a}
N 300 -280 300 -140 {lab=a}
N 30 -140 300 -140 {lab=a}
N 300 -280 400 -280 {lab=a}
N 400 -280 560 -280 {lab=a}
N 30 140 300 140 {lab=b}
N 300 140 300 280 {lab=b}
N 300 280 300 420 {lab=b}
N 30 420 300 420 {lab=b}
N 300 280 400 280 {lab=b}
N 400 280 560 280 {lab=b}
N -440 580 200 580 {lab=sel}
N -440 620 200 620 {lab=selb}
N -440 -600 -300 -600 {lab=vdd}
N -440 680 -300 680 {lab=vss}
