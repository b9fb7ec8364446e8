level shifter DC transfer, gain error, offset in both exchange states, full steering
.param vcm=1.0
.param dpoint=0.65
.csparam vsup={vdd}

* SUPPLY AND BIAS
* The tails take their current from the bias block, so that I Rs follows the constant-gm law.
* vref senses the reference that the cell draws at ibias.
vdd vdd 0 {vdd}
xbias vdd 0 nc_gainp nc_gainn nc_comparator ibias_block bias
vref ibias ibias_block 0

* INPUTS THROUGH THE MUX RESISTANCE
vd dn 0 {dpoint}
ba asrc 0 v = {vcm} + 0.5*v(dn)
bb bsrc 0 v = {vcm} - 0.5*v(dn)
ra asrc a 1k
rb bsrc b 1k

* SELECT LINES, HELD IN ONE STATE AT A TIME
vsel sel_src 0 {vdd}
vselb selb_src 0 0
rsel sel_src sel 1k
rselb selb_src selb 1k

xls vdd 0 a b out ibias sel selb level_shifter

* RC LOW-PASS LOAD
xrl out lp 0 rhigh w=2e-6 l=144e-6 m=1 b=0
xcl lp 0 cap_cmim w=258e-6 l=258e-6 m=1

* RS REPLICA
* The cell's devices are renumbered once it is extracted, so Rs is read from a strip of the same
* size and the tail current from the reference: each tail is four units of the reference device.
vrs rs_top 0 0.1
xrs rs_top 0 0 rppd w=1.7e-6 l=358e-6 m=1 b=0

.control
* OPERATING POINT AT D = 0.65 V
op
let irs_v = 4*i(vref)*0.1/(-i(vrs))
let foldx_v = v(xls.foldx)
let foldy_v = v(xls.foldy)
echo "irs_v = $&irs_v"
echo "foldx_v = $&foldx_v"
echo "foldy_v = $&foldy_v"

* TRANSFER, SEL HIGH
dc vd 0.01 1.4 0.01
let d = v(dn)
let y = v(out)
meas dc out_lo find y at=0.1
meas dc out_hi find y at=1.3
meas dc out_small find y at=0.05
let gain_a = 100*((out_hi - out_lo)/(2*1.2) - 1)
let offset_a = 1e3*(out_small/2 - 0.05)

* LEAST-SQUARES SLOPE OVER 0.1 TO 1.3 V
let w = (d ge 0.0999) * (d le 1.3001)
let n = mean(w)
let mx = mean(w*d)/n
let my = mean(w*y)/n
let sxy = mean(w*d*y)/n - mx*my
let sxx = mean(w*d*d)/n - mx*mx
let gain_err_pct = 100*(sxy/sxx/2 - 1)
set gain_fit = $&gain_err_pct
set gain_a = $&gain_a
set offset_a = $&offset_a

* TRANSFER, SELB HIGH
alter vsel dc = 0
alter vselb dc = $&vsup
dc vd 0.01 1.4 0.01
let y = v(out)
meas dc out_lo find y at=0.1
meas dc out_hi find y at=1.3
meas dc out_small find y at=0.05
let gain_b = 100*((out_hi - out_lo)/(2*1.2) - 1)
let offset_b = 1e3*(out_small/2 - 0.05)
set gain_b = $&gain_b
set offset_b = $&offset_b

* The exchange flips the sign of what it cancels, so half the sum of the two offsets is the
* residue that reaches the mean output and half the difference is the cancelled part.
* Each analysis makes a new plot, so the first state's figures are carried as variables.
let residue_mv = 0.5*($offset_a + $offset_b)
let cancelled_mv = 0.5*($offset_a - $offset_b)
let gain_err_1v3_pct = $gain_a
if abs($gain_b) > abs($gain_a)
  let gain_err_1v3_pct = $gain_b
end

echo "gain_err_pct = $gain_fit"
echo "gain_err_1v3_a_pct = $gain_a"
echo "gain_err_1v3_b_pct = $gain_b"
echo "gain_err_1v3_pct = $&gain_err_1v3_pct"
echo "offset_a_mv = $offset_a"
echo "offset_b_mv = $offset_b"
echo "residue_mv = $&residue_mv"
echo "cancelled_mv = $&cancelled_mv"
.endc
.end
