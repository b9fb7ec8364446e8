v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -180 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M8 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vdd}
T {L=2u: 10 uA reference diode} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=M5 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 270 30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 270 0 0 1 {name=l14 lab=vdd}
T {4x M8: 40 uA tail} 290 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M7 l=2u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 520 30 0 1 {name=l17 lab=out}
C {lab_pin.sym} 520 0 0 1 {name=l18 lab=vdd}
T {15x M8: 150 uA into 40k load} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=M1 l=1u w=100u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 730 0 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 770 30 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 770 0 0 1 {name=l22 lab=tail}
T {weak inversion for gm, well on tail} 790 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M2 l=1u w=100u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l23 lab=tail}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=inp}
C {lab_pin.sym} 20 280 0 1 {name=l25 lab=first}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=tail}
T {matches M1} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 250 0 0 {name=M3 l=3u w=45u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 230 250 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 270 280 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 270 250 0 1 {name=l30 lab=vss}
T {L=3u: first-stage gain} 290 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=M4 l=3u w=45u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l31 lab=first}
C {lab_pin.sym} 480 250 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} 520 280 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l34 lab=vss}
T {matches M3} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 250 0 0 {name=M6 l=2u w=300u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 1 {name=l35 lab=out}
C {lab_pin.sym} 730 250 0 0 {name=l36 lab=first}
C {lab_pin.sym} 770 280 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 770 250 0 1 {name=l38 lab=vss}
T {L=2u: gain at 0.35 V out} 790 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RZ w=2e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l39 lab=first}
C {lab_pin.sym} 0 630 0 1 {name=l40 lab=comp}
T {3.1k: LHP zero near unity gain} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 600 0 0 {name=CC model=cap_cmim w=44e-6 l=45e-6 spiceprefix=X m=1}
C {lab_pin.sym} 250 570 0 1 {name=l41 lab=comp}
C {lab_pin.sym} 250 630 0 1 {name=l42 lab=out}
T {3.0p: 15 MHz unity gain} 290 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l43 lab=out}
C {lab_pin.sym} 500 630 0 1 {name=l44 lab=vss}
T {output wiring} 540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 600 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 750 570 0 1 {name=l45 lab=first}
C {lab_pin.sym} 750 630 0 1 {name=l46 lab=vss}
T {wire to M6 and RZ} 790 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 850 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 820 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 0 880 0 1 {name=l48 lab=vss}
T {wire to pair} 40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 850 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 250 820 0 1 {name=l49 lab=ibias}
C {lab_pin.sym} 250 880 0 1 {name=l50 lab=vss}
T {gate line to M5 and M7} 290 900 0 0 0.2 0.2 {}
