* Instrumentation input pair: Ad = 1 + 2 Rf/Rg = 2, Acm = 1

.subckt gain_stage vdd vss inp inn outp outn ibias_p ibias_n
xamp_p vdd vss inp fbp outp ibias_p opamp
xamp_n vdd vss inn fbn outn ibias_n opamp
xnet outp fbp fbn outn vss gain_network
.ends gain_stage

* FEEDBACK NETWORK
* Rf, Rg = 2 Rf, Rf from one 20 kohm rppd unit, each a separate instance so that each strip
* draws its own mismatch. 4 um x 307 um: about 1230 um2 a strip for a 0.1 % three-sigma ratio.
.subckt gain_network outp fbp fbn outn vss
xrf_p outp fbp vss rppd w=4e-6 l=307.4e-6 m=1 b=0
xrg_1 fbp mid vss rppd w=4e-6 l=307.4e-6 m=1 b=0
xrg_2 mid fbn vss rppd w=4e-6 l=307.4e-6 m=1 b=0
xrf_n outn fbn vss rppd w=4e-6 l=307.4e-6 m=1 b=0

* wire loads
xw_fbp fbp vss cparasitic C=20f
xw_fbn fbn vss cparasitic C=20f
xw_mid mid vss cparasitic C=10f
.ends gain_network
