comparator delay and select edges at 10 mV overdrive, loaded by the swap mux and the level shifter
.param vcm=1.0 predrive=100m overdrive=10m tedge=1n
.param tfirst=400n tmiddle=900n tsecond=1100n tstop=1400n
.csparam vsup={vdd}
.csparam tfirst={tfirst}
.csparam tsecond={tsecond}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
xbias vdd 0 nc_gainp nc_gainn nc_comparator ib_shifter bias

* DIFFERENTIAL STEPS ABOUT VCM
Vsrcp srcp 0 PWL(0 {vcm-predrive/2} {tfirst} {vcm-predrive/2} {tfirst+tedge} {vcm+overdrive/2}
+ {tmiddle} {vcm+overdrive/2} {tmiddle+tedge} {vcm+predrive/2}
+ {tsecond} {vcm+predrive/2} {tsecond+tedge} {vcm-overdrive/2})
Vsrcn srcn 0 PWL(0 {vcm+predrive/2} {tfirst} {vcm+predrive/2} {tfirst+tedge} {vcm-overdrive/2}
+ {tmiddle} {vcm-overdrive/2} {tmiddle+tedge} {vcm-predrive/2}
+ {tsecond} {vcm-predrive/2} {tsecond+tedge} {vcm+overdrive/2})
Rsrcp srcp inp 100
Rsrcn srcn inn 100

* COMPARATOR, MUX AND LEVEL SHIFTER
* sel and selb drive the mux and the level shifter's exchange, with the channel's wire loads.
Xcomparator vdd 0 inp inn sel selb ibias comparator
Xmux vdd 0 outp outn sel selb a b swap_mux
Xshifter vdd 0 a b out ib_shifter sel selb level_shifter
Xw_sel sel 0 cparasitic C=20f
Xw_selb selb 0 cparasitic C=20f
Vcm_p outp 0 {vcm+0.3}
Vcm_n outn 0 {vcm-0.3}
Xrl out lp 0 rhigh w=1e-6 l=67.5e-6 m=1 b=0
Xcl lp 0 cap_cmim w=258e-6 l=258e-6 m=1

.save v(inp) v(inn) v(sel) v(selb) i(Vdd)
.tran 0.1n {tstop}

.control
run

* SUPPLY CURRENT AND RAILS IN BOTH STATES
let vhalf = vsup/2
let low_from = tfirst - 100n
let low_to = tfirst - 10n
let high_from = tsecond - 100n
let high_to = tsecond - 10n
meas tran idd_low avg i(Vdd) from=$&low_from to=$&low_to
meas tran idd_high avg i(Vdd) from=$&high_from to=$&high_to
meas tran sel_low max v(sel) from=$&low_from to=$&low_to
meas tran selb_high min v(selb) from=$&low_from to=$&low_to
meas tran sel_high min v(sel) from=$&high_from to=$&high_to
meas tran selb_low max v(selb) from=$&high_from to=$&high_to

* DELAY TO THE LATER OF SEL AND SELB
meas tran t_in_rise when v(inp)=v(inn) rise=1
meas tran t_in_fall when v(inp)=v(inn) fall=1
meas tran t_sel_rise when v(sel)=vhalf rise=1
meas tran t_selb_fall when v(selb)=vhalf fall=1
meas tran t_sel_fall when v(sel)=vhalf fall=1
meas tran t_selb_rise when v(selb)=vhalf rise=1

* WORST OF EACH PAIR
let rise_sel = t_sel_rise - t_in_rise
let rise_selb = t_selb_fall - t_in_rise
let fall_sel = t_sel_fall - t_in_fall
let fall_selb = t_selb_rise - t_in_fall
let delay_rise_ns = 0.5e9*(rise_sel + rise_selb + abs(rise_sel - rise_selb))
let delay_fall_ns = 0.5e9*(fall_sel + fall_selb + abs(fall_sel - fall_selb))
let delay_ns = 0.5*(delay_rise_ns + delay_fall_ns + abs(delay_rise_ns - delay_fall_ns))
let skew_rise = abs(rise_sel - rise_selb)
let skew_fall = abs(fall_sel - fall_selb)
let skew_ns = 0.5e9*(skew_rise + skew_fall + abs(skew_rise - skew_fall))
let idd_ua = -0.5e6*(idd_low + idd_high - abs(idd_low - idd_high))

* SELECT EDGES, 10 TO 90 PERCENT
let v10 = 0.1*vsup
let v90 = 0.9*vsup
meas tran sel_r10 when v(sel)=v10 rise=1
meas tran sel_r90 when v(sel)=v90 rise=1
meas tran sel_f90 when v(sel)=v90 fall=1
meas tran sel_f10 when v(sel)=v10 fall=1
meas tran selb_r10 when v(selb)=v10 rise=1
meas tran selb_r90 when v(selb)=v90 rise=1
meas tran selb_f90 when v(selb)=v90 fall=1
meas tran selb_f10 when v(selb)=v10 fall=1
let edge_sel = 0.5*((sel_r90 - sel_r10) + (sel_f10 - sel_f90) + abs((sel_r90 - sel_r10) - (sel_f10 - sel_f90)))
let edge_selb = 0.5*((selb_r90 - selb_r10) + (selb_f10 - selb_f90) + abs((selb_r90 - selb_r10) - (selb_f10 - selb_f90)))
let edge_ns = 0.5e9*(edge_sel + edge_selb + abs(edge_sel - edge_selb))
let gap_low = 0.5*(sel_low + selb_low + abs(sel_low - selb_low))
let gap_high = vsup - 0.5*(sel_high + selb_high - abs(sel_high - selb_high))
let rail_gap_mv = 0.5e3*(gap_low + gap_high + abs(gap_low - gap_high))

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
echo "idd_ua = $&idd_ua"
echo "rail_gap_mv = $&rail_gap_mv"
echo "edge_ns = $&edge_ns"
.endc
.end
