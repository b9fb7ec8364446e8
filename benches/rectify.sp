rectify: mean output of the channel against four times the mean sensed magnitude
* The supply and bias are up by tready, one period settles, then whole periods are measured
* (periods), with at least steps time points a period.

.param freq=50e3 amp=0.5
.param tready=4u periods=2 steps=1000
.param measured={periods} points={steps}
.param tstart={tready + 1/freq} tstop={tready + (1 + measured)/freq}

.include spice/gain_stage.spice
.include spice/channel.spice
.include benches/channel_tb.spice

.save v(out) v(inp) v(inn) i(vdd)
.tran {0.5/(points*freq)} {tstop} 0 {1/(points*freq)}

* MEAN OUTPUT
.meas tran out_mean avg v(out) from={tstart} to={tstop}
.meas tran sense_mean avg par('abs(v(inp)-v(inn))') from={tstart} to={tstop}
.meas tran sense_peak_v max par('abs(v(inp)-v(inn))') from={tstart} to={tstop}
.meas tran mean_error_pct param='100*(out_mean - 4*sense_mean)/(4*sense_mean)'
.meas tran out_peak_v max v(out) from={tstart} to={tstop}
.meas tran out_min_v min v(out) from={tstart} to={tstop}
.meas tran idd_mean avg i(vdd) from={tstart} to={tstop}
.meas tran power_mw param='-1e3*vdd*idd_mean'
.meas tran src_peak_ua param='1e6*src_peak'

* SWAP OFFSET AND EXCHANGE PATHS
.include benches/swap_offset.spice
.include benches/exchange_paths.spice
.end
