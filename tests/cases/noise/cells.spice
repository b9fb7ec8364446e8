* The cells of bench noise
* level_shifter, extracted by Magic
.subckt level_shifter vdd vss a b out ibias sel selb
X0 a b vss rppd l=89.5u w=1.7u
.ends
* bias
.subckt bias vdd vss ibias_gainp ibias_gainn ibias_comparator ibias_shifter
R1 vdd vss 1k
.ends
* opamp
.subckt opamp vdd vss inp inn out ibias
R1 inp inn 1k
.ends
