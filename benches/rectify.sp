rectify: mean output of the channel against four times the mean sensed magnitude
* The source starts once the supply and bias are up, one period settles, two whole periods are
* measured.

.param freq=50e3 amp=0.5
.param tsig=4u
.param tstart={tsig + 1/freq} tstop={tsig + 3/freq}

.include spice/gain_stage.spice
.include spice/channel.spice
.include benches/channel_tb.spice

.save v(out) v(inp) v(inn) i(vdd)
.tran {0.5/(1000*freq)} {tstop} 0 {1/(1000*freq)}

.meas tran out_mean avg v(out) from={tstart} to={tstop}
.meas tran sense_mean avg par('abs(v(inp)-v(inn))') from={tstart} to={tstop}
.meas tran sense_peak_v max par('abs(v(inp)-v(inn))') from={tstart} to={tstop}
.meas tran mean_error_pct param='100*(out_mean - 4*sense_mean)/(4*sense_mean)'
.meas tran out_peak_v max v(out) from={tstart} to={tstop}
.meas tran out_min_v min v(out) from={tstart} to={tstop}
.meas tran idd_mean avg i(vdd) from={tstart} to={tstop}
.meas tran power_mw param='-1e3*vdd*idd_mean'
.meas tran src_peak_ua param='1e6*src_peak'
.end
