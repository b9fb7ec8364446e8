opamp open-loop gain, phase margin and follower step
.param vcm=1.0
.param vlow=0.35 vhigh=1.65
.param step_low=0.65 step_high=1.35
.csparam vcm={vcm} vlow={vlow} vhigh={vhigh} step_low={step_low} step_high={step_high}

* FOLLOWER, LOOP BROKEN FOR AC
* 1 GH closes the loop at DC only, and the 1 F coupling drives inn from vac above a few uHz.
vsense vdd vdd_ac 0
xac vdd_ac 0 inp_ac inn_ac out_ac ibias_ac opamp
iac ibias_ac 0 10u
vin source_ac 0 {vcm}
rsource_ac source_ac inp_ac 1k
lbreak out_ac inn_ac 1e9
cbreak inn_ac drive_ac 1
vac drive_ac 0 dc 0 ac 1
rload_ac out_ac load_ac 40k
vload_ac load_ac 0 1.0
cload_ac out_ac 0 5p

* FOLLOWER FOR THE STEP
vdd vdd 0 {vdd}
xstep vdd 0 inp_step out_step out_step ibias_step opamp
istep ibias_step 0 10u
vstep source_step 0 pwl(0 {step_low} 1u {step_low} 1.01u {step_high} 3u {step_high} 3.01u {step_low})
rsource_step source_step inp_step 1k
rload_step out_step load_step 40k
vload_step load_step 0 1.0
cload_step out_step 0 5p

.control
save inp_ac inn_ac out_ac out_step i(vsense)

* OFFSET AND LOOP GAIN AT VCM
op
let vos_uv = (v(out_ac) - v(inp_ac))*1e6
echo "vos_uv = $&vos_uv"

ac dec 50 1 1g
let gain = -v(out_ac)/v(inn_ac)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
let a0_db = gain_db[0]
meas ac ugb when gain_db=0 > /dev/null
meas ac phase_ugb find phase_deg at=ugb > /dev/null
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase_ugb
echo "a0_db = $&a0_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"

* GAIN AT THE ENDS OF THE OUTPUT RANGE
alter vin dc = vlow
ac dec 10 1 100
let a0_low_db = db(-v(out_ac)/v(inn_ac))[0]
echo "a0_low_db = $&a0_low_db"

alter vin dc = vhigh
ac dec 10 1 100
let a0_high_db = db(-v(out_ac)/v(inn_ac))[0]
echo "a0_high_db = $&a0_high_db"
alter vin dc = vcm

* SUPPLY CURRENT AND STEP
tran 0.5n 5u
meas tran idd avg i(vsense) from=0.5u to=0.95u > /dev/null
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"

meas tran rise_final find v(out_step) at=2.95u > /dev/null
meas tran fall_final find v(out_step) at=4.95u > /dev/null
meas tran rise_peak max v(out_step) from=1u to=3u > /dev/null
meas tran fall_peak min v(out_step) from=3u to=5u > /dev/null
let step = step_high - step_low
let overshoot_rise_pct = 100*(rise_peak - rise_final)/step
let overshoot_fall_pct = 100*(fall_final - fall_peak)/step
echo "overshoot_rise_pct = $&overshoot_rise_pct"
echo "overshoot_fall_pct = $&overshoot_fall_pct"

* settling to 1 mV, timed from the start of each input edge
let outside_rise = (abs(v(out_step) - rise_final) gt 1m) * (time gt 1u) * (time lt 3u)
let outside_fall = (abs(v(out_step) - fall_final) gt 1m) * (time gt 3u) * (time lt 5u)
let settle_rise_ns = (vecmax(outside_rise*time) - 1u)*1e9
let settle_fall_ns = (vecmax(outside_fall*time) - 3u)*1e9
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
.endc
.end
