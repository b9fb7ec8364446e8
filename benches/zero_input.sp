zero_input: mean output with no signal
* Mismatch comes from the seed of each sample. The output is averaged over 20 us once the supply,
* bias and loops have settled.

.param freq=50e3 amp=0
.param tsig=4u

.include spice/gain_stage.spice
.include spice/channel.spice
.include benches/channel_tb.spice

.save v(out)
.tran 10n 34u 0 20n
.meas tran out_mv avg par('1e3*v(out)') from=14u to=34u
.end
