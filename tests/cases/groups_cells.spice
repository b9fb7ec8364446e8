* two cells reduced to what the group writer touches
.subckt level_shifter vdd vss a out
XMSX kx nfold vss vss sg13_hv_nmos w=990u l=10u ng=9 m=1
XMSY ky nfold vss vss
+ sg13_hv_nmos w=990u l=10u ng=9 m=1
XM1 foldx a s1 s1 sg13_hv_pmos w=800u l=2u ng=16 m=1
XRS1 s1 s2 vss rppd w=1.7e-6 l=358e-6 m=1 b=0
XCC o1 cz cap_cmim w=24e-6 l=24e-6 m=1
XCW1 foldx vss cparasitic C=20f
.ends
.subckt bias vdd vss ibias
XMO1 ibias nbias vss vss sg13_hv_nmos w=20u l=4u ng=1 m=1
.ends
