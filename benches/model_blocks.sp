model fit: gain stage, swap mux and level shifter with the select lines held in each state
* Run by scripts/model.tcl, which adds the corner and the cells. In each state the DC sweeps
* take a - b from -0.1 to 1.3 V, and from -20 to 20 mV for the floor. The AC runs sit at a - b
* near 0.6 V.
.param vcm=1.0
.csparam vsup={vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 ib_gainp ib_gainn nc_comparator ib_shifter bias

* DIFFERENTIAL INPUT THROUGH THE SENSE ELECTRODES
vd d 0 dc 0 ac 1
bp srcp 0 v = {vcm} + 0.5*v(d)
bn srcn 0 v = {vcm} - 0.5*v(d)
rsp srcp inp 1k
rsn srcn inn 1k

* GAIN STAGE, MUX AND LEVEL SHIFTER
xgain vdd 0 inp inn outp outn ib_gainp ib_gainn gain_stage
xmux vdd 0 outp outn sel selb a b swap_mux
xls vdd 0 a b out ib_shifter sel selb level_shifter

* SELECT LINES, HELD, THROUGH THE DRIVERS' RESISTANCE
vsel sel_src 0 {vdd}
vselb selb_src 0 0
rsel sel_src sel 1k
rselb selb_src selb 1k

* WIRE LOADS OF THE CHANNEL
xw_outp outp 0 cparasitic C=40f
xw_outn outn 0 cparasitic C=40f
xw_sel sel 0 cparasitic C=20f
xw_selb selb 0 cparasitic C=20f
xw_a a 0 cparasitic C=30f
xw_b b 0 cparasitic C=30f
xw_out out 0 cparasitic C=50f

* RC LOW-PASS OF THE CHIP
xrload out filt 0 rhigh w=1e-6 l=67.5e-6 m=1 b=0
xcload filt 0 cap_cmim w=258e-6 l=258e-6 m=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* SEL HIGH
dc vd -0.05 0.65 0.005
let gain_out = v(outp) - v(outn)
let shifter_in = v(a) - v(b)
let shifter_out = v(out)
wrdata dc_a.dat gain_out shifter_in shifter_out v(sel)
dc vd -0.01 0.01 2e-4
let shifter_in = v(a) - v(b)
let shifter_out = v(out)
wrdata floor_a.dat shifter_in shifter_out
alter vd dc = 0.3
ac dec 20 1e3 1e8
let gain_mag = mag(v(outp) - v(outn))
let shifter_mag = mag(v(out)/(v(a) - v(b)))
wrdata ac_a.dat gain_mag shifter_mag

* SEL LOW
alter vsel dc = 0
alter vselb dc = $&vsup
dc vd 0.05 -0.65 -0.005
let gain_out = v(outp) - v(outn)
let shifter_in = v(a) - v(b)
let shifter_out = v(out)
wrdata dc_b.dat gain_out shifter_in shifter_out v(sel)
dc vd 0.01 -0.01 -2e-4
let shifter_in = v(a) - v(b)
let shifter_out = v(out)
wrdata floor_b.dat shifter_in shifter_out
alter vd dc = -0.3
ac dec 20 1e3 1e8
let gain_mag = mag(v(outp) - v(outn))
let shifter_mag = mag(v(out)/(v(a) - v(b)))
wrdata ac_b.dat gain_mag shifter_mag
.endc
.end
