comparator offset: input difference at each decision on a slow triangle, loaded by the mux and the level shifter
* The triangle crosses zero once rising and once falling. Half the sum of the two trip points is
* the offset, and half their difference is the delay times the slope, which the sum cancels.

.param vcm=1.0 span=20m tramp=2u tstart=2u
.csparam vsup={vdd}
.csparam tfrom={tstart}

* SUPPLY AND BIAS
* The supply ramps, so that the operating point is the trivial one at 0 V.
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias ibias 0 10u
xbias vdd 0 nc_gainp nc_gainn nc_comparator ib_shifter bias

* TRIANGLE ABOUT VCM
Vsrcp srcp 0 PWL(0 {vcm-span/2} {tstart} {vcm-span/2} {tstart+tramp} {vcm+span/2}
+ {tstart+2*tramp} {vcm-span/2})
Vsrcn srcn 0 PWL(0 {vcm+span/2} {tstart} {vcm+span/2} {tstart+tramp} {vcm-span/2}
+ {tstart+2*tramp} {vcm+span/2})
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k

* COMPARATOR, MUX AND LEVEL SHIFTER
Xcomparator vdd 0 inp inn sel selb ibias comparator
Xmux vdd 0 outp outn sel selb a b swap_mux
Xshifter vdd 0 a b out ib_shifter sel selb level_shifter
Xw_sel sel 0 cparasitic C=20f
Xw_selb selb 0 cparasitic C=20f
Vcm_p outp 0 {vcm+0.3}
Vcm_n outn 0 {vcm-0.3}
Xrl out lp 0 rhigh w=1e-6 l=67.5e-6 m=1 b=0
Xcl lp 0 cap_cmim w=258e-6 l=258e-6 m=1

.save v(inp) v(inn) v(sel)
.tran 1n {tstart+2*tramp} 0 5n

.control
run
let vhalf = vsup/2
let vd = v(inp) - v(inn)

* TRIP POINTS
meas tran t_up when v(sel)=vhalf rise=1 from=$&tfrom
meas tran t_down when v(sel)=vhalf fall=1 from=$&tfrom
meas tran trip_up find vd at=$&t_up
meas tran trip_down find vd at=$&t_down
let offset_mv = 0.5e3*(trip_up + trip_down)
let lag_mv = 0.5e3*(trip_up - trip_down)
echo "offset_mv = $&offset_mv"
echo "lag_mv = $&lag_mv"
.endc
.end
