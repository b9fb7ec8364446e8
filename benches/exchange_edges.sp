exchange edges: level-shifter nodes in the 100 ns after each select edge, channel at 100 kHz
* Run once outside CI (make crossings). One period after settling holds two select edges.

.param freq=100e3 amp=0.5
.param tready=4u
.param tstart={tready + 1/freq} tstop={tready + 2/freq}
.csparam vsup={vdd}
.csparam tfrom={tready + 1/freq}

.include spice/gain_stage.spice
.include spice/channel.spice
.include benches/channel_tb.spice

.save v(xdut.sel) v(xdut.xshifter.gap) v(xdut.xshifter.gbp) v(xdut.xshifter.gan) v(xdut.xshifter.gbn)
+ v(xdut.xshifter.t1) v(xdut.xshifter.t2) v(xdut.xshifter.s1) v(xdut.xshifter.s2)
+ v(xdut.xshifter.s3) v(xdut.xshifter.s4) v(xdut.xshifter.foldx) v(xdut.xshifter.foldy)
+ v(xdut.xshifter.kx) v(xdut.xshifter.ky) v(xdut.xshifter.fb) v(out)
.tran 0.1n {tstop} 0 0.5n

.control
run
let vhalf = vsup/2
let both_p = (v(xdut.xshifter.gap) lt vhalf) * (v(xdut.xshifter.gbp) lt vhalf)
let both_n = (v(xdut.xshifter.gan) gt vhalf) * (v(xdut.xshifter.gbn) gt vhalf)
let none_p = (v(xdut.xshifter.gap) gt vhalf) * (v(xdut.xshifter.gbp) gt vhalf)

* EACH EDGE IN THE MEASURED PERIOD
set nodes = ( t1 t2 s1 s2 s3 s4 foldx foldy kx ky fb )
let k = 1
while k le 2
  meas tran tedge when v(xdut.sel)=vhalf cross=$&k from=$&tfrom
  let before = tedge - 5n
  let after = tedge + 100n
  meas tran overlap_p integ both_p from=$&before to=$&after
  meas tran overlap_n integ both_n from=$&before to=$&after
  meas tran gap_open integ none_p from=$&before to=$&after
  let overlap_p_ns = 1e9*overlap_p
  let overlap_n_ns = 1e9*overlap_n
  let gap_open_ns = 1e9*gap_open
  echo "edge$&k at $&tedge s"
  echo "overlap_p_ns_$&k = $&overlap_p_ns"
  echo "overlap_n_ns_$&k = $&overlap_n_ns"
  echo "gap_open_ns_$&k = $&gap_open_ns"
  foreach node $nodes
    meas tran v0 find v(xdut.xshifter.$node) at=$&before
    meas tran vmax max v(xdut.xshifter.$node) from=$&tedge to=$&after
    meas tran vmin min v(xdut.xshifter.$node) from=$&tedge to=$&after
    meas tran vend find v(xdut.xshifter.$node) at=$&after
    let up = 1e3*(vmax - v0)
    let down = 1e3*(v0 - vmin)
    let settle = 1e3*(vend - v0)
    echo "edge $&k $node: up $&up mV, down $&down mV, after 100 ns $&settle mV"
  end
  let k = k + 1
end
.endc
.end
