v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=a}
C {ipin.sym} -300 -210 0 0 {name=p3 lab=b}
C {opin.sym} -300 -180 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -150 0 0 {name=p5 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=10u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
T {L=10u: same unit as the tails} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MB1 l=10u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l105 lab=ibias}
C {lab_pin.sym} 280 30 0 1 {name=l106 lab=ncas}
C {lab_pin.sym} 280 0 0 1 {name=l107 lab=vdd}
T {10 uA: cascode gate bias} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MB2 l=10u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l109 lab=ibias}
C {lab_pin.sym} 540 30 0 1 {name=l110 lab=nfold}
C {lab_pin.sym} 540 0 0 1 {name=l111 lab=vdd}
T {10 uA: fold sink reference} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MB3 l=10u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l113 lab=ibias}
C {lab_pin.sym} 800 30 0 1 {name=l114 lab=nout}
C {lab_pin.sym} 800 0 0 1 {name=l115 lab=vdd}
T {10 uA: output sink reference} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MB4 l=10u w=110u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l116 lab=pcas}
C {lab_pin.sym} 1020 0 0 0 {name=l117 lab=nfold}
C {lab_pin.sym} 1060 30 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l119 lab=vss}
T {10 uA: PMOS cascode bias} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MB5 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l121 lab=pcas}
C {lab_pin.sym} 1320 30 0 1 {name=l122 lab=pcas}
C {lab_pin.sym} 1320 0 0 1 {name=l123 lab=vdd}
T {W/L=1: sets load headroom} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MB6 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l124 lab=ncas}
C {lab_pin.sym} 1540 0 0 0 {name=l125 lab=ncas}
C {lab_pin.sym} 1580 30 0 1 {name=l126 lab=nrx}
C {lab_pin.sym} 1580 0 0 1 {name=l127 lab=vss}
T {replica of MCX and MCY} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RX w=2e-6 l=170e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l128 lab=nrx}
C {lab_pin.sym} 1820 30 0 1 {name=l129 lab=vss}
T {22k: fold nodes near 0.23 V} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MB7 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l130 lab=nfold}
C {lab_pin.sym} -20 220 0 0 {name=l131 lab=ncas}
C {lab_pin.sym} 20 250 0 1 {name=l132 lab=nref}
C {lab_pin.sym} 20 220 0 1 {name=l133 lab=vss}
T {holds nref at the fold level} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 220 0 0 {name=MB8 l=10u w=110u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l134 lab=nref}
C {lab_pin.sym} 240 220 0 0 {name=l135 lab=nfold}
C {lab_pin.sym} 280 250 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l137 lab=vss}
T {1/9 of a fold sink} 300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=MB9 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l138 lab=nout}
C {lab_pin.sym} 500 220 0 0 {name=l139 lab=nout}
C {lab_pin.sym} 540 250 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l141 lab=vss}
T {output sink reference} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MT1 l=10u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=l143 lab=ibias}
C {lab_pin.sym} 800 250 0 1 {name=l144 lab=s1}
C {lab_pin.sym} 800 220 0 1 {name=l145 lab=vdd}
T {L=10u: 2000 um2 for offset} 820 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MT2 l=10u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l147 lab=ibias}
C {lab_pin.sym} 1060 250 0 1 {name=l148 lab=s2}
C {lab_pin.sym} 1060 220 0 1 {name=l149 lab=vdd}
T {L=10u: 2000 um2 for offset} 1080 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 220 0 0 {name=MT3 l=10u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1280 220 0 0 {name=l151 lab=ibias}
C {lab_pin.sym} 1320 250 0 1 {name=l152 lab=s3}
C {lab_pin.sym} 1320 220 0 1 {name=l153 lab=vdd}
T {L=10u: 2000 um2 for offset} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 220 0 0 {name=MT4 l=10u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 1540 220 0 0 {name=l155 lab=ibias}
C {lab_pin.sym} 1580 250 0 1 {name=l156 lab=s4}
C {lab_pin.sym} 1580 220 0 1 {name=l157 lab=vdd}
T {L=10u: 2000 um2 for offset} 1600 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 220 0 0 {name=M1 l=2u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l158 lab=s1}
C {lab_pin.sym} 1800 220 0 0 {name=l159 lab=a}
C {lab_pin.sym} 1840 250 0 1 {name=l160 lab=foldx}
C {lab_pin.sym} 1840 220 0 1 {name=l161 lab=s1}
T {400 um2, own well: n=1} 1860 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M2 l=2u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l162 lab=s2}
C {lab_pin.sym} -20 440 0 0 {name=l163 lab=b}
C {lab_pin.sym} 20 470 0 1 {name=l164 lab=foldy}
C {lab_pin.sym} 20 440 0 1 {name=l165 lab=s2}
T {400 um2, own well: n=1} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=M3 l=2u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l166 lab=s3}
C {lab_pin.sym} 240 440 0 0 {name=l167 lab=fb}
C {lab_pin.sym} 280 470 0 1 {name=l168 lab=foldy}
C {lab_pin.sym} 280 440 0 1 {name=l169 lab=s3}
T {400 um2, own well: n=1} 300 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=M4 l=2u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l170 lab=s4}
C {lab_pin.sym} 500 440 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 540 470 0 1 {name=l172 lab=foldx}
C {lab_pin.sym} 540 440 0 1 {name=l173 lab=s4}
T {400 um2, own well: n=1} 560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 440 0 0 {name=RS1 w=1.7e-6 l=358e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 410 0 1 {name=l174 lab=s1}
C {lab_pin.sym} 780 470 0 1 {name=l175 lab=s2}
T {54k: I Rs 2.2 V at 40 uA} 820 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RS2 w=1.7e-6 l=358e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 410 0 1 {name=l176 lab=s3}
C {lab_pin.sym} 1040 470 0 1 {name=l177 lab=s4}
T {matched to RS1} 1080 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 440 0 0 {name=MSX l=10u w=990u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l178 lab=foldx}
C {lab_pin.sym} 1280 440 0 0 {name=l179 lab=nfold}
C {lab_pin.sym} 1320 470 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l181 lab=vss}
T {L=10u: 9900 um2 for offset} 1340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 440 0 0 {name=MSY l=10u w=990u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l182 lab=foldy}
C {lab_pin.sym} 1540 440 0 0 {name=l183 lab=nfold}
C {lab_pin.sym} 1580 470 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1580 440 0 1 {name=l185 lab=vss}
T {L=10u: 9900 um2 for offset} 1600 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 440 0 0 {name=MCX l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l186 lab=o1}
C {lab_pin.sym} 1800 440 0 0 {name=l187 lab=ncas}
C {lab_pin.sym} 1840 470 0 1 {name=l188 lab=foldx}
C {lab_pin.sym} 1840 440 0 1 {name=l189 lab=vss}
T {10 uA, a quarter of a tail} 1860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MCY l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l190 lab=py}
C {lab_pin.sym} -20 660 0 0 {name=l191 lab=ncas}
C {lab_pin.sym} 20 690 0 1 {name=l192 lab=foldy}
C {lab_pin.sym} 20 660 0 1 {name=l193 lab=vss}
T {10 uA, a quarter of a tail} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=MCPX l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l194 lab=qx}
C {lab_pin.sym} 240 660 0 0 {name=l195 lab=pcas}
C {lab_pin.sym} 280 690 0 1 {name=l196 lab=o1}
C {lab_pin.sym} 280 660 0 1 {name=l197 lab=vdd}
T {wide-swing load cascode} 300 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MCPY l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l198 lab=qy}
C {lab_pin.sym} 500 660 0 0 {name=l199 lab=pcas}
C {lab_pin.sym} 540 690 0 1 {name=l200 lab=py}
C {lab_pin.sym} 540 660 0 1 {name=l201 lab=vdd}
T {wide-swing load cascode} 560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 660 0 0 {name=MLX l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 760 660 0 0 {name=l203 lab=py}
C {lab_pin.sym} 800 690 0 1 {name=l204 lab=qx}
C {lab_pin.sym} 800 660 0 1 {name=l205 lab=vdd}
T {L=4u, 0.3 V Vov: load matching} 820 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MLY l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 1020 660 0 0 {name=l207 lab=py}
C {lab_pin.sym} 1060 690 0 1 {name=l208 lab=qy}
C {lab_pin.sym} 1060 660 0 1 {name=l209 lab=vdd}
T {L=4u, 0.3 V Vov: load matching} 1080 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=MO l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=l211 lab=o1}
C {lab_pin.sym} 1320 690 0 1 {name=l212 lab=out}
C {lab_pin.sym} 1320 660 0 1 {name=l213 lab=vdd}
T {2.6 V out at 3.0 V supply} 1340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 660 0 0 {name=MNO l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l214 lab=out}
C {lab_pin.sym} 1540 660 0 0 {name=l215 lab=nout}
C {lab_pin.sym} 1580 690 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 1580 660 0 1 {name=l217 lab=vss}
T {40 uA: pulls out below 0.1 V} 1600 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 660 0 0 {name=MR l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 1800 660 0 0 {name=l219 lab=o1}
C {lab_pin.sym} 1840 690 0 1 {name=l220 lab=clr}
C {lab_pin.sym} 1840 660 0 1 {name=l221 lab=vdd}
T {1/20 replica of MO} 1860 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MIR l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l222 lab=clr}
C {lab_pin.sym} -20 880 0 0 {name=l223 lab=nout}
C {lab_pin.sym} 20 910 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l225 lab=vss}
T {L=8u: about 0.1 uA trip current} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 880 0 0 {name=MK l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l226 lab=o1}
C {lab_pin.sym} 240 880 0 0 {name=l227 lab=clr}
C {lab_pin.sym} 280 910 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l229 lab=o1}
T {holds o1 near MO turn-off} 300 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=CC model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l230 lab=o1}
C {lab_pin.sym} 520 910 0 1 {name=l231 lab=cz}
T {0.43 pF: loop crossing near 5 MHz} 560 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 880 0 0 {name=RZ w=1e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 850 0 1 {name=l232 lab=cz}
C {lab_pin.sym} 780 910 0 1 {name=l233 lab=out}
T {26k: zero near the crossing} 820 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 880 0 0 {name=RD1 w=4.4e-6 l=338e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 850 0 1 {name=l234 lab=out}
C {lab_pin.sym} 1040 910 0 1 {name=l235 lab=d1}
T {20k unit, 1490 um2} 1080 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 880 0 0 {name=RD2 w=4.4e-6 l=338e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 850 0 1 {name=l236 lab=d1}
C {lab_pin.sym} 1300 910 0 1 {name=l237 lab=fb}
T {20k unit} 1340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 880 0 0 {name=RD3 w=4.4e-6 l=338e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 850 0 1 {name=l238 lab=fb}
C {lab_pin.sym} 1560 910 0 1 {name=l239 lab=d2}
T {20k unit} 1600 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 880 0 0 {name=RD4 w=4.4e-6 l=338e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 850 0 1 {name=l240 lab=d2}
C {lab_pin.sym} 1820 910 0 1 {name=l241 lab=vss}
T {20k unit} 1860 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CFF model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l242 lab=out}
C {lab_pin.sym} 0 1130 0 1 {name=l243 lab=fb}
T {0.22 pF: cancels the M3 gate pole} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1100 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 1070 0 1 {name=l244 lab=foldx}
C {lab_pin.sym} 260 1130 0 1 {name=l245 lab=vss}
T {wire estimate} 300 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1100 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l246 lab=foldy}
C {lab_pin.sym} 520 1130 0 1 {name=l247 lab=vss}
T {wire estimate} 560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1100 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 1070 0 1 {name=l248 lab=o1}
C {lab_pin.sym} 780 1130 0 1 {name=l249 lab=vss}
T {wire estimate} 820 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1100 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 1 {name=l250 lab=fb}
C {lab_pin.sym} 1040 1130 0 1 {name=l251 lab=vss}
T {wire estimate} 1080 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1100 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l252 lab=out}
C {lab_pin.sym} 1300 1130 0 1 {name=l253 lab=vss}
T {wire estimate} 1340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 1100 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1560 1070 0 1 {name=l254 lab=nfold}
C {lab_pin.sym} 1560 1130 0 1 {name=l255 lab=vss}
T {wire estimate} 1600 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 1100 0 0 {name=CW7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l256 lab=ibias}
C {lab_pin.sym} 1820 1130 0 1 {name=l257 lab=vss}
T {wire estimate} 1860 1140 0 0 0.2 0.2 {}
