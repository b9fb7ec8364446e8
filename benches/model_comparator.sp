model fit: comparator threshold, width and delay, loaded by the swap mux and the level shifter
* Run by scripts/model.tcl, which adds the corner and the cells. A triangle of 20 mV each way
* finds the threshold as half the sum of its two trip points, since a DC sweep stops at the
* transition of the preamplified comparator. A ramp of 10 uV/us through the threshold, slow against
* the comparator's delay, then gives the transfer about it. Each step comes from 100 mV on one
* side of the threshold and ends 10 mV beyond it on the other.
.param vcm=1.0 predrive=100m tedge=1n vth=0 search=0 ramp=0 steps=0
.param trise=50n tfall=250n tstop=350n
.csparam vsup={vdd}
.csparam tstop={tstop}
.csparam rise_start={trise + tedge/2}
.csparam fall_start={tfall + tedge/2}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 nc_gainp nc_gainn ib_comparator ib_shifter bias

* DIFFERENTIAL INPUT ABOUT THE THRESHOLD
* One of search, ramp and steps is 1 in each run, the others 0.
vd d dsearch dc 0
vsearch dsearch dramp pwl(0 {-search*20m} 0.5u {-search*20m} 2.5u {search*20m} 4.5u {-search*20m})
vramp dramp dstep pwl(0 {ramp*(vth-predrive)} 1u {ramp*(vth-0.2m)} 41u {ramp*(vth+0.2m)}
+ 42u {ramp*(vth+predrive)})
vstep dstep 0 pwl(0 {steps*(vth-predrive)}
+ {trise} {steps*(vth-predrive)} {trise+tedge} {steps*(vth+10m)}
+ {trise+100n} {steps*(vth+10m)} {trise+100n+tedge} {steps*(vth+predrive)}
+ {tfall} {steps*(vth+predrive)} {tfall+tedge} {steps*(vth-10m)})
bp srcp 0 v = {vcm} + 0.5*v(d)
bn srcn 0 v = {vcm} - 0.5*v(d)
rsp srcp inp 100
rsn srcn inn 100

* COMPARATOR WITH ITS LOADS
xcomparator vdd 0 inp inn sel selb ib_comparator comparator
xmux vdd 0 outp outn sel selb a b swap_mux
xls vdd 0 a b out ib_shifter sel selb level_shifter
xw_sel sel 0 cparasitic C=20f
xw_selb selb 0 cparasitic C=20f
vout_p outp 0 {vcm+0.3}
vout_n outn 0 {vcm-0.3}
xrload out filt 0 rhigh w=1e-6 l=67.5e-6 m=1 b=0
xcload filt 0 cap_cmim w=258e-6 l=258e-6 m=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* THRESHOLD
* The select pair is read as one signal from -1 to +1, as the model's sign.
alterparam search = 1
reset
tran 1n 4.5u 0 5n
let sign = (v(sel) - v(selb))/vsup
meas tran t_up when sign=0 rise=1
meas tran t_down when sign=0 fall=1
meas tran trip_up find v(d) at=$&t_up
meas tran trip_down find v(d) at=$&t_down
let threshold = 0.5*(trip_up + trip_down)
alterparam search = 0
alterparam vth = $&threshold

* TRANSFER ABOUT THE THRESHOLD
alterparam ramp = 1
reset
tran 1n 42u 0 100n
let sign = (v(sel) - v(selb))/vsup
wrdata ramp.dat v(d) sign

* STEPS
alterparam ramp = 0
alterparam steps = 1
reset
tran 0.2n $&tstop
let sign = (v(sel) - v(selb))/vsup
wrdata steps.dat v(d) sign
echo "rise_start = $&rise_start"
echo "fall_start = $&fall_start"
.endc
.end
