waveforms: channel output and RC filter node at full scale and 50 kHz, two periods
* The rectify stimulus. One period settles, the next two go to waveforms.dat for `make plots`.

.param freq=50e3 amp=0.5
.param tready=4u
.param tstart={tready + 1/freq} tstop={tready + 3/freq}

.include spice/gain_stage.spice
.include spice/channel.spice
.include benches/channel_tb.spice

.save v(out) v(filt) v(inp) v(inn)
.tran {0.5/(1000*freq)} {tstop} {tstart} {1/(1000*freq)}

.control
run
let sense = v(inp) - v(inn)
let magnitude = abs(sense)
meas tran out_mean avg v(out)
meas tran sense_mean avg magnitude
let mean_error_pct = 100 * (out_mean - 4 * sense_mean) / (4 * sense_mean)
echo "mean_error_pct = $&mean_error_pct"
set wr_singlescale
set wr_vecnames
wrdata waveforms.dat v(out) v(filt) sense
.endc
.end
