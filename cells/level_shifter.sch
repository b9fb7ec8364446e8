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
C {ipin.sym} -300 -120 0 0 {name=p6 lab=sel}
C {ipin.sym} -300 -90 0 0 {name=p7 lab=selb}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MB6 l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l124 lab=ncas}
C {lab_pin.sym} 1540 0 0 0 {name=l125 lab=ncas}
C {lab_pin.sym} 1580 30 0 1 {name=l126 lab=nrx}
C {lab_pin.sym} 1580 0 0 1 {name=l127 lab=vss}
T {replica of MCX and MCY} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RX w=2e-6 l=170e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l128 lab=nrx}
C {lab_pin.sym} 1820 30 0 1 {name=l129 lab=vss}
T {22k: fold nodes near 0.23 V} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MB7 l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {lab_pin.sym} 800 250 0 1 {name=l144 lab=t1}
C {lab_pin.sym} 800 220 0 1 {name=l145 lab=vdd}
T {L=10u: 2000 um2 for offset} 820 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 220 0 0 {name=MT2 l=10u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l147 lab=ibias}
C {lab_pin.sym} 1060 250 0 1 {name=l148 lab=t2}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 220 0 0 {name=M1 l=2u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l158 lab=s1}
C {lab_pin.sym} 1800 220 0 0 {name=l159 lab=a}
C {lab_pin.sym} 1840 250 0 1 {name=l160 lab=foldx}
C {lab_pin.sym} 1840 220 0 1 {name=l161 lab=s1}
T {1600 um2 for the residue, own well} 1860 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M2 l=2u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l162 lab=s2}
C {lab_pin.sym} -20 440 0 0 {name=l163 lab=b}
C {lab_pin.sym} 20 470 0 1 {name=l164 lab=foldy}
C {lab_pin.sym} 20 440 0 1 {name=l165 lab=s2}
T {1600 um2 for the residue, own well} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=M3 l=2u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l166 lab=s3}
C {lab_pin.sym} 240 440 0 0 {name=l167 lab=g3}
C {lab_pin.sym} 280 470 0 1 {name=l168 lab=e3}
C {lab_pin.sym} 280 440 0 1 {name=l169 lab=s3}
T {1600 um2 for the residue, own well} 300 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=M4 l=2u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l170 lab=s4}
C {lab_pin.sym} 500 440 0 0 {name=l171 lab=g4}
C {lab_pin.sym} 540 470 0 1 {name=l172 lab=e4}
C {lab_pin.sym} 540 440 0 1 {name=l173 lab=s4}
T {1600 um2 for the residue, own well} 560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 440 0 0 {name=RS1 w=1.7e-6 l=358e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 410 0 1 {name=l174 lab=s1}
C {lab_pin.sym} 780 470 0 1 {name=l175 lab=s2}
T {54k: I Rs 2.2 V at 40 uA} 820 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RS2 w=1.7e-6 l=358e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 410 0 1 {name=l176 lab=s3}
C {lab_pin.sym} 1040 470 0 1 {name=l177 lab=s4}
T {matched to RS1} 1080 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 440 0 0 {name=MSX l=10u w=990u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l178 lab=kx}
C {lab_pin.sym} 1280 440 0 0 {name=l179 lab=nfold}
C {lab_pin.sym} 1320 470 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l181 lab=vss}
T {L=10u: 9900 um2 for offset} 1340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 440 0 0 {name=MSY l=10u w=990u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l182 lab=ky}
C {lab_pin.sym} 1540 440 0 0 {name=l183 lab=nfold}
C {lab_pin.sym} 1580 470 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1580 440 0 1 {name=l185 lab=vss}
T {L=10u: 9900 um2 for offset} 1600 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 440 0 0 {name=MCX l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l186 lab=o1}
C {lab_pin.sym} 1800 440 0 0 {name=l187 lab=ncas}
C {lab_pin.sym} 1840 470 0 1 {name=l188 lab=foldx}
C {lab_pin.sym} 1840 440 0 1 {name=l189 lab=vss}
T {L=4u: fold levels match} 1860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MCY l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l190 lab=py}
C {lab_pin.sym} -20 660 0 0 {name=l191 lab=ncas}
C {lab_pin.sym} 20 690 0 1 {name=l192 lab=foldy}
C {lab_pin.sym} 20 660 0 1 {name=l193 lab=vss}
T {L=4u: fold levels match} 40 700 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 800 690 0 1 {name=l204 lab=lx}
C {lab_pin.sym} 800 660 0 1 {name=l205 lab=vdd}
T {L=4u, 0.3 V Vov: load matching} 820 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MLY l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 1020 660 0 0 {name=l207 lab=py}
C {lab_pin.sym} 1060 690 0 1 {name=l208 lab=ly}
C {lab_pin.sym} 1060 660 0 1 {name=l209 lab=vdd}
T {L=4u, 0.3 V Vov: load matching} 1080 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=MO l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=l211 lab=o1}
C {lab_pin.sym} 1320 690 0 1 {name=l212 lab=out}
C {lab_pin.sym} 1320 660 0 1 {name=l213 lab=vdd}
T {16u: o1 near py at balance} 1340 700 0 0 0.2 0.2 {}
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
T {1/8 replica of MO} 1860 700 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=CC model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l230 lab=o1}
C {lab_pin.sym} 520 910 0 1 {name=l231 lab=cz}
T {0.86 pF: crossing near 3 MHz} 560 920 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CFF model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l242 lab=out}
C {lab_pin.sym} 0 1130 0 1 {name=l243 lab=fb}
T {0.73 pF: cancels the fb pole} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=SXA l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l301 lab=foldx}
C {lab_pin.sym} -20 1320 0 0 {name=l302 lab=gan}
C {lab_pin.sym} 20 1350 0 1 {name=l303 lab=kx}
C {lab_pin.sym} 20 1320 0 1 {name=l304 lab=vss}
T {8 mV at 90 uA, ss 3.0 V 0 C} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1320 0 0 {name=SXB l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l305 lab=foldy}
C {lab_pin.sym} 240 1320 0 0 {name=l306 lab=gbn}
C {lab_pin.sym} 280 1350 0 1 {name=l307 lab=kx}
C {lab_pin.sym} 280 1320 0 1 {name=l308 lab=vss}
T {8 mV at 90 uA, ss 3.0 V 0 C} 300 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1320 0 0 {name=SYA l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l309 lab=foldy}
C {lab_pin.sym} 500 1320 0 0 {name=l310 lab=gan}
C {lab_pin.sym} 540 1350 0 1 {name=l311 lab=ky}
C {lab_pin.sym} 540 1320 0 1 {name=l312 lab=vss}
T {8 mV at 90 uA, ss 3.0 V 0 C} 560 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1320 0 0 {name=SYB l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l313 lab=foldx}
C {lab_pin.sym} 760 1320 0 0 {name=l314 lab=gbn}
C {lab_pin.sym} 800 1350 0 1 {name=l315 lab=ky}
C {lab_pin.sym} 800 1320 0 1 {name=l316 lab=vss}
T {8 mV at 90 uA, ss 3.0 V 0 C} 820 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1320 0 0 {name=ST1A l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=l317 lab=t1}
C {lab_pin.sym} 1020 1320 0 0 {name=l318 lab=gap}
C {lab_pin.sym} 1060 1350 0 1 {name=l319 lab=s1}
C {lab_pin.sym} 1060 1320 0 1 {name=l320 lab=vdd}
T {10 mV into s1 at ss 3.0 V 0 C} 1080 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1320 0 0 {name=ST1B l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 1 {name=l321 lab=t1}
C {lab_pin.sym} 1280 1320 0 0 {name=l322 lab=gbp}
C {lab_pin.sym} 1320 1350 0 1 {name=l323 lab=s2}
C {lab_pin.sym} 1320 1320 0 1 {name=l324 lab=vdd}
T {same size in both states} 1340 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1320 0 0 {name=ST2A l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 1 {name=l325 lab=t2}
C {lab_pin.sym} 1540 1320 0 0 {name=l326 lab=gap}
C {lab_pin.sym} 1580 1350 0 1 {name=l327 lab=s2}
C {lab_pin.sym} 1580 1320 0 1 {name=l328 lab=vdd}
T {same size in both states} 1600 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1320 0 0 {name=ST2B l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1290 0 1 {name=l329 lab=t2}
C {lab_pin.sym} 1800 1320 0 0 {name=l330 lab=gbp}
C {lab_pin.sym} 1840 1350 0 1 {name=l331 lab=s1}
C {lab_pin.sym} 1840 1320 0 1 {name=l332 lab=vdd}
T {10 mV into s1 at ss 3.0 V 0 C} 1860 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=SG3A l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l333 lab=g3}
C {lab_pin.sym} -20 1540 0 0 {name=l334 lab=gbp}
C {lab_pin.sym} 20 1570 0 1 {name=l335 lab=fb}
C {lab_pin.sym} 20 1540 0 1 {name=l336 lab=vss}
T {gate, opens before the other closes} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1540 0 0 {name=SG3B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 1 {name=l337 lab=g3}
C {lab_pin.sym} 240 1540 0 0 {name=l338 lab=gap}
C {lab_pin.sym} 280 1570 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 280 1540 0 1 {name=l340 lab=vss}
T {gate, opens before the other closes} 300 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1540 0 0 {name=SG4A l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 1 {name=l341 lab=g4}
C {lab_pin.sym} 500 1540 0 0 {name=l342 lab=gbp}
C {lab_pin.sym} 540 1570 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 540 1540 0 1 {name=l344 lab=vss}
T {gate, opens before the other closes} 560 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1540 0 0 {name=SG4B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1510 0 1 {name=l345 lab=g4}
C {lab_pin.sym} 760 1540 0 0 {name=l346 lab=gap}
C {lab_pin.sym} 800 1570 0 1 {name=l347 lab=fb}
C {lab_pin.sym} 800 1540 0 1 {name=l348 lab=vss}
T {gate, opens before the other closes} 820 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1540 0 0 {name=SD3A l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 1 {name=l349 lab=foldy}
C {lab_pin.sym} 1020 1540 0 0 {name=l350 lab=gan}
C {lab_pin.sym} 1060 1570 0 1 {name=l351 lab=e3}
C {lab_pin.sym} 1060 1540 0 1 {name=l352 lab=vss}
T {4 mV at 40 uA} 1080 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1540 0 0 {name=SD3B l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 1 {name=l353 lab=foldx}
C {lab_pin.sym} 1280 1540 0 0 {name=l354 lab=gbn}
C {lab_pin.sym} 1320 1570 0 1 {name=l355 lab=e3}
C {lab_pin.sym} 1320 1540 0 1 {name=l356 lab=vss}
T {4 mV at 40 uA} 1340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1540 0 0 {name=SD4A l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 1 {name=l357 lab=foldx}
C {lab_pin.sym} 1540 1540 0 0 {name=l358 lab=gan}
C {lab_pin.sym} 1580 1570 0 1 {name=l359 lab=e4}
C {lab_pin.sym} 1580 1540 0 1 {name=l360 lab=vss}
T {4 mV at 40 uA} 1600 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1540 0 0 {name=SD4B l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1510 0 1 {name=l361 lab=foldy}
C {lab_pin.sym} 1800 1540 0 0 {name=l362 lab=gbn}
C {lab_pin.sym} 1840 1570 0 1 {name=l363 lab=e4}
C {lab_pin.sym} 1840 1540 0 1 {name=l364 lab=vss}
T {4 mV at 40 uA} 1860 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=SLXA l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l365 lab=lx}
C {lab_pin.sym} -20 1760 0 0 {name=l366 lab=gap}
C {lab_pin.sym} 20 1790 0 1 {name=l367 lab=qx}
C {lab_pin.sym} 20 1760 0 1 {name=l368 lab=vdd}
T {15 mV at 10 uA} 40 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1760 0 0 {name=SLXB l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l369 lab=lx}
C {lab_pin.sym} 240 1760 0 0 {name=l370 lab=gbp}
C {lab_pin.sym} 280 1790 0 1 {name=l371 lab=qy}
C {lab_pin.sym} 280 1760 0 1 {name=l372 lab=vdd}
T {15 mV at 10 uA} 300 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1760 0 0 {name=SLYA l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l373 lab=ly}
C {lab_pin.sym} 500 1760 0 0 {name=l374 lab=gap}
C {lab_pin.sym} 540 1790 0 1 {name=l375 lab=qy}
C {lab_pin.sym} 540 1760 0 1 {name=l376 lab=vdd}
T {15 mV at 10 uA} 560 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1760 0 0 {name=SLYB l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 1 {name=l377 lab=ly}
C {lab_pin.sym} 760 1760 0 0 {name=l378 lab=gbp}
C {lab_pin.sym} 800 1790 0 1 {name=l379 lab=qx}
C {lab_pin.sym} 800 1760 0 1 {name=l380 lab=vdd}
T {15 mV at 10 uA} 820 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1760 0 0 {name=MDP1A l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 1020 1760 0 0 {name=l382 lab=selb}
C {lab_pin.sym} 1060 1790 0 1 {name=l383 lab=da1}
C {lab_pin.sym} 1060 1760 0 1 {name=l384 lab=vdd}
T {delay, long L} 1080 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1760 0 0 {name=MDN1A l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 1 {name=l385 lab=da1}
C {lab_pin.sym} 1280 1760 0 0 {name=l386 lab=selb}
C {lab_pin.sym} 1320 1790 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 1320 1760 0 1 {name=l388 lab=vss}
T {delay, long L} 1340 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1760 0 0 {name=MDP2A l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 1540 1760 0 0 {name=l390 lab=da1}
C {lab_pin.sym} 1580 1790 0 1 {name=l391 lab=da2}
C {lab_pin.sym} 1580 1760 0 1 {name=l392 lab=vdd}
T {delay, long L} 1600 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1760 0 0 {name=MDN2A l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1730 0 1 {name=l393 lab=da2}
C {lab_pin.sym} 1800 1760 0 0 {name=l394 lab=da1}
C {lab_pin.sym} 1840 1790 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 1840 1760 0 1 {name=l396 lab=vss}
T {delay, long L} 1860 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=MGP1A l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l398 lab=selb}
C {lab_pin.sym} 20 2010 0 1 {name=l399 lab=xa}
C {lab_pin.sym} 20 1980 0 1 {name=l400 lab=vdd}
T {NAND of line and delayed line} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1980 0 0 {name=MGP2A l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1950 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 240 1980 0 0 {name=l402 lab=da2}
C {lab_pin.sym} 280 2010 0 1 {name=l403 lab=xa}
C {lab_pin.sym} 280 1980 0 1 {name=l404 lab=vdd}
T {NAND of line and delayed line} 300 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1980 0 0 {name=MGN1A l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 1 {name=l405 lab=xa}
C {lab_pin.sym} 500 1980 0 0 {name=l406 lab=selb}
C {lab_pin.sym} 540 2010 0 1 {name=l407 lab=mxa}
C {lab_pin.sym} 540 1980 0 1 {name=l408 lab=vss}
T {series pair} 560 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1980 0 0 {name=MGN2A l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1950 0 1 {name=l409 lab=mxa}
C {lab_pin.sym} 760 1980 0 0 {name=l410 lab=da2}
C {lab_pin.sym} 800 2010 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 800 1980 0 1 {name=l412 lab=vss}
T {series pair} 820 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1980 0 0 {name=MEP1A l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 1020 1980 0 0 {name=l414 lab=xa}
C {lab_pin.sym} 1060 2010 0 1 {name=l415 lab=gap}
C {lab_pin.sym} 1060 1980 0 1 {name=l416 lab=vdd}
T {drives 0.5 pF of PMOS gates} 1080 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1980 0 0 {name=MEN1A l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 1 {name=l417 lab=gap}
C {lab_pin.sym} 1280 1980 0 0 {name=l418 lab=xa}
C {lab_pin.sym} 1320 2010 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 1320 1980 0 1 {name=l420 lab=vss}
T {drives 0.5 pF of PMOS gates} 1340 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1980 0 0 {name=MEP2A l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 1540 1980 0 0 {name=l422 lab=gap}
C {lab_pin.sym} 1580 2010 0 1 {name=l423 lab=gan}
C {lab_pin.sym} 1580 1980 0 1 {name=l424 lab=vdd}
T {drives 0.2 pF of NMOS gates} 1600 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1980 0 0 {name=MEN2A l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1950 0 1 {name=l425 lab=gan}
C {lab_pin.sym} 1800 1980 0 0 {name=l426 lab=gap}
C {lab_pin.sym} 1840 2010 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 1840 1980 0 1 {name=l428 lab=vss}
T {drives 0.2 pF of NMOS gates} 1860 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MDP1B l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l430 lab=sel}
C {lab_pin.sym} 20 2230 0 1 {name=l431 lab=db1}
C {lab_pin.sym} 20 2200 0 1 {name=l432 lab=vdd}
T {delay, long L} 40 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2200 0 0 {name=MDN1B l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 1 {name=l433 lab=db1}
C {lab_pin.sym} 240 2200 0 0 {name=l434 lab=sel}
C {lab_pin.sym} 280 2230 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 280 2200 0 1 {name=l436 lab=vss}
T {delay, long L} 300 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2200 0 0 {name=MDP2B l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l437 lab=vdd}
C {lab_pin.sym} 500 2200 0 0 {name=l438 lab=db1}
C {lab_pin.sym} 540 2230 0 1 {name=l439 lab=db2}
C {lab_pin.sym} 540 2200 0 1 {name=l440 lab=vdd}
T {delay, long L} 560 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2200 0 0 {name=MDN2B l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l441 lab=db2}
C {lab_pin.sym} 760 2200 0 0 {name=l442 lab=db1}
C {lab_pin.sym} 800 2230 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 800 2200 0 1 {name=l444 lab=vss}
T {delay, long L} 820 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2200 0 0 {name=MGP1B l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l445 lab=vdd}
C {lab_pin.sym} 1020 2200 0 0 {name=l446 lab=sel}
C {lab_pin.sym} 1060 2230 0 1 {name=l447 lab=xb}
C {lab_pin.sym} 1060 2200 0 1 {name=l448 lab=vdd}
T {NAND of line and delayed line} 1080 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2200 0 0 {name=MGP2B l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l449 lab=vdd}
C {lab_pin.sym} 1280 2200 0 0 {name=l450 lab=db2}
C {lab_pin.sym} 1320 2230 0 1 {name=l451 lab=xb}
C {lab_pin.sym} 1320 2200 0 1 {name=l452 lab=vdd}
T {NAND of line and delayed line} 1340 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2200 0 0 {name=MGN1B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 1 {name=l453 lab=xb}
C {lab_pin.sym} 1540 2200 0 0 {name=l454 lab=sel}
C {lab_pin.sym} 1580 2230 0 1 {name=l455 lab=mxb}
C {lab_pin.sym} 1580 2200 0 1 {name=l456 lab=vss}
T {series pair} 1600 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2200 0 0 {name=MGN2B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 1 {name=l457 lab=mxb}
C {lab_pin.sym} 1800 2200 0 0 {name=l458 lab=db2}
C {lab_pin.sym} 1840 2230 0 1 {name=l459 lab=vss}
C {lab_pin.sym} 1840 2200 0 1 {name=l460 lab=vss}
T {series pair} 1860 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2420 0 0 {name=MEP1B l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l461 lab=vdd}
C {lab_pin.sym} -20 2420 0 0 {name=l462 lab=xb}
C {lab_pin.sym} 20 2450 0 1 {name=l463 lab=gbp}
C {lab_pin.sym} 20 2420 0 1 {name=l464 lab=vdd}
T {drives 0.5 pF of PMOS gates} 40 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2420 0 0 {name=MEN1B l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2390 0 1 {name=l465 lab=gbp}
C {lab_pin.sym} 240 2420 0 0 {name=l466 lab=xb}
C {lab_pin.sym} 280 2450 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 280 2420 0 1 {name=l468 lab=vss}
T {drives 0.5 pF of PMOS gates} 300 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2420 0 0 {name=MEP2B l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2390 0 1 {name=l469 lab=vdd}
C {lab_pin.sym} 500 2420 0 0 {name=l470 lab=gbp}
C {lab_pin.sym} 540 2450 0 1 {name=l471 lab=gbn}
C {lab_pin.sym} 540 2420 0 1 {name=l472 lab=vdd}
T {drives 0.2 pF of NMOS gates} 560 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2420 0 0 {name=MEN2B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2390 0 1 {name=l473 lab=gbn}
C {lab_pin.sym} 760 2420 0 0 {name=l474 lab=gbp}
C {lab_pin.sym} 800 2450 0 1 {name=l475 lab=vss}
C {lab_pin.sym} 800 2420 0 1 {name=l476 lab=vss}
T {drives 0.2 pF of NMOS gates} 820 2460 0 0 0.2 0.2 {}
