zero_input: mean output with no signal
* Mismatch comes from the seed of each sample. The output is averaged over 20 us once the supply,
* bias and loops have settled.

.param freq=50e3 amp=0
.param tready=4u

.include spice/gain_stage.spice
.include spice/channel.spice
.include benches/channel_tb.spice

.save v(out) v(xdut.sel) v(xdut.selb)
.tran 10n 34u 0 20n
.meas tran out_mv avg par('1e3*v(out)') from=14u to=34u

* SELECT LINES
* A comparator whose own offset lies within its linear range would leave sel or selb between
* the rails. This is the furthest that either comes from its nearer rail over the window.
.meas tran sel_away max par('min(v(xdut.sel), vdd - v(xdut.sel))') from=14u to=34u
.meas tran selb_away max par('min(v(xdut.selb), vdd - v(xdut.selb))') from=14u to=34u
.meas tran select_rail_mv param='1e3*max(sel_away, selb_away)'
.end
