exchange skew: level-shifter paths through select edges with sel and selb skewed both ways
* Four exchanges: each direction once with sel leading and once with selb leading, by more than
* the 3.4 ns that the slowest zero crossing gives. State B is held for 0.2 us only, since a
* driver that oscillates in that state would make the run slow.

.param skew=4n tedge=1.5n
.param tstart=0.4u tstop=1.8u
.param vcm=1.0 diff=20m

.subckt exchange_stage vdd vss a b out sel selb
xbias vdd vss nc_gainp nc_gainn nc_comparator ibias bias
xshifter vdd vss a b out ibias sel selb level_shifter
.ends exchange_stage

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS NEAR A CROSSING, THROUGH THE MUX RESISTANCE
va asrc 0 {vcm + diff/2}
vb bsrc 0 {vcm - diff/2}
ra asrc a 1k
rb bsrc b 1k

* SELECT LINES THROUGH THE DRIVERS' RESISTANCE
vsel sel_src 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+tedge} 0
+ {0.7u+skew} 0 {0.7u+skew+tedge} {vdd}
+ {1.2u+skew} {vdd} {1.2u+skew+tedge} 0
+ 1.4u 0 {1.4u+tedge} {vdd})
vselb selb_src 0 pwl(0 0 {0.5u+skew} 0 {0.5u+skew+tedge} {vdd}
+ 0.7u {vdd} {0.7u+tedge} 0
+ 1.2u 0 {1.2u+tedge} {vdd}
+ {1.4u+skew} {vdd} {1.4u+skew+tedge} 0)
rsel sel_src sel 1k
rselb selb_src selb 1k

xdut vdd 0 a b out sel selb exchange_stage

* RC LOW-PASS LOAD
xrl out lp 0 rhigh w=1e-6 l=67.5e-6 m=1 b=0
xcl lp 0 cap_cmim w=258e-6 l=258e-6 m=1

.save v(out) v(sel) v(selb)
.tran 0.1n {tstop} 0 1n

.include benches/exchange_paths.spice
.end
