v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -340 2 0 {name=p1 lab=vdd}
C {iopin.sym} 0 220 2 0 {name=p2 lab=vss}
C {ipin.sym} 0 -40 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -100 0 0 {name=p4 lab=inn}
C {opin.sym} 1940 -20 0 0 {name=p5 lab=out}
C {iopin.sym} 0 -140 2 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -260 0 1 {name=M8 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {L=2u: 10 uA reference diode} 230 -220 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -260 0 0 {name=M5 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4x M8: 40 uA tail} 740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -260 0 0 {name=M7 l=2u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
T {15x M8: 150 uA into 40k load} 1780 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M1 l=1u w=100u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion for gm, well on tail} 530 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -100 0 1 {name=M2 l=1u w=100u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M1} 910 -50 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 130 0 1 {name=M3 l=3u w=45u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {L=3u: first-stage gain} 510 170 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 130 0 0 {name=M4 l=3u w=45u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M3} 930 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 130 0 0 {name=M6 l=2u w=300u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {L=2u: gain at 0.35 V out} 1780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 0 2 0 {name=RZ w=2e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.1k: LHP zero near unity gain} 1620 30 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -110 2 0 {name=CC model=cap_cmim w=44e-6 l=45e-6 spiceprefix=X m=1}
T {3.0p: 15 MHz unity gain} 1620 -160 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 40 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
T {output wiring} 1860 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 120 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire to M6 and RZ} 1180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 -110 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
T {wire to pair} 740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 -200 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
T {gate line to M5 and M7} 360 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -260 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 340 -170 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 960 -100 0 1 {name=l3 lab=inp}
C {lab_wire.sym} 620 -170 0 0 {name=l4 lab=tail}
C {lab_pin.sym} 720 -80 0 0 {name=l5 lab=vss}
C {lab_wire.sym} 580 40 0 0 {name=l6 lab=mirror}
C {lab_wire.sym} 1040 60 0 0 {name=l7 lab=first}
C {lab_pin.sym} 1160 150 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 1640 -60 0 1 {name=l9 lab=comp}
C {lab_pin.sym} 1840 70 0 0 {name=l10 lab=vss}
N 240 -260 240 -290 {lab=vdd}
N 720 -260 720 -290 {lab=vdd}
N 1760 -260 1760 -290 {lab=vdd}
N 240 -290 240 -340 {lab=vdd}
N 720 -290 720 -340 {lab=vdd}
N 1760 -290 1760 -340 {lab=vdd}
N 0 -340 240 -340 {lab=vdd}
N 240 -340 720 -340 {lab=vdd}
N 720 -340 1760 -340 {lab=vdd}
N 240 -230 240 -200 {lab=ibias}
N 240 -200 300 -200 {lab=ibias}
N 300 -200 300 -260 {lab=ibias}
N 240 -200 240 -140 {lab=ibias}
N 240 -140 0 -140 {lab=ibias}
N 280 -260 300 -260 {lab=ibias}
N 300 -260 340 -260 {lab=ibias}
N 340 -260 680 -260 {lab=ibias}
N 340 -260 340 -230 {lab=ibias}
N 0 -100 480 -100 {lab=inn}
N 520 -100 520 -130 {lab=tail}
N 920 -100 920 -130 {lab=tail}
N 520 -130 520 -170 {lab=tail}
N 920 -130 920 -170 {lab=tail}
N 520 -170 620 -170 {lab=tail}
N 620 -170 720 -170 {lab=tail}
N 720 -170 920 -170 {lab=tail}
N 720 -230 720 -170 {lab=tail}
N 720 -170 720 -140 {lab=tail}
N 520 -70 520 40 {lab=mirror}
N 520 40 520 100 {lab=mirror}
N 520 40 580 40 {lab=mirror}
N 580 40 600 40 {lab=mirror}
N 600 40 600 130 {lab=mirror}
N 560 130 600 130 {lab=mirror}
N 600 130 880 130 {lab=mirror}
N 520 130 520 160 {lab=vss}
N 920 130 920 160 {lab=vss}
N 520 160 520 220 {lab=vss}
N 920 160 920 220 {lab=vss}
N 0 220 520 220 {lab=vss}
N 520 220 920 220 {lab=vss}
N 920 220 1760 220 {lab=vss}
N 920 -70 920 60 {lab=first}
N 920 60 920 100 {lab=first}
N 920 60 1040 60 {lab=first}
N 1040 60 1160 60 {lab=first}
N 1160 60 1640 60 {lab=first}
N 1640 60 1700 60 {lab=first}
N 1700 60 1700 130 {lab=first}
N 1700 130 1720 130 {lab=first}
N 1160 60 1160 90 {lab=first}
N 1760 130 1760 160 {lab=vss}
N 1760 160 1760 220 {lab=vss}
N 1640 30 1640 60 {lab=first}
N 1640 -30 1640 -60 {lab=comp}
N 1640 -60 1640 -80 {lab=comp}
N 1640 -140 1640 -170 {lab=out}
N 1640 -170 1760 -170 {lab=out}
N 1760 -230 1760 -170 {lab=out}
N 1760 -170 1760 -20 {lab=out}
N 1760 -20 1760 100 {lab=out}
N 1760 -20 1840 -20 {lab=out}
N 1840 -20 1940 -20 {lab=out}
N 1840 -20 1840 10 {lab=out}
