level-shifter loop gain, broken at the feedback pair's gate
* Run by scripts/shifter_loop.tcl, which moves the gates on g3 to fbg in a copy of the cell
* (level_shifter_loopbreak) and sets dset for outputs near 0.1, 1.3 and 2.6 V. The DC loop stays
* closed through vz, so the operating point is the closed-loop one and the divider keeps its gate
* load. Loop gain by double injection (voltage, then current) at the break.

.param dset=0.65

vdd vdd 0 {vdd}
xbias vdd 0 nc_gainp nc_gainn nc_comparator ib_shifter bias
xdut vdd 0 a b out ib_shifter sel selb g3 fbg level_shifter_loopbreak

* SELECT LINES HELD WITH SEL HIGH
* The exchange swaps matched devices, so the loop is the same in both states.
vsel sel 0 {vdd}
vselb selb 0 0

* INPUTS THROUGH THE MUX SWITCHES
va va 0 {1.0 + dset/2}
vb vb 0 {1.0 - dset/2}
ra va a 1k
rb vb b 1k

* RC LOW-PASS OF THE CHIP, 100 kohm AND 100 pF
xrload out filt 0 rhigh w=1e-6 l=67.5e-6 m=1 b=0
xcload filt 0 cap_cmim w=258e-6 l=258e-6 m=1

* BREAK: fbg is the loop input, g3 the returned signal. With sel high, g3 is the feedback
* device's gate, joined to fb through its gate switch.
vz fbg g3 dc 0 ac 1
iz 0 g3 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let vout = v(out)
echo "out_v $&vout" > op.dat

ac dec 20 1 1g
let vd1 = v(g3)
let vg1 = v(fbg)
alter vz ac = 0
alter iz ac = 1
ac dec 20 1 1g
let ig2 = -i(vz)

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.vd1 / ac1.vg1
let ti = (1 - ig2) / ig2
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.dat loop_re loop_im
.endc
.end
