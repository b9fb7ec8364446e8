Level shifter stayed dead for microseconds after the supply ramp
================================================================

While tracing the stops of ``source_start.rst``, the level shifter was found with both fold
nodes and both source nodes of the signal pair at vdd 2.9 us after the supply ramp, and its
output near 2.1 V at zero input (channel, typical, schematic, the released design too). The
fold sinks' gate line nfold carries about 100 pF of sink gate and was charged by MB2's 10 uA
alone, so it took about 7 us to reach its 0.7 V. In that state the input devices' gates see
their whole channel capacitance, and the gain stage's differential mode grew from 1e-12 to
1e-6 V in 0.4 us on that load. Forcing 100 uA into nfold for 0.6 us took the fold out of that
state by 1 us and the growth did not appear.

The level shifter now has a start-up for nfold (XMSU1 to XMSU3): a 20 um by 1 um NMOS senses
nfold against a 0.5 um by 20 um PMOS pull-up, and while nfold is low an NMOS follower from vdd
charges it. Once nfold is up the sense node sits at 12 to 13 mV at every corner, so the follower
is off and draws nothing.
