noise: input-referred noise estimate of the channel from .noise in each static select state
* ngspice has no periodic noise analysis. Each state is linearised about its own operating point,
* so the figures leave out what the select edges and the exchange move between bands.

.param vcm=1.0 vstate=0.25
.csparam vsup={vdd}
.csparam vstate={vstate}

.include spice/gain_stage.spice
.include spice/channel.spice

* KLU breaks .noise, so the sparse solver is named here in case the default ever changes.
.options sparse

* SUPPLY AND CHANNEL
vdd vdd 0 {vdd}
xdut vdd 0 inp inn out channel

* DIFFERENTIAL INPUT ABOUT VCM
* The drive is ideal and noiseless, so the figures hold the channel's own noise and none of the
* source's.
vd dn 0 dc {vstate} ac 1
binp inp 0 v = {vcm} + 0.5*v(dn)
binn inn 0 v = {vcm} - 0.5*v(dn)

* RC LOW-PASS OF THE CHIP
* Its own kT/C at filt (6.4 uV rms at 27 C, 1.6 uV at the input) is part of the rms figure.
xrload out filt 0 rhigh w=1e-6 l=67.5e-6 m=1 b=0
xcload filt 0 cap_cmim w=258e-6 l=258e-6 m=1

* RESISTOR NOISE CHECK
* One strip of each kit resistor as the channel draws them, fed by a current source, compared
* with 4kTR at the simulated temperature.
irppd 0 rppd_node dc 1u ac 1
xrppd rppd_node 0 0 rppd w=4e-6 l=307.4e-6 m=1 b=0
irhigh 0 rhigh_node dc 1u ac 1
xrhigh rhigh_node 0 0 rhigh w=1e-6 l=67.5e-6 m=1 b=0
bkelvin kelvin 0 v = temper + 273.15

.control
echo "note: estimate from .noise about each static state, no periodic noise analysis"
echo "note: ideal noiseless differential source, its noise is not included"

* KIT RESISTORS
* Each analysis makes a new plot, so the operating point is carried over in variables.
op
let four_kt = 4*boltz*v(kelvin)
let rppd_ohm = v(rppd_node)/1u
let rhigh_ohm = v(rhigh_node)/1u
set four_kt = $&four_kt
set rppd_ohm = $&rppd_ohm
set rhigh_ohm = $&rhigh_ohm
noise v(rppd_node) irppd lin 1 50e3 50e3
let rppd_noise_ratio = onoise_spectrum^2/($four_kt*$rppd_ohm)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
set rppd_noise_ratio = $&rppd_noise_ratio
noise v(rhigh_node) irhigh lin 1 50e3 50e3
let rhigh_noise_ratio = onoise_spectrum^2/($four_kt*$rhigh_ohm)
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"
if ($rppd_noise_ratio < 0.9) | (rhigh_noise_ratio < 0.9)
  echo "warning: a kit resistor makes less than 4kTR in .noise, so the figures below miss its noise"
end

* SEL HIGH, THEN SEL LOW
set sign = 1
foreach state a b
  let vin = $sign*vstate
  alter vd dc = $&vin
  op
  let sel_v = v(xdut.sel)
  echo "sel_v_$state = $&sel_v"
  if (($sign > 0) & (sel_v < vsup/2)) | (($sign < 0) & (sel_v > vsup/2))
    echo "error: sel is not in state $state at the operating point"
    quit 1
  end

  ac lin 1 1e3 1e3
  let gain = real(v(out))
  echo "gain_1k_$state = $&gain"

  noise v(out) vd lin 1 50e3 50e3
  let density_nv = 1e9*inoise_spectrum
  echo "noise_50k_nv_$state = $&density_nv"

  * A band run leaves its totals as the current plot and its spectra in the one before.
  noise v(out) vd dec 20 100 100meg
  setplot previous
  wrdata out_{$state}.dat inoise_spectrum onoise_spectrum

  * The filter's passband gain is one, so the rms at filt over the channel's gain of 4 refers it
  * to the input.
  noise v(filt) vd dec 20 100 100meg
  let rms_uv = 1e6*onoise_total/4
  echo "noise_rms_uv_$state = $&rms_uv"
  setplot previous
  wrdata filt_{$state}.dat inoise_spectrum onoise_spectrum

  set sign = -1
end
.endc
.end
