linearity: mean output at 5 to 100 % of full scale, 50 kHz
* One run per amplitude. Each row of linearity.dat holds the amplitude, the mean output and four
* times the mean sensed magnitude over two whole periods. scripts/linearity_post.tcl fits the line.

.param freq=50e3 amp=0.5
.param tready=4u

.include spice/gain_stage.spice
.include spice/channel.spice
.include benches/channel_tb.spice

.csparam sweep_period={1/freq}
.csparam sweep_tready={tready}

.save v(out) v(inp) v(inn)

.control
echo "amp out_mean in_mean" > linearity.dat
foreach level 0.025 0.05 0.1 0.2 0.3 0.4 0.5
  alterparam amp = $level
  reset
  let t_start = sweep_tready + sweep_period
  let t_stop = sweep_tready + 3 * sweep_period
  let t_max = sweep_period / 1000
  tran $&t_max $&t_stop 0 $&t_max
  let magnitude = abs(v(inp) - v(inn))
  meas tran out_mean avg v(out) from=$&t_start to=$&t_stop
  meas tran sense_mean avg magnitude from=$&t_start to=$&t_stop
  let in_mean = 4 * sense_mean
  echo "$level $&out_mean $&in_mean" >> linearity.dat
end
.endc
.end
