exchange paths with each pair of nodes in the other order
* Each group drifts once beyond its span, by a known part of its room: tail 20 %, sink 25 %,
* load 12.5 %, feedback drain 10 %, gate pair 6.06 % of vdd/2.
.param vdd=3.3 tstart=1u tstop=3u

.subckt probe_shifter
vs1 s1 0 1.7
vs2 s2 0 1.8
vt1 t1 0 pwl(0 1.8 1.9u 1.8 2u 2.1 2.1u 1.8)
vt2 t2 0 1.75
vfx foldx 0 0.2
vfy foldy 0 0.25
vkx kx 0 pwl(0 0.25 1.9u 0.25 2u 0.15 2.1u 0.25)
vky ky 0 0.22
vqx qx 0 2.9
vqy qy 0 2.8
vlx lx 0 2.85
vly ly 0 pwl(0 2.9 1.9u 2.9 2u 2.95 2.1u 2.9)
vs3 s3 0 0.75
vs4 s4 0 0.7
ve3 e3 0 pwl(0 0.25 1.9u 0.25 2u 0.295 2.1u 0.25)
ve4 e4 0 0.2
vfb fb 0 0.5
vg3 g3 0 pwl(0 0.5 1.9u 0.5 2u 0.6 2.1u 0.5)
vg4 g4 0 0
.ends probe_shifter

.subckt probe_channel
xshifter probe_shifter
.ends probe_channel

xdut probe_channel
.tran 10n 3u
.include ../../../benches/exchange_paths.spice
.end
