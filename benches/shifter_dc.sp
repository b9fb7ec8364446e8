level shifter DC transfer, gain error, offset and full steering
.param vcm=1.0
.param dpoint=0.65

* SUPPLY AND BIAS
* The tails take their current from the bias block, so that I Rs follows the constant-gm law.
vdd vdd 0 {vdd}
xbias vdd 0 nc_gainp nc_gainn nc_comparator ibias bias

* INPUTS THROUGH THE MUX RESISTANCE
vd dn 0 {dpoint}
ba asrc 0 v = {vcm} + 0.5*v(dn)
bb bsrc 0 v = {vcm} - 0.5*v(dn)
ra asrc a 1k
rb bsrc b 1k

xls vdd 0 a b out ibias level_shifter

* RC LOW-PASS LOAD
xrl out lp 0 rhigh w=2e-6 l=144e-6 m=1 b=0
xcl lp 0 cap_cmim w=258e-6 l=258e-6 m=1

.control
* OPERATING POINT AT D = 0.65 V
op
let itail = @n.xls.xmt1.nsg13_hv_pmos[ids]
let rs = @n.xls.xrs1.nr1[r_dc]
let irs_v = itail*rs
let foldx_v = v(xls.foldx)
let foldy_v = v(xls.foldy)

* The divider current is subtracted from idd_ua. The load draws none at DC.
let rdiv = @n.xls.xrd1.nr1[r_dc] + @n.xls.xrd2.nr1[r_dc] + @n.xls.xrd3.nr1[r_dc] + @n.xls.xrd4.nr1[r_dc]
let idd_ua = 1e6*(-i(vdd) - v(out)/rdiv)
echo "irs_v = $&irs_v"
echo "foldx_v = $&foldx_v"
echo "foldy_v = $&foldy_v"
echo "idd_ua = $&idd_ua"

* TRANSFER
dc vd 0.01 1.4 0.01
let d = v(dn)
let y = v(out)
meas dc out_lo find y at=0.1
meas dc out_hi find y at=1.3
meas dc out_small find y at=0.05
let gain_err_1v3_pct = 100*((out_hi - out_lo)/(2*1.2) - 1)
let offset_mv = 1e3*(out_small/2 - 0.05)

* LEAST-SQUARES SLOPE OVER 0.1 TO 1.3 V
let w = (d ge 0.0999) * (d le 1.3001)
let n = mean(w)
let mx = mean(w*d)/n
let my = mean(w*y)/n
let sxy = mean(w*d*y)/n - mx*my
let sxx = mean(w*d*d)/n - mx*mx
let gain_err_pct = 100*(sxy/sxx/2 - 1)

echo "gain_err_pct = $&gain_err_pct"
echo "gain_err_1v3_pct = $&gain_err_1v3_pct"
echo "offset_mv = $&offset_mv"
.endc
.end
