bias start-up from a supply ramp
* The bias block with a diode-connected PMOS load on every sink, as each consumer has at its
* ibias pin. The supply rises from 0 V with no initial condition, so the start-up circuit alone
* must take the loop off its zero-current state.

.param ramp=1e-6
.param tsettle={max(20e-6, ramp/5)}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
xbias vdd 0 ngainp ngainn ncomp nshift bias

* CONSUMER INPUT DIODES
xlp vdd_p ngainp ngainp vdd_p sg13_hv_pmos w=4u l=2u ng=1 m=1
xln vdd ngainn ngainn vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xlc vdd ncomp ncomp vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xls vdd nshift nshift vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
vsense vdd vdd_p 0

.save v(vdd) i(vsense)
.tran {ramp/200} {ramp+tsettle}
.meas tran iref_ua avg par('1e6*i(vsense)') from={ramp+0.9*tsettle} to={ramp+tsettle}
.end
