* a level shifter reduced to what the loop break touches
.subckt level_shifter vdd vss a b out ibias
XM3 foldy fb s3 s3 sg13_hv_pmos w=20u l=20u ng=1 m=1
XM4 foldx vss s4 s4
+ sg13_hv_pmos w=20u l=20u ng=1 m=1
XM9 fb ibias vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XR1 out fb vss rppd w=4e-6 l=150e-6 m=1 b=0
XR2 fb vss vss rppd w=4e-6 l=150e-6 m=1 b=0
.ends
.subckt other vdd vss fb
XM1 vss fb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
