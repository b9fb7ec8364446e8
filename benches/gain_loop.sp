gain-stage loop gain, both op-amp loops broken at once
* The channel's blocks wired as in spice/channel.spice, with a break between each op-amp output
* (op_p, op_n) and everything it drives (outp, outn). The two loops are driven together, in phase
* for the common-mode loop and in anti-phase for the differential one, and each mode's loop gain
* comes from double injection (voltage, then current). scripts/gain_loop_post.tcl reads cm.dat
* and dm.dat.

.param vs=0.25
.include spice/gain_stage.spice

vdd vdd 0 {vdd}
xbias vdd 0 ib_gainp ib_gainn ib_comparator ib_shifter bias
xamp_p vdd 0 inp fbp op_p ib_gainp opamp
xamp_n vdd 0 inn fbn op_n ib_gainn opamp
xnet outp fbp fbn outn 0 gain_network
xcomparator vdd 0 inp inn sel selb ib_comparator comparator
xmux vdd 0 outp outn sel selb a b swap_mux
xshifter vdd 0 a b out ib_shifter sel selb level_shifter

* WIRE LOADS AS IN THE CHANNEL
xw_outp outp 0 cparasitic C=40f
xw_outn outn 0 cparasitic C=40f
xw_sel sel 0 cparasitic C=20f
xw_selb selb 0 cparasitic C=20f
xw_a a 0 cparasitic C=30f
xw_b b 0 cparasitic C=30f
xw_out out 0 cparasitic C=50f

* RC LOW-PASS OF THE CHIP, 100 kohm AND 100 pF
xrload out filt 0 rhigh w=1e-6 l=67.5e-6 m=1 b=0
xcload filt 0 cap_cmim w=258e-6 l=258e-6 m=1

* INPUTS: half scale, through the sense electrodes
vinp inp_s 0 {1.0 + vs/2}
vinn inn_s 0 {1.0 - vs/2}
rse_p inp_s inp 1k
rse_n inn_s inn 1k

* BREAKS: outp and outn feed the loops, op_p and op_n return them
vz_p outp op_p dc 0 ac 1
vz_n outn op_n dc 0 ac 1
iz_p 0 op_p dc 0 ac 0
iz_n 0 op_n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* common mode: voltage, then current
ac dec 20 1 1g
let vd = (v(op_p) + v(op_n)) / 2
let vg = (v(outp) + v(outn)) / 2
let tv = -vd / vg
alter vz_p ac = 0
alter vz_n ac = 0
alter iz_p ac = 1
alter iz_n ac = 1
ac dec 20 1 1g
let ig = -(i(vz_p) + i(vz_n)) / 2
let ti = (1 - ig) / ig
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata cm.dat loop_re loop_im

* differential mode: the n side in anti-phase
alter iz_p ac = 0
alter iz_n ac = 0
alter vz_p ac = 1
alter vz_n ac = -1
ac dec 20 1 1g
let vd = (v(op_p) - v(op_n)) / 2
let vg = (v(outp) - v(outn)) / 2
let tv = -vd / vg
alter vz_p ac = 0
alter vz_n ac = 0
alter iz_p ac = 1
alter iz_n ac = -1
ac dec 20 1 1g
let ig = -(i(vz_p) - i(vz_n)) / 2
let ti = (1 - ig) / ig
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata dm.dat loop_re loop_im
.endc
.end
