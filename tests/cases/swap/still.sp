swap offset with no select edge
* sel rises where inp - inn is 0.5 and 0.7 mV and falls where it is -0.3 and -0.1 mV, so the
* rising edges give 0.6 mV, the falling ones -0.2 mV and the swap offset 0.2 mV.
.param vdd=3.3 tstart=1u tstop=3u

.subckt probe_channel
vsel sel 0 0
.ends probe_channel

xdut probe_channel
vd d 0 pwl(0 0 1.2005u 0.5m 1.7005u -0.3m 2.2005u 0.7m 2.7005u -0.1m 3u 0)
bp inp 0 v = 1.0 + 0.5*v(d)
bn inn 0 v = 1.0 - 0.5*v(d)
.tran 0.1n 3u 0 1n
.include ../../../benches/swap_offset.spice
.end
