* Exchange paths of the level shifter xdut.xshifter from tstart to tstop
* Each exchanged drain must stay within the span of the two nodes that its switches join it to,
* apart from the drop of a closed switch. A source that loses its path leaves that span toward its
* own rail: a tail or a fold load up to vdd, a sink down to vss, a feedback drain up to its source.
* Each drift is taken in % of that room as it stands at tstart, since the nodes of the span move
* with the exchange too. The gates of the feedback pair float through the overlap by design, so
* the pair must hold +-fb across it, in % of fb's range of vdd/2.
.save v(xdut.xshifter.t1) v(xdut.xshifter.t2) v(xdut.xshifter.s1) v(xdut.xshifter.s2)
.save v(xdut.xshifter.kx) v(xdut.xshifter.ky) v(xdut.xshifter.foldx) v(xdut.xshifter.foldy)
.save v(xdut.xshifter.lx) v(xdut.xshifter.ly) v(xdut.xshifter.qx) v(xdut.xshifter.qy)
.save v(xdut.xshifter.e3) v(xdut.xshifter.e4) v(xdut.xshifter.s3) v(xdut.xshifter.s4)
.save v(xdut.xshifter.g3) v(xdut.xshifter.g4) v(xdut.xshifter.fb)
.func beyond(x, p, q) {max(max(x - max(p, q), min(p, q) - x), 0)}
.func near(x, p, q) {min(abs(x - p), abs(x - q))}

* ROOM OF EACH GROUP
.meas tran room_tail find par('vdd - max(v(xdut.xshifter.s1), v(xdut.xshifter.s2))') at={tstart}
.meas tran room_sink find par('min(v(xdut.xshifter.foldx), v(xdut.xshifter.foldy))') at={tstart}
.meas tran room_load find par('vdd - max(v(xdut.xshifter.qx), v(xdut.xshifter.qy))') at={tstart}
.meas tran room_drain find par('min(v(xdut.xshifter.s3), v(xdut.xshifter.s4)) - max(v(xdut.xshifter.foldx), v(xdut.xshifter.foldy))') at={tstart}

* LARGEST DRIFT
.meas tran drift_t1 max par('beyond(v(xdut.xshifter.t1), v(xdut.xshifter.s1), v(xdut.xshifter.s2))') from={tstart} to={tstop}
.meas tran drift_t2 max par('beyond(v(xdut.xshifter.t2), v(xdut.xshifter.s1), v(xdut.xshifter.s2))') from={tstart} to={tstop}
.meas tran drift_kx max par('beyond(v(xdut.xshifter.kx), v(xdut.xshifter.foldx), v(xdut.xshifter.foldy))') from={tstart} to={tstop}
.meas tran drift_ky max par('beyond(v(xdut.xshifter.ky), v(xdut.xshifter.foldx), v(xdut.xshifter.foldy))') from={tstart} to={tstop}
.meas tran drift_lx max par('beyond(v(xdut.xshifter.lx), v(xdut.xshifter.qx), v(xdut.xshifter.qy))') from={tstart} to={tstop}
.meas tran drift_ly max par('beyond(v(xdut.xshifter.ly), v(xdut.xshifter.qx), v(xdut.xshifter.qy))') from={tstart} to={tstop}
.meas tran drift_e3 max par('beyond(v(xdut.xshifter.e3), v(xdut.xshifter.foldx), v(xdut.xshifter.foldy))') from={tstart} to={tstop}
.meas tran drift_e4 max par('beyond(v(xdut.xshifter.e4), v(xdut.xshifter.foldx), v(xdut.xshifter.foldy))') from={tstart} to={tstop}
.meas tran drift_gates max par('near(v(xdut.xshifter.g3) - v(xdut.xshifter.g4), v(xdut.xshifter.fb), -v(xdut.xshifter.fb))') from={tstart} to={tstop}

* IN % OF THE ROOM
.meas tran path_tail_pct param='100*max(drift_t1, drift_t2)/room_tail'
.meas tran path_sink_pct param='100*max(drift_kx, drift_ky)/room_sink'
.meas tran path_load_pct param='100*max(drift_lx, drift_ly)/room_load'
.meas tran path_drain_pct param='100*max(drift_e3, drift_e4)/room_drain'
.meas tran path_gate_pct param='100*drift_gates/(vdd/2)'
.meas tran exchange_path_pct param='max(max(path_tail_pct, path_sink_pct), max(max(path_load_pct, path_drain_pct), path_gate_pct))'
