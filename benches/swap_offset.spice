* Swap offset of the channel xdut between tstart and tstop
.save v(xdut.sel)
* inp - inn where sel crosses mid-supply, on the first and the last edge of each direction in the
* measured periods. Half the sum of the two directions is the offset at which the channel swaps,
* half their difference the lag of the decision.
.meas tran vd_rise1 find par('v(inp)-v(inn)') when v(xdut.sel)={vdd/2} rise=1 from={tstart} to={tstop}
.meas tran vd_rise2 find par('v(inp)-v(inn)') when v(xdut.sel)={vdd/2} rise=last from={tstart} to={tstop}
.meas tran vd_fall1 find par('v(inp)-v(inn)') when v(xdut.sel)={vdd/2} fall=1 from={tstart} to={tstop}
.meas tran vd_fall2 find par('v(inp)-v(inn)') when v(xdut.sel)={vdd/2} fall=last from={tstart} to={tstop}
.meas tran swap_rise_mv param='0.5e3*(vd_rise1 + vd_rise2)'
.meas tran swap_fall_mv param='0.5e3*(vd_fall1 + vd_fall2)'
.meas tran swap_offset_mv param='0.5*(swap_rise_mv + swap_fall_mv)'
