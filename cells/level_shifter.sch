v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 380 -260 380 {lab=a}
N -300 420 -260 420 {lab=b}
N -20 70 -20 100 {lab=vdd}
N -20 0 -20 70 {lab=vdd}
N -20 130 -20 170 {lab=ibias}
N -20 170 60 170 {lab=ibias}
N 60 100 60 170 {lab=ibias}
N 20 100 60 100 {lab=ibias}
N 60 100 180 100 {lab=ibias}
N -300 170 -20 170 {lab=ibias}
N 220 70 220 100 {lab=vdd}
N 220 0 220 70 {lab=vdd}
N 220 130 220 400 {lab=nfold}
N 220 400 220 700 {lab=nfold}
N 220 700 220 770 {lab=nfold}
N 220 800 280 800 {lab=vss}
N 160 800 180 800 {lab=ncas}
N 220 830 220 870 {lab=nref}
N 220 870 220 910 {lab=nref}
N 220 940 220 970 {lab=vss}
N 220 970 220 1020 {lab=vss}
N 220 700 420 700 {lab=nfold}
N 420 700 460 700 {lab=nfold}
N 460 700 460 940 {lab=nfold}
N 260 940 460 940 {lab=nfold}
N 360 560 420 560 {lab=vss}
N 420 0 420 530 {lab=vdd}
N 420 590 420 700 {lab=nfold}
N 460 560 580 560 {lab=su}
N 580 70 580 100 {lab=vdd}
N 580 0 580 70 {lab=vdd}
N 520 100 540 100 {lab=vss}
N 580 130 580 300 {lab=su}
N 580 300 580 560 {lab=su}
N 580 560 580 910 {lab=su}
N 580 940 580 970 {lab=vss}
N 580 970 580 1020 {lab=vss}
N 460 940 540 940 {lab=nfold}
N 820 70 820 100 {lab=vdd}
N 820 0 820 70 {lab=vdd}
N 820 130 820 170 {lab=pcas}
N 820 170 820 500 {lab=pcas}
N 820 500 820 910 {lab=pcas}
N 740 170 820 170 {lab=pcas}
N 740 100 740 170 {lab=pcas}
N 740 100 780 100 {lab=pcas}
N 820 940 820 970 {lab=vss}
N 820 970 820 1020 {lab=vss}
N 760 940 780 940 {lab=nfold}
N 1120 70 1120 100 {lab=vdd}
N 1120 0 1120 70 {lab=vdd}
N 1060 100 1080 100 {lab=ibias}
N 1120 130 1120 500 {lab=nout}
N 1120 500 1120 870 {lab=nout}
N 1120 870 1120 910 {lab=nout}
N 1120 940 1120 970 {lab=vss}
N 1120 970 1120 1020 {lab=vss}
N 1040 870 1120 870 {lab=nout}
N 1040 870 1040 940 {lab=nout}
N 1040 940 1080 940 {lab=nout}
N 1400 70 1400 100 {lab=vdd}
N 1400 0 1400 70 {lab=vdd}
N 1340 100 1360 100 {lab=ibias}
N 1400 130 1400 500 {lab=ncas}
N 1400 500 1400 740 {lab=ncas}
N 1400 740 1400 770 {lab=ncas}
N 1400 800 1460 800 {lab=vss}
N 1340 740 1400 740 {lab=ncas}
N 1340 740 1340 800 {lab=ncas}
N 1340 800 1360 800 {lab=ncas}
N 1400 830 1400 870 {lab=nrx}
N 1400 870 1400 910 {lab=nrx}
N 1400 970 1400 1020 {lab=vss}
N 1800 70 1800 100 {lab=vdd}
N 1800 0 1800 70 {lab=vdd}
N 1740 100 1760 100 {lab=ibias}
N 1800 130 1800 170 {lab=t1}
N 2400 70 2400 100 {lab=vdd}
N 2400 0 2400 70 {lab=vdd}
N 2440 100 2460 100 {lab=ibias}
N 2400 130 2400 170 {lab=t2}
N 1690 170 1800 170 {lab=t1}
N 1800 170 1950 170 {lab=t1}
N 2250 170 2400 170 {lab=t2}
N 2400 170 2510 170 {lab=t2}
N 1630 240 1650 240 {lab=gap}
N 1690 240 1760 240 {lab=vdd}
N 1690 170 1690 210 {lab=t1}
N 1690 270 1690 350 {lab=s1}
N 1890 240 1910 240 {lab=gbp}
N 1950 240 2020 240 {lab=vdd}
N 1950 170 1950 210 {lab=t1}
N 1950 270 1950 320 {lab=s2}
N 2290 240 2310 240 {lab=gap}
N 2180 240 2250 240 {lab=vdd}
N 2250 170 2250 210 {lab=t2}
N 2250 270 2250 320 {lab=s2}
N 2550 240 2570 240 {lab=gbp}
N 2440 240 2510 240 {lab=vdd}
N 2510 170 2510 210 {lab=t2}
N 2510 270 2510 350 {lab=s1}
N 1950 320 2250 320 {lab=s2}
N 2250 320 2310 320 {lab=s2}
N 1690 350 1890 350 {lab=s1}
N 1890 350 2410 350 {lab=s1}
N 2410 350 2510 350 {lab=s1}
N 1890 450 1890 480 {lab=s1}
N 1830 480 1850 480 {lab=a}
N 1890 350 1890 450 {lab=s1}
N 1890 510 1890 730 {lab=foldx}
N 2310 450 2310 480 {lab=s2}
N 2350 480 2370 480 {lab=b}
N 2310 320 2310 440 {lab=s2}
N 2310 440 2310 450 {lab=s2}
N 2310 510 2310 700 {lab=foldy}
N 2410 350 2410 380 {lab=s1}
N 2310 440 2410 440 {lab=s2}
N 3160 70 3160 100 {lab=vdd}
N 3160 0 3160 70 {lab=vdd}
N 3100 100 3120 100 {lab=ibias}
N 3160 130 3160 190 {lab=s3}
N 3160 190 3160 330 {lab=s3}
N 3160 330 3160 450 {lab=s3}
N 3640 70 3640 100 {lab=vdd}
N 3640 0 3640 70 {lab=vdd}
N 3680 100 3700 100 {lab=ibias}
N 3640 130 3640 290 {lab=s4}
N 3640 290 3640 330 {lab=s4}
N 3640 330 3640 450 {lab=s4}
N 3160 190 3400 190 {lab=s3}
N 3400 250 3400 290 {lab=s4}
N 3400 290 3640 290 {lab=s4}
N 3160 450 3160 480 {lab=s3}
N 3160 510 3160 870 {lab=e3}
N 3000 480 3120 480 {lab=g3}
N 2780 480 3000 480 {lab=g3}
N 3640 450 3640 480 {lab=s4}
N 3640 510 3640 870 {lab=e4}
N 3680 480 3800 480 {lab=g4}
N 3800 480 4020 480 {lab=g4}
N 2990 800 3010 800 {lab=gbn}
N 3050 800 3110 800 {lab=vss}
N 3050 830 3050 870 {lab=e3}
N 3050 730 3050 770 {lab=foldx}
N 3210 800 3230 800 {lab=gan}
N 3270 800 3330 800 {lab=vss}
N 3270 830 3270 870 {lab=e3}
N 3270 700 3270 770 {lab=foldy}
N 3570 800 3590 800 {lab=gan}
N 3470 800 3530 800 {lab=vss}
N 3530 830 3530 870 {lab=e4}
N 3530 730 3530 770 {lab=foldx}
N 3790 800 3810 800 {lab=gbn}
N 3690 800 3750 800 {lab=vss}
N 3750 830 3750 870 {lab=e4}
N 3750 700 3750 770 {lab=foldy}
N 3050 870 3160 870 {lab=e3}
N 3160 870 3270 870 {lab=e3}
N 3530 870 3640 870 {lab=e4}
N 3640 870 3750 870 {lab=e4}
N 2720 580 2740 580 {lab=gbp}
N 2780 580 2850 580 {lab=vss}
N 2780 480 2780 550 {lab=g3}
N 2780 610 2780 640 {lab=fb}
N 2940 580 2960 580 {lab=gap}
N 3000 580 3000 610 {lab=vss}
N 3000 480 3000 550 {lab=g3}
N 3000 610 3000 640 {lab=vss}
N 4060 580 4080 580 {lab=gap}
N 3950 580 4020 580 {lab=vss}
N 4020 480 4020 550 {lab=g4}
N 4020 610 4020 640 {lab=fb}
N 3840 580 3860 580 {lab=gbp}
N 3800 580 3800 610 {lab=vss}
N 3800 480 3800 550 {lab=g4}
N 3800 610 3800 640 {lab=vss}
N 4380 70 4380 100 {lab=vdd}
N 4380 0 4380 70 {lab=vdd}
N 4380 130 4380 170 {lab=ly}
N 4820 70 4820 100 {lab=vdd}
N 4820 0 4820 70 {lab=vdd}
N 4820 130 4820 170 {lab=lx}
N 4420 100 4460 100 {lab=py}
N 4460 100 4780 100 {lab=py}
N 4140 530 4380 530 {lab=py}
N 4140 40 4140 300 {lab=py}
N 4140 300 4140 530 {lab=py}
N 4140 40 4460 40 {lab=py}
N 4460 40 4460 100 {lab=py}
N 4250 170 4380 170 {lab=ly}
N 4380 170 4470 170 {lab=ly}
N 4730 170 4820 170 {lab=lx}
N 4820 170 4950 170 {lab=lx}
N 4190 240 4210 240 {lab=gap}
N 4250 240 4310 240 {lab=vdd}
N 4250 170 4250 210 {lab=ly}
N 4250 270 4250 350 {lab=qy}
N 4410 240 4430 240 {lab=gbp}
N 4470 240 4530 240 {lab=vdd}
N 4470 170 4470 210 {lab=ly}
N 4470 270 4470 320 {lab=qx}
N 4770 240 4790 240 {lab=gap}
N 4670 240 4730 240 {lab=vdd}
N 4730 170 4730 210 {lab=lx}
N 4730 270 4730 320 {lab=qx}
N 4990 240 5010 240 {lab=gbp}
N 4890 240 4950 240 {lab=vdd}
N 4950 170 4950 210 {lab=lx}
N 4950 270 4950 350 {lab=qy}
N 4470 320 4730 320 {lab=qx}
N 4730 320 4820 320 {lab=qx}
N 4250 350 4380 350 {lab=qy}
N 4380 350 4950 350 {lab=qy}
N 4320 460 4340 460 {lab=pcas}
N 4380 460 4450 460 {lab=vdd}
N 4380 350 4380 430 {lab=qy}
N 4380 490 4380 530 {lab=py}
N 4380 530 4380 570 {lab=py}
N 4860 460 4880 460 {lab=pcas}
N 4750 460 4820 460 {lab=vdd}
N 4820 320 4820 430 {lab=qx}
N 4820 490 4820 530 {lab=o1}
N 4820 530 4820 570 {lab=o1}
N 4320 600 4340 600 {lab=ncas}
N 4380 600 4450 600 {lab=vss}
N 4380 630 4380 700 {lab=foldy}
N 4860 600 4880 600 {lab=ncas}
N 4750 600 4820 600 {lab=vss}
N 4820 630 4820 730 {lab=foldx}
N 4190 800 4210 800 {lab=gbn}
N 4250 800 4310 800 {lab=vss}
N 4250 730 4250 770 {lab=foldx}
N 4250 830 4250 870 {lab=ky}
N 4410 800 4430 800 {lab=gan}
N 4470 800 4530 800 {lab=vss}
N 4470 700 4470 770 {lab=foldy}
N 4470 830 4470 870 {lab=ky}
N 4770 800 4790 800 {lab=gbn}
N 4670 800 4730 800 {lab=vss}
N 4730 700 4730 770 {lab=foldy}
N 4730 830 4730 870 {lab=kx}
N 4990 800 5010 800 {lab=gan}
N 4890 800 4950 800 {lab=vss}
N 4950 730 4950 770 {lab=foldx}
N 4950 830 4950 870 {lab=kx}
N 4250 870 4380 870 {lab=ky}
N 4380 870 4470 870 {lab=ky}
N 4730 870 4820 870 {lab=kx}
N 4820 870 4950 870 {lab=kx}
N 4380 940 4380 970 {lab=vss}
N 4380 970 4380 1020 {lab=vss}
N 4320 940 4340 940 {lab=nfold}
N 4380 870 4380 910 {lab=ky}
N 4820 940 4820 970 {lab=vss}
N 4820 970 4820 1020 {lab=vss}
N 4860 940 4880 940 {lab=nfold}
N 4820 870 4820 910 {lab=kx}
N 2310 700 3270 700 {lab=foldy}
N 3270 700 3750 700 {lab=foldy}
N 3750 700 4380 700 {lab=foldy}
N 4380 700 4470 700 {lab=foldy}
N 4470 700 4730 700 {lab=foldy}
N 1890 730 3050 730 {lab=foldx}
N 3050 730 3530 730 {lab=foldx}
N 3530 730 4250 730 {lab=foldx}
N 4250 730 4820 730 {lab=foldx}
N 4820 730 4950 730 {lab=foldx}
N 4820 530 5090 530 {lab=o1}
N 5090 530 5370 530 {lab=o1}
N 5370 530 5570 530 {lab=o1}
N 5570 530 5950 530 {lab=o1}
N 5170 650 5170 680 {lab=vdd}
N 5090 530 5090 610 {lab=o1}
N 5090 610 5090 680 {lab=o1}
N 5090 680 5130 680 {lab=o1}
N 5170 620 5170 650 {lab=vdd}
N 5170 710 5170 800 {lab=clr}
N 5170 800 5170 860 {lab=clr}
N 5170 860 5170 910 {lab=clr}
N 5170 940 5170 970 {lab=vss}
N 5170 970 5170 1020 {lab=vss}
N 5110 940 5130 940 {lab=nout}
N 5370 770 5370 800 {lab=o1}
N 5370 530 5370 770 {lab=o1}
N 5170 800 5330 800 {lab=clr}
N 5370 830 5370 1020 {lab=vss}
N 5570 530 5570 630 {lab=o1}
N 5570 690 5570 710 {lab=cz}
N 5570 710 5570 730 {lab=cz}
N 5570 790 5570 830 {lab=out}
N 5570 830 5990 830 {lab=out}
N 5990 500 5990 530 {lab=vdd}
N 5990 0 5990 500 {lab=vdd}
N 5990 560 5990 610 {lab=out}
N 5990 610 5990 830 {lab=out}
N 5990 830 5990 910 {lab=out}
N 5990 940 5990 970 {lab=vss}
N 5990 970 5990 1020 {lab=vss}
N 5930 940 5950 940 {lab=nout}
N -300 0 -20 0 {lab=vdd}
N -20 0 220 0 {lab=vdd}
N 220 0 420 0 {lab=vdd}
N 420 0 580 0 {lab=vdd}
N 580 0 820 0 {lab=vdd}
N 820 0 1120 0 {lab=vdd}
N 1120 0 1400 0 {lab=vdd}
N 1400 0 1800 0 {lab=vdd}
N 1800 0 2400 0 {lab=vdd}
N 2400 0 3160 0 {lab=vdd}
N 3160 0 3640 0 {lab=vdd}
N 3640 0 4380 0 {lab=vdd}
N 4380 0 4820 0 {lab=vdd}
N 4820 0 5990 0 {lab=vdd}
N -300 1020 220 1020 {lab=vss}
N 220 1020 580 1020 {lab=vss}
N 580 1020 820 1020 {lab=vss}
N 820 1020 1120 1020 {lab=vss}
N 1120 1020 1400 1020 {lab=vss}
N 1400 1020 4380 1020 {lab=vss}
N 4380 1020 4820 1020 {lab=vss}
N 4820 1020 5170 1020 {lab=vss}
N 5170 1020 5370 1020 {lab=vss}
N 5370 1020 5990 1020 {lab=vss}
N 5990 1020 6350 1020 {lab=vss}
N 5990 610 6190 610 {lab=out}
N 6190 610 6350 610 {lab=out}
N 6350 610 7030 610 {lab=out}
N 6350 610 6350 640 {lab=out}
N 6350 700 6350 720 {lab=d1}
N 6350 720 6350 740 {lab=d1}
N 6350 800 6350 820 {lab=fb}
N 6350 820 6350 840 {lab=fb}
N 6350 900 6350 920 {lab=d2}
N 6350 920 6350 940 {lab=d2}
N 6350 1000 6350 1020 {lab=vss}
N 6190 610 6190 650 {lab=out}
N 6190 710 6270 710 {lab=fb}
N 6270 710 6270 760 {lab=fb}
N 6270 760 6270 820 {lab=fb}
N 6270 820 6350 820 {lab=fb}
N 120 1170 120 1200 {lab=vdd}
N 120 1140 120 1170 {lab=vdd}
N 120 1230 120 1270 {lab=gan}
N 340 1170 340 1200 {lab=vdd}
N 340 1140 340 1170 {lab=vdd}
N 340 1230 340 1270 {lab=gan}
N 260 1200 300 1200 {lab=bon}
N 120 1340 190 1340 {lab=vss}
N 120 1270 120 1310 {lab=gan}
N 120 1370 120 1420 {lab=mxa}
N 120 1420 120 1450 {lab=mxa}
N 120 1480 120 1510 {lab=vss}
N 120 1510 120 1540 {lab=vss}
N 160 1480 260 1480 {lab=bon}
N 40 1200 80 1200 {lab=selb}
N 40 1200 40 1270 {lab=selb}
N 40 1270 40 1340 {lab=selb}
N 40 1340 80 1340 {lab=selb}
N -300 1270 40 1270 {lab=selb}
N 120 1270 340 1270 {lab=gan}
N 340 1270 560 1270 {lab=gan}
N 260 1200 260 1480 {lab=bon}
N 620 1170 620 1200 {lab=vdd}
N 620 1140 620 1170 {lab=vdd}
N 620 1230 620 1270 {lab=gap}
N 560 1200 580 1200 {lab=gan}
N 620 1340 620 1370 {lab=vss}
N 620 1370 620 1400 {lab=vss}
N 620 1270 620 1310 {lab=gap}
N 560 1200 560 1270 {lab=gan}
N 560 1270 560 1340 {lab=gan}
N 560 1340 580 1340 {lab=gan}
N 920 1170 920 1200 {lab=vdd}
N 920 1140 920 1170 {lab=vdd}
N 920 1230 920 1270 {lab=aon}
N 860 1200 880 1200 {lab=gap}
N 920 1340 920 1370 {lab=vss}
N 920 1370 920 1400 {lab=vss}
N 920 1270 920 1310 {lab=aon}
N 860 1200 860 1270 {lab=gap}
N 860 1270 860 1340 {lab=gap}
N 860 1340 880 1340 {lab=gap}
N 620 1270 860 1270 {lab=gap}
N 120 1770 120 1800 {lab=vdd}
N 120 1740 120 1770 {lab=vdd}
N 120 1830 120 1870 {lab=gbn}
N 340 1770 340 1800 {lab=vdd}
N 340 1740 340 1770 {lab=vdd}
N 340 1830 340 1870 {lab=gbn}
N 280 1800 300 1800 {lab=aon}
N 120 1940 190 1940 {lab=vss}
N 120 1870 120 1910 {lab=gbn}
N 120 1970 120 2020 {lab=mxb}
N 120 2020 120 2050 {lab=mxb}
N 120 2080 120 2110 {lab=vss}
N 120 2110 120 2140 {lab=vss}
N 160 2080 280 2080 {lab=aon}
N 40 1800 80 1800 {lab=sel}
N 40 1800 40 1870 {lab=sel}
N 40 1870 40 1940 {lab=sel}
N 40 1940 80 1940 {lab=sel}
N -300 1870 40 1870 {lab=sel}
N 120 1870 340 1870 {lab=gbn}
N 340 1870 560 1870 {lab=gbn}
N 280 1800 280 2080 {lab=aon}
N 620 1770 620 1800 {lab=vdd}
N 620 1740 620 1770 {lab=vdd}
N 620 1830 620 1870 {lab=gbp}
N 560 1800 580 1800 {lab=gbn}
N 620 1940 620 1970 {lab=vss}
N 620 1970 620 2000 {lab=vss}
N 620 1870 620 1910 {lab=gbp}
N 560 1800 560 1870 {lab=gbn}
N 560 1870 560 1940 {lab=gbn}
N 560 1940 580 1940 {lab=gbn}
N 920 1770 920 1800 {lab=vdd}
N 920 1740 920 1770 {lab=vdd}
N 920 1830 920 1870 {lab=bon}
N 860 1800 880 1800 {lab=gbp}
N 920 1940 920 1970 {lab=vss}
N 920 1970 920 2000 {lab=vss}
N 920 1870 920 1910 {lab=bon}
N 860 1800 860 1870 {lab=gbp}
N 860 1870 860 1940 {lab=gbp}
N 860 1940 880 1940 {lab=gbp}
N 620 1870 860 1870 {lab=gbp}
N 920 1270 1160 1270 {lab=aon}
N 1160 1270 1160 1650 {lab=aon}
N 280 1650 1160 1650 {lab=aon}
N 280 1650 280 1800 {lab=aon}
N 920 1870 1120 1870 {lab=bon}
N 1120 1610 1120 1870 {lab=bon}
N 260 1610 1120 1610 {lab=bon}
N 260 1480 260 1610 {lab=bon}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 1020 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 380 0 0 {name=p3 lab=a}
C {ipin.sym} -300 420 0 0 {name=p4 lab=b}
C {opin.sym} 7030 610 0 0 {name=p5 lab=out}
C {iopin.sym} -300 170 0 1 {name=p6 lab=ibias}
C {ipin.sym} -300 1870 0 0 {name=p7 lab=sel}
C {ipin.sym} -300 1270 0 0 {name=p8 lab=selb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 1 {name=MB0 l=10u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MB2 l=10u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 400 0 1 {name=l1 lab=nfold}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MB7 l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 160 800 0 0 {name=l3 lab=ncas}
C {lab_pin.sym} 220 870 0 1 {name=l4 lab=nref}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 940 0 1 {name=MB8 l=10u w=110u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 560 0 1 {name=MSU3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 560 0 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 100 0 0 {name=MSU2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l7 lab=su}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 940 0 0 {name=MSU1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MB5 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 500 0 1 {name=l8 lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 940 0 0 {name=MB4 l=10u w=110u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 940 0 0 {name=l9 lab=nfold}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MB3 l=10u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 100 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 1120 500 0 1 {name=l11 lab=nout}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 940 0 0 {name=MB9 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 100 0 0 {name=MB1 l=10u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 100 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 1400 500 0 1 {name=l13 lab=ncas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 800 0 0 {name=MB6 l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 800 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 940 0 0 {name=RX w=2e-6 l=170e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 1 {name=l15 lab=nrx}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 100 0 0 {name=MT1 l=10u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 100 0 0 {name=l16 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 100 0 1 {name=MT2 l=10u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 100 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} 1690 170 0 0 {name=l18 lab=t1}
C {lab_pin.sym} 2510 170 0 1 {name=l19 lab=t2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1670 240 0 0 {name=ST1A l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 240 0 0 {name=l20 lab=gap}
C {lab_pin.sym} 1760 240 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 240 0 0 {name=ST1B l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1890 240 0 0 {name=l22 lab=gbp}
C {lab_pin.sym} 2020 240 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2270 240 0 1 {name=ST2A l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2310 240 0 1 {name=l24 lab=gap}
C {lab_pin.sym} 2180 240 0 0 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2530 240 0 1 {name=ST2B l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 240 0 1 {name=l26 lab=gbp}
C {lab_pin.sym} 2440 240 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1950 320 0 0 {name=l28 lab=s2}
C {lab_pin.sym} 1690 350 0 0 {name=l29 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1870 480 0 0 {name=M1 l=4u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1830 480 0 0 {name=l30 lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 2330 480 0 1 {name=M2 l=4u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 480 0 1 {name=l31 lab=b}
C {sg13g2_pr/rppd.sym} 2410 410 0 0 {name=RS1 w=1.7e-6 l=358e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 100 0 0 {name=MT3 l=10u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 100 0 0 {name=l32 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 100 0 1 {name=MT4 l=10u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3700 100 0 1 {name=l33 lab=ibias}
C {lab_pin.sym} 3160 330 0 0 {name=l34 lab=s3}
C {lab_pin.sym} 3640 330 0 1 {name=l35 lab=s4}
C {sg13g2_pr/rppd.sym} 3400 220 0 0 {name=RS2 w=1.7e-6 l=358e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 480 0 0 {name=M3 l=4u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 480 0 0 {name=l36 lab=g3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 480 0 1 {name=M4 l=4u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 480 0 1 {name=l37 lab=g4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3030 800 0 0 {name=SD3B l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2990 800 0 0 {name=l38 lab=gbn}
C {lab_pin.sym} 3110 800 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 800 0 0 {name=SD3A l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3210 800 0 0 {name=l40 lab=gan}
C {lab_pin.sym} 3330 800 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 800 0 1 {name=SD4A l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3590 800 0 1 {name=l42 lab=gan}
C {lab_pin.sym} 3470 800 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3770 800 0 1 {name=SD4B l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3810 800 0 1 {name=l44 lab=gbn}
C {lab_pin.sym} 3690 800 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 3050 870 0 0 {name=l46 lab=e3}
C {lab_pin.sym} 3750 870 0 1 {name=l47 lab=e4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 580 0 0 {name=SG3A l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 580 0 0 {name=l48 lab=gbp}
C {lab_pin.sym} 2850 580 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2780 640 0 0 {name=l50 lab=fb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 580 0 0 {name=SG3B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 580 0 0 {name=l51 lab=gap}
C {lab_pin.sym} 3000 640 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 580 0 1 {name=SG4B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 580 0 1 {name=l53 lab=gap}
C {lab_pin.sym} 3950 580 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 4020 640 0 1 {name=l55 lab=fb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 580 0 1 {name=SG4A l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 580 0 1 {name=l56 lab=gbp}
C {lab_pin.sym} 3800 640 0 1 {name=l57 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 100 0 1 {name=MLY l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 100 0 0 {name=MLX l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 300 0 0 {name=l58 lab=py}
C {lab_pin.sym} 4250 170 0 0 {name=l59 lab=ly}
C {lab_pin.sym} 4950 170 0 1 {name=l60 lab=lx}
C {sg13g2_pr/sg13_hv_pmos.sym} 4230 240 0 0 {name=SLYA l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4190 240 0 0 {name=l61 lab=gap}
C {lab_pin.sym} 4310 240 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4450 240 0 0 {name=SLYB l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4410 240 0 0 {name=l63 lab=gbp}
C {lab_pin.sym} 4530 240 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4750 240 0 1 {name=SLXA l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4790 240 0 1 {name=l65 lab=gap}
C {lab_pin.sym} 4670 240 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4970 240 0 1 {name=SLXB l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5010 240 0 1 {name=l67 lab=gbp}
C {lab_pin.sym} 4890 240 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 4470 320 0 0 {name=l69 lab=qx}
C {lab_pin.sym} 4250 350 0 0 {name=l70 lab=qy}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 460 0 0 {name=MCPY l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 460 0 0 {name=l71 lab=pcas}
C {lab_pin.sym} 4450 460 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4840 460 0 1 {name=MCPX l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 460 0 1 {name=l73 lab=pcas}
C {lab_pin.sym} 4750 460 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 600 0 0 {name=MCY l=8u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 600 0 0 {name=l75 lab=ncas}
C {lab_pin.sym} 4450 600 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 600 0 1 {name=MCX l=8u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 600 0 1 {name=l77 lab=ncas}
C {lab_pin.sym} 4750 600 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4230 800 0 0 {name=SYB l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4190 800 0 0 {name=l79 lab=gbn}
C {lab_pin.sym} 4310 800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4450 800 0 0 {name=SYA l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4410 800 0 0 {name=l81 lab=gan}
C {lab_pin.sym} 4530 800 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 800 0 1 {name=SXB l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4790 800 0 1 {name=l83 lab=gbn}
C {lab_pin.sym} 4670 800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4970 800 0 1 {name=SXA l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5010 800 0 1 {name=l85 lab=gan}
C {lab_pin.sym} 4890 800 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 4250 870 0 0 {name=l87 lab=ky}
C {lab_pin.sym} 4950 870 0 1 {name=l88 lab=kx}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 940 0 0 {name=MSY l=10u w=990u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 940 0 0 {name=l89 lab=nfold}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 940 0 1 {name=MSX l=10u w=990u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 940 0 1 {name=l90 lab=nfold}
C {lab_pin.sym} 2310 700 0 0 {name=l91 lab=foldy}
C {lab_pin.sym} 1890 730 0 0 {name=l92 lab=foldx}
C {lab_pin.sym} 5090 610 0 0 {name=l93 lab=o1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5150 680 0 0 {name=MR l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5170 620 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5150 940 0 0 {name=MIR l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5110 940 0 0 {name=l95 lab=nout}
C {sg13g2_pr/sg13_hv_pmos.sym} 5350 800 0 0 {name=MK l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5170 860 0 1 {name=l96 lab=clr}
C {sg13g2_pr/cap_cmim.sym} 5570 660 0 0 {name=CC model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5570 760 0 0 {name=RZ w=1e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5570 710 0 1 {name=l97 lab=cz}
C {sg13g2_pr/sg13_hv_pmos.sym} 5970 530 0 0 {name=MO l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5970 940 0 0 {name=MNO l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5930 940 0 0 {name=l98 lab=nout}
C {sg13g2_pr/rppd.sym} 6350 670 0 0 {name=RD1 w=4.4e-6 l=338e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6350 770 0 0 {name=RD2 w=4.4e-6 l=338e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6350 870 0 0 {name=RD3 w=4.4e-6 l=338e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6350 970 0 0 {name=RD4 w=4.4e-6 l=338e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6350 720 0 0 {name=l99 lab=d1}
C {lab_pin.sym} 6350 920 0 0 {name=l100 lab=d2}
C {sg13g2_pr/cap_cmim.sym} 6190 680 0 0 {name=CFF model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6270 760 0 1 {name=l101 lab=fb}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1200 0 0 {name=MGP1A l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1140 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1200 0 0 {name=MGP2A l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1140 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1340 0 0 {name=MGN1A l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 190 1340 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 120 1420 0 1 {name=l105 lab=mxa}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1480 0 1 {name=MGN2A l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1540 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MEP1A l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1140 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1340 0 0 {name=MEN1A l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1400 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 560 1200 0 0 {name=l109 lab=gan}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=MDP1A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1140 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1340 0 0 {name=MDN1A l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1400 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 860 1200 0 0 {name=l112 lab=gap}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1800 0 0 {name=MGP1B l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1740 0 1 {name=l113 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1800 0 0 {name=MGP2B l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1740 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1940 0 0 {name=MGN1B l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 190 1940 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 120 2020 0 1 {name=l116 lab=mxb}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 2080 0 1 {name=MGN2B l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2140 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=MEP1B l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1740 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1940 0 0 {name=MEN1B l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2000 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 560 1800 0 0 {name=l120 lab=gbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=MDP1B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1740 0 1 {name=l121 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1940 0 0 {name=MDN1B l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2000 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 860 1800 0 0 {name=l123 lab=gbp}
C {lab_pin.sym} 1160 1270 0 1 {name=l124 lab=aon}
C {lab_pin.sym} 1120 1870 0 1 {name=l125 lab=bon}
T {L=10u: same unit as the tails} -30 140 0 1 0.2 0.2 {}
T {10 uA: fold sink reference} 230 140 0 0 0.2 0.2 {}
T {holds nref at the fold level} 230 840 0 0 0.2 0.2 {}
T {1/9 of a fold sink} 210 980 0 1 0.2 0.2 {}
T {charges the sink
gates at start-up} 410 600 0 1 0.2 0.2 {}
T {L=20u: weak pull-up} 590 140 0 0 0.2 0.2 {}
T {senses nfold, 10x the pull-up} 590 980 0 0 0.2 0.2 {}
T {W/L=1: sets load headroom} 830 140 0 0 0.2 0.2 {}
T {10 uA: PMOS cascode bias} 830 980 0 0 0.2 0.2 {}
T {10 uA: output sink reference} 1130 140 0 0 0.2 0.2 {}
T {output sink reference} 1130 980 0 0 0.2 0.2 {}
T {10 uA: cascode gate bias} 1410 140 0 0 0.2 0.2 {}
T {W/L of MCX and MCY} 1410 840 0 0 0.2 0.2 {}
T {22k: fold nodes
near 0.23 V} 1380 920 0 1 0.2 0.2 {}
T {L=10u: 2000 um2 for offset} 1810 140 0 0 0.2 0.2 {}
T {L=10u: 2000 um2 for offset} 2390 140 0 1 0.2 0.2 {}
T {10 mV into s1
at ss 3.0 V 0 C} 1700 280 0 0 0.2 0.2 {}
T {same size
in both states} 1960 280 0 0 0.2 0.2 {}
T {same size
in both states} 2240 280 0 1 0.2 0.2 {}
T {10 mV into s1
at ss 3.0 V 0 C} 2500 280 0 1 0.2 0.2 {}
T {3200 um2 for the residue,
own well} 1900 520 0 0 0.2 0.2 {}
T {3200 um2 for the residue,
own well} 2300 520 0 1 0.2 0.2 {}
T {54k: I Rs 2.2 V at 40 uA} 2430 360 0 0 0.2 0.2 {}
T {L=10u: 2000 um2 for offset} 3170 140 0 0 0.2 0.2 {}
T {L=10u: 2000 um2 for offset} 3630 140 0 1 0.2 0.2 {}
T {matched to RS1} 3380 210 0 1 0.2 0.2 {}
T {3200 um2 for the residue,
own well} 3170 520 0 0 0.2 0.2 {}
T {3200 um2 for the residue,
own well} 3630 520 0 1 0.2 0.2 {}
T {4 mV at 40 uA} 3060 840 0 0 0.2 0.2 {}
T {4 mV at 40 uA} 3280 840 0 0 0.2 0.2 {}
T {4 mV at 40 uA} 3520 840 0 1 0.2 0.2 {}
T {4 mV at 40 uA} 3740 840 0 1 0.2 0.2 {}
T {gate, opens before
the other closes} 2790 620 0 0 0.2 0.2 {}
T {gate, opens before
the other closes} 3010 620 0 0 0.2 0.2 {}
T {gate, opens before
the other closes} 4010 620 0 1 0.2 0.2 {}
T {gate, opens before
the other closes} 3790 620 0 1 0.2 0.2 {}
T {L=4u, 0.3 V Vov: load matching} 4370 140 0 1 0.2 0.2 {}
T {L=4u, 0.3 V Vov: load matching} 4830 140 0 0 0.2 0.2 {}
T {15 mV at 10 uA} 4260 280 0 0 0.2 0.2 {}
T {15 mV at 10 uA} 4480 280 0 0 0.2 0.2 {}
T {15 mV at 10 uA} 4720 280 0 1 0.2 0.2 {}
T {15 mV at 10 uA} 4940 280 0 1 0.2 0.2 {}
T {wide-swing load cascode} 4390 500 0 0 0.2 0.2 {}
T {wide-swing load cascode} 4810 500 0 1 0.2 0.2 {}
T {L=8u: 640 um2 for the residue} 4390 640 0 0 0.2 0.2 {}
T {L=8u: 640 um2 for the residue} 4810 640 0 1 0.2 0.2 {}
T {8 mV at 90 uA,
ss 3.0 V 0 C} 4260 840 0 0 0.2 0.2 {}
T {8 mV at 90 uA,
ss 3.0 V 0 C} 4480 840 0 0 0.2 0.2 {}
T {8 mV at 90 uA,
ss 3.0 V 0 C} 4720 840 0 1 0.2 0.2 {}
T {8 mV at 90 uA,
ss 3.0 V 0 C} 4940 840 0 1 0.2 0.2 {}
T {L=10u: 9900 um2 for offset} 4390 980 0 0 0.2 0.2 {}
T {L=10u: 9900 um2 for offset} 4810 980 0 1 0.2 0.2 {}
T {1/8 replica of MO} 5180 720 0 0 0.2 0.2 {}
T {L=8u: about 0.1 uA
trip current} 5180 980 0 0 0.2 0.2 {}
T {holds o1 near MO turn-off} 5380 840 0 0 0.2 0.2 {}
T {65 deg at fast with the wider pairs} 5680 660 0 0 0.2 0.2 {}
T {26k: zero near the crossing} 5680 740 0 0 0.2 0.2 {}
T {16u: o1 near py at balance} 6000 570 0 0 0.2 0.2 {}
T {40 uA: pulls out below 0.1 V} 6000 980 0 0 0.2 0.2 {}
T {20k unit, 1490 um2} 6520 660 0 0 0.2 0.2 {}
T {20k unit} 6520 760 0 0 0.2 0.2 {}
T {20k unit} 6520 860 0 0 0.2 0.2 {}
T {20k unit} 6520 960 0 0 0.2 0.2 {}
T {0.73 pF: cancels
the fb pole} 6170 630 0 1 0.2 0.2 {}
T {NAND of selb
and B's sense} 130 1240 0 0 0.2 0.2 {}
T {NAND of selb
and B's sense} 350 1240 0 0 0.2 0.2 {}
T {NAND of selb
and B's sense} 130 1380 0 0 0.2 0.2 {}
T {NAND of selb
and B's sense} 170 1520 0 0 0.2 0.2 {}
T {drives 0.5 pF of PMOS gates} 630 1240 0 0 0.2 0.2 {}
T {drives 0.5 pF of PMOS gates} 630 1380 0 0 0.2 0.2 {}
T {weak PMOS: trips near 0.8 V} 930 1240 0 0 0.2 0.2 {}
T {weak PMOS: trips near 0.8 V} 930 1380 0 0 0.2 0.2 {}
T {NAND of sel
and A's sense} 130 1840 0 0 0.2 0.2 {}
T {NAND of sel
and A's sense} 350 1840 0 0 0.2 0.2 {}
T {NAND of sel
and A's sense} 130 1980 0 0 0.2 0.2 {}
T {NAND of sel
and A's sense} 170 2120 0 0 0.2 0.2 {}
T {drives 0.5 pF of PMOS gates} 630 1840 0 0 0.2 0.2 {}
T {drives 0.5 pF of PMOS gates} 630 1980 0 0 0.2 0.2 {}
T {weak PMOS: trips near 0.8 V} 930 1840 0 0 0.2 0.2 {}
T {weak PMOS: trips near 0.8 V} 930 1980 0 0 0.2 0.2 {}
